#!/usr/bin/env tclsh
# Step measurement on ngspice wrdata output (wr_singlescale, wr_vecnames)

namespace eval steps {
    variable usage "usage: steps.tcl steps FILE | cal FILE MISMATCH_PF | retrim FILE | span FILE_HIGH FILE_LOW FILE_MID | readout FILE"

    # Seconds before the strobe, the hold's opening and PHX at which a level is read, and the
    # test capacitor in fF
    variable strobe_lead 1e-9
    variable test_ff 10.0
    variable settle_window 20e-9
    variable span_mismatch_ff 64.0
    variable span_codes 1023.0

    # Signals of the readout bench's cycles after the test cycle, in fF, and the largest error of a
    # point in the linear range: a fraction of its signal, but never less than the floor, since a
    # balanced cycle's step wanders by up to about 0.05 fF with the cycles before it
    variable readout_signals_ff {2 10 20 30 -2 -10 -20 -30}
    variable readout_tolerance 0.01
    variable readout_floor_ff 0.05
}

proc steps::fail {message} {
    return -code error -errorcode {STEPS FAIL} $message
}

proc steps::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Reading

proc steps::read_wave {path needed} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set status [catch {read $channel} text]
    close $channel
    if {$status} {
        fail "cannot read $path"
    }

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        fail "$path has no header"
    }
    set positions [dict create]
    set index 0
    foreach name $header {
        if {[is_number $name] || ![regexp {^[A-Za-z_]} $name]} {
            fail "$path: header field \"$name\" is not a name"
        }
        set key [string tolower $name]
        regexp {^v\((.+)\)$} $key -> key
        if {[dict exists $positions $key]} {
            fail "$path: column $name appears twice"
        }
        dict set positions $key $index
        incr index
    }
    set width [llength $header]

    foreach name $needed {
        if {![dict exists $positions $name]} {
            fail "$path has no column $name"
        }
        set columns($name) {}
    }

    set row_count 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line $line_number: [llength $fields] fields, expected $width (truncated file?)"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $line_number: \"$field\" is not a number"
            }
        }
        foreach name $needed {
            lappend columns($name) [expr {double([lindex $fields [dict get $positions $name]])}]
        }
        incr row_count
    }
    if {$row_count < 2} {
        fail "$path holds fewer than two rows"
    }

    set previous -Inf
    foreach t $columns(time) {
        if {$t < $previous} {
            fail "$path: time runs backwards at $t"
        }
        set previous $t
    }

    set wave [dict create path $path]
    foreach name $needed {
        dict set wave $name $columns($name)
    }
    return $wave
}

# Waveform primitives

proc steps::threshold {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {($low + $high) / 2.0}]
}

# Crossing times of a digital column, by linear interpolation, direction rise or fall
proc steps::edges {wave name direction} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set level [threshold $values]
    set result {}
    set previous_value [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set was_high [expr {$previous_value > $level}]
        set is_high [expr {$v > $level}]
        if {$was_high != $is_high && ($direction eq "rise") == $is_high} {
            set fraction [expr {($level - $previous_value) / ($v - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($t - $previous_time)}]
        }
        set previous_value $v
        set previous_time $t
    }
    return $result
}

# Index of the last sample at or before t
proc steps::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc steps::value_at {wave name t} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "[dict get $wave path]: time $t is outside the data"
    }
    set i [locate $times $t]
    set j [expr {min($i + 1, [llength $times] - 1)}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $j]
    set v0 [lindex $values $i]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values $j]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First of the edge times strictly between start and stop, or {} when none is
proc steps::first_between {times start stop} {
    foreach t $times {
        if {$t > $start && $t < $stop} {
            return $t
        }
    }
    return {}
}

# Lowest and highest value over [start, stop], both ends interpolated
proc steps::range_over {wave name start stop} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set start [expr {max($start, [lindex $times 0])}]
    set low [value_at $wave $name $start]
    set high $low
    set end_value [value_at $wave $name $stop]
    set low [expr {min($low, $end_value)}]
    set high [expr {max($high, $end_value)}]
    set last [expr {[llength $times] - 1}]
    for {set i [expr {[locate $times $start] + 1}]} {$i <= $last} {incr i} {
        if {[lindex $times $i] >= $stop} {
            break
        }
        set v [lindex $values $i]
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    return [list $low $high]
}

# Cycles and steps

# Each cycle is {t_open t_strobe step t_hold}. The comparator holds its input when STB falls, just
# before PHR opens, so the step is that input (COLUMN: OUT, or SOUT where the gain stage feeds the
# comparator) before the strobe less the same before that STB fall. A PHR fall with no STB
# fall ahead of it, or with a second PHR fall before the next STB rise, is dropped, so a glitch
# during the supply ramp cannot pair two openings with one strobe.
proc steps::cycles {wave {column out}} {
    variable strobe_lead
    set opens [edges $wave phr fall]
    set strobes [edges $wave stb rise]
    set holds [edges $wave stb fall]
    set result {}
    set count [llength $opens]
    for {set k 0} {$k < $count} {incr k} {
        set t_open [lindex $opens $k]
        set t_hold {}
        foreach t $holds {
            if {$t >= $t_open} {
                break
            }
            set t_hold $t
        }
        if {$t_hold eq "" || $t_hold - $strobe_lead < [lindex [dict get $wave time] 0]} {
            continue
        }
        set t_strobe {}
        foreach t $strobes {
            if {$t > $t_open} {
                set t_strobe $t
                break
            }
        }
        if {$t_strobe eq ""} {
            break
        }
        if {$k + 1 < $count && [lindex $opens [expr {$k + 1}]] < $t_strobe} {
            continue
        }
        set step [expr {[value_at $wave $column [expr {$t_strobe - $strobe_lead}]] - [value_at $wave $column [expr {$t_hold - $strobe_lead}]]}]
        lappend result [list $t_open $t_strobe $step $t_hold]
    }
    return $result
}

# Index of the test cycle, the first one with TEST high at the middle of its window
proc steps::test_index {wave cycles} {
    set level [threshold [dict get $wave test]]
    set index 0
    foreach cycle $cycles {
        lassign $cycle t_open t_strobe
        if {[value_at $wave test [expr {($t_open + $t_strobe) / 2.0}]] > $level} {
            if {$index == 0} {
                fail "[dict get $wave path]: no cycle before the test cycle"
            }
            return $index
        }
        incr index
    }
    fail "[dict get $wave path]: no test cycle"
}

# Gain in volts per fF from the test cycle. The test capacitor moves OUT down (SIGN -1) and, through
# the inverting gain stage, SOUT up (SIGN +1).
proc steps::gain {wave cycles index {sign -1}} {
    variable test_ff
    set step_a [lindex $cycles [expr {$index - 1}] 2]
    set step_b [lindex $cycles $index 2]
    set difference [expr {$step_b - $step_a}]
    if {$difference == 0.0} {
        fail "[dict get $wave path]: zero gain in the test cycle"
    }
    if {$difference * $sign < 0.0} {
        fail "[dict get $wave path]: wrong polarity, the test cycle moves the step [expr {$difference > 0.0 ? {up} : {down}}]"
    }
    return [expr {$difference / $test_ff}]
}

proc steps::net_ff {wave} {
    set cycles [cycles $wave]
    set index [test_index $wave $cycles]
    set step_a [lindex $cycles [expr {$index - 1}] 2]
    return [expr {$step_a / [gain $wave $cycles $index]}]
}

proc steps::figure {name value} {
    return [format "%s = %.8g" $name $value]
}

# Modes

proc steps::mode_steps {path} {
    set wave [read_wave $path {time out phr stb test}]
    set cycles [cycles $wave]
    if {[llength $cycles] == 0} {
        fail "$path: no complete cycle"
    }
    set lines {}
    foreach cycle $cycles {
        lappend lines [figure step_mv [expr {[lindex $cycle 2] * 1e3}]]
    }
    return $lines
}

# SCK edges from the first rise of COLUMN up to the DONE that follows it: {t_from edges t_done count}
proc steps::search {wave column} {
    set path [dict get $wave path]
    set starts [edges $wave $column rise]
    if {[llength $starts] == 0} {
        fail "$path: [string toupper $column] never rises"
    }
    set t_from [lindex $starts 0]
    set clock_edges {}
    foreach t [edges $wave sck rise] {
        if {$t > $t_from} {
            lappend clock_edges $t
        }
    }
    set t_done {}
    foreach t [edges $wave done rise] {
        if {$t > $t_from} {
            set t_done $t
            break
        }
    }
    if {$t_done eq ""} {
        fail "$path: DONE never rises after [string toupper $column]"
    }
    if {[llength $clock_edges] < 9} {
        fail "$path: fewer than 9 SCK edges after [string toupper $column]"
    }
    set count 0
    foreach t $clock_edges {
        if {$t < $t_done} {
            incr count
        }
    }
    return [list $t_from $clock_edges $t_done $count]
}

# Residual in fF from the cycle after DONE
# Cycle A must open after DONE too, otherwise it is the last decision and not the final code.
# The decision and the readout are the gain stage's output, so the residual is read on SOUT.
proc steps::residual {wave t_done} {
    set cycles [cycles $wave sout]
    set index [test_index $wave $cycles]
    if {[lindex $cycles $index 0] <= $t_done || [lindex $cycles [expr {$index - 1}] 0] <= $t_done} {
        fail "[dict get $wave path]: the test cycle or the cycle before it opens before DONE"
    }
    set gain [gain $wave $cycles $index 1]
    return [list [expr {[lindex $cycles [expr {$index - 1}] 2] / $gain}] $gain $cycles]
}

proc steps::mode_cal {path mismatch} {
    variable settle_window
    variable strobe_lead
    if {![is_number $mismatch]} {
        fail "mismatch \"$mismatch\" is not a number"
    }
    set wave [read_wave $path {time sout phr phx stb test sck rstn done in vcm}]

    # Release, clock edges and DONE
    lassign [search $wave rstn] t_release clock_edges t_done cycle_count

    lassign [residual $wave $t_done] residual gain cycles

    # Offset before trim, from the cycle that SIGN is read from
    set t_sign_edge [lindex $clock_edges 2]
    set sign_cycle {}
    foreach cycle $cycles {
        if {[lindex $cycle 1] < $t_sign_edge} {
            set sign_cycle $cycle
        }
    }
    if {$sign_cycle eq ""} {
        fail "$path: no cycle before the third SCK edge"
    }
    set offset [expr {[lindex $sign_cycle 2] / $gain}]

    # IN over 20 ns of each reset, up to 1 ns before the hold opens. The hold's charge and the
    # clock's rise disturb IN after that by the same amount in every cycle, so they are left out.
    set in_settle {}
    foreach cycle $cycles {
        lassign $cycle t_open t_strobe step t_hold
        if {$t_hold > $t_release} {
            set t_end [expr {$t_hold - $strobe_lead}]
            lassign [range_over $wave in [expr {$t_end - $settle_window}] $t_end] low high
            set spread [expr {$high - $low}]
            if {$in_settle eq "" || $spread > $in_settle} {
                set in_settle $spread
            }
        }
    }
    if {$in_settle eq ""} {
        fail "$path: no reset ends after the release"
    }

    # VCM across PHX from the ninth SCK edge on
    set t_ninth [lindex $clock_edges 8]
    set sense_starts [edges $wave phx rise]
    set vcm_drift {}
    foreach cycle $cycles {
        lassign $cycle t_open t_strobe
        if {$t_strobe > $t_ninth} {
            set t_sense [first_between $sense_starts $t_open $t_strobe]
            if {$t_sense eq ""} {
                fail "$path: no PHX rise between the opening at $t_open and its strobe"
            }
            set drift [expr {abs([value_at $wave vcm [expr {$t_strobe - $strobe_lead}]] - [value_at $wave vcm [expr {$t_sense - $strobe_lead}]])}]
            if {$vcm_drift eq "" || $drift > $vcm_drift} {
                set vcm_drift $drift
            }
        }
    }
    if {$vcm_drift eq ""} {
        fail "$path: no cycle after the ninth SCK edge"
    }

    set lines [list [figure cycles $cycle_count] [figure residual_ff $residual]]
    if {$mismatch == 0.0} {
        lappend lines [figure offset_before_ff $offset]
    }
    lappend lines [figure in_settle_uv [expr {$in_settle * 1e6}]]
    lappend lines [figure vcm_drift_uv [expr {$vcm_drift * 1e6}]]
    return $lines
}

# Search rerun by START: SCK edges from START's rise to the DONE after it, and that search's residual
proc steps::mode_retrim {path} {
    set wave [read_wave $path {time sout phr phx stb test sck start done}]
    lassign [search $wave start] t_start clock_edges t_done cycle_count
    set residual [lindex [residual $wave $t_done] 0]
    return [list [figure cycles $cycle_count] [figure residual_ff $residual]]
}

# Lowest OUT while PHX is high in the two measured cycles, from cycle A's opening to the test
# cycle's strobe. Earlier cycles (supply ramp, first resets) are not judged.
proc steps::out_min_phx {wave} {
    set cycles [cycles $wave]
    set index [test_index $wave $cycles]
    set from [lindex $cycles [expr {$index - 1}] 0]
    set to [lindex $cycles $index 1]
    set level [threshold [dict get $wave phx]]
    set lowest {}
    foreach t [dict get $wave time] phx [dict get $wave phx] out [dict get $wave out] {
        if {$t >= $from && $t <= $to && $phx > $level && ($lowest eq "" || $out < $lowest)} {
            set lowest $out
        }
    }
    if {$lowest eq ""} {
        fail "[dict get $wave path]: PHX is never high in the measured cycles"
    }
    return $lowest
}

# Each end is taken from midscale: the midscale run's net step is the channel's own offset,
# which would otherwise add to one end and take from the other.
proc steps::mode_span {path_high path_low path_mid} {
    variable span_mismatch_ff
    variable span_codes
    set needed {time out phr stb test phx}
    set wave_high [read_wave $path_high $needed]
    set wave_low [read_wave $path_low $needed]
    set wave_mid [read_wave $path_mid $needed]
    set offset [net_ff $wave_mid]
    set span_high [expr {$span_mismatch_ff + [net_ff $wave_high] - $offset}]
    set span_low [expr {$span_mismatch_ff - [net_ff $wave_low] + $offset}]
    set out_min [expr {min([out_min_phx $wave_high], [out_min_phx $wave_low], [out_min_phx $wave_mid])}]
    return [list \
        [figure span_ff $span_high] \
        [figure span_ff $span_low] \
        [figure step_ff [expr {($span_high + $span_low) / $span_codes}]] \
        [figure out_min_v $out_min]]
}

# Readout after calibration: each signal cycle's SOUT step less the residual cycle's, against the
# signal. The gain is the least-squares slope through the origin of the points of 10 fF or less; a
# signal is in the linear range when it and every smaller one, of both signs, read within the
# tolerance (or the floor) of the line.
proc steps::mode_readout {path} {
    variable strobe_lead
    variable readout_signals_ff
    variable readout_tolerance
    variable readout_floor_ff
    set wave [read_wave $path {time sout phr phx stb test sck rstn done}]
    lassign [search $wave rstn] t_release clock_edges t_done cycle_count
    set cycles [cycles $wave sout]
    set index [test_index $wave $cycles]
    if {[lindex $cycles [expr {$index - 1}] 0] <= $t_done} {
        fail "$path: the cycle before the test cycle opens before DONE"
    }
    set count [llength $readout_signals_ff]
    if {[llength $cycles] < $index + 1 + $count} {
        fail "$path: [expr {[llength $cycles] - $index - 1}] cycles after the test cycle, expected $count"
    }
    set reference [lindex $cycles [expr {$index - 1}] 2]

    set sum_product 0.0
    set sum_square 0.0
    set deltas {}
    set levels {}
    set k [expr {$index + 1}]
    foreach signal $readout_signals_ff {
        set cycle [lindex $cycles $k]
        incr k
        set delta [expr {[lindex $cycle 2] - $reference}]
        lappend deltas $delta
        lappend levels [value_at $wave sout [expr {[lindex $cycle 1] - $strobe_lead}]]
        if {abs($signal) <= 10.0} {
            set sum_product [expr {$sum_product + $signal * $delta}]
            set sum_square [expr {$sum_square + $signal * $signal}]
        }
    }
    set gain [expr {$sum_product / $sum_square}]
    if {$gain <= 0.0} {
        fail "$path: wrong polarity or no gain, SOUT does not rise with the signal"
    }

    # errors in fF, and the linear range
    set errors [dict create]
    foreach signal $readout_signals_ff delta $deltas {
        dict set errors $signal [expr {$delta / $gain - $signal}]
    }
    set magnitudes [lsort -real -unique [lmap signal $readout_signals_ff {expr {abs($signal)}}]]
    set linear 0.0
    foreach magnitude $magnitudes {
        set worst 0.0
        foreach signal $readout_signals_ff {
            if {abs($signal) == $magnitude} {
                set worst [expr {max($worst, abs([dict get $errors $signal]))}]
            }
        }
        if {$worst > max($readout_tolerance * $magnitude, $readout_floor_ff)} {
            break
        }
        set linear $magnitude
    }
    set error_20 0.0
    foreach signal $readout_signals_ff {
        if {abs($signal) <= 20.0} {
            set error_20 [expr {max($error_20, abs([dict get $errors $signal]))}]
        }
    }
    return [list \
        [figure gain_mv_per_ff [expr {$gain * 1e3}]] \
        [figure error_20_ff $error_20] \
        [figure linear_ff $linear] \
        [figure sout_low_v [tcl::mathfunc::min {*}$levels]] \
        [figure sout_high_v [tcl::mathfunc::max {*}$levels]]]
}

proc steps::main {arguments} {
    variable usage
    set mode [lindex $arguments 0]
    set operands [lrange $arguments 1 end]
    switch -- $mode {
        steps { set count 1 }
        cal   { set count 2 }
        retrim { set count 1 }
        span  { set count 3 }
        readout { set count 1 }
        default { fail $usage }
    }
    if {[llength $operands] != $count} {
        fail $usage
    }
    return [mode_$mode {*}$operands]
}

# Figures are printed only after every one of them has been computed.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steps::main $argv} result]} {
        puts stderr "steps.tcl: $result"
        exit 1
    }
    puts [join $result \n]
    exit 0
}
