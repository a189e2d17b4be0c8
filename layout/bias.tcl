# orpecgamp bias distribution, drawn from the kit's Magic device generators

# Mirror units, one finger each, in one row on nb. R is the reference diode, T C D F the
# outputs ib_tail ib_casc ib_dac ib_fb, P the divider's first step. Every output shares
# the reference's centroid except T, which sits a fifth of a pitch to the left, because P
# and F cannot both take the centre.
set unit_w 1
set unit_l 4
set unit_pitch 5.2
set unit_map {R T C D R T T C F P R T R D R C T}
set unit_drain [dict create R nb T st C sc D sd F sf P pr1]
set step_w 0.3

# Cascodes on iref, each over the slot named
set cas_l 1
set cascodes {
    XTC 5 st ib_tail 5
    XCC 3 sc ib_casc 7
    XRC 5 nb iref 9
    XDC 2 sd ib_dac 11
    XFC 1 sf ib_fb 13
}

# Divider, thick oxide
set p2_w 15
set p2_l 12
set p2_fingers 4
set p3_w 0.3
set p3_l 12
set p4_w 15
set p4_l 6
set p4_fingers 2
set p5_w 0.3
set p5_l 6

# Placement
set rail_y -2.0
set bus_y [dict create st 2.0 sc 2.7 sd 3.4 sf 4.1]
set cas_top 10.0
set port_y 11.6
set divider_top -5.0
set divider_rail -21.0
set well_left -2.0
set p2_x 24.6
set p3_x 58.54
set p4_x 75.62
set p5_x 86.68
set strap_x 96.5
set right_edge 98.5

# Drawing primitives, in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc tap_rail {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc label_port {name layer x y} {
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}

# One generator cell with its channel centred on x y. The generator centres the whole cell,
# so a device with gate contacts on top only is moved back by half the contact row.
proc device {model w l fingers x y} {
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $fingers \
        guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 topc 1 botc 0]
    getcell $cell child 0 0 parent ${x}um [expr {$y + 0.095}]um
}

proc strip_x {x l fingers j} {
    expr {$x + ($j - $fingers / 2.0) * ($l + 0.38)}
}

proc gate_x {x l fingers i} {
    expr {$x + ($i + 0.5 - $fingers / 2.0) * ($l + 0.38)}
}

# Gate contact rows lie 0.14 to 0.30 um over the channel, strips end 0.07 um inside it.
proc pad_bottom {y w} { expr {$y + $w / 2.0 + 0.14} }
proc pad_top {y w} { expr {$y + $w / 2.0 + 0.30} }
proc strip_top {y w} { expr {$y + $w / 2.0 - 0.07} }
proc strip_bottom {y w} { expr {$y - $w / 2.0 + 0.07} }

proc slot_x {slot} {
    global unit_pitch
    expr {$slot * $unit_pitch}
}

cellname create bias
load bias

# Mirror row: a dummy at each end, sources down to the substrate rail, the gate bar on top
# and the output drains up to one Metal3 bus a net
proc mirror {} {
    global unit_w unit_l unit_map unit_drain step_w rail_y bus_y
    set slots [expr {[llength $unit_map] + 2}]
    set last [expr {$slots - 1}]
    set strip [expr {$unit_l / 2.0 + 0.19}]
    set pad [expr {$unit_l / 2.0 - 0.02}]
    set bar_bottom [pad_bottom 0 $unit_w]
    set bar_top [expr {$bar_bottom + 0.3}]
    tap_rail p [expr {[slot_x 0] - 3.0}] [expr {[slot_x $last] + 3.4}] $rail_y

    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [slot_x $slot]
        if {$slot == 0 || $slot == $last} {
            device sg13_lv_nmos $unit_w $unit_l 1 $x 0
            set outer [expr {$slot == 0 ? $x - $strip : $x + $strip}]
            foreach side {-1 1} {
                vwire metal1 [expr {$x + $side * $strip}] $rail_y [strip_bottom 0 $unit_w] 0.26
            }
            vwire metal1 $outer [strip_top 0 $unit_w] [pad_top 0 $unit_w] 0.26
            rect metal1 $outer $bar_bottom [expr {$x + ($slot == 0 ? $pad : -$pad)}] [pad_top 0 $unit_w]
            continue
        }
        set unit [lindex $unit_map [expr {$slot - 1}]]
        set w [expr {$unit eq "P" ? $step_w : $unit_w}]
        device sg13_lv_nmos $w $unit_l 1 $x 0
        vwire metal1 [expr {$x - $strip}] $rail_y [strip_bottom 0 $w] 0.26
        set drain [expr {$x + $strip}]
        switch $unit {
            R {
                vwire metal1 $drain [strip_top 0 $w] $bar_top 0.26
            }
            P {
                # The short strip leaves no room for a via beside the gate contact.
                rect metal1 [expr {$x - $pad}] [pad_bottom 0 $w] [expr {$x + $pad}] $bar_top
                vwire metal1 $drain -0.8 [strip_bottom 0 $w] 0.26
                via via1 $drain -0.65
            }
            default {
                set y [dict get $bus_y [dict get $unit_drain $unit]]
                via via1 $drain 0
                vwire metal2 $drain 0 $y
                via via2 $drain $y
            }
        }
    }
    rect metal1 [expr {[slot_x 1] - $pad}] $bar_bottom [expr {[slot_x [expr {$last - 1}]] + $pad}] $bar_top
}

# Cascodes with their tops in line under one gate bar on iref. Sources go down to the
# buses on Metal2, drains up to the ports.
proc cascode_row {} {
    global cascodes cas_l cas_top port_y bus_y unit_w
    set strip [expr {$cas_l / 2.0 + 0.19}]
    set pad [expr {$cas_l / 2.0 - 0.02}]
    set via_y [expr {$cas_top - 0.5}]
    set bar_y [expr {[pad_bottom $cas_top 0] + 0.15}]
    set first ""
    foreach {name w source drain slot} $cascodes {
        set x [slot_x $slot]
        device sg13_lv_nmos $w $cas_l 1 $x [expr {$cas_top - $w / 2.0}]
        if {$first eq ""} {
            set first $x
        }
        set source_x [expr {$x - $strip}]
        set drain_x [expr {$x + $strip}]
        via via1 $source_x $via_y
        via via1 $drain_x $via_y
        vwire metal2 $drain_x $via_y $port_y
        label_port $drain metal2 $drain_x [expr {$port_y - 0.15}]
        if {$source eq "nb"} {
            set y [expr {[pad_bottom 0 $unit_w] + 0.15}]
            vwire metal2 $source_x $y $via_y
            via via1 $source_x $y
            via via1 $drain_x $bar_y
        } else {
            set y [dict get $bus_y $source]
            vwire metal2 $source_x $y $via_y
            via via2 $source_x $y
        }
    }
    rect metal1 [expr {$first - $pad}] [pad_bottom $cas_top 0] [expr {$x + $pad}] [expr {$bar_y + 0.15}]
}

# Buses between the mirror drains and the cascode sources
proc buses {} {
    global unit_map unit_drain unit_l cascodes cas_l bus_y
    dict for {net y} $bus_y {
        set xs {}
        set slot 1
        foreach unit $unit_map {
            if {[dict get $unit_drain $unit] eq $net} {
                lappend xs [expr {[slot_x $slot] + $unit_l / 2.0 + 0.19}]
            }
            incr slot
        }
        foreach {name w source drain slot} $cascodes {
            if {$source eq $net} {
                lappend xs [expr {[slot_x $slot] - $cas_l / 2.0 - 0.19}]
            }
        }
        hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}

mirror
cascode_row
buses

# Divider: XP2 and XP3 in one well on vdd, XP4 and XP5 beside it on a substrate rail. The
# gate bars carry pr1 and pr3. pr3 carries about 150 pA and ib_pr a few, so XP4 shares one
# drain strip between its two fingers and XP3 and XP5 are single narrow fingers.
proc divider {} {
    global p2_w p2_l p2_fingers p3_w p3_l p4_w p4_l p4_fingers p5_w p5_l divider_top \
        divider_rail well_left p2_x p3_x p4_x p5_x strap_x right_edge rail_y unit_l unit_map
    set bar_bottom [expr {$divider_top + 0.14}]
    set bar_top [expr {$divider_top + 0.44}]
    set bar_y [expr {$divider_top + 0.29}]
    set p2_y [expr {$divider_top - $p2_w / 2.0}]
    # XP3's thick-oxide marker is narrower than its minimum and Magic widens it by 5 nm a
    # side, which rounds differently in the cell and in the parent at this height. XP3 is
    # moved down 10 nm to avoid the slivers, and its gate contact still meets the bar.
    set p3_y [expr {$divider_top - $p3_w / 2.0 - 0.01}]
    set p4_y [expr {$divider_top - $p4_w / 2.0}]
    set p5_y [expr {$divider_top - $p5_w / 2.0}]
    set link_y [expr {$divider_top - 1.0}]

    # well and taps
    set well_right [expr {$p3_x + $p3_l / 2.0 + 0.34 + 1.5}]
    rect nwell $well_left [expr {$divider_rail - 1.0}] $well_right [expr {$divider_top + 1.4}]
    tap_rail hvn [expr {$well_left + 1.0}] [expr {$well_right - 1.0}] $divider_rail
    tap_rail hvp [expr {$well_right + 1.6}] [expr {$strap_x + 0.3}] $divider_rail
    vwire metal1 $strap_x $divider_rail $rail_y 0.6

    # XP2, diode on pr1, sources on the even strips
    device sg13_hv_pmos $p2_w $p2_l $p2_fingers $p2_x $p2_y
    for {set j 0} {$j <= $p2_fingers} {incr j} {
        set strip [strip_x $p2_x $p2_l $p2_fingers $j]
        if {$j % 2 == 0} {
            vwire metal1 $strip $divider_rail [strip_bottom $p2_y $p2_w] 0.26
        } else {
            vwire metal1 $strip [strip_top $p2_y $p2_w] $bar_top 0.26
        }
    }

    # XP3, gate on pr1, drain out to pr3
    device sg13_hv_pmos $p3_w $p3_l 1 $p3_x $p3_y
    set p3_strip [expr {$p3_l / 2.0 + 0.19}]
    vwire metal1 [expr {$p3_x - $p3_strip}] $divider_rail [strip_bottom $p3_y $p3_w] 0.26
    vwire metal1 [expr {$p3_x + $p3_strip}] [expr {$link_y - 0.15}] [strip_bottom $p3_y $p3_w] 0.26
    via via1 [expr {$p3_x + $p3_strip}] $link_y
    rect metal1 [expr {[gate_x $p2_x $p2_l $p2_fingers 0] - $p2_l / 2.0 + 0.02}] $bar_bottom \
        [expr {$p3_x + $p3_l / 2.0 - 0.02}] $bar_top

    # XP4, diode on pr3, drain in the middle
    device sg13_hv_nmos $p4_w $p4_l $p4_fingers $p4_x $p4_y
    foreach j {0 2} {
        vwire metal1 [strip_x $p4_x $p4_l $p4_fingers $j] $divider_rail [strip_bottom $p4_y $p4_w] 0.26
    }
    vwire metal1 $p4_x [strip_top $p4_y $p4_w] $bar_top 0.26

    # XP5, gate on pr3, drain out to ib_pr
    device sg13_hv_nmos $p5_w $p5_l 1 $p5_x $p5_y
    set p5_strip [expr {$p5_l / 2.0 + 0.19}]
    vwire metal1 [expr {$p5_x - $p5_strip}] $divider_rail [strip_bottom $p5_y $p5_w] 0.26
    vwire metal1 [expr {$p5_x + $p5_strip}] [expr {$link_y - 0.15}] [strip_bottom $p5_y $p5_w] 0.26
    via via1 [expr {$p5_x + $p5_strip}] $link_y
    rect metal1 [expr {[gate_x $p4_x $p4_l $p4_fingers 0] - $p4_l / 2.0 + 0.02}] $bar_bottom \
        [expr {$p5_x + $p5_l / 2.0 - 0.02}] $bar_top

    # pr3 from XP3 to the XP4 bar, ib_pr out to the right edge
    hwire metal2 [expr {$p3_x + $p3_strip}] $p4_x $link_y
    vwire metal2 $p4_x $link_y $bar_y
    via via1 $p4_x $bar_y
    hwire metal2 [expr {$p5_x + $p5_strip}] $right_edge $link_y
    label_port ib_pr metal2 [expr {$right_edge - 0.15}] $link_y

    # pr1 down from P to the XP2 and XP3 bar
    set slot [expr {[lsearch $unit_map P] + 1}]
    set drain [expr {[slot_x $slot] + $unit_l / 2.0 + 0.19}]
    vwire metal2 $drain -0.65 $bar_y
    via via1 $drain $bar_y

    hwire metal1 [expr {$well_left - 1.5}] [expr {$well_left + 1.5}] $divider_rail
    label_port vdd metal1 [expr {$well_left - 1.35}] $divider_rail
}

divider

hwire metal1 [expr {[slot_x 0] - 4.0}] [expr {[slot_x 0] - 2.4}] $rail_y
label_port vss metal1 [expr {[slot_x 0] - 3.85}] $rail_y

select top cell
gds write bias.gds
quit -noprompt
