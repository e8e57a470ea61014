# Drawing helpers

namespace eval crispcells {
    variable per_um 0

    # Magic design rules that the routing keeps to, in um and um2.
    # Metal wider than wide_metal needs wide_metal_space. The latch-up
    # reach keeps a margin below the 14.9 um that Magic checks from a
    # tap contact.
    variable rule [dict create \
        metal_space 0.14 \
        via_size 0.26 \
        via_extension 0.03 \
        tap_contact_inset 0.12 \
        mcon_inset 0.06 \
        nwell_tap_enclosure 0.18 \
        contact_gap 0.3 \
        contact_width 0.17 \
        metal1_area 0.083 \
        wide_metal 3.0 \
        tap_space 0.27 \
        wide_metal_space 0.28 \
        metal1_hole_area 0.14 \
        via2_size 0.28 \
        via2_metal2_extension 0.045 \
        via2_metal3_extension 0.025 \
        via3_size 0.32 \
        metal3_space 0.3 \
        wide_metal3_space 0.4 \
        latchup_reach 14]
}

# Draw into the edit cell and leave Magic as it was.
# Run a script in the caller's frame with internal units, after
# refusing a missing or busy edit cell. Magic's device generator
# switches units to internal, so snap, units and the box are put back
# even when the script fails. Snap goes first, because setting it also
# sets units.
proc crispcells::drawing {procedure script} {
    variable per_um
    set saved_units [units]
    set saved_snap [snap]
    units internal
    set saved_box [box values]
    set status [catch {
        require_empty_cell $procedure
        box values 0 0 1um 1um
        set per_um [lindex [box values] 2]
        uplevel 1 $script
    } result options]

    # Restore the caller's state
    box values {*}[lmap value $saved_box {string cat $value i}]
    snap $saved_snap
    units {*}$saved_units
    return -options $options $result
}

# Refuse to draw without an edit cell or over existing geometry
proc crispcells::require_empty_cell {procedure} {
    set cell [cellname list self]
    if {$cell eq "" || $cell eq "(UNNAMED)"} {
        error "$procedure: no edit cell; create and load an empty cell first"
    }
    if {[llength [cellname list children $cell]] > 0} {
        error "$procedure: the edit cell $cell already holds subcells; draw into an empty cell"
    }

    # Look for paint and labels inside the cell's box.
    # An empty cell reports the nominal box 0 0 1 1, so the search
    # covers the reported box grown by one unit on each side.
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    box values [expr {$left - 1}]i [expr {$bottom - 1}]i [expr {$right + 1}]i [expr {$top + 1}]i
    select area
    lassign [what -list] layers labels
    select clear
    if {[llength $layers] > 0 || [llength $labels] > 0} {
        error "$procedure: the edit cell $cell already holds geometry; draw into an empty cell"
    }
}

# Convert um to internal units
proc crispcells::to_grid {um} {
    variable per_um
    return [expr {round($um * $per_um)}]
}

# Round um to the internal grid
proc crispcells::on_grid {um} {
    variable per_um
    return [expr {round($um * $per_um) / double($per_um)}]
}

# Set the box in um
proc crispcells::set_box {left bottom right top} {
    box values [to_grid $left]i [to_grid $bottom]i [to_grid $right]i [to_grid $top]i
}

# Paint one layer over a box in um
proc crispcells::paint_rect {layer left bottom right top} {
    set_box $left $bottom $right $top
    paint $layer
}

# Draw a via1 with the metal 1 and metal 2 it needs.
# The cut area takes the size that Magic wants for one cut with its
# enclosure. Metal 1 runs 0.03 um further along y and metal 2 along x,
# which suits a vertical metal 1 wire crossing a horizontal metal 2 one.
proc crispcells::paint_via1 {x y {height 0}} {
    variable rule
    set half [expr {[dict get $rule via_size] / 2.0}]
    set half_height [expr {max($half, $height / 2.0)}]
    set more [dict get $rule via_extension]
    paint_rect m1 [expr {$x - $half}] [expr {$y - $half_height - $more}] \
        [expr {$x + $half}] [expr {$y + $half_height + $more}]
    paint_rect m2 [expr {$x - $half - $more}] [expr {$y - $half_height}] \
        [expr {$x + $half + $more}] [expr {$y + $half_height}]
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half_height}] \
        [expr {$x + $half}] [expr {$y + $half_height}]
}

# Draw a via2 with the metal 2 and metal 3 it needs.
# Metal 2 runs 0.045 um further along x, which suits a vertical metal 2
# wire crossing a horizontal metal 3 one.
proc crispcells::paint_via2 {x y} {
    variable rule
    set half [expr {[dict get $rule via2_size] / 2.0}]
    set more [dict get $rule via2_metal2_extension]
    set round [dict get $rule via2_metal3_extension]
    paint_rect m2 [expr {$x - $half - $more}] [expr {$y - $half}] [expr {$x + $half + $more}] [expr {$y + $half}]
    paint_rect m3 [expr {$x - $half - $round}] [expr {$y - $half - $round}] \
        [expr {$x + $half + $round}] [expr {$y + $half + $round}]
    paint_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a port on a box in um
proc crispcells::add_port {name layer index left bottom right top} {
    set_box $left $bottom $right $top
    label $name c $layer
    port make $index
}

# Place an instance of a cell with its origin at x y in um, turned
# by one of getcell's orientations such as h for a mirror image
proc crispcells::add_instance {cell name x y {orientation ""}} {
    set_box $x $y $x $y
    getcell $cell {*}$orientation child 0 0
    identify $name
}

# Fill a symmetric row of size positions from its slots, numbered
# outward from the centre from 1, each holding the entries of its left
# and its right position. An odd row's centre position takes centre.
proc crispcells::slot_row {size centre owner} {
    set row [lrepeat $size {}]
    set half [expr {$size / 2}]
    if {$size % 2} {
        lset row $half $centre
    }
    dict for {slot pair} $owner {
        if {$size % 2} {
            set right [expr {$half + $slot}]
        } else {
            set right [expr {$half - 1 + $slot}]
        }
        lset row [expr {$half - $slot}] [lindex $pair 0]
        lset row $right [lindex $pair 1]
    }
    return $row
}
