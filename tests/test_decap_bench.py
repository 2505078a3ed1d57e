import os
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

import decap_rows

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import decap_bench  # noqa: E402
from decap_bench import DecapBenchError, DecapReportError, read_report  # noqa: E402
from liberty import read as read_liberty  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decap"
TOXE_CASES = CASES / "toxe"
FAKE_SIGNOFF = CASES / "fake_signoff.sh"
CELL = "ixtrak_15t__decap_8"
KIT_CELL = "sky130_fd_sc_hd__decap_8"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
KIT_CORNER = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "corners" / "tt.spice"
EPSILON_0 = 8.8541878128e-12
SILICON_DIOXIDE = 3.9
HAND_TOLERANCE = 0.25

POLY, DIFF, NWELL, NSDM = (66, 20), (65, 20), (64, 20), (93, 44)


class HandError(Exception):
    pass


# hand calculation

def gate_areas(path):
    """Drawn gate area in um2 of the nfets and of the pfets."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise HandError(f"{path}: {len(tops)} top cells, expected one")
    scale = library.unit / 1e-6

    def shapes(layer):
        return tops[0].get_polygons(layer=layer[0], datatype=layer[1])

    def area(polygons):
        return sum(polygon.area() for polygon in polygons) * scale ** 2

    gates = gdstk.boolean(shapes(POLY), shapes(DIFF), "and")
    nwell, nsdm = shapes(NWELL), shapes(NSDM)
    outside_nwell = gdstk.boolean(gates, nwell, "not")
    nfet = gdstk.boolean(gdstk.boolean(gates, nsdm, "and"), outside_nwell, "or")
    pfet = gdstk.boolean(gdstk.boolean(gates, nwell, "and"), nsdm, "not")
    areas = {"nfet": area(nfet), "pfet": area(pfet)}
    if abs(sum(areas.values()) - area(gates)) > 1e-6:
        raise HandError(f"{path}: gates of {area(gates):.4f} um2 split into nfet {areas['nfet']:.4f} and pfet {areas['pfet']:.4f}")
    if not all(value > 0 for value in areas.values()):
        raise HandError(f"{path}: no gate of {' or '.join(name for name, value in areas.items() if value <= 0)}")
    return areas


def tt_toxe(corner_file, device):
    """toxe in m of every model of sky130_fd_pr__DEVICE that the corner file includes, which must agree."""
    corner_file = pathlib.Path(corner_file)
    pattern = re.compile(r"""(?im)^\.include\s+["']?([^"'\s]+)""")
    try:
        text = corner_file.read_text()
    except OSError as error:
        raise HandError(f"{corner_file}: {error.strerror}")
    todo = [corner_file.parent / name for name in pattern.findall(text)
            if pathlib.Path(name).name.startswith(f"sky130_fd_pr__{device}__tt.")]
    if not todo:
        raise HandError(f"{corner_file}: no model file of {device}")

    values, read = set(), set()
    while todo:
        path = todo.pop(0).resolve()
        if path in read:
            continue
        read.add(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise HandError(f"{path}: {error.strerror}")
        todo += [path.parent / name for name in pattern.findall(text)]
        model = None
        for line in text.splitlines():
            if line.startswith("*"):
                continue
            if heading := re.match(r"(?i)\.model\s+(\S+)", line):
                model = heading[1].lower().startswith(f"sky130_fd_pr__{device}__model")
                continue
            if not model:
                continue
            for expression in re.findall(r"(?i)\btoxe\s*=\s*(\{[^}]*\}|\S+)", line):
                plain = re.fullmatch(r"\{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*(\+\s*MC_MM_SWITCH\s*\*.*)?\}?", expression, re.I)
                if not plain or expression.startswith("{") != expression.endswith("}"):
                    raise HandError(f"{path}: cannot read toxe = {expression}")
                values.add(float(plain[1]))
    if len(values) != 1:
        raise HandError(f"{corner_file}: {device} has {len(values)} values of toxe {sorted(values)}, expected one")
    return values.pop()


def hand_capacitance_ff(areas, oxide):
    return sum(EPSILON_0 * SILICON_DIOXIDE * areas[device] * 1e-12 / oxide[device] for device in areas) * 1e15


def agrees(measured, hand):
    return abs(measured / hand - 1) <= HAND_TOLERANCE


def simulated_tt(tmp_path):
    command = ["signoff", "sim", "signoff/ixtrak_15t.toml", "decap_8", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "signoff")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("decap_8 tt_025C_1v80: "))
    printed = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(": ", 1)[1]))
    return decap_bench.bench_figures(done.stdout, "decap_8", ["tt_025C_1v80"])["tt_025C_1v80"], printed


def test_bench_agrees_with_hand_calculation(tmp_path):
    areas = gate_areas(GDS)
    oxide = {device: tt_toxe(KIT_CORNER, f"{device}_01v8") for device in areas}
    hand = hand_capacitance_ff(areas, oxide)
    figures, printed = simulated_tt(tmp_path)
    print(f"\ndrawn gates: nfet {areas['nfet']:.4f} um2, pfet {areas['pfet']:.4f} um2; "
          f"toxe nfet {oxide['nfet'] * 1e9:.4g} nm, pfet {oxide['pfet'] * 1e9:.4g} nm")
    print(f"decap_8 at tt: by hand {hand:.1f} fF, bench {figures['cap_10meg_ff']:.1f} fF at 10 MHz")
    assert agrees(figures["cap_10meg_ff"], hand), f"bench {figures['cap_10meg_ff']} fF, by hand {hand:.1f} fF"

    for name in ("standin_10meg_ff", "standin_1g_ff"):
        assert abs(float(printed[name]) / 100 - 1) <= 0.01, f"{name} = {printed[name]}"


def test_agreement_bound_in_both_directions():
    assert agrees(124.9, 100) and agrees(75.1, 100)
    assert not agrees(125.1, 100) and not agrees(74.9, 100)


def test_gate_areas_of_decap_8():
    areas = gate_areas(GDS)
    assert areas["nfet"] == pytest.approx(1.74 * 3.04, abs=1e-3)
    assert areas["pfet"] == pytest.approx(2.545 * 3.04, abs=1e-3)


@pytest.mark.parametrize("cell", ["ixtrak_15t__fill_8", "ixtrak_15t__tap_1"])
def test_cell_without_gates_fails(cell):
    with pytest.raises(HandError, match="no gate of nfet or pfet"):
        gate_areas(ROOT / "build" / "gds" / f"{cell}.gds")


def test_toxe_of_each_device():
    assert tt_toxe(TOXE_CASES / "tt_good.spice", "nfet_01v8") == 4.148e-9
    assert tt_toxe(TOXE_CASES / "tt_good.spice", "pfet_01v8") == 4.23e-9


@pytest.mark.parametrize("case, device, message", [
    ("tt_two_values.spice", "nfet_01v8", r"2 values of toxe"),
    ("tt_garbled.spice", "nfet_01v8", r"cannot read toxe"),
    ("tt_no_toxe.spice", "nfet_01v8", r"0 values of toxe"),
    ("tt_missing_file.spice", "nfet_01v8", r"nokit"),
    ("tt_good.spice", "pfet_01v8_hvt", r"no model file"),
    ("tt_nokit.spice", "nfet_01v8", r"tt_nokit"),
])
def test_toxe_fails(case, device, message):
    with pytest.raises(HandError, match=message):
        tt_toxe(TOXE_CASES / case, device)


# report reader

def test_read_report():
    rows = read_report(CASES / "decap_bench.txt")
    assert list(rows) == [("tt_025C_1v80", CELL), ("tt_025C_1v80", KIT_CELL), ("ss_100C_1v60", CELL), ("ss_100C_1v60", KIT_CELL)]
    assert rows[("tt_025C_1v80", CELL)] == {"area_um2": 21.312, "cap_10meg_ff": 104.6, "cap_1g_ff": 102.0,
                                            "current_na": 3.57e-06, "cap_per_area_ff_um2": 4.909}
    assert rows[("ss_100C_1v60", KIT_CELL)]["area_um2"] == 10.0096


@pytest.mark.parametrize("case, message", [
    ("nokit.txt", "no such decap report"),
    ("no_column.txt", "no column current_na"),
    ("no_row.txt", "no row for ss_100C_1v60 sky130_fd_sc_hd__decap_8"),
    ("garbled_number.txt", r"cap_10meg_ff is not a number: '102\.9\.1'"),
    ("nan_number.txt", "cap_10meg_ff is not a number: 'nan'"),
    ("short_row.txt", "6 fields, expected 7"),
    ("duplicate_row.txt", "a second row for tt_025C_1v80 ixtrak_15t__decap_8"),
    ("no_header.txt", "no header"),
])
def test_read_report_fails(case, message):
    with pytest.raises(DecapReportError, match=message):
        read_report(CASES / case)


def report_with(folder, name, value):
    """The case report with one figure of the Ixtrak row at tt replaced."""
    return decap_rows.report_with(CASES / "decap_bench.txt", folder, ("tt_025C_1v80", CELL), **{name: value})


@pytest.mark.parametrize("name, value, message", [
    ("cap_10meg_ff", "0", "cap_10meg_ff 0 is not positive"),
    ("cap_1g_ff", "-102.0", "cap_1g_ff -102 is not positive"),
    ("area_um2", "0", "area_um2 0 is not positive"),
    ("current_na", "-3.57e-06", "current_na -3.57e-06 is not a magnitude"),
])
def test_read_report_refuses_a_figure_out_of_range(tmp_path, name, value, message):
    with pytest.raises(DecapReportError, match=message):
        read_report(report_with(tmp_path, name, value))


# 104.6 / 21.312 = 4.9080, and the bound is 1 % of it either way (4.8589 to 4.9571)
@pytest.mark.parametrize("per_area, passes", [("4.9566", True), ("4.9576", False), ("4.8594", True),
                                              ("4.8584", False)])
def test_read_report_capacitance_per_area_bound(tmp_path, per_area, passes):
    path = report_with(tmp_path, "cap_per_area_ff_um2", per_area)
    if passes:
        assert read_report(path)[("tt_025C_1v80", CELL)]["cap_per_area_ff_um2"] == float(per_area)
    else:
        with pytest.raises(DecapReportError, match="is not cap_10meg_ff over area_um2"):
            read_report(path)


# report writer

def run_script(tmp_path, case="", status=0):
    out = tmp_path / "decap_bench.txt"
    environment = os.environ | {"FAKE_SIGNOFF_CASE": case, "FAKE_SIGNOFF_EXIT": str(status)}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "decap_bench.py"), "--signoff", str(FAKE_SIGNOFF),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
    return done, out


def test_script_writes_report(tmp_path):
    done, out = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (CASES / "decap_bench.txt").read_text()


@pytest.mark.parametrize("case, status, message", [
    ("failed", 1, "exited with 1: decap_8 tt_025C_1v80: ngspice: Error"),
    ("", 1, "exited with 1"),
    ("no_current", 0, "printed no current_na for decap_8 at tt_025C_1v80"),
    ("none", 0, "printed cap_1g_ff=none for decap_8 at ss_100C_1v60"),
    ("garbled", 0, "printed cap_10meg_ff=102.9.3 for decap_8 at ss_100C_1v60"),
    ("no_corner", 0, "printed 0 summary lines for decap_8 at ss_100C_1v60"),
])
def test_script_fails(tmp_path, case, status, message):
    done, out = run_script(tmp_path, case, status)
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_lef_areas():
    assert decap_bench.lef_area(ROOT / "build" / "lef" / f"{CELL}.lef", CELL) == 21.312
    kit_lef = pathlib.Path(os.path.expandvars(decap_bench.CELLS[1][3]))
    assert decap_bench.lef_area(kit_lef, KIT_CELL) == 10.0096


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "garbled_size.lef", CELL, "garbled SIZE 3.84 BY 5,55"),
    (ROOT / "build" / "lef" / f"{CELL}.lef", "nokit__decap_8", "no MACRO nokit__decap_8"),
    (CASES / "nokit.lef", CELL, "No such file"),
])
def test_lef_area_fails(path, cell, message):
    with pytest.raises(DecapBenchError, match=message):
        decap_bench.lef_area(path, cell)


def test_liberty_leakage_and_bench_current_agree():
    # the Liberty leakage is zero where the supply current is below ngspice's abstol (1 pA), and
    # the bench's operating point, a second simulation through signoff, must find the same
    report = read_report(ROOT / "build" / "reports" / "decap_bench.txt")
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        library = read_liberty(ROOT / "build" / "lib" / f"ixtrak_15t__{corner}.lib")
        cell = next(group for group in library.group.children("cell") if group.name == CELL)
        assert float(cell.attributes["cell_leakage_power"]) == 0.0
        assert report[(corner, CELL)]["current_na"] < decap_bench.RESOLVED_NA, report[(corner, CELL)]
