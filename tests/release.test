# Clamp release figure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl release_figures.tcl]
set cases [file join $root tests cases]

# Read a case table and the case run log
proc case_table {name} {
    global cases
    meas::read_table [file join $cases release_$name.txt]
}
set timing [release::read_timing [file join $cases release_run.log]]

# Round every figure of a table to 0.01
proc figures_of {table {timing {}}} {
    if {$timing eq ""} {
        set timing $::timing
    }
    set figures [release::figures $table $timing]
    dict map {name value} $figures {format "%.2f" $value}
}

# Swap two columns of a table
proc swap_columns {table first second} {
    set saved [dict get $table $first]
    dict set table $first [dict get $table $second]
    dict set table $second $saved
    return $table
}

# Insert a sample at a time, interpolating every column, and set one column there
proc with_sample {table t name value} {
    set ts [dict get $table time]
    set index 0
    while {[lindex $ts $index] < $t} {
        incr index
    }
    set result [dict create]
    dict for {column values} $table {
        set inserted [expr {$column eq "time" ? $t : $column eq $name ? $value : [meas::value_at $ts $values $t]}]
        dict set result $column [linsert $values $index $inserted]
    }
    return $result
}

# Keep the samples of a table up to a time
proc cut_table {table stop} {
    set count 0
    foreach t [dict get $table time] {
        if {$t > $stop} {
            break
        }
        incr count
    }
    dict map {column values} $table {lrange $values 0 [expr {$count - 1}]}
}

# Copy a case table and a run log into a folder as the deck leaves them
proc write_run {dir name {log_text {}}} {
    global cases
    file mkdir $dir
    if {$name ne ""} {
        file copy -force [file join $cases release_$name.txt] [file join $dir release.txt]
    }
    if {$log_text eq ""} {
        file copy -force [file join $cases release_run.log] [file join $dir run.log]
    } else {
        set channel [open [file join $dir run.log] w]
        puts -nonewline $channel $log_text
        close $channel
    }
}

# Run the bench script on a folder, returns exit code and output
proc run_script {dir} {
    global root
    set code [catch {exec tclsh [file join $root tcl release.tcl] $dir 2>@1} output]
    return [list $code $output]
}

puts "release: reading the known-answer tables"
set negative [figures_of [case_table negative]]
set positive [figures_of [case_table positive]]

# Negative plateau

test negative-throw {OUT thrown 280 mV above the REF sample ahead of a -0.9 V plateau reads 280 mV, not the 20 mV undershoot after it} -body {
    dict get $negative release_excursion_mv
} -result {280.00}

test negative-undershoot {without the throw, a 20 mV undershoot below the final value reads 20 mV} -body {
    set table [case_table negative]
    dict set table vout [lmap t [dict get $table time] y [dict get $table vout] {
        expr {$t > 3.55e-6 && $t < 3.8e-6 ? 1.2 : $y}
    }]
    dict get [figures_of $table] release_excursion_mv
} -result {20.00}

test negative-ref-windows {each window gives its own peak, and the 120 uA before BIAS_EN and 90 uA in ON do not count} -body {
    dict with negative {}
    list $ref_wake_ua $ref_release_ua $ref_entry_ua $ref_peak_ua
} -result {12.00 40.00 70.00 70.00}

test negative-entry {OUT 25 mV above REF after entry outweighs a 10 mV dip below its final value before it} -body {
    dict get $negative entry_excursion_mv
} -result {25.00}

test negative-final {the final value is OUT's mean over the last 0.2 us before entry} -body {
    format "%.4f" [dict get [release::reads [case_table negative] $timing] final]
} -result {0.7500}

# Positive plateau

test positive-overshoot {a 35 mV overshoot above a +0.9 V plateau outweighs a 12 mV dip below REF before it} -body {
    dict get $positive release_excursion_mv
} -result {35.00}

test positive-dip {without the overshoot, a 12 mV dip below REF reads 12 mV} -body {
    set table [case_table positive]
    dict set table vout [lmap t [dict get $table time] y [dict get $table vout] {
        expr {abs($t - 4e-6) < 1e-12 ? 2.55 : $y}
    }]
    dict get [figures_of $table] release_excursion_mv
} -result {12.00}

test positive-ref-windows {a -50 uA peak while clamped sets the figure over later and smaller ones, and -80 uA in ON does not count} -body {
    dict with positive {}
    list $ref_wake_ua $ref_release_ua $ref_entry_ua $ref_peak_ua
} -result {50.00 20.00 15.00 50.00}

test positive-entry {OUT 44 mV above its final value after entry outweighs an 18 mV dip below REF after it} -body {
    dict get $positive entry_excursion_mv
} -result {44.00}

# Windows and references

test ref-sample-by-sample {REF is taken at each sample, so a constant 1.65 V reads 10 mV more} -body {
    set table [case_table negative]
    dict set table vref [lrepeat [llength [dict get $table time]] 1.65]
    dict get [figures_of $table] release_excursion_mv
} -result {290.00}

test ref-release-edge {a peak 0.99 us after CLAMP falls counts, one 1.02 us after it does not} -body {
    set table [case_table positive]
    list [dict get [figures_of [with_sample $table 4.49e-6 iref 33e-6]] ref_release_ua] \
        [dict get [figures_of [with_sample $table 4.52e-6 iref -33e-6]] ref_release_ua]
} -result {33.00 20.00}

test ref-wake-edge {a peak just before BIAS_EN rises does not count, one just after it does} -body {
    set table [case_table positive]
    list [dict get [figures_of [with_sample $table 0.499e-6 iref 66e-6]] ref_wake_ua] \
        [dict get [figures_of [with_sample $table 0.503e-6 iref 66e-6]] ref_wake_ua]
} -result {50.00 66.00}

test no-final-window {entry 1 us after the release leaves no settled OUT and fails} -body {
    set table [cut_table [case_table negative] 4.0e-6]
    foreach {t bias_en clamp} {4.5e-6 1.2 0.0 4.502e-6 0.0 1.2 9.5e-6 0.0 1.2} {
        foreach name {time vout vref iref bias_en clamp} value [list $t 0.75 1.65 0.0 $bias_en $clamp] {
            dict lappend table $name $value
        }
    }
    release::reads $table [dict replace $timing t_entry 4.5e-6]
} -returnCodes error -result {entry at 4.501e-06 s leaves no settled OUT 1e-06 s after CLAMP falls at 3.501e-06 s}

# Edges

test swapped-edges {CLAMP falling before BIAS_EN rises fails} -body {
    release::figures [case_table swapped] $timing
} -returnCodes error -result {CLAMP falls at 5.01e-07 s, before BIAS_EN rises at 3.501e-06 s}

test swapped-columns {BIAS_EN and CLAMP read from each other's column fail} -body {
    release::figures [swap_columns [case_table negative] bias_en clamp] $timing
} -returnCodes error -match glob -result {the run does not start in OFF*}

test bias-en-high {BIAS_EN high from the start fails} -body {
    set table [case_table negative]
    dict set table bias_en [lmap t [dict get $table time] b [dict get $table bias_en] {
        expr {$t < 7.5e-6 ? 1.2 : $b}
    }]
    release::figures $table $timing
} -returnCodes error -result {the run does not start in OFF (BIAS_EN 1.2 V, CLAMP 1.2 V)}

test bias-en-drop {BIAS_EN falling while CLAMP is still high fails} -body {
    set table [with_sample [with_sample [case_table negative] 1.0e-6 bias_en 1.2] 1.1e-6 bias_en 0.0]
    set table [with_sample [with_sample $table 1.2e-6 bias_en 0.0] 1.3e-6 bias_en 1.2]
    release::figures $table $timing
} -returnCodes error -result {BIAS_EN falls at 1.05e-06 s, before CLAMP falls at 3.501e-06 s}

test missing-entry {a run without power-down entry fails} -body {
    release::figures [case_table no_entry] $timing
} -returnCodes error -result {BIAS_EN does not fall through 0.6 V after 5.01e-07 s}

test missing-release {a run whose CLAMP never falls fails} -body {
    set table [case_table negative]
    dict set table clamp [lrepeat [llength [dict get $table time]] 1.2]
    release::figures $table $timing
} -returnCodes error -result {CLAMP does not fall through 0.6 V after 0 s}

test echoed-edge {an edge 0.1 us from the time the deck echoed fails} -body {
    release::figures [case_table negative] [dict replace $timing t_release 3.6e-6]
} -returnCodes error -match glob -result {edge t_clamp_off at 3.501e-06 s is over 2e-08 s from the echoed 3.6e-06 s}

test short-run {a run that stops before the echoed end fails} -body {
    release::figures [case_table negative] [dict replace $timing t_stop 10e-6]
} -returnCodes error -result {run ends at 9.5e-06 s, before 1e-05 s}

# Missing and garbled input

test missing-column {a table without its REF current fails} -body {
    release::figures [dict remove [case_table negative] iref] $timing
} -returnCodes error -match glob -result {no column iref*}

test nan-sample {a NaN in OUT fails} -body {
    release::figures [case_table nan] $timing
} -returnCodes error -result {column vout holds 'nan'}

test garbled-table {a sample that is not a number fails} -body {
    case_table garbled
} -returnCodes error -match glob -result {*line 15: '7.3000000000e-0l' is not a number}

test log-without-dvdd {a run log without the DVDD level fails} -setup {
    set log [makeFile [regsub -line {^supply dvdd.*$} [meas::read_file [file join $cases release_run.log]] {}] release_no_dvdd.log]
} -body {
    release::read_timing $log
} -returnCodes error -match glob -result {*holds no supply line for dvdd}

test log-without-entry {a run log without the entry time fails} -setup {
    set log [makeFile [regsub -line {^timing t_entry.*$} [meas::read_file [file join $cases release_run.log]] {}] release_no_entry.log]
} -body {
    release::read_timing $log
} -returnCodes error -match glob -result {*holds no timing line for t_entry}

# Script

test script-good {the script prints the six figures of the negative plateau} -setup {
    set dir [file join [temporaryDirectory] release_good]
    write_run $dir negative
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -all -line {^\w+ = \S+$} $output] \
        [regexp -line {^release_excursion_mv = 280$} $output] [regexp -line {^ref_peak_ua = 70$} $output]
} -cleanup {
    file delete -force $dir
} -result {0 6 1 1}

test script-missing {a folder without the table exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] release_missing]
    write_run $dir {}
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no data file*release.txt*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

test script-garbled {a garbled table exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] release_garbled]
    write_run $dir garbled
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output]
} -cleanup {
    file delete -force $dir
} -result {1 0}

test script-nan {a NaN sample exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] release_nan]
    write_run $dir nan
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output]
} -cleanup {
    file delete -force $dir
} -result {1 0}

test script-no-log {a folder without the run log exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] release_no_log]
    write_run $dir negative
    file delete [file join $dir run.log]
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no run log*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

cleanupTests
