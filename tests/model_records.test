# Tests of scripts/model_records.tcl: tclsh tests/model_records.test (or make test-scripts)

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts model_records.tcl]
set cases [file join $here cases]

configure -tmpdir [file join $root build tests model_records]
configure {*}$argv
file delete -force [temporaryDirectory]
file mkdir [temporaryDirectory]

# The script's procs, without its main
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {name} {
    return [file join [temporaryDirectory] $name]
}

# Run the script in its own tclsh and return {status stdout stderr}
proc run {args} {
    set out_file [scratch stdout.txt]
    set err_file [scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out_file 2> $err_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [viewFile $out_file] [viewFile $err_file]]
}

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.4f $value]
    }
    return $result
}

# Sample folders as signoff sim leaves them, one run.log each
proc offsets {name corner logs} {
    set folder [scratch $name]
    file delete -force $folder
    set index 1
    foreach log $logs {
        set sample [file join $folder spec cmp_offset ${corner}_sample_$index]
        file mkdir $sample
        makeFile $log run.log $sample
        incr index
    }
    return $folder
}

# Figures
# The 99 % point takes the magnitude of the mean, so a negative mean must add to 2.58 sigma.
test point-1 {mean and sigma of a known list} -body {
    rounded [mean_sigma {-1 -2 -3 -4 -5}]
} -result {-3.0000 1.5811}

test point-2 {99 % point of a list with a negative mean} -body {
    rounded [point99 {*}[mean_sigma {-1 -2 -3 -4 -5}]]
} -result 7.0793

test point-3 {one value has no sigma} -body {
    mean_sigma {1.0}
} -returnCodes error -match glob -result {1 values*}

test table-1 {figures of a known table} -body {
    set figures [sweep_figures [list [read_sweep_table [case sweep_table.txt] 5]]]
    list {*}[rounded [list [dict get $figures mean] [dict get $figures sigma] [dict get $figures worst] \
        [dict get $figures point99]]] [dict get $figures beyond] [dict get $figures count] \
        [dict get $figures cycles] [dict get $figures sat_inside] [dict get $figures sat_outside] \
        [dict get $figures outside]
} -result {-0.5000 0.5916 -1.4000 2.0263 1 5 {19 20} 0 4 4}

test table-2 {two tables pooled} -body {
    set table [read_sweep_table [case sweep_table.txt] 5]
    set figures [sweep_figures [list $table $table]]
    list {*}[rounded [list [dict get $figures mean] [dict get $figures point99]]] [dict get $figures count] \
        [dict get $figures beyond] [dict get $figures outside]
} -result {-0.5000 1.9391 10 2 8}

test table-3 {garbled number fails} -body {
    read_sweep_table [case sweep_table_garbled.txt] 5
} -returnCodes error -match glob -result {*unreadable line*}

test table-4 {table cut short fails} -body {
    read_sweep_table [case sweep_table_cut.txt] 5
} -returnCodes error -match glob -result {*holds 4 values and 0 outside*}

# Noise check
test noise-1 {measured scatter above the estimate scales the noise} -body {
    lassign [noise_check [case sweep_noise_check.txt]] measured estimate
    list $measured $estimate [format %.4f [noise_scale $measured $estimate]]
} -result {1125 900 1.2500}

test noise-2 {measured scatter below the estimate leaves the noise} -body {
    noise_scale 720 900
} -result 1.0

test noise-3 {record without estimate_af fails} -body {
    noise_check [case sweep_noise_check_no_estimate.txt]
} -returnCodes error -match glob -result {*no positive estimate_af}

test noise-4 {missing record fails} -body {
    noise_check [scratch no_such_file.txt]
} -returnCodes error -match glob -result {no noise check record*}

# Comparator offsets
test offsets-1 {mean, sigma and count of the samples} -body {
    set folder [offsets three tt [list "offset_mv = 1.5\n" "x\noffset_mv = 2.5\n" "offset_mv = 3.5\n"]]
    rounded [offset_statistics tt $folder 3]
} -result {2.5000 1.0000 3.0000}

test offsets-2 {a sample without an offset fails} -body {
    set folder [offsets stopped tt [list "offset_mv = 1.5\n" "timestep too small\n" "offset_mv = 3.5\n"]]
    offset_statistics tt $folder 3
} -returnCodes error -match glob -result {*tt_sample_2: no offset printed}

test offsets-3 {too few samples fail} -body {
    set folder [offsets short tt [list "offset_mv = 1.5\n" "offset_mv = 3.5\n"]]
    offset_statistics tt $folder 3
} -returnCodes error -match glob -result {2 comparator offset samples at tt*not 3}

test offsets-4 {another corner's samples are not counted} -body {
    set folder [offsets other ss_cold [list "offset_mv = 1.5\n" "offset_mv = 3.5\n"]]
    offset_statistics tt $folder 2
} -returnCodes error -match glob -result {0 comparator offset samples*}

# Previous record
test previous-1 {record without the 99 % point gets it from mean and sigma} -body {
    set previous [previous_record [case sweep_record_old.md]]
    list [dict get $previous command] [dict get $previous date] [dict get $previous computed] \
        [lrange [dict get $previous table] 2 end]
} -result [list {make sweep} {2026-12-23 08:52} 1 [list \
    {| tt | 0.979 (30) | 891 | -0.123 | 0.659 | -1.968 | 25 | 19 | 0 | 4 of 4 | 1.823 |} \
    {| tt, no noise | 0.979 (30) | 0 | -0.135 | 0.269 | -1.014 | 1 | 19 | 0 | 4 of 4 | 0.829 |} \
    {| ff_hot | failed: no model.args in build/sweep/ff_hot/params |}]]

test previous-2 {the header gains the column} -body {
    lindex [dict get [previous_record [case sweep_record_old.md]] table] 0
} -result {| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside | 99 % point (fF) |}

test previous-3 {record with the 99 % point: its residual table alone, unchanged} -body {
    set previous [previous_record [case sweep_record_new.md]]
    list [dict get $previous command] [dict get $previous date] [dict get $previous computed] \
        [llength [dict get $previous table]] [lindex [dict get $previous table] 2]
} -result {{make sweep NOISE_CHECK=build/noise_check.txt} {2027-01-05 10:15} 0 4 {| tt | 990 | both | -0.098 | 0.739 | -3.335 | 2.005 | 700 of 4000 | 19 | 0 | 8 of 8 |}}

test previous-4 {row whose mean is no number fails} -body {
    previous_record [case sweep_record_garbled.md]
} -returnCodes error -match glob -result {*unreadable row*n/a*}

test previous-5 {record without a command line fails} -setup {
    set path [makeFile [join [lrange [split [viewFile [case sweep_record_old.md]] \n] 3 end] \n] no_command.md]
} -body {
    previous_record $path
} -cleanup {
    removeFile no_command.md
} -returnCodes error -match glob -result {*no command and date}

test previous-6 {record without a residual table fails} -setup {
    set path [makeFile "Command: `make sweep`, 2026-12-23 08:52 UTC.\n" no_table.md]
} -body {
    previous_record $path
} -cleanup {
    removeFile no_table.md
} -returnCodes error -match glob -result {*no residual table}

test previous-7 {missing record fails} -body {
    previous_record [scratch no_such_record.md]
} -returnCodes error -match glob -result {no previous record*}

# The script
test script-1 {inputs mode passes on readable inputs} -body {
    lindex [run inputs [case sweep_record_old.md] [case sweep_noise_check.txt]] 0
} -result 0

test script-2 {inputs mode fails on a missing noise check} -body {
    lassign [run inputs [case sweep_record_old.md] [scratch no_such_file.txt]] status out err
    list $status [string length $out] [string match "model_records: no noise check record*" $err]
} -result {1 0 1}

test script-3 {sweep with a garbled previous record fails and leaves it alone} -setup {
    file copy -force [case sweep_record_garbled.md] [scratch record.md]
} -body {
    lassign [run sweep [scratch record.md] [scratch tables] "make sweep" [case sweep_noise_check.txt] 30 \
        tt=[scratch run]=[scratch offsets]] status out err
    list $status [string length $out] [string match "model_records:*unreadable row*" $err] \
        [expr {[viewFile [scratch record.md]] eq [viewFile [case sweep_record_garbled.md]]}] \
        [file exists [scratch tables]]
} -result {1 0 1 1 0}

test script-4 {sweep with a noise check lacking a line fails} -setup {
    file copy -force [case sweep_record_old.md] [scratch record.md]
} -body {
    lassign [run sweep [scratch record.md] [scratch tables] "make sweep" [case sweep_noise_check_no_estimate.txt] 30 \
        tt=[scratch run]=[scratch offsets]] status out err
    list $status [string match "model_records:*estimate_af*" $err]
} -result {1 1}

test script-5 {a corner without its runs is recorded as failed} -setup {
    file copy -force [case sweep_record_old.md] [scratch record.md]
} -body {
    lassign [run sweep [scratch record.md] [scratch tables] "make sweep" [case sweep_noise_check.txt] 30 \
        tt=[scratch run]=[scratch offsets]] status out err
    set record [viewFile [scratch record.md]]
    list $status [regexp -line {^\| tt \| failed: no model.vvp in } $record] \
        [regexp -line {^\| tt, no noise \| .* \| 0.829 \|$} $record] [string match "model_records: 1 corner*" $err]
} -result {1 1 1 1}

# Scratch runs leave files that tcltest did not make
foreach entry [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $entry
}

# cleanupTests reports but leaves the exit status alone
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "model_records: $passed passed, $failed failed"
exit [expr {$failed > 0}]
