# Writes tests/cases/noise_{quiet,noisy,garbled}.txt: tclsh make_noise_cases.tcl FOLDER
set folder [lindex $argv 0]
set openings {3.51 4.51 5.51 6.51}

proc square {start pairs stop high} {
    # pairs: {rise_time fall_time ...} as 2 ns edges centred on each time, starting level high
    set points [list 3.2 $high]
    set level $high
    foreach t $pairs {
        lappend points [expr {$t - 0.001}] $level
        set level [expr {$level > 0 ? 0.0 : $high}]
        lappend points [expr {$t + 0.001}] $level
    }
    lappend points $stop $level
    return $points
}

proc waves {a_levels b_levels r_levels s_levels} {
    global openings
    set phr_edges {}
    set stb_edges {}
    set phs_edges {}
    foreach o $openings {
        lappend phr_edges $o [expr {$o + 0.5}]
        lappend stb_edges [expr {$o - 0.01}] [expr {$o + 0.49}]
        lappend phs_edges [expr {$o + 0.14}] [expr {$o + 0.51}]
    }
    set out [list 3.2 0.3]
    set sout [list 3.2 [lindex $r_levels 0]]
    foreach o $openings a $a_levels b $b_levels s $s_levels r [lrange $r_levels 1 end] {
        lappend out [expr {$o + 0.001}] 0.3 [expr {$o + 0.09}] $a [expr {$o + 0.19}] $a \
            [expr {$o + 0.29}] $b [expr {$o + 0.501}] $b [expr {$o + 0.509}] 0.3
        lappend sout [expr {$o + 0.19}] [lindex $r_levels [lsearch $openings $o]] \
            [expr {$o + 0.29}] $s [expr {$o + 0.501}] $s [expr {$o + 0.509}] $r
    }
    lappend out 7.2 0.3
    lappend sout 7.2 [lindex $r_levels end]
    return [dict create sout $sout out $out phr [square 3.2 $phr_edges 7.2 1.2] \
        phs [square 3.2 $phs_edges 7.2 1.2] stb [square 3.2 $stb_edges 7.2 1.2] \
        test {3.2 0 5.2 0 5.202 1 6.2 1 6.202 0 7.2 0}]
}

proc at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {}
    set previous_t {}
    set previous_v {}
    foreach {tk vk} $points {
        if {abs($tk - $t) < 1e-9} { return $vk }
        if {$tk > $t} {
            return [expr {$previous_v + ($vk - $previous_v) * ($t - $previous_t) / ($tk - $previous_t)}]
        }
        set previous_t $tk
        set previous_v $vk
    }
    return $previous_v
}

proc write_case {path columns {garble {}}} {
    set times {}
    dict for {name points} $columns {
        foreach {t v} $points { lappend times [format %.3f $t] }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel " time            sout            out             phr  phs  stb  test"
    foreach t $times {
        set row [format " %.3e  %.4f  %.4f  %.1f  %.1f  %.1f  %d" [expr {$t * 1e-6}] \
            [at [dict get $columns sout] $t] [at [dict get $columns out] $t] [at [dict get $columns phr] $t] \
            [at [dict get $columns phs] $t] [at [dict get $columns stb] $t] [expr {int([at [dict get $columns test] $t])}]]
        if {$garble ne "" && [format %.3f $t] eq [lindex $garble 0]} {
            set row [string map [lrange $garble 1 2] $row]
        }
        puts $channel $row
    }
    close $channel
}

set quiet [waves {0.298 0.298 0.298 0.298} {0.295 0.295 0.255 0.295} {0.4 0.4 0.4 0.4 0.4} {0.42 0.42 0.58 0.42}]
set noisy [waves {0.2975 0.2985 0.297 0.298} {0.294 0.296 0.253 0.2955} {0.4 0.4001 0.3998 0.4 0.4} {0.415 0.4161 0.5878 0.418}]
write_case [file join $folder noise_quiet.txt] $quiet
write_case [file join $folder noise_noisy.txt] $noisy
write_case [file join $folder noise_garbled.txt] $quiet {5.800 0.5800 0.58O0}
