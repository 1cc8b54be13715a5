#!/usr/bin/env python3
"""The clock input of the routed wl_cal, as wl_cml2cmos sees it, as a SPICE subcircuit.

usage: clock_load.py NETLIST SPEF LIBERTY OUT

NETLIST is the flow's final Verilog netlist of wl_cal and SPEF its extracted
parasitics. The subcircuit wl_cal_clock (ports clk vdd vss) is the routed wire
of the clock port's net and the input capacitance, from LIBERTY, of every cell
pin on that net: the first cell of the clock tree, behind which the rest of the
tree loads the converter only through that cell. Both are capacitors to vss,
as a timing view holds them; a transistor copy of the kit's clock gate made
every macro bench about a tenth slower (doc/notes/converter-overshoot.md).
"""
import re
import sys
from pathlib import Path

CLOCK_PORT = "clk"
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "COUT", "SUM"}
SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}


class LoadError(Exception):
    pass


def net_name(text):
    """A Verilog net reference as SPEF names it: escapes dropped, bit selects kept."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    return text


def read_instances(text):
    """{instance: (cell, {pin: net})} of the kit cells in a flat Verilog netlist."""
    instances = {}
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: net_name(net) for pin, net in PIN.findall(body)}
        if not pins:
            raise LoadError(f"instance {name} of {cell} has no pins")
        instances[net_name(name)] = (cell, pins)
    if not instances:
        raise LoadError("the netlist has no sky130_fd_sc_hd instance")
    return instances


def read_spef_caps(text):
    """{net: total capacitance in farads} from the D_NET headers of a SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit[2].upper() not in UNITS:
        raise LoadError("the SPEF has no *C_UNIT that this script reads")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if block:
        for line in block[1].splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = net_name(words[1].replace("\\", ""))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            farads = float(value) * scale
        except ValueError:
            raise LoadError(f"D_NET {key}: '{value}' is not a capacitance") from None
        caps[names.get(key, net_name(key.replace("\\", "")))] = farads
    if not caps:
        raise LoadError("the SPEF has no D_NET")
    return caps


def read_pin_caps(text, cells):
    """{(cell, pin): capacitance in farads} of the input pins of the given cells, from a Liberty file."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*(\S+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit or unit[2].upper() not in UNITS:
        raise LoadError("the Liberty file has no capacitive_load_unit that this script reads")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    caps = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise LoadError(f"the Liberty file has no cell {cell}")
        end = text.find('\n    cell (', start + 1)
        body = text[start:end if end > 0 else len(text)]
        for pin, pin_body in re.findall(r'pin\s*\(\s*"(\w+)"\s*\)\s*\{(.*?)\n\s{8}\}', body, re.S):
            direction = re.search(r'direction\s*:\s*"?(\w+)"?', pin_body)
            value = re.search(r'\n\s*capacitance\s*:\s*([-0-9.eE]+)', pin_body)
            if direction and direction[1] == "input" and value:
                caps[(cell, pin)] = float(value[1]) * scale
    return caps


def clock_pins(instances, port=CLOCK_PORT):
    """(instance, cell, pin) of every cell input on the port's net, by instance and pin name."""
    found = [(name, cell, pin) for name, (cell, pins) in sorted(instances.items())
             for pin, net in sorted(pins.items()) if net == port and pin not in OUTPUT_PINS | SUPPLY_PINS]
    if not found:
        raise LoadError(f"no cell is driven by the port {port}")
    return found


def subcircuit(netlist_text, spef_text, liberty_text, source):
    instances = read_instances(netlist_text)
    wires = read_spef_caps(spef_text)
    loads = clock_pins(instances)
    if CLOCK_PORT not in wires:
        raise LoadError(f"the SPEF has no net {CLOCK_PORT}")
    pin_caps = read_pin_caps(liberty_text, {cell for _, cell, _ in loads})
    missing = [(cell, pin) for _, cell, pin in loads if (cell, pin) not in pin_caps]
    if missing:
        raise LoadError(f"no input capacitance for {missing[0][0]} pin {missing[0][1]}")

    lines = ["* Clock input of the routed wl_cal as wl_cml2cmos sees it. Generated by",
             f"* scripts/clock_load.py (make clock-load) from {source}; do not edit.",
             f".subckt wl_cal_clock {CLOCK_PORT} vdd vss",
             f"cwire {CLOCK_PORT} vss {wires[CLOCK_PORT] * 1e15:.3f}f $ routed wire of {CLOCK_PORT}"]
    for index, (name, cell, pin) in enumerate(loads):
        lines.append(f"c{index}{pin.lower()} {CLOCK_PORT} vss {pin_caps[(cell, pin)] * 1e15:.3f}f "
                     f"$ pin {pin} of {name} ({cell})")
    lines.append(".ends wl_cal_clock")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    netlist, spef, liberty, out = map(Path, argv[1:])
    try:
        for path in (netlist, spef, liberty):
            if not path.is_file():
                raise LoadError(f"no file {path}")
        text = subcircuit(netlist.read_text(), spef.read_text(), liberty.read_text(),
                          f"{netlist.name} and {spef.name} of make flow")
    except LoadError as error:
        print(f"clock_load: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
