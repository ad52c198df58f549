# Finger merge tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout merge_fingers.tcl]
source $script
puts "merge_fingers: merging the known-answer netlist"

proc read_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Find the merged line of one device name
proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no line for $name"
}

set merged [merge::netlist [read_case fingers.spice]]

test merge-count {three fingers of one pair become one device, others stay} -body {
    merge::devices $merged
} -result 4

test merge-width {the merged device sums width and counts its fingers} -body {
    set line [line_of $merged X0]
    list [regexp {w=3e-05} $line] [regexp {ng=3} $line] [regexp {l=2u} $line]
} -result {1 1 1}

test merge-flipped {a finger with drain and source swapped adds its areas to the right nets} -body {
    # X1's source (1.0p) lies on D and its drain (2.9p) on S
    set line [line_of $merged X0]
    regexp {ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+)} $line -> ad pd as ps
    list [format %.2e $ad] [format %.2e $as] [format %.2e $pd] [format %.2e $ps]
} -result {4.80e-12 6.70e-12 3.01e-05 3.21e-05}

test merge-apart {another length or another drain net is not merged} -body {
    list [regexp {w=1e-05} [line_of $merged X3]] [regexp {ng=1} [line_of $merged X4]]
} -result {1 1}

test merge-keep {resistors, capacitors and other models are kept as they are} -body {
    list [line_of $merged X5] [line_of $merged C0] [regexp {sg13_hv_nmos .*ng=1} [line_of $merged X6]]
} -result {{X5 D S B rppd l=30u w=2u} {C0 D S 1.5e-15} 1}

test merge-garbled {a transistor line without a width fails} -body {
    merge::netlist "X0 D G S B sg13_hv_pmos ad=1p pd=1u as=1p ps=1u l=2u"
} -returnCodes error -match glob -result {*has no w}

test merge-bad-number {a width that is no SPICE number fails} -body {
    merge::netlist "X0 D G S B sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=ten l=2u"
} -returnCodes error -match glob -result {*'ten' is not a SPICE number}

test merge-missing {the script fails on a missing netlist} -body {
    list [catch {exec tclsh $script [file join $root tests cases no_such.spice] [file join [temporaryDirectory] out.spice]} message] \
        [string match *no\ extracted\ netlist* $message]
} -result {1 1}

test merge-empty {the script fails on a netlist without transistors} -setup {
    set path [file join [temporaryDirectory] empty.spice]
    set channel [open $path w]
    puts $channel "* nothing\n.subckt probe A B\nC0 A B 1f\n.ends probe"
    close $channel
} -body {
    list [catch {exec tclsh $script $path [file join [temporaryDirectory] out.spice]} message] \
        [string match *no\ transistor* $message]
} -cleanup {
    file delete $path
} -result {1 1}

cleanupTests
