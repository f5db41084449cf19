import gdstk
import pytest

from birsa import design, kit
from birsa.layout import cells, device
from birsa.layout.canvas import Canvas
from conftest import CASES, closed_loops, layered, outside_hvi
from birsa.layout.nets import Nets, boxes, region

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
COMMON = {"diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "hvi", "nsdm", "psdm", "npc"}
LAYERS = {"sa_cross_pair": COMMON | {"hvntm"}, "sa_cross_load": COMMON | {"nwell"}}


def gates(cell):
    poly = region(cell, "poly")
    diff = region(cell, "diff")
    found = []
    for polygon in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found, key=lambda box: (-box[1], box[0]))


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_gates_have_the_drawn_length_and_finger_width(name, layouts, devices):
    size = devices[cells.LATCHES[name]["role"]]
    found = gates(layouts[name])
    assert len(found) == 2 * size.fingers + 4
    for x0, y0, x1, y1 in found:
        assert x1 - x0 == pytest.approx(size.length, abs=1e-4)
        assert y1 - y0 == pytest.approx(size.finger_width, abs=1e-4)


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_required_layers_are_drawn(name, layouts):
    drawn = {layer for layer in kit.LAYERS if boxes(layouts[name], layer)}
    assert drawn == LAYERS[name]


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_ring_is_one_closed_loop(name, layouts):
    assert closed_loops(layouts[name], "tap") == (1, 1)


def test_load_ring_and_devices_sit_in_one_well(layouts):
    cell = layouts["sa_cross_load"]
    well = region(cell, "nwell")
    assert len(well) == 1
    for layer in ("tap", "diff"):
        assert not gdstk.boolean(region(cell, layer), well, "not")


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_fingers_follow_abba_over_baab(name, layouts, devices):
    cell = layouts[name]
    nets = Nets(cell)
    bulk = cells.LATCHES[name]["bulk"]
    rows = {}
    for box in gates(cell):
        net = nets.net_at("poly", box)
        if net == bulk:
            continue
        rows.setdefault(box[1], []).append((box[0], net))
    # device A (N1, P1) is gated by QB, device B (N2, P2) by Q
    owner = {"QB": "A", "Q": "B"}
    order = ["".join(owner[net] for _, net in sorted(row)) for _, row in sorted(rows.items(), reverse=True)]
    repeat = devices[cells.LATCHES[name]["role"]].fingers // 4
    assert order == ["ABBA" * repeat, "BAAB" * repeat]


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_dummies_tie_gate_to_the_bulk(name, layouts):
    cell = layouts[name]
    nets = Nets(cell)
    bulk = cells.LATCHES[name]["bulk"]
    tied = [box for box in gates(cell) if nets.net_at("poly", box) == bulk]
    assert len(tied) == 4
    x_of_dummies = sorted({box[0] for box in tied})
    x_of_gates = sorted({box[0] for box in gates(cell)})
    assert x_of_dummies == [x_of_gates[0], x_of_gates[-1]]


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_ports_are_labelled_on_metal(name, layouts):
    labels = {label.text for label in layouts[name].labels}
    spec = cells.LATCHES[name]
    assert labels == {*spec["drains"], spec["source"], spec["bulk"]}
    nets = Nets(layouts[name])
    assert sorted("/".join(sorted(names)) for names in nets.names.values()) == sorted(labels)


def test_pair_width_matches_hand_calculation(tmp_path):
    # 4 gates of 0.5 with 0.42 regions (widened from 0.29 for met1 beside a
    # 0.5 gate), a 1.34 dummy and a 0.31 gap each side, then 0.38 to the
    # ring, a 0.29 tap and 0.18 of hvi
    sizes = design.load(layered(CASES / "pair_hand_size.toml", tmp_path))
    main = 4 * (0.42 + 0.5) + 0.42
    dummy = 2 * 0.42 + 0.5
    expected = main + 2 * (dummy + 0.31) + 2 * (0.38 + 0.29 + 0.18)
    (x0, _), (x1, _) = cells.build("sa_cross_pair", sizes).top_level()[0].bounding_box()
    assert x1 - x0 == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(9.1, abs=1e-4)


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_hvi_encloses_every_diffusion_and_tap(name, layouts):
    assert outside_hvi(layouts[name]) == []


@pytest.mark.parametrize("layer, x0, x1, found", [
    ("tap", 175, 1000, 1),
    ("tap", 180, 1000, 0),
    ("diff", 1000, 1825, 1),
    ("diff", 1000, 1820, 0),
])
def test_a_shape_short_of_the_hvi_enclosure_is_found(layer, x0, x1, found):
    canvas = Canvas("enclosure")
    canvas.rect("hvi", 0, 0, 2000, 1000)
    canvas.rect(layer, x0, 300, x1, 700)
    assert len(outside_hvi(canvas.cell)) == found


@pytest.mark.parametrize("name", sorted(cells.LATCHES))
def test_cell_fits_the_amplifier_width(name, layouts):
    (x0, _), (x1, _) = layouts[name].bounding_box()
    assert x1 - x0 <= 14.0


@pytest.mark.parametrize("model, width, length, fingers", [
    (NMOS, 0.42, 0.5, 1),
    (NMOS, 2.0, 0.7, 4),
    (PMOS, 0.42, 0.5, 1),
    (PMOS, 3.0, 1.0, 3),
])
def test_single_device_generator(model, width, length, fingers):
    cell = device.mosfet(model, width, length, fingers)
    found = gates(cell)
    assert len(found) == fingers
    for x0, y0, x1, y1 in found:
        assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (length, width)
    assert closed_loops(cell, "tap") == (1, 1)
    well = {"nwell"} if kit.DEVICES[model].polarity == "p" else {"hvntm"}
    drawn = {layer for layer in kit.LAYERS if boxes(cell, layer)}
    assert drawn == COMMON | well
    nets = Nets(cell)
    assert {nets.net_at("poly", box) for box in found} == {"G"}
    assert outside_hvi(cell) == []


def test_region_width_widens_for_short_gates():
    assert device.region_width(700) == 290
    assert device.region_width(500) == 420
    assert device.region_width(630) == 290
    assert device.region_width(620) == 300
