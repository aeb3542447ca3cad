# Decision noise from the noise bench's spectra, source by source
# usage: tclsh scripts/noise_budget.tcl bench RUN_FOLDER
#        tclsh scripts/noise_budget.tcl estimate RUN_FOLDER --sources {DEVICE KIND ...} --sinc SECONDS [--strobe out|preamp]
#        tclsh scripts/noise_budget.tcl record OUTPUT COMMAND CORNER=RUN_FOLDER ...

namespace eval budget {
    variable boltzmann 1.380649e-23

    # Contributor groups, first match wins; device paths as ngspice names them
    variable groups {
        {input pair}            {xamp.xm1 xamp.xm2}
        {folding sinks}         {xamp.xm3 xamp.xm4 xamp.xrs3 xamp.xrs4}
        {PMOS mirror}           {xamp.xm7 xamp.xm8 xamp.xrm7 xamp.xrm8}
        {cascodes}              {xamp.xm5 xamp.xm6 xamp.xm9 xamp.xm10}
        {tail and bias}         {xamp.xmtail xamp.xmb* xamp.xmref* xamp.xmc* xamp.xmsinkr xamp.xmcasr xamp.xrc*}
        {reset switch}          {xamp.xmrst*}
        {held VCM}              {xamp.xrv* xamp.xmvcm*}
        {excitation and coarse} {xcoarse.*}
        {fine ladder}           {xfine.*}
        {sensor}                {xsensor.*}
        {gain stage}            {xstage.*}
        {comparator}            {xcmp.*}
        {phases and logic}      {xph.* xsign.*}
        {bench}                 {*}
    }
}

proc budget::fail {message} {
    return -code error -errorcode {BUDGET FAIL} $message
}

proc budget::read_text {path {access r}} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set channel [open $path $access]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice binary raw file of one real plot: {names points values}, values point by point
proc budget::read_raw {path} {
    set data [read_text $path rb]
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        fail "$path: not a binary raw file"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$marker - 1}]]]
    if {![regexp -line {^No\. Variables:\s*(\d+)$} $header -> count]
        || ![regexp -line {^No\. Points:\s*(\d+)$} $header -> points]
        || ![regexp -line {^Flags:\s*real\s*$} $header]} {
        fail "$path: header without variables, points or real flags"
    }
    set start [string first "Variables:\n" $header]
    if {$start < 0} {
        fail "$path: no variable list"
    }
    set names {}
    foreach line [lrange [split [string range $header $start end] \n] 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split [string trimleft $line] \t]
        if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]
            || [lindex $fields 0] != [llength $names]} {
            fail "$path: unreadable variable line \"$line\""
        }
        set name [lindex $fields 1]
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[llength $names] != $count} {
        fail "$path: [llength $names] variables listed, header says $count"
    }
    set needed [expr {$count * $points}]
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] != 8 * $needed} {
        fail "$path: [string length $body] bytes of values, $needed doubles expected"
    }
    binary scan $body q$needed values
    return [list $names $points $values]
}

# Columns of a raw file by name, each a list over the points
proc budget::columns {raw} {
    lassign $raw names points values
    set count [llength $names]
    set result {}
    set seen {}
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            lappend column [lindex $values [expr {$point * $count + $index}]]
        }
        # a name that ngspice lists twice is a second, separate source
        set name [lindex $names $index]
        set key $name
        dict incr seen $name
        if {[dict get $seen $name] > 1} {
            set key "$name#[dict get $seen $name]"
        }
        dict set result $key $column
    }
    return $result
}

# onoise_PATH_KIND of a PSP device, an rppd body, a plain resistor or a switch, as {device kind}; the
# per-device totals that ngspice adds (no kind) give "total", and any other name fails
proc budget::source_of {name} {
    if {[regexp {^onoise_n\.(.+)\.nsg13_lv_[np]mos_([^#]+)(#\d+)?$} $name -> device kind copy]
        || [regexp {^onoise_n\.(.+)\.nr\d+_([^#]+)(#\d+)?$} $name -> device kind copy]
        || [regexp {^onoise_(?:r\.)?(.+)_(thermal|1overf)(#\d+)?$} $name -> device kind copy]} {
        return [list $device $kind$copy]
    }
    if {[regexp {^onoise_s\.(\S+)$} $name -> device]} {
        return [list $device switch]
    }
    if {[regexp {^onoise_n\..+\.(nsg13_lv_[np]mos|nr\d+)$} $name]
        || [regexp {^onoise_(r\.\S+|r\w*)$} $name] || $name eq "onoise_spectrum"} {
        return total
    }
    fail "unknown noise source $name"
}

proc budget::group_of {device} {
    variable groups
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match -nocase $pattern $device]} {
                return $group
            }
        }
    }
    return other
}

# Integrals over the frequency grid with the spectra linear between points, from one frequency to
# another (a segment that a bound splits counts its part on each side). With a delay T it is the
# cross term of two samples T apart, the integral of sqrt(Sa Sb) cos(2 pi f T), taken in closed form
# on each segment, since the cosine turns many times within one segment at high frequency.
proc budget::cross_sum {frequencies values delay from to} {
    set omega [expr {2.0 * acos(-1) * $delay}]
    set sum 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f1 [lindex $frequencies [expr {$index - 1}]]
        set f2 [lindex $frequencies $index]
        if {$f2 <= $from || $f1 >= $to} {
            continue
        }
        set slope [expr {([lindex $values $index] - [lindex $values [expr {$index - 1}]]) / ($f2 - $f1)}]
        set g1 [expr {[lindex $values [expr {$index - 1}]] + $slope * (max($f1, $from) - $f1)}]
        set f1 [expr {max($f1, $from)}]
        set f2 [expr {min($f2, $to)}]
        set g2 [expr {$g1 + $slope * ($f2 - $f1)}]
        if {$omega * ($f2 - $f1) < 1e-3} {
            set sum [expr {$sum + 0.5 * ($g1 + $g2) * ($f2 - $f1) * cos($omega * 0.5 * ($f1 + $f2))}]
            continue
        }
        set sum [expr {$sum + ($g2 * sin($omega * $f2) - $g1 * sin($omega * $f1)) / $omega
            + $slope * (cos($omega * $f2) - cos($omega * $f1)) / ($omega * $omega)}]
    }
    return $sum
}

proc budget::segment_sum {frequencies values from to} {
    return [cross_sum $frequencies $values 0 $from $to]
}

# Figures that the deck prints into noise_figures.txt
proc budget::deck_figures {folder} {
    set figures {}
    foreach line [split [read_text [file join $folder noise_figures.txt]] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "noise_figures.txt: unreadable line \"$line\""
        }
        dict set figures $name $value
    }
    foreach name {gain_sout_mv_per_ff gain_cal_mv_per_ff excitation_v preamp_gain reference_time_ns
        stage_gain eps_in_pct eps_vcm_pct sense_f3db_hz pair_gm_us cin_pf} {
        if {![dict exists $figures $name]} {
            fail "noise_figures.txt has no $name"
        }
    }
    return $figures
}

# Temperature of the run from its deck's .temp line, or from a header that the deck includes
proc budget::temperature {folder} {
    set deck [read_text [file join $folder run.sp]]
    set texts [list $deck]
    foreach {- included} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $deck] {
        set path [file join $folder $included]
        if {[file exists $path]} {
            lappend texts [read_text $path]
        }
    }
    foreach text $texts {
        if {[regexp -line -nocase {^\s*\.temp\s+(\S+)} $text -> celsius] && [string is double -strict $celsius]} {
            return [expr {$celsius + 273.15}]
        }
    }
    fail "run.sp of $folder has no .temp line, nor a header with one"
}

# The preamp's response to SOUT over its gain at 10 kHz, squared, on the noise grid (the deck's
# noise_strobe.txt), or ones where the strobe is taken at SOUT itself (mode out)
proc budget::strobe_weights {folder frequencies mode} {
    if {$mode eq "out"} {
        return [lrepeat [llength $frequencies] 1.0]
    }
    set lines [split [string trim [read_text [file join $folder noise_strobe.txt]]] \n]
    if {[lindex $lines 0 0] ne "frequency"} {
        fail "noise_strobe.txt has no header"
    }
    set weights {}
    foreach line [lrange $lines 1 end] frequency $frequencies {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || $frequency eq ""
            || abs([lindex $line 0] / $frequency - 1) > 1e-6} {
            fail "noise_strobe.txt: line \"$line\" does not fit the noise grid"
        }
        lappend weights [lindex $line 1]
    }
    return $weights
}

# Per source, in V^2 at SOUT: the strobe's sample in sense, the stage's reference sample and the
# preamp's own noise, each below and above split_hz; the cross term of the two samples; the charge
# that the amplifier's reset froze, through the stage's gain, in full and as far as the reference
# leaves it uncancelled; and the total. The two samples of one source are taken to cancel at low
# frequency, as every slow disturbance sits in both.
# Options: sources (device kind pairs to keep, all when empty) and sinc (hold time of a
# sample-and-hold source, whose spectrum the transient check sees through sinc^2).
proc budget::analyse {folder args} {
    set options [dict merge {sources {} sinc 0 split_hz 1e7 top_hz 1e10 strobe preamp} $args]
    set figures [deck_figures $folder]
    set delay [expr {[dict get $figures reference_time_ns] * 1e-9}]
    set preamp [dict get $figures preamp_gain]
    set stage_gain [dict get $figures stage_gain]
    if {$preamp <= 0 || $delay <= 0 || $stage_gain <= 0} {
        fail "noise_figures.txt: preamp gain $preamp, delay $delay, stage gain $stage_gain"
    }
    set eps [uncancelled $figures]
    set parts {}
    foreach part {sense stage reset preamp} {
        set columns [columns [read_raw [file join $folder noise_$part.raw]]]
        if {![dict exists $columns frequency]} {
            fail "noise_$part.raw has no frequency"
        }
        dict set parts $part $columns
    }
    set frequencies [dict get $parts sense frequency]
    foreach part {stage reset preamp} {
        if {[dict get $parts $part frequency] ne $frequencies} {
            fail "noise_$part.raw has another frequency grid"
        }
    }
    set weights {}
    foreach frequency $frequencies {
        set x [expr {acos(-1) * $frequency * [dict get $options sinc]}]
        lappend weights [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
    }
    set strobe [strobe_weights $folder $frequencies [dict get $options strobe]]
    set split [dict get $options split_hz]
    set top [dict get $options top_hz]
    set kept [dict get $options sources]

    set table {}
    set names {}
    foreach part {sense stage reset} {
        lappend names {*}[dict keys [dict get $parts $part]]
    }
    foreach name [lsort -unique $names] {
        if {![string match onoise_* $name]} {
            continue
        }
        set source [source_of $name]
        if {$source eq "total"} {
            continue
        }
        lassign $source device kind
        if {[llength $kept] > 0} {
            set wanted 0
            foreach {keep_device keep_kind} $kept {
                if {[string match $keep_device $device] && [string match $keep_kind [regsub {#\d+$} $kind ""]]} {
                    set wanted 1
                }
            }
            if {!$wanted} {
                continue
            }
        }
        set spectra {}
        foreach part {sense stage reset preamp} {
            set density {}
            if {[dict exists $parts $part $name] && ($part ne "preamp" || [group_of $device] eq "comparator")} {
                foreach value [dict get $parts $part $name] weight $weights seen $strobe {
                    set power [expr {$value * $value * $weight}]
                    switch -- $part {
                        sense { set power [expr {$power * $seen}] }
                        reset { set power [expr {$power * $stage_gain * $stage_gain}] }
                        preamp { set power [expr {$power / ($preamp * $preamp)}] }
                    }
                    lappend density $power
                }
            } else {
                set density [lrepeat [llength $frequencies] 0.0]
            }
            dict set spectra $part $density
        }
        set geometric {}
        foreach a [dict get $spectra sense] b [dict get $spectra stage] {
            lappend geometric [expr {sqrt($a * $b)}]
        }
        set row [dict create device $device kind $kind group [group_of $device]]
        foreach part {sense stage reset preamp} {
            dict set row ${part}_low [segment_sum $frequencies [dict get $spectra $part] 0 $split]
            dict set row ${part}_high [segment_sum $frequencies [dict get $spectra $part] $split $top]
        }
        dict set row cross [expr {-2.0 * [cross_sum $frequencies $geometric $delay 0 $top]}]
        dict set row frozen [expr {$eps * $eps * ([dict get $row reset_low] + [dict get $row reset_high])}]
        dict set row total [expr {[dict get $row sense_low] + [dict get $row sense_high]
            + [dict get $row stage_low] + [dict get $row stage_high] + [dict get $row cross]
            + [dict get $row frozen] + [dict get $row preamp_low] + [dict get $row preamp_high]}]
        set above [expr {$eps * $eps * [segment_sum $frequencies [dict get $spectra reset] 1e9 $top]}]
        foreach part {sense stage preamp} {
            set above [expr {$above + [segment_sum $frequencies [dict get $spectra $part] 1e9 $top]}]
        }
        dict set row above_1ghz $above
        if {[dict get $row total] != 0 || [dict get $row sense_low] != 0 || [dict get $row reset_low] != 0} {
            lappend table $row
        }
    }
    if {[llength $table] == 0} {
        fail "no noise source in the spectra of $folder"
    }
    return [list $figures $table]
}

# Fraction of the frozen charge that reaches SOUT after the stage's reference, the larger of the
# two test pulses'. One weight serves both, because IN and the held VCM move together in reset
# and only their difference is frozen; two weights would count that common part.
proc budget::uncancelled {figures} {
    set in [dict get $figures eps_in_pct]
    set vcm [dict get $figures eps_vcm_pct]
    if {$in < 0 || $vcm < 0 || $in > 100 || $vcm > 100} {
        fail "noise_figures.txt: uncancelled fractions $in % and $vcm %"
    }
    return [expr {max($in, $vcm) / 100.0}]
}

# V^2 at SOUT to aF rms through the test cycle's gain at SOUT
proc budget::attofarad {power figures} {
    set gain [expr {[dict get $figures gain_sout_mv_per_ff] * 1e-6}]
    if {$gain <= 0} {
        fail "test cycle gain at SOUT [dict get $figures gain_sout_mv_per_ff] mV/fF"
    }
    return [expr {($power < 0 ? -1 : 1) * sqrt(abs($power)) / $gain}]
}

proc budget::sum_rows {table key {group *}} {
    set sum 0.0
    foreach row $table {
        if {[string match $group [dict get $row group]]} {
            set sum [expr {$sum + [dict get $row $key]}]
        }
    }
    return $sum
}

# Figures of the bench: the estimate, its parts, and the amplifier's excess factor gamma from
# q^2 tau = gamma kT (Cf + Cin)^2 / gm over the sense part of the amplifier's own devices
proc budget::bench_lines {folder} {
    variable boltzmann
    lassign [analyse $folder] figures table
    set total [sum_rows $table total]
    if {$total <= 0} {
        fail "the estimate's power is $total"
    }
    set lines {}
    lappend lines "input_noise_af = [format %.2f [attofarad $total $figures]]"
    foreach part {sense stage reset preamp} {
        set power [expr {[sum_rows $table ${part}_low] + [sum_rows $table ${part}_high]}]
        lappend lines "${part}_part_af = [format %.2f [attofarad $power $figures]]"
    }
    lappend lines "frozen_part_af = [format %.2f [attofarad [sum_rows $table frozen] $figures]]"
    lappend lines "eps_pct = [format %.2f [expr {100.0 * [uncancelled $figures]}]]"
    lappend lines "cross_af = [format %.2f [attofarad [sum_rows $table cross] $figures]]"
    lappend lines "above_1ghz_af = [format %.2f [attofarad [sum_rows $table above_1ghz] $figures]]"

    set kelvin [temperature $folder]
    set charge_per_volt [expr {[dict get $figures excitation_v] * 1e-18 / ([dict get $figures gain_sout_mv_per_ff] * 1e-6)}]
    set tau [expr {1.0 / (2 * acos(-1) * [dict get $figures sense_f3db_hz])}]
    set gm [expr {[dict get $figures pair_gm_us] * 1e-6}]
    set capacitance [expr {[dict get $figures cin_pf] * 1e-12}]
    foreach {name pattern} {gamma xamp.* gamma_pair {input pair}} {
        set power 0.0
        foreach row $table {
            set device [dict get $row device]
            if {($name eq "gamma" && [string match $pattern $device])
                || ($name eq "gamma_pair" && [dict get $row group] eq $pattern)} {
                set power [expr {$power + [dict get $row sense_low] + [dict get $row sense_high]}]
            }
        }
        set charge_squared [expr {$power * $charge_per_volt * $charge_per_volt}]
        lappend lines "$name = [format %.3f [expr {$charge_squared * $tau * $gm / ($boltzmann * $kelvin * $capacitance * $capacitance)}]]"
        if {$name eq "gamma"} {
            lappend lines "q2tau_c2s = [format %.4g [expr {$charge_squared * $tau}]]"
        }
    }
    return [list $lines $figures $table]
}

# Group table of one run: aF rms of each part, the cross term, the total and its share. The frozen
# charge is listed in full and as far as it is left uncancelled; only the latter is in the total.
proc budget::group_rows {figures table} {
    variable groups
    set total [sum_rows $table total]
    set rows {}
    foreach {group -} [concat $groups {other {}}] {
        set powers {}
        foreach key {sense_low sense_high stage_low stage_high cross reset_low reset_high frozen
            preamp_low preamp_high total} {
            dict set powers $key [sum_rows $table $key $group]
        }
        if {[dict get $powers total] == 0 && [dict get $powers reset_low] == 0 && [dict get $powers sense_low] == 0} {
            continue
        }
        set cells [list $group]
        foreach key {sense_low sense_high stage_low stage_high cross} {
            lappend cells [format %.0f [attofarad [dict get $powers $key] $figures]]
        }
        lappend cells [format %.0f [attofarad [expr {[dict get $powers reset_low] + [dict get $powers reset_high]}] $figures]]
        lappend cells [format %.0f [attofarad [dict get $powers frozen] $figures]]
        lappend cells [format %.0f [attofarad [expr {[dict get $powers preamp_low] + [dict get $powers preamp_high]}] $figures]]
        lappend cells [format %.0f [attofarad [dict get $powers total] $figures]]
        lappend cells [format %.1f [expr {100.0 * [dict get $powers total] / $total}]]
        lappend rows $cells
    }
    return $rows
}

# Record of the budget at several corners; a corner that could not be read is written as failed
# and makes the command fail after the record is written
proc budget::write_record {output command runs} {
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set lines [list "# Noise budget of one decision" "" \
        "Generated by `$command`, $date UTC. The noise bench (schematic with the extracted comparator) at each" \
        "corner, source by source, in aF rms referred to the input through the gain at SOUT of its transient" \
        "test cycle. This is an estimate from .noise, since ngspice has no periodic noise analysis. Sense is" \
        "SOUT at the strobe as the preamp sees it, and reference is what the gain stage freezes when its" \
        "reset opens, both split at 10 MHz. The cross term is their double sampling (negative: it removes" \
        "power). Frozen is the charge that the amplifier's reset freezes on IN and the held VCM, through the" \
        "stage's gain, first in full and then weighted by the fraction eps that reaches SOUT after the" \
        "stage's reference (the larger of the two pulse cycles'). Preamp is the comparator's own devices at" \
        "the preamp output over its gain. A group's total adds its parts in power. Left out: the StrongARM's" \
        "own noise and the comparator's hold of SOUT at the clock's rise." ""]
    set summary [list "| corner | estimate (aF) | sense | reference | cross | frozen in full | frozen uncancelled | eps (%) | preamp | above 1 GHz | gamma | gamma of the pair | gain at SOUT (mV/fF) | pair gm (uS) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set tables {}
    set failed 0
    foreach pair $runs {
        lassign [split $pair =] corner folder
        if {[catch {
            lassign [bench_lines $folder] figure_lines figures table
            set values {}
            foreach line $figure_lines {
                regexp {^(\w+) = (\S+)$} $line -> name value
                dict set values $name $value
            }
            lappend summary [format "| %s | %.0f | %.0f | %.0f | %.0f | %.0f | %.0f | %.1f | %.0f | %.0f | %.2f | %.2f | %.2f | %.0f |" $corner \
                [dict get $values input_noise_af] [dict get $values sense_part_af] [dict get $values stage_part_af] \
                [dict get $values cross_af] [dict get $values reset_part_af] [dict get $values frozen_part_af] \
                [dict get $values eps_pct] [dict get $values preamp_part_af] [dict get $values above_1ghz_af] \
                [dict get $values gamma] [dict get $values gamma_pair] [dict get $figures gain_sout_mv_per_ff] \
                [dict get $figures pair_gm_us]]
            lappend tables "## $corner" "" \
                "| contributor | sense below 10 MHz | sense above | reference below 10 MHz | reference above | cross | frozen in full | frozen uncancelled | preamp | total | share (%) |" \
                "|---|---|---|---|---|---|---|---|---|---|---|"
            foreach row [group_rows $figures $table] {
                lappend tables "| [join $row { | }] |"
            }
            lappend tables ""
        } message]} {
            lappend summary "| $corner | failed: $message |"
            incr failed
        }
    }
    set text [join [concat $lines $summary [list ""] $tables] \n]\n
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    if {$failed > 0} {
        fail "$failed corner(s) failed, recorded in $output"
    }
    return [string trimright $text]
}

proc budget::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        bench {
            if {[llength $arguments] != 2} {
                fail "usage: noise_budget.tcl bench RUN_FOLDER"
            }
            set folder [lindex $arguments 1]
            lassign [bench_lines $folder] lines figures table
            set channel [open [file join $folder budget.txt] w]
            puts $channel "# group sense_below_10MHz sense_above reference_below_10MHz reference_above cross frozen_in_full frozen_uncancelled preamp total share_percent (aF rms at SOUT's gain; cross is negative power)"
            foreach row [group_rows $figures $table] {
                puts $channel [join [lmap cell $row {string map {" " _} $cell}] " "]
            }
            close $channel
            return [join $lines \n]
        }
        record {
            lassign $arguments - output command
            set runs [lrange $arguments 3 end]
            if {$output eq "" || [llength $runs] == 0} {
                fail "usage: noise_budget.tcl record OUTPUT COMMAND CORNER=RUN_FOLDER ..."
            }
            return [write_record $output $command $runs]
        }
        estimate {
            set folder [lindex $arguments 1]
            set options [lrange $arguments 2 end]
            set sources {}
            set sinc 0
            set strobe out
            foreach {option value} $options {
                switch -- $option {
                    --sources { set sources $value }
                    --sinc { set sinc $value }
                    --strobe { set strobe $value }
                    default { fail "unknown option $option" }
                }
            }
            if {[llength $sources] == 0 || [llength $sources] % 2 != 0 || ![string is double -strict $sinc]
                || $strobe ni {out preamp}} {
                fail "usage: noise_budget.tcl estimate RUN_FOLDER --sources {DEVICE KIND ...} --sinc SECONDS \[--strobe out|preamp\]"
            }
            lassign [analyse $folder sources $sources sinc $sinc strobe $strobe] figures table
            set found [lsort -unique [lmap row $table {dict get $row device}]]
            foreach {device kind} $sources {
                if {[lsearch -glob $found $device] < 0} {
                    fail "no source of $device in the spectra"
                }
            }
            return "estimate_af = [format %.2f [attofarad [sum_rows $table total] $figures]]"
        }
        default {
            fail "usage: noise_budget.tcl bench RUN_FOLDER | estimate RUN_FOLDER --sources {...} --sinc SECONDS"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} result]} {
        puts stderr "noise_budget.tcl: $result"
        exit 1
    }
    puts $result
    exit 0
}
