"""Pin-access count of a placed block, run by `openroad -python -exit`."""

import argparse
import pathlib
import re
import subprocess
import sys

SUPPLIES = ("POWER", "GROUND")
LEAST_TRACKS = 2


class AccessError(Exception):
    pass


class Grid:
    """One direction of a track grid: origin, count and step in database units."""

    def __init__(self, origin, count, step):
        if count < 1 or step < 1:
            raise AccessError(f"a track grid of {count} tracks at step {step}")
        self.origin, self.count, self.step = origin, count, step

    def index(self, value):
        offset = value - self.origin
        if offset % self.step:
            return None
        index = offset // self.step
        return index if 0 <= index < self.count else None


def tracks_of(points, transform, columns, rows):
    """Distinct met1 rows among the points that land on a crossing once placed."""
    on_crossing = []
    for x, y in points:
        px, py = transform(x, y)
        column, row = columns.index(px), rows.index(py)
        if column is not None and row is not None:
            on_crossing.append(row)
    return len(on_crossing), len(set(on_crossing))


def worst(figures):
    """The fewest distinct tracks, then the fewest points; ties go to the first name in order."""
    if not figures:
        raise AccessError("no figure to judge")
    return min(sorted(figures.items()), key=lambda item: (item[1][1], item[1][0]))


def judge(records):
    """records: (master, pin, orient) -> (points, tracks). Gives master pin -> (orient, points, tracks)."""
    by_pin = {}
    for (master, pin, orient), figure in records.items():
        by_pin.setdefault((master, pin), {})[orient] = figure
    verdict = {}
    for key, figures in by_pin.items():
        orient, (points, tracks) = worst(figures)
        verdict[key] = (orient, points, tracks)
    return verdict


def short(tracks):
    return tracks < LEAST_TRACKS


def shortfalls(verdict):
    return sorted(key for key, (_, _, tracks) in verdict.items() if short(tracks))


def known_misses(pending):
    """pin_access:CELL/PIN rows of the pending list."""
    try:
        text = pathlib.Path(pending).read_text()
    except OSError as error:
        raise AccessError(f"{pending}: {error.strerror}")
    misses = set()
    for line in text.splitlines():
        match = re.match(r"pin_access:(\S+)/(\S+)\s", line + " ")
        if match:
            misses.add((match.group(1), match.group(2)))
    return misses


def report(records, verdict, sources, title):
    lines = [f"# {title}",
             "# written by scripts/pin_access.py count from " + ", ".join(sources),
             "# points: access points on a crossing of a met2 (vertical) and a met1 (horizontal) track, fewest over the instances of one orientation",
             "# tracks: distinct met1 tracks among them; a master pin is judged at its worst orientation",
             "",
             f"{'master':34} {'pin':4} {'orient':6} {'points':>6} {'tracks':>6}"]
    for (master, pin, orient), (points, tracks) in sorted(records.items()):
        lines.append(f"{master:34} {pin:4} {orient:6} {points:6d} {tracks:6d}")
    lines += ["", f"{'master':34} {'pin':4} {'worst':6} {'points':>6} {'tracks':>6}"]
    for (master, pin), (orient, points, tracks) in sorted(verdict.items()):
        mark = "  shortfall" if short(tracks) else ""
        lines.append(f"{master:34} {pin:4} {orient:6} {points:6d} {tracks:6d}{mark}")
    return "\n".join(lines) + "\n"


# openroad side

def load(path):
    import odb
    from openroad import Design, Tech

    path = pathlib.Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such database")
    with open(path, "rb") as handle:
        head = handle.read(64)
    if not head:
        raise AccessError(f"{path}: empty file")
    tech = Tech()
    design = Design(tech)
    try:
        design.readDb(str(path))
    except Exception as error:
        raise AccessError(f"{path}: not a readable database ({error})")
    block = design.getBlock()
    if block is None:
        raise AccessError(f"{path}: the database holds no block")
    # the caller keeps tech and design, because the block dies with them
    return odb, (tech, design), block


def track_grids(block, path):
    """Vertical tracks of met2, the vertical layer above met1, and horizontal tracks of met1."""
    patterns = {}
    for grid in block.getTrackGrids():
        patterns[grid.getTechLayer().getName()] = grid
    for layer in ("met1", "met2"):
        if layer not in patterns:
            raise AccessError(f"{path}: no {layer} tracks")
        if patterns[layer].getNumGridPatternsX() != 1 or patterns[layer].getNumGridPatternsY() != 1:
            raise AccessError(f"{path}: {layer} must have one track pattern in each direction")
    return Grid(*patterns["met2"].getGridPatternX(0)), Grid(*patterns["met1"].getGridPatternY(0))


def count_database(path):
    """(master, pin, orient) -> (points, tracks) for every signal pin of the database's instances."""
    odb, keep, block = load(path)
    columns, rows = track_grids(block, path)
    points = {}
    for access in block.getAccessPoints():
        mpin = access.getMPin()
        if mpin is None:
            continue
        x, y = access.getPoint()
        key = (mpin.getMaster().getName(), mpin.getMTerm().getName())
        points.setdefault(key, []).append((x, y))
    if not points:
        raise AccessError(f"{path}: no access point of any instance pin; was pin access run?")

    # the points of a master pin are pooled over its instances, which is exact only while
    # every instance of one orientation sits at the same offset to the tracks
    offsets = {}
    records = {}
    for inst in block.getInsts():
        orient = inst.getOrient()
        transform = inst.getTransform()
        origin = odb.Point(0, 0)
        transform.apply(origin)
        offset = ((origin.getX() - columns.origin) % columns.step, (origin.getY() - rows.origin) % rows.step)
        first = offsets.setdefault((inst.getMaster().getName(), orient), offset)
        if offset != first:
            raise AccessError(f"{path}: instances of {inst.getMaster().getName()} in {orient} lie at different "
                              "offsets to the tracks, so their access points can't be told apart")

        def placed(x, y, transform=transform):
            point = odb.Point(x, y)
            transform.apply(point)
            return point.getX(), point.getY()

        for term in inst.getITerms():
            mterm = term.getMTerm()
            if mterm.getSigType() in SUPPLIES:
                continue
            master = inst.getMaster().getName()
            key = (master, mterm.getName(), orient)
            figure = tracks_of(points.get((master, mterm.getName()), []), placed, columns, rows)
            if key not in records or (figure[1], figure[0]) < (records[key][1], records[key][0]):
                records[key] = figure
    if not records:
        raise AccessError(f"{path}: no instance with a signal pin")
    return records


def read_placed(tech_lef, lefs, placed_def):
    from openroad import Design, Tech

    tech = Tech()
    tech.readLef(tech_lef)
    for lef in lefs:
        tech.readLef(lef)
    design = Design(tech)
    design.readDef(placed_def)
    return tech, design


def write_database(tech_lef, lefs, placed_def, orient, out, layers):
    import odb

    tech, design = read_placed(tech_lef, lefs, placed_def)
    block = design.getBlock()
    for inst in list(block.getInsts()):
        if inst.getOrient() != orient:
            odb.dbInst.destroy(inst)
    design.evalTclString(f"set_routing_layers -signal {layers}")
    design.evalTclString("pin_access")
    design.writeDb(out)


def orientations(tech_lef, lefs, placed_def):
    tech, design = read_placed(tech_lef, lefs, placed_def)
    return sorted({inst.getOrient() for inst in design.getBlock().getInsts()})


def databases(args):
    for path in (args.tech, args.placed, *args.lef):
        if not pathlib.Path(path).is_file():
            raise AccessError(f"{path}: no such file")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("pin_access_*.odb"):
        stale.unlink()
    for orient in orientations(args.tech, args.lef, args.placed):
        target = out / f"pin_access_{orient}.odb"
        command = ["openroad", "-python", "-exit", "-no_init", __file__, "database", "--tech", args.tech,
                   "--placed", args.placed, "--orient", orient, "--out", str(target), "--layers", args.layers,
                   "--lef", *args.lef]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise AccessError(f"pin access on the {orient} instances failed")
        print(f"wrote {target}")


def count(args):
    target = pathlib.Path(args.report)
    target.unlink(missing_ok=True)
    misses = known_misses(args.pending) if args.pending else set()
    records = {}
    for path in args.databases:
        for key, figure in count_database(path).items():
            if key in records:
                raise AccessError(f"{path}: {key[0]}/{key[1]} in {key[2]} is counted in two databases")
            records[key] = figure
    verdict = judge(records)
    text = report(records, verdict, args.databases, args.title)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    unlisted = 0
    for master, pin in shortfalls(verdict):
        orient, points, tracks = verdict[(master, pin)]
        listed = (master, pin) in misses
        unlisted += not listed
        state = "listed in the pending list" if listed else "not on the pending list"
        print(f"shortfall {master}/{pin}: {tracks} distinct met1 tracks in {orient} ({state})")
    print(f"{len(verdict)} master pins counted, {len(shortfalls(verdict))} short of two tracks; report {args.report}")
    return 1 if unlisted and not args.compare_only else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="pin_access.py")
    commands = parser.add_subparsers(dest="command", required=True)
    many = commands.add_parser("databases")
    one = commands.add_parser("database")
    for sub in (many, one):
        sub.add_argument("--tech", required=True)
        sub.add_argument("--lef", nargs="+", required=True)
        sub.add_argument("--placed", required=True, help="the placed block as DEF")
        sub.add_argument("--layers", default="met1-met5")
        sub.add_argument("--out", required=True)
    one.add_argument("--orient", required=True)
    tally = commands.add_parser("count")
    tally.add_argument("--report", required=True)
    tally.add_argument("--pending", help="pending list whose pin_access: rows are known shortfalls")
    tally.add_argument("--title", default="pin access of the proof block")
    tally.add_argument("--compare-only", action="store_true", help="report shortfalls without failing")
    tally.add_argument("databases", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "databases":
            databases(args)
            return 0
        if args.command == "database":
            write_database(args.tech, args.lef, args.placed, args.orient, args.out, args.layers)
            return 0
        return count(args)
    except AccessError as error:
        print(f"pin_access.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    status = main(sys.argv[1:])
    sys.stdout.flush()
    sys.stderr.flush()
    # openroad -python -exit ignores the script's exit status, so the status leaves by os._exit
    import os
    os._exit(status)
