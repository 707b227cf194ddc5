import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def schematic_devices(module):
    """Kit transistors of an Hdl21 module, counted by (model, w, l) in um."""
    devices = Counter()
    for instance in module.instances.values():
        params = instance.of.params
        model = instance.of.module.name
        devices[(model, round(float(params.w) * 1e6, 4), round(float(params.l) * 1e6, 4))] += 1
    return devices


def layout_devices(drawing):
    """Transistor PCells placed in a drawing, counted the same way."""
    devices = Counter()
    for instance in drawing.cell.each_inst():
        if not instance.is_pcell():
            continue
        values = instance.pcell_parameters_by_name()
        if "model" not in values:
            continue
        devices[(values["model"], round(float(values["w"].rstrip("u")), 4),
                 round(float(values["l"].rstrip("u")), 4))] += 1
    return devices


def labels(drawing, layers=("Metal1", "Metal2")):
    found = set()
    for layer in layers:
        for shape in drawing.cell.shapes(drawing.index(layer, "pin")).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def bench_at_tt(bench_path, subckt):
    """A bench deck at 1.2 V and tt with a schematic subcircuit, split before its .control block."""
    text = Path(bench_path).read_text().replace("{vdd}", "1.2")
    circuit, control = text.split(".control", 1)
    return circuit + ".lib cornerMOSlv.lib mos_tt\n" + subckt, ".control" + control


# tt with the typical passives, as signoff runs a bench at tt
TT_HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
"""


def ota_bench(bench_path, subckts, **params):
    """An OTA bench at tt and 1.2 V with its subcircuits and some .param values overridden, split
    before its .control block."""
    text = Path(bench_path).read_text().replace("$ROOT", str(ROOT)).replace("{vdd}", "1.2")
    for name, setting in params.items():
        text, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{setting}", text, count=1, flags=re.M)
        assert count == 1, name
    circuit, control = text.split(".control", 1)
    return circuit + TT_HEADER + subckts, ".control" + control


def sized_ota():
    """The sized OTA's schematic netlist, as dhara.build writes it."""
    from dhara.cells import common
    from dhara.ota import circuit, sizing
    return common.spice(circuit.netlist(sizing.size().params))


def ngspice(deck, folder):
    """Run a deck in batch mode on one thread with the kit's .spiceinit; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init.read_text())
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def stopped(text, folder):
    """Output of a deck that must end with a nonzero exit; ngspice() asserts a clean one."""
    with pytest.raises(AssertionError) as failure:
        ngspice(text, folder)
    return str(failure.value)


def figure(output, name):
    """A value that ngspice prints with padding, such as a device parameter."""
    match = re.search(rf"^{re.escape(name)}\s+=\s+(\S+)", output, re.M)
    assert match, f"{name} missing from ngspice output"
    return float(match.group(1))


def value(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    assert match, f"{name} missing from ngspice output"
    return float(match.group(1))


def patched_build(folder, patch):
    """Copy of the generators and the test grid with a fault patch applied and the grid built; returns the copy."""
    copy = Path(folder) / "tree"
    for part in ("dhara", "tests/cases"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "dhara.build", "--out", "build/primitives"], cwd=copy, check=True,
                   capture_output=True)
    return copy
