"""The index that the characteriser starts each cell from, read from its configuration."""

import math
import re
import tomllib


class StartIndexError(Exception):
    pass


def drive_of(cell):
    drive = cell.rsplit("_", 1)[-1]
    if not re.fullmatch(r"[1-9][0-9]*", drive):
        raise StartIndexError(f"cell {cell} does not end in its drive, by which the loads per drive are scaled")
    return int(drive)


def read(path):
    """Slews (ns) and loads per unit of drive (pF) of [tables], before any refinement."""
    try:
        with open(path, "rb") as handle:
            tables = tomllib.load(handle).get("tables")
    except FileNotFoundError:
        raise StartIndexError(f"{path}: no such characteriser configuration")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StartIndexError(f"{path}: {error}")
    if not isinstance(tables, dict):
        raise StartIndexError(f"{path}: no [tables] section")

    found = []
    for key in ("slews_ns", "loads_pf_per_drive"):
        values = tables.get(key)
        if (not isinstance(values, list) or len(values) < 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values)
                or not all(math.isfinite(value) and value > 0 for value in values)
                or any(b <= a for a, b in zip(values, values[1:]))):
            raise StartIndexError(f"{path}: tables.{key} is missing or not a rising list of positive numbers")
        found.append([float(value) for value in values])
    return found[0], found[1]
