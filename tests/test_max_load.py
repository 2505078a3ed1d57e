import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import liberty  # noqa: E402
import max_load  # noqa: E402

TABLE = """index_1("0.1, 0.3"); index_2("0.01, 0.05"); values("{a}, {b}", "{c}, {d}");"""
TEXT = """\
library ("small") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("t") {
        variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.3"); index_2("0.01, 0.05");
    }
    cell ("small_inv") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.09;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t") { %s }
                cell_fall ("t") { %s }
                rise_transition ("t") { %s }
                fall_transition ("t") { %s }
            }
        }
    }
}
""" % (TABLE.format(a=0.020, b=0.060, c=0.040, d=0.100), TABLE.format(a=0.010, b=0.050, c=0.030, d=0.090),
       TABLE.format(a=0.030, b=0.130, c=0.040, d=0.140), TABLE.format(a=0.020, b=0.100, c=0.030, d=0.110))

# max_capacitance 0.09 pF lies one load interval past 0.05 pF: each entry at the end slews is the
# entry at 0.01 pF plus twice its rise to 0.05 pF, in ps
BY_HAND_PS = {"cell_rise_fastest": 20 + 2 * 40, "cell_fall_fastest": 10 + 2 * 40,
              "rise_transition_fastest": 30 + 2 * 100, "fall_transition_fastest": 20 + 2 * 80,
              "cell_rise_slowest": 40 + 2 * 60, "cell_fall_slowest": 30 + 2 * 60,
              "rise_transition_slowest": 40 + 2 * 100, "fall_transition_slowest": 30 + 2 * 80}


def simulated(**changes):
    """The figures of BY_HAND_PS as ngspice would print them, with CHANGES; None drops one."""
    figures = {f"{name}_ps": value for name, value in BY_HAND_PS.items()}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


NETLIST = ".subckt small_inv A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"


def library(text=TEXT):
    return liberty.Library(liberty.parse(text, "small.lib"), "small.lib")


def reading(text=TEXT):
    return max_load.arc(library(text), "small_inv", "A", "Y")


def test_each_table_read_at_max_capacitance_by_hand():
    found = reading()
    assert found["load_pf"] == 0.09
    assert found["slews_ns"] == {"fastest": 0.1, "slowest": 0.3}
    assert found["inverting"]
    result = max_load.margins(simulated(), found)
    for name, value in BY_HAND_PS.items():
        assert result[f"{name}_table_ps"] == pytest.approx(value)
        assert result[f"{name}_margin_ps"] == pytest.approx(max(2, 0.05 * value))
    assert result["load_ff"] == pytest.approx(90)


STA_SCRIPT = """\
read_liberty small.lib
read_verilog small.v
link_design top
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from u/A -to u/Y -digits 6
"""
STA_NETLIST = "module top(a, y);\n  input a;\n  output y;\n  small_inv u (.A(a), .Y(y));\nendmodule\n"


# OpenSTA reads the same table past both ends: for each output edge, the delay and then the transition
@pytest.mark.parametrize("slew, load", [(0.5, 0.09), (0.2, 0.03), (0.05, 0.005)])
def test_the_timer_reading_is_openstas(tmp_path, slew, load):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    (tmp_path / "small.lib").write_text(TEXT)
    (tmp_path / "small.v").write_text(STA_NETLIST)
    (tmp_path / "run.tcl").write_text(STA_SCRIPT.format(slew=slew, load=load))
    result = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(value) for value in re.findall(r"Table value = (\S+)", result.stdout)]
    assert len(values) == 4, result.stdout
    falling, rising = result.stdout.index("A ^ -> Y v"), result.stdout.index("A v -> Y ^")
    order = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]
    if rising < falling:
        order = order[2:] + order[:2]
    found = reading()["tables"]
    for name, value in zip(order, values):
        assert found[name].timer(slew, load) == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("bench, passes", [(100 * 1.049, True), (100 * 1.051, False), (100 * 0.951, True),
                                           (100 * 0.949, False)])
def test_a_figure_just_inside_and_just_past_five_percent(bench, passes):
    result = max_load.margins(simulated(cell_rise_fastest_ps=bench), reading())
    assert (result["margin_ps"] >= 0) == passes
    assert result["margin_ps"] == result["cell_rise_fastest_margin_ps"]


@pytest.mark.parametrize("values", [[1.0, -2.0, 3.0], [3.0, -2.0, 1.0], [-2.0, 1.0, 3.0]])
def test_the_least_margin_in_any_order(values):
    assert max_load.least(values) == -2.0


def test_no_margin_fails():
    with pytest.raises(max_load.BenchError):
        max_load.least([])


def test_the_deck_measures_the_edges_of_the_sense():
    inverting = max_load.deck("small_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y", reading(),
                              "header.spice", "cells.spice")
    assert "xfastest a_fastest 0 0 vpwr vpwr y_fastest small_inv" in inverting
    assert "c_slowest y_slowest 0 0.09p" in inverting
    # a 0.1 ns slew from 20 to 80 % is a ramp of 0.1 / 0.6 ns from rail to rail
    assert "va_fastest a_fastest 0 pwl(0 0 1.0n 0 1.16666667n {vdd}" in inverting
    assert ".meas tran cell_fall_fastest trig v(a_fastest) val={vdd/2} rise=1 targ v(y_fastest) val={vdd/2} fall=1" \
        in inverting
    following = max_load.deck("small_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y",
                              reading(TEXT.replace("negative_unate", "positive_unate")), "header.spice",
                              "cells.spice")
    assert ".meas tran cell_rise_fastest trig v(a_fastest) val={vdd/2} rise=1 targ v(y_fastest) val={vdd/2} rise=1" \
        in following


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance : 0.09;", "", "has no max_capacitance"),
    ("max_capacitance : 0.09;", "max_capacitance : 0;", "max_capacitance of 0"),
    ('timing_sense : "negative_unate";', "", "timing_sense None"),
    ('timing_sense : "negative_unate";', 'timing_sense : "non_unate";', "timing_sense non_unate"),
    ("default_max_transition : 1.5;", "", "has no default_max_transition"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "measures at 20"),
    ('cell_fall ("t")', 'cell_fall ("t") { index_1("0.1, 0.5"); index_2("0.01, 0.05"); values("0, 0", "0, 0"); }'
                        ' fall_power ("t")', "share one slew index"),
])
def test_a_missing_or_garbled_liberty_fails(old, new, message):
    assert old in TEXT
    with pytest.raises((max_load.BenchError, liberty.LibertyError), match=message):
        reading(TEXT.replace(old, new))


def test_ports_of_another_kind_or_cell_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    ports = max_load.subckt_ports(netlist, "small_inv")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(max_load.BenchError, match="no subcircuit nokit_inv"):
        max_load.subckt_ports(netlist, "nokit_inv")
    with pytest.raises(max_load.BenchError, match="not A, Y and the supplies"):
        max_load.deck("small_inv", ports + ["EN"], "A", "Y", reading(), "header.spice", "cells.spice")
    with pytest.raises(max_load.BenchError, match="No such file"):
        max_load.subckt_ports(tmp_path / "none.spice", "small_inv")


def run(tmp_path, monkeypatch, capsys, log_lines, status=0):
    """main with an ngspice on PATH that prints LOG_LINES and exits with STATUS."""
    (tmp_path / "small_tt.lib").write_text(TEXT)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(log_lines) + f"\nEOF\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(name, str(value))
    code = max_load.main(["small_inv", "A", "Y", "--liberty", str(tmp_path / "small_{corner}.lib")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def measured(**changes):
    return [f"{name:<20}=  {value}" for name, value in simulated(**changes).items()]


def test_a_run_prints_every_margin_and_the_least(tmp_path, monkeypatch, capsys):
    code, out, error = run(tmp_path, monkeypatch, capsys, measured(cell_fall_slowest_ps=150 * 1.1))
    assert code == 0, error
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["margin_ps"]) == pytest.approx(0.05 * 150 - 15, abs=1e-3)
    assert float(printed["cell_fall_slowest_margin_ps"]) == float(printed["margin_ps"])
    assert "c_fastest y_fastest 0 0.09p" in (tmp_path / "max_load.sp").read_text()


@pytest.mark.parametrize("lines, status, message", [
    (measured(rise_transition_slowest_ps=None), 0, "rise_transition_slowest_ps missing"),
    (measured(cell_rise_fastest_ps="failed"), 0, "cell_rise_fastest_ps missing or not a number"),
    (measured(), 1, "ngspice stopped with status 1"),
    (measured() + ["Error: measure cell_rise_fastest failed"], 0, "Error: measure"),
])
def test_a_failed_or_garbled_simulation_fails(tmp_path, monkeypatch, capsys, lines, status, message):
    code, out, error = run(tmp_path, monkeypatch, capsys, lines, status)
    assert code == 1
    assert message in error
    assert not out


def test_an_unset_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert max_load.main(["small_inv", "A", "Y"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# a stand-in inverter of two ideal switches, each through a resistor, on the bench's 0.09 pF: an
# RC edge passes 50 % after ln 2 RC and 20 to 80 % in ln 4 RC from the switching of the input at 50 %
STAND_IN = """\
.subckt small_inv A VGND VNB VPB VPWR Y
.model switch sw vt=0.9 vh=0 ron=1e-3 roff=1e12
sdown n_down VGND A VGND switch
rdown Y n_down {down}
sup VPWR n_up VPWR A switch
rup n_up Y {up}
.ends
"""


@pytest.mark.parametrize("up, down", [(2000.0, 1000.0), (1000.0, 2000.0)])
def test_the_deck_on_a_stand_in_gives_the_edges_by_hand(tmp_path, up, down):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STAND_IN.format(up=up, down=down))
    text = max_load.deck("small_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y", reading(),
                         tmp_path / "header.spice", tmp_path / "cells.spice")
    (tmp_path / "max_load.sp").write_text(text)
    log = tmp_path / "max_load.log"
    with open(log, "w") as out:
        assert subprocess.run(["ngspice", "-b", "max_load.sp"], cwd=tmp_path, stdout=out,
                              stderr=subprocess.STDOUT).returncode == 0
    figures = max_load.simulated_figures(log)
    load = 0.09e-12
    for end in max_load.ENDS:
        assert figures[f"cell_rise_{end}_ps"] == pytest.approx(math.log(2) * up * load * 1e12, abs=1.0)
        assert figures[f"cell_fall_{end}_ps"] == pytest.approx(math.log(2) * down * load * 1e12, abs=1.0)
        assert figures[f"rise_transition_{end}_ps"] == pytest.approx(math.log(4) * up * load * 1e12, abs=1.0)
        assert figures[f"fall_transition_{end}_ps"] == pytest.approx(math.log(4) * down * load * 1e12, abs=1.0)
