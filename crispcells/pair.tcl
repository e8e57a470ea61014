# Matched MOS pair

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

# Draw two matched transistors A and B with dummies, routing and ring
proc crispcells::pair {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {device choice {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} required {}} \
        {w real {1.2 20 0.01} required um} \
        {l real {0.25 20 0.01} required um} \
        {fingers even {2 32} required {}} \
        {pattern choice {interdigitated common_centroid} interdigitated {}} \
        {dummies integer {1 4} 1 {}} \
        {ring flag {} 1 {}}]
    set option [options crispcells::pair $rules $args]

    # Refuse a length that the kit has no model for
    set device [dict get $option device]
    set kit_minimum [dict get [sky130::sky130_fd_pr__${device}_defaults] lmin]
    set lowest [expr {max(0.25, $kit_minimum)}]
    if {[dict get $option l] < $lowest - 1e-9} {
        error "crispcells::pair: -l must be a number from $lowest to 20 um for $device, got \"[dict get $option l]\""
    }

    # Refuse a single row that can't share diffusion symmetrically
    set fingers [dict get $option fingers]
    if {[dict get $option pattern] eq "interdigitated" && $fingers % 4 != 0} {
        error "crispcells::pair: -fingers must be a multiple of 4 from 4 to 32 for -pattern interdigitated\
            (use common_centroid for 2, 6, 10 and so on), got \"$fingers\""
    }

    drawing crispcells::pair {draw_pair $option}
}

# List the rows of a pattern, left to right and top row first, as
# lists of A, B and d for a dummy.
# One row is cut into islands of two finger pairs, AABB and BBAA in
# turn, each between dummies. A pair shares its drain, so both drains
# have equal area, and every finger of A or B has one neighbour of its
# own device and one dummy or finger of the other, so both gates see
# the same surroundings. Two rows alternate single fingers (ABBA over
# BAAB): each drain has more strips in one row than in the other, and
# the two rows add up equal.
proc crispcells::pair_rows {pattern fingers dummies} {
    set ends [lrepeat $dummies d]
    if {$pattern eq "interdigitated"} {
        set row $ends
        for {set island 0} {$island < $fingers / 2} {incr island} {
            if {$island > 0} {
                lappend row {*}$ends {*}$ends
            }
            lappend row {*}[expr {$island % 2 ? {B B A A} : {A A B B}}]
        }
        return [list [concat $row $ends]]
    }
    set core {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend core [lindex {A B B A} [expr {$index % 4}]]
    }
    return [list [concat $ends $core $ends] [concat $ends [string map {A B B A} $core] $ends]]
}

# Name the net of each diffusion strip in a row.
# Strip j lies left of position j. Two fingers of one device share
# their drain. A finger beside a dummy shares its source with it in one
# row, and its drain in two rows. Every other strip is the source.
proc crispcells::pair_strips {row pattern} {
    set strips {}
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "d"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "d"}]
        if {$left eq $right && $left ne "d"} {
            lappend strips D$left
        } elseif {$pattern eq "common_centroid" && $strip > 0 && $strip < [llength $row]
                && ($left eq "d") != ($right eq "d")} {
            lappend strips D[expr {$left eq "d" ? $right : $left}]
        } else {
            lappend strips S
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

# Make one finger cell with Magic's generator, gate contacts at both ends.
# Return the cell and the span of its upper gate pad in metal 1, in um
# from the gate centre, read back from what the generator drew.
proc crispcells::pair_finger {device w l} {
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

# Give the centre x of a finger position or of the diffusion left of it
proc crispcells::finger_x {position positions pitch} {
    return [expr {($position - ($positions - 1) / 2.0) * $pitch}]
}

proc crispcells::strip_x {strip positions pitch} {
    return [expr {($strip - $positions / 2.0) * $pitch}]
}

# Draw a checked pair into the edit cell, centred on the origin
proc crispcells::draw_pair {option} {
    variable finger
    variable route
    variable rule
    dict with option {}

    # Derive the row geometry from the generator's rules
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set rows [pair_rows $pattern $fingers $dummies]
    set positions [llength [lindex $rows 0]]
    set half_w [expr {$w / 2.0}]
    lassign [pair_finger $device $w $l] finger_cell pad_bottom pad_top
    set pad [expr {($pad_bottom + $pad_top) / 2.0}]
    set pad_half [expr {($pad_top - $pad_bottom) / 2.0}]
    set pad_width [expr {ceil([dict get $rule metal1_area] / (2 * $pad_half) * 100 - 1e-6) / 100.0}]
    set space [dict get $rule metal_space]
    set gate_strip [dict get $route gate_strip]
    set strip_inner [expr {$pad + $pad_half + $space}]
    set strip_outer [expr {$strip_inner + $gate_strip}]
    set row_pitch [expr {ceil((2 * $strip_outer + [dict get $route row_space]) * 100 - 1e-6) / 100.0}]

    # Split each row's height into three metal 2 strips
    set margin [dict get $route via_margin]
    set usable [expr {$w - 2 * $margin}]
    set strip_height [expr {floor(($usable - 2 * $space) / 3.0 * 100 + 1e-6) / 100.0}]

    # Keep each strip narrow enough for the plain metal spacing
    set strip_height [expr {min($strip_height, [dict get $rule wide_metal])}]
    set strip_step [expr {$strip_height + $space}]
    set strip_offset [dict create DA [expr {-$strip_step}] S 0 DB $strip_step]

    # Place the trunks beside the rows, A nets left and B nets right
    set column_half [dict get $finger column_half_width]
    set row_edge [expr {$positions / 2.0 * $pitch + $column_half}]
    set trunk [dict get $route trunk]
    set trunk_space [dict get $route trunk_space]
    set trunk_step [expr {$trunk + $trunk_space}]
    set first [expr {$row_edge + $trunk_space + $trunk / 2.0}]
    set trunk_x [dict create \
        GA [expr {-$first}] GB $first \
        DA [expr {-$first - $trunk_step}] DB [expr {$first + $trunk_step}] \
        S [expr {-$first - 2 * $trunk_step}] S_right [expr {$first + 2 * $trunk_step}]]
    set outer [expr {$first + 2 * $trunk_step + $trunk / 2.0}]

    # Draw each row
    set stub_half [dict get $finger stub_half_width]
    set row_count [llength $rows]
    set lowest 0
    set highest 0
    for {set row 0} {$row < $row_count} {incr row} {
        set sequence [lindex $rows $row]
        set y [expr {(($row_count - 1) / 2.0 - $row) * $row_pitch}]
        set strips [pair_strips $sequence $pattern]

        # Place fingers and dummies
        for {set position 0} {$position < $positions} {incr position} {
            set x [finger_x $position $positions $pitch]
            set kind [expr {[lindex $sequence $position] eq "d" ? "dummy" : "finger"}]
            add_instance $finger_cell ${kind}_${row}_$position $x $y
        }

        # Widen the gate pads to the metal 1 minimum area.
        # The generator draws them narrower for lengths under 0.41 um,
        # and a pad with no stub would stand alone.
        for {set position $dummies} {$position < $positions - $dummies} {incr position} {
            set x [finger_x $position $positions $pitch]
            foreach sign {1 -1} {
                paint_rect m1 [expr {$x - $pad_width / 2.0}] [expr {$y + $sign * $pad - $pad_half}] \
                    [expr {$x + $pad_width / 2.0}] [expr {$y + $sign * $pad + $pad_half}]
            }
        }

        # Join each diffusion strip to its metal 2 strip
        for {set strip 0} {$strip <= $positions} {incr strip} {
            set x [strip_x $strip $positions $pitch]
            set net [lindex $strips $strip]
            paint_via1 $x [expr {$y + [dict get $strip_offset $net]}] $strip_height
        }

        # Run the metal 2 strips from trunk to trunk
        foreach net {DA S DB} {
            set centre [expr {$y + [dict get $strip_offset $net]}]
            paint_rect m2 [expr {-$outer}] [expr {$centre - $strip_height / 2.0}] \
                $outer [expr {$centre + $strip_height / 2.0}]
            foreach side [expr {$net eq "S" ? {S S_right} : $net}] {
                paint_via1 [dict get $trunk_x $side] $centre $strip_height
            }
        }

        # Tie each run of dummies, gates and inner strips, to the source.
        # A run at a row end also ties its outer strips; a run inside the
        # row has the strips between its dummies.
        foreach run [dummy_runs $sequence] {
            lassign $run from to
            set blob_left [expr {[finger_x $from $positions $pitch] - $stub_half}]
            set blob_right [expr {[finger_x $to $positions $pitch] + $stub_half}]
            set first_strip [expr {$from + 1}]
            set last_strip $to
            if {$from == 0} {
                set blob_left [expr {[strip_x 0 $positions $pitch] - $column_half}]
                set first_strip 0
            }
            if {$to == $positions - 1} {
                set blob_right [expr {[strip_x $positions $positions $pitch] + $column_half}]
                set last_strip $positions
            }
            foreach sign {1 -1} {
                set near [expr {$y + $sign * $half_w}]
                set far [expr {$y + $sign * ($pad + $pad_half)}]
                set inner [expr {$y + $sign * ($pad - $pad_half)}]
                paint_rect m1 $blob_left [expr {min($inner, $far)}] $blob_right [expr {max($inner, $far)}]
                for {set strip $first_strip} {$strip <= $last_strip} {incr strip} {
                    set x [strip_x $strip $positions $pitch]
                    paint_rect m1 [expr {$x - $column_half}] [expr {min($near, $far)}] \
                        [expr {$x + $column_half}] [expr {max($near, $far)}]
                }
            }
        }

        # Join gates A below the row and gates B above it
        set bottom_inner [expr {$y - $strip_inner}]
        set bottom_outer [expr {$y - $strip_outer}]
        set top_inner [expr {$y + $strip_inner}]
        set top_outer [expr {$y + $strip_outer}]
        set gate_left [expr {[dict get $trunk_x GA] - $trunk / 2.0}]
        set gate_right [expr {[dict get $trunk_x GB] + $trunk / 2.0}]
        paint_rect m1 $gate_left $bottom_outer [expr {-$gate_left - $trunk - $space}] $bottom_inner
        paint_rect m1 [expr {-$gate_right + $trunk + $space}] $top_inner $gate_right $top_outer
        for {set position 0} {$position < $positions} {incr position} {
            set x [finger_x $position $positions $pitch]
            switch -- [lindex $sequence $position] {
                A {
                    paint_rect m1 [expr {$x - $stub_half}] $bottom_outer [expr {$x + $stub_half}] [expr {$y - $pad}]
                }
                B {
                    paint_rect m1 [expr {$x - $stub_half}] [expr {$y + $pad}] [expr {$x + $stub_half}] $top_outer
                }
            }
        }
        set lowest [expr {min($lowest, $bottom_outer)}]
        set highest [expr {max($highest, $top_outer)}]
    }

    # Tap the gap between two rows that reach past the ring's latch-up
    # range. The inner diffusion edge of each row lies farthest from the
    # ring. The tap runs under the gate strips, clear of the gate pads.
    set gap [dict get $route ring_clearance]
    set inset [dict get $rule tap_contact_inset]
    set reach [expr {$highest + $gap + $inset - ($row_pitch / 2.0 - $half_w)}]
    if {$row_count == 2 && $reach > [dict get $rule latchup_reach]} {
        set tap_half [expr {[dict get $route middle_tap] / 2.0}]
        set tap_end [expr {$outer + $gap - ($ring ? 0 : [dict get $rule nwell_tap_enclosure])}]
        if {[string match pfet* $device]} {
            set layers {nsd nsc}
        } else {
            set layers {psd psc}
        }
        paint_rect [lindex $layers 0] [expr {-$tap_end}] [expr {-$tap_half}] $tap_end $tap_half
        paint_rect li [expr {-$tap_end}] [expr {-$tap_half}] $tap_end $tap_half
        paint_rect [lindex $layers 1] [expr {-$outer}] [expr {$inset - $tap_half}] $outer [expr {$tap_half - $inset}]
    }

    # Draw the trunks and label the ports
    foreach {net side index} {DA DA 1 DB DB 2 GA GA 3 GB GB 4 S S 5 S S_right 5} {
        set x [dict get $trunk_x $side]
        paint_rect m1 [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
        add_port $net m1 $index [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
    }

    # Cover p-type fingers with one well
    set clearance [dict get $route ring_clearance]
    set inner [list [expr {-$outer - $clearance}] [expr {$lowest - $clearance}] \
        [expr {$outer + $clearance}] [expr {$highest + $clearance}]]
    if {[string match pfet* $device]} {
        paint_rect nwell {*}$inner
    }

    # Surround the pair with its ring, or tap the body above and below
    set kind [expr {[string match pfet* $device] ? "nwell" : "psub"}]
    set ring_width [dict get $route ring_width]
    if {$ring} {
        draw_ring $kind $inner $ring_width B 6
    } else {
        draw_tap_bars $kind $inner $ring_width B 6
    }
}
