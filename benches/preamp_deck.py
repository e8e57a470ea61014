"""Preamplifier deck writer."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
KIT = "sky130_fd_pr__"
from frontend.schematic import fe_preamp  # noqa: E402
from frontend.sizing import Tables, preamp  # noqa: E402

# Pixel timing of the plan in s
PIXEL = 200e-9
SPIKE = 0.4
EDGE = 2e-9
SPIKE_END = 10e-9
SIGNAL_START = 100e-9
RESTORE_START = 20e-9
RESTORE_END = 85e-9
RESET_SAMPLE = 95e-9
SIGNAL_SAMPLE = 195e-9
PHASE_EDGE = 0.5e-9

# CCD output's reset level in V; the coupling capacitor takes out its DC
RESET_LEVEL = 1.2

# Falling input steps of the gain benches in V
STEP_X5 = 40e-3
STEP_X40 = 5e-3

# Bench stand-ins: the filter's Gm1 input on OUT, and a DC path for .op, .ac and .noise, 800 Hz with 20 pF.
# The restore switches leak 30 pA at 85 C, so a larger resistor moves IN by tens of mV.
OUTPUT_LOAD = "0.5p"
HOLD = "10Meg"

# The chain's filter that the spike bench puts behind OUT, in Hz and F
FILTER_CORNER = 30e6
FILTER_CAPACITANCE = 10e-12

# Time in the pixel at which the headroom bench reads its devices, in s
SETTLED = 80e-9

# Start error of the restore bench in V: the shift of IN that the spike gives without a restore (finding 1)
RESTORE_OFFSET = 20e-3

# Kit sections and passive corners for a run outside signoff
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.71, 85, "high", "high"),
    "ff_cold": ("ff", 1.89, -50, "low", "low"),
}
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined"


def ccd(steps, spike=True, offset=0.0):
    """PWL points of the CCD output for one pixel per step in V, the signal falling by the step."""
    points = [(0.0, RESET_LEVEL + offset)]
    for index, step in enumerate(steps):
        start = index * PIXEL
        top = SPIKE if spike else 0.0
        points += [
            (start + EDGE, RESET_LEVEL + top),
            (start + SPIKE_END - EDGE, RESET_LEVEL + top),
            (start + SPIKE_END, RESET_LEVEL),
            (start + SIGNAL_START, RESET_LEVEL),
            (start + SIGNAL_START + EDGE, RESET_LEVEL - step),
            (start + PIXEL, RESET_LEVEL - step),
        ]
    points[0] = (0.0, RESET_LEVEL)
    return " ".join(f"{time * 1e9:.4g}n {value:.6g}" for time, value in points)


def restore_pulse():
    width = RESTORE_END - RESTORE_START - PHASE_EDGE
    return (f"PULSE(0 {{vdd}} {RESTORE_START * 1e9:g}n {PHASE_EDGE * 1e9:g}n {PHASE_EDGE * 1e9:g}n "
            f"{width * 1e9:g}n {PIXEL * 1e9:g}n)")


def source(suffix, steps=(0.0,), gain="x40", spike=True, restore="pulse", start_error=0.0, hold=False,
           g40=None):
    """The plan's source and the block for one copy: CCD through 20 pF, VCM through 1 kOhm with 10 pF.

    The coupling capacitor starts at its steady-state charge, IN on the buffer's output
    at the reset level, shifted by start_error in V where a bench asks for it.
    """
    level = "{vdd}" if gain == "x40" else "0"
    phase = {"pulse": restore_pulse(), "open": "0", "closed": "{vdd}"}[restore]
    lines = [
        f"* Copy {suffix}: gain {gain}, {'with' if spike else 'without'} the spike",
        f"Vdd_{suffix} vdd_{suffix} 0 {{vdd}}",
        f"Bfirst_{suffix} bias_supply first_{suffix} i = 10u*(temper+273.15)/300.15",
        f"Bsecond_{suffix} bias_supply second_{suffix} i = 10u*(temper+273.15)/300.15",
        f"Bbuffer_{suffix} bias_supply buffer_{suffix} i = 10u*(temper+273.15)/300.15",
        f"Rvcm_{suffix} vcm_reference vcm_{suffix} 1k",
        f"Cvcm_{suffix} vcm_{suffix} 0 10p",
        f"Vccd_{suffix} ccd_{suffix} 0 " + (f"DC {RESET_LEVEL} AC 1 " if hold else "") + f"PWL({ccd(steps, spike)})",
        f"Ccoupling_{suffix} ccd_{suffix} in_{suffix} 20p",
        f"Vg40_{suffix} g40_{suffix} 0 {g40 or level}",
        f"Vrestore_{suffix} restore_{suffix} 0 {phase}",
        f"Xdut_{suffix} vdd_{suffix} 0 in_{suffix} vcm_{suffix} g40_{suffix} restore_{suffix} first_{suffix} second_{suffix} "
        f"buffer_{suffix} out_{suffix} reference_{suffix} fe_preamp",
        f"Cload_{suffix} out_{suffix} 0 {OUTPUT_LOAD}",
    ]
    # Start every node near the common mode: the block has a second state with the buffer
    # overdriven by the railed x5 stage through its string and the restore switch
    nodes = (f"v(reference_{suffix})=0.9 v(out_{suffix})=0.9 v(xdut_{suffix}.first_out)=0.9 "
             f"v(xdut_{suffix}.vcm_filtered)=0.9 v(vcm_{suffix})=0.9")
    if hold:
        lines.append(f"Rhold_{suffix} in_{suffix} reference_{suffix} {HOLD}")
        lines.append(f".nodeset v(in_{suffix})=0.9 {nodes}")
    else:
        lines.append(f".ic v(in_{suffix})={0.9 + start_error:g} {nodes}")
    return lines


def header(title, include=None, corner=None):
    """Title, supplies and, for a run outside signoff, the kit, the netlist and the corner."""
    lines = [title, ""]
    if corner is not None:
        section, vdd, temperature, resistors, capacitors = CORNERS[corner]
        library = os.path.expandvars(LIBRARY)
        lines += [
            f".lib {library}/sky130.lib.spice {section}",
            f".include {library}/continuous/parameters_res_{resistors}.spice",
            f".include {library}/continuous/parameters_cap_{capacitors}.spice",
            f".param vdd={vdd}",
            f".options temp={temperature}",
        ]
    if include is not None:
        lines.append(f".include {include}")
    lines += [
        "",
        "* The stand-ins of fe_bias's outputs have a supply of their own, apart from each copy's",
        "Vbias bias_supply 0 {vdd}",
        "Vvcm vcm_reference 0 0.9",
        "",
    ]
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set noaskquit", *lines, ".endc", ".end", ""]


def gain_deck(include=None, corner=None):
    """Falling steps at x5 and x40 in the second pixel, and the same pixels without signal."""
    lines = header("Preamplifier gain and step response", include, corner)
    copies = (("x5", "x5", STEP_X5), ("pedestal5", "x5", 0.0), ("x40", "x40", STEP_X40), ("pedestal40", "x40", 0.0))
    for suffix, gain, step in copies:
        lines += source(suffix, steps=(0.0, step), gain=gain)
    waves = " ".join(f"v(in_{suffix}) v(reference_{suffix}) v(xdut_{suffix}.first_out) v(out_{suffix})"
                     for suffix, _, _ in copies)
    lines += control([
        f"tran 0.05n {2 * PIXEL * 1e9:g}n 0 0.05n",
        "linearize",
        f"wrdata preamp_gain.dat {waves}",
        "echo waveforms = 1",
    ])
    return "\n".join(lines)


def loop_deck(include=None, corner=None):
    """Closed-loop response of each stage, IN held by 1 GOhm for the operating point."""
    lines = header("Preamplifier stage bandwidths", include, corner)
    lines += source("x5", gain="x5", restore="open", hold=True, spike=False)
    lines += source("x40", gain="x40", restore="open", hold=True, spike=False)
    lines += control([
        "ac dec 50 10k 1G",
        "let first_x40 = (v(xdut_x40.first_out) - v(reference_x40)) / (v(in_x40) - v(reference_x40))",
        "let second_eight = (v(out_x40) - v(reference_x40)) / (v(xdut_x40.first_out) - v(reference_x40))",
        "let second_one = (v(out_x5) - v(reference_x5)) / (v(xdut_x5.first_out) - v(reference_x5))",
        "wrdata preamp_loop.dat mag(first_x40) mag(second_eight) mag(second_one)",
        "echo responses = 1",
    ])
    return "\n".join(lines)


def noise_deck(include=None, corner=None):
    """Output noise of OUT against the buffer's output and the gain from IN, at both gains."""
    lines = header("Preamplifier input noise", include, corner)
    lines += source("x5", gain="x5", restore="open", hold=True, spike=False)
    lines += source("x40", gain="x40", restore="open", hold=True, spike=False)
    sweep = "dec 40 1k 1G"
    body = []
    for copy in ("x5", "x40"):
        body += [
            f"noise v(out_{copy}, reference_{copy}) vccd_{copy} {sweep}",
            "setplot noise1" if copy == "x5" else "setplot noise3",
            f"let output_{copy} = onoise_spectrum",
            f"wrdata preamp_noise_output_{copy}.dat output_{copy}",
        ]
    body += [
        f"ac {sweep}",
        "let gain_x5 = mag((v(out_x5) - v(reference_x5)) / v(in_x5))",
        "let gain_x40 = mag((v(out_x40) - v(reference_x40)) / v(in_x40))",
        "wrdata preamp_noise_gain.dat gain_x5 gain_x40",
        "echo spectra = 1",
    ]
    lines += control(body)
    return "\n".join(lines)


def spike_deck(include=None, corner=None):
    """Two standard pixels with and without the spike at x40 and x5, each through a 30 MHz low-pass.

    The first pixel's restore takes up what the start leaves of the buffer's and the
    stages' offsets, so the bench compares the second pixel.
    """
    lines = header("Preamplifier reset spike residue", include, corner)
    copies = (("x40", "x40", True), ("flat40", "x40", False), ("x5", "x5", True), ("flat5", "x5", False))
    for suffix, gain, spike in copies:
        lines += source(suffix, steps=(0.0, 0.0), gain=gain, spike=spike)
        lines += low_pass(suffix)
    waves = " ".join(f"v(filtered_{suffix})" for suffix, _, _ in copies)
    lines += control([
        f"tran 0.05n {2 * PIXEL * 1e9:g}n 0 0.05n",
        "linearize",
        f"wrdata preamp_spike.dat {waves}",
        "echo waveforms = 1",
    ])
    return "\n".join(lines)


def low_pass(suffix):
    """A behavioural 30 MHz second-order Butterworth low-pass of OUT against the buffer's output."""
    omega = 2 * math.pi * FILTER_CORNER
    inductance = 1 / (omega ** 2 * FILTER_CAPACITANCE)
    resistance = math.sqrt(2 * inductance / FILTER_CAPACITANCE)
    return [
        f"Efilter_{suffix} drive_{suffix} 0 out_{suffix} reference_{suffix} 1",
        f"Rfilter_{suffix} drive_{suffix} series_{suffix} {resistance:.6g}",
        f"Lfilter_{suffix} series_{suffix} filtered_{suffix} {inductance:.6g}",
        f"Cfilter_{suffix} filtered_{suffix} 0 {FILTER_CAPACITANCE:g}",
    ]


def restore_deck(include=None, corner=None):
    """One pixel at x40 with the coupling capacitor 20 mV off its steady-state charge."""
    lines = header("Preamplifier DC restore", include, corner)
    lines += source("x40", gain="x40", start_error=RESTORE_OFFSET)
    lines += control([
        f"tran 0.05n {RESTORE_END * 1e9:g}n 0 0.05n",
        f"meas tran restore_in find v(in_x40) at={(RESTORE_END - PHASE_EDGE) * 1e9:g}n",
        f"meas tran restore_reference find v(reference_x40) at={(RESTORE_END - PHASE_EDGE) * 1e9:g}n",
        f"meas tran restore_start find v(in_x40) at={RESTORE_START * 1e9:g}n",
    ])
    return "\n".join(lines)


def buffer_deck(include=None, corner=None):
    """Output impedance of the VCM buffer at 1 kHz: an AC current into its output at each gain."""
    lines = header("VCM buffer output impedance", include, corner)
    for suffix, gain in (("x40", "x40"), ("x5", "x5")):
        lines += source(suffix, gain=gain, restore="open", hold=True, spike=False)
        lines.append(f"Iprobe_{suffix} 0 reference_{suffix} DC 0 AC 1")
    lines = [line.replace(" AC 1 PWL", " PWL") if line.startswith("Vccd_") else line for line in lines]
    lines += control([
        "ac lin 1 1k 1k",
        "let impedance_x40 = mag(v(reference_x40))",
        "let impedance_x5 = mag(v(reference_x5))",
        "print impedance_x40 impedance_x5",
    ])
    return "\n".join(lines)


def saturated_devices(gain):
    """(instance, model) of every device that must saturate at a gain, dummies and switches left out."""
    design = preamp.design(Tables(ROOT / "frontend" / "tables"))
    found = []
    for group in design.groups:
        if gain not in group.saturated:
            continue
        tie = group.nets.get("S")
        for index, (kind, model, nets, _, _) in enumerate(fe_preamp.devices(group), 1):
            if kind in ("nmos", "pmos") and nets[1] != tie:
                found.append((f"M{group.name}_{index}", model))
    return found


def operating_deck(include=None, corner=None):
    """Headroom of every device that must saturate, at each gain, and the block's supply power.

    The margins are read at the end of the restore, when every node has settled.
    """
    lines = header("Preamplifier headroom and power", include, corner)
    lines += source("x40", gain="x40")
    lines += source("x5", gain="x5")
    saves, measures = [], []
    for suffix in ("x40", "x5"):
        for instance, model in saturated_devices(suffix):
            device = f"@m.xdut_{suffix}.x{instance.lower()}.m{KIT}{model}"
            saves += [f"{device}[vds]", f"{device}[vdsat]"]
            name = f"{suffix}_{instance.lower()}"
            measures += [
                f"meas tran vds_{name} find {device}[vds] at={SETTLED * 1e9:g}n",
                f"meas tran vdsat_{name} find {device}[vdsat] at={SETTLED * 1e9:g}n",
            ]
    lines += control([
        "save all " + " ".join(saves),
        f"tran 0.1n {PIXEL * 1e9:g}n 0 0.1n",
        f"meas tran supply_x40 avg i(vdd_x40) from=0 to={PIXEL * 1e9:g}n",
        f"meas tran supply_x5 avg i(vdd_x5) from=0 to={PIXEL * 1e9:g}n",
        f"meas tran vdd_value find v(vdd_x40) at={SETTLED * 1e9:g}n",
        *measures,
    ])
    return "\n".join(lines)


def offset_deck(include=None, corner=None):
    """One pixel without signal at x40; the output against the buffer's at the signal sample."""
    lines = header("Preamplifier output offset", include, corner)
    lines += source("x40", gain="x40")
    lines += control([
        f"tran 0.1n {PIXEL * 1e9:g}n 0 0.1n",
        f"meas tran offset_out find v(out_x40) at={SIGNAL_SAMPLE * 1e9:g}n",
        f"meas tran offset_reference find v(reference_x40) at={SIGNAL_SAMPLE * 1e9:g}n",
    ])
    return "\n".join(lines)


def g40_deck(include=None, corner=None):
    """G40 switched after the first pixel's sample, against the same pixels at a fixed gain."""
    lines = header("Preamplifier gain switching", include, corner)
    switch = (SIGNAL_SAMPLE + PIXEL) / 2
    rising = f"PWL(0 0 {switch * 1e9:g}n 0 {(switch + PHASE_EDGE) * 1e9:g}n {{vdd}})"
    falling = f"PWL(0 {{vdd}} {switch * 1e9:g}n {{vdd}} {(switch + PHASE_EDGE) * 1e9:g}n 0)"
    copies = (("up", "x40", STEP_X40, rising), ("fixed40", "x40", STEP_X40, None),
              ("down", "x5", STEP_X5, falling), ("fixed5", "x5", STEP_X5, None))
    for suffix, gain, step, g40 in copies:
        lines += source(suffix, steps=(0.0, step), gain=gain, g40=g40)
    waves = " ".join(f"v(out_{suffix}) v(reference_{suffix})" for suffix, _, _, _ in copies)
    lines += control([
        f"tran 0.05n {2 * PIXEL * 1e9:g}n 0 0.05n",
        "linearize",
        f"wrdata preamp_g40.dat {waves}",
        "echo waveforms = 1",
    ])
    return "\n".join(lines)


DECKS = {"preamp_gain": gain_deck, "preamp_loop": loop_deck, "preamp_noise": noise_deck,
         "preamp_spike": spike_deck, "preamp_restore": restore_deck, "preamp_buffer": buffer_deck,
         "preamp_operating": operating_deck, "preamp_offset": offset_deck, "preamp_g40": g40_deck}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the preamplifier's bench decks.")
    parser.add_argument("folder", help="folder to write the decks to")
    parser.add_argument("--include", help="netlist to include, for a run outside signoff")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="corner, for a run outside signoff")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, write in DECKS.items():
        (folder / f"{name}.sp").write_text(write(options.include, options.corner))
        print(f"preamp deck: {folder / name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
