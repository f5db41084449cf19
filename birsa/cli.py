import argparse
import sys
from pathlib import Path

from birsa import design, netlist
from birsa.design import DesignError

DESIGN = {cell: "design/sa_cross.toml" for cell in netlist.CELLS}


def _cell(name):
    if name not in netlist.CELLS:
        raise DesignError(f"unknown cell {name}; known cells: {', '.join(sorted(netlist.CELLS))}")
    return name


def _netlist(args):
    cell = _cell(args.cell)
    design_path = args.design or DESIGN[cell]
    devices = design.load(design_path, netlist.roles(cell))
    out = args.out or Path("cells") / f"{cell}.spice"
    netlist.write(cell, devices, design_path, out, args.name)
    print(out)


def _layout(args):
    from birsa.layout import cells

    cell = _cell(args.cell)
    design_path = args.design or DESIGN[cell]
    devices = design.load(design_path)
    out = Path(args.out or Path("build") / "gds" / f"{cell}.gds")
    library = cells.build(cell, devices)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(out)


def _study(args):
    from birsa import study

    text = study.study(args.config, args.values, args.source)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)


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
    command.add_argument("--out", required=True, help="output file")
    command.set_defaults(handler=_study)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except DesignError as error:
        print(f"birsa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
