import math
import re

import pytest

from birsa import design, netlist, wiring
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.sizing import decks, offset, pairs, roles, rows, sense, settings as sizing_settings, step
from conftest import ROOT

START = ROOT / "design" / "sa_mirror.start.toml"
SETTINGS = sizing_settings.Settings(0.3e-12, 0.5, 3.0)
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def mirror():
    return design.load(START, netlist.roles("sa_mirror"))


def devices_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# SCHEMATIC
def test_the_pair_gates_sit_on_the_bitlines(mirror):
    text = netlist.spice("sa_mirror_pair", mirror, "design/sa_mirror.toml")
    assert ".subckt sa_mirror_pair OUT M BL BLB T VSS" in text
    rows = devices_of(text)
    assert len(rows) == 2 * mirror["pair"].fingers
    assert {tuple(row[1:6]) for row in rows} == {("OUT", "BL", "T", "VSS", NMOS), ("M", "BLB", "T", "VSS", NMOS)}


def test_the_mirror_copies_the_diode_on_m(mirror):
    text = netlist.spice("sa_mirror_load", mirror, "design/sa_mirror.toml")
    assert ".subckt sa_mirror_load M OUT VDD" in text
    assert {tuple(row[1:6]) for row in devices_of(text)} == {("M", "M", "VDD", "VDD", PMOS), ("OUT", "M", "VDD", "VDD", PMOS)}


def test_dout_is_the_inverse_of_out_and_out_rests_at_vdd(mirror):
    rows = devices_of(netlist.spice("sa_mirror", mirror, "design/sa_mirror.toml"))
    assert ["XPAIR", "OUT", "M", "BL", "BLB", "T", "VSS", "sa_mirror_pair"] in rows
    assert ["XLOAD", "M", "OUT", "VDD", "sa_mirror_load"] in rows
    by_name = {row[0]: row[1:6] for row in rows if len(row) > 6}
    assert by_name["XNT"] == ["T", "SAE", "VSS", "VSS", NMOS]
    assert by_name["XPR"] == ["OUT", "SAE", "VDD", "VDD", PMOS]
    assert sorted(by_name) == ["XNO", "XNT", "XPAIR", "XPO", "XPR"]
    assert by_name["XNO"] == ["DOUT", "OUT", "VSS", "VSS", NMOS]
    assert by_name["XPO"] == ["DOUT", "OUT", "VDD", "VDD", PMOS]


def test_the_committed_netlists_follow_the_design_file():
    data = design.load(ROOT / "design" / "sa_mirror.toml", netlist.roles("sa_mirror"))
    for cell in ("sa_mirror", "sa_mirror_pair", "sa_mirror_load"):
        text = netlist.spice(cell, data, "design/sa_mirror.toml")
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("cell, amplifier", [("sa_mirror_load", "sa_mirror"), ("sa_cross_pair", "sa_cross"),
                                             ("sa_mirror", "sa_mirror")])
def test_each_cell_belongs_to_its_amplifier(cell, amplifier):
    assert netlist.amplifier_of(cell) == amplifier


def test_a_circuit_of_no_amplifier_is_refused():
    with pytest.raises(DesignError, match="unknown circuit nothing"):
        netlist.cell_of("nothing")
    assert netlist.cell_of("late_enable") == "sa_cross"
    assert netlist.cell_of("sa_mirror") == "sa_mirror"


# SIZING DECKS
def test_the_shift_sources_sit_on_the_gates_of_n1_and_p1(mirror):
    text = decks.cells_text(mirror, shifts=True, circuit="sa_mirror")
    assert "Vshift BL_SHIFT BL {shift_n}" in text
    assert "Vshift M_SHIFT M {shift_p}" in text
    fingers = mirror["pair"].fingers
    assert len(re.findall(r"^XN1_\d+ OUT BL_SHIFT T VSS", text, re.M)) == fingers
    assert len(re.findall(r"^XN2_\d+ M BLB T VSS", text, re.M)) == fingers
    assert len(re.findall(r"^XP1_\d+ M M_SHIFT VDD VDD", text, re.M)) == mirror["load"].fingers
    assert len(re.findall(r"^XP2_\d+ OUT M VDD VDD", text, re.M)) == mirror["load"].fingers
    assert text.startswith(".param shift_n=0 shift_p=0\n* sa_mirror\n")


def test_the_mirror_decks_hold_no_cell_of_the_latch(mirror):
    text = decks.cells_text(mirror, circuit="sa_mirror")
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["sa_mirror", "sa_mirror_pair", "sa_mirror_load"]


def test_the_estimate_lands_in_the_mirror(mirror):
    estimate = wiring.load(ROOT / "design" / "sa_mirror.wiring.toml", "sa_mirror")
    text = decks.cells_text(mirror, wiring=estimate, circuit="sa_mirror")
    amplifier = text.split(".ends")[0]
    assert "Cwire_OUT_VSS OUT VSS 1.4e-14" in amplifier
    assert "Cwire_M_VSS M VSS 1.4e-14" in amplifier
    assert "Cwire_T_VSS T VSS 3e-15" in amplifier


@pytest.mark.parametrize("bench", ["read", "offset", "idle", "ramp"])
def test_each_bench_instantiates_the_cell_that_it_is_given(bench):
    body = decks.bench_body(bench, SETTINGS, cell="sa_mirror")
    assert re.findall(r"^Xdut .*$", body, re.M) == ["Xdut BL BLB SAE DOUT VDD VSS sa_mirror"]
    assert "sa_cross\n" not in body


def test_a_bench_without_the_instance_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "idle.sp").read_text().replace("Xdut BL BLB SAE DOUT VDD VSS sa_cross", "Xdut BL BLB SAE DOUT VDD VSS")
    (tmp_path / "benches" / "idle.sp").write_text(text)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(DesignError, match="does not instantiate sa_cross once"):
        decks.bench_body("idle", SETTINGS, cell="sa_mirror")


def test_the_searches_of_the_mirror_run_on_the_mirror():
    body = decks.offset_searches(SETTINGS, [("100p", 0, 0), ("500p", 0.02, 0)], "sa_mirror")
    assert "Xdut BL BLB SAE DOUT VDD VSS sa_mirror" in body
    assert 'echo "offset_mv_2 = $&offset_mv"' in body


def test_the_ramp_times_the_split_at_the_pair_gates(mirror, monkeypatch):
    seen = []
    monkeypatch.setattr(sense.spice, "simulate_all", lambda runs: seen.extend(runs) or [
        {"bitline_ns": 0.6, "lag_ns": 0.01, "latch_ns": 0.61} for _ in runs])
    found = sense.sense_delays(mirror, SETTINGS, 100.0, ["tt_025C_3v30"], "test", circuit="sa_mirror")
    assert found["tt_025C_3v30"]["latch_ns"] == 0.61
    assert "when par('v(BL)-v(BLB)')='swing' rise=1" in seen[0].body
    assert "xdut.Q" not in seen[0].body


# ROLES AND CELLS
def test_the_tail_has_candidates_from_short_to_long():
    lengths = {device.length for device in roles.candidates("tail", design.Device(NMOS, 0.7, 0.5, 1))}
    assert min(lengths) == 0.5 and max(lengths) == 4.0


def test_the_pair_candidates_are_drawn_as_mirror_cells(mirror):
    width, _ = pairs.outline("pair", mirror["pair"], mirror, "sa_mirror")
    latch_width, _ = pairs.outline("pair", mirror["pair"], mirror, "sa_cross")
    assert width > 0 and latch_width > 0


# WIRING ESTIMATE
def test_the_estimate_puts_the_mirror_nodes_at_their_budget(tmp_path):
    out = tmp_path / "mirror.wiring.toml"
    wiring.estimate_command("sa_mirror", None, out)
    estimate = wiring.load(out, "sa_mirror")
    assert estimate.kind == "estimate"
    assert estimate.capacitance[("M", "VSS")] == pytest.approx(14e-15)
    assert estimate.capacitance[("OUT", "VSS")] == pytest.approx(14e-15)
    assert estimate.capacitance[("DOUT", "VSS")] == pytest.approx(3e-15)
    assert "Q" not in estimate.nets()
    assert "OUT and M 14 fF with the pair cells" in out.read_text()


def test_the_committed_estimate_is_current(tmp_path):
    out = tmp_path / "sa_mirror.wiring.toml"
    wiring.estimate_command("sa_mirror", None, out)
    committed = (ROOT / "design" / "sa_mirror.wiring.toml").read_text().splitlines()
    assert out.read_text().splitlines()[1:] == committed[1:]


# COMMAND LINE
def test_a_pair_cell_has_no_sizing_step(capsys):
    assert main(["size", "sa_mirror_pair", "--bitline-cap", "0.3p", "--precharge", "0.5", "--yield-sigma", "3",
                 "--read-current", "50u"]) == 1
    assert "no sizing step for sa_mirror_pair" in capsys.readouterr().err


def test_a_variant_of_the_latch_is_no_circuit_of_the_mirror(capsys):
    assert main(["size", "sa_mirror", "--bitline-cap", "0.3p", "--precharge", "0.5", "--yield-sigma", "3",
                 "--read-current", "50u", "--circuit", "late_enable"]) == 1
    assert "circuit late_enable is not a circuit of sa_mirror" in capsys.readouterr().err


def test_the_whole_mirror_is_not_drawn_yet(capsys, tmp_path):
    assert main(["layout", "sa_mirror", "--design", str(START), "--out", str(tmp_path / "a.gds")]) == 1
    assert "sa_mirror" in capsys.readouterr().err


# PAIRS OF THE MIRROR, CHOSEN TOGETHER AS FOR THE LATCH
COEFFICIENTS = {"n": {"all": 11.6}, "p": {"all": 17.0}}
BOUNDS = {"offset_mv": 35.0, "energy_pj": 1.0, "area_um2": 500.0, "width_um": 14.0, "delay_ns": 2.0,
          "current_na": 10.0, "glitch_pct": 10.0}
CONDITIONS = [("tt_025C_3v30", "100p"), ("ss_125C_2v97", "100p")]


def sensitivity(pair=1.0, load=0.4, mean=2.0):
    return {condition: {"mean_mv": mean, "pair": pair, "load": load} for condition in CONDITIONS}


def mirror_options(devices, values, log=None, height=21.7):
    return pairs.feasible(devices, COEFFICIENTS, values, SETTINGS, BOUNDS, height, CONDITIONS, "test",
                          [] if log is None else log, "sa_mirror")


def offset_of(devices, pair, load, values):
    return offset.worst_offset(dict(devices, pair=pair, load=load), COEFFICIENTS, values, 3.0, CONDITIONS)


def test_the_mirror_options_are_drawn_as_mirror_cells_and_hold_the_target(mirror):
    options, gave_way = mirror_options(mirror, sensitivity())
    assert gave_way is None and options
    for pair, load, value in options:
        assert value == pytest.approx(offset_of(mirror, pair, load, sensitivity())) and value <= 0.75 * 35.0
        height = pairs.outline("pair", pair, mirror, "sa_mirror")[1] + pairs.outline("load", load, mirror, "sa_mirror")[1]
        assert height <= 21.7
    # the load may be smaller than the start's
    assert any(pairs.area(load) < pairs.area(mirror["load"]) for _, load, _ in options)


def test_a_mirror_that_no_pair_can_hold_to_the_row_keeps_the_least_offset(mirror):
    log = []
    options, gave_way = mirror_options(mirror, sensitivity(mean=30.0), log)
    assert gave_way == "offset row" and len(options) == 1 and options[0][2] > 35.0
    pair_items = pairs.candidates("pair", mirror, 14.0, "sa_mirror")
    load_items = pairs.candidates("load", mirror, 14.0, "sa_mirror")
    least = min(offset_of(mirror, p[0], l[0], sensitivity(mean=30.0)) for p in pair_items for l in load_items
                if p[2] + l[2] <= 21.7)
    assert options[0][2] == pytest.approx(least)
    assert log[-1].kind == "row" and "the least offset of any pair and load that fit" in log[-1].reason


def test_mirror_pairs_too_high_for_the_area_row_lose(mirror):
    log = []
    options, _ = mirror_options(mirror, sensitivity(mean=10.0), log, height=15.0)
    assert any(loss.kind == "height" and "left under the area row" in loss.reason for loss in log)
    for pair, load, _ in options:
        assert pairs.outline("pair", pair, mirror, "sa_mirror")[1] + pairs.outline("load", load, mirror, "sa_mirror")[1] <= 15.0


def test_mirror_pairs_that_never_fit_the_height_fail(mirror):
    with pytest.raises(DesignError, match="no candidate pair and load fit the 5.00 um left"):
        mirror_options(mirror, sensitivity(), height=5.0)


# THE OFFSET TARGET IN THE MIRROR'S ROLE SWEEPS
def offset_evaluation(devices, means, energy=1.0):
    figures = {("read", "ff_125C_3v63", edge): {"delay_ns": 1.0, "energy_pj": energy, "sae_pj": 0.0} for edge in ("100p", "500p")}
    for condition, mean in means.items():
        figures["offset", *condition] = {"offset_mv": mean}
    return rows.Evaluation(devices, figures)


def target(sigma=5.0, limit=26.25):
    return rows.OffsetCheck("offset target", "offset", "offset_mv", limit, 35.0, tuple(CONDITIONS), "mV",
                            lambda devices, corner, tedge: 3 * sigma)


def test_the_offset_target_adds_the_hand_sigma_to_the_nominal_offset(mirror):
    evaluation = offset_evaluation(mirror, {CONDITIONS[0]: -6.0, CONDITIONS[1]: 4.0})
    assert evaluation.worst(target()) == pytest.approx(21.0)


def test_a_search_that_finds_no_decision_misses_the_target(mirror):
    evaluation = offset_evaluation(mirror, {CONDITIONS[0]: None, CONDITIONS[1]: 4.0})
    assert evaluation.worst(target()) == math.inf


@pytest.mark.parametrize("reverse", [False, True])
def test_a_role_that_centres_the_offset_wins_over_less_energy(mirror, reverse):
    # 11.3 + 15 = 26.3 mV is just past the 26.25 mV target, 11.2 + 15 just inside
    past = offset_evaluation(mirror, {CONDITIONS[0]: 11.3, CONDITIONS[1]: 0.0}, energy=1.0)
    inside = offset_evaluation(dict(mirror, tail=design.Device(NMOS, 1.0, 0.5, 1)),
                               {CONDITIONS[0]: -11.2, CONDITIONS[1]: 0.0}, energy=1.2)
    candidates = [inside, past][::-1] if reverse else [inside, past]
    chosen, gave_way = rows.choose(candidates, [target()])
    assert chosen is inside and gave_way == []


def test_the_mirror_sweeps_hold_the_offset_target_and_the_latch_sweeps_do_not():
    assert step.OFFSET_IN_ROLES == ("sa_mirror",)
    check = step.offset_check({"offset_mv": 35.0}, CONDITIONS, {"n": {"all": 11.6}, "p": {"all": 17.0}}, SETTINGS,
                              {"measured": {CONDITIONS[0]: {"mean_mv": 0.0, "pair": 1.0, "load": 0.0}}})
    assert check.limit == pytest.approx(26.25)
    devices = {"pair": design.Device(NMOS, 1.0, 1.0, 4), "load": design.Device(PMOS, 1.0, 1.0, 4)}
    # pair sigma 11.6 / sqrt(4) = 5.8 mV, so 3 sigma is 17.4 mV; a condition not measured is infinite
    assert check.sigma(devices, *CONDITIONS[0]) == pytest.approx(17.4)
    assert check.sigma(devices, *CONDITIONS[1]) == math.inf
