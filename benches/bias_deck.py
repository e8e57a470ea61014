"""Bias block operating point deck writer."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from frontend.schematic import devices, netlist  # noqa: E402
from frontend.sizing import bias  # noqa: E402

NETLIST = ROOT / "build" / "frontend" / "fe_bias.spice"
CELL = "fe_bias"
PREAMP_NETLIST = ROOT / "build" / "frontend" / "fe_preamp.spice"
PREAMP_CELL = "fe_preamp"

# Load each preamplifier output with a copy of the reference input that takes it.
# That input is a diode stacked on a mirror unit's diode, at 1.21 V to 1.43 V over the
# corners and crossings in fe_preamp's own benches, so a load at half the supply would
# give the pfet outputs headroom that they never have.
RECEIVERS = {"PREAMP_FIRST": "first", "PREAMP_SECOND": "second", "VCM_BUFFER": "buffer"}
RECEIVING_GROUPS = ("reference", "cascode_bias")

# Level of the other outputs' loads as a fraction of the supply, near VCM at 1.8 V.
# Their blocks are not built yet.
LOAD = 0.5

# Current through the replica of the Delta VBE segment, in A
SEGMENT_CURRENT = 5e-6

# Temperature sweep of the reference current in C
SWEEP = (-50, 85, 5)
CURVE = (-50, -25, 0, 27, 50, 85)

# The reference current is the drain current of the core source above the resistor
REFERENCE = "core_sources_b"
INJECTOR = "startup_injector_device"
SEGMENT = "core_resistor_segment1"


class DeckError(Exception):
    pass


def probe(instance, device, value):
    """The ngspice vector of one operating-point value of a kit MOS device in an instance of the block."""
    return f"@m.{instance}.{device.instance.lower()}.msky130_fd_pr__{device.model}[{value}]"


def checked(parts):
    """The MOS devices whose saturation the bench checks: all but dummies and the start-up switches."""
    switches = tuple(f"{name}_" for name in bias.SWITCHES)
    return [part for part in parts if part.kind == "mos" and part.pins["G"] != part.pins["S"]
            and not part.name.startswith(switches)]


def named(parts, name):
    found = [part for part in parts if part.name == name]
    if len(found) != 1:
        raise DeckError(f"the netlist has {len(found)} devices named {name}")
    return found[0]


def segment(parts):
    """The resistor segment of the core string that carries Delta VBE."""
    found = named(parts, SEGMENT)
    if found.kind != "res":
        raise DeckError(f"{SEGMENT} is not a resistor")
    return found


def read(path):
    """Return (ports, parts) of the block's netlist, with the ports checked."""
    ports, parts = netlist.read(path, CELL)
    if tuple(ports) != bias.PORTS:
        raise DeckError(f"the netlist's ports {' '.join(ports)} are not the block's {' '.join(bias.PORTS)}")
    return ports, parts


def model_index(words):
    """The index of the kit model among the words of an instance line."""
    found = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
    if not found:
        raise DeckError(f"{words[0]} is not a kit device")
    return found[0]


def receivers(path):
    """Return {port: [words of each kit device]} of fe_preamp's reference inputs, from its netlist."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no netlist of {PREAMP_CELL}; run make schematics")

    # Collect the two groups of each input from the subcircuit
    found, inside = {port: [] for port in RECEIVERS}, False
    for _, line in netlist.logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == PREAMP_CELL:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            for port, stage in RECEIVERS.items():
                if words[0].lower().startswith(tuple(f"xm{stage}_{group}_" for group in RECEIVING_GROUPS)):
                    found[port].append(words)

    # Check that each input holds both groups and no net but its own
    for port, stage in RECEIVERS.items():
        names = " ".join(words[0].lower() for words in found[port])
        missing = [group for group in RECEIVING_GROUPS if f"xm{stage}_{group}_" not in names]
        if missing:
            raise DeckError(f"{path}: {PREAMP_CELL} has no {', '.join(f'{stage}_{group}' for group in missing)}")
        for words in found[port]:
            stray = set(words[1:model_index(words)]) - {port, f"{stage.upper()}_BIAS", "VSS"}
            if stray:
                raise DeckError(f"{path}: {words[0]} of {port}'s input reaches {' '.join(sorted(stray))}")
    return found


def receiver(node, port, devices):
    """A copy of one preamplifier reference input on node, through a 0 V source that gives its current."""
    nets = {port: f"{node}_input", f"{RECEIVERS[port].upper()}_BIAS": f"{node}_bias", "VSS": "0"}
    lines = [f"Vload_{node} {node} {node}_input 0"]
    for words in devices:
        model = model_index(words)
        lines.append(" ".join([f"{words[0]}_{node}"] + [nets[net] for net in words[1:model]] + words[model:]))
    return lines


def instance(name, supply, loads):
    """One instance of the block on its own supply node, with a load on every output.

    Each preamplifier output feeds a copy of its reference input, from loads.
    Every other source output drives a load that sinks its current to ground,
    and the sink output draws its current from one, each at half the supply.
    That load follows the supply, so that no output junction is forward biased
    while the supply ramps.
    """
    nodes = [supply, "0"] + [f"{output.port.lower()}_{name}" for output in bias.OUTPUTS]
    lines = [f"X{name} {' '.join(nodes)} {CELL}"]
    for output in bias.OUTPUTS:
        node = f"{output.port.lower()}_{name}"
        if output.port in RECEIVERS:
            lines += receiver(node, output.port, loads[output.port])
        else:
            lines.append(f"Eload_{node} {node} 0 {supply} 0 {LOAD:g}")
    return lines


def output_current(name, output):
    """The current of one output into or out of its load, positive in the output's own direction, in uA."""
    source = "vload" if output.port in RECEIVERS else "eload"
    sign = "" if output.direction == "source" else "-"
    return f"{sign}1e6 * i({source}_{output.port.lower()}_{name})"


def replica(parts, follow):
    """A replica of the Delta VBE segment with its foot on the same voltage as the core's, and its current."""
    resistor = segment(parts)
    return [
        f"Efoot segment_foot 0 {follow} 0 1",
        f"Isegment segment_foot segment_top {SEGMENT_CURRENT:g}",
        f"Xsegment segment_top segment_foot 0 sky130_fd_pr__{resistor.model} L={resistor.l:g} mult=1 m=1",
    ]


def deck(parts, loads, include=None, vdd=None):
    """The operating point deck for the block's devices."""
    reference, injector = named(parts, REFERENCE), named(parts, INJECTOR)
    devices_checked = checked(parts)
    lines = [
        "Operating point, currents and power of fe_bias",
        "",
        "* Each preamplifier output feeds a copy of fe_preamp's reference input, and",
        f"* every other output a load at {LOAD:g} of the supply. A replica of the core's",
        "* Delta VBE segment, its foot on the same voltage, gives R for the hand figure,",
        "* and the source Btemperature gives the temperature that the simulator uses.",
    ]
    lines += common.preamble(include, vdd)

    # Place the block, its supply, the replica and the temperature source
    lines += [""] + instance("dut", "vdd", loads) + ["Vsupply vdd 0 {vdd}"]
    lines += replica(parts, "xdut.emitter_eight") + ["Btemperature temperature 0 V=temper"]

    # Find the operating point and print the raw figures
    lines += common.control(10) + ["op"]
    values = [
        ("supply_v", "v(vdd)"),
        ("temperature_c", "v(temperature)"),
        ("supply_ua", "-1e6 * i(vsupply)"),
        ("segment_ohm", f"(v(segment_top) - v(segment_foot)) / {SEGMENT_CURRENT:g}"),
        ("reference_ua", f"1e6 * abs({probe('xdut', reference, 'id')})"),
        ("injector_ua", f"1e6 * abs({probe('xdut', injector, 'id')})"),
    ]
    for output in bias.OUTPUTS:
        values.append((f"output_ua_{output.port.lower()}", output_current("dut", output)))
    for output in bias.OUTPUTS:
        values.append((f"output_v_{output.port.lower()}", f"v({output.port.lower()}_dut)"))
    values.append(("checked_devices", f"{len(devices_checked)}"))
    for part in devices_checked:
        values.append((f"vds_mv_{part.name}", f"1e3 * abs({probe('xdut', part, 'vds')})"))
        values.append((f"vdsat_mv_{part.name}", f"1e3 * abs({probe('xdut', part, 'vdsat')})"))
    for name, expression in values:
        lines += [f"let {name} = {expression}", f"print {name}"]

    # Sweep the temperature and print the reference current along it
    lines += [f"save {probe('xdut', reference, 'id')}", f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              f"let curve = 1e6 * abs({probe('xdut', reference, 'id')})"]
    for temperature in CURVE:
        name = f"curve_ua_{'m' if temperature < 0 else ''}{abs(temperature)}"
        lines.append(f"meas dc {name} find curve at={temperature}")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def arguments_of(description, arguments):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", help="deck to write")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist of fe_bias")
    parser.add_argument("--preamp", default=str(PREAMP_NETLIST), help="netlist of fe_preamp, whose inputs load")
    parser.add_argument("--include", help="netlist to include, for a run outside signoff")
    parser.add_argument("--vdd", help="supply in V, for a run outside signoff")
    return parser.parse_args(arguments)


def write(name, writer, options):
    """Read the netlist, write one deck and return the exit status."""
    try:
        _, parts = read(options.netlist)
        text = writer(parts, receivers(options.preamp), options.include, options.vdd)
    except (netlist.NetlistError, devices.GroupError, DeckError) as problem:
        print(f"{name}: FAIL: {problem}")
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{name}: {output} from {options.netlist} and {options.preamp}")
    return 0


def main(arguments=None):
    options = arguments_of("Write the bias block's operating point deck from its netlist.", arguments)
    return write("bias deck", deck, options)


if __name__ == "__main__":
    sys.exit(main())
