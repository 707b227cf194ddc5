"""Shared pieces of the primitive generators: names, parameter checks, netlist writing."""

import io
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

from dhara import pdk
from dhara.pdk import ParameterError, RULES

DEVICES = {"n": LV_NMOS, "p": LV_PMOS}


@dataclass(frozen=True)
class Grouping:
    """Devices grouped by the pin that a terminal (D or G of a transistor, T of a capacitor) reaches,
    for the centroid check.

    spread is the allowed distance, in database units, between the group centroids (reference
    "groups") or from each group centroid to the centre of the whole array, dummies included
    (reference "array")."""

    terminal: str
    pins: tuple
    spread: int = 1
    reference: str = "groups"


@dataclass(frozen=True)
class Ring:
    """A guard ring that a cell must hold, for the rings check.

    kind "p" is a ptap ring on the substrate and "n" an ntap ring in NWell. The ring carries
    the label net, and its hole holds exactly `devices` transistors. With tap the whole ring lies
    under the kit's marker of a ptap1 or ntap1 device, and without it no part of the ring does."""

    kind: str
    net: str
    devices: int
    tap: bool = False


@dataclass(frozen=True)
class Shield:
    """A plate on `layer` carrying `net` that must lie over every shape of `protects` on `under`."""

    net: str
    layer: str
    protects: str
    under: str


@dataclass(frozen=True)
class ShieldTrack:
    """A track on `layer` carrying `net`, for the rings check.

    The track must run between the gates inside the ring on `net` and the tracks of the `screens`
    nets on the same layer, across the whole x span of those gates."""

    net: str
    layer: str
    screens: tuple


def token(value):
    """Size for a cell name: 4 -> '4', 0.15 -> '0p15'."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def check_kit(kit):
    if kit != pdk.KIT:
        raise ParameterError(f"kit: only {pdk.KIT} is supported, got {kit!r}")


def check_type(kind):
    if kind not in DEVICES:
        raise ParameterError(f"type: must be 'n' or 'p', got {kind!r}")


def check_on_grid(name, value, step=0.01):
    if abs(value / step - round(value / step)) > 1e-6:
        raise ParameterError(f"{name}: {value} um is not a multiple of {step} um")


def check_length(name, value):
    """A size in um must be a real number; True would otherwise pass as 1 um."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: must be a length in um, got {value!r}")


def check_mos_size(width, length):
    check_length("w", width)
    check_length("l", length)
    if not width >= RULES["finger_width_min"]:
        raise ParameterError(
            f"w: finger width {width} um is below the kit minimum {RULES['finger_width_min']} um"
        )
    if not length >= RULES["gate_length_min"]:
        raise ParameterError(
            f"l: length {length} um is below the kit minimum {RULES['gate_length_min']} um"
        )
    # The PCell leaves out the diffusion contacts of a narrow finger off the 10 nm grid.
    check_on_grid("w", width)
    check_on_grid("l", length)


def check_count(name, value, minimum=1, even=False):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name}: must be a whole number, got {value!r}")
    if value < minimum:
        raise ParameterError(f"{name}: must be at least {minimum}, got {value}")
    if even and value % 2:
        raise ParameterError(f"{name}: must be even, got {value}")


def check_fingers(params, minimum=1, even=False):
    """Kit, device type, finger size and finger count of a parameter set with type, w, l and fingers."""
    check_kit(params.kit)
    check_type(params.type)
    check_mos_size(params.w, params.l)
    check_count("fingers", params.fingers, minimum=minimum, even=even)


def doubled(counts):
    """Unit counts of each group; with more than one odd count every count is doubled."""
    odd = sum(count % 2 for count in counts)
    return [2 * count for count in counts] if odd > 1 else list(counts)


def symmetric(names, counts):
    """Mirror-symmetric order of names, counts[i] of each; at most one count may be odd.

    Each half takes half of every group, spread by largest deficit, and the one odd group,
    if any, takes the middle."""
    halves = [count // 2 for count in counts]
    total = sum(halves)
    half, placed = [], [0] * len(names)
    for slot in range(total):
        deficit = [(slot + 1) * share / total - placed[index] for index, share in enumerate(halves)]
        pick = max(range(len(names)), key=lambda index: (deficit[index], -index))
        placed[pick] += 1
        half.append(names[pick])
    middle = [name for name, count in zip(names, counts) if count % 2]
    if len(middle) > 1:
        raise ParameterError(f"counts: {len(middle)} odd counts cannot share one middle")
    return half[::-1] + middle + half


def mos(kind, width, length):
    """One single-finger kit transistor, sized in um."""
    return DEVICES[kind](IhpMosParams(w=width * µ, l=length * µ, ng=1))


def row_module(params, ports, roles, nets, name=None):
    """Hdl21 module of a row of single-finger devices.

    nets maps each role but "dummy" to its (drain, gate) ports, or (drain, gate, source) where the
    source is not S, as Row.draw takes them; a dummy has every terminal on B. name(role, index) gives
    each device's instance name, by default mdumN for a dummy and m<role>N for the others."""
    module = h.Module(name=params.name)
    for port in ports:
        module.add(h.Inout(name=port))
    if name is None:
        name = lambda role, index: f"mdum{index}" if role == "dummy" else f"m{role.lower()}{index}"
    counts = {}
    for role in roles:
        device = mos(params.type, params.w, params.l)
        if role == "dummy":
            conns = dict(d=module.B, g=module.B, s=module.B, b=module.B)
        else:
            drain, gate, source = (*nets[role], "S")[:3]
            conns = dict(d=getattr(module, drain), g=getattr(module, gate), s=getattr(module, source), b=module.B)
        index = counts.get(role, 0)
        counts[role] = index + 1
        module.add(device(**conns), name=name(role, index))
    return module


def spice(module, extra=()):
    """Hdl21 module as a SPICE subcircuit, without the netlister's package banner.

    extra holds raw SPICE lines for elements that Hdl21 can't write, placed at the end of the
    module's own subcircuit, which the netlister writes last."""
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    lines = [line for line in buffer.getvalue().splitlines() if not line.startswith("* ")]
    if extra:
        end = max(index for index, line in enumerate(lines) if line.upper().startswith(".ENDS"))
        lines[end:end] = list(extra)
    return "\n".join(lines).strip() + "\n"


def write_views(name, netlist_text, drawing, out_dir):
    """Write NAME.spice and NAME.gds together, only after both were made."""
    out_dir = Path(out_dir)
    (out_dir / "netlist").mkdir(parents=True, exist_ok=True)
    spice_path = out_dir / "netlist" / f"{name}.spice"
    spice_path.write_text(f"* {name}: written by dhara.build from the cell's generator\n" + netlist_text)
    gds_path = drawing.write(out_dir / "gds" / f"{name}.gds")
    return spice_path, gds_path


def build(params, netlist, layout, out_dir):
    """Netlist and layout of one cell, written only when both succeed."""
    module = netlist(params)
    drawing = layout(params)
    return write_views(params.name, spice(module), drawing, out_dir)
