"""Placement patterns."""


class PatternError(Exception):
    pass


def pair_rows(pattern, fingers, dummies):
    """Rows of A, B and d for a dummy, left to right, top row first."""
    ends = "d" * dummies
    if pattern == "interdigitated":
        if fingers % 4:
            raise PatternError(f"an interdigitated pair needs fingers in multiples of 4, not {fingers}")
        islands = ["AABB" if index % 2 == 0 else "BBAA" for index in range(fingers // 2)]
        return [ends + (ends + ends).join(islands) + ends]
    if pattern == "common_centroid":
        core = "".join("ABBA"[index % 4] for index in range(fingers))
        return [ends + core + ends, ends + core.translate(str.maketrans("AB", "BA")) + ends]
    raise PatternError(f"unknown pair pattern {pattern}")


def pair_strips(row, pattern):
    """Net of each diffusion strip of a row, left to right.

    Two fingers of one device share their drain. A finger beside a dummy
    shares its source with it in one row, and its drain in two rows.
    Every other strip is the source.
    """
    strips = []
    for strip in range(len(row) + 1):
        left = row[strip - 1] if strip > 0 else "d"
        right = row[strip] if strip < len(row) else "d"
        if left == right and left != "d":
            strips.append("D" + left)
        elif pattern == "common_centroid" and 0 < strip < len(row) and (left == "d") != (right == "d"):
            strips.append("D" + (right if left == "d" else left))
        else:
            strips.append("S")
    return strips


def caparray_couples(weights):
    """Odd bits mirrored in pairs, and the odd bit at the centre if any.

    Returns ([(left bit, right bit)], [centre bit]) with bit 0 the last
    weight. Odd bits of equal weight pair up in turn, the more
    significant one on the left.
    """
    count = len(weights)
    if not count or any(not isinstance(weight, int) or weight < 1 for weight in weights):
        raise PatternError(f"weights must be positive whole numbers, not {weights}")
    waiting, couples = {}, []
    for index, weight in enumerate(weights):
        if weight % 2:
            if weight in waiting:
                couples.append((count - 1 - waiting.pop(weight), count - 1 - index))
            else:
                waiting[weight] = index
    centre = [count - 1 - index for index in waiting.values()]
    if len(centre) > 1:
        raise PatternError("can't be placed symmetrically: every odd count but one needs an equal odd count to mirror it")
    return couples, centre


def caparray_row(weights):
    """Bit of each position of a capacitor array's active row, left to right.

    Bit 0 is the last weight. Each pair slot holds the two positions at
    the same distance from the row's centre. The bit with the most pairs
    takes its slots first, spread evenly over the free ones, and so on
    down to the bit with the fewest; for 32:16:8:4:2:1 this gives the
    odd distances to bit 5, the distances of 2 mod 4 to bit 4 and so on.
    A bit with an odd count takes the centre, or shares a slot with a
    bit of the same odd count, one unit on each side.
    """
    count = len(weights)
    total = sum(weights)
    couples, centre = caparray_couples(weights)

    # List the entries that need slots, the most slots first
    entries = [(weight // 2, (count - 1 - index,) * 2) for index, weight in enumerate(weights)]
    entries += [(1, couple) for couple in couples]
    entries.sort(key=lambda entry: -entry[0])

    # Spread each entry's slots over the free ones
    free = list(range(1, total // 2 + 1))
    owner = {}
    for slots, bits in entries:
        if not slots:
            continue
        chosen = [free[(2 * index + 1) * len(free) // (2 * slots)] for index in range(slots)]
        owner.update({slot: bits for slot in chosen})
        free = [slot for slot in free if slot not in chosen]

    # Put each slot's two positions into the row
    row = [None] * total
    half = total // 2
    if total % 2:
        row[half] = centre[0]
    for slot, (left_bit, right_bit) in owner.items():
        left, right = (half - slot, half + slot) if total % 2 else (half - slot, half - 1 + slot)
        row[left], row[right] = left_bit, right_bit
    return row


def island_strips(row, nets, tie):
    """Net of each diffusion strip of a row of islands, left to right.

    nets gives each label of the row its (source, drain). An island is a
    run of fingers between dummies, and its strips alternate source and
    drain from its left edge, so an island of an even count begins and
    ends on a source and each finger pair shares its drain. Strips
    between dummies and at the row ends are on the tie net.
    """
    strips, offset = [], 0
    for strip in range(len(row) + 1):
        left = row[strip - 1] if strip > 0 else "d"
        right = row[strip] if strip < len(row) else "d"
        if left == "d" and right == "d":
            strips.append(tie)
            continue
        offset = 0 if left == "d" else offset + 1
        label = left if right == "d" else right
        strips.append(nets[label][offset % 2])
    return strips


def mos_row(fingers, dummies):
    """Row of a single device, M for a finger and d for a dummy."""
    if fingers < 2 or fingers % 2 or dummies < 1:
        raise PatternError(f"a single device needs an even finger count from 2 and a dummy at each end, not {fingers} fingers and {dummies} dummies")
    return "d" * dummies + "M" * fingers + "d" * dummies


MOS_NETS = {"M": ("S", "D")}


def mirror_row(ratio, fingers, dummies):
    """Row of a mirror, I for the input unit, O for an output unit, d for a dummy.

    Every unit is an island between dummies, the input at the centre and
    the outputs in mirror image about it. An odd ratio splits every unit
    into two islands of half its fingers, one on each side of the centre,
    the input's innermost. The mirror row and the cascode row read the same.
    """
    if ratio < 1 or fingers < 2 or fingers % 2 or dummies < 1:
        raise PatternError(f"a mirror needs a ratio from 1, an even finger count from 2 and dummies from 1, not {ratio}, {fingers} and {dummies}")
    if ratio % 2 == 0:
        units, size = "O" * (ratio // 2) + "I" + "O" * (ratio // 2), fingers
    elif fingers % 4:
        raise PatternError(f"a mirror of odd ratio {ratio} splits its units in halves and needs fingers in multiples of 4, not {fingers}")
    else:
        units, size = "O" * ratio + "II" + "O" * ratio, fingers // 2
    ends = "d" * dummies
    return ends + (ends + ends).join(unit * size for unit in units) + ends


def mirror_nodes(ratio, fingers, dummies):
    """Row of a mirror by node: X for a finger of the input unit, Y1 to YN for the output units, d for a dummy.

    The node is the unit's cascode source and mirror drain. With an even
    ratio the output islands are Y1 to YN from the left. With an odd
    ratio output unit k has its left half k-th from the left end and its
    right half k-th from the right end.
    """
    row = mirror_row(ratio, fingers, dummies)
    outputs = [f"Y{unit}" for unit in range(1, ratio + 1)]
    if ratio % 2 == 0:
        names = outputs[:ratio // 2] + ["X"] + outputs[ratio // 2:]
    else:
        names = outputs + ["X", "X"] + outputs[::-1]

    # Give each finger the name of its island
    nodes, island = [], -1
    for position, label in enumerate(row):
        if label == "d":
            nodes.append("d")
            continue
        if position == 0 or row[position - 1] == "d":
            island += 1
        nodes.append(names[island])
    return nodes


def mirror_nets(nodes):
    """Source and drain of each unit in the mirror row and in the cascode row, keyed by its node."""
    units = {node for node in nodes if node != "d"}
    mirror = {unit: ("S", unit) for unit in units}
    cascode = {unit: (unit, "IN" if unit == "X" else "OUT") for unit in units}
    return mirror, cascode


def pnparray_grid(dummy_ring):
    """Rows of a pnp array, top row first: 1 for the centre unit, N for the eight around it, d for a dummy."""
    if dummy_ring < 1:
        raise PatternError(f"a pnp array needs at least one ring of dummies, not {dummy_ring}")
    size = 3 + 2 * dummy_ring
    middle = size // 2
    rows = []
    for row in range(size):
        line = ""
        for column in range(size):
            across, down = abs(column - middle), abs(row - middle)
            line += "1" if across == down == 0 else "N" if across <= 1 and down <= 1 else "d"
        rows.append(line)
    return rows


# Emitter net of each kind of position in a pnp array; a dummy's emitter is on its base
PNPARRAY_EMITTERS = {"1": "E1", "N": "E8", "d": "B"}


# Tapped resistor arrays

# Widths of res_high_po in um, as the table writes them
RESARRAY_WIDTHS = ("0.35", "0.69", "1.41", "2.85", "5.73")


def resarray_options(options):
    """Width, length, segments, taps and dummies of a resistor array's table options, checked."""
    try:
        width, length = options["width"], float(options["length"])
        segments, dummies = int(options["segments"]), int(options.get("dummies", "1"))
        taps = [int(word) for word in options["taps"].split()]
    except (KeyError, ValueError):
        raise PatternError(f"no -width, -length, -segments, -taps and -dummies that can be read ({options})") from None
    if width not in RESARRAY_WIDTHS or not length > 0 or dummies < 1:
        raise PatternError(f"no -width of {', '.join(RESARRAY_WIDTHS)}, positive -length and -dummies from 1 ({options})")
    return width, length, segments, taps, dummies


def resarray_parts(segments, taps):
    """Segments of each part of a string, from the foot: below the first tap, between taps and above the last."""
    taps = list(taps)
    if segments < 2 or not taps or taps != sorted(set(taps)) or taps[0] < 1 or taps[-1] >= segments:
        raise PatternError(f"a resistor string of {segments} segments needs taps in rising order from 1 to {segments - 1}, not {taps}")
    bounds = [0, *taps, segments]
    return [high - low for low, high in zip(bounds, bounds[1:])]


def resarray_couples(parts):
    """Parts of odd count that share a pair slot, and the part at the row's centre, if any.

    A row of odd count has one centre position, and one of even count
    none. The parts of odd count but the centre's pair up in turn from
    the foot, and the taps between the two parts of a couple are not
    symmetric. The centre goes to the part that leaves the fewest such
    taps, the lowest part on a tie.
    """
    odd = [part for part, size in enumerate(parts) if size % 2]
    best = None
    for centre in (odd if sum(parts) % 2 else [None]):
        rest = [part for part in odd if part != centre]
        couples = list(zip(rest[::2], rest[1::2]))
        cost = sum(upper - lower for lower, upper in couples)
        if best is None or cost < best[0]:
            best = (cost, couples, centre)
    return best[1], best[2]


def resarray_row(segments, taps):
    """Part of each position of a resistor array's row, from the bottom up, part 0 being the foot's.

    Each pair slot holds the two positions at the same distance from the
    row's centre. The couples take the slots nearest the centre, the
    lower part in the lower position. Then the part with the most slots takes its
    slots first, spread evenly over the free ones, and so on down to the
    fewest.
    """
    parts = resarray_parts(segments, taps)
    couples, centre = resarray_couples(parts)
    half = segments // 2
    free = list(range(1, half + 1))
    owner = dict(zip(free, couples))
    free = free[len(couples):]

    # Spread each part's slots over the free ones, the most slots first
    for slots, part in sorted(((size // 2, part) for part, size in enumerate(parts)), key=lambda entry: -entry[0]):
        if not slots:
            continue
        chosen = [free[(2 * index + 1) * len(free) // (2 * slots)] for index in range(slots)]
        owner.update({slot: (part, part) for slot in chosen})
        free = [slot for slot in free if slot not in chosen]

    # Put each slot's two positions into the row
    row = [None] * segments
    if segments % 2:
        row[half] = centre
    for slot, (lower_part, upper_part) in owner.items():
        upper = half + slot if segments % 2 else half - 1 + slot
        row[half - slot], row[upper] = lower_part, upper_part
    return row


def resarray_string(row):
    """Positions of a resistor array's segments from the foot to the head.

    The parts follow each other from the foot. Each part runs up through
    its positions, or down when its top end lies nearer the segment
    before it.
    """
    order = []
    for part in range(max(row) + 1):
        places = [position for position, owner in enumerate(row) if owner == part]
        if order and abs(order[-1] - places[-1]) < abs(order[-1] - places[0]):
            places.reverse()
        order += places
    return order


def resarray_symmetric(segments, taps):
    """For each tap, whether its lower part, and so its upper part, is symmetric about the row's centre."""
    couples, _ = resarray_couples(resarray_parts(segments, taps))
    return [not any(lower < number <= upper for lower, upper in couples) for number in range(1, len(taps) + 1)]
