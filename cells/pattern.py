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
