import hashlib

import gdstk
import pytest

from birsa import design, kit, netlist
from birsa.checks import layout
from birsa.cli import main
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.layout import cells
from birsa.layout.nets import Nets, boxes, region
from conftest import ROOT, closed_loops, outside_hvi

START = ROOT / "design" / "sa_mirror.start.toml"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIRRORS = sorted(cells.MIRRORS)

# Drain and gate net of device A (N1, P1) and device B (N2, P2)
DEVICES = {
    "sa_mirror_pair": {"A": ("OUT", "BL"), "B": ("M", "BLB")},
    "sa_mirror_load": {"A": ("M", "M"), "B": ("OUT", "M")},
}

# Corners of the sizing step's candidates that fit the 14.0 um width
CORNERS = [(0.42, 0.5, 4), (0.42, 0.5, 8), (2.0, 0.5, 8), (2.0, 1.2, 4), (2.0, 0.7, 8), (0.5, 0.6, 8)]


@pytest.fixture(scope="module")
def sizes():
    return design.load(START)


@pytest.fixture(scope="module")
def drawn(sizes):
    return {name: cells.build(name, sizes).top_level()[0] for name in MIRRORS}


def draw(name, finger_width, length, fingers):
    role = cells.PAIRS[name]["role"]
    model = NMOS if role == "pair" else PMOS
    return cells.build(name, {role: Device(model, finger_width, length, fingers)}).top_level()[0]


def gates(cell):
    return layout.gate_boxes(cell)


def rows_of_devices(cell, name):
    """Each row's gates left to right, as the device whose drain and gate they meet, or the bulk net for a dummy."""
    spec = cells.PAIRS[name]
    nets = Nets(cell)
    owner = {nets_of: device for device, nets_of in DEVICES[name].items()}
    strips = boxes(cell, "li1")
    rows = {}
    for box in gates(cell):
        x0, y0, x1, y1 = box
        beside = [strip for strip in strips if strip[1] < y1 and y0 < strip[3]]
        left = max((strip for strip in beside if strip[2] <= x0), key=lambda strip: strip[2])
        right = min((strip for strip in beside if strip[0] >= x1), key=lambda strip: strip[0])
        gate = nets.net_at("poly", box)
        if gate == spec["bulk"] and {nets.net_at("li1", left), nets.net_at("li1", right)} == {spec["bulk"]}:
            found = spec["bulk"]
        else:
            sides = {nets.net_at("li1", left), nets.net_at("li1", right)}
            assert spec["source"] in sides, f"gate at x = {x0} has no source beside it"
            drain = (sides - {spec["source"]} or {spec["source"]}).pop()
            found = owner.get((drain, gate), f"{drain}/{gate}")
        rows.setdefault(y0, []).append((x0, found))
    return ["".join(item if len(item) == 1 else f"[{item}]" for _, item in sorted(row)) for _, row in sorted(rows.items(), reverse=True)]


def width_of(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return x1 - x0


def track_count(cell):
    return len({(box[1], box[3]) for box in boxes(cell, "met2")})


def geometry(cell):
    shapes = sorted((p.layer, p.datatype, *(round(v, 4) for corner in p.bounding_box() for v in corner)) for p in cell.polygons)
    labels = sorted((l.text, l.layer, l.texttype, round(l.origin[0], 4), round(l.origin[1], 4)) for l in cell.labels)
    return hashlib.sha256(repr((shapes, labels)).encode()).hexdigest()[:16]


# DEVICES AND THEIR ORDER
@pytest.mark.parametrize("name", MIRRORS)
def test_gates_have_the_drawn_size(name, drawn, sizes):
    size = sizes[cells.PAIRS[name]["role"]]
    found = gates(drawn[name])
    assert len(found) == 2 * size.fingers + 4
    for x0, y0, x1, y1 in found:
        assert x1 - x0 == pytest.approx(size.length, abs=1e-4)
        assert y1 - y0 == pytest.approx(size.finger_width, abs=1e-4)


@pytest.mark.parametrize("name", MIRRORS)
def test_rows_are_abba_over_baab_with_the_schematic_nets(name, drawn, sizes):
    repeat = sizes[cells.PAIRS[name]["role"]].fingers // 4
    bulk = f"[{cells.PAIRS[name]['bulk']}]"
    assert rows_of_devices(drawn[name], name) == [bulk + "ABBA" * repeat + bulk, bulk + "BAAB" * repeat + bulk]


@pytest.mark.parametrize("name", MIRRORS)
@pytest.mark.parametrize("finger_width, length, fingers", CORNERS)
def test_corner_sizes_keep_the_pattern(name, finger_width, length, fingers):
    cell = draw(name, finger_width, length, fingers)
    bulk = f"[{cells.PAIRS[name]['bulk']}]"
    repeat = fingers // 4
    assert rows_of_devices(cell, name) == [bulk + "ABBA" * repeat + bulk, bulk + "BAAB" * repeat + bulk]
    assert width_of(cell) <= 14.0
    assert not layout.latch(cell, input_pair=cells.PAIRS[name]["role"] == "pair")[0]


def test_input_pair_gates_are_on_the_bitlines(drawn):
    failures, text = layout.latch(drawn["sa_mirror_pair"], input_pair=True)
    assert failures == []
    assert "input pair ABBA over BAAB by net" in text
    assert "row at y = 0 to 0.8 um: VSS BLB BL BL BLB BLB BL BL BLB VSS" in text


def test_every_load_gate_is_on_the_mirror_node(drawn):
    nets = Nets(drawn["sa_mirror_load"])
    assert {nets.net_at("poly", box) for box in gates(drawn["sa_mirror_load"])} == {"M", "VDD"}


# DUMMIES
@pytest.mark.parametrize("name", MIRRORS)
def test_every_row_ends_in_a_dummy_on_the_ring_net(name, drawn):
    cell = drawn[name]
    nets = Nets(cell)
    bulk = cells.PAIRS[name]["bulk"]
    rows = {}
    for box in gates(cell):
        rows.setdefault(box[1], []).append(box)
    assert len(rows) == 2
    for row in rows.values():
        row.sort()
        assert nets.net_at("poly", row[0]) == bulk and nets.net_at("poly", row[-1]) == bulk
        assert all(nets.net_at("poly", box) != bulk for box in row[1:-1])
    failures, _ = layout.latch(cell, input_pair=False)
    assert failures == []


# RING AND WELL
@pytest.mark.parametrize("name", MIRRORS)
def test_ring_is_one_closed_loop(name, drawn):
    assert closed_loops(drawn[name], "tap") == (1, 1)


@pytest.mark.parametrize("name", MIRRORS)
def test_hvi_encloses_every_diffusion_and_tap(name, drawn):
    assert outside_hvi(drawn[name]) == []


def test_p_ring_closes_around_the_input_pair(drawn):
    cell = drawn["sa_mirror_pair"]
    assert layout.closed_around(layout.p_ring(cell), gates(cell))
    assert Nets(cell).net_at("met1", boxes(cell, "tap")[0]) == "VSS"


def test_load_sits_in_one_well_with_its_ring_on_vdd(drawn):
    cell = drawn["sa_mirror_load"]
    well = region(cell, "nwell")
    assert len(well) == 1
    for layer in ("tap", "diff"):
        assert not gdstk.boolean(region(cell, layer), well, "not")
    assert Nets(cell).net_at("met1", boxes(cell, "tap")[0]) == "VDD"


# PORTS
@pytest.mark.parametrize("name", MIRRORS)
def test_every_port_is_labelled_on_metal_and_each_net_is_one_piece(name, drawn):
    cell = drawn[name]
    ports = netlist.CELLS[name]["ports"]
    metal = {kit.LABELS["met1"], kit.LABELS["met2"]}
    assert {label.text for label in cell.labels} == set(ports)
    assert all((label.layer, label.texttype) in metal for label in cell.labels)
    # a port in two pieces would name two nets
    assert sorted("/".join(sorted(names)) for names in Nets(cell).names.values()) == sorted(ports)


def test_ring_and_source_track_of_the_load_are_one_vdd_net(drawn):
    cell = drawn["sa_mirror_load"]
    layers = {(label.layer, label.texttype) for label in cell.labels if label.text == "VDD"}
    assert layers == {kit.LABELS["met1"], kit.LABELS["met2"]}
    assert len([names for names in Nets(cell).names.values() if "VDD" in names]) == 1


# OUTLINE
def test_pair_height_follows_nine_tracks(drawn):
    # two 0.8 um rows, nine tracks of 0.32 at 0.14 spacing with 0.12 margins,
    # and 0.13 endcap, 0.38 to the ring, a 0.29 tap and 0.18 of hvi each side
    channel = 9 * 0.32 + 8 * 0.14 + 2 * 0.12
    expected = 2 * 0.8 + channel + 2 * (0.13 + 0.38 + 0.29 + 0.18)
    (_, y0), (_, y1) = drawn["sa_mirror_pair"].bounding_box()
    assert y1 - y0 == pytest.approx(expected, abs=1e-4)
    assert track_count(drawn["sa_mirror_pair"]) == 9
    assert track_count(drawn["sa_mirror_load"]) == 5


@pytest.mark.parametrize("name, well", [("sa_mirror_pair", 0.18), ("sa_mirror_load", 0.33)])
def test_a_cell_too_wide_for_the_amplifier_is_measured_so(name, well):
    # 8 gates of 0.8 with 0.29 regions, a 1.38 dummy and a 0.31 gap each
    # side, then 0.38 to the ring, a 0.29 tap and the hvi or n-well
    main_row = 8 * (0.29 + 0.8) + 0.29
    expected = main_row + 2 * (2 * 0.29 + 0.8 + 0.31) + 2 * (0.38 + 0.29 + well)
    assert width_of(draw(name, 0.8, 0.8, 8)) == pytest.approx(expected, abs=1e-4)
    assert expected > 14.0
    assert width_of(draw(name, 0.8, 0.7, 8)) <= 14.0


# DESIGN FILES AND CELLS THAT ARE NOT DRAWN
@pytest.mark.parametrize("name, role", [("sa_mirror_pair", "pair"), ("sa_mirror_load", "load")])
def test_a_design_file_without_the_table_fails(name, role, tmp_path, capsys):
    text = START.read_text()
    start = text.index(f"[{role}]")
    end = text.index("\n[", start)
    path = tmp_path / "lacking.toml"
    path.write_text(text[:start] + text[end + 1:])
    out = tmp_path / "out.gds"
    assert main(["layout", name, "--design", str(path), "--out", str(out)]) != 0
    assert f"has no [{role}] table" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(DesignError, match=f"\\[{role}\\] table, which is missing"):
        cells.build(name, {})


def test_the_mirror_amplifier_is_not_drawn_yet(capsys, tmp_path):
    out = tmp_path / "out.gds"
    assert main(["layout", "sa_mirror", "--design", str(START), "--out", str(out)]) != 0
    assert "sa_mirror has no floorplan yet" in capsys.readouterr().err
    assert not out.exists()


# THE SA_CROSS CELLS ARE UNCHANGED
# Digests of the latch cells' geometry at fixed sizes, as drawn when
# sa_cross was signed off. A deliberate change to these cells must pass
# sa_cross's signoff again before the digests are updated.
@pytest.mark.parametrize("name, model, size, digest", [
    ("sa_cross_pair", NMOS, (0.42, 0.5, 4), "16db246beef587a9"),
    ("sa_cross_pair", NMOS, (1.6, 0.6, 8), "9ba61b822404989c"),
    ("sa_cross_pair", NMOS, (0.8, 1.2, 4), "9ac4c9d13dda76e4"),
    ("sa_cross_load", PMOS, (0.42, 0.5, 4), "c7d2289c1c8002ca"),
    ("sa_cross_load", PMOS, (1.6, 0.6, 8), "9333503ed5d1befc"),
    ("sa_cross_load", PMOS, (0.8, 1.2, 4), "4706a15c1fe0ea89"),
])
def test_sa_cross_cells_keep_their_geometry(name, model, size, digest):
    assert geometry(cells.latch_pair(name, Device(model, *size))) == digest
