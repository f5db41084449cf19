import dataclasses
import math
import re
from pathlib import Path

import pytest

from birsa import energy, spice, variants, wiring
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.sizing import ENERGY_CORNER, Settings
from conftest import CASES, ROOT

VDD = 3.63                      # at ff_125C_3v63, where the after-fall runs are
EDGE = 100e-12
SETTINGS = Settings(0.3e-12, 0.5, 0.0)
CONFIG = ROOT / "signoff" / "sa_cross.toml"
LOCKED = ["tt_025C_3v30", "ss_125C_2v97", "ss_n40C_2v97", "ff_n40C_3v63", "ff_125C_3v63"]
DESIGN = CASES / "variants_nor_output.toml"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def near(value, expected, fraction):
    return abs(value - expected) <= fraction * abs(expected)


# AFTER SAE FALLS, ON STAND-INS
def after_fall_case(case, tmp_path, hold=None):
    text = (f".param hold={hold}\n" if hold else "") + (CASES / case).read_text()
    run = variants.after_fall_run(f"variants/{case}", text, SETTINGS)
    return variants.after_fall(spice.simulate(run, root=tmp_path))


def rc_fall(tau, time):
    """DOUT of an RC settled at VDD, time after its input starts to fall to 0 V over one SAE edge."""
    slope = VDD / EDGE
    if time <= EDGE:
        return VDD - slope * time + slope * tau * (1 - math.exp(-time / tau))
    return rc_fall(tau, EDGE) * math.exp(-(time - EDGE) / tau)


def test_dout_through_a_known_rc(tmp_path):
    # 10 kohm into its own 10 fF and the bench's 10 fF. The window opens
    # half an edge into the fall, so DOUT falls through 10 % about
    # tau ln(10) later.
    tau = 10e3 * 20e-15
    result = after_fall_case("variants_rc.spice", tmp_path)

    low, high = EDGE, EDGE + 20 * tau
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if rc_fall(tau, middle) > 0.1 * VDD else (low, middle)
    assert near(result["fall_ns"], (low - EDGE / 2) * 1e9, 0.02)
    assert near(result["fall_ns"], tau * math.log(10) * 1e9, 0.02)
    assert not result["held"]

    # DOUT follows SAE in the read of a zero too, so its peak is where the
    # window opens; one 10 ps step of the bench is about 2 % of VDD there
    assert near(result["peak_pct"], 100 * rc_fall(tau, EDGE / 2) / VDD, 0.03)

    # VDD / 33 kohm in the read of a one and VDD / 66 kohm in the read of a zero
    assert near(result["one_ua"], 1e6 * VDD / 33e3, 0.005)
    assert near(result["zero_ua"], 1e6 * VDD / 66e3, 0.005)
    assert near(result["one_pj"], VDD ** 2 / 33e3 * 1e-9 * 1e12, 0.005)
    assert near(result["zero_pj"], VDD ** 2 / 66e3 * 1e-9 * 1e12, 0.005)


def test_dout_held_high_for_a_known_time(tmp_path):
    # DOUT is SAE 0.3 ns late, and SAE falls from 50 % to 10 % in 0.4 of an edge
    result = after_fall_case("variants_hold.spice", tmp_path, hold="0.3n")
    assert near(result["fall_ns"], 0.3 + 0.4 * EDGE * 1e9, 0.01)
    assert near(result["peak_pct"], 100.0, 0.001)
    assert result["one_ua"] < 0.01 and result["zero_pj"] < 1e-4


@pytest.mark.parametrize("hold, fall", [("0.95n", 0.99), ("0.97n", None)])
def test_dout_falls_just_inside_and_just_past_the_window(tmp_path, hold, fall):
    result = after_fall_case("variants_hold.spice", tmp_path, hold=hold)
    if fall is None:
        assert result["held"] and result["fall_ns"] is None
        assert variants.fall_text(result) == "> 1"
    else:
        assert not result["held"] and near(result["fall_ns"], fall, 0.005)


def test_dout_that_never_rises_gives_no_fall(tmp_path):
    result = after_fall_case("stand_in_dout_low.spice", tmp_path)
    assert result["fall_ns"] is None and not result["held"]
    assert variants.fall_text(result) == "none"
    assert result["peak_pct"] < 0.1


def test_the_after_fall_measures_join_only_the_energy_corner_at_100_ps():
    design = variants.load(DESIGN)
    runs = variants.read_runs(design, [(ENERGY_CORNER, "100p"), (ENERGY_CORNER, "500p"), ("ss_125C_2v97", "100p")])
    assert [".meas tran after_low1 " in run.body for run in runs] == [True, False, False]
    assert [run.name for run in runs] == ["variants/nor_output/read_ff_125C_3v63_100p",
                                          "variants/nor_output/read_ff_125C_3v63_500p",
                                          "variants/nor_output/read_ss_125C_2v97_100p"]


# PICKING THE WORST
def test_the_plan_takes_the_locked_corners_and_every_glitch_row():
    plan = variants.plan(CONFIG)
    assert list(plan.kickback) == [(corner, "500p") for corner in LOCKED]
    assert len(plan.glitch) == 12
    assert ("sf_125C_3v63", "100p") in plan.glitch and ("sf_125C_3v63", "500p") in plan.glitch
    assert set(plan.delay) == {(corner, edge) for corner in ("ss_125C_2v97", "fs_125C_2v97", "ff_125C_3v63")
                               for edge in ("100p", "500p")}


PLAN = variants.Plan(delay=(("ss_125C_2v97", "100p"),),
                     kickback=(("tt_025C_3v30", "500p"), ("ff_n40C_3v63", "500p")),
                     glitch=(("sf_125C_3v63", "100p"), ("sf_125C_3v63", "500p"), ("tt_025C_3v30", "500p")))
AFTER = {"after_peak_pct": 0.5, "after_fall_ns": 0.5, "after_held1": 0.0, "after_one_pj": 0.25,
         "after_zero_pj": 0.26, "after_one_ua": 69.0, "after_zero_ua": 71.0}


def fake_reads(kickback, glitch, delay=1.2):
    reads = {}
    for condition in PLAN.reads():
        reads[condition] = {"delay_ns": delay, "kickback_mv": 1.0, "glitch_pct": 1.0, "energy_pj": 0.8, "sae_pj": 0.1}
    for condition, value in zip(PLAN.kickback, kickback):
        reads[condition]["kickback_mv"] = value
    for condition, value in zip(PLAN.glitch, glitch):
        reads[condition]["glitch_pct"] = value
    reads[ENERGY_CORNER, "100p"].update(AFTER)
    return reads


@pytest.mark.parametrize("kickback, corner", [((2.5, 3.5), "ff_n40C_3v63"), ((3.5, 2.5), "tt_025C_3v30")])
def test_the_worst_kickback_in_either_order(kickback, corner):
    found = variants.summarize(fake_reads(kickback, (1.0, 1.0, 1.0)), PLAN)
    assert found["kickback"] == ((corner, "500p"), 3.5)


@pytest.mark.parametrize("glitch, condition", [
    ((4.0, 6.0, 5.0), ("sf_125C_3v63", "500p")),
    ((6.0, 4.0, 5.0), ("sf_125C_3v63", "100p")),
    ((4.0, 5.0, 6.0), ("tt_025C_3v30", "500p")),
])
def test_the_worst_glitch_in_any_order(glitch, condition):
    found = variants.summarize(fake_reads((1.0, 1.0), glitch), PLAN)
    assert found["glitch"] == (condition, 6.0)


def test_a_negative_delay_fails():
    with pytest.raises(DesignError, match="delay_ns = -0.1"):
        variants.summarize(fake_reads((1.0, 1.0), (1.0, 1.0, 1.0), delay=-0.1), PLAN)


TYPICAL = ("offset", "tt_025C_3v30")
SLOW = ("offset_slow_sae", "ss_125C_2v97")


@pytest.mark.parametrize("typical, slow, key", [(2.0, -3.0, SLOW), (-3.0, 2.0, TYPICAL), (2.0, 3.0, SLOW),
                                                (3.0, -2.0, TYPICAL)])
def test_the_largest_nominal_offset_either_way_in_either_order(typical, slow, key):
    means = {TYPICAL: typical, SLOW: slow}
    assert variants.largest_mean(means) == (key, means[key])


# DESIGN FILES
def test_a_design_file_loads_with_its_own_wiring():
    design = variants.load(DESIGN)
    assert design.circuit == "nor_output"
    assert str(design.wiring.path) == "tests/cases/variants_wiring.toml" and design.wiring.kind == "estimate"
    assert dataclasses.astuple(design.settings) == pytest.approx((0.3e-12, 0.5, 3.0, 50e-6))
    assert design.offset_mv == 29.4 and design.set_aside == ("ss_125C_2v97 500 ps",)
    assert "nor_n" in design.devices and "nand_n" not in design.devices
    assert variants.largest_mean(design.means) == (("offset_slow_sae", "ss_125C_2v97"), -7.35)
    # an estimate is all to VSS, so no supply group of wiring
    assert "wiring" not in variants.split_groups(design)


def test_wiring_on_vdd_keeps_its_supply_group():
    design = variants.load(DESIGN)
    extracted = wiring.Wiring("sa_cross", "extracted", {("Q", "VDD"): 1e-15, ("Q", "VSS"): 2e-15}, Path("x.toml"))
    assert variants.split_groups(dataclasses.replace(design, wiring=extracted))["wiring"] == ["Cwire_*"]


@pytest.mark.parametrize("case, message", [
    ("variants_no_wiring.toml", "names no wiring file in \\[sizing\\]"),
    ("variants_missing.toml", "not found"),
    ("variants_garbled.toml", "is not valid TOML"),
])
def test_a_bad_design_file_fails(capsys, tmp_path, case, message):
    with pytest.raises(DesignError, match=message):
        variants.load(CASES / case)
    out = tmp_path / "variants.md"
    assert main(["variants", str(DESIGN), str(CASES / case), "--out", str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_two_design_files_of_one_circuit_fail_before_any_run(tmp_path):
    out = tmp_path / "variants.md"
    with pytest.raises(DesignError, match="more than one design file of nor_output"):
        variants.command([DESIGN, DESIGN], out)
    assert not out.exists()


def test_no_workers_fails(tmp_path):
    with pytest.raises(DesignError, match="--workers 0"):
        variants.command([DESIGN], tmp_path / "variants.md", workers=0)


# TABLE
def test_bounds_come_from_the_configuration():
    assert variants.bounds(CONFIG) == {"energy_pj": 1.0, "delay_ns": 2.0, "delay_aim_ns": 1.5, "kickback_mv": 20.0,
                                       "glitch_pct": 10.0, "offset_mv": 35.0}


def result(energy_pj, delay, kickback, glitch, held=False):
    split = energy.Split(1, VDD, {"enable_inverters": 0.3, "output_gates": 0.2}, energy_pj, 3e-14)
    return {
        "energy": {"100p": (energy_pj, 0.1), "500p": (energy_pj, 0.1)},
        "split": split,
        "delay": {(corner, edge): delay for corner in variants.DELAY_CORNERS for edge in ("100p", "500p")},
        "kickback": (("ss_n40C_2v97", "500p"), kickback),
        "glitch": (("sf_125C_3v63", "500p"), glitch),
        "after": variants.after_fall(dict(AFTER, after_held1=1.0 if held else 0.0)),
    }


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def row(rows, start):
    found = [cells for label, cells in rows.items() if label.startswith(start)]
    assert len(found) >= 1, start
    return found[0]


def test_figures_just_either_side_of_each_bound():
    design = variants.load(DESIGN)
    within = dataclasses.replace(design, offset_mv=34.99)
    past = dataclasses.replace(design, circuit="late_enable", offset_mv=35.01)
    results = [result(0.999, 1.999, 19.99, 9.99), result(1.001, 2.001, 20.01, 10.01, held=True)]
    text = variants.text([within, past], results, variants.bounds(CONFIG), "birsa variants a.toml b.toml --out c.md")
    assert "Generated by 'birsa variants a.toml b.toml --out c.md'. Do not edit." in text
    rows = table_rows(text)

    assert rows["Figure"] == ["nor_output", "late_enable"]
    assert row(rows, "Read energy at ff_125C_3v63, 100 ps edges (pJ, at most 1)") == ["0.999", "1.001 (over)"]
    assert row(rows, "Read energy with the SAE charge, 500 ps") == ["1.099", "1.101"]
    assert row(rows, "Delay, larger read, at fs_125C_2v97, 500 ps edges (ns, at most 2, aim 1.5)") == [
        "1.999 (over the aim)", "2.001 (over)"]
    assert row(rows, "Worst kickback, 500 ps edges (mV, at most 20)") == [
        "19.99 at ss_n40C_2v97", "20.01 at ss_n40C_2v97 (over)"]
    assert row(rows, "Worst glitch over the glitch rows (%, at most 10)") == [
        "9.99 at sf_125C_3v63, 500 ps", "10.01 at sf_125C_3v63, 500 ps (over)"]
    assert row(rows, "Offset, mean + yield sigma x hand sigma (mV, at most 35)") == [
        "34.99, 3 sigma", "35.01, 3 sigma (over)"]
    assert row(rows, "Largest nominal offset") == ["-7.35 at ss_125C_2v97, offset_slow_sae"] * 2
    assert row(rows, "DOUT below 10 % after SAE falls") == ["0.500", "> 1"]
    assert row(rows, "Supply group output gates (pJ)") == ["0.200", "0.200"]
    assert rows["nor_n"] == ["1 x 0.5 / 0.5", "1 x 0.5 / 0.5"]
    assert rows["head"] == ["1 x 2 / 0.5 (kept)", "1 x 2 / 0.5 (kept)"]


@pytest.mark.parametrize("delay, shown", [(1.499, "1.499"), (1.501, "1.501 (over the aim)"), (None, "none")])
def test_a_delay_either_side_of_the_aim(delay, shown):
    assert variants.judged(delay, 3, 2.0, 1.5) == shown
