"""Antenna check of the routed block, run by `openroad -python -exit`."""

import argparse
import pathlib
import re
import sys

ROW = "antenna:tree128"


class AntennaError(Exception):
    pass


def violations(result):
    """check_antennas answers with the count of violating nets."""
    if not re.fullmatch(r"\s*\d+\s*", result or ""):
        raise AntennaError(f"check_antennas answered {result!r}, not a count")
    return int(result)


def listed(pending):
    try:
        text = pathlib.Path(pending).read_text()
    except OSError as error:
        raise AntennaError(f"{pending}: {error.strerror}")
    return any(line.split()[:1] == [ROW] for line in text.splitlines())


def verdict(count, on_list):
    if count == 0:
        return 0, "antenna violations: 0 nets"
    if on_list:
        return 0, f"antenna violations: {count} nets, listed as {ROW} in the pending list"
    return 1, f"antenna violations: {count} nets, and no {ROW} row in the pending list"


def check(database, report):
    from openroad import Design, Tech

    if not pathlib.Path(database).is_file():
        raise AntennaError(f"{database}: no such database")
    tech = Tech()
    design = Design(tech)
    try:
        design.readDb(str(database))
    except Exception as error:
        raise AntennaError(f"{database}: not a readable database ({error})")
    if design.getBlock() is None:
        raise AntennaError(f"{database}: the database holds no block")
    pathlib.Path(report).parent.mkdir(parents=True, exist_ok=True)
    return violations(design.evalTclString(f"check_antennas -report_file {{{report}}}"))


def main(argv):
    parser = argparse.ArgumentParser(prog="antennas.py")
    parser.add_argument("database")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    try:
        status, line = verdict(check(args.database, args.report), listed(args.pending))
    except AntennaError as error:
        print(f"antennas.py: {error}", file=sys.stderr)
        return 2
    print(line)
    return status


if __name__ == "__main__":
    status = main(sys.argv[1:])
    sys.stdout.flush()
    sys.stderr.flush()
    # openroad -python -exit does not pass on the script's exit status
    import os
    os._exit(status)
