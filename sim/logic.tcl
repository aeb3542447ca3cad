#!/usr/bin/env tclsh
# Logic benches in Icarus: tclsh sim/logic.tcl sar | reset

set root [file normalize [file join [file dirname [info script]] ..]]

set benches {
    sar {
        top     sar_tb
        sources {sim/sar_tb.sv rtl/wicaptrim_sar.sv model/wicaptrim_model.sv}
        figures {failures checks}
    }
    reset {
        top     reset_tb
        sources {sim/reset_tb.sv rtl/wicaptrim_sar.sv}
        figures {unknown_outputs}
    }
}

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc first_line {text} {
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            return [string trim $line]
        }
    }
    return "no output"
}

# Runs a tool, returns its merged output, and fails with a reason when it cannot start or exits non-zero
proc run {tool what log arguments} {
    set status [catch {exec $tool {*}$arguments 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    write_file $log $output
    if {$status == 0} {
        return $output
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return -code error [list [lindex $code 2] $output]
        }
        CHILDKILLED {
            fail "$tool was killed by [lindex $code 2] while $what"
        }
        default {
            fail "$tool could not run while $what: [first_line $output]"
        }
    }
}

# Setup

if {$argc != 1 || ![dict exists $benches [lindex $argv 0]]} {
    fail "usage: tclsh sim/logic.tcl sar | reset"
}
set bench [lindex $argv 0]
set top [dict get $benches $bench top]
set expected [dict get $benches $bench figures]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

set paths {}
foreach source [dict get $benches $bench sources] {
    set path [file join $root $source]
    if {![file exists $path]} {
        fail "source $source is missing"
    }
    lappend paths $path
}

# Compile and run

set image [file join $work $bench.vvp]
file delete -force $image
if {[catch {run iverilog "compiling the $bench bench" [file join $work $bench.compile.log] \
        [list -g2012 -s $top -o $image {*}$paths]} result]} {
    lassign $result exit_code output
    fail "iverilog failed on the $bench bench (exit $exit_code): [first_line $output]"
}
if {![file exists $image]} {
    fail "iverilog wrote no image for the $bench bench"
}

set status [catch {run vvp "running the $bench bench" [file join $work $bench.log] [list -n $image]} result]
if {$status == 0} {
    set output $result
} else {
    lassign $result exit_code output
}
puts -nonewline $output
if {$output ne "" && ![string match *\n $output]} {
    puts ""
}
flush stdout

foreach line [split $output \n] {
    if {[regexp {^\s*(FATAL|ERROR):} $line]} {
        fail "the $bench bench stopped: [string trim $line]"
    }
}
if {$status != 0} {
    fail "vvp failed on the $bench bench (exit $exit_code): [first_line $output]"
}

# Figures

set figures [dict create]
foreach line [split $output \n] {
    if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
        continue
    }
    if {$name ni $expected} {
        fail "the $bench bench printed an unexpected figure line: [string trim $line]"
    }
    if {[dict exists $figures $name]} {
        fail "the $bench bench printed $name twice"
    }
    if {![string is entier -strict $value] || $value < 0} {
        fail "the $bench bench printed $name as '$value', not a count"
    }
    dict set figures $name $value
}
foreach name $expected {
    if {![dict exists $figures $name]} {
        fail "the $bench bench printed no $name line"
    }
}
