"""Miller-compensated two-stage OTA as an Hdl21 module, from the sized parameters."""

from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpResParams
from ihp_hdl21.primitives.primitives import RPPD

from dhara import pdk
from dhara.cells import caparray, cascode, common, diffpair, fingers, mirror
from dhara.cells.caparray import CapArrayParams
from dhara.cells.diffpair import DiffPairParams
from dhara.cells.mirror import MirrorParams

PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")


@dataclass(frozen=True)
class Devices:
    """A group of identical single-finger kit transistors, repeated `fingers` times."""

    type: str
    w: float
    l: float
    fingers: int

    def check(self, name):
        common.check_type(self.type)
        try:
            common.check_mos_size(self.w, self.l)
            common.check_count("fingers", self.fingers)
        except pdk.ParameterError as error:
            raise pdk.ParameterError(f"{name}.{error}") from None

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class OtaParams:
    """Every device of the OTA.

    The bias mirror's ratios are IBIAS's diode, the tail, the second-stage sink and the level
    shift. Each cascode side and the second stage are `Devices`. The cascodes' gate sits one
    diode (`shift`) above the pair's tail, fed by a PMOS mirror (`shift_source`) from the bias
    mirror's last output, so the pair's drains follow the tail over supply and temperature. The
    tail carries the shift current as well as the pair's. `decap` is a gate capacitor on the
    cascode gate, which the diode alone leaves at tens of kOhm. Cc is a one-group capacitor array,
    and Rz one rppd strip of width rz_w and length rz_l."""

    pair: DiffPairParams = field(default_factory=lambda: DiffPairParams("n", 6.0, 1.0, 8))
    cascode: Devices = Devices("n", 4.0, 0.5, 4)
    load: MirrorParams = field(default_factory=lambda: MirrorParams("p", 4.0, 1.0, (4, 4)))
    driver: Devices = Devices("p", 5.0, 0.5, 16)
    bias: MirrorParams = field(default_factory=lambda: MirrorParams("n", 2.0, 2.0, (2, 6, 28, 1)))
    shift: Devices = Devices("n", 0.5, 1.0, 1)
    shift_source: MirrorParams = field(default_factory=lambda: MirrorParams("p", 1.0, 1.0, (2, 2)))
    decap: Devices = Devices("n", 5.0, 3.0, 1)
    cc: CapArrayParams = field(default_factory=lambda: CapArrayParams((8,), 62.5))
    rz_w: float = 1.0
    rz_l: float = 18.0
    name: str = "ota"
    kit: str = pdk.KIT

    def check(self):
        common.check_kit(self.kit)
        for part, kind in (("pair", "n"), ("load", "p"), ("bias", "n"), ("shift_source", "p")):
            params = getattr(self, part)
            try:
                params.check()
            except pdk.ParameterError as error:
                raise pdk.ParameterError(f"{part}.{error}") from None
            if params.type != kind:
                raise pdk.ParameterError(f"{part}.type: must be '{kind}', got {params.type!r}")
        parts = [("cascode", self.cascode, "n"), ("driver", self.driver, "p"), ("shift", self.shift, "n"),
                 ("decap", self.decap, "n")]
        for part, devices, kind in parts:
            devices.check(part)
            if devices.type != kind:
                raise pdk.ParameterError(f"{part}.type: must be '{kind}', got {devices.type!r}")
        if len(self.load.ratios) != 2 or self.load.ratios[0] != self.load.ratios[1]:
            raise pdk.ParameterError(f"load.ratios: the load is a 1:1 mirror, got {self.load.ratios!r}")
        if len(self.bias.ratios) != 4:
            raise pdk.ParameterError(
                f"bias.ratios: need the diode, the tail, the sink and the shift, got {self.bias.ratios!r}")
        if len(self.shift_source.ratios) != 2:
            raise pdk.ParameterError(
                f"shift_source.ratios: need the input and one output, got {self.shift_source.ratios!r}")
        try:
            self.cc.check()
        except pdk.ParameterError as error:
            raise pdk.ParameterError(f"cc.{error}") from None
        if len(self.cc.counts) != 1:
            raise pdk.ParameterError(f"cc.counts: Cc is one group, got {self.cc.counts!r}")
        for name in ("rz_w", "rz_l"):
            value = getattr(self, name)
            common.check_length(name, value)
            if not value >= pdk.RULES["rppd_width_min"]:
                raise pdk.ParameterError(
                    f"{name}: {value} um is below the kit's rppd minimum {pdk.RULES['rppd_width_min']} um")
            common.check_on_grid(name, value)

def group(devices, kind=fingers.FingersParams):
    """The parameters of the project's cell that draws a group of devices."""
    return kind(devices.type, devices.w, devices.l, devices.fingers)


def netlist(params):
    params.check()
    m = h.Module(name=params.name)
    for port in PORTS:
        m.add(h.Inout(name=port))
    for net in ("tail", "d1", "d2", "x", "o1", "z", "casc", "pshift"):
        m.add(h.Signal(name=net))

    # input pair: side A (INN) feeds the load's diode, side B (INP) the first-stage output
    pair = diffpair.netlist(params.pair)
    m.add(pair(D1=m.d1, D2=m.d2, G1=m.INN, G2=m.INP, S=m.tail, B=m.VSS), name="xpair")

    # cascodes, a matched pair on one gate
    cascodes = cascode.netlist(group(params.cascode, cascode.CascodeParams))
    m.add(cascodes(D1=m.x, D2=m.o1, S1=m.d1, S2=m.d2, G=m.casc, B=m.VSS), name="xcas")

    load = mirror.netlist(params.load)
    m.add(load(IN=m.x, OUT1=m.o1, S=m.VDD, B=m.VDD), name="xload")

    # second stage
    driver = fingers.netlist(group(params.driver))
    m.add(driver(D=m.OUT, G=m.o1, S=m.VDD, B=m.VDD), name="xdrv")

    # bias mirror, with IBIAS into its input
    bias = mirror.netlist(params.bias)
    m.add(bias(IN=m.IBIAS, OUT1=m.tail, OUT2=m.OUT, OUT3=m.pshift, S=m.VSS, B=m.VSS), name="xbias")

    # cascode gate: one diode above the tail, so it follows the pair's source rather than VSS
    source = mirror.netlist(params.shift_source)
    m.add(source(IN=m.pshift, OUT1=m.casc, S=m.VDD, B=m.VDD), name="xshift")
    shift = fingers.netlist(group(params.shift))
    m.add(shift(D=m.casc, G=m.casc, S=m.tail, B=m.VSS), name="xlevel")
    decap = fingers.netlist(group(params.decap))
    m.add(decap(D=m.VSS, G=m.casc, S=m.VSS, B=m.VSS), name="xdecap")

    # Miller branch: OUT to Cc's bottom plates, Rz from Cc's top plates to the first-stage output
    cc = caparray.netlist(params.cc)
    m.add(cc(T1=m.z, B1=m.OUT, D=m.VSS), name="xcc")
    rz = RPPD(IhpResParams(w=params.rz_w * µ, l=params.rz_l * µ))
    m.add(rz(p=m.z, n=m.o1, b=m.VSS), name="rz")
    return m


def write(params, out_dir):
    """build/ota/netlist/NAME.spice; the layout is not drawn yet."""
    path = Path(out_dir) / "netlist" / f"{params.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {params.name}: written by dhara.build from dhara/ota/sizing.py\n" + common.spice(netlist(params)))
    return path
