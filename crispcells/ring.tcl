# Guard ring

# Draw a continuous tap ring around a box, strapped with local
# interconnect and metal 1, and return its outer box in um
proc crispcells::ring {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {kind choice {psub nwell} psub {}} \
        {box box 0.005 required um} \
        {width real {0.42 5 0.01} 0.5 um} \
        {net name {} B {}}]
    set option [options crispcells::ring $rules $args]
    dict with option {}
    return [drawing crispcells::ring {draw_ring $kind $box $width $net 1}]
}

# Pick the tap and contact layers of a ring kind
proc crispcells::tap_layers {kind} {
    if {$kind eq "psub"} {
        return {psd psc}
    }
    return {nsd nsc}
}

# Paint one straight band of tap, local interconnect and metal 1.
# Given ends, the contacts stop that far short of the band's ends, so
# that bands meeting at a corner are each cut by Magic as one array.
proc crispcells::draw_tap_band {kind direction left bottom right top {ends ""}} {
    variable rule
    lassign [tap_layers $kind] tap contact
    foreach layer [list $tap li m1] {
        paint_rect $layer $left $bottom $right $top
    }
    foreach {layer inset} [list $contact [dict get $rule tap_contact_inset] viali [dict get $rule mcon_inset]] {
        set along [expr {$ends eq "" ? $inset : $ends}]

        # Leave a band too short for one contact to its neighbours
        set length [expr {$direction eq "horizontal" ? $right - $left : $top - $bottom}]
        if {$length - 2 * $along < [dict get $rule contact_width] - 1e-9} {
            continue
        }
        if {$direction eq "horizontal"} {
            paint_rect $layer [expr {$left + $along}] [expr {$bottom + $inset}] \
                [expr {$right - $along}] [expr {$top - $inset}]
        } else {
            paint_rect $layer [expr {$left + $inset}] [expr {$bottom + $along}] \
                [expr {$right - $inset}] [expr {$top - $along}]
        }
    }
}

# Fill the well under an n-tap and all it surrounds
proc crispcells::draw_tap_well {kind left bottom right top} {
    variable rule
    if {$kind eq "nwell"} {
        set enclosure [dict get $rule nwell_tap_enclosure]
        paint_rect nwell [expr {$left - $enclosure}] [expr {$bottom - $enclosure}] \
            [expr {$right + $enclosure}] [expr {$top + $enclosure}]
    }
}

# Draw the ring with checked values and label its net on the bottom side
proc crispcells::draw_ring {kind inner width net index} {
    variable rule
    lassign [lmap value $inner {on_grid $value}] left bottom right top

    # Refuse an inside too small for the tap and metal 1 spacing
    set least [dict get $rule tap_space]
    if {$width > [dict get $rule wide_metal]} {
        set least [dict get $rule wide_metal_space]
    }
    set hole_area [dict get $rule metal1_hole_area]
    if {$right - $left < $least - 1e-9 || $top - $bottom < $least - 1e-9 ||
        ($right - $left) * ($top - $bottom) < $hole_area - 1e-9} {
        error "crispcells::ring: -box must be at least $least um wide and high and $hole_area um2\
            in area for a -width of $width um, got \"$inner\""
    }
    set outer_left [expr {$left - $width}]
    set outer_bottom [expr {$bottom - $width}]
    set outer_right [expr {$right + $width}]
    set outer_top [expr {$top + $width}]
    draw_tap_well $kind $outer_left $outer_bottom $outer_right $outer_top

    # Paint the top and bottom bands whole, the sides between them
    set gap [dict get $rule contact_gap]
    draw_tap_band $kind horizontal $outer_left $outer_bottom $outer_right $bottom
    draw_tap_band $kind horizontal $outer_left $top $outer_right $outer_top
    draw_tap_band $kind vertical $outer_left $bottom $left $top $gap
    draw_tap_band $kind vertical $right $bottom $outer_right $top $gap

    add_port $net m1 $index $outer_left $outer_bottom $outer_right $bottom
    return [list $outer_left $outer_bottom $outer_right $outer_top]
}

# Draw a band of tap above and below a box in place of a ring.
# The well or the substrate joins the two bands, and both carry the
# label, so that the nets along the top and the bottom of the box see
# the same body metal.
proc crispcells::draw_tap_bars {kind inner width net index} {
    lassign [lmap value $inner {on_grid $value}] left bottom right top
    foreach {band_bottom band_top} [list [expr {$bottom - $width}] $bottom $top [expr {$top + $width}]] {
        draw_tap_well $kind $left $band_bottom $right $band_top
        draw_tap_band $kind horizontal $left $band_bottom $right $band_top
        add_port $net m1 $index $left $band_bottom $right $band_top
    }
    return [list $left [expr {$bottom - $width}] $right [expr {$top + $width}]]
}
