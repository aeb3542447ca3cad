# Stock ORFS flow of wicaptrim_sar, then timing of the routed block at the slow and fast corners

proc fail {reason} {
    puts stderr "flow: $reason"
    exit 1
}

proc need_file {path} {
    if {![file isfile $path]} {
        fail "missing [file tail $path] ($path)"
    }
    return $path
}

proc write_script {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open [need_file $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds of every child process reaped so far
proc child_cpu_seconds {} {
    set stat [read_text /proc/[pid]/stat]
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
}

# Work area
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at an ORFS flow directory"
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
need_file [file join $root flow config.mk]
set sdc [need_file [file join $root flow constraint.sdc]]

# Every run starts from synthesis
file mkdir $work
foreach folder {logs objects reports results hooks sta} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work hooks] [file join $work sta]

# Step scripts
set hooks [file join $work hooks]

# Metal1 and Metal5 tracks of the platform miss the cells' 0.48 by 0.42 grid.
write_script $hooks/make_tracks.tcl {foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

write_script $hooks/fastroute.tcl {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

write_script $hooks/post_cts.tcl {set ::clock_tree_built 1
source $::env(WICAPTRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement
}

write_script $hooks/fill.tcl {filler_placement $::env(FILL_CELLS)
check_placement
}

# ORFS
set orfs_log [file join $work orfs.log]
set started [clock milliseconds]
set cpu_before [child_cpu_seconds]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 >& $orfs_log
}]} {
    set reason "ORFS failed"
    foreach line [split [read_text $orfs_log] \n] {
        if {[regexp {^\[ERROR|^Error|\*\*\* } $line]} {
            set reason "ORFS failed: [string trim $line]"
            break
        }
    }
    fail "$reason (log in $orfs_log)"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set cpu [expr {[child_cpu_seconds] - $cpu_before}]
puts [format "ORFS run took %.0f s wall and %.0f s CPU, log in %s" $wall $cpu $orfs_log]

set results [file join $work results ihp-sg13g2 wicaptrim_sar base]
set reports [file join $work reports ihp-sg13g2 wicaptrim_sar base]
set odb [need_file [file join $results 6_final.odb]]
set spef [need_file [file join $results 6_final.spef]]
need_file [file join $results 6_final.gds]
set drc_report [need_file [file join $reports 5_route_drc.rpt]]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow [need_file [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
    fast [need_file [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]]

# Routing DRC of the final detailed route
# The router leaves its report empty when clean, so its own last count must agree with it.
set drc 0
foreach line [split [read_text $drc_report] \n] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr drc
    }
}
set route_log [file join $work logs ihp-sg13g2 wicaptrim_sar base 5_2_route.log]
set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = ([0-9]+)} [read_text $route_log]]
if {$counts eq ""} {
    fail "no violation count in [file tail $route_log]"
}
if {[lindex $counts end] != $drc} {
    fail "the router counted [lindex $counts end] violations, its report lists $drc"
}

# Timing, one corner to a session
set sta [file join $work sta]
set setup_slacks {}
set hold_slacks {}
dict for {corner library} $libraries {
    set script [file join $sta $corner.tcl]
    write_script $script [subst -nocommands {set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_liberty {$library}
read_db {$odb}
read_sdc {$sdc}
read_spef {$spef}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > {$sta/${corner}_setup.rpt}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > {$sta/${corner}_hold.rpt}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {$sta/${corner}_electrical.rpt}
report_worst_slack -max -digits 4 > {$sta/${corner}_worst_setup.rpt}
report_worst_slack -min -digits 4 > {$sta/${corner}_worst_hold.rpt}
}]
    if {$corner eq "slow"} {
        write_script $script [read_text $script][subst -nocommands {
check_antennas -report_file {$sta/antenna.rpt}

set cells 0
set area 0.0
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach instance [[ord::get_db_block] getInsts] {
    set master [\$instance getMaster]
    if {[\$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {\$area + double([\$master getWidth]) * [\$master getHeight] / \$micron / \$micron}]
}
puts [format "cell count %d, area %.1f um2" \$cells \$area]
}]
    }

    set log [file join $sta $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 2 $script >& $log}]} {
        fail "openroad timing at the $corner corner failed (log in $log)"
    }
    set text [read_text $log]
    if {[regexp -line {^\[ERROR} $text line]} {
        fail "openroad timing at the $corner corner: $line"
    }

    foreach {kind variable} {setup setup_slacks hold hold_slacks} {
        set report [read_text [file join $sta ${corner}_worst_$kind.rpt]]
        if {![regexp -line {^worst slack (max|min) (-?[0-9]+\.[0-9]+)$} [string trim $report] -> - slack]} {
            fail "no worst $kind slack in the $corner report"
        }
        lappend $variable $slack
    }

    if {$corner eq "slow"} {
        if {![regexp {ANT-0002\] Found ([0-9]+) net violations} $text -> antenna]} {
            fail "no antenna check result in $log"
        }
        if {![regexp -line {^cell count ([0-9]+), area ([0-9.]+) um2$} $text -> cells area]} {
            fail "no cell count in $log"
        }
    }
}

puts "$cells cells, $area um2 of cell area, $drc routing DRC and $antenna antenna violations"
puts "violations = [expr {$drc + $antenna}]"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup_slacks]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold_slacks]"
