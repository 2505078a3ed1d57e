import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
GENERATE = ROOT / "block" / "tree128" / "generate.py"
MAKE_LEFS = ROOT / "platform" / "ixtrak_15t" / "make_lefs.py"
ANTENNAS = ROOT / "scripts" / "antennas.py"
TABLE = "cells/ixtrak_15t.toml"
LIBERTY = "lib/ixtrak_15t__tt_025C_1v80.lib"
LOGS = ROOT / "build" / "block" / "logs" / "ixtrak_15t" / "tree128" / "base"
ROUTED = ROOT / "build" / "block" / "results" / "ixtrak_15t" / "tree128" / "base" / "6_final.odb"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_TECH_LEF = KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
CELL_LEFS = sorted((ROOT / "lef").glob("ixtrak_15t__*.lef"))

LOWEST_UTILISATION = 0.68
HIGHEST_UTILISATION = 0.72
UTILISATION = {
    "placed": ("3_5_place_dp.json", "detailedplace__design__instance__utilization"),
    "finished": ("6_report.json", "finish__design__instance__utilization"),
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


antennas = load("antennas", ANTENNAS)
generator = load("generate", GENERATE)


def generate(table, liberty, out, *options):
    return subprocess.run([sys.executable, str(GENERATE), str(table), str(liberty), str(out), *options],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("tree128")
    result = generate(TABLE, LIBERTY, out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def kit_tree(tmp_path_factory):
    out = tmp_path_factory.mktemp("tree128_hd")
    result = generate(TABLE, LIBERTY, out, "--kit-liberty", str(KIT_LIBERTY))
    assert result.returncode == 0, result.stderr
    return out


def instance_cells(netlist):
    return re.findall(r"^    (\w+) \w+ \(", netlist, re.M)


def output_ports(netlist):
    return re.findall(r"^    output (\w+);", netlist, re.M)


def areas(floorplan):
    found = dict(re.findall(r"^export (DIE_AREA|CORE_AREA) = (.*)$", floorplan.read_text(), re.M))
    assert set(found) == {"DIE_AREA", "CORE_AREA"}, f"{floorplan} lacks DIE_AREA or CORE_AREA"
    return {name: [float(value) for value in text.split()] for name, text in found.items()}


def on_grid(value, pitch):
    quotient = value / pitch
    return abs(quotient - round(quotient)) <= 1e-9


def reported_utilisation(path, key):
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        pytest.fail(f"{path}: no metrics file; the block is not built")
    if key not in metrics:
        pytest.fail(f"{path}: no {key}")
    return metrics[key]


def check_utilisation(utilisation, stage):
    if not LOWEST_UTILISATION <= utilisation <= HIGHEST_UTILISATION:
        pytest.fail(f"{stage} utilisation {utilisation * 100:.2f} % is outside "
                    f"{LOWEST_UTILISATION * 100:.0f} % to {HIGHEST_UTILISATION * 100:.0f} %")


def liberty_group(text, cell):
    start = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    assert start, f"no cell group {cell}"
    depth = 0
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return start.start(), index + 1
    raise AssertionError(f"the cell group {cell} is not closed")


# utilisation of the flow

@pytest.mark.parametrize("stage", UTILISATION)
def test_placed_and_finished_utilisation_within_bounds(stage):
    name, key = UTILISATION[stage]
    check_utilisation(reported_utilisation(LOGS / name, key), stage)


@pytest.mark.parametrize("utilisation", [0.6799, 0.7201])
def test_utilisation_just_past_a_bound_fails(utilisation):
    with pytest.raises(pytest.fail.Exception, match="outside 68 % to 72 %"):
        check_utilisation(utilisation, "placed")


@pytest.mark.parametrize("utilisation", [0.68, 0.72])
def test_utilisation_on_a_bound_passes(utilisation):
    check_utilisation(utilisation, "placed")


def test_missing_metrics_file_fails_with_message(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="6_report.json: no metrics file"):
        reported_utilisation(tmp_path / "6_report.json", UTILISATION["finished"][1])


def test_missing_utilisation_key_fails_with_message():
    path = CASES / "metrics_without_utilisation.json"
    with pytest.raises(pytest.fail.Exception, match="no finish__design__instance__utilization"):
        reported_utilisation(path, UTILISATION["finished"][1])


# committed netlist and floorplan

@pytest.mark.parametrize("name", ["tree128.v", "floorplan.mk"])
def test_committed_file_equals_fresh_run(fresh, name):
    committed = ROOT / "block" / "tree128" / name
    if not committed.exists():
        pytest.fail(f"{committed} is not committed; write it with block/tree128/generate.py {TABLE} {LIBERTY}")
    assert committed.read_text() == (fresh / name).read_text(), f"{committed} differs from a fresh run"


# cells of the tree

def test_every_logic_tie_and_decap_cell_is_in_the_netlist(fresh):
    table = tomllib.loads((ROOT / TABLE).read_text())
    wanted = {cell["name"] for cell in table["cell"] if cell["kind"] in ("logic", "tie", "decap")}
    assert len([cell for cell in table["cell"] if cell["kind"] == "tie"]) == 1
    assert len([cell for cell in table["cell"] if cell["kind"] == "decap"]) == 1
    missing = wanted - set(instance_cells((fresh / "tree128.v").read_text()))
    assert not missing, f"cells missing from the tree: {sorted(missing)}"


def test_added_logic_cell_joins_the_tree(tmp_path):
    table = tmp_path / "ixtrak_15t.toml"
    table.write_text((ROOT / TABLE).read_text() + '\n[[cell]]\nname = "ixtrak_15t__buf_9"\nkind = "logic"\n')
    text = (ROOT / LIBERTY).read_text()
    start, end = liberty_group(text, "ixtrak_15t__buf_8")
    copy = text[start:end].replace("ixtrak_15t__buf_8", "ixtrak_15t__buf_9")
    liberty = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    liberty.write_text(text[:end] + "\n" + copy + text[end:])

    out = tmp_path / "tree128"
    result = generate(table, liberty, out)
    assert result.returncode == 0, result.stderr
    assert "ixtrak_15t__buf_9" in instance_cells((out / "tree128.v").read_text())


def test_netlist_has_128_leaves_and_two_tie_outputs(fresh):
    outputs = output_ports((fresh / "tree128.v").read_text())
    assert len([port for port in outputs if "_leaf_" in port]) == 128
    assert len([port for port in outputs if port.startswith("tie")]) == 2


# decaps beside the root drivers

@pytest.mark.parametrize("tree, decap", [("fresh", "ixtrak_15t__decap_8"), ("kit_tree", "sky130_fd_sc_hd__decap_8")])
def test_decap_follows_the_root_driver_of_each_tree(request, tree, decap):
    lines = (request.getfixturevalue(tree) / "tree128.v").read_text().splitlines()
    for prefix in ("clk", "data"):
        root = [index for index, line in enumerate(lines) if re.match(rf"^    \w+ {prefix}_l0_0 \(", line)]
        assert len(root) == 1, f"the {prefix} tree has {len(root)} root drivers"
        assert lines[root[0] + 1] == f"    {decap} {prefix}_decap0 ();"


def test_floorplan_counts_the_decap_area(fresh):
    cells = instance_cells((fresh / "tree128.v").read_text())
    liberty = generator.read_liberty(ROOT / LIBERTY)
    summary = re.search(r"^# (\d+) cells of ([0-9.]+) um2", (fresh / "floorplan.mk").read_text(), re.M)
    assert summary, "the floorplan names no cell count and area"
    assert cells.count("ixtrak_15t__decap_8") == 2
    assert int(summary.group(1)) == len(cells)
    assert abs(float(summary.group(2)) - sum(liberty[cell]["area"] for cell in cells)) <= 1e-3


def liberty_without(tmp_path, source, cell):
    text = pathlib.Path(source).read_text()
    start, end = liberty_group(text, cell)
    liberty = tmp_path / pathlib.Path(source).name
    liberty.write_text(text[:start] + text[end:])
    return liberty


def test_decap_missing_from_the_liberty_names_the_cell(tmp_path):
    liberty = liberty_without(tmp_path, ROOT / LIBERTY, "ixtrak_15t__decap_8")
    result = generate(TABLE, liberty, tmp_path / "out")
    assert result.returncode != 0
    assert "cell ixtrak_15t__decap_8 is not in the Liberty file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_decap_with_a_signal_pin_is_refused(tmp_path):
    text = (ROOT / LIBERTY).read_text()
    start, end = liberty_group(text, "ixtrak_15t__decap_8")
    closing = text.rindex("\n", start, end) + 1
    pin = '        pin ("A") {\n            direction : "input";\n        }\n'
    liberty = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    liberty.write_text(text[:closing] + pin + text[closing:])
    result = generate(TABLE, liberty, tmp_path / "out")
    assert result.returncode != 0
    assert "decap cell ixtrak_15t__decap_8 must have no signal pin" in result.stderr
    assert not (tmp_path / "out").exists()


# inv_32 at the root of the data tree

KIT_STAND_INS = {"ixtrak_15t__tie_1": "sky130_fd_sc_hd__conb_1", "ixtrak_15t__inv_32": "sky130_fd_sc_hd__inv_16"}


def placed_cells(netlist):
    return dict((instance, cell) for cell, instance in re.findall(r"^    (\w+) (\w+) \(", netlist, re.M))


def root_driver(netlist, prefix):
    roots = re.findall(rf"^    (\w+) {prefix}_l0_0 \(", netlist, re.M)
    assert len(roots) == 1, f"the {prefix} tree has {len(roots)} root drivers"
    return roots[0]


def test_inv_32_drives_the_data_tree_and_the_kit_inv_16_stands_in(fresh, kit_tree):
    assert root_driver((fresh / "tree128.v").read_text(), "data") == "ixtrak_15t__inv_32"
    assert root_driver((kit_tree / "tree128.v").read_text(), "data") == "sky130_fd_sc_hd__inv_16"


def test_each_kit_cell_takes_the_place_of_its_counterpart(fresh, kit_tree):
    ours = placed_cells((fresh / "tree128.v").read_text())
    kit = placed_cells((kit_tree / "tree128.v").read_text())
    assert sorted(kit) == sorted(ours)
    expected = {instance: KIT_STAND_INS.get(cell, cell.replace("ixtrak_15t__", "sky130_fd_sc_hd__"))
                for instance, cell in ours.items()}
    assert kit == expected


@pytest.mark.parametrize("place", ["first", "last"])
def test_strongest_driver_is_the_root_wherever_the_table_lists_it(tmp_path, place):
    text = (ROOT / TABLE).read_text()
    head, *cells = text.split("[[cell]]\n")
    [inv_32] = [cell for cell in cells if cell.startswith('name = "ixtrak_15t__inv_32"')]
    others = [cell for cell in cells if cell is not inv_32]
    ordered = [inv_32] + others if place == "first" else others + [inv_32]
    table = tmp_path / "ixtrak_15t.toml"
    table.write_text(head + "".join("[[cell]]\n" + cell.rstrip("\n") + "\n\n" for cell in ordered))
    names = [cell["name"] for cell in tomllib.loads(table.read_text())["cell"]]
    assert names.index("ixtrak_15t__inv_32") == (0 if place == "first" else len(names) - 1)

    out = tmp_path / "tree128"
    result = generate(table, LIBERTY, out)
    assert result.returncode == 0, result.stderr
    assert root_driver((out / "tree128.v").read_text(), "data") == "ixtrak_15t__inv_32"


def test_table_without_a_kit_counterpart_names_the_cell(tmp_path):
    text = (ROOT / TABLE).read_text()
    entry = 'name = "ixtrak_15t__inv_32"\nkind = "logic"\nkit = "sky130_fd_sc_hd__inv_16"\n'
    assert text.count(entry) == 1
    table = tmp_path / "ixtrak_15t.toml"
    table.write_text(text.replace(entry, 'name = "ixtrak_15t__inv_32"\nkind = "logic"\n'))
    result = generate(table, LIBERTY, tmp_path / "out", "--kit-liberty", str(KIT_LIBERTY))
    assert result.returncode != 0
    assert "the table names no kit counterpart of ixtrak_15t__inv_32" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("kit_cell, cell", [("sky130_fd_sc_hd__decap_8", "ixtrak_15t__decap_8"),
                                            ("sky130_fd_sc_hd__inv_16", "ixtrak_15t__inv_32")])
def test_kit_without_a_counterpart_names_the_cell(tmp_path, kit_cell, cell):
    kit = liberty_without(tmp_path, KIT_LIBERTY, kit_cell)
    result = generate(TABLE, LIBERTY, tmp_path / "out", "--kit-liberty", str(kit))
    assert result.returncode != 0
    assert f"the kit has no {kit_cell} for {cell}" in result.stderr
    assert not (tmp_path / "out").exists()


# fillers

PLATFORM_CONFIG = ROOT / "platform" / "ixtrak_15t" / "config.mk"
ROUTED_DEF = ROUTED.with_suffix(".def")


def fill_cells():
    table = tomllib.loads((ROOT / TABLE).read_text())
    fills = [cell for cell in table["cell"] if cell["kind"] == "fill"]
    return [cell["name"] for cell in sorted(fills, key=lambda cell: -cell["sites"])]


def placed_masters(def_text):
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    assert section, "the DEF has no COMPONENTS section"
    masters = re.findall(r"^\s*- \S+ (\S+)", section.group(2), re.M)
    assert len(masters) == int(section.group(1)), \
        f"the DEF declares {section.group(1)} components and lists {len(masters)}"
    return masters


def test_flow_fills_with_every_fill_cell_widest_first():
    found = re.findall(r"^export FILL_CELLS = (.*)$", PLATFORM_CONFIG.read_text(), re.M)
    assert len(found) == 1, f"{PLATFORM_CONFIG} sets FILL_CELLS {len(found)} times"
    assert found[0].split() == fill_cells()
    assert len(fill_cells()) == 4


def test_def_without_components_fails():
    with pytest.raises(AssertionError, match="no COMPONENTS"):
        placed_masters("VERSION 5.8 ;\nEND DESIGN\n")


# every cell of the table in the routed block

def table_cells(path):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        pytest.fail(f"{path}: no such library table")
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{path}: {error}")
    cells = table.get("cell")
    if not isinstance(cells, list) or not cells:
        pytest.fail(f"{path}: the table lists no [[cell]]")
    if not all(isinstance(cell, dict) and "name" in cell for cell in cells):
        pytest.fail(f"{path}: a [[cell]] has no name")
    return [cell["name"] for cell in cells]


def check_block_holds_the_table(table, routed_def):
    try:
        text = pathlib.Path(routed_def).read_text()
    except FileNotFoundError:
        pytest.fail(f"{routed_def}: no such DEF; the block is not built")
    masters = set(placed_masters(text))
    missing = [cell for cell in table_cells(table) if cell not in masters]
    if missing:
        pytest.fail(f"cells of {table} missing from {routed_def}: {' '.join(missing)}")


def test_routed_block_holds_every_cell_of_the_table():
    check_block_holds_the_table(ROOT / TABLE, ROUTED_DEF)


@pytest.mark.parametrize("case", ["routed_in_table_order.def", "routed_in_reverse_order.def"])
def test_block_with_every_cell_in_any_order_passes(case):
    check_block_holds_the_table(CASES / "routed_table.toml", CASES / case)


@pytest.mark.parametrize("case, cell", [("routed_without_inv_4.def", "ixtrak_15t__inv_4"),
                                        ("routed_without_decap_8.def", "ixtrak_15t__decap_8"),
                                        ("routed_without_fill_8.def", "ixtrak_15t__fill_8")])
def test_block_without_one_cell_fails_naming_it(case, cell):
    with pytest.raises(pytest.fail.Exception, match=rf"missing from \S+{case}: {cell}$"):
        check_block_holds_the_table(CASES / "routed_table.toml", CASES / case)


def test_block_without_two_cells_names_both_in_table_order():
    case = CASES / "routed_without_inv_4_and_fill_8.def"
    with pytest.raises(pytest.fail.Exception, match="ixtrak_15t__inv_4 ixtrak_15t__fill_8$"):
        check_block_holds_the_table(CASES / "routed_table.toml", case)


@pytest.mark.parametrize("case, message", [("routed_count_mismatch.def", "declares 5 components and lists 4"),
                                           ("routed_unclosed.def", "no COMPONENTS section")])
def test_garbled_routed_def_fails(case, message):
    with pytest.raises(AssertionError, match=message):
        check_block_holds_the_table(CASES / "routed_table.toml", CASES / case)


def test_missing_routed_def_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="6_final.def: no such DEF"):
        check_block_holds_the_table(CASES / "routed_table.toml", tmp_path / "6_final.def")


@pytest.mark.parametrize("case, message", [("no_such_table.toml", "no such library table"),
                                           ("garbled_table.toml", "garbled_table.toml: "),
                                           ("table_without_cells.toml", "lists no \\[\\[cell\\]\\]")])
def test_missing_or_garbled_table_fails(case, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        check_block_holds_the_table(CASES / case, CASES / "routed_in_table_order.def")


# double rows of the routed block

def double_row_faults(table, routed_def):
    """Double rows that start on a row whose bottom rail is VPWR, and two-row cells off the double rows."""
    contents = tomllib.loads(pathlib.Path(table).read_text())
    sites = contents["library"]
    tall = {cell["name"] for cell in contents["cell"] if cell.get("rows", 1) == 2}
    text = pathlib.Path(routed_def).read_text()
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ (-?\d+) (\S+) ", text, re.M)
    single = {int(y): orient for site, y, orient in rows if site == sites["site"]}
    double = {int(y) for site, y, _ in rows if site == sites["double_site"]}
    placed = [(instance, int(y)) for instance, master, y in
              re.findall(r"^\s*- (\S+) (\S+) .*?\( -?\d+ (-?\d+) \) \S+ ;", text, re.M) if master in tall]
    if not double:
        pytest.fail(f"{routed_def}: no double row")
    if not placed:
        pytest.fail(f"{routed_def}: no cell of two rows")
    # a single row in N has VGND at its bottom
    faults = [f"double row at y = {y} starts on a row in {single.get(y)}" for y in sorted(double)
              if single.get(y) != "N"]
    faults += [f"{instance} at y = {y} is on no double row" for instance, y in placed if y not in double]
    return faults


def test_routed_block_keeps_inv_32_on_double_rows_over_vgnd():
    if not ROUTED_DEF.exists():
        pytest.fail(f"{ROUTED_DEF}: no such DEF; the block is not built")
    assert double_row_faults(ROOT / TABLE, ROUTED_DEF) == []


@pytest.mark.parametrize("case, faults", [
    ("double_rows_on_vgnd.def", []),
    ("double_row_on_vpwr.def", ["double row at y = 11100 starts on a row in FS"]),
    ("inv_32_off_double_rows.def", ["data_l2_2 at y = 11100 is on no double row"]),
])
def test_double_row_one_row_up_is_a_fault(case, faults):
    assert double_row_faults(ROOT / TABLE, CASES / case) == faults


@pytest.mark.parametrize("case, message", [("without_double_rows.def", "no double row"),
                                           ("without_inv_32.def", "no cell of two rows")])
def test_block_without_double_rows_or_inv_32_fails(case, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        double_row_faults(ROOT / TABLE, CASES / case)


# floorplan grid

def test_floorplan_on_whole_sites_and_rows(fresh):
    for name, (x0, y0, x1, y1) in areas(fresh / "floorplan.mk").items():
        assert all(on_grid(x, 0.48) for x in (x0, x1)), f"{name} x off the 0.48 site"
        assert all(on_grid(y, 5.55) for y in (y0, y1)), f"{name} y off the 5.55 row"


def test_kit_floorplan_on_whole_kit_sites_and_rows(kit_tree):
    for name, (x0, y0, x1, y1) in areas(kit_tree / "floorplan.mk").items():
        assert all(on_grid(x, 0.46) for x in (x0, x1)), f"{name} x off the 0.46 site"
        assert all(on_grid(y, 2.72) for y in (y0, y1)), f"{name} y off the 2.72 row"


# generator failures

def test_missing_liberty_names_the_file(tmp_path):
    liberty = tmp_path / "nokit.lib"
    result = generate(TABLE, liberty, tmp_path / "out")
    assert result.returncode != 0
    assert str(liberty) in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case", ["garbled_area.lib", "no_area.lib"])
def test_garbled_liberty_names_the_file(tmp_path, case):
    result = generate(TABLE, CASES / case, tmp_path / "out")
    assert result.returncode != 0
    assert f"{CASES / case}: cell ixtrak_15t__inv_4" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_table_names_the_file(tmp_path):
    table = tmp_path / "ixtrak_15t.toml"
    result = generate(table, LIBERTY, tmp_path / "out")
    assert result.returncode != 0
    assert str(table) in result.stderr
    assert not (tmp_path / "out").exists()


# antenna check

@pytest.mark.parametrize("answer, count", [("0", 0), ("3", 3)])
def test_antenna_answer_is_read_as_count(answer, count):
    assert antennas.violations(answer) == count


@pytest.mark.parametrize("answer", ["", "abc", "1.5"])
def test_garbled_antenna_answer_raises(answer):
    with pytest.raises(antennas.AntennaError):
        antennas.violations(answer)


@pytest.mark.parametrize("count, on_list, status", [(0, False, 0), (1, False, 1), (1, True, 0)])
def test_antenna_verdict(count, on_list, status):
    assert antennas.verdict(count, on_list)[0] == status


def test_pending_row_of_the_block_is_found():
    assert antennas.listed(CASES / "pending_listed")


def test_pending_rows_of_other_keys_are_not_taken():
    assert not antennas.listed(CASES / "pending_other_key")


def test_missing_pending_file_raises(tmp_path):
    with pytest.raises(antennas.AntennaError, match="pending"):
        antennas.listed(tmp_path / "pending")


def run_antennas(database, report):
    assert shutil.which("openroad"), "openroad is not on PATH"
    return subprocess.run(["openroad", "-python", "-exit", "-no_init", str(ANTENNAS), str(database),
                           "--pending", "signoff/pending", "--report", str(report)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_routed_block_antenna_check_passes(tmp_path):
    assert ROUTED.exists(), f"{ROUTED} is not built"
    report = tmp_path / "antennas.rpt"
    result = run_antennas(ROUTED, report)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^antenna violations: \d+ nets", result.stdout, re.M), result.stdout
    assert report.exists()


def test_antenna_check_of_missing_database_exits_2(tmp_path):
    database = tmp_path / "6_final.odb"
    result = run_antennas(database, tmp_path / "antennas.rpt")
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{database}: no such database" in result.stderr


# platform LEFs

SITE_LEF = ROOT / "lef" / "ixtrak_15t.site.lef"
SITES = {"ixtrak_15t": "0.48 BY 5.55", "ixtrak_15t_double": "0.48 BY 11.1"}


def make_lefs(out, cell_lefs, site_lef=SITE_LEF):
    return subprocess.run([sys.executable, str(MAKE_LEFS), "--kit-lef", str(KIT_TECH_LEF),
                           "--site-lef", str(site_lef),
                           "--tech-out", str(out / "ixtrak_15t.tlef"),
                           "--cells-out", str(out / "ixtrak_15t_merged.lef"), *map(str, cell_lefs)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def platform_lefs(tmp_path_factory):
    out = tmp_path_factory.mktemp("platform")
    result = make_lefs(out, CELL_LEFS)
    assert result.returncode == 0, result.stderr
    return out


def own_sites(tech):
    """name -> (start, end, size) of every site of the library in a technology LEF"""
    found = {}
    for name in SITES:
        site = re.search(rf"^SITE {name}\n.*?^END {name}\n", tech, re.M | re.S)
        if site:
            size = re.search(r"^\s*SIZE (.*) ;$", site.group(0), re.M).group(1)
            found[name] = (site.start(), site.end(), size)
    return found


def test_technology_lef_is_kit_lef_with_both_sites_before_first_layer(platform_lefs):
    tech = (platform_lefs / "ixtrak_15t.tlef").read_text()
    sites = own_sites(tech)
    assert {name: size for name, (_, _, size) in sites.items()} == SITES
    assert sites["ixtrak_15t"][1] <= sites["ixtrak_15t_double"][0]
    assert sites["ixtrak_15t_double"][1] <= re.search(r"^LAYER\s", tech, re.M).start()
    without_sites = tech
    for start, end, _ in sorted(sites.values(), reverse=True):
        without_sites = without_sites[:start] + without_sites[end:].removeprefix("\n")
    assert without_sites == KIT_TECH_LEF.read_text()


def test_site_lef_of_one_site_gives_that_site(tmp_path):
    result = make_lefs(tmp_path, CELL_LEFS, CASES / "site_one.lef")
    assert result.returncode == 0, result.stderr
    sites = own_sites((tmp_path / "ixtrak_15t.tlef").read_text())
    assert {name: size for name, (_, _, size) in sites.items()} == {"ixtrak_15t": SITES["ixtrak_15t"]}


@pytest.mark.parametrize("case, message", [("site_none.lef", "no SITE"),
                                           ("site_unclosed.lef", "a SITE has no END of its own name"),
                                           ("no_such_site.lef", "No such file")])
def test_missing_or_garbled_site_lef_fails(tmp_path, case, message):
    result = make_lefs(tmp_path, CELL_LEFS, CASES / case)
    assert result.returncode != 0
    assert f"{CASES / case}: {message}" in result.stderr
    assert not (tmp_path / "ixtrak_15t.tlef").exists()


def test_merged_lef_holds_one_macro_per_cell_lef(platform_lefs):
    merged = (platform_lefs / "ixtrak_15t_merged.lef").read_text()
    macros = re.findall(r"^MACRO\s+(\S+)", merged, re.M)
    assert macros == [path.stem for path in CELL_LEFS]
    assert not [macro for macro in macros if macro.startswith("sky130_fd_sc_hd__")]


def test_missing_cell_lef_names_the_file(tmp_path):
    missing = tmp_path / "ixtrak_15t__inv_8.lef"
    result = make_lefs(tmp_path, CELL_LEFS + [missing])
    assert result.returncode != 0
    assert str(missing) in result.stderr


# antenna view

def test_inv_4_gate_area_equals_hand_figure():
    nfet_width, pfet_width, length = 2.6, 4.0, 0.15
    hand_figure = (nfet_width + pfet_width) * length
    lef = (ROOT / "lef" / "ixtrak_15t__inv_4.lef").read_text()
    pin = re.search(r"^  PIN A\n(.*?)^  END A$", lef, re.M | re.S)
    assert pin, "inv_4 has no PIN A"
    area = re.search(r"ANTENNAGATEAREA ([0-9.eE+-]+) ;", pin.group(1))
    assert area, "inv_4 A carries no ANTENNAGATEAREA"
    assert abs(float(area.group(1)) - hand_figure) <= 1e-6
