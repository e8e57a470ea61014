# Tapped resistor array

namespace eval crispcells {
    # Sizes of the array's own wiring, in um.
    # The segment gap is the generator's own spacing of res_high_po
    # segments. A track is at most 3 um wide, so that it keeps the narrow
    # metal spacing, and a stub at least 0.26 um, so that it holds a via1.
    # The via stands 0.03 um inside its track, which gives the metal 2
    # enclosure its extension. Magic's generator draws the body 0.16 um
    # shorter than the length it is given, and rule poly.1a wants 0.35 um
    # of body, so the kit's own shortest length of 0.5 um is refused.
    variable resistor [dict create \
        widths {0.35 0.69 1.41 2.85 5.73} \
        body_least 0.35 \
        length_shrink 0.16 \
        longest 100 \
        most_segments 32 \
        segment_gap 0.48 \
        stub_least 0.26 \
        stub_overlap 0.2 \
        channel_gap 0.3 \
        track_least 0.5 \
        track_most 3.0 \
        track_space 0.14 \
        via_inset 0.03 \
        stub_overhang 0.1 \
        ring_gap 0.3 \
        ring_clearance 0.5 \
        ring_width 0.5]
}

# Draw a tapped string of equal res_high_po segments with dummies and a ring
proc crispcells::resarray {args} {
    variable resistor
    set most [dict get $resistor most_segments]
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        [list width choice [dict get $resistor widths] required um] \
        [list length real [list [resistor_shortest] [dict get $resistor longest] 0.01] required um] \
        [list segments integer [list 2 $most] required {}] \
        [list taps positions [expr {$most - 1}] required {}] \
        {dummies integer {1 4} 1 {}}]
    set option [options crispcells::resarray $rules $args]

    # Refuse a tap at the head or beyond it
    set segments [dict get $option segments]
    set taps [dict get $option taps]
    if {[lindex $taps end] >= $segments} {
        error "crispcells::resarray: -taps must lie from 1 to [expr {$segments - 1}] for -segments $segments, got \"$taps\""
    }
    drawing crispcells::resarray {draw_resarray $option}
}

# Give the shortest segment: the kit's minimum length from Magic's
# device defaults, the longest of the five widths' minima, or the
# length whose drawn body keeps rule poly.1a, if that is longer
proc crispcells::resistor_shortest {} {
    variable resistor
    set shortest [expr {[dict get $resistor body_least] + [dict get $resistor length_shrink]}]
    foreach width [dict get $resistor widths] {
        set defaults [sky130::sky130_fd_pr__res_high_po_[width_name $width]_defaults]
        set shortest [expr {max($shortest, [dict get $defaults lmin])}]
    }
    return [format %.2f $shortest]
}

# Give the kit's name of a width, 0p35 for 0.35 um
proc crispcells::width_name {width} {
    return [string map {. p} [format %.2f $width]]
}

# Count the segments of each part of the string, from the foot: below
# the first tap, between each two taps and above the last
proc crispcells::resarray_parts {segments taps} {
    set parts {}
    set low 0
    foreach high [concat $taps $segments] {
        lappend parts [expr {$high - $low}]
        set low $high
    }
    return $parts
}

# Choose the part of odd count that takes the row's centre, and pair
# the other parts of odd count in turn from the foot.
# A row of odd count has one centre position, and one of even count
# none. Each couple shares the two positions of one pair slot, so the
# taps between its parts are not symmetric. The centre goes to the part
# that leaves the fewest such taps, the lowest part on a tie. Return
# the couples and the centre part, if any. cells/pattern.py holds the
# same function for the schematic and the geometry check.
proc crispcells::resarray_couples {parts} {
    set odd {}
    set total 0
    for {set part 0} {$part < [llength $parts]} {incr part} {
        set size [lindex $parts $part]
        incr total $size
        if {$size % 2} {
            lappend odd $part
        }
    }
    set candidates [expr {$total % 2 ? $odd : [list {}]}]
    set best {}
    foreach centre $candidates {
        set couples {}
        set cost 0
        foreach {lower upper} [lsearch -all -inline -exact -not $odd $centre] {
            lappend couples [list $lower $upper]
            incr cost [expr {$upper - $lower}]
        }
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $couples $centre]
        }
    }
    return [lrange $best 1 2]
}

# List the part of each position of the row, from the bottom up, part
# 0 being the foot's.
# Each pair slot holds the two positions at the same distance from the
# row's centre, so a part that fills whole slots is symmetric about the
# centre. The couples take the slots nearest the centre, the lower part
# in the lower position. Then the part with the most slots takes its slots first,
# spread evenly over the free ones, and so on down to the fewest.
# cells/pattern.py holds the same function.
proc crispcells::resarray_row {segments taps} {
    set parts [resarray_parts $segments $taps]
    lassign [resarray_couples $parts] couples centre
    set half [expr {$segments / 2}]
    set free {}
    for {set slot 1} {$slot <= $half} {incr slot} {
        lappend free $slot
    }

    # Give the couples the innermost slots
    set owner [dict create]
    foreach couple $couples {
        dict set owner [lindex $free 0] $couple
        set free [lrange $free 1 end]
    }

    # Spread each part's slots over the free ones, the most slots first
    set entries {}
    for {set part 0} {$part < [llength $parts]} {incr part} {
        lappend entries [list [expr {[lindex $parts $part] / 2}] $part]
    }
    foreach entry [lsort -integer -decreasing -index 0 $entries] {
        lassign $entry slots part
        if {$slots == 0} {
            continue
        }
        set chosen {}
        for {set index 0} {$index < $slots} {incr index} {
            lappend chosen [lindex $free [expr {(2 * $index + 1) * [llength $free] / (2 * $slots)}]]
        }
        foreach slot $chosen {
            dict set owner $slot [list $part $part]
        }
        set free [lmap slot $free {expr {$slot in $chosen ? [continue] : $slot}}]
    }

    # Put each slot's two positions into the row
    return [slot_row $segments $centre $owner]
}

# List the positions of the segments from the foot to the head.
# The parts follow each other from the foot. Each part runs up through
# its positions, or down when its top end lies nearer the segment
# before it, which keeps the jumpers short.
# cells/pattern.py holds the same function.
proc crispcells::resarray_string {row} {
    set order {}
    set parts [tcl::mathfunc::max {*}$row]
    for {set part 0} {$part <= $parts} {incr part} {
        set places [lsearch -all -exact $row $part]
        if {[llength $order] > 0} {
            set last [lindex $order end]
            if {abs($last - [lindex $places end]) < abs($last - [lindex $places 0])} {
                set places [lreverse $places]
            }
        }
        lappend order {*}$places
    }
    return $order
}

# Make the segment cell with Magic's generator and measure it.
# Return the cell and the x span and top of the metal 1 pad on its
# upper end, in um from the segment's centre in the generator's own
# upright frame.
proc crispcells::resistor_segment {width length} {
    variable per_um
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[width_name $width] \
        w $width l $length nx 1 m 1 guard 0]

    # Measure the pad above the body
    set reach [expr {$length + 10}]
    pushstack $cell
    select clear
    set_box -$reach 0 $reach $reach
    select area m1
    lassign [select bbox] pad_left - pad_right pad_top
    select clear
    popstack
    set scale [expr {double($per_um)}]
    return [list $cell [expr {$pad_left / $scale}] [expr {$pad_right / $scale}] [expr {$pad_top / $scale}]]
}

# Put each span {left right} on the first track, counted from the row,
# that is free over it with the given space, and return the track of
# each span in the order given
proc crispcells::resarray_tracks {spans space} {
    set ends {}
    set tracks [lrepeat [llength $spans] 0]
    foreach index [lsort -real -indices -index 0 $spans] {
        lassign [lindex $spans $index] left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $space > $left - 1e-9} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        lset tracks $index $track
    }
    return $tracks
}

# Turn a box given along the row and across it, in um, into a box of
# the cell. The row runs up the cell and each segment lies across it.
# Magic's resistance extraction drops the contact resistance of one end
# of a jumper that joins the lower ends of two upright segments, and
# counts every contact of segments that lie flat.
proc crispcells::row_box {along_low across_low along_high across_high} {
    return [list $across_low $along_low $across_high $along_high]
}

# Draw a checked array into the edit cell, centred on the origin.
# Segment i from the foot carries the current to the right when i is
# odd and to the left when it is even, so each jumper joins two ends on
# the same side of the row, the right ends after an odd segment and the
# left ends after an even one. Every segment has the same stub of
# metal 1 from each end's pad across its channel of metal 2 tracks, with
# a via1 where its jumper's track crosses it. A dummy's stubs run on to
# the ring.
proc crispcells::draw_resarray {option} {
    variable resistor
    dict with option {}
    dict with resistor {}
    set row [resarray_row $segments $taps]
    set order [resarray_string $row]
    lassign [resistor_segment $width $length] cell pad_low pad_high pad_end

    # Place the segments and the dummies on one pitch, from the bottom up
    set positions [expr {$segments + 2 * $dummies}]
    set pitch [expr {$width + $segment_gap}]
    set stub_half [expr {max(($pad_high - $pad_low) / 2.0, $stub_least / 2.0)}]
    set alongs {}
    for {set position 0} {$position < $positions} {incr position} {
        lappend alongs [on_grid [expr {($position - ($positions - 1) / 2.0) * $pitch}]]
    }
    for {set index 0} {$index < $segments} {incr index} {
        add_instance $cell segment_[expr {$index + 1}] 0 [lindex $alongs [expr {[lindex $order $index] + $dummies}]] 90
    }
    for {set index 0} {$index < $dummies} {incr index} {
        add_instance $cell dummy_bottom_[expr {$index + 1}] 0 [lindex $alongs $index] 90
        add_instance $cell dummy_top_[expr {$index + 1}] 0 [lindex $alongs end-$index] 90
    }

    # List what each side's channel carries: the foot, the jumpers and
    # the head, each as {side, place of one end, of the other, name}
    set places [lmap position $order {lindex $alongs [expr {$position + $dummies}]}]
    set records [list [list left [lindex $places 0] [lindex $places 0] F]]
    for {set index 1} {$index < $segments} {incr index} {
        set side [expr {$index % 2 ? "right" : "left"}]
        lappend records [list $side [lindex $places [expr {$index - 1}]] [lindex $places $index] jumper_$index]
    }
    set side [expr {$segments % 2 ? "right" : "left"}]
    lappend records [list $side [lindex $places end] [lindex $places end] H]

    # Give each record a track of its side's channel
    set tracks [lrepeat [llength $records] 0]
    set count 1
    foreach side {right left} {
        set indices [lsearch -all -exact -index 0 $records $side]
        set spans {}
        foreach index $indices {
            lassign [lindex $records $index] - first second
            lappend spans [list [expr {min($first, $second) - $stub_half}] [expr {max($first, $second) + $stub_half}]]
        }
        foreach index $indices track [resarray_tracks $spans $track_space] {
            lset tracks $index $track
            set count [expr {max($count, $track + 1)}]
        }
    }

    # Size both channels for the fuller one, so that every stub is the same
    set track_width [expr {min($track_most, max($track_least, $width))}]
    set channel [expr {$pad_end + $channel_gap}]
    set stub_end [expr {$channel + $count * $track_width + ($count - 1) * $track_space + $stub_overhang}]
    set inner_across [on_grid [expr {$stub_end + $ring_gap}]]
    set inner_along [on_grid [expr {[lindex $alongs end] + $width / 2.0 + $ring_clearance}]]

    # Draw the stubs of every segment, a dummy's on to the ring
    set stub_start [expr {$pad_end - $stub_overlap}]
    for {set position 0} {$position < $positions} {incr position} {
        set along [lindex $alongs $position]
        set dummy [expr {$position < $dummies || $position >= $positions - $dummies}]
        set end [expr {$dummy ? $inner_across : $stub_end}]
        paint_rect m1 {*}[row_box [expr {$along - $stub_half}] $stub_start [expr {$along + $stub_half}] $end]
        paint_rect m1 {*}[row_box [expr {$along - $stub_half}] -$end [expr {$along + $stub_half}] -$stub_start]
    }

    # Draw each track and its vias, and label the ports on their tracks.
    # A tap's label stands over the via of the segment below it.
    set index_of [dict create F 1 H [expr {[llength $taps] + 2}]]
    set label_of [dict create F F H H]
    set number 0
    foreach tap $taps {
        incr number
        dict set index_of jumper_$tap [expr {$number + 1}]
        dict set label_of jumper_$tap T$number
    }
    foreach record $records track $tracks {
        lassign $record side first second name
        set low [expr {$channel + $track * ($track_width + $track_space)}]
        set high [expr {$low + $track_width}]
        if {$side eq "left"} {
            lassign [list [expr {-$high}] [expr {-$low}]] low high
        }
        paint_rect m2 {*}[row_box [expr {min($first, $second) - $stub_half}] $low [expr {max($first, $second) + $stub_half}] $high]
        foreach along [lsort -unique -real [list $first $second]] {
            paint_rect via1 {*}[row_box [expr {$along - $stub_half}] [expr {$low + $via_inset}] \
                [expr {$along + $stub_half}] [expr {$high - $via_inset}]]
        }
        if {[dict exists $index_of $name]} {
            add_port [dict get $label_of $name] m2 [dict get $index_of $name] \
                {*}[row_box [expr {$first - $stub_half}] $low [expr {$first + $stub_half}] $high]
        }
    }

    # Surround the array with its ring, the body port
    set inner [row_box -$inner_along -$inner_across $inner_along $inner_across]
    draw_ring psub $inner $ring_width B [expr {[llength $taps] + 3}]
}
