#!/usr/bin/env python3
"""Figures of the Ixtrak cells beside the kit's cells of the same name, as reStructuredText."""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import access_report  # noqa: E402
import counterparts as kit_counterparts  # noqa: E402
import liberty  # noqa: E402
import start_index  # noqa: E402
from decap_bench import RESOLVED_NA, DecapReportError, read_report  # noqa: E402
from rst_text import fixed, shown_path, table  # noqa: E402

OURS = "ixtrak_15t__"
KIT = "sky130_fd_sc_hd__"
INPUT = "A"
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
SLEWS = (0.0531329, 0.2823108)
LOAD_POINTS = (1, 3, 5)
INDEX_TOLERANCE = 1e-4
START_SLEW = 0.1
MOST_ITERATIONS = 100
SETTLED = 1e-7
DECAP = "decap_8"
DECAP_FIGURES = (("area", "um2", "area_um2"), ("capacitance at 10 MHz", "fF", "cap_10meg_ff"),
                 ("capacitance at 1 GHz", "fF", "cap_1g_ff"), ("capacitance per area", "fF/um2", "cap_per_area_ff_um2"),
                 ("current from VPWR", "nA", "current_na"))


class ComparisonError(Exception):
    pass


def ratio(ours, kit):
    if ours > 0 and kit > 0:
        return ours / kit
    return None


def shown_ratio(ours, kit):
    value = ratio(ours, kit)
    return "n/a" if value is None else f"{value:.2f}"


def shown(value):
    return str(value) if isinstance(value, int) else fixed(value)


# starting index

def read_start_loads(path):
    """Loads per drive of the index that the characteriser starts from, before it refines it (pF)."""
    try:
        _, loads = start_index.read(path)
    except start_index.StartIndexError as error:
        raise ComparisonError(str(error))
    if len(loads) <= max(LOAD_POINTS):
        raise ComparisonError(f"{path}: tables.loads_pf_per_drive has {len(loads)} loads, too few for "
                              f"point {max(LOAD_POINTS)}")
    return loads


def drive_of(cell):
    try:
        return start_index.drive_of(cell)
    except start_index.StartIndexError as error:
        raise ComparisonError(str(error))


# counterparts in the kit

def read_counterparts(char_path, cells):
    """cell -> the kit cell that the library table names as its counterpart, and how many of it in parallel."""
    try:
        with open(char_path, "rb") as handle:
            library = tomllib.load(handle).get("library")
    except FileNotFoundError:
        raise ComparisonError(f"{char_path}: no such characteriser configuration")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ComparisonError(f"{char_path}: {error}")
    table_path = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(table_path, str) or not table_path:
        raise ComparisonError(f"{char_path}: library.cells does not name the library table")

    try:
        with open(table_path, "rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except FileNotFoundError:
        raise ComparisonError(f"{table_path}: no such library table")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ComparisonError(f"{table_path}: {error}")
    if not isinstance(entries, list):
        entries = []

    counterparts = {}
    try:
        for cell in cells:
            entry = kit_counterparts.listed(table_path, entries, OURS + cell)
            counterparts[cell] = kit_counterparts.counterpart(table_path, entry)
    except kit_counterparts.CounterpartError as error:
        raise ComparisonError(str(error))
    return table_path, counterparts


class Parallel:
    """Copies of a kit cell with their inputs joined and their outputs joined, read as one cell.

    Each copy drives an equal share of the load, so a delay or transition at a load is that of one copy at the
    load over the count. Area, capacitance, energy and leakage are the count times those of one copy.
    """

    def __init__(self, library, count):
        self.library = library
        self.count = count
        self.path = library.path

    def cell(self, cell):
        return self.library.cell(cell)

    def pin(self, cell, pin):
        return self.library.pin(cell, pin)

    def number(self, name, group=None):
        return self.library.number(name, group)

    def area(self, cell):
        return self.count * self.library.area(cell)

    def capacitance(self, cell, pin, kind="capacitance"):
        return self.count * self.library.capacitance(cell, pin, kind)

    def leakage(self, cell):
        return {when: self.count * value for when, value in self.library.leakage(cell).items()}

    def table(self, cell, output, related, name, kind="timing"):
        table = self.library.table(cell, output, related, name, kind)
        return ParallelTable(table, self.count, self.count if kind == "internal_power" else 1)


class ParallelTable:
    def __init__(self, table, count, factor):
        self.table = table
        self.count = count
        self.factor = factor
        self.where = table.where

    def at(self, slew, load):
        return self.factor * self.table.at(slew, load / self.count)


# pin-access reports

def read_access(path, wanted=()):
    try:
        return access_report.worst_tracks(path, wanted)
    except access_report.AccessReportError as error:
        raise ComparisonError(str(error))


# liberty figures

def check_library(library, corner):
    try:
        conditions = library.check_units()
    except liberty.LibertyError as error:
        raise ComparisonError(str(error))
    if conditions != corner:
        raise ComparisonError(f"{library.path}: the operating conditions are {conditions}, not {corner}")


def output_pin(library, cell):
    outputs = [pin.name for pin in library.cell(cell).children("pin")
               if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise ComparisonError(f"{library.path}: cell {cell} has {len(outputs)} output pins, expected one")
    return outputs[0]


def output_edges(library, cell, input, output):
    """Input edge -> output edge, from the function of the output pin."""
    function = "".join(library.pin(cell, output).attributes.get("function", "").split())
    if function == input:
        return {edge: edge for edge in EDGES}
    if function in (f"!{input}", f"(!{input})"):
        return dict(OPPOSITE)
    raise ComparisonError(f"{library.path}: cell {cell} pin {output} has function {function!r}, "
                          f"neither a buffer nor an inverter of {input}")


def fo4(library, cell, input, output):
    """Slews, delay and energy of the cell in a chain where each copy drives four copies (ns, pF, pJ)."""
    edges = output_edges(library, cell, input, output)
    load = 4 * library.capacitance(cell, input)
    voltage = library.number("nom_voltage")
    transition = {edge: library.table(cell, output, input, f"{edge}_transition") for edge in EDGES}

    slew = {edge: START_SLEW for edge in EDGES}
    for iteration in range(1, MOST_ITERATIONS + 1):
        following = {edges[edge]: transition[edges[edge]].at(slew[edge], load) for edge in EDGES}
        change = max(abs(following[edge] - slew[edge]) for edge in EDGES)
        slew = following
        if change < SETTLED:
            break
    else:
        raise ComparisonError(f"{library.path}: the FO4 slews of {cell} do not settle "
                              f"in {MOST_ITERATIONS} iterations")

    delays = [library.table(cell, output, input, f"cell_{edges[edge]}").at(slew[edge], load) for edge in EDGES]
    energies = [library.table(cell, output, input, f"{edges[edge]}_power", kind="internal_power")
                .at(slew[edge], load) + load * voltage ** 2 / 2 for edge in EDGES]
    delay = sum(delays) / 2
    energy = sum(energies) / 2
    return {"load": load, "slew": slew, "delay": delay, "energy": energy, "edp": delay * energy,
            "iterations": iteration}


def load_points(library, cell, output, start_loads):
    """The loads of LOAD_POINTS of the starting index, as the cell's load index gives them."""
    table = library.table(cell, output, INPUT, "cell_rise")
    drive = drive_of(cell)
    points = []
    for point in LOAD_POINTS:
        wanted = drive * start_loads[point]
        found = [load for load in table.loads if abs(load - wanted) <= INDEX_TOLERANCE * abs(load)]
        if not found:
            raise ComparisonError(f"{table.where}: starting load {wanted:g} is not a point of the index")
        points.append(found[0])
    return points


def cell_rows(library, cell, loads):
    """(label, unit, value) rows in display units, with the output pin and the FO4 figures."""
    output = output_pin(library, cell)
    rows = [("area", "um2", library.area(cell)),
            (f"capacitance of {INPUT}", "fF", 1e3 * library.capacitance(cell, INPUT))]

    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = library.table(cell, output, INPUT, name)
        for slew in SLEWS:
            for load in loads:
                rows.append((f"{name}, {fixed(1e3 * slew)} ps, {fixed(1e3 * load)} fF", "ps",
                             1e3 * table.at(slew, load)))

    for edge in EDGES:
        table = library.table(cell, output, INPUT, f"{edge}_power", kind="internal_power")
        for slew in SLEWS:
            for load in loads:
                rows.append((f"{edge} energy, {fixed(1e3 * slew)} ps, {fixed(1e3 * load)} fF", "fJ",
                             1e3 * table.at(slew, load)))

    for when, value in sorted(library.leakage(cell).items()):
        rows.append((f"leakage, {when}", "nW", value))

    chain = fo4(library, cell, INPUT, output)
    rows += [("FO4 load", "fF", 1e3 * chain["load"]),
             ("FO4 input slew, rise", "ps", 1e3 * chain["slew"]["rise"]),
             ("FO4 input slew, fall", "ps", 1e3 * chain["slew"]["fall"]),
             ("FO4 delay", "ps", 1e3 * chain["delay"]),
             ("FO4 energy per transition", "fJ", 1e3 * chain["energy"]),
             ("FO4 EDP", "fJ ps", 1e6 * chain["edp"])]
    return output, rows, chain


def same_rows(rows, reference, library, cell):
    labels = [label for label, _, _ in rows]
    expected = [label for label, _, _ in reference]
    if labels != expected:
        missing = [label for label in expected if label not in labels] or ["none"]
        extra = [label for label in labels if label not in expected] or ["none"]
        raise ComparisonError(f"{library.path}: the figures of {cell} do not match those of the first Ixtrak "
                              f"cell (missing {', '.join(missing)}, extra {', '.join(extra)})")


def figures(cells, corners, start_loads, counterparts, ours_paths, kit_paths, access_path, kit_access_path):
    """cell -> rows and FO4 figures of both sides at each corner, and the access tracks of both sides."""
    libraries = {corner: (liberty.read(ours_paths[corner]), liberty.read(kit_paths[corner])) for corner in corners}
    for corner, pair in libraries.items():
        for library in pair:
            check_library(library, corner)

    results = {}
    for cell in cells:
        kit, count = counterparts[cell]
        names = {"ours": OURS + cell, "kit": kit}
        points = {}
        for corner in corners:
            ours, _ = libraries[corner]
            points[corner] = load_points(ours, names["ours"], output_pin(ours, names["ours"]), start_loads)
        loads = points[corners[0]]
        reference = None
        results[cell] = {"names": names, "count": count, "corners": {}}
        for corner in corners:
            figures_at = {}
            ours, kit_library = libraries[corner]
            for side, library in (("ours", ours), ("kit", Parallel(kit_library, count))):
                output, rows, chain = cell_rows(library, names[side], loads)
                reference = reference or rows
                same_rows(rows, reference, library, names[side])
                figures_at[side] = {"output": output, "rows": rows, "fo4": chain,
                                    "area": library.area(names[side])}
            results[cell]["corners"][corner] = figures_at

    for side, path in (("ours", access_path), ("kit", kit_access_path)):
        pins = {}
        for cell in cells:
            name = results[cell]["names"][side]
            output = results[cell]["corners"][corners[0]][side]["output"]
            pins[cell] = [(name, INPUT), (name, output)]
        access = read_access(path, [pin for cell in cells for pin in pins[cell]])
        for cell in cells:
            results[cell].setdefault("tracks", {})[side] = [access[pin] for pin in pins[cell]]
    return results


# decap bench report

def decap_figures(path, corners):
    """corner -> side -> the bench figures of decap_8 beside the kit's."""
    names = {"ours": OURS + DECAP, "kit": KIT + DECAP}
    try:
        rows = read_report(path, [(corner, name) for corner in corners for name in names.values()])
    except DecapReportError as error:
        raise ComparisonError(str(error))
    return {corner: {side: rows[(corner, name)] for side, name in names.items()} for corner in corners}


# document

def counterpart(result):
    kit, count = result["names"]["kit"], result["count"]
    if count == 1:
        return kit
    return f"{kit_counterparts.in_words(count)} {kit} in parallel"


def explained(cell, result):
    kit, count = result["names"]["kit"], result["count"]
    if count == 1:
        return f"The kit side of {cell} is {kit}."
    times = "twice" if count == 2 else f"{kit_counterparts.in_words(count)} times"
    share = "half" if count == 2 else f"1/{count}"
    group = "pair" if count == 2 else "group"
    return (f"The kit side of {cell} is {counterpart(result)}, with their inputs joined and their outputs "
            f"joined. Its area, capacitance of {INPUT}, energies and leakage are {times} those of one {kit}. Each "
            f"copy drives {share} of the load, so the delays and transitions at a load are those of one copy at "
            f"{share} of it, which is the point of the same index per unit of drive. In its FO4 chain every "
            f"{group} drives four {group}s, so each copy drives four times its own capacitance of {INPUT}, as one "
            f"{kit} does in its own chain. The FO4 delay is therefore that of one {kit} and the FO4 energy {times} "
            f"its own. The access tracks of the kit side are those of one {kit} in the kit's block, where each copy "
            "has pins of its own.")


def render_decap(decap, corners, source):
    names = {"ours": OURS + DECAP, "kit": KIT + DECAP}
    ratios = [shown_ratio(decap[corner]["ours"]["cap_per_area_ff_um2"], decap[corner]["kit"]["cap_per_area_ff_um2"])
              for corner in corners]
    per_corner = " and ".join(f"{value} at {corner}" for value, corner in zip(ratios, corners))
    lines = [DECAP, "-" * len(DECAP), ""]
    lines.append(
        f"{names['ours']} and {names['kit']} were measured by the same lines (benches/decap_measure.sp, in "
        "benches/decap_8.sp and benches/decap_8_kit.sp), which ``signoff sim`` runs on the netlist that "
        f"``signoff extract`` writes for each cell, and the figures were read from {source}. An ac analysis gives "
        "the capacitance between VPWR and VGND and an operating point the current drawn from VPWR. The capacitance "
        f"per area is the capacitance at 10 MHz over the area of the cell, and its ratio is {per_corner}. A current "
        "below ngspice's current tolerance (1 pA) shows only that no device conducts between the rails, and where "
        "both are below it no ratio is given.")
    lines.append("")
    header = [["figure"], ["unit"]]
    for corner in corners:
        header += [[corner, "Ixtrak"], [corner, "kit"], ["ratio"]]
    rows = []
    for label, unit, key in DECAP_FIGURES:
        row = [label, unit]
        for corner in corners:
            ours, kit = decap[corner]["ours"][key], decap[corner]["kit"][key]
            unresolved = key == "current_na" and max(ours, kit) < RESOLVED_NA
            row += [fixed(ours), fixed(kit), "none" if unresolved else shown_ratio(ours, kit)]
        rows.append(row)
    lines += table(header, rows)
    lines.append("")
    return lines


def render(results, cells, corners, sources, decap=None):
    first = corners[0]
    title = "Comparison with the kit"
    lines = [title, "=" * len(title), ""]
    lines.append(
        "Both columns were characterised by ixtrak_char, the characteriser of this project, on netlists that "
        "``signoff extract`` wrote with wiring resistance, so like is compared with like. The Ixtrak figures "
        f"were read from {' and '.join(sources['ours'])}, the kit's figures from {' and '.join(sources['kit'])}, "
        f"the access tracks from {sources['access']} and {sources['kit_access']}, and the counterpart of each "
        f"cell in the kit from {sources['table']}. Every ratio is Ixtrak over the kit, and it is given as n/a "
        "where either figure is zero or negative. This document is written by "
        "``make kit-comparison`` (study/kit_comparison.py) and must not be edited.")
    lines.append("")

    lines += ["Summary", "-------", ""]
    header = [["cell"], ["area", "ratio"]]
    for name in ("delay", "energy", "EDP"):
        header += [[f"{name} ratio", corner] for corner in corners]
    header += [["tracks in, out", "Ixtrak"], ["tracks in, out", "kit"]]
    rows = []
    for cell in cells:
        at_corner = results[cell]["corners"]
        row = [cell, shown_ratio(at_corner[first]["ours"]["area"], at_corner[first]["kit"]["area"])]
        for key in ("delay", "energy", "edp"):
            row += [shown_ratio(at_corner[corner]["ours"]["fo4"][key], at_corner[corner]["kit"]["fo4"][key])
                    for corner in corners]
        row += [", ".join(map(str, results[cell]["tracks"][side])) for side in ("ours", "kit")]
        rows.append(row)
    lines += table(header, rows)
    lines.append("")
    lines.append(
        f"Delay, energy and EDP are the FO4 figures below, and the area ratio is taken at {first}. The tracks are "
        f"the fewest distinct met1 tracks that reach the pin at its worst orientation in the pin-access report, "
        f"for {INPUT} and then the output, and they do not depend on the corner.")
    lines.append("")
    for cell in cells:
        if results[cell]["count"] > 1:
            lines.append(f"The kit side of {cell} is {counterpart(results[cell])}, as its section below explains.")
            lines.append("")

    lines += ["Figures", "-------", ""]
    lines.append(
        f"Timing and energy are read from the tables by bilinear interpolation at input slews of "
        f"{' and '.join(fixed(1e3 * slew) for slew in SLEWS)} ps and at the loads of points "
        f"{', '.join(map(str, LOAD_POINTS[:-1]))} and {LOAD_POINTS[-1]} of the starting load index, counting "
        f"from 0. The starting index is that of {sources['char']}, whose loads are the kit's loads per unit drive "
        "scaled by the drive of the cell. The characteriser can refine the index of each Ixtrak cell and corner "
        "with points in between, but the starting points stay in it, so these loads are points of the Ixtrak "
        "tables at every corner. Rise and fall energy are the internal energies of the Liberty tables, "
        "which exclude leakage and the C V^2 of the load, so the fall energy can be negative at small slews and "
        "then has no ratio. Leakage is given for each state of the input.")
    lines.append("")
    lines.append(
        "The FO4 figures place the cell in a chain of copies of itself, in which every copy drives four copies. "
        f"The load is four times the capacitance of {INPUT}, and each input edge is the output edge of the "
        "previous copy in the same direction. The input slews of the rising and the falling edge are found by "
        f"fixed-point iteration from {fixed(1e3 * START_SLEW)} ps until both move by less than "
        f"{SETTLED * 1e3:g} ps. The FO4 delay is the mean of the delays of the two input edges. The energy per "
        "transition is the mean over the two output edges of the internal energy plus C V^2 / 2 of the load at "
        "the nominal voltage of the library, which is the energy drawn from the supply per transition. EDP is "
        "the product of the FO4 delay and this energy.")
    lines.append("")

    for cell in cells:
        lines += [cell, "-" * len(cell), ""]
        if results[cell]["count"] > 1 or results[cell]["names"]["kit"] != KIT + cell:
            lines += [explained(cell, results[cell]), ""]
        header = [["figure"], ["unit"]]
        for corner in corners:
            header += [[corner, "Ixtrak"], [corner, "kit"], ["ratio"]]
        at_corner = results[cell]["corners"]
        rows = []
        for index, (label, unit, _) in enumerate(at_corner[first]["ours"]["rows"]):
            row = [label, unit]
            for corner in corners:
                ours = at_corner[corner]["ours"]["rows"][index][2]
                kit = at_corner[corner]["kit"]["rows"][index][2]
                row += [shown(ours), shown(kit), shown_ratio(ours, kit)]
            rows.append(row)
        tracks = results[cell]["tracks"]
        for position, pin in enumerate((INPUT, at_corner[first]["ours"]["output"])):
            ours, kit = tracks["ours"][position], tracks["kit"][position]
            rows.append([f"access tracks, {pin}", "tracks"] + [shown(ours), shown(kit), shown_ratio(ours, kit)]
                        * len(corners))
        lines += table(header, rows)
        lines.append("")
    if decap is not None:
        lines += render_decap(decap, corners, sources["decap_bench"])
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_comparison.py",
                                     description="Write the comparison of the Ixtrak cells with the kit's cells.")
    parser.add_argument("--cells", nargs="+", required=True, help="names without the library prefix")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--char", required=True,
                        help="the characteriser's configuration, char/ixtrak_15t.toml, for the starting index")
    parser.add_argument("--ours", required=True, help="Ixtrak Liberty, with {corner} in the name")
    parser.add_argument("--kit", required=True, help="the kit's Liberty, with {corner} in the name")
    parser.add_argument("--access", required=True, help="pin-access report of the Ixtrak cells")
    parser.add_argument("--kit-access", required=True, help="pin-access report of the kit's cells")
    parser.add_argument("--decap-bench", help="the decap bench report, for a section on decap_8")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        for option, template in (("--ours", args.ours), ("--kit", args.kit)):
            if len(set(args.corners)) > 1 and "{corner}" not in template:
                raise ComparisonError(f"{template}: {option} has no {{corner}}, so every corner would read it")
        ours_paths = {corner: args.ours.replace("{corner}", corner) for corner in args.corners}
        kit_paths = {corner: args.kit.replace("{corner}", corner) for corner in args.corners}
        start_loads = read_start_loads(args.char)
        table_path, counterparts = read_counterparts(args.char, args.cells)
        results = figures(args.cells, args.corners, start_loads, counterparts, ours_paths, kit_paths, args.access,
                          args.kit_access)
        decap = None if args.decap_bench is None else decap_figures(args.decap_bench, args.corners)
        sources = {"char": shown_path(args.char), "table": shown_path(table_path),
                   "ours": [shown_path(ours_paths[corner]) for corner in args.corners],
                   "kit": [shown_path(kit_paths[corner]) for corner in args.corners],
                   "access": shown_path(args.access), "kit_access": shown_path(args.kit_access),
                   "decap_bench": None if args.decap_bench is None else shown_path(args.decap_bench)}
        text = render(results, args.cells, args.corners, sources, decap)
    except (liberty.LibertyError, ComparisonError) as error:
        print(f"kit_comparison: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"kit_comparison: wrote {shown_path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
