# orpecgamp feedback block, drawn from the kit's Magic device generators

# Capacitor array: 12 x 17 units inside a ring of dummies on vss. Sides alternate by column,
# mirrored about the centre, so both sides share a centroid. Cf of each side sits in the
# middle row and one spare unit of each side in the top row, at mirrored columns. The
# netlist puts the bottom plates on xp and xm, so those run under the array.
set unit_w 11.5
set pitch 13.3
set array_columns 12
set array_rows 17
set column_side {p m p m p m m p m p m p}
set cf_place {p {4 8} m {6 8}}
set spare_place {p {7 16} m {5 16}}
set array_x 100
set array_y 230

# Stripes on TopMetal2 over each column for the top plates' own net. Each Cf's route runs
# along the far side of the column beside it, which lies over the other side's units.
set track_a -2.5
set track_route 4.1
set cf_via 2.5
set cf_route {p 5 m 7}

# Bottom-plate buses under the array (xp on Metal5, xm on Metal4) and top-plate buses over it
set bus_gap 2.0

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

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - 0.25}] [expr {$y - 0.155}] [expr {$x + 0.25}] [expr {$y + 0.155}]
        }
    }
}

# TopVia1 with the TopMetal1 enclosure, and TopVia2
proc top_via1 {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

proc top_via2 {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# A stack from Metal1 up to TopMetal1 (6) or TopMetal2 (7)
proc up_to {x y top} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    stack $x $y 1 5
    if {$top >= 6} {
        rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        top_via1 $x $y
    }
    if {$top >= 7} {
        top_via2 $x $y
        rect m7 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    }
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc tap_rail {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc tap_ring {kind left bottom right top} {
    tap $kind $left $bottom $right [expr {$bottom + 0.6}]
    tap $kind $left [expr {$top - 0.6}] $right $top
    tap $kind $left $bottom [expr {$left + 0.6}] $top
    tap $kind [expr {$right - 0.6}] $bottom $right $top
}

proc label_port {name layer x y} {
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    paint $layer
    label $name c $layer
}

# One generator cell with its channel centred on x y, as in the core
proc device {model w l fingers x y {top 1} {bottom 1}} {
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $fingers \
        guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 topc $top botc $bottom]
    set shift [expr {0.095 * ($top - $bottom)}]
    getcell $cell child 0 0 parent ${x}um [expr {$y + $shift}]um
}

proc strip_x {x l fingers j} {
    expr {$x + ($j - $fingers / 2.0) * ($l + 0.38)}
}

proc gate_x {x l fingers i} {
    expr {$x + ($i + 0.5 - $fingers / 2.0) * ($l + 0.38)}
}

# Rows of small devices around a channel of Metal3 tracks, one a net: PMOS above the channel
# with its gate contacts below, NMOS under it with its gate contacts above, the two rows in
# separate x ranges. Each strip drops a via beyond its active, staggered for neighbours, and
# runs on Metal2 over the device to its net's track; strips on the rail's net run on Metal1
# to the rail. A short gate is taken out sideways to a via left of the device.
# A device is {model w l fingers {strip nets} gate}.
proc channel {name x y nets pdevices ndevices {kind lv} {rail_p vdd}} {
    global track
    set pitch 0.8
    set n_top [expr {$y + 1.2 + $pitch * ([llength $nets] - 1) + 1.2}]
    set tie [expr {$kind eq "hv" ? "hv" : ""}]
    set k 0
    foreach net $nets {
        set track($name,$net) [expr {$y + 1.2 + $pitch * $k}]
        incr k
    }
    set p_rail [expr {$n_top + 1.6}]
    foreach device $pdevices {
        set p_rail [expr {max($p_rail, $n_top + [lindex $device 1] + 1.6)}]
    }
    set n_rail [expr {$y - 1.6}]
    foreach device $ndevices {
        set n_rail [expr {min($n_rail, $y - [lindex $device 1] - 1.6)}]
    }
    set track($name,rail_$rail_p) $p_rail
    set track($name,rail_vss) $n_rail

    set x_row $x
    foreach device $pdevices {
        set x_row [place_device $name $x_row $n_top 1 $device $rail_p $p_rail]
    }
    if {[llength $pdevices]} {
        rect nwell [expr {$x - 1.2}] [expr {$n_top - 0.8}] [expr {$x_row + 0.4}] [expr {$p_rail + 1.0}]
        tap_rail ${tie}n [expr {$x - 0.4}] [expr {$x_row - 0.4}] $p_rail
    }
    set n_left $x_row
    foreach device $ndevices {
        set x_row [place_device $name $x_row $y -1 $device vss $n_rail]
    }
    if {[llength $ndevices]} {
        tap_rail ${tie}p [expr {$n_left - 0.2}] [expr {$x_row - 0.4}] $n_rail
    }
    foreach net $nets {
        hwire metal3 [expr {$x - 0.6}] [expr {$x_row - 0.4}] $track($name,$net)
    }
    set track($name,left) [expr {$x - 0.6}]
    set track($name,right) [expr {$x_row - 0.4}]
}

# One device of a channel row, its gate side facing the channel; returns the next free x
proc place_device {name x edge side device rail rail_y} {
    global track
    lassign $device model w l fingers strips gate
    set short [expr {$l < 0.6}]
    set x0 [expr {$x + ($short ? 0.9 : 0.15) + $fingers * ($l + 0.38) / 2.0}]
    set centre [expr {$edge + $side * $w / 2.0}]
    device $model $w $l $fingers $x0 $centre [expr {$side < 0}] [expr {$side > 0}]
    set far [expr {$edge + $side * $w}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set sx [strip_x $x0 $l $fingers $j]
        set net [lindex $strips $j]
        if {$net eq $rail} {
            vwire metal1 $sx [expr {$far - $side * 0.2}] $rail_y 0.26
            continue
        }
        set vy [expr {$far + $side * (0.3 + 0.5 * ($j % 2))}]
        vwire metal1 $sx [expr {$far - $side * 0.2}] $vy 0.26
        via via1 $sx $vy
        vwire metal2 $sx $vy $track($name,$net) 0.26
        via via2 $sx $track($name,$net)
    }
    set pad [expr {$l / 2.0 - 0.02}]
    set bar [expr {$edge - $side * 0.22}]
    set gy [expr {$edge - $side * 0.55}]
    if {$fingers > 1} {
        rect metal1 [expr {[gate_x $x0 $l $fingers 0] - $pad}] [expr {$edge - $side * 0.14}] \
            [expr {[gate_x $x0 $l $fingers [expr {$fingers - 1}]] + $pad}] [expr {$edge - $side * 0.30}]
    }
    set gx [gate_x $x0 $l $fingers 0]
    if {$short} {
        vwire metal1 $gx $bar $gy 0.26
        set gx [expr {[strip_x $x0 $l $fingers 0] - 0.6}]
        hwire metal1 $gx [gate_x $x0 $l $fingers 0] $gy 0.26
    } else {
        set gy $bar
    }
    via via1 $gx $gy
    vwire metal2 $gx $gy $track($name,$gate) 0.26
    via via2 $gx $track($name,$gate)
    expr {[strip_x $x0 $l $fingers $fingers] + 0.95}
}

cellname create feedback
load feedback

# Capacitor array
proc unit_x {column} {
    global array_x pitch
    expr {$array_x + $column * $pitch}
}

proc unit_y {row} {
    global array_y pitch
    expr {$array_y + $row * $pitch}
}

# ring, spare, cf or cin
proc unit_kind {column row} {
    global array_columns array_rows cf_place spare_place
    if {$column < 0 || $row < 0 || $column >= $array_columns || $row >= $array_rows} {
        return ring
    }
    foreach side {p m} {
        if {[dict get $cf_place $side] eq [list $column $row]} {return cf}
        if {[dict get $spare_place $side] eq [list $column $row]} {return spare}
    }
    return cin
}

proc dummy {column row} {
    expr {[unit_kind $column $row] in {ring spare}}
}

# Tabs on TopMetal1 and Metal5 from a dummy to the next one across or up
proc dummy_tabs {column row across} {
    set x [unit_x $column]
    set y [unit_y $row]
    if {$across} {
        set x1 [expr {$x + 5}]
        set x2 [expr {[unit_x [expr {$column + 1}]] - 5}]
        rect m6 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
        rect m5 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
    } else {
        set y1 [expr {$y + 5}]
        set y2 [expr {[unit_y [expr {$row + 1}]] - 5}]
        rect m6 [expr {$x - 1}] $y1 [expr {$x + 1}] $y2
        rect m5 [expr {$x - 1}] $y1 [expr {$x + 1}] $y2
    }
}

proc cap_array {} {
    global unit_w pitch array_columns array_rows column_side cf_place cf_route track_a \
        track_route cf_via
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_w doports 0]
    for {set column -1} {$column <= $array_columns} {incr column} {
        for {set row -1} {$row <= $array_rows} {incr row} {
            getcell $cell child 0 0 parent [unit_x $column]um [unit_y $row]um
            if {![dummy $column $row]} {
                continue
            }
            if {$column < $array_columns && [dummy [expr {$column + 1}] $row]} {
                dummy_tabs $column $row 1
            }
            if {$row < $array_rows && [dummy $column [expr {$row + 1}]]} {
                dummy_tabs $column $row 0
            }
        }
    }

    # Each unit's top plate up to its column's stripe, its bottom plate down to the column's
    # line on Metal4. The two columns that carry a Cf route join their top plates on
    # TopMetal1 instead and leave the whole stripe width to the route.
    set top_row [unit_y $array_rows]
    set bottom [expr {[unit_y -1] - 6.35}]
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [unit_x $column]
        set strapped [expr {$column in [dict values $cf_route]}]
        set first -1
        set last 0
        for {set row 0} {$row < $array_rows} {incr row} {
            set y [unit_y $row]
            set kind [unit_kind $column $row]
            if {$kind eq "spare"} {
                continue
            }
            if {$strapped && $row > $last && $first >= 0} {
                rect m6 [expr {$x - 1}] [expr {[unit_y $last] + 5}] [expr {$x + 1}] [expr {$y - 5}]
            }
            if {$first < 0} {
                set first $row
            }
            set last $row
            if {$kind eq "cin" && !$strapped} {
                top_via2 [expr {$x + $track_a}] [expr {$y - 1.0}]
                top_via2 [expr {$x + $track_a}] [expr {$y + 1.0}]
            }
            via via4 [expr {$x - 0.3}] [expr {$y - 6.05}]
            via via4 [expr {$x + 0.3}] [expr {$y - 6.05}]
        }
        vwire m4 $x $bottom [expr {[unit_y $last] - 5.8}] 1.0
        if {$strapped} {
            top_via2 [expr {$x + $track_a}] [unit_y $last]
            vwire m7 [expr {$x + $track_a}] [expr {[unit_y $last] - 1}] $top_row 2.0
        } else {
            vwire m7 [expr {$x + $track_a}] [expr {[unit_y 0] - 2}] $top_row 2.0
        }
    }

    # Cf top plates over to the far side of the column beside, then up it
    dict for {side place} $cf_place {
        lassign $place column row
        set x [unit_x $column]
        set y [unit_y $row]
        set route [expr {[unit_x [dict get $cf_route $side]] + $track_route}]
        top_via2 [expr {$x + $cf_via}] $y
        rect m7 [expr {$x + $cf_via - 1}] [expr {$y - 1}] [expr {$route + 1}] [expr {$y + 1}]
        vwire m7 $route $y $top_row 2.0
    }
}

cap_array

# Buses: inp on TopMetal1 and inn on TopMetal2 over the array, where the Cf routes drop to
# TopMetal1 to pass under inn; xp on Metal5 and xm on Metal4 under it
proc array_buses {} {
    global array_columns array_rows column_side cf_place cf_route track_a track_route bus_gap
    set left [expr {[unit_x 0] - 4}]
    set right [expr {[unit_x [expr {$array_columns - 1}]] + 4}]
    set ring_top [expr {[unit_y $array_rows] + 5.55}]
    set inp_y [expr {$ring_top + 4.0}]
    set inn_y [expr {$inp_y + 9.0}]
    set drop_y [expr {$inp_y + 4.1}]
    hwire m6 $left $right $inp_y 3.0
    hwire m7 $left $right $inn_y 3.0
    label_port inp m6 [expr {$left + 1}] $inp_y
    label_port inn m7 [expr {$left + 1}] $inn_y
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [expr {[unit_x $column] + $track_a}]
        if {[lindex $column_side $column] eq "p"} {
            vwire m7 $x [unit_y $array_rows] [expr {$inp_y + 1.0}] 2.0
            top_via2 $x $inp_y
        } else {
            vwire m7 $x [unit_y $array_rows] $inn_y 2.0
        }
    }
    foreach side {p m} {
        set x [expr {[unit_x [dict get $cf_route $side]] + $track_route}]
        vwire m7 $x [unit_y $array_rows] [expr {$drop_y + 1.0}] 2.0
        top_via2 $x $drop_y
        vwire m6 $x [expr {$drop_y - 0.95}] [expr {$inn_y + 6.0}] 2.0
    }

    set ring_bottom [expr {[unit_y -1] - 6.35}]
    set xp_y [expr {$ring_bottom - $bus_gap}]
    set xm_y [expr {$xp_y - 3.5}]
    hwire m5 $left $right $xp_y 2.0
    hwire m4 $left $right $xm_y 2.0
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [unit_x $column]
        if {[lindex $column_side $column] eq "p"} {
            vwire m4 $x $xp_y $ring_bottom 1.0
            via via4 [expr {$x - 0.3}] $xp_y
            via via4 [expr {$x + 0.3}] $xp_y
        } else {
            vwire m4 $x $xm_y $ring_bottom 1.0
        }
    }
}

array_buses

# Isolated p-wells: deep n-well under an n-well ring with its own tie, recorded for the
# netlist that Magic can't give (see the end)
set boxes {}

proc isolbox {x y l w well tub} {
    global boxes
    rect dnwell [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $l - 0.4}] [expr {$y + $w - 0.4}]
    rect nwell $x $y [expr {$x + $l}] [expr {$y + 1.1}]
    rect nwell $x [expr {$y + $w - 1.1}] [expr {$x + $l}] [expr {$y + $w}]
    rect nwell $x $y [expr {$x + 1.1}] [expr {$y + $w}]
    rect nwell [expr {$x + $l - 1.1}] $y [expr {$x + $l}] [expr {$y + $w}]
    tap_ring n [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + $l - 0.25}] [expr {$y + $w - 0.25}]
    rect pwell [expr {$x + 1.1}] [expr {$y + 1.1}] [expr {$x + $l - 1.1}] [expr {$y + $w - 1.1}]
    lappend boxes [list $tub $well $l $w]
}

# Pseudo-resistor element: box 56 x 24 um with the element along its top and the shifter
# below it, the source and cascode in an n-well on vdd under the box. The element's 50 um
# gate with the wells' 0.62 um spacing does not fit the 52 um box of the netlist.
set element_pitch 34.4

proc element {x y tap} {
    isolbox $x $y 56 24 $tap $tap
    tap_rail hvp [expr {$x + 2.0}] [expr {$x + 54.0}] [expr {$y + 3.4}]
    vwire metal1 [expr {$x + 4.0}] [expr {$y + 0.55}] [expr {$y + 3.4}]
    device sg13_hv_nmos 0.5 50 1 [expr {$x + 28}] [expr {$y + 21.0}] 0 1
    device sg13_hv_nmos 10 1 2 [expr {$x + 28}] [expr {$y + 12.0}] 1 0

    # gate: element's gate, shifter's gates and drain
    rect metal1 [expr {$x + 26.83}] [expr {$y + 17.14}] [expr {$x + 29.17}] [expr {$y + 17.30}]
    vwire metal1 [expr {$x + 28}] [expr {$y + 16.9}] [expr {$y + 20.6}] 0.26
    foreach j {0 2} {
        vwire metal1 [strip_x [expr {$x + 28}] 1 2 $j] [expr {$y + 3.4}] [expr {$y + 7.2}] 0.26
    }
    via via1 [expr {$x + 30.69}] [expr {$y + 20.53}]
    vwire metal2 [expr {$x + 30.69}] [expr {$y - 5.6}] [expr {$y + 20.53}]

    # ends a and b on Metal3, the tie ring out to the right on Metal2
    foreach end {2.81 53.19} {
        stack [expr {$x + $end}] [expr {$y + 21.0}] 1 3
        rect metal3 [expr {$x + $end - 0.25}] [expr {$y + 20.845}] [expr {$x + $end + 0.25}] [expr {$y + 21.155}]
    }
    via via1 [expr {$x + 55.45}] [expr {$y + 12.0}]

    # source and cascode
    rect nwell [expr {$x + 1.0}] [expr {$y - 8.4}] [expr {$x + 36.0}] [expr {$y - 2.0}]
    tap_rail hvn [expr {$x + 2.0}] [expr {$x + 35.0}] [expr {$y - 3.0}]
    device sg13_hv_pmos 2 20 1 [expr {$x + 14}] [expr {$y - 5.6}] 0 1
    device sg13_hv_pmos 2 1 1 [expr {$x + 30}] [expr {$y - 5.6}] 0 1
    vwire metal1 [expr {$x + 3.81}] [expr {$y - 4.7}] [expr {$y - 3.0}] 0.26
    hwire metal1 [expr {$x + 24.19}] [expr {$x + 29.31}] [expr {$y - 5.6}] 0.26
    via via1 [expr {$x + 30.69}] [expr {$y - 5.6}]
}

# Four elements stacked, a to the top left and b to the bottom right, with their bias, supply
# and tie lines on Metal3 to the right
proc chain {x y taps} {
    global element_pitch
    set gate_bias [expr {$x + 58}]
    set cas_bias [expr {$x + 60}]
    set supply [expr {$x + 62.5}]
    vwire metal3 $gate_bias 51.85 [expr {$y + 24}]
    vwire metal3 $cas_bias 50.85 [expr {$y + 24}]
    via via2 $gate_bias 52.0
    via via2 $cas_bias 51.0
    vwire metal3 $supply 49.5 [expr {$y + 24}] 1.0
    for {set k 0} {$k < 4} {incr k} {
        set top [expr {$y - $k * $element_pitch}]
        element $x $top [lindex $taps $k]
        via via1 [expr {$x + 14}] [expr {$top - 6.82}]
        vwire metal2 [expr {$x + 14}] [expr {$top - 7.8}] [expr {$top - 6.82}]
        hwire metal2 [expr {$x + 14}] $gate_bias [expr {$top - 7.8}]
        via via2 $gate_bias [expr {$top - 7.8}]
        via via1 [expr {$x + 30}] [expr {$top - 6.82}]
        hwire metal2 [expr {$x + 30}] $cas_bias [expr {$top - 6.82}]
        via via2 $cas_bias [expr {$top - 6.82}]
        via via1 [expr {$x + 34.5}] [expr {$top - 3.0}]
        hwire metal2 [expr {$x + 34.5}] $supply [expr {$top - 3.0}]
        via via2 $supply [expr {$top - 3.0}]
        if {$k < 3} {
            set link [expr {$top - 9.4}]
            vwire metal3 [expr {$x + 53.19}] $link [expr {$top + 21.0}]
            hwire metal3 [expr {$x + 2.81}] [expr {$x + 53.19}] $link
            vwire metal3 [expr {$x + 2.81}] [expr {$link - 13.4 + 9.4 - 0.15}] $link
        }
    }
}

set chain_y 166
set chain_p_x 90
set chain_m_x 190

# Hold capacitors, 0.5 pF from each inner node of a chain: each over the box of the element
# below its node, its bottom plate up to the node's link, its top plate out on TopMetal1
proc holds {x y} {
    global element_pitch
    set hold_w 18
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $hold_w l $hold_w doports 0]
    set edge [expr {$hold_w / 2.0 + 0.3}]
    for {set k 1} {$k < 4} {incr k} {
        set top [expr {$y - $k * $element_pitch}]
        set cx [expr {$x + 40.0}]
        set cy [expr {$top + 12.0}]
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        via via4 $cx [expr {$cy + $edge}]
        vwire m4 $cx [expr {$cy + $edge}] [expr {$top + 25.0}] 0.5
        via via3 $cx [expr {$top + 25.0}]
    }
}

chain $chain_p_x $chain_y {vcm vcm vcm vcm}
chain $chain_m_x $chain_y {tap1 tap3 tap5 tap7}
holds $chain_p_x $chain_y
holds $chain_m_x $chain_y

# The input chain's holds on vcm
set hold_x [expr {$chain_p_x + 40.0}]
vwire m6 $hold_x [expr {$chain_y - 3 * $element_pitch + 12.0}] [expr {$chain_y - $element_pitch + 12.0}] 2.0
hwire m6 $hold_x 156.4 [expr {$chain_y - 2 * $element_pitch + 12.0}] 2.0
rect m5 154.6 [expr {$chain_y - 2 * $element_pitch + 11.1}] 156.4 [expr {$chain_y - 2 * $element_pitch + 12.9}]
top_via1 155.5 [expr {$chain_y - 2 * $element_pitch + 12.0}]
via via4 155.5 [expr {$chain_y - 2 * $element_pitch + 12.0}]

# Input-node switch in a 6 x 7 um box, the body tied to the right-hand terminal and the
# gate contact at the bottom. The netlist's 4 x 5 um box has no room for the tie.
proc input_switch {x y body} {
    isolbox $x $y 6 7 vdd $body
    device sg13_hv_nmos 2.5 0.45 1 [expr {$x + 2.3}] [expr {$y + 3.85}] 0 1
    tap hvp [expr {$x + 3.6}] [expr {$y + 2.0}] [expr {$x + 4.2}] [expr {$y + 5.0}]
    hwire metal1 [expr {$x + 2.715}] [expr {$x + 3.9}] [expr {$y + 4.6}] 0.26
    via via1 [expr {$x + 2.3}] [expr {$y + 2.38}]
    via via1 [expr {$x + 5.45}] [expr {$y + 3.5}]
}

# Switch row: S_p beside the input chain, the T (two outer halves and S_m) beside the feedback
# chain
set switch_y 182.5
set sp_x 81.4
set sm_x 181.4
set tee_x {164.2 172.8}

proc switch_row {} {
    global switch_y sp_x sm_x tee_x chain_p_x chain_m_x chain_y array_y pitch bus_gap
    set xp_y [expr {$array_y - $pitch - 6.35 - $bus_gap}]
    set xm_y [expr {$xp_y - 3.5}]
    set strip [expr {$switch_y + 4.6}]
    set a_y [expr {$chain_y + 21.0}]

    input_switch $sp_x $switch_y vcm
    input_switch $sm_x $switch_y tee
    foreach x $tee_x {
        input_switch $x $switch_y tee
    }

    # xp and xm down on Metal5 from their buses straight onto the switches' and chains' ends,
    # which keeps them high over the wells on vcm and the taps
    foreach x [list [expr {$sp_x + 1.885}] [expr {$chain_p_x + 2.81}]] y [list $strip $a_y] from {1 3} {
        stack $x $y $from 5
        vwire m5 $x $y $xp_y 0.5
    }
    hwire m5 [expr {$sp_x + 1.5}] [expr {[unit_x 0] - 3.0}] $xp_y 2.0
    foreach x [list [expr {$sm_x + 1.885}] [expr {$chain_m_x + 2.81}]] y [list $strip $a_y] from {1 3} {
        stack $x $y $from 5
        vwire m5 $x $y $xm_y 0.5
        via via4 $x $xm_y
    }

    # tee over the boxes on Metal2, fb from the outer halves on Metal3
    set tee_y [expr {$switch_y + 8.5}]
    set fb_y [expr {$switch_y + 10.0}]
    foreach x [list {*}$tee_x $sm_x] {
        via via1 [expr {$x + 2.715}] $strip
        vwire metal2 [expr {$x + 2.715}] $strip $tee_y
    }
    hwire metal2 158.26 [expr {$sm_x + 2.865}] $tee_y
    foreach x $tee_x {
        stack [expr {$x + 1.885}] $strip 1 3
        vwire metal3 [expr {$x + 1.885}] $strip $fb_y
    }
    hwire metal3 162.0 [expr {[lindex $tee_x 1] + 2.035}] $fb_y
}

switch_row

# Street between the drive and the chains: bias lines on Metal2, fb on Metal4, vcm on Metal5
set street {gate_bias 52.0 cas_bias 51.0 fb 49.0 vcm 46.0 close_in 44.0 close_late 43.0}
set vcm_left 70.0
set middle {vcm 155.5 tee_hold 157.5 close_in 160.0 fb 161.5 close_late 163.0}

proc teraohm_wiring {} {
    global chain_p_x chain_m_x chain_y element_pitch sp_x sm_x tee_x switch_y street vcm_left middle
    set vcm_x [dict get $middle vcm]

    # input chain: every tie and the far end on vcm
    for {set k 0} {$k < 4} {incr k} {
        set tie_y [expr {$chain_y - $k * $element_pitch + 12.0}]
        hwire metal2 [expr {$chain_p_x + 55.45}] $vcm_x $tie_y
        stack $vcm_x $tie_y 2 4
    }
    set end_y [expr {$chain_y - 3 * $element_pitch + 21.0}]
    stack [expr {$chain_p_x + 53.19}] $end_y 3 4
    hwire m4 [expr {$chain_p_x + 53.19}] $vcm_x $end_y
    vwire m4 $vcm_x [dict get $street vcm] 187.2 0.5
    via via4 $vcm_x [dict get $street vcm]

    # feedback chain's far end on fb, down the right of its bias lines
    set fb_x [expr {$chain_m_x + 64.5}]
    stack [expr {$chain_m_x + 53.19}] $end_y 3 4
    hwire m4 [expr {$chain_m_x + 53.19}] $fb_x $end_y
    vwire m4 $fb_x [dict get $street fb] $end_y
    hwire m4 [dict get $middle fb] $fb_x [dict get $street fb] 0.5

    # S_p's body and source out to the left on vcm, its gate below them
    set tie_x [expr {$sp_x + 3.9}]
    set gate_y [expr {$switch_y + 2.38}]
    via via1 $tie_x [expr {$switch_y + 2.4}]
    vwire metal2 $tie_x 180.5 [expr {$switch_y + 2.4}]
    via via2 $tie_x 180.5
    hwire metal3 $vcm_left $tie_x 180.5
    stack $vcm_left 180.5 3 5
    vwire metal2 [expr {$sp_x + 2.3}] 179.5 $gate_y
    hwire metal2 73.0 [expr {$sp_x + 2.3}] 179.5
    via via2 73.0 179.5
    vwire metal3 73.0 [dict get $street close_in] 179.5
    via via2 73.0 [dict get $street close_in]

    # S_m on close_in, the outer halves on close_late, down the middle
    set close_in_x [dict get $middle close_in]
    vwire metal2 [expr {$sm_x + 2.3}] 179.5 $gate_y
    via via2 [expr {$sm_x + 2.3}] 179.5
    hwire metal3 $close_in_x [expr {$sm_x + 2.3}] 179.5
    vwire metal3 $close_in_x [dict get $street close_in] 179.5
    via via2 $close_in_x [dict get $street close_in]
    set close_late_x [dict get $middle close_late]
    foreach x $tee_x {
        vwire metal2 [expr {$x + 2.3}] 178.0 $gate_y
        via via2 [expr {$x + 2.3}] 178.0
    }
    hwire metal3 $close_late_x [expr {[lindex $tee_x end] + 2.3}] 178.0
    vwire metal3 $close_late_x [dict get $street close_late] 178.0
    via via2 $close_late_x [dict get $street close_late]
    foreach {net y} {close_in 44.0 close_late 43.0} {
        hwire metal2 73.0 $close_late_x $y
    }

    # fb from the outer halves down the middle
    set fb_x [dict get $middle fb]
    stack $fb_x [expr {$switch_y + 10.0}] 3 4
    hwire metal3 $fb_x 162.0 [expr {$switch_y + 10.0}]
    vwire m4 $fb_x [dict get $street fb] [expr {$switch_y + 10.0}] 0.5

    # the T's middle held on vcm
    channel teehold 157.0 185.0 {tee vcm tee_hold} {} [list {sg13_lv_nmos 0.5 0.13 1 {vcm tee} tee_hold}]
    global track
    vwire metal2 158.41 $track(teehold,tee) [expr {$switch_y + 8.5}] 0.26
    hwire metal3 $vcm_x $track(teehold,left) $track(teehold,vcm)
    via via3 $vcm_x $track(teehold,vcm)
    via via3 [dict get $middle tee_hold] $track(teehold,tee_hold)

    # vcm down the left
    vwire m5 $vcm_left [dict get $street vcm] 180.5 2.0
    hwire m5 $vcm_left $vcm_x [dict get $street vcm] 2.0
}

teraohm_wiring

# Tap string: eight rhigh bars joined in pairs at their ends, the taps at the top and out to
# the feedback chain's ties on Metal3, vcm and the follower's output at the bottom
set string_x 262.0
set string_y 104.0

proc tap_string {} {
    global string_x string_y chain_m_x chain_y element_pitch track
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 170 guard 0 bar 0 vias 0 doports 0]
    set top [expr {$string_y + 85.24}]
    set bottom [expr {$string_y - 85.24}]
    for {set i 0} {$i < 8} {incr i} {
        getcell $cell child 0 0 parent [expr {$string_x + 2 * $i}]um ${string_y}um
    }
    for {set i 0} {$i < 8} {incr i 2} {
        hwire metal1 [expr {$string_x + 2 * $i - 0.23}] [expr {$string_x + 2 * $i + 2.23}] $top 0.29
    }
    for {set i 1} {$i < 7} {incr i 2} {
        hwire metal1 [expr {$string_x + 2 * $i - 0.23}] [expr {$string_x + 2 * $i + 2.23}] $bottom 0.29
    }
    # hold2, hold4 and hold6 from the bottom jumpers on TopMetal2, then over on TopMetal1
    set hold_x [expr {$chain_m_x + 40.0}]
    for {set k 1} {$k < 4} {incr k} {
        set jumper [expr {$string_x + 4 * $k - 1}]
        set cap_y [expr {$chain_y - $k * $element_pitch + 12.0}]
        up_to $jumper $bottom 6
        top_via2 $jumper $bottom
        vwire m7 $jumper [expr {$bottom - 1.0}] [expr {$cap_y + 1.0}] 2.0
        top_via2 $jumper $cap_y
        hwire m6 $hold_x [expr {$jumper + 0.85}] $cap_y 2.0
        label_port hold[expr {2 * $k}] m6 [expr {$jumper - 2.0}] $cap_y
    }

    for {set k 0} {$k < 4} {incr k} {
        set jumper [expr {$string_x + 4 * $k + 1}]
        set line [expr {259.0 - $k}]
        set y [expr {$top + 1.4 + 0.8 * $k}]
        set tie [expr {$chain_y - $k * $element_pitch + 12.0}]
        via via1 $jumper $top
        vwire metal2 $jumper $top $y
        hwire metal2 $line $jumper $y
        via via2 $line $y
        vwire metal3 $line $tie $y
        via via2 $line $tie
        hwire metal2 [expr {$chain_m_x + 55.45}] $line $tie
    }
}

tap_string

# Follower of fb for the string's top: pair in its own well on tail, then the loads, the sink
# and the sources on one channel, and the 2 pF compensation capacitor
set follower_x 285.0
set follower_y 16.0

proc follower {} {
    global follower_x follower_y track
    set p sg13_lv_pmos
    set n sg13_lv_nmos
    channel follower $follower_x $follower_y {ib_fb tail top x1 x2} [list \
        [list $p 1 8 1 {vdd ib_fb} ib_fb] \
        [list $p 1 8 1 {vdd tail} ib_fb] \
        [list $p 1 8 1 {vdd top} ib_fb] \
        [list $p 1 8 1 {top vdd} ib_fb] \
        [list $p 1 8 1 {vdd top} ib_fb]] [list \
        [list $n 2 32 1 {vss x1} x1] \
        [list $n 2 32 1 {x2 vss} x1] \
        [list $n 6 32 2 {vss top vss} x2]]
    channel pair $follower_x [expr {$follower_y + 30}] {x1 x2 top fb} [list \
        [list $p 8 8 2 {tail x1 tail} top] \
        [list $p 8 8 2 {tail x2 tail} fb]] {} lv tail
}

follower

# Follower's stages joined, the string's ends, the capacitor and fb
proc follower_wiring {} {
    global follower_x follower_y track string_x string_y
    set p_rail $track(pair,rail_tail)
    stack 287.0 $p_rail 1 4
    vwire m4 287.0 $track(follower,tail) $p_rail 0.5
    via via3 287.0 $track(follower,tail)
    foreach {net x} {x1 289.0 x2 291.0 top 293.0} {
        vwire m4 $x $track(follower,$net) $track(pair,$net) 0.5
        via via3 $x $track(follower,$net)
        via via3 $x $track(pair,$net)
    }

    # string ends: vcm on bar 0, the follower's output on bar 7
    set bottom [expr {$string_y - 85.24}]
    stack [expr {$string_x + 14}] $track(follower,top) 1 3
    hwire metal3 [expr {$string_x + 14}] $track(follower,left) $track(follower,top)
    stack $string_x $bottom 1 4
    vwire m4 $string_x $bottom 46.0 0.5
    via via4 $string_x 46.0

    # 2 pF from the output to the second stage's input
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 doports 0]
    set cx 345.0
    set cy 66.0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    rect m6 [expr {$cx - 19.0}] [expr {$cy - 1.0}] [expr {$cx - 17.0}] [expr {$cy + 1.0}]
    rect m6 [expr {$cx - 23.0}] [expr {$cy - 1.0}] [expr {$cx - 19.0}] [expr {$cy + 1.0}]
    top_via1 [expr {$cx - 21.5}] $cy
    rect m5 [expr {$cx - 22.4}] [expr {$cy - 0.9}] [expr {$cx - 20.6}] [expr {$cy + 0.9}]
    via via4 [expr {$cx - 21.5}] $cy
    vwire m4 [expr {$cx - 21.5}] $track(follower,top) $cy 0.5
    via via3 [expr {$cx - 21.5}] $track(follower,top)
    via via4 $cx [expr {$cy - 18.3}]
    vwire m4 $cx $track(follower,x2) [expr {$cy - 18.3}] 0.5
    via via3 $cx $track(follower,x2)

    # fb into the pair
    hwire metal3 282.0 $track(pair,left) $track(pair,fb)
    via via3 282.0 $track(pair,fb)
    vwire m4 282.0 49.0 $track(pair,fb) 0.5
}

follower_wiring

# Replica servo: the replica's 64 fingers in 32 rows of two on their own tap rails, the rest
# on one channel, and the 0.5 pF capacitor on the replica's drain
set servo_x 300.0
set servo_y 100.0
set replica_y 124.0

proc servo {} {
    global servo_x servo_y replica_y track
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    channel servo $servo_x $servo_y {ib_pr drain src servo_gate gate_bias cas_bias} [list \
        [list $p 2 20 1 {vdd ib_pr} ib_pr] \
        [list $p 2 20 1 {vdd drain} ib_pr] \
        [list $p 2 20 1 {vdd src} gate_bias] \
        [list $p 2 1 1 {src servo_gate} cas_bias] \
        [list $p 2 20 1 {vdd gate_bias} gate_bias] \
        [list $p 0.3 20 1 {vdd cas_bias} cas_bias]] [list \
        [list $n 10 1 2 {vss servo_gate vss} servo_gate] \
        [list $n 0.3 10 1 {vss gate_bias} drain] \
        [list $n 0.3 10 1 {vss cas_bias} drain]] hv

    # replica rows: gate bars up to Metal4 at the left, drains on Metal2 over each row to
    # Metal4 at the right, the rails joined on Metal1 at the right end
    set x [expr {$servo_x + 51.0}]
    set left [expr {$x - 50.9}]
    set right [expr {$x + 50.9}]
    for {set row 0} {$row < 32} {incr row} {
        set y [expr {$replica_y + 2.4 * $row}]
        device $n 0.5 50 2 $x $y 1 0
        tap_rail hvp [expr {$left + 0.2}] [expr {$right + 1.4}] [expr {$y - 1.1}]
        foreach j {0 2} {
            vwire metal1 [strip_x $x 50 2 $j] [expr {$y - 1.1}] [expr {$y - 0.18}] 0.26
        }
        set drain [strip_x $x 50 2 1]
        via via1 $drain $y
        hwire metal2 $drain [expr {$right + 2.5}] $y
        stack [expr {$right + 2.5}] $y 2 4
        rect metal1 [expr {[gate_x $x 50 2 0] - 24.98}] [expr {$y + 0.39}] \
            [expr {[gate_x $x 50 2 1] + 24.98}] [expr {$y + 0.55}]
        hwire metal1 [expr {$left - 1.5}] [expr {[gate_x $x 50 2 0] - 24.0}] [expr {$y + 0.47}] 0.16
        stack [expr {$left - 1.5}] [expr {$y + 0.47}] 1 4
    }
    set top [expr {$replica_y + 2.4 * 31 + 0.6}]
    vwire metal1 [expr {$right + 1.1}] [expr {$replica_y - 1.4}] [expr {$top - 0.6 - 0.8}]
    vwire m4 [expr {$right + 2.5}] $track(servo,drain) $top 0.5
    vwire m4 [expr {$left - 1.5}] $track(servo,servo_gate) $top 0.5
    via via3 [expr {$right + 2.5}] $track(servo,drain)
    via via3 [expr {$left - 1.5}] $track(servo,servo_gate)
    hwire metal3 [expr {$left - 1.5}] $track(servo,left) $track(servo,servo_gate)

    # drain pole capacitor, top plate on vss
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 doports 0]
    set cx [expr {$right + 16.0}]
    set cy [expr {$replica_y + 20.0}]
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    via via4 [expr {$cx - 9.3}] $cy
    hwire m4 [expr {$right + 2.5}] [expr {$cx - 9.3}] $cy 0.5

    # bias lines out to the left, the control current's port
    hwire metal3 281.0 $track(servo,left) $track(servo,gate_bias)
    hwire metal3 280.0 $track(servo,left) $track(servo,cas_bias)
    label_port ib_pr metal3 [expr {$track(servo,left) + 0.3}] $track(servo,ib_pr)
    set track(servo,vss_x) [expr {$right + 1.1}]
    set track(servo,cap_x) $cx
    set track(servo,cap_y) $cy
}

servo

# Settle-follower load: six 40 um units, vcm on the top plates and load on the bottom ones
set load_x 320.0
set load_y 230.0

proc settle_load {} {
    global load_x load_y
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40 doports 0]
    set step 41.8
    for {set column 0} {$column < 3} {incr column} {
        for {set row 0} {$row < 2} {incr row} {
            set x [expr {$load_x + $column * $step}]
            set y [expr {$load_y + $row * $step}]
            getcell $cell child 0 0 parent ${x}um ${y}um
            if {$column < 2} {
                rect m6 [expr {$x + 19}] [expr {$y - 1}] [expr {$x + $step - 19}] [expr {$y + 1}]
                rect m5 [expr {$x + 19}] [expr {$y - 1}] [expr {$x + $step - 19}] [expr {$y + 1}]
            }
            if {$row == 0} {
                rect m6 [expr {$x - 1}] [expr {$y + 19}] [expr {$x + 1}] [expr {$y + $step - 19}]
                rect m5 [expr {$x - 1}] [expr {$y + 19}] [expr {$x + 1}] [expr {$y + $step - 19}]
            }
        }
    }
}

settle_load

# Switch drive, loop switches and settle-load switches on one channel
set drive_x 90
set drive_y 10
set drive_nets {settle settle_b settle_buf run run_b run_buf rst_out rst_b rst_buf close_in
    close_late_b close_late hold_mid tee_hold load_mid load_hold nand_mid load_r load fb vcm out}

proc drive {} {
    global drive_x drive_y drive_nets
    set p sg13_lv_pmos
    set n sg13_lv_nmos
    channel drive $drive_x $drive_y $drive_nets [list \
        [list $p 1 0.13 1 {vdd settle_b} settle] \
        [list $p 1 0.13 1 {vdd settle_buf} settle_b] \
        [list $p 1 0.13 1 {vdd close_in} run] \
        [list $p 1 0.13 1 {close_in vdd} settle_b] \
        [list $p 1 0.13 1 {vdd run_b} run] \
        [list $p 1 0.13 1 {vdd run_buf} run_b] \
        [list $p 1 0.13 1 {vdd rst_b} rst_out] \
        [list $p 1 0.13 1 {vdd rst_buf} rst_b] \
        [list $p 0.5 2 1 {vdd close_late_b} close_in] \
        [list $p 0.5 2 1 {vdd close_late} close_late_b] \
        [list $p 1 0.13 1 {vdd hold_mid} close_in] \
        [list $p 1 0.13 1 {hold_mid tee_hold} close_late] \
        [list $p 1 0.13 1 {vdd load_mid} settle] \
        [list $p 1 0.13 1 {load_mid load_hold} settle_buf] \
        [list $p 0.3 0.13 1 {load load_r} settle_b]] [list \
        [list $n 0.5 0.13 1 {vss settle_b} settle] \
        [list $n 0.5 0.13 1 {vss settle_buf} settle_b] \
        [list $n 1 0.13 1 {nand_mid close_in} run] \
        [list $n 1 0.13 1 {vss nand_mid} settle_b] \
        [list $n 0.5 0.13 1 {vss run_b} run] \
        [list $n 0.5 0.13 1 {vss run_buf} run_b] \
        [list $n 0.5 0.13 1 {vss rst_b} rst_out] \
        [list $n 0.5 0.13 1 {vss rst_buf} rst_b] \
        [list $n 0.5 4 1 {vss close_late_b} close_in] \
        [list $n 0.5 4 1 {vss close_late} close_late_b] \
        [list $n 0.5 0.13 1 {vss tee_hold} close_in] \
        [list $n 0.5 0.13 1 {tee_hold vss} close_late] \
        [list $n 0.5 0.13 1 {vss load_hold} settle] \
        [list $n 0.5 0.13 1 {load_hold vss} settle_buf] \
        [list $n 0.3 0.13 1 {load load_r} settle_buf] \
        [list $n 0.3 0.13 1 {vcm load} load_hold] \
        [list $n 2 0.13 1 {vcm fb} run_b] \
        [list $n 2 0.13 1 {out fb} run_buf] \
        [list $n 2 0.13 1 {vcm out} rst_buf]]
}

drive

# The drive's nets from the middle column and the street, the load resistor beside the
# drive, and the load's route to the capacitors
proc drive_wiring {} {
    global track middle street load_x load_y
    foreach net {vcm fb} {
        set x [dict get $middle $net]
        vwire m4 $x $track(drive,$net) [dict get $street $net] 0.5
        via via3 $x $track(drive,$net)
    }
    set hold_x [dict get $middle tee_hold]
    vwire m4 $hold_x $track(drive,tee_hold) $track(teehold,tee_hold) 0.5
    via via3 $hold_x $track(drive,tee_hold)
    foreach {net x} {close_in 165.0 close_late 167.0} {
        hwire metal2 73.0 $x [dict get $street $net]
        stack $x [dict get $street $net] 2 4
        vwire m4 $x $track(drive,$net) [dict get $street $net] 0.5
        via via3 $x $track(drive,$net)
    }

    # rhigh 0.5/40 from out to load_r
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 40 guard 0 bar 0 vias 0 doports 0]
    set rx 186.0
    set ry 25.0
    getcell $cell child 0 0 parent ${rx}um ${ry}um
    set right $track(drive,right)
    hwire metal3 $right $rx $track(drive,out)
    vwire metal3 $rx $track(drive,out) [expr {$ry + 20.24}]
    stack $rx [expr {$ry + 20.24}] 1 3
    hwire metal3 $right 184.0 $track(drive,load_r)
    vwire metal3 184.0 [expr {$ry - 20.24}] $track(drive,load_r)
    hwire metal3 184.0 $rx [expr {$ry - 20.24}]
    stack $rx [expr {$ry - 20.24}] 1 3

    # load over to the capacitors on Metal5
    hwire metal3 $right 188.0 $track(drive,load)
    via via3 188.0 $track(drive,load)
    vwire m4 188.0 $track(drive,load) 40.0 0.5
    via via4 188.0 40.0
    hwire m5 188.0 296.0 40.0 1.0
    vwire m5 296.0 40.0 [expr {$load_y - 19.0}] 1.0
    hwire m5 296.0 [expr {$load_x - 19.0}] [expr {$load_y - 19.5}] 1.0
}

drive_wiring

# Cf's top plates: vcm over the array to the left and down to the street, fb to the right
# and down to the street; vcm also up to the settle load on TopMetal1
proc top_routes {} {
    global array_rows cf_route track_route load_x load_y vcm_left street middle
    set y [expr {[unit_y $array_rows] + 5.55 + 4.0 + 9.0 + 6.0}]
    set vcm_x [expr {[unit_x [dict get $cf_route p]] + $track_route}]
    set fb_x [expr {[unit_x [dict get $cf_route m]] + $track_route}]
    hwire m6 [expr {$vcm_left - 1.0}] [expr {$vcm_x + 1.0}] $y 2.0
    top_via1 $vcm_left $y
    vwire m5 $vcm_left 180.5 $y 2.0
    hwire m6 [expr {$fb_x - 1.0}] 282.0 $y 2.0
    vwire m6 281.0 [dict get $street fb] $y 2.0
    top_via1 281.0 [dict get $street fb]
    rect m5 280.5 [expr {[dict get $street fb] - 0.5}] 281.5 [expr {[dict get $street fb] + 0.5}]
    via via4 281.0 [dict get $street fb]
    hwire m4 [dict get $middle fb] 282.0 [dict get $street fb] 0.5

    set vcm_y [dict get $street vcm]
    hwire m5 $vcm_left 293.0 $vcm_y 2.0
    top_via1 292.0 $vcm_y
    vwire m6 292.0 $vcm_y $load_y 2.0
    hwire m6 291.0 [expr {$load_x - 19.0}] $load_y 2.0
}

top_routes

# Street bias lines from the servo to both chains
hwire metal2 148.0 281.0 52.0
hwire metal2 150.0 280.0 51.0
via via2 281.0 52.0
via via2 280.0 51.0
vwire metal3 281.0 52.0 $track(servo,gate_bias)
vwire metal3 280.0 51.0 $track(servo,cas_bias)

# Supplies: vss on TopMetal1 and vdd on TopMetal2 along the bottom, each rail stacked up to
# its own top metal
set vss_y -3.0
set vdd_y -8.0

proc supplies {} {
    global track vss_y vdd_y chain_p_x chain_m_x sp_x sm_x tee_x switch_y
    hwire m6 60.0 470.0 $vss_y 3.0
    hwire m7 60.0 470.0 $vdd_y 3.0
    label_port vss m6 62.0 $vss_y
    label_port vdd m7 62.0 $vdd_y

    # vss: drive, follower and servo rails, the replica's rails, the T's hold switch, the
    # dummy ring
    foreach {x y} [list 95.0 $track(drive,rail_vss) 340.0 $track(follower,rail_vss) \
            [expr {$track(servo,right) - 1.0}] $track(servo,rail_vss) \
            $track(servo,vss_x) [expr {$::replica_y - 1.1}] 159.0 $track(teehold,rail_vss)] {
        up_to $x $y 6
        vwire m6 $x $vss_y $y 1.7
    }
    vwire m6 $track(servo,vss_x) [expr {$::replica_y - 1.1}] [expr {$track(servo,cap_y) + 0.85}] 1.7
    hwire m6 $track(servo,vss_x) [expr {$track(servo,cap_x) - 8.0}] $track(servo,cap_y) 1.7
    set ring_x 76.0
    set ring_y [unit_y -1]
    top_via1 [unit_x -1] [expr {$ring_y + 6.65}]
    vwire m6 $ring_x $vss_y [expr {$ring_y + 0.85}] 1.7
    hwire m6 $ring_x [unit_x -1] $ring_y 1.7

    # vdd: drive, follower and servo rails, the chains' supply lines, the switches' wells
    foreach {x y} [list 100.0 $track(drive,rail_vdd) 300.0 $track(follower,rail_vdd) \
            [expr {$track(servo,left) + 10.0}] $track(servo,rail_vdd)] {
        up_to $x $y 7
        vwire m7 $x $vdd_y $y 2.0
    }
    foreach x [list [expr {$chain_p_x + 62.5}] [expr {$chain_m_x + 62.5}]] {
        stack $x 50.0 3 5
        rect m5 [expr {$x - 0.9}] 49.1 [expr {$x + 0.9}] 50.9
        top_via1 $x 50.0
        top_via2 $x 50.0
        vwire m7 $x $vdd_y [expr {$switch_y - 0.5}] 2.0
    }
    foreach x [list $sp_x {*}$tee_x $sm_x] {
        set wx [expr {$x + 5.45}]
        rect metal2 [expr {$wx - 0.25}] [expr {$switch_y + 3.2}] [expr {$wx + 0.25}] [expr {$switch_y + 3.8}]
        stack $wx [expr {$switch_y + 3.5}] 2 5
        rect m5 [expr {$wx - 0.9}] [expr {$switch_y + 2.6}] [expr {$wx + 0.9}] [expr {$switch_y + 4.4}]
        top_via1 $wx [expr {$switch_y + 3.5}]
        top_via2 $wx [expr {$switch_y + 3.5}]
        vwire m7 $wx [expr {$switch_y - 1.5}] [expr {$switch_y + 4.45}] 2.0
    }
    hwire m7 [expr {$sp_x + 4.45}] [expr {$sm_x + 6.45}] [expr {$switch_y - 1.5}] 2.0
}

supplies

# Ports
label_port vcm m5 [expr {$vcm_left + 2.0}] [dict get $street vcm]
label_port out metal3 [expr {$track(drive,left) + 0.3}] $track(drive,out)
foreach net {run settle rst_out} {
    label_port $net metal3 [expr {$track(drive,left) + 0.3}] $track(drive,$net)
}
label_port ib_fb metal3 [expr {$track(follower,left) + 0.3}] $track(follower,ib_fb)
label_port xp m5 [expr {[unit_x 0] - 3.0}] [expr {[unit_y -1] - 6.35 - $bus_gap}]
label_port xm m4 [expr {[unit_x 0] - 3.0}] [expr {[unit_y -1] - 6.35 - $bus_gap - 3.5}]

# Names for the nets that the isolboxes sit on
for {set k 0} {$k < 4} {incr k} {
    label_port tap[expr {2 * $k + 1}] metal3 [expr {259.0 - $k}] [expr {$chain_y - $k * $element_pitch + 14.0}]
}
label_port tee metal2 [expr {$sm_x + 1.0}] [expr {$switch_y + 8.5}]

# Names for the chains' inner nodes, which the benches' operating-point aids reach
foreach {x side} [list $chain_p_x p $chain_m_x m] {
    for {set k 0} {$k < 3} {incr k} {
        label_port pr_${side}[expr {$k + 1}] metal3 [expr {$x + 20.0}] \
            [expr {$chain_y - $k * $element_pitch - 9.4}]
    }
}

select top cell
gds write feedback.gds

# Magic writes rhigh without its nSD and EXTBlock layers, so add them to the GDS with
# KLayout's Python module, from the interpreter that the rules use
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(number, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
bodies = region(128, 0)
implant = region(14, 0).interacting(bodies)
top.shapes(layout.layer(7, 0)).insert(implant)
top.shapes(layout.layer(111, 0)).insert(region(5, 0).interacting(bodies).sized(180))
layout.write(sys.argv[1])
} feedback.gds

# Netlist for simulation: Magic's extraction with capacitance, and a line for each isolbox,
# which Magic has no device for, on the nets labelled at its tub and well. The layout is
# flattened first, so the devices in an isolbox find its p-well.
flatten feedback_flat
load feedback_flat
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o feedback_flat.spice
set file [open feedback_flat.spice]
set text [read $file]
close $file
set lines {}

# Magic gives each resistor's body a node of its own for its capacitance, which has no DC
# path, so tie such nodes to vss through 1e15 Ohm, much as signoff does for its extractions.
set wired {}
foreach line [split $text \n] {
    if {[string match {X*} $line]} {
        foreach node [lrange $line 1 end-1] {
            if {![string match *=* $node]} {
                dict set wired $node 1
            }
        }
    }
}
foreach port {vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr} {
    dict set wired $port 1
}
set loose {}
foreach line [split $text \n] {
    if {[string match {C*} $line]} {
        foreach node [lrange $line 1 2] {
            if {![dict exists $wired $node] && $node ni $loose} {
                lappend loose $node
            }
        }
    }
}
set n 0
foreach node $loose {
    lappend lines "Rfloat$n $node vss 1e15"
    incr n
}

set n 0
foreach box $boxes {
    lassign $box tub well l w
    lappend lines "Xisolbox$n $tub $well vss isolbox l=${l}u w=${w}u"
    incr n
}
regsub {\.subckt feedback_flat[^\n]*} $text ".subckt feedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr" text
regsub {\.ends feedback_flat} $text ".ends feedback" text
set at [string last ".ends" $text]
set text "[string range $text 0 [expr {$at - 1}]][join $lines \n]\n[string range $text $at end]"
set file [open feedback_extracted.spice w]
puts -nonewline $file $text
close $file

# The same without the wiring and the shorted dummies, for a comparison with the schematic
# by netgen
set file [open feedback_lvs.spice w]
foreach line [split $text \n] {
    if {![regexp {^(C|Rfloat)} $line] && ![regexp {^X\S+ (\S+) \1 cap_cmim} $line]} {
        puts $file $line
    }
}
close $file
quit -noprompt
