import os
import pathlib
import re
import subprocess
import sys

import pytest

import decap_rows
from decap_rows import report_rows
from refined_liberty import refined, with_index_value

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "datasheet.py"
CASES = ROOT / "tests" / "cases" / "datasheet"
TABLE = ROOT / "cells" / "ixtrak_15t.toml"
CHAR = ROOT / "char" / "ixtrak_15t.toml"
COMMITTED = ROOT / "doc" / "datasheets" / "ixtrak_15t__inv_4.rst"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
WITH_DEVICES = ("inv_4", "inv_8", "inv_16", "inv_32", "clkinv_8", "buf_4", "buf_8", "buf_16", "clkbuf_8", "clkbuf_16",
                "tie_1")
CELLS = WITH_DEVICES + ("tap_1", "fill_1", "fill_2", "fill_4", "fill_8")

# inv_4's cell_fall at the fourth slew and the fourth load of the starting index (4.19 fF times the drive of 4),
# which stay in the refined index
HAND_SLEW = 0.1224745
HAND_LOAD = 0.01677884
# the kit's sky130_fd_sc_hd__inv_4 is SIZE 2.300 BY 2.720 in its LEF, inv_2 1.380 by 2.720 and inv_16 7.360 by 2.720
HAND_KIT_AREA = 6.256
HAND_KIT_INV_2_AREA = 3.7536
HAND_KIT_INV_16_AREA = 20.0192


def inputs(cell):
    name = f"ixtrak_15t__{cell}"
    return {"--cell": name, "--table": TABLE, "--char": CHAR,
            "--liberty": [ROOT / "lib" / f"ixtrak_15t__{corner}.lib" for corner in CORNERS],
            "--lef": ROOT / "lef" / f"{name}.lef", "--schematic": ROOT / "cells" / "cdl" / f"{name}.cdl",
            "--access": ROOT / "reports" / "pin_access.txt"}


def run(out, files):
    arguments = [sys.executable, str(SCRIPT), "--out", str(out)]
    for option, value in files.items():
        arguments += [option, *map(str, value if isinstance(value, list) else [value])]
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)


def failure(tmp_path, files, *expected):
    out = tmp_path / "page.rst"
    result = run(out, files)
    assert result.returncode == 1, result.stderr
    assert not out.exists()
    message = result.stderr.strip()
    assert message.startswith("datasheet: ") and "\n" not in message
    for text in expected:
        assert text in message
    return message


class Pages(dict):
    """cell -> its page, or why it was not written, which fails only the tests of that cell."""

    def __getitem__(self, cell):
        page = super().__getitem__(cell)
        assert isinstance(page, pathlib.Path), f"the page of {cell} was not written: {page}"
        return page


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheets")
    written = Pages()
    for cell in CELLS:
        out = folder / f"ixtrak_15t__{cell}.rst"
        result = run(out, inputs(cell))
        written[cell] = out if result.returncode == 0 else result.stderr.strip()
    return written


# reading a page

def simple_tables(text):
    """(title, header, rows) of every simple table, with header cells joined over their lines."""
    lines = text.splitlines()
    found = []
    number = 0
    while number < len(lines):
        line = lines[number]
        # a title's underline follows its title, a table's first rule a blank line
        if not re.fullmatch(r"\s*=+( +=+)*", line) or (number and lines[number - 1].strip()):
            number += 1
            continue
        starts = [match.start() for match in re.finditer(r"=+", line)]
        title = None
        for before in reversed(lines[:number]):
            if before.strip():
                found_title = re.fullmatch(r"\.\. table:: (.*)", before)
                title = found_title.group(1) if found_title else None
                break

        def cells(text):
            return [text[start:end].strip() for start, end in zip(starts, starts[1:] + [len(text)])]

        rules = [number]
        rows = []
        number += 1
        while len(rules) < 3:
            if re.fullmatch(r"\s*=+( +=+)*", lines[number]):
                rules.append(number)
                if len(rules) == 2 and (number + 1 == len(lines) or not lines[number + 1].strip()):
                    break
            else:
                rows.append(cells(lines[number]))
            number += 1
        if len(rules) == 3:
            height = rules[1] - rules[0] - 1
            header = [" ".join(filter(None, column)) for column in zip(*rows[:height])]
            found.append((title, header, rows[height:]))
        else:
            found.append((title, None, rows))
        number += 1
    return found


def table_with(text, first_header=None, title=None):
    for found_title, header, rows in simple_tables(text):
        if title is not None and found_title == title:
            return header, rows
        if first_header is not None and header and header[0] == first_header:
            return header, rows
    raise AssertionError(f"no table {title or first_header!r} in the page")


def shown(value):
    return float(f"{value:.3g}")


# reading the sources apart from the writer

def liberty_table(path, cell, name):
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start)
    body = text[start:end if end >= 0 else len(text)]
    groups = re.findall(name + r'\s*\("[^"]*"\)\s*\{(.*?)\}', body, re.S)
    assert len(groups) == 1, f"{path}: {len(groups)} {name} tables in {cell}"
    slews = [float(field) for field in re.search(r'index_1\("([^"]*)"\)', groups[0]).group(1).split(",")]
    loads = [float(field) for field in re.search(r'index_2\("([^"]*)"\)', groups[0]).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', re.search(r"values\((.*?)\);", groups[0], re.S).group(1))
    return slews, loads, [[float(field) for field in row.split(",")] for row in rows]


def schematic_stages(path):
    """drain -> total nfet and pfet W."""
    totals = {}
    for line in path.read_text().splitlines():
        device = re.match(r"M\S*\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)", line)
        if device:
            width = float(re.search(r"\bW=([\d.]+)", device.group(3)).group(1))
            kind = "nfet" if "nfet" in device.group(2) else "pfet"
            totals.setdefault(device.group(1), {"nfet": 0.0, "pfet": 0.0})[kind] += width
    return totals


def check_delay(text, library):
    slews, loads, values = liberty_table(library, "ixtrak_15t__inv_4", "cell_fall")
    row = next(k for k, slew in enumerate(slews) if abs(slew - HAND_SLEW) <= 1e-4 * HAND_SLEW)
    entry = values[row][loads.index(HAND_LOAD)]

    header, rows = table_with(text, title="A to Y at tt_025C_1v80")
    columns = [k for k, label in enumerate(header) if k and label.split()
               == [f"{1e3 * HAND_SLEW:.3g}", f"{1e3 * HAND_LOAD:.3g}"]]
    assert len(columns) == 1, header
    figures = next(cells for cells in rows if cells[0] == "cell_fall")
    assert float(figures[columns[0]]) == shown(1e3 * entry)


def check_widths(text, schematic):
    header, rows = table_with(text, first_header="output")
    expected = schematic_stages(schematic)
    assert [cells[0] for cells in rows] == list(expected)
    for cells in rows:
        for kind in ("nfet", "pfet"):
            shown_width = cells[header.index(f"{kind} W (um)")]
            width = 0.0 if shown_width == "\\-" else float(shown_width)
            assert width == pytest.approx(expected[cells[0]][kind], abs=1e-9), f"{cells[0]} {kind}"


# every cell

@pytest.mark.parametrize("cell", CELLS)
def test_page_parses_under_docutils(pages, cell):
    result = subprocess.run([sys.executable, "-m", "docutils", "--halt=warning", str(pages[cell]), "/dev/null"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"docutils: {result.stderr.strip()}"
    assert result.stderr == ""


def test_inv_4_delay_is_the_liberty_entry(pages):
    check_delay(pages["inv_4"].read_text(), ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib")


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_widths_are_those_of_the_schematic(pages, cell):
    check_widths(pages[cell].read_text(), ROOT / "cells" / "cdl" / f"ixtrak_15t__{cell}.cdl")


@pytest.mark.parametrize("cell", ("tap_1", "fill_1", "fill_2", "fill_4", "fill_8"))
def test_tap_and_fill_have_no_timing_or_power(pages, cell):
    text = pages[cell].read_text()
    assert "The cell contains no transistors." in text
    assert "\nTiming\n" not in text and "\nPower\n" not in text


def test_tie_leakage_is_the_cell_leakage(pages):
    header, rows = table_with(pages["tie_1"].read_text(), first_header="corner")
    assert header[-1] == "leakage, cell (nW)"
    text = (ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib").read_text()
    start = text.index('cell ("ixtrak_15t__tie_1")')
    value = float(text[text.index("cell_leakage_power :", start):].split(":")[1].split(";")[0])
    assert rows[0][0] == "tt_025C_1v80"
    assert float(rows[0][-1]) == shown(value)


def test_kit_area_of_inv_4(pages):
    summary = next(rows for title, header, rows in simple_tables(pages["inv_4"].read_text()) if header is None)
    counterpart = next(cells[1] for cells in summary if cells[0] == "kit counterpart")
    assert counterpart.startswith("sky130_fd_sc_hd__inv_4,")
    assert float(re.search(r"([\d.]+) um2$", counterpart).group(1)) == HAND_KIT_AREA


def summary_of(text):
    summary = next(rows for title, header, rows in simple_tables(text) if header is None)
    return {cells[0]: cells[1] for cells in summary}


def test_kit_area_of_inv_32_is_two_inv_16(pages):
    summary = summary_of(pages["inv_32"].read_text())
    assert summary["kit counterpart"] == ("two sky130_fd_sc_hd__inv_16 in parallel, each 7.36 um by 2.72 um, "
                                          f"{2 * HAND_KIT_INV_16_AREA:.4f} um2 in all")
    area = float(re.search(r"([\d.]+) um2$", summary["size"]).group(1))
    assert summary["area ratio"] == f"{area / (2 * HAND_KIT_INV_16_AREA):.2f}"


def table_with_inv_4_entry(folder, lines):
    table = folder / "ixtrak_15t.toml"
    text = TABLE.read_text()
    old = 'kit = "sky130_fd_sc_hd__inv_4"\n'
    assert text.count(old) == 1
    table.write_text(text.replace(old, lines))
    return table


@pytest.mark.parametrize("count, words", [(2, "two"), (3, "three")])
def test_kit_count_in_the_heading(tmp_path, count, words):
    files = inputs("inv_4")
    files["--table"] = table_with_inv_4_entry(tmp_path, f'kit = "sky130_fd_sc_hd__inv_2"\nkit_count = {count}\n')
    out = tmp_path / "page.rst"
    result = run(out, files)
    assert result.returncode == 0, result.stderr
    summary = summary_of(out.read_text())
    assert summary["kit counterpart"] == (f"{words} sky130_fd_sc_hd__inv_2 in parallel, each 1.38 um by 2.72 um, "
                                          f"{count * HAND_KIT_INV_2_AREA:.4f} um2 in all")
    area = float(re.search(r"([\d.]+) um2$", summary["size"]).group(1))
    assert summary["area ratio"] == f"{area / (count * HAND_KIT_INV_2_AREA):.2f}"


def test_kit_count_of_one_is_the_page_without_it(tmp_path):
    pages = []
    for name, lines in (("without", 'kit = "sky130_fd_sc_hd__inv_4"\n'),
                        ("with", 'kit = "sky130_fd_sc_hd__inv_4"\nkit_count = 1\n')):
        folder = tmp_path / name
        folder.mkdir()
        files = inputs("inv_4")
        files["--table"] = table_with_inv_4_entry(folder, lines)
        out = folder / "page.rst"
        result = run(out, files)
        assert result.returncode == 0, result.stderr
        pages.append(out.read_text().split("\nSources\n")[0])
    assert pages[0] == pages[1]
    assert "sky130_fd_sc_hd__inv_4, 2.30 um by 2.72 um, 6.256 um2" in pages[0]


@pytest.mark.parametrize("count", ["0", "-2", '"2"', "2.0", "true"])
def test_kit_count_not_a_whole_number_fails(tmp_path, count):
    files = inputs("inv_4")
    files["--table"] = table_with_inv_4_entry(tmp_path, f'kit = "sky130_fd_sc_hd__inv_2"\nkit_count = {count}\n')
    failure(tmp_path, files, "ixtrak_15t.toml: kit_count of ixtrak_15t__inv_4 is", "not a whole number of at least 1")


def test_two_runs_give_equal_bytes(pages, tmp_path):
    for cell in CELLS:
        again = tmp_path / f"ixtrak_15t__{cell}.rst"
        result = run(again, inputs(cell))
        assert result.returncode == 0, result.stderr
        assert again.read_bytes() == pages[cell].read_bytes(), cell


# failures

def test_missing_liberty_fails(tmp_path):
    files = inputs("inv_4")
    files["--liberty"] = [files["--liberty"][0], CASES / "nokit__ss_100C_1v60.lib"]
    failure(tmp_path, files, "nokit__ss_100C_1v60.lib: no such Liberty file")


@pytest.mark.parametrize("option, what", [("--table", "library table"), ("--char", "characteriser configuration"),
                                          ("--lef", "LEF"), ("--schematic", "schematic"),
                                          ("--access", "pin-access report")])
def test_missing_file_fails(tmp_path, option, what):
    files = inputs("inv_4")
    files[option] = CASES / "nokit.missing"
    failure(tmp_path, files, f"nokit.missing: no such {what}")


def test_garbled_access_row_fails(tmp_path):
    files = inputs("inv_4")
    files["--access"] = CASES / "access_garbled.txt"
    failure(tmp_path, files, "access_garbled.txt:9: points and tracks must be whole numbers")


def test_missing_kit_key_fails(tmp_path):
    table = tmp_path / "ixtrak_15t.toml"
    text = TABLE.read_text()
    assert text.count('kit = "sky130_fd_sc_hd__inv_4"\n') == 1
    table.write_text(text.replace('kit = "sky130_fd_sc_hd__inv_4"\n', ""))
    files = inputs("inv_4")
    files["--table"] = table
    failure(tmp_path, files, "ixtrak_15t.toml: cell ixtrak_15t__inv_4 has no kit key")


def test_counterpart_absent_from_kit_lef_fails(tmp_path):
    table = tmp_path / "ixtrak_15t.toml"
    table.write_text(TABLE.read_text().replace('kit = "sky130_fd_sc_hd__inv_4"', 'kit = "nokit__inv_4"'))
    files = inputs("inv_4")
    files["--table"] = table
    failure(tmp_path, files, "sky130_fd_sc_hd.lef: no MACRO nokit__inv_4")


def test_slew_absent_from_index_fails(tmp_path):
    library = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    library.write_text(with_index_value((ROOT / "lib" / library.name).read_text(), "index_1", "0.1224745", "0.125"))
    files = inputs("inv_4")
    files["--liberty"] = [library]
    failure(tmp_path, files, "ixtrak_15t__tt_025C_1v80.lib:", "slew 0.12247", "is not a point of the index")


@pytest.mark.parametrize("name, complaint", [
    ("char_garbled.toml", "char_garbled.toml: Unclosed array"),
    ("char_loads_garbled.toml", "tables.loads_pf_per_drive is missing or not a rising list of positive numbers")])
def test_garbled_char_fails(tmp_path, name, complaint):
    files = inputs("inv_4")
    files["--char"] = CASES / name
    failure(tmp_path, files, complaint)


def test_cell_without_drive_fails(tmp_path):
    files = inputs("inv_4")
    files["--cell"] = "ixtrak_15t__inv"
    failure(tmp_path, files, "cell ixtrak_15t__inv does not end in its drive")


def test_refined_index_gives_the_same_page(tmp_path):
    # a slew after point 4 and a load after point 3 move the old middle and load points 5 and 6
    committed = ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib"
    library = tmp_path / "refined" / committed.name
    library.parent.mkdir()
    library.write_text(refined(committed.read_text(), "ixtrak_15t__inv_4", 4, 3))
    slews, loads, _ = liberty_table(committed, "ixtrak_15t__inv_4", "cell_fall")
    more_slews, more_loads, _ = liberty_table(library, "ixtrak_15t__inv_4", "cell_fall")
    assert (len(more_slews), len(more_loads)) == (len(slews) + 1, len(loads) + 1)

    pages = []
    for path in (committed, library):
        files = inputs("inv_4")
        files["--liberty"] = [path]
        out = tmp_path / f"{path.parent.name}.rst"
        result = run(out, files)
        assert result.returncode == 0, result.stderr
        pages.append(out.read_text())
    assert pages[0].split("\nSources\n")[0] == pages[1].split("\nSources\n")[0]


def test_starting_load_absent_from_index_fails(tmp_path):
    library = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    library.write_text(with_index_value((ROOT / "lib" / library.name).read_text(), "index_2", "0.1745649", "0.2"))
    files = inputs("inv_4")
    files["--liberty"] = [library]
    failure(tmp_path, files, "ixtrak_15t__tt_025C_1v80.lib:", "starting load 0.174565 is not a point of the index")


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "ixtrak_15t__inv_4.lef"
    text = (ROOT / "lef" / lef.name).read_text()
    lef.write_text(re.sub(r"\n\s*SIZE [^\n]*", "", text))
    files = inputs("inv_4")
    files["--lef"] = lef
    failure(tmp_path, files, "ixtrak_15t__inv_4.lef: MACRO ixtrak_15t__inv_4 has no SIZE")


def test_cell_absent_from_liberty_fails(tmp_path):
    library = tmp_path / "ixtrak_15t__tt_025C_1v80.lib"
    text = (ROOT / "lib" / library.name).read_text()
    library.write_text(text.replace('cell ("ixtrak_15t__inv_4")', 'cell ("ixtrak_15t__inv_5")'))
    files = inputs("inv_4")
    files["--liberty"] = [library]
    failure(tmp_path, files, "ixtrak_15t__tt_025C_1v80.lib: no cell ixtrak_15t__inv_4")


@pytest.mark.parametrize("option, path, complaint", [
    ("--lef", ROOT / "lef" / "ixtrak_15t__buf_8.lef", "ixtrak_15t__buf_8.lef: no MACRO ixtrak_15t__inv_4"),
    ("--schematic", ROOT / "cells" / "cdl" / "ixtrak_15t__buf_8.cdl",
     "ixtrak_15t__buf_8.cdl:2: the subcircuit is ixtrak_15t__buf_8, not ixtrak_15t__inv_4")])
def test_view_of_another_cell_fails(tmp_path, option, path, complaint):
    files = inputs("inv_4")
    files[option] = path
    failure(tmp_path, files, complaint)


def test_cell_absent_from_access_report_fails(tmp_path):
    report = tmp_path / "pin_access.txt"
    lines = (ROOT / "reports" / "pin_access.txt").read_text().splitlines(keepends=True)
    report.write_text("".join(line for line in lines if not line.startswith("ixtrak_15t__inv_4 ")))
    files = inputs("inv_4")
    files["--access"] = report
    failure(tmp_path, files, "pin_access.txt: no row for ixtrak_15t__inv_4 A")


# the committed page

def test_committed_inv_4_page():
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED.relative_to(ROOT)} is missing: run make and commit the page")
    text = COMMITTED.read_text()
    check_delay(text, ROOT / "lib" / "ixtrak_15t__tt_025C_1v80.lib")
    check_widths(text, ROOT / "cells" / "cdl" / "ixtrak_15t__inv_4.cdl")


# decap_8, on Liberty files with a decap group of made-up leakage and the case report

DECAP = "ixtrak_15t__decap_8"
DECAP_BENCH = CASES / "decap_bench.txt"
DECAP_LEAKAGE = {"tt_025C_1v80": "0.00412", "ss_100C_1v60": "0.0871"}
# the report's columns, in the order of the page's bench table
BENCH_COLUMNS = ("cap_10meg_ff", "cap_1g_ff", "cap_per_area_ff_um2", "current_na")


def without_cell(text, cell):
    start = text.find(f'    cell ("{cell}")')
    if start < 0:
        return text
    end = text.index("\n    }\n", start) + len("\n    }\n")
    return text[:start] + text[end:]


def decap_libraries(folder, leakage=DECAP_LEAKAGE):
    """The committed Liberty files with decap_8 as fill_8 plus a footprint and, where given, its leakage."""
    paths = []
    for corner in CORNERS:
        text = without_cell((ROOT / "lib" / f"ixtrak_15t__{corner}.lib").read_text(), DECAP)
        start = text.index('    cell ("ixtrak_15t__fill_8")')
        end = text.index("\n    }\n", start) + len("\n    }\n")
        added = f'area : 21.312;\n        cell_footprint : "ixtrak_15t__decap";'
        if leakage.get(corner) is not None:
            added += f"\n        cell_leakage_power : {leakage[corner]};"
        group = text[start:end].replace("ixtrak_15t__fill_8", DECAP).replace("area : 21.312;", added)
        path = folder / f"ixtrak_15t__{corner}.lib"
        path.write_text(text[:end] + group + text[end:])
        paths.append(path)
    return paths


def decap_inputs(folder, **changes):
    files = inputs("decap_8")
    files["--liberty"] = decap_libraries(folder)
    files["--decap-bench"] = DECAP_BENCH
    files.update(changes)
    return files


def report_with(folder, drop=(), **fields):
    """The case report without the rows in drop and with fields replaced in the Ixtrak row at tt."""
    return decap_rows.report_with(DECAP_BENCH, folder, ("tt_025C_1v80", DECAP), drop, **fields)


def schematic_devices(path):
    """name -> gate, drain, source, W and L, read apart from the writer."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("M"):
            parameters = dict(word.split("=") for word in words[6:])
            devices[words[0]] = {"drain": words[1], "gate": words[2], "source": words[3],
                                 "W": float(parameters["W"]), "L": float(parameters["L"])}
    return devices


def check_decap_page(text, report, leakage):
    schematic = schematic_devices(ROOT / "cells" / "cdl" / f"{DECAP}.cdl")
    header, rows = table_with(text, first_header="device")
    assert [cells[0] for cells in rows] == sorted(schematic)
    for cells in rows:
        device = schematic[cells[0]]
        assert (cells[header.index("gate")], cells[header.index("drain and source")]) == \
            (device["gate"], device["drain"])
        assert float(cells[header.index("W (um)")]) == device["W"]
        assert float(cells[header.index("L (um)")]) == device["L"]
        assert float(cells[header.index("gate area (um2)")]) == pytest.approx(device["W"] * device["L"], abs=1e-9)
    assert schematic["MN0"]["gate"] == "VPWR" and schematic["MP0"]["gate"] == "VGND"
    assert "has its gate on VPWR and its source and drain on VGND" in text
    assert "has its gate on VGND and its source and drain on VPWR" in text

    header, rows = table_with(text, first_header="corner")
    assert header[1:] == ["capacitance at 10 MHz (fF)", "capacitance at 1 GHz (fF)",
                          "capacitance per area (fF/um2)", "current from VPWR (nA)"]
    assert [cells[0] for cells in rows] == list(CORNERS)
    for cells in rows:
        figures = report[(cells[0], DECAP)]
        assert [float(cell) for cell in cells[1:]] == [shown(figures[name]) for name in BENCH_COLUMNS]

    leakage_header, leakage_rows = [found[1:] for found in simple_tables(text) if found[1]
                                    and found[1][0] == "corner"][1]
    assert leakage_header == ["corner", "leakage, cell (nW)"]
    assert {cells[0]: float(cells[1]) for cells in leakage_rows} == {corner: shown(float(value))
                                                                   for corner, value in leakage.items()}

    _, pins = table_with(text, first_header="pin")
    assert sorted(cells[0] for cells in pins) == ["VGND", "VNB", "VPB", "VPWR"]
    assert all(cells[2] in ("power", "ground") for cells in pins)


def test_decap_page(tmp_path):
    out = tmp_path / f"{DECAP}.rst"
    result = run(out, decap_inputs(tmp_path))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    check_decap_page(text, report_rows(DECAP_BENCH), DECAP_LEAKAGE)
    assert "``tests/cases/datasheet/decap_bench.txt``" in text
    assert "\nTiming\n" not in text

    parsed = subprocess.run([sys.executable, "-m", "docutils", "--halt=warning", str(out), "/dev/null"],
                            capture_output=True, text=True, timeout=120)
    assert parsed.returncode == 0 and parsed.stderr == "", parsed.stderr

    again = tmp_path / "again.rst"
    assert run(again, decap_inputs(tmp_path)).returncode == 0
    assert again.read_bytes() == out.read_bytes()


def test_decap_bench_is_ignored_for_other_cells(tmp_path):
    pages = []
    for name, files in (("without", inputs("inv_4")), ("with", {**inputs("inv_4"), "--decap-bench": DECAP_BENCH})):
        out = tmp_path / f"{name}.rst"
        result = run(out, files)
        assert result.returncode == 0, result.stderr
        pages.append(out.read_bytes())
    assert pages[0] == pages[1]


def test_decap_without_report_fails(tmp_path):
    files = decap_inputs(tmp_path)
    del files["--decap-bench"]
    failure(tmp_path, files, f"{DECAP} is a decap cell, and its page needs --decap-bench")


def test_decap_missing_report_fails(tmp_path):
    failure(tmp_path, decap_inputs(tmp_path, **{"--decap-bench": CASES / "nokit.missing"}),
            "nokit.missing: no such decap report")


@pytest.mark.parametrize("drop, missing", [
    ((("tt_025C_1v80", DECAP), ("ss_100C_1v60", DECAP)), f"tt_025C_1v80 {DECAP}"),
    ((("ss_100C_1v60", DECAP),), f"ss_100C_1v60 {DECAP}")])
def test_decap_report_without_the_cell_or_a_corner_fails(tmp_path, drop, missing):
    report = report_with(tmp_path, drop)
    failure(tmp_path, decap_inputs(tmp_path, **{"--decap-bench": report}), f"no row for {missing}")


def test_decap_report_with_a_garbled_number_fails(tmp_path):
    report = report_with(tmp_path, cap_1g_ff="99.8.1")
    failure(tmp_path, decap_inputs(tmp_path, **{"--decap-bench": report}), "cap_1g_ff is not a number: '99.8.1'")


@pytest.mark.parametrize("name, value", [("cap_10meg_ff", "0"), ("cap_1g_ff", "-99.8"), ("area_um2", "0")])
def test_decap_report_without_a_positive_figure_fails(tmp_path, name, value):
    report = report_with(tmp_path, **{name: value})
    failure(tmp_path, decap_inputs(tmp_path, **{"--decap-bench": report}), f"{name} {float(value):g} is not positive")


# the area tolerance is 0.1 % and the tolerance of the capacitance per area 1 %
@pytest.mark.parametrize("area, passes", [("21.3312", True), ("21.3355", False), ("21.2928", True),
                                          ("21.2885", False)])
def test_decap_report_area_limit(tmp_path, area, passes):
    per_area = f"{101.2 / float(area):.4f}"
    report = report_with(tmp_path, area_um2=area, cap_per_area_ff_um2=per_area)
    files = decap_inputs(tmp_path, **{"--decap-bench": report})
    if passes:
        assert run(tmp_path / "page.rst", files).returncode == 0
    else:
        failure(tmp_path, files, f"area_um2 {float(area):g} is not the 21.312 um2 of the LEF")


@pytest.mark.parametrize("per_area, passes", [("4.7914", True), ("4.8010", False), ("4.7012", True),
                                              ("4.6916", False), ("3.167", False)])
def test_decap_report_capacitance_per_area_limit(tmp_path, per_area, passes):
    # 101.2 / 21.312 = 4.7485, so 1 % either way is 4.7010 to 4.7960
    report = report_with(tmp_path, cap_per_area_ff_um2=per_area)
    files = decap_inputs(tmp_path, **{"--decap-bench": report})
    if passes:
        assert run(tmp_path / "page.rst", files).returncode == 0
    else:
        failure(tmp_path, files, f"cap_per_area_ff_um2 {float(per_area):g} is not cap_10meg_ff over area_um2")


@pytest.mark.parametrize("leakage, corner", [({"tt_025C_1v80": "0.00412", "ss_100C_1v60": None}, "ss_100C_1v60"),
                                             ({"tt_025C_1v80": None, "ss_100C_1v60": "0.0871"}, "tt_025C_1v80")])
def test_decap_without_leakage_fails(tmp_path, leakage, corner):
    files = decap_inputs(tmp_path)
    files["--liberty"] = decap_libraries(tmp_path, leakage)
    failure(tmp_path, files, f"ixtrak_15t__{corner}.lib: the decap cell {DECAP} has no cell_leakage_power")


@pytest.mark.parametrize("old, new, complaint", [
    ("MN0 VGND VPWR VGND", "MN0 VGND VGND VGND", "nfet MN0 of a decap cell must have its gate on VPWR"),
    ("MP0 VPWR VGND VPWR", "MP0 VPWR VGND VGND", "pfet MP0 of a decap cell must have its gate on VGND and its "
                                                 "drain and source on VPWR"),
    (" W=2.545 L=3.04", " W=2.545", "device MP0 has no L"),
    ("MP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8", "MP0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8",
     "a second nfet MP0")])
def test_decap_schematic_of_another_design_fails(tmp_path, old, new, complaint):
    text = (ROOT / "cells" / "cdl" / f"{DECAP}.cdl").read_text()
    assert text.count(old) == 1
    schematic = tmp_path / f"{DECAP}.cdl"
    schematic.write_text(text.replace(old, new))
    failure(tmp_path, decap_inputs(tmp_path, **{"--schematic": schematic}), complaint)


def test_committed_decap_page():
    page = ROOT / "doc" / "datasheets" / f"{DECAP}.rst"
    report = ROOT / "reports" / "decap_bench.txt"
    for path in (page, report):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make and commit it")
    leakage = {}
    for corner in CORNERS:
        text = (ROOT / "lib" / f"ixtrak_15t__{corner}.lib").read_text()
        start = text.index(f'cell ("{DECAP}")')
        leakage[corner] = text[text.index("cell_leakage_power :", start):].split(":")[1].split(";")[0].strip()
    check_decap_page(page.read_text(), report_rows(report), leakage)


@pytest.mark.parametrize("current, said", [("0.000999", True), ("0.001001", False)])
def test_decap_current_below_the_tolerance_is_said_so(tmp_path, current, said):
    report = report_with(tmp_path, current_na=current)
    page = tmp_path / "page.rst"
    assert run(page, decap_inputs(tmp_path, **{"--decap-bench": report})).returncode == 0
    assert ("show only that no device conducts" in " ".join(page.read_text().split())) == said
