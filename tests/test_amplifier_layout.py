from collections import Counter

import gdstk
import pytest

from birsa import design, kit, netlist
from birsa.design_error import DesignError
from birsa.layout import amplifier, cells
from conftest import CASES, CIRCUIT, DESIGN, layered, outside_hvi
from birsa.layout.nets import Nets, boxes

WIDTH_UM = 14.0
METALS = ("met1", "met2", "met3")
CUTS = {"via": ("met1", "met2"), "via2": ("met2", "met3")}
LABELS = {kit.LABELS[layer]: layer for layer in METALS}


@pytest.fixture(scope="module")
def full_devices():
    return design.load(DESIGN, netlist.roles("sa_cross", CIRCUIT))


@pytest.fixture(scope="module")
def library(full_devices):
    return cells.build("sa_cross", full_devices, CIRCUIT)


@pytest.fixture(scope="module")
def top(library):
    return next(cell for cell in library.cells if cell.name == "sa_cross")


def metal_nets(cell):
    """Nets of the metal stack of a flattened copy of a cell, named by its and its subcells' labels."""
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    return Nets(flat, METALS, CUTS, LABELS)


def mirror(layer_box):
    layer, (x0, y0, x1, y1) = layer_box
    return layer, (round(WIDTH_UM - x1, 4), y0, round(WIDTH_UM - x0, 4), y1)


def own_shapes(cell):
    return {(layer, box) for layer in METALS for box in boxes(cell, layer)}


# FLOORPLAN
def test_cell_is_two_bitcell_columns_wide_and_within_the_area_row(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0) == (0, 0)
    assert x1 == pytest.approx(WIDTH_UM, abs=1e-6)
    assert x1 * y1 <= 500.0


def test_the_latch_cells_are_placed_whole_and_centred(top):
    placed = Counter(reference.cell.name for reference in top.references)
    assert placed == Counter({"sa_cross_pair": 1, "sa_cross_load": 1})
    for reference in top.references:
        (x0, _), (x1, _) = reference.bounding_box()
        assert (x0 + x1) / 2 == pytest.approx(WIDTH_UM / 2, abs=0.005)


def test_drawn_devices_are_those_of_the_schematic_outside_the_latch_cells(top, full_devices):
    # gates of the top cell alone, without the two latch cells
    poly = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == kit.LAYERS["poly"]], [], "or")
    diff = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == kit.LAYERS["diff"]], [], "or")
    drawn = Counter()
    for gate in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        drawn[round(x1 - x0, 4), round(y1 - y0, 4)] += 1
    wanted = Counter()
    for _, _, _, _, _, role in netlist.circuit_spec("sa_cross", CIRCUIT)["devices"]:
        size = full_devices[role]
        wanted[round(size.length, 4), round(size.finger_width, 4)] += size.fingers
    assert drawn == wanted
    assert sum(wanted.values()) == 22


def test_every_port_is_labelled_on_metal_at_its_edge(top):
    (_, _), (_, height) = top.bounding_box()
    found = {}
    for label in top.labels:
        layer = LABELS[(label.layer, label.texttype)]
        found[label.text] = (layer, round(label.origin[0], 4), round(label.origin[1], 4))
    assert set(found) == set(netlist.CELLS["sa_cross"]["ports"])
    assert found["BL"][0] == found["BLB"][0] == found["DOUT"][0] == "met3"
    assert found["BLB"][1] - found["BL"][1] == pytest.approx(7.0)       # one bitcell column apart
    assert found["BL"][2] > height - 0.5 and found["BLB"][2] > height - 0.5
    assert found["DOUT"][2] < 0.5
    assert found["SAE"][0] == "met2" and found["SAE"][1] < 0.5
    assert found["VSS"][0] == found["VDD"][0] == "met1"
    assert found["VSS"][2] < 0.5 and found["VDD"][2] > height - 0.5


def test_hvi_encloses_every_diffusion_and_tap_to_the_cell_edges(top):
    assert outside_hvi(top) == []


def test_rails_run_the_whole_width_in_met1(top):
    (_, _), (_, height) = top.bounding_box()
    rails = [box for box in boxes(top, "met1") if box[0] == 0 and box[2] == pytest.approx(WIDTH_UM)]
    assert any(box[1] == 0 for box in rails)
    assert any(box[3] == pytest.approx(height) for box in rails)


# SYMMETRY
@pytest.mark.parametrize("net, image", [("Q", "QB"), ("BL", "BLB")])
def test_latch_nodes_and_bitlines_run_on_mirror_images(top, net, image):
    nets = metal_nets(top)
    own = own_shapes(top)
    drawn = nets.shapes_of(net) & own
    assert drawn, f"no wire of {net} is drawn in the top cell"
    assert {mirror(shape) for shape in drawn} == nets.shapes_of(image) & own


def test_latch_lanes_have_mirrored_neighbours(top):
    nets = metal_nets(top)
    met3 = [box for box in boxes(top, "met3")]
    reach = (amplifier.LANE_PITCH + amplifier.LANE) / 1000

    def neighbours(net):
        found = set()
        for _, lane in nets.shapes_of(net) & own_shapes(top):
            if _ != "met3":
                continue
            for box in met3:
                beside = 0 < abs((box[0] + box[2]) - (lane[0] + lane[2])) / 2 <= reach
                if beside and box[1] < lane[3] and lane[1] < box[3]:
                    found.add(box)
        return found

    q, qb = neighbours("Q"), neighbours("QB")
    assert q
    assert {mirror(("met3", box))[1] for box in q} == qb


def test_no_lane_runs_beside_a_latch_lane_within_a_pitch():
    latch = amplifier.LANES["Q"] + amplifier.LANES["QB"]
    others = [x for net, offsets in amplifier.LANES.items() if net not in ("Q", "QB") for x in offsets]
    for x in latch:
        assert all(abs(x - other) > amplifier.LANE_PITCH for other in others)


def test_only_the_bitlines_latch_nodes_f_and_h_pass_a_latch_cell(top):
    nets = metal_nets(top)
    cells_bottom = min(reference.bounding_box()[0][1] for reference in top.references)
    passing = {nets.net_at("met3", box) for box in boxes(top, "met3") if box[3] > cells_bottom + 0.5}
    assert passing == {"BL", "BLB", "Q", "QB", "F", "H", "VDD"}


# THE GENERATOR'S CHECKS
def test_a_net_with_one_connection_in_a_channel_fails():
    channel = amplifier.Channel("test")
    channel.stub("X", 1000)
    with pytest.raises(DesignError, match="net X has only one connection"):
        channel.plan()


def test_mirror_nets_that_are_not_mirror_images_fail():
    channel = amplifier.Channel("test")
    for net, x in (("Q", 1000), ("Q", 3000), ("QB", 11000), ("QB", 12500)):
        channel.stub(net, x)
    with pytest.raises(DesignError, match="Q and QB are not mirror images"):
        channel.plan()


def test_latch_track_is_last_with_a_supply_before_it():
    channel = amplifier.Channel("test")
    for net, x in (("Q", 1000), ("Q", 3000), ("QB", 11000), ("QB", 13000), ("VSS", 5000), ("SAEB", 2000), ("SAEB", 8000)):
        channel.stub(net, x)
    channel.plan()
    assert channel.order[-1] == ["Q", "QB"]
    assert channel.order[-2] == ["VSS"]


@pytest.mark.parametrize("case, message", [
    ("amplifier_foot_one_finger.toml", r"NF is drawn with 2 gates, so \[foot\] must have 2 fingers"),
    ("amplifier_enable_long.toml", "does not fit the 14 um width"),
    ("amplifier_enable_crowded.toml", "row row_n does not fit the 14 um width"),
])
def test_a_design_that_the_floorplan_cannot_take_fails(tmp_path, case, message):
    devices = design.load(layered(CASES / case, tmp_path), netlist.roles("sa_cross", CIRCUIT))
    with pytest.raises(DesignError, match=message):
        cells.build("sa_cross", devices, CIRCUIT)


def test_a_wider_input_pair_still_fits_under_the_gates_row(tmp_path):
    devices = design.load(layered(CASES / "amplifier_pair_long.toml", tmp_path), netlist.roles("sa_cross", CIRCUIT))
    (x0, _), (x1, y1) = cells.build("sa_cross", devices, CIRCUIT).top_level()[0].bounding_box()
    assert x1 - x0 == pytest.approx(WIDTH_UM)


def test_a_long_foot_moves_the_transmission_gates_outward_as_mirror_images(tmp_path, full_devices):
    long = design.load(layered(CASES / "amplifier_foot_long.toml", tmp_path), netlist.roles("sa_cross", CIRCUIT))
    rows = {devices["foot"]: amplifier.Amplifier(devices, None, None).rows["row_gate"][2]
            for devices in (full_devices, long)}
    gates = {foot: [placed for placed in row if placed.role == "gate_n"] for foot, row in rows.items()}
    sized, shrunk = gates[full_devices["foot"]], gates[long["foot"]]
    assert shrunk[0].left < sized[0].left
    assert shrunk[0].left + shrunk[1].left == sized[0].left + sized[1].left
    cells.build("sa_cross", long, CIRCUIT)


def test_a_latch_cell_without_its_port_track_fails(full_devices):
    bare = gdstk.Cell("bare")
    with pytest.raises(DesignError, match="bare has no met2 track labelled Q"):
        amplifier.port_track(bare, "Q")
