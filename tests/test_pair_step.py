import math

import pytest

from birsa import design, netlist
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.sizing import offset, pairs, rows, settings as sizing_settings
from conftest import CASES

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
COEFFICIENTS = {"n": {"all": 11.6}, "p": {"all": 17.0}}
BOUNDS = {"offset_mv": 35.0, "energy_pj": 1.0, "area_um2": 500.0, "width_um": 14.0, "delay_ns": 2.0,
          "current_na": 10.0, "glitch_pct": 10.0}
SETTINGS = sizing_settings.Settings(0.3e-12, 0.5, 3.0)
CONDITIONS = [("tt_025C_3v30", "100p"), ("ss_125C_2v97", "100p")]
SLOW = ("read", "ss_125C_2v97", "100p")
DELAY = rows.Check("delay", "read", "delay_ns", 1.5, 2.0, (SLOW[1:],), "ns")

# Four candidates of each pair cell, each 5 um high: an input pair of
# 0.84 um2 or 2.0 um2 a device, a load of 0.84, 1.4 or 4.0 um2
PAIR_SMALL, PAIR_WIDE = Device(NMOS, 0.42, 0.5, 4), Device(NMOS, 1.0, 0.5, 4)
LOAD_SMALL, LOAD_MIDDLE, LOAD_LARGE = Device(PMOS, 0.42, 0.5, 4), Device(PMOS, 0.7, 0.5, 4), Device(PMOS, 1.0, 1.0, 4)
CANDIDATES = {"pair": [PAIR_SMALL, PAIR_WIDE], "load": [LOAD_SMALL, LOAD_MIDDLE, LOAD_LARGE]}


@pytest.fixture
def devices():
    return design.load(CASES / "sizing_start.toml", netlist.roles("sa_cross"))


@pytest.fixture
def hand(monkeypatch):
    """The pair step on the four hand candidates, in the order given."""
    def candidates(role, devices, width_limit, amplifier="sa_cross"):
        return [(device, 10.0, 5.0) for device in CANDIDATES[role]]
    monkeypatch.setattr(pairs, "candidates", candidates)


def sensitivity(pair=0.6, load=0.45, mean=0.0):
    return {condition: {"mean_mv": mean, "pair": pair, "load": load} for condition in CONDITIONS}


def energy_of(per_pair, per_load):
    """Read energy that grows with the gate area of each pair at its own rate, in pJ per um2."""
    return lambda designs: [per_pair * pairs.area(item["pair"]) + per_load * pairs.area(item["load"]) for item in designs]


def feasible(devices, values=None, height=21.7, log=None):
    return pairs.feasible(devices, COEFFICIENTS, values or sensitivity(), SETTINGS, BOUNDS, height, CONDITIONS, "test",
                          [] if log is None else log)


# OPTIONS AND THEIR ENERGY, WORKED BY HAND
# With sensitivities 0.6 and 0.45 and no mean, 3 sigma of each option is:
#   small pair (0.6 x 11.6 / sqrt(0.84) = 7.59 mV) with the small load (0.45 x 17 / sqrt(0.84) = 8.35 mV): 33.85 mV
#   small pair with the middle load (6.47 mV): 29.92 mV; with the large load (3.83 mV): 25.51 mV
#   wide pair (4.92 mV) with the small load: 29.07 mV; with the middle load: 24.38 mV; with the large load: 18.8 mV
# so the target of 26.25 mV leaves small pair + large load and wide pair +
# middle load; wide pair + large load is larger than wide pair + middle load.
def test_the_options_hold_the_target_and_none_is_larger_than_another(devices, hand):
    options, gave_way = feasible(devices)
    found = {(pair, load): value for pair, load, value in options}
    assert gave_way is None and set(found) == {(PAIR_SMALL, LOAD_LARGE), (PAIR_WIDE, LOAD_MIDDLE)}
    assert found[PAIR_SMALL, LOAD_LARGE] == pytest.approx(25.51, abs=0.01)
    assert found[PAIR_WIDE, LOAD_MIDDLE] == pytest.approx(24.38, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_wider_input_pair_with_a_smaller_load_wins_on_energy(devices, hand, monkeypatch, reverse):
    # 0.1 pJ/um2 on the input pair and 0.2 on the load: small pair + large
    # load draws 0.084 + 0.8 = 0.884 pJ, wide pair + middle load 0.2 + 0.28 = 0.48 pJ
    if reverse:
        monkeypatch.setitem(CANDIDATES, "pair", CANDIDATES["pair"][::-1])
        monkeypatch.setitem(CANDIDATES, "load", CANDIDATES["load"][::-1])
    options = pairs.ranked(devices, feasible(devices)[0], energy_of(0.1, 0.2))
    assert [(pair, load) for pair, load, _, _ in options] == [(PAIR_WIDE, LOAD_MIDDLE), (PAIR_SMALL, LOAD_LARGE)]
    assert [value for *_, value in options] == pytest.approx([0.48, 0.884])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_wider_input_pair_with_a_smaller_load_loses_on_energy(devices, hand, monkeypatch, reverse):
    # 0.5 pJ/um2 on the input pair and 0.05 on the load: small pair + large
    # load draws 0.42 + 0.2 = 0.62 pJ, wide pair + middle load 1.0 + 0.07 = 1.07 pJ
    if reverse:
        monkeypatch.setitem(CANDIDATES, "pair", CANDIDATES["pair"][::-1])
    options = pairs.ranked(devices, feasible(devices)[0], energy_of(0.5, 0.05))
    assert [(pair, load) for pair, load, _, _ in options] == [(PAIR_SMALL, LOAD_LARGE), (PAIR_WIDE, LOAD_MIDDLE)]
    assert [value for *_, value in options] == pytest.approx([0.62, 1.07])


@pytest.mark.parametrize("wide_energy, first", [(1.0099, (PAIR_WIDE, LOAD_MIDDLE)), (1.0101, (PAIR_SMALL, LOAD_LARGE))])
def test_energies_within_a_percent_go_to_the_smaller_gate_area(devices, hand, wide_energy, first):
    # gate area together: 2.0 + 1.4 = 3.4 um2 for the wide pair, 0.84 + 4.0 = 4.84 um2 for the small one
    def energy(designs):
        return [wide_energy if item["pair"] == PAIR_WIDE else 1.0 for item in designs]
    assert pairs.ranked(devices, feasible(devices)[0], energy)[0][:2] == first


def test_the_target_gives_way_when_only_the_row_holds(devices, hand):
    # a mean of 7.6 mV puts every option over 26.25 mV, the least being wide
    # pair + large load at 7.6 + 18.70 = 26.30 mV; 7.5 mV leaves that one within
    log = []
    options, gave_way = feasible(devices, sensitivity(mean=7.6), log=log)
    assert gave_way == "offset target"
    assert {(pair, load) for pair, load, _ in options} == {(PAIR_SMALL, LOAD_LARGE), (PAIR_WIDE, LOAD_MIDDLE)}
    assert log[-1].kind == "target" and log[-1].offset_mv == pytest.approx(26.30, abs=0.01)
    assert feasible(devices, sensitivity(mean=7.5))[1] is None


def test_the_row_gives_way_to_the_least_offset_when_none_holds_it(devices, hand):
    # with a mean of 16.31 mV, wide pair + large load gives 35.01 mV, just past the row
    log = []
    options, gave_way = feasible(devices, sensitivity(mean=16.31), log=log)
    assert gave_way == "offset row" and [option[:2] for option in options] == [(PAIR_WIDE, LOAD_LARGE)]
    assert options[0][2] == pytest.approx(35.01, abs=0.005)
    assert log[-1].kind == "row" and "over the 35 mV row" in log[-1].reason
    # just inside the row at 16.29 mV
    assert feasible(devices, sensitivity(mean=16.29))[1] == "offset target"


def test_options_too_high_for_the_area_row_are_named(devices, hand, monkeypatch):
    def candidates(role, devices, width_limit, amplifier="sa_cross"):
        return [(device, 10.0, 12.0 if device in (LOAD_MIDDLE, LOAD_LARGE) else 5.0) for device in CANDIDATES[role]]
    monkeypatch.setattr(pairs, "candidates", candidates)
    log = []
    # 5 + 12 = 17 um is over the 16.9 um left, so only the small load fits,
    # with which no input pair holds the target (29.07 and 33.85 mV)
    options, gave_way = feasible(devices, height=16.9, log=log)
    assert gave_way == "offset target" and [option[:2] for option in options] == [(PAIR_SMALL, LOAD_SMALL)]
    assert any(loss.kind == "height" and "4 pairs and loads within 35.00 mV are over the 16.90 um left" in loss.reason
               for loss in log)
    assert feasible(devices, height=17.0)[1] is None


def test_no_option_that_fits_fails(devices, hand):
    with pytest.raises(DesignError, match="no candidate pair and load fit the 9.00 um left under the area row"):
        feasible(devices, height=9.0)


# THE STEP, ON STUB RUNS
class Stub:
    """Energy, full reads and sensitivities of made-up figures, counted."""

    def __init__(self, monkeypatch, energy, delays=None, measured=None, rule=None):
        self.energy, self.delays, self.measured, self.rule = energy, delays or {}, measured or {}, rule
        self.judged, self.measures = [], 0
        monkeypatch.setattr(pairs, "sensitivities", self.sensitivities)

    def judge(self, devices):
        self.judged.append((devices["pair"], devices["load"]))
        delay = self.delays.get((devices["pair"], devices["load"]), 1.0)
        return rows.Evaluation(devices, {SLOW: {"delay_ns": delay}})

    def sensitivities(self, devices, settings, tag, needed, wiring=None, circuit="sa_cross"):
        self.measures += 1
        if self.rule:
            return self.rule(devices)
        return self.measured.get((devices["pair"], devices["load"]), sensitivity())

    def step(self, log=None):
        self.said = []
        return pairs.PairStep(COEFFICIENTS, SETTINGS, BOUNDS, CONDITIONS, 21.7, [DELAY], self.energy, self.judge,
                              [] if log is None else log, [], "build/birsa/size/test", report=self.said.append)


def test_a_start_that_holds_the_target_is_left_for_less_energy(devices, hand, monkeypatch):
    # the start, small pair + large load, holds 25.51 mV at 0.884 pJ; the
    # wide pair with the middle load draws 0.48 pJ and keeps the delay row
    stub = Stub(monkeypatch, energy_of(0.1, 0.2))
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_LARGE)
    chosen, _, settled, gave_way = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert (chosen["pair"], chosen["load"]) == (PAIR_WIDE, LOAD_MIDDLE) and gave_way is None
    assert settled == pytest.approx(24.38, abs=0.01)
    assert stub.said == [
        "pairs1: the start's pairs hold 25.51 mV against the 26.25 mV target at 0.884 pJ; "
        "2 pairs and loads within the target, 1 of less energy",
        "pairs1: pair 4 x 1 / 0.5, load 4 x 0.7 / 0.5, 24.38 mV, 0.480 pJ against the start's 0.884 pJ"]
    # the load shrank below the start's
    assert pairs.area(chosen["load"]) < pairs.area(start["load"])


def test_a_start_that_holds_the_target_is_kept_where_no_option_draws_less(devices, hand, monkeypatch):
    stub = Stub(monkeypatch, energy_of(0.5, 0.05))
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_LARGE)
    chosen, measured, settled, _ = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert chosen == start and stub.measures == 0 and settled == pytest.approx(25.51, abs=0.01)


@pytest.mark.parametrize("delay, kept", [(2.001, True), (1.999, False)])
def test_a_cheaper_option_that_loses_a_row_of_the_start_is_refused(devices, hand, monkeypatch, delay, kept):
    stub = Stub(monkeypatch, energy_of(0.1, 0.2), delays={(PAIR_WIDE, LOAD_MIDDLE): delay})
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_LARGE)
    log = []
    chosen, _, _, _ = pairs.size_pairs(stub.step(log), start, sensitivity(), CONDITIONS, "pairs1")
    assert (chosen == start) is kept
    assert any(loss.kind == "rows" and "misses delay" in loss.reason for loss in log) is kept


def test_a_row_that_the_start_misses_may_stay_missed(devices, hand, monkeypatch):
    stub = Stub(monkeypatch, energy_of(0.1, 0.2), delays={(PAIR_SMALL, LOAD_LARGE): 2.5, (PAIR_WIDE, LOAD_MIDDLE): 2.2})
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_LARGE)
    chosen, *_ = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert chosen["pair"] == PAIR_WIDE


@pytest.mark.parametrize("pair_sensitivity, kept", [(0.72, True), (0.71, False)])
def test_a_cheaper_option_over_the_target_once_measured_is_refused(devices, hand, monkeypatch, pair_sensitivity, kept):
    # measured again, the wide pair's sensitivity of 0.72 gives 26.27 mV, and 0.71 gives 26.10 mV
    measured = {(PAIR_WIDE, LOAD_MIDDLE): sensitivity(pair=pair_sensitivity)}
    stub = Stub(monkeypatch, energy_of(0.1, 0.2), measured=measured)
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_LARGE)
    chosen, _, settled, _ = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert (chosen == start) is kept
    assert settled == pytest.approx(25.51 if kept else 26.10, abs=0.01)


def test_a_start_over_the_target_takes_the_least_energy_that_reads(devices, hand, monkeypatch):
    # the start, small pair + small load, is 33.85 mV over the target; the
    # option of least energy does not read a one at the slow corner
    stub = Stub(monkeypatch, energy_of(0.1, 0.2), delays={(PAIR_WIDE, LOAD_MIDDLE): None})
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_SMALL)
    chosen, _, settled, gave_way = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert (chosen["pair"], chosen["load"]) == (PAIR_SMALL, LOAD_LARGE) and gave_way is None
    assert stub.judged == [(PAIR_WIDE, LOAD_MIDDLE), (PAIR_SMALL, LOAD_LARGE)]


def test_a_choice_that_never_settles_names_the_best_and_the_runs(devices, hand, monkeypatch):
    # every option, measured on itself, comes out at 26.30 mV, just past the target, and its nominal
    # offset then lets a smaller option in:
    #   pass 1: both options of the table above are measured, and wide pair + middle load draws less
    #   pass 2, with its mean of 26.30 - 24.38 mV: wide pair + large load (18.70 mV), and small pair +
    #   huge load (23.37 mV), both measured
    #   pass 3, with a mean of 26.30 - 18.70 mV: wide pair + the huge load of 8 x 2 / 1.2 um (15.67 mV)
    huge = Device(PMOS, 2.0, 1.2, 8)
    monkeypatch.setitem(CANDIDATES, "load", CANDIDATES["load"] + [huge])

    def rule(devices):
        spread = offset.worst_offset(devices, COEFFICIENTS, sensitivity(), 3.0, CONDITIONS)
        return sensitivity(mean=26.30 - spread)

    stub = Stub(monkeypatch, energy_of(0.1, 0.2), rule=rule)
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_SMALL)
    with pytest.raises(DesignError) as error:
        pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    message = str(error.value)
    assert "did not settle in 3 passes" in message and "against the 26.25 mV target" in message
    assert "the best, pair 4 x 1 / 0.5 and load 4 x 0.7 / 0.5, holds 26.30 mV" in message
    assert "build/birsa/size/test/pairs1" in message
    assert stub.measures == 5


def test_an_option_is_measured_before_it_is_taken(devices, hand, monkeypatch):
    # wide pair + middle load draws least but measures 26.27 mV on itself,
    # small pair + large load holds the target on its own sensitivities
    measured = {(PAIR_WIDE, LOAD_MIDDLE): sensitivity(pair=0.72)}
    stub = Stub(monkeypatch, energy_of(0.1, 0.2), measured=measured)
    start = dict(devices, pair=PAIR_SMALL, load=LOAD_SMALL)
    chosen, _, settled, gave_way = pairs.size_pairs(stub.step(), start, sensitivity(), CONDITIONS, "pairs1")
    assert (chosen["pair"], chosen["load"]) == (PAIR_SMALL, LOAD_LARGE) and gave_way is None
    assert settled == pytest.approx(25.51, abs=0.01) and stub.measures == 2
