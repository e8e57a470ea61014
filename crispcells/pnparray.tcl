# Matched pnp array

namespace eval crispcells {
    # Sizes of the array's own wiring, in um.
    # The base strap runs over the kit's base ring of local interconnect
    # and is as wide as that ring. The stub is the metal 2 lead of each
    # unit's emitter, the frame the metal 3 that joins the eight units.
    variable pnp_route [dict create \
        stub_width 0.32 \
        via2_size 0.28 \
        via2_margin 0.05 \
        frame_width 0.4 \
        via3_size 0.32 \
        via3_margin 0.04 \
        via3_offset 0.8 \
        lead_width 0.4 \
        port_length 0.8 \
        ring_width 0.5]
}

# Draw a 1:8 pnp array in a 3x3 grid with dummy rings and a tap ring
proc crispcells::pnparray {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {device choice {pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40} required {}} \
        {ratio choice {8} 8 {}} \
        {dummy_ring integer {1 3} 1 {}}]
    set option [options crispcells::pnparray $rules $args]
    drawing crispcells::pnparray {draw_pnparray $option}
}

# List the grid, top row first, as 1 for the centre unit, N for the
# eight units around it and d for a dummy.
# cells/pattern.py holds the same function for the schematic and the
# geometry check.
proc crispcells::pnparray_grid {dummy_ring} {
    set size [expr {3 + 2 * $dummy_ring}]
    set grid {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set across [expr {abs($column - $size / 2)}]
            set down [expr {abs($row - $size / 2)}]
            if {$across == 0 && $down == 0} {
                lappend line 1
            } elseif {$across <= 1 && $down <= 1} {
                lappend line N
            } else {
                lappend line d
            }
        }
        lappend grid $line
    }
    return $grid
}

# Make the unit with Magic's generator and measure it.
# The generator places the kit's fixed cell at the box, which
# magic::gencell_makecell leaves in the calling cell, so this does what
# that procedure does with the box set inside the new cell. Return the
# cell, its centre, the generator's array step and the outer and inner
# half-widths of the base ring, in um.
proc crispcells::pnp_unit {device} {
    variable per_um
    set name sky130_fd_pr__$device
    set parameters [magic::gencell_defaults $name sky130 {}]
    set cell ${name}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname create $cell
        pushstack $cell
        box values 0 0 0 0
        sky130::${name}_draw $parameters
        property library sky130
        property gencell $name
        property parameters $parameters
        popstack
    }

    # Measure the base ring's outer edge
    pushstack $cell
    set scale [expr {double($per_um)}]
    select top cell
    lassign [select bbox] left bottom right top
    set x [expr {($left + $right) / 2}]
    set y [expr {($bottom + $top) / 2}]
    select clear
    box values $left $bottom $right $top
    select area nsd,nsc
    lassign [select bbox] - - outer -

    # Find its inner edge on the centre line
    select clear
    box values $left $y $x [expr {$y + 1}]
    select area nsd,nsc
    lassign [select bbox] - - inner -
    select clear
    popstack
    return [list $cell [expr {$x / $scale}] [expr {$y / $scale}] [dict get $parameters xstep] [dict get $parameters ystep] \
        [expr {($outer - $x) / $scale}] [expr {($x - $inner) / $scale}]]
}

# Strap one unit's base ring with contacts and metal 1.
# The kit draws the ring in local interconnect only. Magic cuts each
# side's contacts as one array, so the sides stop short of the corners.
proc crispcells::strap_base {x y outer inner} {
    variable rule
    set inset [dict get $rule mcon_inset]
    set gap [dict get $rule contact_gap]
    foreach {left bottom right top ends} [list \
            -$outer -$outer $outer -$inner {} \
            -$outer $inner $outer $outer {} \
            -$outer -$inner -$inner $inner $gap \
            $inner -$inner $outer $inner $gap] {
        set left [expr {$x + $left}]
        set right [expr {$x + $right}]
        set bottom [expr {$y + $bottom}]
        set top [expr {$y + $top}]
        paint_rect li $left $bottom $right $top
        paint_rect m1 $left $bottom $right $top
        if {$ends eq ""} {
            paint_rect viali [expr {$left + $inset}] [expr {$bottom + $inset}] \
                [expr {$right - $inset}] [expr {$top - $inset}]
        } else {
            paint_rect viali [expr {$left + $inset}] [expr {$bottom + $ends}] \
                [expr {$right - $inset}] [expr {$top - $ends}]
        }
    }
}

# Draw a checked array into the edit cell, centred on the centre unit.
# The units abut at the generator's own array step, so that their
# collector rings merge into one grid of tap. Every unit's base ring is
# strapped in metal 1, and straps join the rings into one mesh, B.
# Every unit has the same emitter wiring: a via1 on the kit's emitter
# metal and a metal 2 stub straight up to the channel above the unit.
# A dummy's emitter is joined to its base by metal 1 over the emitter,
# so it carries no current. The stubs of the eight units end on a via2
# and a metal 3 frame, E8, that runs in the channels around the three
# rows. The centre unit's stub ends inside that frame and leaves on
# metal 4, E1.
proc crispcells::draw_pnparray {option} {
    variable pnp_route
    dict with option {}
    dict with pnp_route {}

    # Measure the unit and lay out the grid
    lassign [pnp_unit $device] unit_cell origin_x origin_y pitch_x pitch_y outer inner
    set grid [pnparray_grid $dummy_ring]
    set size [llength $grid]
    set middle [expr {$size / 2}]
    set edge_x [expr {$size * $pitch_x / 2.0}]
    set edge_y [expr {$size * $pitch_y / 2.0}]

    # Place the units, top row first
    set units {}
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set x [on_grid [expr {($column - $middle) * $pitch_x}]]
            set y [on_grid [expr {($middle - $row) * $pitch_y}]]
            set kind [lindex $grid $row $column]
            set name [expr {$kind eq "d" ? "dummy_${row}_$column" : "unit_${row}_${column}_E$kind"}]
            add_instance $unit_cell $name [expr {$x - $origin_x}] [expr {$y - $origin_y}]
            lappend units [list $x $y $kind $row $column]
        }
    }

    # Strap every base ring and join the rings into the mesh
    set strap_half [expr {($outer - $inner) / 2.0}]
    foreach unit $units {
        lassign $unit x y kind row column
        strap_base $x $y $outer $inner
        if {$column < $size - 1} {
            paint_rect m1 [expr {$x + $outer}] [expr {$y - $strap_half}] \
                [expr {$x + $pitch_x - $outer}] [expr {$y + $strap_half}]
        }
        if {$row < $size - 1} {
            paint_rect m1 [expr {$x - $strap_half}] [expr {$y - $pitch_y + $outer}] \
                [expr {$x + $strap_half}] [expr {$y - $outer}]
        }

        # Join a dummy's emitter to its base
        if {$kind eq "d"} {
            paint_rect m1 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
        }
    }

    # Run every unit's emitter stub up to the channel above it
    set stub_half [expr {$stub_width / 2.0}]
    set via2_half [expr {$via2_size / 2.0}]
    set channel [expr {$pitch_y / 2.0}]
    foreach unit $units {
        lassign $unit x y kind
        paint_via1 $x $y
        paint_rect m2 [expr {$x - $stub_half}] $y [expr {$x + $stub_half}] \
            [expr {$y + $channel + $via2_half + $via2_margin}]
        if {$kind ne "d"} {
            paint_rect via2 [expr {$x - $via2_half}] [expr {$y + $channel - $via2_half}] \
                [expr {$x + $via2_half}] [expr {$y + $channel + $via2_half}]
        }
    }

    # Draw the frame of E8 around the three rows, with a spur to each
    # unit of the middle row, and its lead to the left edge
    set frame_half [expr {$frame_width / 2.0}]
    set frame_left [expr {-1.5 * $pitch_x}]
    set frame_right [expr {1.5 * $pitch_x}]
    set frame_bottom [expr {-$channel}]
    set frame_top [expr {$pitch_y + $channel}]
    foreach {left bottom right top} [list \
            $frame_left $frame_bottom $frame_right $frame_bottom \
            $frame_left $frame_top $frame_right $frame_top \
            $frame_left $frame_bottom $frame_left $frame_top \
            $frame_right $frame_bottom $frame_right $frame_top \
            $frame_left $channel -$pitch_x $channel \
            $pitch_x $channel $frame_right $channel] {
        paint_rect m3 [expr {$left - $frame_half}] [expr {$bottom - $frame_half}] \
            [expr {$right + $frame_half}] [expr {$top + $frame_half}]
    }
    set ring_left [expr {-$edge_x - $ring_width}]
    set ring_right [expr {$edge_x + $ring_width}]
    paint_rect m3 $ring_left [expr {$channel - $frame_half}] $frame_left [expr {$channel + $frame_half}]
    add_port E8 m3 2 $ring_left [expr {$channel - $frame_half}] [expr {$ring_left + $port_length}] \
        [expr {$channel + $frame_half}]

    # Take E1 from the end of the centre unit's stub up to metal 4 and
    # along the channel to the right edge
    set via3_half [expr {$via3_size / 2.0}]
    set via3_x [expr {$via3_offset}]
    set pad_half [expr {$via3_half + $via3_margin}]
    paint_rect m3 [expr {-$via2_half - $via3_margin}] [expr {$channel - $pad_half}] \
        [expr {$via3_x + $pad_half}] [expr {$channel + $pad_half}]
    paint_rect via3 [expr {$via3_x - $via3_half}] [expr {$channel - $via3_half}] \
        [expr {$via3_x + $via3_half}] [expr {$channel + $via3_half}]
    set lead_half [expr {$lead_width / 2.0}]
    paint_rect m4 [expr {$via3_x - $pad_half}] [expr {$channel - $lead_half}] $ring_right [expr {$channel + $lead_half}]
    add_port E1 m4 1 [expr {$ring_right - $port_length}] [expr {$channel - $lead_half}] $ring_right \
        [expr {$channel + $lead_half}]

    # Take B from the bottom dummy below the centre to the bottom edge
    set ring_bottom [expr {-$edge_y - $ring_width}]
    set lowest [expr {-$middle * $pitch_y}]
    paint_rect m2 -$stub_half $ring_bottom $stub_half $lowest
    add_port B m2 3 -$stub_half $ring_bottom $stub_half [expr {$ring_bottom + $port_length}]

    # Surround the grid with the tap ring, which meets the units'
    # collector rings, and give it the collector port
    draw_ring psub [list -$edge_x -$edge_y $edge_x $edge_y] $ring_width C 4
}
