# Chopped-reading bench figures

source [file join [file dirname [info script]] chop_figures.tcl]

# Print the figures of one run folder
proc chop::main {dir} {
    puts "chop: reading $dir"
    set figures [chop::run_figures $dir [file join $dir run.log]]

    # Print only once every figure is known and finite
    dict for {name value} $figures {
        meas::check_finite $name $value
    }
    dict for {name value} $figures {
        meas::figure $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        chop::main [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    } message]} {
        puts stderr "chop: $message"
        exit 1
    }
}
