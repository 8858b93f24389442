# ============================================================================
# rudq_core.tcl   Magic layout of the Rudquench oscillator core
# ============================================================================

# ----------------------------------------------------------------------------
# MIM sizes, kept equal to spice/rudq_core.sp
# ----------------------------------------------------------------------------
set unit_mim    5.9
set fixed_mim   14.70
set couple_mim  21.0
set tail_mim    30.0

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

drc off
snap internal
load rudq_core
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ----------------------------------------------------------------------------
proc i {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# cut region with both metals, the cut inset by the enclosure
proc vbox {cut x1 y1 x2 y2} {
    switch $cut {
        mcon {set lower locali; set upper metal1; set inset 0.06}
        via1 {set lower metal1; set upper metal2; set inset 0.06}
        via2 {set lower metal2; set upper metal3; set inset 0.05}
        via3 {set lower metal3; set upper metal4; set inset 0.06}
        via4 {set lower metal4; set upper metal5; set inset 0.21}
    }
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# single cut centred on a point
proc vpt {cut x y} {
    set half [dict get {mcon 0.145 via1 0.19 via2 0.19 via3 0.22 via4 0.8} $cut]
    vbox $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a 0.23 um source or drain strip, narrow across the strip
proc vstrip {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a 0.23 um strip of a turned device, narrow across the strip
proc hstrip {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 column on a 0.23 um strip, cuts every 0.32 um
proc vcolumn {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.09}] [expr {$x + 0.13}] [expr {$y2 - 0.09}]
}

# stack from metal2 to metal4 over a point, metal3 widened to its least area
proc stack23 {x y} {
    vpt via2 $x $y
    vpt via3 $x $y
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.22}] [expr {$x + 0.35}] [expr {$y + 0.22}]
}

# place a kit device, centre at (x, y), turned a quarter clockwise if turn is
# set; returns its guard ring half sizes as placed
proc device {name type x y turn args} {
    box values 0 0 0 0
    eval magic::gencell sky130::$type $name $args
    set bbox [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    if {$turn} {clockwise 90}
    set now [box values]
    set cx [expr {([lindex $now 0] + [lindex $now 2]) / 2}]
    set cy [expr {([lindex $now 1] + [lindex $now 3]) / 2}]
    shift_selection [expr {[i $x] - $cx}] [expr {[i $y] - $cy}]
    select clear
    set half [list [expr {[lindex $bbox 2] / 200.0}] [expr {[lindex $bbox 3] / 200.0}]]
    if {$turn} {return [lreverse $half]}
    return $half
}

# place a MIM, metal3 plate with its outer edge at x and centre height y;
# side p puts the plate left of x, side n right of x (mirrored)
proc mim {name size x y side} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    if {$side eq "n"} {sideways}
    set now [box values]
    set cy [expr {([lindex $now 1] + [lindex $now 3]) / 2}]
    if {$side eq "p"} {
        shift_selection [expr {[i $x] - [lindex $now 2]}] [expr {[i $y] - $cy}]
    } else {
        shift_selection [expr {[i $x] - [lindex $now 0]}] [expr {[i $y] - $cy}]
    }
    select clear
    # plate half width in um
    return [expr {([lindex $now 2] - [lindex $now 0]) / 400.0}]
}

proc shift_selection {dx dy} {
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}

proc port {text layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $text FreeSans 0.5um 0 0 0 c $layer
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The tank axis is x = 0, tank_p to the left and tank_n to the right. From the
# bottom: tail row, pair row, fixed and coupling capacitors, 31 bank rows
# (bit 0 lowest). Each bank row holds one unit of one bit: MIM, switch, MIM,
# mirrored about the axis. The first row of a bit also holds its two clamps.
# The fixed and coupling capacitors sit next to the pair and the coil's
# connection, because they carry most of the tank's current, which would
# otherwise cross about 1 ohm of metal5 sheet a side.
set row_pitch [expr {$unit_mim + 1.6}]
set tail_y    0.0
set pair_y    17.0
set fixed_y   [expr {$pair_y + 19.5}]
set couple_y  [expr {$fixed_y + $fixed_mim / 2.0 + 2.8 + $couple_mim / 2.0 + 0.4}]
set bank_y    [expr {$couple_y + $couple_mim / 2.0 + 6.0}]
set rail_vss  -51.5
set rail_vdd  -38.5
set bits {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4}
set rows [llength $bits]
set bit_gap  {0 1 1 3 2 5 3 11 4 19}
set first_row {0 1 3 7 15}

proc row_y {row} {
    global bank_y row_pitch
    return [expr {$bank_y + $row * $row_pitch}]
}

# ----------------------------------------------------------------------------
# Tail, 48 fingers and the mirror input between two shorted dummies
# ----------------------------------------------------------------------------
# w=4 l=0.5 unit fingers. Fingers 24 and 25, round the middle drain strip,
# are the two mirror input units. The diode therefore sits on the tail's own
# source strap, and the strap's drop no longer comes off the tail's Vgs.
set pitch 0.79
set ring [device xtail sky130_fd_pr__nfet_01v8 0 $tail_y 0 w 4 l 0.5 nf 50]
set tail_hw [lindex $ring 0]
set dummy [device xtail_dummy_l sky130_fd_pr__nfet_01v8 [expr {-$tail_hw - 2.72 / 2.0}] $tail_y 0 w 4 l 0.5 nf 2]
set dummy_hw [lindex $dummy 0]
device xtail_dummy_r sky130_fd_pr__nfet_01v8 [expr {$tail_hw + $dummy_hw}] $tail_y 0 w 4 l 0.5 nf 2
set dummy_x [expr {$tail_hw + $dummy_hw}]
set tail_end [expr {25 * $pitch}]
set strap_end [expr {$dummy_x + $pitch + 0.3}]

# gate bars, both finger ends on vtg
foreach sign {1 -1} {
    rect metal1 [expr {-$tail_end + 0.1}] [expr {$tail_y + $sign * 2.16}] \
        [expr {$tail_end - 0.1}] [expr {$tail_y + $sign * 2.6}]
}
rect metal1 [expr {-$tail_end + 0.1}] [expr {$tail_y + 2.16}] [expr {-$tail_end + 0.7}] [expr {$tail_y + 4.2}]
port vtg metal1 [expr {-$tail_end + 0.4}] [expr {$tail_y + 3.8}]

# strips: sources down, drains up, four via1 cuts each (0.16 mA a cut at
# 15 mA of tail); the mirror input's drain strip goes to the gate bar
for {set k 0} {$k <= 50} {incr k} {
    set x [expr {($k - 25) * $pitch}]
    rect metal1 [expr {$x - 0.16}] [expr {$tail_y - 1.94}] [expr {$x + 0.16}] [expr {$tail_y + 1.94}]
    if {$k == 25} {
        rect metal1 [expr {$x - 0.115}] [expr {$tail_y + 1.8}] [expr {$x + 0.115}] [expr {$tail_y + 2.3}]
    } elseif {$k % 2} {
        vcolumn $x [expr {$tail_y + 0.3}] [expr {$tail_y + 1.94}]
    } else {
        vcolumn $x [expr {$tail_y - 1.94}] [expr {$tail_y - 0.3}]
    }
}

# Drain bus and source strap: metal2 under metal3, two rows of via2 along
# the whole row, so a strip's current crosses about 2 um of metal2.
# Strip 1.1 ohm (4 via1), via2 rows 0.02 ohm (about 200 cuts) each side.
rect metal2 [expr {-$tail_end - 0.2}] [expr {$tail_y + 0.3}] [expr {$tail_end + 0.2}] [expr {$tail_y + 3.0}]
vbox via2 [expr {-$tail_end - 0.2}] [expr {$tail_y + 2.05}] [expr {$tail_end + 0.2}] [expr {$tail_y + 2.95}]
rect metal3 [expr {-$tail_end - 0.2}] [expr {$tail_y + 0.3}] [expr {$tail_end + 0.2}] [expr {$tail_y + 4.0}]
rect metal2 -$strap_end [expr {$tail_y - 3.0}] $strap_end [expr {$tail_y - 0.3}]
vbox via2 -$strap_end [expr {$tail_y - 2.95}] $strap_end [expr {$tail_y - 2.05}]

# vss strap, metal3 over metal4 from the rail to past the right dummy, tied
# to the source strap over its whole length
# Rail to the array's end: 28.7 um by 5.65 um, 5.1 sq of each, 0.12 ohm,
# 1.8 mV at 15 mA; 15 mA over 11.3 um of metal3 and metal4 is 1.3 mA/um.
set vss_lo [expr {$tail_y - 6.0}]
rect metal3 [expr {$rail_vss - 0.8}] $vss_lo [expr {$strap_end + 0.5}] [expr {$tail_y - 0.35}]
rect metal4 [expr {$rail_vss - 0.8}] $vss_lo [expr {$strap_end + 0.5}] [expr {$tail_y - 0.35}]
vbox via3 [expr {$rail_vss - 0.8}] $vss_lo [expr {$strap_end + 0.5}] [expr {$tail_y - 3.3}]

# dummies: every strip and gate on vss
foreach x0 [list [expr {-$dummy_x}] $dummy_x] {
    foreach k {-1 0 1} {
        vstrip [expr {$x0 + $k * $pitch}] [expr {$tail_y - 1.0}]
    }
    foreach sign {1 -1} {
        rect metal1 [expr {$x0 - $pitch - 0.115}] [expr {$tail_y + $sign * 1.8}] \
            [expr {$x0 + $pitch + 0.115}] [expr {$tail_y + $sign * 2.6}]
    }
    set outer [expr {$x0 > 0 ? 1 : -1}]
    rect locali [expr {$x0 + $outer * $pitch}] [expr {$tail_y - 0.1}] [expr {$x0 + $outer * ($dummy_hw + 0.08)}] [expr {$tail_y + 0.1}]
}

# ----------------------------------------------------------------------------
# Tail capacitor, four MIMs below the vss strap
# ----------------------------------------------------------------------------
# Bottom plates on vss, joined into one metal3 sheet that meets the strap
# along its lower edge. Top plates reach the tail drain plate through a
# metal5 sheet and a metal4 pad over the row. The 2f current reads 6.3 mA
# peak at ff_cold with the quench held high: sheet 2 sq of metal5
# (0.06 ohm), via4 and via3 arrays well under 0.1 ohm, against 4.5 ohm of
# reactance.
set tail_cap_gap 1.5
set tail_cap_row1 [expr {$tail_y - 6.0 - $tail_cap_gap - $tail_mim / 2.0 - 0.3}]
set tail_cap_row2 [expr {$tail_cap_row1 - $tail_mim - 0.6 - 2 * $tail_cap_gap}]
set tail_cap_hw 0
foreach row {1 2} y [list $tail_cap_row1 $tail_cap_row2] {
    set tail_cap_hw [mim xctail_p$row $tail_mim -$tail_cap_gap $y p]
    mim xctail_n$row $tail_mim $tail_cap_gap $y n
}
set tail_cap_out [expr {$tail_cap_gap + 2 * $tail_cap_hw}]
set tail_cap_lo [expr {$tail_cap_row2 - $tail_cap_hw}]
rect metal3 -$tail_cap_out $tail_cap_lo $tail_cap_out [expr {$tail_y - 5.0}]
foreach y [list $tail_cap_row1 $tail_cap_row2] {
    foreach sign {-1 1} {
        set cap_x [expr {$sign * ($tail_cap_gap + 2 * $tail_cap_hw - 0.2 - $tail_mim / 2.0)}]
        vbox via4 [expr {$cap_x - 12.0}] [expr {$y - 12.0}] [expr {$cap_x + 12.0}] [expr {$y + 12.0}]
    }
}
set tail_pad [expr {$tail_end - 0.5}]
vbox via3 -$tail_pad [expr {$tail_y + 0.6}] $tail_pad [expr {$tail_y + 3.7}]
vbox via4 -$tail_pad [expr {$tail_y + 0.6}] $tail_pad [expr {$tail_y + 3.7}]
rect metal5 -$tail_cap_out $tail_cap_lo $tail_cap_out [expr {$tail_y + 3.7}]

# ----------------------------------------------------------------------------
# Cross-coupled pair, ABAB... between two shorted dummies
# ----------------------------------------------------------------------------
# 24 fingers of 6 um: unit u (1..12) is fingers 2u-2 and 2u-1 round drain
# strip 2u-1; odd units drive tank_p, even units tank_n. Gate contacts at both
# ends of every finger (min_allc lowered so the l=0.25 contacts do not
# alternate).
set pitch 0.54
set ring [device xpair sky130_fd_pr__nfet_01v8 0 $pair_y 0 w 6 l 0.25 nf 24 min_allc 0.2]
set pair_hw [lindex $ring 0]
set pair_hh [lindex $ring 1]
set dummy [device xpair_dummy_l sky130_fd_pr__nfet_01v8 -100 $pair_y 0 w 6 l 0.25 nf 2 min_allc 0.2]
set dummy_hw [lindex $dummy 0]
set dummy_x [expr {$pair_hw + $dummy_hw}]
select cell xpair_dummy_l
shift_selection [i [expr {100 - $dummy_x}]] 0
select clear
device xpair_dummy_r sky130_fd_pr__nfet_01v8 $dummy_x $pair_y 0 w 6 l 0.25 nf 2 min_allc 0.2

# gate straps to the metal2 gate lines outside the row
set gate_near 4.5
set gate_far  5.6
for {set unit 1} {$unit <= 12} {incr unit} {
    set x [expr {(2 * $unit - 1 - 12) * $pitch}]
    set left  [expr {$x - $pitch / 2.0 - 0.145}]
    set right [expr {$x + $pitch / 2.0 + 0.145}]
    # tank_p units take their gate from tank_n on the near line
    set reach [expr {$unit % 2 ? $gate_near : $gate_far}]
    foreach sign {1 -1} {
        rect metal1 $left [expr {$pair_y + $sign * 3.16}] $right [expr {$pair_y + $sign * 3.6}]
        rect metal1 [expr {$x - 0.15}] [expr {$pair_y + $sign * 3.16}] [expr {$x + 0.15}] [expr {$pair_y + $sign * ($reach + 0.25)}]
        vpt via1 $x [expr {$pair_y + $sign * $reach}]
    }
}

# Strips: metal1 widened to 0.32 um along the whole finger, so a drain strip
# carries its 1.25 mA (15 mA of tail) at 2.7 mA/um where it meets its bus.
# Sources to the middle bus, drains of tank_p units up and of tank_n units
# down, five via1 cuts a strip (0.25 mA a cut).
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {($k - 12) * $pitch}]
    rect metal1 [expr {$x - 0.16}] [expr {$pair_y - 2.94}] [expr {$x + 0.16}] [expr {$pair_y + 2.94}]
    if {$k % 2 == 0} {
        vcolumn $x [expr {$pair_y - 0.98}] [expr {$pair_y + 0.98}]
    } elseif {(($k + 1) / 2) % 2} {
        vcolumn $x [expr {$pair_y + 1.14}] [expr {$pair_y + 2.94}]
    } else {
        vcolumn $x [expr {$pair_y - 2.94}] [expr {$pair_y - 1.14}]
    }
}
set span [expr {$pair_hw + 2 * $dummy_hw}]
foreach sign {1 -1} {
    rect metal2 -$span [expr {$pair_y + $sign * ($gate_near - 0.3)}] $span [expr {$pair_y + $sign * ($gate_near + 0.3)}]
    rect metal2 -$span [expr {$pair_y + $sign * ($gate_far - 0.3)}] $span [expr {$pair_y + $sign * ($gate_far + 0.3)}]
    rect metal2 -$pair_hw [expr {$pair_y + $sign * 1.14}] $pair_hw [expr {$pair_y + $sign * 3.9}]
}

# dummies: strips and gates on vss, tied to the vss rail by metal2
foreach x0 [list [expr {-$dummy_x}] $dummy_x] {
    foreach sign {1 -1} {
        rect metal1 [expr {$x0 - $pitch - 0.115}] [expr {$pair_y + $sign * 2.7}] \
            [expr {$x0 + $pitch + 0.115}] [expr {$pair_y + $sign * 3.6}]
    }
    set outer [expr {$x0 > 0 ? 1 : -1}]
    rect locali [expr {$x0 + $outer * $pitch}] [expr {$pair_y - 0.1}] [expr {$x0 + $outer * ($dummy_hw + 0.08)}] [expr {$pair_y + 0.1}]
}
vstrip [expr {-$dummy_x - $pitch}] [expr {$pair_y + 2.75}]
rect metal2 $rail_vss [expr {$pair_y + 2.55}] [expr {-$dummy_x - $pitch + 0.16}] [expr {$pair_y + 2.95}]

# Tail: metal2 bus under a metal3 plate through the middle of the row, via2
# between the source columns, and a 4 um metal3 riser each side past the
# dummies down to the tail row's drain plate.
# Risers 3 sq, 0.14 ohm each; plate 3.8 sq a side, 0.18 ohm end to end;
# 7.5 mA a side at 15 mA is 3.8 mA/um in the plate, 1.9 mA/um in a riser.
set riser_in  [expr {$pair_hw + 0.45}]
set riser_out [expr {$riser_in + 4.0}]
rect metal2 -$riser_out [expr {$pair_y - 0.98}] $riser_out [expr {$pair_y + 0.98}]
rect metal3 -$riser_out [expr {$pair_y - 0.98}] $riser_out [expr {$pair_y + 0.98}]
for {set k 1} {$k <= 23} {incr k 2} {
    set x [expr {($k - 12) * $pitch}]
    vbox via2 [expr {$x - 0.19}] [expr {$pair_y - 0.98}] [expr {$x + 0.19}] [expr {$pair_y + 0.98}]
}
foreach sign {-1 1} {
    rect metal3 [expr {$sign * $riser_in}] [expr {$tail_y + 0.3}] [expr {$sign * $riser_out}] [expr {$pair_y + 0.98}]
    vbox via2 [expr {$sign * $riser_in}] [expr {$pair_y - 0.98}] [expr {$sign * $riser_out}] [expr {$pair_y + 0.98}]
}

# Tank: each bus under a metal3 plate with two rows of via2, each plate to a
# metal4 strap over its own half of the row by via3, and the strap to the
# metal5 sheet by via4 right above the pair, where the coil connects. The
# gate lines join the straps by via2 and via3 stacks set between the units'
# via1 cuts.
# Per side: 70 via2 0.05 ohm, 96 via3 0.04 ohm, strap 1.2 sq 0.06 ohm, six
# via4 0.06 ohm, and 0.15 ohm of the six strips' via1 in parallel.
foreach sign {1 -1} {
    rect metal3 -$pair_hw [expr {$pair_y + $sign * 1.5}] $pair_hw [expr {$pair_y + $sign * 3.95}]
    vbox via2 -$pair_hw [expr {$pair_y + $sign * 3.0}] $pair_hw [expr {$pair_y + $sign * 3.9}]
}
vbox via3 -6.9 [expr {$pair_y + 1.5}] -0.3 [expr {$pair_y + 3.95}]
vbox via3 0.3 [expr {$pair_y - 3.95}] 6.9 [expr {$pair_y - 1.5}]
foreach x {1.62 3.78 6.2} {
    foreach sign {1 -1} {
        stack23 [expr {-$x}] [expr {$pair_y + $sign * $gate_far}]
        stack23 $x [expr {$pair_y + $sign * $gate_near}]
    }
}
foreach sign {-1 1} {
    rect metal4 [expr {$sign * 0.3}] [expr {$pair_y - 5.95}] [expr {$sign * 6.9}] [expr {$pair_y + 10.5}]
    vbox via4 [expr {$sign * 0.8}] [expr {$pair_y + 6.3}] [expr {$sign * 6.9}] [expr {$pair_y + 10.5}]
}

# ----------------------------------------------------------------------------
# Bank rows
# ----------------------------------------------------------------------------
# switch: one w=16 finger a unit, turned to lie along the row on the axis, sw_p
# strip above the gate and sw_n strip below, so the row is point-symmetric
# about its centre. Both finger ends are contacted and tied to the on_b lines,
# one on metal3 over each end.
# clamps: one finger a bit and side, as wide as the bit has units, clamp_p
# above and clamp_n below the switch of the bit's first row, all three
# sharing their ring sides.
set switch_w 16
set on_x     [expr {$switch_w / 2.0 + 0.275}]
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set bit [lindex $bits $row]
    set first [expr {$row == [lindex $first_row $bit]}]
    set ring [device xswitch_r$row sky130_fd_pr__nfet_01v8 0 $y 1 w $switch_w l 0.15 nf 1]
    set switch_hw [lindex $ring 0]
    set switch_hh [lindex $ring 1]

    # gate ends to the on_b lines, each via set off the finger line to clear
    # the strip ends, on the side away from the bus that passes it
    foreach sign {-1 1} {
        set x [expr {$sign * $on_x}]
        set via_y [expr {$y + $sign * 0.7}]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $via_y
        vpt via1 $x $via_y
        vpt via2 $x $via_y
    }
    foreach x [list -$on_x $on_x] {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 2.5}] [expr {$x + 0.2}] [expr {$y + 2.5}]
    }

    # sw_p strip up, sw_n strip down, a via every 2 um; buses held 0.7 um off
    # the finger line to cut the sw_p to sw_n coupling, out to the MIM plates
    for {set k 0} {$k < 8} {incr k} {
        foreach sign {1 -1} {
            set x [expr {$sign * (-7.5 + 2 * $k)}]
            hstrip $x [expr {$y + $sign * 0.22}]
            rect metal2 [expr {$x - 0.22}] [expr {$y + $sign * 0.22}] [expr {$x + 0.22}] [expr {$y + $sign * 0.8}]
        }
    }
    set plate_in [expr {$switch_hw + 0.6}]
    rect metal2 [expr {-$plate_in - 1.6}] [expr {$y + 0.7}] 6.8 [expr {$y + 1.3}]
    rect metal2 -6.8 [expr {$y - 1.3}] [expr {$plate_in + 1.6}] [expr {$y - 0.7}]
    vbox via2 [expr {-$plate_in - 1.5}] [expr {$y + 0.7}] [expr {-$plate_in - 0.9}] [expr {$y + 1.3}]
    vbox via2 [expr {$plate_in + 0.9}] [expr {$y - 1.3}] [expr {$plate_in + 1.5}] [expr {$y - 0.7}]

    # clamps: near strip to the switch bus, far strip to the ring, gate ends
    # out to the on_b lines
    if {$first} {
        set clamp_w [llength [lsearch -all $bits $bit]]
        foreach side {p n} sign {1 -1} {
            set cy [expr {$y + $sign * 2 * $switch_hh}]
            device xclamp${bit}_$side sky130_fd_pr__nfet_01v8 0 $cy 1 w $clamp_w l 0.15 nf 1
            set drain_y [expr {$cy - $sign * 0.22}]
            hstrip 0 $drain_y
            rect metal2 -0.22 [expr {$y + $sign * 1.0}] 0.22 $drain_y
            rect locali -0.1 [expr {$cy + $sign * 0.24}] 0.1 [expr {$cy + $sign * ($switch_hh + 0.08)}]
            set via_y [expr {$cy + $sign * 0.7}]
            foreach end {-1 1} {
                set x [expr {$end * $on_x}]
                rect metal1 [expr {$end * ($clamp_w / 2.0 + 0.16)}] [expr {$cy - 0.115}] \
                    [expr {$x + $end * 0.115}] [expr {$cy + 0.115}]
                rect metal1 [expr {$x - 0.115}] $cy [expr {$x + 0.115}] $via_y
                vpt via1 $x $via_y
                vpt via2 $x $via_y
            }
        }
    }

    # unit MIMs, p half and its mirror image
    set plate_hw [mim xbank_p_r$row $unit_mim -$plate_in $y p]
    mim xbank_n_r$row $unit_mim $plate_in $y n

    # top plates to the tank sheets
    set cap_x [expr {$plate_in + 2 * $plate_hw - 0.2 - $unit_mim / 2.0}]
    foreach sign {-1 1} {
        vbox via4 [expr {$sign * $cap_x - 1.6}] [expr {$y - 1.6}] [expr {$sign * $cap_x + 1.6}] [expr {$y + 1.6}]
    }

    # plates of one bit joined row to row, rings joined by local interconnect
    if {$row > 0 && [lindex $bits [expr {$row - 1}]] == $bit} {
        foreach sign {-1 1} {
            rect metal3 [expr {$sign * ($plate_in + 0.5)}] [expr {$y - $row_pitch + 3.0}] \
                [expr {$sign * ($plate_in + 2 * $plate_hw - 0.5)}] [expr {$y - 3.0}]
        }
    }
    set reach [expr {$first ? 3 * $switch_hh : $switch_hh}]
    set below [expr {$row ? $ring_top : $pair_y + $pair_hh}]
    rect locali -0.7 [expr {$below - 0.08}] -0.45 [expr {$y - $reach + 0.08}]
    set ring_top [expr {$y + $reach}]
}
set plate_out [expr {$plate_in + 2 * $plate_hw}]

# on_b lines joined within a bit, carried into its control gap
for {set row 1} {$row < $rows} {incr row} {
    if {[lindex $bits $row] == [lindex $bits [expr {$row - 1}]]} {
        foreach x [list -$on_x $on_x] {
            rect metal3 [expr {$x - 0.2}] [expr {[row_y $row] - $row_pitch}] [expr {$x + 0.2}] [row_y $row]
        }
    }
}

# ----------------------------------------------------------------------------
# Bias resistors, inverters and control lines
# ----------------------------------------------------------------------------
# Each bit has one gap between rows for its lines, on_b below off_b. Resistor
# b stands in its own column, sw_b end level with the bit's first row.
foreach {bit gap} $bit_gap {
    set gap_y [expr {[row_y $gap] - $row_pitch / 2.0}]
    set on_y  [expr {$gap_y - 0.6}]
    set off_y [expr {$gap_y + 0.6}]
    set sw_y  [row_y [lindex $first_row $bit]]
    set res_x [expr {$plate_out + 2.0 + (4 - $bit) * 2.2}]
    set res_cy [expr {$sw_y + 21.0}]

    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * $res_x}]
        set ring [device xbias${bit}_$side sky130_fd_pr__res_high_po_0p35 $x $res_cy 0 w 0.35 l 40]
        # sw end
        rect metal1 [expr {$x - 0.16}] [expr {$sw_y - 0.3}] [expr {$x + 0.16}] [expr {$sw_y + 0.3}]
        vstrip $x $sw_y
        vpt via2 $x $sw_y
        rect metal3 $x [expr {$sw_y - 0.3}] [expr {$sign * ($plate_out - 1.0)}] [expr {$sw_y + 0.3}]
        # off end, down the ring side to the off line
        set top_y [expr {$res_cy + 21.0}]
        set side_x [expr {$x - $sign * 0.74}]
        rect metal1 $x [expr {$top_y - 0.3}] $side_x [expr {$top_y + 0.3}]
        rect metal1 [expr {$side_x - 0.15}] [expr {$off_y - 0.3}] [expr {$side_x + 0.15}] [expr {$top_y + 0.3}]
        vpt via1 $side_x $off_y
    }
    rect metal2 [expr {$rail_vdd + 4.6}] [expr {$off_y - 0.25}] [expr {$res_x + 1.0}] [expr {$off_y + 0.25}]
    rect metal2 [expr {$rail_vdd + 8.0}] [expr {$on_y - 0.25}] [expr {$on_x + 0.3}] [expr {$on_y + 0.25}]
    foreach x [list -$on_x $on_x] {
        vpt via2 $x $on_y
        rect metal3 [expr {$x - 0.2}] $on_y [expr {$x + 0.2}] [row_y [lindex $first_row $bit]]
        if {$bit < 4} {
            set last [expr {[lindex $first_row [expr {$bit + 1}]] - 1}]
            rect metal3 [expr {$x - 0.2}] $on_y [expr {$x + 0.2}] [row_y $last]
        }
    }

    # inverters: input pair in column A, output pair in column B
    set xa [expr {$rail_vdd + 3.0}]
    set xb [expr {$xa + 4.0}]
    set ny [expr {$gap_y - 2.4}]
    set py [expr {$gap_y + 2.6}]
    device xinv${bit}_in_n  sky130_fd_pr__nfet_01v8 $xa $ny 0 w 1 l 0.15 nf 1
    device xinv${bit}_in_p  sky130_fd_pr__pfet_01v8 $xa $py 0 w 2 l 0.15 nf 1
    device xinv${bit}_out_n sky130_fd_pr__nfet_01v8 $xb $ny 0 w 1 l 0.15 nf 1
    device xinv${bit}_out_p sky130_fd_pr__pfet_01v8 $xb $py 0 w 2 l 0.15 nf 1

    # gates, each column straight up from the n top pad to the p bottom pad
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.145}] [expr {$ny + 0.66}] [expr {$x + 0.145}] [expr {$py - 1.16}]
    }
    port bank$bit metal1 $xa $gap_y
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.145}] [expr {$ny - 0.66}] [expr {$x + 0.145}] [expr {$ny - 1.1}]
        rect metal1 [expr {$x - 0.145}] [expr {$py + 1.2}] [expr {$x + 0.145}] [expr {$py + 1.65}]
    }

    # sources: left strips, to the rings by local interconnect and to the rails
    foreach x [list $xa $xb] {
        rect locali [expr {$x - 0.24}] [expr {$ny - 0.1}] [expr {$x - 0.87}] [expr {$ny + 0.1}]
        rect locali [expr {$x - 0.24}] [expr {$py - 0.1}] [expr {$x - 0.87}] [expr {$py + 0.1}]
        rect metal1 [expr {$x - 0.24}] [expr {$ny - 0.15}] [expr {$x - 1.3}] [expr {$ny + 0.15}]
        rect metal1 [expr {$x - 0.24}] [expr {$py - 0.15}] [expr {$x - 1.3}] [expr {$py + 0.15}]
        vpt via1 [expr {$x - 1.3}] $ny
        vpt via1 [expr {$x - 1.3}] $py
    }
    rect metal2 [expr {$rail_vss - 0.5}] [expr {$ny - 0.2}] [expr {$xb - 1.1}] [expr {$ny + 0.2}]
    rect metal2 [expr {$rail_vdd - 0.5}] [expr {$py - 0.2}] [expr {$xb - 1.1}] [expr {$py + 0.2}]
    vpt via2 $rail_vss $ny
    vpt via2 $rail_vdd $py

    # off: column A drains to column B gates; on: column B drains
    rect metal1 [expr {$xa + 0.24}] [expr {$ny - 0.15}] [expr {$xa + 2.0}] [expr {$ny + 0.15}]
    rect metal1 [expr {$xa + 0.24}] [expr {$py - 0.15}] [expr {$xa + 2.0}] [expr {$py + 0.15}]
    rect metal1 [expr {$xa + 1.7}] [expr {$ny - 0.15}] [expr {$xa + 2.0}] [expr {$py + 0.15}]
    rect metal1 [expr {$xa + 1.7}] [expr {$gap_y - 0.15}] $xb [expr {$gap_y + 0.15}]
    vpt via1 [expr {$xa + 1.85}] $off_y
    rect metal1 [expr {$xb + 0.24}] [expr {$ny - 0.15}] [expr {$xb + 2.0}] [expr {$ny + 0.15}]
    rect metal1 [expr {$xb + 0.24}] [expr {$py - 0.15}] [expr {$xb + 2.0}] [expr {$py + 0.15}]
    rect metal1 [expr {$xb + 1.7}] [expr {$ny - 0.15}] [expr {$xb + 2.0}] [expr {$py + 0.15}]
    vpt via1 [expr {$xb + 1.85}] $on_y
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
set top_row_y [row_y [expr {$rows - 1}]]
rect metal3 [expr {$rail_vss - 0.8}] [expr {$tail_y - 2.0}] [expr {$rail_vss + 0.8}] [expr {$top_row_y + 4}]
rect metal3 [expr {$rail_vdd - 0.8}] [expr {$bank_y - 8}] [expr {$rail_vdd + 0.8}] [expr {$top_row_y + 4}]
vpt via2 $rail_vss [expr {$pair_y + 2.7}]
port vss metal3 $rail_vss [expr {$tail_y - 1.0}]
port vdd metal3 $rail_vdd [expr {$bank_y - 7}]

# ----------------------------------------------------------------------------
# Fixed and coupling capacitors
# ----------------------------------------------------------------------------
# fixed_a (top tank_p) left of the axis, fixed_b (top tank_n) its mirror
# image; each bottom plate reaches the other tank sheet by a metal5 tongue
set gap 2.5
set fixed_hw [mim xfixed_a $fixed_mim -$gap $fixed_y p]
mim xfixed_b $fixed_mim $gap $fixed_y n
set fixed_top [expr {$fixed_y + $fixed_mim / 2.0 + 0.3}]
set fixed_bot [expr {$fixed_y - $fixed_mim / 2.0 - 0.3}]
foreach sign {-1 1} {
    rect metal4 [expr {$sign * ($gap + 0.3)}] [expr {$fixed_bot + 0.5}] [expr {$sign * 0.6}] [expr {$fixed_top - 0.5}]
    set cap_x [expr {$gap + 2 * $fixed_hw - 0.2 - $fixed_mim / 2.0}]
    vbox via4 [expr {$sign * $cap_x - 5.0}] [expr {$fixed_y - 5.0}] [expr {$sign * $cap_x + 5.0}] [expr {$fixed_y + 5.0}]
}
set tongue_lo [expr {$fixed_y - 0.8}]
set tongue_hi [expr {$fixed_y + 0.8}]
vbox via4 -2.6 [expr {$tongue_hi + 0.4}] -0.6 [expr {$fixed_top - 0.6}]
vbox via4 0.6 [expr {$fixed_bot + 0.6}] 2.6 [expr {$tongue_lo - 0.4}]
rect metal5 -2.8 $tongue_hi 4.4 [expr {$fixed_top - 0.4}]
rect metal5 -4.4 [expr {$fixed_bot + 0.4}] 2.8 $tongue_lo

set couple_hw [mim xcouple_p $couple_mim -$gap $couple_y p]
mim xcouple_n $couple_mim $gap $couple_y n
foreach sign {-1 1} net {ant_p ant_n} {
    set cap_x [expr {$gap + 2 * $couple_hw - 0.2 - $couple_mim / 2.0}]
    vbox via4 [expr {$sign * $cap_x - 6.0}] [expr {$couple_y - 6.0}] [expr {$sign * $cap_x + 6.0}] [expr {$couple_y + 6.0}]
    rect metal3 [expr {$sign * ($gap + 0.4)}] [expr {$couple_y - 0.5}] [expr {$sign * ($gap + 1.0)}] [expr {$couple_y + 0.5}]
    port $net metal3 [expr {$sign * ($gap + 0.7)}] $couple_y
}

# ----------------------------------------------------------------------------
# Tank sheets on metal5
# ----------------------------------------------------------------------------
# Along the bank the sheets keep clear of the switches and on_b lines, which
# would otherwise load the tank. Sheet from the pair to the first bank row:
# about 60 um of 20 um metal5, 0.09 ohm a side.
set sheet_top [expr {$couple_y + $couple_mim / 2.0}]
set bank_lo   [expr {$bank_y - 3.0}]
set bank_hi   [expr {$top_row_y + 3.0}]
foreach sign {-1 1} net {tank_p tank_n} {
    rect metal5 [expr {$sign * 4.4}] [expr {$pair_y + 7.2}] [expr {$sign * ($gap + 2 * $couple_hw)}] $sheet_top
    rect metal5 [expr {$sign * 4.4}] $sheet_top [expr {$sign * ($plate_out - 0.2)}] $bank_lo
    rect metal5 [expr {$sign * ($plate_in + 0.5)}] $bank_lo [expr {$sign * ($plate_out - 0.2)}] $bank_hi
    port $net metal5 [expr {$sign * 3.85}] [expr {$pair_y + 8.4}]
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
puts "rudq_core bbox um: [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"
file mkdir $out_dir
cd $out_dir
writeall force
gds write rudq_core.gds
quit -noprompt
