import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
# The loop files are probe files that the loop benches wrote, cut to every seventh point. The others
# come from the linear model in responses.sp.
SPEC = Path(__file__).resolve().parent / "cases" / "plots" / "spec"
PNG = b"\x89PNG\r\n\x1a\n"


def load_script():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_script()

NAMES = [f"ota_{plot}.png" for plot in plots.INPUTS]


def input_path(spec, plot, corner):
    bench, name, _ = plots.INPUTS[plot]
    return spec / bench / corner / name


def run(spec, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--spec", str(spec), "--out", str(out), *extra],
                          capture_output=True, text=True, timeout=120)


def copy(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    return spec


def fails_on(result, out, path):
    assert result.returncode != 0
    assert str(path) in result.stderr and "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def judged(spec, tmp_path, path, fails, message):
    """Run the script on a changed tree; it must fail on `path` with `message`, or pass."""
    out = tmp_path / "plots"
    result = run(spec, out)
    if fails:
        fails_on(result, out, path)
        assert message in result.stderr
    else:
        assert result.returncode == 0, result.stderr


def point(path, index):
    """{vector: value} at one point of an ASCII raw file, read without the script's reader."""
    head, _, body = path.read_text().partition("Values:\n")
    lines = head.splitlines()
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:]]
    tokens = body.split()
    row = tokens[index * (len(names) + 1):(index + 1) * (len(names) + 1)]
    assert row[0] == str(index)
    return {name: complex(*map(float, token.split(","))) for name, token in zip(names, row[1:])}


def rewrite(path, points=None, **vectors):
    """The raw file again with some vectors replaced, or cut to its first points."""
    head, _, _ = path.read_text().partition("Values:\n")
    _, data = plots.read_raw(path)
    data.update(vectors)
    count = len(data["frequency"]) if points is None else points
    complex_data = "Flags: complex" in head
    head = head.replace(f"No. Points: {len(data['frequency'])}", f"No. Points: {count}")

    def number(value):
        return f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value.real:.15e}"

    body = []
    for index in range(count):
        row = [number(values[index]) for values in data.values()]
        body += [f" {index}\t{row[0]}", *(f"\t{value}" for value in row[1:]), ""]
    path.write_text(head + "Values:\n" + "\n".join(body) + "\n")


def plotted(spec, plot, corner):
    return plots.read_inputs(spec)[plot][corner]


# plots written

def test_every_plot_is_a_small_png(tmp_path):
    out = tmp_path / "plots"
    result = run(SPEC, out, "--run", "e73c7b9")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(NAMES)
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data[:8] == PNG
        assert struct.unpack(">II", data[16:24]) == (700, 560)
        assert 10_000 < len(data) < 150_000


def test_caption_only_when_asked():
    inputs = plots.read_inputs(SPEC)
    for figure in plots.draw(inputs).values():
        assert figure.texts == []
    for figure in plots.draw(inputs, run="abc1234").values():
        assert [text.get_text() for text in figure.texts] == ["abc1234"]


# what is drawn

def test_plotted_loop_gain_is_the_double_injection():
    path = input_path(SPEC, "loop_high", "ss_hot")
    values = point(path, 10)
    tv, ti = values["tv"], values["ti"]
    loop = (tv * ti - 1) / (tv + ti + 2)

    figure = plots.draw(plots.read_inputs(SPEC))["ota_loop_high.png"]
    [line] = [line for line in figure.axes[0].get_lines() if line.get_label().startswith("ss_hot,")]
    assert line.get_xdata()[10] == pytest.approx(values["frequency"].real, rel=1e-12)
    assert line.get_ydata()[10] == pytest.approx(20 * np.log10(abs(loop)), abs=1e-9)
    assert "PM 73.3 deg at 33.2 MHz" in line.get_label()


def test_unity_gain_point_is_read_as_the_bench_reads_it():
    path = input_path(SPEC, "openloop", "ff_cold")
    points = [point(path, index) for index in range(28)]
    frequency = [item["frequency"].real for item in points]
    gain_db = [20 * np.log10(abs(item["ugf"])) for item in points]
    # meas interpolates linearly in frequency
    [i] = [i for i in range(27) if gain_db[i] >= 0 > gain_db[i + 1]]
    expected = frequency[i] + gain_db[i] / (gain_db[i] - gain_db[i + 1]) * (frequency[i + 1] - frequency[i])

    assert plots.read_inputs(SPEC)["openloop"]["ff_cold"]["ugf_hz"] == pytest.approx(expected, rel=1e-12)
    figure = plots.draw(plots.read_inputs(SPEC))["ota_openloop.png"]
    [line] = [line for line in figure.axes[0].get_lines() if line.get_label().startswith("ff_cold,")]
    assert f"UGF {expected / 1e6:.1f} MHz" in line.get_label()


def test_psrr_at_one_megahertz_is_the_ratio_there():
    path = input_path(SPEC, "psrr", "tt")
    # the fixture's sweep runs at three points a decade from 1 Hz, so point 18 is 1 MHz
    values = point(path, 18)
    assert values["frequency"].real == pytest.approx(1e6, rel=1e-9)
    expected = 20 * np.log10(abs(values["adm"]) / abs(values["avdd"]))
    figure = plots.draw(plots.read_inputs(SPEC))["ota_psrr.png"]
    [line] = [line for line in figure.axes[0].get_lines() if line.get_label().startswith("tt,")]
    assert line.get_ydata()[18] == pytest.approx(expected, abs=1e-9)
    assert f"{expected:.1f} dB at 1 MHz" in line.get_label()


def test_noise_is_drawn_in_nanovolts():
    path = input_path(SPEC, "noise", "ff_cold")
    first, spot = point(path, 0)["inoise"].real, point(path, 18)["inoise"].real
    figure = plots.draw(plots.read_inputs(SPEC))["ota_noise.png"]
    [line] = [line for line in figure.axes[0].get_lines() if line.get_label().startswith("ff_cold,")]
    assert line.get_ydata()[0] == pytest.approx(first * 1e9, rel=1e-12)
    assert f"{spot * 1e9:.1f} nV/\u221aHz at 1 MHz" in line.get_label()


# bad inputs and limits

@pytest.mark.parametrize("plot, corner", [("openloop", "tt"), ("loop_low", "ss_hot"), ("loop_high", "ff_cold"),
                                          ("loop_hold", "tt"), ("psrr", "ss_hot"), ("noise", "ff_cold")])
def test_missing_input_fails_and_writes_nothing(tmp_path, plot, corner):
    spec = copy(tmp_path)
    path = input_path(spec, plot, corner)
    path.unlink()
    out = tmp_path / "plots"
    fails_on(run(spec, out), out, path)


@pytest.mark.parametrize("plot, vector", [("openloop", "ugf"), ("loop_high", "ti"), ("loop_hold", "resonance_hz"),
                                          ("psrr", "avdd"), ("noise", "inoise")])
def test_raw_file_without_its_vector_fails(tmp_path, plot, vector):
    spec = copy(tmp_path)
    path = input_path(spec, plot, "ss_hot")
    path.write_text(path.read_text().replace(f"\t{vector}\t", f"\t{vector}_renamed\t"))
    out = tmp_path / "plots"
    result = run(spec, out)
    fails_on(result, out, path)
    assert f"no vector {vector}" in result.stderr


@pytest.mark.parametrize("damage", [
    lambda text: "not a raw file\n",
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: text[:len(text) // 2] + "\n",
    lambda text: text.replace("e+0", "x+0", 1),
], ids=["text", "empty", "cut", "cut_at_line", "bad_number"])
@pytest.mark.parametrize("plot", ["loop_low", "psrr"])
def test_garbled_file_fails(tmp_path, plot, damage):
    spec = copy(tmp_path)
    path = input_path(spec, plot, "ff_cold")
    path.write_text(damage(path.read_text()))
    out = tmp_path / "plots"
    fails_on(run(spec, out), out, path)


def test_old_plots_stay_when_an_input_is_bad(tmp_path):
    spec = copy(tmp_path)
    out = tmp_path / "plots"
    out.mkdir()
    (out / "ota_openloop.png").write_bytes(b"old")
    path = input_path(spec, "noise", "tt")
    path.write_text("garbled\n")
    result = run(spec, out)
    assert result.returncode != 0 and str(path) in result.stderr
    assert [item.name for item in out.iterdir()] == ["ota_openloop.png"]
    assert (out / "ota_openloop.png").read_bytes() == b"old"


@pytest.mark.parametrize("floor, fails", [(1.001, True), (0.999, False)])
def test_gain_must_fall_through_unity(tmp_path, floor, fails):
    spec = copy(tmp_path)
    path = input_path(spec, "openloop", "tt")
    _, data = plots.read_raw(path)
    # the ugf copy falls all the way, so its last point is its least
    rewrite(path, ugf=data["ugf"] * floor / abs(data["ugf"][-1]))
    judged(spec, tmp_path, path, fails, "never falls through 0 dB")
    if not fails:
        assert plotted(spec, "openloop", "tt")["ugf_hz"] > 0.9e9


@pytest.mark.parametrize("points, fails", [(18, True), (19, False)])
@pytest.mark.parametrize("plot", ["psrr", "noise"])
def test_sweep_must_reach_one_megahertz(tmp_path, plot, points, fails):
    spec = copy(tmp_path)
    path = input_path(spec, plot, "ss_hot")
    rewrite(path, points=points)
    judged(spec, tmp_path, path, fails, "misses 1e+06 Hz")


def test_noise_that_is_not_positive_fails(tmp_path):
    spec = copy(tmp_path)
    path = input_path(spec, "noise", "tt")
    _, data = plots.read_raw(path)
    inoise = data["inoise"].copy()
    inoise[5] = 0
    rewrite(path, inoise=inoise)
    out = tmp_path / "plots"
    result = run(spec, out)
    fails_on(result, out, path)
    assert "inoise is not positive" in result.stderr


def test_loop_without_a_margin_fails(tmp_path):
    spec = copy(tmp_path)
    path = input_path(spec, "loop_low", "tt")
    _, data = plots.read_raw(path)
    # with a huge Ti the double injection gives T = Tv, here a flat 20 dB
    rewrite(path, tv=np.full_like(data["tv"], 10), ti=np.full_like(data["ti"], 1e12))
    out = tmp_path / "plots"
    result = run(spec, out)
    fails_on(result, out, path)
    assert "no 0 dB crossing" in result.stderr
