# Writes the generated waveform inputs of tests/steps.test: tclsh make_cases.tcl FOLDER
# The testbench sources this file and writes them into a temporary folder, so none are committed.
#
# Every signal is piecewise linear and each file holds a row at every breakpoint of every column,
# so the linear interpolation in steps.tcl reproduces the intended waveforms exactly.
# Timing follows the channel with td = 10 ns, a 1 us cycle k and 2 ns edges centred on these times:
#   PHR falls at k+10n and rises at k+510n (so a cycle opens at k+10n)
#   SOUT, the gain stage's output, carries OUT's steps inverted
#   STB rises at k+500n and falls at k+1000n (so it is judged at k+500n)
#   PHX is high from k+30n to k+520n, SCK from k+530n to k+1030n

namespace eval cases {
    variable period 1e-6
    variable vdd 1.2
    variable rest 0.32
    variable in_base 0.30
    variable vcm_base 0.36
}

# Value of a breakpoint list {t v t v ...} at t, held beyond both ends
proc cases::pwl_at {points t} {
    set count [expr {[llength $points] / 2}]
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $points [expr {2 * $i}]]
        if {$t <= $t1} {
            set t0 [lindex $points [expr {2 * $i - 2}]]
            set v0 [lindex $points [expr {2 * $i - 1}]]
            set v1 [lindex $points [expr {2 * $i + 1}]]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# Logic signal high over each {start stop} window, with 2 ns edges centred on the window ends
proc cases::logic {windows} {
    variable vdd
    set points [list -1.0 0.0]
    foreach window [lsort -real -index 0 $windows] {
        lassign $window start stop
        lappend points [expr {$start - 1e-9}] 0.0 [expr {$start + 1e-9}] $vdd
        lappend points [expr {$stop - 1e-9}] $vdd [expr {$stop + 1e-9}] 0.0
    }
    return $points
}

proc cases::periodic {cycles high_from high_to} {
    variable period
    set windows {}
    for {set k -1} {$k < $cycles + 1} {incr k} {
        lappend windows [list [expr {$k * $period + $high_from}] [expr {$k * $period + $high_to}]]
    }
    return [logic $windows]
}

# OUT with one step a cycle (volts): it jumps by -20 mV as the reset opens at k+10n, moves from k+20n
# to k+300n and is reset from k+510n to k+560n.
# A spike of the given height starts at the strobe, and a dip to dip_level sits in k+700n..k+800n
# while PHX is low, so neither may reach a figure.
proc cases::out_wave {steps {spike 0.0} {dip_level {}}} {
    variable period
    variable rest
    set points [list -1.0 $rest]
    set k 0
    foreach step $steps {
        set base [expr {$k * $period}]
        set level [expr {$rest + $step}]
        lappend points [expr {$base + 9e-9}] $rest [expr {$base + 11e-9}] [expr {$rest - 20e-3}]
        lappend points [expr {$base + 20e-9}] [expr {$rest - 20e-3}] [expr {$base + 300e-9}] $level
        lappend points [expr {$base + 500e-9}] $level
        if {$spike != 0.0} {
            lappend points [expr {$base + 503e-9}] [expr {$level + $spike}]
        }
        lappend points [expr {$base + 510e-9}] $level [expr {$base + 560e-9}] $rest
        if {$dip_level ne ""} {
            lappend points [expr {$base + 700e-9}] $rest [expr {$base + 720e-9}] $dip_level
            lappend points [expr {$base + 780e-9}] $dip_level [expr {$base + 800e-9}] $rest
        }
        incr k
    }
    return $points
}

# IN moves by settle(k) over the 20 ns before the hold opens at k (STB falls there), after a large
# excursion early in the reset. The hold's kick after k and the jump as the reset opens at k+10n
# must not reach the figure.
proc cases::in_wave {cycles settle} {
    variable period
    variable in_base
    set points [list -1.0 $in_base]
    for {set k 0} {$k < $cycles} {incr k} {
        set base [expr {$k * $period}]
        set delta [expr {[dict exists $settle $k] ? [dict get $settle $k] : 2e-6}]
        lappend points [expr {$base - 21e-9}] $in_base [expr {$base - 1e-9}] [expr {$in_base + $delta}]
        lappend points [expr {$base + 1e-9}] [expr {$in_base + $delta + 200e-6}]
        lappend points [expr {$base + 9e-9}] [expr {$in_base + $delta + 200e-6}]
        lappend points [expr {$base + 11e-9}] [expr {$in_base + 3e-3}]
        lappend points [expr {$base + 40e-9}] [expr {$in_base + 1e-3}] [expr {$base + 510e-9}] [expr {$in_base + 1e-3}]
        lappend points [expr {$base + 530e-9}] [expr {$in_base + 2e-3}] [expr {$base + 600e-9}] $in_base
    }
    return $points
}

# VCM jumps as its sample switch opens and moves again before PHX rises at k+30n, which the figure
# must not see, then drifts by drift(k) during PHX up to the strobe of cycle k
proc cases::vcm_wave {cycles drift} {
    variable period
    variable vcm_base
    set points [list -1.0 $vcm_base]
    for {set k 0} {$k < $cycles} {incr k} {
        set base [expr {$k * $period}]
        set delta [expr {[dict exists $drift $k] ? [dict get $drift $k] : 1e-6}]
        lappend points [expr {$base + 9e-9}] $vcm_base [expr {$base + 11e-9}] [expr {$vcm_base - 1e-3}]
        lappend points [expr {$base + 25e-9}] [expr {$vcm_base - 0.5e-3}]
        lappend points [expr {$base + 40e-9}] [expr {$vcm_base - 0.5e-3}]
        lappend points [expr {$base + 400e-9}] [expr {$vcm_base - 0.5e-3 + $delta}]
        lappend points [expr {$base + 510e-9}] [expr {$vcm_base - 0.5e-3 + $delta}] [expr {$base + 560e-9}] $vcm_base
    }
    return $points
}

# Write columns (a dict of name to breakpoint list) sampled at every breakpoint in [0, stop]
proc cases::write {path stop columns} {
    set times [list 0.0 $stop]
    dict for {name points} $columns {
        foreach {t v} $points {
            if {$t > 0.0 && $t < $stop} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]

    # One pass a column, since both the rows and the breakpoints are sorted
    set table {}
    dict for {name points} $columns {
        set values {}
        set last [expr {[llength $points] / 2 - 1}]
        set i 0
        foreach t $times {
            while {$i < $last && [lindex $points [expr {2 * $i + 2}]] < $t} {
                incr i
            }
            if {$i == $last || $t <= [lindex $points 0]} {
                lappend values [pwl_at $points $t]
                continue
            }
            set t0 [lindex $points [expr {2 * $i}]]
            set v0 [lindex $points [expr {2 * $i + 1}]]
            set t1 [lindex $points [expr {2 * $i + 2}]]
            set v1 [lindex $points [expr {2 * $i + 3}]]
            if {$t >= $t1 || $t1 == $t0} {
                lappend values $v1
            } else {
                lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            }
        }
        lappend table $values
    }

    set channel [open $path w]
    puts $channel " [join [concat time [dict keys $columns]] "  "]"
    set row 0
    foreach t $times {
        set fields [list [format %.12e $t]]
        foreach values $table {
            lappend fields [format %.12e [lindex $values $row]]
        }
        puts $channel " [join $fields "  "]"
        incr row
    }
    close $channel
}

# Calibration run: release at 2.25 us, so SCK edge n is at (n+1) us + 530 ns, DONE 5 ns after
# edge 19, the cycle after DONE is cycle 21 and the test cycle is cycle 22. Options override
# the defaults below. A rerun takes START and DONE's windows: DONE high from 5.535 us, low from
# 6.6 us after START's rise at 6.2 us, and high again from 20.535 us, 15 SCK edges after START.
proc cases::cal {path args} {
    variable period
    set options [dict merge {
        cycles 25 polarity 1.0 release 2.25e-6 done 20.535e-6 test {21.7e-6 23.2e-6}
        settle {} drift {} step_a -0.8e-3 step_b -50.8e-3 start {} done_windows {} signals {}
    } $args]
    set cycles [dict get $options cycles]
    set polarity [dict get $options polarity]

    # Steps in volts: sign cycle 4 at -12 mV, its neighbours different so that an off-by-one shows
    set steps {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend steps [expr {-1e-3 - 0.1e-3 * $k}]
    }
    lset steps 3 -20e-3
    lset steps 4 -12e-3
    lset steps 5 -30e-3
    lset steps 20 3e-3
    lset steps 21 [dict get $options step_a]
    lset steps 22 [dict get $options step_b]
    set k 23
    foreach step [dict get $options signals] {
        lset steps $k $step
        incr k
    }
    set steps [lmap step $steps {expr {$polarity * $step}}]

    set release [dict get $options release]
    set done [dict get $options done]
    set start [dict get $options start]
    set stop [expr {$cycles * $period}]
    set columns [dict create \
        out [out_wave $steps] \
        sout [out_wave [lmap step $steps {expr {-$step}}]] \
        phr [periodic $cycles 510e-9 1010e-9] \
        phx [periodic $cycles 30e-9 520e-9] \
        stb [periodic $cycles 500e-9 1000e-9] \
        test [logic [list [dict get $options test]]] \
        sck [periodic $cycles 530e-9 1030e-9] \
        rstn [expr {$release eq "" ? {-1.0 0.0} : [logic [list [list $release 1.0]]]}] \
        done [expr {$done eq "" ? {-1.0 0.0} : [logic [list [list $done 1.0]]]}] \
        start [expr {$start eq "" ? {-1.0 0.0} : [logic [list [list $start 1.0]]]}] \
        in [in_wave $cycles [dict get $options settle]] \
        vcm [vcm_wave $cycles [dict get $options drift]]]
    if {[dict get $options done_windows] ne ""} {
        dict set columns done [logic [dict get $options done_windows]]
    }
    write $path $stop $columns
}

# Span run: six cycles, A is cycle 3 and the test cycle is cycle 4. Cycle 1 carries a large
# step that the lowest OUT must not see, since only cycles A and test are judged, and OUT dips
# lower still outside PHX in every cycle.
proc cases::span {path step_a step_b early_step {polarity 1.0}} {
    variable period
    set cycles 6
    set steps [lmap step [list -1e-3 $early_step 2e-3 $step_a $step_b 0.0] {expr {$polarity * $step}}]
    set stop [expr {$cycles * $period}]
    set columns [dict create \
        out [out_wave $steps 0.0 0.02] \
        phr [periodic $cycles 510e-9 1010e-9] \
        stb [periodic $cycles 500e-9 1000e-9] \
        test [logic {{3.7e-6 5.2e-6}}] \
        phx [periodic $cycles 30e-9 520e-9]]
    write $path $stop $columns
}

# Steps run with a large reset spike right after every strobe
proc cases::spiked {path steps} {
    variable period
    set cycles [llength $steps]
    set stop [expr {$cycles * $period}]
    set columns [dict create \
        out [out_wave $steps 0.4] \
        phr [periodic $cycles 510e-9 1010e-9] \
        stb [periodic $cycles 500e-9 1000e-9] \
        test {-1.0 0.0}]
    write $path $stop $columns
}

proc cases::write_all {folder} {
    file mkdir $folder

    # Calibration: IN and VCM worst values early then late, and late then early
    cal [file join $folder cal_a.txt] \
        settle {2 50e-6 6 -9e-6 15 5e-6} drift {10 80e-6 12 -7e-6 18 4e-6}
    cal [file join $folder cal_b.txt] \
        settle {2 50e-6 6 5e-6 15 -9e-6} drift {10 80e-6 12 4e-6 18 -7e-6}
    cal [file join $folder cal_inverted.txt] polarity -1.0
    cal [file join $folder cal_no_release.txt] release {}
    cal [file join $folder cal_no_done.txt] done {}
    cal [file join $folder cal_early_test.txt] test {14.7e-6 15.9e-6}
    cal [file join $folder cal_no_test.txt] test {30e-6 31e-6}
    cal [file join $folder cal_test_first.txt] test {-1e-6 0.3e-6}
    cal [file join $folder cal_zero_gain.txt] step_b -0.8e-3

    # Search rerun by START
    cal [file join $folder retrim.txt] start 6.2e-6 done_windows {{5.535e-6 6.6e-6} {20.535e-6 1.0}}
    cal [file join $folder retrim_done_stays.txt] start 6.2e-6 done_windows {{5.535e-6 1.0}}
    cal [file join $folder retrim_no_start.txt] done_windows {{5.535e-6 6.6e-6} {20.535e-6 1.0}}

    # Span: the lowest OUT in the high file, then in the low file, then in the midscale file
    span [file join $folder span_high_a.txt] -40e-3 -90e-3 -200e-3
    span [file join $folder span_low_a.txt] 24e-3 -16e-3 -100e-3
    span [file join $folder span_high_b.txt] -40e-3 -90e-3 -100e-3
    span [file join $folder span_low_b.txt] 24e-3 -126e-3 -200e-3
    span [file join $folder span_high_inverted.txt] -40e-3 -90e-3 -200e-3 -1.0
    span [file join $folder span_mid_a.txt] -5e-3 -55e-3 -100e-3
    span [file join $folder span_mid_low.txt] -5e-3 -140e-3 -100e-3

    # Readout: SOUT gains 16 mV/fF from cycle A's +0.8 mV for +2, +10, +20, +30, -2, -10, -20 and
    # -30 fF, except that -20 fF reads 0.5 % high, +30 fF 3 % low and -30 fF 5 % low (OUT's steps are
    # SOUT's negated)
    set readout {}
    foreach signal {2 10 20 30 -2 -10 -20 -30} {
        set scale [dict get {2 1.0 10 1.0 20 1.0 30 0.97 -2 1.0 -10 1.0 -20 1.005 -30 0.95} $signal]
        lappend readout [expr {-(0.8e-3 + 16e-3 * $signal * $scale)}]
    }
    cal [file join $folder readout.txt] cycles 33 signals $readout
    cal [file join $folder readout_inverted.txt] cycles 33 polarity -1.0 signals $readout
    cal [file join $folder readout_short.txt] cycles 29 signals [lrange $readout 0 3]

    # Readout whose -2 fF point reads about 0.04 fF high, inside the floor though 2 % of its signal, and
    # whose +10 fF point reads about 0.15 fF high, outside both
    set wander $readout
    lset wander 4 [expr {-(0.8e-3 + 16e-3 * -1.985)}]
    lset wander 1 [expr {-(0.8e-3 + 16e-3 * 10.3)}]
    cal [file join $folder readout_wander.txt] cycles 33 signals $wander

    # The first cycle has no STB fall ahead of it inside the file, so it is not read
    spiked [file join $folder spiked.txt] {9e-3 -5e-3 7e-3 -3e-3 2e-3}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh make_cases.tcl FOLDER"
        exit 1
    }
    cases::write_all [lindex $argv 0]
}
