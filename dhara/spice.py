"""Reading the project's SPICE netlists: the subcircuits, and a cell flattened to the devices it calls."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from dhara import pdk

GROUND = "0"

# a word, or a parameter with its value, which may be quoted or braced and have blanks round "="
TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]+)|\S+""")


class NetlistError(ValueError):
    """A netlist that can't be read or flattened; the message names the file and the line."""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    calls: tuple  # (line number, tokens) of each X line


@dataclass(frozen=True)
class Element:
    """A call of something the netlist does not define, a kit device, with its nets at the top.

    A port keeps the caller's net, and a net inside a subcircuit gets the instance path
    (xa.xb.net), so it stays apart between instances."""

    path: str
    model: str
    nodes: tuple
    line: int


def logical_lines(text, source="netlist"):
    """(line number, text) with comments and blank lines dropped and + continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source} line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse(text, source="netlist"):
    """Every subcircuit by lower-case name, and the X lines outside any subcircuit."""
    subckts, outside = {}, []
    current = None
    for number, line in logical_lines(text, source):
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{source} line {number}: .subckt inside .subckt {current[0]}")
            if len(tokens) < 2:
                raise NetlistError(f"{source} line {number}: a .subckt line without a name")
            if tokens[1].lower() in subckts:
                raise NetlistError(f"{source} line {number}: subcircuit {tokens[1]} is defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            current = (tokens[1], tuple(ports), [], number)
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{source} line {number}: {line!r} closes no subcircuit")
            subckts[current[0].lower()] = Subckt(current[0], current[1], tuple(current[2]))
            current = None
        elif keyword.startswith("x"):
            (current[2] if current else outside).append((number, tokens))
    if current:
        raise NetlistError(f"{source}: subcircuit {current[0]} from line {current[3]} has no .ends")
    return subckts, outside


def call(tokens, number, source="netlist"):
    """(name, nodes, called name) of an X line, whose parameters must all follow the called name."""
    words = [token for token in tokens if "=" not in token]
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if len(words) != first_parameter or len(words) < 3:
        raise NetlistError(f"{source} line {number}: can't read {' '.join(tokens)!r}")
    return words[0], tuple(words[1:-1]), words[-1]


def flatten(text, source="netlist", cell=None):
    """Every device that the cell calls, through any depth of subcircuits.

    Without a cell, each subcircuit that no other one calls is read as a top cell, with its nets as
    written, and so are the X lines outside any subcircuit."""
    subckts, outside = parse(text, source)
    if cell is not None:
        if cell.lower() not in subckts:
            raise NetlistError(f"{source}: no .subckt {cell}")
        tops, outside = [cell.lower()], []
    else:
        # a subcircuit that calls itself is still a top cell, so that the call is reported
        called = {target for name, subckt in subckts.items() for target in _callees(subckt, source) if target != name}
        called |= {call(tokens, number, source)[2].lower() for number, tokens in outside}
        tops = [name for name in subckts if name not in called]
        if subckts and not tops:
            raise NetlistError(f"{source}: every subcircuit is called by another one, so the calls loop")

    found = []

    def expand(calls, nets, prefix, chain):
        def net(node):
            return nets.get(node.lower(), node if node == GROUND or not prefix else f"{prefix}.{node}")

        for number, tokens in calls:
            name, nodes, target = call(tokens, number, source)
            path = f"{prefix}.{name}" if prefix else name
            outer = tuple(net(node) for node in nodes)
            inner = subckts.get(target.lower())
            if inner is None:
                found.append(Element(path, target, outer, number))
                continue
            if inner.name.lower() in chain:
                raise NetlistError(f"{source} line {number}: {path} calls {target} inside itself"
                                   f" ({' > '.join(chain + (inner.name.lower(),))})")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{source} line {number}: {path} gives {target} {len(nodes)} nodes, but it"
                                   f" has {len(inner.ports)} ports")
            expand(inner.calls, {port.lower(): node for port, node in zip(inner.ports, outer)}, path,
                   chain + (inner.name.lower(),))

    for name in tops:
        expand(subckts[name].calls, {}, "", (name,))
    expand(outside, {}, "", ())
    return found


def _callees(subckt, source):
    return {call(tokens, number, source)[2].lower() for number, tokens in subckt.calls}


class SimulationError(RuntimeError):
    """ngspice could not be started, or ran past its time."""


def ngspice(folder, deck, timeout):
    """Run a deck in its folder in batch mode, on one thread with the kit's .spiceinit; returns the exit
    code and the output."""
    folder = Path(folder)
    try:
        kit = (pdk.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    except (pdk.ParameterError, OSError) as error:
        raise SimulationError(f"no .spiceinit of the kit: {error}") from None
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit)
    environment = {**os.environ, "PDK": pdk.KIT}
    # signoff points ngspice at its own start-up file; ours sits in the run folder
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice took more than {timeout:g} s on {folder / deck}") from None
    except OSError as error:
        raise SimulationError(f"can't start ngspice: {error}") from None
    return done.returncode, done.stdout + done.stderr
