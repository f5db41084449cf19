from pathlib import Path

from birsa import design, netlist, sizing, spice, wiring as wiring_file
from birsa.design_error import DesignError
from birsa.mismatch import statistics


def offset_samples(cells, settings, corner, tedge, seeds, cell="sa_cross"):
    """The offset bench with mismatch on, one deck a seed, on the given subcircuits of the cell."""
    body = cells + sizing.bench_body("offset", settings, tedge, cell)
    runs = [spice.Run(f"montecarlo/{cell}_offset_{corner}_{tedge}_seed{seed}", body, corner, seed, ("offset_mv",), mismatch=True,
                      config=sizing.settings.cell_config(cell))
            for seed in seeds]
    return [result["offset_mv"] for result in spice.simulate_all(runs)]


def extracted_cells(path, cell="sa_cross"):
    """The text of a netlist that signoff extracted, which must hold the cell once and whole."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"extracted netlist {path} not found")
    text = path.read_text()
    wiring_file.subcircuit(text, cell)
    return text


def offset_report(design_path, corner, samples, first_seed, settings, config=sizing.CONFIG, wiring_path=None,
                  netlist_path=None):
    if samples < 2:
        raise DesignError("a Monte Carlo run needs at least two samples")
    if wiring_path and netlist_path:
        raise DesignError("an extracted netlist holds its own wiring, so it takes no wiring file")
    circuit = design.circuit(design_path)
    cell = netlist.cell_of(circuit)
    devices = design.load(design_path, netlist.roles(cell, circuit))
    wiring = wiring_file.load(wiring_path, cell) if wiring_path else None
    if netlist_path:
        cells = extracted_cells(netlist_path, cell)
        source = f", on the extracted netlist {netlist_path}"
    else:
        cells = sizing.cells_text(devices, wiring=wiring, circuit=circuit)
        source = f", with the {wiring.kind} wiring of {wiring_path}" if wiring else ", without wiring"
    bounds = sizing.limits(config)
    target = sizing.TARGET * bounds["offset_mv"]
    seeds = range(first_seed, first_seed + samples)
    lines = [f"{samples} samples at {corner}, seeds {seeds[0]} to {seeds[-1]}, {design_path}" + source,
             "| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma | Mean + 3 sigma | Against the target |",
             "|---|---|---|---|---|---|"]
    for tedge in sizing.EDGES:
        mean, sigma = statistics(offset_samples(cells, settings, corner, tedge, seeds, cell))
        worst = abs(mean) + 3 * sigma
        verdict = "met" if worst <= target else ("over the target" if worst <= bounds["offset_mv"] else "over the row")
        lines.append(f"| {tedge[:-1]} ps | {mean:.2f} | {sigma:.2f} | {mean - 3 * sigma:.2f} | {mean + 3 * sigma:.2f} | "
                     f"{worst:.2f} mV, {verdict} ({target:.2f} mV) |")
    return "\n".join(lines)
