# Chopped-reading figure tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl chop.tcl]

set timing [dict create t_clock 100e-9 t_swap 0.5e-6 settle_cycles 75 phase_cycles 85 t_stop 17.5e-6]
set columns {vout vref chop vinp vinn}

# Settling is read against OUT at the phase's end, where an exponential has not
# quite arrived, hence the end term in the expected times below.

# Build one case of a chopped run
# OUT sits at REF + gain (vd + offset) in the direct phase and at REF + gain' (-vd +
# offset) + shift in the crossed one, and moves between them with the time
# constant tau of that swap. CHOP is high from 0.5 to 9 us. A bump takes one
# sample of OUT beyond the span of its phase (at 3 us below it in the crossed
# phase, at 12 us above it in the direct one), and a kick moves INP for 20 ns
# from the swap at 9 us and REF by half as much from the swap at 0.5 us.
proc chop_table {vd gain crossed_gain offset shift tau_crossed tau_direct {bump_crossed 0} {bump_direct 0} {kick 0}} {
    set ref 1.65
    set direct [expr {$ref + $gain * ($vd + $offset)}]
    set crossed [expr {$ref + $crossed_gain * (-$vd + $offset) + $shift}]
    set table [dict create]
    for {set i 0} {$i * 10e-9 <= 17.5e-6 + 1e-15} {incr i} {
        set t [expr {$i * 10e-9}]
        if {$t <= 0.5e-6} {
            set out $direct
        } elseif {$t <= 9e-6} {
            set out [expr {$crossed + ($direct - $crossed) * exp(-($t - 0.5e-6) / $tau_crossed)}]
            if {$bump_crossed != 0 && abs($t - 3e-6) < 1e-12} {
                set out [expr {min($direct, $crossed) - $bump_crossed}]
            }
        } else {
            set at_swap [expr {$crossed + ($direct - $crossed) * exp(-8.5e-6 / $tau_crossed)}]
            set out [expr {$direct + ($at_swap - $direct) * exp(-($t - 9e-6) / $tau_direct)}]
            if {$bump_direct != 0 && abs($t - 12e-6) < 1e-12} {
                set out [expr {max($direct, $crossed) + $bump_direct}]
            }
        }
        set chop [expr {$t > 0.501e-6 && $t < 9.001e-6 ? 1.2 : 0.0}]
        dict lappend table time $t
        dict lappend table vout $out
        dict lappend table vref [expr {$ref + ($t > 0.501e-6 && $t < 0.521e-6 ? 0.5 * $kick : 0.0)}]
        dict lappend table chop $chop
        dict lappend table vinp [expr {1.1 + 0.5 * $vd + ($t > 9.001e-6 && $t < 9.021e-6 ? $kick : 0.0)}]
        dict lappend table vinn [expr {1.1 - 0.5 * $vd}]
    }
    return $table
}

# Write a run folder as the deck leaves it
proc write_run {dir cases timing} {
    global columns
    file mkdir $dir
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: chopped readings"
    dict for {name value} $timing {
        puts $channel "timing $name $value"
    }
    dict for {name case} $cases {
        puts $channel "case $name vd [dict get $case vd]"
        puts $channel "case $name vcm [dict get $case vcm]"
    }
    close $channel
    dict for {name case} $cases {
        set table [dict get $case table]
        set present [lmap column $columns {expr {[dict exists $table $column] ? $column : [continue]}}]
        set channel [open [file join $dir chop_$name.txt] w]
        puts $channel " time  [join $present {  }]"
        set count [llength [dict get $table time]]
        for {set i 0} {$i < $count} {incr i} {
            set row [list [lindex [dict get $table time] $i]]
            foreach column $present {
                lappend row [format %.12e [lindex [dict get $table $column] $i]]
            }
            puts $channel " [join $row {  }]"
        }
        close $channel
    }
}

# Build the pos, neg and zero cases of the chop deck
proc sign_cases {args} {
    return [dict create \
        pos [dict create vd 0.009 vcm 1.1 table [chop_table 0.009 {*}$args]] \
        neg [dict create vd -0.009 vcm 1.1 table [chop_table -0.009 {*}$args]] \
        zero [dict create vd 0 vcm 1.1 table [chop_table 0.0 {*}$args]]]
}

set scratch [file join [temporaryDirectory] chop_runs]
file delete -force $scratch

test chop-offset-cancels "an offset that both phases share leaves no chopped offset" -body {
    set dir [file join $scratch cancels]
    write_run $dir [sign_cases 100.0 100.0 150e-6 0.0 0.3e-6 0.3e-6] $timing
    set figures [chop::run_figures $dir [file join $dir run.log]]
    list [expr {[dict get $figures chop_offset_uv] < 0.01}] \
        [format %.4f [dict get $figures chop_slope]] \
        [format %.4f [dict get $figures unchopped_slope]]
} -result {1 100.0000 100.0000}

test chop-offset-shift "a shift of the crossed phase alone reads as half of it over the gain" -body {
    set dir [file join $scratch shift]
    write_run $dir [sign_cases 100.0 100.0 150e-6 2e-3 0.3e-6 0.3e-6] $timing
    format %.3f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_offset_uv]
} -result 10.000

test chop-error-sign "a crossed gain 0.2% low gives a chopped slope 0.1% low" -body {
    set dir [file join $scratch error]
    write_run $dir [sign_cases 100.0 99.8 0.0 0.0 0.3e-6 0.3e-6] $timing
    set figures [chop::run_figures $dir [file join $dir run.log]]
    list [format %.4f [dict get $figures chop_error_pct]] [format %.2f [dict get $figures chop_slope]]
} -result {-0.1000 99.90}

test chop-settle-crossed "the slower swap sets the settling, the crossed one here" -body {
    set dir [file join $scratch settle_crossed]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.8e-6 0.3e-6] $timing
    format %.3f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_settle_us]
} -result [format %.3f [expr {-0.8 * log(1e-3 / 1.8 + exp(-8.5 / 0.8))}]]

test chop-settle-direct "the slower swap sets the settling, the direct one here" -body {
    set dir [file join $scratch settle_direct]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.8e-6] $timing
    format %.3f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_settle_us]
} -result [format %.3f [expr {-0.8 * log(1e-3 / 1.8 + exp(-8.5 / 0.8))}]]

test chop-ready-margin "READY after 75 cycles leaves 7.5 us less the settling" -body {
    set dir [file join $scratch ready_margin]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.8e-6] $timing
    format %.3f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_ready_margin_us]
} -result [format %.3f [expr {7.5 + 0.8 * log(1e-3 / 1.8 + exp(-8.5 / 0.8))}]]

test chop-residue "a swap still settling at READY shows in the readings" -body {
    set dir [file join $scratch residue]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 1.2e-6 0.3e-6] $timing
    set figures [chop::run_figures $dir [file join $dir run.log]]
    set expected [expr {1e6 * 1.8 * (exp(-7.5 / 1.2) - exp(-8.5 / 1.2))}]
    expr {abs([dict get $figures chop_residue_uv] - $expected) < 0.02 * $expected}
} -result 1

# Build the low and high common-mode cases of the chop_cm deck
proc cm_cases {shift_low shift_high} {
    return [dict create \
        low [dict create vd 0.009 vcm 0.8 table [chop_table 0.009 100.0 100.0 150e-6 $shift_low 0.3e-6 0.3e-6]] \
        high [dict create vd 0.009 vcm 1.4 table [chop_table 0.009 100.0 100.0 150e-6 $shift_high 0.3e-6 0.3e-6]]]
}

test chop-cmrr "a 60 uV change of the reading over 0.6 V at gain 100 is 120 dB" -body {
    set dir [file join $scratch cmrr]
    write_run $dir [cm_cases 0.0 -120e-6] $timing
    format %.2f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_cmrr_db]
} -result 120.00

test chop-cmrr-order "the change counts by its size, whichever end is higher" -body {
    set dir [file join $scratch cmrr_order]
    write_run $dir [cm_cases -120e-6 0.0] $timing
    format %.2f [dict get [chop::run_figures $dir [file join $dir run.log]] chop_cmrr_db]
} -result 120.00

test chop-missing-table "a case without its table fails" -body {
    set dir [file join $scratch missing]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] $timing
    file delete [file join $dir chop_neg.txt]
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "no data file *chop_neg.txt"

test chop-missing-timing "a log without the phase length fails" -body {
    set dir [file join $scratch no_timing]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] [dict remove $timing phase_cycles]
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "*no timing line for phase_cycles"

test chop-garbled-case "a case value that is no number fails" -body {
    set dir [file join $scratch garbled]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] $timing
    set channel [open [file join $dir run.log] a]
    puts $channel "case neg vd -9m!"
    close $channel
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "*case neg vd is '-9m!', not a number"

test chop-phase-mismatch "a CHOP waveform that the timing does not describe fails" -body {
    set dir [file join $scratch shifted]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] [dict replace $timing t_swap 9.5e-6 t_stop 26.5e-6]
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "*"

test chop-short-run "a run that ends before the last phase does fails" -body {
    set dir [file join $scratch short]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] [dict replace $timing t_stop 20e-6]
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "run ends at *"

test chop-one-case "a log without the neg case fails" -body {
    set dir [file join $scratch one_case]
    write_run $dir [dict remove [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6] neg] $timing
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "cases 'pos zero' are neither*"

test chop-zero-step "at zero input OUT moves by the crossed phase's shift alone" -body {
    set dir [file join $scratch zero_step]
    write_run $dir [sign_cases 100.0 100.0 150e-6 2e-3 0.3e-6 0.3e-6] $timing
    format %.4f [dict get [chop::run_figures $dir [file join $dir run.log]] zero_step_mv]
} -result 2.0000

test chop-excursion-crossed "OUT beyond its step in the crossed phase is the excursion" -body {
    set dir [file join $scratch excursion_crossed]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6 5e-3 2e-3] $timing
    format %.4f [dict get [chop::run_figures $dir [file join $dir run.log]] swap_excursion_mv]
} -result 5.0000

test chop-excursion-direct "the larger excursion wins when it comes in the direct phase" -body {
    set dir [file join $scratch excursion_direct]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6 2e-3 5e-3] $timing
    format %.4f [dict get [chop::run_figures $dir [file join $dir run.log]] swap_excursion_mv]
} -result 5.0000

test chop-excursion-none "a clean exponential step has no excursion" -body {
    set dir [file join $scratch excursion_none]
    write_run $dir [sign_cases 100.0 100.0 150e-6 0.0 0.3e-6 0.8e-6] $timing
    dict get [chop::run_figures $dir [file join $dir run.log]] swap_excursion_mv
} -result 0.0

test chop-kick "a 3 mV move of INP at the swap is the pin kick" -body {
    set dir [file join $scratch kick]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6 0 0 3e-3] $timing
    format %.4f [dict get [chop::run_figures $dir [file join $dir run.log]] input_kick_mv]
} -result 3.0000

test chop-ref-kick "REF moved by 1.5 mV at the first swap is the REF kick" -body {
    set dir [file join $scratch ref_kick]
    write_run $dir [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6 0 0 3e-3] $timing
    format %.4f [dict get [chop::run_figures $dir [file join $dir run.log]] ref_kick_mv]
} -result 1.5000

test chop-missing-pin "a table without INN fails" -body {
    set dir [file join $scratch no_pin]
    set cases [sign_cases 100.0 100.0 0.0 0.0 0.3e-6 0.3e-6]
    dict with cases {
        dict set pos table [dict remove [dict get $pos table] vinn]
    }
    write_run $dir $cases $timing
    chop::run_figures $dir [file join $dir run.log]
} -returnCodes error -match glob -result "no column vinn*"

test chop-main-prints "the bench script prints every figure" -body {
    set dir [file join $scratch main]
    write_run $dir [sign_cases 100.0 100.0 150e-6 2e-3 0.3e-6 0.3e-6] $timing
    set output [exec tclsh [file join $root tcl chop.tcl] $dir]
    regexp -line {^chop_offset_uv = 10(\.0*)?$} $output
} -result 1

file delete -force $scratch
cleanupTests
