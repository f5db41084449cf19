import pytest

from birsa import plot
from birsa.design_error import DesignError
from conftest import CASES, ROOT, layered


def test_the_foot_sweep_plot_is_written(tmp_path):
    out = plot.foot_sweep(ROOT / "design" / "sa_cross.toml", tmp_path / "sweep.png")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_design_file_without_the_sweep_fails(tmp_path):
    with pytest.raises(DesignError, match="has no \\[\\[foot_sweep\\]\\]"):
        plot.foot_sweep(ROOT / "design" / "sa_cross.start.toml", tmp_path / "sweep.png")


def test_a_chosen_foot_outside_the_sweep_fails(tmp_path):
    with pytest.raises(DesignError, match="not one entry of the sweep"):
        plot.foot_sweep(layered(CASES / "foot_weak.toml", tmp_path), tmp_path / "sweep.png")
