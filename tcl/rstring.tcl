# Type out an rppd unit string

# Print COUNT units in series from node FROM to node TO
proc rstring {name from to count} {
    for {set i 1} {$i <= $count} {incr i} {
        set left [expr {$i == 1 ? $from : "${name}_[expr {$i - 1}]"}]
        set right [expr {$i == $count ? $to : "${name}_$i"}]
        puts "x${name}_$i $left $right VSS rppd w=4u l=40u"
    }
}

if {$argc != 4} {
    puts stderr "usage: tclsh tcl/rstring.tcl NAME FROM TO COUNT"
    exit 1
}
rstring {*}$argv
