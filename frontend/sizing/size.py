"""gm/ID sizing of one device."""

import math
from dataclasses import dataclass

from . import kit
from .table import TableError

# Choose W at this corner, and evaluate the others with the same W, L and current
SIZING_CORNER = "tt"

# Widest finger in um by default
FINGER_LIMIT = 4.0

# Narrowest finger in um and most fingers that crispcells::mos accepts
NARROWEST_FINGER = 1.2
MOST_FINGERS = 32

# Layout grid of a finger's width in um
GRID = 0.01


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """Operating point of a sized device at one corner, in SI units."""

    corner: str
    current: float
    gm_id: float
    gm: float
    gds: float
    cgg: float
    ft: float
    vdsat: float
    vgs: float


@dataclass(frozen=True)
class Sized:
    """A sized device with its total width and length in um, its fingers and its point at each corner."""

    device: str
    width: float
    length: float
    fingers: int
    finger_width: float
    points: dict

    def headroom(self, vds):
        """Return {corner: Vds - Vdsat in V} for a Vds that holds at every corner."""
        return {corner: vds - point.vdsat for corner, point in self.points.items()}


def size(tables, device, current, length, gm_id=None, gm=None, vdsat=None, finger_limit=FINGER_LIMIT, step=2):
    """Size a device for a drain current in A and one of gm/ID, gm or Vdsat at the sizing corner.

    The finger count is a multiple of step, 2 for a single device and 4 where a
    primitive's pattern needs it.
    """
    given = [name for name, value in (("gm_id", gm_id), ("gm", gm), ("vdsat", vdsat)) if value is not None]
    if len(given) != 1:
        raise SizingError(f"{device}: give exactly one of gm_id, gm and vdsat, got {given or 'none'}")
    if not current > 0:
        raise SizingError(f"{device}: drain current {current} A is not positive")
    if not finger_limit >= NARROWEST_FINGER:
        raise SizingError(f"{device}: finger width limit {finger_limit} um is below the narrowest "
                          f"finger of {NARROWEST_FINGER} um")
    if step not in (2, 4):
        raise SizingError(f"{device}: finger step {step} is not 2 or 4")
    try:
        kit.device(device)
        table = tables.get(device, SIZING_CORNER)
        curve = usable(tables, device, length)
    except (KeyError, TableError) as problem:
        raise SizingError(str(problem).strip("'\"")) from None

    # Find the Vgs of the budget at the sizing corner
    if vdsat is not None:
        vgs = solve(curve, "vdsat_v", vdsat, "Vdsat", "V", table, device, length)
    else:
        target = gm_id if gm_id is not None else gm / current
        vgs = solve(curve, "gm_id_per_v", target, "gm/ID", "1/V", table, device, length)

    # Choose W from the current density, then the fingers
    width = current / (curve.at("id_per_w_ua_per_um", vgs) * 1e-6)
    fingers, finger_width = split(device, width, finger_limit, step)
    total = round(fingers * finger_width, 2)

    # Evaluate every corner at the current density of the drawn W
    points = {}
    for corner in kit.CORNERS:
        try:
            points[corner.name] = evaluate(tables.get(device, corner.name), length, current, total)
        except TableError as problem:
            raise SizingError(str(problem)) from None
    return Sized(device, total, length, fingers, finger_width, points)


def usable(tables, device, length):
    """Return the sizing corner's curve cut to the ID/W that every corner's table holds."""
    column = "id_per_w_ua_per_um"
    densities = [tables.get(device, corner.name).curve(length).columns[column] for corner in kit.CORNERS]
    low = max(each[0] for each in densities)
    high = min(each[-1] for each in densities)
    table = tables.get(device, SIZING_CORNER)
    if low >= high:
        raise TableError(f"{table.path}: no ID/W of {device} at L {length:g} um lies in every corner's table")
    curve = table.curve(length)
    return curve.window(curve.crossings(column, low)[0], curve.crossings(column, high)[0])


def split(device, width, finger_limit, step=2):
    """Return the count of fingers, a multiple of step, whose width on the grid is nearest the tables' width."""
    if width < step * NARROWEST_FINGER:
        count = {2: "two", 4: "four"}[step]
        raise SizingError(f"{device}: W {width:.3g} um is narrower than {count} {NARROWEST_FINGER} um fingers; "
                          f"lengthen L, raise gm/ID or raise the current")
    choices = []
    for fingers in range(step, MOST_FINGERS + 1, step):
        finger_width = round(round(width / fingers / GRID) * GRID, 2)
        if NARROWEST_FINGER <= finger_width <= finger_limit:
            choices.append((abs(finger_width - kit.WIDTH), fingers, finger_width))
    if not choices:
        raise SizingError(f"{device}: W {width:.4g} um needs more than {MOST_FINGERS} fingers "
                          f"of {finger_limit:g} um")
    _, fingers, finger_width = min(choices)
    return fingers, finger_width


def solve(curve, column, target, label, unit, table, device, length):
    """Return the highest Vgs at which a column meets target, or raise SizingError."""
    values = curve.columns[column]
    if target > values.max():
        limit = "the weak-inversion limit" if column == "gm_id_per_v" else "the largest"
        raise SizingError(f"{device}: {label} {target:g} {unit} is above {limit} at {table.corner}, "
                          f"L {length:g} um: {values.max():.4g} {unit} at an ID/W that every corner's table "
                          f"holds ({table.path})")
    if target < values.min():
        limit = "the strong-inversion end" if column == "gm_id_per_v" else "the smallest"
        raise SizingError(f"{device}: {label} {target:g} {unit} is below {limit} at {table.corner}, "
                          f"L {length:g} um: {values.min():.4g} {unit} at an ID/W that every corner's table "
                          f"holds ({table.path})")
    return max(curve.crossings(column, target))


def evaluate(table, length, current, width):
    """Return the Point of a device of this W and L carrying this current at the table's corner."""
    curve = table.curve(length)
    density = current / width * 1e6
    densities = curve.columns["id_per_w_ua_per_um"]
    if not densities[0] <= density <= densities[-1]:
        raise TableError(f"{table.device}: ID/W {density:.4g} uA/um at {table.corner}, L {length:g} um "
                         f"is outside the table's {densities[0]:.4g} to {densities[-1]:.4g} uA/um "
                         f"({table.path})")
    vgs = curve.crossings("id_per_w_ua_per_um", density)[0]
    gm_id = curve.at("gm_id_per_v", vgs)
    gm = gm_id * current
    cgg = curve.at("cgg_per_w_ff_per_um", vgs) * width * 1e-15
    return Point(
        corner=table.corner,
        current=current,
        gm_id=gm_id,
        gm=gm,
        gds=gm / curve.at("gm_gds", vgs),
        cgg=cgg,
        ft=curve.at("ft_ghz", vgs) * 1e9,
        vdsat=curve.at("vdsat_v", vgs),
        vgs=vgs,
    )


def worst(values):
    """Return the corner and value of the smallest of {corner: value}."""
    if not values:
        raise SizingError("no corners to pick the worst from")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]
