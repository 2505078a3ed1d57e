#!/usr/bin/env python3
"""Simulates a cell's delays and transitions at its max_capacitance, at the fastest and the slowest
slew of its tables, and prints how far each lies from its Liberty as a timer reads it."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import liberty  # noqa: E402
from liberty_difference import TABLES, BenchError, bench_main, check_library, margin_ps, read_figures  # noqa: E402

ENDS = {"fastest": 0, "slowest": -1}
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SENSES = {"negative_unate": True, "positive_unate": False}
# each half of the input pulse: the ramp and ten times the library's largest transition
HALF_TRANSITIONS = 10
START_NS = 1.0


def timing_group(library, cell, input_pin, output_pin):
    groups = [group for group in library.pin(cell, output_pin).children("timing")
              if group.attributes.get("related_pin") == input_pin]
    if len(groups) != 1:
        raise BenchError(f"{library.path}: {cell} {output_pin} has {len(groups)} timing groups for {input_pin}")
    return groups[0]


def arc(library, cell, input_pin, output_pin):
    """max_capacitance, the two end slews, whether the output falls as the input rises, and the tables."""
    check_library(library)
    sense = timing_group(library, cell, input_pin, output_pin).attributes.get("timing_sense")
    if sense not in SENSES:
        raise BenchError(f"{library.path}: {cell} {input_pin} to {output_pin} has timing_sense {sense}")
    tables = {name: library.table(cell, output_pin, input_pin, name) for name in TABLES}
    slews = tables["cell_rise"].slews
    if any(table.slews != slews for table in tables.values()):
        raise BenchError(f"{library.path}: the tables of {cell} do not share one slew index")
    load_pf = library.number("max_capacitance", library.pin(cell, output_pin))
    if not load_pf > 0:
        raise BenchError(f"{library.path}: {cell} {output_pin} has a max_capacitance of {load_pf:g}")
    return {"load_pf": load_pf, "slews_ns": {end: slews[k] for end, k in ENDS.items()},
            "inverting": SENSES[sense], "tables": tables,
            "max_transition_ns": library.number("default_max_transition")}


def subckt_ports(netlist, cell):
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise BenchError(f"{netlist}: no subcircuit {cell}")


def deck(cell, ports, input_pin, output_pin, reading, header, netlist):
    """One instance per end slew, each with max_capacitance on its output; input rises, then falls."""
    unknown = [port for port in ports if port not in SUPPLIES and port not in (input_pin, output_pin)]
    if unknown or input_pin not in ports or output_pin not in ports:
        raise BenchError(f"{cell}: ports {' '.join(ports)} are not {input_pin}, {output_pin} and the supplies")
    slowest = max(reading["slews_ns"].values())
    half = slowest / 0.6 + HALF_TRANSITIONS * reading["max_transition_ns"]
    lines = [f"{cell} at max_capacitance, the fastest and the slowest slew of its tables",
             f".include {header}", f".include {netlist}", "vpwr vpwr 0 {vdd}"]
    # the output's edge after the input's rise, then after its fall
    after_rise, after_fall = ("fall", "rise") if reading["inverting"] else ("rise", "fall")
    for end, slew in reading["slews_ns"].items():
        ramp = slew / 0.6
        nodes = {port: SUPPLIES.get(port) for port in ports}
        nodes[input_pin] = f"a_{end}"
        nodes[output_pin] = f"y_{end}"
        fall_at = START_NS + half
        lines += [
            f"va_{end} a_{end} 0 pwl(0 0 {START_NS}n 0 {START_NS + ramp:.9g}n {{vdd}} "
            f"{fall_at:.9g}n {{vdd}} {fall_at + ramp:.9g}n 0)",
            f"x{end} {' '.join(nodes[port] for port in ports)} {cell}",
            f"c_{end} y_{end} 0 {reading['load_pf']:.9g}p",
            f".meas tran cell_{after_rise}_{end} trig v(a_{end}) val={{vdd/2}} rise=1 "
            f"targ v(y_{end}) val={{vdd/2}} {after_rise}=1",
            f".meas tran cell_{after_fall}_{end} trig v(a_{end}) val={{vdd/2}} fall=1 "
            f"targ v(y_{end}) val={{vdd/2}} {after_fall}=1",
            f".meas tran rise_transition_{end} trig v(y_{end}) val={{0.2*vdd}} rise=1 "
            f"targ v(y_{end}) val={{0.8*vdd}} rise=1",
            f".meas tran fall_transition_{end} trig v(y_{end}) val={{0.8*vdd}} fall=1 "
            f"targ v(y_{end}) val={{0.2*vdd}} fall=1",
        ]
        lines += [f".meas tran {name}_{end}_ps param='{name}_{end}*1e12'" for name in TABLES]
    stop = START_NS + 2 * half
    lines += [".options reltol=1e-5", f".tran 1p {stop:.9g}n 0 {half / 1000:.9g}n", ".end"]
    return "\n".join(lines) + "\n"


def margins(simulated, reading):
    """Each figure's margin against the table as a timer reads it, and the least of them."""
    result = {"load_ff": reading["load_pf"] * 1e3}
    for end, slew in reading["slews_ns"].items():
        for name in TABLES:
            bench = simulated[f"{name}_{end}_ps"]
            table = reading["tables"][name].timer(slew, reading["load_pf"]) * 1e3
            result[f"{name}_{end}_ps"] = bench
            result[f"{name}_{end}_table_ps"] = table
            result[f"{name}_{end}_margin_ps"] = margin_ps(bench, table)
    result["margin_ps"] = least([value for name, value in result.items() if name.endswith("_margin_ps")])
    return result


def least(values):
    if not values:
        raise BenchError("no figure to take the least of")
    return min(values)


def simulated_figures(log):
    figures = read_figures(log)
    wanted = [f"{name}_{end}_ps" for end in ENDS for name in TABLES]
    missing = [name for name in wanted if figures.get(name) is None]
    if missing:
        raise BenchError(f"{log}: {', '.join(missing)} missing or not a number")
    return {name: figures[name] for name in wanted}


def bench_figures(args):
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise BenchError(f"{', '.join(unset)} must be set")
    folder, corner, header, netlist = (pathlib.Path(os.environ[name]) for name in names)
    library = liberty.read(args.liberty.format(corner=corner))
    reading = arc(library, args.cell, args.input, args.output)
    text = deck(args.cell, subckt_ports(netlist, args.cell), args.input, args.output, reading, header, netlist)
    (folder / "max_load.sp").write_text(text)
    log = folder / "max_load.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "max_load.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    if status != 0:
        raise BenchError(f"{log}: ngspice stopped with status {status}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise BenchError(f"{log}: {errors[0].strip()}")
    return margins(simulated_figures(log), reading)


def main(argv=None):
    return bench_main("max_load", __doc__.splitlines()[0], bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
