import argparse

import pytest

from birsa import units
from birsa.design_error import DesignError

OPTIONS = {"--bitline-cap", "--precharge", "--yield-sigma", "--read-current", "--tedge"}
FORMS = {
    "bitline_cap": "such as 0.3p, 0.3pF or 300f (10 fF to 10 pF)",
    "read_current": "such as 50u, 50uA or 0.05m (1 uA to 1 mA)",
    "tedge": "such as 100p, 100ps or 0.5n (10 ps to 2 ns)",
    "precharge": "such as 0.5 (0.3 to 0.7)",
    "yield_sigma": "such as 3 (1 to 7)",
}


# ACCEPTED

@pytest.mark.parametrize("kind, text, value", [
    ("bitline_cap", "10f", 10e-15), ("bitline_cap", "10p", 10e-12), ("bitline_cap", "10000f", 10e-12),
    ("bitline_cap", "0.3p", 0.3e-12), ("bitline_cap", "0.3pF", 0.3e-12), ("bitline_cap", "0.3PF", 0.3e-12),
    ("bitline_cap", "300f", 0.3e-12), ("bitline_cap", "300fF", 0.3e-12), ("bitline_cap", "3e-13", 0.3e-12),
    ("bitline_cap", " 0.3p\t", 0.3e-12),
    ("read_current", "1u", 1e-6), ("read_current", "1m", 1e-3), ("read_current", "50u", 50e-6),
    ("read_current", "50uA", 50e-6), ("read_current", "50UA", 50e-6), ("read_current", "0.05m", 50e-6),
    ("read_current", "0.05mA", 50e-6),
    ("tedge", "10p", 10e-12), ("tedge", "2n", 2e-9), ("tedge", "500p", 500e-12), ("tedge", "500ps", 500e-12),
    ("tedge", "0.5n", 500e-12), ("tedge", "0.5ns", 500e-12),
    ("precharge", "0.3", 0.3), ("precharge", "0.7", 0.7), ("precharge", "0.5", 0.5),
    ("yield_sigma", "1", 1.0), ("yield_sigma", "7", 7.0), ("yield_sigma", "3", 3.0),
])
def test_accepted(kind, text, value):
    assert units.parse(kind, text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("kind", units.QUANTITIES)
def test_examples_are_accepted(kind):
    for example in units.QUANTITIES[kind].examples:
        units.parse(kind, example)


# REFUSED

@pytest.mark.parametrize("kind, text, message", [
    ("bitline_cap", "9.99f", "is 9.99 fF, outside"), ("bitline_cap", "10.01p", "is 10.01 pF, outside"),
    ("read_current", "0.99u", "is 990 nA, outside"), ("read_current", "1.01m", "is 1.01 mA, outside"),
    ("tedge", "9.9p", "is 9.9 ps, outside"), ("tedge", "2.01n", "is 2.01 ns, outside"),
    ("precharge", "0.299", "outside"), ("precharge", "0.701", "outside"),
    ("yield_sigma", "0.99", "outside"), ("yield_sigma", "7.01", "outside"),
    ("bitline_cap", "-0.3p", "is -300 fF, outside"), ("bitline_cap", "0p", "is 0 F, outside"),
    ("read_current", "-50u", "outside"), ("precharge", "-0.5", "outside"), ("yield_sigma", "0", "outside"),
    ("bitline_cap", "0.3F", "is 0.3 fF (ngspice reads F as femto), outside"),
    ("read_current", "1megA", "is 1 MA, outside"),
    ("bitline_cap", "0.3", "0.3 has no scale"), ("read_current", "50", "50 has no scale"),
    ("tedge", "5", "5 has no scale"), ("tedge", "5s", "5s has no scale"), ("bitline_cap", "0", "has no scale"),
    ("yield_sigma", "3u", "3u is not a plain number"), ("precharge", "0.5m", "is not a plain number"),
    ("precharge", "5e-1", "is not a plain number"),
    ("bitline_cap", "0.3pA", "has the unit A, not F"), ("read_current", "50uF", "has the unit F, not A"),
    ("tedge", "0.5nF", "has the unit F, not s"),
])
def test_refused(kind, text, message):
    with pytest.raises(DesignError) as refusal:
        units.parse(kind, text)
    assert message in str(refusal.value)
    assert str(refusal.value).endswith(FORMS[kind])


@pytest.mark.parametrize("kind", units.QUANTITIES)
@pytest.mark.parametrize("text", ["abc", "0.3.3p", "", "p", "0.3 p", "0.3pX", "nan", "inf", "-", "1e9999p"])
def test_garbled(kind, text):
    with pytest.raises(DesignError, match="is not a (SPICE|plain) number") as refusal:
        units.parse(kind, text)
    assert str(refusal.value).endswith(FORMS[kind])
    assert "\n" not in str(refusal.value)


def test_unknown_kind():
    with pytest.raises(DesignError, match="no quantity 'capacitance'"):
        units.parse("capacitance", "0.3p")


# CANONICAL TEXT

@pytest.mark.parametrize("kind, text, spice", [
    ("bitline_cap", "0.3pF", "0.3p"), ("bitline_cap", "300f", "300f"), ("bitline_cap", "3e-13", "3e-13"),
    ("bitline_cap", " 0.3PF ", "0.3p"), ("read_current", "50uA", "50u"), ("read_current", "0.05MA", "0.05m"),
    ("tedge", "500PS", "500p"), ("precharge", "0.5", "0.5"), ("yield_sigma", "3", "3"),
])
def test_canonical(kind, text, spice):
    assert units.canonical(kind, text) == spice


def test_canonical_refuses():
    with pytest.raises(DesignError, match="outside"):
        units.canonical("read_current", "1megA")


def test_ranges_text():
    assert units.ranges_text().splitlines() == [
        "--bitline-cap: 10 fF to 10 pF, such as 0.3p, 0.3pF or 300f",
        "--read-current: 1 uA to 1 mA, such as 50u, 50uA or 0.05m",
        "--tedge: 10 ps to 2 ns, such as 100p, 100ps or 0.5n",
        "--precharge: 0.3 to 0.7, such as 0.5",
        "--yield-sigma: 1 to 7, such as 3",
    ]


# COMMAND LINE

def test_argument():
    convert = units.argument("bitline_cap")
    assert convert("0.3pF") == "0.3p"
    with pytest.raises(argparse.ArgumentTypeError, match="0.3 has no scale"):
        convert("0.3")


@pytest.mark.parametrize("argv, joined", [
    (["--bitline-cap", "-0.3p"], ["--bitline-cap=-0.3p"]),
    (["--tedge", "-.5n", "--precharge", "-0.5"], ["--tedge=-.5n", "--precharge=-0.5"]),
    (["--out", "-file"], ["--out", "-file"]),
    (["--out", "-3"], ["--out", "-3"]),
    (["--bitline-cap=0.3p", "-v"], ["--bitline-cap=0.3p", "-v"]),
    (["--bitline-cap", "-"], ["--bitline-cap", "-"]),
    (["--bitline-cap", "--precharge", "0.5"], ["--bitline-cap", "--precharge", "0.5"]),
    (["-"], ["-"]),
    (["--bitline-cap"], ["--bitline-cap"]),
    (["--", "--bitline-cap", "-0.3p"], ["--", "--bitline-cap", "-0.3p"]),
])
def test_join_negative(argv, joined):
    assert units.join_negative(argv, OPTIONS) == joined


def test_negative_reaches_the_type(capsys):
    parser = argparse.ArgumentParser(prog="birsa")
    parser.add_argument("--bitline-cap", type=units.argument("bitline_cap"))
    assert parser.parse_args(["--bitline-cap", "0.3pF"]).bitline_cap == "0.3p"

    with pytest.raises(SystemExit) as exit:
        parser.parse_args(["--bitline-cap", "-0.3p"])
    assert exit.value.code == 2
    assert "expected one argument" in capsys.readouterr().err

    with pytest.raises(SystemExit) as exit:
        parser.parse_args(units.join_negative(["--bitline-cap", "-0.3p"], OPTIONS))
    assert exit.value.code == 2
    error = capsys.readouterr().err
    assert "usage: birsa" in error
    assert "argument --bitline-cap: -0.3p is -300 fF, outside the bitline capacitance range" in error
    assert "(10 fF to 10 pF)" in error
