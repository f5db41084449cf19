import math

import pytest

from birsa import design, netlist, wiring
from birsa.design import Device
from birsa.design_error import DesignError
from birsa.sizing import report, roles, rows, step
from birsa.sizing.settings import Settings
from birsa.toml_file import read_toml
from conftest import CASES, ROOT

START = CASES / "sizing_start.toml"
COEFFICIENTS = {"n": {"all": 11.6}, "p": {"all": 17.0}}


@pytest.fixture
def devices():
    return design.load(START, netlist.roles("sa_cross"))


@pytest.fixture
def found(monkeypatch):
    monkeypatch.chdir(ROOT)
    return rows.checks(CASES / "sizing_checks.toml")


def evaluation(devices, found, delay=1.0, kickback=10.0, glitch=1.0, current=1.0, energy=(0.8, 0.8), sae=(0.1, 0.1),
               at=None):
    """A candidate's nominal figures at every condition of the checks; at overrides one condition."""
    figures = {}
    for corner, tedge in rows.read_conditions(found):
        figures["read", corner, tedge] = {"delay_ns": delay, "kickback_mv": kickback, "glitch_pct": glitch,
                                          "energy_pj": 0.5, "sae_pj": 0.05}
    for edge, pj, sae_pj in zip(("100p", "500p"), energy, sae):
        figures["read", "ff_125C_3v63", edge].update(energy_pj=pj, sae_pj=sae_pj)
    for corner in rows.idle_corners(found):
        figures["idle", corner, None] = {"current_na": current}
    for key, values in (at or {}).items():
        figures[key] = dict(figures[key], **values)
    return rows.Evaluation(devices, figures)


def feet(devices, *sizes):
    return [dict(devices, foot=Device(devices["foot"].model, width, length, 1)) for width, length in sizes]


# CHECKS OF THE CONFIGURATION
def test_every_row_of_the_read_and_idle_benches_but_the_energy_is_a_check(found):
    assert [(check.row, check.figure, check.limit, check.conditions) for check in found] == [
        ("delay", "delay_ns", 1.5, (("ss_125C_2v97", "100p"), ("tt_025C_3v30", "100p"))),
        ("delay_slow_sae", "delay_ns", 1.5, (("ss_125C_2v97", "500p"),)),
        ("kickback", "kickback_mv", 15.0, (("ff_n40C_3v63", "100p"),)),
        ("disabled_current", "current_na", 7.5, (("ff_125C_3v63", None),)),
    ]
    assert rows.read_conditions(found) == [("ss_125C_2v97", "100p"), ("tt_025C_3v30", "100p"), ("ss_125C_2v97", "500p"),
                                           ("ff_n40C_3v63", "100p"), ("ff_125C_3v63", "100p"), ("ff_125C_3v63", "500p")]
    assert rows.idle_corners(found) == ["ff_125C_3v63"]


@pytest.mark.parametrize("case, message", [("sizing_checks_two_sided.toml", "is not an upper bound"),
                                           ("sizing_checks_no_delay.toml", "no row of read.delay_ns"),
                                           ("bench_corners.toml", "no row of read.delay_ns")])
def test_a_configuration_that_can_not_be_judged_fails(monkeypatch, case, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DesignError, match=message):
        rows.checks(CASES / case)


# FIGURES OF ONE CANDIDATE
def test_the_worst_corner_of_a_row_in_either_order(devices, found):
    delay = found[0]
    for first, second in ((1.2, 1.6), (1.6, 1.2)):
        item = evaluation(devices, found, at={("read", "ss_125C_2v97", "100p"): {"delay_ns": first},
                                              ("read", "tt_025C_3v30", "100p"): {"delay_ns": second}})
        assert item.worst(delay) == 1.6


def test_a_read_without_a_delay_is_infinitely_late(devices, found):
    item = evaluation(devices, found, at={("read", "tt_025C_3v30", "100p"): {"delay_ns": None}})
    assert item.worst(found[0]) == math.inf and item.excess(found[0]) == math.inf


def test_the_energy_counts_the_sae_charge_at_the_larger_edge(devices, found):
    assert evaluation(devices, found, energy=(0.8, 0.7), sae=(0.1, 0.3)).objective() == pytest.approx(1.0)
    assert evaluation(devices, found, energy=(0.7, 0.8), sae=(0.3, 0.1)).objective() == pytest.approx(1.0)
    assert evaluation(devices, found, energy=(0.9, 0.7), sae=(0.1, 0.1)).objective() == pytest.approx(1.0)


# CHOICE
def test_the_least_energy_wins_in_either_order(devices, found):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    cheap, dear = evaluation(large, found, energy=(0.7, 0.7)), evaluation(small, found, energy=(0.8, 0.8))
    assert rows.choose([cheap, dear], found)[0] is cheap
    assert rows.choose([dear, cheap], found)[0] is cheap


@pytest.mark.parametrize("row, past, inside", [("kickback", 15.01, 14.99), ("delay", 1.501, 1.499),
                                               ("current", 7.51, 7.49)])
def test_a_figure_just_past_its_limit_loses(devices, found, row, past, inside):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    dear = evaluation(large, found, energy=(0.9, 0.9))
    for value, winner in ((past, dear.devices), (inside, small)):
        cheap = evaluation(small, found, **{row: value})
        chosen, gave_way = rows.choose([cheap, dear], found)
        assert chosen.devices is winner and gave_way == []


def test_a_row_that_no_candidate_meets_keeps_those_near_its_best(devices, found):
    fast, near, slow = feet(devices, (2.0, 0.5), (1.0, 0.5), (0.42, 0.5))
    candidates = [evaluation(fast, found, delay=2.0, energy=(0.9, 0.9)),
                  evaluation(near, found, delay=2.099, energy=(0.8, 0.8)),
                  evaluation(slow, found, delay=2.101, energy=(0.7, 0.7))]
    chosen, gave_way = rows.choose(candidates, found)
    assert chosen.devices is near and gave_way == ["delay", "delay_slow_sae"]
    assert rows.choose(candidates[::-1], found)[0].devices is near


def test_the_best_figure_of_a_row_that_gives_way_is_taken_among_legal_candidates(devices, found):
    # the fastest foot misses the kickback row, so the window is set by the next one
    fastest, fast, slow = feet(devices, (3.0, 0.5), (2.0, 0.5), (0.42, 0.5))
    candidates = [evaluation(fastest, found, delay=1.6, kickback=16.0, energy=(0.6, 0.6)),
                  evaluation(fast, found, delay=2.0, energy=(0.9, 0.9)),
                  evaluation(slow, found, delay=2.08, energy=(0.8, 0.8))]
    assert rows.choose(candidates, found)[0].devices is slow


def test_energies_within_a_percent_go_to_the_smaller_device(devices, found):
    small, large = feet(devices, (0.42, 0.5), (2.0, 0.5))
    for small_energy, winner in ((0.7079, small), (0.7081, large)):
        candidates = [evaluation(large, found, energy=(0.7, 0.7)), evaluation(small, found, energy=(small_energy, 0.7))]
        chosen, _ = rows.choose(candidates, found, roles=["foot"])
        assert chosen.devices is winner
        assert rows.choose(candidates[::-1], found, roles=["foot"])[0].devices is winner


def test_rows_that_no_candidate_meets_together_give_way_in_the_configurations_order(devices, found):
    # each candidate meets a row that the other misses, so the first row gives way
    first, second = feet(devices, (0.42, 0.5), (2.0, 0.5))
    candidates = [evaluation(first, found, kickback=16.0, current=7.0), evaluation(second, found, kickback=14.0, current=9.0)]
    for order in (candidates, candidates[::-1]):
        chosen, unmet = rows.choose(order, found)
        assert chosen.devices is first and unmet == ["kickback"]


def test_a_row_that_one_candidate_meets_at_the_cost_of_another_gives_way(devices, found):
    # only the widest output stage meets the slow corner's delay, and it misses
    # the kickback row, which the two others meet
    narrow, middle, wide = feet(devices, (0.42, 0.5), (1.0, 0.5), (3.0, 0.5))
    slow = ("read", "ss_125C_2v97", "100p")
    candidates = [evaluation(narrow, found, delay=1.4, energy=(0.6, 0.6), at={slow: {"delay_ns": 2.4}}),
                  evaluation(middle, found, delay=1.4, energy=(0.7, 0.7), at={slow: {"delay_ns": 2.0}}),
                  evaluation(wide, found, delay=1.4, kickback=16.0, energy=(0.8, 0.8), at={slow: {"delay_ns": 1.45}})]
    chosen, unmet = rows.choose(candidates, found)
    assert chosen.devices is middle and unmet == ["delay"]


def test_no_candidate_fails(found):
    with pytest.raises(DesignError, match="no candidate"):
        rows.choose([], found)


# ROLES
class Stub:
    """Sweeps on made-up figures: energy grows with every width, the foot's delay falls with its width."""

    def __init__(self, found):
        self.found, self.runs = found, 0

    def sweep(self, role, devices):
        trials = [dict(devices, **{role: size}) for size in roles.candidates(role, devices[role])]
        self.runs += len(trials)
        items = [evaluation(trial, self.found, delay=1.0 / trial["foot"].finger_width,
                            energy=(sum(device.width for device in trial.values()),) * 2) for trial in trials]
        chosen, gave_way = rows.choose(items, self.found, roles=[role])
        return chosen, gave_way, items


def test_each_role_takes_the_least_energy_that_meets_the_rows(devices, found):
    log, said = [], []
    sized, sweeps = roles.size_roles(Stub(found), devices, ["head", "foot"], log, said.append)
    # a foot delay of 1 / W must stay within 1.5 ns, so the narrowest foot that meets it is 0.7 um;
    # nothing holds the head, so it takes the narrowest candidate
    assert sized["foot"].finger_width == 0.7 and sized["head"].finger_width == 0.42
    assert [entry["role"] for entry in log] == ["foot", "head", "foot", "head"] and set(sweeps) == {"foot", "head"}
    # one line of progress a role
    assert len(said) == 4 and said[0].startswith("roles, round 1, foot: 30 sizes tried, 0.7 / 0.5 um kept")


@pytest.mark.parametrize("sized, message", [(["pair"], "can't size role pair"), (["nor_p"], "has no role nor_p")])
def test_a_role_that_can_not_be_swept_fails(devices, found, sized, message):
    with pytest.raises(DesignError, match=message):
        roles.size_roles(Stub(found), devices, sized, [])


def test_candidates_keep_the_finger_count(devices):
    two = Device(devices["foot"].model, 0.42, 1.0, 2)
    found = roles.candidates("foot", two)
    assert two in found and {device.fingers for device in found} == {2}


def test_candidates_hold_the_present_size(devices):
    odd = Device(devices["head"].model, 2.5, 0.5, 1)
    assert odd in roles.candidates("head", odd) and odd not in roles.candidates("head", devices["head"])
    with pytest.raises(DesignError, match="no candidate sizes for role pair"):
        roles.candidates("pair", devices["pair"])


# STEP
@pytest.mark.parametrize("case, circuit, message", [
    ("sizing_start_no_list.toml", "sa_cross", "has no list sized"),
    ("sizing_start_pair_only.toml", "sa_cross", "both pairs or neither"),
    ("sizing_start_nor.toml", "sa_cross", "which circuit sa_cross does not hold"),
    ("missing.toml", "sa_cross", "not found"),
])
def test_a_start_file_that_can_not_be_sized_fails(case, circuit, message):
    with pytest.raises(DesignError, match=message):
        step.sized_roles(CASES / case, circuit)


def test_the_start_files_name_roles_of_their_circuit():
    assert "output_p" in step.sized_roles(ROOT / "design" / "sa_cross.start.toml", "short_enable")
    assert "nor_p" in step.sized_roles(ROOT / "design" / "variants" / "nor_output.start.toml", "nor_output")


def test_offset_conditions_whose_read_is_late_are_set_aside(devices, found):
    needed = [("ss_125C_2v97", "100p"), ("ss_125C_2v97", "500p"), ("tt_025C_3v30", "100p"), ("sf_n40C_3v63", "100p")]
    item = evaluation(devices, found, at={("read", "ss_125C_2v97", "100p"): {"delay_ns": 2.001},
                                          ("read", "ss_125C_2v97", "500p"): {"delay_ns": None},
                                          ("read", "tt_025C_3v30", "100p"): {"delay_ns": 1.999}})
    measured = {condition: {"mean_mv": 0.0, "pair": 0.7, "load": 0.4} for condition in needed}
    kept, set_aside = step.resolved(item, needed, 2.0, measured)
    assert set_aside == needed[:2] and kept == needed[2:]
    with pytest.raises(DesignError, match="misses the delay row at every condition"):
        step.resolved(item, needed[:2], 2.0, measured)


def test_an_offset_condition_without_a_decision_is_set_aside(devices, found):
    needed = [("tt_025C_3v30", "100p"), ("sf_n40C_3v63", "100p")]
    measured = {needed[0]: None, needed[1]: {"mean_mv": 0.0, "pair": 0.7, "load": 0.4}}
    assert step.resolved(evaluation(devices, found), needed, 2.0, measured) == (needed[1:], needed[:1])


# DESIGN FILE
def a_result(devices, found):
    values = {(corner, edge): {"mean_mv": -0.5, "pair": 0.85, "load": 0.2}
              for corner in ("tt_025C_3v30", "ff_125C_3v63") for edge in ("100p", "500p")}
    sense = {"tt_025C_3v30": {"bitline_ns": 0.63, "lag_ns": 0.18, "latch_ns": 0.81},
             "ff_125C_3v63": {"bitline_ns": 0.64, "lag_ns": 0.17, "latch_ns": 0.81001}}
    slow = dict(devices, foot=Device(devices["foot"].model, 0.42, 0.5, 1))
    final = evaluation(devices, found, delay=1.7, energy=(0.9, 0.95), sae=(0.12, 0.13))
    return {"devices": devices, "circuit": "sa_cross", "sized": ["foot"], "measured": values,
            "coefficients": COEFFICIENTS, "settings": Settings(0.3e-12, 0.5, 3.0), "offset_mv": 25.0,
            "kept": [condition for condition in values if condition != ("ff_125C_3v63", "500p")],
            "set_aside": [("ff_125C_3v63", "500p")], "gave_way": None, "log": [], "passes": [],
            "role_log": [{"pass": 1, "role": "foot", "from": slow["foot"], "to": devices["foot"], "gave_way": ["delay"],
                          "energy_pj": 1.08}],
            "sweeps": {"foot": [final, evaluation(slow, found, delay=None, energy=(0.8, 0.8))]},
            "evaluation": final, "checks": found, "energy_checks": rows.energy_checks(CASES / "sizing_checks.toml"),
            "wiring": wiring.load(CASES / "energy_wiring.toml"),
            "bounds": {"offset_mv": 35.0, "delay_ns": 2.0, "energy_pj": 1.0}, "height_left": 14.3, "swing_mv": 100.0, "sense": sense,
            "runs": 2, "rows": [("offset", "100p", ["tt_025C_3v30", "ff_125C_3v63"]),
                                ("offset_slow_sae", "500p", ["tt_025C_3v30", "ff_125C_3v63"])]}


def test_the_design_file_loads_and_holds_its_tables(devices, found, tmp_path):
    result = a_result(devices, found)
    path = tmp_path / "sa_cross.toml"
    path.write_text(report.design_text(result, "birsa size sa_cross", "design/sa_cross.start.toml"))
    assert design.load(path, netlist.roles("sa_cross")) == devices
    data = read_toml(path, "design file")
    assert data["sized"] == ["foot"] and data["circuit"] == "sa_cross"
    assert data["sizing"]["read_energy_500ps_pj"] == 0.95 and data["sizing"]["sae_energy_500ps_pj"] == 0.13
    assert data["rows"]["delay"] == {"worst": 1.7, "limit": 1.5}
    assert data["sizing"]["unmet_rows"] == [
        "offset_slow_sae at ff_125C_3v63 500 ps: not judged, as the read misses the delay row there or the search "
        "finds no decision (limit 35 mV, 1 of 2 conditions)"]
    assert data["sizing"]["unmet_aims"] == [
        "delay 1.7 at ss_125C_2v97 100 ps (aim 1.5, 25 % under the 2 row, 2 of 2 conditions)",
        "delay_slow_sae 1.7 at ss_125C_2v97 500 ps (aim 1.5, 25 % under the 2 row)"]
    assert set(data["hand_sigma_mv"]) == {"offset", "offset_slow_sae"}
    # the slower corner sets the sense-enable delay, here by 0.01 ps
    assert data["sense_enable"]["delay_ns"] == 0.81 and "ff_125C_3v63" in path.read_text().split("delay_ns = 0.81")[1]
    assert [entry["delay_ns"] for entry in data["foot_sweep"]] == ["none", 1.7]
    assert data["foot_sweep"][1]["energy_sae_pj"] == 1.08


def test_the_chosen_start_file_holds_every_size_and_sizes_no_role(devices, found, tmp_path):
    result = a_result(devices, found)
    path = tmp_path / "sa_cross.chosen.toml"
    path.write_text(report.chosen_text(result, "birsa size sa_cross", "design/sa_cross.start.toml",
                                       "design/sa_cross.search.toml"))
    assert design.load(path, netlist.roles("sa_cross")) == devices
    assert step.sized_roles(path, "sa_cross") == []
    assert "design/sa_cross.search.toml" in path.read_text().splitlines()[1]


def test_the_summary_names_each_role_and_what_is_unmet(devices, found):
    lines = report.summary(a_result(devices, found)).splitlines()
    assert lines[0].startswith("rows missed: offset_slow_sae at ff_125C_3v63 500 ps: not judged")
    assert "foot, pass 1: 2 / 0.5 um (from 0.42 / 0.5), 1.080 pJ with the SAE charge, gave way: delay" in lines
    assert "aim missed: delay 1.7 at ss_125C_2v97 100 ps (aim 1.5, 25 % under the 2 row, 2 of 2 conditions)" in lines
    assert "delay: 1.7 against the aim 1.5 and the row 2 (over the aim)" in lines


@pytest.mark.parametrize("energy, listed", [(0.999, False), (1.001, True)])
def test_energy_over_the_row_is_named_unmet(devices, found, energy, listed):
    result = a_result(devices, found)
    result["evaluation"] = evaluation(devices, found, energy=(energy, 0.9))
    named = [item for item in report.unmet(result)[0] if item.startswith("energy")]
    assert named == ([f"energy {energy:.4g} at ff_125C_3v63 100 ps (limit 1)"] if listed else [])


def test_a_row_that_gives_way_never_drifts_past_the_present_design(devices, found):
    # within 5 % of the best delay, but slower than the present design
    best, present, drifting = feet(devices, (3.0, 0.5), (1.0, 0.5), (0.42, 0.5))
    candidates = [evaluation(best, found, delay=2.0, energy=(0.9, 0.9)),
                  evaluation(present, found, delay=2.04, energy=(0.85, 0.85)),
                  evaluation(drifting, found, delay=2.09, energy=(0.7, 0.7))]
    assert rows.choose(candidates, found)[0].devices is drifting
    assert rows.choose(candidates, found, present=present)[0].devices is present
    assert rows.choose(candidates[::-1], found, present=present)[0].devices is present


def test_a_design_that_never_reads_a_one_is_no_candidate(devices, found):
    # the broken foot draws less and kicks less, because its latch never fires
    broken, working = feet(devices, (0.42, 1.0), (1.0, 0.5))
    candidates = [evaluation(broken, found, kickback=2.0, energy=(0.5, 0.5), at={("read", "tt_025C_3v30", "100p"): {"delay_ns": None}}),
                  evaluation(working, found, kickback=16.0, delay=1.8, energy=(0.8, 0.8))]
    for order in (candidates, candidates[::-1]):
        chosen, unmet = rows.choose(order, found)
        assert chosen.devices is working and unmet == ["delay", "delay_slow_sae", "kickback"]
    with pytest.raises(DesignError, match="no candidate reads a one"):
        rows.choose(candidates[:1], found)
