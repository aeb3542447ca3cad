# Records of the model outside CI: the fine trim's DNL and INL, and the mismatch sweep
# usage: tclsh scripts/model_records.tcl dnl OUTPUT TABLES COMMAND CORNER=RUN ...
#        tclsh scripts/model_records.tcl sweep OUTPUT TABLES COMMAND NOISE_CHECK OFFSET_SAMPLES CORNER=RUN=OFFSETS ...
#        tclsh scripts/model_records.tcl inputs OUTPUT NOISE_CHECK
# RUN is the folder of one model bench run (model.vvp and model.args), OFFSETS a signoff sim --out
# folder of cmp_offset samples at the same corner, NOISE_CHECK the transistor noise check's
# "name = value" record. A corner that could not be run is recorded as failed and makes the script
# exit 1 after writing the record; a missing or unreadable noise check or previous record stops it
# before anything is written. The inputs mode checks those two alone, before the long runs.

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# model.args of a run, checked for the parameters that every record needs
proc run_arguments {run} {
    foreach name {model.vvp model.args} {
        if {![file exists [file join $run $name]]} {
            error "no $name in $run (the model bench did not finish)"
        }
    }
    set arguments [split [string trim [read_file [file join $run model.args]]] \n]
    foreach needed {swing_p_v c_off_ff ladder} {
        if {[lsearch -glob $arguments "+$needed=*"] < 0} {
            error "$run/model.args has no $needed"
        }
    }
    return $arguments
}

proc simulate {run arguments} {
    if {[catch {exec vvp -n [file join $run model.vvp] {*}$arguments 2>@1} output]} {
        error "vvp: $output"
    }
    return $output
}

proc value {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> number] || ![string is double -strict $number]} {
        error "the model printed no $name"
    }
    return $number
}

proc argument {arguments name} {
    set index [lsearch -glob $arguments "+$name=*"]
    if {$index < 0} {
        return ""
    }
    return [lindex [split [lindex $arguments $index] =] 1]
}

# DNL

proc dnl_row {corner run tables} {
    set arguments [run_arguments $run]
    set table [file join $tables $corner.txt]
    set output [simulate $run [concat $arguments [list +mode=dnl +table=$table]]]
    set span [simulate $run [concat $arguments [list +mode=span]]]
    set spans [regexp -all -inline -line {^span_ff = (\S+)$} $span]
    if {[llength $spans] != 4} {
        error "the model printed no span"
    }
    return [format "| %s | %.4f | %.2f | %.2f | %.3f | %.3f | %.1f |" $corner [value $output lsb_ff] \
        [lindex $spans 1] [lindex $spans 3] [value $output dnl_worst_lsb] [value $output inl_worst_lsb] \
        [argument $arguments c_off_ff]]
}

# Sweep

# Fixed seed pairs {offset noise}; each pair runs once with the decision noise and once without
set sweep_seeds {{11 1} {37 5}}
set sweep_count 2000
set outside_count 4

proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, too few for a sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach number $values {
        set sum [expr {$sum + ($number - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# 99 % point of the residual's magnitude
proc point99 {mean sigma} {
    return [expr {abs($mean) + 2.58 * $sigma}]
}

# Mean, sigma and count of the comparator offset samples at one corner. Every sample folder must
# hold an offset, and there must be exactly as many as were asked for.
proc offset_statistics {corner offsets expected} {
    set folders [glob -nocomplain -types d -directory [file join $offsets spec cmp_offset] ${corner}_sample_*]
    set values {}
    foreach folder [lsort -dictionary $folders] {
        set log [file join $folder run.log]
        if {![file exists $log] || ![regexp -line {^offset_mv = (\S+)$} [read_file $log] -> number]
            || ![string is double -strict $number]} {
            error "$folder: no offset printed"
        }
        lappend values $number
    }
    if {[llength $values] != $expected} {
        error "[llength $values] comparator offset samples at $corner in $offsets, not $expected"
    }
    return [concat [mean_sigma $values] [llength $values]]
}

# measured_af and estimate_af of the transistor noise check's "name = value" file
proc noise_check {path} {
    if {![file exists $path]} {
        error "no noise check record $path"
    }
    set text [read_file $path]
    set result {}
    foreach name {measured_af estimate_af} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> number]
            || ![string is double -strict $number] || $number <= 0} {
            error "$path has no positive $name"
        }
        lappend result $number
    }
    return $result
}

proc noise_scale {measured estimate} {
    return [expr {max(1.0, double($measured) / $estimate)}]
}

# One sweep table as written by model_run: the values in range, then the marker line and the
# values outside it
proc read_sweep_table {path count} {
    set residuals {}
    set cycles {}
    set sat_inside 0
    set sat_outside 0
    set outside -1
    foreach line [split [string trim [read_file $path]] \n] {
        if {$line eq "# outside the range"} {
            set outside 0
            continue
        }
        if {[string match "#*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path: unreadable line \"$line\""
        }
        lassign $fields mismatch trip residual cycle sat
        foreach number [list $mismatch $trip $residual] {
            if {![string is double -strict $number]} {
                error "$path: unreadable line \"$line\""
            }
        }
        if {![string is integer -strict $cycle] || $sat ni {0 1}} {
            error "$path: unreadable line \"$line\""
        }
        if {$outside >= 0} {
            incr outside
            incr sat_outside $sat
        } else {
            lappend residuals $residual
            lappend cycles $cycle
            incr sat_inside $sat
        }
    }
    if {[llength $residuals] != $count || $outside != $::outside_count} {
        error "$path holds [llength $residuals] values and [expr {max($outside, 0)}] outside the range"
    }
    return [dict create residuals $residuals cycles $cycles sat_inside $sat_inside sat_outside $sat_outside \
        outside $outside]
}

# Figures of one or more tables together
proc sweep_figures {tables} {
    set residuals {}
    set cycles {}
    set sat_inside 0
    set sat_outside 0
    set outside 0
    foreach table $tables {
        lappend residuals {*}[dict get $table residuals]
        lappend cycles {*}[dict get $table cycles]
        incr sat_inside [dict get $table sat_inside]
        incr sat_outside [dict get $table sat_outside]
        incr outside [dict get $table outside]
    }
    lassign [mean_sigma $residuals] mean sigma
    set worst 0.0
    set beyond 0
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
        if {abs($residual) > 1.0} {
            incr beyond
        }
    }
    return [dict create mean $mean sigma $sigma worst $worst point99 [point99 $mean $sigma] beyond $beyond \
        count [llength $residuals] cycles [lsort -integer -unique $cycles] sat_inside $sat_inside \
        sat_outside $sat_outside outside $outside]
}

proc residual_row {corner noise seeds figures} {
    dict with figures {
        return [format "| %s | %.0f | %s | %.3f | %.3f | %.3f | %.3f | %d of %d | %s | %d | %d of %d |" $corner $noise \
            $seeds $mean $sigma $worst $point99 $beyond $count [join $cycles ", "] $sat_inside $sat_outside $outside]
    }
}

# One corner: its parameter row and its residual rows, with and without the decision noise
proc sweep_corner {corner run offsets tables scale samples command} {
    set arguments [run_arguments $run]
    set estimate [argument $arguments noise_af]
    if {![string is double -strict $estimate] || $estimate <= 0} {
        error "$run/model.args has no positive noise_af"
    }
    lassign [offset_statistics $corner $offsets $samples] offset_mean offset_sigma offset_count
    set noise [expr {$estimate * $scale}]
    set index [lsearch -glob $arguments +noise_af=*]
    set parameters [format "| %s | %.3f | %.3f | %d | %.0f | %.0f |" $corner $offset_mean $offset_sigma \
        $offset_count $estimate $noise]

    set rows {}
    set points {}
    foreach level [list $noise 0] {
        set suffix [expr {$level > 0 ? "" : "_no_noise"}]
        set pooled {}
        foreach pair $::sweep_seeds {
            lassign $pair offset_seed noise_seed
            set table [file join $tables ${corner}_seeds_${offset_seed}_${noise_seed}$suffix.txt]
            set output [simulate $run [concat [lreplace $arguments $index $index +noise_af=$level] [list \
                +mode=sweep +count=$::sweep_count +from_pf=-1.5 +to_pf=1.5 +offset_mean_mv=$offset_mean \
                +offset_sigma_mv=$offset_sigma +offset_seed=$offset_seed +seed=$noise_seed +table=$table]]]
            if {[value $output values] != $::sweep_count} {
                error "the model swept [value $output values] values"
            }
            write_file $table [format "# %s, offset seed %d, noise seed %d, decision noise %.0f aF rms\n%s" \
                $command $offset_seed $noise_seed $level [read_file $table]]
            set figures [read_sweep_table $table $::sweep_count]
            lappend pooled $figures
            set seeds [expr {$level > 0 ? "$offset_seed, $noise_seed" : $offset_seed}]
            lappend rows [residual_row $corner $level $seeds [sweep_figures [list $figures]]]
        }
        set figures [sweep_figures $pooled]
        lappend rows [residual_row $corner $level both $figures]
        lappend points [dict get $figures point99]
    }
    return [list $parameters $rows $points]
}

proc corner_list {corners} {
    switch [llength $corners] {
        0 {return "no corner"}
        1 {return [lindex $corners 0]}
        default {return "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"}
    }
}

# Previous record: its command, date and residual table, the first table with mean and sigma
# columns. A table without the 99 % point gets it from its mean and sigma.
proc split_row {line} {
    set cells {}
    foreach cell [lrange [split $line |] 1 end-1] {
        lappend cells [string trim $cell]
    }
    return $cells
}

proc previous_record {path} {
    if {![file exists $path]} {
        error "no previous record $path"
    }
    set text [read_file $path]
    if {![regexp {Command: `([^`]+)`, (\d{4}-\d\d-\d\d \d\d:\d\d) UTC} $text -> command date]} {
        error "$path: no command and date"
    }
    set lines [split $text \n]
    set start -1
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        set header [split_row [lindex $lines $index]]
        if {"mean (fF)" in $header && "sigma (fF)" in $header
            && [string match "|---*" [lindex $lines [expr {$index + 1}]]]} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        error "$path: no residual table"
    }
    set mean_column [lsearch -exact $header "mean (fF)"]
    set sigma_column [lsearch -exact $header "sigma (fF)"]
    set computed [expr {"99 % point (fF)" ni $header}]
    if {$computed} {
        lappend header "99 % point (fF)"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {![string match "|*" $line]} {
            break
        }
        set cells [split_row $line]
        if {[llength $cells] == 2 && [string match "failed:*" [lindex $cells 1]]} {
            lappend rows $line
            continue
        }
        set mean [lindex $cells $mean_column]
        set sigma [lindex $cells $sigma_column]
        if {[llength $cells] != [llength $header] - $computed
            || ![string is double -strict $mean] || ![string is double -strict $sigma]} {
            error "$path: unreadable row \"$line\""
        }
        if {$computed} {
            lappend cells [format %.3f [point99 $mean $sigma]]
        }
        lappend rows "| [join $cells { | }] |"
    }
    if {[llength $rows] == 0} {
        error "$path: the residual table has no rows"
    }
    set separator "|[string repeat ---| [llength $header]]"
    return [dict create command $command date $date computed $computed \
        table [concat [list "| [join $header { | }] |" $separator] $rows]]
}

proc sweep_record {output tables command noise_path samples runs} {
    lassign [noise_check $noise_path] measured estimate
    set scale [noise_scale $measured $estimate]
    set previous [previous_record $output]
    file mkdir $tables
    foreach stale [glob -nocomplain -directory $tables *.txt] {
        file delete $stale
    }

    set parameter_rows {}
    set residual_rows {}
    set failed 0
    set over_noisy {}
    set over_quiet {}
    foreach pair $runs {
        lassign [split $pair =] corner run offsets
        if {[catch {sweep_corner $corner $run $offsets $tables $scale $samples $command} result]} {
            set result [string map {| / \n " "} $result]
            lappend parameter_rows "| $corner | failed: $result |"
            lappend residual_rows "| $corner | failed: $result |"
            incr failed
            continue
        }
        lassign $result parameters rows points
        lappend parameter_rows $parameters
        lappend residual_rows {*}$rows
        if {[lindex $points 0] > 1.0} {
            lappend over_noisy $corner
        }
        if {[lindex $points 1] > 1.0} {
            lappend over_quiet $corner
        }
    }

    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set seeds {}
    foreach pair $::sweep_seeds {
        lappend seeds "[lindex $pair 0] and [lindex $pair 1]"
    }
    set lines [list "# Mismatch sweep through the model" "" \
        "Command: `$command`, $date UTC. At each corner the model takes its parameters from the block" \
        "benches run there (charge, ladder, noise and cmp_offset, schematic with the extracted comparator)" \
        "and runs the SAR logic through $::sweep_count mismatch values from -1.5 to +1.5 pF, then four outside" \
        "the trim's range (-5, -4, +4 and +5 pF). Each value draws its comparator trip point from a normal" \
        "distribution with the mean and the sigma of that corner's $samples cmp_offset samples on the extracted" \
        "comparator (the comparator's own configuration), rather than about the trip point without mismatch," \
        "and every decision draws the decision noise. The sweep runs twice, with the offset and noise seeds" \
        "[join $seeds { and then }]." "" \
        "The decision noise at each corner is the noise bench's estimate there times the larger of 1 and the" \
        "transistor noise check's ratio of measured scatter to estimate. That check runs at typical alone and" \
        [format "measured %.0f aF rms against its estimate of %.0f aF, so the factor is %.3f at every corner." \
            $measured $estimate $scale] \
        "The same sweeps without the decision noise draw the same trip points and show the share of the" \
        "offsets and the quantisation." "" \
        "| corner | offset mean (mV) | offset sigma (mV) | samples | noise estimate (aF rms) | noise used (aF rms) |" \
        "|---|---|---|---|---|---|" {*}$parameter_rows "" \
        "The residual is the net mismatch that the final codes leave, in fF, and its 99 % point is taken as" \
        "the magnitude of the mean plus 2.58 sigma. The rows marked both pool the two seed pairs. The values" \
        "are in [file tail $tables]/CORNER_seeds_OFFSET_NOISE.txt and [file tail $tables]/CORNER_seeds_OFFSET_NOISE_no_noise.txt." "" \
        "| corner | noise (aF rms) | seeds | mean (fF) | sigma (fF) | worst (fF) | 99 % point (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |" \
        "|---|---|---|---|---|---|---|---|---|---|---|" {*}$residual_rows ""]
    if {$failed < [llength $runs]} {
        set scope [expr {$failed > 0 ? "Among the corners that ran, the" : "The"}]
        lappend lines "$scope pooled 99 % point with the decision noise exceeds the specification's 1 fF at\
            [corner_list $over_noisy], and the one without it at [corner_list $over_quiet]." ""
    }
    lappend lines "## Previous record" "" \
        "The record that this one replaced came from `[dict get $previous command]`, [dict get $previous date] UTC."
    if {[dict get $previous computed]} {
        lappend lines "Its table had no 99 % point, so that column is computed here from its mean and sigma."
    }
    lappend lines "" {*}[dict get $previous table]
    write_file $output [join $lines \n]\n
    puts [join $lines \n]
    return $failed
}

# Record

proc main {arguments} {
    lassign $arguments mode output tables command
    if {$mode eq "dnl" && [llength $arguments] > 4} {
        set failed [dnl_record $output $tables $command [lrange $arguments 4 end]]
    } elseif {$mode eq "sweep" && [llength $arguments] > 6} {
        lassign [lrange $arguments 4 5] noise_path samples
        if {![string is integer -strict $samples] || $samples < 2} {
            fail "OFFSET_SAMPLES is \"$samples\", not a count"
        }
        if {[catch {sweep_record $output $tables $command $noise_path $samples [lrange $arguments 6 end]} failed]} {
            fail $failed
        }
    } elseif {$mode eq "inputs" && [llength $arguments] == 3} {
        if {[catch {noise_check [lindex $arguments 2]; previous_record $output} message]} {
            fail $message
        }
        set failed 0
    } else {
        fail "usage: model_records.tcl dnl OUTPUT TABLES COMMAND CORNER=RUN ...\n       model_records.tcl sweep OUTPUT TABLES COMMAND NOISE_CHECK OFFSET_SAMPLES CORNER=RUN=OFFSETS ...\n       model_records.tcl inputs OUTPUT NOISE_CHECK"
    }
    if {$failed > 0} {
        fail "$failed corner(s) failed, recorded in $output"
    }
}

proc dnl_record {output tables command runs} {
    file mkdir $tables
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set lines [list "# Fine-trim DNL and INL of the model" "" \
        "Command: `$command`, $date UTC. Each corner's ladder comes from the 1024-code DC sweep of the" \
        "fine block and Coff from the charge bench, both simulated at that corner (schematic of the fine" \
        "block), and the model turns them into fF of mismatch. DNL and INL are against the end-point" \
        "line; the tables are in [file tail $tables]/CORNER.txt." "" \
        "| corner | LSB (fF) | span up (fF) | span down (fF) | worst DNL (LSB) | worst INL (LSB) | Coff (fF) |" \
        "|---|---|---|---|---|---|---|"]
    set failed 0
    foreach pair $runs {
        lassign [split $pair =] corner run
        if {[catch {dnl_row $corner $run $tables} row]} {
            set row "| $corner | failed: $row |"
            incr failed
        }
        lappend lines $row
    }
    write_file $output [join $lines \n]\n
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
