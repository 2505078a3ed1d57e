import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLGEN = ROOT / "build" / "cmake" / "cellgen" / "ixtrak_cellgen"
LECTURE = ROOT / "tests" / "cases" / "lecture" / "lecture_03_layout.toml"

FINDINGS = []


def read_kit(table):
    """Layer map and rule values as the generator reads them from the kit."""
    assert CELLGEN.exists(), f"{CELLGEN} is not built: run make first"
    result = subprocess.run([str(CELLGEN), "--kit", str(table)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"cellgen --kit failed: {result.stderr.strip()}")
    return parse_kit(result.stdout)


def parse_kit(text):
    layers, rules = {}, {}
    for line in text.splitlines():
        layer = re.fullmatch(r"layer (\S+) (\d+)/(\d+)", line)
        rule = re.fullmatch(r"rule (\S+) (\d+) (\S.*)", line)
        if layer:
            layers[layer[1]] = (int(layer[2]), int(layer[3]))
        elif rule:
            rules[rule[1]] = (int(rule[2]), rule[3])
        else:
            raise ValueError(f"unparsed line from cellgen --kit: {line!r}")
    if not layers or not rules:
        raise ValueError("cellgen --kit gave no layers or no rules")
    return layers, rules


def compare(lecture, layers, rules):
    """Disagreements as text; a layer or rule that the kit lacks raises."""
    findings = []
    for name, numbers in lecture["layers"].items():
        if name not in layers:
            raise KeyError(f"layer {name} of the lecture is missing from the kit's layer map")
        expected = tuple(int(part) for part in numbers.split("/"))
        if layers[name] != expected:
            kit = "/".join(map(str, layers[name]))
            findings.append(f"layer {name}: lecture {numbers}, kit {kit} (the kit's value is used)")
    for name, um in lecture["rules"].items():
        if name not in rules:
            raise KeyError(f"rule {name} of the lecture is missing from the rule set")
        nm, where = rules[name]
        if nm != round(um * 1000):
            findings.append(f"rule {name}: lecture {um:g} um, kit {nm / 1000:g} um at {where} (the kit's value is used)")
    return findings


def lecture():
    with open(LECTURE, "rb") as file:
        return tomllib.load(file)


def test_kit_against_the_lecture():
    layers, rules = read_kit(ROOT / "cells" / "ixtrak_15t.toml")
    findings = compare(lecture(), layers, rules)
    FINDINGS.extend(findings)
    assert any(line.startswith("layer met1.pin:") for line in findings)
    assert any(line.startswith("layer met1.label:") for line in findings)


def test_swapped_purposes_are_found_in_both_directions():
    table = {"layers": {"met1.pin": "68/5", "met1.label": "68/16"}, "rules": {}}
    swapped = {"met1.pin": (68, 16), "met1.label": (68, 5)}
    assert len(compare(table, swapped, {})) == 2
    table["layers"] = {"met1.pin": "68/16", "met1.label": "68/5"}
    assert compare(table, swapped, {}) == []
    assert len(compare(table, {"met1.pin": (68, 5), "met1.label": (68, 16)}, {})) == 2


def test_rule_just_past_the_lecture_value_is_a_finding():
    table = {"layers": {}, "rules": {"poly.7": 0.25}}
    assert compare(table, {}, {"poly.7": (250, "kit:1")}) == []
    assert len(compare(table, {}, {"poly.7": (255, "kit:1")})) == 1
    assert len(compare(table, {}, {"poly.7": (245, "kit:1")})) == 1


def test_missing_layer_or_rule_fails():
    with pytest.raises(KeyError, match="met1.pin"):
        compare({"layers": {"met1.pin": "68/5"}, "rules": {}}, {}, {})
    with pytest.raises(KeyError, match="m1.4"):
        compare({"layers": {}, "rules": {"m1.4": 0.03}}, {}, {"m1.4a": (5, "kit:1")})


def test_garbled_kit_listing_fails():
    with pytest.raises(ValueError, match="unparsed"):
        parse_kit("layer met1.pin 68/16\nrule m1.4 thirty kit:1\n")
    with pytest.raises(ValueError):
        parse_kit("")


def test_unreadable_kit_file_fails(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    table = tmp_path / "cells" / "ixtrak_15t.toml"
    table.write_text(table.read_text().replace("sky130A.tech", "nokit.tech"))
    with pytest.raises(RuntimeError, match="nokit.tech"):
        read_kit(table)
