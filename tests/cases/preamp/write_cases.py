"""Preamplifier post script cases."""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from benches import preamp_deck as deck  # noqa: E402

RESET = deck.PIXEL + deck.RESET_SAMPLE
SAMPLE = deck.PIXEL + deck.SIGNAL_SAMPLE
STEP_TIME = deck.PIXEL + deck.SIGNAL_START
TIMES = [0.0, RESET - 5e-9, RESET, STEP_TIME, STEP_TIME + 4e-9, STEP_TIME + 10e-9, SAMPLE, 2 * deck.PIXEL]


def table(path, rows, comment):
    """Write rows of (x, [y, ...]) as wrdata does, each y beside its own x."""
    lines = [f"# {comment}"]
    for x, values in rows:
        lines.append(" ".join(f"{x:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def log(path, values, comment):
    """Write 'name = value' lines as ngspice prints them; the test copies the file to run.log."""
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"* {comment}\n" + "".join(f"{name} = {value}\n" for name, value in values))


def copy_waves(time, fall, gain, overshoot=0.0, first_gain=5.0, pedestal=0.0):
    """IN, the buffer's output, the x5 stage's output and OUT of one copy at one time."""
    reference = 0.9
    moved = 0.0 if time <= STEP_TIME else fall
    ring = overshoot if abs(time - (STEP_TIME + 10e-9)) < 1e-12 else 0.0
    signal_in = reference - moved
    first = reference + pedestal / 8 - first_gain * moved
    out = reference + pedestal - gain * moved * (1 + ring)
    return [signal_in, reference, first, out]


def gain_case(name, x5, x40, overshoot=0.0, comment=""):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = []
    for time in TIMES:
        values = copy_waves(time, deck.STEP_X5, x5, overshoot)
        values += copy_waves(time, 0.0, 5.0, pedestal=1e-3)
        values += copy_waves(time, deck.STEP_X40, x40)
        values += copy_waves(time, 0.0, 40.0, pedestal=-2e-3)
        rows.append((time, values))
    table(folder / "preamp_gain.dat", rows, comment)


def loop_case(name, corners, comment):
    """Three single-pole responses with these -3 dB frequencies in Hz, 10 kHz to 1 GHz."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = []
    for index in range(0, 251):
        frequency = 1e4 * 10 ** (index / 50)
        values = [gain / math.sqrt(1 + (frequency / corner) ** 2) for gain, corner in zip((5, 8, 1), corners)]
        rows.append((frequency, values))
    table(folder / "preamp_loop.dat", rows, comment)


def noise_case(name, density, comment, gains=(5.0, 40.0)):
    """Output noise of a given input density at both gains and the flat gain, 1 kHz to 1 GHz."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
    table(folder / "preamp_noise_gain.dat", [(f, list(gains)) for f in frequencies], comment)
    for label, gain in zip(("x5", "x40"), gains):
        table(folder / f"preamp_noise_output_{label}.dat", [(f, [density(f) * gain]) for f in frequencies], comment)


def main():
    gain_case("gain_inside", 5 * 1.019, 40 * 0.981, overshoot=0.099,
              comment="x5 +1.9 %, x40 -1.9 %, x5 overshoot 9.9 %: every figure inside its row")
    gain_case("gain_past_x5", 5 * 1.021, 40.0, comment="x5 +2.1 %, past the row's 2 %")
    gain_case("gain_past_x40", 5.0, 40 * 0.979, comment="x40 -2.1 %, past the row's -2 %")
    gain_case("gain_overshoot_past", 5.0, 40.0, overshoot=0.101, comment="x5 overshoot 10.1 %, past 10 %")
    gain_case("gain_reversed", 5.0, -40.0, comment="x40 of the wrong sign, -200 %")
    loop_case("loop_inside", (30.1e6, 40.5e6, 45e6), "x5 stage 30.1 MHz, x8 40.5 MHz, x1 45 MHz")
    loop_case("loop_past", (29.9e6, 40.5e6, 45e6), "x5 stage 29.9 MHz, past the row's 30 MHz")

    # White 10 nV/rtHz at IN, and the same white only below 1 MHz
    noise_case("noise_white", lambda f: 10e-9, "white 10 nV/rtHz at IN at both gains")
    noise_case("noise_band", lambda f: 10e-9 if f <= 1e6 else 1e-15,
               "10 nV/rtHz at IN up to 1 MHz, nothing above")
    noise_case("noise_flicker", lambda f: 10e-9 * math.sqrt(1 + 20e3 / f),
               "10 nV/rtHz white with a 1/f corner at 20 kHz in power, density twice the floor at 6.67 kHz")
    log(HERE / "restore_inside" / "ngspice.out", [("restore_in", 0.900099), ("restore_reference", 0.9),
                                              ("restore_start", 0.92)], "IN 99 uV off")
    log(HERE / "restore_past" / "ngspice.out", [("restore_in", 0.899899), ("restore_reference", 0.9),
                                            ("restore_start", 0.92)], "IN 101 uV off, past 100 uV")
    log(HERE / "restore_unstarted" / "ngspice.out", [("restore_in", 0.9), ("restore_reference", 0.9),
                                                 ("restore_start", 0.9005)], "IN did not start 20 mV off")
    log(HERE / "buffer_x40_worse" / "ngspice.out", [("impedance_x40", 5.0), ("impedance_x5", 1.0)],
        "x40 copy past 4.99 Ohm")
    log(HERE / "buffer_x5_worse" / "ngspice.out", [("impedance_x40", 1.0), ("impedance_x5", 5.0)],
        "x5 copy past 4.99 Ohm")
    log(HERE / "buffer_garbled" / "ngspice.out", [("impedance_x40", "1.0e"), ("impedance_x5", 1.0)], "garbled")
    operating = [("supply_x40", -1.0e-3), ("supply_x5", -1.2e-3), ("vdd_value", 1.8),
                 ("vds_x40_mfirst_input_2", 0.3), ("vdsat_x40_mfirst_input_2", 0.1),
                 ("vds_x40_msecond_tail_2", 0.2), ("vdsat_x40_msecond_tail_2", 0.1501),
                 ("vds_x5_mfirst_load_2", -0.5), ("vdsat_x5_mfirst_load_2", -0.2)]
    log(HERE / "operating_last" / "ngspice.out", operating, "tail 49.9 mV, listed after a device with more")
    log(HERE / "operating_first" / "ngspice.out", operating[:3] + operating[5:7] + operating[3:5] + operating[7:],
        "tail 49.9 mV, listed first")
    log(HERE / "operating_missing" / "ngspice.out", operating[:-1], "no Vdsat for the load")
    log(HERE / "offset" / "ngspice.out", [("offset_out", 0.95), ("offset_reference", 0.9)], "OUT 50 mV above")
    log(HERE / "offset_past" / "ngspice.out", [("offset_out", 0.7999), ("offset_reference", 0.9)],
        "OUT 100.1 mV below, past the row's -100 mV as a sample")

    # Filter outputs of the spike bench, and the G40 bench's outputs, at the samples
    spike_case("spike_past_x40", 0.301e-3, 0.0, "x40 residue 0.301 mV")
    spike_case("spike_past_x5", 0.0, -0.301e-3, "x5 residue -0.301 mV")
    g40_case("g40_past", 1.001e-3, -0.5e-3, "error after G40 rises 1.001 mV, after it falls -0.5 mV")


def spike_case(name, x40, x5, comment):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = []
    for time in (0.0, RESET - 1e-9, RESET + 1e-9, 2 * deck.PIXEL):
        rows.append((time, [0.01 + x40, 0.01, -0.02 + x5, -0.02]))
    table(folder / "preamp_spike.dat", rows, comment)


def g40_case(name, up, down, comment):
    """OUT and the buffer's output of the four copies, the switched ones off by up and down in the pixel."""
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = []
    for time in TIMES:
        signal = time > STEP_TIME
        fixed40 = 0.9 - (0.2 if signal else 0.0)
        fixed5 = 0.9 - (0.2 if signal else 0.0)
        rows.append((time, [fixed40 + (up if time <= STEP_TIME else 0.0), 0.9, fixed40, 0.9,
                            fixed5 + (down if time <= STEP_TIME else 0.0), 0.9, fixed5, 0.9]))
    table(folder / "preamp_g40.dat", rows, comment)
    print("cases: written")


if __name__ == "__main__":
    main()
