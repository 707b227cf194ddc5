"""Supply current and saturation margins of the OTA, on the schematic or the extracted netlist.

signoff runs this once per corner with its header and the cell's netlist. We flatten the cell,
add a read of VDS, VDSAT and the source-drain interchange flag of every transistor to the template
deck, run ngspice once and print the least VDS - VDSAT of each device group in mV.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from dhara import spice

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "ota" / "op.sp"
CELL = "ota"
INSTANCE = "xdut"
TIMEOUT = 300
TRANSISTOR = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)

# (drain net, gate net) of each group, as named inside the cell
GROUPS = {
    "pair": ("d2", "INP"),
    "pair_a": ("d1", "INN"),
    "cascode": ("o1", "casc"),
    "cascode_a": ("x", "casc"),
    "load": ("o1", "x"),
    "driver": ("OUT", "o1"),
    "tail": ("tail", "IBIAS"),
    "sink": ("OUT", "IBIAS"),
    "shift": ("casc", "pshift"),
    "shift_sink": ("pshift", "IBIAS"),
}

# Magic names every piece of a net NET__labelNxtM; the part before the first "__" is the schematic's.
PIECE = "__"



class OpError(Exception):
    """A netlist, header or simulation that the bench can't judge; the message says why."""


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def probe(self):
        return f"@n.{INSTANCE}.{self.path.lower()}.n{self.model.lower()}"

    @property
    def counted(self):
        # the decap and the shorted dummies have one net on both ends
        return self.drain.lower() != self.source.lower()

    def swapped(self):
        return replace(self, drain=self.source, source=self.drain)

    def describe(self):
        return (f"{self.path} ({self.model}): drain {self.drain}, gate {self.gate}, "
                f"source {self.source}, bulk {self.bulk}")


def read(path, what):
    if not path:
        raise OpError(f"no {what} given")
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OpError(f"can't read the {what} {path}: {error}") from None


def net(name):
    return name.split(PIECE, 1)[0]


def flatten(text, cell=CELL, source="netlist"):
    """Every kit transistor of the cell, with its instance path and its nets at the cell's level."""
    try:
        elements = spice.flatten(text, source, cell)
    except spice.NetlistError as error:
        raise OpError(str(error)) from None
    found = []
    for element in elements:
        if not TRANSISTOR.match(element.model):
            continue
        if len(element.nodes) != 4:
            raise OpError(f"{source} line {element.line}: {element.path} has {len(element.nodes)} nodes,"
                          f" a transistor has 4")
        found.append(Device(element.path, element.model, *(net(node) for node in element.nodes)))
    if not found:
        raise OpError(f"{source}: {cell} holds no transistor")
    return found


def devices(path, cell=CELL):
    found = flatten(read(path, "netlist"), cell, path)
    # The drain of an extracted device may be either end; it is settled after the simulation, so
    # here a group only needs a device with its gate and its drain net on either end.
    for group, (drain, gate) in GROUPS.items():
        if not any(device.gate.lower() == gate.lower() and drain.lower() in
                   (device.drain.lower(), device.source.lower()) for device in found):
            raise OpError(f"{path}: no device of group {group} (drain {drain}, gate {gate})")
    return found


def deck(template, header, netlist, found, cell=CELL):
    """The template with the header and the netlist included and a read of every transistor."""
    lines = template.splitlines()
    if not re.search(rf"^{INSTANCE}\s.*\s{cell}\s*$", template, re.M | re.I):
        raise OpError(f"the template has no {INSTANCE} instance of {cell}")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise OpError(f"the template needs exactly one .endc line, it has {len(ends)}")
    reads = []
    for index, device in enumerate(found):
        for item in ("vds", "vdss", "sdint"):
            reads.append(f"let {item}_{index} = {device.probe}[{item}]")
        reads.append(f"print vds_{index} vdss_{index} sdint_{index}")
    body = lines[1:ends[0]] + reads + lines[ends[0]:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(text, folder, timeout=TIMEOUT):
    """Run the deck in folder; returns ngspice's output."""
    folder = Path(folder)
    (folder / "op.sp").write_text(text)
    try:
        code, output = spice.ngspice(folder, "op.sp", timeout)
    except spice.SimulationError as error:
        raise OpError(str(error)) from None
    (folder / "op.log").write_text(output)
    if code != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise OpError(f"ngspice exited with {code} on {folder / 'op.sp'}:\n{tail}")
    return output


def printed(output):
    values = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        try:
            values[name] = float(text)
        except ValueError:
            continue
    return values


def number(values, name, what):
    if name not in values:
        raise OpError(f"{name} ({what}) is missing from ngspice's output")
    if not math.isfinite(values[name]):
        raise OpError(f"{name} ({what}) is {values[name]}")
    return values[name]


def readings(output, found):
    """(device with its drain where PSP found it, VDS - VDSAT in mV) of every transistor."""
    values = printed(output)
    result = []
    for index, device in enumerate(found):
        vds, vdss, side = (number(values, f"{item}_{index}", device.path) for item in ("vds", "vdss", "sdint"))
        # PSP reports VDS and VDSAT positive for PMOS and for a device drawn with its source and
        # drain the other way round; sdint is -1 for the latter.
        result.append((device.swapped() if side < 0 else device, (vds - vdss) * 1e3))
    return result


def figures(margins, idd_ua):
    """The printed figures and the device with the least margin."""
    counted = [(device, margin) for device, margin in margins if device.counted]
    if not counted:
        raise OpError("no transistor with its drain and source on different nets")
    worst = min(counted, key=lambda item: item[1])
    result = {"idd_ua": idd_ua, "sat_min_mv": worst[1]}
    for group, (drain, gate) in GROUPS.items():
        members = [margin for device, margin in margins
                   if (device.drain.lower(), device.gate.lower()) == (drain.lower(), gate.lower())]
        if not members:
            raise OpError(f"no device of group {group} (drain {drain}, gate {gate}) at the operating point")
        result[f"sat_{group}_mv"] = min(members)
    return result, worst[0]


def report(result, worst):
    lines = [f"{name} = {value:.4f}" for name, value in result.items()]
    return lines + [f"least margin: {worst.describe()}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the OTA's supply current and saturation margins.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist with the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd of the corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for ngspice")
    args = parser.parse_args(argv)
    try:
        if not args.dir or not Path(args.dir).is_dir():
            raise OpError(f"no run folder (--dir or SIGNOFF_DIR): {args.dir!r}")
        read(args.header, "header")
        found = devices(args.netlist, args.cell)
        text = deck(read(args.template, "template"), Path(args.header).resolve(),
                    Path(args.netlist).resolve(), found, args.cell)
        output = simulate(text, args.dir, args.timeout)
        idd_ua = number(printed(output), "idd_ua", "supply current")
        result, worst = figures(readings(output, found), idd_ua)
    except OpError as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result, worst)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
