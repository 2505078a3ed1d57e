"""Pin-access count of a placed block, run by `openroad -python -exit`."""

import argparse
import pathlib
import re
import subprocess
import sys

SUPPLIES = ("POWER", "GROUND")
LEAST_TRACKS = 2
ROW_NAMES = ("lower", "upper")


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


def tracks_by_row(points, transform, columns, rows, bottom, height, count):
    """Distinct met1 tracks among the points on a crossing, in each of the count rows that an
    instance spans from bottom, lowest first."""
    found = [set() for _ in range(count)]
    for x, y in points:
        px, py = transform(x, y)
        column, row = columns.index(px), rows.index(py)
        if column is None or row is None:
            continue
        level = (py - bottom) // height
        if not 0 <= level < count:
            raise AccessError(f"an access point at y = {py} lies outside the {count} rows from y = {bottom}")
        found[level].add(row)
    return tuple(len(tracks) for tracks in found)


def span(master, height, row_height):
    """Rows that a master spans; the row table has columns for two."""
    if row_height < 1 or height < 1 or height % row_height:
        raise AccessError(f"{master} is {height} high, no whole number of rows of {row_height}")
    rows = height // row_height
    if rows > len(ROW_NAMES):
        raise AccessError(f"{master} spans {rows} rows, and the report has columns for {len(ROW_NAMES)}")
    return rows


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


def weakest_row(figures):
    """The orientation whose weaker row has the fewest tracks, then the fewest in both; ties go to the first name."""
    if not figures:
        raise AccessError("no figure to judge")
    return min(sorted(figures.items()), key=lambda item: (min(item[1]), sum(item[1])))


def judge_rows(records):
    """records: (master, pin, orient) -> tracks per row. Gives master pin -> (orient, tracks per row)."""
    by_pin = {}
    for (master, pin, orient), figure in records.items():
        by_pin.setdefault((master, pin), {})[orient] = figure
    return {key: weakest_row(figures) for key, figures in by_pin.items()}


def short(tracks):
    return tracks < LEAST_TRACKS


def shortfalls(verdict):
    return sorted(key for key, (_, _, tracks) in verdict.items() if short(tracks))


def row_shortfalls(verdict):
    return sorted(key for key, (_, tracks) in verdict.items() if short(min(tracks)))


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


def report(records, verdict, sources, title, row_verdict=None):
    lines = [f"# {title}",
             "# written by scripts/pin_access.py count from " + ", ".join(sources),
             "# points: access points on a crossing of a met2 (vertical) and a met1 (horizontal) track, fewest over the instances of one orientation",
             "# tracks: distinct met1 tracks among them; a master pin is judged at its worst orientation"]
    if row_verdict:
        lines.append("# lower, upper: for a master two rows high, distinct met1 tracks in each of its rows as placed, "
                     "at the orientation whose weaker row has the fewest")
    lines += ["", f"{'master':34} {'pin':4} {'orient':6} {'points':>6} {'tracks':>6}"]
    for (master, pin, orient), (points, tracks) in sorted(records.items()):
        lines.append(f"{master:34} {pin:4} {orient:6} {points:6d} {tracks:6d}")
    if row_verdict:
        lines += ["", f"{'master':34} {'pin':4} {'worst':6} {'lower':>6} {'upper':>6}"]
        for (master, pin), (orient, tracks) in sorted(row_verdict.items()):
            mark = "  shortfall" if short(min(tracks)) else ""
            lines.append(f"{master:34} {pin:4} {orient:6} " + " ".join(f"{count:6d}" for count in tracks) + mark)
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
    """(master, pin, orient) -> (points, tracks) for every signal pin of the database's instances, and
    (master, pin, orient) -> tracks per row for the pins of masters that span more than one row."""
    _, keep, block = load(path)
    columns, rows = track_grids(block, path)
    heights = [row.getSite().getHeight() for row in block.getRows()]
    if not heights:
        raise AccessError(f"{path}: no rows")
    row_height = min(heights)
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
    records, by_row = {}, {}
    for inst in block.getInsts():
        orient = inst.getOrient()
        left, bottom = inst.getLocation()
        offset = ((left - columns.origin) % columns.step, (bottom - rows.origin) % rows.step)
        first = offsets.setdefault((inst.getMaster().getName(), orient), offset)
        if offset != first:
            raise AccessError(f"{path}: instances of {inst.getMaster().getName()} in {orient} lie at different "
                              "offsets to the tracks, so their access points can't be told apart")

        # the router keeps each point already turned to its instance's orientation, relative to
        # the lower-left corner, so only the location is added
        def placed(x, y, left=left, bottom=bottom):
            return x + left, y + bottom

        master = inst.getMaster().getName()
        spanned = span(master, inst.getMaster().getHeight(), row_height)
        for term in inst.getITerms():
            mterm = term.getMTerm()
            if mterm.getSigType() in SUPPLIES:
                continue
            key = (master, mterm.getName(), orient)
            pin_points = points.get((master, mterm.getName()), [])
            figure = tracks_of(pin_points, placed, columns, rows)
            if key not in records or (figure[1], figure[0]) < (records[key][1], records[key][0]):
                records[key] = figure
            if spanned > 1:
                per_row = tracks_by_row(pin_points, placed, columns, rows, bottom, row_height, spanned)
                if key not in by_row or (min(per_row), sum(per_row)) < (min(by_row[key]), sum(by_row[key])):
                    by_row[key] = per_row
    if not records:
        raise AccessError(f"{path}: no instance with a signal pin")
    return records, by_row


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
    records, by_row = {}, {}
    for path in args.databases:
        found, found_by_row = count_database(path)
        for key, figure in found.items():
            if key in records:
                raise AccessError(f"{path}: {key[0]}/{key[1]} in {key[2]} is counted in two databases")
            records[key] = figure
        by_row.update(found_by_row)
    verdict = judge(records)
    row_verdict = judge_rows(by_row)
    text = report(records, verdict, args.databases, args.title, row_verdict)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    unlisted = 0
    for master, pin in shortfalls(verdict):
        orient, points, tracks = verdict[(master, pin)]
        listed = (master, pin) in misses
        unlisted += not listed
        state = "listed in the pending list" if listed else "not on the pending list"
        print(f"shortfall {master}/{pin}: {tracks} distinct met1 tracks in {orient} ({state})")
    for master, pin in row_shortfalls(row_verdict):
        orient, tracks = row_verdict[(master, pin)]
        listed = (master, pin) in misses
        unlisted += not listed
        state = "listed in the pending list" if listed else "not on the pending list"
        weak = ", ".join(f"{count} distinct met1 tracks in the {ROW_NAMES[index]} row"
                         for index, count in enumerate(tracks) if short(count))
        print(f"shortfall {master}/{pin}: {weak} in {orient} ({state})")
    print(f"{len(verdict)} master pins counted, {len(shortfalls(verdict))} short of two tracks, "
          f"{len(row_shortfalls(row_verdict))} short of two tracks in one of their rows; report {args.report}")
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
