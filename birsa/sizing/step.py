import math
import time

from birsa import design, mismatch, netlist, spice, study, wiring as wiring_file
from birsa.design_error import DesignError
from birsa.layout import amplifier
from birsa.sizing import pairs, roles, rows, verdict
from birsa.sizing.offset import conditions, hand_sigma, offset_rows, sensitivities, worst_offset
from birsa.sizing.sense import sense_delays
from birsa.sizing.settings import CONFIG, MIN_SWING_MV, START, TARGET, WIRING, limits
from birsa.toml_file import read_toml

PASSES = 3          # of the pairs and the other roles in turn
PAIRS = ("pair", "load")

# The mirror's single output inverter switches at a level of its own, while
# OUT balances at the level of the mirror's diode, so every role moves its
# nominal offset: its roles are held to the offset target as well
OFFSET_IN_ROLES = ("sa_mirror",)


def offset_check(bounds, needed, coefficients, settings, context):
    """The offset target as a check of the roles' sweeps, on the sensitivities last measured."""
    def sigma(devices, corner, tedge):
        values = context["measured"].get((corner, tedge))
        if values is None:
            return math.inf
        return settings.yield_sigma * hand_sigma(devices, coefficients, corner, values)

    limit = TARGET * bounds["offset_mv"]
    return rows.OffsetCheck("offset target", "offset", "offset_mv", limit, bounds["offset_mv"], tuple(needed), "mV",
                            sigma)


def sized_roles(start, circuit):
    """The roles that the start file gives the step to size."""
    data = read_toml(start, "start file")
    sized = data.get("sized")
    if not isinstance(sized, list) or not all(isinstance(role, str) for role in sized):
        raise DesignError(f"start file {start} has no list sized of the roles to size")
    known = netlist.roles(netlist.cell_of(circuit), circuit)
    unknown = [role for role in sized if role not in known]
    if unknown:
        raise DesignError(f"start file {start} sizes {', '.join(unknown)}, which circuit {circuit} does not hold")
    if ("pair" in sized) != ("load" in sized):
        raise DesignError(f"start file {start} must size both pairs or neither")
    return sized


def resolved(evaluation, needed, bound, measured):
    """The offset conditions whose read, where there is one, resolves within the delay row.

    Where the read of a one does not reach full rail within the delay row, the
    latch there resolves a small input only at the end of the window, so the
    offset is set by the delay and not by the pairs' mismatch. Where the
    offset search found no decision at all, the same holds.
    """
    kept, set_aside = [], []
    for corner, tedge in needed:
        result = evaluation.figures.get(("read", corner, tedge))
        late = result is not None and (result["delay_ns"] is None or result["delay_ns"] > bound)
        undecided = measured.get((corner, tedge)) is None
        (set_aside if late or undecided else kept).append((corner, tedge))
    if not kept:
        raise DesignError("the read misses the delay row at every condition of the offset rows")
    return kept, set_aside


def size(settings, mismatch_path, start=START, config=CONFIG, wiring_path=WIRING, circuit="sa_cross", tag=None,
         report=None):
    if not 0 < settings.precharge < 1:
        raise DesignError(f"precharge {settings.precharge} is not a fraction of VDD")
    if min(settings.bitline_cap, settings.yield_sigma, settings.read_current) <= 0:
        raise DesignError("the bitline capacitance, the yield sigma and the read current must be positive")
    tag = tag or f"size/{circuit}"
    coefficients = mismatch.coefficients(mismatch_path)
    bounds = limits(config)
    corner_names = study.corners(config)
    offset_list = offset_rows(config)
    needed = conditions(offset_list)
    found = rows.checks(config)
    cell = netlist.cell_of(circuit)
    sized = sized_roles(start, circuit)
    devices = design.load(start, netlist.roles(cell, circuit))
    wiring = wiring_file.load(wiring_path, cell)
    context = {"measured": {}}
    swept = found + [offset_check(bounds, needed, coefficients, settings, context)] if cell in OFFSET_IN_ROLES else found
    sweeper = roles.Sweeper(settings, swept, f"{tag}/rows", wiring, circuit)
    energies = roles.Sweeper(settings, [], f"{tag}/energy", wiring, circuit)
    began = time.monotonic()

    def say(text):
        if report:
            report(f"[{time.monotonic() - began:5.0f} s, {sweeper.runs + energies.runs} designs] {text}")

    # The drawn cell, sized on its own extraction, leaves the pairs the
    # height of its own periphery; a circuit on an estimate of its wiring is
    # given the floorplan's two rows.
    drawn = circuit == amplifier.CIRCUIT and wiring.kind == "extracted"
    periphery = pairs.periphery_height(devices, circuit) if drawn else pairs.PERIPHERY_HEIGHT_UM
    height_left = bounds["area_um2"] / bounds["width_um"] - periphery

    # Pairs on the present roles, then the other roles on the chosen pairs.
    # The sensitivities move with every role, so they are measured again,
    # and the pairs are chosen again where the target no longer holds.
    log, passes, role_log, sweeps = [], [], [], {}
    def judge(devices):
        return sweeper.evaluate([devices])[0]

    step = pairs.PairStep(coefficients, settings, bounds, needed, height_left, found,
                          lambda designs: [item.objective() for item in energies.evaluate(designs)],
                          judge, log, passes, str(spice.RUNS / tag), wiring, circuit, say)
    say(f"sizing {', '.join(sized) or 'no role'} of {circuit} from {start}; runs in {spice.RUNS / tag}")
    measured = context["measured"] = sensitivities(devices, settings, f"{tag}/start", needed, wiring, circuit)
    gave_way, set_aside = None, []
    for number in range(1, PASSES + 1):
        kept, set_aside = resolved(judge(devices), needed, bounds["delay_ns"], measured)
        say(f"pass {number}: {worst_offset(devices, coefficients, measured, settings.yield_sigma, kept):.2f} mV "
            f"against the {TARGET * bounds['offset_mv']:.2f} mV target, "
            f"{judge(devices).objective():.3f} pJ with the SAE charge")
        if "pair" in sized:
            devices, measured, _, gave_way = pairs.size_pairs(step, devices, measured, kept, f"pairs{number}")
            context["measured"] = measured
        others = [role for role in sized if role not in PAIRS]
        if not others:
            break
        before = devices
        devices, sweeps = roles.size_roles(sweeper, devices, others, role_log,
                                           lambda text, number=number: say(f"pass {number}, {text}"))
        if devices != before:
            measured = context["measured"] = sensitivities(devices, settings, f"{tag}/roles{number}", needed, wiring,
                                                           circuit)
        kept, set_aside = resolved(judge(devices), needed, bounds["delay_ns"], measured)
        settled = worst_offset(devices, coefficients, measured, settings.yield_sigma, kept)
        # The mirror's roles move its nominal offset, so its pairs are chosen
        # again on them even where the target gave way
        again = gave_way and cell in OFFSET_IN_ROLES
        if "pair" not in sized or (gave_way and not again) or settled <= TARGET * bounds["offset_mv"] or devices == before:
            break
    else:
        if not again:
            raise DesignError(f"the pairs and the other roles did not settle in {PASSES} passes: the last design "
                              f"holds {settled:.2f} mV against the {TARGET * bounds['offset_mv']:.2f} mV target with "
                              f"pair {pairs.name(devices['pair'])} and load {pairs.name(devices['load'])}; "
                              f"runs in {spice.RUNS / tag}")

    final = judge(devices)
    settled = worst_offset(devices, coefficients, measured, settings.yield_sigma, kept)
    swing_mv = max(settled, MIN_SWING_MV)
    return {
        "devices": devices,
        "circuit": circuit,
        "sized": sized,
        "wiring": wiring,
        "measured": measured,
        "coefficients": coefficients,
        "offset_mv": settled,
        "kept": kept,
        "set_aside": set_aside,
        "gave_way": gave_way,
        "log": log,
        "passes": passes,
        "role_log": role_log,
        "sweeps": sweeps,
        "evaluation": final,
        "checks": found,
        "energy_checks": rows.energy_checks(config),
        "drawn": verdict.drawn(config, cell),
        "swept": swept,
        "bounds": bounds,
        "settings": settings,
        "rows": offset_list,
        "height_left": height_left,
        "swing_mv": swing_mv,
        "sense": sense_delays(devices, settings, swing_mv, corner_names, f"{tag}/sense", wiring, circuit),
        "runs": sweeper.runs + energies.runs,
        "folder": str(spice.RUNS / tag),
    }
