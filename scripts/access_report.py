"""A reader of the pin-access report that scripts/pin_access.py writes."""

import pathlib

WORST_HEADER = ["master", "pin", "worst", "points", "tracks"]


class AccessReportError(Exception):
    pass


def worst_tracks(path, wanted=()):
    """(master, pin) -> fewest distinct met1 tracks, from the table of worst orientations."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise AccessReportError(f"{path}: no such pin-access report")
    except OSError as error:
        raise AccessReportError(f"{path}: {error.strerror}")

    starts = [number for number, line in enumerate(lines) if line.split() == WORST_HEADER]
    if len(starts) != 1:
        raise AccessReportError(f"{path}: {len(starts)} tables of worst orientations, expected one")

    tracks = {}
    for number in range(starts[0] + 1, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        where = f"{path}:{number + 1}"
        if len(fields) not in (5, 6) or (len(fields) == 6 and fields[5] != "shortfall"):
            raise AccessReportError(f"{where}: cannot read {lines[number].strip()!r}")
        master, pin, _, points, count = fields[:5]
        if not (points.isdigit() and count.isdigit()):
            raise AccessReportError(f"{where}: points and tracks must be whole numbers in {lines[number].strip()!r}")
        if (master, pin) in tracks:
            raise AccessReportError(f"{where}: a second row for {master} {pin}")
        tracks[(master, pin)] = int(count)

    for master, pin in wanted:
        if (master, pin) not in tracks:
            raise AccessReportError(f"{path}: no row for {master} {pin}")
    return tracks
