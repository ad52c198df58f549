# Sequencer bench and reset test

source [file join [file dirname [info script]] seq_timing.tcl]

namespace eval seq_bench {}

# Read the one "name = count" line of a run
proc seq_bench::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*\$" $line -> value]} {
            error "garbled result line '[string trim $line]'"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "no '$name' line in the output"
    }
    if {[llength $values] > 1} {
        error "[llength $values] '$name' lines in the output"
    }
    return [lindex $values 0]
}

# Print a run's output without its result line
proc seq_bench::relay {text name} {
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp "^\\s*$name\\s*=" $line]} {
            puts $line
        }
    }
}

proc seq_bench::require {tool} {
    set path [auto_execok $tool]
    if {$path eq ""} {
        error "$tool is not installed"
    }
    return [lindex $path 0]
}

# Run a tool, keep its output in a log and fail on a non-zero exit
proc seq_bench::run {log args} {
    set failed [catch {exec {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "exit code [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set reason "signal [lindex $code 2]"
        } else {
            set reason [string trim $output]
        }
        set tail [lrange [split [string trimright $output \n] \n] end-19 end]
        error "[file tail [lindex $args 0]] failed ($reason), see $log\n[join $tail \n]"
    }
    return $output
}

proc seq_bench::main {root dir} {
    set verilator [seq_bench::require verilator]
    set iverilog [seq_bench::require iverilog]
    set vvp [seq_bench::require vvp]
    file mkdir $dir
    set rtl [file join $root rtl wigsa_seq.sv]
    set model [file join $root model wigsa_model.sv]
    set bench [file join $root bench seq_bench.sv]
    set reset [file join $root bench seq_reset.sv]
    foreach path [list $rtl $model $bench $reset] {
        if {![file exists $path]} {
            error "missing source $path"
        }
    }

    # Take the bench's counts from the sequencer's own defaults
    set counts {}
    dict for {name value} [seq_timing::read_parameters $rtl] {
        lappend counts -G$name=$value
    }
    puts "seq_bench: counts [join [lmap option $counts {string range $option 2 end}] {, }]"

    # Build and run the bench in Verilator
    puts "seq_bench: building the bench in Verilator"
    set objects [file join $dir seq_bench_obj]
    file delete -force $objects
    seq_bench::run [file join $dir verilator.log] $verilator --binary --timing -j 2 \
        --timescale 1ns/1ps --top-module seq_bench --Mdir $objects -o seq_bench \
        {*}$counts $bench $rtl $model
    puts "seq_bench: running the bench"
    set output [seq_bench::run [file join $dir seq_bench.log] [file join $objects seq_bench]]
    seq_bench::relay $output failures
    set failures [seq_bench::count $output failures]

    # Build and run the reset test in Icarus
    puts "seq_bench: building the reset test in Icarus"
    set image [file join $dir seq_reset.vvp]
    file delete -force $image
    seq_bench::run [file join $dir iverilog.log] $iverilog -g2012 -o $image $reset $rtl
    puts "seq_bench: running the reset test"
    set output [seq_bench::run [file join $dir seq_reset.log] $vvp -n $image]
    seq_bench::relay $output unknown_outputs
    set unknown [seq_bench::count $output unknown_outputs]

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build seq_bench]
    }
    if {[catch {seq_bench::main $root $dir} message]} {
        puts stderr "seq_bench: $message"
        exit 1
    }
}
