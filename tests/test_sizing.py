import math

import pytest

from birsa import design, sizing, spice
from birsa.cli import main
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.toml_file import read_toml
from conftest import CASES, ROOT

START = ROOT / "design" / "sa_cross.start.toml"
COEFFICIENTS = {"n": {"all": 11.6}, "p": {"all": 17.0}}
BOUNDS = {"offset_mv": 35.0, "energy_pj": 1.0, "area_um2": 500.0, "width_um": 14.0, "delay_ns": 2.0,
          "current_na": 10.0, "glitch_pct": 10.0}
SETTINGS = sizing.Settings(0.3e-12, 0.5, 3.0)


@pytest.fixture
def devices():
    return design.load(START, list(design.ROLES))


def measured(pair=0.8, load=0.25, mean=0.5):
    return {(corner, edge): {"mean_mv": mean, "pair": pair, "load": load}
            for corner in ("tt_025C_3v30", "ss_125C_2v97") for edge in sizing.EDGES}


@pytest.fixture
def energy_of(monkeypatch):
    """Read energy by the input pair's area, so no ngspice run is needed."""
    table = {}

    def energy(devices, settings, tag):
        return table.get(devices["pair"], 0.6)

    monkeypatch.setattr(sizing, "energy", energy)
    return table


def best_offset(devices, pair, sensitivity):
    loads = [item[0] for item in sizing.candidates("load", devices, 14.0) if sizing.area(item[0]) >= 1.4 - 1e-9]
    return min(sizing.worst_offset(dict(devices, pair=pair, load=load), COEFFICIENTS, sensitivity, 3.0)
               for load in loads)


# HAND SIGMA
def test_hand_sigma_is_the_root_sum_of_both_pairs(devices):
    # input pair 4 x 1.0 x 0.5 = 2 um2, load 4 x 0.7 x 0.5 = 1.4 um2
    expected = math.hypot(0.8 * 11.6 / math.sqrt(2.0), 0.25 * 17.0 / math.sqrt(1.4))
    values = measured()["tt_025C_3v30", "100p"]
    assert sizing.hand_sigma(devices, COEFFICIENTS, "tt_025C_3v30", values) == pytest.approx(expected)


def test_a_corner_with_its_own_fit_uses_it(devices):
    coefficients = {"n": {"all": 11.6, "tt_025C_3v30": 23.2}, "p": {"all": 17.0}}
    values = {"mean_mv": 0.0, "pair": 1.0, "load": 0.0}
    assert sizing.hand_sigma(devices, coefficients, "tt_025C_3v30", values) == pytest.approx(23.2 / math.sqrt(2.0))
    assert sizing.hand_sigma(devices, coefficients, "ss_125C_2v97", values) == pytest.approx(11.6 / math.sqrt(2.0))


def test_worst_offset_takes_the_largest_corner_in_either_order(devices):
    low = {"mean_mv": 0.0, "pair": 0.5, "load": 0.2}
    high = {"mean_mv": -1.0, "pair": 1.0, "load": 0.2}
    expected = 1.0 + 3 * sizing.hand_sigma(devices, COEFFICIENTS, "b", high)
    for first, second in ((low, high), (high, low)):
        values = {("a", "100p"): first, ("b", "100p"): second}
        flipped = {("a", "100p"): second, ("b", "100p"): first}
        assert sizing.worst_offset(devices, COEFFICIENTS, values, 3.0) == pytest.approx(expected)
        assert sizing.worst_offset(devices, COEFFICIENTS, flipped, 3.0) == pytest.approx(expected)


# CHOICE
def test_the_smallest_pair_that_meets_the_target_is_chosen(devices, energy_of):
    log = []
    pair, load, offset, pj, gave_way = sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", log)
    assert offset <= 0.75 * 35.0 and gave_way is None
    smaller = [item[0] for item in sizing.candidates("pair", devices, 14.0) if sizing.area(item[0]) < sizing.area(pair) - 1e-9]
    assert smaller
    assert all(best_offset(devices, candidate, measured()) > 0.75 * 35.0 for candidate in smaller)


def test_the_choice_does_not_depend_on_the_candidates_order(devices, energy_of, monkeypatch):
    chosen = sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", [])
    found = sizing.candidates
    monkeypatch.setattr(sizing, "candidates", lambda *args: list(reversed(found(*args))))
    assert sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", []) == chosen


def test_energy_just_past_the_row_loses_to_a_pair_with_a_smaller_load(devices, energy_of):
    first = sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", [])
    energy_of[first[0]] = 1.001
    log = []
    second = sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", log)
    # a trial with both pairs at least as large as the one over the row is not run
    assert sizing.area(second[0]) > sizing.area(first[0]) and sizing.area(second[1]) < sizing.area(first[1])
    assert second[2] <= 0.75 * 35.0 and second[-1] is None
    assert [(loss.pair, loss.load) for loss in log if loss.kind == "energy"] == [first[:2]]
    energy_of[first[0]] = 0.999
    assert sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, BOUNDS, "test", [])[0] == first[0]


def test_the_target_gives_way_when_only_the_row_can_hold(devices, monkeypatch):
    # 26.25 mV needs about 4 um2 a device at this sensitivity, and every pair
    # over 3 um2 draws too much energy, so only the 35 mV row can hold
    monkeypatch.setattr(sizing, "energy", lambda trial, *args: 1.2 if sizing.area(trial["pair"]) > 3.0 else 0.9)
    log = []
    pair, load, offset, pj, gave_way = sizing.choose(devices, COEFFICIENTS, measured(pair=1.5), SETTINGS, BOUNDS,
                                                     "test", log)
    assert gave_way == "offset target"
    assert 0.75 * 35.0 < offset <= 35.0 and sizing.area(pair) <= 3.0 and pj == 0.9
    assert any(loss.kind == "energy" and loss.energy_pj == 1.2 for loss in log)


def test_no_pair_that_meets_the_row_fails(devices, energy_of):
    with pytest.raises(DesignError, match="no candidate pair meets the offset row"):
        sizing.choose(devices, COEFFICIENTS, measured(pair=5.0), SETTINGS, BOUNDS, "test", [])


def test_pairs_too_high_for_the_area_row_lose(devices, energy_of):
    # 14 um wide and 280 um2 leave 20 um, 6 um after the periphery's 14 um
    bounds = dict(BOUNDS, area_um2=280.0)
    log = []
    with pytest.raises(DesignError):
        sizing.choose(devices, COEFFICIENTS, measured(), SETTINGS, bounds, "test", log)
    assert log[-1].kind == "height" and "left under the area row" in log[-1].reason


def test_candidates_fit_the_width_row(devices):
    found = sizing.candidates("pair", devices, 10.0)
    assert found and all(width <= 10.0 for _, width, _ in found)
    assert len(found) < len(sizing.candidates("pair", devices, 14.0))


# NETLISTS AND DECKS
def test_the_shift_sources_sit_on_every_finger_of_n1_and_p1(devices):
    text = sizing.cells_text(devices, shifts=True)
    assert sum(line.startswith("XN1_") and " QB_SHIFT " in line for line in text.splitlines()) == 4
    assert sum(line.startswith("XP1_") and " QB_SHIFT " in line for line in text.splitlines()) == 4
    assert not any(line.startswith(("XN2", "XP2")) and "QB_SHIFT" in line for line in text.splitlines())
    assert "Vshift QB_SHIFT QB {shift_n}" in text and "Vshift QB_SHIFT QB {shift_p}" in text
    assert "QB_SHIFT" not in sizing.cells_text(devices)


def test_a_shift_that_can_not_be_placed_fails(devices, monkeypatch):
    monkeypatch.setattr(sizing.netlist, "spice", lambda cell, *args: f".subckt {cell} A B\n.ends\n")
    with pytest.raises(DesignError, match="could not be placed"):
        sizing.cells_text(devices, shifts=True)


def test_the_searches_share_one_deck_and_print_their_own_names():
    body = sizing.offset_searches(SETTINGS, [("100p", 0, 0), ("500p", 0.02, 0)])
    assert body.count(".control") == 1 and body.count(".endc") == 1
    assert 'echo "offset_mv_1 = $&offset_mv"' in body and 'echo "offset_mv_2 = $&offset_mv"' in body
    assert "alterparam tedge = 5e-10" in body and "alterparam shift_n = 0.02" in body
    assert "{vdd*0.5+split/2}" in body


def test_the_read_deck_takes_the_bitline_capacitance():
    body = sizing.bench_body("read", sizing.Settings(0.25e-12, 0.5, 3.0), "500p")
    assert "Cbl NBL 0 250f" in body and "Cblb NBLB 0 250f" in body and ".param tedge=500p" in body


@pytest.mark.parametrize("text, value", [("0.3p", 0.3e-12), ("50u", 50e-6), ("3", 3.0), ("1.5meg", 1.5e6)])
def test_spice_numbers(text, value):
    assert sizing.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.3 pF", "abc", "1e"])
def test_a_garbled_number_fails(text):
    with pytest.raises(DesignError, match="is not a SPICE number"):
        sizing.parse_value(text)


# LIMITS AND THE COMMAND
def test_limits_come_from_the_configuration():
    assert sizing.limits(ROOT / "signoff" / "sa_cross.toml") == BOUNDS


def test_a_configuration_without_the_energy_row_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DesignError, match="lacks the row or bound"):
        sizing.limits(CASES / "study.toml")


@pytest.mark.parametrize("words, message", [
    (["--precharge", "1.5"], "is not a fraction of VDD"),
    (["--yield-sigma", "-3"], "must be positive"),
    (["--read-current", "0"], "must be positive"),
    (["--bitline-cap", "big"], "is not a SPICE number"),
])
def test_bad_settings_fail_cleanly(capsys, tmp_path, words, message):
    settings = {"--bitline-cap": "0.3p", "--precharge": "0.5", "--yield-sigma": "3", "--read-current": "50u"}
    settings.update(dict(zip(words[::2], words[1::2])))
    out = tmp_path / "sa_cross.toml"
    argv = ["size", "sa_cross", "--out", str(out), "--mismatch", str(ROOT / "design" / "mismatch.toml")]
    status = main(argv + [word for pair in settings.items() for word in pair])
    assert status != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


def a_result(devices, log=()):
    values = {(corner, edge): {"mean_mv": -0.5, "pair": 0.85, "load": 0.2}
              for corner in ("tt_025C_3v30", "ff_125C_3v63") for edge in sizing.EDGES}
    sense = {"tt_025C_3v30": {"bitline_ns": 0.63, "lag_ns": 0.18, "latch_ns": 0.81},
             "ff_125C_3v63": {"bitline_ns": 0.64, "lag_ns": 0.17, "latch_ns": 0.81001}}
    sweep = [foot_entry(devices["foot"], 1.2), foot_entry(Device(devices["foot"].model, 0.42, 0.5, 1), 1.1)]
    return {"devices": devices, "measured": values, "coefficients": COEFFICIENTS, "settings": SETTINGS,
            "bounds": BOUNDS, "offset_mv": 25.0, "energy_pj": 0.78, "gave_way": None, "log": list(log),
            "passes": [], "sweep": sweep, "sense": sense, "swing_mv": 100.0,
            "groups": {"slow": ["ss_125C_2v97"], "fast": ["ff_125C_3v63"], "hot": ["ff_125C_3v63"]},
            "rows": [("offset", "100p", ["tt_025C_3v30", "ff_125C_3v63"]),
                     ("offset_slow_sae", "500p", ["tt_025C_3v30", "ff_125C_3v63"])]}


def test_the_design_file_loads_and_holds_the_hand_tables(devices, tmp_path):
    result = a_result(devices)
    values = result["measured"]
    path = tmp_path / "sa_cross.toml"
    path.write_text(sizing.design_text(result, "birsa size sa_cross", "design/sa_cross.start.toml"))
    loaded = design.load(path, list(design.ROLES))
    assert loaded == devices
    data = read_toml(path, "design file")
    sigma = sizing.hand_sigma(devices, COEFFICIENTS, "tt_025C_3v30", values["tt_025C_3v30", "100p"])
    assert data["hand_sigma_mv"]["offset"]["tt_025C_3v30"] == round(sigma, 2)
    assert set(data["hand_sigma_mv"]) == {"offset", "offset_slow_sae"}
    assert data["hand_swing_6sigma_mv"]["ff_125C_3v63"] == round(0.5 + 6 * sigma, 2)
    assert path.read_text().startswith("# Generated by 'birsa size sa_cross'")
    # the slower corner sets the sense-enable delay, here by 0.01 ps
    assert data["sense_enable"]["delay_ns"] == 0.81 and "ff_125C_3v63" in path.read_text().split("delay_ns = 0.81")[1]
    assert data["sense_enable"]["hand_bitline_ns"] == 0.6
    assert [entry["delay_ns"] for entry in data["foot_sweep"]] == [1.2, 1.1]


def test_the_summary_lists_every_energy_loss_and_the_misses_of_the_last_pass(devices):
    pair, load = devices["pair"], devices["load"]
    log = [sizing.Loss("size/pass1", "energy", pair, load, 26.0, 1.11, "read energy over the row"),
           sizing.Loss("size/pass1", "target", pair, load, 27.0, None, "over the target"),
           sizing.Loss("size/pass2", "target", pair, load, 26.5, None, "over the target")]
    result = a_result(devices, log)
    lost = [line for line in sizing.summary(result).splitlines() if line.startswith("lost")]
    assert lost == [
        "lost in size/pass1: pair 4 x 1 / 0.5, load 4 x 0.7 / 0.5: 26.00 mV, 1.110 pJ, read energy over the row",
        "lost in size/pass2: pair 4 x 1 / 0.5, load 4 x 0.7 / 0.5: 26.50 mV, no energy run, over the target",
    ]


# FOOT
def foot_entry(foot, delay, glitch=0.6, energy=0.75, current=3.0):
    return {"foot": foot, "delay_ns": delay, "glitch_pct": glitch, "energy_pj": energy, "current_na": current}


def feet(devices, *sizes):
    return [Device(devices["foot"].model, width, length, 1) for width, length in sizes]


def test_the_faster_of_two_feet_wins_in_either_order(devices):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    # the larger foot is 10 % faster, so the smaller one is out of the window
    table = [foot_entry(small, 1.32), foot_entry(large, 1.2)]
    assert sizing.choose_foot(table, BOUNDS)["foot"] == large
    assert sizing.choose_foot(table[::-1], BOUNDS)["foot"] == large
    table = [foot_entry(small, 1.2), foot_entry(large, 1.32)]
    assert sizing.choose_foot(table, BOUNDS)["foot"] == small
    assert sizing.choose_foot(table[::-1], BOUNDS)["foot"] == small


def test_a_delay_just_past_the_window_loses_to_the_larger_foot(devices):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    assert sizing.choose_foot([foot_entry(small, 1.0501), foot_entry(large, 1.0)], BOUNDS)["foot"] == large
    assert sizing.choose_foot([foot_entry(small, 1.0499), foot_entry(large, 1.0)], BOUNDS)["foot"] == small


def test_a_foot_that_lets_dout_rise_does_not_count(devices):
    weak, small, large = feet(devices, (0.42, 1.0), (0.42, 0.5), (2.0, 0.5))
    table = [foot_entry(weak, 0.9, glitch=2.51), foot_entry(small, 1.0), foot_entry(large, 1.2)]
    assert sizing.choose_foot(table, BOUNDS)["foot"] == small
    table[0] = foot_entry(weak, 0.9, glitch=2.49)
    assert sizing.choose_foot(table, BOUNDS)["foot"] == weak


@pytest.mark.parametrize("row, value", [("energy", 1.001), ("current", 10.01), ("delay", 2.001)])
def test_a_foot_over_a_row_does_not_count(devices, row, value):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    failing = {"energy": foot_entry(small, 1.0, energy=value), "current": foot_entry(small, 1.0, current=value),
               "delay": foot_entry(small, value)}[row]
    assert sizing.choose_foot([failing, foot_entry(large, 1.9)], BOUNDS)["foot"] == large
    with pytest.raises(DesignError, match="no foot of the sweep"):
        sizing.choose_foot([failing], BOUNDS)


def test_the_sweep_takes_the_worst_corner_of_each_group(devices):
    foot, = feet(devices, (0.42, 0.5))
    groups = {"slow": ["a", "b"], "fast": ["c"], "hot": ["b", "c"]}
    keys = [(foot, "read", "a"), (foot, "read", "b"), (foot, "read", "c"), (foot, "idle", "b"), (foot, "idle", "c")]
    results = [{"delay_ns": 1.3, "energy_pj": 0.4, "glitch_pct": 0.5}, {"delay_ns": 1.1, "energy_pj": 0.5, "glitch_pct": 0.7},
               {"delay_ns": 0.6, "energy_pj": 0.8, "glitch_pct": 0.6}, {"current_na": 0.5}, {"current_na": 3.0}]
    entry, = sizing.sweep_table([foot], keys, results, groups)
    assert (entry["delay_ns"], entry["glitch_pct"], entry["energy_pj"], entry["current_na"]) == (1.3, 0.7, 0.8, 3.0)
    results[0], results[1] = results[1], results[0]
    entry, = sizing.sweep_table([foot], keys, results, groups)
    assert entry["delay_ns"] == 1.3


@pytest.mark.parametrize("broken", [{"energy_pj": 0.5, "glitch_pct": 0.5}, {"delay_ns": -1.0, "energy_pj": 0.5, "glitch_pct": 0.5}])
def test_a_garbled_sweep_run_fails(devices, broken):
    foot, = feet(devices, (0.42, 0.5))
    groups = {"slow": ["a"], "fast": ["a"], "hot": ["a"]}
    keys = [(foot, "read", "a"), (foot, "idle", "a")]
    with pytest.raises(DesignError, match="foot sweep"):
        sizing.sweep_table([foot], keys, [broken, {"current_na": 1.0}], groups)


def test_a_run_that_prints_garbage_fails_the_sweep(devices, monkeypatch, tmp_path):
    # an ngspice log whose delay can't be read stops the sweep with the deck's path
    def garbled(runs, *args, **kwargs):
        return [spice.read_figures("delay_ns = failed\n", run.figures, tmp_path / run.name / "run.sp") for run in runs]

    monkeypatch.setattr(sizing.spice, "simulate_all", garbled)
    groups = {"slow": ["ss_125C_2v97"], "fast": ["ff_125C_3v63"], "hot": ["ff_125C_3v63"]}
    with pytest.raises(DesignError, match="delay_ns = failed can't be read"):
        sizing.foot_sweep(devices, SETTINGS, groups, "test")


def test_corner_groups_of_the_locked_corners():
    groups = sizing.corner_groups(["tt_025C_3v30", "ss_125C_2v97", "ss_n40C_2v97", "ff_n40C_3v63", "ff_125C_3v63"])
    assert groups == {"slow": ["ss_125C_2v97", "ss_n40C_2v97"], "fast": ["ff_n40C_3v63", "ff_125C_3v63"],
                      "hot": ["ss_125C_2v97", "ff_125C_3v63"]}
    with pytest.raises(DesignError, match="no slow corner"):
        sizing.corner_groups(["tt_025C_3v30", "ff_125C_3v63"])


# SENSE-ENABLE DELAY
def test_a_swing_that_is_never_reached_gives_no_delay(devices):
    # the failed measure is an ngspice error line, so the run stops with the deck's path
    with pytest.raises(DesignError, match=r"test_never/ramp_tt_025C_3v30/run.sp: ngspice error: .*t_bitline"):
        sizing.sense_delays(devices, SETTINGS, 3000.0, ["tt_025C_3v30"], "test_never")


def test_the_sense_enable_delay_is_the_bitline_time_and_the_lag(devices):
    found = sizing.sense_delays(devices, SETTINGS, 100.0, ["tt_025C_3v30"], "test_sense")["tt_025C_3v30"]
    assert found["latch_ns"] == pytest.approx(found["bitline_ns"] + found["lag_ns"], abs=1e-3)
    # C dV / I is 0.6 ns; the bitline also charges the latch node and device capacitance
    assert 0.6 < found["bitline_ns"] < 0.7
    assert sizing.hand_bitline_ns(SETTINGS, 100.0) == pytest.approx(0.6)


# OFFSET ROWS
def test_offset_rows_give_their_edge_and_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = sizing.offset_rows(CASES / "sizing_rows.toml")
    assert rows == [("offset", "100p", ["tt_025C_3v30", "ss_125C_2v97", "ff_n40C_3v63"]),
                    ("offset_slow", "500p", ["tt_025C_3v30"])]
    assert sizing.conditions(rows) == [("tt_025C_3v30", "100p"), ("ss_125C_2v97", "100p"), ("ff_n40C_3v63", "100p"),
                                       ("tt_025C_3v30", "500p")]


@pytest.mark.parametrize("case, message", [("sizing_rows_two_edges.toml", "more than one SAE edge"),
                                           ("bench_corners.toml", "no 3-sigma row of offset.offset_mv")])
def test_offset_rows_that_can_not_be_sized_fail(monkeypatch, case, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DesignError, match=message):
        sizing.offset_rows(CASES / case)
