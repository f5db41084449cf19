from pathlib import Path

from birsa.design_error import DesignError
from birsa.toml_file import read_toml


def foot_sweep(design_path, out):
    """Delay and read energy of the foot sweep kept in a design file, one line a foot length."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = read_toml(design_path, "design file")
    sweep = data.get("foot_sweep")
    foot = data.get("foot")
    if not sweep or not isinstance(foot, dict):
        raise DesignError(f"design file {design_path} has no [[foot_sweep]] or no [foot]")
    try:
        points = [(entry["finger_width_um"], entry["length_um"], entry["delay_ns"], entry["energy_pj"])
                  for entry in sweep]
    except KeyError as error:
        raise DesignError(f"design file {design_path}: a [[foot_sweep]] entry lacks {error.args[0]}") from None

    figure, (delay_axes, energy_axes) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for length in sorted({point[1] for point in points}):
        line = sorted(point for point in points if point[1] == length)
        widths = [point[0] for point in line]
        delay_axes.plot(widths, [point[2] for point in line], marker="o", label=f"L = {length:g} um")
        energy_axes.plot(widths, [point[3] for point in line], marker="o", label=f"L = {length:g} um")
    chosen = [point for point in points if (point[0], point[1]) == (foot["finger_width_um"], foot["length_um"])]
    if len(chosen) != 1:
        raise DesignError(f"design file {design_path}: the chosen foot is not one entry of the sweep")
    delay_axes.plot(chosen[0][0], chosen[0][2], marker="s", markersize=11, fillstyle="none", color="black",
                    label="chosen")
    energy_axes.plot(chosen[0][0], chosen[0][3], marker="s", markersize=11, fillstyle="none", color="black")
    delay_axes.set(xlabel="foot W (um)", ylabel="delay, slow corners (ns)")
    energy_axes.set(xlabel="foot W (um)", ylabel="read energy, fast corners (pJ)")
    delay_axes.legend(fontsize=8)
    for axes in (delay_axes, energy_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(figure)
    return out
