"""Bias block start-up deck writer."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import bias_deck, common  # noqa: E402
from frontend.sizing import bias  # noqa: E402

# Supply ramps from 0 V, in s, and the instance of each
RAMPS = (("fast", 1e-6), ("slow", 100e-6))

# Time that the run goes on after the slowest supply arrives, in s
AFTER = 30e-6

# Time step of the written table, and the largest simulation step, in s
STEP = 20e-9

# Table that the post script reads, in the run's own folder
TABLE = "startup.txt"


def ramp_time(name):
    """The time at which an instance's supply arrives, in s; 0 for the zero-current run."""
    return dict(RAMPS).get(name, 0.0)


def deck(parts, loads, include=None, vdd=None):
    """The start-up deck: one instance for each ramp, and one from the zero-current state."""
    reference = bias_deck.named(parts, bias_deck.REFERENCE)
    names = [name for name, _ in RAMPS] + ["zero"]
    stop = max(time for _, time in RAMPS) + AFTER
    lines = [
        "Start-up of fe_bias",
        "",
        "* Two instances see the supply ramp from 0 V, and the third starts with the",
        "* supply already up and the block in its zero-current state. Each loads its",
        "* outputs as the operating point deck does. A replica of the core's Delta VBE",
        "* segment gives R for the hand figure.",
    ]
    lines += common.preamble(include, vdd)

    # Place the instances and their supplies
    for name in names:
        supply = f"vdd_{name}"
        lines += [""] + bias_deck.instance(name, supply, loads)
        if name == "zero":
            lines.append(f"V{supply} {supply} 0 {{vdd}}")
        else:
            lines.append(f"V{supply} {supply} 0 pwl(0 0 {ramp_time(name):g} {{vdd}})")
    lines += [""] + bias_deck.replica(parts, "xzero.emitter_eight")
    lines.append("Btemperature temperature 0 V=temper")

    # Hold the zero-current run's pfet gates and the start-up node at the supply
    lines.append("")
    lines += [f".ic v(xzero.{net.lower()})={{vdd}}" for net in bias.ZERO_STATE_HIGH]

    # Run the ramps and write the reference currents to a table
    probes = [bias_deck.probe(f"x{name}", reference, "id") for name in names]
    lines += common.control(10)
    lines.append("save " + " ".join(probes + ["v(segment_top)", "v(segment_foot)", "v(temperature)"]))
    lines.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
    lines.append(f"linearize {' '.join(probes)}")
    lines += [f"let reference_{name} = 1e6 * abs({each})" for name, each in zip(names, probes)]
    lines.append(f"wrdata {TABLE} " + " ".join(f"reference_{name}" for name in names))
    lines += [
        "setplot tran1",
        f"let segment_ohm = (v(segment_top)[length(v(segment_top)) - 1] - "
        f"v(segment_foot)[length(v(segment_foot)) - 1]) / {bias_deck.SEGMENT_CURRENT:g}",
        "print segment_ohm",
        "let temperature_c = v(temperature)[0]",
        "print temperature_c",
    ]
    for name in names:
        lines += [f"let supply_arrives_us_{name} = {ramp_time(name) * 1e6:g}", f"print supply_arrives_us_{name}"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = bias_deck.arguments_of("Write the bias block's start-up deck from its netlist.", arguments)
    return bias_deck.write("bias start-up deck", deck, options)


if __name__ == "__main__":
    sys.exit(main())
