# WIGSA first stage layout

# Device sizes: generator, finger width or width (um), length (um), fingers
# Each input device is drawn as two halves, ABBA between two dummies.
set sizes {
    load    {sg13_hv_pmos 10 1 32}
    tail    {sg13_hv_pmos 10 1 8}
    bias    {sg13_hv_pmos 10 1 2}
    pullup  {sg13_hv_pmos 1 1 1}
    half    {sg13_hv_pmos 10 2 24}
    dummy   {sg13_hv_pmos 10 2 1}
    mirror  {sg13_hv_nmos 10 5 10}
    driver  {sg13_hv_nmos 10 1 36}
    switch  {sg13_hv_nmos 1 1 1}
    degen   {rppd 2 50}
    zero    {rppd 2 30}
    miller  {cap_cmim 55 55}
    string  {rppd 4 16}
    tap     {sg13_hv_nmos 4 0.45 2}
    chop    {sg13_hv_nmos 8 0.45 2}
    lead    {cap_cmim 42 42}
}

# Gain string, units from V1, and the last unit of Rb1 and of Ra in each code
set count 50
set codes {{00 22 27} {01 24 26} {10 24 25}}
set pitch 5.6

# Tap switches: gate port, inverting input, tap, gate column in pitches from the centre line
set switches {
    TAP24 N1 24 -1
    TAP22 N1 22 -3
    TAP25 N2 25 1
    TAP26 N2 26 3
    TAP27 N2 27 5
}

# Input chopper, left side: switch, gate port, drain track
# The right side holds the mirror images, chop_d2 and chop_x2, from INN.
set chopper {
    chop_d CHOP_D own
    chop_x CHOP_X other
}

# Chopper tracks, um above the middle of the switches
set chop_tracks {own 2.6 step 1.3 other 0.0 pin -2.6 CHOP_X 6.2 CHOP_D 7.6}

# Fix generated cell names
random seed 1

# Drawing primitives

proc fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack one cut of each via from metal $from to metal $to on 0.44 um pads
proc via {x y from to} {
    for {set metal $from} {$metal <= $to} {incr metal} {
        rect m$metal [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
    for {set metal $from} {$metal < $to} {incr metal} {
        rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Join TopMetal1 to Metal4 through one TopVia1
proc topvia {x y} {
    via $x $y 4 5
    rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Tap strip along x or y, one contact row, 0.5 um of diffusion
# The diffusion is kept 0.5 um wide, because thick oxide narrower than 0.86 um fails TGO.f.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set contact hvnsc
        set diffusion hvnsd
    } else {
        set contact hvpsc
        set diffusion hvpsd
    }
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

proc htap {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

proc vtap {kind x y1 y2} {
    tap $kind [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
}

# Port label on a metal piece of the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Devices

# Place a generated device with its box centred on y = $yc, left edge at $x
proc place {name kind x yc} {
    global sizes dev
    lassign [dict get $sizes $kind] generator w l nf
    box values [fmt $x] [fmt $yc] [fmt $x] [fmt $yc]
    switch -glob $generator {
        sg13_* {
            magic::gencell sg13g2::$generator $name w $w l $l nf $nf guard 0 conn_gates 1 viagate 0
        }
        rppd {
            magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
        }
        cap_cmim {
            # The generator caps a side at 30 um unless wmax and lmax are raised
            magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 60 lmax 60
        }
    }
    set dev($name) [dict create kind $kind w $w l $l nf $nf]
    return [move_to $name $x $yc]
}

# Move a placed device to left edge $x, centred on y = $yc, returns its right edge
proc move_to {name x yc} {
    global dev
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set y0 [expr {$yc - ($y1 - $y0) / 2.0}]
    move to [fmt $x] [fmt $y0]
    lassign [box values] x0 y0 x1 y1
    select clear
    dict set dev($name) x0 $x0
    dict set dev($name) y0 $y0
    dict set dev($name) x1 $x1
    dict set dev($name) y1 $y1
    dict set dev($name) xc [expr {($x0 + $x1) / 2.0}]
    dict set dev($name) yc [expr {($y0 + $y1) / 2.0}]
    return $x1
}

proc get {name key} {
    return [dict get $::dev($name) $key]
}

proc get_size {kind key} {
    lassign [dict get $::sizes $kind] generator w l nf
    return [set $key]
}

# Source and drain columns of a transistor, left to right
proc columns {name} {
    set pitch [expr {[get $name l] + 0.38}]
    set nf [get $name nf]
    set first [expr {[get $name xc] - ($nf * $pitch + 0.30) / 2.0 + 0.15}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$first + $k * $pitch}]
    }
    return $result
}

proc finger {name j} {
    set pitch [expr {[get $name l] + 0.38}]
    return [expr {[lindex [columns $name] 0] + ($j + 0.5) * $pitch}]
}

# Drains are the even columns, sources the odd ones
proc drains {name} {
    set result {}
    foreach {drain source} [columns $name] {
        lappend result $drain
    }
    return $result
}

proc sources {name} {
    set result {}
    foreach {drain source} [columns $name] {
        if {$source ne ""} {
            lappend result $source
        }
    }
    return $result
}

# Via from a column to the Metal3 track at y, with a Metal2 stub for short devices
# The stub runs 0.15 um past the cut, because Via2 needs a 0.05 um endcap of Metal2.
proc column_via {name x y} {
    set reach [expr {[get $name w] / 2.0 - 0.25}]
    set yc [get $name yc]
    if {abs($y - $yc) > $reach} {
        set end [expr {$y + ($y > $yc ? 0.15 : -0.15)}]
        vwire m2 $x $yc $end 0.2
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate pad on the top (+1) or bottom (-1) gate bar, stacked up to metal $top
proc gate_tap {name j side top} {
    set x [finger $name $j]
    set edge [expr {[get $name yc] + $side * ([get $name w] / 2.0 + 0.14)}]
    rect m1 [expr {$x - 0.22}] $edge [expr {$x + 0.22}] [expr {$edge + $side * 0.62}]
    set y [expr {$edge + $side * 0.41}]
    via $x $y 1 $top
    return [list $x $y]
}

# Fingers that get a gate pad, one near each end
proc ends {name} {
    set nf [get $name nf]
    if {$nf < 4} {
        return [lsort -unique [list 0 [expr {$nf - 1}]]]
    }
    return [list 1 [expr {$nf - 2}]]
}

# Tap the end gates of each device on one side and run Metal2 to a bus at y, returns the tap xs
proc gate_drops {names side y} {
    set xs {}
    foreach name $names {
        foreach j [ends $name] {
            lassign [gate_tap $name $j $side 2] x y_tap
            vwire m2 $x $y_tap $y 0.44
            lappend xs $x
        }
    }
    return $xs
}

# Resistor head centres
proc head {name side} {
    return [expr {[get $name yc] + $side * ([get $name l] / 2.0 + 0.24)}]
}

# Op-amp

# Drawn with its output side to the right. Returns the pins in cell coordinates.
proc draw_opamp {} {
    set margin 1.0
    set track 0.8
    set bus 0.6
    set strap 0.6

    # Place nmos row, raised above the band below once that is drawn
    set x [expr {[place md mirror $margin 0] + 2.0}]
    set x [expr {[place mo mirror $x 0] + 2.0}]
    set x [expr {[place pd switch $x 0] + 2.0}]
    place drv driver $x 0

    # Place resistors and Miller capacitor
    # The zero resistor sits under node x and the capacitor under the driver.
    set x $margin
    set band 0
    foreach name {rsd_1 rso_1 rso_2 rsd_2} {
        set x [expr {[place $name degen $x 0] + 1.6}]
    }
    set x [place rz zero [expr {max($x + 0.4, [get mo x0] + 1.0)}] 0]
    place cc miller [expr {max($x + 3.0, [get drv x0])}] 0
    foreach name {rsd_1 rz cc} {
        set band [expr {max($band, [get $name y1] - [get $name y0])}]
    }
    foreach name {rsd_1 rso_1 rso_2 rsd_2 rz cc} {
        move_to $name [get $name x0] [expr {([get $name y1] - [get $name y0]) / 2.0}]
    }

    # Place nmos row
    set rail [expr {$band + 3.3}]
    set y_nmos [expr {$rail + 0.25 + 2.0 + [get_size mirror w] / 2.0 + 0.37}]
    foreach name {md mo pd drv} {
        move_to $name [get $name x0] $y_nmos
    }
    set nmos_upper [expr {$y_nmos + 2.5}]
    set nmos_lower [expr {$y_nmos - 2.5}]
    set nmos_gates [expr {$y_nmos + [get md w] / 2.0 + 1.2}]

    # Place pair row, dummy A B B A dummy
    set y_pair [expr {$y_nmos + 16.0}]
    set x $margin
    foreach {name kind} {dl dummy a1 half b1 half b2 half a2 half dr dummy} {
        set x [place $name $kind $x $y_pair]
    }
    set pair_tail [expr {$y_pair + 3.0}]
    set pair_x $y_pair
    set pair_d [expr {$y_pair - 3.0}]
    set pair_inp [expr {$y_pair + [get a1 w] / 2.0 + 1.4}]
    set pair_inn [expr {$y_pair - [get a1 w] / 2.0 - 1.4}]
    set pair_tap [expr {$y_pair + [get a1 w] / 2.0 + 3.0}]
    set width [expr {$x + 2.0}]

    # Place pmos row, the load over the driver
    set y_pmos [expr {$y_pair + 18.2}]
    set x $margin
    foreach {name kind} {tail tail pb bias pu pullup} {
        set x [place $name $kind $x $y_pmos]
    }
    place load load [expr {max($x + 2.0, [get drv x0])}] $y_pmos
    set pmos_upper [expr {$y_pmos + 2.5}]
    set pmos_lower [expr {$y_pmos - 2.5}]
    set pmos_gates [expr {$y_pmos + [get load w] / 2.0 + 1.4}]
    set pmos_tap [expr {$y_pmos + [get load w] / 2.0 + 3.0}]
    set top [expr {$y_pmos + [get load w] / 2.0 + 5.5}]

    # Draw wells and taps
    rect nwell [get dl x0] [get dl y0] [get dr x1] [expr {$pair_tap + 1.0}]
    htap n [expr {[get dl x0] + 1.0}] [expr {[get dr x1] - 1.0}] $pair_tap
    rect nwell [get tail x0] [get load y0] [get load x1] [expr {$pmos_tap + 1.0}]
    htap n [expr {[get tail x0] + 1.0}] [expr {[get load x1] - 1.0}] $pmos_tap

    # Draw substrate rail and tie
    set x_vss [expr {max([get drv x1], [get load x1]) + 2.5}]
    set x_tie [expr {[get drv x1] + 1.0}]
    hwire m1 [get md x0] $x_tie $rail 0.5
    htap p [expr {[get md x0] + 0.3}] [expr {[get drv x1] + 1.3}] $rail

    # Join pair columns on Metal3
    hwire m3 [get dl x0] [get dr x1] $pair_tail $track
    hwire m3 [get dl x0] [get dr x1] $pair_x $track
    hwire m3 [get dl x0] [get dr x1] $pair_d $track
    foreach name {dl dr} {
        foreach x [columns $name] {
            column_via $name $x $pair_tail
        }
        lassign [gate_tap $name 0 1 3] x y
        vwire m3 $x $pair_tail $pair_tap $bus
        via $x $pair_tap 1 3
    }
    foreach {name drain} {a1 pair_x b1 pair_d b2 pair_d a2 pair_x} {
        foreach x [drains $name] {
            column_via $name $x [set $drain]
        }
        foreach x [sources $name] {
            column_via $name $x $pair_tail
        }
    }

    # Join gates, A to INP, B to INN, both run out on the inner side
    set inp_xs [gate_drops {a1 a2} 1 $pair_inp]
    hwire m2 [tcl::mathfunc::min {*}$inp_xs] $width $pair_inp $bus
    set inn_xs [gate_drops {b1 b2} -1 $pair_inn]
    hwire m2 [tcl::mathfunc::min {*}$inn_xs] $width $pair_inn $bus

    # Join pmos columns on Metal3
    hwire m3 [get tail x0] [get load x1] $pmos_lower $track
    hwire m3 [expr {[get load x0] + 0.7}] [expr {[get load x1] - 0.8}] $pmos_upper $track
    hwire m3 [expr {[get tail x0] + 0.8}] [expr {[get tail x1] - 0.8}] $pmos_upper $track
    hwire m3 [expr {[get pb x0] + 0.8}] [expr {[get pu x1] - 0.7}] $pmos_upper $track
    foreach name {load tail pb pu} {
        foreach x [drains $name] {
            column_via $name $x $pmos_upper
        }
        foreach x [sources $name] {
            column_via $name $x $pmos_lower
        }
    }

    # Join pmos gates to IB
    set ib_xs [gate_drops {load tail pb} 1 $pmos_gates]
    set x_ib [get pb xc]
    hwire m2 [tcl::mathfunc::min {*}$ib_xs] [expr {max([tcl::mathfunc::max {*}$ib_xs], $x_ib)}] $pmos_gates $bus
    vwire m3 $x_ib $pmos_upper $pmos_gates $bus
    via $x_ib $pmos_gates 2 4
    vwire m4 $x_ib $pmos_gates $top $strap

    # Tie VDDA well, run out
    set x_vdda [expr {[get tail x0] + 1.0}]
    foreach x [list $x_vdda [expr {[get load x0] + 1.0}]] {
        via $x $pmos_lower 3 4
        via $x $pmos_tap 1 4
        vwire m4 $x $pmos_lower $pmos_tap $strap
    }
    vwire m4 $x_vdda $pmos_tap $top $strap

    # Run PD_N out
    lassign [gate_tap pu 0 1 4] x_pd_n y
    vwire m4 $x_pd_n $y $top $strap

    # Join nmos columns on Metal3
    hwire m3 [get md x0] [get md x1] $nmos_upper $track
    hwire m3 [get mo x0] [get pd x1] $nmos_upper $track
    hwire m3 [get drv x0] [get drv x1] $nmos_upper $track
    hwire m3 [get md x0] [get md x1] $nmos_lower $track
    hwire m3 [get mo x0] [get mo x1] $nmos_lower $track
    hwire m3 [get pd x0] $x_vss $nmos_lower $track
    foreach name {md mo pd drv} {
        foreach x [drains $name] {
            column_via $name $x $nmos_upper
        }
        foreach x [sources $name] {
            column_via $name $x $nmos_lower
        }
    }

    # Join nmos gates
    set d_xs [gate_drops {md mo} 1 $nmos_gates]
    set x_diode [expr {[get md x0] + 2.0}]
    hwire m2 [expr {min([tcl::mathfunc::min {*}$d_xs], $x_diode)}] [tcl::mathfunc::max {*}$d_xs] $nmos_gates $bus
    vwire m3 $x_diode $nmos_upper $nmos_gates $bus
    via $x_diode $nmos_gates 2 3
    set x_gate [expr {([get mo x1] + [get pd x0]) / 2.0}]
    set driver_xs [gate_drops drv 1 $nmos_gates]
    hwire m2 $x_gate [tcl::mathfunc::max {*}$driver_xs] $nmos_gates $bus
    vwire m3 $x_gate $nmos_upper $nmos_gates $bus
    via $x_gate $nmos_gates 2 3
    lassign [gate_tap pd 0 -1 4] x_pd y
    vwire m4 $x_pd $y $top $strap

    # Tie VSS, run out
    vwire m3 $x_tie $nmos_lower $rail $bus
    via $x_tie $rail 1 3
    via $x_vss $nmos_lower 3 4
    vwire m4 $x_vss $nmos_lower $top $strap

    # Wire degeneration strings
    set y_top [head rsd_1 1]
    set y_bottom [head rsd_1 -1]
    set x_sd [get rsd_1 xc]
    via $x_sd $y_top 2 4
    vwire m4 $x_sd $y_top $nmos_lower $strap
    via $x_sd $nmos_lower 3 4
    set jog [expr {($y_top + $rail) / 2.0}]
    set x_so [expr {max([get mo x0] + 0.6, [get rz xc] + 1.5)}]
    via [get rso_1 xc] $y_top 2 3
    vwire m3 [get rso_1 xc] $y_top $jog $bus
    hwire m3 [get rso_1 xc] $x_so $jog $bus
    via $x_so $jog 3 4
    vwire m4 $x_so $jog $nmos_lower $strap
    via $x_so $nmos_lower 3 4
    foreach name {rso_2 rsd_2} {
        vwire m2 [get $name xc] $y_top $rail 0.3
        via [get $name xc] $rail 1 2
    }
    hwire m2 [get rso_1 xc] [get rso_2 xc] $y_bottom 0.4
    via [get rsd_1 xc] $y_bottom 2 3
    via [get rsd_2 xc] $y_bottom 2 3
    hwire m3 [get rsd_1 xc] [get rsd_2 xc] $y_bottom 0.44

    # Wire node x
    set x_first [get rz xc]
    via $x_first [head rz 1] 2 4
    vwire m4 $x_first [head rz 1] $pair_x $strap
    via $x_first $nmos_upper 3 4
    via $x_first $pair_x 3 4

    # Wire node comp
    via $x_first [head rz -1] 2 5
    hwire m5 $x_first [expr {[get cc x0] + 1.0}] [head rz -1] 1.0

    # Wire node d
    set x_d [get md xc]
    via $x_d $nmos_upper 3 4
    vwire m4 $x_d $nmos_upper $pair_d $strap
    via $x_d $pair_d 3 4

    # Wire node tail
    set x_tail [get tail xc]
    via $x_tail $pair_tail 3 4
    vwire m4 $x_tail $pair_tail $pmos_upper $strap
    via $x_tail $pmos_upper 3 4

    # Wire OUT, run out
    set left [expr {max([get load x0], [get drv x0]) + 0.8}]
    set right [expr {min([get load x1], [get drv x1]) - 0.8}]
    if {$left > $right} {
        error "the load and the driver share no column for OUT"
    }
    set x_out [expr {($left + $right) / 2.0}]
    set y_cap [expr {[get cc y1] + 4.0}]
    vwire m6 $x_out [expr {[get cc y1] - 2.0}] $y_cap 2.0
    topvia $x_out $y_cap
    vwire m4 $x_out $y_cap $pmos_upper $strap
    via $x_out $nmos_upper 3 4
    via $x_out $pmos_upper 3 4
    set y_out [expr {$y_pair + 11.0}]
    via $x_out $y_out 4 5
    hwire m5 $x_out $width $y_out 1.0

    return [dict create width $width top $top lower [expr {max($x_vss, [get cc x1]) + 1.0}] \
        inp [list $width $pair_inp] inn [list $width $pair_inn] out [list $width $y_out] \
        vdda [list $x_vdda $top] vss [list $x_vss $top] ib [list $x_ib $top] \
        pd [list $x_pd $top] pd_n [list $x_pd_n $top]]
}

# Top cell geometry

# Map an op-amp point to the top cell, for the left copy (1) or the mirrored one (2)
proc at {copy point} {
    global frame
    lassign $point x y
    lassign $frame bx0 by0 y0 right
    set y [expr {$y - $by0 + $y0}]
    if {$copy == 1} {
        return [list [expr {$x - $bx0}] $y]
    }
    return [list [expr {$right - ($x - $bx0)}] $y]
}

# Take x from the left half to the copy's half
proc side {copy x} {
    if {$copy == 1} {
        return $x
    }
    return [expr {2.0 * $::centre - $x}]
}

# Step from x towards the centre line
proc inward {copy x step} {
    if {$copy == 1} {
        return [expr {$x + $step}]
    }
    return [expr {$x - $step}]
}

# Centre of a string slot, slot 0 and count + 1 hold the dummies
proc slot_x {slot} {
    return [expr {$::centre + ($slot - ($::count + 1) / 2.0) * $::pitch}]
}

# Give each interval {key left right} the lowest track it fits on
proc assign_tracks {intervals clearance} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval key left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $clearance > $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set result $key [expr {$track + 1}]
    }
    return $result
}

# Draw op-amp cell
load wigsa_stage1_opamp -silent
set opamp [draw_opamp]
select top cell
lassign [box values] bx0 by0 bx1 by1
select clear

load wigsa_stage1 -silent

# Set floor plan
# The gap between the op-amps holds, from A1 inwards, the N1 riser, the INP riser,
# the V1 riser and Cl1, then their mirror images for A2.
set gap 1.6
set width [expr {$bx1 - $bx0}]
set x_n [expr {$width + 2.0}]
set x_in [expr {$width + 4.5}]
set x_v [expr {$width + 7.0}]
set x_lead [expr {$width + 9.0}]
set lead_width [expr {[get_size lead w] + 1.2}]
set centre [expr {$x_lead + $lead_width + 1.5}]

# Widen the gap if the string row would reach the devices under a pair
set string_reach [expr {($count / 2.0 + 1.0) * $pitch + 4.5}]
set lower [expr {[dict get $opamp lower] - $bx0}]
set centre [expr {max($centre, $lower + $string_reach)}]

# Place op-amps, second one mirrored
set frame [list $bx0 $by0 0 [expr {2.0 * $centre}]]
box values 0 0 0 0
getcell wigsa_stage1_opamp
identify xa1
box values [fmt [expr {2.0 * $centre - $width}]] 0 [fmt [expr {2.0 * $centre - $width}]] 0
getcell wigsa_stage1_opamp h
identify xa2
select clear

# Order string units
source [file join [file dirname [file normalize [info script]]] string_order.tcl]
set slots [string_order $count $codes [expr {0.005 / $pitch}]]
set row {}
dict for {unit slot} $slots {
    dict set row $slot $unit
}
puts "string: units by slot, left to right: [lmap slot [lsort -integer [dict keys $row]] {dict get $row $slot}]"
foreach code $codes gap_code [centroid_gaps $slots $codes] {
    puts [format "string: code %s, centroid of Rb1 less Rb2 %+.4f pitches (%+.3f um)" \
        [lindex $code 0] $gap_code [expr {$gap_code * $pitch}]]
}
puts [format "string: worst centroid gap %.4f pitches, %.3f um" [worst_gap [centroid_gaps $slots $codes]] \
    [expr {[worst_gap [centroid_gaps $slots $codes]] * $pitch}]]

# Set switch columns
# Each source runs one pitch outwards to its drop, and every riser that crosses
# the row sits between two units.
set taps {}
foreach {port net tap column} $switches {
    set direction [expr {$column < 0 ? -1 : 1}]
    dict set taps $port [list $tap $net [expr {$centre + $column * $pitch}] \
        [expr {$centre + ($column + $direction) * $pitch}]]
}

# Find where link k ends besides its units
# Link 0 reaches V1, link count reaches V2, and any other link reaches the drop
# columns of the switches on its tap.
proc link_ends {k} {
    if {$k == 0} {
        return [list $::x_v]
    }
    if {$k == $::count} {
        return [list [side 2 $::x_v]]
    }
    set xs {}
    dict for {port entry} $::taps {
        if {[lindex $entry 0] == $k} {
            lappend xs [lindex $entry 3]
        }
    }
    return $xs
}

# Collect the links of the string
# Link k joins unit k to unit k + 1, and link 0 and link count reach V1 and V2.
# Even links run above the row and odd ones below.
set intervals {1 {} -1 {}}
for {set k 0} {$k <= $count} {incr k} {
    set xs {}
    foreach unit [list $k [expr {$k + 1}]] {
        if {$unit >= 1 && $unit <= $count} {
            lappend xs [slot_x [dict get $slots $unit]]
        }
    }
    lappend xs {*}[link_ends $k]
    set link_side [expr {$k % 2 == 0 ? 1 : -1}]
    dict lappend intervals $link_side [list $k [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set tracks {}
foreach link_side {1 -1} {
    set assigned [assign_tracks [dict get $intervals $link_side] 2.0]
    set tracks [dict merge $tracks $assigned]
    set depth($link_side) [tcl::mathfunc::max {*}[dict values $assigned]]
}
puts "string: $depth(1) tracks above the row, $depth(-1) below"

# Place string row, a dummy at each end
set y_pins 0.0
set y_bottom [expr {$y_pins + 1.5 + $depth(-1) * $gap}]
set y_row [expr {$y_bottom + [get_size string l] / 2.0 + 0.24}]
for {set unit 1} {$unit <= $count} {incr unit} {
    place r$unit string [expr {[slot_x [dict get $slots $unit]] - [get_size string w] / 2.0}] $y_row
}
foreach name {dummy_left dummy_right} slot [list 0 [expr {$count + 1}]] {
    place $name string [expr {[slot_x $slot] - [get_size string w] / 2.0}] $y_row
}
set y_bottom [head r1 -1]
set y_top [head r1 1]

# Wire links on Metal3 tracks, heads on Metal2
proc link_y {k} {
    set link_side [expr {$k % 2 == 0 ? 1 : -1}]
    set base [expr {$link_side > 0 ? $::y_top : $::y_bottom}]
    return [expr {$base + $link_side * [dict get $::tracks $k] * $::gap}]
}
for {set k 0} {$k <= $count} {incr k} {
    set link_side [expr {$k % 2 == 0 ? 1 : -1}]
    set y [link_y $k]
    set xs {}
    foreach unit [list $k [expr {$k + 1}]] {
        if {$unit >= 1 && $unit <= $count} {
            set x [get r$unit xc]
            vwire m2 $x [head r$unit $link_side] $y 0.6
            via $x $y 2 3
            lappend xs $x
        }
    }
    lappend xs {*}[link_ends $k]
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.6
}

# Tie dummies to substrate
foreach name {dummy_left dummy_right} direction {-1 1} {
    set x_tap [expr {[get $name xc] + $direction * 3.6}]
    vtap p $x_tap $y_bottom $y_top
    foreach y [list $y_bottom $y_top] {
        hwire m2 [get $name xc] $x_tap $y 0.37
        via $x_tap $y 1 2
    }
}

# Check that the row and its tracks pass under the pair
set y_pair_bottom [expr {[lindex [at 1 [dict get $opamp inn]] 1] - 1.0}]
if {$y_top + $depth(1) * $gap + 0.5 > $y_pair_bottom} {
    error "the string's upper tracks reach y = [expr {$y_top + $depth(1) * $gap}], above the pair bus at $y_pair_bottom"
}

# Place tap switches above the row
set y_tie [expr {$y_top + $depth(1) * $gap + 2.0}]
set y_switch [expr {$y_tie + 4.0}]
set y_source [expr {$y_switch + 3.0}]
set y_drain [expr {$y_switch + 4.6}]
set reach {N1 {} N2 {}}
dict for {port entry} $taps {
    lassign $entry tap net x_gate x_drop
    set name switch_$port
    place $name tap [expr {$x_gate - 0.565}] $y_switch

    # Wire drains to the input, source to the tap
    foreach x [drains $name] {
        column_via $name $x $y_drain
    }
    foreach x [sources $name] {
        column_via $name $x $y_source
    }
    dict lappend reach $net [get $name x0] [get $name x1]
    hwire m3 [expr {min([get $name x0], $x_drop)}] [expr {max([get $name x1], $x_drop)}] $y_source 0.8
    via $x_drop $y_source 3 4
    vwire m4 $x_drop $y_source [link_y $tap] 0.6
    via $x_drop [link_y $tap] 3 4

    # Run gate to its pin below the row
    lassign [gate_tap $name 0 -1 4] x y
    vwire m4 $x $y $y_pins 0.6
    dict set taps $port [list $tap $net $x $x_drop]
}
set tie_reach [expr {max($centre - [tcl::mathfunc::min {*}[dict get $reach N1]], \
    [tcl::mathfunc::max {*}[dict get $reach N2]] - $centre) + 1.0}]
htap p [expr {$centre - $tie_reach}] [expr {$centre + $tie_reach}] $y_tie

# Place lead capacitors
set y_lead [expr {$y_drain + 2.5 + $lead_width / 2.0}]
place cl1 lead $x_lead $y_lead
place cl2 lead [side 2 [expr {$x_lead + $lead_width}]] $y_lead

# Wire N and V nets
set y_spur [expr {[get cl1 y0] + 3.0}]
set y_plate [expr {[get cl1 y1] - 3.0}]
foreach copy {1 2} net {N1 N2} link [list 0 $count] {
    lassign [at $copy [dict get $opamp inn]] x y
    set xn [side $copy $x_n]
    set xv [side $copy $x_v]
    set xs [concat [dict get $reach $net] [list $xn]]
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_drain 0.8
    via $xn $y_drain 3 4
    vwire m4 $xn $y_drain $y 0.6
    hwire m2 $x $xn $y 0.6
    via $xn $y 2 4
    hwire m5 $xn [side $copy [expr {$x_lead + 1.0}]] $y_spur 1.0
    via $xn $y_spur 4 5
    hwire m6 $xv [side $copy [expr {$x_lead + 3.0}]] $y_plate 2.0
    topvia $xv $y_plate
    vwire m4 $xv [link_y $link] [expr {$y_plate + 2.0}] 0.6
    via $xv [link_y $link] 3 4
}

# Strap supplies and controls
set y_strap [lindex [at 1 [dict get $opamp vdda]] 1]
set straps {}
foreach key {vdda vss pd pd_n} {
    set y_strap [expr {$y_strap + 2.0}]
    set xs {}
    foreach copy {1 2} {
        lassign [at $copy [dict get $opamp $key]] x y
        vwire m4 $x $y $y_strap 0.6
        via $x $y_strap 4 5
        lappend xs $x
    }
    hwire m5 {*}$xs $y_strap 1.0
    dict set straps $key [list [lindex $xs 0] $y_strap]
}
set y_ports [expr {$y_strap + 2.0}]
foreach copy {1 2} {
    lassign [at $copy [dict get $opamp ib]] x y
    vwire m4 $x $y $y_ports 0.6
}

# Tie switch substrate strip to VSS
via $centre $y_tie 1 4
vwire m4 $centre $y_tie [lindex [dict get $straps vss] 1] 0.6
via $centre [lindex [dict get $straps vss] 1] 4 5

# Set chopper floor plan
# The switches sit above Cl1 and Cl2, the direct one outside. The buffer input rises
# in the column of the N1 riser and the tie strip in that of the V1 riser, both of
# which end below the switches. IN1 and IN2 cross over between x_step and x_drop.
set y_chop [expr {[get cl1 y1] + 7.0}]
set x_chop_tie $x_v
set x_chop [dict create chop_d [expr {$x_v + 3.5}] chop_x [expr {$x_v + 7.5}]]
set x_drop [expr {$centre - 1.5}]
set x_step [expr {$centre - 3.0}]
set y_vss [lindex [dict get $straps vss] 1]

proc chop_y {track} {
    return [expr {$::y_chop + [dict get $::chop_tracks $track]}]
}

foreach copy {1 2} {
    # Place chopper switches
    foreach {base port track} $chopper {
        set name $base$copy
        set xc [side $copy [dict get $x_chop $base]]
        place $name chop $xc $y_chop
        move_to $name [expr {$xc - ([get $name x1] - [get $name x0]) / 2.0}] $y_chop
        foreach x [drains $name] {
            column_via $name $x [chop_y $track]
        }
        foreach x [sources $name] {
            column_via $name $x [chop_y pin]
        }
        set finger [expr {$copy == 1 ? 0 : [get $name nf] - 1}]
        lassign [gate_tap $name $finger 1 3] x y
        vwire m3 $x $y [chop_y $port] 0.6
        dict lappend chop_gates $port $x
    }

    # Run sources up to the input pin
    set x_pin [side $copy $x_in]
    hwire m3 $x_pin [side $copy [dict get $x_chop chop_x]] [chop_y pin] 0.6
    via $x_pin [chop_y pin] 3 4
    vwire m4 $x_pin [chop_y pin] $y_ports 0.6

    # Join buffer input to the direct switch
    lassign [at $copy [dict get $opamp inp]] x y
    set x_rise [side $copy $x_n]
    hwire m2 $x $x_rise $y 0.6
    vwire m2 $x_rise $y [chop_y own] 0.6
    via $x_rise [chop_y own] 2 3
    hwire m3 $x_rise [side $copy $x_drop] [chop_y own] 0.6

    # Tie chopper substrate to VSS
    set x [side $copy $x_chop_tie]
    vtap p $x [expr {$y_chop - 4.0}] [expr {$y_chop + 4.0}]
    vwire m1 $x [expr {$y_chop + 4.0}] $y_vss 0.36
    via $x $y_vss 1 5
}

# Cross the drain tracks on the centre line
# No net can be its own mirror image there, so IN2 steps over IN1 on a middle track.
# Both keep the same length on each layer.
foreach {x y1 y2} [list $x_drop own other [side 2 $x_drop] own step $x_step step other] {
    via $x [chop_y $y1] 2 3
    vwire m2 $x [chop_y $y1] [chop_y $y2] 0.6
    via $x [chop_y $y2] 2 3
}
hwire m3 [side 2 $x_drop] $x_step [chop_y step] 0.6
hwire m3 [lindex [drains chop_x1] 0] $x_step [chop_y other] 0.6
hwire m3 $x_drop [lindex [drains chop_x2] end] [chop_y other] 0.6

# Join chopper gates, run out at the top
# CHOP_D and CHOP_X leave at the top edge beside the centre line, like INP and INN.
set chop_pins [dict create CHOP_D [expr {$centre - 15.0}] CHOP_X [expr {$centre + 15.0}]]
dict for {port x} $chop_pins {
    hwire m3 {*}[dict get $chop_gates $port] [chop_y $port] 0.6
    via $x [chop_y $port] 3 4
    vwire m4 $x [chop_y $port] $y_ports 0.6
}

# Label ports in schematic order
foreach key {vdda vss} name {VDDA VSS} {
    lassign [dict get $straps $key] x y
    pin $name m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 1.5}] [expr {$y + 0.5}]
}
foreach copy {1 2} name {INP INN} {
    set x [side $copy $x_in]
    pin $name m4 [expr {$x - 0.3}] [expr {$y_ports - 1.0}] [expr {$x + 0.3}] [expr {$y_ports + 0.3}]
}
foreach copy {1 2} name {O1 O2} {
    lassign [at $copy [dict get $opamp out]] x y
    pin $name m5 [inward $copy $x -1.0] [expr {$y - 0.5}] [inward $copy $x 1.5] [expr {$y + 0.5}]
}
foreach copy {1 2} name {V1 V2} {
    set x [side $copy $x_v]
    pin $name m4 [expr {$x - 0.3}] [expr {$y_plate + 1.0}] [expr {$x + 0.3}] [expr {$y_plate + 2.3}]
}
foreach copy {1 2} name {IB1 IB2} {
    lassign [at $copy [dict get $opamp ib]] x y
    pin $name m4 [expr {$x - 0.3}] [expr {$y_ports - 1.0}] [expr {$x + 0.3}] [expr {$y_ports + 0.3}]
}
foreach key {pd pd_n} name {PD PD_N} {
    lassign [dict get $straps $key] x y
    pin $name m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 1.5}] [expr {$y + 0.5}]
}
dict for {port entry} $taps {
    lassign $entry tap net x
    pin $port m4 [expr {$x - 0.3}] [expr {$y_pins - 0.3}] [expr {$x + 0.3}] [expr {$y_pins + 1.0}]
}
dict for {port x} $chop_pins {
    pin $port m4 [expr {$x - 0.3}] [expr {$y_ports - 1.0}] [expr {$x + 0.3}] [expr {$y_ports + 0.3}]
}

gds write wigsa_stage1.gds
quit -noprompt
