# Clamp release bench figures

source [file join [file dirname [info script]] release_figures.tcl]

if {[catch {
    set dir [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set path [file join $dir release.txt]
    puts "release: reading $path"
    set timing [release::read_timing [file join $dir run.log]]
    set table [meas::read_table $path]

    # Report the edges and the settled OUT
    set reads [release::reads $table $timing]
    puts [format "release: BIAS_EN rises at %.4f us, CLAMP falls at %.4f us, entry at %.4f us, OUT settles at %.4f V" \
        [expr {1e6 * [dict get $reads t_bias_on]}] [expr {1e6 * [dict get $reads t_clamp_off]}] \
        [expr {1e6 * [dict get $reads t_entry]}] [dict get $reads final]]
    set figures [release::figures $table $timing]

    # Print only once every figure is known and finite
    dict for {name value} $figures {
        meas::check_finite $name $value
    }
    dict for {name value} $figures {
        meas::figure $name $value
    }
} message]} {
    puts stderr "release: $message"
    exit 1
}
