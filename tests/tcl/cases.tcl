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

# Switch cases
namespace eval tests {

    # Start from calls that draw
    set switch {-kind nfet -w 4 -l 0.15}
    draws "switch draws an nfet switch" switch $switch
    draws "switch draws a CMOS switch" switch [changed $switch -kind cmos]
    draws "switch draws without dummies" switch [changed $switch -dummies 0]
    draws "switch draws the least switch" switch [changed $switch -w 0.84 -l 0.15]
    draws "switch draws the largest CMOS switch" switch [changed $switch -kind cmos -w 20 -l 2]

    # Keep Tcl's own switch working inside the namespace, which the
    # procedure's name shadows
    gives "Tcl switch with -- inside the namespace" \
        {namespace eval crispcells {switch -- b {a {set chosen 1} b {set chosen 2}}}} 2
    gives "Tcl switch with -glob inside the namespace" \
        {namespace eval crispcells {switch -glob abc {a* {set chosen 3} default {set chosen 4}}}} 3
    gives "Tcl switch without options inside the namespace" \
        {namespace eval crispcells {switch xyz {xyz {set chosen 5}}}} 5
    gives "Tcl switch passes return to its procedure" {
        proc crispcells::switch_test_return {value} {
            switch -- $value {
                a {return early}
            }
            return late
        }
        list [crispcells::switch_test_return a] [crispcells::switch_test_return b]
    } {early late}
    gives "Tcl switch passes break to its loop" {
        proc crispcells::switch_test_break {} {
            set seen {}
            foreach value {a b c} {
                switch -- $value {
                    b {break}
                }
                lappend seen $value
            }
            return $seen
        }
        crispcells::switch_test_break
    } a
    gives "Tcl switch passes an error on" {
        catch {namespace eval crispcells {switch -- a {a {error "inside the body"}}}} message
        set message
    } {inside the body}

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
