import os
import pathlib
import shutil
import subprocess

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGS = sorted((ROOT / "build" / "mag").glob("*.mag"))
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}


def magic_gds(mag, folder):
    """GDS that Magic writes after reading one .mag with the kit's sky130A set-up."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rcfile.exists(), f"{rcfile} is missing"
    out = folder / f"{mag.stem}.gds"
    script = folder / "write.tcl"
    script.write_text(f"load {mag.with_suffix('')}\ngds write {out}\nquit -noprompt\n")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            capture_output=True, text=True, cwd=folder, timeout=300)
    assert out.exists(), f"magic wrote no GDS for {mag.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return out


def regions(path, name):
    """Merged shapes per listed layer, copied out so that they outlive the layout."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} holds no cell {name}"
    shapes = {}
    for layer, numbers in LAYERS.items():
        shapes[layer] = kdb.Region()
        shapes[layer].insert(cell.begin_shapes_rec(layout.layer(*numbers)))
    return shapes


def test_every_layout_has_a_mag():
    layouts = sorted(path.stem for path in (ROOT / "build" / "gds").glob("*.gds"))
    assert layouts, "no layout in build/gds: run make first"
    assert [path.stem for path in MAGS] == layouts


@pytest.mark.parametrize("mag", MAGS, ids=lambda path: path.stem)
def test_magic_writes_the_same_layers(mag, tmp_path):
    by_magic = regions(magic_gds(mag, tmp_path), mag.stem)
    by_core = regions(ROOT / "build" / "gds" / f"{mag.stem}.gds", mag.stem)
    assert by_core["met1"].area() > 0
    differences = {}
    for name in LAYERS:
        xor = by_core[name] ^ by_magic[name]
        if not xor.is_empty():
            differences[name] = f"{xor.area() / 1e6:g} um2 near {xor.bbox()}"
    assert differences == {}


def test_a_dropped_mask_hint_shows_in_the_xor(tmp_path):
    mag = ROOT / "build" / "mag" / "ixtrak_15t__inv_4.mag"
    assert mag.exists(), "no inv_4 .mag in build/mag: run make first"
    text = mag.read_text()
    assert "string MASKHINTS_NSDM " in text
    copy = tmp_path / mag.name
    copy.write_text("".join(line for line in text.splitlines(keepends=True) if "MASKHINTS_NSDM" not in line))
    by_magic = regions(magic_gds(copy, tmp_path), mag.stem)
    by_core = regions(ROOT / "build" / "gds" / f"{mag.stem}.gds", mag.stem)
    assert not (by_core["nsdm"] ^ by_magic["nsdm"]).is_empty()
    assert (by_core["psdm"] ^ by_magic["psdm"]).is_empty()
