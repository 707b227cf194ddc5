"""Sizing of the Miller OTA from the integrator's specification and the kit's device table."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dhara import build, rst
from dhara.cells import common, diffpair
from dhara.cells.caparray import CapArrayParams
from dhara.cells.mirror import MirrorParams
from dhara.ota import devices
from dhara.ota.circuit import Devices, OtaParams
from dhara.theory import model

ROOT = Path(__file__).resolve().parent.parent.parent
SWITCH_CAPS = Path(__file__).with_name("switch_caps.toml")
OTA_INPUT = Path(__file__).with_name("ota_input.toml")
INPUT_RUNS = ROOT / "build" / "ota_input"
DOC = ROOT / "doc" / "ota_sizing.rst"
CORNERS = ("tt", "ss_hot", "ff_cold")

# rppd: typical sheet resistance, and the two heads of 35e-6 Ohm m each over the strip width
RPPD_SHEET = 260.0
RPPD_HEADS = 70.0
FINGER_MAX = 5.0

# an lv nmos's VGS at a given current rises by about 0.1 V per volt of VSB (ngspice at L = 1 um, the
# three corners, 10 and 15 uA), which the table at VSB = 0 leaves out
BODY = 0.1
# the corner whose saturation window sets the level shift
SHIFT_CORNER = "ss_hot"


class SpecError(ValueError):
    """A specification that the sizing can't use; the message begins with the parameter."""


@dataclass(frozen=True)
class Terminal:
    """One switch terminal on a node: `size` is a key of the switch capacitances, `state` on or off."""

    switch: str
    size: str
    state: str


@dataclass(frozen=True)
class Mode:
    """One switch state of the integrator, seen from the OTA.

    feedback names the capacitors from the virtual ground to VOUT, and sampled those from the
    virtual ground to a driven node. ground and output list the switch terminals on the virtual
    ground and on VOUT. Where the integrator must settle in this mode, settles is true."""

    name: str
    feedback: tuple
    sampled: tuple
    ground: tuple
    output: tuple
    settles: bool


ON_C1 = Terminal("C1 to the virtual ground (P2E)", "large", "on")
OFF_C1 = Terminal("C1 to the virtual ground (P2E)", "large", "off")
C1_VCM = Terminal("C1's right plate to VCM (P1E), through the closed P2E switch", "small", "off")
C3_TOP_OFF = Terminal("C3's top plate to the virtual ground", "large", "off")
C3_TOP_ON = Terminal("C3's top plate to the virtual ground", "large", "on")
C3_TOP_VCM = Terminal("C3's top-plate discharge, through the closed top-plate switch", "small", "off")
RESET_GROUND = Terminal("reset switch across C2, virtual-ground side", "small", "off")
RESET_OUTPUT = Terminal("reset switch across C2, output side", "small", "off")
C3_OUT_OFF = Terminal("C3's output-side switch", "large", "off")
C3_OUT_ON = Terminal("C3's output-side switch", "large", "on")
C3_OUT_VCM = Terminal("C3's output-side discharge, through the closed output-side switch", "small", "off")

MODES = (
    Mode("phase P, DAMP low", ("c2",), ("c1",),
         (ON_C1, C1_VCM, C3_TOP_OFF, RESET_GROUND), (C3_OUT_OFF, RESET_OUTPUT), True),
    Mode("phase P, DAMP high", ("c2", "c3"), ("c1",),
         (ON_C1, C1_VCM, C3_TOP_ON, C3_TOP_VCM, RESET_GROUND), (C3_OUT_ON, C3_OUT_VCM, RESET_OUTPUT), True),
    Mode("phase I", ("c2",), (),
         (OFF_C1, C3_TOP_OFF, RESET_GROUND), (C3_OUT_OFF, RESET_OUTPUT), False),
)


def read_switch_caps(path=SWITCH_CAPS):
    """{size: {"on": F, "off": F}} from the file that `--read-switches` writes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"switch_caps: can't read {path} ({error})") from None
    sizes = data.get("size")
    if not isinstance(sizes, dict) or not sizes:
        raise SpecError(f"switch_caps: {path} has no [size.NAME] tables")
    caps = {}
    for size, states in sizes.items():
        try:
            caps[size] = {state: float(states[f"{state}_ff"]) * 1e-15 for state in ("on", "off")}
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"switch_caps: size {size} in {path} needs numbers on_ff and off_ff") from None
    return caps


def read_ota_input(path=OTA_INPUT):
    """{"cin": F, "tail": A, "drain": V} from the file that `--read-input` writes."""
    try:
        data = tomllib.loads(Path(path).read_text())
        figures = {"cin": float(data["cin_ff"]) * 1e-15, "tail": float(data["tail_ua"]) * 1e-6,
                   "drain": float(data["drain_v"])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"ota_input: can't read {path} ({error})") from None
    except (KeyError, TypeError, ValueError):
        raise SpecError(f"ota_input: {path} needs numbers cin_ff, tail_ua and drain_v") from None
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise SpecError(f"ota_input: {path} holds a figure that is not a positive number")
    return figures


@dataclass(frozen=True)
class Spec:
    """What the integrator asks of the OTA, in SI units.

    wiring is the virtual ground's wiring, the OTA's input wiring included; ota_input the input
    pair's gate capacitance seen from the inverting input, from an operating point of the sized
    pair (`--read-input`). static_error and
    dynamic_error are the settling row's shares, and window the time the output has to settle."""

    vdd: float = 1.2
    vcm: float = 0.6
    cl: float = 1e-12
    c1: float = 0.5e-12
    c2: float = 1e-12
    c3: float = 0.5e-12
    wiring: float = 0.1e-12
    ota_input: float = field(default_factory=lambda: read_ota_input()["cin"])
    switch_caps: dict = field(default_factory=read_switch_caps)
    modes: tuple = MODES
    fs: float = 10e6
    window: float = 44e-9
    static_error: float = 5e-4
    dynamic_error: float = 3e-4
    ibias: float = 10e-6
    swing: tuple = (0.3, 0.9)

    def check(self):
        for name in ("vdd", "cl", "c1", "c2", "c3", "fs", "window", "static_error", "dynamic_error", "ibias"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SpecError(f"{name}: must be a positive number, got {value!r}")
        for name in ("wiring", "ota_input"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise SpecError(f"{name}: must be zero or more, got {value!r}")
        if not 0 < self.vcm < self.vdd:
            raise SpecError(f"vcm: must lie between 0 and vdd ({self.vdd} V), got {self.vcm!r}")
        if self.window > 0.5 / self.fs:
            raise SpecError(f"window: {self.window * 1e9:g} ns is longer than half the clock period "
                            f"({0.5e9 / self.fs:g} ns)")
        for name in ("static_error", "dynamic_error"):
            if not getattr(self, name) < 1:
                raise SpecError(f"{name}: must be a fraction below 1, got {getattr(self, name)!r}")
        low, high = self.swing
        if not 0 < low < self.vcm < high < self.vdd:
            raise SpecError(f"swing: must hold vcm inside the supply, got {self.swing!r}")
        if not any(mode.settles for mode in self.modes):
            raise SpecError("modes: no mode settles, so nothing sets the unity-gain frequency")
        for mode in self.modes:
            if not mode.feedback:
                raise SpecError(f"modes: {mode.name} has no feedback capacitor")
            for terminal in (*mode.ground, *mode.output):
                if terminal.size not in self.switch_caps or terminal.state not in ("on", "off"):
                    raise SpecError(f"switch_caps: no {terminal.state} figure for size {terminal.size!r} "
                                    f"({terminal.switch}, {mode.name})")
            for name in (*mode.feedback, *mode.sampled):
                if name not in ("c1", "c2", "c3"):
                    raise SpecError(f"modes: {mode.name} names an unknown capacitor {name!r}")


@dataclass(frozen=True)
class Loop:
    """One mode's feedback network: Cm at the virtual ground, K and CLef."""

    mode: Mode
    cm: float
    k: float
    clef: float
    feedback: float
    sampled: float
    output_switches: float


def loop(spec, mode):
    """Cm, K and CLef of one mode from the derived model (section 3.3.3), VOUT's switches counted in CL."""
    caps = spec.switch_caps
    cm = spec.wiring + spec.ota_input + sum(caps[t.size][t.state] for t in mode.ground)
    output = sum(caps[t.size][t.state] for t in mode.output)
    feedback = sum(getattr(spec, name) for name in mode.feedback)
    sampled = sum(getattr(spec, name) for name in mode.sampled)
    k = model.feedback_factor(feedback, sampled, cm)
    clef = model.effective_load(spec.cl + output, feedback, sampled, cm)
    return Loop(mode, cm, k, clef, feedback, sampled, output)


def dynamic_error_seen(spec, part):
    """The error that the exponential must reach, the dynamic error over the step factor of a step
    from rest (section 3.3.5), because VOUT first jumps against the step."""
    factor = model.step_factor(spec.cl + part.output_switches, part.feedback, part.sampled, part.cm)
    return model.error_seen(spec.dynamic_error, factor)


def required(spec):
    """(A0, fT, the mode that sets fT): A0 from the static error at the smallest settling K, and fT
    from the settling condition over the window, section 3.5.1 with the window as input."""
    spec.check()
    parts = [loop(spec, mode) for mode in spec.modes if mode.settles]
    gain = model.gain_required(min(part.k for part in parts), spec.static_error)
    needs = [(model.ft_required(part.k, dynamic_error_seen(spec, part), spec.window), part) for part in parts]
    ft, part = max(needs, key=lambda need: need[0])
    return gain, ft, part


@dataclass(frozen=True)
class Choices:
    """The design decisions, with the reasons in doc/ota.rst.

    margin raises the unity-gain frequency over what settling needs, because the load mirror's
    doublet and the Rz pole take part of the mid-band gain. phase is the two-pole phase margin
    that the ratio rule aims at before the zero adds its lead."""

    margin: float = 1.3
    phase: float = 65.0
    ratio: float = 8.0
    unit_cap: float = 62.5e-15
    zero_over_ft: float = 1.1
    rz_width: float = 1.0
    reference_units: int = 2
    cascode_l: float = 1.0
    cascode_gm_id: float = 15.0
    load_l: float = 0.75
    load_gm_id: float = 13.0
    driver_l: float = 0.25
    driver_gm_id: float = 21.0
    bias_l: float = 4.0
    bias_gm_id: float = 8.0
    shift_units: int = 1
    shift_l: float = 1.0
    drain_share: float = 0.6
    decap_w: float = 5.0
    decap_l: float = 3.0
    decap_fingers: int = 1


def at_density(device, corner, length, density):
    """Table figures of a device at a drain current per um of width, by interpolation along its curve."""
    rows = devices.table(devices.TABLE)[(device, corner, float(length))]
    ordered = sorted(rows, key=lambda row: row["id_w_ua"])
    densities = [row["id_w_ua"] for row in ordered]
    if not densities[0] <= density <= densities[-1]:
        raise SpecError(f"{device} at L = {length} um and {corner}: {density:.3g} uA/um is outside the table "
                        f"({densities[0]:.3g} to {densities[-1]:.3g})")
    return {name: float(np.interp(density, densities, [row[name] for row in ordered])) for name in devices.FIGURES}


def gm_id_for_vgs(device, corner, length, vgs):
    """gm/ID at which a device's |VGS| equals vgs."""
    rows = devices.table(devices.TABLE)[(device, corner, float(length))]
    ordered = sorted(rows, key=lambda row: row["vgs_v"])
    voltages = [row["vgs_v"] for row in ordered]
    if not voltages[0] <= vgs <= voltages[-1]:
        raise SpecError(f"{device} at L = {length} um and {corner}: no gm/ID gives |VGS| = {vgs:.3f} V")
    return float(np.interp(vgs, voltages, [row["gm_id"] for row in ordered]))


def fingers(width, most=FINGER_MAX, even=False):
    """(finger width on the 10 nm grid, count) for a total width, fingers of at most `most` um; with even
    the count is rounded up to an even one."""
    count = max(1, math.ceil(width / most - 1e-9))
    if even and count % 2:
        count += 1
    return max(0.15, round(width / count, 2)), count


def canonical_pair():
    grid = build.grid()
    name = tomllib.loads(build.GRID.read_text())["canonical"]["diffpair"]
    return next(params for params in grid["diffpair"] if params.name == name)


@dataclass(frozen=True)
class Sizing:
    spec: Spec
    choices: Choices
    loops: tuple
    gain: float
    ft: float
    ft_mode: str
    ft_design: float
    gm1: float
    gm2: float
    cc: float
    rz: float
    tail: float
    second: float
    params: OtaParams
    predicted: dict
    headroom: dict


def size(spec=None, choices=None, pair=None):
    spec = spec or Spec()
    choices = choices or Choices()
    pair = pair or canonical_pair()
    gain, ft, part = required(spec)
    loops = tuple(loop(spec, mode) for mode in spec.modes)
    clef_max = max(item.clef for item in loops)

    # compensation: gm2 from the second pole, gm1 from the ratio rule, Cc from wT = gm1 / Cc
    wt = 2 * math.pi * ft * choices.margin
    gm2 = wt * clef_max / math.tan(math.radians(90 - choices.phase))
    units = math.ceil(gm2 / choices.ratio / wt / choices.unit_cap - 1e-9)
    cc = units * choices.unit_cap
    gm1 = wt * cc
    rz = 1 / gm2 + 1 / (choices.zero_over_ft * wt * cc)

    # bias currents in whole units of the mirror, set at ss_hot, where gm/ID is lowest
    unit = spec.ibias / choices.reference_units
    pair_width = pair.w * pair.fingers
    side = _current_for_gm("nmos", "ss_hot", pair.l, pair_width, gm1)
    tail_units = math.ceil(2 * side / unit - 1e-9)
    # the mirror doubles every unit when more than one count is odd, so the tail and then the sink
    # round up by one unit where they would make a second odd count
    if _odd(choices.reference_units, tail_units + choices.shift_units, choices.shift_units) > 1:
        tail_units += 1
    shift = choices.shift_units * unit
    tail = tail_units * unit

    # the load sets the first stage's output level, and the driver copies its VSG at tt
    side = tail / 2
    load_point = devices.lookup("pmos", "tt", choices.load_l, choices.load_gm_id)
    load_w, load_count = fingers(side / (load_point["id_w_ua"] * 1e-6))
    driver_gm_id = choices.driver_gm_id or gm_id_for_vgs("pmos", "tt", choices.driver_l, load_point["vgs_v"])
    driver_density = devices.lookup("pmos", "tt", choices.driver_l, driver_gm_id)["id_w_ua"]
    second_gm_id = at_density("pmos", "ss_hot", choices.driver_l, driver_density)["gm_id"]
    sink_units = math.ceil(gm2 / second_gm_id / unit - 1e-9)
    if _odd(choices.reference_units, tail_units + choices.shift_units, sink_units, choices.shift_units) > 1:
        sink_units += 1
    second = sink_units * unit
    driver_w, driver_count = fingers(second / (driver_density * 1e-6))

    cascode_point = devices.lookup("nmos", "tt", choices.cascode_l, choices.cascode_gm_id)
    # the cascode pair is drawn ABBA, which needs an even count on each side
    cascode_w, cascode_count = fingers(side / (cascode_point["id_w_ua"] * 1e-6), even=True)
    bias_point = devices.lookup("nmos", "tt", choices.bias_l, choices.bias_gm_id)
    bias_w = round(unit / (bias_point["id_w_ua"] * 1e-6), 2)

    # cascode gate: one diode above the tail, sized to put the pair's drains at drain_share of the
    # window between the pair's saturation and the cascodes' at ss_hot, where it is narrowest
    densities = {"pair": side * 1e6 / pair_width, "cascode": side * 1e6 / (cascode_w * cascode_count),
                 "load": side * 1e6 / (load_w * load_count), "driver": driver_density}
    levels = {corner: _levels(spec, choices, pair.l, densities, corner) for corner in CORNERS}
    target = levels[SHIFT_CORNER]
    drain = target["drain low"] + choices.drain_share * (target["drain high"] - target["drain low"])
    shift_vgs = drain + target["cascode VGS"] + BODY * drain - (1 + BODY) * target["tail"]
    shift_gm_id = gm_id_for_vgs("nmos", SHIFT_CORNER, choices.shift_l, shift_vgs)
    shift_density = devices.lookup("nmos", SHIFT_CORNER, choices.shift_l, shift_gm_id)["id_w_ua"]
    shift_w, shift_count = fingers(shift / (shift_density * 1e-6))

    # where that diode puts the cascode gate and the drains at every corner
    for corner, level in levels.items():
        shift_vgs = at_density("nmos", corner, choices.shift_l, shift * 1e6 / (shift_w * shift_count))["vgs_v"]
        level["cascode gate"] = (1 + BODY) * level["tail"] + shift_vgs
        level["drain"] = (level["cascode gate"] - level.pop("cascode VGS")) / (1 + BODY)
    source_w = round(shift / 2 / (load_point["id_w_ua"] * 1e-6), 2)

    rz_length = round((rz - RPPD_HEADS / choices.rz_width) * choices.rz_width / RPPD_SHEET, 2)
    params = OtaParams(
        pair=pair,
        cascode=Devices("n", cascode_w, choices.cascode_l, cascode_count),
        load=MirrorParams("p", load_w, choices.load_l, (load_count, load_count)),
        driver=Devices("p", driver_w, choices.driver_l, driver_count),
        bias=MirrorParams("n", bias_w, choices.bias_l,
                          (choices.reference_units, tail_units + choices.shift_units, sink_units, choices.shift_units)),
        shift=Devices("n", shift_w, choices.shift_l, shift_count),
        shift_source=MirrorParams("p", source_w, choices.load_l, (2, 2)),
        decap=Devices("n", choices.decap_w, choices.decap_l, choices.decap_fingers),
        cc=CapArrayParams((units,), choices.unit_cap * 1e15),
        rz_w=choices.rz_width,
        rz_l=rz_length,
    )
    params.check()
    predicted = {corner: _predict(params, corner, tail, second) for corner in CORNERS}
    headroom = levels
    return Sizing(spec, choices, loops, gain, ft, part.mode.name, wt / (2 * math.pi), gm1, gm2, cc, rz, tail,
                  second, params, predicted, headroom)


def _odd(*counts):
    return sum(count % 2 for count in counts)


def _levels(spec, choices, pair_l, densities, corner):
    """The tail, the window of the pair's drains, X, O1 and the cascodes' VGS, from the table at one
    corner."""
    pair = at_density("nmos", corner, pair_l, densities["pair"])
    cascode = at_density("nmos", corner, choices.cascode_l, densities["cascode"])
    load = at_density("pmos", corner, choices.load_l, densities["load"])
    driver = at_density("pmos", corner, choices.driver_l, densities["driver"])
    tail = (spec.vcm - pair["vgs_v"]) / (1 + BODY)
    diode = spec.vdd - load["vgs_v"]
    first_out = spec.vdd - driver["vgs_v"]
    return {"tail": tail, "drain low": tail + pair["vdsat_v"],
            "drain high": min(diode, first_out) - cascode["vdsat_v"], "load diode (X)": diode,
            "first-stage output (O1)": first_out, "cascode VGS": cascode["vgs_v"]}


def _current_for_gm(device, corner, length, width, gm):
    """Drain current at which a device of the given width reaches gm."""
    rows = devices.table(devices.TABLE)[(device, corner, float(length))]
    currents = [row["id_w_ua"] * 1e-6 * width for row in rows]
    gms = [row["gm_id"] * current for row, current in zip(rows, currents)]
    order = np.argsort(gms)
    if not gms[order[0]] <= gm <= gms[order[-1]]:
        raise SpecError(f"gm1: {gm * 1e6:.0f} uS is out of reach of a {width:g} um {device} at L = {length} um")
    return float(np.interp(gm, np.array(gms)[order], np.array(currents)[order]))


def _predict(params, corner, tail, second):
    """gm, gds and the two stage gains at one corner, from the table at each device's current density."""
    side = tail / 2

    def point(device, length, current, width):
        figures = at_density(device, corner, length, current * 1e6 / width)
        gm = figures["gm_id"] * current
        return gm, gm / figures["gm_gds"], figures

    pair_width = params.pair.w * params.pair.fingers
    gm1, pair_gds, _ = point("nmos", params.pair.l, side, pair_width)
    cascode_gm, cascode_gds, _ = point("nmos", params.cascode.l, side, params.cascode.width)
    _, load_gds, load = point("pmos", params.load.l, side, params.load.w * params.load.ratios[0])
    gm2, driver_gds, _ = point("pmos", params.driver.l, second, params.driver.width)
    sink_count = params.bias.ratios[2]
    _, sink_gds, sink = point("nmos", params.bias.l, second, params.bias.w * sink_count)
    cascoded = pair_gds * cascode_gds / (cascode_gm + cascode_gds)
    first = gm1 / (load_gds + cascoded)
    stage2 = gm2 / (driver_gds + sink_gds)
    return {"gm1": gm1, "gm2": gm2, "first_db": 20 * math.log10(first), "second_db": 20 * math.log10(stage2),
            "gain_db": 20 * math.log10(first * stage2), "load_vsg": load["vgs_v"],
            "mirror_pole": load["ft_hz"] / 2, "sink_vdsat": sink["vdsat_v"]}


def read_switches(out=SWITCH_CAPS, jobs=2):
    """Run the switch capacitance bench at tt on the extracted cells and write its figures."""
    command = ["signoff", "sim", "signoff/primitives.toml", "switch_caps", "--corner", "tt", "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith("switch_caps tt:")), None)
    if result.returncode or line is None:
        raise SpecError(f"switch_caps: `{' '.join(command)}` failed:\n{result.stdout}{result.stderr}")
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    sizes = {"large": ("plain", "switch_wn36_wp72_l0p13_nodummy"),
             "small": ("small", "switch_wn12_wp24_l0p13_nodummy")}
    lines = [f"# generated by python -m dhara.ota.sizing --read-switches from `{' '.join(command)}`;",
             "# terminal capacitance at 0.6 V of the extracted switches without dummies, in fF", ""]
    for size, (key, cell) in sizes.items():
        try:
            on, off = float(figures[f"on_{key}_ff"]), float(figures[f"off_{key}_ff"])
        except KeyError:
            raise SpecError(f"switch_caps: the bench printed no on_{key}_ff or off_{key}_ff") from None
        lines += [f"[size.{size}]", f'cell = "{cell}"', f"on_ff = {on}", f"off_ff = {off}", ""]
    Path(out).write_text("\n".join(lines))
    return read_switch_caps(out)


# PSP operating-point figures of one finger: the intrinsic gate capacitance (to source, drain and
# bulk), its gate-source part, the two overlaps, and the gate and bulk transconductances
INPUT_FIGURES = ("cgg", "cgs", "cgsol", "cgdol", "gm", "gmb")


def _side_a(text):
    """Instance names of the pair's fingers with their gate on G1 (INN), from its SPICE subcircuit."""
    lines = text.splitlines()
    names = [line.strip() for line, nodes in zip(lines, lines[1:])
             if line.startswith("x") and nodes.startswith("+") and nodes.split()[2:3] == ["G1"]]
    if not names:
        raise SpecError("ota_input: the pair's netlist has no finger with its gate on G1")
    return names


def input_deck(pair, tail, drain, vcm):
    """The sized pair at tt: gates at VCM, the tail current from its source, both drains held at
    `drain`. An op gives each INN finger's capacitances, and an AC at 1 MHz the current that the
    INN source delivers, a second reading of the same capacitance."""
    text = common.spice(diffpair.netlist(pair))
    vectors = [[f"@n.xdut.{name}.nsg13_lv_nmos[{figure}]" for figure in INPUT_FIGURES] for name in _side_a(text)]
    lines = [f"* input capacitance of {pair.name} at tt, tail {tail * 1e6:g} uA, drains at {drain:.3f} V",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", text,
             f"vd1 d1 0 dc {drain:.4f}", f"vd2 d2 0 dc {drain:.4f}",
             f"vinn inn 0 dc {vcm:g} ac 1", f"vinp inp 0 dc {vcm:g}", f"itail s 0 dc {tail:.6g}",
             f"xdut d1 d2 inn inp s 0 {pair.name}",
             ".control", "op"]
    lines += [f"print {vector}" for finger in vectors for vector in finger]
    lines += ["ac lin 1 1meg 1meg", "let cin_ac = imag(-i(vinn)) / (2 * pi * 1e6)", "print cin_ac",
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def measure_input(pair, tail, drain, vcm, folder=INPUT_RUNS):
    """(op reading, AC reading) of the pair's input capacitance at INN, with INP held.

    With INP at AC ground and the tail a current source, the common source follows INN by
    s = gm / (2 (gm + gmb)), a little under half, so the gate-source capacitance and its overlap
    count 1 - s; the bulk is grounded and the drains, the cascodes' sources, move little, so the
    gate-drain and gate-bulk parts count whole."""
    deck, vectors = input_deck(pair, tail, drain, vcm)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "input.sp").write_text(deck)
    try:
        kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init.read_text())
    except (KeyError, OSError) as error:
        raise SpecError(f"ota_input: can't read the kit's .spiceinit ({error!r})") from None
    try:
        result = subprocess.run(["ngspice", "-b", "input.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpecError(f"ota_input: ngspice did not run ({error})") from None
    log = result.stdout + result.stderr
    (folder / "input.txt").write_text(log)
    if result.returncode != 0:
        raise SpecError(f"ota_input: ngspice exited {result.returncode}, see {folder / 'input.txt'}")
    return reduce_input(log, vectors)


def reduce_input(log, vectors):
    """The op reading from the printed figures of the INN fingers, and the AC reading cin_ac; every
    vector must be printed once, as a number."""
    printed = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, flags=re.M):
        try:
            printed.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise SpecError(f"ota_input: can't read {name} = {value}") from None

    def one(vector):
        found = printed.get(vector.lower(), [])
        if len(found) != 1 or not math.isfinite(found[0]):
            raise SpecError(f"ota_input: ngspice printed {vector} {len(found)} times, not once as a number")
        return found[0]

    fingers = [dict(zip(INPUT_FIGURES, map(one, finger))) for finger in vectors]
    if not fingers:
        raise SpecError("ota_input: no finger to read")
    gm = sum(finger["gm"] for finger in fingers)
    follow = gm / (2 * (gm + sum(finger["gmb"] for finger in fingers)))
    cin = sum(f["cgg"] + f["cgsol"] + f["cgdol"] - follow * (f["cgs"] + f["cgsol"]) for f in fingers)
    cin_ac = one("cin_ac")
    if not cin > 0 or not cin_ac > 0 or not 0 < follow < 0.5:
        raise SpecError(f"ota_input: the pair's input reads {cin:.3g} F (op), {cin_ac:.3g} F (AC) with the source "
                        f"following by {follow:.3g}; the capacitances must be positive and the share below half")
    return cin, cin_ac


def read_input(out=OTA_INPUT, rounds=4):
    """Size, read the sized pair's input capacitance, write it, and size again until the tail holds."""
    cin = None
    for _ in range(rounds):
        sizing = size(Spec() if cin is None else Spec(ota_input=cin))
        tail, drain = sizing.tail, sizing.headroom["tt"]["drain"]
        cin, cin_ac = measure_input(sizing.params.pair, tail, drain, sizing.spec.vcm)
        lines = ["# generated by python -m dhara.ota.sizing --read-input from an ngspice op of the sized pair at tt;",
                 "# cin_ff counts the INN fingers' gate-source capacitance and overlap by 1 - s, where the source",
                 "# follows INN by s = gm / (2 (gm + gmb)), and the rest whole;",
                 "# cin_ac_ff is the AC current at 1 MHz of the same deck; the tail and drain level it ran at",
                 "", f'pair = "{sizing.params.pair.name}"', f"tail_ua = {tail * 1e6:.6g}", f"drain_v = {drain:.4f}",
                 f"cin_ff = {cin * 1e15:.2f}", f"cin_ac_ff = {cin_ac * 1e15:.2f}", ""]
        Path(out).write_text("\n".join(lines))
        if math.isclose(size(Spec(ota_input=cin)).tail, tail):
            return read_ota_input(out)
    raise SpecError(f"ota_input: the tail current did not settle in {rounds} rounds of sizing and reading")


def render(sizing):
    """doc/ota_sizing.rst: the inputs and every number of one sizing."""
    spec, choices, params = sizing.spec, sizing.choices, sizing.params
    femto = lambda value: f"{value * 1e15:.1f}"
    lines = ["..", "   Generated by `python -m dhara.ota.sizing --doc doc/ota_sizing.rst` from dhara/ota/sizing.py,",
             "   dhara/ota/devices.csv and dhara/ota/switch_caps.toml. Do not edit; run it again.", "",
             "OTA sizing", "==========", "",
             "This page is generated by ``dhara/ota/sizing.py``. ``doc/ota.rst`` explains the steps.", "",
             "Inputs", "------", ""]
    lines += rst.table(["Input", "Value"], [
        ["VDD, VCM", f"{spec.vdd:g} V, {spec.vcm:g} V"],
        ["CL", f"{spec.cl * 1e12:g} pF"],
        ["C1, C2, C3", f"{spec.c1 * 1e12:g}, {spec.c2 * 1e12:g}, {spec.c3 * 1e12:g} pF"],
        ["wiring at the virtual ground", f"{femto(spec.wiring)} fF"],
        ["OTA input (op of the sized pair at tt)", f"{femto(spec.ota_input)} fF"],
        ["clock", f"{spec.fs / 1e6:g} MHz"],
        ["settling window", f"{spec.window * 1e9:g} ns"],
        ["static and dynamic error", f"{spec.static_error * 100:g} %, {spec.dynamic_error * 100:g} %"],
        ["IBIAS", f"{spec.ibias * 1e6:g} uA"],
        ["output swing", f"{spec.swing[0]:g} V to {spec.swing[1]:g} V"],
    ])
    lines += ["The switch capacitances come from ``signoff sim signoff/primitives.toml switch_caps --corner tt``",
              "on the extracted cells without dummies, at 0.6 V.", ""]
    lines += rst.table(["Size", "On (fF)", "Off (fF)"],
                    [[size, femto(caps["on"]), femto(caps["off"])] for size, caps in spec.switch_caps.items()])
    lines += ["Feedback in each mode", "---------------------", "",
              "K = Cf / (Cf + Cs + Cm) and CLef = CL + Cout + Cf (Cs + Cm) / (Cf + Cs + Cm), where Cf is the",
              "feedback capacitance, Cs the sampling capacitance, Cm the virtual ground's own and Cout the",
              "switches on VOUT.", ""]
    lines += rst.table(["Mode", "Cf (pF)", "Cs (pF)", "Cm (fF)", "Cout (fF)", "K", "CLef (pF)"],
                    [[item.mode.name, f"{item.feedback * 1e12:g}", f"{item.sampled * 1e12:g}", femto(item.cm),
                      femto(item.output_switches), f"{item.k:.4f}", f"{item.clef * 1e12:.4f}"]
                     for item in sizing.loops])
    for item in sizing.loops:
        terminals = [f"{t.switch} ({t.size}, {t.state})" for t in item.mode.ground]
        outputs = [f"{t.switch} ({t.size}, {t.state})" for t in item.mode.output]
        lines += [f"{item.mode.name}: at the virtual ground {'; '.join(terminals)}; at VOUT {'; '.join(outputs)}.", ""]
    lines += ["Requirements", "------------", ""]
    lines += rst.table(["Quantity", "Value"], [
        ["DC gain for the static error", f"{20 * math.log10(sizing.gain):.2f} dB ({sizing.gain:.0f})"],
        ["unity-gain frequency for settling", f"{sizing.ft / 1e6:.2f} MHz, set by {sizing.ft_mode}"],
        ["design unity-gain frequency", f"{sizing.ft_design / 1e6:.2f} MHz ({choices.margin:g} times)"],
    ])
    lines += ["Compensation", "------------", ""]
    lines += rst.table(["Quantity", "Value", "Rule"], [
        ["gm2", f"{sizing.gm2 * 1e3:.3f} mS", f"wT CLef / tan({90 - choices.phase:g} deg), largest CLef"],
        ["Cc", f"{sizing.cc * 1e12:.4f} pF ({params.cc.counts[0]} units of {choices.unit_cap * 1e15:g} fF)",
         f"gm2 / ({choices.ratio:g} wT), rounded up to whole units"],
        ["gm1", f"{sizing.gm1 * 1e6:.1f} uS", "wT Cc"],
        ["Rz", f"{sizing.rz:.0f} Ohm (rppd {params.rz_w:g} um by {params.rz_l:g} um)",
         f"1/gm2 + 1/({choices.zero_over_ft:g} wT Cc)"],
    ])
    unit = spec.ibias / choices.reference_units
    lines += ["Devices", "-------", "",
              f"Currents are whole units of {unit * 1e6:g} uA, IBIAS over the bias mirror's "
              f"{choices.reference_units} input units. The pair carries {sizing.tail * 1e6:g} uA, the level shift "
              f"{choices.shift_units * unit * 1e6:g} uA into the same tail, and the second stage "
              f"{sizing.second * 1e6:g} uA.", ""]
    rows = [
        ["input pair", params.pair.name, f"{params.pair.w:g}", f"{params.pair.fingers} per side", f"{params.pair.l:g}"],
        ["cascodes", "nmos", f"{params.cascode.w:g}", f"{params.cascode.fingers} per side", f"{params.cascode.l:g}"],
        ["load", params.load.name, f"{params.load.w:g}", f"{params.load.ratios[0]} per side", f"{params.load.l:g}"],
        ["second stage", "pmos", f"{params.driver.w:g}", f"{params.driver.fingers}", f"{params.driver.l:g}"],
        ["bias, tail and sink", params.bias.name, f"{params.bias.w:g}",
         " : ".join(str(count) for count in params.bias.ratios), f"{params.bias.l:g}"],
    ]
    rows += [["level shift", "nmos", f"{params.shift.w:g}", f"{params.shift.fingers}", f"{params.shift.l:g}"],
             ["shift source", params.shift_source.name, f"{params.shift_source.w:g}",
              " : ".join(str(count) for count in params.shift_source.ratios), f"{params.shift_source.l:g}"],
             ["cascode gate decoupling", "nmos", f"{params.decap.w:g}", f"{params.decap.fingers}", f"{params.decap.l:g}"]]
    lines += rst.table(["Group", "Cell or device", "Finger width (um)", "Fingers", "Length (um)"], rows)
    lines += [f"Levels from the table, with {BODY:g} V of VGS per volt of VSB. The pair's drains must lie between "
              f"the window's low and high ends. The level shift is sized at {SHIFT_CORNER}, where the window is "
              f"narrowest, and the drain and cascode gate rows are where it puts them at each corner.", ""]
    names = list(sizing.headroom["tt"])
    lines += rst.table(["Node", *(f"{corner} (V)" for corner in sizing.headroom)],
                    [[name, *(f"{levels[name]:.3f}" for levels in sizing.headroom.values())] for name in names])
    lines += ["Gain from the table", "-------------------", "",
              "Each device at its current density, at VDS 0.6 V, so these run a little above the simulated",
              "gain, which sees the real drain voltages.", ""]
    lines += rst.table(["Corner", "First stage (dB)", "Second stage (dB)", "Total (dB)", "Load mirror pole (MHz)"],
                    [[corner, f"{p['first_db']:.1f}", f"{p['second_db']:.1f}", f"{p['gain_db']:.1f}",
                      f"{p['mirror_pole'] / 1e6:.0f}"] for corner, p in sizing.predicted.items()])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA and print or write the result.")
    parser.add_argument("--doc", help="write the generated page here")
    parser.add_argument("--read-switches", action="store_true",
                        help="run the switch capacitance bench first and rewrite dhara/ota/switch_caps.toml")
    parser.add_argument("--read-input", action="store_true",
                        help="read the sized pair's input capacitance with ngspice and rewrite dhara/ota/ota_input.toml")
    args = parser.parse_args(argv)
    try:
        if args.read_switches:
            read_switches()
        if args.read_input:
            read_input()
        text = render(size())
    except SpecError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    rst.publish(text, args.doc, "sizing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
