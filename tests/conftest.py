import json
from pathlib import Path

import gdstk
import pytest

from birsa import design, kit
from birsa.layout import cells
from birsa.layout.nets import region
from birsa.toml_file import read_toml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "sa_cross.toml"
CIRCUIT = design.circuit(DESIGN)


def layered(case, out_dir):
    """The current design file with a case's tables and keys laid over it.

    A case holds only what it changes. Its list drop names the tables or
    top-level keys that it takes away. A case that names a table or key the
    design file lacks is refused, because it would no longer test its name.
    """
    data = read_toml(DESIGN, "design file")
    changes = read_toml(case, "design case")
    for name, value in changes.items():
        names = value if name == "drop" else [f"{name}.{key}" for key in value] if isinstance(value, dict) else [name]
        for dotted in names:
            table, _, key = dotted.partition(".")
            if table not in data or (key and key not in data[table]):
                raise KeyError(f"design case {case} names {dotted}, which {DESIGN.name} lacks")
    for name in changes.pop("drop", []):
        del data[name]
    for name, value in changes.items():
        if isinstance(value, dict):
            data[name].update(value)
        else:
            data[name] = value

    out = Path(out_dir) / Path(case).name
    out.write_text("\n".join(_table_lines(data, [])) + "\n")
    return out


def _table_lines(table, path, array=False):
    lines = [f"[[{'.'.join(path)}]]" if array else f"[{'.'.join(path)}]"] if path else []
    lines += [f"{key} = {_value(value)}" for key, value in table.items() if not _nested(value)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += [""] + _table_lines(value, path + [key])
        elif _nested(value):
            for entry in value:
                lines += [""] + _table_lines(entry, path + [key], array=True)
    return lines


def _nested(value):
    return isinstance(value, dict) or (isinstance(value, list) and value and isinstance(value[0], dict))


def _value(value):
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


@pytest.fixture(scope="session")
def devices():
    return design.load(DESIGN)


@pytest.fixture(scope="session")
def layouts(devices):
    return {name: cells.build(name, devices).top_level()[0] for name in cells.LATCHES}


def pytest_configure(config):
    config.addinivalue_line("markers", "signoff: runs the signoff command, which CI has on PATH; fails without it")


def closed_loops(cell, layer):
    """Pieces of a layer, and how many holes the first piece closes."""
    pieces = region(cell, layer)
    (x0, y0), (x1, y1) = cell.bounding_box()
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    outside = gdstk.boolean(frame, pieces, "not")
    return len(pieces), len(outside) - 1


def outside_hvi(cell):
    """Diffusion and tap of a cell and its subcells that hvi does not enclose by the kit's margin."""
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    inside = gdstk.offset(region(flat, "hvi"), -kit.HVI_ENCLOSURE, join="miter")
    return gdstk.boolean(region(flat, "diff") + region(flat, "tap"), inside, "not")
