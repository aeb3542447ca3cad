# Tests of the measurement in scripts/noise_check.tcl: tclsh tests/noise_check.test (or make test-scripts)

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

configure -tmpdir [file join $root build tests noise_check]
configure {*}$argv
set scratch_folder [file join [temporaryDirectory] scratch]
file delete -force $scratch_folder
file mkdir $scratch_folder

source [file join $root scripts noise_check.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {name text} {
    set path [file join $::scratch_folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy of a case file with one line replaced, or removed when REPLACEMENT is empty
proc edited {name pattern replacement} {
    set lines {}
    foreach line [split [noise_check::read_text [case $name]] \n] {
        if {[string match $pattern $line]} {
            if {$replacement eq ""} {
                continue
            }
            set line $replacement
        }
        lappend lines $line
    }
    return [scratch edited_$name [join $lines \n]]
}

proc close_to {expected actual {relative 1e-6}} {
    return [expr {abs($actual - $expected) <= $relative * abs($expected)}]
}

# Error message of a script that must fail, or "passed" when it did not
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "NOISE_CHECK" && [lindex [dict get $options -errorcode] 0] ne "STEPS"} {
            return "unexpected error: $message"
        }
        return failed
    }
    return passed
}

# Statistics

test sigma-known {sample sigma with N - 1, not the population sigma of 2.0} {
    close_to 2.1380899 [noise_check::sample_sigma {2 4 4 4 5 5 7 9}]
} 1

test sigma-order {the order of the values does not matter} {
    close_to 2.1380899 [noise_check::sample_sigma {9 2 7 4 5 4 5 4}]
} 1

test sigma-one {one value has no sample sigma} {
    failure {noise_check::sample_sigma {3.0}}
} failed

test band-known {61 decisions give +-17.9 % at 95 %} {
    lassign [noise_check::band 300.0 61] low high
    list [close_to 246.323 $low 1e-5] [close_to 353.677 $high 1e-5]
} {1 1}

test band-narrows {more decisions narrow the band} {
    lassign [noise_check::band 300.0 61] low_61 high_61
    lassign [noise_check::band 300.0 241] low_241 high_241
    expr {$low_241 > $low_61 && $high_241 < $high_61}
} 1

test band-bad-estimate {a missing or negative estimate has no band} {
    list [failure {noise_check::band {} 61}] [failure {noise_check::band -300 61}] [failure {noise_check::band 300 1}]
} {failed failed failed}

test inside-edges {both ends of the band count as inside} {
    list [noise_check::inside 246.0 {246.0 354.0}] [noise_check::inside 354.0 {246.0 354.0}] \
        [noise_check::inside 245.9 {246.0 354.0}] [noise_check::inside 354.1 {246.0 354.0}]
} {1 1 0 0}

# Steps, gain and differences on a known waveform: after one warm-up decision, three counted
# decisions whose SOUT steps are +20, +180 (test) and +20 mV quiet and +16, +188 and +18 mV noisy.
# OUT moves the other way, and PHS falls 140 ns after each opening.

test counted-known {the warm-up is dropped and each step is SOUT's against its level before the hold} {
    set steps [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    set values {}
    foreach pair $steps {
        lappend values [format %.4f [expr {[lindex $pair 1] * 1e3}]] [format %.3f [expr {[lindex $pair 0] * 1e6}]]
    }
    set values
} {20.0000 4.500 180.0000 5.500 20.0000 6.500}

test gain-known {the test decision moves SOUT up by 160 mV for 10 fF} {
    set steps [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    close_to 0.016 [noise_check::gain $steps {1}]
} 1

test gain-polarity {a test decision that moves SOUT down fails} {
    failure {noise_check::gain {{4.5e-6 0.020} {5.5e-6 -0.140} {6.5e-6 0.020}} {1}}
} failed

test gain-edge {a test decision without a neighbour fails} {
    failure {noise_check::gain {{4.5e-6 0.180} {5.5e-6 0.020}} {0}}
} failed

test differences-known {noisy less quiet, decision by decision, in that sign} {
    set quiet [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    set noisy [noise_check::counted_steps [case noise_noisy.txt] 3 {1}]
    set result {}
    foreach value [noise_check::differences $quiet $noisy] {
        lappend result [format %.4f [expr {$value * 1e3}]]
    }
    set result
} {-4.0000 8.0000 -2.0000}

test samples-known {SOUT before the hold and the strobe, then OUT at the reference and the strobe} {
    set quiet [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    set noisy [noise_check::counted_steps [case noise_noisy.txt] 3 {1}]
    set result {}
    foreach column {2 3 4 5} {
        set values {}
        foreach value [noise_check::differences $quiet $noisy $column] {
            lappend values [format %.4f [expr {$value * 1e3}]]
        }
        lappend result $values
    }
    set result
} {{0.1000 -0.2000 0.0000} {-3.9000 7.8000 -2.0000} {0.5000 -1.0000 0.0000} {1.0000 -2.0000 0.5000}}

test correlation-known {correlation of equal, opposite and constant sequences} {
    list [close_to 1.0 [noise_check::correlation {1 2 4} {2 4 8}]] \
        [close_to -1.0 [noise_check::correlation {1 2 4} {4 2 -2}]] \
        [failure {noise_check::correlation {1 1 1} {1 2 3}}]
} {1 1 failed}

test scatter-known {6.4291 mV rms over 16 mV/fF is 401.8 aF} {
    set quiet [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    set noisy [noise_check::counted_steps [case noise_noisy.txt] 3 {1}]
    set sigma [noise_check::sample_sigma [noise_check::differences $quiet $noisy]]
    set gain [noise_check::gain $quiet {1}]
    list [close_to 6.42910e-3 $sigma 1e-4] [close_to 401.82 [expr {$sigma / abs($gain) * 1e3}] 1e-4]
} {1 1}

test quiet-spread {the test decision is left out of the spread} {
    set quiet [noise_check::counted_steps [case noise_quiet.txt] 3 {1}]
    noise_check::quiet_spread $quiet {1}
} 0.0

test differences-unpaired {decisions at other times do not pair} {
    failure {noise_check::differences {{4.5e-6 0.0} {5.5e-6 0.0}} {{4.5e-6 0.0} {5.6e-6 0.0}}}
} failed

test differences-count {runs with different decision counts do not pair} {
    failure {noise_check::differences {{4.5e-6 0.0} {5.5e-6 0.0}} {{4.5e-6 0.0}}}
} failed

test counted-wrong-count {a run with other than the expected decisions fails} {
    failure {noise_check::counted_steps [case noise_quiet.txt] 4 {1}}
} failed

test counted-wrong-test {the test capacitor in another decision fails} {
    failure {noise_check::counted_steps [case noise_quiet.txt] 3 {2}}
} failed

test counted-garbled {a field that is not a number fails} {
    failure {noise_check::counted_steps [case noise_garbled.txt] 3 {1}}
} failed

test counted-missing {a missing waveform fails} {
    failure {noise_check::counted_steps [file join $::scratch_folder no_such.txt] 3 {1}}
} failed

test counted-no-sout {a waveform without SOUT, as written before the gain stage, fails} {
    set path [edited noise_quiet.txt " time *" " time            vout            out             phr  phs  stb  test"]
    failure {noise_check::counted_steps $path 3 {1}}
} failed

test counted-no-reference {a decision in which PHS does not fall fails} {
    set lines {}
    foreach line [split [noise_check::read_text [case noise_quiet.txt]] \n] {
        if {[llength $line] == 7 && [string is double [lindex $line 0]]
            && [lindex $line 0] > 4.6e-6 && [lindex $line 0] < 5.02e-6} {
            set line [join [lreplace $line 4 4 1.2] "  "]
        }
        lappend lines $line
    }
    failure {noise_check::counted_steps [scratch no_reference.txt [join $lines \n]] 3 {1}}
} failed

# Sizing

test psd-known {PSD is (contribution / transimpedance)^2 at 1 MHz, device by device} {
    set psds [noise_check::source_psds [noise_check::log_figures [case noise_sizing.log]]]
    set result {}
    foreach {device expected} {xm1 4e-24 xm2 9e-24 xm3 1e-24 xm4 16e-24 xm7 25e-24 xm8 9e-24} {
        lappend result [close_to $expected [dict get $psds $device]]
    }
    set result
} {1 1 1 1 1 1}

test sigma-from-psd {4e-24 A^2/Hz held for 1 ns is 44.72 nA} {
    close_to 4.47214e-8 [noise_check::source_sigma 4e-24 1e-9] 1e-5
} 1

test psd-not-flat {drain noise that changes between 1 and 10 MHz fails} {
    set path [edited noise_sizing.log "contribution_xm3_10meg *" "contribution_xm3_10meg = 4.0e-08"]
    failure {noise_check::source_psds [noise_check::log_figures $path]}
} failed

test psd-missing {a device with no transimpedance fails} {
    set path [edited noise_sizing.log "transimpedance_xm8_1meg *" ""]
    failure {noise_check::source_psds [noise_check::log_figures $path]}
} failed

test psd-frequency {a sweep whose index 30 is not 1 MHz fails} {
    set path [edited noise_sizing.log "frequency_check *" "frequency_check = 1.2589254e+06"]
    failure {noise_check::source_psds [noise_check::log_figures $path]}
} failed

test log-error {a simulator error fails the log} {
    set path [edited noise_sizing.log "Note: Transient op*" "Error: no such vector onoise_n.xamp.xm1.nsg13_lv_pmos_idid"]
    failure {noise_check::log_figures $path}
} failed

test log-missing {a missing log fails} {
    failure {noise_check::log_figures [file join $::scratch_folder no_such.log]}
} failed

test cpu-known {the analysis time is read from the log} {
    noise_check::cpu_seconds [case noise_sizing.log]
} 61.25

test cpu-missing {a log without an analysis time fails} {
    set path [edited noise_sizing.log "Total analysis time*" ""]
    failure {noise_check::cpu_seconds $path}
} failed

# Estimate

test budget-known {the budget's estimate line is read} {
    noise_check::budget_estimate "sources: 6\nestimate_af = 312.5\n"
} 312.5

test budget-garbled {a budget without a numeric estimate fails} {
    list [failure {noise_check::budget_estimate "estimate_af = nan\n"}] \
        [failure {noise_check::budget_estimate "estimate = 312.5\n"}] \
        [failure {noise_check::budget_estimate ""}]
} {failed failed failed}

# Record

proc result_folder {name result} {
    scratch $name/spec/noise_check/tt/noise_check.result "$result\n"
    return [file join $::scratch_folder $name]
}

proc summary {path} {
    set values {}
    foreach line [split [noise_check::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

set passing [dict create status complete corner tt ts_ns 1.0 seeds {11 12} decisions_per_run 32 \
    test_cycles {10 21} estimate_route hand psds {xm1 2.5e-24} sigmas {xm1 3.5e-8} cpu_seconds {quiet 900 noisy_11 950} \
    run_sigma_mv {11 1.1} gain_mv_per_ff 4.0 quiet_spread_mv 0.01 decisions 64 sigma_mv 1.2 \
    mean_difference_mv 0.05 measured_af 300.0 estimate_af 290.0 band_low_af 240.0 band_high_af 340.0 passed 1]

test record-pass {a passing result gives passed = 1 and the figures} {
    set folder [result_folder pass $passing]
    set md [file join $::scratch_folder pass.md]
    set txt [file join $::scratch_folder pass.txt]
    noise_check::record $folder $md $txt "make noise-check"
    set values [summary $txt]
    set text [noise_check::read_text $md]
    list [dict get $values passed] [dict get $values measured_af] [dict get $values decisions] \
        [regexp {\| Verdict \| PASS \|} $text] \
        [regexp {SOUT 1 ns before the strobe less SOUT 1 ns\s+before the comparator's hold opens} $text]
} {1 300 64 1 1}

test record-miss {a result outside the band is recorded and fails} {
    set folder [result_folder miss [dict replace $passing measured_af 400.0 passed 0]]
    set txt [file join $::scratch_folder miss.txt]
    list [failure {noise_check::record $folder [file join $::scratch_folder miss.md] $txt "make noise-check"}] \
        [dict get [summary $txt] passed]
} {failed 0}

test record-no-run {a run folder with no result is recorded as failed} {
    set txt [file join $::scratch_folder none.txt]
    list [failure {noise_check::record [file join $::scratch_folder no_run] [file join $::scratch_folder none.md] $txt "make noise-check"}] \
        [dict get [summary $txt] passed]
} {failed 0}

test record-garbled {a garbled result is recorded as failed} {
    set folder [result_folder garbled "status complete measured_af \{300"]
    set txt [file join $::scratch_folder garbled.txt]
    list [failure {noise_check::record $folder [file join $::scratch_folder garbled.md] $txt "make noise-check"}] \
        [dict get [summary $txt] passed]
} {failed 0}

# cleanupTests reports but leaves the exit status alone
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "noise_check: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
