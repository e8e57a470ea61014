# Guard ring

# Draw a continuous tap ring around a box, strapped with local
# interconnect and metal 1, and return its outer box in um
proc crispcells::ring {args} {
    begin
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {kind choice {psub nwell} psub {}} \
        {box box {} required um} \
        {width real {0.42 5 0.01} 0.5 um}]
    set option [options crispcells::ring $rules $args]
    return [draw_ring [dict get $option kind] [dict get $option box] [dict get $option width]]
}

# Draw the ring with checked values
proc crispcells::draw_ring {kind inner width} {
    variable rule
    lassign $inner left bottom right top
    set left [on_grid $left]
    set bottom [on_grid $bottom]
    set right [on_grid $right]
    set top [on_grid $top]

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

    # Pick the tap layers
    if {$kind eq "psub"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }

    # Fill the well under an n-tap ring and all it surrounds
    if {$kind eq "nwell"} {
        set enclosure [dict get $rule nwell_tap_enclosure]
        paint_rect nwell [expr {$outer_left - $enclosure}] [expr {$outer_bottom - $enclosure}] \
            [expr {$outer_right + $enclosure}] [expr {$outer_top + $enclosure}]
    }

    # Paint tap, local interconnect and metal 1 on all four sides
    set sides [list \
        [list $outer_left $outer_bottom $outer_right $bottom] \
        [list $outer_left $top $outer_right $outer_top] \
        [list $outer_left $bottom $left $top] \
        [list $right $bottom $outer_right $top]]
    foreach side $sides {
        foreach layer [list $tap li m1] {
            paint_rect $layer {*}$side
        }
    }

    # Cut contacts along each side.
    # The side bands stop short of the top and bottom bands, so that
    # Magic cuts each band as one straight array. A side too short for
    # one contact is left to the top and bottom bands.
    set gap [dict get $rule contact_gap]
    foreach {layer inset} [list $contact [dict get $rule tap_contact_inset] viali [dict get $rule mcon_inset]] {
        paint_rect $layer [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] \
            [expr {$outer_right - $inset}] [expr {$bottom - $inset}]
        paint_rect $layer [expr {$outer_left + $inset}] [expr {$top + $inset}] \
            [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]
        if {$top - $bottom - 2 * $gap < [dict get $rule contact_width] - 1e-9} {
            continue
        }
        paint_rect $layer [expr {$outer_left + $inset}] [expr {$bottom + $gap}] \
            [expr {$left - $inset}] [expr {$top - $gap}]
        paint_rect $layer [expr {$right + $inset}] [expr {$bottom + $gap}] \
            [expr {$outer_right - $inset}] [expr {$top - $gap}]
    }
    return [list $outer_left $outer_bottom $outer_right $outer_top]
}
