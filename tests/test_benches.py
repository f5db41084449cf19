import math
import re
import subprocess

import pytest

from birsa import design, netlist
from conftest import CASES, ROOT, layered

CORNER = "tt_025C_3v30"
VDD = 3.3
BITLINE = 0.3e-12
EDGE = 100e-12
HIGH = 2.5e-9

@pytest.fixture(scope="module", autouse=True)
def core_copy():
    # The offset stand-ins wrap the real cell, so it is written again under
    # another name for them.
    devices = design.load(ROOT / "design" / "sa_cross.toml", netlist.roles("sa_cross"))
    netlist.write("sa_cross", devices, "design/sa_cross.toml", ROOT / "build" / "cases" / "sa_cross_core.spice",
                  name="sa_cross_core")

    # the real cell with its foot at 0.42 / 4 um, for the read bench
    weak = layered(CASES / "foot_weak.toml", ROOT / "build" / "cases")
    devices = design.load(weak, netlist.roles("sa_cross"))
    netlist.write("sa_cross", devices, "tests/cases/foot_weak.toml",
                  ROOT / "build" / "cases" / "sa_cross_foot_weak.spice")


def simulate(config, bench, corner=CORNER):
    result = subprocess.run(
        ["signoff", "sim", f"tests/cases/{config}.toml", bench, "--schematic", "--corner", corner, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    log = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner / "run.log"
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


def rc_output(start, end, tau, initial, time):
    """An RC driven by a ramp from start to end over one SAE edge."""
    slope = (end - start) / EDGE
    if time <= EDGE:
        return start + slope * time - slope * tau + (initial - start + slope * tau) * math.exp(-time / tau)
    settled = rc_output(start, end, tau, initial, EDGE)
    return end + (settled - end) * math.exp(-(time - EDGE) / tau)


def rc_crossing(start, end, tau, initial, level):
    """Time from the start of the ramp until the RC output passes level."""
    low, high = 0.0, EDGE + 50 * tau
    rising = end > start
    for _ in range(80):
        middle = (low + high) / 2
        below = rc_output(start, end, tau, initial, middle) < level
        low, high = (middle, high) if below == rising else (low, middle)
    return low


def read_delays(tau_one, tau_zero, zero_level):
    """delay_one_ns and delay_zero_ns of a stand-in that follows SAE through an RC.

    In the read of a one DOUT follows SAE with tau_one. In the read of a zero
    it follows zero_level times SAE with tau_zero and falls with SAE, so the
    time runs from SAE rise at 50 % to DOUT falling through 10 %.
    """
    one = rc_crossing(0, VDD, tau_one, 0, 0.9 * VDD) - EDGE / 2
    held = rc_output(0, zero_level * VDD, tau_zero, 0, HIGH)
    zero = HIGH - EDGE / 2 + rc_crossing(zero_level * VDD, 0, tau_zero, held, 0.1 * VDD)
    return one * 1e9, zero * 1e9


def test_delay_through_a_known_rc():
    # 20 kohm into 10 fF inside and 10 fF of bench load, driven by a 100 ps
    # ramp; from SAE at 50 % to DOUT at 90 %
    tau, ramp = 20e3 * 20e-15, EDGE
    expected = tau * math.log(10 * (tau / ramp) * (math.exp(ramp / tau) - 1)) - ramp / 2
    result, figures = simulate("bench_delay", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["delay_one_ns"], expected * 1e9)
    # the read of a zero sees the same edge, so DOUT reaches the rail and
    # the delay is its fall through 10 % after SAE falls
    assert near(figures["glitch_pct"], 100 * (1 - math.exp(-(HIGH - ramp / 2) / tau)), 0.02)
    _, zero = read_delays(tau, tau, 1.0)
    assert near(figures["delay_zero_ns"], zero, 0.02)
    assert figures["delay_ns"] == figures["delay_zero_ns"]


def test_delay_of_a_good_read_of_a_zero_is_zero():
    one, _ = read_delays(20e3 * 20e-15, 20e3 * 20e-15, 0.0)
    result, figures = simulate("bench_delay_rc_one", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["delay_zero_ns"] == 0
    assert figures["glitch_pct"] < 1.0
    assert near(figures["delay_ns"], one)


def test_delay_of_a_zero_held_at_half_supply_until_sae_falls():
    # 5 kohm into 20 fF in the read of a one; in the read of a zero a
    # second 5 kohm halves SAE, so 2.5 kohm into 20 fF
    one, zero = read_delays(5e3 * 20e-15, 2.5e3 * 20e-15, 0.5)
    result, figures = simulate("bench_delay_half_zero", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["delay_one_ns"], one)
    assert near(figures["glitch_pct"], 50.0, 0.02)
    assert near(figures["delay_ns"], zero, 0.02)
    assert 2.5 < figures["delay_ns"] < 2.7


@pytest.mark.parametrize("config, zero", [("bench_zero_at_9pct", False), ("bench_zero_at_11pct", True)])
def test_read_of_a_zero_just_either_side_of_10_percent(config, zero):
    # 9.1 kohm over 900 ohm, and 8.9 kohm over 1.1 kohm, into 20 fF
    tau = 9.1e3 * 900 / 10e3 * 20e-15 if not zero else 8.9e3 * 1.1e3 / 10e3 * 20e-15
    result, figures = simulate(config, "read")
    assert result.returncode == 0, result.stdout + result.stderr
    if zero:
        _, expected = read_delays(tau, tau, 0.11)
        assert near(figures["delay_zero_ns"], expected, 0.01)
        assert figures["delay_ns"] == figures["delay_zero_ns"]
    else:
        assert figures["delay_zero_ns"] == 0
        assert figures["delay_ns"] == figures["delay_one_ns"]


def test_read_of_a_one_just_short_of_90_percent_gives_no_delay():
    result, figures = simulate("bench_one_at_89pct", "read")
    assert result.returncode != 0
    assert "delay_ns" not in figures and figures["delay_zero_ns"] == 0


def test_read_of_a_one_just_past_90_percent_gives_its_delay():
    # 900 ohm over 9.1 kohm into 20 fF settles at 91 % of VDD
    tau = 900 * 9.1e3 / 10e3 * 20e-15
    expected = rc_crossing(0, 0.91 * VDD, tau, 0, 0.9 * VDD) - EDGE / 2
    result, figures = simulate("bench_one_at_91pct", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["delay_ns"], expected * 1e9, 0.05)


@pytest.mark.xfail(strict=True, reason="birsa:miss:read_weak_foot_tt in signoff/pending: the latch resolves "
                   "the read of a zero before SAE falls, so DOUT falls back at about 1.7 ns")
def test_real_cell_with_a_weak_foot_is_slow_at_the_typical_corner():
    result, figures = simulate("bench_foot_weak", "read")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["delay_ns"] > 2.0


def test_real_cell_with_a_weak_foot_is_slow_at_the_slow_hot_corner():
    result, figures = simulate("bench_foot_weak", "read", corner="ss_125C_2v97")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["glitch_pct"] > 90.0
    assert figures["delay_ns"] > 2.0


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
    assert near(figures["latch_ns"], low * 1e9)


def test_sense_enable_delay_against_the_hand_figure():
    # C dV / I on the bitline plus the RC lag into the latch node: 0.6 ns
    # and 20 kohm into 10 fF; the column device adds a little to the R
    hand = BITLINE * 0.1 / 50e-6 + 20e3 * 10e-15
    result, figures = simulate("bench_ramp_fast", "ramp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert near(figures["latch_ns"], hand * 1e9, 0.10)
