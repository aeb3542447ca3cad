# Tests of scripts/steps.tcl: tclsh tests/steps.test (or make test-scripts)

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts steps.tcl]
set cases [file join $here cases]

# Generated inputs go under build/, never into the source tree
configure -tmpdir [file join $root build tests steps]
configure {*}$argv
file mkdir [temporaryDirectory]
source [file join $cases make_cases.tcl]
set generated [file join [temporaryDirectory] cases]
cases::write_all $generated
set output [file join [temporaryDirectory] output]
file mkdir $output

proc case {name} {
    return [file join $::cases $name]
}

proc generated {name} {
    return [file join $::generated $name]
}

# Run the script in its own tclsh and return {status stdout stderr}
proc run {args} {
    set out_file [file join $::output stdout.txt]
    set err_file [file join $::output stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out_file 2> $err_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [viewFile $out_file] [viewFile $err_file]]
}

# Figures of a successful run as a flat list {name value ...}, in printed order
proc figures {args} {
    lassign [run {*}$args] status out err
    if {$status != 0} {
        return -code error "steps.tcl failed: $err"
    }
    set result {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "unexpected line: $line"
        }
        lappend result $name $value
    }
    return $result
}

# A failed run prints nothing on stdout and one message on stderr
proc failure {args} {
    lassign [run {*}$args] status out err
    return [list $status [string length $out] [string match "steps.tcl:*" $err]]
}

# Names must match exactly and numbers within 1e-6 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $got]} {
                return 0
            }
            if {abs($got - $want) > 1e-6 * max(abs($want), 1e-9)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Linear ramp
# OUT rises 10 mV/us. STB falls at 1 ns and at 1000 ns, so the steps span 0 to 499 ns and 999 to
# 1499 ns, 4.99 and 5.00 mV. Reading from the PHR edge gives 4.89, reading at the strobe itself
# adds 0.01, and using the wrong PHR edge changes the sign.
test ramp-1 {ramp steps} -match near -body {
    figures steps [case ramp.txt]
} -result {step_mv 4.99 step_mv 5.00}

test ramp-2 {inverted ramp negates the steps} -match near -body {
    figures steps [case ramp_inverted.txt]
} -result {step_mv -4.99 step_mv -5.00}

test spike-1 {reset spike right after the strobe is not seen} -match near -body {
    figures steps [generated spiked.txt]
} -result {step_mv -5 step_mv 7 step_mv -3 step_mv 2}

# Broken inputs
test input-1 {truncated last row fails} -body {
    failure steps [case ramp_truncated.txt]
} -result {1 0 1}

test input-2 {last number cut short fails} -body {
    failure steps [case ramp_cut_number.txt]
} -result {1 0 1}

test input-3 {file without a header fails} -body {
    failure steps [case ramp_no_header.txt]
} -result {1 0 1}

test input-4 {missing column fails} -body {
    failure steps [case ramp_missing_column.txt]
} -result {1 0 1}

test input-5 {missing file fails} -body {
    failure steps [file join [temporaryDirectory] no_such_file.txt]
} -result {1 0 1}

test input-6 {empty file fails} -setup {
    set empty [makeFile {} empty.txt]
} -body {
    failure steps $empty
} -cleanup {
    removeFile empty.txt
} -result {1 0 1}

test input-7 {span mode needs phx} -body {
    failure span [case ramp.txt] [case ramp.txt] [case ramp.txt]
} -result {1 0 1}

test input-8 {unknown mode fails} -body {
    failure slope [case ramp.txt]
} -result {1 0 1}

test input-9 {mismatch that is not a number fails} -body {
    failure cal [generated cal_a.txt] zero
} -result {1 0 1}

# Calibration
# Release at 2.25 us, DONE after SCK edge 19, sign cycle -12 mV, cycle A -0.8 mV, test cycle
# -50.8 mV, so the gain is -5 mV/fF. The worst IN and VCM values are 9 and 7 uV, and larger
# ones before the release and before SCK edge 9 must be left out.
test cal-1 {calibration figures at zero mismatch} -match near -body {
    figures cal [generated cal_a.txt] 0
} -result {cycles 19 residual_ff 0.16 offset_before_ff 2.4 in_settle_uv 9 vcm_drift_uv 7}

test cal-2 {worst IN and VCM values in the other order} -match near -body {
    figures cal [generated cal_b.txt] 0
} -result {cycles 19 residual_ff 0.16 offset_before_ff 2.4 in_settle_uv 9 vcm_drift_uv 7}

test cal-3 {no offset before trim at a nonzero mismatch} -match near -body {
    figures cal [generated cal_a.txt] -0.6
} -result {cycles 19 residual_ff 0.16 in_settle_uv 9 vcm_drift_uv 7}

test cal-4 {inverted polarity fails} -body {
    lassign [run cal [generated cal_inverted.txt] 0] status out err
    list $status [string length $out] [string match "steps.tcl:*wrong polarity*" $err]
} -result {1 0 1}

test cal-5 {no release fails} -body {
    failure cal [generated cal_no_release.txt] 0
} -result {1 0 1}

test cal-6 {no DONE fails} -body {
    failure cal [generated cal_no_done.txt] 0
} -result {1 0 1}

test cal-7 {test cycle before DONE fails} -body {
    failure cal [generated cal_early_test.txt] 0
} -result {1 0 1}

test cal-8 {no test cycle fails} -body {
    failure cal [generated cal_no_test.txt] 0
} -result {1 0 1}

test cal-9 {test cycle with no cycle before it fails} -body {
    failure cal [generated cal_test_first.txt] 0
} -result {1 0 1}

test cal-10 {zero gain fails} -body {
    failure cal [generated cal_zero_gain.txt] 0
} -result {1 0 1}

test cal-11 {a ramp file lacks the calibration columns} -body {
    failure cal [case ramp.txt] 0
} -result {1 0 1}

# Retrim
# START rises at 6.2 us, between SCK edges 5 and 6; DONE falls at 6.6 us and rises again 5 ns after
# edge 19, so 15 edges count, and the residual is the calibration case's 0.16 fF. The first DONE, at
# 5.535 us, comes before START and must not end the count.
test retrim-1 {edges from START to the DONE after it} -match near -body {
    figures retrim [generated retrim.txt]
} -result {cycles 15 residual_ff 0.16}

test retrim-2 {DONE that stays high from the first search fails} -body {
    failure retrim [generated retrim_done_stays.txt]
} -result {1 0 1}

test retrim-3 {no START fails} -body {
    failure retrim [generated retrim_no_start.txt]
} -result {1 0 1}

test retrim-4 {a calibration file without START fails} -body {
    failure retrim [generated cal_a.txt]
} -result {1 0 1}

# Span
# High end: A -40 mV, test -90 mV, so +8 fF and 72 fF before the offset. Low end: A +24 mV, test
# -16 mV, so -6 fF and 70 fF. Midscale: A -5 mV, test -55 mV, so the channel's own offset is +1 fF,
# which comes off the high end and goes onto the low end: 71 and 71. Cycle 1 dips to 0.12 V in one
# file, which is before cycle A and must not count, so the lowest OUT is the high file's test cycle,
# 0.23 V. The second set moves the low end's test step to -126 mV (-1.6 fF, 66.6 fF), whose 0.194 V
# is then the lowest. The third takes a midscale file whose test step of -140 mV is the lowest and
# whose offset is 5/13.5 fF; OUT rests at 0.32 V, so that step reaches 0.18 V.
test span-1 {span figures, lowest OUT in the high file} -match near -body {
    figures span [generated span_high_a.txt] [generated span_low_a.txt] [generated span_mid_a.txt]
} -result {span_ff 71 span_ff 71 step_ff 0.13880743 out_min_v 0.23}

test span-2 {span figures, lowest OUT in the low file} -match near -body {
    figures span [generated span_high_b.txt] [generated span_low_b.txt] [generated span_mid_a.txt]
} -result {span_ff 71 span_ff 66.6 step_ff 0.13450635 out_min_v 0.194}

test span-3 {span figures, lowest OUT in the midscale file} -match near -body {
    figures span [generated span_high_a.txt] [generated span_low_a.txt] [generated span_mid_low.txt]
} -result {span_ff 71.62963 span_ff 70.37037 step_ff 0.13880743 out_min_v 0.18}

test span-4 {inverted polarity fails} -body {
    lassign [run span [generated span_high_inverted.txt] [generated span_low_a.txt] [generated span_mid_a.txt]] status out err
    list $status [string length $out] [string match "steps.tcl:*wrong polarity*" $err]
} -result {1 0 1}

test span-5 {one missing file fails the set} -body {
    failure span [generated span_high_a.txt] [generated span_low_a.txt] [file join [temporaryDirectory] no_such_file.txt]
} -result {1 0 1}

test span-6 {two files are not enough} -body {
    failure span [generated span_high_a.txt] [generated span_low_a.txt]
} -result {1 0 1}

# Readout
# SOUT gains 16 mV/fF; -20 fF reads 0.1 fF beyond itself, inside 1 %, while +30 fF reads 0.9 fF low
# and -30 fF 1.5 fF high, so the linear range ends at 20 fF. The lowest SOUT at a strobe is
# 0.32 V + 0.8 mV - 456 mV and the highest 0.32 V + 0.8 mV + 465.6 mV.
test readout-1 {readout gain, error, linear range and swing} -match near -body {
    figures readout [generated readout.txt]
} -result {gain_mv_per_ff 16 error_20_ff 0.1 linear_ff 20 sout_low_v -0.1352 sout_high_v 0.7864}

# The gain from the points of 10 fF or less is 3375.52/208 mV/fF. The -2 fF point's 0.043 fF error lies
# inside the 0.05 fF floor, so the range reaches 2 fF, and the +10 fF point's 0.155 fF ends it there;
# the +20 fF point reads 0.282 fF low.
test readout-5 {floor for small signals, range ended by a 10 fF point} -match near -body {
    lrange [figures readout [generated readout_wander.txt]] 0 5
} -result {gain_mv_per_ff 16.228462 error_20_ff 0.28155662 linear_ff 2}

test readout-2 {inverted polarity fails} -body {
    lassign [run readout [generated readout_inverted.txt]] status out err
    list $status [string length $out] [string match "steps.tcl:*polarity*" $err]
} -result {1 0 1}

test readout-3 {too few signal cycles fails} -body {
    failure readout [generated readout_short.txt]
} -result {1 0 1}

test readout-4 {a span file lacks the readout columns} -body {
    failure readout [generated span_high_a.txt]
} -result {1 0 1}

# cleanupTests reports but leaves the exit status alone
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "steps: $passed passed, $failed failed"
exit [expr {$failed > 0}]
