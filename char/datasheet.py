#!/usr/bin/env python3
"""Writes the one-page datasheet of one Ixtrak cell in reStructuredText."""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import access_report  # noqa: E402
import counterparts  # noqa: E402
import liberty  # noqa: E402
import start_index  # noqa: E402
from decap_bench import RESOLVED_NA, DecapReportError, read_report  # noqa: E402
from rst_text import fixed, shown_path, table  # noqa: E402

SCRIPT = "char/datasheet.py"
SLEWS = (0.0230506, 0.1224745, 0.6507428)
LOAD_POSITIONS = (1, 3, 5)
INDEX_TOLERANCE = 1e-4
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")
SITE_TOLERANCE = 1e-6
# a bare dash in a table cell reads as an empty bullet list, so it is escaped
DASH = "\\-"
DECAP_FIGURES = (("capacitance at 10 MHz", "fF", "cap_10meg_ff"), ("capacitance at 1 GHz", "fF", "cap_1g_ff"),
                 ("capacitance per area", "fF/um2", "cap_per_area_ff_um2"), ("current from VPWR", "nA", "current_na"))
# the report's area is printed rounded
AREA_TOLERANCE = 1e-3


class DatasheetError(Exception):
    pass


# numbers

def exact(value):
    """A length or area on the manufacturing grid, with at least two decimals."""
    text = f"{value:.6f}".rstrip("0")
    whole, decimals = text.split(".")
    return f"{whole}.{decimals.ljust(2, '0')}"


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such {what}")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")


# library table

def expand(text, path):
    def variable(found):
        value = os.environ.get(found.group(1))
        if not value:
            raise DatasheetError(f"{path}: environment variable {found.group(1)} is not set")
        return value

    return re.sub(r"\$(\w+)", variable, text)


def read_table(path, cell):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such library table")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}")

    try:
        entry = counterparts.listed(path, table.get("cell", []), cell)
        counterpart, count = counterparts.counterpart(path, entry)
    except counterparts.CounterpartError as error:
        raise DatasheetError(str(error))

    site_width = table.get("template", {}).get("site_width")
    if isinstance(site_width, bool) or not isinstance(site_width, (int, float)) or site_width <= 0:
        raise DatasheetError(f"{path}: template.site_width is missing or not a positive number")

    kit = table.get("kit", {})
    for key in ("cell_lef", "layer_properties"):
        if not isinstance(kit.get(key), str):
            raise DatasheetError(f"{path}: kit.{key} is missing or not a string")
    return {"counterpart": counterpart, "count": count, "kind": entry.get("kind"),
            "site_width": float(site_width), "kit_lef": kit["cell_lef"],
            "layer_properties": pathlib.PurePosixPath(kit["layer_properties"]).name}


# starting index

def drive_of(cell):
    try:
        return start_index.drive_of(cell)
    except start_index.StartIndexError as error:
        raise DatasheetError(str(error))


def read_start(path, drive):
    """Slews and loads of the index that the characteriser starts from, before it refines it."""
    try:
        slews, loads_per_drive = start_index.read(path)
    except start_index.StartIndexError as error:
        raise DatasheetError(str(error))
    if len(loads_per_drive) <= max(LOAD_POSITIONS):
        raise DatasheetError(f"{path}: tables.loads_pf_per_drive has {len(loads_per_drive)} loads, too few for "
                             f"point {max(LOAD_POSITIONS)}")
    return {"slews": slews, "loads": [drive * load for load in loads_per_drive]}


def entry(table, slew, load, names):
    """The table's entry at a point that its index must contain, found by value."""
    def position(index, value, name):
        for k, point in enumerate(index):
            if abs(point - value) <= INDEX_TOLERANCE * abs(point):
                return k
        raise DatasheetError(f"{table.where}: {name} {value:g} is not a point of the index")

    return table.values[position(table.slews, slew, names[0])][position(table.loads, load, names[1])]


# lef

def read_lef(path, macros, what="LEF"):
    """Size and pins of the named macros."""
    lines = read_text(path, what).splitlines()
    found = {}
    macro = pin = None
    skipping = False
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path}:{number}"
        keyword = words[0]

        if keyword == "MACRO" and macro is None and not skipping:
            if len(words) != 2:
                raise DatasheetError(f"{where}: cannot read {line.strip()!r}")
            if words[1] in macros:
                macro = words[1]
                found[macro] = {"size": None, "pins": {}}
            else:
                skipping = words[1]
            continue
        if skipping:
            if words == ["END", skipping]:
                skipping = False
            continue
        if macro is None:
            continue

        record = found[macro]
        if words == ["END", macro] and pin is None:
            macro = None
        elif keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise DatasheetError(f"{where}: cannot read {line.strip()!r}")
            try:
                size = (float(words[1]), float(words[3]))
            except ValueError:
                raise DatasheetError(f"{where}: the SIZE of {macro} is not two numbers")
            if not all(math.isfinite(value) and value > 0 for value in size):
                raise DatasheetError(f"{where}: the SIZE of {macro} is not positive")
            record["size"] = size
        elif keyword == "PIN" and pin is None:
            if len(words) != 2:
                raise DatasheetError(f"{where}: cannot read {line.strip()!r}")
            pin = words[1]
            record["pins"][pin] = {}
        elif pin is not None and words == ["END", pin]:
            pin = None
        elif pin is not None and keyword in ("DIRECTION", "USE"):
            if len(words) != 3 or words[2] != ";":
                raise DatasheetError(f"{where}: cannot read {line.strip()!r}")
            record["pins"][pin][keyword] = words[1].lower()
        elif pin is not None and keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            if keyword in record["pins"][pin]:
                raise DatasheetError(f"{where}: a second {keyword} for pin {pin} of {macro}")
            try:
                record["pins"][pin][keyword] = float(words[1])
            except (IndexError, ValueError):
                raise DatasheetError(f"{where}: cannot read {line.strip()!r}")

    if macro is not None:
        raise DatasheetError(f"{path}: MACRO {macro} has no END")
    for name in macros:
        if name not in found:
            raise DatasheetError(f"{path}: no MACRO {name}")
        if found[name]["size"] is None:
            raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
    return found


# schematic

def length_um(key, text, where):
    digits = text[:-1] if text[-1:] in ("u", "U") else text
    try:
        value = float(digits)
    except ValueError:
        raise DatasheetError(f"{where}: {key}={text} is not a length in um")
    if not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{where}: {key}={text} is not a positive length")
    return value


def read_schematic(path, cell):
    """Description, ports and transistors of the subcircuit."""
    statements = []
    description = None
    for number, line in enumerate(read_text(path, "schematic").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if description is None and not words[0].startswith("*."):
                description = line.lstrip("*").strip()
            continue
        if words[0].startswith("+"):
            if not statements:
                raise DatasheetError(f"{path}:{number}: a continuation line with nothing to continue")
            statements[-1][1].extend(word for word in [words[0][1:]] + words[1:] if word)
            continue
        statements.append((number, words))

    if description and description.startswith(f"{cell}:"):
        description = description[len(cell) + 1:].strip()
    if not description:
        raise DatasheetError(f"{path}: no comment line describes the cell")

    ports = None
    devices = []
    for number, words in statements:
        where = f"{path}:{number}"
        head = words[0].upper()
        if head == ".SUBCKT":
            if ports is not None or len(words) < 2:
                raise DatasheetError(f"{where}: cannot read {' '.join(words)!r}")
            if words[1] != cell:
                raise DatasheetError(f"{where}: the subcircuit is {words[1]}, not {cell}")
            ports = words[2:]
        elif head == ".ENDS":
            continue
        elif head.startswith("M"):
            if ports is None:
                raise DatasheetError(f"{where}: device {words[0]} outside the subcircuit")
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise DatasheetError(f"{where}: device {words[0]} needs drain, gate, source, body and model")
            model = words[5]
            kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
            if kind is None:
                raise DatasheetError(f"{where}: model {model} is neither an nfet nor a pfet")
            parameters = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals or not key or not value:
                    raise DatasheetError(f"{where}: {word!r} is not KEY=VALUE")
                parameters[key.upper()] = value
            if "W" not in parameters:
                raise DatasheetError(f"{where}: device {words[0]} has no W")
            fingers = parameters.get("NF", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise DatasheetError(f"{where}: nf={fingers} is not a whole number of fingers")
            length = length_um("L", parameters["L"], where) if "L" in parameters else None
            devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                            "body": words[4], "model": model, "kind": kind,
                            "width": length_um("W", parameters["W"], where), "length": length,
                            "fingers": int(fingers), "where": where})
        else:
            raise DatasheetError(f"{where}: cannot read {' '.join(words)!r}")

    if ports is None:
        raise DatasheetError(f"{path}: no .SUBCKT {cell}")
    return description, ports, devices


def stages(devices):
    """Devices grouped by drain net, in the order of the schematic."""
    grouped = {}
    for device in devices:
        stage = grouped.setdefault(device["drain"], {"inputs": [], "names": [], "nfet": [0.0, 0], "pfet": [0.0, 0]})
        if device["gate"] not in stage["inputs"]:
            stage["inputs"].append(device["gate"])
        stage["names"].append(device["name"])
        stage[device["kind"]][0] += device["width"]
        stage[device["kind"]][1] += device["fingers"]
    return grouped


def decap_devices(devices, path):
    """The nfet and the pfet of a decap cell, each with its gate on the other supply."""
    wiring = {"nfet": ("VPWR", "VGND"), "pfet": ("VGND", "VPWR")}
    found = {}
    for device in devices:
        gate, channel = wiring[device["kind"]]
        if device["kind"] in found:
            raise DatasheetError(f"{device['where']}: a second {device['kind']} {device['name']}, where a decap "
                                 "cell has one nfet and one pfet")
        if device["gate"] != gate or device["drain"] != channel or device["source"] != channel:
            raise DatasheetError(f"{device['where']}: {device['kind']} {device['name']} of a decap cell must have "
                                 f"its gate on {gate} and its drain and source on {channel}")
        if device["length"] is None:
            raise DatasheetError(f"{device['where']}: device {device['name']} has no L")
        found[device["kind"]] = device
    for kind in wiring:
        if kind not in found:
            raise DatasheetError(f"{path}: no {kind}, where a decap cell has one nfet and one pfet")
    return [found["nfet"], found["pfet"]]


# decap bench report

def read_decap_bench(path, cell, corners, area):
    """corner -> the cell's bench figures, each corner's row checked against the LEF area."""
    if path is None:
        raise DatasheetError(f"{cell} is a decap cell, and its page needs --decap-bench")
    try:
        rows = read_report(path, [(corner, cell) for corner in corners])
    except DecapReportError as error:
        raise DatasheetError(str(error))

    for corner in corners:
        row = rows[(corner, cell)]
        if abs(row["area_um2"] - area) > AREA_TOLERANCE * area:
            raise DatasheetError(f"{path}: {corner} {cell}: area_um2 {row['area_um2']:g} is not the {exact(area)} "
                                 "um2 of the LEF")
    return {corner: rows[(corner, cell)] for corner in corners}


# pin-access report

def read_access(path, cell, pins):
    """Pin -> distinct met1 tracks at the worst orientation, for the pins of one cell."""
    try:
        tracks = access_report.worst_tracks(path, [(cell, pin) for pin in pins])
    except access_report.AccessReportError as error:
        raise DatasheetError(str(error))
    return {pin: count for (master, pin), count in tracks.items() if master == cell}


# liberty

def check_library(library):
    try:
        return library.check_units()
    except liberty.LibertyError as error:
        raise DatasheetError(str(error))


def bare(function):
    """The function without spaces and without parentheses around the whole."""
    text = "".join(function.split())
    while text.startswith("(") and text.endswith(")"):
        depth = 0
        for position, character in enumerate(text):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(text) - 1:
                return text
        text = text[1:-1]
    return text


def arcs(library, cell, kind):
    """(related, output) pairs of the output pins with groups of one kind."""
    found = []
    for pin in library.cell(cell).children("pin"):
        for group in pin.children(kind):
            if "related_pin" not in group.attributes:
                raise DatasheetError(f"{library.path}:{group.line}: a {kind} group of {cell} {pin.name} "
                                     "has no related_pin")
            found.append((group.attributes["related_pin"], pin.name))
    return found


def timing_figures(library, cell, related, output, start):
    loads = [start["loads"][position] for position in LOAD_POSITIONS]
    rows = {}
    for name in TIMING:
        table = library.table(cell, output, related, name)
        rows[name] = [entry(table, slew, load, ("slew", "starting load")) for slew in SLEWS for load in loads]
    return {"loads": loads, "rows": rows,
            "max_capacitance": library.number("max_capacitance", library.pin(cell, output))}


def middle(start):
    return start["slews"][len(start["slews"]) // 2], start["loads"][len(start["loads"]) // 2]


def energy_figures(library, cell, related, output, start):
    slew, load = middle(start)
    names = ("starting slew", "starting load")
    return {name: entry(library.table(cell, output, related, name, kind="internal_power"), slew, load, names)
            for name in ENERGY}


def corner_figures(library, cell, pins, start):
    figures = {"pins": {}, "timing": {}, "energy": {}, "leakage": {}}
    group = library.cell(cell)
    for pin in group.children("pin"):
        if pin.name not in pins:
            raise DatasheetError(f"{library.path}: pin {pin.name} of {cell} is not in the LEF")
        direction = pin.attributes.get("direction")
        if direction != pins[pin.name].get("DIRECTION"):
            raise DatasheetError(f"{library.path}:{pin.line}: pin {pin.name} of {cell} is {direction} in the "
                                 f"Liberty and {pins[pin.name].get('DIRECTION')} in the LEF")
        figures["pins"][pin.name] = {kind: library.capacitance(cell, pin.name, kind) if kind in pin.attributes
                                     else None for kind in ("capacitance", "rise_capacitance", "fall_capacitance")}
        if direction == "output":
            if "function" not in pin.attributes:
                raise DatasheetError(f"{library.path}:{pin.line}: output {pin.name} of {cell} has no function")
            figures["pins"][pin.name]["function"] = bare(pin.attributes["function"])

    for name, lef in pins.items():
        if lef.get("USE") == "signal" and name not in figures["pins"]:
            raise DatasheetError(f"{library.path}: cell {cell} has no pin {name}")

    for related, output in arcs(library, cell, "timing"):
        figures["timing"][(related, output)] = timing_figures(library, cell, related, output, start)
    for related, output in arcs(library, cell, "internal_power"):
        figures["energy"][(related, output)] = energy_figures(library, cell, related, output, start)
    if group.children("leakage_power"):
        figures["leakage"] = library.leakage(cell)
    elif "cell_leakage_power" in group.attributes:
        figures["leakage"] = {"cell": library.number("cell_leakage_power", group)}
    return figures


def same_shape(corners, cell):
    first_corner, first = next(iter(corners.items()))
    for corner, figures in corners.items():
        for part in ("timing", "energy", "leakage"):
            if list(figures[part]) != list(first[part]):
                raise DatasheetError(f"{figures['path']}: the {part} of {cell} at {corner} does not have the "
                                     f"arcs or states of {first_corner} in {first['path']}")


# document

def section(title):
    return [title, "-" * len(title), ""]


def capacitance(figures):
    if figures is None or figures["capacitance"] is None:
        return DASH
    text = fixed(1e3 * figures["capacitance"])
    edges = [figures[kind] for kind in ("rise_capacitance", "fall_capacitance")]
    if all(value is not None for value in edges):
        text += f" ({', '.join(fixed(1e3 * value) for value in edges)})"
    return text


def heading(cell, facts, summary, design=None):
    width, height = facts["size"]
    kit_width, kit_height = facts["kit_size"]
    count = facts["kit_count"]
    area, kit_area = width * height, count * kit_width * kit_height
    if count == 1:
        counterpart = f"{facts['counterpart']}, {exact(kit_width)} um by {exact(kit_height)} um, {exact(kit_area)} um2"
    else:
        counterpart = (f"{counterparts.in_words(count)} {facts['counterpart']} in parallel, each "
                       f"{exact(kit_width)} um by {exact(kit_height)} um, {exact(kit_area)} um2 in all")

    lines = [f".. generated by make with {SCRIPT}, not to be edited", "", cell, "=" * len(cell), ""]
    lines += [facts["description"][0].upper() + facts["description"][1:].rstrip(".") + ".", ""]
    if design:
        lines += [design, ""]
    summary = summary + [
        ["size", f"{facts['sites']} {'site' if facts['sites'] == 1 else 'sites'} ({exact(width)} um) by "
                 f"{exact(height)} um, {exact(area)} um2"],
        ["kit counterpart", counterpart],
        ["area ratio", f"{area / kit_area:.2f}"]]
    lines += table(None, summary) + [""]
    lines += [f".. figure:: {cell}.svg", "",
              f"   The generated layout, drawn with the colours and stipples of the kit's {facts['lyp']}.", ""]
    return lines


def power(facts):
    corners = facts["corners"]
    first = next(iter(corners.values()))
    if not first["energy"] and not first["leakage"]:
        return []

    lines = section("Power")
    several = len(first["energy"]) > 1
    header = [["corner"]]
    if first["energy"]:
        header += [["input slew", "(ps)"], ["load", "(fF)"]]
    for related, output in first["energy"]:
        prefix = f"{related} to {output}, " if several else ""
        header += [[f"{prefix}{edge} energy", "(fJ)"] for edge in ("rise", "fall")]
    header += [[f"leakage, {when}", "(nW)"] for when in first["leakage"]]
    rows = []
    for corner, figures in corners.items():
        row = [corner]
        if figures["energy"]:
            slew, load = middle(facts["start"])
            row += [fixed(1e3 * slew), fixed(1e3 * load)]
        for energy in figures["energy"].values():
            row += [fixed(1e3 * energy[name]) for name in ENERGY]
        row += [fixed(value) for value in figures["leakage"].values()]
        rows.append(row)
    lines += table(header, rows) + [""]
    text = []
    if first["energy"]:
        slews, loads = facts["start"]["slews"], facts["start"]["loads"]
        text.append("Rise and fall energy are the internal energy of the Liberty tables at the middle point of "
                    f"the starting index, which is point {len(slews) // 2} of its {len(slews)} slews and point "
                    f"{len(loads) // 2} of its {len(loads)} loads, counting from 0. They exclude leakage and the "
                    "C V^2 of the load, so an energy can be negative.")
    if list(first["leakage"]) == ["cell"]:
        text.append("The cell has no input, and its leakage is the cell_leakage_power of the Liberty. The "
                    "characteriser writes 0 where the supply current is below ngspice's current tolerance (1 pA).")
    elif first["leakage"]:
        text.append("Leakage is given for each state of the inputs.")
    return lines + [" ".join(text), ""]


def render(cell, facts):
    corners = facts["corners"]
    names = list(corners)
    first = corners[names[0]]

    summary = []
    outputs = [name for name, pin in first["pins"].items() if "function" in pin]
    if outputs:
        summary.append(["function", ", ".join(f"{name} = {first['pins'][name]['function']}" for name in outputs)])
    summary.append(["drive", facts["drive"]])
    lines = heading(cell, facts, summary)

    # pins
    lines += section("Pins")
    header = [["pin"], ["direction"], ["use"]]
    header += [["capacitance (fF)", corner] for corner in names]
    header += [["antenna gate", "area (um2)"], ["antenna diff", "area (um2)"], ["met1", "tracks"]]
    rows = []
    ordered = sorted(facts["pins"], key=lambda name: facts["pins"][name].get("USE") != "signal")
    for name in ordered:
        lef = facts["pins"][name]
        row = [name, lef.get("DIRECTION", DASH), lef.get("USE", DASH)]
        row += [capacitance(corners[corner]["pins"].get(name)) for corner in names]
        row += [exact(lef[key]) if key in lef else DASH for key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA")]
        row.append(str(facts["tracks"][name]) if name in facts["tracks"] else DASH)
        rows.append(row)
    lines += table(header, rows) + [""]
    lines += ["The capacitance of a pin is followed by its rise and fall capacitance where the Liberty gives "
              "them. The antenna areas are those of the LEF. The tracks are the distinct met1 tracks that reach "
              "the pin at its worst orientation in the proof block. A dash marks a figure that the pin does "
              "not have.", ""]

    # devices
    lines += section("Devices")
    if facts["stages"]:
        header = [["output"], ["input"], ["nfet W", "(um)"], ["nfet", "nf"], ["pfet W", "(um)"], ["pfet", "nf"],
                  ["devices"]]
        rows = []
        for drain, stage in facts["stages"].items():
            row = [drain, ", ".join(stage["inputs"])]
            for kind in ("nfet", "pfet"):
                total, fingers = stage[kind]
                row += [exact(total), str(fingers)] if fingers else [DASH, DASH]
            rows.append(row + [", ".join(stage["names"])])
        lines += table(header, rows) + [""]
        lines += ["The devices are grouped into stages by their drain net. W is the total over the fingers, as "
                  "in the schematic.", ""]
    else:
        lines += ["The cell contains no transistors.", ""]

    # timing
    if first["timing"]:
        lines += section("Timing")
        lines += [f"Delays and transitions are entries of the Liberty tables, without interpolation, in ps. The "
                  f"columns are the input slews of the first header row and, in the second, the loads at points "
                  f"{', '.join(map(str, LOAD_POSITIONS[:-1]))} and {LOAD_POSITIONS[-1]} of the starting load "
                  f"index, counting from 0. The starting index is that of ``{facts['sources']['char']}``, whose "
                  "loads are the kit's loads per unit drive scaled by the drive of the cell. The characteriser "
                  "can refine the index of each corner with points in between, but the starting points stay in "
                  "it, so the columns name the same loads at every corner.", ""]
        for corner in names:
            for (related, output), timing in corners[corner]["timing"].items():
                header = [["input slew (ps)", "load (fF)"]]
                header += [[fixed(1e3 * slew), fixed(1e3 * load)] for slew in SLEWS for load in timing["loads"]]
                rows = [[name] + [fixed(1e3 * value) for value in timing["rows"][name]] for name in TIMING]
                lines += table(header, rows, f"{related} to {output} at {corner}") + [""]
        lines += ["The largest load that each output drives:", ""]
        header = [["output"]] + [["max_capacitance (fF)", corner] for corner in names]
        rows = []
        for related, output in first["timing"]:
            row = [output] + [fixed(1e3 * corners[corner]["timing"][(related, output)]["max_capacitance"])
                              for corner in names]
            if row not in rows:
                rows.append(row)
        lines += table(header, rows) + [""]

    lines += power(facts)

    # sources
    lines += section("Sources")
    sources = facts["sources"]
    files = [sources["table"], sources["char"], *sources["liberty"], sources["lef"], sources["schematic"],
             sources["access"]]
    lines += [f"This page is written by ``make`` with ``{SCRIPT}`` and must not be edited. Its figures were read "
              f"from {', '.join(f'``{name}``' for name in files)} and the kit's LEF ``{sources['kit_lef']}``. "
              "The Liberty files come from ``make characterise`` (the project's characteriser, "
              "``ixtrak_char char/ixtrak_15t.toml``) on the netlists that ``signoff extract`` writes, the access "
              "report from ``make block``, and the picture beside the page from the generator "
              "(``ixtrak_cellgen cells/ixtrak_15t.toml``).", ""]
    return "\n".join(lines[:-1]) + "\n"


def render_decap(cell, facts):
    corners = facts["corners"]
    width, height = facts["size"]
    article = {"nfet": "an", "pfet": "a"}
    described = [f"{device['name']}, {article[device['kind']]} {device['kind']} of W {exact(device['width'])} um "
                 f"and L {exact(device['length'])} um, has its gate on {device['gate']} and its source and drain "
                 f"on {device['drain']}" for device in facts["decap"]]
    design = (f"The cell holds two long-channel devices across the supplies. {described[0]}, and {described[1]}. "
              "With the supplies up both channels are inverted, so the two gate capacitances lie in parallel "
              "between VPWR and VGND.")
    lines = heading(cell, facts, [], design)

    # pins
    lines += section("Pins")
    rows = [[name, pin["DIRECTION"], pin["USE"]] for name, pin in facts["pins"].items()]
    lines += table([["pin"], ["direction"], ["use"]], rows) + [""]
    lines += ["The cell has no signal pin. Directions and uses are those of the LEF.", ""]

    # devices
    lines += section("Devices")
    header = [["device"], ["model"], ["gate"], ["drain and", "source"], ["body"], ["W", "(um)"], ["L", "(um)"],
              ["nf"], ["gate area", "(um2)"]]
    rows = [[device["name"], device["model"], device["gate"], device["drain"], device["body"],
             exact(device["width"]), exact(device["length"]), str(device["fingers"]),
             exact(round(device["width"] * device["length"], 6))] for device in facts["decap"]]
    lines += table(header, rows) + [""]
    lines += ["W, L and nf are those of the schematic, and the gate area is W times L.", ""]

    # bench
    lines += section("Decoupling")
    header = [["corner"]] + [[label, f"({unit})"] for label, unit, _ in DECAP_FIGURES]
    rows = [[corner] + [fixed(facts["bench"][corner][key]) for _, _, key in DECAP_FIGURES] for corner in corners]
    lines += table(header, rows) + [""]
    unresolved = ""
    if all(facts["bench"][corner]["current_na"] < RESOLVED_NA for corner in corners):
        unresolved = (" The currents lie below ngspice's current tolerance (1 pA), so they show only that no device "
                      "conducts between the rails.")
    lines += ["These are the figures of the decap bench (``benches/decap_8.sp``), which ``signoff sim`` runs on the "
              "netlist that ``signoff extract`` writes for the cell, at each corner. An ac analysis gives the "
              "capacitance between VPWR and VGND at 10 MHz and at 1 GHz, and an operating point gives the current "
              "drawn from VPWR. The capacitance per area is the capacitance at 10 MHz over the area of the cell, "
              f"{exact(width * height)} um2.{unresolved}", ""]

    lines += power(facts)

    # sources
    lines += section("Sources")
    sources = facts["sources"]
    files = [sources["table"], *sources["liberty"], sources["lef"], sources["schematic"], sources["decap_bench"]]
    lines += [f"This page is written by ``make`` with ``{SCRIPT}`` and must not be edited. Its figures were read "
              f"from {', '.join(f'``{name}``' for name in files)} and the kit's LEF ``{sources['kit_lef']}``. "
              "The Liberty files come from ``make characterise`` (the project's characteriser, "
              "``ixtrak_char char/ixtrak_15t.toml``) on the netlists that ``signoff extract`` writes, the bench "
              "report from ``scripts/decap_bench.py``, and the picture beside the page from the generator "
              "(``ixtrak_cellgen cells/ixtrak_15t.toml``).", ""]
    return "\n".join(lines[:-1]) + "\n"


def gather(args):
    drive = drive_of(args.cell)
    start = read_start(args.char, drive)
    setup = read_table(args.table, args.cell)
    description, ports, devices = read_schematic(args.schematic, args.cell)

    lef = read_lef(args.lef, [args.cell])[args.cell]
    pins = lef["pins"]
    if sorted(ports) != sorted(pins):
        raise DatasheetError(f"{args.schematic}: the ports {' '.join(ports)} are not the pins "
                             f"{' '.join(pins)} of {args.lef}")
    for name, pin in pins.items():
        if "DIRECTION" not in pin or "USE" not in pin:
            raise DatasheetError(f"{args.lef}: pin {name} of {args.cell} lacks DIRECTION or USE")
    decap = setup["kind"] == "decap"
    if decap:
        devices = decap_devices(devices, args.schematic)
        for name, pin in pins.items():
            if pin["USE"] == "signal":
                raise DatasheetError(f"{args.lef}: pin {name} of the decap cell {args.cell} is a signal pin")

    sites = lef["size"][0] / setup["site_width"]
    if abs(sites - round(sites)) > SITE_TOLERANCE:
        raise DatasheetError(f"{args.lef}: the width {lef['size'][0]:g} of {args.cell} is not a whole number "
                             f"of sites of {setup['site_width']:g}")

    kit_lef = expand(setup["kit_lef"], args.table)
    kit = read_lef(kit_lef, [setup["counterpart"]], "kit LEF")[setup["counterpart"]]

    corners = {}
    for path in args.liberty:
        library = liberty.read(path)
        corner = check_library(library)
        if corner in corners:
            raise DatasheetError(f"{path}: corner {corner} is also that of {corners[corner]['path']}")
        corners[corner] = corner_figures(library, args.cell, pins, start)
        corners[corner]["path"] = path
        if decap and list(corners[corner]["leakage"]) != ["cell"]:
            raise DatasheetError(f"{path}: the decap cell {args.cell} has no cell_leakage_power")
    same_shape(corners, args.cell)

    facts = {"description": description, "drive": str(drive), "start": start, "size": lef["size"],
             "sites": round(sites), "counterpart": setup["counterpart"], "kit_count": setup["count"],
             "kit_size": kit["size"], "lyp": setup["layer_properties"], "pins": pins, "corners": corners,
             "sources": {"table": shown_path(args.table), "char": shown_path(args.char),
                         "liberty": [shown_path(path) for path in args.liberty],
                         "lef": shown_path(args.lef), "schematic": shown_path(args.schematic),
                         "access": shown_path(args.access), "kit_lef": setup["kit_lef"]}}

    if decap:
        width, height = lef["size"]
        facts["decap"] = devices
        facts["bench"] = read_decap_bench(args.decap_bench, args.cell, list(corners), width * height)
        facts["sources"]["decap_bench"] = shown_path(args.decap_bench)
        return facts

    signals = [name for name, pin in pins.items() if pin["USE"] == "signal"]
    facts["tracks"] = read_access(args.access, args.cell, signals)
    facts["stages"] = stages(devices)
    return facts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write the datasheet of one Ixtrak cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--table", required=True, help="the library table, cells/ixtrak_15t.toml")
    parser.add_argument("--char", required=True,
                        help="the characteriser's configuration, char/ixtrak_15t.toml, for the starting index")
    parser.add_argument("--liberty", nargs="+", required=True, help="one Liberty file per corner")
    parser.add_argument("--lef", required=True, help="the cell's own LEF")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--access", required=True, help="pin-access report of the proof block")
    parser.add_argument("--decap-bench", help="the decap bench report, which the page of a decap cell needs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        facts = gather(args)
        text = render_decap(args.cell, facts) if "decap" in facts else render(args.cell, facts)
    except (liberty.LibertyError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {shown_path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
