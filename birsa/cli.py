import argparse
import sys
import time
from pathlib import Path

from birsa import design, netlist, units
from birsa.design import DesignError

DESIGN = {cell: f"design/{netlist.amplifier_of(cell)}.toml" for cell in netlist.CELLS}
VALUE_OPTIONS = {units.option(kind) for kind in units.QUANTITIES}


def _cell(name):
    if name not in netlist.CELLS:
        raise DesignError(f"unknown cell {name}; known cells: {', '.join(sorted(netlist.CELLS))}")
    return name


def _circuit(cell, design_path):
    """The amplifier's circuit, which its design file names, else the drawn one; the latch cells have but one."""
    return design.circuit(design_path, cell, netlist.DRAWN[cell]) if cell == "sa_cross" else None


def _drawn_only(cell, circuit, source, out, default):
    """A circuit other than the drawn one may go to another file, never to the cell's own."""
    drawn = netlist.DRAWN.get(cell)
    if circuit not in (None, drawn) and Path(out).resolve() == Path(default).resolve():
        raise DesignError(f"{source} holds circuit {circuit}, and {cell} is drawn as {drawn}; "
                          f"give --out another file than {default} to write {circuit}")


def _netlist(args):
    cell = _cell(args.cell)
    design_path = args.design or DESIGN[cell]
    circuit = _circuit(cell, design_path)
    default = Path("cells") / f"{cell}.spice"
    out = args.out or default
    _drawn_only(cell, circuit, f"design file {design_path}", out, default)
    devices = design.load(design_path, netlist.roles(cell, circuit))
    netlist.write(cell, devices, design_path, out, args.name, circuit)
    print(out)


def _layout(args):
    from birsa.layout import cells

    cell = _cell(args.cell)
    design_path = args.design or DESIGN[cell]
    circuit = _circuit(cell, design_path)
    default = Path("build") / "gds" / f"{cell}.gds"
    out = Path(args.out or default)
    _drawn_only(cell, circuit, f"design file {design_path}", out, default)
    devices = design.load(design_path, netlist.roles(cell, circuit))
    library = cells.build(cell, devices, circuit)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(out)


def _study(args):
    from birsa import study

    if args.compare:
        if not args.compare_source:
            raise DesignError("--compare needs --compare-source, the run that made the extracted values")
        text = study.compare(args.config, args.values, args.source, args.compare, args.compare_source, args.compare_runs)
    else:
        text = study.study(args.config, args.values, args.source)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)


def _progress(text):
    print(f"birsa size {time.strftime('%H:%M:%S')} {text}", file=sys.stderr, flush=True)


def _size(args):
    from birsa import sizing, spice
    from birsa.sizing import verdict

    cell = _cell(args.cell)
    if cell not in netlist.AMPLIFIERS:
        raise DesignError(f"birsa size has no sizing step for {cell}")
    args.start = args.start or f"design/{cell}.start.toml"
    named = design.named_circuit(args.start)
    circuit = args.circuit or named or netlist.DRAWN[cell]
    if netlist.cell_of(circuit) != cell:
        raise DesignError(f"circuit {circuit} is not a circuit of {cell}")
    if args.circuit and named and args.circuit != named:
        raise DesignError(f"start file {args.start} sizes circuit {named}, not the --circuit {args.circuit}")
    default = f"design/{cell}.toml"
    args.out = args.out or default
    _drawn_only(cell, circuit, f"start file {args.start}" if named else f"--circuit {circuit}", args.out, default)
    args.config = args.config or sizing.settings.cell_config(cell)
    args.wiring = args.wiring or f"design/{cell}.wiring.toml"
    if args.workers is not None:
        if args.workers < 1:
            raise DesignError(f"--workers {args.workers}: at least one ngspice run must go at a time")
        spice.WORKERS = args.workers
    settings = sizing.Settings(*(units.parse(kind, value) for kind, value in (
        ("bitline_cap", args.bitline_cap), ("precharge", args.precharge), ("yield_sigma", args.yield_sigma),
        ("read_current", args.read_current))))
    # One folder of runs for each output file, so that two sizings never share one
    tag = "size/" + str(Path(args.out).with_suffix("")).strip("/").replace("/", "_")
    result = sizing.size(settings, Path(args.mismatch), Path(args.start), Path(args.config), Path(args.wiring),
                         circuit, tag, _progress)
    command = (f"birsa size {args.cell} --bitline-cap {args.bitline_cap} --precharge {args.precharge} "
               f"--yield-sigma {args.yield_sigma} --read-current {args.read_current}"
               + (f" --circuit {args.circuit}" if args.circuit else ""))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing.design_text(result, command, args.start))
    print(sizing.summary(result))
    print(out)
    if args.chosen:
        chosen = Path(args.chosen)
        chosen.parent.mkdir(parents=True, exist_ok=True)
        chosen.write_text(sizing.chosen_text(result, command, args.start, args.out))
        print(chosen)
    line, passed = verdict.verdict(result, args.pending)
    print(line)
    return 0 if passed else 1


def _montecarlo(args):
    from birsa import montecarlo, sizing

    cell = _cell(args.cell)
    if cell not in netlist.AMPLIFIERS:
        raise DesignError(f"birsa montecarlo has no offset bench for {cell}")
    design_path = Path(args.design or f"design/{cell}.toml")
    if netlist.cell_of(design.circuit(design_path, cell)) != cell:
        raise DesignError(f"design file {design_path} is not a design of {cell}")
    settings = sizing.Settings(*(sizing.parse_value(value) for value in (args.bitline_cap, args.precharge, "3")))
    print(montecarlo.offset_report(design_path, args.corner, args.samples, args.first_seed, settings, sizing.settings.cell_config(cell),
                                   wiring_path=Path(args.wiring) if args.wiring else None,
                                   netlist_path=Path(args.netlist) if args.netlist else None))


def _plot_layout(args):
    from birsa import plot

    print(plot.layout(Path(args.gds or Path("build") / "gds" / f"{args.cell}.gds"), args.cell, Path(args.out)))


def _plot(args):
    from birsa import plot

    print(plot.foot_sweep(Path(args.design), Path(args.out)))


def _mismatch(args):
    from birsa import mismatch

    print(mismatch.command(Path(args.out)))


def _check_mismatch(args):
    from birsa import mismatch

    print(mismatch.check(Path(args.mismatch)))


def _check_layout(args):
    from birsa.checks import layout

    print(layout.check(args.cell, Path(args.gds or Path("build") / "gds" / f"{args.cell}.gds")))


def _check_offset(args):
    from birsa.checks import offset
    from birsa.sizing.settings import cell_config

    cell = _cell(args.cell)
    design_path = args.design or f"design/{cell}.toml"
    config = args.config or cell_config(cell)
    values = args.values or f"build/signoff/{cell}/spec/values.csv"
    print(offset.check(cell, Path(design_path), Path(config), Path(values)))


def _check_wiring(args):
    from birsa import wiring
    from birsa.checks import wiring as check

    cell = _cell(args.cell)
    print(check.check(cell, Path(args.netlist or wiring.default_netlist(cell)), Path(args.wiring or wiring.default_out(cell))))


def _wiring(args):
    from birsa import wiring

    cell = _cell(args.cell)
    if args.estimate:
        if not args.out:
            raise DesignError("an estimate needs --out, so that it never takes the place of an extracted wiring file")
        print(wiring.estimate_command(cell, args.circuit, Path(args.out)))
        return
    netlist = Path(args.netlist or wiring.default_netlist(cell))
    print(wiring.command(cell, netlist, Path(args.out or wiring.default_out(cell))))


def _energy(args):
    from birsa import energy

    _cell(args.cell)
    if args.cell != "sa_cross":
        raise DesignError(f"birsa energy has no supply groups for {args.cell}")
    wiring = None if args.no_wiring else Path(args.wiring)
    print(energy.report(args.cell, args.corner, args.tedge, Path(args.design), wiring, args.bitline_cap, args.precharge))


def _variants(args):
    from birsa import variants

    print(variants.command([Path(path) for path in args.designs], Path(args.out), Path(args.config), args.workers))


def _passives(args):
    from birsa import passives

    if _cell(args.cell) != "sa_cross":
        raise DesignError(f"birsa passives scales the wiring of sa_cross, not of {args.cell}")
    gds = args.gds or Path("build") / "gds" / f"{args.cell}.gds"
    Path(args.out_dir).mkdir(parents=True, exist_ok=True)
    print(passives.command(args.cell, args.netlist, gds, args.out_dir, args.config))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birsa", description="SKY130 thick-oxide sense amplifiers")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, handler, what in (
        ("netlist", _netlist, "write the schematic netlist of a cell"),
        ("layout", _layout, "draw the layout of a cell into GDS"),
    ):
        command = commands.add_parser(name, help=what)
        command.add_argument("cell")
        command.add_argument("--design", help="sizes file (default: the cell's own)")
        command.add_argument("--out", help="output file")
        if name == "netlist":
            command.add_argument("--name", help="subcircuit name, for a copy used by a bench test")
        command.set_defaults(handler=handler)

    command = commands.add_parser("study", help="tabulate the worst value of each row at each corner")
    command.add_argument("--config", required=True, help="signoff configuration")
    command.add_argument("--values", required=True, help="spec/values.csv of a signoff run")
    command.add_argument("--source", required=True, help="the run that made the values, for the header")
    command.add_argument("--compare", help="spec/values.csv of a run on the extracted netlist, set beside --values")
    command.add_argument("--compare-source", help="the run that made the extracted values")
    command.add_argument("--compare-runs", help="spec/ folder of that run, whose run logs give a row that signoff left without values")
    command.add_argument("--out", required=True, help="output file")
    command.set_defaults(handler=_study)

    command = commands.add_parser("mismatch", help="fit the Pelgrom coefficients from bare-pair Monte Carlo runs")
    command.add_argument("--out", default="design/mismatch.toml", help="output file")
    command.set_defaults(handler=_mismatch)

    command = commands.add_parser("size", help="size the roles of an amplifier against its rows",
                                  epilog="accepted values:\n" + units.ranges_text(),
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("cell")
    command.add_argument("--bitline-cap", required=True, type=units.argument("bitline_cap"),
                         help="bitline capacitance, such as 0.3p")
    command.add_argument("--precharge", required=True, type=units.argument("precharge"),
                         help="bitline precharge as a fraction of VDD")
    command.add_argument("--yield-sigma", required=True, type=units.argument("yield_sigma"),
                         help="sigmas of offset that the row must hold")
    command.add_argument("--read-current", required=True, type=units.argument("read_current"),
                         help="bitcell read current, such as 50u")
    command.add_argument("--start", help="sizes that the step starts from, and the circuit that the file names "
                         "(default: design/CELL.start.toml)")
    command.add_argument("--mismatch", default="design/mismatch.toml", help="file written by birsa mismatch")
    command.add_argument("--config", help="signoff configuration with the rows (default: signoff/CELL.toml)")
    command.add_argument("--wiring", help="wiring file laid over the schematic (default: design/CELL.wiring.toml)")
    command.add_argument("--circuit", help="a variant of the enable and output path, written to another --out "
                         "(default: the start file's circuit, else the drawn one)")
    command.add_argument("--out", help="output design file (default: design/CELL.toml)")
    command.add_argument("--chosen", help="also write a start file that holds the chosen sizes and sizes no role")
    command.add_argument("--pending", help="pending list whose open rows a design may miss and still pass, "
                         "such as signoff/pending")
    command.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    command.set_defaults(handler=_size)

    command = commands.add_parser("montecarlo", help="offset Monte Carlo of a design file at one corner, outside CI")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--first-seed", type=int, required=True, help="seeds run from here, one a sample")
    command.add_argument("--design", help="design file (default: design/CELL.toml)")
    command.add_argument("--bitline-cap", default="0.3p", type=units.argument("bitline_cap"))
    command.add_argument("--precharge", default="0.5", type=units.argument("precharge"))
    command.add_argument("--wiring", help="wiring file laid over the schematic (default: none)")
    command.add_argument("--netlist", help="a netlist from signoff extract, run in place of the schematic")
    command.set_defaults(handler=_montecarlo)

    command = commands.add_parser("plot-foot", help="plot the foot sweep of a design file or search record")
    command.add_argument("--design", default="design/variants/short_enable.toml",
                         help="design file or search record that holds a foot sweep (default: the drawn variant's, "
                              "from the variant study)")
    command.add_argument("--out", default="doc/sa_cross-foot-sweep.png", help="output PNG")
    command.set_defaults(handler=_plot)

    command = commands.add_parser("plot-layout", help="draw a small picture of a cell's layout")
    command.add_argument("cell")
    command.add_argument("--gds", help="GDS file, by default build/gds/CELL.gds")
    command.add_argument("--out", required=True, help="output PNG")
    command.set_defaults(handler=_plot_layout)

    command = commands.add_parser("wiring", help="capacitance between each pair of nets of an extracted cell")
    command.add_argument("cell")
    command.add_argument("--netlist", help="netlist from signoff extract, by default build/extracted/CELL.spice")
    command.add_argument("--out", help="wiring file, by default design/CELL.wiring.toml")
    command.add_argument("--estimate", action="store_true", help="every net of the circuit at its wiring budget")
    command.add_argument("--circuit", help="a variant of the amplifier, for an estimate")
    command.set_defaults(handler=_wiring)

    command = commands.add_parser("energy", help="split the read energy among the device groups' supplies")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--tedge", default="100p", type=units.argument("tedge"), help="SAE edge time")
    command.add_argument("--design", default="design/sa_cross.toml", help="design file")
    command.add_argument("--wiring", default="design/sa_cross.wiring.toml", help="wiring file laid over the schematic")
    command.add_argument("--no-wiring", action="store_true", help="split the schematic without wiring")
    command.add_argument("--bitline-cap", default="0.3p", type=units.argument("bitline_cap"))
    command.add_argument("--precharge", default="0.5", type=units.argument("precharge"))
    command.set_defaults(handler=_energy)

    command = commands.add_parser("variants", help="compare sized variants of sa_cross at nominal, outside CI")
    command.add_argument("designs", nargs="+", metavar="DESIGN", help="design files written by birsa size")
    command.add_argument("--out", required=True, help="markdown file")
    command.add_argument("--config", default="signoff/sa_cross.toml", help="signoff configuration with the rows")
    command.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    command.set_defaults(handler=_variants)

    command = commands.add_parser("passives", help="the extracted wiring at the kit's minimum and maximum figures, outside CI")
    command.add_argument("cell")
    command.add_argument("--netlist", required=True, help="netlist from signoff extract, such as build/extracted/sa_cross.spice")
    command.add_argument("--out-dir", required=True, help="folder for the scaled netlists, signoff configurations and Magic's runs")
    command.add_argument("--gds", help="the layout that was extracted, by default build/gds/CELL.gds")
    command.add_argument("--config", default="signoff/sa_cross.toml", help="signoff configuration to copy for each netlist")
    command.set_defaults(handler=_passives)

    checks = commands.add_parser("check", help="own checks").add_subparsers(dest="check", required=True)
    command = checks.add_parser("mismatch", help="fitted coefficients against the kit's card")
    command.add_argument("--mismatch", default="design/mismatch.toml", help="file written by birsa mismatch")
    command.set_defaults(handler=_check_mismatch)
    command = checks.add_parser("layout", help="guard ring, dummies and common centroid, read from the GDS")
    command.add_argument("cell")
    command.add_argument("--gds", help="GDS file, by default build/gds/CELL.gds")
    command.set_defaults(handler=_check_layout)

    command = checks.add_parser("offset", help="hand offset sigma against signoff's Monte Carlo sigma")
    command.add_argument("cell")
    command.add_argument("--design", help="sized design file (default: design/CELL.toml)")
    command.add_argument("--config", help="signoff configuration (default: signoff/CELL.toml)")
    command.add_argument("--values", help="spec/values.csv of a signoff run (default: build/signoff/CELL/spec/values.csv)")
    command.set_defaults(handler=_check_offset)

    command = checks.add_parser("wiring", help="a fresh extraction against the committed wiring file, and the latch's balance")
    command.add_argument("cell")
    command.add_argument("--netlist", help="netlist from signoff extract, by default build/extracted/CELL.spice")
    command.add_argument("--wiring", help="committed wiring file, by default design/CELL.wiring.toml")
    command.set_defaults(handler=_check_wiring)

    args = parser.parse_args(units.join_negative(sys.argv[1:] if argv is None else list(argv), VALUE_OPTIONS))
    try:
        return args.handler(args) or 0
    except DesignError as error:
        print(f"birsa: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
