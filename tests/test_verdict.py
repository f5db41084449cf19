import pytest

from birsa import sizing
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.sizing import offset, rows, verdict
from conftest import CASES, ROOT
from test_sizing_roles import a_result, devices, evaluation  # noqa: F401

CONFIG = ROOT / "signoff" / "sa_cross.toml"
SLOW = ("ss_125C_2v97", "ss_n40C_2v97")


@pytest.fixture
def checks(monkeypatch):
    monkeypatch.chdir(ROOT)
    return rows.checks(CONFIG)


def result_of(devices, checks, mean=-0.5, **figures):
    """A sized design on the configuration's own rows, every offset condition judged."""
    result = a_result(devices, checks)
    result.update(checks=checks, energy_checks=rows.energy_checks(CONFIG), set_aside=[],
                  evaluation=evaluation(devices, checks, **figures))
    result["kept"] = list(result["measured"])
    for values in result["measured"].values():
        values["mean_mv"] = mean
    return result


def base_offset(result):
    """3 hand sigma of the result's pairs, the same at every condition."""
    values = next(iter(result["measured"].values()))
    return 3 * offset.hand_sigma(result["devices"], result["coefficients"], "tt_025C_3v30", values)


# ROWS AND AIMS
@pytest.mark.parametrize("kickback, passed", [(19.99, True), (20.01, False)])
def test_a_row_just_inside_passes_and_just_past_fails(devices, checks, kickback, passed):
    result = result_of(devices, checks, kickback=kickback)
    line, ok = verdict.verdict(result)
    assert ok is passed
    if passed:
        assert line.startswith("SIZING PASS: every row met; aims missed: kickback")
    else:
        assert line.startswith("SIZING FAIL: misses kickback, kickback_slow_sae, kickback_at_crossing")
        found, _ = verdict.misses(result)
        assert found[0].text() == "kickback 20.01 mV at tt_025C_3v30 100 ps (limit 20 mV, 5 of 5 conditions)"


@pytest.mark.parametrize("kickback, named", [(14.99, False), (15.01, True)])
def test_an_aim_just_inside_and_just_past_is_listed_apart(devices, checks, kickback, named):
    result = result_of(devices, checks, kickback=kickback)
    line, ok = verdict.verdict(result)
    found, aims = verdict.misses(result)
    assert ok and not found
    assert ("aims missed: kickback" in line) is named
    assert bool(aims) is named
    if named:
        assert aims[0].text() == ("kickback 15.01 mV at tt_025C_3v30 100 ps (aim 15 mV, 25 % under the 20 mV row, "
                                  "5 of 5 conditions)")


def test_a_read_of_a_zero_that_fails_names_the_glitch_and_the_delay_with_their_corner(devices, checks):
    # the latch decides wrongly at both 2.97 V corners: DOUT goes to the rail and falls back after SAE
    wrong = {("read", corner, edge): {"glitch_pct": 101.5 if corner == SLOW[1] else 100.0, "delay_ns": 3.75}
             for corner in SLOW for edge in ("100p", "500p")}
    result = result_of(devices, checks, at=wrong)
    line, ok = verdict.verdict(result)
    assert not ok
    assert line.startswith("SIZING FAIL: misses delay, glitch, delay_slow_sae, glitch_slow_sae")
    texts = [miss.text() for miss in verdict.misses(result)[0]]
    assert "glitch 101.5 % at ss_n40C_2v97 100 ps (limit 10 %, 2 of 5 conditions)" in texts
    assert "delay 3.75 ns at ss_125C_2v97 100 ps (limit 2 ns, 2 of 5 conditions)" in texts
    assert sizing.summary(result).splitlines()[0].startswith("rows missed: delay 3.75 ns at ss_125C_2v97 100 ps")


def test_a_read_of_a_one_that_never_reaches_the_rail_is_a_missed_delay(devices, checks):
    result = result_of(devices, checks, at={("read", "ss_125C_2v97", "100p"): {"delay_ns": None}})
    found, _ = verdict.misses(result)
    assert found[0].text() == "delay no full-rail output at ss_125C_2v97 100 ps (limit 2 ns, 1 of 5 conditions)"


@pytest.mark.parametrize("energy, missed", [(0.999, []), (1.001, ["energy"])])
def test_the_energy_row_at_the_energy_corner(devices, checks, energy, missed):
    result = result_of(devices, checks, energy=(energy, 0.9))
    assert [miss.row for miss in verdict.misses(result)[0]] == missed


# OFFSET, WHATEVER STEP GAVE WAY
@pytest.mark.parametrize("past, kind", [(-0.01, None), (0.01, "aim")])
def test_the_offset_just_inside_and_just_past_the_target(devices, checks, past, kind):
    result = result_of(devices, checks)
    result = result_of(devices, checks, mean=26.25 - base_offset(result) + past)
    found, aims = verdict.misses(result)
    assert not found
    assert [miss.row for miss in aims] == (["offset", "offset_slow_sae"] if kind else [])


@pytest.mark.parametrize("past, failed", [(-0.01, False), (0.01, True)])
def test_the_offset_just_inside_and_just_past_the_row(devices, checks, past, failed):
    result = result_of(devices, checks)
    result = result_of(devices, checks, mean=-(35.0 - base_offset(result) + past))
    result["gave_way"] = "offset target"
    line, ok = verdict.verdict(result)
    assert ok is not failed
    found, aims = verdict.misses(result)
    assert [miss.row for miss in (found if failed else aims)] == ["offset", "offset_slow_sae"]
    if failed:
        assert found[0].text() == "offset 35.01 mV at tt_025C_3v30 100 ps (limit 35 mV, 2 of 2 conditions)"


def test_an_offset_condition_set_aside_is_a_missed_row(devices, checks):
    result = result_of(devices, checks)
    result["set_aside"] = [("ff_125C_3v63", "500p")]
    result["kept"].remove(("ff_125C_3v63", "500p"))
    line, ok = verdict.verdict(result)
    assert not ok and "misses offset_slow_sae" in line


# PENDING LIST
@pytest.mark.parametrize("case, passed", [("pending_kickback", True), ("pending_kickback_glob", True),
                                          ("pending_kickback_schematic", True), ("pending_other", False)])
def test_a_missed_row_open_in_the_pending_list_passes_as_open(devices, checks, case, passed):
    result = result_of(devices, checks, kickback=21.0)
    result["energy_checks"] = []
    result["checks"] = [check for check in checks if check.row == "kickback"]
    line, ok = verdict.verdict(result, CASES / case)
    assert ok is passed
    assert line.startswith("SIZING OPEN: misses kickback" if passed else "SIZING FAIL: misses kickback")
    if not passed:
        assert f"not open in {CASES / case}: kickback" in line


@pytest.mark.parametrize("case, message", [("pending_garbled", "line 2: kickback is not a key"),
                                           ("missing_pending", "not found")])
def test_a_pending_list_that_can_not_be_read_fails(devices, checks, case, message):
    result = result_of(devices, checks, kickback=21.0)
    with pytest.raises(DesignError, match=message):
        verdict.verdict(result, CASES / case)


# EXIT STATUS OF THE COMMAND
@pytest.mark.parametrize("kickback, pending, status, verdict_line", [
    (10.0, None, 0, "SIZING PASS"),
    (21.0, None, 1, "SIZING FAIL"),
    (21.0, "pending_kickback_glob", 0, "SIZING OPEN"),
    (21.0, "pending_other", 1, "SIZING FAIL"),
])
def test_the_command_exits_by_its_verdict(devices, checks, monkeypatch, tmp_path, capsys, kickback, pending, status,
                                          verdict_line):
    result = result_of(devices, checks, kickback=kickback)
    result["circuit"] = "short_enable"
    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: result)
    out = tmp_path / "sa_cross.toml"
    argv = ["size", "sa_cross", "--bitline-cap", "0.3p", "--precharge", "0.5", "--yield-sigma", "3",
            "--read-current", "50u", "--out", str(out)] + (["--pending", str(CASES / pending)] if pending else [])
    assert main(argv) == status
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(verdict_line) and out.is_file()
    assert lines[0] == "rows missed: none" if status == 0 and not pending else lines[0].startswith("rows missed: kickback")


@pytest.mark.parametrize("case, passed", [("pending_mirror_extracted", False), ("pending_mirror_schematic", True)])
def test_a_cell_not_drawn_is_open_only_where_its_schematic_row_is(devices, checks, case, passed):
    result = result_of(devices, checks, kickback=21.0)
    result.update(circuit="sa_mirror", drawn=verdict.drawn(ROOT / "signoff" / "sa_mirror.toml", "sa_mirror"),
                  energy_checks=[], checks=[check for check in checks if check.row == "kickback"])
    assert result["drawn"] is False and verdict.drawn(CONFIG, "sa_cross") is True
    assert verdict.verdict(result, CASES / case)[1] is passed


@pytest.mark.parametrize("first, second", [(21.0, 22.0), (22.0, 21.0)])
def test_the_worst_condition_of_a_missed_row_in_either_order(devices, checks, first, second):
    result = result_of(devices, checks, at={("read", "tt_025C_3v30", "100p"): {"kickback_mv": first},
                                            ("read", "ff_125C_3v63", "100p"): {"kickback_mv": second}})
    miss = verdict.misses(result)[0][0]
    corner = "tt_025C_3v30" if first > second else "ff_125C_3v63"
    assert (miss.row, miss.value, miss.condition, miss.count) == ("kickback", 22.0, (corner, "100p"), 2)
