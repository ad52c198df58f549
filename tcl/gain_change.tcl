# Gain change bench figures

source [file join [file dirname [info script]] wake_figures.tcl]

namespace eval gain_change {
    variable span 2.0
    variable settle_band 1e-3
    variable margin_after_settle 6e-6
    variable least_read_window 5e-6
    variable out_tolerance 0.2
    variable timing_names {t_clock t_release t_up t_down t_stop settle_cycles}

    # Changes of the run: name, start, end of its plateau, gain after it
    variable changes {
        up t_up t_down 100.0
        down t_down t_stop 20.0
    }
}

# Check that each plateau outlasts the SETTLE count by the margin
proc gain_change::check_timing {timing} {
    variable margin_after_settle
    dict with timing {}
    set least [expr {$settle_cycles * $t_clock + $margin_after_settle}]
    foreach {name start stop} [list up $t_up $t_down down $t_down $t_stop] {
        if {$stop - $start < $least * (1 - 1e-9)} {
            error [format "the %s plateau lasts %.4g s, less than %g cycles plus %.4g s" \
                $name [expr {$stop - $start}] $settle_cycles $margin_after_settle]
        }
    }
    if {$t_up <= $t_release} {
        error [format "the gain changes at %.4g s, before PD is released at %.4g s" $t_up $t_release]
    }
}

# Read one change: OUT at the READY edge against OUT at the plateau's end
# READY must come at least the SETTLE count after the change, so a sequencer
# whose count is shorter than the deck's is caught.
proc gain_change::read_change {table start stop gain settle_s} {
    variable span
    variable settle_band
    variable least_read_window
    variable out_tolerance
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    if {[lindex $ts end] < $stop * (1 - 1e-6)} {
        error [format "run ends at %.4g s, before %.4g s" [lindex $ts end] $stop]
    }

    # Find READY rising after the change at half DVDD
    set half [expr {0.5 * [meas::value_at $ts [meas::column $table dvdd] $start]}]
    set t_ready [meas::crossing $ts [meas::column $table ready] $half rise $start]
    if {$t_ready < $start + $settle_s * (1 - 1e-9)} {
        error [format "READY rises %.4g s after the change, before the SETTLE count of %.4g s" \
            [expr {$t_ready - $start}] $settle_s]
    }
    if {$t_ready > $stop - $least_read_window} {
        error [format "READY rises at %.4g s, less than %.4g s before the plateau ends at %.4g s" \
            $t_ready $least_read_window $stop]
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
    foreach {name start stop gain} $changes {
        set read [gain_change::read_change $table [dict get $timing $start] [dict get $timing $stop] \
            $gain $settle_s]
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
