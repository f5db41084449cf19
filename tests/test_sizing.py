import math

import pytest

from birsa import design, netlist, spice, wiring
from birsa.cli import main
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.sizing import decks, offset, pairs, sense, settings as sizing_settings
from birsa.layout import cells
from conftest import CASES, CIRCUIT, DESIGN, ROOT

START = CASES / "sizing_start.toml"
COEFFICIENTS = {"n": {"all": 11.6}, "p": {"all": 17.0}}
BOUNDS = {"offset_mv": 35.0, "energy_pj": 1.0, "area_um2": 500.0, "width_um": 14.0, "delay_ns": 2.0,
          "current_na": 10.0, "glitch_pct": 10.0}
SETTINGS = sizing_settings.Settings(0.3e-12, 0.5, 3.0)
HEIGHT = 21.7
CONDITIONS = [(corner, edge) for corner in ("tt_025C_3v30", "ss_125C_2v97") for edge in sizing_settings.EDGES]


@pytest.fixture
def devices():
    return design.load(START, netlist.roles("sa_cross"))


def measured(pair=0.8, load=0.25, mean=0.5):
    return {condition: {"mean_mv": mean, "pair": pair, "load": load} for condition in CONDITIONS}


# HAND SIGMA
def test_hand_sigma_is_the_root_sum_of_both_pairs(devices):
    # input pair 4 x 1.0 x 0.5 = 2 um2, load 4 x 0.7 x 0.5 = 1.4 um2
    expected = math.hypot(0.8 * 11.6 / math.sqrt(2.0), 0.25 * 17.0 / math.sqrt(1.4))
    values = measured()["tt_025C_3v30", "100p"]
    assert offset.hand_sigma(devices, COEFFICIENTS, "tt_025C_3v30", values) == pytest.approx(expected)


def test_a_corner_with_its_own_fit_uses_it(devices):
    coefficients = {"n": {"all": 11.6, "tt_025C_3v30": 23.2}, "p": {"all": 17.0}}
    values = {"mean_mv": 0.0, "pair": 1.0, "load": 0.0}
    assert offset.hand_sigma(devices, coefficients, "tt_025C_3v30", values) == pytest.approx(23.2 / math.sqrt(2.0))
    assert offset.hand_sigma(devices, coefficients, "ss_125C_2v97", values) == pytest.approx(11.6 / math.sqrt(2.0))


def test_worst_offset_takes_the_largest_corner_in_either_order(devices):
    low = {"mean_mv": 0.0, "pair": 0.5, "load": 0.2}
    high = {"mean_mv": -1.0, "pair": 1.0, "load": 0.2}
    expected = 1.0 + 3 * offset.hand_sigma(devices, COEFFICIENTS, "b", high)
    for first, second in ((low, high), (high, low)):
        values = {("a", "100p"): first, ("b", "100p"): second}
        flipped = {("a", "100p"): second, ("b", "100p"): first}
        assert offset.worst_offset(devices, COEFFICIENTS, values, 3.0) == pytest.approx(expected)
        assert offset.worst_offset(devices, COEFFICIENTS, flipped, 3.0) == pytest.approx(expected)


def test_worst_offset_judges_only_the_conditions_kept(devices):
    values = {("a", "100p"): {"mean_mv": 40.0, "pair": 1.0, "load": 0.2},
              ("b", "100p"): {"mean_mv": 0.0, "pair": 1.0, "load": 0.2}}
    kept = offset.worst_offset(devices, COEFFICIENTS, values, 3.0, [("b", "100p")])
    assert kept == pytest.approx(3 * offset.hand_sigma(devices, COEFFICIENTS, "b", values["b", "100p"]))
    assert offset.worst_offset(devices, COEFFICIENTS, values, 3.0) > 40.0


# PAIR CELLS
def test_candidates_fit_the_width_row(devices):
    found = pairs.candidates("pair", devices, 10.0)
    assert found and all(width <= 10.0 for _, width, _ in found)
    assert len(found) < len(pairs.candidates("pair", devices, 14.0))


def test_the_drawn_periphery_leaves_the_pairs_their_height(devices):
    committed = design.load(DESIGN, netlist.roles("sa_cross", CIRCUIT))
    library = cells.build("sa_cross", committed, CIRCUIT)
    heights = {}
    for cell in library.cells:
        (_, y0), (_, y1) = cell.bounding_box()
        heights[cell.name] = y1 - y0
    periphery = pairs.periphery_height(committed, CIRCUIT)
    assert periphery == pytest.approx(heights["sa_cross"] - heights["sa_cross_pair"] - heights["sa_cross_load"], abs=0.001)
    # four device rows, their channels, the well tap and the rails
    assert 10.0 < periphery < heights["sa_cross"] - 10.0


# NETLISTS AND DECKS
def test_the_shift_sources_sit_on_every_finger_of_n1_and_p1(devices):
    text = decks.cells_text(devices, shifts=True)
    assert sum(line.startswith("XN1_") and " QB_SHIFT " in line for line in text.splitlines()) == 4
    assert sum(line.startswith("XP1_") and " QB_SHIFT " in line for line in text.splitlines()) == 4
    assert not any(line.startswith(("XN2", "XP2")) and "QB_SHIFT" in line for line in text.splitlines())
    assert "Vshift QB_SHIFT QB {shift_n}" in text and "Vshift QB_SHIFT QB {shift_p}" in text
    assert "QB_SHIFT" not in decks.cells_text(devices)


def test_a_shift_that_can_not_be_placed_fails(devices, monkeypatch):
    monkeypatch.setattr(decks.netlist, "spice", lambda cell, *args, **kwargs: f".subckt {cell} A B\n.ends\n")
    with pytest.raises(DesignError, match="could not be placed"):
        decks.cells_text(devices, shifts=True)


def test_the_wiring_lands_in_the_amplifier_only(devices):
    laid = wiring.load(ROOT / "design" / "variants" / "sa_cross.wiring.toml", "sa_cross")
    text = decks.cells_text(devices, wiring=laid)
    amplifier = text.split(".subckt sa_cross ")[1].split(".ends")[0]
    assert "Cwire_Q_VSS Q VSS 1.4e-14" in amplifier
    assert text.count("Cwire_") == amplifier.count("Cwire_") == len(laid.capacitance)


def test_a_variant_takes_its_own_wiring_and_refuses_another(devices):
    nor = dict(devices, nor_n=Device(devices["nand_n"].model, 0.5, 0.5, 1),
               nor_p=Device(devices["nand_p"].model, 1.4, 0.5, 1))
    own = wiring.load(ROOT / "design" / "variants" / "nor_output.wiring.toml", "sa_cross")
    assert "XNR1 DOUT QB VSS VSS" in decks.cells_text(nor, wiring=own, circuit="nor_output")
    drawn = wiring.load(ROOT / "design" / "variants" / "sa_cross.wiring.toml", "sa_cross")
    with pytest.raises(DesignError, match="names nets X, XB, XBM, XM"):
        decks.cells_text(nor, wiring=drawn, circuit="nor_output")


def test_the_searches_share_one_deck_and_print_their_own_names():
    body = decks.offset_searches(SETTINGS, [("100p", 0, 0), ("500p", 0.02, 0)])
    assert body.count(".control") == 1 and body.count(".endc") == 1
    assert 'echo "offset_mv_1 = $&offset_mv"' in body and 'echo "offset_mv_2 = $&offset_mv"' in body
    assert "alterparam tedge = 5e-10" in body and "alterparam shift_n = 0.02" in body
    assert "{vdd*0.5+split/2}" in body


def test_the_read_deck_takes_the_bitline_capacitance_and_the_sae_charge():
    body = decks.read_body(sizing_settings.Settings(0.25e-12, 0.5, 3.0), "500p")
    assert "Cbl NBL 0 250f" in body and "Cblb NBLB 0 250f" in body and ".param tedge=500p" in body
    assert "sae_pj" in body and "i(Vsae) < 0 ? -i(Vsae) : 0" in body


def test_the_ramp_deck_takes_the_bitline_capacitance():
    body = decks.bench_body("ramp", sizing_settings.Settings(0.6e-12, 0.5, 3.0, 20e-6), iread="2e-05")
    assert ".param cbl=600f" in body and ".param iread=2e-05" in body and "Cbl NBL 0 {cbl}" in body


@pytest.mark.parametrize("text, value", [("0.3p", 0.3e-12), ("50u", 50e-6), ("3", 3.0), ("1.5meg", 1.5e6)])
def test_spice_numbers(text, value):
    assert sizing_settings.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.3 pF", "abc", "1e"])
def test_a_garbled_number_fails(text):
    with pytest.raises(DesignError, match="is not a SPICE number"):
        sizing_settings.parse_value(text)


# LIMITS AND THE COMMAND
def test_limits_come_from_the_configuration():
    assert sizing_settings.limits(ROOT / "signoff" / "sa_cross.toml") == BOUNDS


def test_a_configuration_without_the_energy_row_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DesignError, match="lacks the row or bound"):
        sizing_settings.limits(CASES / "study.toml")


def size_argv(tmp_path, *words):
    settings = {"--bitline-cap": "0.3p", "--precharge": "0.5", "--yield-sigma": "3", "--read-current": "50u"}
    settings.update(dict(zip(words[::2], words[1::2])))
    argv = ["size", "sa_cross", "--out", str(tmp_path / "sa_cross.toml"), "--mismatch", str(ROOT / "design" / "mismatch.toml")]
    return argv + [word for pair in settings.items() for word in pair]


@pytest.mark.parametrize("words, message", [
    (["--precharge", "0.71"], "0.71 is outside the precharge range"),
    (["--precharge", "0.29"], "0.29 is outside the precharge range"),
    (["--yield-sigma", "-3"], "-3 is outside the yield sigma range"),
    (["--yield-sigma", "3u"], "3u is not a plain number"),
    (["--read-current", "0"], "0 has no scale"),
    (["--read-current", "1.1m"], "outside the read current range"),
    (["--bitline-cap", "big"], "big is not a SPICE number"),
    (["--bitline-cap", "0.3"], "0.3 has no scale: give the bitline capacitance with its scale, such as 0.3p, 0.3pF or 300f"),
    (["--bitline-cap", "-0.3p"], "-0.3p is -300 fF, outside the bitline capacitance range"),
])
def test_values_that_can_not_be_read_are_refused_with_the_accepted_forms(capsys, tmp_path, monkeypatch, words, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as stop:
        main(size_argv(tmp_path, *words))
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sa_cross.toml").exists()


@pytest.mark.parametrize("words, message", [
    (["--wiring", "tests/cases/missing.toml"], "not found"),
    (["--circuit", "nokit_latch"], "unknown circuit"),
    (["--workers", "0"], "--workers 0: at least one ngspice run"),
    (["--circuit", "late_enable"], "give --out another file than design/sa_cross.toml to write late_enable"),
])
def test_bad_settings_fail_cleanly(capsys, tmp_path, monkeypatch, words, message):
    monkeypatch.chdir(ROOT)
    argv = size_argv(tmp_path, *words)
    if "late_enable" in words:
        # the variant's start file names no circuit, and the output is the drawn cell's own design file
        argv = [word for word in argv if word not in ("--out", str(tmp_path / "sa_cross.toml"))]
        argv += ["--start", "design/variants/late_enable.start.toml"]
    assert main(argv) != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sa_cross.toml").exists()


def test_a_start_file_and_a_circuit_that_differ_are_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    argv = size_argv(tmp_path, "--start", "design/sa_cross.start.toml", "--circuit", "late_enable")
    assert main(argv) == 1
    assert "sizes circuit short_enable, not the --circuit late_enable" in capsys.readouterr().err


# SENSE-ENABLE DELAY
def test_a_swing_that_is_never_reached_gives_no_delay(devices):
    # the failed measure is an ngspice error line, so the run stops with the deck's path
    with pytest.raises(DesignError, match=r"test_never/ramp_tt_025C_3v30/run.sp: ngspice error: .*t_bitline"):
        sense.sense_delays(devices, SETTINGS, 3000.0, ["tt_025C_3v30"], "test_never")


def test_the_sense_enable_delay_is_the_bitline_time_and_the_lag(devices):
    found = sense.sense_delays(devices, SETTINGS, 100.0, ["tt_025C_3v30"], "test_sense")["tt_025C_3v30"]
    assert found["latch_ns"] == pytest.approx(found["bitline_ns"] + found["lag_ns"], abs=1e-3)
    # C dV / I is 0.6 ns; the bitline also charges the latch node and device capacitance
    assert 0.6 < found["bitline_ns"] < 0.7
    assert sense.hand_bitline_ns(SETTINGS, 100.0) == pytest.approx(0.6)


def test_the_ramp_window_follows_a_larger_load_and_a_weaker_cell(devices):
    # 0.6 pF and 20 uA give C dV / I = 3 ns, which the fixed 3 ns window of
    # the first ramp bench could not hold
    weak = sizing_settings.Settings(0.6e-12, 0.5, 3.0, 20e-6)
    found = sense.sense_delays(devices, weak, 100.0, ["ss_125C_2v97"], "test_sense_weak")["ss_125C_2v97"]
    assert sense.hand_bitline_ns(weak, 100.0) == pytest.approx(3.0)
    assert 3.0 < found["bitline_ns"] < 3.3 and found["latch_ns"] > found["bitline_ns"]


# OFFSET ROWS
def test_offset_rows_give_their_edge_and_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = offset.offset_rows(CASES / "sizing_rows.toml")
    assert rows == [("offset", "100p", ["tt_025C_3v30", "ss_125C_2v97", "ff_n40C_3v63"]),
                    ("offset_slow", "500p", ["tt_025C_3v30"])]
    assert offset.conditions(rows) == [("tt_025C_3v30", "100p"), ("ss_125C_2v97", "100p"), ("ff_n40C_3v63", "100p"),
                                       ("tt_025C_3v30", "500p")]


@pytest.mark.parametrize("case, message", [("sizing_rows_two_edges.toml", "more than one SAE edge"),
                                           ("bench_corners.toml", "no 3-sigma row of offset.offset_mv")])
def test_offset_rows_that_can_not_be_sized_fail(monkeypatch, case, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DesignError, match=message):
        offset.offset_rows(CASES / case)


# OWN RUNS
def test_a_measure_that_may_fail_leaves_its_figure_out():
    log = ("Error: measure  dout_rise  when(WHEN) : out of interval\n"
           " .meas tran dout_rise when v(dout)=2.97 rise=1 failed!\n"
           "Netlist line no. 30:\nUndefined parameter [dout_rise]\nNetlist line no. 30:\n Expression err: dout_rise}\n"
           "Cannot compute substitute\ndelay_ns = failed\nenergy_pj = 1.5\n")
    found = spice.read_figures(log, ("delay_ns", "energy_pj"), "test", ("dout_rise", "delay_ns"))
    assert found == {"delay_ns": None, "energy_pj": 1.5}
    with pytest.raises(DesignError, match="ngspice error"):
        spice.read_figures(log, ("delay_ns", "energy_pj"), "test")
    # another error after the excused lines still stops the run
    with pytest.raises(DesignError, match="singular matrix"):
        spice.read_figures(log + "singular matrix\n", ("delay_ns", "energy_pj"), "test", ("dout_rise", "delay_ns"))


def test_an_undecided_condition_is_left_out_and_none_left_fails(devices):
    decided = {"mean_mv": 0.0, "pair": 1.0, "load": 0.2}
    values = {("a", "100p"): None, ("b", "100p"): decided}
    expected = 3 * offset.hand_sigma(devices, COEFFICIENTS, "b", decided)
    assert offset.worst_offset(devices, COEFFICIENTS, values, 3.0) == pytest.approx(expected)
    with pytest.raises(DesignError, match="no offset condition is left"):
        offset.worst_offset(devices, COEFFICIENTS, {("a", "100p"): None}, 3.0)
