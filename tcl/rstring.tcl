# Type out an rppd unit string

# Print COUNT units in series from node FROM to node TO
proc rstring {name from to count {width 4u} {length 40u}} {
    for {set i 1} {$i <= $count} {incr i} {
        set left [expr {$i == 1 ? $from : "${name}_[expr {$i - 1}]"}]
        set right [expr {$i == $count ? $to : "${name}_$i"}]
        puts "x${name}_$i $left $right VSS rppd w=$width l=$length"
    }
}

if {$argc != 4 && $argc != 6} {
    puts stderr "usage: tclsh tcl/rstring.tcl NAME FROM TO COUNT ?WIDTH LENGTH?"
    exit 1
}
rstring {*}$argv
