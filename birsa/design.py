from dataclasses import dataclass
from pathlib import Path

from birsa import kit
from birsa.design_error import DesignError
from birsa.toml_file import read_toml


@dataclass(frozen=True)
class Device:
    model: str
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers


# Role of each device table: the polarity it needs and the multiple its
# finger count must be (the pairs are drawn ABBA over BAAB)
ROLES = {
    "pair": ("n", 4),
    "load": ("p", 4),
    "gate_n": ("n", 1),
    "gate_p": ("p", 1),
    "foot": ("n", 1),
    "tail": ("n", 1),
    "head": ("p", 1),
    "enable_n": ("n", 1),
    "enable_p": ("p", 1),
    "nand_n": ("n", 1),
    "nand_p": ("p", 1),
    "output_n": ("n", 1),
    "output_p": ("p", 1),
    "nor_n": ("n", 1),
    "nor_p": ("p", 1),
    "latch_n": ("n", 1),
    "reset_p": ("p", 1),
}


def load(path, roles=("pair", "load")):
    path = Path(path)
    data = read_toml(path, "design file")

    kit.require(data.get("kit"), path)

    devices = {}
    for role in roles:
        if role not in data:
            raise DesignError(f"design file {path} has no [{role}] table")
        devices[role] = _device(data[role], role, f"{path} [{role}]")
    return devices


def named_circuit(path):
    """The circuit that a design or start file names, or None."""
    path = Path(path)
    name = read_toml(path, "design file").get("circuit")
    if name is not None and not isinstance(name, str):
        raise DesignError(f"design file {path}: circuit is not a name")
    return name


def circuit(path, cell="sa_cross", drawn=None):
    """The circuit that a design file sizes: the one it names, else the cell's drawn circuit (drawn), else the cell."""
    return named_circuit(path) or drawn or cell


def _device(table, role, where):
    try:
        model = table["device"]
        finger_width = float(table["finger_width_um"])
        length = float(table["length_um"])
        fingers = table["fingers"]
    except KeyError as error:
        raise DesignError(f"{where} lacks {error.args[0]}") from None
    except (TypeError, ValueError):
        raise DesignError(f"{where} has a size that is not a number") from None

    if model not in kit.DEVICES:
        raise DesignError(f"{where}: {model} is not a thick-oxide device of the kit")
    rules = kit.DEVICES[model]
    if length < rules.min_length:
        raise DesignError(f"{where}: L = {length} um is below the kit's {rules.min_length} um")
    if finger_width < rules.min_width:
        raise DesignError(f"{where}: W = {finger_width} um a finger is below the kit's {rules.min_width} um")
    polarity, multiple = ROLES[role]
    if rules.polarity != polarity:
        kind = {"n": "an n-channel", "p": "a p-channel"}[polarity]
        raise DesignError(f"{where}: {model} is not {kind} device")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < multiple or fingers % multiple:
        if multiple > 1:
            raise DesignError(f"{where}: fingers must be a multiple of {multiple} for ABBA over BAAB")
        raise DesignError(f"{where}: fingers must be a whole number, at least 1")
    for value in (finger_width, length):
        if abs(round(value / kit.GRID) * kit.GRID - value) > 1e-9:
            raise DesignError(f"{where}: {value} um is off the {kit.GRID} um grid")
    return Device(model, finger_width, length, fingers)
