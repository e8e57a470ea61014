"""Preamplifier devices."""

import dataclasses
import math
from dataclasses import dataclass, field

from .size import SizingError, size

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15

# Reference current into each of the block's three current inputs in A at tt
REFERENCE_CURRENT = 10e-6

# Plan's input-referred white noise of the x5 stage's pair and of the buffer, each with its load, in V/rtHz
NOISE_DENSITY = 4e-9

# Plan's gain-bandwidths of the two stages in Hz, and the buffer's
FIRST_BANDWIDTH = 200e6
SECOND_BANDWIDTH = 320e6
BUFFER_BANDWIDTH = 200e6

# Channel noise of the kit's devices as a multiple of 4 kT gm, from a .noise run of one device at
# 1 to 200 MHz at tt: 1.6 for nfet_01v8 at L 1 um and gm/ID 22, 0.97 for pfet_01v8 at L 1 um and
# gm/ID 11. The nfet's is 2.5 times the long-channel n/2 of weak inversion.
CHANNEL_NOISE = {"nfet_01v8": 1.6, "pfet_01v8": 0.97}

# MiM capacitance per area and per edge in F/um^2 and F/um at tt
MIM_AREA = 2.0e-15
MIM_EDGE = 0.19e-15

# Largest MiM unit that crispcells::caparray draws, in um
LARGEST_UNIT = 30.0

# res_high_po in Ohm at tt: head per contact width and body per square, and the shortest segment in um.
# A nulling resistor is two segments 1.41 um wide, at least 791 Ohm, above the (1 + CL/Cc) / gm2 of
# the x5 stage and the buffer; drawn at their 411 and 223 Ohm in wider segments, the x5 stage rang
# with 44 % overshoot at ff_cold.
HEAD = 345.8
SHEET = 325.0
SHORTEST_SEGMENT = 0.51

# Capacitance on the x1/x8 stage's output besides its string, in F: the filter's input cell
SECOND_LOAD = 0.5e-12

# Restore switch. A switch_cmos cell of 20 um at 0.15 um, as crispcells::switch draws it, measures
# 7.86 kOhm at a 0.9 V node at ss, -50 C and 1.71 V in its schematic, so the restore takes lvt devices
# as two crispcells::mos cells: an nfet_01v8_lvt of 20 um at 0.25 um, the shortest that
# crispcells::mos draws, and a pfet_01v8_lvt of 20 um at 0.35 um, the kit's shortest, which together
# measure 502 Ohm there in a .op of the two devices.
# The budget takes IN from 20 mV off (the spike's shift without a restore, finding 1) to within
# 0.1 mV in the 65 ns of PHI_RESTORE on the 20 pF coupling capacitor.
RESTORE_RESISTANCE = 502.0

# In the block one such pair, its nfet then 0.15 um long and the pair 516 Ohm, restored IN with a time
# constant of 14.7 ns at that crossing, against 10.3 ns from 516 Ohm on 20 pF: IN starts 26 mV above the buffer's output, which itself recovers
# from the spike, and the x5 pair's gate adds to the coupling capacitor
RESTORE_DERATING = 14.7 / 10.3
RESTORE_NFET = "-device nfet_01v8_lvt -w 2.5 -l 0.25 -fingers 8"
RESTORE_PFET = "-device pfet_01v8_lvt -w 2.5 -l 0.35 -fingers 8"
COUPLING = 20e-12
RESTORE_TIME = 65e-9
RESTORE_START = 20e-3
RESTORE_ERROR = 0.1e-3

# Kit device, length and gm/ID at tt of each kind of device.
# The x5 pair and the buffer's are 1 um long: at 0.5 um their flicker noise equals
# their thermal noise at 2 MHz, inside the double sampler's band.
QUIET_PAIR = ("nfet_01v8", 1.0, 20.0)
FAST_PAIR = ("nfet_01v8", 0.5, 19.0)
LOAD = ("pfet_01v8", 1.0, 6.0)
OUTPUT = ("nfet_01v8", 0.5, 14.0)
SOURCE = ("pfet_01v8", 1.0, 10.0)
MIRROR = ("nfet_01v8", 2.0, 16.0)
CASCODE = ("nfet_01v8", 0.5, 17.0)
STACK = ("nfet_01v8", 1.0, 23.0)

# Currents in units of the reference current at tt: each stage's tail, the pfet source of its
# output, and the feed of that source's diode. An output sinks strongly and sources only its
# pfet's current, so the x5 stage, railed high by the reset spike, pushes at most that current
# into the buffer. The buffer sources both strings' signal current, 116 uA at full scale at x5,
# 86 uA at ff_cold; with 160 uA of source at tt its loop rang at ff_cold, where that current left
# its output device a quarter of the source's.
FIRST_TAIL = 24
FIRST_SOURCE = 20
SECOND_TAIL = 8
SECOND_SOURCE = 10
BUFFER_TAIL = 24
BUFFER_SOURCE = 24
FEED = 2

# The x1 pair has a tail of its own, a quarter of the x8 pair's: at unity feedback its loop then
# crosses over near 100 MHz, below the stage's second pole, where the x8 pair's tail would put it
# at 300 MHz. G40 steers each tail to its pair or, when the other gain is chosen, to VDD.
UNITY_TAIL = 2

# Strings: the x5 string is resarray_small of the library, and the x8 string is long enough that the
# buffer carries little of its signal current; its tap adds 1.1 nV/rtHz at IN through the x5 stage
FIRST_STRING = ("1.41", 0.96, 5)
SECOND_STRING = ("1.41", 7.5, 8)

# On-chip VCM filter: a 0.35 um string and a grounded MiM array, corner near 20 kHz
FILTER_STRING = ("0.35", 86.0, 10)
FILTER_UNITS = 6
FILTER_SIDE = 30.0

# The steering pairs: wide short devices that conduct a tail with a few mV of drop
STEERING = "-device nfet_01v8 -w 4 -l 0.25 -fingers 8 -pattern interdigitated"

PORTS = ("VDD", "VSS", "IN", "VCM", "G40", "PHI_RESTORE", "PREAMP_FIRST", "PREAMP_SECOND", "VCM_BUFFER",
         "OUT", "VCM_OUT")

NFET_RAILS = {"S": "VSS", "B": "VSS"}
PFET_RAILS = {"S": "VDD", "B": "VDD"}

# Gains at which a group's devices must stay saturated
BOTH = ("x5", "x40")


@dataclass(frozen=True)
class Group:
    """One primitive of the block: its procedure, options as crispcells takes them, and the net on each port.

    saturated names the gains at which the group's devices, dummies aside, must
    be saturated; switches and steering devices have none.
    """

    name: str
    primitive: str
    options: str
    nets: dict
    role: str
    saturated: tuple = field(default=())

    def __post_init__(self):
        unknown = set(self.saturated) - set(BOTH)
        if unknown:
            raise ValueError(f"{self.name}: no gain {', '.join(sorted(unknown))}")


@dataclass(frozen=True)
class Stage:
    """The sized devices of one Miller amplifier and the figures that its sizing predicts."""

    name: str
    pair: object
    load: object
    output: object
    source: object
    cascode: object
    compensation: float
    zero: float
    second_gain: float
    gm: float
    noise: float
    bandwidth: float


@dataclass(frozen=True)
class Design:
    """The sized stages, the block's groups and the predicted figures of the whole block."""

    first: Stage
    second: Stage
    buffer: Stage
    unity_pair: object
    mirror: object
    groups: tuple
    first_string: float
    second_string: float
    filter_resistance: float
    filter_capacitance: float
    switches: int

    @property
    def first_tap(self):
        """Source resistance of the x5 tap in Ohm."""
        return self.first_string * 4 / 25

    @property
    def second_tap(self):
        """Source resistance of the 1/8 tap in Ohm."""
        return self.second_string * 7 / 64

    def noise_x40(self):
        """Input-referred white density at x40 in V/rtHz: both fronts, the x5 tap, the x8 stage through 5."""
        four_kt = 4 * BOLTZMANN * TEMPERATURE
        second = self.second.noise ** 2 + four_kt * self.second_tap
        return math.sqrt(self.first.noise ** 2 + self.buffer.noise ** 2 + four_kt * self.first_tap + second / 25)


def pair_noise(pair, load):
    """Input-referred white density in V/rtHz of an nfet pair with a pfet mirror load, at tt."""
    four_kt = 4 * BOLTZMANN * TEMPERATURE
    gm, load_gm = pair.points["tt"].gm, load.points["tt"].gm
    density = 2 * four_kt * (CHANNEL_NOISE[pair.device] / gm + CHANNEL_NOISE[load.device] * load_gm / gm ** 2)
    return math.sqrt(density)


def noise_tail(density, pair_gm_id=QUIET_PAIR[2], load_gm_id=LOAD[2]):
    """Tail current in A that gives a pair with its load this density at the pair's gm/ID."""
    four_kt = 4 * BOLTZMANN * TEMPERATURE
    factor = CHANNEL_NOISE[QUIET_PAIR[0]] + CHANNEL_NOISE[LOAD[0]] * load_gm_id / pair_gm_id
    return 2 * 2 * four_kt * factor / density ** 2 / pair_gm_id


def mim(side):
    """Capacitance in F of one square MiM unit of this side in um."""
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def capacitor_units(capacitance):
    """Fewest square units of at most the largest side, and their side in um on a 0.01 um grid."""
    units = math.ceil(capacitance / mim(LARGEST_UNIT))
    side = 2.0
    while mim(side) * units < capacitance:
        side = round(side + 0.01, 2)
    return units, side


def segment(width, length):
    """Resistance in Ohm of one res_high_po segment at tt."""
    return HEAD / (width + 0.155) + SHEET * (length + 0.247) / (width - 0.001)


def segment_length(width, resistance):
    """Length in um of a segment of this resistance, on a 0.01 um grid."""
    return round((resistance - HEAD / (width + 0.155)) * (width - 0.001) / SHEET - 0.247, 2)


def restore_cells():
    """Restore cells in parallel for the restore to settle at the measured on-resistance."""
    needed = RESTORE_TIME / (COUPLING * math.log(RESTORE_START / RESTORE_ERROR))
    return math.ceil(RESTORE_RESISTANCE * RESTORE_DERATING / needed)


def miller(tables, name, pair_kind, tail, output_current, bandwidth, load_resistance, load_capacitance):
    """Size one Miller amplifier for its currents, its gain-bandwidth in Hz and its loads.

    The output drives its string, whose resistance keeps the second stage's gain
    A2 low, so the Miller capacitor is sized for the gain-bandwidth that the
    stage gives with A2 and the output device's gate on the first stage's node.
    """
    device, length, gm_id = pair_kind
    half = tail * REFERENCE_CURRENT / 2
    pair = size(tables, device, half, length, gm_id=gm_id, finger_limit=12.0)
    load = size(tables, LOAD[0], half, LOAD[1], gm_id=LOAD[2], finger_limit=8.0)
    output = size(tables, OUTPUT[0], output_current * REFERENCE_CURRENT, OUTPUT[1], gm_id=OUTPUT[2],
                  finger_limit=8.0)
    source = size(tables, SOURCE[0], FEED * REFERENCE_CURRENT, SOURCE[1], gm_id=SOURCE[2])
    cascode = size(tables, CASCODE[0], half, CASCODE[1], gm_id=CASCODE[2], finger_limit=12.0)
    gm = pair.points["tt"].gm
    second = output.points["tt"]
    second_gain = second.gm / (1 / load_resistance + second.gds)
    compensation = (gm / (2 * math.pi * bandwidth) * second_gain - second.cgg) / (1 + second_gain)

    # Place the zero on the second pole: Rz = (1 + CL / Cc) / gm2
    zero = (1 + load_capacitance / compensation) / second.gm
    return Stage(name, pair, load, output, source, cascode, compensation, zero, second_gain, gm,
                 pair_noise(pair, load), bandwidth)


def drawn_bandwidth(stage):
    """Gain-bandwidth in Hz of a stage with its Miller capacitor as drawn, on the caparray grid."""
    units, side = capacitor_units(stage.compensation)
    drawn = units * mim(side)
    gain = stage.second_gain
    return stage.gm * gain / (2 * math.pi * (drawn * (1 + gain) + stage.output.points["tt"].cgg))


def mos_options(sized, fingers=None):
    return (f"-device {sized.device} -w {sized.finger_width:g} -l {sized.length:g} "
            f"-fingers {fingers or sized.fingers}")


def pair_options(sized):
    pattern = "interdigitated" if sized.fingers % 4 == 0 else "common_centroid"
    return f"{mos_options(sized)} -pattern {pattern}"


def copies(name, unit, ratio, drain, gate, role):
    """Mirror outputs of ratio times the unit, in equal groups of at most 32 fingers."""
    fingers = ratio * unit.fingers
    count = math.ceil(fingers / 32)
    while fingers % count or (fingers // count) % 2:
        count += 1
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
    rails = PFET_RAILS if unit.device.startswith("pfet") else NFET_RAILS
    return [Group(part, "mos", mos_options(unit, fingers // count), {"D": drain, "G": gate, **rails}, role, BOTH)
            for part in names]


def amplifier(prefix, stage, mirror, stack, port, tail, output_current, output):
    """Groups of one Miller amplifier after its input pairs.

    The reference current enters a diode stacked on the mirror unit's diode, so
    that the port sits one lvt Vgs above the mirror's gate line and biases the
    pair's cascodes.
    """
    upper = prefix.upper()
    units, side = capacitor_units(stage.compensation)
    zero_length = max(segment_length(1.41, stage.zero / 2), SHORTEST_SEGMENT)
    bias = f"{upper}_BIAS"
    return [
        Group(f"{prefix}_reference", "mos", mos_options(mirror), {"D": bias, "G": bias, **NFET_RAILS},
              "the mirror unit's diode", BOTH),
        Group(f"{prefix}_cascode_bias", "mos", mos_options(stack), {"D": port, "G": port, "S": bias, "B": "VSS"},
              "diode on the unit's diode that takes the reference current and biases the cascodes", BOTH),
        Group(f"{prefix}_cascode", "mos", mos_options(stage.cascode),
              {"D": f"{upper}_STAGE", "G": port, "S": f"{upper}_DRAIN", "B": "VSS"},
              "cascode of the pair's output side", BOTH),
        Group(f"{prefix}_load", "pair", pair_options(stage.load),
              {"DA": f"{upper}_MIRROR", "DB": f"{upper}_STAGE", "GA": f"{upper}_MIRROR", "GB": f"{upper}_MIRROR",
               **PFET_RAILS}, "pfet mirror load", BOTH),
        *copies(f"{prefix}_tail", mirror, tail, f"{upper}_TAIL", bias, "tail current source"),
        Group(f"{prefix}_output", "mos", mos_options(stage.output),
              {"D": output, "G": f"{upper}_STAGE", **NFET_RAILS}, "second stage, common source", BOTH),
        *copies(f"{prefix}_feed", mirror, FEED, f"{upper}_SOURCE_GATE", bias,
                "feeds the diode of the output's pfet source"),
        Group(f"{prefix}_source_diode", "mos", mos_options(stage.source),
              {"D": f"{upper}_SOURCE_GATE", "G": f"{upper}_SOURCE_GATE", **PFET_RAILS},
              "diode of the output's pfet source", BOTH),
        *copies(f"{prefix}_source", stage.source, output_current // FEED, output, f"{upper}_SOURCE_GATE",
                "pfet current source of the output"),
        Group(f"{prefix}_zero", "resarray", f"-width 1.41 -length {zero_length:g} -segments 2 -taps 1",
              {"F": f"{upper}_STAGE", "T1": f"{upper}_ZERO_JOINT", "H": f"{upper}_ZERO", "B": "VSS"},
              "nulling resistor of the Miller capacitor"),
        Group(f"{prefix}_compensation", "caparray", f"-unit {side:g} -weights {{{units}}} -bottom BOT",
              {"T0": f"{upper}_ZERO", "BOT": output, "G": "VSS"},
              "Miller capacitor, its bottom plate on the driven output"),
    ]


def input_pair(name, prefix, sized, positive, negative, tail, role, gains=BOTH):
    upper = prefix.upper()
    return Group(name, "pair", pair_options(sized),
                 {"DA": f"{upper}_MIRROR", "DB": f"{upper}_DRAIN", "GA": negative, "GB": positive, "S": tail,
                  "B": "VSS"}, role, gains)


def string(name, shape, foot, tap, head, role):
    width, length, segments = shape
    return Group(name, "resarray", f"-width {width} -length {length:g} -segments {segments} -taps 1",
                 {"F": foot, "T1": tap, "H": head, "B": "VSS"}, role)


def design(tables):
    """Size every stage and return the block's Design."""
    # Draw the mirror unit as two fingers, so that a tail of 24 units fits in two groups
    mirror = size(tables, MIRROR[0], REFERENCE_CURRENT, MIRROR[1], gm_id=MIRROR[2])
    mirror = dataclasses.replace(mirror, fingers=2, finger_width=round(mirror.width / 2, 2))
    stack = size(tables, STACK[0], REFERENCE_CURRENT, STACK[1], gm_id=STACK[2], finger_limit=8.0)
    first_string = FIRST_STRING[2] * segment(float(FIRST_STRING[0]), FIRST_STRING[1])
    second_string = SECOND_STRING[2] * segment(float(SECOND_STRING[0]), SECOND_STRING[1])

    # Size each stage with its real load: the x5 stage drives its string and the next stage's pairs,
    # the x1/x8 stage its string and the filter, the buffer both strings' feet
    second = miller(tables, "second", FAST_PAIR, SECOND_TAIL, SECOND_SOURCE, SECOND_BANDWIDTH, second_string,
                    SECOND_LOAD)
    first = miller(tables, "first", QUIET_PAIR, FIRST_TAIL, FIRST_SOURCE, FIRST_BANDWIDTH, first_string,
                   2 * second.pair.points["tt"].cgg)
    buffer = miller(tables, "buffer", QUIET_PAIR, BUFFER_TAIL, BUFFER_SOURCE, BUFFER_BANDWIDTH,
                    first_string * second_string / (first_string + second_string), 0.0)
    unity_pair = size(tables, FAST_PAIR[0], UNITY_TAIL * REFERENCE_CURRENT / 2, FAST_PAIR[1],
                      gm_id=FAST_PAIR[2], finger_limit=8.0)
    filter_resistance = FILTER_STRING[2] * segment(float(FILTER_STRING[0]), FILTER_STRING[1])
    filter_capacitance = FILTER_UNITS * mim(FILTER_SIDE)
    switches = restore_cells()

    # Build the x5 stage, its string's foot on the buffer's output
    groups = [input_pair("first_input", "first", first.pair, "IN", "FIRST_TAP", "FIRST_TAIL",
                         "input pair, its inverting input on the tap at 1/5")]
    groups += amplifier("first", first, mirror, stack, "PREAMP_FIRST", FIRST_TAIL, FIRST_SOURCE, "FIRST_OUT")
    groups.append(string("first_string", FIRST_STRING, "VCM_OUT", "FIRST_TAP", "FIRST_OUT", "x5 feedback string"))

    # Build the x1/x8 stage: two pairs on one load, each tail steered by G40 to its pair or to VDD
    groups += [
        input_pair("second_input_eight", "second", second.pair, "FIRST_OUT", "SECOND_TAP", "SECOND_EIGHT",
                   "x8 input pair, its inverting input on the tap at 1/8", ("x40",)),
        input_pair("second_input_one", "second", unity_pair, "FIRST_OUT", "OUT", "SECOND_ONE",
                   "x1 input pair, its inverting input on the output", ("x5",)),
        Group("second_steering", "pair", STEERING,
              {"DA": "SECOND_EIGHT", "DB": "VDD", "GA": "G40", "GB": "G40_B", "S": "SECOND_TAIL", "B": "VSS"},
              "steers the x8 pair's tail to the pair when G40 is high, else to VDD"),
        Group("unity_steering", "pair", STEERING,
              {"DA": "SECOND_ONE", "DB": "VDD", "GA": "G40_B", "GB": "G40", "S": "UNITY_TAIL", "B": "VSS"},
              "steers the x1 pair's tail to the pair when G40 is low, else to VDD"),
        *copies("unity_tail", mirror, UNITY_TAIL, "UNITY_TAIL", "SECOND_BIAS", "the x1 pair's tail"),
        Group("gain_inverter_n", "mos", "-device nfet_01v8 -w 1.2 -l 0.25 -fingers 2",
              {"D": "G40_B", "G": "G40", **NFET_RAILS}, "G40's inverter, nfet"),
        Group("gain_inverter_p", "mos", "-device pfet_01v8 -w 1.2 -l 0.25 -fingers 4",
              {"D": "G40_B", "G": "G40", **PFET_RAILS}, "G40's inverter, pfet"),
    ]
    groups += amplifier("second", second, mirror, stack, "PREAMP_SECOND", SECOND_TAIL, SECOND_SOURCE, "OUT")
    groups.append(string("second_string", SECOND_STRING, "VCM_OUT", "SECOND_TAP", "OUT", "x1/x8 feedback string"))

    # Build the VCM buffer in unity gain behind its input filter
    groups.append(input_pair("buffer_input", "buffer", buffer.pair, "VCM_FILTERED", "VCM_OUT", "BUFFER_TAIL",
                             "input pair, its inverting input on the output"))
    groups += amplifier("buffer", buffer, mirror, stack, "VCM_BUFFER", BUFFER_TAIL, BUFFER_SOURCE, "VCM_OUT")
    groups += [
        Group("filter_resistor", "resarray",
              f"-width {FILTER_STRING[0]} -length {FILTER_STRING[1]:g} -segments {FILTER_STRING[2]} "
              f"-taps {FILTER_STRING[2] // 2}",
              {"F": "VCM", "T1": "FILTER_MIDDLE", "H": "VCM_FILTERED", "B": "VSS"}, "VCM filter's resistor"),
        Group("filter_capacitor", "caparray", f"-unit {FILTER_SIDE:g} -weights {{{FILTER_UNITS}}}",
              {"T0": "VCM_FILTERED", "G": "VSS"}, "VCM filter's capacitor"),
    ]

    # Restore IN to the buffer's output through lvt devices in parallel, the pfet's gate on the inverse
    for index in range(1, switches + 1):
        groups += [
            Group(f"restore_n_{index}", "mos", RESTORE_NFET,
                  {"D": "IN", "G": "PHI_RESTORE", "S": "VCM_OUT", "B": "VSS"}, "DC-restore switch, nfet"),
            Group(f"restore_p_{index}", "mos", RESTORE_PFET,
                  {"D": "IN", "G": "PHI_RESTORE_B", "S": "VCM_OUT", "B": "VDD"}, "DC-restore switch, pfet"),
        ]
    groups += [
        Group("restore_inverter_n", "mos", "-device nfet_01v8 -w 2 -l 0.25 -fingers 2",
              {"D": "PHI_RESTORE_B", "G": "PHI_RESTORE", **NFET_RAILS}, "PHI_RESTORE's inverter, nfet"),
        Group("restore_inverter_p", "mos", "-device pfet_01v8 -w 2 -l 0.25 -fingers 4",
              {"D": "PHI_RESTORE_B", "G": "PHI_RESTORE", **PFET_RAILS}, "PHI_RESTORE's inverter, pfet"),
    ]
    return Design(first, second, buffer, unity_pair, mirror, tuple(groups), first_string, second_string,
                  filter_resistance, filter_capacitance, switches)
