# Records of the model outside CI: the fine trim's DNL and INL, and the mismatch sweep
# usage: tclsh scripts/model_records.tcl dnl OUTPUT TABLES COMMAND CORNER=RUN ...
#        tclsh scripts/model_records.tcl sweep OUTPUT TABLES COMMAND CORNER=RUN=OFFSETS ...
# RUN is the folder of one model bench run (model.vvp and model.args), OFFSETS a signoff sim --out
# folder of cmp_offset samples at the same corner. Tables go to TABLES/CORNER.txt. A corner that
# could not be run is recorded as failed and makes the script exit 1 after writing the record.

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

proc offset_sigma {corner offsets} {
    set values {}
    foreach log [glob -nocomplain -directory $offsets spec/cmp_offset/${corner}_sample_*/run.log] {
        if {[regexp -line {^offset_mv = (\S+)$} [read_file $log] -> number]} {
            lappend values $number
        } else {
            error "[file dirname $log]: no offset printed"
        }
    }
    set count [llength $values]
    if {$count < 10} {
        error "$count comparator offset samples at $corner in $offsets"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach number $values {
        set sum [expr {$sum + ($number - $mean) ** 2}]
    }
    return [list [expr {sqrt($sum / ($count - 1))}] $count]
}

# With quiet set, the same sweep without the decision noise, to show the offsets' share
proc sweep_row {corner run offsets tables quiet} {
    set arguments [run_arguments $run]
    lassign [offset_sigma $corner $offsets] sigma samples
    set label $corner
    set table [file join $tables $corner.txt]
    if {$quiet} {
        set index [lsearch -glob $arguments +noise_af=*]
        set arguments [lreplace $arguments $index $index +noise_af=0]
        set label "$corner, no noise"
        set table [file join $tables ${corner}_no_noise.txt]
    }
    set output [simulate $run [concat $arguments [list +mode=sweep +count=200 +from_pf=-1.5 +to_pf=1.5 \
        +offset_sigma_mv=$sigma +offset_seed=11 +seed=1]]]
    write_file $table $output
    set residuals {}
    set cycles {}
    set misses 0
    set sat_inside 0
    set sat_outside 0
    set outside 0
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ni {value outside}} {
            continue
        }
        if {[llength $fields] != 10} {
            error "unreadable sweep line \"$line\""
        }
        lassign $fields tag index mismatch trip residual cycle sat
        if {$tag eq "outside"} {
            incr outside
            incr sat_outside $sat
            continue
        }
        lappend residuals $residual
        lappend cycles $cycle
        incr sat_inside $sat
        if {abs($residual) > 1.0} {
            incr misses
        }
    }
    set count [llength $residuals]
    if {$count != 200 || $outside != 4} {
        error "the sweep ran $count values and $outside outside the range"
    }
    set mean [expr {[tcl::mathop::+ {*}$residuals] / $count}]
    set sum 0.0
    set worst 0.0
    foreach residual $residuals {
        set sum [expr {$sum + ($residual - $mean) ** 2}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    set sigma_residual [expr {sqrt($sum / ($count - 1))}]
    set cycles [lsort -integer -unique $cycles]
    return [format "| %s | %.3f (%d) | %.0f | %.3f | %.3f | %.3f | %d | %s | %d | %d of %d |" $label $sigma $samples \
        [argument $arguments noise_af] $mean $sigma_residual $worst $misses [join $cycles ", "] $sat_inside \
        $sat_outside $outside]
}

# Record

proc main {arguments} {
    lassign $arguments mode output tables command
    set runs [lrange $arguments 4 end]
    if {$mode ni {dnl sweep} || [llength $runs] == 0} {
        fail "usage: model_records.tcl dnl|sweep OUTPUT TABLES COMMAND CORNER=RUN ..."
    }
    file mkdir $tables
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    if {$mode eq "dnl"} {
        set lines [list "# Fine-trim DNL and INL of the model" "" \
            "Command: `$command`, $date UTC. Each corner's ladder comes from the 1024-code DC sweep of the" \
            "fine block and Coff from the charge bench, both simulated at that corner (schematic of the fine" \
            "block), and the model turns them into fF of mismatch. DNL and INL are against the end-point" \
            "line; the tables are in [file tail $tables]/CORNER.txt." "" \
            "| corner | LSB (fF) | span up (fF) | span down (fF) | worst DNL (LSB) | worst INL (LSB) | Coff (fF) |" \
            "|---|---|---|---|---|---|---|"]
    } else {
        set lines [list "# Mismatch sweep through the model" "" \
            "Command: `$command`, $date UTC. At each corner the model takes its parameters from the block" \
            "benches run there (charge, ladder, noise and cmp_offset, schematic with the extracted comparator)" \
            "and runs the SAR logic through 200 mismatch values from -1.5 to +1.5 pF, then four outside the" \
            "trim's range (-5, -4, +4 and +5 pF). Each value draws its comparator offset about the nominal trip" \
            "point, with the sigma of the cmp_offset samples at that corner (fixed seed 11), and every decision" \
            "draws the decision noise of the noise bench (fixed seed 1). The residual is the net mismatch that" \
            "the final codes leave, in fF. The same sweep without the decision noise shows the share of the" \
            "offsets and the quantisation. The values are in [file tail $tables]/CORNER.txt and" \
            "[file tail $tables]/CORNER_no_noise.txt." "" \
            "| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |" \
            "|---|---|---|---|---|---|---|---|---|---|"]
    }
    set failed 0
    foreach pair $runs {
        set parts [split $pair =]
        set corner [lindex $parts 0]
        if {[catch {
            if {$mode eq "dnl"} {
                dnl_row $corner [lindex $parts 1] $tables
            } else {
                set noisy [sweep_row $corner [lindex $parts 1] [lindex $parts 2] $tables 0]
                set quiet [sweep_row $corner [lindex $parts 1] [lindex $parts 2] $tables 1]
                string cat $noisy \n $quiet
            }
        } row]} {
            set row "| $corner | failed: $row |"
            incr failed
        }
        lappend lines $row
    }
    write_file $output [join $lines \n]\n
    puts [join $lines \n]
    if {$failed > 0} {
        fail "$failed corner(s) failed, recorded in $output"
    }
}

main $argv
