# WIGSA chopped-reading figures

source [file join [file dirname [info script]] meas.tcl]

namespace eval chop {
    # 0.05% of the 2 V output span
    variable settle_band 1e-3
    variable timing_names {t_clock t_swap settle_cycles phase_cycles t_stop}
    # Smallest change of a reading that the run resolves
    variable least_change 1e-9
}

# Read the timing that the deck echoes
proc chop::read_timing {path} {
    variable timing_names
    return [meas::read_echoes $path timing $timing_names]
}

# Read the cases that the deck echoes: case NAME vd VALUE and case NAME vcm VALUE
proc chop::read_cases {path} {
    set text [meas::read_file $path "run log"]
    set cases [dict create]
    foreach {line name key value} [regexp -all -inline -line {^case (\w+) (\w+) (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "$path: case $name $key is '$value', not a number"
        }
        dict set cases $name $key $value
    }
    if {[dict size $cases] == 0} {
        error "$path holds no case lines"
    }
    dict for {name values} $cases {
        foreach key {vd vcm} {
            if {![dict exists $values $key]} {
                error "$path gives case $name no $key"
            }
        }
    }
    return $cases
}

# Check that CHOP is low, high, low where the timing puts the two phases
proc chop::check_phases {ts chop timing} {
    dict with timing {}
    set t_phase [expr {$phase_cycles * $t_clock}]
    set high [expr {0.5 * [tcl::mathfunc::max {*}$chop]}]
    if {$high <= 0} {
        error "CHOP never rises"
    }
    foreach {name at want} [list \
        "before the swap" [expr {0.5 * $t_swap}] 0 \
        "in the crossed phase" [expr {$t_swap + 0.5 * $t_phase}] 1 \
        "in the direct phase" [expr {$t_swap + 1.5 * $t_phase}] 0] {
        set level [meas::value_at $ts $chop $at]
        if {($level > $high) != $want} {
            error [format "CHOP is %.3g V %s at %.4g s, which the timing does not give" $level $name $at]
        }
    }
}

# Find how far a waveform goes outside the span between two levels
proc chop::span_excursion {ts ys from to} {
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set worst 0.0
    foreach y $ys {
        set worst [expr {max($worst, $y - $high, $low - $y)}]
    }
    return $worst
}

# Find the largest move of a pin from its level just before the first swap
proc chop::kick {ts ys t_swap} {
    set before [meas::value_at $ts $ys $t_swap]
    lassign [meas::window $ts $ys $t_swap [lindex $ts end]] after_ts after_ys
    set worst 0.0
    foreach y $after_ys {
        set worst [expr {max($worst, abs($y - $before))}]
    }
    return $worst
}

# Read OUT where READY would rise and at each phase's end
proc chop::phase_reads {table timing} {
    variable settle_band
    dict with timing {}
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    if {[lindex $ts end] < $t_stop * (1 - 1e-6)} {
        error [format "run ends at %.4g s, before %.4g s" [lindex $ts end] $t_stop]
    }
    if {$settle_cycles >= $phase_cycles} {
        error "READY would rise after $settle_cycles cycles of a $phase_cycles-cycle phase"
    }
    check_phases $ts [meas::column $table chop] $timing

    set t_phase [expr {$phase_cycles * $t_clock}]
    set t_ready [expr {$settle_cycles * $t_clock}]
    set t_back [expr {$t_swap + $t_phase}]
    set reads [dict create \
        direct_start [meas::value_at $ts $out $t_swap] \
        crossed_ready [meas::value_at $ts $out [expr {$t_swap + $t_ready}]] \
        crossed_end [meas::value_at $ts $out $t_back] \
        direct_ready [meas::value_at $ts $out [expr {$t_back + $t_ready}]] \
        direct_end [meas::value_at $ts $out $t_stop]]

    # Settle after each swap, each within its own phase
    lassign [meas::window $ts $out $t_swap $t_back] crossed_ts crossed_out
    lassign [meas::window $ts $out $t_back $t_stop] direct_ts direct_out
    set settle_crossed [meas::settle_time $crossed_ts $crossed_out $t_swap [dict get $reads crossed_end] $settle_band]
    set settle_direct [meas::settle_time $direct_ts $direct_out $t_back [dict get $reads direct_end] $settle_band]
    dict set reads settle_s [expr {max($settle_crossed, $settle_direct)}]
    dict set reads residue_v [expr {max(abs([dict get $reads crossed_end] - [dict get $reads crossed_ready]), \
        abs([dict get $reads direct_end] - [dict get $reads direct_ready]))}]

    # Watch OUT beyond its step and each sense pin at the swaps
    dict set reads excursion_v [expr {max( \
        [span_excursion $crossed_ts $crossed_out [dict get $reads direct_start] [dict get $reads crossed_end]], \
        [span_excursion $direct_ts $direct_out [dict get $reads crossed_end] [dict get $reads direct_end]])}]
    dict set reads kick_v [expr {max([kick $ts [meas::column $table vinp] $t_swap], \
        [kick $ts [meas::column $table vinn] $t_swap])}]
    dict set reads ref_kick_v [kick $ts [meas::column $table vref] $t_swap]
    return $reads
}

# Form the chopped reading, (OUT direct - OUT crossed) / 2, from the samples at READY
proc chop::reading {reads} {
    return [expr {0.5 * ([dict get $reads direct_ready] - [dict get $reads crossed_ready])}]
}

# Offset, error and settling from the readings at +-90% of full scale
# The READY margin is the time from the settling to where READY rises.
proc chop::sign_figures {pos neg vd_pos vd_neg t_ready} {
    if {$vd_pos == $vd_neg} {
        error "the two cases have the same input, $vd_pos V"
    }
    set reading_pos [reading $pos]
    set reading_neg [reading $neg]
    set slope [expr {($reading_pos - $reading_neg) / ($vd_pos - $vd_neg)}]
    set unchopped [expr {([dict get $pos direct_start] - [dict get $neg direct_start]) / ($vd_pos - $vd_neg)}]
    if {$slope == 0 || $unchopped == 0} {
        error "a slope of zero leaves the offset undefined"
    }
    set intercept [expr {$reading_pos - $slope * $vd_pos}]
    return [dict create \
        chop_offset_uv [expr {1e6 * abs($intercept / $slope)}] \
        chop_error_pct [expr {100.0 * ($slope / $unchopped - 1.0)}] \
        chop_slope $slope \
        unchopped_slope $unchopped \
        reading_pos_v $reading_pos \
        reading_neg_v $reading_neg \
        chop_settle_us [expr {1e6 * max([dict get $pos settle_s], [dict get $neg settle_s])}] \
        chop_ready_margin_us [expr {1e6 * ($t_ready - max([dict get $pos settle_s], [dict get $neg settle_s]))}] \
        chop_residue_uv [expr {1e6 * max([dict get $pos residue_v], [dict get $neg residue_v])}]]
}

# Common-mode rejection of the reading over a common-mode step
# A change below the run's resolution is read as that resolution, so the figure
# stays finite.
proc chop::cm_figures {low high vd vcm_low vcm_high} {
    variable least_change
    if {$vcm_low == $vcm_high} {
        error "the two cases have the same common mode, $vcm_low V"
    }
    if {$vd == 0} {
        error "the common-mode cases have no input difference"
    }
    set reading_low [reading $low]
    set reading_high [reading $high]
    set gain [expr {abs(0.5 * ($reading_low + $reading_high) / $vd)}]
    set step [expr {abs($vcm_high - $vcm_low)}]
    set change [expr {max(abs($reading_high - $reading_low), $least_change)}]
    set direct_change [expr {max(abs([dict get $high direct_start] - [dict get $low direct_start]), $least_change)}]
    return [dict create \
        chop_cmrr_db [expr {20.0 * log10($gain * $step / $change)}] \
        direct_cmrr_db [expr {20.0 * log10($gain * $step / $direct_change)}] \
        reading_change_uv [expr {1e6 * ($reading_high - $reading_low)}] \
        chop_gain $gain \
        chop_settle_us [expr {1e6 * max([dict get $low settle_s], [dict get $high settle_s])}]]
}

# Take the worst swap excursion and pin kicks over every case
proc chop::swap_figures {reads} {
    set excursion 0.0
    set kick 0.0
    set ref_kick 0.0
    dict for {name read} $reads {
        set excursion [expr {max($excursion, [dict get $read excursion_v])}]
        set kick [expr {max($kick, [dict get $read kick_v])}]
        set ref_kick [expr {max($ref_kick, [dict get $read ref_kick_v])}]
    }
    return [dict create swap_excursion_mv [expr {1e3 * $excursion}] input_kick_mv [expr {1e3 * $kick}] \
        ref_kick_mv [expr {1e3 * $ref_kick}]]
}

# Compute the figures of a run folder from its log and the case tables
# The chop deck runs +90% (pos) and -90% (neg) of full scale and zero input (zero),
# where nothing but a kick at the swap moves OUT. The chop_cm deck runs +90% at
# both ends of the common mode (low and high).
proc chop::run_figures {dir log} {
    set timing [read_timing $log]
    set cases [read_cases $log]
    set reads [dict create]
    dict for {name values} $cases {
        dict set reads $name [phase_reads [meas::read_table [file join $dir chop_$name.txt]] $timing]
    }
    set names [lsort [dict keys $cases]]
    if {$names eq {neg pos zero}} {
        if {[dict get $cases zero vd] != 0} {
            error "the zero case has an input of [dict get $cases zero vd] V"
        }
        set figures [sign_figures [dict get $reads pos] [dict get $reads neg] \
            [dict get $cases pos vd] [dict get $cases neg vd] \
            [expr {[dict get $timing settle_cycles] * [dict get $timing t_clock]}]]
        dict set figures zero_step_mv [expr {1e3 * abs([dict get $reads zero crossed_end] \
            - [dict get $reads zero direct_start])}]
        return [dict merge $figures [swap_figures $reads]]
    }
    if {$names eq {high low}} {
        if {[dict get $cases low vd] != [dict get $cases high vd]} {
            error "the common-mode cases have different inputs"
        }
        set figures [cm_figures [dict get $reads low] [dict get $reads high] \
            [dict get $cases low vd] [dict get $cases low vcm] [dict get $cases high vcm]]
        return [dict merge $figures [swap_figures $reads]]
    }
    error "cases '$names' are neither pos, neg and zero nor low and high"
}
