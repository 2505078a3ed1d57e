"""Numbers, paths and simple tables of the project's generated reStructuredText."""

import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fixed(value):
    """Three significant digits, in fixed notation from 0.001 up."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.2e}")
    if rounded == 0:
        return "0"
    if abs(rounded) < 1e-3:
        return f"{rounded:.2e}"
    decimals = max(2 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{decimals}f}"


def shown_path(text):
    """A path inside the repository as relative to its root, so that a page reads the same on every machine."""
    path = pathlib.Path(text)
    if path.is_absolute():
        try:
            return str(path.resolve().relative_to(ROOT))
        except ValueError:
            return text
    return text


def table(header, rows, title=None):
    """A simple table. header is a list of cells, each a list of lines, or None for no header."""
    header_lines = []
    if header:
        height = max(len(cell) for cell in header)
        header_lines = [[cell[line] if line < len(cell) else "" for cell in header] for line in range(height)]
    columns = len(header) if header else len(rows[0])
    widths = [max(len(line[column]) for line in header_lines + rows) for column in range(columns)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    lines = [rule, *map(line, header_lines), rule] if header else [rule]
    lines += [*map(line, rows), rule]
    if title:
        return [f".. table:: {title}", ""] + [f"   {text}" for text in lines]
    return lines
