"""Phase margins of the extracted OTA with the wiring capacitance of one net at a time taken out."""

import argparse
import csv
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from dhara import spice

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ota.toml"
CELL = "ota"
BENCHES = ("loopgain", "holdloop")
CORNERS = ("tt", "ss_hot", "ff_cold")
NONE = "none"
ALL = "all"
JOBS = 2
OUT = ROOT / "build" / "parasitics"
SIGNOFF_MINUTES = 30
NGSPICE_MINUTES = 10

COLUMNS = ("net", "corner", "removed_ff", "loopgain_pm_deg", "loopgain_change_deg",
           "holdloop_pm_deg", "holdloop_change_deg")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                           r"unable to open input file|no such command", re.I)


class StudyError(Exception):
    """A run or a netlist that the study can't use; the message says which and why."""


# netlist editing

def net_of(node):
    """Magic names the pieces of a net NET__labelNxtM; the net is the part before the double underscore."""
    return node.split("__", 1)[0]


def spice_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match[1]) * SCALE[match[2] and match[2].lower()]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


@dataclass(frozen=True)
class Capacitor:
    line: int
    name: str
    nets: tuple
    farads: float


def subcircuit(lines, cell):
    """Indices of the .subckt line of cell and of its .ends."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if not starts:
        raise StudyError(f"no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise StudyError(f".subckt {cell} is defined {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[index], re.I):
            return starts[0], index
    raise StudyError(f".subckt {cell} has no .ends")


def capacitors(lines, cell=CELL):
    start, end = subcircuit(lines, cell)
    found = []
    for index in range(start + 1, end):
        line = lines[index]
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        # a continued card would leave its tail behind after a removal, so take none
        continued = index + 1 < end and lines[index + 1].lstrip().startswith("+")
        try:
            if len(words) != 4 or continued:
                raise ValueError(line)
            farads = spice_value(words[3])
        except ValueError:
            raise StudyError(f"line {index + 1}: can't parse the capacitor {line.strip()!r} "
                             f"(expected 'Cname node node value')") from None
        found.append(Capacitor(index, words[0], (net_of(words[1]), net_of(words[2])), farads))
    return found


def wiring_nets(text, cell=CELL):
    """Every net of the cell that a capacitor touches, in the order of first mention."""
    nets = {}
    for capacitor in capacitors(text.splitlines(), cell):
        for net in capacitor.nets:
            nets.setdefault(net.casefold(), net)
    return list(nets.values())


def coupling(text, cell=CELL):
    """The capacitance between each pair of nets of the cell, in aF, as a comparable tuple."""
    pairs = {}
    for capacitor in capacitors(text.splitlines(), cell):
        key = tuple(sorted(net.casefold() for net in capacitor.nets))
        pairs[key] = pairs.get(key, 0.0) + capacitor.farads
    return tuple(sorted((key, round(farads * 1e18)) for key, farads in pairs.items()))


def remove(text, nets, cell=CELL):
    """The netlist without the capacitors of cell that touch any of nets, and their sum in farads.

    Nets are compared without case, as ngspice reads them. A net that no capacitor touches fails."""
    lines = text.splitlines(keepends=True)
    found = capacitors([line.rstrip("\r\n") for line in lines], cell)
    wanted = {net.casefold(): net for net in nets}
    touched = {net.casefold() for capacitor in found for net in capacitor.nets}
    if missing := [net for key, net in wanted.items() if key not in touched]:
        raise StudyError(f"no capacitor of .subckt {cell} touches {', '.join(missing)}")
    dropped = [capacitor for capacitor in found if {net.casefold() for net in capacitor.nets} & wanted.keys()]
    gone = {capacitor.line for capacitor in dropped}
    kept = "".join(line for index, line in enumerate(lines) if index not in gone)
    return kept, sum(capacitor.farads for capacitor in dropped)


# simulation

def ngspice(folder, deck="run.sp", minutes=NGSPICE_MINUTES):
    """Run a deck in its folder and check its log; returns the log."""
    folder = Path(folder)
    try:
        code, log = spice.ngspice(folder, deck, minutes * 60)
    except spice.SimulationError as error:
        raise StudyError(str(error)) from None
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if code != 0 or errors:
        cause = "; ".join(errors[:2]) or f"exit code {code}"
        raise StudyError(f"ngspice failed in {folder}: {cause}; see {folder / 'run.log'}")
    return log


def phase_margin(command, folder):
    """pm_deg as the bench's post prints it for the run in folder."""
    words = shlex.split(command) + ["--dir", str(folder)]
    try:
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"the post {command!r} did not run in {folder} ({error})") from None
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"the post failed in {folder}: {(done.stderr or done.stdout).strip()}")
    match = re.search(r"^pm_deg = (\S+)$", done.stdout, re.M)
    try:
        value = float(match[1]) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StudyError(f"the post printed no pm_deg in {folder}")
    return value


# signoff runs

def posts(config):
    """{bench: post command} of the loop benches in the signoff configuration."""
    try:
        entries = tomllib.loads((ROOT / config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read {config} ({error})") from None
    found = {entry.get("name"): entry.get("post") for entry in entries}
    if missing := [bench for bench in BENCHES if not found.get(bench)]:
        raise StudyError(f"{config} has no post for the bench {', '.join(missing)}")
    return {bench: found[bench] for bench in BENCHES}


def layout(config):
    try:
        cells = tomllib.loads((ROOT / config).read_text()).get("cell", [])
        path = next(ROOT / entry["layout"].format(cell=CELL) for entry in cells if entry.get("name") == CELL)
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError):
        raise StudyError(f"can't find the layout of {CELL} in {config}") from None
    if not path.is_file():
        raise StudyError(f"no layout at {path}")
    return path


def stamp(path):
    return time.strftime("%Y-%m-%d %H:%M:%S", time.localtime(path.stat().st_mtime))


def signoff_run(config, bench, corner, out):
    """One extracted signoff run of a bench at a corner; returns its run folder."""
    folder = out / "signoff" / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"{' '.join(command)} did not finish ({error})") from None
    text = done.stdout + done.stderr
    folder.parent.joinpath(f"{bench}_{corner}.log").write_text(text)
    # signoff sim also exits with 1 on a missed row, which still leaves a good run
    printed = re.search(rf"^{bench} {corner}: .*\bpm_deg=", done.stdout, re.M)
    if done.returncode not in (0, 1) or not printed:
        raise StudyError(f"{' '.join(command)} failed (exit code {done.returncode}): {text.strip()[-400:]}")
    run = folder / "spec" / bench / corner
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise StudyError(f"the signoff run left no {name} in {run}")
    return run


def load_netlist(run):
    try:
        return (Path(run) / "cells.spice").read_text()
    except OSError as error:
        raise StudyError(f"can't read the netlist of {run} ({error})") from None


def variant(run, nets, post, target):
    """Copy a signoff run folder without the capacitors on nets, simulate it and read pm_deg."""
    run, target = Path(run), Path(target)
    if not (run / "run.sp").is_file():
        raise StudyError(f"no run folder with a run.sp at {run}")
    text, farads = remove(load_netlist(run), nets)
    if target.exists():
        shutil.rmtree(target)
    # the copy must not hold the original's probe data, or a silent ngspice would pass on them
    shutil.copytree(run, target, ignore=shutil.ignore_patterns("probe_*", "*.log", "*.log.cmd"))
    (target / "cells.spice").write_text(text)
    deck = (target / "run.sp").read_text()
    (target / "run.sp").write_text(deck.replace(str(run.resolve()), str(target.resolve())))
    ngspice(target)
    return farads, phase_margin(post, target)


# results

@dataclass
class Row:
    net: str
    corner: str
    removed_ff: float
    pm: dict
    change: dict


def greatest_rise(rows, bench):
    """The row of a single net whose removal raised the bench's phase margin most."""
    single = [row for row in rows if row.net not in (NONE, ALL)]
    if not single:
        raise StudyError("no single net was run")
    return max(single, key=lambda row: row.change[bench])


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.net, row.corner, f"{row.removed_ff:.2f}",
                             f"{row.pm['loopgain']:.4g}", f"{row.change['loopgain']:+.2f}",
                             f"{row.pm['holdloop']:.4g}", f"{row.change['holdloop']:+.2f}"])


def table(rows, corners):
    lines = []
    for corner in corners:
        chosen = [row for row in rows if row.corner == corner]
        lines.append(f"{corner}: phase margin in deg with the wiring capacitors of one net removed")
        lines.append(f"  {'net':<18}{'removed fF':>11}{'phase P':>10}{'change':>9}{'phase I':>10}{'change':>9}")
        for row in chosen:
            lines.append(f"  {row.net:<18}{row.removed_ff:>11.1f}{row.pm['loopgain']:>10.2f}"
                         f"{row.change['loopgain']:>+9.2f}{row.pm['holdloop']:>10.2f}{row.change['holdloop']:>+9.2f}")
        for bench, phase in (("loopgain", "P"), ("holdloop", "I")):
            best = greatest_rise(chosen, bench)
            verb = "raised" if best.change[bench] > 0 else "lowered least"
            lines.append(f"  {corner}, phase {phase}: removing {best.net} {verb} the margin most "
                         f"({best.change[bench]:+.2f} deg)")
        lines.append("")
    return "\n".join(lines)


def run_all(pool, function, items):
    """{item: function(item)} over the pool; the first failure stops the rest."""
    futures = {pool.submit(function, item): item for item in items}
    return {futures[future]: future.result() for future in as_completed(futures)}


def study(config, corners, nets, jobs, out):
    post = posts(config)
    drawing = layout(config)
    written = drawing.stat().st_mtime_ns
    print(f"layout {drawing.relative_to(ROOT)} of {stamp(drawing)}", flush=True)
    pool = ThreadPoolExecutor(jobs)
    try:
        points = [(bench, corner) for corner in corners for bench in BENCHES]
        runs = run_all(pool, lambda point: signoff_run(config, *point, out), points)
        if drawing.stat().st_mtime_ns != written:
            raise StudyError(f"{drawing.relative_to(ROOT)} was rewritten at {stamp(drawing)}, while signoff "
                             "extracted it; run the study again")

        # Magic numbers the pieces of a net differently in every extraction, so the runs are compared
        # by the capacitance between each pair of nets
        summaries = {coupling(load_netlist(run)) for run in runs.values()}
        if len(summaries) != 1:
            raise StudyError(f"the runs hold different wiring capacitance in {CELL}; "
                             "was the layout rewritten meanwhile?")
        wiring = wiring_nets(load_netlist(runs[points[0]]))

        chosen = list(dict.fromkeys(nets)) if nets else wiring + [ALL]
        if NONE not in chosen:
            chosen.insert(0, NONE)
        known = {net.casefold() for net in wiring}
        if missing := [net for net in chosen if net not in (NONE, ALL) and net.casefold() not in known]:
            raise StudyError(f"no capacitor of .subckt {CELL} touches {', '.join(missing)}")
        removal = {NONE: [], ALL: wiring}

        def one(task):
            net, corner, bench = task
            return variant(runs[bench, corner], removal.get(net, [net]), post[bench],
                           out / "runs" / bench / corner / net)

        tasks = [(net, corner, bench) for corner in corners for net in chosen for bench in BENCHES]
        results = run_all(pool, one, tasks)
    finally:
        pool.shutdown(cancel_futures=True)

    rows = []
    for corner in corners:
        base = {bench: results[NONE, corner, bench][1] for bench in BENCHES}
        for net in chosen:
            pm = {bench: results[net, corner, bench][1] for bench in BENCHES}
            removed = results[net, corner, BENCHES[0]][0] * 1e15
            rows.append(Row(net, corner, removed, pm, {bench: pm[bench] - base[bench] for bench in BENCHES}))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--nets", nargs="+", help=f"nets of {CELL}, or {ALL} (default: every net with wiring "
                                                  f"capacitance and {ALL}); {NONE} always runs")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be 1 or more")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        rows = study(args.config, args.corners, args.nets, args.jobs, out)
        print(table(rows, args.corners))
    except StudyError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    write_csv(rows, out / "parasitics.csv")
    print(f"parasitics: {len(rows)} rows in {out / 'parasitics.csv'}, "
          f"{time.monotonic() - start:.0f} s with -j {args.jobs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
