import math
import time
from dataclasses import dataclass
from pathlib import Path

from birsa import spice
from birsa.design_error import DesignError
from birsa.kit import DEVICES, MISMATCH_CARD_MV_UM, snap
from birsa.toml_file import read_toml

TYPES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
CORNERS = ("tt_025C_3v30", "ss_125C_2v97", "ss_n40C_2v97")
PAIRS = 100
TOLERANCE = 0.15  # of the fitted pair coefficient against sqrt(2) x the card

# (W, L) in um: four areas from 0.21 to 8 um2 at each of two lengths, W on
# the 0.005 um grid and at least the kit's 0.42 um
GEOMETRIES = (
    (0.42, 0.5), (1.2, 0.5), (4.0, 0.5), (16.0, 0.5),
    (0.42, 1.0), (1.0, 1.0), (3.0, 1.0), (8.0, 1.0),
)

# Drain current a square (W/L = 1), so that every geometry sits at the same
# inversion level: that of sa_cross's pairs when the foot (the head) has just
# turned on and Q = QB = VDD/2, where each pair device is a diode. A nominal
# operating point at tt_025C_3v30 of N1, N2 (4 x 1.0 / 0.5) on the 2.0 / 0.5
# foot gives 130 uA each at VGS = 1.33 V, 16 uA a square; of P1, P2
# (4 x 0.7 / 0.5) under the 1.0 / 0.5 head 19 uA each at VSG = 1.35 V,
# 3.4 uA a square.
CURRENT_PER_SQUARE = {"n": 16e-6, "p": 3.4e-6}


def seed(device, corner, geometry):
    """A fixed seed for each deck: with one seed the models draw the same
    deviates in the same instance order, and every geometry would repeat one
    draw scaled by its area."""
    return 1000 * (list(TYPES).index(device) + 1) + 100 * CORNERS.index(corner) + geometry + 1


@dataclass(frozen=True)
class Deck:
    device: str    # "n" or "p"
    corner: str
    w: float       # um
    l: float       # um
    seed: int
    pairs: int = PAIRS

    @property
    def name(self):
        return f"mismatch/{self.device}_w{self.w:g}_l{self.l:g}_{self.corner}"

    @property
    def area(self):
        return self.w * self.l


def body(deck):
    """Diode-connected pairs, each device fed the same current; the pMOS
    diodes hang from VDD. Prints d<k> = |VGS(a)| - |VGS(b)| of each pair, and
    |VGS| and gds / gm of the first device: a diode's gate-voltage difference
    is the threshold difference times gm / (gm + gds)."""
    model = TYPES[deck.device]
    current = f"{1e6 * CURRENT_PER_SQUARE[deck.device] * deck.w / deck.l:.6g}u"
    lines = [f"* {deck.pairs} {deck.device}MOS pairs W = {deck.w:g} L = {deck.l:g}, {current}A each"]
    if deck.device == "p":
        lines.append("Vdd vdd 0 {vdd}")
    for k in range(deck.pairs):
        for side in "ab":
            gate = f"g{side}{k}"
            if deck.device == "n":
                lines += [f"X{side}{k} {gate} {gate} 0 0 {model} W={deck.w:g} L={deck.l:g}",
                          f"I{side}{k} 0 {gate} {current}"]
            else:
                lines += [f"X{side}{k} {gate} {gate} vdd vdd {model} W={deck.w:g} L={deck.l:g}",
                          f"I{side}{k} {gate} 0 {current}"]
    sign = "" if deck.device == "n" else "-"
    lines += [".control", "op"]
    lines += [f"let d{k} = {sign}(v(ga{k}) - v(gb{k}))" for k in range(deck.pairs)]
    lines.append("let vgs = v(ga0)" if deck.device == "n" else "let vgs = v(vdd) - v(ga0)")
    lines.append(f"let gdsgm = @m.xa0.m{model}[gds] / @m.xa0.m{model}[gm]")
    lines += [f"print d{k}" for k in range(deck.pairs)]
    lines += ["print vgs", "print gdsgm", ".endc"]
    return "\n".join(lines) + "\n"


def run(deck):
    figures = tuple(f"d{k}" for k in range(deck.pairs)) + ("vgs", "gdsgm")
    return spice.Run(deck.name, body(deck), deck.corner, deck.seed, figures, mismatch=True)


def decks(pairs=PAIRS):
    for w, l in GEOMETRIES:
        for device in TYPES.values():
            rules = DEVICES[device]
            if w < rules.min_width or l < rules.min_length or snap(w) != w or snap(l) != l:
                raise DesignError(f"mismatch geometry W = {w} L = {l} um is off the grid or below {device}'s minimum")
    return [Deck(device, corner, w, l, seed(device, corner, index), pairs)
            for device in TYPES for corner in CORNERS for index, (w, l) in enumerate(GEOMETRIES)]


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    w: float
    l: float
    seed: int
    pairs: int
    sigma_mv: float  # sample standard deviation of the gate-voltage differences
    mean_mv: float
    vgs_v: float     # |VGS| of the first device
    gds_gm: float    # gds / gm of the first device

    @property
    def area(self):
        return self.w * self.l

    @property
    def x(self):
        return 1 / math.sqrt(self.area)


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise DesignError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def point(deck, figures):
    mean, sigma = statistics([1e3 * figures[f"d{k}"] for k in range(deck.pairs)])
    # rounded as written, so that a fit from the file gives the file's coefficients
    return Point(deck.device, deck.corner, deck.w, deck.l, deck.seed, deck.pairs,
                 round(sigma, 3), round(mean, 3), round(figures["vgs"], 3), round(figures["gdsgm"], 3))


def sampling_error(pairs):
    """Relative standard error of a sample sigma of normal deviates."""
    return 1 / math.sqrt(2 * (pairs - 1))


@dataclass(frozen=True)
class Fit:
    a: float            # pair coefficient, mV um
    rms_residual: float  # rms of (sigma - A x) / (A x) over the points
    error: float        # relative standard error of A expected from the sampling alone
    points: int


def fit(points):
    """Least squares of sigma = A x through the origin, x = 1 / sqrt(W L)."""
    if not points:
        raise DesignError("no mismatch point to fit")
    sxx = sum(p.x ** 2 for p in points)
    a = sum(p.x * p.sigma_mv for p in points) / sxx
    if not a > 0:
        raise DesignError(f"the fitted coefficient {a} mV um is not positive")
    residual = math.sqrt(sum(((p.sigma_mv - a * p.x) / (a * p.x)) ** 2 for p in points) / len(points))
    # each sigma scatters by sampling_error(pairs) of itself, about A x
    error = math.sqrt(sum((p.x ** 2 * sampling_error(p.pairs)) ** 2 for p in points)) / sxx
    return Fit(a, residual, error, len(points))


def reference(device):
    """The pair coefficient on the kit's card: sqrt(2) times the per-device value."""
    return math.sqrt(2) * MISMATCH_CARD_MV_UM[TYPES[device]]


def fits(points):
    """{device: {"all": Fit, corner: Fit, ...}}"""
    found = {}
    for device in TYPES:
        mine = [p for p in points if p.device == device]
        found[device] = {"all": fit(mine)}
        for corner in CORNERS:
            found[device][corner] = fit([p for p in mine if p.corner == corner])
    return found


def _number(value, digits):
    text = f"{value:.{digits}f}"
    return "0." + "0" * digits if float(text) == 0 else text


def render(points):
    """The text of design/mismatch.toml, rounded so that two runs give the same bytes."""
    pairs = sorted({p.pairs for p in points})
    lines = [
        "# Generated by 'birsa mismatch'. Do not edit: run 'birsa mismatch' again.",
        "# Pelgrom coefficients of the thick-oxide pairs, fitted through the origin to",
        "# sigma(dVT) = A / sqrt(W L) over bare diode-connected pairs in ngspice, each",
        "# device fed the same current a square (in the kit's _mm sections, one seed a",
        "# deck). A is of the pair, in mV um; the card's is sqrt(2) x the per-device",
        "# sw_mm_vth0. rms_residual_pct is the rms of (sigma - A x) / (A x) over the",
        "# points; sampling_pct that of each sigma from its pairs alone,",
        "# 1 / sqrt(2 (pairs - 1)); a_sampling_pct the error of A it gives. vgs_v and",
        "# gds_gm are of a point's first device: a diode's gate-voltage difference is",
        "# dVT x gm / (gm + gds), so the sigmas lie below those of dVT by about gds / gm.",
        f"pairs = {pairs[0] if len(pairs) == 1 else pairs}",
        f"sampling_pct = {_number(100 * sampling_error(min(pairs)), 1)}",
        f"tolerance_pct = {_number(100 * TOLERANCE, 1)}",
    ]
    for device, table in fits(points).items():
        card = MISMATCH_CARD_MV_UM[TYPES[device]]
        lines += [
            "",
            f"[{device}]",
            f'device = "{TYPES[device]}"',
            f"card_mv_um = {_number(card, 2)}",
            f"card_pair_mv_um = {_number(reference(device), 3)}",
            f"current_ua_per_square = {_number(1e6 * CURRENT_PER_SQUARE[device], 2)}",
        ]
        for key, result in table.items():
            lines += [
                "",
                f"[{device}.{key}]",
                f"a_mv_um = {_number(result.a, 3)}",
                f"vs_card_pct = {_number(100 * (result.a / reference(device) - 1), 1)}",
                f"rms_residual_pct = {_number(100 * result.rms_residual, 1)}",
                f"a_sampling_pct = {_number(100 * result.error, 1)}",
                f"points = {result.points}",
            ]
    for p in points:
        lines += [
            "",
            "[[point]]",
            f'device = "{p.device}"',
            f'corner = "{p.corner}"',
            f"w_um = {_number(p.w, 3)}",
            f"l_um = {_number(p.l, 3)}",
            f"area_um2 = {_number(p.area, 4)}",
            f"seed = {p.seed}",
            f"pairs = {p.pairs}",
            f"sigma_mv = {_number(p.sigma_mv, 3)}",
            f"mean_mv = {_number(p.mean_mv, 3)}",
            f"vgs_v = {_number(p.vgs_v, 3)}",
            f"gds_gm = {_number(p.gds_gm, 3)}",
        ]
    return "\n".join(lines) + "\n"


def measure(pairs=PAIRS, workers=None):
    chosen = decks(pairs)
    results = spice.simulate_all([run(deck) for deck in chosen], workers=workers)
    return [point(deck, figures) for deck, figures in zip(chosen, results)]


def table(coefficients_by_device):
    """Rows of the coefficients beside the card."""
    rows = [f"{'pair':<5} {'corner':<13} {'A mV um':>8} {'card':>7} {'vs card':>8}"]
    for device, table_ in coefficients_by_device.items():
        for key, a in table_.items():
            rows.append(f"{device + 'MOS':<5} {key:<13} {a:8.2f} {reference(device):7.2f}"
                        f" {100 * (a / reference(device) - 1):+7.1f} %")
    return rows


def command(out):
    started = time.monotonic()
    points = measure()
    text = render(points)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    elapsed = time.monotonic() - started
    found = fits(points)
    lines = [f"{out}: {len(points)} decks of {PAIRS} pairs in {elapsed:.0f} s"]
    lines += table({device: {key: f.a for key, f in found[device].items()} for device in found})
    sampling = 100 * sampling_error(PAIRS)
    for device, table_ in found.items():
        lines.append(f"{device}MOS rms residual about the line: "
                     + ", ".join(f"{key} {100 * f.rms_residual:.1f} %" for key, f in table_.items())
                     + f" (sampling alone {sampling:.1f} %)")
    return "\n".join(lines)


def coefficients(path):
    """{"n": {"all": A, corner: A, ...}, "p": {...}}, pair coefficients in mV um."""
    data = read_toml(path, "mismatch file")
    found = {}
    for device in TYPES:
        table_ = data.get(device)
        if not isinstance(table_, dict):
            raise DesignError(f"mismatch file {path} has no [{device}] table")
        found[device] = {}
        for key in ("all",) + CORNERS:
            fitted = table_.get(key)
            if not isinstance(fitted, dict) or "a_mv_um" not in fitted:
                raise DesignError(f"mismatch file {path} has no {device}.{key}.a_mv_um")
            a = fitted["a_mv_um"]
            if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
                raise DesignError(f"mismatch file {path}: {device}.{key}.a_mv_um = {a!r} is not a positive number")
            found[device][key] = float(a)
    return found


def check(path):
    found = coefficients(path)
    misses = []
    for device, table_ in found.items():
        for key, a in table_.items():
            ratio = a / reference(device) - 1
            if abs(ratio) > TOLERANCE:
                where = "over all corners" if key == "all" else f"at {key}"
                misses.append(f"the {device}MOS pair's coefficient {where} is {a:.2f} mV um, {100 * ratio:+.1f} %"
                              f" from sqrt(2) x {MISMATCH_CARD_MV_UM[TYPES[device]]:g} = {reference(device):.2f} mV um"
                              f" on the kit's card, beyond {100 * TOLERANCE:g} %")
    if misses:
        raise DesignError(f"mismatch file {path}: " + "; ".join(misses))
    return "\n".join([f"{path}: every pair coefficient within {100 * TOLERANCE:g} % of the card"] + table(found))
