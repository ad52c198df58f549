# Wake-up figures of the whole amplifier

source [file join [file dirname [info script]] meas.tcl]

namespace eval wake {
    variable nominal_gains {0 20.0 1 50.0 2 100.0 3 20.0}
    variable settle_share 0.005
    variable t_average 1e-6
    variable t_clamp_from 0.5e-6
    variable timing_names {t_clock t_release t_move t_stop gain_code}
}

# Look up the nominal gain of a gain code
# Code 11 selects the taps of code 00.
proc wake::nominal_gain {code} {
    variable nominal_gains
    if {![string is double -strict $code] || $code != round($code) || ![dict exists $nominal_gains [expr {round($code)}]]} {
        error "gain code '$code' is not 0, 1, 2 or 3"
    }
    return [dict get $nominal_gains [expr {round($code)}]]
}

# Read the bench timing that the deck echoes into its log
# The gain code comes along with the times and must be a code, the times must be positive.
proc wake::read_timing {path {names {}}} {
    variable timing_names
    if {$names eq ""} {
        set names $timing_names
    }
    set timing [meas::read_echoes $path timing $names]
    dict for {name value} $timing {
        if {$name eq "gain_code"} {
            if {[catch {wake::nominal_gain $value} message]} {
                error "$path: timing $message"
            }
        } elseif {$value <= 0} {
            error "$path: timing $name is '$value', not a positive number"
        }
    }
    return $timing
}

# Multiply two columns sample by sample
proc wake::product {as bs} {
    set result {}
    foreach a $as b $bs {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# Find the largest |a - b| over a time window
proc wake::max_gap {ts as bs start stop} {
    set worst {}
    foreach t $ts a $as b $bs {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set gap [expr {abs($a - $b)}]
        if {$worst eq "" || $gap > $worst} {
            set worst $gap
        }
    }
    if {$worst eq ""} {
        error "no samples between $start and $stop"
    }
    return $worst
}

# Gain between two plateau reads
proc wake::plateau_gain {out_high vd_high out_low vd_low} {
    if {$vd_high == $vd_low} {
        error "the two plateaus have the same input difference"
    }
    return [expr {($out_high - $out_low) / ($vd_high - $vd_low)}]
}

# Read the sequencer edges and the plateau gain of a wake run
# The first plateau is read at the READY edge and the second at the end of the run.
proc wake::reads {table timing} {
    dict with timing {}

    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set vdiff [meas::column $table vdiff]
    if {[lindex $ts end] < $t_stop * (1 - 1e-6)} {
        error "run ends at [lindex $ts end] s, before $t_stop s"
    }

    # Find the sequencer edges at half DVDD
    set half [expr {0.5 * [meas::value_at $ts [meas::column $table dvdd] $t_release]}]
    set t_ready [meas::crossing $ts [meas::column $table ready] $half rise $t_release]
    set t_clamp [meas::crossing $ts [meas::column $table clamp] $half fall $t_release]
    if {$t_ready > $t_move} {
        error "READY rises at $t_ready s, after the first plateau ends at $t_move s"
    }

    set gain [wake::plateau_gain [meas::value_at $ts $out $t_ready] [meas::value_at $ts $vdiff $t_ready] \
                  [lindex $out end] [lindex $vdiff end]]
    return [dict create t_ready $t_ready t_clamp $t_clamp gain $gain]
}

# Measure how long after t_from OUT takes to settle within 0.5% of its step
proc wake::settle {table timing t_from} {
    variable settle_share
    set t_move [dict get $timing t_move]
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set final [meas::value_at $ts $out $t_move]
    set band [expr {$settle_share * abs($final - [meas::value_at $ts [meas::column $table vref] $t_move])}]
    lassign [meas::window $ts $out 0 $t_move] plateau_ts plateau_out
    return [meas::settle_time $plateau_ts $plateau_out $t_from $final $band]
}

# Find how far OUT leaves the span from REF to its final value over a window
# REF is taken sample by sample, because the REF pin recovers from the clamp's
# load while A3 takes OUT over.
proc wake::excursion {ts out ref final start stop} {
    set worst {}
    foreach t $ts y $out r $ref {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set beyond [expr {max(min($r, $final) - $y, $y - max($r, $final), 0.0)}]
        if {$worst eq "" || $beyond > $worst} {
            set worst $beyond
        }
    }
    if {$worst eq ""} {
        error "no samples between $start and $stop"
    }
    return $worst
}

# Compute every wake figure from a table and the bench timing
proc wake::figures {table timing} {
    variable t_average
    variable t_clamp_from
    if {![dict exists $timing gain_code]} {
        error "the bench timing holds no gain_code"
    }
    set nominal_gain [wake::nominal_gain [dict get $timing gain_code]]
    dict with timing {}

    set reads [wake::reads $table $timing]
    dict with reads {}
    set settle [wake::settle $table $timing $t_release]
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set ref [meas::column $table vref]

    # Average supply power awake and VDDA current in power-down
    set power [lmap p [wake::product [meas::column $table vdda] [meas::column $table ivdda]] \
                    q [wake::product [meas::column $table dvdd] [meas::column $table idvdd]] \
                    {expr {$p + $q}}]
    set awake [meas::mean_over $ts $power [expr {$t_move - $t_average}] $t_move]
    set asleep [meas::mean_over $ts [meas::column $table ivdda] [expr {$t_release - $t_average}] $t_release]

    # Take the REF pin current at the end of the clamp and its peak since PD release
    set iref [meas::column $table iref]
    set ref_current [meas::mean_over $ts $iref [expr {$t_clamp - $t_average}] $t_clamp]
    set ref_peak [wake::max_gap $ts $iref [lrepeat [llength $ts] 0.0] $t_release $t_clamp]

    return [dict create \
        settle_us [expr {1e6 * $settle}] \
        gain_error_pct [expr {100.0 * ($gain / $nominal_gain - 1.0)}] \
        power_mw [expr {1e3 * $awake}] \
        pd_current_ua [expr {1e6 * abs($asleep)}] \
        clamp_dev_mv [expr {1e3 * [wake::max_gap $ts $out $ref $t_clamp_from $t_clamp]}] \
        ref_current_ua [expr {1e6 * abs($ref_current)}] \
        ref_peak_ua [expr {1e6 * $ref_peak}] \
        ready_us [expr {1e6 * ($t_ready - $t_release)}] \
        ready_cycles [expr {($t_ready - $t_release) / $t_clock}] \
        clamp_release_us [expr {1e6 * ($t_clamp - $t_release)}]]
}
