import pytest

from birsa.checks import offset
from birsa.cli import main
from birsa.design_error import DesignError
from conftest import CASES

CONFIG = CASES / "offset_check.toml"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # configurations name their includes from the project's root
    monkeypatch.chdir(CASES.parent.parent)


def check(design="offset_check_ten.toml", values="offset_check_ten.csv", cell="sa_cross"):
    return offset.check(cell, CASES / design, CONFIG, CASES / values)


def table_line(text, row, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} | {corner} |"))


# PASS
def test_real_excerpt_passes_and_says_it_read_the_schematic():
    text = check("offset_check_design.toml", "offset_check_values.csv")
    assert table_line(text, "offset", "tt_025C_3v30") == "| offset | tt_025C_3v30 | 8.12 | 7.110 | 1.142 |"
    assert table_line(text, "offset_slow_sae", "ss_125C_2v97") == "| offset_slow_sae | ss_125C_2v97 | 8.61 | 7.235 | 1.190 |"
    assert sum(line.startswith("| offset") for line in text.splitlines()) == 5
    assert "Read on the schematic, as the configuration gives sa_cross no layout yet: offset, offset_slow_sae." in text
    assert "extracted netlist" not in text
    assert "Worst ratio: 1.192 at offset ss_125C_2v97" in text


def test_rows_without_corners_take_the_configuration_corners():
    text = check()
    corners = [line.split(" | ")[:2] for line in text.splitlines() if line.startswith("| offset")]
    assert corners == [["| offset", "tt_025C_3v30"], ["| offset", "ss_125C_2v97"], ["| offset", "ff_n40C_3v63"],
                       ["| offset_slow_sae", "tt_025C_3v30"], ["| offset_slow_sae", "ss_125C_2v97"]]


def test_extracted_values_are_read_where_present():
    text = check(values="offset_check_extracted.csv")
    assert table_line(text, "offset", "ff_n40C_3v63") == "| offset | ff_n40C_3v63 | 10 | 12.000 | 0.833 |"
    assert table_line(text, "offset_slow_sae", "tt_025C_3v30") == "| offset_slow_sae | tt_025C_3v30 | 10 | 10.000 | 1.000 |"
    assert "Read on the extracted netlist: offset." in text
    assert "Read on the schematic, as the configuration gives sa_cross no layout yet: offset_slow_sae." in text


# A DRAWN CELL IS READ ON ITS EXTRACTED NETLIST
def test_a_drawn_cell_reads_every_row_on_the_extracted_netlist():
    text = offset.check("sa_cross", CASES / "offset_check_ten.toml", CASES / "offset_check_drawn.toml",
                        CASES / "offset_check_extracted_all.csv")
    assert "Read on the extracted netlist: offset, offset_slow_sae." in text
    assert "Read on the schematic" not in text


@pytest.mark.parametrize("values", ["offset_check_ten.csv", "offset_check_extracted.csv"])
def test_a_drawn_cell_with_schematic_values_fails(values):
    with pytest.raises(DesignError, match="draws sa_cross .build/gds/sa_cross.gds., so its offset must be read on the "
                                          "extracted netlist"):
        offset.check("sa_cross", CASES / "offset_check_ten.toml", CASES / "offset_check_drawn.toml", CASES / values)


def test_a_cell_whose_layout_is_taken_away_reads_the_schematic():
    text = offset.check("sa_cross", CASES / "offset_check_ten.toml", CASES / "offset_check_not_drawn.toml",
                        CASES / "offset_check_ten.csv")
    assert "Read on the schematic, as the configuration gives sa_cross no layout yet" in text


# LIMIT OF 1.5 EITHER WAY
@pytest.mark.parametrize("design, values, worst", [
    ("offset_check_above_149.toml", "offset_check_ten.csv", "1.490 at offset ss_125C_2v97, the hand sigma a factor of 1.490 above"),
    ("offset_check_above_150.toml", "offset_check_ten.csv", "1.500 at offset ss_125C_2v97, the hand sigma a factor of 1.500 above"),
    ("offset_check_ten.toml", "offset_check_below_149.csv", "0.671 at offset_slow_sae ss_125C_2v97, the hand sigma a factor of 1.490 below"),
    ("offset_check_ten.toml", "offset_check_below_150.csv", "0.667 at offset_slow_sae ss_125C_2v97, the hand sigma a factor of 1.500 below"),
])
def test_a_ratio_within_the_factor_passes(design, values, worst):
    assert f"Worst ratio: {worst} the Monte Carlo sigma (limit 1.5)." in check(design, values)


@pytest.mark.parametrize("design, values, worst", [
    ("offset_check_above_151.toml", "offset_check_ten.csv", "offset at ss_125C_2v97"),
    ("offset_check_ten.toml", "offset_check_below_151.csv", "offset_slow_sae at ss_125C_2v97"),
])
def test_a_ratio_past_the_factor_fails(design, values, worst):
    with pytest.raises(DesignError, match=f"more than a factor of 1.5 at 1 of 5 corners, the worst being {worst}") as error:
        check(design, values)
    assert "| Row | Corner | Hand (mV) | Monte Carlo (mV) | Ratio |" in str(error.value)
    assert design in str(error.value) and values in str(error.value)


# WORST CORNER IN EITHER ORDER
@pytest.mark.parametrize("design, worst", [
    ("offset_check_worst_tt.toml", "1.350 at offset tt_025C_3v30, the hand sigma a factor of 1.350 above"),
    ("offset_check_worst_ss.toml", "0.700 at offset ss_125C_2v97, the hand sigma a factor of 1.429 below"),
])
def test_the_worst_is_the_ratio_farthest_from_one(design, worst):
    assert f"Worst ratio: {worst}" in check(design)


# BAD VALUES
@pytest.mark.parametrize("values, message", [
    ("offset_check_absent.csv", "values file .*offset_check_absent.csv not found"),
    ("offset_check_garbled.csv", "offset_check_garbled.csv line 5: '-31.O' is not a number"),
    ("offset_check_short_line.csv", "offset_check_short_line.csv line 9 has 4 fields"),
    ("offset_check_missing_corner.csv", "has no schematic value of row offset at ff_n40C_3v63"),
    ("offset_check_one_value.csv", "holds 1 schematic values of row offset at ff_n40C_3v63, not the two"),
    ("offset_check_three_values.csv", "holds 3 schematic values of row offset at tt_025C_3v30, not the two"),
    ("offset_check_extracted_partial.csv", "has no layout value of row offset at ff_n40C_3v63"),
    ("offset_check_extra_corner.csv", "holds row offset_slow_sae at 'ff_n40C_3v63', a corner at which the configuration"),
    ("offset_check_zero_sigma.csv", "gives row offset a Monte Carlo sigma of zero at ss_125C_2v97"),
    ("offset_check_volts.csv", "holds row offset in 'V', not mV"),
    ("offset_check_design.toml", "does not start with the columns"),
])
def test_bad_values_fail(values, message):
    with pytest.raises(DesignError, match=message):
        check(values=values)


# BAD DESIGN FILE
@pytest.mark.parametrize("design, message", [
    ("offset_check_absent.toml", "design file .*offset_check_absent.toml not found"),
    ("offset_check_no_hand.toml", "offset_check_no_hand.toml has no \\[hand_sigma_mv\\] table"),
    ("offset_check_flat.toml", "has no \\[hand_sigma_mv.offset\\] table"),
    ("offset_check_no_slow_row.toml", "has no \\[hand_sigma_mv.offset_slow_sae\\] table"),
    ("offset_check_no_corner.toml", "has no hand sigma of row offset at ff_n40C_3v63"),
    ("offset_check_extra_corner.toml", "hand_sigma_mv.offset_slow_sae.ff_n40C_3v63, a corner at which"),
    ("offset_check_zero.toml", "hand_sigma_mv.offset_slow_sae.tt_025C_3v30 = 0.0 is not a positive number"),
    ("offset_check_negative.toml", "hand_sigma_mv.offset.ff_n40C_3v63 = -8.4 is not a positive number"),
    ("offset_check_text.toml", "hand_sigma_mv.offset.tt_025C_3v30 = '8.12' is not a positive number"),
    ("offset_check_nan.toml", "hand_sigma_mv.offset.tt_025C_3v30 = nan is not a positive number"),
    ("offset_check_sigma_row.toml", "row swing_6sigma of configuration .* is not a 3sigma row"),
    ("offset_check_unknown_row.toml", "has hand_sigma_mv.ofset, and configuration .* has no such row"),
    ("garbled.toml", "is not valid TOML"),
])
def test_bad_design_fails(design, message):
    with pytest.raises(DesignError, match=message):
        check(design=design)


def test_a_cell_that_the_configuration_lacks_fails():
    with pytest.raises(DesignError, match="has no \\[\\[cell\\]\\] named sa_cross_pair"):
        check(cell="sa_cross_pair")


def test_a_configuration_without_a_3sigma_row_fails():
    with pytest.raises(DesignError, match="has no \\[\\[spec\\]\\] row with statistic"):
        offset.check("sa_cross", CASES / "offset_check_ten.toml", CASES / "offset_check_no_offset_row.toml",
                     CASES / "offset_check_ten.csv")


# COMMAND
def test_command_prints_the_report_and_fails_with_exit_1(capsys):
    arguments = ["check", "offset", "sa_cross", "--config", str(CONFIG)]
    assert main(arguments + ["--design", str(CASES / "offset_check_ten.toml"), "--values", str(CASES / "offset_check_ten.csv")]) == 0
    out, error = capsys.readouterr()
    assert "Worst ratio: 1.000" in out and error == ""

    assert main(arguments + ["--design", str(CASES / "offset_check_above_151.toml"), "--values", str(CASES / "offset_check_ten.csv")]) == 1
    out, error = capsys.readouterr()
    assert out == "" and error.startswith("birsa: the hand sigma of") and "| offset | ss_125C_2v97 | 15.1 | 10.000 | 1.510 |" in error
