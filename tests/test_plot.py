import pytest

from birsa import plot
from birsa.design_error import DesignError
from conftest import ROOT


SWEPT = ROOT / "design" / "variants" / "sa_cross.toml"   # a design file whose foot was swept


def test_the_foot_sweep_plot_is_written(tmp_path):
    out = plot.foot_sweep(SWEPT, tmp_path / "sweep.png")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_foot_without_a_delay_is_left_out_and_a_text_value_fails(tmp_path):
    text = SWEPT.read_text()
    first = text.index("delay_ns = ", text.index("[[foot_sweep]]"))
    end = text.index("\n", first)
    none = tmp_path / "none.toml"
    none.write_text(text[:first] + 'delay_ns = "none"' + text[end:])
    assert plot.foot_sweep(none, tmp_path / "sweep.png").exists()
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text[:first] + 'delay_ns = "fast"' + text[end:])
    with pytest.raises(DesignError, match="not a number"):
        plot.foot_sweep(garbled, tmp_path / "sweep.png")


def test_a_design_file_without_the_sweep_fails(tmp_path):
    text = SWEPT.read_text()
    bare = tmp_path / "bare.toml"
    bare.write_text(text[:text.index("[[foot_sweep]]")])
    with pytest.raises(DesignError, match="has no \\[\\[foot_sweep\\]\\]"):
        plot.foot_sweep(bare, tmp_path / "sweep.png")


def test_a_chosen_foot_outside_the_sweep_fails(tmp_path):
    text = SWEPT.read_text()
    foot = text.index("[foot]")
    moved = tmp_path / "moved.toml"
    moved.write_text(text[:foot] + text[foot:].replace("length_um = 0.5", "length_um = 4.0", 1))
    with pytest.raises(DesignError, match="not one entry of the sweep"):
        plot.foot_sweep(moved, tmp_path / "sweep.png")


def test_the_layout_picture_is_written(tmp_path, full_devices_library):
    out = plot.layout(full_devices_library, "sa_cross", tmp_path / "layout.png")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, content, message", [
    ("absent.gds", None, "not found"),
    ("garbled.gds", b"this is not a GDS stream", "is not a readable GDS file"),
])
def test_a_missing_or_garbled_layout_fails(tmp_path, name, content, message):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(DesignError, match=message):
        plot.layout(path, "sa_cross", tmp_path / "layout.png")


def test_a_layout_without_the_cell_fails(tmp_path, full_devices_library):
    with pytest.raises(DesignError, match="has no cell nocell"):
        plot.layout(full_devices_library, "nocell", tmp_path / "layout.png")


@pytest.fixture
def full_devices_library(tmp_path):
    from birsa import design, netlist
    from birsa.layout import cells

    gds = tmp_path / "sa_cross.gds"
    cells.build("sa_cross", design.load(ROOT / "design" / "sa_cross.toml", netlist.roles("sa_cross"))).write_gds(str(gds))
    return gds
