import re

import pytest

from birsa import design, energy, netlist, wiring
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.sizing import Settings, cells_text
from conftest import CASES, ROOT

CORNER = "tt_025C_3v30"
VDD = 3.3
LOAD = 200e-15 + 10e-15         # the stand-in's own load and the bench's on DOUT
SETTINGS = Settings(0.3e-12, 0.5, 0.0)
GROUPS = {"enable_inverters": ["XPE"], "output_inverters": ["XPO"], "leak": ["RLEAK"]}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def split_case(case, groups, tmp_path):
    text = (CASES / case).read_text()
    return energy.measure(text, "sa_cross", groups, SETTINGS, CORNER, "100p", f"energy/{case}", root=tmp_path)


def body_of(text, cell="sa_cross"):
    start = text.index(f".subckt {cell} ")
    return text[start:text.index(".ends", start)]


# STAND-IN RUNS
def test_output_inverter_draws_c_vdd_squared(tmp_path):
    result = split_case("energy_inverter.spice", GROUPS, tmp_path)

    # Besides C x VDD^2, the output group pays for the drain junction of XNO
    # and the overlap of both gates on DOUT (a few fF against 210 fF) and for
    # the crowbar current while SAEB swings in about 100 ps. The drain
    # junction of XPO sits between DOUT and its own supply, so its charge
    # returns to the same source. Together they stay near 3 %.
    expected = LOAD * VDD ** 2 * 1e12
    assert abs(result.groups["output_inverters"] - expected) <= 0.10 * expected
    assert abs(result.difference) <= energy.TOLERANCE


@pytest.mark.parametrize("case, read, name", [("energy_inverter.spice", 2, "zero"),
                                              ("energy_inverter_blb.spice", 1, "one")])
def test_the_read_that_draws_more_is_split(tmp_path, case, read, name):
    # The leak to BL draws more while BL is precharged low, in the read of a
    # zero, and the leak to BLB in the read of a one.
    result = split_case(case, GROUPS, tmp_path)
    assert result.read == read
    assert f"The read of a {name} drew more" in energy.table(result, case)


def test_a_device_left_on_vdd_fails_the_sum(tmp_path):
    groups = {"output_inverters": ["XPO"], "leak": ["RLEAK"]}
    with pytest.raises(DesignError, match=r"add up to \d+\.\d+ pJ but the bench's energy_pj is \d+\.\d+ pJ"):
        split_case("energy_inverter.spice", groups, tmp_path)


def test_an_unknown_corner_fails(tmp_path):
    text = (CASES / "energy_inverter.spice").read_text()
    with pytest.raises(DesignError, match="unknown corner tt_025C_9v99"):
        energy.measure(text, "sa_cross", GROUPS, SETTINGS, "tt_025C_9v99", "100p", "energy/corner", root=tmp_path)


@pytest.mark.parametrize("tedge", ["fast", "0p", "-100p"])
def test_a_garbled_edge_fails(tmp_path, tedge):
    text = (CASES / "energy_inverter.spice").read_text()
    with pytest.raises(DesignError, match=re.escape(tedge)):
        energy.measure(text, "sa_cross", GROUPS, SETTINGS, CORNER, tedge, "energy/edge", root=tmp_path)
    assert not (tmp_path / "energy").exists()


# PICKING THE READ AND THE SUM
@pytest.mark.parametrize("charge1, charge2, read", [(-2e-12, -1e-12, 1), (-1e-12, -2e-12, 2)])
def test_the_lower_charge_is_the_larger_read(charge1, charge2, read):
    assert energy.larger_read(charge1, charge2) == read


@pytest.mark.parametrize("total", [2.0198, 1.9802, 2.0])
def test_a_sum_within_one_percent_passes(total):
    assert abs(energy.check_sum(total, 2.0)) < 0.01


@pytest.mark.parametrize("total", [2.0202, 1.9798])
def test_a_sum_just_past_one_percent_fails(total):
    with pytest.raises(DesignError, match=rf"add up to {total:.4f} pJ but the bench's energy_pj is 2.0000 pJ"):
        energy.check_sum(total, 2.0)


@pytest.mark.parametrize("energy_pj", [0.0, -0.5])
def test_no_energy_drawn_fails(energy_pj):
    with pytest.raises(DesignError, match="no energy was drawn"):
        energy.check_sum(0.0, energy_pj)


# SPLITTING THE NETLIST
def test_every_vdd_terminal_of_the_design_is_in_a_group():
    devices = design.load(ROOT / "design" / "sa_cross.toml", netlist.roles("sa_cross"))
    text = wiring.annotate(cells_text(devices), wiring.load(CASES / "energy_wiring.toml", "sa_cross"), "sa_cross")
    split = energy.split(text, "sa_cross", energy.GROUPS)

    lines = [line.split() for line in body_of(split).splitlines()[1:]]
    sources = [words for words in lines if words and words[0].startswith("V")]
    assert [words[0] for words in sources] == [f"V{group}" for group in energy.GROUPS]
    assert all("VDD" not in words for words in lines if words and words not in sources)
    assert "XLOAD Q QB H VDD_HEAD_AND_LATCH sa_cross_load" in split
    assert "Cwire_BL_VDD BL VDD_WIRING 9.5e-16" in split
    assert "Cwire_Q_QB Q QB 6.6e-15" in split
    assert body_of(split, "sa_cross_load") == body_of(text, "sa_cross_load")


def test_fingers_and_gates_on_vdd_follow_their_device():
    text = (CASES / "energy_fingers.spice").read_text()
    split = energy.split(text, "sa_cross", {"output_inverters": ["XPO", "XPOB"]})
    assert "XPO_1 DOUT SAEB VDD_OUTPUT_INVERTERS VDD_OUTPUT_INVERTERS " in split
    assert "XPO_2 DOUT SAEB VDD_OUTPUT_INVERTERS VDD_OUTPUT_INVERTERS " in split
    assert "XPOB DOUT VDD_OUTPUT_INVERTERS VDD_OUTPUT_INVERTERS VDD_OUTPUT_INVERTERS " in split
    assert "XPE SAEB SAE VDD VDD " in split


@pytest.mark.parametrize("groups, message", [
    ({"output_inverters": ["XPO", "XPX"], "leak": ["RLEAK", "RGONE"]}, "output_inverters: XPX, leak: RGONE"),
    ({"output_inverters": ["XPO"], "wiring": ["Cwire_*"]}, "wiring: Cwire_*"),
    ({"output_inverters": ["XPO"], "output_gates": ["XPO"]}, "XPO is in both groups output_inverters and output_gates"),
    ({"output_inverters": ["XNO"]}, "group output_inverters of sa_cross has no terminal on VDD"),
    ({"Output": ["XPO"]}, "group name 'Output'"),
])
def test_a_wrong_group_table_fails(groups, message):
    text = (CASES / "energy_inverter.spice").read_text()
    with pytest.raises(DesignError, match=re.escape(message)):
        energy.split(text, "sa_cross", groups)


@pytest.mark.parametrize("text, message", [
    ((CASES / "energy_no_ends.spice").read_text(), "subcircuit sa_cross has no .ends"),
    ((CASES / "energy_inverter.spice").read_text().replace(" VDD VSS\n", " VSS\n", 1), "has no VDD port"),
    ((CASES / "energy_inverter.spice").read_text().replace("sa_cross", "sa_cross_core"), "no subcircuit sa_cross"),
    ((CASES / "energy_inverter.spice").read_text().replace("Cload DOUT VSS", "Cload DOUT VDD_LEAK"), "already holds VDD_LEAK"),
    ((CASES / "energy_inverter.spice").read_text().replace("Cload", "VLEAK"), "already holds VLEAK"),
    ((CASES / "energy_inverter.spice").read_text().replace("BL 50k", "BL\n+ 50k"), "continuation line"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        energy.split(text, "sa_cross", GROUPS)


# COMMAND
@pytest.mark.parametrize("wiring_words, group", [(["--wiring", str(CASES / "energy_wiring.toml")], "| wiring |"),
                                                 (["--no-wiring"], None)])
def test_the_command_splits_the_design(capsys, monkeypatch, tmp_path, wiring_words, group):
    monkeypatch.setattr(energy, "RUNS", tmp_path)
    status = main(["energy", "sa_cross", "--corner", CORNER, *wiring_words])
    out, error = capsys.readouterr()
    assert status == 0, error
    for label in ("| enable inverters |", "| head and latch |", "| output gates |", "| output inverters |",
                  "| Sum of the groups |", "| Bench energy_pj |", "| Difference |", "SAE driver, not in the sum:"):
        assert label in out
    assert (group in out) if group else ("| wiring |" not in out)
    assert re.search(r"The read of a (one|zero) drew more", out)
    assert len(list((tmp_path / "energy").iterdir())) == 1


@pytest.mark.parametrize("words, message", [
    (["--wiring", str(CASES / "energy_missing.wiring.toml")], "energy_missing.wiring.toml not found"),
    (["--wiring", str(CASES / "energy_garbled.wiring.toml")], "is not valid TOML"),
    (["--design", str(CASES / "missing.toml"), "--no-wiring"], "missing.toml not found"),
    (["--design", str(CASES / "garbled.toml"), "--no-wiring"], "is not valid TOML"),
])
def test_a_missing_or_garbled_input_fails(capsys, monkeypatch, tmp_path, words, message):
    monkeypatch.setattr(energy, "RUNS", tmp_path)
    status = main(["energy", "sa_cross", "--corner", CORNER, *words])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "energy").exists()


@pytest.mark.parametrize("words, message", [
    (["--bitline-cap", "lots"], "lots is not a SPICE number"),
    (["--tedge", "5"], "5 has no scale: give the SAE edge time with its scale"),
    (["--tedge", "2.1n"], "outside the SAE edge time range"),
    (["--tedge", "9p"], "outside the SAE edge time range"),
])
def test_a_value_that_can_not_be_read_is_refused_before_any_run(capsys, monkeypatch, tmp_path, words, message):
    monkeypatch.setattr(energy, "RUNS", tmp_path)
    with pytest.raises(SystemExit) as stop:
        main(["energy", "sa_cross", "--corner", CORNER, "--no-wiring", *words])
    assert stop.value.code == 2 and message in capsys.readouterr().err
    assert not (tmp_path / "energy").exists()


def test_a_cell_without_groups_fails(capsys):
    assert main(["energy", "sa_cross_pair", "--corner", CORNER, "--no-wiring"]) == 1
    assert "no supply groups for sa_cross_pair" in capsys.readouterr().err
