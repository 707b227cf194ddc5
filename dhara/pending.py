"""Hold signoff/pending to the stretch rows of the last sign-off runs."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ("primitives", "ota", "integrator")

NOTE = re.compile(r"stretch row (?P<row>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                  r"(?P<schematic> on the schematic)?: (?P<text>.*)", re.S)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PendingError(Exception):
    pass


def read_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: cannot read it ({error})")
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        rows[parts[0]] = parts[1].strip()
    return rows


def stretch_rows(config_path, root):
    """Names of the stretch rows in a configuration and the files that it includes."""
    config_path = Path(config_path)
    try:
        data = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{config_path}: cannot read it ({error})")
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    names = [row["name"] for row in data.get("spec", []) if row.get("stretch")]
    for include in includes:
        names += stretch_rows(Path(root) / include, root)
    return names


def read_notes(report_path):
    """Status, figure text and figure of each stretch row in a report.json."""
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise PendingError(f"{report_path}: no report; run signoff first")
    except (OSError, json.JSONDecodeError) as error:
        raise PendingError(f"{report_path}: cannot read it ({error})")
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("notes"), list):
        raise PendingError(f"{report_path}: the report has no spec section with notes")

    found = {}
    for note in spec["notes"]:
        if not isinstance(note, str) or not note.startswith("stretch row"):
            continue
        match = NOTE.fullmatch(note)
        if not match:
            raise PendingError(f"{report_path}: cannot parse the note {note!r}")
        status, text = match["status"], match["text"]
        figure = None
        if status in ("met", "missed"):
            number = NUMBER.match(text)
            if not number:
                raise PendingError(f"{report_path}: no figure in the note {note!r}")
            figure = float(number.group())
        if match["row"] in found:
            raise PendingError(f"{report_path}: two notes for stretch row {match['row']}")
        found[match["row"]] = (status, text, figure)
    return found


def judge(design, rows, notes, pending):
    """Faults of signoff/pending against one design's stretch rows."""
    faults = []
    listed = {key.split(":", 2)[2]: reason for key, reason in pending.items()
              if key.startswith(f"stretch:{design}:")}
    unbuilt = [reason for key, reason in pending.items() if key.startswith("unbuilt:")]

    for row in listed:
        if row not in rows:
            faults.append(f"stretch:{design}:{row} is listed, but {design} has no stretch row {row}")

    for row in rows:
        if row not in notes:
            faults.append(f"{design}: the report gives no verdict for stretch row {row}")
            continue
        status, text, figure = notes[row]
        key = f"stretch:{design}:{row}"
        if status == "missed":
            if row not in listed:
                faults.append(f"{design}: stretch row {row} missed ({text}), but {key} is not listed")
            elif not any(re.search(rf"(?<![\d.]){re.escape(written)}(?!\d)", listed[row])
                         for written in {f"{figure:.3g}", f"{figure:#.3g}".rstrip(".")}):
                faults.append(f"{key}: the reason does not give the figure {figure:.3g} of the last run")
        elif row in listed:
            faults.append(f"{key} is listed, but the last run says {status}: {text}")
        elif status == "not measured":
            if not any(re.search(rf"(?<![\w.+-]){re.escape(row)}(?![\w+-])", reason) for reason in unbuilt):
                faults.append(f"{design}: stretch row {row} was not measured ({text}), and no unbuilt: row names it")
    return faults


def check(root=ROOT, designs=DESIGNS, pending_path=None, build=None):
    root = Path(root)
    pending = read_pending(pending_path or root / "signoff" / "pending")
    build = Path(build) if build else root / "build" / "signoff"
    faults = []
    for design in designs:
        try:
            rows = stretch_rows(root / "signoff" / f"{design}.toml", root)
            notes = read_notes(build / design / "report.json")
        except PendingError as error:
            faults.append(str(error))
            continue
        faults += judge(design, rows, notes, pending)
        for row in rows:
            if row in notes:
                status, text, _ = notes[row]
                print(f"{design}: stretch row {row}, {status}: {text.splitlines()[0]}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--pending")
    parser.add_argument("--build")
    parser.add_argument("designs", nargs="*", default=list(DESIGNS))
    args = parser.parse_args(argv)
    try:
        faults = check(args.root, args.designs, args.pending, args.build)
    except PendingError as error:
        faults = [str(error)]
    for fault in faults:
        print(f"FAIL {fault}")
    print("pending: stretch rows FAIL" if faults else "pending: stretch rows PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
