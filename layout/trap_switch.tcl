# Brovane trap switch

# Set the sizes from the schematics
set cn 1.45e-12
set cnode 1.95e-12
set cmim_density 1.5e-3
set switch_w 440
set switch_fingers 22
set gate_l 0.45
set res_w 1.0
set res_l 3.58
# Level shifter devices: kind, total width and fingers
# Their columns below are placed by hand for these finger counts.
set shifter {
    MI1 {nmos 2 1}  MI2 {pmos 4 2}
    MN1 {nmos 16 8} MP1 {pmos 2 1}
    MN2 {nmos 16 8} MP2 {pmos 2 1}
    MO1 {nmos 8 4}  MO2 {pmos 16 8}
    MB1 {nmos 8 4}  MB2 {pmos 16 8}
}

# Derive the drawn sizes
# The MIM side is rounded to 10 nm so that its half stays on the 5 nm grid.
proc mim_side {cap} {
    global cmim_density
    return [expr {0.01 * round(sqrt($cap / $cmim_density) * 1e8)}]
}
set cap_side [mim_side $cn]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set node_side [mim_side $cnode]
set node_half [expr {$node_side / 2.0 + 0.6}]
set finger_w [expr {double($switch_w) / $switch_fingers}]
set pitch [expr {$gate_l + 0.38}]

set script_dir [file dirname [file normalize [info script]]]
units microns
drc off
load trap_switch_draft -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a square via of the given half size
proc cut {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a generator cell and place its origin at x y
proc place {name generator params x y} {
    load $name -silent
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    load trap_switch_draft
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# Join two Metal3 points with a vertical Metal4 jumper
proc jumper {x y1 y2} {
    cut via3 $x $y1
    cut via3 $x $y2
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Label a port on metal
proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Draw the switch transistor
puts "trap_switch: drawing the switch"
set half_span [expr {$switch_fingers * $pitch / 2.0}]
set plate_x [expr {$half_span + 0.2}]
set plate_y [expr {$finger_w / 2.0 - 0.5}]
set res_x [expr {$half_span + 3.2}]
set res_y [expr {$finger_w / 4.0}]
place msw sg13_hv_nmos [list w $finger_w l $gate_l nf $switch_fingers guard 1 \
    topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 doports 0] 0 0

# Strap sources and drains
# Even strips are node a (upper half), odd strips node b (lower half).
# The generator's own finger vias are left out, since their Metal2 ends sit
# closer than 0.21 um to the gate strap (M2.b).
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set x [expr {$k * $pitch - $half_span}]
    rect via1 [expr {$x - 0.1}] [expr {0.4 - $finger_w / 2.0}] [expr {$x + 0.1}] [expr {$finger_w / 2.0 - 0.4}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.1}] 0.6 [expr {$x + 0.1}] [expr {$plate_y - 0.1}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {0.1 - $plate_y}] [expr {$x + 0.1}] -0.6
    }
}
foreach {y1 y2} [list 0.5 $plate_y [expr {-$plate_y}] -0.5] {
    rect m3 -$plate_x $y1 $plate_x $y2
    rect via3 [expr {0.1 - $plate_x}] [expr {$y1 + 0.1}] [expr {$plate_x - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {0.1 - $plate_x}] [expr {$y1 + 0.1}] [expr {$plate_x - 0.1}] [expr {$y2 - 0.1}]
}

# Strap the gate on its lower poly contacts
set gate_y [expr {-$finger_w / 2.0 - 0.22}]
rect via2 [expr {0.1 - $half_span}] [expr {$gate_y - 0.1}] [expr {$half_span - 0.1}] [expr {$gate_y + 0.1}]
rect m3 [expr {-$half_span}] [expr {$gate_y - 0.175}] $half_span [expr {$gate_y + 0.175}]

# Place the node capacitors beside the switch and the Cn halves outside them
# The MIM edges of each pair are 2 um apart, so their top plates keep the
# TopMetal1 spacing while their Metal5 bottom plates are joined as node a or b.
puts "trap_switch: drawing the capacitors and resistors"
set node_x [expr {max(22.0, $res_x + 3.0) + $node_half}]
set cap_x [expr {$node_x + $node_side / 2.0 + 2.0 + $cap_side / 2.0}]
set cap_params [list w $cap_side l $cap_side doports 0]
set node_params [list w $node_side l $node_side doports 0]
place cap_a cap_cmim $cap_params -$cap_x 0
place cap_b cap_cmim $cap_params $cap_x 0
place cap_na cap_cmim $node_params -$node_x 0
place cap_nb cap_cmim $node_params $node_x 0

# Join node a and node b to the bottom plates on Metal5
set bridge_y [expr {$node_half - 0.6}]
set bridge_x1 [expr {$cap_x - $cap_half + 0.5}]
set bridge_x2 [expr {$node_x + $node_half - 0.5}]
rect m5 -$bridge_x1 -$bridge_y -$bridge_x2 $bridge_y
rect m5 $bridge_x2 -$bridge_y $bridge_x1 $bridge_y
rect m5 [expr {$node_half - $node_x - 1.0}] 0.5 $plate_x $plate_y
rect m5 -$plate_x -$plate_y [expr {$node_x - $node_half + 1.0}] -0.5

# Add tabs for n_p and n_n on the Cn top plates
set outer [expr {$cap_x + $cap_half}]
set top_inner [expr {$cap_x + $cap_side / 2.0 - 1.2}]
rect m6 [expr {-$outer - 3.0}] -2.0 -$top_inner 2.0
rect m6 $top_inner -2.0 [expr {$outer + 3.0}] 2.0

# Place the bias resistors
set res_params [list w $res_w l $res_l bar 0 doports 0]
set res_end [expr {$res_l / 2.0 + 0.24}]
place ra rppd $res_params -$res_x $res_y
place rb rppd $res_params $res_x -$res_y
foreach {x y} [list -$res_x [expr {$res_y + $res_end}] -$res_x [expr {$res_y - $res_end}] \
        $res_x [expr {-$res_y + $res_end}] $res_x [expr {-$res_y - $res_end}]] {
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
rect m3 [expr {-$res_x - 0.3}] [expr {$res_y + $res_end - 0.15}] [expr {0.1 - $plate_x}] [expr {$res_y + $res_end + 0.15}]
rect m3 [expr {$plate_x - 0.1}] [expr {-$res_y + $res_end - 0.15}] [expr {$res_x + 0.3}] [expr {-$res_y + $res_end + 0.15}]

# Set out the level shifter rows and tracks
puts "trap_switch: drawing the level shifter"
set gb_y [expr {-$finger_w / 2.0 - 3.0}]
set pmos_y [expr {$gb_y - 3.5}]
set nmos_y [expr {$pmos_y - 7.7}]
set tracks {outb 0 out 1 q 2 qb 3 inb 4 in 5}
set gate_rise 1.0
set bias_rise 14.0
set track_ends [list in -21.0 out $gate_rise outb $bias_rise]
proc track_y {net} {
    global tracks nmos_y
    return [expr {$nmos_y + 1.9 + 0.7 * [dict get $tracks $net]}]
}

# Drop from a device to its track
proc drop {x y net} {
    global track_ends
    jumper $x $y [track_y $net]
    dict lappend track_ends $net $x
}
# Every drop and rise sits 0.6 um or more from any other, so their Metal4 never meets.
set column_a -17.4
set columns [list \
    MI1 $column_a  MI2 -18.9 \
    MN1 -10.5      MP1 -12.0 \
    MN2 -1.0       MP2 -7.5 \
    MO1 7.0        MO2 0.5 \
    MB1 13.5       MB2 11.0]
set wiring {
    MI1 {in inb}  MN1 {in qb}  MN2 {inb q}  MO1 {qb out}  MB1 {q outb}
    MI2 {in inb}  MP1 {q qb}   MP2 {qb q}   MO2 {qb out}  MB2 {q outb}
}

foreach {name size} $shifter {
    lassign $size type width fingers
    lassign [dict get $wiring $name] gate_net drain_net
    set x [dict get $columns $name]
    set fw [expr {double($width) / $fingers}]
    set col0 [expr {$x - $fingers * $pitch / 2.0}]

    # Draw the device, gate contacts towards the tracks
    # The guard ring is moved 0.25 um out on both sides, because at its default
    # place the far end of the gate is too close to the ring's implant (pSD.i, pSD.j).
    set params [list w $fw l $gate_l nf $fingers guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 set_y_to_guard 0.47 doports 0]
    if {$type eq "nmos"} {
        set y $nmos_y
        set s 1.0
        place [string tolower $name] sg13_hv_nmos [concat $params topc 1 botc 0] $x $y
    } else {
        set y $pmos_y
        set s -1.0
        place [string tolower $name] sg13_hv_pmos [concat $params topc 0 botc 1] $x $y
    }

    # Tie sources to the guard ring
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set xs [expr {$col0 + $k * $pitch}]
        rect m1 [expr {$xs - 0.13}] [expr {$y + min(-1.75 * $s, -0.9 * $s)}] \
            [expr {$xs + 0.13}] [expr {$y + max(-1.75 * $s, -0.9 * $s)}]
    }

    # Strap the drains
    set yd [expr {$y + 0.3 * $s}]
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set xs [expr {$col0 + $k * $pitch}]
        rect via1 [expr {$xs - 0.1}] [expr {$y + min(-0.9 * $s, 0.7 * $s)}] \
            [expr {$xs + 0.1}] [expr {$y + max(-0.9 * $s, 0.7 * $s)}]
        rect via2 [expr {$xs - 0.1}] [expr {$yd - 0.15}] [expr {$xs + 0.1}] [expr {$yd + 0.15}]
    }
    set last [expr {$col0 + (($fingers - 1) / 2 * 2 + 1) * $pitch}]
    rect m3 [expr {$col0 + $pitch - 0.3}] [expr {$yd - 0.15}] [expr {$last + 0.3}] [expr {$yd + 0.15}]
    drop [expr {$col0 + $pitch}] $yd $drain_net

    # Pick up the gate
    set yg [expr {$y + 1.125 * $s}]
    rect via2 [expr {$col0 + 0.05}] [expr {$yg - 0.1}] [expr {$col0 + 0.35}] [expr {$yg + 0.1}]
    rect m3 [expr {$col0 - 0.1}] [expr {$yg - 0.15}] [expr {$col0 + 0.5}] [expr {$yg + 0.15}]
    drop [expr {$col0 + 0.2}] $yg $gate_net
}

# Run the tracks between the rows
dict for {net xs} $track_ends {
    set y [track_y $net]
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

# Feed the switch gate and the resistor bias
# Both rise through the gaps between the PMOS devices.
jumper $gate_rise [track_y out] $gate_y
rect m3 [expr {-$res_x - 0.15}] [expr {$gb_y - 0.15}] [expr {max($res_x, $bias_rise) + 0.15}] [expr {$gb_y + 0.15}]
jumper $bias_rise [track_y outb] $gb_y
jumper -$res_x [expr {$res_y - $res_end}] $gb_y
jumper $res_x [expr {-$res_y - $res_end}] $gb_y

# Lay supply rails on the guard rings
set mp1_x [dict get $columns MP1]
set mb2_x [dict get $columns MB2]
set mi2_x [dict get $columns MI2]
rect m1 [expr {$mp1_x - 1.0}] [expr {$pmos_y + 1.7}] [expr {$mb2_x + 3.9}] [expr {$pmos_y + 2.15}]
rect m1 [expr {$mi2_x - 1.4}] [expr {$pmos_y + 1.7}] [expr {$mi2_x + 1.4}] [expr {$pmos_y + 2.15}]
rect m1 [expr {$column_a - 1.0}] [expr {$nmos_y - 2.15}] [expr {[dict get $columns MB1] + 2.2}] [expr {$nmos_y - 1.7}]

# Return the node capacitors to vss on TopMetal1
# Their top plates carry the open trap's current, so they meet on a wide bar below
# the shifter, which one via stack joins to the shifter's vss rail.
set bar_top [expr {$nmos_y - 4.0}]
set bar_bottom [expr {$bar_top - 3.0}]
set node_top [expr {$node_side / 2.0 - 0.2}]
rect m6 [expr {-$node_x - 5.0}] $bar_bottom [expr {$node_x + 5.0}] $bar_top
foreach x [list -$node_x $node_x] {
    rect m6 [expr {$x - 5.0}] $bar_top [expr {$x + 5.0}] [expr {1.0 - $node_top}]
}
rect m1 -1.0 [expr {$bar_bottom + 0.5}] 1.0 [expr {$nmos_y - 1.7}]
foreach via {via1 via2 via3 via4 via5} {
    rect $via -0.8 [expr {$bar_bottom + 0.7}] 0.8 [expr {$bar_top - 0.7}]
}

# Flatten, then label the ports
flatten trap_switch
load trap_switch
label_port n_p m6 [expr {-$outer - 2.0}] 0 1
label_port n_n m6 [expr {$outer + 2.0}] 0 2
label_port band_sel m3 -20.7 [track_y in] 3
label_port vddh m1 [expr {$mp1_x + 2.0}] [expr {$pmos_y + 1.925}] 4
label_port vddl m1 $mi2_x [expr {$pmos_y + 1.925}] 5
label_port vss m1 $column_a [expr {$nmos_y - 1.925}] 6

# Name the inner nets for probes
foreach {name layer x y} [list a m5 [expr {$node_half - $node_x + 3.0}] [expr {$plate_y / 2.0}] \
        b m5 [expr {$node_x - $node_half - 3.0}] [expr {-$plate_y / 2.0}] \
        g m3 0 [expr {$gate_y + 0.14}] gb m3 0 $gb_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Write the views
select top cell
puts "trap_switch: [box width] x [box height] um"
save trap_switch.mag
gds write trap_switch.gds

# Add EXTBlock over the rppd bodies, which Magic leaves out of its GDS
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
puts [exec $python [file join $script_dir extblock.py] trap_switch.gds]
quit -noprompt
