# Gain string placement

# A code is {name last_rb1 last_ra}: Rb1 is units 1 to last_rb1, Ra the units up to
# last_ra, and Rb2 the rest up to the string's far end.

# Check a slot map, a dict from unit 1..count to a distinct slot 1..count
proc check_slots {slots count} {
    if {[dict size $slots] != $count} {
        error "string order: [dict size $slots] units placed, $count expected"
    }
    set seen {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        if {![dict exists $slots $unit]} {
            error "string order: unit $unit is not placed"
        }
        set slot [dict get $slots $unit]
        if {![string is integer -strict $slot] || $slot < 1 || $slot > $count} {
            error "string order: unit $unit has no slot in 1..$count: $slot"
        }
        if {[dict exists $seen $slot]} {
            error "string order: units [dict get $seen $slot] and $unit share slot $slot"
        }
        dict set seen $slot $unit
    }
}

proc check_codes {codes count} {
    if {[llength $codes] == 0} {
        error "string order: no gain code given"
    }
    foreach code $codes {
        if {[llength $code] != 3} {
            error "string order: a code needs a name and two tap units: $code"
        }
        lassign $code name rb1 ra
        if {![string is integer -strict $rb1] || ![string is integer -strict $ra] ||
            $rb1 < 1 || $ra <= $rb1 || $ra >= $count} {
            error "string order: code $name has no valid taps: $rb1 $ra"
        }
    }
}

# Centroid of Rb1 less centroid of Rb2 for each code, in slot pitches
proc centroid_gaps {slots codes} {
    set count [dict size $slots]
    check_slots $slots $count
    check_codes $codes $count
    set gaps {}
    foreach code $codes {
        lassign $code name rb1 ra
        set sum1 0
        set sum2 0
        dict for {unit slot} $slots {
            if {$unit <= $rb1} {
                incr sum1 $slot
            } elseif {$unit > $ra} {
                incr sum2 $slot
            }
        }
        lappend gaps [expr {double($sum1) / $rb1 - double($sum2) / ($count - $ra)}]
    }
    return $gaps
}

proc worst_gap {gaps} {
    if {[llength $gaps] == 0} {
        error "string order: no gap to judge"
    }
    set worst 0.0
    foreach gap $gaps {
        set worst [expr {max($worst, abs($gap))}]
    }
    return $worst
}

# Distance of Ra's centroid from that of Rb1 and Rb2 together, worst code
proc ra_offset {slots codes} {
    set count [dict size $slots]
    set worst 0.0
    foreach code $codes {
        lassign $code name rb1 ra
        set sum_ra 0
        set sum_rb 0
        dict for {unit slot} $slots {
            if {$unit > $rb1 && $unit <= $ra} {
                incr sum_ra $slot
            } else {
                incr sum_rb $slot
            }
        }
        set offset [expr {double($sum_ra) / ($ra - $rb1) - double($sum_rb) / ($count - $ra + $rb1)}]
        set worst [expr {max($worst, abs($offset))}]
    }
    return $worst
}

proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

# Give Rb1 the outer slots that alternate with Rb2 and sum to target
# Start from alternation on each side of the middle, then swap neighbours,
# outermost first, until the sum is met.
proc outer_roles {outer count_rb1 target} {
    set middle [expr {([lindex $outer 0] + [lindex $outer end]) / 2.0}]
    set left [lsort -integer -decreasing [lmap slot $outer {expr {$slot < $middle ? $slot : [continue]}}]]
    set right [lsort -integer [lmap slot $outer {expr {$slot > $middle ? $slot : [continue]}}]]
    set best {}
    foreach first {0 1} {
        set roles [dict create]
        foreach side [list $left $right] start [list $first [expr {1 - $first}]] {
            set k $start
            foreach slot $side {
                dict set roles $slot [expr {$k % 2 ? "rb1" : "rb2"}]
                incr k
            }
        }
        set rb1 [lmap slot $outer {expr {[dict get $roles $slot] eq "rb1" ? $slot : [continue]}}]
        if {[llength $rb1] != $count_rb1} {
            continue
        }
        set sum [tcl::mathop::+ {*}$rb1]
        if {$best eq "" || abs($sum - $target) < abs([lindex $best 0] - $target)} {
            set best [list $sum $roles]
        }
    }
    if {$best eq ""} {
        error "string order: $count_rb1 Rb1 units do not alternate over [llength $outer] slots"
    }
    lassign $best sum roles
    set by_distance [lsort -real -decreasing -command {apply {{a b} {
        expr {[lindex $a 1] < [lindex $b 1] ? -1 : [lindex $a 1] > [lindex $b 1]}
    }}} [lmap slot $outer {list $slot [expr {abs($slot - $middle)}]}]]
    while {$sum != $target} {
        set step [expr {$sum < $target ? 1 : -1}]
        set swapped 0
        foreach item $by_distance {
            set slot [lindex $item 0]
            set next [expr {$slot + $step}]
            if {[dict exists $roles $next] && [dict get $roles $slot] eq "rb1" &&
                [dict get $roles $next] eq "rb2"} {
                dict set roles $slot rb2
                dict set roles $next rb1
                incr sum $step
                set swapped 1
                break
            }
        }
        if {!$swapped} {
            error "string order: no swap brings the Rb1 slot sum from $sum to $target"
        }
    }
    return $roles
}

# Walk a string over its slots: the side left of the middle from the middle out,
# then the right side from its far end in
proc walk {slots middle} {
    set left [lsort -integer -decreasing [lmap slot $slots {expr {$slot < $middle ? $slot : [continue]}}]]
    set right [lsort -integer -decreasing [lmap slot $slots {expr {$slot > $middle ? $slot : [continue]}}]]
    return [concat $left $right]
}

# Search the slots of the middle units and Rb1's slot sum
# Gaps closer than resolution (slot pitches) count as equal, and the tie goes to
# the order that keeps Ra's centroid nearest that of Rb.
proc string_order {count codes resolution} {
    check_codes $codes $count
    set always_rb1 [tcl::mathfunc::min {*}[lmap code $codes {lindex $code 1}]]
    set last_ra [tcl::mathfunc::max {*}[lmap code $codes {lindex $code 2}]]
    set middle_units {}
    for {set unit [expr {$always_rb1 + 1}]} {$unit <= $last_ra} {incr unit} {
        lappend middle_units $unit
    }
    set size [llength $middle_units]
    set count_rb1 $always_rb1

    # Try both middle windows, every order in them and every Rb1 slot sum
    set best {}
    set starts [lsort -unique [list [expr {($count - $size) / 2 + 1}] [expr {($count - $size + 1) / 2 + 1}]]]
    foreach start $starts {
        set window {}
        for {set k 0} {$k < $size} {incr k} {
            lappend window [expr {$start + $k}]
        }
        set outer {}
        for {set slot 1} {$slot <= $count} {incr slot} {
            if {$slot < $start || $slot >= $start + $size} {
                lappend outer $slot
            }
        }
        set total [tcl::mathop::+ {*}$outer]
        set low [tcl::mathop::+ {*}[lrange $outer 0 [expr {$count_rb1 - 1}]]]
        set high [tcl::mathop::+ {*}[lrange $outer end-[expr {$count_rb1 - 1}] end]]
        foreach order [permutations $window] {
            set middle [dict create]
            foreach unit $middle_units slot $order {
                dict set middle $unit $slot
            }

            # Ra's offset depends on the middle alone, because Rb holds every other slot
            set offset 0.0
            foreach code $codes {
                lassign $code name rb1 ra
                set sum_ra 0
                dict for {unit slot} $middle {
                    if {$unit > $rb1 && $unit <= $ra} {
                        incr sum_ra $slot
                    }
                }
                set all [expr {$count * ($count + 1) / 2}]
                set count_ra [expr {$ra - $rb1}]
                set gap [expr {double($sum_ra) / $count_ra - double($all - $sum_ra) / ($count - $count_ra)}]
                set offset [expr {max($offset, abs($gap))}]
            }

            for {set sum $low} {$sum <= $high} {incr sum} {
                set worst 0.0
                foreach code $codes {
                    lassign $code name rb1 ra
                    set sum1 $sum
                    set sum2 [expr {$total - $sum}]
                    dict for {unit slot} $middle {
                        if {$unit <= $rb1} {
                            incr sum1 $slot
                        } elseif {$unit > $ra} {
                            incr sum2 $slot
                        }
                    }
                    set gap [expr {double($sum1) / $rb1 - double($sum2) / ($count - $ra)}]
                    set worst [expr {max($worst, abs($gap))}]
                }
                set candidate [list [expr {round($worst / $resolution)}] $offset $outer $middle $sum]
                if {$best eq "" || [lindex $candidate 0] < [lindex $best 0] ||
                    ([lindex $candidate 0] == [lindex $best 0] && $offset < [lindex $best 1] - 1e-9)} {
                    set best $candidate
                }
            }
        }
    }

    # Spread the outer units and number each string along its walk
    lassign $best score offset outer slots sum
    set roles [outer_roles $outer $count_rb1 $sum]
    set centre [expr {($count + 1) / 2.0}]
    set unit 1
    foreach slot [walk [dict keys [dict filter $roles value rb1]] $centre] {
        dict set slots $unit $slot
        incr unit
    }
    set unit [expr {$last_ra + 1}]
    foreach slot [walk [dict keys [dict filter $roles value rb2]] $centre] {
        dict set slots $unit $slot
        incr unit
    }
    check_slots $slots $count
    return $slots
}
