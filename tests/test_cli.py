import gdstk
import pytest

from birsa.cli import main
from conftest import CASES, ROOT, layered


def run(capsys, tmp_path, *words, design=None):
    out = tmp_path / "out.file"
    argv = list(words) + ["--out", str(out)]
    if design:
        argv += ["--design", str(design)]
    status = main(argv)
    return status, capsys.readouterr().err, out


@pytest.mark.parametrize("command, cell", [("netlist", "sa_cross"), ("netlist", "sa_cross_pair"), ("layout", "sa_cross_pair")])
def test_both_commands_write_their_file(capsys, tmp_path, command, cell):
    status, error, out = run(capsys, tmp_path, command, cell, design=ROOT / "design" / "sa_cross.toml")
    assert status == 0 and error == ""
    assert out.stat().st_size > 0


@pytest.mark.parametrize("command, cell", [("netlist", "sa_cross"), ("layout", "sa_cross_pair")])
@pytest.mark.parametrize("case, message", [("missing.toml", "not found"), ("garbled.toml", "is not valid TOML")])
def test_unreadable_design_fails_cleanly(capsys, tmp_path, command, cell, case, message):
    status, error, out = run(capsys, tmp_path, command, cell, design=CASES / case)
    assert status != 0
    assert message in error
    assert not out.exists()


# Each case below holds only what it changes, laid over the current design file
@pytest.mark.parametrize("command, cell", [("netlist", "sa_cross"), ("layout", "sa_cross")])
@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "names kit 'nokit'"),
    ("no_kit.toml", "names no kit"),
    ("no_load.toml", "has no [load] table"),
    ("pair_gate_short.toml", "L = 0.495 um is below the kit's 0.5 um"),
    ("pair_finger_narrow.toml", "W = 0.415 um a finger is below the kit's 0.42 um"),
    ("pair_fingers_six.toml", "multiple of 4"),
    ("pair_gate_off_grid.toml", "off the 0.005 um grid"),
    ("pair_thin_oxide.toml", "not a thick-oxide device"),
    ("pair_width_text.toml", "not a number"),
    ("load_wrong_polarity.toml", "is not a p-channel device"),
])
def test_bad_design_fails_cleanly(capsys, tmp_path, command, cell, case, message):
    status, error, out = run(capsys, tmp_path, command, cell, design=layered(CASES / case, tmp_path))
    assert status != 0
    assert message in error
    assert not out.exists()


def test_a_latch_cell_reads_only_the_tables_that_it_draws(capsys, tmp_path):
    status, error, out = run(capsys, tmp_path, "layout", "sa_cross_pair", design=layered(CASES / "no_load.toml", tmp_path))
    assert status == 0 and error == ""
    assert out.exists()


@pytest.mark.parametrize("case", ["pair_gate_minimum.toml", "pair_finger_minimum.toml"])
def test_sizes_at_the_kit_minimum_are_taken(capsys, tmp_path, case):
    status, error, out = run(capsys, tmp_path, "layout", "sa_cross_pair", design=layered(CASES / case, tmp_path))
    assert status == 0 and error == ""
    assert out.exists()


def test_a_finger_count_below_one_is_refused(capsys, tmp_path):
    status, error, out = run(capsys, tmp_path, "netlist", "sa_cross", design=layered(CASES / "foot_no_fingers.toml", tmp_path))
    assert status != 0
    assert "[foot]: fingers must be a whole number, at least 1" in error
    assert not out.exists()


def test_the_amplifier_layout_holds_both_latch_cells(capsys, tmp_path):
    status, error, out = run(capsys, tmp_path, "layout", "sa_cross", design=ROOT / "design" / "sa_cross.toml")
    assert status == 0 and error == ""
    library = gdstk.read_gds(str(out))
    assert sorted(cell.name for cell in library.cells) == ["sa_cross", "sa_cross_load", "sa_cross_pair"]
    assert [cell.name for cell in library.top_level()] == ["sa_cross"]


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_unknown_cell_fails_cleanly(capsys, tmp_path, command):
    status, error, out = run(capsys, tmp_path, command, "sa_cross_nothing")
    assert status != 0
    assert "unknown cell sa_cross_nothing" in error
    assert not out.exists()


@pytest.mark.parametrize("case", ["layer_unknown_key.toml", "layer_unknown_table.toml"])
def test_a_case_that_names_what_the_design_lacks_is_refused(tmp_path, case):
    with pytest.raises(KeyError, match="which sa_cross.toml lacks"):
        layered(CASES / case, tmp_path)


# THE DRAWN CIRCUIT
@pytest.mark.parametrize("command, default", [("netlist", "cells/sa_cross.spice"), ("layout", "build/gds/sa_cross.gds")])
def test_a_variant_is_refused_for_the_drawn_cell_own_file(capsys, monkeypatch, command, default):
    monkeypatch.chdir(ROOT)
    before = (ROOT / default).read_bytes() if (ROOT / default).exists() else None
    assert main([command, "sa_cross", "--design", "design/variants/late_enable.toml"]) == 1
    error = capsys.readouterr().err
    assert "holds circuit late_enable, and sa_cross is drawn as short_enable" in error and default in error
    assert ((ROOT / default).read_bytes() if (ROOT / default).exists() else None) == before


def test_a_variant_netlist_goes_to_another_file(capsys, tmp_path):
    status, error, out = run(capsys, tmp_path, "netlist", "sa_cross", design=ROOT / "design" / "variants" / "late_enable.toml")
    assert status == 0 and "circuit late_enable" in out.read_text().splitlines()[1]


def test_a_design_file_that_names_no_circuit_gives_the_drawn_one(capsys, tmp_path):
    status, error, out = run(capsys, tmp_path, "netlist", "sa_cross", design=ROOT / "design" / "sa_cross.chosen.toml")
    assert status == 0 and " H SAEB VDD VDD " in out.read_text() and "SAED" not in out.read_text()


def test_the_foot_plot_works_with_its_defaults(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert main(["plot-foot", "--out", str(tmp_path / "foot.png")]) == 0
    assert (tmp_path / "foot.png").read_bytes() == (ROOT / "doc" / "sa_cross-foot-sweep.png").read_bytes()
