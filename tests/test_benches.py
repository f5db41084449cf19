import math
import re
import subprocess

import pytest

from birsa import design, netlist
from conftest import ROOT

CORNER = "tt_025C_3v30"
VDD = 3.3
BITLINE = 0.3e-12

@pytest.fixture(scope="module", autouse=True)
def core_copy():
    # The offset stand-ins wrap the real cell, so it is written again under
    # another name for them.
    devices = design.load(ROOT / "design" / "sa_cross.toml", netlist.roles("sa_cross"))
    netlist.write("sa_cross", devices, "design/sa_cross.toml", ROOT / "build" / "cases" / "sa_cross_core.spice",
                  name="sa_cross_core")


def simulate(config, bench):
    result = subprocess.run(
        ["signoff", "sim", f"tests/cases/{config}.toml", bench, "--schematic", "--corner", CORNER, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    log = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / CORNER / "run.log"
    text = log.read_text() if log.exists() else ""
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)\s*$", text, re.M)}
    return result, figures


def near(value, expected, fraction=0.10):
    return abs(value - expected) <= fraction * abs(expected)


# OFFSET SEARCH
def test_offset_with_150_mv_in_series_with_bl():
    result, figures = simulate("bench_offset_bl", "offset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(figures["offset_mv"] - (-150.0)) <= 10.0


def test_offset_with_150_mv_in_series_with_blb():
    result, figures = simulate("bench_offset_blb", "offset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(figures["offset_mv"] - 150.0) <= 10.0


def test_offset_search_that_never_flips_gives_no_figure():
    result, figures = simulate("bench_dout_low", "offset")
    assert "offset_mv" not in figures
    assert result.returncode != 0
    assert "offset_mv" in result.stdout


# READ BENCH
def test_read_with_no_output_edge_fails():
    result, figures = simulate("bench_dout_low", "read")
    assert result.returncode != 0
    assert "delay_ns" not in figures


def test_delay_through_a_known_rc():
    # 20 kohm into 10 fF inside and 10 fF of bench load, driven by a 100 ps
    # ramp; from SAE at 50 % to DOUT at 90 %
    tau, ramp = 20e3 * 20e-15, 100e-12
    expected = tau * math.log(10 * (tau / ramp) * (math.exp(ramp / tau) - 1)) - ramp / 2
    result, figures = simulate("bench_delay", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["delay_ns"], expected * 1e9)
    # the read of a zero sees the same edge, so DOUT reaches the rail
    assert near(figures["glitch_pct"], 100 * (1 - math.exp(-(2.5e-9 - ramp / 2) / tau)), 0.02)


@pytest.mark.parametrize("config, larger, smaller", [
    ("bench_kick_bl", "kick_bl_mv", "kick_blb_mv"),
    ("bench_kick_blb", "kick_blb_mv", "kick_bl_mv"),
])
def test_kickback_through_a_known_capacitor(config, larger, smaller):
    def coupled(capacitance):
        return 1e3 * capacitance * VDD / (capacitance + BITLINE)

    result, figures = simulate(config, "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures[larger], coupled(2e-15))
    assert near(figures[smaller], coupled(1e-15))
    assert near(figures["kickback_mv"], coupled(2e-15))


def test_energy_of_a_switched_resistor():
    expected = VDD**2 * 2.5e-9 / 10e3
    result, figures = simulate("bench_energy", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["energy_pj"], expected * 1e12)


def test_reset_is_charge_sharing_with_the_bitline():
    # 30 fF at VDD meets a bitline at VDD/2 - 50 mV in the read of a zero
    node = 30e-15
    expected = 1e3 * node * (VDD - (VDD / 2 - 0.05)) / (node + BITLINE)
    result, figures = simulate("bench_reset", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["reset_mv"], expected)


# IDLE AND RAMP BENCHES
def test_idle_current_of_a_known_leak():
    result, figures = simulate("bench_idle", "idle")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["current_na"], VDD / 3.3e9 * 1e9, 0.01)


def test_ramp_of_a_known_latch_rc():
    # 50 uA on 0.3 pF; the latch nodes follow through 100 kohm into 10 fF
    slope, tau = 50e-6 / BITLINE, 100e3 * 10e-15
    bitline = 0.1 / slope

    def split(time):
        return slope * (time - tau * (1 - math.exp(-time / tau)))

    low, high = bitline, 10 * bitline
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if split(middle) < 0.1 else (low, middle)
    result, figures = simulate("bench_ramp", "ramp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["bitline_ns"], bitline * 1e9)
    assert near(figures["lag_ns"], (low - bitline) * 1e9)
    assert near(figures["latch_split_mv"], 1e3 * split(bitline))
