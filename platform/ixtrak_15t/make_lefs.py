#!/usr/bin/env python3
"""Writes the platform's technology LEF (the kit's, with the sites of the library) and one LEF of every cell."""

import argparse
import pathlib
import re
import sys


def fail(message):
    print(f"make_lefs.py: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")


def technology(kit_lef, site_lef):
    kit = read(kit_lef)
    text = read(site_lef)
    pattern = r"^SITE[ \t]+(\S+)[ \t]*\n.*?^END[ \t]+\1[ \t]*$"
    sites = [match.group(0) for match in re.finditer(pattern, text, re.M | re.S)]
    if not sites:
        fail(f"{site_lef}: no SITE")
    if len(sites) != len(re.findall(r"^SITE\s", text, re.M)):
        fail(f"{site_lef}: a SITE has no END of its own name")
    first_layer = re.search(r"^LAYER\s", kit, re.M)
    if not first_layer:
        fail(f"{kit_lef}: no LAYER")
    return kit[:first_layer.start()] + "".join(site + "\n\n" for site in sites) + kit[first_layer.start():]


def cells(lefs):
    macros = []
    for path in lefs:
        text = read(path)
        start = re.search(r"^MACRO\s", text, re.M)
        end = text.rfind("END LIBRARY")
        if not start or end < start.start():
            fail(f"{path}: no MACRO before END LIBRARY")
        macros.append(text[start.start():end].rstrip())
    header = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    return header + "\n\n".join(macros) + "\n\nEND LIBRARY\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit-lef", required=True)
    parser.add_argument("--site-lef", required=True)
    parser.add_argument("--tech-out", required=True, type=pathlib.Path)
    parser.add_argument("--cells-out", required=True, type=pathlib.Path)
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args()
    tech = technology(args.kit_lef, args.site_lef)
    merged = cells(args.lefs)
    args.tech_out.parent.mkdir(parents=True, exist_ok=True)
    args.cells_out.parent.mkdir(parents=True, exist_ok=True)
    args.tech_out.write_text(tech)
    args.cells_out.write_text(merged)


if __name__ == "__main__":
    main()
