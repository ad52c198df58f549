# Gain change figure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl gain_change.tcl]

set timing [dict create t_clock 100e-9 t_release 1e-6 t_up 14e-6 t_up_end 28e-6 t_chop_on 23e-6 \
    t_chop_off 38e-6 t_down 52e-6 t_stop 66e-6 settle_cycles 80]
set columns {time vout vref vdiff ready phase dvdd}

# Build one sample of a gain change run
# OUT sits at -45 mV times 20, then moves to +9 mV times 100. CHOP_EN rises at
# 23 us, PHASE crosses at 30 us and OUT falls to -9 mV times 100. CHOP_EN falls at
# 38 us, PHASE turns direct 0.25 us later and OUT rises back to +9 mV times 100.
# The last change is to +45 mV times 20. Each move has a 0.5 us constant, and a
# change takes effect just after its time, as the deck's ramps start there. An
# error that holds for 10 us after each change is what READY, 8.25 us after the
# change, reads.
proc change_sample {t up_error chop_error down_error} {
    set ref 1.65
    set ns [expr {round($t * 1e9)}]
    if {$ns <= 14000} {
        set vdiff -0.045
        set out [expr {$ref + 20 * $vdiff}]
    } elseif {$ns <= 52000} {
        set vdiff 0.009
        set direct [expr {$ref + 100 * $vdiff}]
        set crossed [expr {$ref - 100 * $vdiff}]
        if {$ns <= 30000} {
            set from [expr {$ref - 0.9}]
            set out [expr {$direct + ($from - $direct) * exp(-($t - 14e-6) / 0.5e-6) \
                + ($ns < 24000 ? $up_error : 0.0)}]
        } elseif {$ns <= 38250} {
            set out [expr {$crossed + ($direct - $crossed) * exp(-($t - 30e-6) / 0.5e-6)}]
        } else {
            set out [expr {$direct + ($crossed - $direct) * exp(-($t - 38.25e-6) / 0.5e-6) \
                + ($ns < 48000 ? $chop_error : 0.0)}]
        }
    } else {
        set vdiff 0.045
        set final [expr {$ref + 20 * $vdiff}]
        set out [expr {$final + ($ns < 62000 ? $down_error : 0.0)}]
    }
    set phase [expr {$ns >= 30000 && $ns < 38250 ? 1.2 : 0.0}]

    # Raise READY 8.25 us after each change and drop it 0.25 us after one
    # Its crossing of half DVDD lies half a 5 ns sample ahead of the edge. CHOP_EN
    # rising drops READY as a change does, and READY rises again for the last
    # 1 us of the crossed phase.
    set ready 1.2
    foreach {low high} {0 12300 14250 22250 23250 37250 38250 46250 52250 60250} {
        if {$ns >= $low && $ns < $high} {
            set ready 0.0
        }
    }
    return [list $t $out $ref $vdiff $ready $phase 1.2]
}

# Build a whole table as meas::read_table returns it
proc change_table {up_error chop_error down_error {stop 66e-6}} {
    global columns
    set table [dict create]
    for {set i 0} {$i * 5e-9 <= $stop + 1e-15} {incr i} {
        foreach name $columns value [change_sample [expr {$i * 5e-9}] $up_error $chop_error $down_error] {
            dict lappend table $name $value
        }
    }
    return $table
}

# Replace one column over a time window
proc replace_column {table name low high value} {
    dict set table $name [lmap t [dict get $table time] y [dict get $table $name] {
        expr {$t >= $low && $t < $high ? $value : $y}
    }]
    return $table
}

# Write a run folder as the deck leaves it
proc write_run {dir table timing} {
    global columns
    file mkdir $dir
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: gain change"
    dict for {name value} $timing {
        puts $channel "timing $name $value"
    }
    close $channel
    set channel [open [file join $dir gain_change.txt] w]
    puts $channel " [join $columns {  }]"
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach name $columns {
            lappend row [lindex [dict get $table $name] $i]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# Run the bench script on a folder, returns exit code and output
proc run_script {dir} {
    global root
    set code [catch {exec tclsh [file join $root tcl gain_change.tcl] $dir 2>@1} output]
    return [list $code $output]
}

# Format chosen figures of a table
proc figures_of {table args} {
    set figures [gain_change::figures $table $::timing]
    lmap name $args {format %.3f [dict get $figures $name]}
}

puts "gain_change: building the known-answer runs"
set known [change_table 0.004 -0.009 -0.007]

test change-known {errors of 4, 9 and 7 mV at READY read 0.2, 0.45 and 0.35% of 2 V} -body {
    figures_of $known gain_change_up_pct gain_change_chop_pct gain_change_down_pct gain_change_pct
} -result {0.200 0.450 0.350 0.450}

test change-order-up {the largest error sets the figure on the up change} -body {
    figures_of [change_table 0.009 -0.004 -0.007] gain_change_up_pct gain_change_chop_pct gain_change_down_pct \
        gain_change_pct
} -result {0.450 0.200 0.350 0.450}

test change-order-down {the largest error sets the figure on the down change} -body {
    figures_of [change_table 0.004 -0.007 0.009] gain_change_up_pct gain_change_chop_pct gain_change_down_pct \
        gain_change_pct
} -result {0.200 0.350 0.450 0.450}

test change-ready {READY is read on its rising edge 8.25 us after each change} -body {
    lmap value [figures_of $known ready_up_us ready_chop_us ready_down_us] {format %.2f $value}
} -result {8.25 8.25 8.25}

test change-settle {OUT enters 1 mV of its final value when the held error ends} -body {
    lmap value [figures_of $known settle_up_us settle_chop_us settle_down_us] {format %.2f $value}
} -result {10.00 10.00 10.00}

test change-clean {a change without error at READY reads nothing} -body {
    figures_of [change_table 0.0 0.0 0.0] gain_change_pct
} -result {0.000}

test change-gain-missed {OUT that ends far from the new gain's value fails} -body {
    gain_change::figures [replace_column $known vout 14.001e-6 28.001e-6 1.83] $timing
} -returnCodes error -match glob -result {OUT ends the plateau at 1.83 V, not near 2.55 V of a gain of 100}

test change-chop-direct {CHOP_EN falling in a direct phase fails} -body {
    gain_change::figures [replace_column $known phase 30e-6 38.25e-6 0.0] $timing
} -returnCodes error -result {PHASE is not crossed at the change at 3.8e-05 s}

test change-chop-no-swing {OUT that never reached its crossed value fails} -body {
    gain_change::figures [replace_column $known vout 30e-6 38.25e-6 2.55] $timing
} -returnCodes error -result {OUT is 2.55 V at the change at 3.8e-05 s, not near 0.75 V of a gain of -100}

test change-chop-stuck {PHASE still crossed after READY fails} -body {
    gain_change::figures [replace_column $known phase 30e-6 50e-6 1.2] $timing
} -returnCodes error -match glob -result {PHASE is crossed between READY at 4.6* s and the plateau's end at 5.2e-05 s}

test change-chop-early {CHOP_EN rising within the up change's SETTLE count fails} -body {
    gain_change::figures $known [dict replace $timing t_chop_on 20e-6]
} -returnCodes error -result {CHOP_EN rises 6e-06 s after the up change, within its SETTLE count of 8e-06 s}

test change-no-ready {READY that stays high across a change fails} -body {
    gain_change::figures [replace_column $known ready 12.3e-6 66.1e-6 1.2] $timing
} -returnCodes error -match glob -result {no rise through 0.6 after 14e-6}

test change-late-ready {READY that leaves too little of the plateau fails} -body {
    set table [replace_column $known ready 14e-6 24e-6 0.0]
    gain_change::figures [replace_column $table ready 24e-6 25e-6 1.2] $timing
} -returnCodes error -match glob -result {READY rises at 2.4e-05 s, less than 5e-06 s before*}

test change-early-ready {READY sooner after a change than the SETTLE count fails} -body {
    gain_change::figures [replace_column $known ready 21.5e-6 28e-6 1.2] $timing
} -returnCodes error -match glob -result {READY rises 7.498e-06 s after the change, before the SETTLE count of 8e-06 s}

test change-short-plateau {a plateau shorter than the SETTLE count plus 6 us fails} -body {
    gain_change::figures $known [dict replace $timing settle_cycles 90]
} -returnCodes error -match glob -result {the up plateau lasts 1.4e-05 s, less than 90 cycles plus 6e-06 s}

test change-short-run {a run that stops inside the last plateau fails} -body {
    gain_change::figures [change_table 0.004 -0.009 -0.007 60e-6] $timing
} -returnCodes error -match glob -result {run ends at *}

test change-missing-column {a table without its REF column fails} -body {
    gain_change::figures [dict remove $known vref] $timing
} -returnCodes error -match glob -result {no column vref*}

test change-missing-phase {a table without its PHASE column fails} -body {
    gain_change::figures [dict remove $known phase] $timing
} -returnCodes error -match glob -result {no column phase*}

test script-good {the script prints every figure from a good folder} -setup {
    set dir [file join [temporaryDirectory] change_good]
    write_run $dir $known $timing
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -all -line {^\w+ = \S+$} $output] [regexp -line {^gain_change_pct = 0\.450\d*$} $output]
} -cleanup {
    file delete -force $dir
} -result {0 10 1}

test script-timing-missing {a log without the SETTLE count fails and prints no figure} -setup {
    set dir [file join [temporaryDirectory] change_timing]
    write_run $dir $known [dict remove $timing settle_cycles]
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no timing line for settle_cycles*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

test script-chop-timing-missing {a log without the CHOP_EN fall fails and prints no figure} -setup {
    set dir [file join [temporaryDirectory] change_chop_timing]
    write_run $dir $known [dict remove $timing t_chop_off]
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no timing line for t_chop_off*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

test script-garbled {a table with a value that is no number fails and prints no figure} -setup {
    set dir [file join [temporaryDirectory] change_garbled]
    write_run $dir $known $timing
    set path [file join $dir gain_change.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {1\.65} $text {1.6x5}]
    close $channel
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*is not a number*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

test script-missing {a folder with no data exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] change_missing]
    file mkdir $dir
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output]
} -cleanup {
    file delete -force $dir
} -result {1 0}

cleanupTests
