import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from liberty import read  # noqa: E402

REPORT = ROOT / "reports" / "interpolation.txt"
INDEX_COLUMNS = ["cell", "corner", "slews", "loads", "centres", "simulated"]
CENTRE_COLUMNS = ["cell", "corner", "table", "arc", "slew_ns", "load_pf", "sim_ps", "table_ps", "diff_ps", "diff_%",
                  "tolerance", "status"]
CELLS = ["ixtrak_15t__inv_4", "ixtrak_15t__inv_8", "ixtrak_15t__inv_16", "ixtrak_15t__inv_32", "ixtrak_15t__clkinv_8",
         "ixtrak_15t__buf_4", "ixtrak_15t__buf_8", "ixtrak_15t__buf_16", "ixtrak_15t__clkbuf_8",
         "ixtrak_15t__clkbuf_16"]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
START_SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.4286, 0.6507428, 0.988, 1.5]


def sections(text):
    """The rows of each table of the report, keyed by its header."""
    found = {}
    header = None
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        if not line.strip():
            header = None
            continue
        fields = line.split()
        if header is None:
            header = tuple(fields)
            if header in found:
                raise ValueError(f"the table {' '.join(header)} appears twice")
            found[header] = []
            continue
        if len(fields) != len(header):
            raise ValueError(f"{line!r} does not have the {len(header)} columns of its table")
        found[header].append(dict(zip(header, fields)))
    return found


def report(text=None):
    found = sections(REPORT.read_text() if text is None else text)
    if set(found) != {tuple(INDEX_COLUMNS), tuple(CENTRE_COLUMNS)}:
        raise ValueError("the report lacks its index or its centre table")
    return found[tuple(INDEX_COLUMNS)], found[tuple(CENTRE_COLUMNS)]


def test_every_cell_and_corner_has_its_index():
    indexes, _ = report()
    assert [(row["cell"], row["corner"]) for row in indexes] == [(cell, corner) for corner in CORNERS
                                                                  for cell in CELLS]
    for row in indexes:
        slews, loads = int(row["slews"]), int(row["loads"])
        assert 9 <= slews <= 12 and 7 <= loads <= 12
        assert int(row["centres"]) == (slews - 1) * (loads - 1)
        assert int(row["simulated"]) >= slews * loads + int(row["centres"])


def test_every_cell_corner_and_table_within_the_tolerance():
    _, centres = report()
    found = {(row["cell"], row["corner"], row["table"]) for row in centres}
    assert found == {(cell, corner, table) for cell in CELLS for corner in CORNERS for table in TABLES}
    assert all(float(row["tolerance"]) <= 1 and row["status"] == "pass" for row in centres)


def test_the_liberty_index_is_the_reports():
    indexes, _ = report()
    for corner in CORNERS:
        library = read(ROOT / "lib" / f"ixtrak_15t__{corner}.lib")
        for row in indexes:
            if row["corner"] != corner:
                continue
            output = "X" if "buf" in row["cell"] else "Y"
            table = library.table(row["cell"], output, "A", "cell_rise")
            assert (len(table.slews), len(table.loads)) == (int(row["slews"]), int(row["loads"]))
            assert all(slew in table.slews for slew in START_SLEWS)


# a timer extrapolates a table past its last load, so every load that max_capacitance allows lies inside
def test_every_max_capacitance_lies_inside_its_tables():
    for corner in CORNERS:
        library = read(ROOT / "lib" / f"ixtrak_15t__{corner}.lib")
        for cell in CELLS:
            output = "X" if "buf" in cell else "Y"
            limit = library.number("max_capacitance", library.pin(cell, output))
            for name in TABLES:
                loads = library.table(cell, output, "A", name).loads
                assert loads[0] < limit <= loads[-1], (cell, corner, name, limit, loads[-1])


def test_missing_or_garbled_report_fails():
    text = REPORT.read_text()
    with pytest.raises(ValueError):
        report(text.split("\n\ncell ")[0])
    with pytest.raises(ValueError):
        report(text.replace(" pass\n", " pass extra\n", 1))


# inv_4's cell_fall at tt has a centre between the fourth and fifth slews (0.1224745 and 0.2823108 ns)
# and the loads 0.03013427 and 0.0541202 pF. The first of these loads was added by the refinement, as
# the geometric middle of 0.01677884 and 0.0541202. The centre lies at the middle slew 0.2024 ns and
# at sqrt(0.03013427 * 0.0541202) = 0.0403841 pF, which is 0.427325 of the way along its load interval.
# The table reads 0.07762964 + 0.427325 * (0.1018941 - 0.07762964) = 0.0879985 ns on the fourth slew
# and 0.106233 + 0.427325 * (0.1439409 - 0.106233) = 0.1223463 ns on the fifth, so 105.172 ps at the
# centre. The report's ngspice value is 108.83 ps, so the difference is 105.172 - 108.83 = -3.66 ps,
# or -3.36 % of it.
def test_inv_4_cell_fall_centre_by_hand():
    table = read(ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib").table("ixtrak_15t__inv_4", "Y", "A", "cell_fall")
    slew = table.slews.index(0.1224745)
    load = table.loads.index(0.03013427)
    assert table.slews[slew + 1] == 0.2823108
    assert table.loads[load - 1:load + 2] == [0.01677884, 0.03013427, 0.0541202]
    assert math.isclose(math.sqrt(0.01677884 * 0.0541202), 0.03013427, rel_tol=1e-7)
    assert [table.values[slew][load], table.values[slew][load + 1]] == [0.07762964, 0.1018941]
    assert [table.values[slew + 1][load], table.values[slew + 1][load + 1]] == [0.106233, 0.1439409]

    _, centres = report()
    row = next(row for row in centres if row["cell"] == "ixtrak_15t__inv_4" and row["corner"] == "tt_025C_1v80"
               and row["table"] == "cell_fall")
    assert float(row["slew_ns"]) == 0.2024
    assert float(row["load_pf"]) == 0.04038
    assert float(row["sim_ps"]) == 108.83
    assert abs(float(row["table_ps"]) - 105.172) <= 0.006
    assert abs(float(row["diff_ps"]) - (105.172 - 108.83)) <= 0.006
    assert abs(float(row["diff_%"]) - 100 * (105.172 - 108.83) / 108.83) <= 0.006
