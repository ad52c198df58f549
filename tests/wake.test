# Wake-up figure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wake_figures.tcl]

set timing [dict create t_clock 100e-9 t_release 4e-6 t_move 14e-6 t_stop 20e-6 gain_code 0]
set columns {time vout vref vdiff ready clamp vdda dvdd ivdda idvdd iref}

# Build one sample of a wake run with a gain of 20.2, a 0.4 us settling
# constant after the clamp release at 7.25 us and READY at 12.25 us
# A negative sign swaps the two plateaus' input differences.
proc wake_sample {t pd_current {sign 1}} {
    set t_clamp 7.25e-6
    set high [expr {1.65 + $sign * 20.2 * 0.05}]
    set low [expr {1.65 - $sign * 20.2 * 0.05}]

    # Offset OUT by 50 mV before 0.4 us, outside the clamp window
    set ref [expr {$t < $t_clamp ? 1.647 : 1.65}]
    if {$t < 0.4e-6} {
        set out [expr {$ref + 0.05}]
    } elseif {$t < $t_clamp} {
        set out [expr {$ref + 0.002}]
    } elseif {$t < 14e-6} {
        set out [expr {$high - ($high - 1.65) * exp(-($t - $t_clamp) / 0.4e-6)}]
    } else {
        set out [expr {$low + ($high - $low) * exp(-($t - 14e-6) / 0.2e-6)}]
    }
    set vdiff [expr {$t < 14e-6 ? $sign * 0.05 : -$sign * 0.05}]
    set ready [expr {$t < 12.25e-6 ? 0.0 : 1.2}]
    set clamp [expr {$t < $t_clamp ? 1.2 : 0.0}]

    # Draw other currents outside the two windows so that a wrong window shows
    if {$t < 2.9e-6} {
        set ivdda 100e-6
    } elseif {$t < 4.1e-6} {
        set ivdda $pd_current
    } elseif {$t < 12.9e-6} {
        set ivdda 800e-6
    } else {
        set ivdda 600e-6
    }
    set idvdd [expr {$t < 4.1e-6 ? 0.0 : 5e-6}]

    # Draw 30 uA from REF before PD release, 12 uA while clamped, 1 uA after
    if {$t < 3.9e-6} {
        set iref 30e-6
    } elseif {$t < $t_clamp} {
        set iref [expr {$t < 6e-6 ? 8e-6 : 12e-6}]
    } else {
        set iref 1e-6
    }
    return [list $t $out $ref $vdiff $ready $clamp 3.3 1.2 $ivdda $idvdd $iref]
}

# Build a whole table as meas::read_table returns it
proc wake_table {pd_current {stop 20e-6} {sign 1}} {
    global columns
    set table [dict create]
    for {set i 0} {$i * 5e-9 <= $stop + 1e-15} {incr i} {
        foreach name $columns value [wake_sample [expr {$i * 5e-9}] $pd_current $sign] {
            dict lappend table $name $value
        }
    }
    return $table
}

# Set OUT to a level relative to REF or to the first plateau's final value
# inside a window
proc shape_out {table start stop from offset} {
    set ts [dict get $table time]
    set final [meas::value_at $ts [dict get $table vout] 14e-6]
    set shaped {}
    foreach t $ts y [dict get $table vout] r [dict get $table vref] {
        if {$t >= $start && $t <= $stop} {
            set y [expr {($from eq "ref" ? $r : $final) + $offset}]
        }
        lappend shaped $y
    }
    dict set table vout $shaped
    return $table
}

# Read the excursion from the clamp release at 7.25 us to the end of the first
# plateau, in millivolts
proc excursion_of {table} {
    set ts [dict get $table time]
    set out [dict get $table vout]
    set final [meas::value_at $ts $out 14e-6]
    format "%.2f" [expr {1e3 * [wake::excursion $ts $out [dict get $table vref] $final 7.25e-6 14e-6]}]
}

# Write the timing lines that the deck echoes
proc write_log {dir timing} {
    file mkdir $dir
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: wake"
    dict for {name value} $timing {
        puts $channel "timing $name $value"
    }
    close $channel
}

# Write a table as wrdata does, with its run log
proc write_wake {dir table} {
    global columns timing
    write_log $dir $timing
    set channel [open [file join $dir wake.txt] w]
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
    set code [catch {exec tclsh [file join $root tcl wake.tcl] $dir 2>@1} output]
    return [list $code $output]
}

puts "wake: building the known-answer run"
set known [wake::figures [wake_table 1.5e-6] $timing]

test settle-known {OUT enters the 0.5% band 0.4 us * ln(200) after clamp release} -body {
    format "%.3f" [dict get $known settle_us]
} -result [format "%.3f" [expr {3.25 + 0.4 * log(200.0)}]]

test gain-known {a gain of 20.2 reads +1.0%} -body {
    format "%.3f" [dict get $known gain_error_pct]
} -result {1.000}

test power-known {the last microsecond of plateau 1 gives 3.3 V * 600 uA + 1.2 V * 5 uA} -body {
    format "%.4f" [dict get $known power_mw]
} -result {1.9860}

test pd-known {the last microsecond of power-down reads 1.5 uA} -body {
    format "%.3f" [dict get $known pd_current_ua]
} -result {1.500}

test clamp-known {the clamp window starts at 0.5 us and reads 2 mV} -body {
    format "%.3f" [dict get $known clamp_dev_mv]
} -result {2.000}

test ready-known {READY is taken on its rising edge} -body {
    format "%.2f" [dict get $known ready_us]
} -result {8.25}

test ref-known {the REF pin current is read over the last microsecond of the clamp} -body {
    list [format "%.1f" [dict get $known ref_current_ua]] [format "%.1f" [dict get $known ref_peak_ua]]
} -result {12.0 12.0}

test ref-order {a larger current early in the clamp sets the peak, not the steady figure} -body {
    set table [wake_table 1.5e-6]
    dict set table iref [lmap t [dict get $table time] {expr {$t > 4.5e-6 && $t < 5e-6 ? -15e-6 : 2e-6}}]
    set figures [wake::figures $table $timing]
    list [format "%.3f" [dict get $figures ref_current_ua]] [format "%.3f" [dict get $figures ref_peak_ua]]
} -result {2.000 15.000}

test excursion-none {OUT rising from REF to its final value without overshoot reads nothing} -body {
    excursion_of [wake_table 1.5e-6]
} -result {0.00}

test excursion-dip {a 37 mV dip below REF after the release reads 37 mV} -body {
    excursion_of [shape_out [wake_table 1.5e-6] 7.30e-6 7.35e-6 ref -0.037]
} -result {37.00}

test excursion-overshoot {a 21 mV overshoot above the final value reads 21 mV} -body {
    excursion_of [shape_out [wake_table 1.5e-6] 9.0e-6 9.1e-6 final 0.021]
} -result {21.00}

test excursion-negative-plateau {on a falling plateau a rise above REF and a dip below the final value count} -body {
    set table [wake_table 1.5e-6 20e-6 -1]
    list [excursion_of [shape_out $table 7.30e-6 7.35e-6 ref 0.037]] \
        [excursion_of [shape_out $table 9.0e-6 9.1e-6 final -0.021]] \
        [excursion_of [shape_out $table 7.30e-6 7.35e-6 ref -0.037]]
} -result {37.00 21.00 0.00}

test excursion-worst-dip {a larger dip ahead of a smaller overshoot sets the figure} -body {
    excursion_of [shape_out [shape_out [wake_table 1.5e-6] 7.30e-6 7.35e-6 ref -0.037] 9.0e-6 9.1e-6 final 0.021]
} -result {37.00}

test excursion-worst-overshoot {a larger overshoot after a smaller dip sets the figure} -body {
    excursion_of [shape_out [shape_out [wake_table 1.5e-6] 7.30e-6 7.35e-6 ref -0.012] 9.0e-6 9.1e-6 final 0.029]
} -result {29.00}

test excursion-window {a dip while clamped or on the second plateau is not counted} -body {
    excursion_of [shape_out [shape_out [wake_table 1.5e-6] 6.0e-6 6.1e-6 ref -0.004] 15.0e-6 15.1e-6 ref 1.2]
} -result {0.00}

test excursion-missing {a table without its REF column fails} -body {
    wake::figures [dict remove [wake_table 1.5e-6] vref] $timing
} -returnCodes error -match glob -result {no column vref*}

test excursion-known-negative {OUT thrown 0.3 V above REF ahead of a plateau 0.9 V below it reads 280 mV} -body {
    set ts {0 1 2 3 4 5}
    set out {1.65 1.94 1.20 0.73 0.75 0.75}
    set ref {1.65 1.66 1.65 1.65 1.65 1.65}
    list [format "%.1f" [expr {1e3 * [wake::excursion $ts $out $ref 0.75 0 5]}]] \
        [format "%.1f" [expr {1e3 * [wake::excursion $ts $out $ref 0.75 2 5]}]] \
        [format "%.1f" [expr {1e3 * [wake::excursion $ts $out $ref 0.75 4 5]}]]
} -result {280.0 20.0 0.0}

test excursion-known-positive {ahead of a plateau 0.9 V above REF the throw lies inside the span and a 50 mV overshoot counts} -body {
    set ts {0 1 2 3 4 5}
    set out {1.65 1.94 2.60 2.55 2.55 2.55}
    set ref {1.65 1.66 1.65 1.65 1.65 1.65}
    format "%.1f" [expr {1e3 * [wake::excursion $ts $out $ref 2.55 0 5]}]
} -result {50.0}

test excursion-empty {a window without samples fails} -body {
    wake::excursion {0 1 2} {1.65 1.65 1.65} {1.65 1.65 1.65} 0.75 1.2 1.8
} -returnCodes error -result {no samples between 1.2 and 1.8}

test gain-codes {the nominal gain follows the code, code 11 taking the taps of code 00} -body {
    lmap code {0 1 2 3} {
        format "%.3f" [dict get [wake::figures [wake_table 1.5e-6] [dict replace $timing gain_code $code]] gain_error_pct]
    }
} -result {1.000 -59.600 -79.800 1.000}

test gain-code-missing {timing without a gain code fails} -body {
    wake::figures [wake_table 1.5e-6] [dict remove $timing gain_code]
} -returnCodes error -result {the bench timing holds no gain_code}

test gain-code-bad {a code outside 0 to 3, or not whole, fails} -body {
    lmap code {4 -1 1.5 x} {
        catch {wake::nominal_gain $code}
    }
} -result {1 1 1 1}

test ready-cycles {READY at 8.25 us after release is 82.5 cycles of 100 ns} -body {
    format "%.1f" [dict get $known ready_cycles]
} -result {82.5}

test timing-read {the deck's timing lines come back from the log} -setup {
    set dir [file join [temporaryDirectory] wake_timing]
    write_log $dir $timing
} -body {
    dict get [wake::read_timing [file join $dir run.log]] t_move
} -cleanup {
    file delete -force $dir
} -result {14e-6}

test timing-missing {a log without the release time fails} -setup {
    set dir [file join [temporaryDirectory] wake_timing_missing]
    write_log $dir [dict remove $timing t_release]
} -body {
    wake::read_timing [file join $dir run.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*no timing line for t_release}

test timing-negative {a timing value that is not positive fails} -setup {
    set dir [file join [temporaryDirectory] wake_timing_negative]
    write_log $dir [dict replace $timing t_move -14e-6]
} -body {
    wake::read_timing [file join $dir run.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*t_move is '-14e-6', not a positive number}

test timing-gain-code {a gain code of 0 is read, not refused as a time} -setup {
    set dir [file join [temporaryDirectory] wake_timing_code]
    write_log $dir $timing
} -body {
    dict get [wake::read_timing [file join $dir run.log]] gain_code
} -cleanup {
    file delete -force $dir
} -result 0

test timing-gain-code-missing {a log without the gain code fails} -setup {
    set dir [file join [temporaryDirectory] wake_timing_no_code]
    write_log $dir [dict remove $timing gain_code]
} -body {
    wake::read_timing [file join $dir run.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*no timing line for gain_code}

test timing-gain-code-bad {a gain code of 4 fails} -setup {
    set dir [file join [temporaryDirectory] wake_timing_bad_code]
    write_log $dir [dict replace $timing gain_code 4]
} -body {
    wake::read_timing [file join $dir run.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*timing gain code '4' is not 0, 1, 2 or 3}

test timing-other-names {a caller that names its own times needs no gain code} -setup {
    set dir [file join [temporaryDirectory] wake_timing_names]
    write_log $dir [dict remove $timing gain_code]
} -body {
    dict get [wake::read_timing [file join $dir run.log] {t_clock t_release}] t_release
} -cleanup {
    file delete -force $dir
} -result {4e-6}

test timing-garbled {a timing value that is not a number fails} -setup {
    set dir [file join [temporaryDirectory] wake_timing_garbled]
    write_log $dir [dict replace $timing t_stop 20u]
} -body {
    wake::read_timing [file join $dir run.log]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*t_stop is '20u'*}

test pd-reference-from-vdda {10 uA of reference current drawn from VDDA on top of 1.5 uA reads at least 10 uA} -body {
    expr {[dict get [wake::figures [wake_table 11.5e-6] $timing] pd_current_ua] >= 10.0}
} -result 1

test pd-sign {a current flowing back into VDDA reads as a magnitude} -body {
    format "%.3f" [dict get [wake::figures [wake_table -1.5e-6] $timing] pd_current_ua]
} -result {1.500}

test short-run {a run that stops inside the second plateau fails} -body {
    wake::figures [wake_table 1.5e-6 16e-6] $timing
} -returnCodes error -match glob -result {run ends at *}

test late-ready {READY after the first plateau fails} -body {
    set table [wake_table 1.5e-6]
    dict set table ready [lmap t [dict get $table time] {expr {$t < 15e-6 ? 0.0 : 1.2}}]
    wake::figures $table $timing
} -returnCodes error -match glob -result {READY rises at *}

test script-good {the script prints every figure from a good folder} -setup {
    set dir [file join [temporaryDirectory] wake_good]
    write_wake $dir [wake_table 1.5e-6]
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -all -line {^\w+ = \S+$} $output] [regexp -line {^pd_current_ua = 1\.5$} $output]
} -cleanup {
    file delete -force $dir
} -result {0 10 1}

test script-missing {a folder with no data exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] wake_missing]
    file mkdir $dir
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output]
} -cleanup {
    file delete -force $dir
} -result {1 0}

test script-garbled {a table without its READY column exits non-zero and prints no figure} -setup {
    set dir [file join [temporaryDirectory] wake_garbled]
    write_wake $dir [wake_table 1.5e-6]
    set channel [open [file join $dir wake.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir wake.txt] w]
    puts -nonewline $channel [regsub { ready } $text { readyx }]
    close $channel
} -body {
    lassign [run_script $dir] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*no column ready*" $output]
} -cleanup {
    file delete -force $dir
} -result {1 0 1}

cleanupTests
