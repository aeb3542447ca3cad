#!/usr/bin/env tclsh
# Model bench: block benches at one corner, the model's parameters from them, and the model's figures

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable usage "usage: model.tcl agree | span | params"

    # Blocks whose netlists signoff supplies; a bench's own include of one of them is dropped
    variable leaf_cells {chargeamp coarse fine comparator phases cdsstage}

    # Transistor cal of the agreement run, away from the coarse steps
    variable mismatch_pf 0.6

    variable codes 1024
    variable running {}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL FAIL} $message
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

proc model::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck assembly

# A bench's text with its includes inlined as signoff does it: project files in place, the leaf
# blocks' own schematics dropped (the netlist carries them, extracted where drawn), and $ROOT and
# the overridden parameters filled in.
proc model::inline {path overrides top} {
    variable root
    variable leaf_cells
    set folder [file dirname $path]
    set lines {}
    set first 1
    foreach line [split [read_file $path] \n] {
        if {$first} {
            set first 0
            if {$top} {
                continue
            }
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file normalize [file join $folder $included]]
            if {[file dirname $included] eq [file join $root spice]
                && [file rootname [file tail $included]] in $leaf_cells} {
                continue
            }
            if {![file exists $included]} {
                fail "$path includes $included, which does not exist"
            }
            lappend lines {*}[inline $included $overrides 0]
            continue
        }
        if {!$top && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name] && [dict exists $overrides $name]} {
            set line ".param $name=[dict get $overrides $name]"
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return $lines
}

# Kit cells that a bench places itself (the SIGN flop of the noise bench) and the netlist lacks
proc model::kit_cells {body netlist_text} {
    set names {}
    foreach line $body {
        if {[regexp -nocase {^\s*x\S*\s.*\s(sg13g2_\w+)\s*$} $line -> name]
            && ![regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist_text] && $name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        return {}
    }
    set library [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [read_file $library]
    set lines {}
    foreach name $names {
        if {![regexp -nocase "(?w)^\\.subckt\\s+$name\\s.*?^\\.ends\[^\n\]*" $text cell]} {
            fail "the kit has no cell $name"
        }
        lappend lines $cell
    }
    return $lines
}

proc model::deck {bench overrides} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set body [inline [file join $root benches $bench.spice] $overrides 1]
    set lines [list "* $bench at [environment SIGNOFF_CORNER], model bench" \
        ".include $header" ".include $netlist"]
    lappend lines {*}[kit_cells $body [read_file $netlist]] {*}$body
    return [join $lines \n]\n
}

# Runs

# Each chain is a list of benches run one after the other, {name bench overrides} each; the chains
# run side by side. A run that exits non-zero or logs a simulator error fails the bench.
proc model::start {chain_index} {
    variable chains
    variable running
    variable work
    set chain [lindex $chains $chain_index]
    if {[llength $chain] == 0} {
        return
    }
    lassign [lindex $chain 0] name bench overrides
    lset chains $chain_index [lrange $chain 1 end]
    set folder [file join $work $name]
    file mkdir $folder
    write_file [file join $folder run.sp] [deck $bench $overrides]
    set pipe [open |[list sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $folder] r]
    set log [open [file join $folder run.log] w]
    fconfigure $pipe -blocking 0
    dict set running $pipe [list $chain_index $name $log]
    fileevent $pipe readable [list model::finished $pipe]
}

proc model::finished {pipe} {
    variable running
    variable failures
    variable done_count
    lassign [dict get $running $pipe] chain_index name log
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    dict unset running $pipe
    if {[catch {close $pipe} message]} {
        lappend failures "$name: ngspice failed ($message)"
    }
    start $chain_index
    if {[dict size $running] == 0} {
        set done_count 1
    }
}

proc model::run_chains {chain_list} {
    variable chains $chain_list
    variable failures {}
    variable done_count 0
    variable running {}
    for {set index 0} {$index < [llength $chains]} {incr index} {
        start $index
    }
    if {[dict size $running] > 0} {
        vwait model::done_count
    }
    if {[llength $failures] > 0} {
        fail [join $failures "; "]
    }
}

# Figures of one run, "name = number" lines of its log; a simulator error fails the run
proc model::figures {name} {
    variable work
    set log [file join $work $name run.log]
    if {![file exists $log]} {
        fail "$name: no log"
    }
    set result {}
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector|fatal} $line]} {
            fail "$name: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc model::figure {values name key} {
    if {![dict exists $values $key]} {
        fail "$name: $key was not printed"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        fail "$name: $key is \"$value\""
    }
    return $value
}

# Parameters

# Charge bench: sensor swings, coarse charges and Coff; ladder bench: the 1024 outputs
proc model::block_parameters {} {
    variable work
    variable codes
    set values [figures charge]
    set sensor_p [figure $values charge sensor_p_fc]
    set sensor_n [figure $values charge sensor_n_fc]
    set arguments [list \
        +swing_p_v=[expr {$sensor_p / 1000.0}] \
        +swing_n_v=[expr {$sensor_n / 1000.0}] \
        +c_off_ff=[figure $values charge c_off_ff]]
    set coarse_count 0
    set window {}
    foreach line [split [read_file [file join $work charge run.log]] \n] {
        if {[regexp {^coarse window (\S+) (\S+)$} $line -> side bit]} {
            set window [list [expr {int($side)}] [expr {int($bit)}]]
        } elseif {$window ne "" && [regexp {^qc_fc = (\S+)$} $line -> charge]} {
            lassign $window side bit
            if {$bit < 0} {
                lappend arguments +coarse_zero_s${side}_fc=$charge
            } else {
                lappend arguments +coarse_s${side}_b${bit}_fc=$charge
            }
            set window {}
            incr coarse_count
        }
    }
    if {$coarse_count != 14} {
        fail "charge: $coarse_count coarse charges printed, not 14"
    }

    set ladder_log [figures ladder]
    if {[figure $ladder_log ladder codes] != $codes} {
        fail "ladder: the sweep did not cover $codes codes"
    }
    set rows [lrange [split [string trim [read_file [file join $work ladder ladder.txt]]] \n] 1 end]
    if {[llength $rows] != $codes} {
        fail "ladder: ladder.txt has [llength $rows] codes"
    }
    set table {}
    set expected 0
    foreach row $rows {
        lassign $row code volts
        if {![string is double -strict $code] || ![string is double -strict $volts]
            || round($code) != $expected} {
            fail "ladder: unreadable row \"$row\""
        }
        append table "$expected $volts\n"
        incr expected
    }
    set ladder_file [file join $work ladder_v.txt]
    write_file $ladder_file $table
    lappend arguments +ladder=$ladder_file
    return $arguments
}

# Noise bench: the cal cycle's charge gain, the gain stage's gain and stored offset, and the decision
# noise from the spectra; comparator bench: its trip point at this corner. The stage's offset is what
# its step holds beyond -gain times OUT's step in the same cycle.
proc model::channel_parameters {} {
    variable root
    variable work
    set noise [figures noise]
    set gain [figure $noise noise charge_gain_cal_v_per_fc]
    set stage_gain [figure $noise noise stage_gain]
    if {$stage_gain <= 0.0} {
        fail "noise bench: stage gain $stage_gain is not positive"
    }
    set stage_offset [expr {[figure $noise noise decision_a_mv] + $stage_gain * [figure $noise noise step_a_mv]}]
    if {[catch {exec tclsh [file join $root scripts noise_budget.tcl] bench [file join $work noise] 2>@1} budget]} {
        fail "noise_budget.tcl: $budget"
    }
    if {![regexp -line {^input_noise_af = (\S+)$} $budget -> decision_noise]
        || ![string is double -strict $decision_noise]} {
        fail "noise_budget.tcl printed no input_noise_af"
    }
    set arguments [list +c_fb_ff=[expr {1.0 / $gain}] +noise_af=$decision_noise \
        +stage_gain=$stage_gain +stage_offset_mv=$stage_offset]
    set comparator [figures cmp_offset]
    lappend arguments +trip_mv=[figure $comparator cmp_offset offset_mv]
    return $arguments
}

# Model runs

proc model::compile {} {
    variable root
    variable work
    set binary [file join $work model.vvp]
    set sources [list [file join $root model wicaptrim_model.sv] [file join $root model model_run.sv] \
        [file join $root rtl wicaptrim_sar.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    return $binary
}

# vvp takes the first of two equal plusargs, so an override replaces the parameter
proc model::override {arguments overrides} {
    set result {}
    foreach argument $arguments {
        if {![regexp {^\+(\w+)=} $argument -> key] || ![dict exists $overrides $key]} {
            lappend result $argument
        }
    }
    dict for {key value} $overrides {
        lappend result +$key=$value
    }
    return $result
}

proc model::simulate {binary arguments} {
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        fail "vvp: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict lappend result $key $value
        }
    }
    return $result
}

# Modes

proc model::mode_params {} {
    variable work
    compile
    run_chains {{{charge charge {}} {ladder ladder {}}} {{noise noise {}} {cmp_offset cmp_offset {}}}}
    set arguments [concat [block_parameters] [channel_parameters]]
    write_file [file join $work model.args] [join $arguments \n]\n
    set lines {}
    foreach argument $arguments {
        if {[regexp {^\+(swing_p_v|c_off_ff|c_fb_ff|stage_gain|stage_offset_mv|trip_mv|noise_af)=(\S+)$} $argument -> key value]} {
            lappend lines "$key = $value"
        }
    }
    return $lines
}

proc model::mode_agree {} {
    variable work
    variable mismatch_pf
    variable root
    run_chains [list \
        [list [list cal cal [list mismatch_pf $mismatch_pf]]] \
        {{charge charge {}} {ladder ladder {}} {noise noise {}} {cmp_offset cmp_offset {}}}]
    set arguments [concat [block_parameters] [channel_parameters]]
    write_file [file join $work model.args] [join $arguments \n]\n

    # transistor residual, measured as the cal bench's own script does
    set cal_log [figures cal]
    if {[catch {exec tclsh [file join $root scripts steps.tcl] cal [file join $work cal cal.txt] $mismatch_pf 2>@1} steps]} {
        fail "steps.tcl: $steps"
    }
    if {![regexp -line {^residual_ff = (\S+)$} $steps -> transistor]} {
        fail "steps.tcl printed no residual"
    }

    # the model with the corner's nominal trip point and no noise, as the transistor run has
    set binary [compile]
    set result [simulate $binary [override $arguments [list noise_af 0 mode cal mismatch_pf $mismatch_pf]]]
    if {![dict exists $result residual_ff] || [dict get $result done] ne "1"} {
        fail "the model's search did not finish"
    }
    set modelled [lindex [dict get $result residual_ff] 0]
    return [list \
        "residual_transistor_ff = $transistor" \
        "residual_model_ff = $modelled" \
        "agree_ff = [expr {abs($modelled - $transistor)}]"]
}

proc model::mode_span {} {
    variable work
    run_chains {{{charge charge {}} {ladder ladder {}}}}
    set arguments [block_parameters]
    write_file [file join $work model.args] [join $arguments \n]\n
    set binary [compile]
    set result [simulate $binary [override $arguments {mode span}]]
    if {![dict exists $result span_ff] || [llength [dict get $result span_ff]] != 2} {
        fail "the model printed no span"
    }
    set lines {}
    foreach value [dict get $result span_ff] {
        lappend lines "span_ff = $value"
    }
    return $lines
}

proc model::main {arguments} {
    variable usage
    variable work
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {agree span params}} {
        fail $usage
    }
    set work [environment SIGNOFF_DIR]
    return [mode_[lindex $arguments 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} result]} {
        puts stderr "model.tcl: $result"
        exit 1
    }
    if {[llength $result] > 0} {
        puts [join $result \n]
    }
    exit 0
}
