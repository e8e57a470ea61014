# Analog switch

namespace eval crispcells {
    # Routing sizes of the switch, in um.
    # The well space keeps n-diffusion 0.34 um from the n-well, and the
    # inverter has the kit's shortest gate.
    variable switch_route [dict create \
        bus 0.32 \
        trunk 0.4 \
        link_gap 1.0 \
        overhang 0.2 \
        strap 1.0 \
        device_space 0.27 \
        clearance 0.3 \
        ring_width 0.5 \
        well_space 0.35 \
        well_gap 0.3 \
        via_trim 0.2 \
        inverter_l 0.15]
}

# Draw an nfet or CMOS switch with half-size dummies and its inverter.
# This command hides Tcl's own switch inside the namespace, so the
# package's own code spells that one ::switch.
proc crispcells::switch {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {kind choice {nfet cmos} required {}} \
        {w real {0.84 20 0.02} required um} \
        {l real {0.15 2 0.01} required um} \
        {dummies flag {} 1 {}}]
    set option [options crispcells::switch $rules $args]
    drawing crispcells::switch {draw_switch $option}
}

# Make one single-finger device with Magic's generator, its gate
# contact above, below or on both sides of the diffusion, and measure
# what it drew. Return a dict of the cell, the centre y and box of its
# diffusion, the gate pad that its bus joins (the lower one of two),
# the upper pad if any, and the x span of its left contact column, in
# um from the cell's origin.
proc crispcells::switch_device {device w l side} {
    variable per_um
    set top [expr {$side eq "top"}]
    set parameters [dict create w $w l $l nf 1 m 1 guard 0 topc [expr {$side ne "bottom"}] botc [expr {$side ne "top"}] \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    set type [expr {[string match pfet* $device] ? "p" : "n"}]

    # Measure the diffusion, then the metal beside and beyond it
    pushstack $cell
    select top cell
    lassign [select bbox] cell_left cell_bottom cell_right cell_top
    select clear
    box values $cell_left $cell_bottom $cell_right $cell_top
    select area ${type}diff,${type}dc,${type}fet
    set diffusion [select bbox]
    select clear
    lassign $diffusion left bottom right top_edge
    box values $cell_left $bottom 0 $top_edge
    select area m1
    lassign [select bbox] column_left - column_right -
    select clear
    if {$top} {
        box values $cell_left [expr {$top_edge + 1}] $cell_right $cell_top
    } else {
        box values $cell_left $cell_bottom $cell_right [expr {$bottom - 1}]
    }
    select area m1
    set pad [select bbox]
    select clear
    set top_pad {}
    if {$side eq "both"} {
        box values $cell_left [expr {$top_edge + 1}] $cell_right $cell_top
        select area m1
        set top_pad [select bbox]
        select clear
    }
    popstack
    set scale [expr {double($per_um)}]
    lassign $diffusion - bottom - top_edge
    return [dict create cell $cell centre [expr {($bottom + $top_edge) / 2.0 / $scale}] \
        diffusion [lmap value $diffusion {expr {$value / $scale}}] \
        pad [lmap value $pad {expr {$value / $scale}}] \
        top_pad [lmap value $top_pad {expr {$value / $scale}}] \
        column [list [expr {$column_left / $scale}] [expr {$column_right / $scale}]]]
}

# Place a measured device with its gate at x and its diffusion centred on y
proc crispcells::place_device {device name x y} {
    lassign [dict get $device diffusion] - bottom - top
    add_instance [dict get $device cell] $name $x [on_grid [expr {$y - ($bottom + $top) / 2.0}]]
}

# Give a placed device's diffusion and pad boxes, and the x spans of
# its two contact columns, in the cell's coordinates
proc crispcells::device_boxes {device x y} {
    lassign [dict get $device diffusion] left bottom right top
    set shift [expr {$y - ($bottom + $top) / 2.0}]
    lassign [dict get $device pad] pad_left pad_bottom pad_right pad_top
    lassign [dict get $device column] column_left column_right
    return [dict create \
        diffusion [list [expr {$x + $left}] [expr {$bottom + $shift}] [expr {$x + $right}] [expr {$top + $shift}]] \
        pad [list [expr {$x + $pad_left}] [expr {$pad_bottom + $shift}] [expr {$x + $pad_right}] [expr {$pad_top + $shift}]] \
        left_column [list [expr {$x + $column_left}] [expr {$x + $column_right}]] \
        right_column [list [expr {$x - $column_right}] [expr {$x - $column_left}]]]
}

# Draw a checked switch into the edit cell.
# Rows, bottom to top: the CLK bus, the nfet row, the CLKB bus, then
# inside the n-well ring the CLKB bus, the pfet row and the CLK bus.
# Each row holds the A dummy, the switch and the B dummy, then the
# inverter's device. The pfet row of an nfet switch holds the
# inverter's pfet alone. Metal 2 trunks carry A and B, and metal 2
# links CLK and CLKB, between the rows.
proc crispcells::draw_switch {option} {
    variable switch_route
    variable rule
    dict with option {}
    dict with switch_route {}
    set half [expr {$w / 2.0}]
    set space [dict get $rule metal_space]

    # Make the devices of each row, gate contacts towards their buses
    set rows [list nfet nfet_01v8 pfet pfet_01v8]
    foreach {row device} $rows {
        set made($row,dummy) [switch_device $device $half $l top]
        set made($row,switch) [switch_device $device $w $l both]
    }
    set made(nfet,inverter) [switch_device nfet_01v8 $half $inverter_l bottom]
    set made(pfet,inverter) [switch_device pfet_01v8 $w $inverter_l top]

    # Place the columns left to right from the A trunk
    set dummy_half [expr {[lindex [dict get $made(nfet,dummy) diffusion] 2]}]
    set switch_half [expr {[lindex [dict get $made(nfet,switch) diffusion] 2]}]
    set inverter_half [expr {[lindex [dict get $made(nfet,inverter) diffusion] 2]}]
    set x(a_trunk) 0
    set x(dummy_a) [expr {$trunk + $dummy_half}]
    set x(switch) [expr {$x(dummy_a) + $dummy_half + $device_space + $switch_half}]
    set x(dummy_b) [expr {$x(switch) + $switch_half + $device_space + $dummy_half}]
    set x(b_trunk) [expr {$x(dummy_b) + $dummy_half + $trunk}]
    set x(inverter) [expr {$x(b_trunk) + $trunk / 2.0 + $link_gap + $inverter_half}]
    set x(clkb_link) [expr {$x(inverter) + $inverter_half + $link_gap + $trunk / 2.0}]
    set x(clk_link) [expr {$x(clkb_link) + $trunk + $link_gap}]

    # Measure how far below its diffusion each switch's pad reaches
    foreach row {nfet pfet} {
        lassign [dict get $made($row,switch) pad] - pad_bottom - -
        set reach($row) [expr {[lindex [dict get $made($row,switch) diffusion] 1] - $pad_bottom}]
    }

    # Stack the nfet row, its buses and the n-well ring
    set y(nfet) 0
    set y(nfet_clk_top) [expr {-$half - $reach(nfet)}]
    set y(nfet_clk_bottom) [expr {$y(nfet_clk_top) - $bus}]
    foreach row {nfet pfet} {
        set above($row) [expr {[lindex [dict get $made($row,switch) top_pad] 3] - [lindex [dict get $made($row,switch) diffusion] 3]}]
    }
    set y(nfet_clkb_bottom) [expr {$half + $above(nfet) + $space}]
    set y(nfet_clkb_top) [expr {$y(nfet_clkb_bottom) + $bus}]
    set well_enclosure [dict get $rule nwell_tap_enclosure]
    set ring_bottom [expr {max($y(nfet_clkb_top) + $clearance, $half + $well_space + $well_enclosure)}]

    # Stack the pfet row and its buses inside the ring
    set y(pfet_clkb_bottom) [expr {$ring_bottom + $ring_width + $clearance}]
    set y(pfet_clkb_top) [expr {$y(pfet_clkb_bottom) + $bus}]
    set y(pfet) [expr {$y(pfet_clkb_top) + $reach(pfet) + $half}]
    set y(pfet_clk_bottom) [expr {$y(pfet) + $half + $above(pfet) + $space}]
    set y(pfet_clk_top) [expr {$y(pfet_clk_bottom) + $bus}]

    # Place the devices
    set placed {}
    foreach {row device} $rows {
        set names [list inverter]
        if {$row eq "nfet" || $kind eq "cmos"} {
            lappend names switch
            if {$dummies} {
                lappend names dummy_a dummy_b
            }
        }
        foreach name $names {
            set made_name [expr {[string match dummy* $name] ? "dummy" : $name}]
            set device $made($row,$made_name)
            place_device $device ${name}_$row $x($name) $y($row)
            dict set placed $row $name [device_boxes $device $x($name) $y($row)]
        }
    }

    # Join each dummy and the switch's end to its trunk.
    # A strap across the dummy joins both of its diffusions to the net
    # of the switch's end beside it. It stays under 3 um tall, so that
    # it keeps the narrow metal spacing to the gate pads.
    foreach row [expr {$kind eq "cmos" ? {nfet pfet} : {nfet}}] {
        set switch_boxes [dict get $placed $row switch]
        lassign [dict get $switch_boxes left_column] - a_inner_right
        lassign [dict get $switch_boxes right_column] b_inner_left -
        set fill_half [expr {min($w / 2.0, $strap) / 2.0}]
        set a_left [expr {$x(a_trunk) - $trunk / 2.0}]
        set b_right [expr {$x(b_trunk) + $trunk / 2.0}]
        paint_rect m1 $a_left [expr {$y($row) - $fill_half}] $a_inner_right [expr {$y($row) + $fill_half}]
        paint_rect m1 $b_inner_left [expr {$y($row) - $fill_half}] $b_right [expr {$y($row) + $fill_half}]
        set via_height [expr {max(0, 2 * $fill_half - $via_trim)}]
        paint_via1 $x(a_trunk) $y($row) $via_height
        paint_via1 $x(b_trunk) $y($row) $via_height
    }

    # Run the trunks of A and B across every bus beside their rows.
    # Each trunk then crosses as many CLK as CLKB buses, so that the
    # wiring couples it to both phases alike and its feedthrough
    # cancels as the dummies' does.
    set trunk_bottom [expr {$y(nfet_clk_bottom) - $overhang}]
    set trunk_top [expr {($kind eq "cmos" ? $y(pfet_clk_top) : $y(nfet_clkb_top)) + $overhang}]
    foreach {net index} {a 1 b 2} {
        set left [expr {$x(${net}_trunk) - $trunk / 2.0}]
        set right [expr {$x(${net}_trunk) + $trunk / 2.0}]
        paint_rect m2 $left $trunk_bottom $right $trunk_top
        add_port [string toupper $net] m2 $index $left $trunk_bottom $right $trunk_top
    }

    # Draw the clock buses of each row
    set inverter_nfet [dict get $placed nfet inverter]
    set inverter_pfet [dict get $placed pfet inverter]
    set bus_left [expr {$x(a_trunk) - $trunk / 2.0 - $overhang}]
    set pfet_bus_left [expr {$kind eq "cmos" ? $bus_left : [lindex [dict get $inverter_pfet diffusion] 0]}]
    set clk_end [expr {$x(clk_link) + $trunk / 2.0}]
    set clkb_end [expr {$x(clkb_link) + $trunk / 2.0}]
    paint_rect m1 $bus_left $y(nfet_clk_bottom) $clk_end $y(nfet_clk_top)
    paint_rect m1 $bus_left $y(nfet_clkb_bottom) $clkb_end $y(nfet_clkb_top)
    paint_rect m1 $pfet_bus_left $y(pfet_clkb_bottom) $clkb_end $y(pfet_clkb_top)
    paint_rect m1 $pfet_bus_left $y(pfet_clk_bottom) $clk_end $y(pfet_clk_top)

    # Widen the switch's upper gate pad, which no bus joins, to the
    # metal 1 minimum area
    foreach row [expr {$kind eq "cmos" ? {nfet pfet} : {nfet}}] {
        lassign [dict get $made($row,switch) top_pad] - bottom - top
        set shift [expr {$y($row) - [dict get $made($row,switch) centre]}]
        set pad_half [expr {ceil([dict get $rule metal1_area] / ($top - $bottom) * 50 - 1e-6) / 100.0}]
        paint_rect m1 [expr {$x(switch) - $pad_half}] [expr {$bottom + $shift}] [expr {$x(switch) + $pad_half}] [expr {$top + $shift}]
    }

    # Join every gate pad to the bus on its side
    foreach row {nfet pfet} {
        dict for {name boxes} [dict get $placed $row] {
            lassign [dict get $boxes pad] left bottom right top
            if {$bottom > $y($row)} {
                paint_rect m1 $left $bottom $right [expr {max($top, $y(${row}_[expr {$row eq "nfet" ? "clkb" : "clk"}]_bottom))}]
            } else {
                paint_rect m1 $left [expr {min($bottom, $y(${row}_[expr {$row eq "nfet" ? "clk" : "clkb"}]_top))}] $right $top
            }
        }
    }

    # Join the inverter's drains to the CLKB buses
    lassign [dict get $inverter_nfet left_column] left right
    paint_rect m1 $left [lindex [dict get $inverter_nfet diffusion] 3] $right $y(nfet_clkb_top)
    lassign [dict get $inverter_pfet left_column] left right
    paint_rect m1 $left $y(pfet_clkb_bottom) $right [lindex [dict get $inverter_pfet diffusion] 1]

    # Link the buses of the two rows in metal 2
    foreach {net bottom_bus top_bus} {clk nfet_clk pfet_clk clkb nfet_clkb pfet_clkb} {
        set link_x $x(${net}_link)
        set bottom_y [expr {($y(${bottom_bus}_bottom) + $y(${bottom_bus}_top)) / 2.0}]
        set top_y [expr {($y(${top_bus}_bottom) + $y(${top_bus}_top)) / 2.0}]
        paint_via1 $link_x $bottom_y
        paint_via1 $link_x $top_y
        paint_rect m2 [expr {$link_x - $trunk / 2.0}] $bottom_y [expr {$link_x + $trunk / 2.0}] $top_y
    }
    set link_left [expr {$x(clk_link) - $trunk / 2.0}]
    set link_right [expr {$x(clk_link) + $trunk / 2.0}]
    add_port CLK m2 3 $link_left [expr {($y(nfet_clk_bottom) + $y(nfet_clk_top)) / 2.0}] \
        $link_right [expr {($y(pfet_clk_bottom) + $y(pfet_clk_top)) / 2.0}]

    # Surround the pfet row with its n-well ring
    set inside_left [expr {$pfet_bus_left - $clearance}]
    set inside_right [expr {$clk_end + $clearance}]
    set well_ring [draw_ring nwell [list $inside_left [expr {$ring_bottom + $ring_width}] \
        $inside_right [expr {$y(pfet_clk_top) + $clearance}]] $ring_width VDD 4]
    lassign $well_ring well_left - well_right well_top

    # Tie the inverter's sources to their rings.
    # The straps stay under 3 um tall, so that they keep the narrow
    # metal spacing to the buses.
    lassign [dict get $inverter_pfet right_column] left -
    set strap_half [expr {min($w, $strap) / 2.0}]
    paint_rect m1 $left [expr {$y(pfet) - $strap_half}] $inside_right [expr {$y(pfet) + $strap_half}]
    set outer_gap [expr {$well_enclosure + $well_gap}]
    set substrate_inside [list [expr {$bus_left - $clearance - $ring_width - $outer_gap}] [expr {$y(nfet_clk_bottom) - $clearance}] \
        [expr {$well_right + $outer_gap}] [expr {$well_top + $outer_gap}]]
    lassign [dict get $inverter_nfet right_column] left -
    set strap_half [expr {min($half, $strap) / 2.0}]
    paint_rect m1 $left [expr {$y(nfet) - $strap_half}] [lindex $substrate_inside 2] [expr {$y(nfet) + $strap_half}]

    # Surround the whole switch with its p-tap ring
    draw_ring psub $substrate_inside $ring_width VSS 5
}
