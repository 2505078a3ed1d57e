#!/usr/bin/env python3
"""Writes the tree128 proof block: its structural netlist and its floorplan."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))
from liberty import LibertyError, read as read_liberty_file  # noqa: E402

LEAVES_PER_TREE = 64
FANOUT = 4
UTILISATION = 0.70
TAP_DISTANCE_UM = 14.0


class BlockError(Exception):
    pass


class Platform:
    def __init__(self, site_width, row_height, tap_area):
        self.site_width = site_width
        self.row_height = row_height
        self.tap_area = tap_area


def read_table(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise BlockError(f"{path}: no such library table")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BlockError(f"{path}: {error}")
    cells = table.get("cell")
    if not isinstance(cells, list) or not cells:
        raise BlockError(f"{path}: the table lists no [[cell]]")
    for cell in cells:
        if not isinstance(cell, dict) or "name" not in cell or "kind" not in cell:
            raise BlockError(f"{path}: a [[cell]] lacks name or kind")
    return table, cells


def read_liberty(path):
    """Area and output functions of every cell, from a Liberty file."""
    try:
        library = read_liberty_file(path)
    except LibertyError as error:
        raise BlockError(str(error))
    cells = {}
    for cell in library.group.children("cell"):
        if "area" not in cell.attributes:
            raise BlockError(f"{path}: cell {cell.name} has no area")
        try:
            area = float(cell.attributes["area"])
        except ValueError:
            raise BlockError(f"{path}: cell {cell.name} has a garbled area {cell.attributes['area']}")
        pins = {pin.name: (pin.attributes.get("direction"), pin.attributes.get("function"))
                for pin in cell.children("pin")}
        cells[cell.name] = {"area": area, "pins": pins}
    if not cells:
        raise BlockError(f"{path}: no cell group")
    return cells


def drive(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 0


def classify(cells, liberty, prefix):
    """Sorts the library's cells into the clock tree, the data tree, ties and decaps."""
    clock, data, ties, decaps = [], [], [], []
    for cell in cells:
        name, kind = cell["name"], cell["kind"]
        if kind in ("tap", "fill"):
            continue
        if name not in liberty:
            raise BlockError(f"cell {name} is not in the Liberty file")
        pins = liberty[name]["pins"]
        inputs = sorted(pin for pin, (direction, _) in pins.items() if direction == "input")
        outputs = sorted(pin for pin, (direction, _) in pins.items() if direction == "output")
        if kind == "tie":
            if inputs or not outputs:
                raise BlockError(f"tie cell {name} must have outputs only")
            ties.append((name, outputs))
            continue
        if kind == "decap":
            if inputs or outputs:
                raise BlockError(f"decap cell {name} must have no signal pin")
            decaps.append(name)
            continue
        if kind != "logic":
            raise BlockError(f"cell {name} has an unknown kind {kind}")
        if len(inputs) != 1 or len(outputs) != 1:
            raise BlockError(f"cell {name} is not a single-input driver; the tree has no place for it")
        entry = (name, inputs[0], outputs[0])
        short = name[len(prefix):] if name.startswith(prefix) else name
        (clock if short.startswith("clk") else data).append(entry)
    if not data:
        raise BlockError("the library has no data driver for the leaves")
    return clock, data, ties, decaps


def ordered(drivers, liberty):
    return sorted(drivers, key=lambda entry: (-drive(entry[0]), -liberty[entry[0]]["area"], entry[0]))


def build_tree(prefix, port, inner, leaf, decaps):
    """A fan-out tree of FANOUT per level from one port to LEAVES_PER_TREE leaves, with the
    inner drivers taken in the order given and the decaps listed right after its root driver."""
    levels = round(math.log(LEAVES_PER_TREE, FANOUT))
    if FANOUT ** levels != LEAVES_PER_TREE:
        raise BlockError("the leaf count is no power of the fan-out")
    instances, outputs = [], []
    sources = [port]
    slot = 0
    for level in range(levels):
        nets = []
        for index in range(FANOUT ** level):
            cell, pin_in, pin_out = inner[slot % len(inner)]
            slot += 1
            net = f"{prefix}_n{level}_{index}"
            instances.append((cell, f"{prefix}_l{level}_{index}", {pin_in: sources[index // FANOUT] if level else port,
                                                                   pin_out: net}))
            nets.append(net)
            if level == 0:
                instances += [(decap, f"{prefix}_decap{number}", {}) for number, decap in enumerate(decaps)]
        sources = nets
    if slot < len(inner):
        raise BlockError(f"the {prefix} tree has {slot} inner places for {len(inner)} cells")
    cell, pin_in, pin_out = leaf
    for index in range(LEAVES_PER_TREE):
        out = f"{prefix}_leaf_{index}"
        instances.append((cell, f"{prefix}_leaf{index}", {pin_in: sources[index // FANOUT], pin_out: out}))
        outputs.append(out)
    return instances, outputs


def netlist(name, clock, data, leaf, ties, decaps, liberty, source):
    instances, outputs = [], []
    for prefix, port, drivers in (("clk", "clk", clock or data), ("data", "din", data)):
        tree, leaves = build_tree(prefix, port, drivers, leaf, decaps)
        instances += tree
        outputs += leaves
    for index, (cell, pins) in enumerate(ties):
        connections = {}
        for pin in pins:
            out = f"tie{index}_{pin.lower()}"
            connections[pin] = out
            outputs.append(out)
        instances.append((cell, f"tie{index}", connections))

    lines = [f"// generated by block/tree128/generate.py from {source}; do not edit",
             f"module {name} ("]
    ports = ["clk", "din"] + outputs
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}", ");"]
    lines += ["    input clk;", "    input din;"] + [f"    output {port};" for port in outputs]
    wires = sorted({net for _, _, pins in instances for net in pins.values()} - set(ports))
    lines += [f"    wire {net};" for net in wires]
    for cell, instance, pins in instances:
        joined = ", ".join(f".{pin}({net})" for pin, net in sorted(pins.items()))
        lines.append(f"    {cell} {instance} ({joined});")
    lines += ["endmodule", ""]
    area = sum(liberty[cell]["area"] for cell, _, _ in instances)
    return "\n".join(lines), area, len(instances)


def taps_in_row(width, row, site_width):
    """Taps that `tapcell -distance 14` puts in one row: every 28 um, odd rows shifted by 14 um."""
    pitch = 2 * TAP_DISTANCE_UM
    start = 0.0 if row % 2 == 0 else TAP_DISTANCE_UM
    if start >= width:
        return 1
    return int((width - start - site_width) // pitch) + 1


def floorplan(area, platform, margin_sites=20, margin_rows=2):
    """Core and die on whole sites and rows, sized for UTILISATION with the taps counted."""
    best = None
    for rows in range(2, 200):
        height = rows * platform.row_height
        sites = math.ceil(height / platform.site_width)
        for width_sites in range(max(2, sites - sites // 2), sites + sites // 2 + 1):
            width = width_sites * platform.site_width
            taps = sum(taps_in_row(width, row, platform.site_width) for row in range(rows))
            utilisation = (area + taps * platform.tap_area) / (width * height)
            score = abs(utilisation - UTILISATION)
            if best is None or score < best[0] - 1e-12:
                best = (score, rows, width_sites, utilisation, taps)
        if best and best[1] < rows - 4:
            break
    _, rows, width_sites, utilisation, taps = best
    x0 = margin_sites * platform.site_width
    y0 = margin_rows * platform.row_height
    core = (x0, y0, x0 + width_sites * platform.site_width, y0 + rows * platform.row_height)
    die = (0.0, 0.0, core[2] + x0, core[3] + y0)
    return die, core, utilisation, taps


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def floorplan_text(die, core, utilisation, taps, area, instances, source):
    return "\n".join([
        f"# generated by block/tree128/generate.py from {source}; do not edit",
        f"# {instances} cells of {number(area)} um2 and about {taps} taps, planned at {utilisation * 100:.1f} %",
        "export DIE_AREA = " + " ".join(number(value) for value in die),
        "export CORE_AREA = " + " ".join(number(value) for value in core),
        "",
    ])


PLATFORMS = {
    "ixtrak_15t": Platform(0.48, 5.55, 2.664),
    "sky130hd": Platform(0.46, 2.72, 1.251),
}

def kit_counterparts(clock, data, ties, decaps, counterparts, kit_liberty):
    """The kit's cell that the table names beside each of ours."""
    def rename(name, pins):
        # where the counterpart is several kit cells in parallel (kit_count), as inv_32's two inv_16, one stands in
        kit = counterparts.get(name)
        if not kit:
            raise BlockError(f"the table names no kit counterpart of {name}")
        if kit not in kit_liberty:
            raise BlockError(f"the kit has no {kit} for {name}")
        missing = [pin for pin in pins if pin not in kit_liberty[kit]["pins"]]
        if missing:
            raise BlockError(f"the kit's {kit} has no pin {missing[0]} of {name}")
        return kit
    return ([(rename(n, (i, o)), i, o) for n, i, o in clock], [(rename(n, (i, o)), i, o) for n, i, o in data],
            [(rename(n, pins), pins) for n, pins in ties], [rename(n, ()) for n in decaps])


def generate(table_path, liberty_path, out, kit_liberty=None):
    table, cells = read_table(table_path)
    library = table.get("library", {}).get("name")
    if not library:
        raise BlockError(f"{table_path}: [library] has no name")
    prefix = library + "__"
    liberty = read_liberty(liberty_path)
    clock, data, ties, decaps = classify(cells, liberty, prefix)
    counterparts = {cell["name"]: cell.get("kit") for cell in cells}
    leaf = min(data, key=lambda entry: (liberty[entry[0]]["area"], entry[0]))
    clock, data = ordered(clock, liberty), ordered(data, liberty)
    platform = PLATFORMS.get(library)
    if platform is None:
        raise BlockError(f"no platform for library {library}")
    source = f"{pathlib.Path(table_path).name} and {pathlib.Path(liberty_path).name}"
    if kit_liberty is not None:
        kit = read_liberty(kit_liberty)
        # renamed after ordering, so that each kit cell takes the place of its counterpart in our tree
        clock, data, ties, decaps = kit_counterparts(clock, data, ties, decaps, counterparts, kit)
        leaf = kit_counterparts([], [leaf], [], [], counterparts, kit)[1][0]
        liberty, platform = kit, PLATFORMS["sky130hd"]
        source = f"{pathlib.Path(table_path).name}, with the kit's cells of {pathlib.Path(kit_liberty).name}"
    text, area, count = netlist("tree128", clock, data, leaf, ties, decaps, liberty, source)
    die, core, utilisation, taps = floorplan(area, platform)
    out.mkdir(parents=True, exist_ok=True)
    (out / "tree128.v").write_text(text)
    (out / "floorplan.mk").write_text(floorplan_text(die, core, utilisation, taps, area, count, source))
    return count, utilisation


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("liberty")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--kit-liberty", help="write the same tree from the kit's cells")
    args = parser.parse_args(argv)
    try:
        count, utilisation = generate(args.table, args.liberty, args.out, args.kit_liberty)
    except BlockError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}/tree128.v ({count} cells) and floorplan.mk ({utilisation * 100:.1f} % planned)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
