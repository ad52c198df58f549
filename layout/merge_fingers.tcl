# Merge the parallel fingers of an extracted netlist

namespace eval merge {
    variable models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable summed {w ad as pd ps}
}

# Read KEY=VALUE words into a dict, failing on anything else
proc merge::parameters {words line} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "line '$line': '$word' is not KEY=VALUE"
        }
        dict set values $key $value
    }
    return $values
}

# Read a SPICE number with an optional scale letter
proc merge::number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * $scale([string tolower $suffix])}]
}

# Merge the fingers that share model, gate, bulk, length and the pair of diffusion nets
# A finger with drain and source the other way round adds its drain area to the first
# finger's source and its source area to the first finger's drain.
proc merge::netlist {text} {
    variable models
    variable summed

    set order {}
    set groups [dict create]
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]] ||
            [lindex $words 5] ni $models} {
            lappend lines [list text $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set values [merge::parameters [lrange $words 6 end] $line]
        foreach key [concat l $summed] {
            if {![dict exists $values $key]} {
                error "line '$line' has no $key"
            }
        }
        set rest [dict remove $values {*}$summed]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair $rest]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model rest $rest count 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend lines [list device $key]
        }
        set group [dict get $groups $key]
        set flipped [expr {$drain ne [dict get $group drain]}]
        dict incr group count
        dict set group w [expr {[dict get $group w] + [merge::number [dict get $values w]]}]
        foreach {side other} {ad as pd ps} {
            set here [dict get $values [expr {$flipped ? $other : $side}]]
            set there [dict get $values [expr {$flipped ? $side : $other}]]
            dict set group $side [expr {[dict get $group $side] + [merge::number $here]}]
            dict set group $other [expr {[dict get $group $other] + [merge::number $there]}]
        }
        dict set groups $key $group
    }

    set result {}
    foreach entry $lines {
        lassign $entry kind content
        if {$kind eq "text"} {
            lappend result $content
            continue
        }
        dict with groups $content {}
        set words [list $name $drain $gate $source $bulk $model]
        foreach key {ad pd as ps w} {
            lappend words [format %s=%.6g $key [set $key]]
        }
        dict for {key value} $rest {
            lappend words $key=$value
        }
        lappend words ng=$count
        lappend result [join $words " "]
    }
    return [join $result \n]
}

# Count the transistor lines of a netlist
proc merge::devices {text} {
    variable models
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6 && [string match -nocase x* [lindex $words 0]] && [lindex $words 5] in $models} {
            incr count
        }
    }
    return $count
}

if {[info script] eq $argv0} {
    if {[catch {
        if {$argc != 2} {
            error "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        }
        lassign $argv input output
        if {![file readable $input]} {
            error "no extracted netlist $input"
        }
        set channel [open $input r]
        set text [read $channel]
        close $channel
        set before [merge::devices $text]
        if {$before == 0} {
            error "$input holds no transistor"
        }

        # Mark the netlist as generated, below the extractor's own title
        set merged [merge::netlist $text]
        set lines [split $merged \n]
        set merged [join [linsert $lines 1 "* parallel fingers merged by layout/merge_fingers.tcl"] \n]
        set channel [open $output w]
        puts -nonewline $channel $merged
        close $channel
        puts "merge_fingers: $before fingers into [merge::devices $merged] transistors, $output"
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
