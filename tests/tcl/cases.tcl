# Pair, ring and capacitor array cases

namespace eval tests {

    # Start from calls that draw
    set pair {-device nfet_01v8 -w 1.2 -l 0.5 -fingers 4}
    set ring {-kind psub -box {0 0 4 4}}

    # Prove the emptiness check
    detects "empty check sees paint far from the origin" {
        box values -3000um -3000um -2999um -2999um
        paint m3
    }
    detects "empty check sees a lone label" {
        box values 500um 500um 500.5um 500.5um
        label probe c m1
    }

    # Draw a small pair and a ring
    draws "pair draws a small nfet pair" pair $pair
    draws "ring draws a psub ring" ring $ring

    # Refuse a bad pair kit
    refuse "pair -kit nokit" pair [changed $pair -kit nokit] -kit "sky130A"

    # Refuse a bad pair device
    refuse "pair -device missing" pair [omitted $pair -device] -device \
        "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "pair -device abc" pair [changed $pair -device abc] -device \
        "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "pair -device NFET_01V8" pair [changed $pair -device NFET_01V8] -device \
        "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"

    # Refuse a bad pair width
    set allowed "from 1.2 to 20 um on a 0.01 um grid"
    refuse "pair -w missing" pair [omitted $pair -w] -w $allowed
    refuse "pair -w 1.19 below the range" pair [changed $pair -w 1.19] -w $allowed
    refuse "pair -w 20.01 above the range" pair [changed $pair -w 20.01] -w $allowed
    refuse "pair -w 0" pair [changed $pair -w 0] -w $allowed
    refuse "pair -w -2" pair [changed $pair -w -2] -w $allowed
    refuse "pair -w 1.234 off the grid" pair [changed $pair -w 1.234] -w $allowed
    refuse "pair -w abc" pair [changed $pair -w abc] -w $allowed
    refuse "pair -w empty" pair [changed $pair -w {}] -w $allowed
    refuse "pair -w NaN" pair [changed $pair -w NaN] -w $allowed

    # Refuse a bad pair length
    set allowed "from 0.25 to 20 um on a 0.01 um grid"
    refuse "pair -l missing" pair [omitted $pair -l] -l $allowed
    refuse "pair -l 0.24 below the range" pair [changed $pair -l 0.24] -l $allowed
    refuse "pair -l 20.01 above the range" pair [changed $pair -l 20.01] -l $allowed
    refuse "pair -l 0.255 off the grid" pair [changed $pair -l 0.255] -l $allowed
    refuse "pair -l abc" pair [changed $pair -l abc] -l $allowed

    # Refuse a length below the kit minimum of the device.
    # The kit models pfet_01v8_lvt from 0.35 um only, above the
    # library's own floor of 0.25 um.
    refuse "pair -l 0.34 for pfet_01v8_lvt" pair \
        [changed $pair -device pfet_01v8_lvt -l 0.34] -l "from 0.35 to 20 um"

    # Refuse a bad finger count
    set allowed "an even whole number from 2 to 32"
    refuse "pair -fingers missing" pair [omitted $pair -fingers] -fingers $allowed
    refuse "pair -fingers 3 odd" pair [changed $pair -fingers 3] -fingers $allowed
    refuse "pair -fingers 34 above the range" pair [changed $pair -fingers 34] -fingers $allowed
    refuse "pair -fingers 0 below the range" pair [changed $pair -fingers 0] -fingers $allowed
    refuse "pair -fingers 2.5" pair [changed $pair -fingers 2.5] -fingers $allowed
    refuse "pair -fingers abc" pair [changed $pair -fingers abc] -fingers $allowed
    refuse "pair -fingers 010 with a leading zero" pair [changed $pair -fingers 010] -fingers $allowed

    # Refuse one row that can't share diffusion symmetrically
    set allowed "a multiple of 4 from 4 to 32 for -pattern interdigitated"
    refuse "pair -fingers 2 interdigitated" pair [changed $pair -fingers 2] -fingers $allowed
    refuse "pair -fingers 6 interdigitated" pair [changed $pair -fingers 6] -fingers $allowed
    refuse "pair -fingers 30 interdigitated" pair [changed $pair -fingers 30] -fingers $allowed
    draws "pair -fingers 2 common_centroid" pair [changed $pair -fingers 2 -pattern common_centroid]
    draws "pair -fingers 6 common_centroid" pair [changed $pair -fingers 6 -pattern common_centroid]

    # Refuse a bad pattern
    set allowed "one of interdigitated, common_centroid"
    refuse "pair -pattern centroid" pair [changed $pair -pattern centroid] -pattern $allowed
    refuse "pair -pattern abc" pair [changed $pair -pattern abc] -pattern $allowed

    # Refuse a bad dummy count
    set allowed "a whole number from 1 to 4"
    refuse "pair -dummies 0 below the range" pair [changed $pair -dummies 0] -dummies $allowed
    refuse "pair -dummies 5 above the range" pair [changed $pair -dummies 5] -dummies $allowed
    refuse "pair -dummies 1.5" pair [changed $pair -dummies 1.5] -dummies $allowed
    refuse "pair -dummies abc" pair [changed $pair -dummies abc] -dummies $allowed
    refuse "pair -dummies 0x2 in hexadecimal" pair [changed $pair -dummies 0x2] -dummies $allowed

    # Refuse a bad ring flag
    set allowed "0 or 1"
    refuse "pair -ring 2" pair [changed $pair -ring 2] -ring $allowed
    refuse "pair -ring -1" pair [changed $pair -ring -1] -ring $allowed
    refuse "pair -ring yes" pair [changed $pair -ring yes] -ring $allowed
    refuse "pair -ring abc" pair [changed $pair -ring abc] -ring $allowed

    # Refuse a badly formed pair call
    set allowed "the options are -kit, -device, -w, -l, -fingers, -pattern, -dummies, -ring"
    refuse "pair with no options" pair {} -device \
        "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "pair unknown option -width" pair [changed $pair -width 2] -width $allowed
    refuse "pair unknown option -foo" pair [changed $pair -foo 1] -foo $allowed
    refuse "pair odd argument count" pair [concat $pair -dummies] -dummies "-name value"

    # Refuse a bad ring kit
    refuse "ring -kit nokit" ring [changed $ring -kit nokit] -kit "sky130A"

    # Refuse a bad ring kind
    set allowed "one of psub, nwell"
    refuse "ring -kind pwell" ring [changed $ring -kind pwell] -kind $allowed
    refuse "ring -kind abc" ring [changed $ring -kind abc] -kind $allowed

    # Refuse a bad ring box
    set allowed "four numbers {left bottom right top} in um on a 0.005 um grid"
    refuse "ring -box off the grid" ring [changed $ring -box {-1.001 -1 1 1.0025}] -box $allowed
    refuse "ring -box one number off the grid" ring [changed $ring -box {0 0 4 4.0025}] -box $allowed
    refuse "ring -box 1e400" ring [changed $ring -box {0 0 1e400 4}] -box $allowed
    refuse "ring -box missing" ring [omitted $ring -box] -box $allowed
    refuse "ring -box three numbers" ring [changed $ring -box {0 0 4}] -box $allowed
    refuse "ring -box five numbers" ring [changed $ring -box {0 0 4 4 4}] -box $allowed
    refuse "ring -box abc" ring [changed $ring -box abc] -box $allowed
    refuse "ring -box words" ring [changed $ring -box {a b c d}] -box $allowed
    refuse "ring -box right left of left" ring [changed $ring -box {4 0 0 4}] -box $allowed
    refuse "ring -box zero height" ring [changed $ring -box {0 2 4 2}] -box $allowed
    refuse "ring -box NaN" ring [changed $ring -box {0 0 NaN 4}] -box $allowed
    refuse "ring -box unbalanced brace" ring [changed $ring -box "\{0 0 4 4"] -box $allowed

    # Refuse a ring box too small inside
    set allowed "at least 0.27 um wide and high and 0.14 um2 in area"
    refuse "ring -box {0 0 0.1 0.1}" ring [changed $ring -box {0 0 0.1 0.1}] -box $allowed
    refuse "ring -box 0.26 um wide" ring [changed $ring -box {0 0 0.26 5}] -box $allowed
    refuse "ring -box 0.26 um high" ring [changed $ring -box {0 0 5 0.26}] -box $allowed
    refuse "ring -box 0.27 by 0.51 um" ring [changed $ring -box {0 0 0.27 0.51}] -box $allowed
    refuse "ring -box 0.51 by 0.27 um" ring [changed $ring -box {0 0 0.51 0.27}] -box $allowed
    draws "ring draws a 0.27 by 0.52 um box" ring [changed $ring -box {0 0 0.27 0.52}]
    draws "ring draws a 0.52 by 0.27 um box" ring [changed $ring -box {0 0 0.52 0.27}]

    # Refuse a box too narrow beside a wide ring.
    # Metal 1 over 3 um wide needs 0.28 um of space.
    set allowed "at least 0.28 um wide and high and 0.14 um2 in area"
    refuse "ring -box 0.27 um wide with -width 3.01" ring \
        [changed $ring -box {0 0 0.27 5} -width 3.01] -box $allowed
    refuse "ring -box 0.27 um high with -width 5" ring \
        [changed $ring -box {0 0 5 0.27} -width 5] -box $allowed
    draws "ring draws a 0.27 um wide box with -width 3" ring [changed $ring -box {0 0 0.27 5} -width 3]
    draws "ring draws a 0.28 um wide box with -width 5" ring [changed $ring -box {0 0 0.28 5} -width 5]

    # Refuse a bad ring width
    set allowed "from 0.42 to 5 um on a 0.01 um grid"
    refuse "ring -width 0.41 below the range" ring [changed $ring -width 0.41] -width $allowed
    refuse "ring -width 5.01 above the range" ring [changed $ring -width 5.01] -width $allowed
    refuse "ring -width 0" ring [changed $ring -width 0] -width $allowed
    refuse "ring -width 0.425 off the grid" ring [changed $ring -width 0.425] -width $allowed
    refuse "ring -width abc" ring [changed $ring -width abc] -width $allowed
    refuse "ring -width NaN" ring [changed $ring -width NaN] -width $allowed

    # Refuse a bad ring net
    set allowed "a net name of letters, digits and underscores that starts with a letter"
    refuse "ring -net empty" ring [changed $ring -net {}] -net $allowed
    refuse "ring -net 1VSS" ring [changed $ring -net 1VSS] -net $allowed
    refuse "ring -net with a space" ring [changed $ring -net {V SS}] -net $allowed

    # Refuse a badly formed ring call
    refuse "ring with no options" ring {} -box "four numbers {left bottom right top}"
    set allowed "the options are -kit, -kind, -box, -width, -net"
    refuse "ring unknown option -w" ring [changed $ring -w 1] -w $allowed
    refuse "ring odd argument count" ring [concat $ring -width] -width "-name value"

    # Keep the caller's units, snap and box
    keeps_state "pair keeps units, snap and box" pair $pair
    keeps_state "pair with -ring 0 keeps units, snap and box" pair [changed $pair -device pfet_01v8 -ring 0]
    keeps_state "refused pair keeps units, snap and box" pair [changed $pair -w 0]
    keeps_state "ring keeps units, snap and box" ring $ring

    # Refuse a missing or busy edit cell
    set message "no edit cell"
    refuse_without_cell "pair with no edit cell" pair $pair $message
    refuse_without_cell "ring with no edit cell" ring $ring $message
    set message "already holds"
    refuse_busy "pair over metal" pair $pair {box values 0 0 1um 1um; paint m1} $message
    refuse_busy "pair over a lone label" pair $pair {box values 40um 40um 40.5um 40.5um; label probe c m2} $message
    refuse_busy "pair twice" pair $pair [list crispcells::pair {*}$pair] $message
    refuse_busy "pair over a larger pair" pair $pair \
        [list crispcells::pair {*}[changed $pair -w 4 -l 2 -fingers 8]] $message
    refuse_busy "ring over a pair" ring $ring [list crispcells::pair {*}$pair] $message

    # Give the body a port in every case
    has_label "nfet pair has a body port" pair $pair B
    has_label "pfet pair has a body port" pair [changed $pair -device pfet_01v8] B
    has_label "nfet pair with -ring 0 has a body port" pair [changed $pair -ring 0] B
    has_label "pfet pair with -ring 0 has a body port" pair [changed $pair -device pfet_01v8 -ring 0] B
    has_label "ring has a port" ring $ring B
    has_label "ring names its port" ring [changed $ring -net VSS] VSS

    # Draw a grounded array and a floating pair
    set caparray {-unit 2 -weights {4 2 1}}
    draws "caparray draws a grounded array" caparray $caparray
    draws "caparray draws a floating pair" caparray [changed $caparray -weights {1 1} -bottom BOT]

    # Give the binary interleave and mirror odd bits of equal weight
    gives "caparray row of 32:16:8:4:2:1" {crispcells::caparray_row {32 16 8 4 2 1}} \
        [concat {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 1 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5} 0 \
            {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 1 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}]
    gives "caparray row of 1:1" {crispcells::caparray_row {1 1}} {1 0}
    gives "caparray row of 5:3:3" {crispcells::caparray_row {5 3 3}} {0 2 1 2 1 2 0 2 1 2 0}

    # Refuse a bad array kit
    refuse "caparray -kit nokit" caparray [changed $caparray -kit nokit] -kit "sky130A"

    # Refuse a bad unit
    set allowed "from 2 to 30 um on a 0.01 um grid"
    refuse "caparray -unit missing" caparray [omitted $caparray -unit] -unit $allowed
    refuse "caparray -unit 1.99 below the range" caparray [changed $caparray -unit 1.99] -unit $allowed
    refuse "caparray -unit 30.01 above the range" caparray [changed $caparray -unit 30.01] -unit $allowed
    refuse "caparray -unit 0" caparray [changed $caparray -unit 0] -unit $allowed
    refuse "caparray -unit -5" caparray [changed $caparray -unit -5] -unit $allowed
    refuse "caparray -unit 2.005 off the grid" caparray [changed $caparray -unit 2.005] -unit $allowed
    refuse "caparray -unit abc" caparray [changed $caparray -unit abc] -unit $allowed
    refuse "caparray -unit empty" caparray [changed $caparray -unit {}] -unit $allowed
    refuse "caparray -unit NaN" caparray [changed $caparray -unit NaN] -unit $allowed
    refuse "caparray -unit 0x10 in hexadecimal" caparray [changed $caparray -unit 0x10] -unit $allowed

    # Refuse bad weights
    set allowed "a list of whole numbers from 1 up, most significant first, that add up to at most 128"
    refuse "caparray -weights missing" caparray [omitted $caparray -weights] -weights $allowed
    refuse "caparray -weights empty" caparray [changed $caparray -weights {}] -weights $allowed
    refuse "caparray -weights with a 0" caparray [changed $caparray -weights {4 0 1}] -weights $allowed
    refuse "caparray -weights with a negative count" caparray [changed $caparray -weights {4 -2 1}] -weights $allowed
    refuse "caparray -weights with 2.5" caparray [changed $caparray -weights {4 2.5 1}] -weights $allowed
    refuse "caparray -weights abc" caparray [changed $caparray -weights abc] -weights $allowed
    refuse "caparray -weights with a word" caparray [changed $caparray -weights {4 2 1 x}] -weights $allowed
    refuse "caparray -weights with a leading zero" caparray [changed $caparray -weights {04 2}] -weights $allowed
    refuse "caparray -weights 129 units" caparray [changed $caparray -weights {64 64 1}] -weights $allowed
    refuse "caparray -weights unbalanced brace" caparray [changed $caparray -weights "\{4 2 1"] -weights $allowed
    draws "caparray -weights 128 units" caparray [changed $caparray -weights {64 32 16 8 4 2 1 1}]

    # Refuse weights that can't be placed symmetrically
    set allowed "every odd count but one needs an equal odd count to mirror it"
    refuse "caparray -weights 3:1" caparray [changed $caparray -weights {3 1}] -weights $allowed
    refuse "caparray -weights 5:3:1" caparray [changed $caparray -weights {5 3 1}] -weights $allowed
    refuse "caparray -weights 1:2:3:1:1" caparray [changed $caparray -weights {1 2 3 1 1}] -weights $allowed
    draws "caparray -weights 5:3:3" caparray [changed $caparray -weights {5 3 3}]
    draws "caparray -weights 1" caparray [changed $caparray -weights 1]

    # Refuse a bad number of dummy rings
    set allowed "a whole number from 1 to 3"
    refuse "caparray -dummy_ring 0 below the range" caparray [changed $caparray -dummy_ring 0] -dummy_ring $allowed
    refuse "caparray -dummy_ring 4 above the range" caparray [changed $caparray -dummy_ring 4] -dummy_ring $allowed
    refuse "caparray -dummy_ring 1.5" caparray [changed $caparray -dummy_ring 1.5] -dummy_ring $allowed
    refuse "caparray -dummy_ring abc" caparray [changed $caparray -dummy_ring abc] -dummy_ring $allowed

    # Refuse a bottom net that is no name or clashes with a port
    set allowed "ground or a net name of letters, digits and underscores that starts with a letter, other than G, T0, T1"
    refuse "caparray -bottom G" caparray [changed $caparray -bottom G] -bottom $allowed
    refuse "caparray -bottom g" caparray [changed $caparray -bottom g] -bottom $allowed
    refuse "caparray -bottom T0" caparray [changed $caparray -bottom T0] -bottom $allowed
    refuse "caparray -bottom t12" caparray [changed $caparray -bottom t12] -bottom $allowed
    refuse "caparray -bottom 1BOT" caparray [changed $caparray -bottom 1BOT] -bottom $allowed
    refuse "caparray -bottom empty" caparray [changed $caparray -bottom {}] -bottom $allowed
    refuse "caparray -bottom with a space" caparray [changed $caparray -bottom {B OT}] -bottom $allowed
    draws "caparray -bottom TOP" caparray [changed $caparray -bottom TOP]

    # Refuse a badly formed array call
    set allowed "the options are -kit, -unit, -weights, -dummy_ring, -bottom"
    refuse "caparray with no options" caparray {} -unit "from 2 to 30 um"
    refuse "caparray unknown option -units" caparray [changed $caparray -units 2] -units $allowed
    refuse "caparray odd argument count" caparray [concat $caparray -bottom] -bottom "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "caparray keeps units, snap and box" caparray $caparray
    keeps_state "floating caparray keeps units, snap and box" caparray [changed $caparray -weights {1 1} -bottom BOT]
    keeps_state "refused caparray keeps units, snap and box" caparray [changed $caparray -weights {3 1}]
    refuse_without_cell "caparray with no edit cell" caparray $caparray "no edit cell"
    set message "already holds"
    refuse_busy "caparray over metal" caparray $caparray {box values 0 0 1um 1um; paint m3} $message
    refuse_busy "caparray over a lone label" caparray $caparray {box values 60um 60um 60.5um 60.5um; label probe c m5} $message
    refuse_busy "caparray twice" caparray $caparray [list crispcells::caparray {*}$caparray] $message
    refuse_busy "caparray over a pair" caparray $caparray [list crispcells::pair {*}$pair] $message

    # Give every port a label
    foreach port {T2 T1 T0 G} {
        has_label "caparray has port $port" caparray $caparray $port
    }
    foreach port {T1 T0 BOT G} {
        has_label "floating caparray has port $port" caparray [changed $caparray -weights {1 1} -bottom BOT] $port
    }
}

# Single device cases
namespace eval tests {

    # Start from a call that draws
    set mos {-device nfet_01v8 -w 1.2 -l 0.5 -fingers 2}
    draws "mos draws a small nfet" mos $mos
    draws "mos draws a pfet" mos [changed $mos -device pfet_01v8 -fingers 4]
    draws "mos draws an lvt nfet without ring" mos [changed $mos -device nfet_01v8_lvt -ring 0]
    gives "mos row of 4 fingers and 1 dummy" {crispcells::mos_row 4 1} {d M M M M d}
    gives "mos row of 2 fingers and 3 dummies" {crispcells::mos_row 2 3} {d d d M M d d d}
    gives "mos strips: sources beside the dummies, drains shared" \
        {crispcells::island_strips [crispcells::mos_row 4 1] {M {S D}} S} {S S D S D S S}

    # Refuse a bad kit and device
    refuse "mos -kit nokit" mos [changed $mos -kit nokit] -kit "sky130A"
    set allowed "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "mos -device missing" mos [omitted $mos -device] -device $allowed
    refuse "mos -device abc" mos [changed $mos -device abc] -device $allowed
    refuse "mos -device NFET_01V8" mos [changed $mos -device NFET_01V8] -device $allowed
    refuse "mos -device nfet_01v8_hvt" mos [changed $mos -device nfet_01v8_hvt] -device $allowed

    # Refuse a bad width
    set allowed "from 1.2 to 20 um on a 0.01 um grid"
    refuse "mos -w missing" mos [omitted $mos -w] -w $allowed
    refuse "mos -w 1.19 below the range" mos [changed $mos -w 1.19] -w $allowed
    refuse "mos -w 20.01 above the range" mos [changed $mos -w 20.01] -w $allowed
    refuse "mos -w 0" mos [changed $mos -w 0] -w $allowed
    refuse "mos -w -2" mos [changed $mos -w -2] -w $allowed
    refuse "mos -w 1.234 off the grid" mos [changed $mos -w 1.234] -w $allowed
    refuse "mos -w abc" mos [changed $mos -w abc] -w $allowed
    refuse "mos -w empty" mos [changed $mos -w {}] -w $allowed
    refuse "mos -w NaN" mos [changed $mos -w NaN] -w $allowed
    refuse "mos -w 0x2 in hexadecimal" mos [changed $mos -w 0x2] -w $allowed

    # Refuse a bad length, and one below the kit's minimum for the device
    set allowed "from 0.25 to 20 um on a 0.01 um grid"
    refuse "mos -l missing" mos [omitted $mos -l] -l $allowed
    refuse "mos -l 0.24 below the range" mos [changed $mos -l 0.24] -l $allowed
    refuse "mos -l 20.01 above the range" mos [changed $mos -l 20.01] -l $allowed
    refuse "mos -l 0.255 off the grid" mos [changed $mos -l 0.255] -l $allowed
    refuse "mos -l abc" mos [changed $mos -l abc] -l $allowed
    refuse "mos -l Inf" mos [changed $mos -l Inf] -l $allowed
    refuse "mos -l 0.34 for pfet_01v8_lvt" mos [changed $mos -device pfet_01v8_lvt -l 0.34] -l "from 0.35 to 20 um"
    draws "mos -l 0.35 for pfet_01v8_lvt" mos [changed $mos -device pfet_01v8_lvt -l 0.35]

    # Refuse a bad finger count
    set allowed "an even whole number from 2 to 32"
    refuse "mos -fingers missing" mos [omitted $mos -fingers] -fingers $allowed
    refuse "mos -fingers 1 odd" mos [changed $mos -fingers 1] -fingers $allowed
    refuse "mos -fingers 3 odd" mos [changed $mos -fingers 3] -fingers $allowed
    refuse "mos -fingers 0 below the range" mos [changed $mos -fingers 0] -fingers $allowed
    refuse "mos -fingers 34 above the range" mos [changed $mos -fingers 34] -fingers $allowed
    refuse "mos -fingers 2.5" mos [changed $mos -fingers 2.5] -fingers $allowed
    refuse "mos -fingers abc" mos [changed $mos -fingers abc] -fingers $allowed
    refuse "mos -fingers 010 with a leading zero" mos [changed $mos -fingers 010] -fingers $allowed
    draws "mos -fingers 6" mos [changed $mos -fingers 6]

    # Refuse a bad dummy count and ring flag
    set allowed "a whole number from 1 to 4"
    refuse "mos -dummies 0 below the range" mos [changed $mos -dummies 0] -dummies $allowed
    refuse "mos -dummies 5 above the range" mos [changed $mos -dummies 5] -dummies $allowed
    refuse "mos -dummies 1.5" mos [changed $mos -dummies 1.5] -dummies $allowed
    refuse "mos -dummies abc" mos [changed $mos -dummies abc] -dummies $allowed
    refuse "mos -dummies 0x2 in hexadecimal" mos [changed $mos -dummies 0x2] -dummies $allowed
    set allowed "0 or 1"
    refuse "mos -ring 2" mos [changed $mos -ring 2] -ring $allowed
    refuse "mos -ring -1" mos [changed $mos -ring -1] -ring $allowed
    refuse "mos -ring yes" mos [changed $mos -ring yes] -ring $allowed

    # Refuse a badly formed call
    set allowed "the options are -kit, -device, -w, -l, -fingers, -dummies, -ring"
    refuse "mos with no options" mos {} -device "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "mos unknown option -pattern" mos [changed $mos -pattern interdigitated] -pattern $allowed
    refuse "mos unknown option -ratio" mos [changed $mos -ratio 2] -ratio $allowed
    refuse "mos odd argument count" mos [concat $mos -dummies] -dummies "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "mos keeps units, snap and box" mos $mos
    keeps_state "pfet mos with -ring 0 keeps units, snap and box" mos [changed $mos -device pfet_01v8 -ring 0]
    keeps_state "refused mos keeps units, snap and box" mos [changed $mos -fingers 3]
    refuse_without_cell "mos with no edit cell" mos $mos "no edit cell"
    set message "already holds"
    refuse_busy "mos over metal" mos $mos {box values 0 0 1um 1um; paint m1} $message
    refuse_busy "mos over a lone label" mos $mos {box values 40um 40um 40.5um 40.5um; label probe c m2} $message
    refuse_busy "mos twice" mos $mos [list crispcells::mos {*}$mos] $message
    refuse_busy "mos over a pair" mos $mos [list crispcells::pair -device nfet_01v8 -w 1.2 -l 0.5 -fingers 4] $message

    # Give every port a label, the body also without the ring
    foreach port {D G S B} {
        has_label "nfet mos has port $port" mos $mos $port
        has_label "pfet mos with -ring 0 has port $port" mos [changed $mos -device pfet_01v8 -ring 0] $port
    }
    has_label "nfet mos with -ring 0 has a body port" mos [changed $mos -ring 0] B
}

# Cascoded mirror cases
namespace eval tests {

    # Start from a call that draws
    set mirror {-device nfet_01v8 -w 2 -l 1 -ratio 4 -cascode_l 0.5 -fingers 2}
    draws "mirror draws a 1:4 nfet mirror" mirror $mirror
    draws "mirror draws a 1:3 pfet mirror" mirror [changed $mirror -device pfet_01v8 -ratio 3 -fingers 4]
    draws "mirror draws a 1:1 lvt mirror without ring" mirror [changed $mirror -device nfet_01v8_lvt -ratio 1 -fingers 4 -ring 0]

    # Give the rows: outputs in mirror image about the input, odd ratios in halves
    gives "mirror row of 1:4, 2 fingers" {join [crispcells::mirror_row 4 2 1] ""} dOOddOOddIIddOOddOOd
    gives "mirror row of 1:2, 4 fingers, 2 dummies" {join [crispcells::mirror_row 2 4 2] ""} ddOOOOddddIIIIddddOOOOdd
    gives "mirror row of 1:1, halves" {join [crispcells::mirror_row 1 4 1] ""} dOOddIIddIIddOOd
    gives "mirror row of 1:3, halves" {join [crispcells::mirror_row 3 4 1] ""} dOOddOOddOOddIIddIIddOOddOOddOOd
    gives "mirror cascode strips of 1:2" \
        {crispcells::island_strips [crispcells::mirror_row 2 2 1] {I {X IN} O {Y OUT}} S} \
        {S Y OUT Y S X IN X S Y OUT Y S}

    # Give every unit its own node, the halves of an odd ratio the same
    gives "mirror nodes of 1:4" {join [crispcells::mirror_nodes 4 2 1] ""} dY1Y1ddY2Y2ddXXddY3Y3ddY4Y4d
    gives "mirror nodes of 1:3, halves" {crispcells::mirror_nodes 3 4 1} \
        {d Y1 Y1 d d Y2 Y2 d d Y3 Y3 d d X X d d X X d d Y3 Y3 d d Y2 Y2 d d Y1 Y1 d}
    gives "mirror cascode strips of 1:2 by node" \
        {crispcells::island_strips [crispcells::mirror_nodes 2 2 1] {X {X IN} Y1 {Y1 OUT} Y2 {Y2 OUT}} S} \
        {S Y1 OUT Y1 S X IN X S Y2 OUT Y2 S}

    # Refuse a bad kit and device
    refuse "mirror -kit nokit" mirror [changed $mirror -kit nokit] -kit "sky130A"
    set allowed "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "mirror -device missing" mirror [omitted $mirror -device] -device $allowed
    refuse "mirror -device abc" mirror [changed $mirror -device abc] -device $allowed
    refuse "mirror -device PFET_01V8" mirror [changed $mirror -device PFET_01V8] -device $allowed

    # Refuse a bad width
    set allowed "from 1.2 to 20 um on a 0.01 um grid"
    refuse "mirror -w missing" mirror [omitted $mirror -w] -w $allowed
    refuse "mirror -w 1.19 below the range" mirror [changed $mirror -w 1.19] -w $allowed
    refuse "mirror -w 20.01 above the range" mirror [changed $mirror -w 20.01] -w $allowed
    refuse "mirror -w 0" mirror [changed $mirror -w 0] -w $allowed
    refuse "mirror -w 1.234 off the grid" mirror [changed $mirror -w 1.234] -w $allowed
    refuse "mirror -w abc" mirror [changed $mirror -w abc] -w $allowed
    refuse "mirror -w NaN" mirror [changed $mirror -w NaN] -w $allowed

    # Refuse a bad length of the mirror and of the cascode devices
    set allowed "from 0.25 to 20 um on a 0.01 um grid"
    foreach option {-l -cascode_l} {
        refuse "mirror $option missing" mirror [omitted $mirror $option] $option $allowed
        refuse "mirror $option 0.24 below the range" mirror [changed $mirror $option 0.24] $option $allowed
        refuse "mirror $option 20.01 above the range" mirror [changed $mirror $option 20.01] $option $allowed
        refuse "mirror $option 0.255 off the grid" mirror [changed $mirror $option 0.255] $option $allowed
        refuse "mirror $option abc" mirror [changed $mirror $option abc] $option $allowed
        refuse "mirror $option -1" mirror [changed $mirror $option -1] $option $allowed
        refuse "mirror $option 0.34 for pfet_01v8_lvt" mirror \
            [changed $mirror -device pfet_01v8_lvt -l 0.5 -cascode_l 0.5 $option 0.34] $option "from 0.35 to 20 um"
    }
    draws "mirror -l and -cascode_l 0.35 for pfet_01v8_lvt" mirror \
        [changed $mirror -device pfet_01v8_lvt -l 0.35 -cascode_l 0.35]

    # Refuse a bad ratio
    set allowed "a whole number from 1 to 16"
    refuse "mirror -ratio missing" mirror [omitted $mirror -ratio] -ratio $allowed
    refuse "mirror -ratio 0 below the range" mirror [changed $mirror -ratio 0] -ratio $allowed
    refuse "mirror -ratio 17 above the range" mirror [changed $mirror -ratio 17] -ratio $allowed
    refuse "mirror -ratio -4" mirror [changed $mirror -ratio -4] -ratio $allowed
    refuse "mirror -ratio 2.5" mirror [changed $mirror -ratio 2.5] -ratio $allowed
    refuse "mirror -ratio abc" mirror [changed $mirror -ratio abc] -ratio $allowed
    refuse "mirror -ratio 04 with a leading zero" mirror [changed $mirror -ratio 04] -ratio $allowed
    refuse "mirror -ratio empty" mirror [changed $mirror -ratio {}] -ratio $allowed

    # Refuse a bad finger count
    set allowed "an even whole number from 2 to 16"
    refuse "mirror -fingers missing" mirror [omitted $mirror -fingers] -fingers $allowed
    refuse "mirror -fingers 3 odd" mirror [changed $mirror -fingers 3] -fingers $allowed
    refuse "mirror -fingers 0 below the range" mirror [changed $mirror -fingers 0] -fingers $allowed
    refuse "mirror -fingers 18 above the range" mirror [changed $mirror -fingers 18] -fingers $allowed
    refuse "mirror -fingers 2.5" mirror [changed $mirror -fingers 2.5] -fingers $allowed
    refuse "mirror -fingers abc" mirror [changed $mirror -fingers abc] -fingers $allowed
    refuse "mirror -fingers 010 with a leading zero" mirror [changed $mirror -fingers 010] -fingers $allowed

    # Refuse halves of an odd ratio that would end on a drain
    set allowed "a multiple of 4 from 4 to 16 for an odd -ratio"
    refuse "mirror -fingers 2 with -ratio 1" mirror [changed $mirror -ratio 1] -fingers $allowed
    refuse "mirror -fingers 6 with -ratio 3" mirror [changed $mirror -ratio 3 -fingers 6] -fingers $allowed
    refuse "mirror -fingers 14 with -ratio 15" mirror [changed $mirror -ratio 15 -fingers 14] -fingers $allowed
    draws "mirror -fingers 6 with -ratio 2" mirror [changed $mirror -ratio 2 -fingers 6]
    draws "mirror -fingers 8 with -ratio 5" mirror [changed $mirror -ratio 5 -fingers 8]

    # Refuse a bad dummy count and ring flag
    set allowed "a whole number from 1 to 4"
    refuse "mirror -dummies 0 below the range" mirror [changed $mirror -dummies 0] -dummies $allowed
    refuse "mirror -dummies 5 above the range" mirror [changed $mirror -dummies 5] -dummies $allowed
    refuse "mirror -dummies abc" mirror [changed $mirror -dummies abc] -dummies $allowed
    set allowed "0 or 1"
    refuse "mirror -ring 2" mirror [changed $mirror -ring 2] -ring $allowed
    refuse "mirror -ring no" mirror [changed $mirror -ring no] -ring $allowed

    # Refuse a badly formed call
    set allowed "the options are -kit, -device, -w, -l, -ratio, -cascode_l, -fingers, -dummies, -ring"
    refuse "mirror with no options" mirror {} -device "one of nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt"
    refuse "mirror unknown option -pattern" mirror [changed $mirror -pattern interdigitated] -pattern $allowed
    refuse "mirror unknown option -cascode_w" mirror [changed $mirror -cascode_w 2] -cascode_w $allowed
    refuse "mirror odd argument count" mirror [concat $mirror -ring] -ring "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "mirror keeps units, snap and box" mirror $mirror
    keeps_state "pfet mirror with -ring 0 keeps units, snap and box" mirror [changed $mirror -device pfet_01v8 -ring 0]
    keeps_state "refused mirror keeps units, snap and box" mirror [changed $mirror -ratio 3]
    refuse_without_cell "mirror with no edit cell" mirror $mirror "no edit cell"
    set message "already holds"
    refuse_busy "mirror over metal" mirror $mirror {box values 0 0 1um 1um; paint m2} $message
    refuse_busy "mirror over a lone label" mirror $mirror {box values -50um 20um -49.5um 20.5um; label probe c m1} $message
    refuse_busy "mirror twice" mirror $mirror [list crispcells::mirror {*}$mirror] $message
    refuse_busy "mirror over a single device" mirror $mirror [list crispcells::mos -device nfet_01v8 -w 2 -l 1 -fingers 2] $message

    # Give every port a label, and every unit's node X and Y1 to YN
    foreach port {IN OUT VC S B X Y1 Y2 Y3 Y4} {
        has_label "nfet mirror has label $port" mirror $mirror $port
        has_label "pfet mirror with -ring 0 has label $port" mirror [changed $mirror -device pfet_01v8 -ring 0] $port
    }
    foreach node {X Y1 Y2 Y3} {
        has_label "odd mirror has label $node" mirror [changed $mirror -ratio 3 -fingers 4] $node
    }
}

# Switch cases
namespace eval tests {

    # Start from calls that draw
    set switch {-kind nfet -w 4 -l 0.15}
    draws "switch draws an nfet switch" switch $switch
    draws "switch draws a CMOS switch" switch [changed $switch -kind cmos]
    draws "switch draws without dummies" switch [changed $switch -dummies 0]
    draws "switch draws the least switch" switch [changed $switch -w 0.84 -l 0.15]
    draws "switch draws the largest CMOS switch" switch [changed $switch -kind cmos -w 20 -l 2]

    # Spell Tcl's own switch ::switch in the package, which the
    # procedure's name hides inside the namespace
    gives "package code calls Tcl's switch as ::switch" {
        set found {}
        foreach path [glob [file join $tests::root crispcells *.tcl]] {
            set file [open $path]
            set number 0
            foreach line [split [read $file] \n] {
                incr number
                if {[regexp {(^|[\s\[;\{])switch\s+-} $line] && ![regexp {::switch\s} $line]} {
                    lappend found "[file tail $path]:$number"
                }
            }
            close $file
        }
        set found
    } {}

    # Refuse a bad switch kit
    refuse "switch -kit nokit" switch [changed $switch -kit nokit] -kit "sky130A"

    # Refuse a bad kind
    set allowed "one of nfet, cmos"
    refuse "switch -kind missing" switch [omitted $switch -kind] -kind $allowed
    refuse "switch -kind pfet" switch [changed $switch -kind pfet] -kind $allowed
    refuse "switch -kind NFET" switch [changed $switch -kind NFET] -kind $allowed
    refuse "switch -kind abc" switch [changed $switch -kind abc] -kind $allowed
    refuse "switch -kind empty" switch [changed $switch -kind {}] -kind $allowed

    # Refuse a bad switch width
    set allowed "from 0.84 to 20 um on a 0.02 um grid"
    refuse "switch -w missing" switch [omitted $switch -w] -w $allowed
    refuse "switch -w 0.82 below the range" switch [changed $switch -w 0.82] -w $allowed
    refuse "switch -w 20.02 above the range" switch [changed $switch -w 20.02] -w $allowed
    refuse "switch -w 0" switch [changed $switch -w 0] -w $allowed
    refuse "switch -w -4" switch [changed $switch -w -4] -w $allowed
    refuse "switch -w 1.01 off the grid" switch [changed $switch -w 1.01] -w $allowed
    refuse "switch -w 4.005 off the grid" switch [changed $switch -w 4.005] -w $allowed
    refuse "switch -w abc" switch [changed $switch -w abc] -w $allowed
    refuse "switch -w empty" switch [changed $switch -w {}] -w $allowed
    refuse "switch -w NaN" switch [changed $switch -w NaN] -w $allowed
    refuse "switch -w 0x4 in hexadecimal" switch [changed $switch -w 0x4] -w $allowed
    draws "switch -w 0.84" switch [changed $switch -w 0.84]
    draws "switch -w 20" switch [changed $switch -w 20]

    # Refuse a bad switch length
    set allowed "from 0.15 to 2 um on a 0.01 um grid"
    refuse "switch -l missing" switch [omitted $switch -l] -l $allowed
    refuse "switch -l 0.14 below the range" switch [changed $switch -l 0.14] -l $allowed
    refuse "switch -l 2.01 above the range" switch [changed $switch -l 2.01] -l $allowed
    refuse "switch -l 0.155 off the grid" switch [changed $switch -l 0.155] -l $allowed
    refuse "switch -l abc" switch [changed $switch -l abc] -l $allowed
    refuse "switch -l NaN" switch [changed $switch -l NaN] -l $allowed
    draws "switch -l 2" switch [changed $switch -l 2]

    # Refuse a bad dummies flag
    set allowed "0 or 1"
    refuse "switch -dummies 2" switch [changed $switch -dummies 2] -dummies $allowed
    refuse "switch -dummies -1" switch [changed $switch -dummies -1] -dummies $allowed
    refuse "switch -dummies yes" switch [changed $switch -dummies yes] -dummies $allowed
    refuse "switch -dummies empty" switch [changed $switch -dummies {}] -dummies $allowed

    # Refuse a badly formed switch call
    set allowed "the options are -kit, -kind, -w, -l, -dummies"
    refuse "switch with no options" switch {} -kind "one of nfet, cmos"
    refuse "switch unknown option -width" switch [changed $switch -width 4] -width $allowed
    refuse "switch unknown option -fingers" switch [changed $switch -fingers 2] -fingers $allowed
    refuse "switch odd argument count" switch [concat $switch -dummies] -dummies "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "switch keeps units, snap and box" switch $switch
    keeps_state "CMOS switch keeps units, snap and box" switch [changed $switch -kind cmos -dummies 0]
    keeps_state "refused switch keeps units, snap and box" switch [changed $switch -w 0.82]
    refuse_without_cell "switch with no edit cell" switch $switch "no edit cell"
    set message "already holds"
    refuse_busy "switch over metal" switch $switch {box values 0 0 1um 1um; paint m2} $message
    refuse_busy "switch over a lone label" switch $switch {box values 30um 30um 30.5um 30.5um; label probe c m1} $message
    refuse_busy "switch twice" switch $switch [list crispcells::switch {*}$switch] $message
    refuse_busy "switch over a pair" switch $switch [list crispcells::pair {*}$pair] $message

    # Give every port a label, the body on metal
    foreach kind {nfet cmos} {
        foreach port {A B CLK VDD VSS} {
            has_label "$kind switch has port $port" switch [changed $switch -kind $kind] $port
        }
    }
}

# Resistor array cases
namespace eval tests {

    # Start from calls that draw
    set resarray {-width 1.41 -length 0.96 -segments 5 -taps 1}
    draws "resarray draws the x5 string" resarray $resarray
    draws "resarray draws a centre-tapped string" resarray [changed $resarray -width 5.73 -length 2 -segments 4 -taps 2]
    draws "resarray draws three taps and four dummies" resarray [changed $resarray -width 0.35 -segments 7 -taps {1 3 6} -dummies 4]

    # Give the rows: each tap's lower part symmetric where the counts allow
    gives "resarray row of 5 tapped at 1, the foot's segment at the centre" {crispcells::resarray_row 5 1} {1 1 0 1 1}
    gives "resarray row of 8 tapped at 1, the foot's segment beside the centre" {crispcells::resarray_row 8 1} {1 1 1 0 1 1 1 1}
    gives "resarray row of 8 tapped at 4" {crispcells::resarray_row 8 4} {0 1 0 1 1 0 1 0}
    gives "resarray row of 7 tapped at 1 and 3" {crispcells::resarray_row 7 {1 3}} {2 1 2 0 2 1 2}
    gives "resarray row of 6 tapped at 2 and 3" {crispcells::resarray_row 6 {2 3}} {0 2 1 2 2 0}
    gives "resarray couples of parts 1 4 11 15 1" {crispcells::resarray_couples {1 4 11 15 1}} {{{0 2} {3 4}} {}}
    gives "resarray centre to the part that leaves the fewest couples" {crispcells::resarray_couples {1 2 3 1}} {{{2 3}} 0}
    gives "resarray string from the foot" {crispcells::resarray_string {1 1 1 0 1 1 1 1}} {3 0 1 2 4 5 6 7}
    gives "resarray tracks of overlapping spans" {crispcells::resarray_tracks {{0 3} {1 2} {2.2 4} {3.2 5}} 0.14} {0 1 1 0}

    # Refuse a bad kit and width
    refuse "resarray -kit nokit" resarray [changed $resarray -kit nokit] -kit "sky130A"
    set allowed "one of 0.35, 0.69, 1.41, 2.85, 5.73"
    refuse "resarray -width missing" resarray [omitted $resarray -width] -width $allowed
    refuse "resarray -width 1" resarray [changed $resarray -width 1] -width $allowed
    refuse "resarray -width 1.4" resarray [changed $resarray -width 1.4] -width $allowed
    refuse "resarray -width 1.410 spelled otherwise" resarray [changed $resarray -width 1.410] -width $allowed
    refuse "resarray -width 11.46" resarray [changed $resarray -width 11.46] -width $allowed
    refuse "resarray -width abc" resarray [changed $resarray -width abc] -width $allowed
    refuse "resarray -width empty" resarray [changed $resarray -width {}] -width $allowed
    foreach width {0.35 0.69 2.85 5.73} {
        draws "resarray -width $width" resarray [changed $resarray -width $width]
    }

    # Refuse a bad length, and the kit's own shortest, whose body breaks poly.1a
    set allowed "from 0.51 to 100 um on a 0.01 um grid"
    refuse "resarray -length missing" resarray [omitted $resarray -length] -length $allowed
    refuse "resarray -length 0.5 below the range" resarray [changed $resarray -length 0.5] -length $allowed
    refuse "resarray -length 100.01 above the range" resarray [changed $resarray -length 100.01] -length $allowed
    refuse "resarray -length 0" resarray [changed $resarray -length 0] -length $allowed
    refuse "resarray -length -2" resarray [changed $resarray -length -2] -length $allowed
    refuse "resarray -length 0.965 off the grid" resarray [changed $resarray -length 0.965] -length $allowed
    refuse "resarray -length abc" resarray [changed $resarray -length abc] -length $allowed
    refuse "resarray -length empty" resarray [changed $resarray -length {}] -length $allowed
    refuse "resarray -length NaN" resarray [changed $resarray -length NaN] -length $allowed
    refuse "resarray -length Inf" resarray [changed $resarray -length Inf] -length $allowed
    refuse "resarray -length 0x10 in hexadecimal" resarray [changed $resarray -length 0x10] -length $allowed
    draws "resarray -length 0.51" resarray [changed $resarray -length 0.51]
    draws "resarray -length 100" resarray [changed $resarray -length 100]

    # Refuse a bad segment count
    set allowed "a whole number from 2 to 32"
    refuse "resarray -segments missing" resarray [omitted $resarray -segments] -segments $allowed
    refuse "resarray -segments 1 below the range" resarray [changed $resarray -segments 1 -taps 1] -segments $allowed
    refuse "resarray -segments 33 above the range" resarray [changed $resarray -segments 33] -segments $allowed
    refuse "resarray -segments 0" resarray [changed $resarray -segments 0] -segments $allowed
    refuse "resarray -segments -5" resarray [changed $resarray -segments -5] -segments $allowed
    refuse "resarray -segments 5.5" resarray [changed $resarray -segments 5.5] -segments $allowed
    refuse "resarray -segments abc" resarray [changed $resarray -segments abc] -segments $allowed
    refuse "resarray -segments 05 with a leading zero" resarray [changed $resarray -segments 05] -segments $allowed
    refuse "resarray -segments empty" resarray [changed $resarray -segments {}] -segments $allowed
    draws "resarray -segments 2" resarray [changed $resarray -segments 2]
    draws "resarray -segments 32" resarray [changed $resarray -segments 32 -taps {1 16 31}]

    # Refuse bad taps
    set allowed "a list of whole numbers from 1 to 31 in rising order, each once"
    refuse "resarray -taps missing" resarray [omitted $resarray -taps] -taps $allowed
    refuse "resarray -taps empty" resarray [changed $resarray -taps {}] -taps $allowed
    refuse "resarray -taps 0 at the foot" resarray [changed $resarray -taps 0] -taps $allowed
    refuse "resarray -taps -1" resarray [changed $resarray -taps -1] -taps $allowed
    refuse "resarray -taps 1.5" resarray [changed $resarray -taps 1.5] -taps $allowed
    refuse "resarray -taps abc" resarray [changed $resarray -taps abc] -taps $allowed
    refuse "resarray -taps with a word" resarray [changed $resarray -taps {1 x}] -taps $allowed
    refuse "resarray -taps falling" resarray [changed $resarray -taps {3 1}] -taps $allowed
    refuse "resarray -taps twice the same" resarray [changed $resarray -taps {2 2}] -taps $allowed
    refuse "resarray -taps 01 with a leading zero" resarray [changed $resarray -taps 01] -taps $allowed
    refuse "resarray -taps 32" resarray [changed $resarray -segments 32 -taps 32] -taps $allowed
    refuse "resarray -taps unbalanced brace" resarray [changed $resarray -taps "\{1 2"] -taps $allowed

    # Refuse a tap at the head or beyond it
    refuse "resarray -taps 5 of 5 segments" resarray [changed $resarray -taps 5] -taps "from 1 to 4 for -segments 5"
    refuse "resarray -taps 2 and 7 of 5 segments" resarray [changed $resarray -taps {2 7}] -taps "from 1 to 4 for -segments 5"
    refuse "resarray -taps 2 of 2 segments" resarray [changed $resarray -segments 2 -taps 2] -taps "from 1 to 1 for -segments 2"
    draws "resarray -taps at every joint" resarray [changed $resarray -taps {1 2 3 4}]

    # Refuse a bad dummy count
    set allowed "a whole number from 1 to 4"
    refuse "resarray -dummies 0 below the range" resarray [changed $resarray -dummies 0] -dummies $allowed
    refuse "resarray -dummies 5 above the range" resarray [changed $resarray -dummies 5] -dummies $allowed
    refuse "resarray -dummies 1.5" resarray [changed $resarray -dummies 1.5] -dummies $allowed
    refuse "resarray -dummies abc" resarray [changed $resarray -dummies abc] -dummies $allowed
    refuse "resarray -dummies 0x2 in hexadecimal" resarray [changed $resarray -dummies 0x2] -dummies $allowed
    draws "resarray -dummies 4" resarray [changed $resarray -dummies 4]

    # Refuse a badly formed call
    set allowed "the options are -kit, -width, -length, -segments, -taps, -dummies"
    refuse "resarray with no options" resarray {} -width "one of 0.35, 0.69, 1.41, 2.85, 5.73"
    refuse "resarray unknown option -w" resarray [changed $resarray -w 1.41] -w $allowed
    refuse "resarray unknown option -tap" resarray [changed $resarray -tap 1] -tap $allowed
    refuse "resarray odd argument count" resarray [concat $resarray -dummies] -dummies "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "resarray keeps units, snap and box" resarray $resarray
    keeps_state "resarray with three taps keeps units, snap and box" resarray [changed $resarray -segments 8 -taps {2 4 6} -dummies 2]
    keeps_state "refused resarray keeps units, snap and box" resarray [changed $resarray -taps 5]
    refuse_without_cell "resarray with no edit cell" resarray $resarray "no edit cell"
    set message "already holds"
    refuse_busy "resarray over metal" resarray $resarray {box values 0 0 1um 1um; paint m2} $message
    refuse_busy "resarray over a lone label" resarray $resarray {box values 30um 30um 30.5um 30.5um; label probe c m1} $message
    refuse_busy "resarray twice" resarray $resarray [list crispcells::resarray {*}$resarray] $message
    refuse_busy "resarray over a pair" resarray $resarray [list crispcells::pair {*}$pair] $message

    # Give every port a label, in the subcircuit's order, the body on metal 1
    foreach port {F T1 H B} {
        has_label "resarray has port $port" resarray $resarray $port
    }
    gives "resarray ports of three taps in order" {
        tests::fresh_cell
        crispcells::resarray -width 1.41 -length 2 -segments 8 -taps {2 4 6}
        set found {}
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            lappend found [port $index name]
        }
        set found
    } {F T1 T2 T3 H B}
    gives "resarray body port on metal 1" {
        tests::fresh_cell
        crispcells::resarray -width 0.35 -length 0.51 -segments 2 -taps 1
        findlabel B
        select area
        set label [lsearch -inline -index 0 [lindex [what -list] 1] B]
        select clear
        lindex $label 1
    } metal1
}

# pnp array cases
namespace eval tests {

    # Start from calls that draw
    set pnparray {-device pnp_05v5_W0p68L0p68}
    draws "pnparray draws the small device" pnparray $pnparray
    draws "pnparray draws the large device with three rings" pnparray \
        [changed $pnparray -device pnp_05v5_W3p40L3p40 -ratio 8 -dummy_ring 3]
    gives "pnparray grid of one ring" {crispcells::pnparray_grid 1} \
        {{d d d d d} {d N N N d} {d N 1 N d} {d N N N d} {d d d d d}}
    gives "pnparray grid of two rings, middle row" {lindex [crispcells::pnparray_grid 2] 3} {d d N 1 N d d}

    # Refuse a bad kit
    refuse "pnparray -kit nokit" pnparray [changed $pnparray -kit nokit] -kit "sky130A"

    # Refuse a device that the generator has no pnp_05v5 for
    set allowed "one of pnp_05v5_W0p68L0p68, pnp_05v5_W3p40L3p40"
    refuse "pnparray -device missing" pnparray [omitted $pnparray -device] -device $allowed
    refuse "pnparray -device W0p68L0p68 without its family" pnparray [changed $pnparray -device W0p68L0p68] -device $allowed
    refuse "pnparray -device npn_05v5_W1p00L1p00" pnparray [changed $pnparray -device npn_05v5_W1p00L1p00] -device $allowed
    refuse "pnparray -device pnp_05v5_W0p68L0p68 in capitals" pnparray [changed $pnparray -device PNP_05V5_W0P68L0P68] -device $allowed
    refuse "pnparray -device nfet_01v8" pnparray [changed $pnparray -device nfet_01v8] -device $allowed
    refuse "pnparray -device empty" pnparray [changed $pnparray -device {}] -device $allowed

    # Refuse every ratio but 8, the only one that the 3x3 grid places
    # with one unit at the centre of the others
    set allowed "one of 8"
    foreach ratio {1 2 3 4 9 24 0 -8 8.0 08 abc {}} {
        refuse "pnparray -ratio \"$ratio\"" pnparray [changed $pnparray -ratio $ratio] -ratio $allowed
    }

    # Refuse a bad number of dummy rings
    set allowed "a whole number from 1 to 3"
    foreach rings {0 4 -1 1.5 01 abc NaN {}} {
        refuse "pnparray -dummy_ring \"$rings\"" pnparray [changed $pnparray -dummy_ring $rings] -dummy_ring $allowed
    }

    # Refuse a badly formed call
    set allowed "the options are -kit, -device, -ratio, -dummy_ring"
    refuse "pnparray with no options" pnparray {} -device "one of pnp_05v5_W0p68L0p68"
    refuse "pnparray unknown option -rings" pnparray [changed $pnparray -rings 2] -rings $allowed
    refuse "pnparray unknown option -w" pnparray [changed $pnparray -w 1] -w $allowed
    refuse "pnparray odd argument count" pnparray [concat $pnparray -ratio] -ratio "-name value"

    # Keep the caller's state and refuse a missing or busy cell
    keeps_state "pnparray keeps units, snap and box" pnparray $pnparray
    keeps_state "large pnparray keeps units, snap and box" pnparray [changed $pnparray -device pnp_05v5_W3p40L3p40 -dummy_ring 2]
    keeps_state "refused pnparray keeps units, snap and box" pnparray [changed $pnparray -ratio 4]
    refuse_without_cell "pnparray with no edit cell" pnparray $pnparray "no edit cell"
    set message "already holds"
    refuse_busy "pnparray over metal" pnparray $pnparray {box values 0 0 1um 1um; paint m1} $message
    refuse_busy "pnparray over a lone label" pnparray $pnparray {box values 30um 30um 30.5um 30.5um; label probe c m4} $message
    refuse_busy "pnparray twice" pnparray $pnparray [list crispcells::pnparray {*}$pnparray] $message
    refuse_busy "pnparray over a pair" pnparray $pnparray [list crispcells::pair {*}$pair] $message
    refuse_busy "pair over a pnparray" pair $pair [list crispcells::pnparray {*}$pnparray] $message

    # Give every port a label, the collector as the body on metal 1
    foreach device {pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40} {
        foreach port {E1 E8 B C} {
            has_label "pnparray of $device has port $port" pnparray [changed $pnparray -device $device] $port
        }
    }
}
