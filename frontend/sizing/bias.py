"""Bias block devices."""

import re
from dataclasses import dataclass, field

# Unit currents at tt in A.
# The core runs 5 uA a branch, and every mirror unit carries half of it.
CORE_CURRENT = 5e-6
UNIT_CURRENT = 2.5e-6

# Output references in A at tt, each the block's own mirror input
OUTPUT_CURRENT = 10e-6


@dataclass(frozen=True)
class Budget:
    """A sized device: its kit device, drain current in A, L in um, gm/ID at tt and finger step."""

    name: str
    device: str
    current: float
    length: float
    gm_id: float
    role: str
    step: int = 2


@dataclass(frozen=True)
class Copy:
    """A device drawn with the fingers of a sized one at its own length, as a mirror's cascode is."""

    name: str
    budget: str
    length: float
    role: str


@dataclass(frozen=True)
class Group:
    """One primitive of the block: its procedure, options as crispcells takes them, and the net on each port."""

    name: str
    primitive: str
    options: str
    nets: dict
    role: str
    sized_by: tuple = field(default=())


@dataclass(frozen=True)
class Output:
    """One reference output: its port, the group that drives it, sourcing or sinking, and its current at tt in A."""

    port: str
    group: str
    direction: str
    current: float
    block: str


# List the sized devices.
# The nfet mirror units run at gm/ID 17, which puts their 2.5 uA in four fingers of
# 1.24 um; an odd ratio needs four fingers a unit, and every mirror on one input line
# must have the same unit for the input current to split evenly. The pfet mirror units
# run at gm/ID 16, near weak inversion, because fe_preamp's reference inputs sit as high
# as 1.42 V (ss, -50 C), which leaves the mirror device and its cascode 290 mV at 1.71 V.
DEVICES = (
    Budget("core_source", "pfet_01v8_lvt", CORE_CURRENT, 2.0, 10,
           "pfet current source of each core branch", step=4),
    Budget("amplifier_input", "nfet_01v8_lvt", UNIT_CURRENT, 2.0, 15,
           "one side of the loop amplifier's input pair, half of a 5 uA tail"),
    Budget("amplifier_load", "pfet_01v8_lvt", UNIT_CURRENT, 2.0, 10,
           "one side of the loop amplifier's pfet mirror load, at the core sources' density", step=4),
    Budget("mirror_feed", "pfet_01v8_lvt", CORE_CURRENT, 2.0, 10,
           "copy of a core source that feeds the nfet mirror line"),
    Budget("cascode_feed", "pfet_01v8_lvt", UNIT_CURRENT, 2.0, 10,
           "copy of half a core source that feeds the nfet cascode bias"),
    Budget("nfet_mirror", "nfet_01v8", UNIT_CURRENT, 2.0, 17,
           "one unit of the nfet mirrors' lower row, also the pfet cascode bias sink", step=4),
    Budget("pfet_mirror", "pfet_01v8", UNIT_CURRENT, 1.0, 16,
           "one unit of the pfet mirrors' upper row"),
)

# List the devices that take a sized device's fingers at their own length
COPIES = (
    Copy("nfet_cascode", "nfet_mirror", 1.0,
         "one unit of the nfet mirrors' cascode row, also the nfet cascode bias diode"),
    Copy("pfet_cascode", "pfet_mirror", 0.5,
         "one unit of the pfet mirrors' cascode row, also the pfet cascode bias diode"),
)

# Size the resistor segment so that one segment gives 5 uA at tt.
# The pnp pair's Delta VBE is 54.6 mV at 5 uA and 27 C, and a 1.41 um segment of 46 um
# measures 10.87 kOhm there. Three shift segments lift the amplifier's inputs, so that
# its tail keeps its headroom at 85 C, where VBE falls. Four more segments above each
# input lift the branches, which the start-up inverter senses, well above its threshold.
SEGMENT = "-width 1.41 -length 46"
SHIFT = 3
HEADROOM = 4

# Lower the pfet cascode diode's source by seven segments at a unit's current, 3.5 Delta VBE.
# The pfet mirror devices then hold 145 mV at -50 C and 235 mV at 85 C, and the
# cascodes keep the rest; ten segments left the cascodes no headroom at 1.71 V.
PCASCODE_DROP = 7

# Lift the mirror feed's drain by seven segments at the core current.
# The nfet mirrors' input sits near 0.65 V and the core branches near 1.05 V at tt,
# and without the lift the feed's longer Vds copies the core current 2 to 4 % high.
FEED = 7

# The output mirrors feed these blocks, each of which mirrors its reference up
OUTPUTS = (
    Output("PREAMP_FIRST", "source_preamp_first", "source", OUTPUT_CURRENT, "x5 stage of fe_preamp"),
    Output("PREAMP_SECOND", "source_preamp_second", "source", OUTPUT_CURRENT, "x1 or x8 stage of fe_preamp"),
    Output("VCM_BUFFER", "source_vcm_buffer", "source", OUTPUT_CURRENT, "VCM buffer of fe_preamp"),
    Output("FILTER", "source_filter", "source", OUTPUT_CURRENT, "fe_lpf"),
    Output("SAMPLER_SOURCE", "source_sampler", "source", OUTPUT_CURRENT, "nfet tail of the fe_cds OTA"),
    Output("SAMPLER_SINK", "sink_sampler", "sink", OUTPUT_CURRENT, "pfet sources of the fe_cds OTA"),
)

# Port order of the block
PORTS = ("VDD", "VSS") + tuple(output.port for output in OUTPUTS)

# Give every mirror of a line the same unit, and tie each primitive's source and body to its rail
NFET_MIRROR = "-device nfet_01v8 -w 1.24 -l 2 -cascode_l 1 -fingers 4"
PFET_MIRROR = "-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6"
NFET_RAILS = {"S": "VSS", "B": "VSS"}
PFET_RAILS = {"S": "VDD", "B": "VDD"}


def source_mirror(output):
    """A pfet output mirror on the pfet mirror line."""
    return Group(output.group, "mirror", f"{PFET_MIRROR} -ratio 4",
                 {"IN": "PMIRROR", "OUT": output.port, "VC": "PCASCODE", **PFET_RAILS},
                 f"sources {output.current * 1e6:g} uA into {output.port}", ("pfet_mirror", "pfet_cascode"))


GROUPS = (
    # Core: a 1:8 pnp pair, the Delta VBE resistor and the level shift
    Group("pnp", "pnparray", "-device pnp_05v5_W3p40L3p40",
          {"E1": "EMITTER_ONE", "E8": "EMITTER_EIGHT", "B": "VSS", "C": "VSS"},
          "the core's pnp pair, one unit in the centre and eight around it"),
    Group("core_resistor", "resarray", f"{SEGMENT} -segments {1 + SHIFT + HEADROOM} -taps {{1 {1 + SHIFT}}}",
          {"F": "EMITTER_EIGHT", "T1": "CORE_TAP", "T2": "SENSE_B", "H": "BRANCH_B", "B": "VSS"},
          "one segment across Delta VBE over the eight pnps, then the level shift and the headroom segments"),
    Group("shift_resistor", "resarray", f"{SEGMENT} -segments {SHIFT + HEADROOM} -taps {SHIFT}",
          {"F": "EMITTER_ONE", "T1": "SENSE_A", "H": "BRANCH_A", "B": "VSS"},
          "the level shift and the headroom segments over the single pnp"),
    Group("core_sources", "pair", "-device pfet_01v8_lvt -w 2 -l 2 -fingers 8 -pattern interdigitated",
          {"DA": "BRANCH_A", "DB": "BRANCH_B", "GA": "VG", "GB": "VG", **PFET_RAILS},
          "the two core branches' current sources", ("core_source",)),

    # Loop amplifier
    Group("amplifier_input", "pair", "-device nfet_01v8_lvt -w 1.71 -l 2 -fingers 2 -pattern common_centroid",
          {"DA": "AMPLIFIER_MIRROR", "DB": "VG", "GA": "SENSE_B", "GB": "SENSE_A", "S": "TAIL", "B": "VSS"},
          "input pair, SENSE_B on the mirror side", ("amplifier_input",)),
    Group("amplifier_load", "pair", "-device pfet_01v8_lvt -w 2 -l 2 -fingers 4 -pattern interdigitated",
          {"DA": "AMPLIFIER_MIRROR", "DB": "VG", "GA": "AMPLIFIER_MIRROR", "GB": "AMPLIFIER_MIRROR", **PFET_RAILS},
          "pfet mirror load, its output driving the core sources", ("amplifier_load",)),
    Group("amplifier_tail", "mos", "-device nfet_01v8 -w 1.24 -l 2 -fingers 8",
          {"D": "TAIL", "G": "NMIRROR", **NFET_RAILS}, "tail current source, two nfet mirror units",
          ("nfet_mirror",)),

    # Distribution: the nfet mirror line and its cascode bias
    Group("mirror_feed", "mos", "-device pfet_01v8_lvt -w 2 -l 2 -fingers 8",
          {"D": "FEED", "G": "VG", **PFET_RAILS}, "feeds the nfet mirrors' input", ("mirror_feed",)),
    Group("feed_resistor", "resarray", f"{SEGMENT} -segments {FEED} -taps 1",
          {"F": "NMIRROR", "T1": "FEED_TAP", "H": "FEED", "B": "VSS"},
          "lifts the feed's drain to the core branches' level"),
    Group("ncascode_feed", "mos", "-device pfet_01v8_lvt -w 2 -l 2 -fingers 4",
          {"D": "NCASCODE", "G": "VG", **PFET_RAILS}, "feeds the nfet cascode bias", ("cascode_feed",)),
    Group("ncascode_diode", "mos", "-device nfet_01v8 -w 1.24 -l 1 -fingers 4",
          {"D": "NCASCODE", "G": "NCASCODE", "S": "NCASCODE_LEVEL", "B": "VSS"},
          "copy of a cascode unit that sets NCASCODE", ("nfet_cascode",)),
    Group("ncascode_resistor", "resarray", f"{SEGMENT} -segments 10 -taps 5",
          {"F": "VSS", "T1": "NCASCODE_TAP", "H": "NCASCODE_LEVEL", "B": "VSS"},
          "lifts the diode's source by five times Delta VBE"),
    Group("sink_pmirror", "mirror", f"{NFET_MIRROR} -ratio 5",
          {"IN": "NMIRROR", "OUT": "PMIRROR", "VC": "NCASCODE", **NFET_RAILS},
          "sinks the five pfet mirrors' inputs", ("nfet_mirror", "nfet_cascode")),
    Group("sink_sampler", "mirror", f"{NFET_MIRROR} -ratio 4",
          {"IN": "NMIRROR", "OUT": "SAMPLER_SINK", "VC": "NCASCODE", **NFET_RAILS},
          f"sinks {OUTPUT_CURRENT * 1e6:g} uA from SAMPLER_SINK", ("nfet_mirror", "nfet_cascode")),

    # Distribution: the pfet cascode bias and the pfet output mirrors
    Group("pcascode_sink", "mos", "-device nfet_01v8 -w 1.24 -l 2 -fingers 4",
          {"D": "PCASCODE", "G": "NMIRROR", **NFET_RAILS}, "draws the pfet cascode bias current", ("nfet_mirror",)),
    Group("pcascode_diode", "mos", "-device pfet_01v8 -w 2.23 -l 0.5 -fingers 6",
          {"D": "PCASCODE", "G": "PCASCODE", "S": "PCASCODE_LEVEL", "B": "VDD"},
          "copy of a cascode unit that sets PCASCODE", ("pfet_cascode",)),
    Group("pcascode_resistor", "resarray", f"{SEGMENT} -segments {PCASCODE_DROP} -taps {PCASCODE_DROP // 2}",
          {"F": "PCASCODE_LEVEL", "T1": "PCASCODE_TAP", "H": "VDD", "B": "VSS"},
          f"lowers the diode's source by {PCASCODE_DROP / 2:g} times Delta VBE"),
) + tuple(source_mirror(output) for output in OUTPUTS if output.direction == "source") + (

    # Start-up: an inverter on BRANCH_A turns the injector on while the core is off
    Group("startup_pullup", "mos", "-device pfet_01v8 -w 1.2 -l 4 -fingers 2",
          {"D": "START", "G": "BRANCH_A", **PFET_RAILS}, "inverter pfet, long and weak"),
    Group("startup_pulldown", "mos", "-device nfet_01v8 -w 1.2 -l 2 -fingers 2",
          {"D": "START", "G": "BRANCH_A", **NFET_RAILS}, "inverter nfet"),
    Group("startup_injector", "mos", "-device nfet_01v8 -w 1.2 -l 2 -fingers 2",
          {"D": "VG", "G": "START", **NFET_RAILS}, "pulls VG down while START is high"),
)

# Nets at the supply in the zero-current state: every pfet gate and the start-up node
ZERO_STATE_HIGH = ("VG", "AMPLIFIER_MIRROR", "PMIRROR", "PCASCODE", "START")

# Devices that are switches by design, on or off, and so have no saturation headroom
SWITCHES = ("startup_pullup", "startup_pulldown", "startup_injector")


def options(group):
    """Return {option: value} of a group's crispcells options, braces taken off."""
    words = re.findall(r"\{[^{}]*\}|[^\s{}]+", group.options)
    if len(words) % 2 or not all(word.startswith("-") for word in words[::2]):
        raise ValueError(f"{group.name}: options must come in pairs, -name value: {group.options}")
    return {key[1:]: value.strip("{}") for key, value in zip(words[::2], words[1::2])}


def mismatches(group, sized):
    """Return what a group draws differently from its sized devices, as sentences.

    sized holds each budget's Sized. The group's finger width must be the
    sized one, its fingers a whole multiple of the sized count, and its
    lengths the budget's and, for a mirror's cascode, the copy's.
    """
    if not group.sized_by:
        return []
    first = next(each for each in DEVICES + COPIES if each.name == group.sized_by[0])
    budget_name, length = (first.budget, first.length) if isinstance(first, Copy) else (first.name, first.length)
    device = sized[budget_name]
    values = options(group)
    found = []
    if float(values["w"]) != device.finger_width:
        found.append(f"{group.name} draws fingers of {values['w']} um where {budget_name} is sized to "
                     f"{device.finger_width:g} um")
    if int(values["fingers"]) % device.fingers:
        found.append(f"{group.name} draws {values['fingers']} fingers, not a multiple of {budget_name}'s "
                     f"{device.fingers}")
    if float(values["l"]) != length:
        found.append(f"{group.name} draws L {values['l']} um where {first.name} has {length:g} um")
    if len(group.sized_by) > 1:
        cascode = next(each for each in COPIES if each.name == group.sized_by[1])
        if float(values["cascode_l"]) != cascode.length:
            found.append(f"{group.name} draws its cascode at L {values['cascode_l']} um where "
                         f"{cascode.name} has {cascode.length:g} um")
    return found
