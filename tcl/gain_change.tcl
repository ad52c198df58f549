# Gain change bench figures

source [file join [file dirname [info script]] wake_figures.tcl]

namespace eval gain_change {
    variable span 2.0
    variable settle_band 1e-3
    variable margin_after_settle 6e-6
    variable least_read_window 5e-6
    variable out_tolerance 0.2
    variable timing_names {t_clock t_release t_up t_up_end t_chop_on t_chop_off t_down t_stop settle_cycles}

    # Changes of the run: name, start, end of its plateau, gain after it, and the
    # gain and PHASE just before it. The crossed phase reads the input with the
    # opposite sign, so its gain is negative.
    variable changes {
        up   t_up       t_up_end 100.0  20.0  0
        chop t_chop_off t_down   100.0 -100.0 1
        down t_down     t_stop    20.0 100.0  0
    }
}

# Check that each plateau outlasts the SETTLE count by the margin
# CHOP_EN must rise only once the up change has had its SETTLE count, or the
# up change's READY would wait for the first phase too.
proc gain_change::check_timing {timing} {
    variable margin_after_settle
    variable changes
    dict with timing {}
    set settle_s [expr {$settle_cycles * $t_clock}]
    set least [expr {$settle_s + $margin_after_settle}]
    foreach {name start stop gain from_gain from_phase} $changes {
        set length [expr {[dict get $timing $stop] - [dict get $timing $start]}]
        if {$length < $least * (1 - 1e-9)} {
            error [format "the %s plateau lasts %.4g s, less than %g cycles plus %.4g s" \
                $name $length $settle_cycles $margin_after_settle]
        }
    }
    if {$t_up <= $t_release} {
        error [format "the gain changes at %.4g s, before PD is released at %.4g s" $t_up $t_release]
    }
    if {$t_chop_on < ($t_up + $settle_s) * (1 - 1e-9)} {
        error [format "CHOP_EN rises %.4g s after the up change, within its SETTLE count of %.4g s" \
            [expr {$t_chop_on - $t_up}] $settle_s]
    }
    if {$t_chop_off <= $t_chop_on} {
        error [format "CHOP_EN falls at %.4g s, before it rises at %.4g s" $t_chop_off $t_chop_on]
    }
}

# Find the largest value of a waveform over a window
proc gain_change::highest {ts ys start stop} {
    set highest [meas::value_at $ts $ys $start]
    foreach t $ts y $ys {
        if {$t > $start && $t < $stop && $y > $highest} {
            set highest $y
        }
    }
    return $highest
}

# Read one change: OUT at the READY edge against OUT at the plateau's end
# READY must come at least the SETTLE count after the change, so a sequencer
# whose count is shorter than the deck's is caught. OUT must start from the
# value of the gain and PHASE before the change, so that the swing is the one
# intended, and PHASE must be direct from READY to the plateau's end.
proc gain_change::read_change {table start stop gain from_gain from_phase settle_s} {
    variable span
    variable settle_band
    variable least_read_window
    variable out_tolerance
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set phase [meas::column $table phase]
    if {[lindex $ts end] < $stop * (1 - 1e-6)} {
        error [format "run ends at %.4g s, before %.4g s" [lindex $ts end] $stop]
    }

    # Check OUT and PHASE just before the change
    set half [expr {0.5 * [meas::value_at $ts [meas::column $table dvdd] $start]}]
    set before [meas::value_at $ts $out $start]
    set expected [expr {[meas::value_at $ts [meas::column $table vref] $start] \
        + $from_gain * [meas::value_at $ts [meas::column $table vdiff] $start]}]
    if {abs($before - $expected) > $out_tolerance} {
        error [format "OUT is %.4g V at the change at %.4g s, not near %.4g V of a gain of %g" \
            $before $start $expected $from_gain]
    }
    if {([meas::value_at $ts $phase $start] > $half) != $from_phase} {
        error [format "PHASE is not %s at the change at %.4g s" \
            [expr {$from_phase ? "crossed" : "direct"}] $start]
    }

    # Find READY rising after the change at half DVDD
    set t_ready [meas::crossing $ts [meas::column $table ready] $half rise $start]
    if {$t_ready < $start + $settle_s * (1 - 1e-9)} {
        error [format "READY rises %.4g s after the change, before the SETTLE count of %.4g s" \
            [expr {$t_ready - $start}] $settle_s]
    }
    if {$t_ready > $stop - $least_read_window} {
        error [format "READY rises at %.4g s, less than %.4g s before the plateau ends at %.4g s" \
            $t_ready $least_read_window $stop]
    }

    # Check that PHASE stays direct from READY to the plateau's end
    if {[gain_change::highest $ts $phase $t_ready $stop] > $half} {
        error [format "PHASE is crossed between READY at %.4g s and the plateau's end at %.4g s" $t_ready $stop]
    }

    # Check that OUT ends where the new gain puts it
    set final [meas::value_at $ts $out $stop]
    set expected [expr {[meas::value_at $ts [meas::column $table vref] $stop] \
        + $gain * [meas::value_at $ts [meas::column $table vdiff] $stop]}]
    if {abs($final - $expected) > $out_tolerance} {
        error [format "OUT ends the plateau at %.4g V, not near %.4g V of a gain of %g" $final $expected $gain]
    }

    set at_ready [meas::value_at $ts $out $t_ready]
    lassign [meas::window $ts $out 0 $stop] plateau_ts plateau_out
    set settle [meas::settle_time $plateau_ts $plateau_out $start $final $settle_band]
    return [dict create \
        error_pct [expr {100.0 * abs($at_ready - $final) / $span}] \
        ready_s [expr {$t_ready - $start}] \
        settle_s $settle]
}

# Compute every figure of a gain change run
proc gain_change::figures {table timing} {
    variable changes
    gain_change::check_timing $timing

    set settle_s [expr {[dict get $timing settle_cycles] * [dict get $timing t_clock]}]
    set figures [dict create]
    set errors {}
    foreach {name start stop gain from_gain from_phase} $changes {
        set read [gain_change::read_change $table [dict get $timing $start] [dict get $timing $stop] \
            $gain $from_gain $from_phase $settle_s]
        lappend errors [dict get $read error_pct]
        dict set figures gain_change_${name}_pct [dict get $read error_pct]
        dict set figures ready_${name}_us [expr {1e6 * [dict get $read ready_s]}]
        dict set figures settle_${name}_us [expr {1e6 * [dict get $read settle_s]}]
    }
    return [dict merge [dict create gain_change_pct [meas::worst_of $errors]] $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set dir [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
        set path [file join $dir gain_change.txt]
        puts "gain_change: reading $path"
        set timing [wake::read_timing [file join $dir run.log] $gain_change::timing_names]
        set figures [gain_change::figures [meas::read_table $path] $timing]

        # Print only once every figure is known and finite
        dict for {name value} $figures {
            meas::check_finite $name $value
        }
        dict for {name value} $figures {
            meas::figure $name $value
        }
    } message]} {
        puts stderr "gain_change: $message"
        exit 1
    }
}
