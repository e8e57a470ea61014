"""Devices and corners of the gm/ID tables."""

from dataclasses import dataclass

# Load the kit's combined library, which ngspice reads three times faster than libs.tech/ngspice's
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Width of the swept device, one finger, in um.
# It lies in the middle of the kit's 1 to 3 um width bin, among the library's finger widths.
WIDTH = 2.0

# Gate lengths of the tables in um, where a device's own minimum replaces 0.15
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)

# Vgs step of the sweeps in V, which divides each corner's supply
STEP = 0.01

# Significant digits of every number in the tables
DIGITS = 4


@dataclass(frozen=True)
class Corner:
    """One corner of the specification with its process section, supply and temperature."""

    name: str
    process: str
    vdd: float
    temperature: float

    @property
    def vds(self):
        """Drain-source voltage of the sweep, half the supply."""
        return self.vdd / 2

    @property
    def points(self):
        """Number of Vgs steps from 0 to the supply."""
        return round(self.vdd / STEP)


@dataclass(frozen=True)
class Device:
    """One kit transistor of the tables."""

    name: str
    polarity: int
    minimum_length: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def lengths(self):
        return tuple(sorted({max(length, self.minimum_length) for length in LENGTHS}))


CORNERS = (
    Corner("tt", "tt", 1.80, 27),
    Corner("ss_hot", "ss", 1.71, 85),
    Corner("ff_cold", "ff", 1.89, -50),
)

# Minimum lengths from the kit's model bins
DEVICES = (
    Device("nfet_01v8", 1, 0.15),
    Device("pfet_01v8", -1, 0.15),
    Device("nfet_01v8_lvt", 1, 0.15),
    Device("pfet_01v8_lvt", -1, 0.35),
)


def corner(name):
    """Return the corner of this name, or raise KeyError."""
    for each in CORNERS:
        if each.name == name:
            return each
    raise KeyError(f"no corner {name}; the corners are {', '.join(c.name for c in CORNERS)}")


def device(name):
    """Return the device of this name, or raise KeyError."""
    for each in DEVICES:
        if each.name == name:
            return each
    raise KeyError(f"no device {name}; the devices are {', '.join(d.name for d in DEVICES)}")
