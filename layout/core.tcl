# orpecgamp core (OTA and trim DAC), drawn from the kit's Magic device generators

# Input quad T1 T3, thick-oxide PMOS, 16 fingers a device
set quad_w 25
set quad_l 1
set quad_fingers 16
set quad_dummy_w 2
set quad_row 14.8

# Loads and mirrors T2 T4 T6 T8, four fingers a device in units of two
set load_w 26.25
set load_l 21
set load_units {T2 T4 T6 T8 T8 T6 T4 T2}

# Trim DAC: 16 diode units (D), bits 4 to 0 and the half-step unit (h), point-symmetric
# about the centre of an 8 x 6 array, inside a ring of dummies
set unit_w 1.5
set unit_l 12
set dac_map {
    D4D4D4
    4D4D4D
    D32234
    43013D
    D31h34
    43223D
    D4D4D4
    4D4D4D
}
set dac_pitch_x 13.7
set dac_pitch_y 3.2

# Steering switches and code inverters, a slice a bit
set switch_w 1
set switch_l 0.5
set inverter_p_w 0.6
set inverter_n_w 0.3
set inverter_l 0.5
set slice_bits {4 3 2 1 0 h}
set slice_pitch 6

# PMOS mirror T5 T7, thick oxide, units of two fingers in two rows
set mirror_w 19.5
set mirror_l 10.4
set mirror_units {{T5 T7 T7 T5} {T7 T5 T5 T7}}

# Tail copies T11, six units of two fingers, the diode T11d among them
set tail_w 5
set tail_l 2
set tail_units {T11a T11b T11d T11c T11e T11f}

# Cascodes T6c T10 and T5c T9, one generator cell a unit
set ncas_w 5
set ncas_l 2
set ncas_units {T6c T10 T10 T6c}
set pcas_w 5
set pcas_l 1
set pcas_units {T5c T9 T9 T5c}

# Cascode bias T17 T12 T15
set bias_p_w 1
set bias_p_l 20
set bias_n_w 0.5
set bias_n_l 4.5

# Placement
set load_x 200
set load_y 22
set quad_x 30
set quad_y 80
set dac_x 160
set dac_y 97
set slice_x 224
set slice_y 84
set mirror_x 330
set mirror_y 92
set mirror_rows 12
set tail_x 80
set tail_y 62
set ncas_x 270
set cas_y 62
set ncas_pitch 6
set pcas_x 345
set pcas_pitch 3.6
set bias_x 364
set bias_y 52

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

# A via of one cut, with enclosure on both metals
proc via {layer x y} {
    rect $layer [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
}

# Stacked vias, with pads on the metals between them large enough for the area rule
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - 0.25}] [expr {$y - 0.155}] [expr {$x + 0.25}] [expr {$y + 0.155}]
        }
    }
}

# Taps: diffusion with a row of contacts 0.15 um inside its edges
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

# One generator cell with its channel centred on x y. The generator spaces gate and contact
# strips at l + 0.38, and it centres the whole cell, so a device with gate contacts on one
# side only is moved back by half the contact row (0.095 um).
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

# Joins a dummy finger's gate contact to its outer strip
proc tie_dummy {x l fingers i j y_strip y_pad1 y_pad2} {
    set strip [strip_x $x $l $fingers $j]
    set gate [gate_x $x $l $fingers $i]
    set pad [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {$strip - 0.13}] $y_strip [expr {$strip + 0.13}] $y_pad2
    rect metal1 $strip $y_pad1 [expr {$gate + ($gate > $strip ? $pad : -$pad)}] $y_pad2
}

cellname create core
load core

# Loads and mirrors: one row of 18 fingers, dummies at both ends, sources and dummies on the
# substrate taps below, drains and gates on Metal2 buses
set load_fingers [expr {2 * [llength $load_units] + 2}]
set load_bus_y [dict create trim_l -9 trim_r -4.5 n6 0 n8 4.5]
set load_gate_y [dict create trim_l 14.6 trim_r 15.6]
set load_drain [dict create T2 trim_l T4 trim_r T6 n6 T8 n8]
set load_gate [dict create T2 trim_l T4 trim_r T6 trim_l T8 trim_r]

proc loads {} {
    global load_w load_l load_units load_fingers load_x load_y load_bus_y load_gate_y \
        load_drain load_gate
    set x $load_x
    set y $load_y
    set l $load_l
    set n $load_fingers
    set strip_top [expr {$y + $load_w / 2.0 - 0.07}]
    set strip_bottom [expr {$y - $load_w / 2.0 + 0.07}]
    set pad_bottom [expr {$y + $load_w / 2.0 + 0.14}]
    set pad_top [expr {$y + $load_w / 2.0 + 0.30}]
    set pad [expr {$l / 2.0 - 0.02}]
    device sg13_hv_nmos $load_w $l $n $x $y 1 0

    # substrate ring, the bottom side also the vss rail
    set left [expr {[strip_x $x $l $n 0] - 2.1}]
    set right [expr {[strip_x $x $l $n $n] + 2.1}]
    set bottom [expr {$y - 14.6}]
    set top [expr {$y + 17.0}]
    tap_ring hvp $left $bottom $right $top

    # sources and dummy strips down to the rail
    for {set j 0} {$j <= $n} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $n} {
            set strip [strip_x $x $l $n $j]
            rect metal1 [expr {$strip - 0.13}] [expr {$bottom + 0.3}] [expr {$strip + 0.13}] $strip_bottom
        }
    }
    tie_dummy $x $l $n 0 0 $strip_top $pad_bottom $pad_top
    tie_dummy $x $l $n [expr {$n - 1}] $n $strip_top $pad_bottom $pad_top

    # drain and gate buses
    set bus_left [expr {[strip_x $x $l $n 0] - 0.5}]
    set bus_right [expr {[strip_x $x $l $n $n] + 0.5}]
    dict for {net offset} $load_bus_y {
        hwire metal2 $bus_left $bus_right [expr {$y + $offset}]
    }
    dict for {net offset} $load_gate_y {
        hwire metal2 $bus_left $bus_right [expr {$y + $offset}]
    }

    # units of two fingers around a shared drain
    set k 0
    foreach unit $load_units {
        set drain_x [strip_x $x $l $n [expr {2 * $k + 2}]]
        via via1 $drain_x [expr {$y + [dict get $load_bus_y [dict get $load_drain $unit]]}]
        set gate_y [expr {$y + [dict get $load_gate_y [dict get $load_gate $unit]]}]
        rect metal1 [expr {[gate_x $x $l $n [expr {2 * $k + 1}]] - $pad}] $pad_bottom \
            [expr {[gate_x $x $l $n [expr {2 * $k + 2}]] + $pad}] $pad_top
        vwire metal1 $drain_x $pad_bottom $gate_y 0.26
        via via1 $drain_x $gate_y
        incr k
    }

    # diode connections of T2 and T4 at the row ends
    foreach {net i} [list trim_l 0 trim_r [expr {$n - 1}]] {
        set jumper_x [gate_x $x $l $n $i]
        set y1 [expr {$y + [dict get $load_bus_y $net]}]
        set y2 [expr {$y + [dict get $load_gate_y $net]}]
        via via2 $jumper_x $y1
        via via2 $jumper_x $y2
        vwire metal3 $jumper_x $y1 $y2
    }
}

loads

# Input quad: T1a T3a over T3b T1b, a dummy finger at each row end and a dummy row above and
# below, all in one well on tail with its tap ring
proc quad {} {
    global quad_w quad_l quad_fingers quad_dummy_w quad_x quad_y quad_row
    set x $quad_x
    set y $quad_y
    set l $quad_l
    set n [expr {2 * $quad_fingers + 2}]
    set pad [expr {$l / 2.0 - 0.02}]
    set half_strip [expr {$quad_w / 2.0 - 0.07}]
    set pad_in [expr {$quad_w / 2.0 + 0.14}]
    set pad_out [expr {$quad_w / 2.0 + 0.30}]
    set dummy_y [expr {$quad_row + $quad_w / 2.0 + 0.30 + 1.0 + $quad_dummy_w / 2.0 + 0.30}]

    # well and tap ring
    set left [expr {[strip_x $x $l $n 0] - 2.1}]
    set right [expr {[strip_x $x $l $n $n] + 2.1}]
    set bottom [expr {$y - $dummy_y - 2.5}]
    set top [expr {$y + $dummy_y + 2.5}]
    rect nwell [expr {$left - 1.0}] [expr {$bottom - 1.0}] [expr {$right + 1.0}] [expr {$top + 1.0}]
    tap_ring hvn $left $bottom $right $top

    # A tap across the channel between the rows keeps the centre within 20 um of a tie (LU.a).
    tap_rail hvn $left $right $y

    # dummy rows, every terminal on one sheet of Metal1 joined to the ring
    foreach side {1 -1} {
        set dummy_row_y [expr {$y + $side * $dummy_y}]
        device sg13_hv_pmos $quad_dummy_w $l $n $x $dummy_row_y
        rect metal1 [expr {$left + 0.3}] [expr {$dummy_row_y - $quad_dummy_w / 2.0 - 0.30}] \
            [expr {$right - 0.3}] [expr {$dummy_row_y + $quad_dummy_w / 2.0 + 0.30}]
    }

    # main rows
    foreach offset [list $quad_row -$quad_row] {
        set row_y [expr {$y + $offset}]
        device sg13_hv_pmos $quad_w $l $n $x $row_y
        set tail_y [expr {$row_y + 6}]
        set drain_y [expr {$row_y - 6}]
        hwire metal2 [expr {$left + 0.3}] [expr {$right - 0.3}] $tail_y
        via via1 [expr {$left + 0.3}] $tail_y
        via via1 [expr {$right - 0.3}] $tail_y
        for {set j 0} {$j <= $n} {incr j} {
            set strip [strip_x $x $l $n $j]
            if {$j % 2 == 1 || $j == 0 || $j == $n} {
                via via1 $strip $tail_y
            } else {
                via via1 $strip $drain_y
            }
        }
        hwire metal2 [strip_x $x $l $n 2] [strip_x $x $l $n $quad_fingers] $drain_y
        hwire metal2 [strip_x $x $l $n [expr {$quad_fingers + 2}]] [strip_x $x $l $n [expr {$n - 2}]] $drain_y
        tie_dummy $x $l $n 0 0 [expr {$row_y + $half_strip}] [expr {$row_y + $pad_in}] [expr {$row_y + $pad_out}]
        tie_dummy $x $l $n [expr {$n - 1}] $n [expr {$row_y + $half_strip}] \
            [expr {$row_y + $pad_in}] [expr {$row_y + $pad_out}]

        # gate bars on the contacts that face the centre
        set inner [expr {$offset > 0 ? -1 : 1}]
        set bar1 [expr {$row_y + $inner * $pad_in}]
        set bar2 [expr {$row_y + $inner * $pad_out}]
        rect metal1 [expr {[gate_x $x $l $n 1] - $pad}] $bar1 \
            [expr {[gate_x $x $l $n $quad_fingers] + $pad}] $bar2
        rect metal1 [expr {[gate_x $x $l $n [expr {$quad_fingers + 1}]] - $pad}] $bar1 \
            [expr {[gate_x $x $l $n [expr {$n - 2}]] + $pad}] $bar2
    }

    # gates cross at the centre, inm on Metal2 and inp on Metal3, equal in length
    set gate_left [gate_x $x $l $n $quad_fingers]
    set gate_right [gate_x $x $l $n [expr {$quad_fingers + 1}]]
    set bar_top [expr {$y + $quad_row - $pad_in}]
    set bar_bottom [expr {$y - $quad_row + $pad_in}]
    foreach gate [list $gate_left $gate_right] {
        vwire metal1 $gate [expr {$y + 0.8}] $bar_top 0.26
        vwire metal1 $gate $bar_bottom [expr {$y - 0.8}] 0.26
    }
    via via1 $gate_left [expr {$y + 0.8}]
    via via1 $gate_right [expr {$y - 0.8}]
    vwire metal2 $gate_left [expr {$y + 0.25}] [expr {$y + 0.8}]
    hwire metal2 $gate_left $gate_right [expr {$y + 0.25}]
    vwire metal2 $gate_right [expr {$y - 0.8}] [expr {$y + 0.25}]
    stack $gate_right [expr {$y + 0.8}] 1 3
    stack $gate_left [expr {$y - 0.8}] 1 3
    vwire metal3 $gate_right [expr {$y - 0.25}] [expr {$y + 0.8}]
    hwire metal3 $gate_left $gate_right [expr {$y - 0.25}]
    vwire metal3 $gate_left [expr {$y - 0.8}] [expr {$y - 0.25}]

    # inputs leave on the left between the rows
    hwire metal2 [expr {$left - 1.5}] $gate_left [expr {$y + 0.8}]
    hwire metal2 [expr {$left - 1.5}] $gate_left [expr {$y - 0.8}]
    label_port inm metal2 [expr {$left - 1.35}] [expr {$y + 0.8}]
    label_port inp metal2 [expr {$left - 1.35}] [expr {$y - 0.8}]
}

quad

# Trim DAC array: a Metal2 track a net over every column, sources on a tap rail under each row
set dac_nets {ib_dac d4 d3 d2 d1 d0 dh}
set dac_drain [dict create D ib_dac 4 d4 3 d3 2 d2 1 d1 0 d0 h dh]

proc track_x {column net} {
    global dac_x dac_pitch_x dac_nets
    expr {$dac_x + ($column - 2.5) * $dac_pitch_x - 4.5 + 1.2 * [lsearch $dac_nets $net]}
}

proc dac_bus_y {net} {
    global dac_y dac_pitch_y dac_nets
    expr {$dac_y - 5 * $dac_pitch_y - 1.0 - 0.8 * [lsearch $dac_nets $net]}
}

proc dac {} {
    global unit_w unit_l dac_map dac_x dac_y dac_pitch_x dac_pitch_y dac_nets dac_drain \
        slice_x slice_bits slice_pitch
    set l $unit_l
    set columns [expr {[string length [lindex $dac_map 0]] + 2}]
    set rows [expr {[llength $dac_map] + 2}]
    set left [expr {$dac_x - $columns / 2.0 * $dac_pitch_x - 1.2}]
    set right [expr {$dac_x + $columns / 2.0 * $dac_pitch_x + 1.2}]
    set bottom [expr {$dac_y - $rows / 2.0 * $dac_pitch_y - 0.3}]
    set top [expr {$dac_y + $rows / 2.0 * $dac_pitch_y + 0.3}]
    rect nwell [expr {$left - 0.5}] [expr {$bottom - 0.8}] [expr {$right + 0.5}] [expr {$top + 0.5}]

    # tap rails under every row and above the top one, joined at both sides
    for {set row 0} {$row <= $rows} {incr row} {
        set rail_y [expr {$dac_y + ($row - $rows / 2.0) * $dac_pitch_y}]
        tap_rail n $left $right $rail_y
    }
    foreach strap_x [list $left [expr {$right - 0.6}]] {
        tap n $strap_x [expr {$dac_y - $rows / 2.0 * $dac_pitch_y - 0.3}] [expr {$strap_x + 0.6}] \
            [expr {$dac_y + $rows / 2.0 * $dac_pitch_y + 0.3}]
    }

    for {set row 0} {$row < $rows} {incr row} {
        set unit_y [expr {$dac_y + ($row + 0.5 - $rows / 2.0) * $dac_pitch_y}]
        set rail [expr {$unit_y - 0.5 * $dac_pitch_y + 0.15}]
        if {$row == 0 || $row == $rows - 1} {
            set line [string repeat - $columns]
        } else {
            set line "-[string trim [lindex $dac_map [expr {$rows - 2 - $row}]]]-"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set unit_x [expr {$dac_x + ($column + 0.5 - $columns / 2.0) * $dac_pitch_x}]
            set kind [string index $line $column]
            device sg13_lv_pmos $unit_w $l 1 $unit_x $unit_y 1 0
            set source [strip_x $unit_x $l 1 0]
            set drain [strip_x $unit_x $l 1 1]
            set strip_bottom [expr {$unit_y - $unit_w / 2.0 + 0.07}]
            set strip_top [expr {$unit_y + $unit_w / 2.0 - 0.07}]
            set pad_bottom [expr {$unit_y + $unit_w / 2.0 + 0.14}]
            set pad_top [expr {$unit_y + $unit_w / 2.0 + 0.30}]
            vwire metal1 $source $rail $strip_bottom 0.26
            if {$kind eq "-"} {
                vwire metal1 $drain $rail $strip_bottom 0.26
                tie_dummy $unit_x $l 1 0 0 $strip_top $pad_bottom $pad_top
                continue
            }
            set net [dict get $dac_drain $kind]
            hwire metal1 [track_x [expr {$column - 1}] $net] $drain $unit_y 0.26
            via via1 [track_x [expr {$column - 1}] $net] $unit_y
            rect metal1 [expr {$unit_x - $l / 2.0 + 0.02}] $pad_bottom [expr {$unit_x + $l / 2.0 - 0.02}] \
                [expr {$pad_bottom + 0.3}]
            via via1 [track_x [expr {$column - 1}] ib_dac] [expr {$pad_bottom + 0.15}]
        }
    }

    # tracks down to one Metal3 bus a net under the array
    set bus_left [expr {[track_x 0 ib_dac] - 0.5}]
    set bus_right [expr {$slice_x + [llength $slice_bits] * $slice_pitch}]
    foreach net $dac_nets {
        set bus_y [dac_bus_y $net]
        hwire metal3 $bus_left $bus_right $bus_y
        for {set column 0} {$column < $columns - 2} {incr column} {
            set track [track_x $column $net]
            vwire metal2 $track $bus_y [expr {$top - 0.6}]
            via via2 $track $bus_y
        }
    }
}

dac

# Small devices have their gate contact on top and reach Metal2 through a via above it and
# vias below each strip, which the strips are drawn down to.
proc small {model w l x y {left_reach 0} {right_reach 0}} {
    device $model $w $l 1 $x $y 1 0
    set strip_bottom [expr {$y - $w / 2.0 + 0.07}]
    set pad_top [expr {$y + $w / 2.0 + 0.30}]
    set strip [expr {$l / 2.0 + 0.19}]
    if {$left_reach > 0} {
        vwire metal1 [expr {$x - $strip}] [expr {$y - $left_reach}] $strip_bottom 0.26
    }
    if {$right_reach > 0} {
        vwire metal1 [expr {$x + $strip}] [expr {$y - $right_reach}] $strip_bottom 0.26
    }
    vwire metal1 $x [expr {$pad_top - 0.1}] [expr {$pad_top + 0.35}] 0.26
    via via1 $x [expr {$pad_top + 0.35}]
    return [expr {$pad_top + 0.35}]
}

# Metal2 from a via to a Metal3 spine, with the via onto the spine
proc to_spine {x1 y spine} {
    hwire metal2 $x1 $spine $y
    via via2 $spine $y
}

proc switches {} {
    global switch_w switch_l inverter_p_w inverter_n_w inverter_l slice_bits slice_pitch \
        slice_x slice_y
    set y1 $slice_y
    set y2 [expr {$y1 + 3.6}]
    set y3 [expr {$y2 + 4.0}]
    set strip [expr {$inverter_l / 2.0 + 0.19}]
    set left [expr {$slice_x - 2.0}]
    set right [expr {$slice_x + [llength $slice_bits] * $slice_pitch}]
    set trim_r_y [expr {$y1 - 1.2}]
    set trim_l_y [expr {$y1 - 2.0}]
    set down_y [expr {$y1 - 2.8}]
    set vdd_y [expr {$y2 - 1.5}]
    set vss_y [expr {$y3 - 1.5}]

    rect nwell [expr {$left - 0.5}] [expr {$y1 - 1.2}] [expr {$right + 0.5}] [expr {$y2 + 1.3}]
    tap_rail n $left $right $vdd_y
    tap_rail p $left $right $vss_y
    hwire metal2 $left $right $trim_r_y
    hwire metal2 $left $right $trim_l_y

    set slice 0
    foreach bit $slice_bits {
        set x [expr {$slice_x + $slice * $slice_pitch}]
        set x_right [expr {$x + 3}]
        set code_spine [expr {$x - 0.8}]
        set cb_spine [expr {$x + 1.0}]
        set ct_spine [expr {$x + 2.2}]
        set p_via_y [expr {$y2 - 0.9}]
        set n_via_y [expr {$y3 - 0.9}]
        if {$bit eq "h"} {
            # half-step unit: XSH to trim_l, XDH dumps it to vss
            set steer_left_gate [small sg13_lv_pmos $switch_w $switch_l $x $y1 [expr {$y1 - $trim_l_y}] [expr {$y1 - $down_y}]]
            via via1 [expr {$x - $strip}] $trim_l_y
            via via1 [expr {$x + $strip}] $down_y
            set inverter_n_gate [small sg13_lv_nmos $inverter_n_w $inverter_l $x $y3 [expr {$y3 - $vss_y}] 0.9]
            via via1 [expr {$x + $strip}] $n_via_y
            to_spine [expr {$x + $strip}] $n_via_y $cb_spine
            to_spine [expr {$x + $strip}] $down_y $cb_spine
            vwire metal3 $cb_spine $down_y $n_via_y
            to_spine $x $steer_left_gate $code_spine
            to_spine $x $inverter_n_gate $code_spine
            vwire metal3 $code_spine $steer_left_gate [expr {$inverter_n_gate + 1.0}]
            label_port run metal3 $code_spine [expr {$inverter_n_gate + 0.85}]
            vwire metal2 [expr {$x + $strip}] [dac_bus_y dh] $down_y
            via via2 [expr {$x + $strip}] [dac_bus_y dh]
            incr slice
            continue
        }

        # steering pair: XSR to trim_r, XSL to trim_l, both from d<bit>
        set steer_left_gate [small sg13_lv_pmos $switch_w $switch_l $x $y1 [expr {$y1 - $trim_r_y}] [expr {$y1 - $down_y}]]
        set steer_right_gate [small sg13_lv_pmos $switch_w $switch_l $x_right $y1 0 [expr {$y1 - $trim_l_y}]]
        via via1 [expr {$x - $strip}] $trim_r_y
        via via1 [expr {$x_right + $strip}] $trim_l_y
        via via1 [expr {$x + $strip}] $down_y
        hwire metal1 [expr {$x + $strip}] [expr {$x_right - $strip}] $y1 0.26
        vwire metal2 [expr {$x + $strip}] [dac_bus_y d$bit] $down_y
        via via2 [expr {$x + $strip}] [dac_bus_y d$bit]

        # inverters: c to cb (IP, IN), cb to ct (BP, BN)
        set inverter_p_gate [small sg13_lv_pmos $inverter_p_w $inverter_l $x $y2 [expr {$y2 - $vdd_y}] 0.9]
        set buffer_p_gate [small sg13_lv_pmos $inverter_p_w $inverter_l $x_right $y2 [expr {$y2 - $vdd_y}] 0.9]
        set inverter_n_gate [small sg13_lv_nmos $inverter_n_w $inverter_l $x $y3 [expr {$y3 - $vss_y}] 0.9]
        set buffer_n_gate [small sg13_lv_nmos $inverter_n_w $inverter_l $x_right $y3 [expr {$y3 - $vss_y}] 0.9]
        foreach {via_x via_y} [list [expr {$x + $strip}] $p_via_y [expr {$x_right + $strip}] $p_via_y \
                [expr {$x + $strip}] $n_via_y [expr {$x_right + $strip}] $n_via_y] {
            via via1 $via_x $via_y
        }

        # cb
        to_spine $x $steer_left_gate $cb_spine
        to_spine [expr {$x + $strip}] $p_via_y $cb_spine
        to_spine $x_right $buffer_p_gate $cb_spine
        to_spine [expr {$x + $strip}] $n_via_y $cb_spine
        to_spine $x_right $buffer_n_gate $cb_spine
        vwire metal3 $cb_spine $steer_left_gate $buffer_n_gate

        # ct
        to_spine $x_right $steer_right_gate $ct_spine
        to_spine [expr {$x_right + $strip}] $p_via_y $ct_spine
        to_spine [expr {$x_right + $strip}] $n_via_y $ct_spine
        vwire metal3 $ct_spine $steer_right_gate $n_via_y

        # c<bit>
        to_spine $x $inverter_p_gate $code_spine
        to_spine $x $inverter_n_gate $code_spine
        vwire metal3 $code_spine $inverter_p_gate [expr {$inverter_n_gate + 1.0}]
        label_port c$bit metal3 $code_spine [expr {$inverter_n_gate + 0.85}]
        incr slice
    }
}

switches

# A row of two-finger units around shared drains with a dummy finger at each end. Sources and
# dummy strips run to the rail on the side away from the gate contacts, drains take a via
# onto their bus, and one gate bar joins every unit.
proc shared_row {model w l units drains buses x y side rail} {
    set n [expr {2 * [llength $units] + 2}]
    set pad [expr {$l / 2.0 - 0.02}]
    set strip_end [expr {$y + $side * ($w / 2.0 - 0.07)}]
    set strip_back [expr {$y - $side * ($w / 2.0 - 0.07)}]
    set pad_in [expr {$y + $side * ($w / 2.0 + 0.14)}]
    set pad_out [expr {$y + $side * ($w / 2.0 + 0.30)}]
    device $model $w $l $n $x $y [expr {$side > 0}] [expr {$side < 0}]
    for {set j 0} {$j <= $n} {incr j} {
        set strip [strip_x $x $l $n $j]
        if {$j % 2 == 1 || $j == 0 || $j == $n} {
            vwire metal1 $strip $rail $strip_back 0.26
        } else {
            set unit [lindex $units [expr {$j / 2 - 1}]]
            via via1 $strip [expr {$y + [dict get $buses [dict get $drains $unit]]}]
        }
    }
    tie_dummy $x $l $n 0 0 $strip_end $pad_in $pad_out
    tie_dummy $x $l $n [expr {$n - 1}] $n $strip_end $pad_in $pad_out
    rect metal1 [expr {[gate_x $x $l $n 1] - $pad}] $pad_in [expr {[gate_x $x $l $n [expr {$n - 2}]] + $pad}] $pad_out
    dict for {net offset} $buses {
        hwire metal2 [strip_x $x $l $n 2] [strip_x $x $l $n [expr {$n - 2}]] [expr {$y + $offset}]
    }
}

# PMOS mirror: two rows, B A A B under A B B A, gate contacts facing down towards p5c and
# sources up to the tap rail over each row
proc mirror {} {
    global mirror_w mirror_l mirror_units mirror_x mirror_y mirror_rows
    set n [expr {2 * [llength [lindex $mirror_units 0]] + 2}]
    set left [expr {[strip_x $mirror_x $mirror_l $n 0] - 1.6}]
    set right [expr {[strip_x $mirror_x $mirror_l $n $n] + 1.6}]
    set top [expr {$mirror_y + $mirror_rows + $mirror_w / 2.0 + 1.2}]
    set middle [expr {$mirror_y - $mirror_rows + $mirror_w / 2.0 + 1.2}]
    set bottom [expr {$mirror_y - $mirror_rows - $mirror_w / 2.0 - 1.8}]
    rect nwell [expr {$left - 1.0}] [expr {$bottom - 1.0}] [expr {$right + 1.0}] [expr {$top + 1.0}]
    tap_ring hvn $left [expr {$bottom - 0.3}] $right [expr {$top + 0.3}]
    tap_rail hvn $left $right $middle
    set drains [dict create T5 n5 T7 n7]
    foreach units $mirror_units offset [list $mirror_rows -$mirror_rows] rail [list $top $middle] {
        shared_row sg13_hv_pmos $mirror_w $mirror_l $units $drains [dict create n5 -3 n7 3] \
            $mirror_x [expr {$mirror_y + $offset}] -1 $rail
    }
}

# Tail copies: gate contacts on top, sources down to the tap rail
proc tail_copies {} {
    global tail_w tail_l tail_units tail_x tail_y
    set n [expr {2 * [llength $tail_units] + 2}]
    set left [expr {[strip_x $tail_x $tail_l $n 0] - 1.0}]
    set right [expr {[strip_x $tail_x $tail_l $n $n] + 1.0}]
    set rail [expr {$tail_y - $tail_w / 2.0 - 1.0}]
    rect nwell [expr {$left - 0.6}] [expr {$rail - 0.7}] [expr {$right + 0.6}] [expr {$tail_y + $tail_w / 2.0 + 1.0}]
    tap_rail n $left $right $rail
    set drains [dict create T11a tail T11b tail T11c tail T11d ib_tail T11e tail T11f tail]
    shared_row sg13_lv_pmos $tail_w $tail_l $tail_units $drains \
        [dict create tail -1.2 ib_tail 1.2] $tail_x $tail_y 1 $rail
}

mirror
tail_copies

# Cascode pairs side by side on one set of buses, the cascode bias beside and below them
set cas_bus_y [dict create n6 -1.8 n8 -0.6 n5 -1.8 n7 -0.6 p5c 0.6 out 1.8]
set cas_nets [dict create T6c {n6 p5c} T10 {n8 out} T5c {n5 p5c} T9 {n7 out}]

proc cascodes {} {
    global ncas_w ncas_l ncas_units pcas_w pcas_l pcas_units bias_p_w bias_p_l bias_n_w \
        bias_n_l ncas_x cas_y ncas_pitch pcas_x pcas_pitch bias_x bias_y cas_bus_y cas_nets \
        mirror_x mirror_y mirror_w mirror_l mirror_units mirror_rows
    set y $cas_y
    set rail [expr {$y - 4.0}]
    set jog [expr {$y + $ncas_w / 2.0 + 0.22}]
    set ncas_line [expr {$y + 4.0}]
    set t15_x [expr {$ncas_x + 5 * $ncas_pitch + 7.5}]
    set count [llength $ncas_units]

    # NMOS cascodes: units of two fingers, source strips outside and drain in the middle
    tap_rail p [expr {$ncas_x - 3.5}] [expr {$t15_x + 3.5}] $rail
    for {set i 0} {$i <= $count + 1} {incr i} {
        set unit_x [expr {$ncas_x + $i * $ncas_pitch}]
        device sg13_hv_nmos $ncas_w $ncas_l 2 $unit_x $y 1 0
        if {$i == 0 || $i == $count + 1} {
            rect metal1 [expr {$unit_x - 2.51}] [expr {$rail + 0.15}] [expr {$unit_x + 2.51}] \
                [expr {$y + $ncas_w / 2.0 + 0.30}]
            continue
        }
        lassign [dict get $cas_nets [lindex $ncas_units [expr {$i - 1}]]] source drain
        via via1 [expr {$unit_x - 2.38}] [expr {$y + [dict get $cas_bus_y $source]}]
        via via1 [expr {$unit_x + 2.38}] [expr {$y + [dict get $cas_bus_y $source]}]
        via via1 $unit_x [expr {$y + [dict get $cas_bus_y $drain]}]
    }
    set first [expr {$ncas_x + $ncas_pitch}]
    set last [expr {$ncas_x + $count * $ncas_pitch}]
    rect metal1 [expr {$first - 2.17}] [expr {$y + $ncas_w / 2.0 + 0.14}] [expr {$last + 2.17}] \
        [expr {$y + $ncas_w / 2.0 + 0.30}]
    foreach net {n6 n8} {
        hwire metal2 [expr {$first - 2.7}] [expr {$last + 2.7}] [expr {$y + [dict get $cas_bus_y $net]}]
    }

    # T15, diode on ncas
    device sg13_hv_nmos $bias_n_w $bias_n_l 1 $t15_x $y 1 0
    set t15_source [strip_x $t15_x $bias_n_l 1 0]
    set t15_drain [strip_x $t15_x $bias_n_l 1 1]
    vwire metal1 $t15_source [expr {$rail + 0.15}] [expr {$y - $bias_n_w / 2.0 + 0.07}] 0.26
    tie_dummy $t15_x $bias_n_l 1 0 1 [expr {$y + $bias_n_w / 2.0 - 0.07}] \
        [expr {$y + $bias_n_w / 2.0 + 0.14}] [expr {$y + $bias_n_w / 2.0 + 0.30}]
    vwire metal1 $t15_drain [expr {$y + $bias_n_w / 2.0 + 0.2}] $jog 0.26
    via via1 $t15_drain $jog
    via via1 [expr {$last + 1.19}] $jog
    hwire metal2 [expr {$last + 1.19}] $t15_drain $jog
    vwire metal2 $t15_drain $jog $ncas_line

    # PMOS cascodes in the well with the bias diodes
    set count [llength $pcas_units]
    set pfirst [expr {$pcas_x + $pcas_pitch}]
    set plast [expr {$pcas_x + $count * $pcas_pitch}]
    rect nwell [expr {$pcas_x - 3.0}] [expr {$bias_y - 3.2}] [expr {$bias_x + $bias_p_l / 2.0 + 2.0}] \
        [expr {$y + $pcas_w / 2.0 + 1.0}]
    tap_rail n [expr {$pcas_x - 2.5}] [expr {$plast + $pcas_pitch + 2.5}] $rail
    set strip [expr {$pcas_l / 2.0 + 0.19}]
    for {set i 0} {$i <= $count + 1} {incr i} {
        set unit_x [expr {$pcas_x + $i * $pcas_pitch}]
        device sg13_lv_pmos $pcas_w $pcas_l 1 $unit_x $y 1 0
        if {$i == 0 || $i == $count + 1} {
            rect metal1 [expr {$unit_x - $strip - 0.13}] [expr {$rail + 0.15}] [expr {$unit_x + $strip + 0.13}] \
                [expr {$y + $pcas_w / 2.0 + 0.30}]
            continue
        }
        lassign [dict get $cas_nets [lindex $pcas_units [expr {$i - 1}]]] source drain
        via via1 [expr {$unit_x - $strip}] [expr {$y + [dict get $cas_bus_y $source]}]
        via via1 [expr {$unit_x + $strip}] [expr {$y + [dict get $cas_bus_y $drain]}]
    }
    rect metal1 [expr {$pfirst - $pcas_l / 2.0 + 0.02}] [expr {$y + $pcas_w / 2.0 + 0.14}] \
        [expr {$plast + $pcas_l / 2.0 - 0.02}] [expr {$y + $pcas_w / 2.0 + 0.30}]
    foreach net {n5 n7} {
        hwire metal2 [expr {$pfirst - 1.0}] [expr {$plast + 1.0}] [expr {$y + [dict get $cas_bus_y $net]}]
    }

    # p5c and out run through both pairs, out on to the right edge
    hwire metal2 [expr {$first - 2.7}] [expr {$plast + 1.0}] [expr {$y + [dict get $cas_bus_y p5c]}]
    hwire metal2 [expr {$first - 2.7}] [expr {$bias_x + $bias_p_l / 2.0 + 6.0}] [expr {$y + [dict get $cas_bus_y out]}]
    label_port out metal2 [expr {$bias_x + $bias_p_l / 2.0 + 5.8}] [expr {$y + [dict get $cas_bus_y out]}]

    # T12 below the tap rail with its contact underneath, T17 above, both sources on the rail
    set t12_y [expr {$bias_y - 2.0}]
    set t17_y [expr {$bias_y + 2.0}]
    tap_rail n [expr {$bias_x - $bias_p_l / 2.0 - 1.0}] [expr {$bias_x + $bias_p_l / 2.0 + 1.0}] $bias_y
    device sg13_lv_pmos $bias_p_w $bias_p_l 1 $bias_x $t12_y 0 1
    device sg13_lv_pmos $bias_p_w $bias_p_l 1 $bias_x $t17_y 1 0
    set bias_source [strip_x $bias_x $bias_p_l 1 0]
    set bias_drain [strip_x $bias_x $bias_p_l 1 1]
    vwire metal1 $bias_source [expr {$t12_y + $bias_p_w / 2.0 - 0.07}] $bias_y 0.26
    vwire metal1 $bias_source $bias_y [expr {$t17_y - $bias_p_w / 2.0 + 0.07}] 0.26
    tie_dummy $bias_x $bias_p_l 1 0 1 [expr {$t17_y + $bias_p_w / 2.0 - 0.07}] \
        [expr {$t17_y + $bias_p_w / 2.0 + 0.14}] [expr {$t17_y + $bias_p_w / 2.0 + 0.30}]
    set t12_gate [expr {$t12_y - $bias_p_w / 2.0 - 0.65}]
    vwire metal1 $bias_x $t12_gate [expr {$t12_y - $bias_p_w / 2.0 - 0.2}] 0.26
    via via1 $bias_x $t12_gate
    via via1 $bias_drain $t17_y
    via via1 $bias_drain $t12_y

    # ib_casc: PMOS cascode gates, T17, T12's gate
    set ib_casc_spine [expr {$plast + $pcas_pitch + 5.0}]
    via via1 $plast $jog
    to_spine $plast $jog $ib_casc_spine
    to_spine $bias_drain $t17_y $ib_casc_spine
    to_spine $bias_x $t12_gate $ib_casc_spine
    vwire metal3 $ib_casc_spine $t12_gate $jog
    label_port ib_casc metal3 $ib_casc_spine [expr {$t12_gate + 0.5}]

    # ncas: NMOS cascode gates, T15, T12's drain
    set ncas_spine [expr {$bias_drain + 2.0}]
    hwire metal2 $t15_drain $ncas_spine $ncas_line
    via via2 $ncas_spine $ncas_line
    vwire metal3 $ncas_spine $t12_y $ncas_line
    to_spine $bias_drain $t12_y $ncas_spine

    # n5 and n7 up through both rows of the PMOS mirror, p5c to both rows' gate bars
    set n [expr {2 * [llength [lindex $mirror_units 0]] + 2}]
    foreach {net riser offset} [list n5 [expr {$pfirst + 1.8}] -3 n7 [expr {$pfirst + 5.4}] 3] {
        via via2 $riser [expr {$y + [dict get $cas_bus_y $net]}]
        foreach row [list -$mirror_rows $mirror_rows] {
            via via2 $riser [expr {$mirror_y + $row + $offset}]
        }
        vwire metal3 $riser [expr {$y + [dict get $cas_bus_y $net]}] [expr {$mirror_y + $mirror_rows + $offset}]
    }
    set gate [gate_x $mirror_x $mirror_l $n 5]
    via via2 $gate [expr {$y + [dict get $cas_bus_y p5c]}]
    foreach row [list -$mirror_rows $mirror_rows] {
        stack $gate [expr {$mirror_y + $row - $mirror_w / 2.0 - 0.22}] 1 3
    }
    vwire metal3 $gate [expr {$y + [dict get $cas_bus_y p5c]}] [expr {$mirror_y + $mirror_rows - $mirror_w / 2.0 - 0.22}]
}

cascodes

# Wiring between the groups
proc wiring {} {
    global quad_x quad_y quad_row quad_l quad_fingers load_x load_y load_l load_fingers load_bus_y \
        tail_x tail_y tail_l tail_w tail_units slice_x slice_y slice_bits slice_pitch \
        ncas_x ncas_pitch cas_y cas_bus_y dac_x dac_y dac_pitch_x dac_pitch_y mirror_x mirror_y mirror_w \
        mirror_l mirror_units mirror_rows pcas_x bias_x bias_y
    set quad_n [expr {2 * $quad_fingers + 2}]

    # quad drains down to the load buses, one drop a half row
    foreach {row finger net} {1 8 trim_l 1 24 trim_r -1 9 trim_r -1 25 trim_l} {
        set x [gate_x $quad_x $quad_l $quad_n $finger]
        set y1 [expr {$quad_y + $row * $quad_row - 6}]
        set y2 [expr {$load_y + [dict get $load_bus_y $net]}]
        via via2 $x $y1
        via via2 $x $y2
        vwire metal3 $x $y2 $y1
    }

    # tail from the tail copies to the quad's ring, ib_tail diode and port
    set n [expr {2 * [llength $tail_units] + 2}]
    set ring [expr {[strip_x $quad_x $quad_l $quad_n $quad_n] + 1.8}]
    set tail_bus [expr {$tail_y - 1.2}]
    set ib_bus [expr {$tail_y + 1.2}]
    hwire metal2 $ring [strip_x $tail_x $tail_l $n 2] $tail_bus
    via via1 $ring $tail_bus
    set gate [gate_x $tail_x $tail_l $n 2]
    set bar [expr {$tail_y + $tail_w / 2.0 + 0.22}]
    via via1 $gate $bar
    vwire metal2 $gate $ib_bus $bar
    label_port ib_tail metal2 [strip_x $tail_x $tail_l $n [expr {$n - 2}]] $ib_bus

    # steering outputs down to the load buses
    set right [expr {$slice_x + [llength $slice_bits] * $slice_pitch}]
    foreach {net y offset_x} [list trim_r [expr {$slice_y - 1.2}] 1.5 trim_l [expr {$slice_y - 2.0}] 3.0] {
        set x [expr {$right + $offset_x}]
        hwire metal2 $right [expr {$x + 0.15}] $y
        via via2 $x $y
        via via2 $x [expr {$load_y + [dict get $load_bus_y $net]}]
        vwire metal3 $x [expr {$load_y + [dict get $load_bus_y $net]}] $y
    }

    # DAC reference port
    label_port ib_dac metal3 [expr {[track_x 0 ib_dac] - 0.3}] [dac_bus_y ib_dac]

    # cascode sources down to the load buses
    foreach {net offset_x} {n6 3.0 n8 9.0} {
        set x [expr {$ncas_x + $ncas_pitch + $offset_x}]
        set y1 [expr {$cas_y + [dict get $cas_bus_y $net]}]
        set y2 [expr {$load_y + [dict get $load_bus_y $net]}]
        via via2 $x $y1
        via via2 $x $y2
        vwire metal3 $x $y2 $y1
    }

    # supplies on Metal4: vdd from the top, vss from the load ring's bottom side
    set vdd_y [expr {$dac_y + 5 * $dac_pitch_y + 4.0}]
    set vss_y [expr {$load_y - 14.3}]
    set left [expr {[strip_x $load_x $load_l $load_fingers 0] - 1.8}]
    set far [expr {[strip_x $load_x $load_l $load_fingers $load_fingers] + 1.8}]
    hwire metal4 [expr {$tail_x - 16}] $far $vdd_y 0.6
    hwire metal4 $left $far $vss_y 0.6
    label_port vdd metal4 [expr {$tail_x - 15.5}] $vdd_y
    label_port vss metal4 [expr {$left + 0.5}] $vss_y
    set vdd_taps [list \
        [expr {$tail_x + 16}] [expr {$tail_y - $tail_w / 2.0 - 1.0}] \
        [expr {$dac_x - 4 * $dac_pitch_x - 0.9}] $dac_y \
        [expr {$dac_x + 4 * $dac_pitch_x + 0.9}] $dac_y \
        [expr {$right - 1.5}] [expr {$slice_y + 2.1}] \
        [expr {$mirror_x - 30}] [expr {$mirror_y + $mirror_rows + $mirror_w / 2.0 + 1.2}] \
        [expr {$mirror_x + 30}] [expr {$mirror_y + $mirror_rows + $mirror_w / 2.0 + 1.2}] \
        [expr {$bias_x - 8}] [expr {$cas_y - 4.0}] \
        [expr {$bias_x - 8}] $bias_y]
    foreach {x y} $vdd_taps {
        stack $x $y 1 4
        vwire metal4 $x $y $vdd_y 0.6
    }
    set vss_taps [list \
        [expr {$right - 0.5}] [expr {$slice_y + 3.6 + 2.5}] \
        [expr {$ncas_x - 2.0}] [expr {$cas_y - 4.0}]]
    foreach {x y} $vss_taps {
        stack $x $y 1 4
        vwire metal4 $x $vss_y $y 0.6
    }
    foreach x [list [expr {$left + 2.0}] $load_x [expr {$far - 2.0}]] {
        stack $x $vss_y 1 4
    }
}

wiring

select top cell
gds write core.gds
quit -noprompt
