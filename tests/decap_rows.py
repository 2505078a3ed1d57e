FIGURES = ("area_um2", "cap_10meg_ff", "cap_1g_ff", "current_na", "cap_per_area_ff_um2")


# read apart from scripts/decap_bench.py, for the tests of the pages that use it
def report_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0] != "corner":
            rows[(fields[0], fields[1])] = dict(zip(FIGURES, map(float, fields[2:])))
    return rows
