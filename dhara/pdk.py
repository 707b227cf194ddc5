"""IHP SG13G2 layers, drawing rules and PCell access for the dhara generators."""

import atexit
import json
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001


class ParameterError(ValueError):
    """A generator parameter outside what the kit or the cell allows."""


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    drawing: int = 0
    pin: int | None = None
    text: int | None = None


LAYERS = {
    layer.name: layer
    for layer in (
        Layer("Activ", 1, 0, 2, 25),
        Layer("GatPoly", 5, 0, 2, 25),
        Layer("Cont", 6),
        Layer("nSD", 7),
        Layer("Metal1", 8, 0, 2, 25),
        Layer("Metal2", 10, 0, 2, 25),
        Layer("pSD", 14),
        Layer("Via1", 19),
        Layer("Via2", 29),
        Layer("Metal3", 30, 0, 2, 25),
        Layer("Via3", 49),
        Layer("Metal4", 50, 0, 2, 25),
        Layer("Via4", 66),
        Layer("Metal5", 67, 0, 2, 25),
        Layer("MIM", 36),
        Layer("Vmim", 129),
        Layer("TopVia1", 125),
        Layer("TopMetal1", 126, 0, 2, 25),
        Layer("TopVia2", 133),
        Layer("TopMetal2", 134, 0, 2, 25),
        Layer("NWell", 31, 0, 2, 25),
        Layer("nBuLay", 32),
        Layer("Substrate", 40, 0, None, 25),
        Layer("TEXT", 63),
    )
}

# kit tap device of each ring type, and the TEXT label that marks it, which is also the name of the
# device's second terminal in the kit's own netlists
TAP_DEVICES = {"p": ("ptap1", "sub!"), "n": ("ntap1", "well")}

# drawing rules, um
RULES = {
    "gate_length_min": 0.13,
    "finger_width_min": 0.15,
    "poly_space": 0.18,
    "poly_endcap": 0.18,
    "poly_to_activ": 0.07,
    "activ_space": 0.21,
    "cont_size": 0.16,
    "cont_space": 0.18,
    "cont_in_activ": 0.07,
    "cont_in_poly": 0.07,
    "poly_cont_to_activ": 0.14,
    "activ_cont_to_poly": 0.11,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_wide_width": 0.30,
    "m1_wide_run": 1.0,
    "m1_wide_space": 0.22,
    "m1_very_wide_width": 10.0,
    "m1_very_wide_run": 10.0,
    "m1_very_wide_space": 0.60,
    "m1_endcap": 0.05,
    "m1_area": 0.09,
    "via1_size": 0.19,
    "via1_space": 0.22,
    "via1_in_m1": 0.01,
    "via1_in_m1_end": 0.05,
    "m2_width": 0.20,
    "m2_space": 0.21,
    # the m2 wide-line rules hold for Metal2 to Metal5
    "m2_wide_width": 0.39,
    "m2_wide_run": 1.0,
    "m2_wide_space": 0.24,
    "m2_very_wide_width": 10.0,
    "m2_very_wide_run": 10.0,
    "m2_very_wide_space": 0.60,
    "via1_in_m2": 0.005,
    "via1_in_m2_end": 0.05,
    "m2_area": 0.144,
    "via2_size": 0.19,
    "via2_in_metal_end": 0.05,
    "psd_over_activ": 0.18,
    "nwell_over_pactiv": 0.31,
    "nwell_over_ntap": 0.24,
    "nwell_to_nactiv": 0.31,
    "nwell_to_ptap": 0.24,
    "tap_width": 1.0,
    "latchup_tie_distance": 20.0,
    "rppd_width_min": 0.50,
    "via4_size": 0.19,
    "via4_space": 0.22,
    "via4_in_metal_end": 0.05,
    "via4_to_mim": 0.81,
    "m5_space": 0.24,
    "mim_space": 0.60,
    "m5_over_mim": 0.60,
    "topvia1_size": 0.42,
    "topvia1_space": 0.42,
    "topvia1_in_m5": 0.10,
    "topvia1_in_tm1": 0.42,
    "tm1_width": 1.64,
    "tm1_space": 1.64,
    "topvia2_size": 0.90,
    "topvia2_space": 1.06,
    "topvia2_in_metal": 0.50,
    "tm2_width": 2.00,
    "tm2_space": 2.00,
    "tm2_wide_width": 5.0,
    "tm2_wide_run": 50.0,
    "tm2_wide_space": 5.0,
}

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
PCELLS = {"n": "nmos", "p": "pmos", "cap": "cmim"}


def pdk_root(kit=KIT):
    """Return the kit folder under $PDK_ROOT, refusing any other kit."""
    if kit != KIT:
        raise ParameterError(f"kit: only {KIT} is supported, got {kit!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("kit: PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise ParameterError(f"kit: {path} does not exist")
    return path


_library = None


def private_tempdir():
    """Point this process's temporary folder at a new folder of its own, removed at exit."""
    folder = tempfile.mkdtemp(prefix="dhara-")
    atexit.register(shutil.rmtree, folder, ignore_errors=True)
    tempfile.tempdir = folder
    return folder


def pcell_library():
    """Load the kit's SG13_dev PCell library into the plain klayout module."""
    global _library
    if _library is None:
        # The kit writes each preprocessed PCell module under one fixed name into the temporary
        # folder and deletes it after loading, so processes that share the folder break each other.
        private_tempdir()
        python = pdk_root() / "libs.tech" / "klayout" / "python"
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))
        import klayout.db  # noqa: F401
        import sg13g2_pycell_lib  # noqa: F401

        import klayout.db as db

        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise RuntimeError("SG13_dev PCell library did not register")
    return _library


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _si(text):
    text = str(text).strip()
    suffix = text[-1] if text and text[-1] in _SI and not text[-1].isdigit() else ""
    return float(text[:len(text) - len(suffix)]) * _SI[suffix]


def cmim_density():
    """Area (fF/um2) and perimeter (fF/um) capacitance of cap_cmim, from the kit's PCell tech file."""
    path = pdk_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    return _si(params["cmim_caspec"]) * 1e3, _si(params["cmim_cpspec"]) * 1e9


def grid(value):
    """Round a length in um to the 5 nm manufacturing grid."""
    return round(round(value / 0.005) * 0.005, 4)
