import re

import gdstk
import pytest

from birsa import design, kit, netlist
from birsa.checks import layout
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.layout import cells
from conftest import DESIGN


def library():
    return cells.build("sa_cross", design.load(DESIGN, netlist.roles("sa_cross")))


def write(lib, tmp_path, name="sa_cross.gds"):
    path = tmp_path / name
    lib.write_gds(str(path))
    return path


def cell_of(lib, name):
    return next(item for item in lib.cells if item.name == name)


def on(polygon, layer):
    return (polygon.layer, polygon.datatype) == kit.LAYERS[layer]


def remove_gate(lib, name, row, end):
    """Take away the poly and diffusion of the gate at one end of a row (0 the top row)."""
    cell = cell_of(lib, name)
    gates = layout.gate_boxes(cell)
    rows = sorted({(box[1], box[3]) for box in gates}, reverse=True)
    in_row = sorted(box for box in gates if (box[1], box[3]) == rows[row])
    x0, y0, x1, y1 = in_row[0] if end == "left" else in_row[-1]
    for polygon in list(cell.polygons):
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if (on(polygon, "poly") or on(polygon, "diff")) and px0 < x1 and x0 < px1 and py0 < y1 and y0 < py1:
            cell.remove(polygon)


# THE DRAWN AMPLIFIER PASSES
def test_the_generated_amplifier_passes(tmp_path):
    text = layout.check("sa_cross", write(library(), tmp_path))
    assert "sa_cross_pair: p+ guard ring closed around all 12 gates" in text
    assert "sa_cross_pair: input pair ABBA over BAAB by net" in text
    assert re.search(r"sa_cross_load: row at y = 0 to [\d.]+ um: VDD( Q QB QB Q)+ VDD", text)


# GUARD RING
def test_a_ring_with_a_one_tap_gap_fails(tmp_path):
    lib = library()
    pair = cell_of(lib, "sa_cross_pair")
    taps = [polygon for polygon in pair.polygons if on(polygon, "tap")]
    (x0, y0), (x1, y1) = gdstk.boolean(taps, [], "or")[0].bounding_box()
    # a gap one contact wide in the ring's top side
    middle = (x0 + x1) / 2
    gap = gdstk.rectangle((middle - 0.085, y1 - 0.5), (middle + 0.085, y1 + 0.1))
    for polygon in taps:
        pair.remove(polygon)
    pair.add(*gdstk.boolean(taps, gap, "not", layer=kit.LAYERS["tap"][0], datatype=kit.LAYERS["tap"][1]))
    with pytest.raises(DesignError, match="the p\\+ guard ring does not close around the input pair's gates"):
        layout.check("sa_cross", write(lib, tmp_path))


def test_a_missing_ring_fails(tmp_path):
    lib = library()
    pair = cell_of(lib, "sa_cross_pair")
    for polygon in [polygon for polygon in pair.polygons if on(polygon, "tap")]:
        pair.remove(polygon)
    with pytest.raises(DesignError, match="the input pair has no p\\+ guard ring"):
        layout.check("sa_cross", write(lib, tmp_path))


# DUMMIES
@pytest.mark.parametrize("name", ["sa_cross_pair", "sa_cross_load"])
@pytest.mark.parametrize("row, end, where", [(0, "left", "left"), (0, "right", "right"), (1, "left", "left"), (1, "right", "right")])
def test_a_missing_dummy_at_either_end_of_either_row_fails(tmp_path, name, row, end, where):
    lib = library()
    remove_gate(lib, name, row, end)
    with pytest.raises(DesignError, match=f"{name}: the row at y = .* has no dummy at its {where} end") as error:
        layout.check("sa_cross", write(lib, tmp_path))
    # only the end taken away fails
    assert str(error.value).count("has no dummy") == 1


# COMMON CENTROID
def test_two_gates_swapped_so_the_centroid_moves_fail(tmp_path, monkeypatch):
    # the generator drawn with A and B swapped in the middle of the top row
    monkeypatch.setattr(cells, "patterns", lambda fingers: (list("ABAB" * (fingers // 4)), list("BAAB" * (fingers // 4))))
    with pytest.raises(DesignError, match="the input pair's gates are not ABBA over BAAB by net: top row QB Q QB Q"):
        layout.check("sa_cross", write(library(), tmp_path))


def test_the_centroid_problem_in_either_order():
    assert layout.centroid_problem([["QB", "Q", "Q", "QB"], ["Q", "QB", "QB", "Q"]]) is None
    assert layout.centroid_problem([["Q", "QB", "QB", "Q"], ["QB", "Q", "Q", "QB"]]) is None
    assert "top row Q QB QB Q, bottom row Q QB QB Q" in layout.centroid_problem([["Q", "QB", "QB", "Q"], ["Q", "QB", "QB", "Q"]])
    assert "not two" in layout.centroid_problem([["Q", "QB", "QB", "Q"]])
    assert "not one multiple of 4" in layout.centroid_problem([["Q", "QB", "QB"], ["QB", "Q", "Q"]])
    assert "not on two nets" in layout.centroid_problem([["Q", "Q", "Q", "Q"], ["Q", "Q", "Q", "Q"]])


# MISSING OR GARBLED INPUT
def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        layout.check("sa_cross", tmp_path / "absent.gds")


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream")
    with pytest.raises(DesignError, match="is not a readable GDS file"):
        layout.check("sa_cross", path)


def test_a_gds_without_the_latch_cells_fails(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(gdstk.Cell("sa_cross"))
    with pytest.raises(DesignError, match="sa_cross_pair: the layout holds no such cell"):
        layout.check("sa_cross", write(lib, tmp_path))


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(DesignError, match="no layout check for nocell"):
        layout.check("nocell", write(library(), tmp_path))


def test_command_prints_the_structure_and_fails_with_exit_1(capsys, tmp_path):
    lib = library()
    remove_gate(lib, "sa_cross_pair", 0, "left")
    path = write(lib, tmp_path)
    assert main(["check", "layout", "sa_cross", "--gds", str(path)]) != 0
    assert "has no dummy at its left end" in capsys.readouterr().err
    assert main(["check", "layout", "sa_cross", "--gds", str(write(library(), tmp_path, "good.gds"))]) == 0
    assert "input pair ABBA over BAAB by net" in capsys.readouterr().out
