# Measurement procedure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl meas.tcl]
set cases [file join $root tests cases]

# Build a sampled waveform from an expression in x
proc sampled {from to step body} {
    set xs {}
    set ys {}
    for {set i 0} {$from + $i * $step <= $to + 1e-12} {incr i} {
        set x [expr {$from + $i * $step}]
        lappend xs $x
        lappend ys [expr $body]
    }
    return [list $xs $ys]
}

# Write a wrdata-style table
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join $row {  }]"
    }
    close $channel
}

test read-good {a wrdata table reads by column name} -setup {
    set path [makeFile {} good.txt]
    write_table $path {v-sweep vdin vout} {{0 0 1} {1 0.5 2} {2 1 3}}
} -body {
    meas::column [meas::read_table $path] vout
} -result {1 2 3}

test read-missing {a missing file fails} -body {
    meas::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a word in place of a number fails} -body {
    meas::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-short-row {a row with a missing field fails} -body {
    meas::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, header has 3}

test read-header-only {a header with no data fails} -body {
    meas::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*fewer than two data rows}

test column-missing {an unknown column fails} -body {
    meas::column [dict create vout {1 2}] vstage1
} -returnCodes error -match glob -result {no column vstage1*}

test fit-slope {slope 20.3 and offset -0.1 come back} -body {
    lassign [sampled -0.05 0.05 0.005 {20.3 * $x - 0.1}] xs ys
    lassign [meas::fit $xs $ys] slope intercept
    format "%.4f %.4f" $slope $intercept
} -result {20.3000 -0.1000}

test fit-negative {a falling line gives a negative slope} -body {
    lassign [sampled -0.05 0.05 0.005 {-20.0 * $x}] xs ys
    format "%.3f" [lindex [meas::fit $xs $ys] 0]
} -result {-20.000}

test fit-flat-x {equal x values fail} -body {
    meas::fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*differ}

test residual-bow {a 1 mV parabola leaves about 2/3 mV at its ends} -body {
    lassign [sampled -0.05 0.05 0.001 {20.0 * $x + 0.4 * $x * $x}] xs ys
    expr {abs([meas::max_residual $xs $ys] / 6.667e-4 - 1.0) < 0.02}
} -result 1

test step-late {the largest 0.1 V step is found at the end} -body {
    format "%.3f" [meas::worst_step {0.8 0.9 1.0 1.1 1.2} {0 0.001 0.002 0.003 0.010} 0.1]
} -result {0.007}

test step-early {the largest 0.1 V step is found at the start} -body {
    format "%.3f" [meas::worst_step {0.8 0.9 1.0 1.1 1.2} {0 0.007 0.008 0.009 0.010} 0.1]
} -result {0.007}

test step-falling {a falling step counts by its size} -body {
    format "%.3f" [meas::worst_step {0.8 0.9 1.0} {0 -0.004 -0.005} 0.1]
} -result {0.004}

test step-short-sweep {a sweep shorter than one step fails} -body {
    meas::worst_step {0.8 0.85} {0 1} 0.1
} -returnCodes error -match glob -result {*less than one step*}

test worst-first {the larger magnitude wins when it comes first} -body {
    meas::worst_of {-2.0 1.0}
} -result {-2.0}

test worst-last {the larger magnitude wins when it comes last} -body {
    meas::worst_of {1.0 -2.0}
} -result {-2.0}

test worst-empty {nothing to pick fails} -body {
    meas::worst_of {}
} -returnCodes error -match glob -result {no values*}

test mean-ramp {a ramp averages to its midpoint} -body {
    lassign [sampled 0 10 0.5 {2.0 * $x}] ts ys
    format "%.3f" [meas::mean_over $ts $ys 4.0 6.0]
} -result {10.000}

test mean-outside {a window past the run fails} -body {
    meas::mean_over {0 1 2} {0 0 0} 1.5 3
} -returnCodes error -match glob -result {*outside the run*}

test crossing-rise {a rising edge is found, not the falling one} -body {
    format "%.2f" [meas::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.5]
} -result {2.50}

test crossing-fall {a falling edge is found, not the rising one} -body {
    format "%.2f" [meas::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 fall 0]
} -result {1.50}

test crossing-none {no edge fails} -body {
    meas::crossing {0 1 2} {0 0 0} 0.5 rise 0
} -returnCodes error -match glob -result {no rise*}

test settle-rise {a first-order rise of tau 1 us settles to 0.5% in 5.30 us} -body {
    lassign [sampled 0 20e-6 1e-8 {$x < 2e-6 ? 0.0 : 1.0 - exp(-($x - 2e-6) / 1e-6)}] ts ys
    format "%.2f" [expr {1e6 * [meas::settle_time $ts $ys 2e-6 1.0 0.005]}]
} -result {5.30}

test settle-fall {a falling step settles in the same time} -body {
    lassign [sampled 0 20e-6 1e-8 {$x < 2e-6 ? 1.0 : exp(-($x - 2e-6) / 1e-6)}] ts ys
    format "%.2f" [expr {1e6 * [meas::settle_time $ts $ys 2e-6 0.0 0.005]}]
} -result {5.30}

test settle-never {a waveform that ends outside the band fails} -body {
    meas::settle_time {0 1 2} {0 0.5 0.8} 0 1.0 0.01
} -returnCodes error -match glob -result {*never settles*}

test figure-nan {a figure that is not a number fails} -body {
    meas::figure gain_error_pct nan
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
