# Gain string placement tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout string_order.tcl]

set codes {{00 22 27} {01 24 26} {10 24 25}}

# Place unit k in slot k
proc in_order {count} {
    set slots {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        dict set slots $unit $unit
    }
    return $slots
}

test gaps-in-order {units in string order put Rb1 27.5 pitches left of Rb2 at code 00} -body {
    format %.4f [lindex [centroid_gaps [in_order 50] {{00 22 27}}] 0]
} -result -27.5000

test gaps-sign {reversing the row turns the sign} -body {
    set slots {}
    for {set unit 1} {$unit <= 50} {incr unit} {
        dict set slots $unit [expr {51 - $unit}]
    }
    format %.4f [lindex [centroid_gaps $slots {{10 24 25}}] 0]
} -result 25.5000

test worst-either-order {the worst gap is the largest magnitude in either order} -body {
    list [worst_gap {0.1 -0.3 0.2}] [worst_gap {-0.3 0.1 0.2}] [worst_gap {0.2 0.1 -0.3}]
} -result {0.3 0.3 0.3}

test worst-empty {no gap fails} -body {
    worst_gap {}
} -returnCodes error -match glob -result {*no gap*}

test order-search {the search keeps every code within 0.03 pitches} -body {
    set slots [string_order 50 $codes [expr {0.005 / 5.6}]]
    expr {[worst_gap [centroid_gaps $slots $codes]] < 0.03}
} -result 1

test order-middle {units 23 to 27 take the middle five slots, unit 25 the centre one} -body {
    set slots [string_order 50 $codes [expr {0.005 / 5.6}]]
    list [lsort -integer [lmap unit {23 24 25 26 27} {dict get $slots $unit}]] [dict get $slots 25]
} -result {{23 24 25 26 27} 25}

test slots-duplicate {two units in one slot fail} -body {
    set slots [in_order 50]
    dict set slots 2 1
    centroid_gaps $slots $codes
} -returnCodes error -match glob -result {*share slot 1*}

test slots-garbled {a slot that is no number fails} -body {
    set slots [in_order 50]
    dict set slots 7 seven
    centroid_gaps $slots $codes
} -returnCodes error -match glob -result {*no slot*}

test codes-garbled {a code whose Ra ends before Rb1 fails} -body {
    centroid_gaps [in_order 50] {{00 27 22}}
} -returnCodes error -match glob -result {*no valid taps*}

cleanupTests
