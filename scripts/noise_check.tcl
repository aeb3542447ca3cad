#!/usr/bin/env tclsh
# Decision noise on transistors: seeded drain noise in the channel's transient against the .noise estimate

package require Tcl 8.6

namespace eval noise_check {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable usage "usage: noise_check.tcl (under signoff) | noise_check.tcl record RUN_FOLDER RECORD_MD RECORD_TXT COMMAND"

    # Noise sources: device in the charge amplifier's core, drain, source, model
    # These are the budget's largest drain-noise terms. Check the list again whenever the
    # amplifier changes, since a renamed device or node stops the sizing run.
    variable sources {
        xm1 f1 tail pmos
        xm2 f2 tail pmos
        xm3 f1 VSS  nmos
        xm4 f2 VSS  nmos
        xm7 p1 VDD  pmos
        xm8 p2 VDD  pmos
    }

    # The core's place in each deck, and the nets that its supply pins reach there
    variable sizing_core xamp
    variable channel_core xchan.xamp.xcore
    variable budget_core xamp
    variable supply_nets {VDD VDD VSS 0}

    # trrandom hold time, the noisy runs' seeds, counted decisions per run and the two
    # decisions with the 10 fF test capacitor (counted from 0)
    variable hold_time 1e-9
    variable seeds {11 12}
    variable decisions 32
    variable test_cycles {10 21}

    # Holds before 4 us are warm-up cycles (supply ramp, VCM settling) and are not counted.
    variable warmup_end 4e-6

    # A source's PSD at 10 MHz may differ from its 1 MHz value by this much.
    variable flatness 0.05

    variable z_95 1.96
    variable jobs 3
    variable pairing_tolerance 5e-9
}

source [file join $noise_check::here steps.tcl]
source [file join $noise_check::root model model.tcl]

proc noise_check::fail {message} {
    return -code error -errorcode {NOISE_CHECK FAIL} $message
}

proc noise_check::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc noise_check::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Decimal numbers only, so that nan and inf are refused
proc noise_check::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Figures and logs

# "name = number" lines of an ngspice log; a simulator error or a stop fails the whole log
proc noise_check::log_figures {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector|fatal} $line]} {
            fail "$path: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [is_number $value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc noise_check::figure {figures key where} {
    if {![dict exists $figures $key]} {
        fail "$where: $key was not printed"
    }
    return [dict get $figures $key]
}

proc noise_check::cpu_seconds {path} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} [read_text $path] -> seconds]
        || ![is_number $seconds]} {
        fail "$path: no analysis time"
    }
    return $seconds
}

# Statistics

proc noise_check::mean {values} {
    if {[llength $values] == 0} {
        fail "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc noise_check::sample_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sample sigma needs two values or more, got $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc noise_check::correlation {first second} {
    set mean_first [mean $first]
    set mean_second [mean $second]
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + ($a - $mean_first) * ($b - $mean_second)}]
    }
    set product [expr {[sample_sigma $first] * [sample_sigma $second]}]
    if {$product == 0} {
        fail "no correlation of a constant"
    }
    return [expr {$sum / ([llength $first] - 1) / $product}]
}

# The sample sigma of N normal values has a relative standard error of 1/sqrt(2(N-1)).
proc noise_check::band {estimate count} {
    variable z_95
    if {![is_number $estimate] || $estimate <= 0} {
        fail "estimate \"$estimate\" is not a positive number"
    }
    if {$count < 2} {
        fail "a band needs two decisions or more, got $count"
    }
    set half [expr {$z_95 / sqrt(2.0 * ($count - 1))}]
    return [list [expr {$estimate * (1.0 - $half)}] [expr {$estimate * (1.0 + $half)}]]
}

proc noise_check::inside {value band} {
    lassign $band low high
    return [expr {$value >= $low && $value <= $high}]
}

# Sizing

proc noise_check::net {core name} {
    variable supply_nets
    if {[dict exists $supply_nets $name]} {
        return [dict get $supply_nets $name]
    }
    return $core.$name
}

proc noise_check::noise_vector {core device model} {
    return onoise_n.$core.$device.nsg13_lv_${model}_idid
}

# Probes and control lines added to the sizing deck. Its noise run and the AC runs here both
# sweep dec 10 from 1 kHz, so index 30 is 1 MHz and index 40 is 10 MHz.
proc noise_check::sizing_additions {} {
    variable sources
    variable sizing_core
    set probes {}
    set control {}
    foreach {device drain source model} $sources {
        lappend probes "iprobe_$device [net $sizing_core $drain] [net $sizing_core $source] dc 0 ac 0"
        set vector [noise_vector $sizing_core $device $model]
        lappend control "let contribution_${device}_1meg = $vector\[30\]" \
            "let contribution_${device}_10meg = $vector\[40\]" \
            "print contribution_${device}_1meg contribution_${device}_10meg"
    }
    foreach {device drain source model} $sources {
        lappend control "alter iprobe_$device acmag=1" "ac dec 10 1k 10meg" \
            "let ac_frequency_check = real(frequency\[30\])" \
            "let transimpedance_${device}_1meg = vm(OUT)\[30\]" \
            "let transimpedance_${device}_10meg = vm(OUT)\[40\]" \
            "print ac_frequency_check transimpedance_${device}_1meg transimpedance_${device}_10meg" \
            "alter iprobe_$device acmag=0"
    }
    return [list $probes $control]
}

# PSD in A^2/Hz of each source, from its contribution to OUT over its transimpedance to OUT
proc noise_check::source_psds {figures} {
    variable sources
    variable flatness
    foreach key {frequency_check ac_frequency_check} {
        if {abs([figure $figures $key sizing] - 1e6) > 1.0} {
            fail "sizing: index 30 is not 1 MHz ($key = [dict get $figures $key])"
        }
    }
    set result {}
    foreach {device drain source model} $sources {
        foreach frequency {1meg 10meg} {
            set contribution [figure $figures contribution_${device}_$frequency sizing]
            set transimpedance [figure $figures transimpedance_${device}_$frequency sizing]
            if {$contribution <= 0 || $transimpedance <= 0} {
                fail "sizing: $device has no noise or no transimpedance at $frequency"
            }
            set psd($frequency) [expr {($contribution / $transimpedance) ** 2}]
        }
        if {abs($psd(10meg) / $psd(1meg) - 1.0) > $flatness} {
            fail "sizing: $device's drain noise is not flat, [format %.3g $psd(1meg)] A^2/Hz at 1 MHz\
                and [format %.3g $psd(10meg)] at 10 MHz"
        }
        dict set result $device $psd(1meg)
    }
    return $result
}

# A trrandom value held for ts has a one-sided PSD of 2 sigma^2 ts at low frequency.
proc noise_check::source_sigma {psd hold_time} {
    return [expr {sqrt($psd / (2.0 * $hold_time))}]
}

# trrandom's delay stays 0: in ngspice 45 any other value gave a source that stayed at zero.
proc noise_check::source_lines {sigmas} {
    variable sources
    variable channel_core
    variable hold_time
    set lines {}
    foreach {device drain source model} $sources {
        if {![dict exists $sigmas $device]} {
            fail "no sigma for $device"
        }
        lappend lines "inoise_$device [net $channel_core $drain] [net $channel_core $source] dc 0\
            trrandom(2 $hold_time 0 [dict get $sigmas $device] 0)"
    }
    return $lines
}

# Decks

proc noise_check::insert_before {text marker lines} {
    set position [string first "\n$marker\n" $text]
    if {$position < 0} {
        fail "the deck has no line $marker"
    }
    return "[string range $text 0 $position][join $lines \n]\n[string range $text [expr {$position + 1}] end]"
}

# Measurement

# Counted decisions of one run, each {t_hold step sout_hold sout_strobe out_reference out_strobe} in V.
# The step is the comparator's decision, SOUT 1 ns before the strobe less SOUT 1 ns before the hold
# opens at the clock's rise. OUT is read 1 ns before the strobe and where PHS falls, the gain stage's
# reference. Exactly COUNT decisions must hold after the warm-up, with TEST high in exactly those at
# TEST_INDICES.
proc noise_check::counted_steps {path count test_indices} {
    variable warmup_end
    set lead $::steps::strobe_lead
    set wave [::steps::read_wave $path {time sout out phr phs stb test}]
    set level [::steps::threshold [dict get $wave test]]
    set references [::steps::edges $wave phs fall]
    set result {}
    set tested {}
    foreach cycle [::steps::cycles $wave sout] {
        lassign $cycle t_open t_strobe step t_hold
        if {$t_hold < $warmup_end} {
            continue
        }
        if {[::steps::value_at $wave test [expr {($t_open + $t_strobe) / 2.0}]] > $level} {
            lappend tested [llength $result]
        }
        set t_reference [::steps::first_between $references $t_open $t_strobe]
        if {$t_reference eq ""} {
            fail "$path: PHS does not fall between the opening at $t_open s and its strobe"
        }
        lappend result [list $t_hold $step \
            [::steps::value_at $wave sout [expr {$t_hold - $lead}]] \
            [::steps::value_at $wave sout [expr {$t_strobe - $lead}]] \
            [::steps::value_at $wave out $t_reference] \
            [::steps::value_at $wave out [expr {$t_strobe - $lead}]]]
    }
    if {[llength $result] != $count} {
        fail "$path: [llength $result] decisions after the warm-up, expected $count"
    }
    if {$tested ne [lsort -integer $test_indices]} {
        fail "$path: the test capacitor is in decisions {$tested}, expected {$test_indices}"
    }
    return $result
}

# Gain in V/fF from the test decisions, each against the mean of its two neighbours. The test
# capacitor moves OUT down and, through the inverting stage, SOUT up.
proc noise_check::gain {steps test_indices} {
    set test_ff $::steps::test_ff
    set gains {}
    foreach index $test_indices {
        if {$index < 1 || $index + 1 >= [llength $steps]} {
            fail "test decision $index has no neighbour on one side"
        }
        set before [lindex $steps [expr {$index - 1}] 1]
        set after [lindex $steps [expr {$index + 1}] 1]
        set change [expr {[lindex $steps $index 1] - ($before + $after) / 2.0}]
        if {$change <= 0.0} {
            fail "test decision $index moves SOUT by [format %.4g [expr {$change * 1e3}]] mV, not up"
        }
        lappend gains [expr {$change / $test_ff}]
    }
    return [mean $gains]
}

# Noisy step less the quiet step of the same decision, in V (COLUMN 2 to 5 give the single samples)
proc noise_check::differences {quiet noisy {column 1}} {
    variable pairing_tolerance
    if {[llength $quiet] != [llength $noisy]} {
        fail "[llength $noisy] noisy decisions against [llength $quiet] quiet ones"
    }
    set result {}
    foreach pair_quiet $quiet pair_noisy $noisy {
        set t_quiet [lindex $pair_quiet 0]
        set t_noisy [lindex $pair_noisy 0]
        if {abs($t_quiet - $t_noisy) > $pairing_tolerance} {
            fail "decisions at [format %.4g $t_quiet] s and [format %.4g $t_noisy] s do not pair"
        }
        lappend result [expr {[lindex $pair_noisy $column] - [lindex $pair_quiet $column]}]
    }
    return $result
}

# Spread of the quiet steps over the decisions without the test capacitor, in V
proc noise_check::quiet_spread {steps test_indices} {
    set values {}
    set index 0
    foreach pair $steps {
        if {$index ni $test_indices} {
            lappend values [lindex $pair 1]
        }
        incr index
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Estimate

proc noise_check::budget_estimate {text} {
    if {![regexp -line {^estimate_af = (\S+)\s*$} $text -> value] || ![is_number $value] || $value <= 0} {
        fail "the noise budget printed no positive estimate_af"
    }
    return $value
}

# The estimate comes from NOISE_CHECK_ESTIMATE_AF when it is set (make noise-check ESTIMATE_AF=...),
# else from scripts/noise_budget.tcl on the noise bench's run folder. {} when neither exists.
proc noise_check::estimate_route {} {
    variable here
    if {[info exists ::env(NOISE_CHECK_ESTIMATE_AF)] && $::env(NOISE_CHECK_ESTIMATE_AF) ne ""} {
        return hand
    }
    if {[file exists [file join $here noise_budget.tcl]]} {
        return budget
    }
    return {}
}

proc noise_check::hand_estimate {} {
    set value $::env(NOISE_CHECK_ESTIMATE_AF)
    if {![is_number $value] || $value <= 0} {
        fail "ESTIMATE_AF \"$value\" is not a positive number"
    }
    return $value
}

proc noise_check::run_budget {folder} {
    variable here
    variable sources
    variable budget_core
    variable hold_time
    set names {}
    foreach {device drain source model} $sources {
        lappend names $budget_core.$device idid
    }
    set command [list tclsh [file join $here noise_budget.tcl] estimate $folder --sources $names --sinc $hold_time]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "noise_budget.tcl: $output"
    }
    return [budget_estimate $output]
}

# Run under signoff

proc noise_check::chains {runs} {
    variable jobs
    set count [expr {min($jobs, [llength $runs])}]
    set result [lrepeat $count {}]
    set index 0
    foreach run $runs {
        set slot [expr {$index % $count}]
        lset result $slot [concat [lindex $result $slot] [list $run]]
        incr index
    }
    return $result
}

proc noise_check::measure {work result_name} {
    variable sources
    variable seeds
    variable decisions
    variable test_cycles
    variable hold_time
    upvar $result_name result

    dict set result corner [::model::environment SIGNOFF_CORNER]
    dict set result ts_ns [expr {$hold_time * 1e9}]
    dict set result seeds $seeds
    dict set result decisions_per_run $decisions
    dict set result test_cycles $test_cycles
    set route [estimate_route]
    dict set result estimate_route $route
    if {$route eq "hand"} {
        dict set result estimate_af [hand_estimate]
    }

    # sizing, and the noise bench for the budget
    set first [list [list [list sizing noise_sizing {}]]]
    if {$route eq "budget"} {
        lappend first [list [list noise noise {}]]
    }
    ::model::run_chains $first
    set psds [source_psds [log_figures [file join $work sizing run.log]]]
    set sigmas {}
    foreach {device drain source model} $sources {
        dict set sigmas $device [source_sigma [dict get $psds $device] $hold_time]
    }
    dict set result psds $psds
    dict set result sigmas $sigmas
    if {$route eq "budget"} {
        dict set result estimate_af [run_budget [file join $work noise]]
    }

    # The quiet run keeps the sources at zero sigma, so that its time steps follow the same 1 ns
    # breakpoints. Without them single steps moved by up to 0.13 mV, a tenth of the scatter.
    set zero {}
    foreach {device drain source model} $sources {
        dict set zero $device 0
    }
    set common [list decisions $decisions test_a [lindex $test_cycles 0] test_b [lindex $test_cycles 1]]
    set runs [list [list quiet noise_check [concat $common [list noise_seed 1 noise_sigmas $zero]]]]
    foreach seed $seeds {
        lappend runs [list noisy_$seed noise_check [concat $common [list noise_seed $seed noise_sigmas $sigmas]]]
    }
    ::model::run_chains [chains $runs]

    evaluate $work result
}

# Figures of the finished runs in WORK, added to RESULT
proc noise_check::evaluate {work result_name} {
    variable seeds
    variable decisions
    variable test_cycles
    upvar $result_name result

    set cpu {}
    foreach name [concat quiet [lmap seed $seeds {string cat noisy_ $seed}]] {
        set log [file join $work $name run.log]
        log_figures $log
        dict set cpu $name [cpu_seconds $log]
    }
    dict set result cpu_seconds $cpu

    set quiet [counted_steps [file join $work quiet noise_check.txt] $decisions $test_cycles]
    set gain [gain $quiet $test_cycles]
    dict set result gain_mv_per_ff [expr {abs($gain) * 1e3}]
    dict set result quiet_spread_mv [expr {[quiet_spread $quiet $test_cycles] * 1e3}]

    set all {}
    set samples [dict create 2 {} 3 {} 4 {} 5 {}]
    set per_run {}
    foreach seed $seeds {
        set noisy [counted_steps [file join $work noisy_$seed noise_check.txt] $decisions $test_cycles]
        set run_differences [differences $quiet $noisy]
        dict set per_run $seed [expr {[sample_sigma $run_differences] * 1e3}]
        lappend all {*}$run_differences
        foreach column {2 3 4 5} {
            dict lappend samples $column {*}[differences $quiet $noisy $column]
        }
    }
    set sigma [sample_sigma $all]
    dict set result run_sigma_mv $per_run
    dict set result decisions [llength $all]
    dict set result sigma_mv [expr {$sigma * 1e3}]
    dict set result mean_difference_mv [expr {[mean $all] * 1e3}]
    dict set result measured_af [expr {$sigma / abs($gain) * 1e3}]

    # single samples of SOUT and OUT, for the record
    set names {2 sout_hold 3 sout_strobe 4 out_reference 5 out_strobe}
    dict for {column name} $names {
        dict set result ${name}_sigma_mv [expr {[sample_sigma [dict get $samples $column]] * 1e3}]
    }
    foreach {first second key} {2 3 sout_correlation 4 5 out_correlation} {
        if {[dict get $result [dict get $names $first]_sigma_mv] > 0
            && [dict get $result [dict get $names $second]_sigma_mv] > 0} {
            dict set result $key [correlation [dict get $samples $first] [dict get $samples $second]]
        }
    }
    set out_steps [lmap reference [dict get $samples 4] strobe [dict get $samples 5] {expr {$strobe - $reference}}]
    dict set result out_step_sigma_mv [expr {[sample_sigma $out_steps] * 1e3}]

    if {[dict exists $result estimate_af]} {
        set limits [band [dict get $result estimate_af] [llength $all]]
        dict set result band_low_af [lindex $limits 0]
        dict set result band_high_af [lindex $limits 1]
        dict set result passed [inside [dict get $result measured_af] $limits]
    }
}

proc noise_check::figure_lines {result} {
    set lines {}
    if {[dict exists $result psds]} {
        dict for {device psd} [dict get $result psds] {
            lappend lines [format "psd_%s_a2_per_hz = %.6g" $device $psd]
        }
    }
    foreach key {gain_mv_per_ff quiet_spread_mv sigma_mv mean_difference_mv decisions measured_af
        estimate_af band_low_af band_high_af passed} {
        if {[dict exists $result $key]} {
            lappend lines [format "%s = %.6g" $key [dict get $result $key]]
        }
    }
    return $lines
}

proc noise_check::main_run {} {
    set work [::model::environment SIGNOFF_DIR]
    set ::model::work $work
    set result [dict create status complete]
    set status [catch {measure $work result} message]
    if {$status} {
        dict set result status failed
        dict set result failure $message
    }
    write_text [file join $work noise_check.result] "$result\n"
    if {$status} {
        fail $message
    }
    puts [join [figure_lines $result] \n]
    if {![dict exists $result estimate_af]} {
        fail "no estimate to judge against: scripts/noise_budget.tcl does not exist and ESTIMATE_AF was not given"
    }
    return {}
}

# Record

proc noise_check::read_result {folder} {
    set paths [glob -nocomplain -directory $folder spec/noise_check/*/noise_check.result]
    if {[llength $paths] != 1} {
        return [dict create status failed \
            failure "[llength $paths] results in $folder, expected one (the run ended before measuring)"]
    }
    set text [string trim [read_text [lindex $paths 0]]]
    if {[catch {dict size $text}] || ![dict exists $text status]} {
        return [dict create status failed failure "[lindex $paths 0] is not a result"]
    }
    return $text
}

proc noise_check::verdict {result} {
    if {[dict get $result status] ne "complete"} {
        return "FAILED ([dict get $result failure])"
    }
    if {![dict exists $result passed]} {
        return "MISS (no estimate to judge against)"
    }
    return [expr {[dict get $result passed] ? "PASS" : "MISS"}]
}

proc noise_check::value {result key format {unit ""}} {
    if {![dict exists $result $key]} {
        return "not measured"
    }
    return "[format $format [dict get $result $key]]$unit"
}

proc noise_check::record_text {result command folder date} {
    variable sources
    set verdict [verdict $result]
    set text "# Decision noise on transistors\n\n"
    append text "Generated by scripts/noise_check.tcl on $date from the run folder of `$command` ($folder).\n\n"
    append text "The whole channel runs at [expr {[dict exists $result corner] ? [dict get $result corner] : "tt"}]\
        with SIGN 0, coarse code 0, fine code 512 and no sensor mismatch.\
        The comparator is simulated from its extracted layout and the other blocks from their schematics.\
        The devices make no noise in an ngspice transient, so seeded current sources across the drain\
        and source of the charge amplifier's main devices stand in for their drain thermal noise, sized\
        from .noise at the sizing bench's sense operating point. Every other device is silent.\n\n"
    append text "The decision is the step that the comparator judges, SOUT 1 ns before the strobe less SOUT 1 ns\
        before the comparator's hold opens at the clock's rise. The gain stage keeps SOUT at its reset level\
        until its reference is taken when PHS falls, so for these sources the decision carries OUT's change\
        from the reference to the strobe through the stage's gain, and whatever part of the charge frozen at\
        the amplifier's reset has not reached OUT by the reference. Each decision is compared with the same\
        decision of a quiet run, whose sources are held at zero, and the scatter is referred to the input\
        through the gain at SOUT of the quiet run's two test decisions (10 fF each).\n\n"
    append text "The estimate is the noise budget's for the same devices' drain noise, with the spectra weighted by\
        sinc^2(f ts) for the sources' hold. It adds SOUT's noise at the strobe, the stage's reference sample,\
        their double-sampling cross term and the uncancelled share of the frozen charge.\
        The check passes when the measured scatter lies inside the 95 % band of a sample sigma around the\
        estimate, estimate \u00d7 (1 \u00b1 1.96/sqrt(2(N-1))) for N decisions.\n\n"

    append text "## Result\n\n| Figure | Value |\n|---|---|\n"
    append text "| Verdict | $verdict |\n"
    append text "| Measured scatter (rms) | [value $result sigma_mv %.4f { mV}], [value $result measured_af %.1f { aF}] |\n"
    set route [expr {[dict exists $result estimate_route] ? [dict get $result estimate_route] : ""}]
    switch -- $route {
        hand { set origin "given by hand as ESTIMATE_AF, not computed by the noise budget" }
        budget { set origin "scripts/noise_budget.tcl on the noise bench" }
        default { set origin "none" }
    }
    append text "| Estimate for these sources (rms) | [value $result estimate_af %.1f { aF}] ($origin) |\n"
    append text "| 95 % band | [value $result band_low_af %.1f] to [value $result band_high_af %.1f { aF}] |\n"
    append text "| Decisions counted | [value $result decisions %d] |\n"
    append text "| Gain at SOUT from the test decisions | [value $result gain_mv_per_ff %.4f { mV/fF}] |\n"
    append text "| Mean of the differences | [value $result mean_difference_mv %.4f { mV}] |\n"
    append text "| Quiet run's step spread (max - min) | [value $result quiet_spread_mv %.4f { mV}] |\n"
    append text "| SOUT 1 ns before the hold opens, noisy less quiet | [value $result sout_hold_sigma_mv %.4f { mV rms}] |\n"
    append text "| SOUT 1 ns before the strobe, noisy less quiet | [value $result sout_strobe_sigma_mv %.4f { mV rms}] |\n"
    append text "| Correlation of these two | [value $result sout_correlation %.3f] |\n"
    append text "| OUT at the stage's reference (PHS falling), noisy less quiet | [value $result out_reference_sigma_mv %.4f { mV rms}] |\n"
    append text "| OUT 1 ns before the strobe, noisy less quiet | [value $result out_strobe_sigma_mv %.4f { mV rms}] |\n"
    append text "| Correlation of these two | [value $result out_correlation %.3f] |\n"
    append text "| OUT's change from the reference to the strobe, noisy less quiet | [value $result out_step_sigma_mv %.4f { mV rms}] |\n"
    if {[dict exists $result ts_ns]} {
        append text "| Source hold time ts | [format %g [dict get $result ts_ns]] ns |\n"
    }
    append text "\n"

    if {[dict exists $result psds]} {
        append text "## Sources\n\nEach source is a trrandom current (Gaussian, held for ts) in parallel with the device,\
            with sigma = sqrt(PSD / (2 ts)). The PSD is the device's drain thermal noise at 1 MHz\
            (its contribution to OUT over the transimpedance of a 1 A probe across the same nodes).\n\n"
        append text "| Device | Drain | Source | PSD (A^2/Hz) | sigma (nA) |\n|---|---|---|---|---|\n"
        foreach {device drain source model} $sources {
            if {[dict exists $result psds $device]} {
                append text [format "| %s | %s | %s | %.4g | %.2f |\n" $device $drain $source \
                    [dict get $result psds $device] [expr {[dict get $result sigmas $device] * 1e9}]]
            }
        }
        append text "\n"
    }

    if {[dict exists $result cpu_seconds]} {
        append text "## Runs\n\nEach run counts [dict get $result decisions_per_run] decisions after three warm-up cycles,\
            with the test capacitor in decisions [join [dict get $result test_cycles] { and }] (from 0).\
            CPU time is ngspice's analysis time of the run.\n\n"
        append text "| Run | Seed | Scatter (mV rms) | CPU (s) |\n|---|---|---|---|\n"
        dict for {name seconds} [dict get $result cpu_seconds] {
            set seed -
            set scatter -
            if {[regexp {^noisy_(\d+)$} $name -> seed] && [dict exists $result run_sigma_mv $seed]} {
                set scatter [format %.4f [dict get $result run_sigma_mv $seed]]
            }
            append text [format "| %s | %s | %s | %.0f |\n" $name $seed $scatter $seconds]
        }
        append text "\n"
    }
    return $text
}

proc noise_check::summary_text {result command date} {
    set passed [expr {[dict get $result status] eq "complete" && [dict exists $result passed] && [dict get $result passed]}]
    set text "# Generated by scripts/noise_check.tcl on $date from `$command`\n"
    foreach key {measured_af estimate_af band_low_af band_high_af sigma_mv gain_mv_per_ff quiet_spread_mv} {
        if {[dict exists $result $key]} {
            append text [format "%s = %.6g\n" $key [dict get $result $key]]
        }
    }
    foreach key {decisions ts_ns} {
        if {[dict exists $result $key]} {
            append text [format "%s = %g\n" $key [dict get $result $key]]
        }
    }
    append text "passed = $passed\n"
    return [list $text $passed]
}

proc noise_check::record {folder record_md record_txt command} {
    set result [read_result $folder]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    write_text $record_md [record_text $result $command $folder $date]
    lassign [summary_text $result $command $date] text passed
    write_text $record_txt $text
    set verdict [verdict $result]
    if {!$passed} {
        fail "the noise check did not pass: $verdict"
    }
    return [list "noise check: $verdict"]
}

proc noise_check::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        return [main_run]
    }
    if {[lindex $arguments 0] eq "record" && [llength $arguments] == 5} {
        return [record {*}[lrange $arguments 1 end]]
    }
    fail $usage
}

# The deck of each run is built as model::start asks for it. A run whose overrides name
# noise_sigmas gets the seeded sources, and the sizing run gets its probes. The header is
# copied in rather than included, because the noise budget reads the temperature from run.sp.
rename ::model::deck ::model::bench_deck
proc ::model::deck {bench overrides} {
    set text [bench_deck $bench [dict remove $overrides noise_sigmas]]
    set header [environment SIGNOFF_HEADER]
    set text [string map [list ".include $header\n" "[string trimright [noise_check::read_text $header]]\n"] $text]
    if {[dict exists $overrides noise_sigmas]} {
        set text [noise_check::insert_before $text .control \
            [noise_check::source_lines [dict get $overrides noise_sigmas]]]
    }
    if {$bench eq "noise_sizing"} {
        lassign [noise_check::sizing_additions] probes control
        set text [noise_check::insert_before $text .control $probes]
        set text [noise_check::insert_before $text .endc $control]
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_check::main $argv} result]} {
        puts stderr "noise_check.tcl: $result"
        exit 1
    }
    if {[llength $result] > 0} {
        puts [join $result \n]
    }
    exit 0
}
