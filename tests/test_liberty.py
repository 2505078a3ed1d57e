import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import liberty  # noqa: E402

TEXT = """\
/* a comment */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("inv") {
        area : 2.5;
        leakage_power () { value : 1.5; when : "A"; }
        leakage_power () { value : 0.5; when : "!A"; }
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.020, 0.060", \\
                           "0.040, 0.100");
                }
            }
        }
    }
}
"""


def library(text=TEXT):
    return liberty.Library(liberty.parse(text, "small.lib"), "small.lib")


def test_reads_attributes_and_interpolates_by_hand():
    small = library()
    assert small.area("inv") == 2.5
    assert small.capacitance("inv", "A") == 0.002
    assert small.leakage("inv") == {"A": 1.5, "!A": 0.5}
    table = small.table("inv", "Y", "A", "cell_rise")
    assert table.grid_point(0.3, 0.01) == 0.040
    # halfway in slew and a quarter in load: (0.020 + 0.040) / 2 + ((0.060 + 0.100) / 2 - 0.030) / 4
    assert table.at(0.2, 0.02) == pytest.approx(0.030 + (0.080 - 0.030) / 4)


@pytest.mark.parametrize("slew, load", [(0.05, 0.02), (0.2, 0.06)])
def test_a_point_outside_the_index_fails(slew, load):
    with pytest.raises(liberty.LibertyError, match="outside"):
        library().table("inv", "Y", "A", "cell_rise").at(slew, load)


@pytest.mark.parametrize("old, new, message", [
    ('"0.040, 0.100"', '"0.040"', "not 2 by 2"),
    ('"0.040, 0.100"', '"0.040, O.100"', "is not a number"),
    ('index_1("0.1, 0.3")', 'index_1("0.3, 0.1")', "not rising"),
    ("area : 2.5;", "area : 2.5", "unexpected"),
    ("    }\n}\n", "    }\n", "ends inside a group"),
    ('related_pin : "A";', 'related_pin : "B";', "no timing group for A"),
])
def test_garbled_text_fails(old, new, message):
    assert old in TEXT
    with pytest.raises(liberty.LibertyError, match=message):
        library(TEXT.replace(old, new)).table("inv", "Y", "A", "cell_rise")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "nokit.lib")
    with pytest.raises(liberty.LibertyError, match="no cell buf"):
        library().area("buf")
