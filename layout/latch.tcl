# orpecgamp latch (StrongARM, SR latch and output buffer), drawn from the kit's Magic device generators

# Rows (channel centres) and tracks, the p side left of x = 0 and the m side right of it
set tail_y 11.1
set tail_track_y 10.3
set quad_upper_y 9.2
set quad_lower_y 5.4
set quad_middle_y 7.3
set shield_quad_y 4.85
set cross_p_y 4.3
set cross_m_y 3.75
set shield_pair_y 3.2
set pair_p_y 2.65
set shield_vdd_y 2.07
set link_p_y 1.55
set link_m_y 1.05
set shield_vss_y 0.53
set pair_n_y 0
set well_edge_y 1.3
set reset_y -2.1
set strobe_b_y -2.85

# Taps, rails and edges
set half_width 5.4
set rail_end 5.0
set vdd_top_y 12.2
set vss_pair_y -1.2
set vss_logic_y -3.4
set vdd_bottom_y -10.5
set column_x 4.7
set column_bottom 1.9

# Logic band: NMOS bottoms and PMOS tops aligned, gates joined across the gap between them
set logic_n_bottom -5.4
set logic_n_via_y -4.4
set logic_p_top -7.9
set logic_well_top -6.7
set track_1 -6.0
set track_2 -6.55
set track_3 -7.1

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

proc via {layer x y {size 0.31}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stacked vias, with pads on the metals between them large enough for the area rule, laid
# along y where neighbours in x are close
proc stack {x y from to {upright 0}} {
    set half_x [expr {$upright ? 0.155 : 0.25}]
    set half_y [expr {$upright ? 0.25 : 0.155}]
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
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
# so a device with gate contacts on one side only is moved back by half the contact row.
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

# Gate contacts on one side (1 above the channel, -1 below): the device, and the ends of its
# strips and gate pads on that side
proc sided {model w l fingers x y side} {
    device $model $w $l $fingers $x $y [expr {$side > 0}] [expr {$side < 0}]
}

proc strip_end {y w side} {
    expr {$y + $side * ($w / 2.0 - 0.07)}
}

proc pad_inner {y w side} {
    expr {$y + $side * ($w / 2.0 + 0.14)}
}

proc pad_outer {y w side} {
    expr {$y + $side * ($w / 2.0 + 0.30)}
}

# Joins a dummy finger's gate contact to its outer strip
proc tie_dummy {x l w fingers i j y side} {
    set strip [strip_x $x $l $fingers $j]
    set gate [gate_x $x $l $fingers $i]
    set pad [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {$strip - 0.13}] [strip_end $y $w $side] [expr {$strip + 0.13}] [pad_outer $y $w $side]
    rect metal1 $strip [pad_inner $y $w $side] [expr {$gate + ($gate > $strip ? $pad : -$pad)}] \
        [pad_outer $y $w $side]
}

cellname create latch
load latch

# Wells and taps
rect nwell -$half_width $well_edge_y $half_width [expr {$vdd_top_y + 0.6}]
rect nwell -$half_width [expr {$vdd_bottom_y - 0.6}] $half_width $logic_well_top
tap_rail n -$rail_end $rail_end $vdd_top_y
tap_rail n -$rail_end $rail_end $vdd_bottom_y
tap_rail p -$rail_end $rail_end $vss_pair_y
tap_rail p -$rail_end $rail_end $vss_logic_y
foreach side {-1 1} {
    set x [expr {$side * $column_x}]
    tap n [expr {$x - 0.3}] $column_bottom [expr {$x + 0.3}] $vdd_top_y

    # vdd down to the logic band, the two vss rails joined
    stack $x $vdd_top_y 1 3
    stack $x $vdd_bottom_y 1 3
    vwire metal3 $x $vdd_bottom_y $vdd_top_y
    vwire metal1 $x $vss_logic_y $vss_pair_y

    # shields, tied at both ends
    foreach y [list $shield_quad_y $shield_pair_y $shield_vdd_y $shield_vss_y] {
        via via1 $x $y
    }
    vwire metal1 $x $vss_pair_y $shield_vss_y
}
# Each pair of p and m tracks that cross over one another (drains under the quad, latch links
# between the pairs) runs between two supply shields at equal spacing. Without them the lower
# track coupled more to the latch nodes than the upper one and moved the threshold by 0.45 mV.
foreach y [list $shield_quad_y $shield_pair_y $shield_vdd_y $shield_vss_y] {
    hwire metal2 -$column_x $column_x $y
}

# Tail XMT: gate contacts on top, source out to the left and up to the rail. The source and
# drain contacts of this long device sit 2.72 um either side of its centre.
proc tail {} {
    global tail_y tail_track_y vdd_top_y
    sided sg13_lv_pmos 0.15 5 1 0 $tail_y 1
    hwire metal1 -3.43 -2.72 $tail_y 0.16
    vwire metal1 -3.3 [expr {$tail_y - 0.08}] $vdd_top_y 0.26
    vwire metal1 2.72 $tail_track_y $tail_y 0.26
    via via1 2.72 $tail_track_y
    hwire metal2 -2.72 2.72 $tail_track_y
}

tail

# Input quad: each device in two halves, XMP on the diagonal from top left, XMM on the other,
# a dummy at each row end. Drains are joined in each row on Metal2 and dropped on Metal3.
proc quad_row {y side} {
    set l 0.5
    set w 1
    sided sg13_lv_pmos $w $l 4 0 $y $side
    foreach {a b} {0 1 3 4} {
        hwire metal2 [strip_x 0 $l 4 $a] [strip_x 0 $l 4 $b] $y
        via via1 [strip_x 0 $l 4 $a] $y
        via via1 [strip_x 0 $l 4 $b] $y
    }
    tie_dummy 0 $l $w 4 0 0 $y $side
    tie_dummy 0 $l $w 4 3 4 $y $side
}

proc quad {} {
    global quad_upper_y quad_lower_y quad_middle_y tail_track_y cross_p_y cross_m_y half_width
    set y $quad_middle_y
    quad_row $quad_upper_y -1
    quad_row $quad_lower_y 1

    # tail: the upper row's source strip up to the track, the lower row's through Metal4
    vwire metal1 0 [strip_end $quad_upper_y 1 1] $tail_track_y 0.26
    via via1 0 $tail_track_y
    stack 0 $tail_track_y 2 4
    stack 0 $quad_lower_y 1 4
    vwire metal4 0 $quad_lower_y $tail_track_y

    # gate stubs towards the middle
    set upper_pad [pad_inner $quad_upper_y 1 -1]
    set lower_pad [pad_inner $quad_lower_y 1 1]
    foreach gate {-0.44 0.44} {
        vwire metal1 $gate [expr {$y + 0.8}] $upper_pad 0.46
        vwire metal1 $gate $lower_pad [expr {$y - 0.8}] 0.46
    }

    # inm crosses on Metal2 and inp on Metal3, equal in length. inm's ends get the same via
    # stack and pads as inp's, so both inputs load the drains alike.
    foreach {x end} [list 0.44 [expr {$y + 0.8}] -0.44 [expr {$y - 0.8}]] {
        stack $x $end 1 3
        rect metal3 [expr {$x - 0.25}] [expr {$end - 0.155}] [expr {$x + 0.25}] [expr {$end + 0.155}]
    }
    vwire metal2 0.44 [expr {$y + 0.25}] [expr {$y + 0.8}]
    hwire metal2 -0.44 0.44 [expr {$y + 0.25}]
    vwire metal2 -0.44 [expr {$y - 0.8}] [expr {$y + 0.25}]
    stack -0.44 [expr {$y + 0.8}] 1 3
    stack 0.44 [expr {$y - 0.8}] 1 3
    vwire metal3 -0.44 [expr {$y - 0.25}] [expr {$y + 0.8}]
    hwire metal3 -0.44 0.44 [expr {$y - 0.25}]
    vwire metal3 0.44 [expr {$y - 0.8}] [expr {$y - 0.25}]

    # inputs leave on their own sides
    hwire metal2 -$half_width -0.44 [expr {$y + 0.8}]
    hwire metal2 0.44 $half_width [expr {$y + 0.8}]
    label_port inp metal2 [expr {0.15 - $half_width}] [expr {$y + 0.8}]
    label_port inm metal2 [expr {$half_width - 0.15}] [expr {$y + 0.8}]

    # drains (strips at 0.88 um pitch): upper row outer drops, lower row inner drops, crossed
    # below the quad
    via via2 -1.76 $quad_upper_y
    via via2 1.76 $quad_upper_y
    via via2 -0.88 $quad_lower_y
    via via2 0.88 $quad_lower_y
    vwire metal3 -0.88 [expr {$cross_m_y - 0.155}] $quad_lower_y
    vwire metal3 0.88 [expr {$cross_m_y - 0.155}] $quad_lower_y
    hwire metal2 -1.76 0.88 $cross_p_y
    via via2 -1.76 $cross_p_y
    via via2 0.88 $cross_p_y
    hwire metal2 -0.88 1.76 $cross_m_y
    via via2 -0.88 $cross_m_y
    via via2 1.76 $cross_m_y
}

quad

# Regenerative pairs: a column a side, PMOS over NMOS with the gate contacts facing each
# other, the drains inside and a dummy outside. Only the wiring is mirrored; both cells keep
# the generator's orientation.
proc pair_side {side} {
    global pair_p_y pair_n_y reset_y vss_pair_y quad_upper_y link_p_y link_m_y
    set l 0.5
    set w 1
    set x [expr {$side * 1.76}]
    set dummy [expr {$side < 0 ? 0 : 1}]
    set outer [expr {$side < 0 ? 0 : 2}]
    set outer_x [expr {$side * 2.64}]
    set inner_x [expr {$side * 0.88}]
    set gate [expr {$side * 1.32}]
    sided sg13_lv_pmos $w $l 2 $x $pair_p_y -1
    sided sg13_lv_nmos $w $l 2 $x $pair_n_y 1
    tie_dummy $x $l $w 2 $dummy $outer $pair_p_y -1
    tie_dummy $x $l $w 2 $dummy $outer $pair_n_y 1

    # PMOS source and dummy on the drain node from the quad
    set top [expr {$pair_p_y + 0.9}]
    vwire metal1 $outer_x [strip_end $pair_p_y $w 1] $top 0.26
    vwire metal1 $x [strip_end $pair_p_y $w 1] $top 0.26
    rect metal1 [expr {min($outer_x, $x) - 0.13}] [expr {$top - 0.3}] [expr {max($outer_x, $x) + 0.13}] $top
    stack $x $pair_p_y 1 3
    vwire metal3 $x $reset_y $quad_upper_y

    # NMOS source and dummy down to the rail
    foreach strip [list $outer_x $x] {
        vwire metal1 $strip $vss_pair_y [strip_end $pair_n_y $w -1] 0.26
    }

    # latch node and the gates across the gap
    stack $inner_x $pair_p_y 1 3
    stack $inner_x $pair_n_y 1 3
    vwire metal3 $inner_x $reset_y $pair_p_y
    vwire metal1 $gate [pad_inner $pair_n_y $w 1] [pad_inner $pair_p_y $w -1] 0.46
}

pair_side -1
pair_side 1

# Cross links, latch_p to the m side's gates and the inverter beside it, latch_m the mirror
hwire metal2 -0.88 3.6 $link_p_y 0.2
via via2 -0.88 $link_p_y
via via1 1.32 $link_p_y
via via1 3.6 $link_p_y
hwire metal2 -3.6 0.88 $link_m_y 0.2
via via2 0.88 $link_m_y
via via1 -1.32 $link_m_y
via via1 -3.6 $link_m_y

# Output inverters XOP (latch_m to set_b) on the left and XOM (latch_p to reset_b) on the
# right, source strips outside, outputs dropped on Metal3 to the logic band
proc output_inverter {side} {
    global pair_p_y pair_n_y vss_pair_y column_x track_3
    set x [expr {$side * 3.6}]
    set source [expr {$x + $side * 0.255}]
    set drain [expr {$x - $side * 0.255}]
    sided sg13_lv_pmos 0.6 0.13 1 $x $pair_p_y -1
    sided sg13_lv_nmos 0.3 0.13 1 $x $pair_n_y 1
    vwire metal1 $x [pad_inner $pair_n_y 0.3 1] [pad_inner $pair_p_y 0.6 -1] 0.31

    vwire metal1 $source [strip_end $pair_p_y 0.6 1] [expr {$pair_p_y + 0.83}] 0.26
    hwire metal1 $source [expr {$side * $column_x}] [expr {$pair_p_y + 0.7}] 0.26
    vwire metal1 $source $vss_pair_y [strip_end $pair_n_y 0.3 -1] 0.26

    set n_via [expr {$pair_n_y - 0.45}]
    vwire metal1 $drain $n_via [strip_end $pair_n_y 0.3 -1] 0.26
    stack $drain $n_via 1 3
    stack $drain $pair_p_y 1 3
    vwire metal3 $drain $track_3 $pair_p_y
    via via2 $drain $track_3
}

output_inverter -1
output_inverter 1

# Resets: drain and latch node of a side in one cell around a shared source
proc resets {side} {
    global reset_y vss_pair_y strobe_b_y
    set l 0.13
    set w 0.5
    set x [expr {$side * 1.32}]
    sided sg13_lv_nmos $w $l 2 $x $reset_y -1
    vwire metal1 $x [strip_end $reset_y $w 1] $vss_pair_y 0.26
    stack [strip_x $x $l 2 0] $reset_y 1 3
    stack [strip_x $x $l 2 2] $reset_y 1 3
    rect metal1 [expr {[gate_x $x $l 2 0] - 0.13}] [pad_outer $reset_y $w -1] \
        [expr {[gate_x $x $l 2 1] + 0.13}] [pad_inner $reset_y $w -1]
    vwire metal1 $x $strobe_b_y [pad_inner $reset_y $w -1] 0.31
    via via1 $x $strobe_b_y
}

resets -1
resets 1

# strobe_b: a track under the resets and a Metal5 spine on the centre line up to the tail gate.
# The riser from the strobe buffer has a mirror stub on the m side.
hwire metal2 -1.75 1.75 $strobe_b_y
via via2 1.6 $strobe_b_y
vwire metal3 1.6 [expr {$vss_logic_y - 0.2}] $strobe_b_y
stack 0 $strobe_b_y 2 5
set tail_gate_y [expr {([pad_inner $tail_y 0.15 1] + [pad_outer $tail_y 0.15 1]) / 2.0}]
stack 0 $tail_gate_y 1 5
vwire metal5 0 $strobe_b_y $tail_gate_y

# Logic band: one column a gate, NMOS above PMOS. Gates run down the gap on Metal1, outputs
# on Metal3 between the drain strips, and nets across on Metal2 tracks.
proc logic_n {w fingers x sources outputs} {
    global logic_n_bottom logic_n_via_y vss_logic_y
    set y [expr {$logic_n_bottom + $w / 2.0}]
    sided sg13_lv_nmos $w 0.13 $fingers $x $y -1
    foreach j $sources {
        vwire metal1 [strip_x $x 0.13 $fingers $j] [strip_end $y $w -1] $vss_logic_y 0.26
    }
    foreach j $outputs {
        set strip [strip_x $x 0.13 $fingers $j]
        vwire metal1 $strip [strip_end $y $w -1] $logic_n_via_y 0.26
        stack $strip $logic_n_via_y 1 3 1
    }
}

proc logic_p {w fingers x sources outputs} {
    global logic_p_top vdd_bottom_y
    set y [expr {$logic_p_top - $w / 2.0}]
    sided sg13_lv_pmos $w 0.13 $fingers $x $y 1
    foreach j $sources {
        vwire metal1 [strip_x $x 0.13 $fingers $j] $vdd_bottom_y [strip_end $y $w 1] 0.26
    }
    set first [strip_x $x 0.13 $fingers [lindex $outputs 0]]
    set last [strip_x $x 0.13 $fingers [lindex $outputs end]]
    foreach j $outputs {
        via via1 [strip_x $x 0.13 $fingers $j] $y
    }
    if {$last > $first} {
        hwire metal2 $first $last $y
    }
    stack $first $y 1 3 1
    return $y
}

# Output drop from the NMOS drain to the PMOS drain
proc logic_out {x p_y} {
    global logic_n_via_y
    vwire metal3 $x $p_y $logic_n_via_y
}

# Gate across the gap, pads joined where a net drives both fingers. The line and its vias are
# 0.3 um wide, so the two gates of a NAND stay clear of the wide-metal spacing.
proc logic_gate {x1 x2} {
    global logic_n_bottom logic_p_top
    set n_pad [expr {$logic_n_bottom - 0.14}]
    set p_pad [expr {$logic_p_top + 0.14}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$n_pad - 0.16}] [expr {$x2 + 0.13}] $n_pad
    rect metal1 [expr {$x1 - 0.13}] $p_pad [expr {$x2 + 0.13}] [expr {$p_pad + 0.16}]
    vwire metal1 [expr {($x1 + $x2) / 2.0}] $p_pad $n_pad 0.3
}

proc logic {} {
    global track_1 track_2 track_3 half_width logic_n_via_y strobe_b_y
    set s1 -4.3
    set s2 -2.9
    set s3 -1.6
    set nand_s 0
    set nand_r 1.6
    set buffer 3.0

    # strobe buffer, taper of three
    logic_n 0.3 1 $s1 0 1
    logic_out [expr {$s1 + 0.255}] [logic_p 0.6 1 $s1 0 1]
    logic_gate $s1 $s1
    logic_n 0.6 1 $s2 0 1
    logic_out [expr {$s2 + 0.255}] [logic_p 1.5 1 $s2 0 1]
    logic_gate $s2 $s2
    logic_n 1 2 $s3 {0 2} 1
    logic_out $s3 [logic_p 2 2 $s3 {0 2} 1]
    logic_gate [expr {$s3 - 0.255}] [expr {$s3 + 0.255}]
    vwire metal3 $s3 $logic_n_via_y $strobe_b_y
    via via2 $s3 $strobe_b_y

    # NAND pair: series NMOS with the output outside, parallel PMOS with the output at both ends
    foreach x [list $nand_s $nand_r] {
        logic_n 0.6 2 $x 2 0
        logic_out [expr {$x - 0.51}] [logic_p 0.6 2 $x 1 {0 2}]
        logic_gate [expr {$x - 0.255}] [expr {$x - 0.255}]
        logic_gate [expr {$x + 0.255}] [expr {$x + 0.255}]
    }

    # output buffer, output on the inner strip
    logic_n 1 1 $buffer 1 0
    logic_out [expr {$buffer - 0.255}] [logic_p 2 1 $buffer 1 0]
    logic_gate $buffer $buffer

    # strobe and strobe_1, strobe_2
    hwire metal2 -$half_width $s1 $track_1
    via via1 $s1 $track_1 0.3
    label_port strobe metal2 [expr {0.15 - $half_width}] $track_1
    hwire metal2 [expr {$s1 + 0.255}] $s2 $track_2
    via via2 [expr {$s1 + 0.255}] $track_2
    via via1 $s2 $track_2 0.3
    hwire metal2 [expr {$s2 + 0.255}] $s3 $track_1
    via via2 [expr {$s2 + 0.255}] $track_1
    via via1 $s3 $track_1 0.3

    # set_b and reset_b from the output inverters
    hwire metal2 -3.345 [expr {$nand_s - 0.255}] $track_3
    via via1 [expr {$nand_s - 0.255}] $track_3 0.3
    hwire metal2 [expr {$nand_r - 0.255}] 3.345 $track_3
    via via1 [expr {$nand_r - 0.255}] $track_3 0.3

    # hold and hold_b
    hwire metal2 [expr {$nand_s - 0.51}] [expr {$nand_r + 0.255}] $track_1
    via via2 [expr {$nand_s - 0.51}] $track_1
    via via1 [expr {$nand_r + 0.255}] $track_1 0.3
    hwire metal2 [expr {$nand_s + 0.255}] $buffer $track_2
    via via1 [expr {$nand_s + 0.255}] $track_2 0.3
    via via2 [expr {$nand_r - 0.51}] $track_2
    via via1 $buffer $track_2 0.3

    # cmp
    hwire metal2 [expr {$buffer - 0.255}] $half_width $track_1
    via via2 [expr {$buffer - 0.255}] $track_1
    label_port cmp metal2 [expr {$half_width - 0.15}] $track_1
}

logic

# Supply ports
label_port vdd metal1 0 $vdd_top_y
label_port vss metal1 0 $vss_pair_y

select top cell
gds write latch.gds
quit -noprompt
