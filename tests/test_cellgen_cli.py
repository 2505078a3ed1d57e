import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLGEN = ROOT / "build" / "cmake" / "cellgen" / "ixtrak_cellgen"


@pytest.fixture
def cells(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return tmp_path / "cells"


def run(table, out):
    assert CELLGEN.exists(), f"{CELLGEN} is not built: run make first"
    return subprocess.run([str(CELLGEN), str(table), str(out)], capture_output=True, text=True)


def written(out):
    return sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())


def test_clean_table_writes_every_view(cells, tmp_path):
    out = tmp_path / "out"
    result = run(cells / "ixtrak_15t.toml", out)
    assert result.returncode == 0, result.stderr
    assert "gds/ixtrak_15t__inv_4.gds" in written(out)
    assert "lef/ixtrak_15t.site.lef" in written(out)
    assert "doc/datasheets/ixtrak_15t__inv_4.svg" in written(out)


def test_garbled_schematic_names_its_line_and_writes_nothing(cells, tmp_path):
    schematic = cells / "cdl" / "ixtrak_15t__inv_4.cdl"
    lines = schematic.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines, 1) if line.startswith("MP0"))
    lines[number - 1] = lines[number - 1].replace("W=4.0", "W=four")
    schematic.write_text("".join(lines))

    out = tmp_path / "out"
    result = run(cells / "ixtrak_15t.toml", out)
    assert result.returncode == 1
    assert f"{schematic}:{number}:" in result.stderr
    assert not out.exists() or written(out) == []


def test_missing_schematic_names_the_file(cells, tmp_path):
    (cells / "cdl" / "ixtrak_15t__tap_1.cdl").unlink()
    out = tmp_path / "out"
    result = run(cells / "ixtrak_15t.toml", out)
    assert result.returncode == 1
    assert "ixtrak_15t__tap_1.cdl: cannot open the schematic" in result.stderr
    assert not out.exists() or written(out) == []


def test_missing_kit_file_names_the_file(cells, tmp_path):
    table = cells / "ixtrak_15t.toml"
    table.write_text(table.read_text().replace("sky130A.lyp", "nokit.lyp"))
    out = tmp_path / "out"
    result = run(table, out)
    assert result.returncode == 1
    assert "nokit.lyp" in result.stderr
    assert not out.exists() or written(out) == []


def test_unknown_layer_names_the_table_line(cells, tmp_path):
    table = cells / "ixtrak_15t.toml"
    lines = table.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines, 1) if line.startswith("npc = "))
    lines[number - 1] = 'npc = "npc.nodrawing"\n'
    table.write_text("".join(lines))
    out = tmp_path / "out"
    result = run(table, out)
    assert result.returncode == 1
    assert f"{table}:{number}: layer 'npc.nodrawing'" in result.stderr
    assert not out.exists() or written(out) == []


def test_unset_kit_root_fails(cells, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([str(CELLGEN), str(cells / "ixtrak_15t.toml"), str(tmp_path / "out")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
