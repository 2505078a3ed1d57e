#!/usr/bin/env python3
"""Prints how far a cell bench's figures in $SIGNOFF_DIR/run.log lie from the Liberty of its corner."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import liberty  # noqa: E402

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def read_figures(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such log")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, field = found.groups()
        try:
            value = float(field)
        except ValueError:
            value = None
        if name in figures and figures[name] != value:
            raise BenchError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, path):
    value = figures.get(name, None)
    if value is None:
        state = "is not a number" if name in figures else "is missing"
        raise BenchError(f"{path}: the figure {name} {state}")
    return value


def margin_ps(bench_ps, table_ps):
    """What is left of the Liberty tolerance, the larger of 5 % and 2 ps; negative is a miss."""
    return max(TOLERANCE_PS, TOLERANCE_PCT / 100 * abs(table_ps)) - abs(bench_ps - table_ps)


def check_library(library):
    """The thresholds and units that the benches measure by."""
    for name, value in THRESHOLDS.items():
        found = library.number(name)
        if found != value:
            raise BenchError(f"{library.path}: {name} is {found:g}, and the bench measures at {value}")
    if library.attribute("time_unit") != "1ns" or library.group.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise BenchError(f"{library.path}: the bench reads times in ns and loads in pF")


def differences(figures, library, cell, input_pin, output_pin, log):
    check_library(library)
    result = {}
    for edge in ("rise", "fall"):
        table = library.capacitance(cell, input_pin, f"{edge}_capacitance") * 1e3
        bench = figure(figures, f"cap_{edge}_ff", log)
        if table <= 0:
            raise BenchError(f"{library.path}: {cell} {input_pin} has a {edge}_capacitance of {table:g} fF")
        result[f"cap_{edge}_pct"] = 100 * (bench - table) / table

    slew_ns = figure(figures, "slew_ps", log) * 1e-3
    load_pf = figure(figures, "load_ff", log) * 1e-3
    for name in TABLES:
        table = library.table(cell, output_pin, input_pin, name).grid_point(slew_ns, load_pf) * 1e3
        bench = figure(figures, f"{name}_ps", log)
        result[f"{name}_diff_ps"] = bench - table
        if table == 0:
            raise BenchError(f"{library.path}: {cell} {name} is 0 at the bench's point")
        result[f"{name}_diff_pct"] = 100 * (bench - table) / table
        result[f"{name}_margin_ps"] = margin_ps(bench, table)
    return result


def bench_main(name, description, figures_of, argv=None):
    """Parses CELL INPUT OUTPUT [--liberty PATTERN] and prints the figures that FIGURES_OF(ARGS) returns,
    or the error, with the status that signoff reads."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--liberty", default="lib/ixtrak_15t__{corner}.lib")
    args = parser.parse_args(argv)
    try:
        result = figures_of(args)
    except (BenchError, liberty.LibertyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure_name, value in result.items():
        print(f"{figure_name} = {value:.6g}")
    return 0


def bench_figures(args):
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    log = pathlib.Path(folder) / "run.log"
    library = liberty.read(args.liberty.format(corner=corner))
    return differences(read_figures(log), library, args.cell, args.input, args.output, log)


def main(argv=None):
    return bench_main("liberty_difference", __doc__.splitlines()[0], bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
