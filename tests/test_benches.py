import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NGSPICE = shutil.which("ngspice")

VDD = 1.8
# 50 % crossings of the input edges of the cell benches: the fourth slew over 0.6 from 1 ns and 11 ns
INPUT_RISE = 1e-9 + 0.1224745e-9 / 0.6 / 2
INPUT_FALL = 11e-9 + 0.1224745e-9 / 0.6 / 2

# a stand-in for a cell: a capacitor on A and an output that ramps as given, whatever A does
STUB = """\
.subckt {cell} A VGND VNB VPB VPWR {output}
cin A VGND {capacitance}
vout {output} VGND pwl(0 {start} {first} {start} {first_end} {end} {second} {end} {second_end} {start})
.ends
"""


def ramp_times(middle, length):
    return f"{middle - length / 2:.6e}", f"{middle + length / 2:.6e}"


def run_bench(tmp_path, deck_name, cell, output, inverting, rise_ps, fall_ps, rise_delay_ps=40.0,
              fall_delay_ps=40.0, capacitance_ff=10.0):
    """Runs a cell bench on a stand-in whose output edges are straight ramps of the given lengths."""
    assert NGSPICE, "ngspice is not on PATH"
    body = (BENCHES / deck_name).read_text().splitlines()
    body = [line for line in body[1:] if line.strip().lower() != ".end"]
    if inverting:
        first = ramp_times(INPUT_RISE + fall_delay_ps * 1e-12, fall_ps * 1e-12)
        second = ramp_times(INPUT_FALL + rise_delay_ps * 1e-12, rise_ps * 1e-12)
        start, end = "{vdd}", "0"
    else:
        first = ramp_times(INPUT_RISE + rise_delay_ps * 1e-12, rise_ps * 1e-12)
        second = ramp_times(INPUT_FALL + fall_delay_ps * 1e-12, fall_ps * 1e-12)
        start, end = "0", "{vdd}"
    stub = STUB.format(cell=cell, output=output, capacitance=f"{capacitance_ff}f", start=start, end=end,
                       first=first[0], first_end=first[1], second=second[0], second_end=second[1])
    deck = tmp_path / "bench.sp"
    deck.write_text(f"cell bench on a stand-in\n.param vdd={VDD}\n" + stub + "\n".join(body) + "\n.end\n")
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result, figures


@pytest.mark.parametrize("deck_name, cell, output, inverting", [
    ("inv_4.sp", "ixtrak_15t__inv_4", "Y", True),
    ("inv_8.sp", "ixtrak_15t__inv_8", "Y", True),
    ("inv_16.sp", "ixtrak_15t__inv_16", "Y", True),
    ("inv_32.sp", "ixtrak_15t__inv_32", "Y", True),
    ("buf_4.sp", "ixtrak_15t__buf_4", "X", False),
    ("buf_8.sp", "ixtrak_15t__buf_8", "X", False),
    ("buf_16.sp", "ixtrak_15t__buf_16", "X", False),
    ("clkbuf_8.sp", "ixtrak_15t__clkbuf_8", "X", False),
    ("clkbuf_16.sp", "ixtrak_15t__clkbuf_16", "X", False),
    ("clkinv_8.sp", "ixtrak_15t__clkinv_8", "Y", True),
])
@pytest.mark.parametrize("rise, fall", [((30.0, 100.0), (50.0, 60.0)), ((50.0, 60.0), (30.0, 100.0))])
def test_cell_bench_edges_and_charge(tmp_path, deck_name, cell, output, inverting, rise, fall):
    # unequal edges both ways round, so a swapped edge or sense shows
    result, figures = run_bench(tmp_path, deck_name, cell, output, inverting, rise_ps=rise[1], fall_ps=fall[1],
                                rise_delay_ps=rise[0], fall_delay_ps=fall[0], capacitance_ff=12.0)
    assert result.returncode == 0, result.stderr
    assert figures["cell_rise_ps"] == pytest.approx(rise[0], abs=0.5)
    assert figures["cell_fall_ps"] == pytest.approx(fall[0], abs=0.5)
    assert figures["rise_transition_ps"] == pytest.approx(0.6 * rise[1], abs=0.5)
    assert figures["fall_transition_ps"] == pytest.approx(0.6 * fall[1], abs=0.5)
    assert figures["cap_rise_ff"] == pytest.approx(12.0, rel=1e-3)
    assert figures["cap_fall_ff"] == pytest.approx(12.0, rel=1e-3)
    assert figures["slew_ps"] == pytest.approx(122.4745, rel=1e-5)


BALANCED = [
    ("clkbuf_8.sp", "ixtrak_15t__clkbuf_8", "X", False),
    ("clkbuf_16.sp", "ixtrak_15t__clkbuf_16", "X", False),
    ("clkinv_8.sp", "ixtrak_15t__clkinv_8", "Y", True),
]


@pytest.mark.parametrize("deck_name, cell, output, inverting", BALANCED)
@pytest.mark.parametrize("rise_ps, fall_ps", [(100.0, 100.0 * 5 / 6), (100.0 * 5 / 6, 100.0)])
def test_balance_over_the_shorter_edge_in_both_orders(tmp_path, deck_name, cell, output, inverting, rise_ps,
                                                      fall_ps):
    # 20 to 80 % of a straight ramp is 0.6 of it: 60 ps against 50 ps is 20 %
    result, figures = run_bench(tmp_path, deck_name, cell, output, inverting, rise_ps, fall_ps)
    assert result.returncode == 0, result.stderr
    assert figures["balance_rise_ps"] == pytest.approx(0.6 * rise_ps, abs=0.5)
    assert figures["balance_fall_ps"] == pytest.approx(0.6 * fall_ps, abs=0.5)
    assert figures["balance_pct"] == pytest.approx(20.0, abs=1.0)


@pytest.mark.parametrize("deck_name, cell, output, inverting", BALANCED)
def test_balance_without_its_second_edge_gives_no_figure(tmp_path, deck_name, cell, output, inverting):
    # the stand-in's second output edge (a fall for a buffer, a rise for an inverter) is made to
    # end at 22.6 ns, after the transient stops at 21 ns
    missing = "rise" if inverting else "fall"
    if inverting:
        result, figures = run_bench(tmp_path, deck_name, cell, output, inverting, 5000.0, 100.0,
                                    rise_delay_ps=9000.0)
    else:
        result, figures = run_bench(tmp_path, deck_name, cell, output, inverting, 100.0, 5000.0,
                                    fall_delay_ps=9000.0)
    assert "balance_pct" not in figures
    assert f"balance_{missing}_ps" not in figures
    assert re.search(rf"balance_{missing}.*fail|fail.*balance_{missing}", result.stdout + result.stderr,
                     re.IGNORECASE)


SIZED = ["clkbuf_8", "clkbuf_16", "clkinv_8"]


def sizing(tmp_path, *arguments, pdk_root=None):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run(["sh", str(BENCHES / "sizing.sh"), *arguments], capture_output=True, text=True,
                          env=env, cwd=tmp_path)


@pytest.mark.parametrize("cell", SIZED)
def test_sizing_refuses_an_unknown_corner(tmp_path, cell):
    result = sizing(tmp_path, cell, "nokit", str(tmp_path), pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


@pytest.mark.parametrize("cell", SIZED)
def test_sizing_needs_the_kit(tmp_path, cell):
    assert sizing(tmp_path, cell, "tt", str(tmp_path)).returncode != 0
    missing = sizing(tmp_path, cell, "tt", str(tmp_path), pdk_root=str(tmp_path / "nokit"))
    assert missing.returncode == 1
    assert "no model library" in missing.stderr


def test_sizing_needs_a_cell_with_a_sweep(tmp_path):
    assert sizing(tmp_path).returncode == 2
    result = sizing(tmp_path, "inv_4", "tt", str(tmp_path), pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 2
    assert "no sweep for inv_4" in result.stderr
