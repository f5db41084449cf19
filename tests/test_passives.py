import re

import gdstk
import pytest

from birsa import passives
from birsa.cli import main
from birsa.design_error import DesignError
from birsa.passives import Factor
from conftest import CASES

HERE = CASES / "passives"
LEFS = {corner: HERE / f"{corner}.tlef" for corner in passives.CORNERS}
RULES = {corner: HERE / f"{corner}.rules" for corner in passives.CORNERS}
QUANTITIES = [("li1", "ground", None), ("li1", "coupling", None), ("li1", "under", "met1"),
              ("met1", "ground", None), ("met1", "coupling", None), ("met1", "over", "li1")]


# THE KIT'S FIGURES
def test_resistance_factors_by_hand():
    # min / nom / max of the excerpts: li1 8 / 10 / 13, mcon 2 / 5 / 12, met1 0.09 / 0.1 / 0.12
    found = passives.resistance_factors(LEFS, ["li1", "mcon", "met1"])
    assert (found["li1"].low, found["li1"].high) == pytest.approx((0.8, 1.3))
    assert (found["mcon"].low, found["mcon"].high) == pytest.approx((0.4, 2.4))
    assert (found["met1"].low, found["met1"].high) == pytest.approx((0.9, 1.2))
    assert "{min,nom,max}.tlef: RESISTANCE RPERSQ 8 / 10 / 13" in found["li1"].source


def test_capacitance_factors_by_hand():
    # The rows that each quantity reads, min / nom / max (pF/um):
    #   li1 ground     Metal 1 OVER 0 at 2.0 um, fringe      3.6 / 4.0 / 4.4 e-5
    #   li1 coupling   Metal 1 OVER 0 at 0.2 um, coupling    0.85 / 1.0 / 1.2 e-4
    #   li1 under met1 Metal 1 UNDER 2 at 2.0 um, fringe     4.0 / 5.0 / 6.5 e-5
    #   met1 ground    Metal 2 OVER 0 at 1.5 um, fringe      4.05 / 4.5 / 4.95 e-5
    #   met1 coupling  Metal 2 OVER 0 at 0.15 um, coupling   1.14 / 1.2 / 1.08 e-4 (max under nom)
    #   met1 over li1  Metal 2 OVER 1 at 1.5 um, fringe      4.5 / 6.0 / 7.5 e-5
    found = passives.capacitance_factors(RULES, QUANTITIES)
    hand = [0.9, 1.1, 0.85, 1.2, 0.8, 1.3, 0.9, 1.1, 0.95, 0.9, 0.75, 1.25]
    assert [value for key in QUANTITIES for value in (found[key].low, found[key].high)] == pytest.approx(hand)


@pytest.mark.parametrize("nom, message", [
    ("missing.tlef", "not found"),
    ("no_met1.tlef", "no_met1.tlef gives no resistance for the layer met1"),
    ("garbled.tlef", "garbled.tlef line 4: '1O.0' is not a resistance"),
    ("no_semicolon.tlef", "no_semicolon.tlef line 9: a RESISTANCE line that can't be read"),
])
def test_a_lef_that_cannot_be_read_fails(nom, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        passives.resistance_factors(LEFS | {"nom": HERE / nom}, ["li1", "mcon", "met1"])


@pytest.mark.parametrize("nom, message", [
    ("missing.rules", "not found"),
    ("garbled.rules", "garbled.rules line 12: '4.0e-5x' is not a number of the rules"),
    ("short.rules", "short.rules line 13: Metal 1 OVER 0 holds 3 rows, not the 4 that it announces"),
    ("no_end.rules", "the table Metal 2 OVER 1 has no END DIST"),
    ("no_over_1.rules", "has no table Metal 2 OVER 1, for the over capacitance of met1"),
])
def test_rules_that_cannot_be_read_fail(nom, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        passives.capacitance_factors(RULES | {"nom": HERE / nom}, QUANTITIES)


@pytest.mark.parametrize("rows", [
    [(0.2, 1.0e-4, 1.0e-5, 0), (0.4, 5.0e-5, 2.0e-5, 0), (1.0, 0, 3.0e-5, 0), (2.0, 0, 4.0e-5, 0)],
    [(2.0, 0, 4.0e-5, 0), (1.0, 0, 3.0e-5, 0), (0.4, 5.0e-5, 2.0e-5, 0), (0.2, 1.0e-4, 1.0e-5, 0)],
])
def test_the_rows_read_are_the_nearest_and_the_farthest_in_either_order(rows):
    tables = {(1, "OVER", 0, None): rows}
    assert passives.rules_figure(tables, "rules", "li1", "coupling") == 1.0e-4
    assert passives.rules_figure(tables, "rules", "li1", "ground") == 4.0e-5


@pytest.mark.parametrize("case", ["widths_narrow_first.rules", "widths_wide_first.rules"])
def test_the_least_width_is_read_in_either_order(case):
    tables = passives.read_rules(HERE / case)
    assert passives.rules_figure(tables, case, "li1", "ground") == 4.0e-5


@pytest.mark.parametrize("factors", [
    [Factor(0.8, 1.3, "a"), Factor(0.7, 1.1, "b")],
    [Factor(0.7, 1.1, "b"), Factor(0.8, 1.3, "a")],
])
def test_the_bound_is_the_least_low_and_the_greatest_high_in_either_order(factors):
    found = passives.bound(factors)
    assert (found.low, found.high) == (0.7, 1.3)


@pytest.mark.parametrize("order", [[1, 2, 3, 4], [4, 3, 2, 1]])
def test_the_bound_holds_only_the_figures_of_the_lines_that_the_cell_holds(order):
    # Lines 1 and 2 are the LEF's and in the wiring; line 3 is the LEF's but not in it; line 4 is in it,
    # with a factor from the tech file's corner styles
    known = [Factor(0.8, 1.3, "lef"), Factor(0.7, 1.1, "lef"), Factor(0.1, 9.0, "lef")]
    figures = {1: known[0], 2: known[1], 3: known[2], 4: Factor(0.5, 2.0, "tech")}
    parts = {"R": {index: {1: 0.5, 2: 0.3, 3: 0.0, 4: 0.2}[index] for index in order}, "C": {1: 1.0}}
    found = passives.used_bounds(figures, known, parts)
    assert (found["R"].low, found["R"].high) == (0.7, 1.3)
    assert (found["C"].low, found["C"].high) == (0.8, 1.3)


def test_no_factor_to_bound_by_fails():
    with pytest.raises(DesignError, match="no factor to bound"):
        passives.bound([])


def test_real_kit_li1_sheet_resistance():
    # sky130_fd_sc_hd__{min,nom,max}.tlef, LAYER li1, RESISTANCE RPERSQ 9.2 / 12.8 / 17.0 ohm:
    # low 9.2 / 12.8 = 0.71875, high 17.0 / 12.8 = 1.328125
    lefs, _, _ = passives.kit_files()
    found = passives.resistance_factors(lefs, ["li1"])["li1"]
    assert (found.low, found.high) == pytest.approx((0.71875, 1.328125), abs=1e-9)


# THE MAGIC TECH FILE
def _lines():
    return {" ".join(line.words[:3]): line for line in passives.read_tech(HERE / "tech.tech") if line.active("")}


def test_each_line_has_its_layer_and_kind():
    lines = _lines()
    assert passives.line_layer(lines["resist (allli)/locali 10000"]) == ("li1", "R", None)
    assert passives.line_layer(lines["resist (allpolynonres)/active 40000"]) == ("poly", "R", None)
    assert passives.line_layer(lines["contact pc 100000"]) == ("licon", "R", None)
    assert passives.line_layer(lines["contact mcon 5000"]) == ("mcon", "R", None)
    assert passives.line_layer(lines["defaultareacap allli locali"]) == ("li1", "ground", None)
    assert passives.line_layer(lines["defaultsidewall allli locali"]) == ("li1", "coupling", None)
    assert passives.line_layer(lines["defaultoverlap allm1 metal1"]) == ("met1", "over", "li1")
    assert passives.line_layer(lines["defaultsideoverlap allli locali"]) == ("li1", "under", "met1")
    assert passives.line_layer(lines["defaultareacap *poly active"]) == ("poly", "ground", None)


def test_each_nominal_line_takes_its_factor():
    every = passives.read_tech(HERE / "tech.tech")
    lines = _lines()
    resistance = passives.resistance_factors(LEFS, ["li1", "mcon", "met1"])
    capacitance = passives.capacitance_factors(RULES, QUANTITIES)
    bounds = {"R": passives.bound(resistance.values()), "C": passives.bound(capacitance.values())}
    found = passives.line_factors(every, resistance, capacitance, bounds)

    def factor(key):
        return found[lines[key].index].low, found[lines[key].index].high
    assert factor("resist (allli)/locali 10000") == pytest.approx((0.8, 1.3))             # the LEF's
    assert factor("contact mcon 5000") == pytest.approx((0.4, 2.4))
    assert factor("defaultareacap allli locali") == pytest.approx((0.9, 1.1))              # li1 ground
    assert factor("defaultsidewall allli locali") == pytest.approx((0.85, 1.2))            # li1 coupling
    assert factor("defaultoverlap allm1 metal1") == pytest.approx((0.75, 1.25))            # met1 over li1
    assert factor("defaultsideoverlap allli locali") == pytest.approx((0.8, 1.3))          # li1 under met1
    # No LEF or rules figure: the tech file's own corner styles, 36000 / 40000 / 46000 and so on
    assert factor("resist (allpolynonres)/active 40000") == pytest.approx((0.9, 1.15))
    assert factor("contact pc 100000") == pytest.approx((0.5, 1.6))
    assert factor("defaultareacap *poly active") == pytest.approx((0.8, 1.25))
    # Its corner styles give poly's sidewall in another form (with an offset): the bound of all C factors
    assert factor("defaultsidewall *poly active") == pytest.approx((0.75, 1.3))
    assert found[lines["defaultsidewall *poly active"].index].source.startswith("bound")
    # A line that every style shares keeps its figure
    assert factor("contact mimcc 2000") == (1.0, 1.0)


def test_a_changed_tech_file_keeps_whole_milliohms():
    every = passives.read_tech(HERE / "tech.tech")
    lines = _lines()
    text = passives.changed_tech(HERE / "tech.tech", every, {lines["resist (allli)/locali 10000"].index: 1.02345,
                                                             lines["defaultsidewall allli locali"].index: 0.85})
    assert " resist (allli)/locali 10234" in text.splitlines()
    assert " defaultsidewall allli locali 17 0.2" in text.splitlines()


@pytest.mark.parametrize("case, message", [
    ("missing.tech", "not found"),
    ("tech_garbled.tech", "tech_garbled.tech line 15: '5k00' is not a value of the tech file"),
    ("tech_no_extract.tech", "has no extract section"),
])
def test_a_tech_file_that_cannot_be_read_fails(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        passives.read_tech(HERE / case)


# SCALING
def test_shares_at_the_limits():
    factors = {1: Factor(0.5, 2.0, "x"), 2: Factor(1.0, 1.0, "y")}
    bounds = Factor(0.1, 3.0, "bound")
    # Shares adding up to 1.049 or 0.951 are the whole: 100 * (0.5 * s1 + 1.0 * s2) / total
    assert passives.scale(100, {1: 0.5, 2: 0.549}, factors, bounds, "low", "R")[0] == pytest.approx(
        100 * (0.25 + 0.549) / 1.049)
    assert passives.scale(100, {1: 0.5, 2: 0.451}, factors, bounds, "low", "R") == pytest.approx(
        (100 * (0.25 + 0.451) / 0.951, 0.0))
    # 0.949: the 0.051 that no line accounts for takes the bound, 0.1 low
    value, rest = passives.scale(100, {1: 0.5, 2: 0.449}, factors, bounds, "low", "R")
    assert rest == pytest.approx(0.051)
    assert value == pytest.approx(100 * (0.25 + 0.449 + 0.051 * 0.1))
    with pytest.raises(DesignError, match="add up to 1.051, more than the whole"):
        passives.scale(100, {1: 0.5, 2: 0.551}, factors, bounds, "low", "R")


def test_a_star_is_reduced_to_its_mesh_by_hand():
    # Legs of 1, 2 and 2 ohm to a centre: 2 S in all, so a-b and a-d 1 * 0.5 / 2 S = 4 ohm,
    # b-d 0.5 * 0.5 / 2 S = 8 ohm
    found = passives.reduce([("a", "c", 1.0), ("c", "b", 2.0), ("d", "c", 2.0)], {"a", "b", "d"})
    assert found == pytest.approx({("a", "b"): 4.0, ("a", "d"): 4.0, ("b", "d"): 8.0})


def test_a_tiny_netlist_scaled_by_hand():
    # Rw0 A - A__a_5_5t0 is 100 ohm: Magic's 60 ohm of li1 (line 1) in series with 40 ohm of mcon (line 2)
    # through a node that the netlist does not keep. Cw0 is all of A's 2 fF to VSS, 1.8 fF at the
    # low figures and 2.3 fF at the high ones (as Magic would give them at each side).
    netlist = passives.read_netlist(HERE / "tiny.spice", "sa_cross")
    raw = [("A", "A__a_5_5n0", 60.0), ("A__a_5_5n0", "A__a_5_5t0", 40.0)]
    shares = {0: {1: 1.0}, 1: {2: 1.0}}
    factors = {1: Factor(0.8, 1.3, "li1"), 2: Factor(0.4, 2.4, "mcon")}
    nets = {("A", "VSS"): 2e-15}
    low = passives.scaled_values(netlist, raw, shares, factors, Factor(0.1, 3, "b"), nets, {("A", "VSS"): 1.8e-15}, "low")
    high = passives.scaled_values(netlist, raw, shares, factors, Factor(0.1, 3, "b"), nets, {("A", "VSS"): 2.3e-15}, "high")
    assert low[0] == pytest.approx({3: 60 * 0.8 + 40 * 0.4, 4: 1.8e-15})    # 64 ohm
    assert high[0] == pytest.approx({3: 60 * 1.3 + 40 * 2.4, 4: 2.3e-15})   # 174 ohm
    assert low[1:] == (0.0, 0.0)
    text = passives.scaled_text(netlist, low[0], "low").splitlines()
    assert "Rw0 A A__a_5_5t0 64" in text and "Cw0 A__a_5_5t0 VSS 1.8e-15" in text and "Rtie0 B B 1m" in text


def test_a_capacitance_that_a_corner_loses_is_left_as_a_comment():
    netlist = passives.read_netlist(HERE / "tiny.spice", "sa_cross")
    values, _, lost = passives.scaled_values(netlist, [("A", "A__a_5_5t0", 100.0)], {0: {1: 1.0}},
                                             {1: Factor(0.8, 1.3, "li1")}, Factor(0.1, 3, "b"),
                                             {("A", "VSS"): 2e-15}, {("A", "B"): 1e-18}, "low")
    assert values[4] == 0 and lost == 1e-18
    assert "* Cw0 A__a_5_5t0 VSS 2e-15 (none at the kit's low figures)" in passives.scaled_text(netlist, values, "low")


# NAMES AND THE GIVEN NETLIST
def test_magic_names_become_signoffs():
    netlist = passives.read_netlist(HERE / "labelled.spice", "sa_cross")
    magic = passives.Extraction([("BL", "BL.n0", 10.0), ("a_7_7.n0", "a_7_7.t0", 20.0)], [],
                                [["a_7_7.t0", "BL.n0", "VSS", "VSS"]])
    name = passives.namer(netlist, {"BL", "BL.n0", "a_7_7.n0", "a_7_7.t0", "a_7_7#", "VSS"})
    assert name("BL.n0") == "BL__label3xn0" and name("a_7_7#") == "q" and name("VSS") == "VSS"
    # The last of a net's wired pieces is named as the net, as signoff does
    assert passives.renamed(magic, name, netlist.ports) == [("BL", "BL__label3xn0", 10.0), ("q__a_7_7n0", "q", 20.0)]


def test_a_net_that_the_netlist_lacks_fails():
    netlist = passives.read_netlist(HERE / "labelled.spice", "sa_cross")
    with pytest.raises(DesignError, match="Magic finds a net a_9_9 that .* does not hold"):
        passives.namer(netlist, {"BL.n0", "a_9_9.t0"})


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "not found"),
    ("tiny_inductor.spice", "line 6: neither wiring (Rw, Cw), one of signoff's ties nor a device: L1 A B 1n"),
    ("tiny_garbled.spice", "line 5: '2e-1x5' is not a number"),
    ("tiny_no_ends.spice", "subcircuit sa_cross has no .ends"),
])
def test_a_netlist_that_cannot_be_read_fails(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        passives.read_netlist(HERE / case, "sa_cross")


def test_magics_netlist_is_read_with_its_floating_marks():
    found = passives.read_magic("R0 a b 1.5\nC1 a VSS 0.86502f $ **FLOATING\nX0 a b c d model w=1\n", "flat.spice")
    assert found.resistors == [("a", "b", 1.5)] and found.capacitors == [("a", "VSS", pytest.approx(0.86502e-15))]
    assert found.devices == [["a", "b", "c", "d"]]
    with pytest.raises(DesignError, match="line 1: '1.5q' is not a number"):
        passives.read_magic("R0 a b 1.5q\n", "flat.spice")


def test_the_given_netlist_must_be_magics_to_a_thousandth():
    given = {("a", "b"): 100.0}
    assert passives._check({("a", "b"): 100.09}, given, "n", "resistance between", 1e-3, absolute=0) == pytest.approx(9e-4)
    with pytest.raises(DesignError, match="is 100, where Magic's extraction gives 100.11"):
        passives._check({("a", "b"): 100.11}, given, "n", "resistance between", 1e-3, absolute=0)
    with pytest.raises(DesignError, match="lacks the resistance between a and c"):
        passives._check({("a", "b"): 100.0, ("a", "c"): 5.0}, given, "n", "resistance between", 1e-3)


# SIGNOFF CONFIGURATION
def test_a_configuration_copy_sets_the_extracted_netlist():
    text = passives.config_text(HERE / "config.toml", "sa_cross", "build/passives/sa_cross.low.spice")
    assert '[[cell]]\nextracted = "build/passives/sa_cross.low.spice"\nname = "sa_cross"' in text
    assert text.count("extracted") == 1


@pytest.mark.parametrize("config, cell, message", [
    ("missing.toml", "sa_cross", "not found"),
    ("config.toml", "sa_mirror", "has no [[cell]] named sa_mirror"),
])
def test_a_configuration_without_the_cell_fails(config, cell, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        passives.config_text(HERE / config, cell, "x.spice")


# MAGIC AND THE COMMAND
def test_the_flat_layout_leaves_out_pins_and_the_labels_below_the_top(tmp_path):
    library = gdstk.Library()
    below = library.new_cell("below")
    below.add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20), gdstk.Label("Q", (0.5, 0.5), layer=67, texttype=5))
    top = library.new_cell("sa_cross")
    top.add(gdstk.Reference(below, (2, 0)), gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=16),
            gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20), gdstk.Label("A", (0.5, 0.5), layer=67, texttype=5))
    library.write_gds(str(tmp_path / "cell.gds"))
    flat = gdstk.read_gds(str(passives.flatten(tmp_path / "cell.gds", "sa_cross", tmp_path / "flat.gds"))).cells[0]
    assert sorted((polygon.layer, polygon.datatype) for polygon in flat.polygons) == [(67, 20), (67, 20)]
    assert [label.text for label in flat.labels] == ["A"]
    with pytest.raises(DesignError, match="holds no cell sa_mirror"):
        passives.flatten(tmp_path / "cell.gds", "sa_mirror", tmp_path / "flat.gds")
    with pytest.raises(DesignError, match="layout .* not found"):
        passives.flatten(tmp_path / "missing.gds", "sa_cross", tmp_path / "flat.gds")


def test_without_magic_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="magic is not on PATH"):
        passives.run_magic(tmp_path / "run", HERE / "tech.tech", passives.FIRST, tmp_path / "flat.gds")


def test_magic_that_stops_early_fails(tmp_path):
    with pytest.raises(DesignError, match="magic stopped early"):
        passives.run_magic(tmp_path / "run", HERE / "tech.tech", passives.FIRST, tmp_path / "missing.gds")


@pytest.mark.parametrize("argv, message", [
    (["passives", "sa_cross_pair", "--netlist", "x.spice", "--out-dir", "out"], "scales the wiring of sa_cross, not of sa_cross_pair"),
    (["passives", "sa_cross", "--netlist", "missing.spice", "--out-dir", "out"], "extracted netlist missing.spice not found"),
])
def test_the_command_fails_on_another_cell_or_a_missing_netlist(argv, message, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(argv) == 1
    assert message in capsys.readouterr().err


def test_a_resistor_is_found_by_its_nodes_in_either_order_and_a_doubled_pair_is_dropped():
    found = passives.matched([("b", "a", 10.0), ("c", "a", 5.0), ("a", "c", 7.0), ("d", "e", 1.0)])
    assert found == {("a", "b"): 10.0, ("d", "e"): 1.0}
