from birsa import netlist, spice
from birsa.design_error import DesignError
from birsa.sizing.decks import bench_body, cells_text
from birsa.sizing.settings import cell_config


LATCH_MEASURES = ("t_latch", "lag_ns", "latch_ns", "latch_split_mv")

# The split that the ramp bench times in each amplifier: the latch nodes, or
# the input pair's gates where they sit on the bitlines behind the column devices
SPLIT = {"sa_cross": ("v(xdut.Q)-v(xdut.QB)", "Q - QB"), "sa_mirror": ("v(BL)-v(BLB)", "BL - BLB at the input pair's gates")}


def sense_delays(devices, settings, swing_mv, corner_names, tag, wiring=None, circuit="sa_cross"):
    """Time from the start of the read current until Q - QB holds the swing, at each corner.

    A latch whose input pair sits on the bitlines senses the bitline split
    itself, and its latch nodes are reset while SAE is low, so its delay is
    the bitline's time.
    """
    cell = netlist.cell_of(circuit)
    ramp = bench_body("ramp", settings, cell=cell, iread=f"{settings.read_current:g}", swing=f"{swing_mv * 1e-3:g}")
    probe = SPLIT["sa_cross"][0]
    if ramp.count(probe) != 2:
        raise DesignError(f"benches/ramp.sp no longer times {probe} as the sizing step expects")
    body = cells_text(devices, wiring=wiring, circuit=circuit) + ramp.replace(probe, SPLIT[cell][0])
    figures = ("bitline_ns", "lag_ns", "latch_ns")
    on_bitlines = netlist.circuit_spec(cell, circuit).get("senses") == "bitlines"
    runs = [spice.Run(f"{tag}/ramp_{corner}", body, corner, 1, figures, may_fail=LATCH_MEASURES if on_bitlines else (),
                      config=cell_config(cell))
            for corner in corner_names]
    found = {}
    for corner, result in zip(corner_names, spice.simulate_all(runs), strict=True):
        if on_bitlines:
            result = dict(result, lag_ns=0.0, latch_ns=result["bitline_ns"])
        if not 0 < result["bitline_ns"] <= result["latch_ns"]:
            raise DesignError(f"the ramp run at {corner} gave a latch time of {result['latch_ns']} ns "
                              f"before the bitline time of {result['bitline_ns']} ns")
        found[corner] = result
    return found


def hand_bitline_ns(settings, swing_mv):
    """C dV / I on the bitline."""
    return settings.bitline_cap * swing_mv * 1e-3 / settings.read_current * 1e9
