"""Placement patterns."""


class PatternError(Exception):
    pass


def pair_rows(pattern, fingers):
    """Rows of A and B fingers, left to right, top row first."""
    if pattern == "interdigitated":
        if fingers % 4:
            raise PatternError(f"an interdigitated pair needs fingers in multiples of 4, not {fingers}")
        unit, count = "AABBBBAA", 2 * fingers
        return ["".join(unit[index % len(unit)] for index in range(count))]
    if pattern == "common_centroid":
        top = "".join("ABBA"[index % 4] for index in range(fingers))
        return [top, top.translate(str.maketrans("AB", "BA"))]
    raise PatternError(f"unknown pair pattern {pattern}")


def pair_strips(row, pattern, dummies):
    """Net of each diffusion strip of a row, dummies included, left to right.

    One row puts each drain between the fingers of a pair, at odd offsets
    from the first finger; two rows put drains at even offsets, the end
    ones shared with a dummy.
    """
    first_drain = 1 if pattern == "interdigitated" else 0
    strips = []
    for strip in range(len(row) + 2 * dummies + 1):
        offset = strip - dummies
        if offset < 0 or offset > len(row) or (offset - first_drain) % 2:
            strips.append("S")
        else:
            strips.append("D" + row[min(offset, len(row) - 1)])
    return strips
