"""Helpers of the generated RST pages."""

from pathlib import Path


def table(header, rows, widths=None):
    """An RST list-table, as a list of lines."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def publish(text, path, tool):
    """Write a page where a path is given, or print it."""
    if path:
        Path(path).write_text(text)
        print(f"{tool}: wrote {path}")
    else:
        print(text)
