import collections
import pathlib

import gdstk
import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUTS = sorted((ROOT / "build" / "gds").glob("*.gds"))


def gdstk_shapes(path):
    library = gdstk.read_gds(str(path), unit=1e-9)
    (cell,) = library.top_level()
    shapes = collections.defaultdict(list)
    for polygon in cell.polygons:
        points = sorted((round(x), round(y)) for x, y in polygon.points)
        shapes[(polygon.layer, polygon.datatype)].append(tuple(points))
    texts = sorted((label.text, label.layer, label.texttype, round(label.origin[0]), round(label.origin[1]))
                   for label in cell.labels)
    return cell.name, {key: sorted(value) for key, value in shapes.items()}, texts


def klayout_shapes(path):
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    (cell,) = layout.top_cells()
    shapes = collections.defaultdict(list)
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text_string, info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y))
            else:
                points = sorted((point.x, point.y) for point in shape.polygon.each_point_hull())
                shapes[(info.layer, info.datatype)].append(tuple(points))
    return cell.name, {key: sorted(value) for key, value in shapes.items()}, sorted(texts)


def test_layouts_were_built():
    assert LAYOUTS, "no layout in build/gds: run make first"


@pytest.mark.parametrize("path", LAYOUTS, ids=lambda path: path.stem)
def test_both_readers_see_the_same_shapes(path):
    name, by_gdstk, labels_gdstk = gdstk_shapes(path)
    klayout_name, by_klayout, labels_klayout = klayout_shapes(path)
    assert name == klayout_name == path.stem
    assert by_gdstk == by_klayout
    assert labels_gdstk == labels_klayout
    assert by_gdstk and labels_gdstk
