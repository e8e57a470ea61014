"""Placement patterns."""


class PatternError(Exception):
    pass


def pair_rows(pattern, fingers):
    """Rows of A and B fingers, left to right, top row first."""
    unit = "ABBA"
    if pattern == "interdigitated":
        return ["".join(unit[index % 4] for index in range(2 * fingers))]
    if pattern == "common_centroid":
        top = "".join(unit[index % 4] for index in range(fingers))
        return [top, top.translate(str.maketrans("AB", "BA"))]
    raise PatternError(f"unknown pair pattern {pattern}")
