from birsa import netlist, spice
from birsa.design_error import DesignError
from birsa.sizing.decks import bench_body, cells_text


LATCH_MEASURES = ("t_latch", "lag_ns", "latch_ns", "latch_split_mv")


def sense_delays(devices, settings, swing_mv, corner_names, tag, wiring=None, circuit="sa_cross"):
    """Time from the start of the read current until Q - QB holds the swing, at each corner.

    A latch whose input pair sits on the bitlines senses the bitline split
    itself, and its latch nodes are reset while SAE is low, so its delay is
    the bitline's time.
    """
    body = cells_text(devices, wiring=wiring, circuit=circuit) + bench_body(
        "ramp", settings, iread=f"{settings.read_current:g}", swing=f"{swing_mv * 1e-3:g}")
    figures = ("bitline_ns", "lag_ns", "latch_ns")
    on_bitlines = netlist.circuit_spec("sa_cross", circuit).get("senses") == "bitlines"
    runs = [spice.Run(f"{tag}/ramp_{corner}", body, corner, 1, figures, may_fail=LATCH_MEASURES if on_bitlines else ())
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
