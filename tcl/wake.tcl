# Wake-up bench figures

source [file join [file dirname [info script]] wake_figures.tcl]

# Bench timing of bench/wake.sp, in seconds
set timing [dict create \
    t_release 4e-6 \
    t_move 14e-6 \
    t_stop 20e-6 \
    t_average 1e-6 \
    t_clamp_from 0.5e-6]

if {[catch {
    set dir [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set path [file join $dir wake.txt]
    puts "wake: reading $path"
    set figures [wake::figures [meas::read_table $path] $timing]

    # Print only once every figure is known and finite
    dict for {name value} $figures {
        meas::check_finite $name $value
    }
    dict for {name value} $figures {
        meas::figure $name $value
    }
} message]} {
    puts stderr "wake: $message"
    exit 1
}
