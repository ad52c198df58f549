# DC figures of the whole amplifier

source [file join [file dirname [info script]] meas.tcl]

set span_v 2.0
set output_full_scale_v 1.0
set step_v 0.1

# Compute gain error, nonlinearity and stage-1 gain at one common mode
proc diff_figures {path} {
    global nominal_gain span_v range_v
    set table [meas::read_table $path]
    lassign [meas::window [meas::column $table vdin] [meas::column $table vout] -$range_v $range_v] vd out
    lassign [meas::window [meas::column $table vdin] [meas::column $table vstage1] -$range_v $range_v] vd1 stage1
    if {[llength $vd] < 5} {
        error "$path holds fewer than five points within +-$range_v V"
    }
    lassign [meas::fit $vd $out] slope intercept
    lassign [meas::fit $vd1 $stage1] stage1_gain
    return [list $slope \
        [expr {100.0 * ($slope / $nominal_gain - 1.0)}] \
        [expr {100.0 * [meas::max_residual $vd $out] / $span_v}] \
        $stage1_gain \
        [expr {$intercept / $slope}]]
}

if {[catch {
    set dir [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    puts "dc: reading $dir"

    # Take the gain code's full scale from the deck
    set range_v [dict get [meas::read_echoes [file join $dir run.log] setting full_scale] full_scale]
    if {$range_v <= 0} {
        error "full scale $range_v V is not positive"
    }
    set nominal_gain [expr {$output_full_scale_v / $range_v}]

    # Sweep the difference at both common-mode ends
    lassign [diff_figures [file join $dir dc_diff_low.txt]] gain_low error_low nonlin_low stage1_low offset_low
    lassign [diff_figures [file join $dir dc_diff_high.txt]] gain_high error_high nonlin_high stage1_high offset_high

    # Sweep the common mode at zero difference
    set table [meas::read_table [file join $dir dc_cm.txt]]
    set worst_out [meas::worst_step [meas::column $table vcm] [meas::column $table vout] $step_v]
    set gain [expr {0.5 * ($gain_low + $gain_high)}]
    set floor [expr {1e-9 * $gain}]
    set cmrr [expr {20.0 * log10($gain * $step_v / max($worst_out, $floor))}]

    meas::figure gain_error_pct [meas::worst_of [list $error_low $error_high]]
    meas::figure nonlinearity_pct [expr {max($nonlin_low, $nonlin_high)}]
    meas::figure cmrr_db $cmrr
    meas::figure cm_step_out_uv [expr {1e6 * $worst_out}]
    meas::figure stage1_gain_low $stage1_low
    meas::figure stage1_gain_high $stage1_high
    meas::figure offset_uv [expr {1e6 * 0.5 * ($offset_low + $offset_high)}]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
