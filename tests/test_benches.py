import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NGSPICE = shutil.which("ngspice")

# a stand-in for the cell whose output ramps as given, 0 to 100 % in each time
STUB = """\
.subckt ixtrak_15t__clkbuf_16 A VGND VNB VPB VPWR X
vx X VGND pwl(0 0 0.7n 0 {rise_end} {{vdd}} 2.9n {{vdd}} {fall_end} 0)
.ends
"""


def balance_run(tmp_path, rise_ps, fall_ps):
    assert NGSPICE, "ngspice is not on PATH"
    body = (BENCHES / "clkbuf_16_balance.sp").read_text().splitlines()
    body = [line for line in body[1:] if line.strip().lower() != ".end"]
    stub = STUB.format(rise_end=f"{0.7e-9 + rise_ps * 1e-12:.4e}", fall_end=f"{2.9e-9 + fall_ps * 1e-12:.4e}")
    deck = tmp_path / "balance.sp"
    deck.write_text("balance bench on a stand-in cell\n.param vdd=1.8\n" + stub + "\n".join(body) + "\n.end\n")
    result = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result, figures


@pytest.mark.parametrize("rise_ps, fall_ps", [(100.0, 100.0 * 5 / 6), (100.0 * 5 / 6, 100.0)])
def test_balance_over_the_shorter_edge_in_both_orders(tmp_path, rise_ps, fall_ps):
    # 20 to 80 % of a straight ramp is 0.6 of it: 60 ps against 50 ps is 20 %
    result, figures = balance_run(tmp_path, rise_ps, fall_ps)
    assert result.returncode == 0, result.stderr
    assert figures["tr_ps"] == pytest.approx(0.6 * rise_ps, abs=0.5)
    assert figures["tf_ps"] == pytest.approx(0.6 * fall_ps, abs=0.5)
    assert figures["balance_pct"] == pytest.approx(20.0, abs=1.0)


def test_balance_without_a_fall_edge_gives_no_figure(tmp_path):
    result, figures = balance_run(tmp_path, 100.0, 5000.0)
    assert "balance_pct" not in figures
    assert "tf_ps" not in figures
    assert re.search(r"tf.*fail|fail.*tf", result.stdout + result.stderr, re.IGNORECASE)


def sizing(tmp_path, *arguments, pdk_root=None):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run(["sh", str(BENCHES / "clkbuf_16_sizing.sh"), *arguments], capture_output=True, text=True,
                          env=env, cwd=tmp_path)


def test_sizing_refuses_an_unknown_corner(tmp_path):
    result = sizing(tmp_path, "nokit", str(tmp_path), pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_sizing_needs_the_kit(tmp_path):
    assert sizing(tmp_path, "tt", str(tmp_path)).returncode != 0
    missing = sizing(tmp_path, "tt", str(tmp_path), pdk_root=str(tmp_path / "nokit"))
    assert missing.returncode == 1
    assert "no model library" in missing.stderr
