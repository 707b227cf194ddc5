import argparse
from pathlib import Path

from dhara import build

ROOT = Path(__file__).resolve().parent.parent.parent


def arguments(description, report, argv=None):
    """Command line of a grid check: the grid file, the built cells and the report."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--grid", default=str(build.GRID))
    parser.add_argument("--build", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--report", default=str(report))
    return parser.parse_args(argv)


def finish(check, lines, cells, failed, report):
    """Write the report, print its failures and verdict; returns the exit status."""
    lines.append(f"{check}: {cells} cells, {failed} failures: {'FAIL' if failed else 'PASS'}")
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if "FAIL" in line or line.startswith(f"{check}:")))
    return 1 if failed else 0
