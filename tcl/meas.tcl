# WIGSA measurement procedures

namespace eval meas {}

# Read a whole file, naming what it should hold when it is missing
proc meas::read_file {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the TAG NAME VALUE lines that a deck echoes into its log
# Every name in names must be there with a number.
proc meas::read_echoes {path tag names} {
    set text [meas::read_file $path "run log"]
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line "^$tag (\\w+) (\\S+)\\s*\$" $text] {
        if {![string is double -strict $value]} {
            error "$path: $tag $name is '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path holds no $tag line for $name"
        }
    }
    return $values
}

# Read a table written by wrdata with wr_singlescale and wr_vecnames
proc meas::read_table {path} {
    set text [meas::read_file $path "data file"]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "$path holds fewer than two data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row has [llength $fields] fields, header has $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Fetch one column by name
proc meas::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Keep points with x inside a range
proc meas::window {xs ys low high} {
    set xo {}
    set yo {}
    foreach x $xs y $ys {
        if {$x >= $low - 1e-12 && $x <= $high + 1e-12} {
            lappend xo $x
            lappend yo $y
        }
    }
    return [list $xo $yo]
}

# Fit a least-squares line, returns slope and intercept
proc meas::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more x,y pairs, got $count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} {
        error "line fit needs x values that differ"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Find the largest residual from the fitted line
proc meas::max_residual {xs ys} {
    lassign [meas::fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return $worst
}

# Interpolate y at one x
proc meas::value_at {xs ys at} {
    set count [llength $xs]
    if {$count < 2} {
        error "interpolation needs two or more points"
    }
    if {$at < [lindex $xs 0] || $at > [lindex $xs end]} {
        error "x = $at lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $at} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Find the largest output change over any input step of one width
proc meas::worst_step {xs ys width} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$last - $first < $width * (1 - 1e-9)} {
        error "sweep spans [expr {$last - $first}], less than one step of $width"
    }
    set worst 0.0
    foreach x $xs y $ys {
        if {$x + $width > $last + 1e-12} {
            break
        }
        set change [expr {abs([meas::value_at $xs $ys [expr {min($x + $width, $last)}]] - $y)}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}

# Pick the value of largest magnitude, keeping its sign
proc meas::worst_of {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Average a waveform over a time window by the trapezoid rule
proc meas::mean_over {ts ys start stop} {
    if {$stop <= $start} {
        error "empty averaging window $start .. $stop"
    }
    if {$start < [lindex $ts 0] || $stop > [lindex $ts end]} {
        error "window $start .. $stop lies outside the run [lindex $ts 0] .. [lindex $ts end]"
    }
    set area 0.0
    set previous_t $start
    set previous_y [meas::value_at $ts $ys $start]
    foreach t $ts y $ys {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $previous_y) * ($t - $previous_t)}]
        set previous_t $t
        set previous_y $y
    }
    set end_y [meas::value_at $ts $ys $stop]
    set area [expr {$area + 0.5 * ($end_y + $previous_y) * ($stop - $previous_t)}]
    return [expr {$area / ($stop - $start)}]
}

# Find the first crossing of a level in one direction after a time
proc meas::crossing {ts ys level direction after} {
    set previous_t {}
    foreach t $ts y $ys {
        if {$previous_t ne "" && $t > $after} {
            set rising [expr {$previous_y < $level && $y >= $level}]
            set falling [expr {$previous_y > $level && $y <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previous_t + ($level - $previous_y) * ($t - $previous_t) / ($y - $previous_y)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    error "no $direction through $level after $after"
}

# Time from a start until the waveform stays within a band of its final value
proc meas::settle_time {ts ys start final band} {
    if {$band <= 0} {
        error "settling band must be positive"
    }
    set entry $start
    set seen 0
    set previous_t {}
    foreach t $ts y $ys {
        if {$t >= $start} {
            set seen 1
            set error_now [expr {abs($y - $final)}]
            if {$error_now > $band} {
                set entry {}
            } elseif {$entry eq "" } {
                # Interpolate the band entry
                set error_before [expr {abs($previous_y - $final)}]
                set entry [expr {$previous_t + ($error_before - $band) * ($t - $previous_t) / ($error_before - $error_now)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    if {!$seen} {
        error "no samples after $start"
    }
    if {$entry eq ""} {
        error "waveform never settles within $band of $final"
    }
    return [expr {max(0.0, $entry - $start)}]
}

# Fail on a value that is not a finite number
proc meas::check_finite {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is not a finite number: $value"
    }
}

# Print one figure for the sign-off table
proc meas::figure {name value} {
    meas::check_finite $name $value
    puts [format "%s = %.6g" $name $value]
}
