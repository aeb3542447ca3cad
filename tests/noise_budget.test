# Tests of scripts/noise_budget.tcl: tclsh tests/noise_budget.test (or make test-scripts)
# The spectra come from ngspice on tests/cases/noise_rc.spice: 100 kOhm on 10 pF, whose noise
# integrates to kT/C. Read as both samples of a decision 490.7 ns apart, the two cancel at low
# frequency and the decision's variance is 2 kT/C (1 - exp(-T/RC)), 0.776 kT/C here.

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts noise_budget.tcl]

configure -tmpdir [file join $root build tests noise_budget]
configure {*}$argv
file mkdir [temporaryDirectory]
set run [file join [temporaryDirectory] run]
file delete -force $run
file mkdir $run
file copy -force [file join $here cases noise_rc.spice] [file join $run run.sp]
if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp} sh $run 2>@1} message]} {
    puts "noise_budget: ngspice failed on noise_rc.spice: $message"
    exit 1
}

# 1 mV/fF makes aF rms equal to uV rms at OUT
proc figures {folder args} {
    set values [dict merge {gain_cal_mv_per_ff 1 gain_ac_mv_per_ff 1 excitation_v 0.8 preamp_gain 5
        frozen_time_ns 490.7 sense_f3db_hz 1e6 pair_gm_us 100 cin_pf 10} $args]
    set channel [open [file join $folder noise_figures.txt] w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}
figures $run

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $status $output]
}

proc value {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> number]} {
        return -code error "no $name in: $output"
    }
    return $number
}

set kt_over_c [expr {1.380649e-23 * 300.15 / 10e-12}]
set expected [expr {1e6 * sqrt(2 * $kt_over_c * (1 - exp(-490.7e-9 / 1e-6)))}]
set single [expr {1e6 * sqrt($kt_over_c)}]

customMatch near {apply {{expected actual} {expr {abs($actual / $expected - 1) < 0.03}}}}

test bench-1 {double-sampled RC noise} -match near -body {
    lassign [run bench $run] status output
    value $output input_noise_af
} -result $expected

test bench-2 {each part alone is kT/C} -match near -body {
    lassign [run bench $run] status output
    value $output sense_part_af
} -result $single

test bench-3 {a source that is not in the comparator has no preamp part} -body {
    lassign [run bench $run] status output
    value $output preamp_part_af
} -result 0.00

test bench-4 {a gain twice as large halves the figure} -match near -setup {
    figures $run gain_cal_mv_per_ff 2
} -body {
    lassign [run bench $run] status output
    value $output input_noise_af
} -cleanup {
    figures $run
} -result [expr {$expected / 2}]

test bench-5 {samples far apart add in power} -match near -setup {
    figures $run frozen_time_ns 1e5
} -body {
    lassign [run bench $run] status output
    value $output input_noise_af
} -cleanup {
    figures $run
} -result [expr {$single * sqrt(2)}]

test bench-6 {a strobe that sees a quarter of the sense power} -match near -setup {
    file copy -force [file join $run noise_strobe.txt] [file join $run strobe.saved]
    set lines [split [string trim [read_text [file join $run strobe.saved]]] \n]
    set channel [open [file join $run noise_strobe.txt] w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $channel "[lindex $line 0] 0.25"
    }
    close $channel
} -body {
    lassign [run bench $run] status output
    value $output sense_part_af
} -cleanup {
    file rename -force [file join $run strobe.saved] [file join $run noise_strobe.txt]
} -result [expr {$single / 2}]

test split-1 {a bound between grid points splits its segment, counted once} -body {
    source $script
    set below [budget::segment_sum {1 2 3} {1 1 1} 0 1.5]
    set above [budget::segment_sum {1 2 3} {1 1 1} 1.5 10]
    list $below $above
} -result {0.5 1.5}

test estimate-1 {estimate of one named source} -match near -body {
    lassign [run estimate $run --sources {rsource thermal} --sinc 1e-9] status output
    value $output estimate_af
} -result $expected

test estimate-2 {a source that is not there fails} -body {
    lindex [run estimate $run --sources {nosuch thermal} --sinc 1e-9] 0
} -result 1

test input-1 {missing figure fails} -setup {
    set channel [open [file join $run noise_figures.txt] w]
    puts $channel "gain_cal_mv_per_ff = 1"
    close $channel
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

test input-2 {truncated spectrum fails} -setup {
    file copy -force [file join $run noise_reset.raw] [file join $run reset.saved]
    set channel [open [file join $run noise_reset.raw] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $run noise_reset.raw] wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
} -body {
    lindex [run bench $run] 0
} -cleanup {
    file rename -force [file join $run reset.saved] [file join $run noise_reset.raw]
} -result 1

test input-3 {missing spectrum fails} -setup {
    file rename -force [file join $run noise_preamp.raw] [file join $run preamp.saved]
} -body {
    lindex [run bench $run] 0
} -cleanup {
    file rename -force [file join $run preamp.saved] [file join $run noise_preamp.raw]
} -result 1

# cleanupTests reports but leaves the exit status alone
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "noise_budget: $passed passed, $failed failed"
exit [expr {$failed > 0}]
