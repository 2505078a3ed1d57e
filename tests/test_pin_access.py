import importlib.util
import os
import pathlib
import random
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "pin_access"
PLACED_DEF = CASES / "inv_4_orientations.def"
TECH_LEF = ROOT / "build" / "block" / "platform" / "ixtrak_15t.tlef"
MERGED_LEF = ROOT / "build" / "block" / "platform" / "ixtrak_15t_merged.lef"
INV_4_LEF = ROOT / "lef" / "ixtrak_15t__inv_4.lef"
INV_4 = "ixtrak_15t__inv_4"
INV_32_DEF = CASES / "inv_32_orientations.def"
INV_32_LEF = ROOT / "lef" / "ixtrak_15t__inv_32.lef"
# N, FS, FN and S as OpenDB names them
ORIENTS = ("R0", "MX", "MY", "R180")

spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
pin_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_access)
spec = importlib.util.spec_from_file_location("access_report", ROOT / "scripts" / "access_report.py")
access_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(access_report)

COLUMNS = pin_access.Grid(240, 10, 480)
ROWS = pin_access.Grid(185, 66, 370)


def unmoved(x, y):
    return x, y


# setup problems call pytest.fail, which the xfail of R7 does not swallow
def needed(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path


def run(*args):
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on the PATH")
    return subprocess.run(["openroad", "-python", "-exit", "-no_init", str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def databases(lef, out, placed=PLACED_DEF):
    result = run("databases", "--tech", needed(TECH_LEF), "--lef", needed(lef), "--placed", placed,
                 "--out", out)
    written = sorted(out.glob("pin_access_*.odb"))
    if result.returncode != 0 or [path.stem.removeprefix("pin_access_") for path in written] != sorted(ORIENTS):
        pytest.fail(f"pin access on {placed.name} failed:\n{result.stdout}{result.stderr}")
    return written


def count(report, written, *options):
    result = run("count", "--report", report, *options, *written)
    if result.returncode not in (0, 1):
        pytest.fail(f"the count failed:\n{result.stderr}")
    return result


def shortfall_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("shortfall")]


def tables(report):
    """(master, pin, orient) -> (points, tracks), and (master, pin) -> (orient, points, tracks, shortfall)"""
    sections = report.read_text().split("\n\n")
    assert len(sections) in (3, 4), f"{report} has {len(sections)} sections"
    by_orient, verdict = sections[1], sections[-1]
    figures = {}
    for line in by_orient.splitlines()[1:]:
        master, pin, orient, points, tracks = line.split()
        figures[(master, pin, orient)] = (int(points), int(tracks))
    worst = {}
    for line in verdict.strip().splitlines()[1:]:
        master, pin, orient, points, tracks, *mark = line.split()
        worst[(master, pin)] = (orient, int(points), int(tracks), mark == ["shortfall"])
    return figures, worst


def row_table(report):
    """(master, pin) -> (orient, lower, upper) from the table of rows"""
    lines = report.read_text().split("\n\n")[2].splitlines()
    assert lines[0].split() == ["master", "pin", "worst", "lower", "upper"]
    return {(master, pin): (orient, int(lower), int(upper))
            for master, pin, orient, lower, upper, *_ in (line.split() for line in lines[1:])}


def nanometres(value):
    return round(float(value) * 1000)


def mcon_half():
    mcon = re.search(r"^LAYER mcon\n(.*?)^END mcon", needed(TECH_LEF).read_text(), re.M | re.S).group(1)
    return nanometres(re.search(r"WIDTH (\S+) ;", mcon).group(1)) // 2


def rectangle(lef, pin):
    """the one rectangle of a pin, in nanometres"""
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef, re.M | re.S).group(1)
    rectangles = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)
    assert len(rectangles) == 1, f"pin {pin} has {len(rectangles)} rectangles"
    return tuple(nanometres(value) for value in rectangles[0])


def moved(lef, pin, dx, dy, above=None):
    """the LEF with every rectangle of the pin, or those from y = above up, moved by dx, dy microns"""
    start = lef.index(f"  PIN {pin}\n")
    end = lef.index(f"  END {pin}\n", start)

    def shift(match):
        x0, y0, x1, y1 = (float(value) for value in match.groups())
        if above is not None and y0 < above:
            return match.group(0)
        return "RECT " + " ".join(f"{value:.3f}" for value in (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) + " ;"

    return lef[:start] + re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, lef[start:end]) + lef[end:]


def moved_inv_4(folder, dx, dy):
    lef = folder / INV_4_LEF.name
    lef.write_text(moved(needed(INV_4_LEF).read_text(), "A", dx, dy))
    x0, y0, x1, y1 = rectangle(INV_4_LEF.read_text(), "A")
    step_x, step_y = nanometres(dx), nanometres(dy)
    assert rectangle(lef.read_text(), "A") == (x0 + step_x, y0 + step_y, x1 + step_x, y1 + step_y)
    return lef


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    return databases(INV_4_LEF, tmp_path_factory.mktemp("placed"))


@pytest.fixture(scope="module")
def between_tracks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("between_tracks")
    return databases(moved_inv_4(folder, 0.24, 0), folder / "databases")


# the count's limit of two tracks

def test_pin_on_two_tracks_passes():
    points = [(240, 2035), (240, 2405)]
    records = {(INV_4, "A", "R0"): pin_access.tracks_of(points, unmoved, COLUMNS, ROWS)}
    assert records == {(INV_4, "A", "R0"): (2, 2)}
    assert pin_access.shortfalls(pin_access.judge(records)) == []


def test_pin_on_one_track_falls_short():
    points = [(240, 2035), (720, 2035), (240, 2220)]
    records = {(INV_4, "A", "R0"): pin_access.tracks_of(points, unmoved, COLUMNS, ROWS)}
    assert records == {(INV_4, "A", "R0"): (2, 1)}
    assert pin_access.shortfalls(pin_access.judge(records)) == [(INV_4, "A")]


@pytest.mark.parametrize("figures, worst", [({"R0": (3, 3), "MX": (1, 1)}, "MX"),
                                            ({"R0": (1, 1), "MX": (3, 3)}, "R0")])
def test_worst_orientation_is_picked_in_either_order(figures, worst):
    records = {(INV_4, "A", orient): figure for orient, figure in figures.items()}
    assert pin_access.judge(records) == {(INV_4, "A"): (worst, 1, 1)}


def test_missing_pending_list_raises(tmp_path):
    with pytest.raises(pin_access.AccessError, match="pending"):
        pin_access.known_misses(tmp_path / "pending")


# tracks in each row of a master two rows high

ROW = 5550
INV_32 = "ixtrak_15t__inv_32"


def test_points_are_counted_in_the_row_that_holds_them():
    points = [(240, 2035), (240, 2405), (720, 2405), (240, 8325), (240, 9065), (240, 5550)]
    assert pin_access.tracks_by_row(points, unmoved, COLUMNS, ROWS, 0, ROW, 2) == (2, 2)


def test_point_beyond_the_rows_of_its_instance_raises():
    with pytest.raises(pin_access.AccessError, match="outside the 2 rows"):
        pin_access.tracks_by_row([(240, 11285)], unmoved, COLUMNS, ROWS, 0, ROW, 2)


@pytest.mark.parametrize("lower, upper, short", [(2, 2, False), (1, 2, True), (2, 1, True)])
def test_row_just_short_of_two_tracks_is_a_shortfall(lower, upper, short):
    verdict = pin_access.judge_rows({(INV_32, "A", "R0"): (lower, upper)})
    assert verdict == {(INV_32, "A"): ("R0", (lower, upper))}
    assert pin_access.row_shortfalls(verdict) == ([(INV_32, "A")] if short else [])


@pytest.mark.parametrize("figures, worst", [({"R0": (3, 3), "MX": (3, 1)}, "MX"),
                                            ({"R0": (1, 3), "MX": (3, 3)}, "R0"),
                                            ({"R0": (2, 3), "MX": (2, 2)}, "MX"),
                                            ({"R0": (2, 2), "MX": (3, 2)}, "R0")])
def test_weakest_row_is_picked_in_either_order(figures, worst):
    records = {(INV_32, "A", orient): figure for orient, figure in figures.items()}
    assert pin_access.judge_rows(records) == {(INV_32, "A"): (worst, figures[worst])}


def test_no_row_figure_raises():
    with pytest.raises(pin_access.AccessError, match="no figure"):
        pin_access.weakest_row({})


@pytest.mark.parametrize("height, rows", [(ROW, 1), (2 * ROW, 2)])
def test_span_of_one_and_two_rows(height, rows):
    assert pin_access.span(INV_32, height, ROW) == rows


@pytest.mark.parametrize("height, message", [(3 * ROW, "spans 3 rows"), (2 * ROW + 1, "no whole number of rows"),
                                             (ROW - 1, "no whole number of rows"), (0, "no whole number of rows")])
def test_span_past_two_rows_or_off_the_row_raises(height, message):
    with pytest.raises(pin_access.AccessError, match=message):
        pin_access.span(INV_32, height, ROW)


def test_row_table_stands_before_the_worst_orientations():
    records = {(INV_4, "A", "R0"): (3, 3), (INV_32, "A", "R0"): (6, 6), (INV_32, "A", "MX"): (6, 6)}
    row_verdict = pin_access.judge_rows({(INV_32, "A", "R0"): (3, 3), (INV_32, "A", "MX"): (3, 1)})
    text = pin_access.report(records, pin_access.judge(records), ["pin_access_R0.odb"], "rows", row_verdict)
    sections = text.split("\n\n")
    assert sections[2].splitlines() == [f"{'master':34} {'pin':4} {'worst':6} {'lower':>6} {'upper':>6}",
                                        f"{INV_32:34} A    MX          3      1  shortfall"]
    assert sections[3].splitlines()[0].split() == access_report.WORST_HEADER


def test_report_of_single_row_masters_has_no_row_table():
    records = {(INV_4, "A", "R0"): (3, 3)}
    text = pin_access.report(records, pin_access.judge(records), ["pin_access_R0.odb"], "rows", {})
    assert len(text.split("\n\n")) == 3
    assert "lower" not in text


# databases the count must refuse

def test_missing_database_fails_with_a_message(tmp_path):
    report = tmp_path / "pin_access.txt"
    result = run("count", "--report", report, tmp_path / "pin_access_R0.odb")
    assert result.returncode == 2
    assert "pin_access_R0.odb: no such database" in result.stderr
    assert not report.exists()


def count_of_written_database(tmp_path, script, **inputs):
    """The count of a database that an OpenROAD script writes from the inputs given."""
    database = tmp_path / "pin_access_R0.odb"
    environment = dict(os.environ, OUT_DB=str(database), **inputs)
    made = subprocess.run(["openroad", "-exit", "-no_init", str(CASES / script)],
                          env=environment, capture_output=True, text=True, timeout=300)
    assert made.returncode == 0 and database.is_file(), made.stdout + made.stderr
    report = tmp_path / "pin_access.txt"
    return run("count", "--report", report, database), report


def test_database_without_access_points_fails_with_a_message(tmp_path):
    result, report = count_of_written_database(tmp_path, "without_access.tcl", TECH_LEF=str(needed(TECH_LEF)),
                                               CELL_LEF=str(needed(MERGED_LEF)), PLACED_DEF=str(PLACED_DEF))
    assert result.returncode == 2
    assert "no access point of any instance pin" in result.stderr
    assert not report.exists()


def test_database_without_rows_fails_with_a_message(placed, tmp_path):
    result, report = count_of_written_database(tmp_path, "without_rows.tcl", IN_DB=str(placed[0]))
    assert result.returncode == 2
    assert "pin_access_R0.odb: no rows" in result.stderr
    assert not report.exists()


@pytest.mark.parametrize("garble", ["text", "random bytes", "truncated"])
def test_garbled_database_fails_with_a_message(garble, placed, tmp_path):
    database = tmp_path / "pin_access_R0.odb"
    if garble == "text":
        database.write_text("pin_access_R0\n")
    elif garble == "random bytes":
        database.write_bytes(random.Random(1).randbytes(4096))
    else:
        whole = placed[0].read_bytes()
        database.write_bytes(whole[:len(whole) // 2])

    report = tmp_path / "pin_access.txt"
    result = run("count", "--report", report, database)
    assert result.returncode == 2
    assert "pin_access_R0.odb: not a readable database" in result.stderr
    assert not report.exists()


# counts of placed inv_4

def test_inv_4_input_count_matches_its_lef_rectangle(placed, tmp_path):
    x0, y0, x1, y1 = rectangle(needed(INV_4_LEF).read_text(), "A")
    half = mcon_half()
    assert (x0 + x1) // 2 % 480 == 240, "inv_4/A's centre line is off the vertical tracks"
    # tracks whose mcon lands inside the rectangle
    rows = [j for j in range(15) if y0 <= 185 + 370 * j - half and 185 + 370 * j + half <= y1]
    assert rows == [5, 6, 7]

    report = tmp_path / "pin_access.txt"
    result = count(report, placed)
    assert result.returncode == 0, result.stdout
    figures, _ = tables(report)
    assert {orient: figures[(INV_4, "A", orient)][1] for orient in ORIENTS} == dict.fromkeys(ORIENTS, len(rows))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a listed miss of the count (design review R7): a pin moved half a pitch in y still "
                          "covers two tracks; the generator's pin-centring test, cellgen PinCheck.HalfPitchInY, "
                          "covers it")
def test_pin_moved_half_a_pitch_in_y_is_a_shortfall(tmp_path):
    written = databases(moved_inv_4(tmp_path, 0, 0.185), tmp_path / "databases")
    result = count(tmp_path / "pin_access.txt", written)
    assert result.returncode == 1
    assert [line.split(":")[0] for line in shortfall_lines(result)] == [f"shortfall {INV_4}/A"]


def test_pin_between_vertical_tracks_is_a_shortfall(between_tracks, tmp_path):
    report = tmp_path / "pin_access.txt"
    result = count(report, between_tracks)
    assert result.returncode == 1
    assert [line.split(":")[0] for line in shortfall_lines(result)] == [f"shortfall {INV_4}/A"]
    figures, worst = tables(report)
    assert {orient: figures[(INV_4, "A", orient)] for orient in ORIENTS} == dict.fromkeys(ORIENTS, (0, 0))
    assert worst[(INV_4, "A")][1:] == (0, 0, True)


def test_pending_shortfall_passes(between_tracks, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"pin_access:{INV_4}/A    moved between two vertical tracks\n")
    result = count(tmp_path / "pin_access.txt", between_tracks, "--pending", pending)
    assert result.returncode == 0
    [line] = shortfall_lines(result)
    assert line.startswith(f"shortfall {INV_4}/A:") and line.endswith("(listed in the pending list)")


def test_missing_pending_list_fails_and_leaves_no_report(placed, tmp_path):
    report = tmp_path / "pin_access.txt"
    report.write_text("a report of an earlier run\n")
    result = run("count", "--report", report, "--pending", tmp_path / "pending", *placed)
    assert result.returncode == 2
    assert "pending" in result.stderr
    assert not report.exists()


# counts of placed inv_32, two rows high

@pytest.fixture(scope="module")
def placed_inv_32(tmp_path_factory):
    return databases(INV_32_LEF, tmp_path_factory.mktemp("placed_inv_32"), INV_32_DEF)


def test_inv_32_input_reaches_both_rows_as_its_lef_rectangles(placed_inv_32, tmp_path):
    pin = re.search(r"^  PIN A\n(.*?)^  END A$", needed(INV_32_LEF).read_text(), re.M | re.S).group(1)
    half = mcon_half()
    # tracks whose mcon lands inside a rectangle centred on a vertical track
    tracks = set()
    for rectangle_text in re.findall(r"RECT (\S+ \S+ \S+ \S+) ;", pin):
        x0, y0, x1, y1 = (nanometres(value) for value in rectangle_text.split())
        if (x0 + x1) // 2 % 480 == 240:
            tracks |= {j for j in range(30) if y0 <= 185 + 370 * j - half and 185 + 370 * j + half <= y1}
    assert sorted(tracks) == [5, 6, 7, 22, 23, 24]

    report = tmp_path / "pin_access.txt"
    result = count(report, placed_inv_32)
    assert result.returncode == 0, result.stdout
    rows = row_table(report)
    assert rows[(INV_32, "A")][1:] == (3, 3)
    assert min(rows[(INV_32, "Y")][1:]) >= pin_access.LEAST_TRACKS
    assert access_report.worst_tracks(report, [(INV_32, "A")])[(INV_32, "A")] == len(tracks)


def test_inv_32_upper_input_between_vertical_tracks_is_a_shortfall_of_that_row(tmp_path):
    lef = tmp_path / INV_32_LEF.name
    lef.write_text(moved(needed(INV_32_LEF).read_text(), "A", 0.24, 0, above=5.55))
    written = databases(lef, tmp_path / "databases", INV_32_DEF)
    report = tmp_path / "pin_access.txt"
    result = count(report, written)
    assert result.returncode == 1
    # MX turns the upper half of the cell into the lower row as placed
    assert shortfall_lines(result) == [f"shortfall {INV_32}/A: 1 distinct met1 tracks in the lower row in MX "
                                       "(not on the pending list)"]
    assert row_table(report)[(INV_32, "A")] == ("MX", 1, 3)
    _, worst = tables(report)
    assert worst[(INV_32, "A")] == ("MX", 14, 4, False)


def test_proof_block_reaches_inv_32_in_both_rows():
    rows = row_table(needed(ROOT / "build" / "reports" / "pin_access.txt"))
    for pin in ("A", "Y"):
        assert min(rows[(INV_32, pin)][1:]) >= pin_access.LEAST_TRACKS, f"{INV_32}/{pin}: {rows[(INV_32, pin)]}"
