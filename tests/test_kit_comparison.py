import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

import decap_rows
from decap_rows import report_rows
from refined_liberty import refined, with_index_value

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC_CELLS = ["inv_4", "inv_8", "inv_16", "inv_32", "clkinv_8", "buf_4", "buf_8", "buf_16", "clkbuf_8", "clkbuf_16"]
SCRIPT = ROOT / "study" / "kit_comparison.py"
CASES = ROOT / "tests" / "cases" / "kit_comparison"
CHAIN = CASES / "chain.lib"
CHAR = ROOT / "char" / "ixtrak_15t.toml"
# the starting index of CHAR with a table of the made-up cells of the Liberty cases
CASE_CHAR = CASES / "char.toml"

spec = importlib.util.spec_from_file_location("kit_comparison", SCRIPT)
kit_comparison = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_comparison)
liberty = kit_comparison.liberty

REAL = {
    "--char": "char/ixtrak_15t.toml",
    "--ours": "build/lib/ixtrak_15t__{corner}.lib",
    "--kit": "build/reference/lib/hd_reference__{corner}.lib",
    "--access": "build/reports/pin_access.txt",
    "--kit-access": "build/reports/pin_access_hd.txt",
    "--decap-bench": "build/reports/decap_bench.txt",
}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def run(out, cells, corners, files):
    arguments = [sys.executable, str(SCRIPT), "--cells", *cells, "--corners", *corners, "--out", str(out)]
    for option, path in files.items():
        arguments += [option, str(path)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120)


def failure(tmp_path, cells, ours):
    out = tmp_path / "kit_comparison.rst"
    files = {"--char": CASE_CHAR, "--ours": ours, "--kit": ours, "--access": CASES / "access.txt",
             "--kit-access": CASES / "access.txt"}
    result = run(out, cells, CORNERS[:1], files)
    assert result.returncode == 1, result.stderr
    assert not out.exists()
    message = result.stderr.strip()
    assert message.startswith("kit_comparison: ") and "\n" not in message
    return message


# liberty failures

def test_missing_liberty_is_named(tmp_path):
    message = failure(tmp_path, ["inv_1"], CASES / "nokit__{corner}.lib")
    assert "nokit__tt_025C_1v80.lib" in message


def test_missing_cell_is_named(tmp_path):
    message = failure(tmp_path, ["nand_2"], CHAIN)
    assert "ixtrak_15t__nand_2" in message and "chain.lib" in message


@pytest.mark.parametrize("cell, complaint", [("inv_1", "'slow' is not a number"), ("buf_1", "are not 3 by 3")])
def test_garbled_table_fails(tmp_path, cell, complaint):
    message = failure(tmp_path, [cell], CASES / "garbled.lib")
    assert "garbled.lib" in message and complaint in message


# ratio

def test_ratio_is_ours_over_kit():
    assert kit_comparison.ratio(2.0, 1.0) == 2.0
    assert kit_comparison.ratio(1.0, 2.0) == 0.5


@pytest.mark.parametrize("ours, kit", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0), (2.0, -1.0)])
def test_no_ratio_unless_both_positive(ours, kit):
    assert kit_comparison.ratio(ours, kit) is None
    assert kit_comparison.shown_ratio(ours, kit) == "n/a"


def test_fixed_keeps_three_digits():
    shown = [kit_comparison.fixed(value) for value in (45.23, 0.12345, 3521.0, 9.996, -0.0061, 0.0)]
    assert shown == ["45.2", "0.123", "3520", "10.0", "-0.00610", "0"]


# pin-access reports

def test_access_takes_the_worst_table():
    tracks = kit_comparison.read_access(CASES / "access.txt")
    assert tracks[("ixtrak_15t__inv_1", "A")] == 2
    assert tracks[("ixtrak_15t__inv_1", "Y")] == 6
    assert tracks[("ixtrak_15t__buf_1", "A")] == 1


def test_access_missing_pin_fails():
    with pytest.raises(kit_comparison.ComparisonError, match=r"access\.txt: no row for ixtrak_15t__buf_1 X"):
        kit_comparison.read_access(CASES / "access.txt", [("ixtrak_15t__buf_1", "A"), ("ixtrak_15t__buf_1", "X")])


def test_access_garbled_row_fails():
    with pytest.raises(kit_comparison.ComparisonError, match=r"access_garbled\.txt:8: cannot read"):
        kit_comparison.read_access(CASES / "access_garbled.txt")


# fo4 chain on chain.lib at C = 4 * 0.005 = 0.02 pF, V = 1.8
#   rise_transition 0.06 + 0.5 s    fall_transition 0.05 + 0.25 s
#   cell_rise       0.03 + 0.2 s    cell_fall       0.025 + 0.1 s
#   rise_power      0.01 + 0.02 s   fall_power      0.002 + 0.01 s
# inverter: s_rise = 0.06 + 0.5 (0.05 + 0.25 s_rise), so s_rise = 0.085 / 0.875 = 17/175
#   and s_fall = 0.05 + 0.25 * 17/175 = 13/175
#   delay = (cell_fall(17/175) + cell_rise(13/175)) / 2
# buffer: s_rise = 0.06 / 0.5 = 0.12, s_fall = 0.05 / 0.75 = 1/15
#   delay = (cell_rise(0.12) + cell_fall(1/15)) / 2
LOAD_ENERGY = 0.02 * 1.8 ** 2 / 2


def test_fo4_of_inverter():
    chain = kit_comparison.fo4(liberty.read(CHAIN), "ixtrak_15t__inv_1", "A", "Y")
    s_rise, s_fall = 17 / 175, 13 / 175
    assert chain["load"] == pytest.approx(0.02)
    assert chain["slew"]["rise"] == pytest.approx(s_rise, abs=1e-6)
    assert chain["slew"]["fall"] == pytest.approx(s_fall, abs=1e-6)
    delay = ((0.025 + 0.1 * s_rise) + (0.03 + 0.2 * s_fall)) / 2
    energy = ((0.01 + 0.02 * s_fall) + (0.002 + 0.01 * s_rise)) / 2 + LOAD_ENERGY
    assert chain["delay"] == pytest.approx(delay, abs=1e-6)
    assert chain["energy"] == pytest.approx(energy, abs=1e-6)
    assert chain["edp"] == pytest.approx(delay * energy, rel=1e-5)


def test_fo4_of_buffer():
    chain = kit_comparison.fo4(liberty.read(CHAIN), "ixtrak_15t__buf_1", "A", "X")
    assert chain["slew"]["rise"] == pytest.approx(0.12, abs=1e-6)
    assert chain["slew"]["fall"] == pytest.approx(1 / 15, abs=1e-6)
    assert chain["delay"] == pytest.approx(((0.03 + 0.2 * 0.12) + (0.025 + 0.1 / 15)) / 2, abs=1e-6)


def test_fo4_that_never_settles_fails():
    with pytest.raises(kit_comparison.ComparisonError, match=r"oscillating\.lib: .* do not settle"):
        kit_comparison.fo4(liberty.read(CASES / "oscillating.lib"), "ixtrak_15t__buf_1", "A", "X")


# whole run on the build

def test_real_run_is_repeatable(tmp_path):
    for template in (REAL["--ours"], REAL["--kit"]):
        for corner in CORNERS:
            if not (ROOT / template.replace("{corner}", corner)).is_file():
                pytest.fail(f"{template.replace('{corner}', corner)} is missing: run make first")
    for name in (REAL["--access"], REAL["--kit-access"], REAL["--decap-bench"]):
        if not (ROOT / name).is_file():
            pytest.fail(f"{name} is missing: run make first")

    written = []
    for attempt in ("first", "second"):
        out = tmp_path / attempt / "kit_comparison.rst"
        result = run(out, LOGIC_CELLS, CORNERS, REAL)
        assert result.returncode == 0, result.stderr
        written.append(out.read_bytes())
    assert written[0] == written[1]

    text = written[0].decode()
    assert text.startswith("Comparison with the kit\n")
    assert str(ROOT) not in text and "build/lib/ixtrak_15t__ss_100C_1v60.lib" in text
    for cell in LOGIC_CELLS + ["decap_8"]:
        assert f"\n{cell}\n{'-' * len(cell)}\n" in text


def test_cell_missing_from_the_kit_is_named(tmp_path):
    out = tmp_path / "kit_comparison.rst"
    ours = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit = tmp_path / "kit.lib"
    kit.write_text(ours.read_text().replace("ixtrak_15t__buf_8", "sky130_fd_sc_hd__buf_8"))
    files = {"--char": CHAR, "--ours": ours, "--kit": kit, "--access": ROOT / "reports" / "pin_access.txt",
             "--kit-access": ROOT / "reports" / "pin_access_hd.txt"}
    result = run(out, ["inv_4"], CORNERS[:1], files)
    assert result.returncode == 1 and not out.exists()
    assert "no cell sky130_fd_sc_hd__inv_4" in result.stderr


# starting index

def inv_4_figures(tmp_path, ours):
    kit = tmp_path / "kit.lib"
    committed = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit.write_text(committed.read_text().replace("ixtrak_15t__inv_4", "sky130_fd_sc_hd__inv_4"))
    corner = CORNERS[0]
    results = kit_comparison.figures(["inv_4"], [corner], kit_comparison.read_start_loads(CHAR),
                                     {"inv_4": ("sky130_fd_sc_hd__inv_4", 1)}, {corner: ours}, {corner: kit},
                                     ROOT / "reports" / "pin_access.txt", ROOT / "reports" / "pin_access_hd.txt")
    return results["inv_4"]["corners"][corner]


def test_refined_index_gives_the_same_figures(tmp_path):
    # a slew after point 4 and a load after point 3 move the loads at points 5 and 6 of the index
    committed = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    ours = tmp_path / "refined.lib"
    ours.write_text(refined(committed.read_text(), "ixtrak_15t__inv_4", 4, 3))
    before_table = liberty.read(committed).table("ixtrak_15t__inv_4", "Y", "A", "cell_rise")
    table = liberty.read(ours).table("ixtrak_15t__inv_4", "Y", "A", "cell_rise")
    assert (len(table.slews), len(table.loads)) == (len(before_table.slews) + 1, len(before_table.loads) + 1)

    before, after = inv_4_figures(tmp_path, committed), inv_4_figures(tmp_path, ours)
    for side in ("ours", "kit"):
        assert [row[:2] for row in after[side]["rows"]] == [row[:2] for row in before[side]["rows"]]
        assert [row[2] for row in after[side]["rows"]] == pytest.approx([row[2] for row in before[side]["rows"]],
                                                                         rel=1e-9)
    assert "cell_rise, 53.1 ps, 175 fF" in [row[0] for row in after["ours"]["rows"]]


def test_starting_load_absent_from_index_fails(tmp_path):
    ours = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    ours.write_text(with_index_value((ROOT / "lib" / ours.name).read_text(), "index_2", "0.1745649", "0.2"))
    with pytest.raises(kit_comparison.ComparisonError,
                       match=r"ixtrak_15t__tt_025C_1v80\.lib:\d+ ixtrak_15t__inv_4 Y cell_rise: starting load "
                             r"0\.174565 is not a point of the index"):
        inv_4_figures(tmp_path, ours)


@pytest.mark.parametrize("name, complaint", [
    ("nokit.toml", "nokit.toml: no such characteriser configuration"),
    ("char_garbled.toml", "char_garbled.toml: Unclosed array"),
    ("char_loads_garbled.toml", "tables.loads_pf_per_drive is missing or not a rising list of positive numbers")])
def test_missing_or_garbled_char_fails(tmp_path, name, complaint):
    out = tmp_path / "kit_comparison.rst"
    ours = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    files = {"--char": CASES / name, "--ours": ours, "--kit": ours, "--access": ROOT / "reports" / "pin_access.txt",
             "--kit-access": ROOT / "reports" / "pin_access_hd.txt"}
    result = run(out, ["inv_4"], CORNERS[:1], files)
    assert result.returncode == 1 and not out.exists()
    message = result.stderr.strip()
    assert message.startswith("kit_comparison: ") and "\n" not in message
    assert complaint in message


def test_cell_without_drive_fails():
    with pytest.raises(kit_comparison.ComparisonError, match="cell ixtrak_15t__inv does not end in its drive"):
        kit_comparison.drive_of("ixtrak_15t__inv")


# hand calculation for inv_4 at tt: the entries of lib/ixtrak_15t__tt_025C_1v80.lib at the loads either side of the
# FO4 load (30.1 fF, which the characteriser added to the index at tt, and 54.1 fF) and the third and fourth slews
# (53.1 and 122 ps), rows by slew
HAND_SLEWS = (0.0531329, 0.1224745)
HAND_LOADS = (0.03013427, 0.0541202)
HAND_TABLES = {
    "rise_transition": ((0.08363848, 0.1425102), (0.09157063, 0.1442033)),
    "fall_transition": ((0.04175642, 0.06851383), (0.05586903, 0.07714702)),
    "cell_rise": ((0.08431427, 0.1235645), (0.1114161, 0.1502706)),
    "cell_fall": ((0.05563873, 0.0762448), (0.07762964, 0.1018941)),
    "rise_power": ((0.02452712, 0.02508147), (0.02426352, 0.02458018)),
    "fall_power": ((-0.006032979, -0.005543809), (-0.006836154, -0.006228171)),
}
HAND_CAPACITANCE = 0.009460272


def by_hand(name, slew, load):
    (a, b), (c, d) = HAND_TABLES[name]
    u = (slew - HAND_SLEWS[0]) / (HAND_SLEWS[1] - HAND_SLEWS[0])
    v = (load - HAND_LOADS[0]) / (HAND_LOADS[1] - HAND_LOADS[0])
    assert 0 <= u <= 1 and 0 <= v <= 1
    return (1 - u) * ((1 - v) * a + v * b) + u * ((1 - v) * c + v * d)


def test_inv_4_fo4_delay_and_energy_by_hand():
    # a rising input meets the previous inverter's rising output, so each input slew is the other edge's output
    load = 4 * HAND_CAPACITANCE
    rising, falling = 0.1, 0.1
    for _ in range(20):
        rising, falling = by_hand("rise_transition", falling, load), by_hand("fall_transition", rising, load)
    delay_ps = 1e3 * (by_hand("cell_fall", rising, load) + by_hand("cell_rise", falling, load)) / 2
    internal = (by_hand("fall_power", rising, load) + by_hand("rise_power", falling, load)) / 2
    energy_fj = 1e3 * (internal + load * 1.8 ** 2 / 2)

    library = liberty.read(ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib")
    assert library.capacitance("ixtrak_15t__inv_4", "A") == HAND_CAPACITANCE
    study = kit_comparison.fo4(library, "ixtrak_15t__inv_4", "A", "Y")
    assert 1e3 * study["delay"] == pytest.approx(delay_ps, rel=0.05)
    assert 1e3 * study["energy"] == pytest.approx(energy_fj, rel=0.05)

    document = (ROOT / "doc" / "kit_comparison.rst").read_text()
    section = document[document.index("\ninv_4\n"):document.index("\ninv_8\n")]
    rows = {line.split("  ")[0]: line.split() for line in section.splitlines() if line.startswith("FO4 ")}
    assert float(rows["FO4 delay"][3]) == pytest.approx(delay_ps, rel=0.05)
    assert float(rows["FO4 energy per transition"][5]) == pytest.approx(energy_fj, rel=0.05)


# decap_8 from the bench report

DECAP_BENCH = CASES / "decap_bench.txt"
OURS_DECAP = "ixtrak_15t__decap_8"
KIT_DECAP = "sky130_fd_sc_hd__decap_8"
DECAP_ROWS = {"area": "area_um2", "capacitance at 10 MHz": "cap_10meg_ff", "capacitance at 1 GHz": "cap_1g_ff",
              "capacitance per area": "cap_per_area_ff_um2", "current from VPWR": "current_na"}


def report_with(folder, drop=(), swap=False, **fields):
    """The case report without the rows in drop, with the two cells' names swapped, and with fields replaced in
    the kit's row at ss."""
    return decap_rows.report_with(DECAP_BENCH, folder, ("ss_100C_1v60", KIT_DECAP), drop,
                                  (OURS_DECAP, KIT_DECAP) if swap else (), **fields)


def whole_run(tmp_path, report):
    """The study of inv_4 at tt, with the kit's column read from a renamed copy of the Ixtrak Liberty file."""
    out = tmp_path / "kit_comparison.rst"
    ours = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit = tmp_path / "kit.lib"
    kit.write_text(ours.read_text().replace("ixtrak_15t__inv_4", "sky130_fd_sc_hd__inv_4"))
    files = {"--char": CHAR, "--ours": ours, "--kit": kit, "--access": ROOT / "reports" / "pin_access.txt",
             "--kit-access": ROOT / "reports" / "pin_access_hd.txt", "--decap-bench": report}
    return run(out, ["inv_4"], CORNERS[:1], files), out


def decap_table(text):
    section = text[text.index("\ndecap_8\n-------\n"):]
    rows = {}
    for line in section.splitlines():
        label = line.split("  ")[0]
        if label in DECAP_ROWS:
            rows[label] = line[len(label):].split()
    return section, rows


def check_decap_section(text, report):
    section, rows = decap_table(text)
    assert list(rows) == list(DECAP_ROWS)
    for label, key in DECAP_ROWS.items():
        row = rows[label]
        for position, corner in enumerate(CORNERS):
            ours, kit = report[(corner, OURS_DECAP)][key], report[(corner, KIT_DECAP)][key]
            # currents both below 1 pA have no ratio
            ratio = "none" if key == "current_na" and max(ours, kit) < 1e-3 else f"{ours / kit:.2f}"
            assert row[1 + 3 * position:4 + 3 * position] == [kit_comparison.fixed(ours), kit_comparison.fixed(kit),
                                                              ratio], (label, corner)
    per_area = {side: [report[(corner, name)]["cap_per_area_ff_um2"] for corner in CORNERS]
                for side, name in (("ours", OURS_DECAP), ("kit", KIT_DECAP))}
    ratios = [f"{ours / kit:.2f}" for ours, kit in zip(per_area["ours"], per_area["kit"])]
    assert f"its ratio is {ratios[0]} at {CORNERS[0]} and {ratios[1]} at {CORNERS[1]}." in " ".join(
        section.split())
    return ratios


def test_decap_figures_by_corner_and_side():
    found = kit_comparison.decap_figures(DECAP_BENCH, list(CORNERS))
    report = report_rows(DECAP_BENCH)
    for corner in CORNERS:
        assert found[corner]["ours"] == report[(corner, OURS_DECAP)]
        assert found[corner]["kit"] == report[(corner, KIT_DECAP)]
    assert found["tt_025C_1v80"]["ours"]["cap_per_area_ff_um2"] == 4.749


def test_decap_section_is_written_from_the_report(tmp_path):
    decap = kit_comparison.decap_figures(DECAP_BENCH, list(CORNERS))
    text = "\n".join(kit_comparison.render_decap(decap, list(CORNERS), "tests/cases/kit_comparison/decap_bench.txt"))
    ratios = check_decap_section("\n" + text, report_rows(DECAP_BENCH))
    assert ratios == ["1.50", "1.51"]


@pytest.mark.parametrize("swap, expected", [(False, ["1.50", "1.51"]), (True, ["0.67", "0.66"])])
def test_decap_ratio_is_ours_over_kit_in_both_orders(tmp_path, swap, expected):
    report = report_with(tmp_path, swap=swap)
    decap = kit_comparison.decap_figures(report, list(CORNERS))
    text = "\n".join(kit_comparison.render_decap(decap, list(CORNERS), "decap_bench.txt"))
    assert check_decap_section("\n" + text, report_rows(report)) == expected


def test_decap_section_in_a_whole_run(tmp_path):
    result, out = whole_run(tmp_path, DECAP_BENCH)
    assert result.returncode == 0, result.stderr
    section, rows = decap_table(out.read_text())
    assert rows["capacitance per area"] == ["fF/um2", "4.75", "3.17", "1.50"]
    assert "its ratio is 1.50 at tt_025C_1v80." in " ".join(section.split())
    assert "tests/cases/kit_comparison/decap_bench.txt" in section
    parsed = subprocess.run([sys.executable, "-m", "docutils", "--halt=warning", str(out), "/dev/null"],
                            capture_output=True, text=True, timeout=120)
    assert parsed.returncode == 0 and parsed.stderr == "", parsed.stderr


@pytest.mark.parametrize("drop, missing", [
    ((("tt_025C_1v80", KIT_DECAP), ("ss_100C_1v60", KIT_DECAP)), f"tt_025C_1v80 {KIT_DECAP}"),
    ((("tt_025C_1v80", OURS_DECAP), ("ss_100C_1v60", OURS_DECAP)), f"tt_025C_1v80 {OURS_DECAP}"),
    ((("ss_100C_1v60", OURS_DECAP),), f"ss_100C_1v60 {OURS_DECAP}"),
    ((("ss_100C_1v60", KIT_DECAP),), f"ss_100C_1v60 {KIT_DECAP}")])
def test_decap_report_without_a_cell_or_a_corner_fails(tmp_path, drop, missing):
    with pytest.raises(kit_comparison.ComparisonError, match=f"decap_bench.txt: no row for {missing}"):
        kit_comparison.decap_figures(report_with(tmp_path, drop), list(CORNERS))


def test_decap_report_with_a_garbled_number_fails(tmp_path):
    with pytest.raises(kit_comparison.ComparisonError, match="cap_10meg_ff is not a number: '31,0'"):
        kit_comparison.decap_figures(report_with(tmp_path, cap_10meg_ff="31,0"), list(CORNERS))


def test_decap_missing_report_fails(tmp_path):
    result, out = whole_run(tmp_path, CASES / "nokit.missing")
    assert result.returncode == 1 and not out.exists()
    message = result.stderr.strip()
    assert message.startswith("kit_comparison: ") and "\n" not in message
    assert "nokit.missing: no such decap report" in message


@pytest.mark.parametrize("name, value", [("area_um2", "0"), ("cap_10meg_ff", "-31.0"), ("cap_per_area_ff_um2", "0")])
def test_decap_report_without_a_positive_figure_fails(tmp_path, name, value):
    with pytest.raises(kit_comparison.ComparisonError, match=f"{name} {float(value):g} is not positive"):
        kit_comparison.decap_figures(report_with(tmp_path, **{name: value}), list(CORNERS))


# 31.0 / 10.0096 = 3.0970, so 1 % either way is 3.0660 to 3.1280
@pytest.mark.parametrize("per_area, passes", [("3.1270", True), ("3.1290", False), ("3.0670", True),
                                              ("3.0650", False)])
def test_decap_report_capacitance_per_area_limit(tmp_path, per_area, passes):
    report = report_with(tmp_path, cap_per_area_ff_um2=per_area)
    if passes:
        kit_comparison.decap_figures(report, list(CORNERS))
    else:
        with pytest.raises(kit_comparison.ComparisonError, match=f"cap_per_area_ff_um2 {float(per_area):g} is not"):
            kit_comparison.decap_figures(report, list(CORNERS))


def test_committed_decap_section():
    document = ROOT / "doc" / "kit_comparison.rst"
    report = ROOT / "reports" / "decap_bench.txt"
    if not report.is_file():
        pytest.fail("reports/decap_bench.txt is missing: run make and commit it")
    text = document.read_text()
    if "\ndecap_8\n" not in text:
        pytest.fail("doc/kit_comparison.rst has no decap_8 section: run make and commit it")
    check_decap_section(text, report_rows(report))


@pytest.mark.parametrize("kit_current, ratio", [("0.000999", "none"), ("0.001001", None)])
def test_decap_current_ratio_only_where_one_current_is_resolved(tmp_path, kit_current, ratio):
    report = report_with(tmp_path, current_na=kit_current)
    decap = kit_comparison.decap_figures(report, list(CORNERS))
    text = "\n".join(kit_comparison.render_decap(decap, list(CORNERS), "decap_bench.txt"))
    row = next(line.split() for line in text.splitlines() if line.startswith("current from VPWR"))
    ours = report_rows(report)[("ss_100C_1v60", OURS_DECAP)]["current_na"]
    expected = ratio or f"{ours / float(kit_current):.2f}"
    assert row[-1] == expected
    assert row[6] == "none"


@pytest.mark.parametrize("ours_current, kit_current", [("0.002", "1e-06"), ("1e-06", "0.002")])
def test_decap_current_ratio_where_either_side_is_resolved(tmp_path, ours_current, kit_current):
    report = report_with(tmp_path, current_na=kit_current)
    text = report.read_text().replace("ss_100C_1v60 ixtrak_15t__decap_8 21.312 99.6 98.1 4.5e-05",
                                      f"ss_100C_1v60 ixtrak_15t__decap_8 21.312 99.6 98.1 {ours_current}")
    report.write_text(text)
    decap = kit_comparison.decap_figures(report, list(CORNERS))
    lines = kit_comparison.render_decap(decap, list(CORNERS), "decap_bench.txt")
    row = next(line.split() for line in lines if line.startswith("current from VPWR"))
    assert row[-1] == f"{float(ours_current) / float(kit_current):.2f}"


# counterparts from the library table

def table_and_char(folder, old=None, new=None, char_text=None):
    """A copy of the library table with old replaced by new, and a configuration that names it."""
    text = (ROOT / "cells" / "ixtrak_15t.toml").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    table = folder / "ixtrak_15t.toml"
    table.write_text(text)
    char = folder / "char.toml"
    char.write_text(char_text if char_text is not None else f'[library]\ncells = "{table}"\n')
    return char


def test_counterparts_of_the_library_table():
    path, counterparts = kit_comparison.read_counterparts(CHAR, ["inv_4", "inv_32", "clkbuf_16"])
    assert path == "cells/ixtrak_15t.toml"
    assert counterparts == {"inv_4": ("sky130_fd_sc_hd__inv_4", 1), "inv_32": ("sky130_fd_sc_hd__inv_16", 2),
                            "clkbuf_16": ("sky130_fd_sc_hd__clkbuf_16", 1)}


INV_32_ENTRY = 'name = "ixtrak_15t__inv_32"\nkind = "logic"\nkit = "sky130_fd_sc_hd__inv_16"\nkit_count = 2\n'


@pytest.mark.parametrize("count, passes", [("1", True), ("3", True), ("0", False), ("-2", False), ('"2"', False),
                                           ("2.0", False), ("true", False)])
def test_kit_count_must_be_a_whole_number_of_at_least_one(tmp_path, count, passes):
    char = table_and_char(tmp_path, INV_32_ENTRY, INV_32_ENTRY.replace("kit_count = 2", f"kit_count = {count}"))
    if passes:
        _, counterparts = kit_comparison.read_counterparts(char, ["inv_32"])
        assert counterparts["inv_32"] == ("sky130_fd_sc_hd__inv_16", int(count))
    else:
        with pytest.raises(kit_comparison.ComparisonError, match="kit_count of ixtrak_15t__inv_32 is .*, not a whole "
                                                                 "number of at least 1"):
            kit_comparison.read_counterparts(char, ["inv_32"])


def test_kit_count_absent_is_one(tmp_path):
    char = table_and_char(tmp_path, INV_32_ENTRY, INV_32_ENTRY.replace("kit_count = 2\n", ""))
    assert kit_comparison.read_counterparts(char, ["inv_32"])[1]["inv_32"] == ("sky130_fd_sc_hd__inv_16", 1)


@pytest.mark.parametrize("old, new, cell, complaint", [
    ('kit = "sky130_fd_sc_hd__inv_16"\nkit_count = 2\n', "kit_count = 2\n", "inv_32",
     "cell ixtrak_15t__inv_32 has no kit key naming its counterpart"),
    ('kit = "sky130_fd_sc_hd__inv_16"\nkit_count = 2\n', 'kit = ""\nkit_count = 2\n', "inv_32",
     "cell ixtrak_15t__inv_32 has no kit key naming its counterpart"),
    ('name = "ixtrak_15t__inv_32"', 'name = "ixtrak_15t__inv_16"', "inv_16",
     "cell ixtrak_15t__inv_16 is listed 2 times, expected once"),
    (None, None, "nand_2", "cell ixtrak_15t__nand_2 is listed 0 times, expected once")])
def test_counterpart_missing_or_listed_twice_fails(tmp_path, old, new, cell, complaint):
    char = table_and_char(tmp_path, old, new)
    with pytest.raises(kit_comparison.ComparisonError, match=f"ixtrak_15t.toml: {complaint}"):
        kit_comparison.read_counterparts(char, [cell])


@pytest.mark.parametrize("char_text, complaint", [
    ('[library]\nname = "ixtrak_15t"\n', "char.toml: library.cells does not name the library table"),
    ('[library]\ncells = "tests/cases/kit_comparison/nokit.toml"\n', "nokit.toml: no such library table"),
    ('[library]\ncells = "tests/cases/kit_comparison/char_garbled.toml"\n', "char_garbled.toml: Unclosed array")])
def test_configuration_without_a_readable_table_fails(tmp_path, char_text, complaint):
    char = table_and_char(tmp_path, char_text=char_text)
    with pytest.raises(kit_comparison.ComparisonError, match=complaint):
        kit_comparison.read_counterparts(char, ["inv_4"])


# copies in parallel, read apart from the study: entries, area, capacitance and leakage of one cell

def liberty_cell(path, cell):
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start)
    body = text[start:end if end >= 0 else len(text)]
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        groups = re.findall(name + r'\s*\("[^"]*"\)\s*\{(.*?)\}', body, re.S)
        assert len(groups) == 1, f"{path}: {len(groups)} {name} tables in {cell}"
        slews = [float(field) for field in re.search(r'index_1\("([^"]*)"\)', groups[0]).group(1).split(",")]
        loads = [float(field) for field in re.search(r'index_2\("([^"]*)"\)', groups[0]).group(1).split(",")]
        rows = re.findall(r'"([^"]*)"', re.search(r"values\((.*?)\);", groups[0], re.S).group(1))
        tables[name] = (slews, loads, [[float(field) for field in row.split(",")] for row in rows])
    leakage = {}
    for group in re.findall(r"leakage_power\s*\(\)\s*\{(.*?)\}", body, re.S):
        leakage[re.search(r'when : "([^"]*)"', group).group(1)] = float(re.search(r"value : ([^;]+);", group).group(1))
    capacitance = float(re.search(r'pin \("A"\) \{[^}]*?\n\s*capacitance : ([^;]+);', body).group(1))
    return {"area": float(re.search(r"\n\s*area : ([^;]+);", body).group(1)), "capacitance": capacitance,
            "leakage": leakage, "tables": tables}


def entry(cell, name, slew, load):
    slews, loads, values = cell["tables"][name]
    row = [k for k, value in enumerate(slews) if abs(value - slew) <= 1e-6 * slew]
    column = [k for k, value in enumerate(loads) if abs(value - load) <= 1e-6 * load]
    assert len(row) == 1 and len(column) == 1, (name, slew, load)
    return values[row[0]][column[0]]


def pair_expected(one, drive, count, start_loads):
    """Label -> the figure of count copies of one kit cell beside an Ixtrak cell of the given drive, in display
    units, for the rows that come from the tables and the cell's attributes."""
    fixed = kit_comparison.fixed
    expected = {"area": count * one["area"], "capacitance of A": 1e3 * count * one["capacitance"]}
    loads = [drive * start_loads[point] for point in kit_comparison.LOAD_POINTS]
    for name, factor in (("cell_rise", 1), ("cell_fall", 1), ("rise_transition", 1), ("fall_transition", 1),
                         ("rise_power", count), ("fall_power", count)):
        label = name.replace("_power", " energy")
        for slew in kit_comparison.SLEWS:
            for load in loads:
                # each copy drives load / count, a point of its own index
                expected[f"{label}, {fixed(1e3 * slew)} ps, {fixed(1e3 * load)} fF"] = \
                    1e3 * factor * entry(one, name, slew, load / count)
    for when, value in one["leakage"].items():
        expected[f"leakage, {when}"] = count * value
    return expected


def test_two_copies_in_parallel(tmp_path):
    # inv_8 of the committed Liberty beside two copies of its inv_4, renamed into the kit
    committed = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit = tmp_path / "kit.lib"
    kit.write_text(committed.read_text().replace("ixtrak_15t__inv_4", "sky130_fd_sc_hd__inv_4"))
    corner = CORNERS[0]
    start_loads = kit_comparison.read_start_loads(CHAR)
    results = kit_comparison.figures(["inv_8"], [corner], start_loads, {"inv_8": ("sky130_fd_sc_hd__inv_4", 2)},
                                     {corner: committed}, {corner: kit}, ROOT / "reports" / "pin_access.txt",
                                     ROOT / "reports" / "pin_access_hd.txt")
    figures = results["inv_8"]["corners"][corner]
    rows = {label: value for label, _, value in figures["kit"]["rows"]}

    expected = pair_expected(liberty_cell(kit, "sky130_fd_sc_hd__inv_4"), 8, 2, start_loads)
    assert len(expected) == 2 + 4 * 6 + 2 * 6 + 2
    for label, value in expected.items():
        assert rows[label] == pytest.approx(value, rel=1e-9), label
    # rise and fall differ, so a swapped edge shows
    point = f"53.1 ps, {kit_comparison.fixed(8e3 * start_loads[3])} fF"
    assert rows[f"cell_rise, {point}"] != pytest.approx(rows[f"cell_fall, {point}"], rel=0.1)

    # the chain of pairs: each copy drives four copies, as one inv_4 does in its own chain
    one = kit_comparison.fo4(liberty.read(kit), "sky130_fd_sc_hd__inv_4", "A", "Y")
    pair = figures["kit"]["fo4"]
    assert pair["load"] == pytest.approx(2 * one["load"], rel=1e-12)
    assert pair["slew"] == pytest.approx(one["slew"], rel=1e-9)
    assert pair["delay"] == pytest.approx(one["delay"], rel=1e-9)
    assert pair["energy"] == pytest.approx(2 * one["energy"], rel=1e-9)
    assert figures["kit"]["area"] == pytest.approx(2 * liberty.read(kit).area("sky130_fd_sc_hd__inv_4"))
    assert results["inv_8"]["tracks"]["kit"] == [1, 6]


def test_one_copy_is_the_kit_cell_as_it_stands(tmp_path):
    committed = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit = tmp_path / "kit.lib"
    kit.write_text(committed.read_text().replace("ixtrak_15t__inv_4", "sky130_fd_sc_hd__inv_4"))
    start_loads = kit_comparison.read_start_loads(CHAR)
    rows = {label: value for label, _, value in inv_4_figures(tmp_path, committed)["kit"]["rows"]}
    for label, value in pair_expected(liberty_cell(kit, "sky130_fd_sc_hd__inv_4"), 4, 1, start_loads).items():
        assert rows[label] == pytest.approx(value, rel=1e-9), label


def test_two_copies_are_said_so(tmp_path):
    table = tmp_path / "ixtrak_15t.toml"
    text = (ROOT / "cells" / "ixtrak_15t.toml").read_text()
    old = 'name = "ixtrak_15t__inv_8"\nkind = "logic"\nkit = "sky130_fd_sc_hd__inv_8"\n'
    assert text.count(old) == 1
    table.write_text(text.replace(old, old.replace('kit = "sky130_fd_sc_hd__inv_8"\n',
                                                   'kit = "sky130_fd_sc_hd__inv_4"\nkit_count = 2\n')))
    char = tmp_path / "char.toml"
    char.write_text(CHAR.read_text().replace('cells = "cells/ixtrak_15t.toml"', f'cells = "{table}"'))
    ours = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    kit = tmp_path / "kit.lib"
    kit.write_text(ours.read_text().replace("ixtrak_15t__inv_", "sky130_fd_sc_hd__inv_"))
    out = tmp_path / "kit_comparison.rst"
    files = {"--char": char, "--ours": ours, "--kit": kit, "--access": ROOT / "reports" / "pin_access.txt",
             "--kit-access": ROOT / "reports" / "pin_access_hd.txt"}
    result = run(out, ["inv_4", "inv_8"], CORNERS[:1], files)
    assert result.returncode == 0, result.stderr
    text = " ".join(out.read_text().split())
    assert "The kit side of inv_8 is two sky130_fd_sc_hd__inv_4 in parallel, as its section below explains." in text
    section = text[text.index(" inv_8 ----- "):]
    assert section.startswith(" inv_8 ----- The kit side of inv_8 is two sky130_fd_sc_hd__inv_4 in parallel, with "
                              "their inputs joined")
    assert "The kit side of inv_4" not in text
    assert str(tmp_path / "ixtrak_15t.toml") in text
    parsed = subprocess.run([sys.executable, "-m", "docutils", "--halt=warning", str(out), "/dev/null"],
                            capture_output=True, text=True, timeout=120)
    assert parsed.returncode == 0 and parsed.stderr == "", parsed.stderr


# inv_32 in the study of the build, beside the reference Liberty's inv_16 read directly

def section_rows(text, cell):
    """Label -> the cells after the label in the table of one cell's section."""
    start = text.index(f"\n{cell}\n{'-' * len(cell)}\n")
    rows = {}
    for line in text[start:].splitlines()[3:]:
        if line and not line.startswith(("=", " ")):
            fields = re.split(r"\s{2,}", line.strip())
            if len(fields) == 2 + 3 * len(CORNERS):
                rows[fields[0]] = fields[1:]
        if line.startswith("access tracks, Y"):
            break
    return rows


def test_inv_32_beside_two_kit_inv_16(tmp_path):
    for template in (REAL["--ours"], REAL["--kit"]):
        for corner in CORNERS:
            if not (ROOT / template.replace("{corner}", corner)).is_file():
                pytest.fail(f"{template.replace('{corner}', corner)} is missing: run make first")
    out = tmp_path / "kit_comparison.rst"
    files = {key: value for key, value in REAL.items() if key != "--decap-bench"}
    result = run(out, ["inv_16", "inv_32"], CORNERS, files)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    rows = section_rows(text, "inv_32")
    start_loads = kit_comparison.read_start_loads(CHAR)
    fixed = kit_comparison.fixed

    for position, corner in enumerate(CORNERS):
        path = ROOT / REAL["--kit"].replace("{corner}", corner)
        one = liberty_cell(path, "sky130_fd_sc_hd__inv_16")
        expected = pair_expected(one, 32, 2, start_loads)
        chain = kit_comparison.fo4(liberty.read(path), "sky130_fd_sc_hd__inv_16", "A", "Y")
        expected.update({"FO4 load": 2e3 * chain["load"], "FO4 delay": 1e3 * chain["delay"],
                         "FO4 energy per transition": 2e3 * chain["energy"]})
        for label, value in expected.items():
            assert rows[label][2 + 3 * position] == fixed(value), (corner, label)

    hd = kit_comparison.read_access(ROOT / REAL["--kit-access"])
    for pin in ("A", "Y"):
        assert rows[f"access tracks, {pin}"][2] == str(hd[("sky130_fd_sc_hd__inv_16", pin)])
    assert "The kit side of inv_32 is two sky130_fd_sc_hd__inv_16 in parallel" in " ".join(text.split())
