import re
from dataclasses import dataclass
from pathlib import Path

from birsa import study
from birsa.design_error import DesignError

CONFIG = Path("signoff/sa_cross.toml")
START = Path("design/sa_cross.start.toml")
WIRING = Path("design/sa_cross.wiring.toml")
TARGET = 0.75                   # of the offset row, for mean + yield-sigma x hand sigma
MARGIN = 0.25                   # of every other row of the read and idle benches, nominal
ENERGY_CORNER = "ff_125C_3v63"
EDGES = ("100p", "500p")        # SAE edges of the energy objective and of the Monte Carlo
DEFAULT_EDGE = "100p"           # the benches' own tedge
MIN_SWING_MV = 100.0


@dataclass(frozen=True)
class Settings:
    bitline_cap: float          # F
    precharge: float            # fraction of VDD
    yield_sigma: float
    read_current: float = 50e-6  # A, the bitcell's, until it is drawn


def cell_config(cell):
    """The signoff configuration of an amplifier, whose corners its own runs take."""
    return Path("signoff") / f"{cell}.toml"


def parse_value(text):
    """A SPICE number such as 0.3p or 50u."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk])?\s*", str(text), re.I)
    if not match:
        raise DesignError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2) and match.group(2).lower()]


def limits(config=CONFIG):
    rows = {row["name"]: row for row in study.spec_rows(config)}
    try:
        return {
            "offset_mv": rows["offset"]["max"],
            "energy_pj": rows["energy"]["max"],
            "area_um2": rows["area"]["max"],
            "width_um": rows["width"]["max"],
            "delay_ns": rows["delay"]["max"],
            "current_na": rows["disabled_current"]["max"],
            "glitch_pct": rows["glitch"]["max"],
        }
    except KeyError as error:
        raise DesignError(f"configuration {config} lacks the row or bound {error.args[0]}") from None
