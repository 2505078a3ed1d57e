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


def test_the_timer_reading_extrapolates_past_each_end_by_hand():
    table = library().table("inv", "Y", "A", "cell_rise")
    assert table.timer(0.2, 0.02) == pytest.approx(table.at(0.2, 0.02))
    # loads twice the last interval past 0.05: 0.020 + (0.060 - 0.020) * 2
    assert table.timer(0.1, 0.09) == pytest.approx(0.100)
    # a quarter of the interval below 0.01: 0.040 - (0.100 - 0.040) / 4
    assert table.timer(0.3, 0.0) == pytest.approx(0.025)
    # past both: at load 0.01 0.020 + 2 * 0.020, at 0.05 0.060 + 2 * 0.040, then on to 0.09
    assert table.timer(0.5, 0.09) == pytest.approx(0.060 + 2 * (0.140 - 0.060))


def test_the_timer_extrapolates_from_the_last_two_loads():
    text = TEXT.replace('index_2("0.01, 0.05");', 'index_2("0.01, 0.05, 0.09");').replace(
        'values("0.020, 0.060", \\\n                           "0.040, 0.100");',
        'values("0.020, 0.060, 0.160", "0.040, 0.100, 0.200");')
    assert text != TEXT
    table = library(text).table("inv", "Y", "A", "cell_rise")
    # 0.160 + (0.160 - 0.060) / 0.04 * 0.04; the line through the first and last would give 0.23
    assert table.timer(0.1, 0.13) == pytest.approx(0.26)


@pytest.mark.parametrize("slew, load", [(float("nan"), 0.02), (0.2, float("inf"))])
def test_a_timer_reading_of_no_number_fails(slew, load):
    with pytest.raises(liberty.LibertyError, match="not a number"):
        library().table("inv", "Y", "A", "cell_rise").timer(slew, load)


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
