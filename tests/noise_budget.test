# Tests of scripts/noise_budget.tcl: tclsh tests/noise_budget.test (or make test-scripts)
# The spectra come from ngspice on tests/cases/noise_rc.spice: 100 kOhm on 10 pF, whose noise
# integrates to kT/C. The stage's spectrum is a copy of the sense one. Read as both samples of a
# decision 490.7 ns apart, the two cancel at low frequency and the decision's variance is
# 2 kT/C (1 - exp(-T/RC)), 0.776 kT/C here.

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
file copy -force [file join $run noise_sense.raw] [file join $run noise_stage.raw]

# 1 mV/fF makes aF rms equal to uV rms at OUT
proc figures {folder args} {
    set values [dict merge {gain_sout_mv_per_ff 1 gain_cal_mv_per_ff 1 gain_ac_mv_per_ff 1 excitation_v 0.8
        preamp_gain 5 reference_time_ns 490.7 stage_gain 1 eps_in_pct 0 eps_vcm_pct 0 sense_f3db_hz 1e6
        pair_gm_us 100 cin_pf 10} $args]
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

test bench-2a {the stage's reference alone is kT/C too} -match near -body {
    lassign [run bench $run] status output
    value $output stage_part_af
} -result $single

test bench-3 {a source that is not in the comparator has no preamp part} -body {
    lassign [run bench $run] status output
    value $output preamp_part_af
} -result 0.00

test bench-4 {a gain at SOUT twice as large halves the figure} -match near -setup {
    figures $run gain_sout_mv_per_ff 2
} -body {
    lassign [run bench $run] status output
    value $output input_noise_af
} -cleanup {
    figures $run
} -result [expr {$expected / 2}]

test bench-5 {samples far apart add in power} -match near -setup {
    figures $run reference_time_ns 1e5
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

test frozen-1 {no uncancelled fraction leaves the frozen charge out} -body {
    lassign [run bench $run] status output
    list [value $output frozen_part_af] [value $output reset_part_af]
} -match glob -result {0.00 *}

test frozen-2 {the frozen charge enters through the stage gain and the larger fraction} -match near -setup {
    figures $run stage_gain 2 eps_in_pct 5 eps_vcm_pct 10
} -body {
    lassign [run bench $run] status output
    value $output frozen_part_af
} -cleanup {
    figures $run
} -result [expr {0.1 * 2 * $single}]

test frozen-3 {the uncancelled frozen charge adds in power} -match near -setup {
    figures $run stage_gain 2 eps_in_pct 10 eps_vcm_pct 5
} -body {
    lassign [run bench $run] status output
    value $output input_noise_af
} -cleanup {
    figures $run
} -result [expr {sqrt($expected ** 2 + (0.2 * $single) ** 2)}]

test frozen-4 {the frozen charge in full goes through the stage gain} -match near -setup {
    figures $run stage_gain 2
} -body {
    lassign [run bench $run] status output
    value $output reset_part_af
} -cleanup {
    figures $run
} -result [expr {2 * $single}]

# White spectra, equal at the strobe and at the stage's reference, on a grid of their own
proc write_raw {path frequencies density} {
    set names [list frequency onoise_rwhite_thermal onoise_spectrum]
    set header "Title: white\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $frequencies]\nVariables:\n"
    foreach name $names index {0 1 2} {
        append header "\t$index\t$name\tvoltage-density\n"
    }
    append header "Binary:\n"
    set values {}
    foreach frequency $frequencies {
        lappend values $frequency $density $density
    }
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto utf-8 $header]
    puts -nonewline $channel [binary format q* $values]
    close $channel
}

proc white_run {folder from to density} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::run run.sp] [file join $folder run.sp]
    set frequencies {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend frequencies [expr {$from + ($to - $from) * $index / 100.0}]
    }
    foreach part {sense stage reset preamp} {
        write_raw [file join $folder noise_$part.raw] $frequencies $density
    }
    set channel [open [file join $folder noise_strobe.txt] w]
    puts $channel "frequency strobe_weight"
    foreach frequency $frequencies {
        puts $channel "$frequency 1.0"
    }
    close $channel
    figures $folder
}

# 1e-6 V^2 in each part, so 1000 aF rms at 1 mV/fF
set white [file join [temporaryDirectory] white]
set fast [file join [temporaryDirectory] fast]
set delay 490.7e-9
white_run $white 1e3 1e4 [expr {sqrt(1e-6 / 9e3)}]
white_run $fast 1e7 1e9 [expr {sqrt(1e-6 / 9.9e8)}]

proc double_sampled {from to} {
    set omega [expr {2 * acos(-1) * $::delay}]
    set bandwidth [expr {$to - $from}]
    set cosine [expr {(sin($omega * $to) - sin($omega * $from)) / $omega}]
    return [expr {1000 * sqrt(2 * ($bandwidth - $cosine) / $bandwidth)}]
}

test white-1 {equal white parts at high frequency add in power} -body {
    lassign [run bench $fast] status output
    set decision [value $output input_noise_af]
    set part [value $output sense_part_af]
    list [expr {abs($decision / ($part * sqrt(2)) - 1) < 0.01}] [expr {abs($part / 1000 - 1) < 0.01}]
} -result {1 1}

test white-2 {equal white parts at low frequency cancel} -body {
    lassign [run bench $white] status output
    set decision [value $output input_noise_af]
    set part [value $output stage_part_af]
    list [expr {$decision < 0.03 * $part}] [expr {abs($decision / [double_sampled 1e3 1e4] - 1) < 0.03}]
} -result {1 1}

test white-3 {the cross term at low frequency removes twice one part} -match near -body {
    lassign [run bench $white] status output
    expr {-[value $output cross_af]}
} -result [expr {1000 * sqrt(2)}]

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

test input-4 {missing stage spectrum fails} -setup {
    file rename -force [file join $run noise_stage.raw] [file join $run stage.saved]
} -body {
    lindex [run bench $run] 0
} -cleanup {
    file rename -force [file join $run stage.saved] [file join $run noise_stage.raw]
} -result 1

test input-5 {stage spectrum on another grid fails} -setup {
    file rename -force [file join $run noise_stage.raw] [file join $run stage.saved]
    file copy -force [file join $white noise_stage.raw] [file join $run noise_stage.raw]
} -body {
    lindex [run bench $run] 0
} -cleanup {
    file rename -force [file join $run stage.saved] [file join $run noise_stage.raw]
} -result 1

test input-6 {missing uncancelled fraction fails} -setup {
    set lines [split [string trim [read_text [file join $run noise_figures.txt]]] \n]
    set channel [open [file join $run noise_figures.txt] w]
    puts $channel [join [lsearch -all -inline -not $lines eps_vcm_pct*] \n]
    close $channel
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

test input-7 {garbled uncancelled fraction fails} -setup {
    set channel [open [file join $run noise_figures.txt] a]
    puts $channel "eps_in_pct = 2.4%"
    close $channel
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

test input-8 {an uncancelled fraction out of range fails} -setup {
    figures $run eps_in_pct 140
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

test input-9 {a stage gain that is not positive fails} -setup {
    figures $run stage_gain -2.6
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

test input-10 {a gain at SOUT of the wrong sign fails} -setup {
    figures $run gain_sout_mv_per_ff -10.7
} -body {
    lindex [run bench $run] 0
} -cleanup {
    figures $run
} -result 1

# cleanupTests reports but leaves the exit status alone
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "noise_budget: $passed passed, $failed failed"
exit [expr {$failed > 0}]
