from birsa import design, netlist, sizing, spice, wiring as wiring_file
from birsa.design_error import DesignError
from birsa.mismatch import statistics


def offset_samples(devices, settings, corner, tedge, seeds, wiring=None):
    """The offset bench with mismatch on, one deck a seed, with the wiring's capacitors when given."""
    body = sizing.cells_text(devices, wiring=wiring) + sizing.bench_body("offset", settings, tedge)
    runs = [spice.Run(f"montecarlo/offset_{corner}_{tedge}_seed{seed}", body, corner, seed, ("offset_mv",), mismatch=True)
            for seed in seeds]
    return [result["offset_mv"] for result in spice.simulate_all(runs)]


def offset_report(design_path, corner, samples, first_seed, settings, config=sizing.CONFIG, wiring_path=None):
    if samples < 2:
        raise DesignError("a Monte Carlo run needs at least two samples")
    devices = design.load(design_path, netlist.roles("sa_cross"))
    wiring = wiring_file.load(wiring_path, "sa_cross") if wiring_path else None
    bounds = sizing.limits(config)
    target = sizing.TARGET * bounds["offset_mv"]
    seeds = range(first_seed, first_seed + samples)
    lines = [f"{samples} samples at {corner}, seeds {seeds[0]} to {seeds[-1]}, {design_path}"
             + (f", with the {wiring.kind} wiring of {wiring_path}" if wiring else ", without wiring"),
             "| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma | Mean + 3 sigma | Against the target |",
             "|---|---|---|---|---|---|"]
    for tedge in sizing.EDGES:
        mean, sigma = statistics(offset_samples(devices, settings, corner, tedge, seeds, wiring))
        worst = abs(mean) + 3 * sigma
        verdict = "met" if worst <= target else ("over the target" if worst <= bounds["offset_mv"] else "over the row")
        lines.append(f"| {tedge[:-1]} ps | {mean:.2f} | {sigma:.2f} | {mean - 3 * sigma:.2f} | {mean + 3 * sigma:.2f} | "
                     f"{worst:.2f} mV, {verdict} ({target:.2f} mV) |")
    return "\n".join(lines)
