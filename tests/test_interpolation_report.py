import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from liberty import read  # noqa: E402

REPORT = ROOT / "reports" / "interpolation.txt"
COLUMNS = ["cell", "corner", "table", "arc", "slew_ns", "load_pf", "sim_ps", "table_ps", "diff_ps", "diff_%",
           "tolerance"]


def rows():
    lines = [line for line in REPORT.read_text().splitlines() if line and not line.startswith("#")]
    assert lines[0].split() == COLUMNS
    result = []
    for line in lines[1:]:
        fields = line.split()
        assert len(fields) == len(COLUMNS), line
        result.append(dict(zip(COLUMNS, fields)))
    return result


def test_every_cell_corner_and_table_within_the_tolerance():
    found = {(row["cell"], row["corner"], row["table"]) for row in rows()}
    cells = ["ixtrak_15t__inv_4", "ixtrak_15t__inv_8", "ixtrak_15t__inv_16", "ixtrak_15t__clkinv_8",
             "ixtrak_15t__buf_4", "ixtrak_15t__buf_8", "ixtrak_15t__buf_16", "ixtrak_15t__clkbuf_8",
             "ixtrak_15t__clkbuf_16"]
    corners = ["tt_025C_1v80", "ss_100C_1v60"]
    tables = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert found == {(cell, corner, table) for cell in cells for corner in corners for table in tables}
    assert all(float(row["tolerance"]) <= 1 for row in rows())


# inv_4's cell_fall at tt between the fourth and fifth slews (0.1224745 and 0.2823108 ns), at the
# middle load 0.01677884 pF: the table entries are 59.91255 and 78.71503 ps, so the table reads
# (59.91255 + 78.71503) / 2 = 69.314 ps at the middle slew 0.2024 ns. The report's ngspice value
# is 71.07 ps, so the difference is 69.314 - 71.07 = -1.76 ps, or -2.47 % of it.
def test_inv_4_cell_fall_by_hand():
    table = read(ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib").table("ixtrak_15t__inv_4", "Y", "A", "cell_fall")
    assert table.slews[3:5] == [0.1224745, 0.2823108]
    assert table.loads[3] == 0.01677884
    assert [table.values[3][3], table.values[4][3]] == [0.05991255, 0.07871503]

    row = next(row for row in rows() if row["cell"] == "ixtrak_15t__inv_4" and row["corner"] == "tt_025C_1v80"
               and row["table"] == "cell_fall")
    assert float(row["slew_ns"]) == 0.2024
    assert float(row["load_pf"]) == 0.01678
    assert float(row["sim_ps"]) == 71.07
    assert float(row["table_ps"]) == 69.31
    assert abs(float(row["diff_ps"]) - (69.314 - 71.07)) <= 0.006
    assert abs(float(row["diff_%"]) - 100 * (69.314 - 71.07) / 71.07) <= 0.006
