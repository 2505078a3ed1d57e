FIGURES = ("area_um2", "cap_10meg_ff", "cap_1g_ff", "current_na", "cap_per_area_ff_um2")


# read apart from scripts/decap_bench.py, for the tests of the pages that use it
def report_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0] != "corner":
            rows[(fields[0], fields[1])] = dict(zip(FIGURES, map(float, fields[2:])))
    return rows


# a copy of the report SOURCE without the rows in drop, with the two cells that swap names exchanged,
# and with fields replaced in the row at, a (corner, cell)
def report_with(source, folder, at, drop=(), swap=(), **fields):
    columns = source.read_text().splitlines()[1].split()
    names = dict(zip(swap, reversed(swap)))
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and (words[0], words[1]) in drop:
            continue
        if tuple(words[:2]) == at:
            for name, value in fields.items():
                words[columns.index(name)] = value
        if len(words) > 1 and words[1] in names:
            words[1] = names[words[1]]
        lines.append(" ".join(words))
    path = folder / "decap_bench.txt"
    path.write_text("\n".join(lines) + "\n")
    return path
