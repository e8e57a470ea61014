# Rows of fingers, shared by the pair, the single device and the mirror

namespace eval crispcells {
    # Generator geometry of one finger, in um
    variable finger [dict create \
        column_half_width 0.13 \
        stub_half_width 0.145]

    # Routing sizes, in um
    variable route [dict create \
        gate_strip 0.3 \
        trunk 0.4 \
        trunk_space 0.3 \
        row_space 0.14 \
        ring_clearance 0.3 \
        ring_width 0.5 \
        middle_tap 0.42 \
        via_margin 0.03]
}

# The options of a row of fingers that the pair, the single device and
# the mirror share, each as a rule of crispcells::options
proc crispcells::device_rule {} {
    return {device choice {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} required {}}
}

proc crispcells::width_rule {} {
    return {w real {1.2 20 0.01} required um}
}

proc crispcells::length_rule {name} {
    return [list $name real {0.25 20 0.01} required um]
}

# Refuse a length that the kit has no model for
proc crispcells::check_length {procedure name device l} {
    set kit_minimum [dict get [sky130::sky130_fd_pr__${device}_defaults] lmin]
    set lowest [expr {max(0.25, $kit_minimum)}]
    if {$l < $lowest - 1e-9} {
        error "$procedure: -$name must be a number from $lowest to 20 um for $device, got \"$l\""
    }
}

# Name the net of each diffusion strip in a row of islands.
# Strip j lies left of position j. nets gives each label of the row its
# source and drain net. An island is a run of fingers between dummies,
# and its strips alternate source and drain from its left edge, so an
# island of an even count begins and ends on a source and each finger
# pair shares its drain. Strips between dummies and at the row ends are
# on the tie net.
proc crispcells::island_strips {row nets tie} {
    set strips {}
    set offset 0
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "d"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "d"}]
        if {$left eq "d" && $right eq "d"} {
            lappend strips $tie
            continue
        }
        set offset [expr {$left eq "d" ? 0 : $offset + 1}]
        set label [expr {$right eq "d" ? $left : $right}]
        if {$offset % 2 == 0} {
            lappend strips [lindex [dict get $nets $label] 0]
        } else {
            lappend strips [lindex [dict get $nets $label] 1]
        }
    }
    return $strips
}

# List the runs of dummies in a row as {first last} positions
proc crispcells::dummy_runs {row} {
    set runs {}
    set start -1
    for {set position 0} {$position <= [llength $row]} {incr position} {
        set dummy [expr {$position < [llength $row] && [lindex $row $position] eq "d"}]
        if {$dummy && $start < 0} {
            set start $position
        } elseif {!$dummy && $start >= 0} {
            lappend runs [list $start [expr {$position - 1}]]
            set start -1
        }
    }
    return $runs
}

# List the islands of a row as {first last} positions
proc crispcells::islands {row} {
    set runs {}
    set start -1
    for {set position 0} {$position <= [llength $row]} {incr position} {
        set finger [expr {$position < [llength $row] && [lindex $row $position] ne "d"}]
        if {$finger && $start < 0} {
            set start $position
        } elseif {!$finger && $start >= 0} {
            lappend runs [list $start [expr {$position - 1}]]
            set start -1
        }
    }
    return $runs
}

# Make one finger cell with Magic's generator, gate contacts at both ends.
# Return the cell and the span of its upper gate pad in metal 1, in um
# from the gate centre, read back from what the generator drew.
proc crispcells::finger_cell {device w l} {
    variable per_um
    set parameters [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]

    # Measure the metal above the diffusion
    pushstack $cell
    select clear
    set_box -$w [expr {$w / 2.0 + 0.01}] $w [expr {$w + 2.0}]
    select area m1
    lassign [select bbox] left bottom right top
    select clear
    popstack
    return [list $cell [expr {$bottom / double($per_um)}] [expr {$top / double($per_um)}]]
}

# The finger cell under its first name, for callers written against the pair
interp alias {} crispcells::pair_finger {} crispcells::finger_cell

# Give the centre x of a finger position or of the diffusion left of it
proc crispcells::finger_x {position positions pitch} {
    return [expr {($position - ($positions - 1) / 2.0) * $pitch}]
}

proc crispcells::strip_x {strip positions pitch} {
    return [expr {($strip - $positions / 2.0) * $pitch}]
}

# Derive the geometry of a row of fingers from the generator's rules.
# The finger pitch shares each diffusion strip between two fingers. The
# gate slots, one below and one above the row, hold a metal 1 strip each
# clear of the gate pads. The row's height is split into the given
# number of metal 2 levels, none over 3 um tall so that they keep the
# plain metal spacing, centred in the row.
proc crispcells::row_geometry {device w l levels} {
    variable rule
    variable route
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    lassign [finger_cell $device $w $l] cell pad_bottom pad_top
    set pad [expr {($pad_bottom + $pad_top) / 2.0}]
    set pad_half [expr {($pad_top - $pad_bottom) / 2.0}]
    set pad_width [expr {ceil([dict get $rule metal1_area] / (2 * $pad_half) * 100 - 1e-6) / 100.0}]
    set space [dict get $rule metal_space]
    set strip_inner [expr {$pad + $pad_half + $space}]
    set strip_outer [expr {$strip_inner + [dict get $route gate_strip]}]

    # Split the row's height into the metal 2 levels
    set margin [dict get $route via_margin]
    set usable [expr {$w - 2 * $margin}]
    set strip_height [expr {floor(($usable - ($levels - 1) * $space) / double($levels) * 100 + 1e-6) / 100.0}]
    set strip_height [expr {min($strip_height, [dict get $rule wide_metal])}]
    set strip_step [expr {$strip_height + $space}]
    set offsets {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend offsets [expr {($level - ($levels - 1) / 2.0) * $strip_step}]
    }
    return [dict create device $device w $w l $l pitch $pitch cell $cell pad $pad pad_half $pad_half \
        pad_width $pad_width strip_inner $strip_inner strip_outer $strip_outer \
        strip_height $strip_height offsets $offsets]
}

# Give the distance between the centres of two rows, one above the
# other, that leaves the row space between their gate slots
proc crispcells::row_pitch {lower upper} {
    variable route
    set reach [expr {[dict get $lower strip_outer] + [dict get $upper strip_outer]}]
    return [expr {ceil(($reach + [dict get $route row_space]) * 100 - 1e-6) / 100.0}]
}

# Give the outer x of the diffusion columns of a row
proc crispcells::row_edge {geometry positions} {
    variable finger
    return [expr {$positions / 2.0 * [dict get $geometry pitch] + [dict get $finger column_half_width]}]
}

# Place metal 1 trunks beside the rows: the nets of left from the row
# outwards on the left, those of right on the right. Return a dict of
# each trunk's x, keyed by its net, or by its net and _right where the
# net has a trunk on both sides, and the x of the outer edge.
proc crispcells::trunk_places {row_edge left right} {
    variable route
    set trunk [dict get $route trunk]
    set trunk_space [dict get $route trunk_space]
    set step [expr {$trunk + $trunk_space}]
    set first [expr {$row_edge + $trunk_space + $trunk / 2.0}]
    set places [dict create]
    set index 0
    foreach net $left {
        dict set places $net [expr {-$first - $index * $step}]
        incr index
    }
    set index 0
    foreach net $right {
        set key [expr {$net in $left ? "${net}_right" : $net}]
        dict set places $key [expr {$first + $index * $step}]
        incr index
    }
    set count [expr {max([llength $left], [llength $right])}]
    return [list $places [expr {$first + ($count - 1) * $step + $trunk / 2.0}]]
}

# Draw one row of fingers centred on x = centre at height y.
# name: the row's part of its instances' names.
# row: the labels left to right, d for a dummy.
# strips: the net of each diffusion strip, left to right.
# levels: the metal 2 levels from the bottom, each a list of runs
#   {net left right trunks}: a strip of the net from left to right, with
#   a via down to a trunk at each x of trunks. Each diffusion strip has a
#   via on every run of its net that covers it.
# gates: each label and where its gate stubs reach, bottom, top or both.
# slots: the metal 1 strip of the gate slot below and above the row, as
#   bottom and top with {left right}.
# reach: the slot, bottom or top, that the dummies' ties also join, or
#   empty when they are tied to the source through the metal 2 levels only.
# centre: the x of the row's centre.
# Return the outer edges of the two gate slots.
proc crispcells::draw_row {geometry name y row strips levels gates slots {reach ""} {centre 0}} {
    variable finger
    variable rule
    dict with geometry {}
    set positions [llength $row]
    set half_w [expr {$w / 2.0}]
    set stub_half [dict get $finger stub_half_width]
    set column_half [dict get $finger column_half_width]

    # Place fingers and dummies
    for {set position 0} {$position < $positions} {incr position} {
        set x [expr {$centre + [finger_x $position $positions $pitch]}]
        set kind [expr {[lindex $row $position] eq "d" ? "dummy" : "finger"}]
        add_instance $cell ${kind}_${name}_$position $x $y
    }

    # Widen the gate pads to the metal 1 minimum area.
    # The generator draws them narrower for lengths under 0.41 um,
    # and a pad with no stub would stand alone. The dummies at the row
    # ends are tied whole, so their pads are left as they are.
    set runs [dummy_runs $row]
    set from 0
    set to $positions
    if {[lindex $runs 0 0] == 0} {
        set from [expr {[lindex $runs 0 1] + 1}]
    }
    if {[lindex $runs end 1] == $positions - 1} {
        set to [lindex $runs end 0]
    }
    for {set position $from} {$position < $to} {incr position} {
        set x [expr {$centre + [finger_x $position $positions $pitch]}]
        foreach sign {1 -1} {
            paint_rect m1 [expr {$x - $pad_width / 2.0}] [expr {$y + $sign * $pad - $pad_half}] \
                [expr {$x + $pad_width / 2.0}] [expr {$y + $sign * $pad + $pad_half}]
        }
    }

    # Join each diffusion strip to the metal 2 runs of its net
    set via_offsets [dict create]
    for {set strip 0} {$strip <= $positions} {incr strip} {
        set x [expr {$centre + [strip_x $strip $positions $pitch]}]
        set net [lindex $strips $strip]
        dict set via_offsets $strip {}
        foreach offset $offsets level $levels {
            foreach run $level {
                lassign $run run_net left right
                if {$run_net eq $net && $x >= $left - 1e-9 && $x <= $right + 1e-9} {
                    paint_via1 $x [expr {$y + $offset}] $strip_height
                    dict lappend via_offsets $strip $offset
                }
            }
        }

        # Fill the metal 1 between the vias of neighbouring levels, whose
        # ends would otherwise leave a notch narrower than the spacing
        set half [expr {[dict get $rule via_size] / 2.0}]
        foreach below [lrange [dict get $via_offsets $strip] 0 end-1] \
                above [lrange [dict get $via_offsets $strip] 1 end] {
            set gap [expr {$above - $below - $strip_height - 2 * [dict get $rule via_extension]}]
            if {$gap < [dict get $rule metal_space] - 1e-9} {
                paint_rect m1 [expr {$x - $half}] [expr {$y + $below + $strip_height / 2.0}] \
                    [expr {$x + $half}] [expr {$y + $above - $strip_height / 2.0}]
            }
        }
    }

    # Run the metal 2 strips, with their vias to the trunks
    foreach offset $offsets level $levels {
        set level_y [expr {$y + $offset}]
        foreach run $level {
            lassign $run net left right trunks
            paint_rect m2 $left [expr {$level_y - $strip_height / 2.0}] $right [expr {$level_y + $strip_height / 2.0}]
            foreach x $trunks {
                paint_via1 $x $level_y $strip_height
            }
        }
    }

    # Tie each run of dummies, gates and inner strips, to the source.
    # A run at a row end also ties its outer strips; a run inside the
    # row has the strips between its dummies.
    foreach run $runs {
        lassign $run from to
        set blob_left [expr {$centre + [finger_x $from $positions $pitch] - $stub_half}]
        set blob_right [expr {$centre + [finger_x $to $positions $pitch] + $stub_half}]
        set first_strip [expr {$from + 1}]
        set last_strip $to
        if {$from == 0} {
            set blob_left [expr {$centre + [strip_x 0 $positions $pitch] - $column_half}]
            set first_strip 0
        }
        if {$to == $positions - 1} {
            set blob_right [expr {$centre + [strip_x $positions $positions $pitch] + $column_half}]
            set last_strip $positions
        }
        foreach sign {1 -1} {
            set far [expr {$y + $sign * ($pad + $pad_half)}]
            set inner [expr {$y + $sign * ($pad - $pad_half)}]
            paint_rect m1 $blob_left [expr {min($inner, $far)}] $blob_right [expr {max($inner, $far)}]
            for {set strip $first_strip} {$strip <= $last_strip} {incr strip} {
                set x [expr {$centre + [strip_x $strip $positions $pitch]}]
                set near [expr {$y + $sign * [tie_start $half_w [dict get $via_offsets $strip] $sign $strip_height]}]
                paint_rect m1 [expr {$x - $column_half}] [expr {min($near, $far)}] \
                    [expr {$x + $column_half}] [expr {max($near, $far)}]
            }
        }

        # Join the ties to a gate slot that carries the source
        ::switch -- $reach {
            top {
                paint_rect m1 $blob_left [expr {$y + $pad}] $blob_right [expr {$y + $strip_outer}]
            }
            bottom {
                paint_rect m1 $blob_left [expr {$y - $strip_outer}] $blob_right [expr {$y - $pad}]
            }
        }
    }

    # Draw the gate slots and join each finger's gate to them
    set bottom_inner [expr {$y - $strip_inner}]
    set bottom_outer [expr {$y - $strip_outer}]
    set top_inner [expr {$y + $strip_inner}]
    set top_outer [expr {$y + $strip_outer}]
    if {[dict exists $slots bottom]} {
        lassign [dict get $slots bottom] left right
        paint_rect m1 $left $bottom_outer $right $bottom_inner
    }
    if {[dict exists $slots top]} {
        lassign [dict get $slots top] left right
        paint_rect m1 $left $top_inner $right $top_outer
    }
    for {set position 0} {$position < $positions} {incr position} {
        set x [expr {$centre + [finger_x $position $positions $pitch]}]
        set label [lindex $row $position]
        if {![dict exists $gates $label]} {
            continue
        }
        set side [dict get $gates $label]
        if {$side in {bottom both}} {
            paint_rect m1 [expr {$x - $stub_half}] $bottom_outer [expr {$x + $stub_half}] [expr {$y - $pad}]
        }
        if {$side in {top both}} {
            paint_rect m1 [expr {$x - $stub_half}] [expr {$y + $pad}] [expr {$x + $stub_half}] $top_outer
        }
    }
    return [list $bottom_outer $top_outer]
}

# Give the distance from the row's centre at which the metal 1 of a tie
# starts along a diffusion strip, on the side given by sign. It starts
# at the diffusion's edge, or at the edge of a via's metal 1 that ends
# closer to it than the metal spacing, so that the two join; the via's
# metal 1 is wider than the generator's column.
proc crispcells::tie_start {half_w offsets sign strip_height} {
    variable rule
    set start $half_w
    set reach [expr {$strip_height / 2.0 + [dict get $rule via_extension]}]
    foreach offset $offsets {
        set edge [expr {$sign * $offset + $reach}]
        if {$edge < $half_w && $half_w - $edge < [dict get $rule metal_space] - 1e-9} {
            set start [expr {min($start, $edge)}]
        }
    }
    return $start
}

# Tap the gap between two rows that reach past the ring's latch-up
# range. The inner diffusion edge of each row lies farthest from the
# ring. The tap runs under the gate slots, clear of the gate pads, from
# side to side of the ring, or just inside the rows' box without one.
proc crispcells::draw_middle_tap {device w y_gap upper_y highest outer ring} {
    variable route
    variable rule
    set gap [dict get $route ring_clearance]
    set inset [dict get $rule tap_contact_inset]
    set reach [expr {$highest + $gap + $inset - ($upper_y - $w / 2.0)}]
    if {$reach <= [dict get $rule latchup_reach]} {
        return
    }
    set tap_half [expr {[dict get $route middle_tap] / 2.0}]
    set tap_end [expr {$outer + $gap - ($ring ? 0 : [dict get $rule nwell_tap_enclosure])}]
    if {[string match pfet* $device]} {
        set layers {nsd nsc}
    } else {
        set layers {psd psc}
    }
    paint_rect [lindex $layers 0] [expr {-$tap_end}] [expr {$y_gap - $tap_half}] $tap_end [expr {$y_gap + $tap_half}]
    paint_rect li [expr {-$tap_end}] [expr {$y_gap - $tap_half}] $tap_end [expr {$y_gap + $tap_half}]
    paint_rect [lindex $layers 1] [expr {-$outer}] [expr {$y_gap + $inset - $tap_half}] \
        $outer [expr {$y_gap + $tap_half - $inset}]
}

# Draw the trunks from lowest to highest and label the ports on them.
# ports lists {net trunk index}, a trunk being a key of the places.
proc crispcells::draw_trunks {places lowest highest ports} {
    variable route
    set trunk [dict get $route trunk]
    foreach {net key index} $ports {
        set x [dict get $places $key]
        paint_rect m1 [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
        add_port $net m1 $index [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
    }
}

# Give the box inside the ring, which clears the rows and the trunks
proc crispcells::ring_inside {outer lowest highest} {
    variable route
    set clearance [dict get $route ring_clearance]
    return [list [expr {-$outer - $clearance}] [expr {$lowest - $clearance}] \
        [expr {$outer + $clearance}] [expr {$highest + $clearance}]]
}

# Cover p-type fingers with one well, and surround the rows with the
# ring, or tap the body above and below them, with the body port B
proc crispcells::draw_body {device inner ring index} {
    variable route
    if {[string match pfet* $device]} {
        paint_rect nwell {*}$inner
    }
    set kind [expr {[string match pfet* $device] ? "nwell" : "psub"}]
    set ring_width [dict get $route ring_width]
    if {$ring} {
        draw_ring $kind $inner $ring_width B $index
    } else {
        draw_tap_bars $kind $inner $ring_width B $index
    }
}
