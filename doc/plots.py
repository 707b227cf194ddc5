"""Writes doc/plots/ota_*.png, the OTA's Bode, PSRR and noise plots, from a sign-off run's spec folder."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

from matplotlib.figure import Figure  # noqa: E402
from matplotlib.ticker import EngFormatter, LogFormatter, LogLocator, MultipleLocator, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# the script runs as doc/plots.py, so the package beside doc/ is not on the path by itself
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dhara.ota.loop import LoopError, margins, middlebrook, read_raw  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue"}

# plot: bench folder, raw file and the vectors it must hold besides frequency
INPUTS = {
    "openloop": ("openloop", "openloop_ac", ("gain", "ugf")),
    "loop_low": ("loopgain", "probe_low", ("tv", "ti", "resonance_hz")),
    "loop_high": ("loopgain", "probe_high", ("tv", "ti", "resonance_hz")),
    "loop_hold": ("holdloop", "probe_hold", ("tv", "ti", "resonance_hz")),
    "psrr": ("psrr", "psrr_ac", ("adm", "avdd")),
    "noise": ("noise", "noise_spectrum", ("inoise", "onoise")),
}

LOOPS = {
    "loop_low": "Loop gain T, phase P with DAMP low",
    "loop_high": "Loop gain T, phase P with DAMP high",
    "loop_hold": "Loop gain T, phase I",
}

# PSRR and noise are read at 1 MHz, as the psrr and noise benches do
SPOT = 1e6

SIZE = (7.0, 5.6)
DPI = 100


class PlotError(Exception):
    """An input that can't be plotted; the message starts with the file."""


def read_inputs(spec):
    """{plot: {corner: curves}} for every plot, or PlotError on the first bad file."""
    spec = Path(spec)
    inputs = {}
    for plot, (bench, name, vectors) in INPUTS.items():
        inputs[plot] = {}
        for corner in CORNERS:
            path = spec / bench / corner / name
            try:
                _, data = read_raw(path)
            except LoopError as error:
                raise PlotError(str(error)) from None
            for vector in ("frequency", *vectors):
                if vector not in data:
                    raise PlotError(f"{path}: no vector {vector}")
            try:
                inputs[plot][corner] = REDUCE[plot](path, data)
            except LoopError as error:
                raise PlotError(f"{path}: {error}") from None
    return inputs


def _frequency(path, data):
    frequency = np.real(data["frequency"])
    if len(frequency) < 2 or not np.all(np.isfinite(frequency)) or frequency[0] <= 0 \
            or not np.all(np.diff(frequency) > 0):
        raise PlotError(f"{path}: the frequencies must be two or more, positive and rising")
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: vector {name} holds a value that is not finite")
    return frequency


def _nonzero(path, data, name):
    values = data[name]
    if np.any(values == 0):
        raise PlotError(f"{path}: vector {name} is zero at some frequency")
    return values


def _at(frequency, values, target):
    """values at target, interpolated in log frequency."""
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def _unity(frequency, gain_db):
    """The last 0 dB crossing going down.

    The openloop bench's meas interpolates linearly in frequency, not in its logarithm, so this
    does the same to give exactly the bench's ugf_hz."""
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(falls) == 0:
        return None
    i = falls[-1]
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    return frequency[i] + share * (frequency[i + 1] - frequency[i])


def _phase(values):
    return np.degrees(np.unwrap(np.angle(values)))


def reduce_openloop(path, data):
    frequency = _frequency(path, data)
    gain = _nonzero(path, data, "gain")
    loaded = _nonzero(path, data, "ugf")
    loaded_db = 20 * np.log10(np.abs(loaded))
    ugf = _unity(frequency, loaded_db)
    if ugf is None:
        raise PlotError(f"{path}: vector ugf never falls through 0 dB "
                        f"({loaded_db[0]:.1f} to {loaded_db[-1]:.1f} dB)")
    loaded_phase = _phase(loaded)
    return {"frequency": frequency, "gain_db": 20 * np.log10(np.abs(gain)), "phase_deg": _phase(gain),
            "loaded_db": loaded_db, "loaded_phase_deg": loaded_phase,
            "ugf_hz": ugf, "ugf_phase_deg": float(np.interp(ugf, frequency, loaded_phase))}


def reduce_loop(path, data):
    frequency = _frequency(path, data)
    loop = middlebrook(data["tv"], data["ti"])
    found = margins(frequency, loop, float(np.real(data["resonance_hz"][0])))
    return {"frequency": frequency, "gain_db": 20 * np.log10(np.abs(loop)), "phase_deg": _phase(loop),
            "margins": found}


def _spot(path, frequency):
    if not frequency[0] <= SPOT <= frequency[-1]:
        raise PlotError(f"{path}: the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                        f"misses {SPOT:.4g} Hz")


def reduce_psrr(path, data):
    frequency = _frequency(path, data)
    psrr_db = 20 * np.log10(np.abs(_nonzero(path, data, "adm")) / np.abs(_nonzero(path, data, "avdd")))
    _spot(path, frequency)
    return {"frequency": frequency, "psrr_db": psrr_db, "spot_db": _at(frequency, psrr_db, SPOT)}


def reduce_noise(path, data):
    frequency = _frequency(path, data)
    density = np.real(data["inoise"]) * 1e9
    if np.any(density <= 0):
        raise PlotError(f"{path}: vector inoise is not positive at some frequency")
    _spot(path, frequency)
    spot = 10 ** _at(frequency, np.log10(density), SPOT)
    return {"frequency": frequency, "inoise_nv": density, "spot_nv": spot}


REDUCE = {"openloop": reduce_openloop, "loop_low": reduce_loop, "loop_high": reduce_loop,
          "loop_hold": reduce_loop, "psrr": reduce_psrr, "noise": reduce_noise}


def _figure(rows, run):
    figure = Figure(figsize=SIZE, dpi=DPI)
    bottom = 0.13 if run else 0.1
    figure.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=bottom, hspace=0.08)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    for ax in axes:
        ax.set_xscale("log")
        ax.grid(True, which="major", color="0.85", linewidth=0.6)
        ax.grid(True, which="minor", color="0.93", linewidth=0.4)
    axes[-1].xaxis.set_major_locator(LogLocator(base=10, numticks=12))
    axes[-1].xaxis.set_major_formatter(EngFormatter(sep=""))
    axes[-1].xaxis.set_minor_formatter(NullFormatter())
    axes[-1].set_xlabel("Frequency (Hz)")
    if run:
        figure.text(0.01, 0.01, run, fontsize=7, color="0.4", ha="left", va="bottom")
    return figure, axes


def draw_openloop(corners, run=None):
    figure, (gain, phase) = _figure(2, run)
    for corner, item in corners.items():
        colour = COLOURS[corner]
        gain.plot(item["frequency"], item["gain_db"], color=colour, linewidth=1.4,
                  label=f"{corner}, UGF {item['ugf_hz'] / 1e6:.1f} MHz with CLef")
        gain.plot(item["frequency"], item["loaded_db"], color=colour, linewidth=0.9, linestyle="--")
        gain.plot(item["ugf_hz"], 0, marker="o", color=colour, markersize=5)
        phase.plot(item["frequency"], item["phase_deg"], color=colour, linewidth=1.4)
        phase.plot(item["frequency"], item["loaded_phase_deg"], color=colour, linewidth=0.9, linestyle="--")
        phase.plot(item["ugf_hz"], item["ugf_phase_deg"], marker="o", color=colour, markersize=5)
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.plot([], [], color="0.4", linewidth=1.4, label="OUT/INP, CL 1 pF")
    gain.plot([], [], color="0.4", linewidth=0.9, linestyle="--", label="OUT/INP, CLef")
    gain.set_title("Open-loop gain")
    gain.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.yaxis.set_major_locator(MultipleLocator(90))
    gain.legend(loc="lower left", fontsize=8)
    return figure


def draw_loop(corners, title, run=None):
    figure, (gain, phase) = _figure(2, run)
    for corner, item in corners.items():
        colour = COLOURS[corner]
        found = item["margins"]
        gain.plot(item["frequency"], item["gain_db"], color=colour, linewidth=1.4,
                  label=f"{corner}, PM {found.pm_deg:.1f} deg at {found.ugf_hz / 1e6:.1f} MHz")
        gain.plot(found.ugf_hz, 0, marker="o", color=colour, markersize=5)
        phase.plot(item["frequency"], item["phase_deg"], color=colour, linewidth=1.4)
        phase.plot(found.ugf_hz, found.pm_deg - 180, marker="o", color=colour, markersize=5)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_title(title)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.yaxis.set_major_locator(MultipleLocator(90))
    gain.legend(loc="lower left", fontsize=8)
    return figure


def _spot_traces(axes, corners, curve, spot, unit):
    """One trace per corner with its value at 1 MHz marked and named in the legend."""
    for corner, item in corners.items():
        colour = COLOURS[corner]
        axes.plot(item["frequency"], item[curve], color=colour, linewidth=1.4,
                  label=f"{corner}, {item[spot]:.1f} {unit} at 1 MHz")
        axes.plot(SPOT, item[spot], marker="o", color=colour, markersize=5)
    axes.axvline(SPOT, color="0.5", linewidth=0.8, linestyle=":")


def draw_psrr(corners, run=None):
    figure, (axes,) = _figure(1, run)
    _spot_traces(axes, corners, "psrr_db", "spot_db", "dB")
    axes.set_title("PSRR from VDD (differential gain over VDD gain)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(loc="lower left", fontsize=8)
    return figure


def draw_noise(corners, run=None):
    figure, (axes,) = _figure(1, run)
    _spot_traces(axes, corners, "inoise_nv", "spot_nv", "nV/\u221aHz")
    axes.set_yscale("log")

    # whole decades, so that a flat floor inside one decade still has labelled ticks around it
    values = np.concatenate([item["inoise_nv"] for item in corners.values()])
    low, high = np.floor(np.log10(values.min())), np.ceil(np.log10(values.max()))
    axes.set_ylim(10 ** low, 10 ** max(high, low + 1))
    axes.yaxis.set_major_formatter(LogFormatter())
    axes.yaxis.set_minor_formatter(LogFormatter(minor_thresholds=(2, 0.5)))
    axes.set_title("Input-referred noise")
    axes.set_ylabel("Noise density (nV/\u221aHz)")
    axes.legend(loc="best", fontsize=8)
    return figure


def draw(inputs, run=None):
    """{png name: Figure} for every plot."""
    figures = {"ota_openloop.png": draw_openloop(inputs["openloop"], run)}
    for plot, title in LOOPS.items():
        figures[f"ota_{plot}.png"] = draw_loop(inputs[plot], title, run)
    figures["ota_psrr.png"] = draw_psrr(inputs["psrr"], run)
    figures["ota_noise.png"] = draw_noise(inputs["noise"], run)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/ota/spec",
                        help="the spec folder of a sign-off run, holding BENCH/CORNER/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--run", help="caption naming the run, for example its commit")
    args = parser.parse_args(argv)

    # every input is read and every plot drawn before a file is written, so a bad input leaves the old plots alone
    try:
        inputs = read_inputs(args.spec)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    images = {}
    for name, figure in draw(inputs, args.run).items():
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
        images[name] = buffer.getvalue()

    args.out.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (args.out / name).write_bytes(data)
        print(f"{args.out / name}: {len(data) / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
