# Brovane cell array

# Set the schematic sizes
set lv_width 4.2
set lv_length 0.13
set hv_width 9.8
set hv_length 0.45
set keeper_width 0.15
set keeper_length 2.0
set segment_fingers 4
set msb_cells 15

# Set pitches and straps
set column_gap 1.0
set keeper_gap 0.3
set mid_gap 1.2
set tap_height 0.6
set stub_width 0.3
set track_width 0.2
set track_pitch 0.92
set track_margin 0.96
set vcas_width 0.6
set vcas_bar 1.0
set d_bar 6.0
set top_metal_gap 1.8
set half_gap 4.0
set edge_gap 1.0
set edge_bar 3.0

units microns
drc off
set rules $sg13g2::ruleset
set contact_pitch [expr {2 * [dict get $rules gate_to_diffcont]}]
set bar_inset [expr {[dict get $rules poly_surround] + [dict get $rules contact_size] / 2.0}]
set poly_end [dict get $rules gate_extension]

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Metal levels run from 1 (Metal1) to 7 (TopMetal2), and via n joins levels n and n + 1
proc stack {low high x0 y0 x1 y1 {grow_x 0.05} {grow_y 0.05}} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x0 - $grow_x}] [expr {$y0 - $grow_y}] [expr {$x1 + $grow_x}] [expr {$y1 + $grow_y}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# Start every cell empty, even where an older copy lies in the folder
proc new_cell {name} {
    cellname create $name
    load $name
}

proc place {cell x y orientation} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

# Draw each device size once, as its own cell
proc device {kind fingers} {
    global lv_width lv_length hv_width hv_length keeper_width keeper_length device_box
    set name cell_array_${kind}_nf$fingers
    if {[info exists device_box($name)]} {
        return $name
    }
    # Leave the keeper's gate unjoined. With conn_gates, the Metal1 of a lone finger's gate
    # contact runs past its poly to 0.145 um of the diffusion contact (M1.b).
    set joined [expr {$kind ne "keeper"}]
    if {$kind eq "hv"} {
        set parameters [dict merge [sg13g2::sg13_hv_nmos_defaults] \
            [list w $hv_width l $hv_length nf $fingers topc 1 botc 0]]
    } elseif {$kind eq "keeper"} {
        set parameters [dict merge [sg13g2::sg13_lv_nmos_defaults] \
            [list w [expr {$fingers * $keeper_width}] l $keeper_length nf 1 topc 1 botc 0]]
        set kind lv
    } else {
        set parameters [dict merge [sg13g2::sg13_lv_nmos_defaults] \
            [list w $lv_width l $lv_length nf $fingers topc 0 botc 1]]
    }
    # Draw no vias on the device, since its own Metal2 pieces are too small (M2.d)
    set parameters [dict merge $parameters [list viasrc 0 viadrn 0 viagate 0 conn_gates $joined doports 0]]
    new_cell $name
    box values 0 0 0 0
    sg13g2::sg13_${kind}_nmos_draw $parameters
    select top cell
    set device_box($name) [box values]
    select clear
    return $name
}

proc device_width {kind fingers} {
    global device_box
    set box $device_box([device $kind $fingers])
    expr {[lindex $box 2] - [lindex $box 0]}
}

proc stripe_x {centre length fingers k} {
    global contact_pitch
    expr {$centre + ($k - $fingers / 2.0) * ($length + $contact_pitch)}
}

# Find the heights in a slot, up from the bottom of its tap strip
proc slot_levels {} {
    global lv_width hv_width tap_height mid_gap bar_inset top_metal_gap vcas_width device_box poly_end
    set box $device_box([device lv 1])
    set reach [expr {[lindex $box 3] - [lindex $box 1] - $lv_width - $poly_end}]
    set lv_bar [expr {$tap_height + 0.55}]
    set lv_bottom [expr {$lv_bar - $bar_inset + $reach}]
    set lv_top [expr {$lv_bottom + $lv_width}]
    set hv_bottom [expr {$lv_top + $mid_gap}]
    set hv_top [expr {$hv_bottom + $hv_width}]
    set hv_bar [expr {$hv_top + $reach - $bar_inset}]
    set mid [expr {($lv_top + $hv_bottom) / 2.0}]
    set vcas_bottom [expr {$hv_bar + 0.05}]
    set vcas_top [expr {$vcas_bottom + $vcas_width}]
    return [dict create lv_bar $lv_bar lv_bottom $lv_bottom lv_top $lv_top \
        hv_bottom $hv_bottom hv_top $hv_top hv_bar $hv_bar mid $mid \
        vss_plate [expr {$mid - $top_metal_gap / 2.0}] d_plate [expr {$mid + $top_metal_gap / 2.0}] \
        d_plate_top [expr {$hv_top + 0.3}] vcas_bottom $vcas_bottom vcas_top $vcas_top \
        height [expr {$vcas_top + 0.3}]]
}

# Stack a stripe up to Metal5
# Source stripes get their TopVia1 here. The drain TopVia1 are drawn in the array cell, one
# stripe at a time, so that the planted missing-via fault can leave out a single segment's.
proc stripe_stack {x bottom top} {
    set y0 [expr {$bottom + 0.12}]
    set y1 [expr {$top - 0.12}]
    stack 1 5 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1 0.0 0.06
    rect metal5 [expr {$x - 0.31}] [expr {$y0 - 0.06}] [expr {$x + 0.31}] [expr {$y1 + 0.06}]
}

proc source_stripe {x} {
    global levels
    dict with levels {}
    stripe_stack $x $lv_bottom $lv_top
    rect via5 [expr {$x - 0.31}] [expr {$lv_bottom + 0.12}] [expr {$x + 0.31}] [expr {min($lv_top - 0.12, $vss_plate - 0.32)}]
}

# Draw one slot, upright, with x = 0 at its centre and y = 0 at the bottom of its tap strip
# Each device is {x fingers role}. A "cell" device is a cascode over a switch, with its keeper
# on the left of the switch. A "dummy" is a switch with every diffusion on vss, given as
# {x fingers dummy cascode_x side}, with a shorted cascode of one segment at cascode_x whose
# gate is tied on the given side.
proc slot {name devices tap_x} {
    global lv_length hv_length stub_width tap_height levels device_box bar_inset slot_devices segment_fingers
    global keeper_gap
    dict with levels {}
    set slot_devices($name) $devices
    foreach entry $devices {
        lassign $entry x fingers role
        device lv $fingers
        device hv [expr {$role eq "cell" ? $fingers : $segment_fingers}]
        if {$role eq "cell"} {
            device keeper $fingers
        }
    }
    new_cell $name

    foreach entry $devices {
        lassign $entry x fingers role cascode_x side
        set lv [device lv $fingers]
        place $lv $x [expr {$lv_bar - $bar_inset - [lindex $device_box($lv) 1]}] 0

        # Draw the switch gate pad and stub
        rect metal1 [expr {$x - $stub_width / 2}] [expr {$lv_bar - 0.4}] [expr {$x + $stub_width / 2}] $lv_bar
        rect metal2 [expr {$x - $stub_width / 2}] 0 [expr {$x + $stub_width / 2}] [expr {$lv_bar - 0.1}]
        rect via1 [expr {$x - 0.1}] [expr {$lv_bar - 0.35}] [expr {$x + 0.1}] [expr {$lv_bar - 0.15}]

        # Tie the switch sources
        for {set k 0} {$k <= $fingers} {incr k 2} {
            source_stripe [stripe_x $x $lv_length $fingers $k]
        }

        if {$role eq "dummy"} {
            set hv [device hv $segment_fingers]
            place $hv $cascode_x [expr {$hv_bar + $bar_inset - [lindex $device_box($hv) 3]}] 0

            # Tie the cascode gate down its outer side
            set first [stripe_x $cascode_x $hv_length $segment_fingers 0]
            set last [stripe_x $cascode_x $hv_length $segment_fingers $segment_fingers]
            set strap [expr {$side < 0 ? $first - 0.5 : $last + 0.5}]
            set edge [expr {$side < 0 ? $first : $last}]
            rect metal1 [expr {$strap - 0.15}] $mid [expr {$strap + 0.15}] [expr {$hv_bar + 0.08}]
            rect metal1 $strap [expr {$hv_bar - 0.08}] $edge [expr {$hv_bar + 0.08}]

            # Tie every dummy diffusion to the switch sources
            set left [expr {min([stripe_x $x $lv_length $fingers 0], $first, $strap) - 0.15}]
            set right [expr {max([stripe_x $x $lv_length $fingers $fingers], $last, $strap) + 0.15}]
            rect metal1 $left [expr {$mid - 0.15}] $right [expr {$mid + 0.15}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set sx [stripe_x $x $lv_length $fingers $k]
                rect metal1 [expr {$sx - 0.13}] [expr {$lv_top - 0.2}] [expr {$sx + 0.13}] $mid
            }
            for {set k 0} {$k <= $segment_fingers} {incr k} {
                set sx [stripe_x $cascode_x $hv_length $segment_fingers $k]
                rect metal1 [expr {$sx - 0.13}] $mid [expr {$sx + 0.13}] [expr {$hv_bottom + 0.2}]
            }
            continue
        }

        set hv [device hv $fingers]
        place $hv $x [expr {$hv_bar + $bar_inset - [lindex $device_box($hv) 3]}] 0

        # Place the keeper upright, left of the switch
        # Turned by 270 degrees, its diffusion contacts lie at top (mid) and bottom (vss) and
        # its poly contact on the outer side.
        set keeper [device keeper $fingers]
        set keeper_half_height [lindex $device_box($keeper) 2]
        set keeper_half_width [lindex $device_box($keeper) 3]
        set keeper_x [expr {$x + [lindex $device_box($lv) 0] - $keeper_gap - $keeper_half_width}]
        set keeper_y [expr {$lv_top - $keeper_half_height}]
        set keeper_top [expr {$keeper_y + $keeper_half_height}]
        place $keeper $keeper_x $keeper_y 270

        # Tie the keeper gate to its top contact and lift both to the drain bar
        set riser_left [expr {$keeper_x - 0.08}]
        rect metal1 [expr {$keeper_x - $keeper_half_width + 0.07}] [expr {$keeper_top - 0.62}] \
            [expr {$keeper_x + 0.18}] $keeper_top
        rect metal1 $riser_left [expr {$keeper_top - 0.3}] [expr {$keeper_x + 0.18}] $mid

        # Strap the keeper bottom contact to the outer switch source
        set keeper_bottom [expr {$keeper_y - $keeper_half_height}]
        rect metal1 [expr {$keeper_x + 0.02}] [expr {$keeper_bottom + 0.02}] \
            [expr {[stripe_x $x $lv_length $fingers 0] + 0.1}] [expr {$keeper_bottom + 0.25}]

        # Join the switch drains to the cascode sources
        set last_odd [expr {$fingers - 1 + $fingers % 2}]
        set left [expr {min([stripe_x $x $hv_length $fingers 0] - 0.13, [stripe_x $x $lv_length $fingers 1] - 0.13, $riser_left)}]
        set right [expr {max([stripe_x $x $hv_length $fingers $fingers], [stripe_x $x $lv_length $fingers $last_odd]) + 0.13}]
        rect metal1 $left [expr {$mid - 0.15}] $right [expr {$mid + 0.15}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [stripe_x $x $hv_length $fingers $k]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.13}] $mid [expr {$sx + 0.13}] [expr {$hv_bottom + 0.2}]
            } else {
                stripe_stack $sx $hv_bottom $hv_top
            }
            set sx [stripe_x $x $lv_length $fingers $k]
            if {$k % 2 == 1} {
                rect metal1 [expr {$sx - 0.13}] [expr {$lv_top - 0.2}] [expr {$sx + 0.13}] $mid
            }
        }

        # Lift the cascode gate to the vcas line
        stack 1 3 [expr {[stripe_x $x $hv_length $fingers 0] + 0.05}] [expr {$hv_bar + 0.1}] \
            [expr {[stripe_x $x $hv_length $fingers $fingers] - 0.05}] [expr {$hv_bar + 0.3}]
    }

    # Lift the substrate tap to TopMetal1
    stack 1 5 [expr {$tap_x - 0.2}] 0.1 [expr {$tap_x + 0.2}] [expr {$tap_height - 0.1}] 0.0 0.0
    rect via5 [expr {$tap_x - 0.31}] [expr {$tap_height / 2 - 0.31}] [expr {$tap_x + 0.31}] [expr {$tap_height / 2 + 0.31}]
}

# Read the LSB cells' gate ports and dummies from the schematic netlist
# The LSB slots are drawn by size, and the netlist says which gate port and instance each
# size has and how many dummy fingers it carries, so the drawn array and the schematic
# array keep one wiring and one gate load between them.
set netlist [file join [file dirname [file normalize [info script]]] .. spice cell_array.spice]
set handle [open $netlist r]
set inside ""
foreach line [split [read $handle] "\n"] {
    regexp {^\.subckt\s+(\S+)} $line -> inside
    if {[regexp {^\.ends} $line]} { set inside "" }
    if {$inside eq "cell_array" && [regexp -nocase {^(X\S+)\s+d_p\s+d_n\s+g_p(\d+)\s+g_n(\d+)\s+vcas\s+vss\s+lsb(\d+)_cell\s*$} $line -> instance port_p port_n weight]} {
        if {$port_p != $port_n} { error "cell_array: $instance has gate ports g_p$port_p and g_n$port_n" }
        set lsb_port($weight) $port_p
        set lsb_instance($weight) [string tolower $instance]
    }
    if {[regexp {^lsb(\d+)_cell$} $inside -> weight] && [regexp -nocase {^XMdum_([pn])\s+vss\s+g_([pn])\s+vss\s+vss\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$} $line -> half gate_half width length fingers]} {
        if {$half ne $gate_half || abs($width - $fingers * $lv_width) > 1e-6 || abs($length - $lv_length) > 1e-6} {
            error "cell_array: dummy of lsb${weight}_cell is not $fingers unit fingers: $line"
        }
        set dummy_fingers($weight,$half) $fingers
    }
}
close $handle
foreach weight {8 4 2 1} {
    if {![info exists lsb_port($weight)]} { error "cell_array: no lsb${weight}_cell in $netlist" }
    if {![info exists dummy_fingers($weight,p)] || ![info exists dummy_fingers($weight,n)]} {
        error "cell_array: no dummies of lsb${weight}_cell in $netlist"
    }
    if {$dummy_fingers($weight,p) != $dummy_fingers($weight,n)} { error "cell_array: lsb${weight}_cell has unequal dummies" }
}
puts "cell_array: LSB gate ports 8:g$lsb_port(8) 4:g$lsb_port(4) 2:g$lsb_port(2) 1:g$lsb_port(1) from $netlist"
puts "cell_array: LSB dummy fingers 8:$dummy_fingers(8,p) 4:$dummy_fingers(4,p) 2:$dummy_fingers(2,p) 1:$dummy_fingers(1,p)"

# Map a gate track to its port number
proc port_of {gate} {
    global lsb_gate lsb_port
    switch -- [expr {$gate - $lsb_gate}] {
        0 { return $lsb_port(8) }
        1 { return $lsb_port(4) }
        2 { return $lsb_port(2) }
        3 { return $lsb_port(1) }
    }
    return $gate
}

# Draw the slots
puts "cell_array: drawing the slots"
set levels [slot_levels]
dict with levels {}
set pitch [expr {[device_width hv $segment_fingers] + $column_gap}]
set quads [expr {$msb_cells + 1}]
set columns [expr {2 * $quads}]
set lsb_gate $msb_cells

slot cell_array_segment [list [list 0 $segment_fingers cell]] [expr {-$pitch / 2 + 0.75}]

# Pair the two smallest LSB cells in one slot
set width_2 [device_width hv 2]
set width_1 [device_width hv 1]
set span [expr {$width_2 + $column_gap + $width_1}]
set x_2 [expr {-$span / 2 + $width_2 / 2}]
set x_1 [expr {$span / 2 - $width_1 / 2}]
slot cell_array_lsb_pair [list [list $x_2 2 cell] [list $x_1 1 cell]] [expr {-$span / 2 + $width_2 + $column_gap / 2}]

# Close the row ends
# The gate-load dummies of the LSB cells close the switch rows, and each carries a shorted
# cascode dummy in the place of one more column. Each is {row side weight}.
set dummies [list {0 -1 4} {0 1 8} {1 -1 1} {1 1 2}]
set lv_half [expr {[device_width lv $segment_fingers] / 2}]
set row_end 0
foreach dummy $dummies {
    lassign $dummy row side weight
    set fingers $dummy_fingers($weight,p)
    set gate [expr {$lsb_gate + [lsearch {8 4 2 1} $weight]}]
    set name cell_array_lsb${weight}_dummy
    set width [device_width lv $fingers]
    set centre [expr {$side * (($columns - 1) / 2.0 * $pitch + $pitch - $lv_half + $width / 2)}]
    set cascode_x [expr {$side * ($columns + 1) / 2.0 * $pitch - $centre}]
    slot $name [list [list 0 $fingers dummy $cascode_x $side]] [expr {$side * ($width / 2 - 0.6)}]
    set row_end [expr {max($row_end, abs($centre) + $width / 2 + 0.3, abs($centre + $cascode_x) + $pitch / 2)}]
    lappend dummy_at($row) [list $centre $name $gate]
}

# Order the tracks from the row 0 side of the channel
# The LSB tracks come first and in this order, because where a row 0 stub and a row 1 stub
# share a column, the row 0 stub must end on the lower track.
set track_order [list [expr {$lsb_gate + 1}] $lsb_gate [expr {$lsb_gate + 3}] [expr {$lsb_gate + 2}]]
for {set cell 0} {$cell < $msb_cells} {incr cell} {
    lappend track_order $cell
}
set tracks [llength $track_order]
set channel [expr {2 * $track_margin + $tracks * $track_pitch}]
set row_0 [expr {$half_gap / 2 + $height}]
set row_1 [expr {$row_0 + $channel}]
set slots_edge [expr {$columns / 2.0 * $pitch}]
set bar_left [expr {-$row_end - $edge_gap - $edge_bar}]
set bar_right [expr {$row_end + $edge_gap + $edge_bar}]

# Look up what a column holds, as {slot {gate stub_x} ...}
proc column_slot {row column} {
    global quads columns lsb_gate slot_devices
    set lsb_pair [list cell_array_lsb_pair]
    foreach entry $slot_devices(cell_array_lsb_pair) gate [list [expr {$lsb_gate + 2}] [expr {$lsb_gate + 3}]] {
        lappend lsb_pair [list $gate [lindex $entry 0]]
    }
    if {$column == $quads - 1 && $row == 1} {
        return $lsb_pair
    }
    if {$column == $quads - 1} {
        return [list cell_array_segment [list $lsb_gate 0]]
    }
    if {$column == $quads} {
        return [list cell_array_segment [list [expr {$row == 0 ? $lsb_gate + 1 : $lsb_gate}] 0]]
    }
    return [list cell_array_segment [list [expr {min($column, $columns - 1 - $column)}] 0]]
}

# Name a segment's switch drain net after its schematic instance (xm3_xp1_mid)
# MSB cell K takes columns K and (columns - 1 - K), segments 0 and 1 in row 0 and 2 and 3 in row 1.
proc mid_name {half row column index} {
    global quads columns lsb_gate lsb_instance
    set gate [lindex [lindex [column_slot $row $column] [expr {$index + 1}]] 0]
    switch -- [expr {$gate - $lsb_gate}] {
        0 { return $lsb_instance(8)_x${half}[expr {$row}]_mid }
        1 { return $lsb_instance(4)_x${half}0_mid }
        2 { return $lsb_instance(2)_x${half}0_mid }
        3 { return $lsb_instance(1)_x${half}0_mid }
    }
    set segment [expr {2 * $row + ($column >= $quads ? 1 : 0)}]
    return xm${gate}_x${half}${segment}_mid
}

# Place the array
# The p half lies above the differential axis (y = 0) and the n half is its mirror image.
# Each MSB cell takes columns c and (columns - 1 - c) in both rows of a half, so that its
# four segments share the half's centre. The right half's slots are mirrored, so that every
# keeper faces away from the centre line and each MSB cell's segments are mirror images.
puts "cell_array: placing [expr {4 * $columns}] slots"
new_cell cell_array
foreach half {p n} sign {1 -1} {
    foreach row {0 1} origin [list $row_0 $row_1] direction {-1 1} {
        set orientation [expr {$sign * $direction > 0 ? 0 : "v"}]
        set y0 [expr {$sign * $origin}]
        set step [expr {$sign * $direction}]

        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column - ($columns - 1) / 2.0) * $pitch}]
            set mirror [expr {$column < $quads ? 1 : -1}]
            set content [column_slot $row $column]
            set name [lindex $content 0]
            place $name $x $y0 [expr {$mirror > 0 ? $orientation : ($orientation eq "v" ? 180 : "h")}]
            foreach stub [lrange $content 1 end] {
                lappend stubs($half,[lindex $stub 0]) [list [expr {$x + $mirror * [lindex $stub 1]}] $y0]
            }

            # Name the switch drain nets as in the schematic, for the stress probes
            set index 0
            foreach entry $slot_devices($name) {
                lassign $entry device_x
                set node [mid_name $half $row $column $index]
                incr index
                set label_x [expr {$x + $mirror * $device_x}]
                set label_y [expr {$y0 + $step * $mid}]
                rect metal1 [expr {$label_x - 0.1}] [expr {$label_y - 0.1}] [expr {$label_x + 0.1}] [expr {$label_y + 0.1}]
                label $node c metal1
            }

            # Drop the drain TopVia1
            foreach entry $slot_devices($name) {
                lassign $entry device_x fingers
                for {set k 1} {$k <= $fingers} {incr k 2} {
                    set sx [stripe_x [expr {$x + $mirror * $device_x}] $hv_length $fingers $k]
                    rect via5 [expr {$sx - 0.31}] [expr {$y0 + $step * max($hv_bottom + 0.12, $d_plate + 0.32)}] \
                        [expr {$sx + 0.31}] [expr {$y0 + $step * ($hv_top - 0.12)}]
                }
            }
        }
        foreach dummy $dummy_at($row) {
            lassign $dummy x name gate
            place $name $x $y0 $orientation
            lappend stubs($half,$gate) [list $x $y0]
        }

        # Draw the substrate tap strip
        rect psd [expr {-$row_end}] $y0 $row_end [expr {$y0 + $step * $tap_height}]
        rect psc [expr {0.1 - $row_end}] [expr {$y0 + $step * 0.1}] [expr {$row_end - 0.1}] [expr {$y0 + $step * ($tap_height - 0.1)}]

        # Lift the drain plate to TopMetal2
        rect metal6 [expr {-$slots_edge}] [expr {$y0 + $step * $d_plate}] $slots_edge [expr {$y0 + $step * $d_plate_top}]
        rect via6 [expr {-$slots_edge}] [expr {$y0 + $step * $d_plate}] $slots_edge [expr {$y0 + $step * $d_plate_top}]

        # Run the vcas line out to its bar
        set line_0 [expr {$y0 + $step * $vcas_bottom}]
        set line_1 [expr {$y0 + $step * $vcas_top}]
        rect metal3 [expr {-$slots_edge}] $line_0 [expr {$bar_right + $vcas_bar}] $line_1
        stack 3 4 [expr {$bar_right + 0.1}] [expr {min($line_0, $line_1) + 0.1}] [expr {$bar_right + $vcas_bar - 0.1}] [expr {max($line_0, $line_1) - 0.1}] 0.1 0.1
    }

    # Route the gate tracks and stubs
    # Every track runs the full row, so that each cell driver sees the same wire load.
    set far $bar_left
    foreach gate $track_order {
        foreach stub $stubs($half,$gate) {
            set far [expr {max($far, [lindex $stub 0] + 0.15)}]
        }
    }
    foreach gate $track_order {
        set track [expr {$sign * ($row_0 + $track_margin + ([lsearch $track_order $gate] + 0.5) * $track_pitch)}]
        foreach stub $stubs($half,$gate) {
            lassign $stub x y
            rect metal2 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] [expr {$track + ($track > $y ? 0.15 : -0.15)}]
            rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        }
        rect metal3 $bar_left [expr {$track - $track_width / 2}] $far [expr {$track + $track_width / 2}]
        port_label g_$half[port_of $gate] metal3 $bar_left [expr {$track - $track_width / 2}] [expr {$bar_left + 0.5}] [expr {$track + $track_width / 2}]
    }

    # Shield every gate track with vss lines
    # Bare neighbouring tracks coupled 27 fF each, and a switching gate line then kicked its
    # disabled neighbours: the carry DNL read -0.65 LSB on every carry of the extracted array.
    for {set index 0} {$index <= $tracks} {incr index} {
        set guard [expr {$sign * ($row_0 + $track_margin + $index * $track_pitch)}]
        rect metal3 $bar_left [expr {$guard - $track_width / 2}] $far [expr {$guard + $track_width / 2}]
        for {set column 0} {$column <= $columns} {incr column} {
            set x [expr {($column - $columns / 2.0) * $pitch}]
            stack 3 5 [expr {$x - 0.2}] [expr {$guard - 0.1}] [expr {$x + 0.2}] [expr {$guard + 0.1}]
            rect metal5 [expr {$x - 0.31}] [expr {$guard - 0.31}] [expr {$x + 0.31}] [expr {$guard + 0.31}]
            rect via5 [expr {$x - 0.31}] [expr {$guard - 0.31}] [expr {$x + 0.31}] [expr {$guard + 0.31}]
        }
    }

    # Draw the supply plates
    # The drain plates of the two rows are joined at their ends only, so that no TopMetal2
    # is wider than the 30 um that needs a slit.
    rect metal6 $bar_left [expr {$sign * ($row_0 - $vss_plate)}] $bar_right [expr {$sign * ($row_1 + $vss_plate)}]
    foreach x [list [expr {-$slots_edge}] [expr {$slots_edge - $d_bar}]] {
        rect metal7 $x [expr {$sign * ($row_0 - $d_plate)}] [expr {$x + $d_bar}] [expr {$sign * ($row_1 + $d_plate)}]
    }
    port_label d_$half metal7 -2 [expr {$sign * ($row_1 + $d_plate)}] 2 [expr {$sign * ($row_1 + $d_plate + 2)}]
}

# Join both halves' vss plates and the four vcas lines at the edges
set vss_reach [expr {$row_1 + $vss_plate}]
rect metal6 $bar_left [expr {-$vss_reach}] [expr {$bar_left + $edge_bar}] $vss_reach
rect metal6 [expr {$bar_right - $edge_bar}] [expr {-$vss_reach}] $bar_right $vss_reach
set vcas_reach [expr {$row_1 + $vcas_top}]
rect metal4 $bar_right [expr {-$vcas_reach}] [expr {$bar_right + $vcas_bar}] $vcas_reach
port_label vcas metal4 $bar_right -1 [expr {$bar_right + $vcas_bar}] 1
port_label vss metal6 -2 [expr {$row_0 + $channel / 2 - 1}] 2 [expr {$row_0 + $channel / 2 + 1}]

# Write the views
# Magic's unnamed start cell is deleted first, since writeall cannot save it.
select top cell
puts "cell_array: [llength [cellname list children cell_array]] slot cells, box [box values] um"
cellname delete (UNNAMED)
writeall force
gds write cell_array.gds
quit -noprompt
