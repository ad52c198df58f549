# Clamp release figures

source [file join [file dirname [info script]] wake_figures.tcl]

namespace eval release {
    variable timing_names {t_clock t_wake t_release t_entry t_stop}
    variable columns {time vout vref iref bias_en clamp}
    variable t_final 0.2e-6
    variable t_after_release 1e-6
    variable edge_tolerance 20e-9
}

# Read the bench timing and the DVDD level that the deck echoes into its log
proc release::read_timing {path} {
    variable timing_names
    set timing [wake::read_timing $path $timing_names]
    set dvdd [dict get [meas::read_echoes $path supply dvdd] dvdd]
    if {$dvdd <= 0} {
        error "$path: supply dvdd is '$dvdd', not a positive number"
    }
    dict set timing dvdd $dvdd
    return $timing
}

# Check that every column is there and every sample is a finite number
proc release::check_table {table} {
    variable columns
    foreach name $columns {
        foreach value [meas::column $table $name] {
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "column $name holds '$value'"
            }
        }
    }
    set previous {}
    foreach t [meas::column $table time] {
        if {$previous ne "" && $t < $previous} {
            error "time runs backwards at $t s"
        }
        set previous $t
    }
}

# Find one edge of a control line at a level, naming the line when it is missing
proc release::edge {table name level direction after} {
    set ts [meas::column $table time]
    if {[catch {meas::crossing $ts [meas::column $table $name] $level $direction $after} found]} {
        error [format "%s does not %s through %g V after %.6g s" [string toupper $name] $direction $level $after]
    }
    return $found
}

# Find the BIAS_EN and CLAMP edges at half DVDD in the order the sequencer gives them
# Power-down entry is the earlier of BIAS_EN falling and CLAMP rising.
proc release::edges {table timing} {
    variable edge_tolerance
    dict with timing {}
    set ts [meas::column $table time]
    set half [expr {0.5 * $dvdd}]

    # Start in OFF
    set bias_en_start [lindex [meas::column $table bias_en] 0]
    set clamp_start [lindex [meas::column $table clamp] 0]
    if {$bias_en_start >= $half || $clamp_start <= $half} {
        error [format "the run does not start in OFF (BIAS_EN %g V, CLAMP %g V)" $bias_en_start $clamp_start]
    }

    # Follow the edges in order
    set t_bias_on [release::edge $table bias_en $half rise [lindex $ts 0]]
    set t_clamp_off [release::edge $table clamp $half fall [lindex $ts 0]]
    if {$t_clamp_off <= $t_bias_on} {
        error [format "CLAMP falls at %.6g s, before BIAS_EN rises at %.6g s" $t_clamp_off $t_bias_on]
    }
    set t_bias_off [release::edge $table bias_en $half fall $t_bias_on]
    set t_clamp_on [release::edge $table clamp $half rise $t_clamp_off]
    if {$t_bias_off <= $t_clamp_off} {
        error [format "BIAS_EN falls at %.6g s, before CLAMP falls at %.6g s" $t_bias_off $t_clamp_off]
    }
    set edges [dict create t_bias_on $t_bias_on t_clamp_off $t_clamp_off \
                   t_entry [expr {min($t_bias_off, $t_clamp_on)}]]

    # Hold each edge to the time that the deck echoed
    foreach {name echoed} [list t_bias_on $t_wake t_clamp_off $t_release t_entry $t_entry] {
        set found [dict get $edges $name]
        if {abs($found - $echoed) > $edge_tolerance} {
            error [format "edge %s at %.6g s is over %g s from the echoed %.6g s" \
                $name $found $edge_tolerance $echoed]
        }
    }
    if {[lindex $ts end] < $t_stop * (1 - 1e-6)} {
        error [format "run ends at %.6g s, before %.6g s" [lindex $ts end] $t_stop]
    }
    return $edges
}

# Find the largest magnitude of a waveform over a window
proc release::peak {ts ys start stop} {
    return [wake::max_gap $ts $ys [lrepeat [llength $ts] 0.0] $start $stop]
}

# Read the edges and OUT's final value, the mean over the last 0.2 us before entry
proc release::reads {table timing} {
    variable t_final
    variable t_after_release

    release::check_table $table
    set reads [release::edges $table $timing]
    dict with reads {}

    # Check that the settled window follows the release window
    if {$t_clamp_off + $t_after_release > $t_entry - $t_final} {
        error [format "entry at %.6g s leaves no settled OUT %g s after CLAMP falls at %.6g s" \
            $t_entry $t_after_release $t_clamp_off]
    }
    dict set reads final [meas::mean_over [meas::column $table time] [meas::column $table vout] \
        [expr {$t_entry - $t_final}] $t_entry]
    return $reads
}

# Compute every release figure from a table and the bench timing
proc release::figures {table timing} {
    variable t_after_release

    set reads [release::reads $table $timing]
    dict with reads {}
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set ref [meas::column $table vref]
    set iref [meas::column $table iref]
    set t_end [lindex $ts end]

    # Measure OUT outside its span after release and after entry
    set release_excursion [wake::excursion $ts $out $ref $final $t_clamp_off $t_entry]
    set entry_excursion [wake::excursion $ts $out $ref $final $t_entry $t_end]

    # Measure the REF pin current in each window
    set ref_wake [release::peak $ts $iref $t_bias_on $t_clamp_off]
    set ref_release [release::peak $ts $iref $t_clamp_off [expr {$t_clamp_off + $t_after_release}]]
    set ref_entry [release::peak $ts $iref $t_entry $t_end]

    return [dict create \
        release_excursion_mv [expr {1e3 * $release_excursion}] \
        ref_peak_ua [expr {1e6 * max($ref_wake, $ref_release, $ref_entry)}] \
        ref_wake_ua [expr {1e6 * $ref_wake}] \
        ref_release_ua [expr {1e6 * $ref_release}] \
        ref_entry_ua [expr {1e6 * $ref_entry}] \
        entry_excursion_mv [expr {1e3 * $entry_excursion}]]
}
