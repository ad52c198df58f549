# Sequencer flow on ihp-sg13g2

source [file join [file dirname [info script]] .. tcl meas.tcl]

namespace eval seq_flow {
    variable corners {slow fast}
    variable stages {synth floorplan place cts route finish}
}

# Read the worst setup and hold slack of each corner
# Slack beyond 1e6 ns means that no path was timed, so it fails like a garbled line.
proc seq_flow::corner_slack {path} {
    variable corners
    set lines [split [string trim [meas::read_file $path "corner slack report"]] \n]

    if {[lindex $lines 0] ne "corner setup_ns hold_ns"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set slack [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -inline -all {\S+} $line]
        lassign $fields corner setup hold
        if {[llength $fields] != 3 || ![string is double -strict $setup]
                || ![string is double -strict $hold]} {
            error "$path: garbled line '$line'"
        }
        if {abs($setup) >= 1e6 || abs($hold) >= 1e6} {
            error "$path: corner $corner has no timed path"
        }
        if {[dict exists $slack $corner]} {
            error "$path: corner $corner appears twice"
        }
        dict set slack $corner [dict create setup $setup hold $hold]
    }
    foreach corner $corners {
        if {![dict exists $slack $corner]} {
            error "$path: no line for corner $corner"
        }
    }
    return $slack
}

# Pick the worst slack of one check over the corners
proc seq_flow::worst {slack check} {
    set worst {}
    dict for {corner values} $slack {
        set value [dict get $values $check]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Read the router's violation count from the detailed-route metrics
# A repair of antennas routes again and appends its own metrics, so the last
# count is the final route's.
proc seq_flow::route_violations {path} {
    set text [meas::read_file $path "detailed-route metrics"]

    set key detailedroute__route__drc_errors
    set found [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]*)" $text]
    if {[llength $found] == 0} {
        error "$path: no $key"
    }
    set value [lindex $found end]
    if {![regexp {^\d+$} $value]} {
        error "$path: $key is '$value'"
    }
    return [scan $value %d]
}

proc seq_flow::make {log args} {
    global env
    set command [list make -C $env(FLOW_HOME) {*}$args]
    if {[catch {exec {*}$command >>& $log} message]} {
        set channel [open $log r]
        set tail [lrange [split [string trimright [read $channel] \n] \n] end-29 end]
        close $channel
        error "make [lindex $args end] failed, see $log\n[join $tail \n]"
    }
}

proc seq_flow::main {root dir} {
    global env
    variable stages
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not name an OpenROAD flow"
    }

    # Start from empty work folders
    file mkdir $dir
    foreach folder {logs objects reports results} {
        file delete -force [file join $dir $folder]
    }
    set log [file join $dir flow.log]
    file delete $log
    set settings [list DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$dir \
        FLOW_VARIANT=base NUM_CORES=2 OR_SEED=7]

    # Run each stage of the flow
    set start [clock seconds]
    foreach stage $stages {
        puts "seq_flow: $stage"
        flush stdout
        seq_flow::make $log {*}$settings $stage
    }
    puts "seq_flow: flow done in [expr {[clock seconds] - $start}] s, log in $log"

    # Read the figures
    set base [file join ihp-sg13g2 wigsa_seq base]
    set slack [seq_flow::corner_slack [file join $dir reports $base 6_corner_slack.rpt]]
    set violations [seq_flow::route_violations [file join $dir logs $base 5_2_route.json]]
    dict for {corner values} $slack {
        puts [format "seq_flow: %s corner, setup slack %.4f ns, hold slack %.4f ns" \
            $corner [dict get $values setup] [dict get $values hold]]
    }
    puts [format "setup_slack_ns = %.4f" [seq_flow::worst $slack setup]]
    puts [format "hold_slack_ns = %.4f" [seq_flow::worst $slack hold]]
    puts "violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build flow]
    }
    if {[catch {seq_flow::main $root $dir} message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
