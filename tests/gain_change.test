# Gain change figure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl gain_change.tcl]

set timing [dict create t_clock 100e-9 t_release 1e-6 t_up 14e-6 t_down 28e-6 t_stop 42e-6 settle_cycles 80]
set columns {time vout vref vdiff ready dvdd}

# Build one sample of a gain change run
# OUT sits at -45 mV times 20, then moves to +9 mV times 100 and to +45 mV times
# 20, each with a 0.5 us constant. A change takes effect just after its time,
# as the deck's ramps start there. An error that holds for 10 us after each
# change is what READY, 8.25 us after the change, reads.
proc change_sample {t up_error down_error} {
    set ref 1.65
    if {$t <= 14e-6} {
        set vdiff -0.045
        set out [expr {$ref + 20 * $vdiff}]
    } elseif {$t <= 28e-6} {
        set vdiff 0.009
        set from [expr {$ref - 0.9}]
        set final [expr {$ref + 100 * $vdiff}]
        set out [expr {$final + ($from - $final) * exp(-($t - 14e-6) / 0.5e-6) \
            + ($t - 14e-6 < 10e-6 ? $up_error : 0.0)}]
    } else {
        set vdiff 0.045
        set final [expr {$ref + 20 * $vdiff}]
        set out [expr {$final + ($t - 28e-6 < 10e-6 ? $down_error : 0.0)}]
    }

    # Raise READY 8.25 us after each change and drop it 0.25 us after one
# Its crossing of half DVDD lies half a 5 ns sample ahead of the edge.
    set ready 0.0
    foreach {change rise} {0 12.3e-6 14e-6 22.25e-6 28e-6 36.25e-6} {
        if {$t >= $rise} {
            set ready 1.2
        }
        if {$change > 0 && $t >= $change + 0.25e-6 && $t < $rise} {
            set ready 0.0
        }
    }
    if {$t < 12.3e-6} {
        set ready 0.0
    }
    return [list $t $out $ref $vdiff $ready 1.2]
}

# Build a whole table as meas::read_table returns it
proc change_table {up_error down_error {stop 42e-6}} {
    global columns
    set table [dict create]
    for {set i 0} {$i * 5e-9 <= $stop + 1e-15} {incr i} {
        foreach name $columns value [change_sample [expr {$i * 5e-9}] $up_error $down_error] {
            dict lappend table $name $value
        }
    }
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
set known [change_table 0.004 -0.007]

test change-known {errors of 4 mV and 7 mV at READY read 0.2% and 0.35% of 2 V} -body {
    figures_of $known gain_change_up_pct gain_change_down_pct gain_change_pct
} -result {0.200 0.350 0.350}

test change-order {the larger error sets the figure on either change} -body {
    figures_of [change_table 0.007 -0.004] gain_change_up_pct gain_change_down_pct gain_change_pct
} -result {0.350 0.200 0.350}

test change-ready {READY is read on its rising edge 8.25 us after each change} -body {
    figures_of $known ready_up_us ready_down_us
} -result {8.248 8.248}

test change-settle {OUT enters 1 mV of its final value when the held error ends} -body {
    lmap value [figures_of $known settle_up_us settle_down_us] {format %.2f $value}
} -result {10.00 10.00}

test change-clean {a change without error at READY reads nothing} -body {
    figures_of [change_table 0.0 0.0] gain_change_pct
} -result {0.000}

test change-gain-missed {OUT that ends far from the new gain's value fails} -body {
    set table $known
    dict set table vout [lmap t [dict get $table time] y [dict get $table vout] {
        expr {$t > 14e-6 && $t <= 28e-6 ? 1.65 + 0.18 : $y}
    }]
    gain_change::figures $table $timing
} -returnCodes error -match glob -result {OUT ends the plateau at 1.83 V, not near 2.55 V of a gain of 100}

test change-no-ready {READY that stays high across a change fails} -body {
    set table $known
    dict set table ready [lmap t [dict get $table time] {expr {$t < 12.3e-6 ? 0.0 : 1.2}}]
    gain_change::figures $table $timing
} -returnCodes error -match glob -result {no rise through 0.6 after 14e-6}

test change-late-ready {READY that leaves too little of the plateau fails} -body {
    set table $known
    dict set table ready [lmap t [dict get $table time] r [dict get $table ready] {
        expr {$t >= 14e-6 && $t < 24e-6 ? 0.0 : $r}
    }]
    gain_change::figures $table $timing
} -returnCodes error -match glob -result {READY rises at 2.4e-05 s, less than 5e-06 s before*}

test change-early-ready {READY sooner after a change than the SETTLE count fails} -body {
    set table $known
    dict set table ready [lmap t [dict get $table time] r [dict get $table ready] {
        expr {$t >= 21.5e-6 && $t < 28e-6 ? 1.2 : $r}
    }]
    gain_change::figures $table $timing
} -returnCodes error -match glob -result {READY rises 7.498e-06 s after the change, before the SETTLE count of 8e-06 s}

test change-short-plateau {a plateau shorter than the SETTLE count plus 6 us fails} -body {
    gain_change::figures $known [dict replace $timing settle_cycles 90]
} -returnCodes error -match glob -result {the up plateau lasts 1.4e-05 s, less than 90 cycles plus 6e-06 s}

test change-short-run {a run that stops inside the last plateau fails} -body {
    gain_change::figures [change_table 0.004 -0.007 40e-6] $timing
} -returnCodes error -match glob -result {run ends at *}

test change-missing-column {a table without its REF column fails} -body {
    gain_change::figures [dict remove $known vref] $timing
} -returnCodes error -match glob -result {no column vref*}

test script-good {the script prints every figure from a good folder} -setup {
    set dir [file join [temporaryDirectory] change_good]
    write_run $dir $known $timing
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -all -line {^\w+ = \S+$} $output] [regexp -line {^gain_change_pct = 0\.35$} $output]
} -cleanup {
    file delete -force $dir
} -result {0 7 1}

test script-timing-missing {a log without the SETTLE count fails and prints no figure} -setup {
    set dir [file join [temporaryDirectory] change_timing]
    write_run $dir $known [dict remove $timing settle_cycles]
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no timing line for settle_cycles*" $output]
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
