import re

import pytest

from birsa import wiring
from birsa.checks import wiring as check_wiring
from birsa.cli import main
from birsa.design_error import DesignError
from conftest import CASES

# sa_cross.spice is a balanced latch; sa_cross.wiring.toml is its wiring. Both totals are 20.7 fF.
FOLDER = CASES / "check_wiring"
NETLIST = FOLDER / "sa_cross.spice"
WIRING = FOLDER / "sa_cross.wiring.toml"


def netlist(tmp_path, values=None, extra=()):
    """The balanced netlist with named capacitor lines set to new values in fF (None: taken away)
    and extra lines added before .ends."""
    lines = NETLIST.read_text().splitlines()
    for name, value in (values or {}).items():
        index = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
        words = lines[index].split()
        lines[index] = "" if value is None else " ".join(words[:3] + [f"{value}e-15"])
    end = lines.index(".ends sa_cross")
    lines[end:end] = list(extra)
    path = tmp_path / "sa_cross.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(tmp_path, values=None, extra=(), wiring_path=WIRING):
    return check_wiring.check("sa_cross", netlist(tmp_path, values, extra), wiring_path)


def fails(tmp_path, message, values=None, extra=(), wiring_path=WIRING):
    with pytest.raises(DesignError, match=re.escape(message)) as error:
        check(tmp_path, values, extra, wiring_path)
    return str(error.value)


# PASS
def test_the_balanced_case_passes_and_reports():
    text = check_wiring.check("sa_cross", NETLIST, WIRING)
    assert "21 net pairs compared" in text
    assert "Largest relative deviation: none, every pair of both is as committed" in text
    assert "Worst lopsided net: none, every net couples to Q as its mirror to QB" in text
    assert "Totals: Q 20.7000 fF, QB 20.7000 fF, +0.0000 fF apart" in text


# 20 % OF A LARGE ENTRY AND 1 fF OF A SMALL ONE, ABOVE AND BELOW
@pytest.mark.parametrize("name, value, worst", [
    ("Cqqb2", 5.9, "+19.0% on Q QB, 11.9000 fF"),     # Q QB 6 + 5.9 against 10 fF
    ("Cqqb2", 2.1, "-19.0% on Q QB, 8.1000 fF"),
    ("Csaeb", 2.9, "+45.0% on SAE SAEB, 2.9000 fF"),  # SAE SAEB against 2 fF
    ("Csaeb", 1.1, "-45.0% on SAE SAEB, 1.1000 fF"),
])
def test_an_entry_just_inside_its_limit_passes(tmp_path, name, value, worst):
    assert f"Largest relative deviation: {worst}" in check(tmp_path, {name: value})


@pytest.mark.parametrize("name, value, message", [
    ("Cqqb2", 6.1, "Q QB: 12.1000 fF fresh against 10.0000 fF committed, +2.1000 fF, more than the 2.0000 fF allowed"),
    ("Cqqb2", 1.9, "Q QB: 7.9000 fF fresh against 10.0000 fF committed, -2.1000 fF, more than the 2.0000 fF allowed"),
    ("Csaeb", 3.1, "SAE SAEB: 3.1000 fF fresh against 2.0000 fF committed, +1.1000 fF, more than the 1.0000 fF"),
    ("Csaeb", 0.9, "SAE SAEB: 0.9000 fF fresh against 2.0000 fF committed, -1.1000 fF, more than the 1.0000 fF"),
])
def test_an_entry_just_past_its_limit_fails(tmp_path, name, value, message):
    fails(tmp_path, message, {name: value})


@pytest.mark.parametrize("saeb, worst", [(2.5, "+25.0% on SAE SAEB"), (2.2, "+19.0% on Q QB")])
def test_the_report_names_the_largest_relative_deviation(tmp_path, saeb, worst):
    assert f"Largest relative deviation: {worst}," in check(tmp_path, {"Cqqb2": 5.9, "Csaeb": saeb})


@pytest.mark.parametrize("values, extra, message", [
    (None, ["Cnew BL SAE 1.1e-15"], "BL SAE: 1.1000 fF fresh against 0.0000 fF committed"),
    ({"Cblq": None}, [], "BL Q: 0.0000 fF fresh against 1.7000 fF committed"),
])
def test_a_pair_missing_on_one_side_counts_zero(tmp_path, values, extra, message):
    fails(tmp_path, message, values, extra)


def test_a_new_pair_within_1_fF_passes_and_is_reported(tmp_path):
    text = check(tmp_path, extra=["Cnew BL SAE 0.9e-15"])
    assert "1 pairs absent or at 0 fF in the wiring file, the largest BL SAE at 0.9000 fF" in text


# NETS IN ONLY ONE OF THE TWO
def test_a_net_only_in_the_fresh_extraction_fails(tmp_path):
    fails(tmp_path, "in the fresh extraction and not in the wiring file: N1", extra=["Cn1 n1__a_1 VSS 1e-16"])


def test_a_net_only_in_the_wiring_file_fails(tmp_path):
    fails(tmp_path, "in the wiring file and not in the fresh extraction: H", {"Chvdd": None})


# LOPSIDED LATCH (FINDING E2): 0.05 fF, EITHER SIDE LARGER
@pytest.mark.parametrize("name, net", [("Csaeq", "SAE"), ("Csaeqb", "SAE"), ("Cblq", "BL"), ("Cblbqb", "BL")])
def test_a_net_0_04_fF_lopsided_passes(tmp_path, name, net):
    assert f"Worst lopsided net: {net}," in check(tmp_path, {name: {"Csaeq": 0.74, "Csaeqb": 0.74}.get(name, 1.74)})


@pytest.mark.parametrize("sae, bl, worst", [(0.74, 1.73, "SAE, SAE to Q 0.7400 fF against SAE to QB 0.7000 fF"),
                                             (0.73, 1.66, "BL, BL to Q 1.6600 fF against BLB to QB 1.7000 fF")])
def test_the_report_names_the_worst_lopsided_net(tmp_path, sae, bl, worst):
    assert f"Worst lopsided net: {worst}" in check(tmp_path, {"Csaeq": sae, "Cblq": bl})


@pytest.mark.parametrize("name, message", [
    ("Csaeq", "lopsided at SAE: SAE to Q 0.7600 fF, SAE to QB 0.7000 fF, +0.0600 fF apart"),
    ("Csaeqb", "lopsided at SAE: SAE to Q 0.7000 fF, SAE to QB 0.7600 fF, -0.0600 fF apart"),
    ("Cblq", "lopsided at BL: BL to Q 1.7600 fF, BLB to QB 1.7000 fF, +0.0600 fF apart"),
    ("Cblbqb", "lopsided at BL: BL to Q 1.7000 fF, BLB to QB 1.7600 fF, -0.0600 fF apart"),
])
def test_a_net_0_06_fF_lopsided_fails(tmp_path, name, message):
    fails(tmp_path, message, {name: {"Csaeq": 0.76, "Csaeqb": 0.76}.get(name, 1.76)})


@pytest.mark.parametrize("name, figures", [("Cdoutbqb", "DOUT to Q 0.1800 fF, DOUTB to QB 0.0000 fF"),
                                           ("Cdoutq", "DOUT to Q 0.0000 fF, DOUTB to QB 0.1800 fF")])
def test_a_net_whose_mirror_the_extraction_lacks_counts_zero(tmp_path, name, figures):
    # DOUTB or DOUT gone with its only pair
    fails(tmp_path, f"lopsided at DOUT: {figures}", {name: None})


# TOTALS OF Q AND QB: 0.1 fF, SPREAD OVER NETS EACH WITHIN 0.05 fF
def spread(side, apart):
    """Three couplings of one side raised, 0.09 or 0.11 fF in all."""
    names = ("Cqvss2", "Cqvdd", "Cfq") if side == "Q" else ("Cqbvss", "Cqbvdd", "Cfqb")
    bases = (1.0, 1.5, 2.3) if side == "Q" else (3.0, 1.5, 2.3)
    steps = (0.03, 0.03, 0.03) if apart == 0.09 else (0.04, 0.04, 0.03)
    return {name: round(base + step, 4) for name, base, step in zip(names, bases, steps)}


@pytest.mark.parametrize("side, sign", [("Q", "+"), ("QB", "-")])
def test_totals_0_09_fF_apart_pass(tmp_path, side, sign):
    assert f"{sign}0.0900 fF apart (limit 0.1 fF)" in check(tmp_path, spread(side, 0.09))


@pytest.mark.parametrize("side, message", [("Q", "differ by +0.1100 fF: 20.8100 fF against 20.7000 fF"),
                                           ("QB", "differ by -0.1100 fF: 20.7000 fF against 20.8100 fF")])
def test_totals_0_11_fF_apart_fail(tmp_path, side, message):
    fails(tmp_path, message, spread(side, 0.11))


def test_an_extraction_without_qb_fails(tmp_path):
    names = ["Cqqb1", "Cqqb2", "Cqbvss", "Cqbvdd", "Cblbqb", "Cblqb", "Csaeqb", "Cdoutbqb", "Cxbqb", "Cfqb"]
    fails(tmp_path, "the fresh extraction has no net QB", dict.fromkeys(names))


# FILES THAT CAN'T BE READ
@pytest.mark.parametrize("netlist_path, wiring_path, message", [
    (FOLDER / "missing.spice", WIRING, "missing.spice not found"),
    (NETLIST, FOLDER / "missing.toml", "missing.toml not found"),
])
def test_a_missing_file_fails(netlist_path, wiring_path, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        check_wiring.check("sa_cross", netlist_path, wiring_path)


def test_a_garbled_netlist_line_fails(tmp_path):
    fails(tmp_path, "'1e-15x' is not a capacitance", extra=["C99 q__a_1_2 VSS 1e-15x"])


@pytest.mark.parametrize("cell, kind, message", [
    ("sa_cross", "estimate", "is an estimate, not an extraction"),
    ("sa_cross_pair", "extracted", "is for sa_cross_pair, not sa_cross"),
])
def test_an_estimate_or_another_cells_wiring_file_fails(tmp_path, cell, kind, message):
    path = tmp_path / "other.wiring.toml"
    path.write_text(wiring.text(cell, kind, wiring.load(WIRING).capacitance, ["test"]))
    fails(tmp_path, message, wiring_path=path)


def test_every_failure_is_reported(tmp_path):
    text = fails(tmp_path, "Q QB: 12.1000 fF", {"Cqqb2": 6.1, "Csaeq": 0.76, "Chvdd": None})
    assert "lopsided at SAE" in text and "in the wiring file and not in the fresh extraction: H" in text
    with pytest.raises(DesignError, match="missing.spice not found\n- .*missing.toml not found"):
        check_wiring.check("sa_cross", FOLDER / "missing.spice", FOLDER / "missing.toml")


# COMMAND
def test_command_passes_and_fails_with_exit_1(capsys, tmp_path):
    assert main(["check", "wiring", "sa_cross", "--netlist", str(NETLIST), "--wiring", str(WIRING)]) == 0
    out, error = capsys.readouterr()
    assert "21 net pairs compared" in out and error == ""

    assert main(["check", "wiring", "sa_cross", "--netlist", str(tmp_path / "none.spice"), "--wiring", str(WIRING)]) == 1
    out, error = capsys.readouterr()
    assert out == "" and error.startswith("birsa: the wiring check of sa_cross fails:") and "none.spice not found" in error
