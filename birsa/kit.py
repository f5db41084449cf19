import math
from dataclasses import dataclass

from birsa.design_error import DesignError

KITS = ("sky130A",)
GRID = 0.005  # manufacturing grid, x.1b

# GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


@dataclass(frozen=True)
class DeviceRules:
    polarity: str
    min_length: float  # poly.13 (Magic), hvpoly.13
    min_width: float   # difftap.2, diff/tap.2


DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": DeviceRules("n", 0.50, 0.42),
    "sky130_fd_pr__pfet_g5v0d10v5": DeviceRules("p", 0.50, 0.42),
}

# Threshold mismatch of one device on the kit's card, mV um (the sw_mm_vth0
# parameters of the combined models); a pair's is sqrt(2) times this
MISMATCH_CARD_MV_UM = {"sky130_fd_pr__nfet_g5v0d10v5": 8.2, "sky130_fd_pr__pfet_g5v0d10v5": 12.0}

# Capacitance of met1 to the substrate at the nominal corner, from the
# technology LEF of the kit's high-density standard cells (LAYER met1,
# CAPACITANCE CPERSQDIST and EDGECAPACITANCE). The rules pages of the kit's
# documentation (Parasitic Layout Extraction, Capacitance Values) give only
# the capacitance between layers.
M1_SUBSTRATE_AREA_AF_UM2 = 25.7784
M1_SUBSTRATE_FRINGE_AF_UM = 40.567

# DESIGN RULES (um), named as in the kit's KLayout decks, or as in Magic's
# tech file where only Magic's full rules hold them
HV_DIFF_WIDTH = 0.29          # hvdifftap.14
HV_DIFF_SPACE = 0.30          # hvdifftap.15a
HV_NDIFF_PTAP_SPACE = 0.37    # hvdifftap.15b, diff/tap.15b (Magic)
HV_DIFF_TAP_SPACE = 0.27      # diff/tap.3 (Magic)
TAP_WIDTH = 0.15              # difftap.1_c
SD_LENGTH = 0.25              # poly.7
POLY_ENDCAP = 0.13            # poly.8
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_DIFF_SPACE = 0.075       # poly.4
POLY_TAP_SPACE = 0.055        # poly.5
LICON = 0.17                  # licon.1, exact square
LICON_SPACE = 0.17            # licon.2
LICON_GATE_SPACE = 0.055      # licon.11
DIFF_LICON_ENCLOSURE = 0.04   # licon.5
DIFF_LICON_ENCLOSURE_END = 0.06  # licon.5c (Magic), two opposite sides
TAP_LICON_ENCLOSURE_END = 0.12   # licon.7, one of two opposite sides
POLY_LICON_ENCLOSURE = 0.05      # licon.8
POLY_LICON_ENCLOSURE_END = 0.08  # licon.8a
POLY_LICON_DIFF_SPACE = 0.19     # licon.14
POLY_LICON_PDIFF_SPACE = 0.235   # licon.9 with psdm.5a (Magic)
NPC_LICON_ENCLOSURE = 0.10       # licon.15
NPC_DIFF_LICON_SPACE = 0.09      # licon.13
NPC_GATE_SPACE = 0.09            # npc.4
NPC_WIDTH = 0.27                 # npc.1
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_LICON_ENCLOSURE_END = 0.08  # li.5
LI_AREA = 0.0561              # li.6
MCON = 0.17                   # ct.1, exact square
MCON_SPACE = 0.19             # ct.2
M1_WIDTH = 0.14               # m1.1
M1_SPACE = 0.14               # m1.2
M1_MCON_ENCLOSURE = 0.03      # m1.4
M1_MCON_ENCLOSURE_END = 0.06  # m1.5
M1_AREA = 0.083               # m1.6
VIA = 0.15                    # via.1a
VIA_SPACE = 0.17              # via.2
M1_VIA_ENCLOSURE = 0.055      # via.4a
M1_VIA_ENCLOSURE_END = 0.085  # via.5a, two adjacent sides
M2_WIDTH = 0.14               # m2.1
M2_SPACE = 0.14               # m2.2
M2_VIA_ENCLOSURE = 0.055      # m2.4
M2_VIA_ENCLOSURE_END = 0.085  # m2.5, two adjacent sides
VIA2 = 0.20                   # via2.1a, exact square
VIA2_SPACE = 0.20             # via2.2
M2_VIA2_ENCLOSURE = 0.04      # via2.4
M2_VIA2_ENCLOSURE_END = 0.085  # via2.4a, two adjacent sides
M3_WIDTH = 0.30               # m3.1
M3_SPACE = 0.30               # m3.2
M3_VIA2_ENCLOSURE = 0.065     # m3.4
M3_VIA2_ENCLOSURE_END = 0.085  # via2.5, two adjacent sides
M3_AREA = 0.24                # m3.6
SDM_WIDTH = 0.38              # nsdm.2, psdm.2 (mr)
SDM_SPACE = 0.38              # nsdm.1, psdm.1 (mr)
SDM_ENCLOSURE = 0.125         # n/psdm.5a, n/psdm.5b
HVNTM_ENCLOSURE = 0.185       # hvntm.3
HVNTM_PTAP_SPACE = 0.185      # hvntm.6a, and Magic's hvntm cut at mvpsd
HVNTM_WIDTH = 0.70            # hvntm.1
HV_NDIODE_SPACE = 1.07        # hvntm.2 + 2 x hvntm.3 (Magic), between n-diffusions whose implants do not merge
HVI_ENCLOSURE = 0.18          # hvdifftap.22
HVI_WIDTH = 0.60              # hvi.1
NWELL_PDIFF_ENCLOSURE = 0.33  # hvdifftap.17
NWELL_NTAP_ENCLOSURE = 0.33   # hvdifftap.19
NWELL_NDIFF_SPACE = 0.43      # hvdifftap.18, hvdifftap.24
NWELL_PTAP_SPACE = 0.43       # hvdifftap.20
NWELL_WIDTH = 0.84            # nwell.1
HV_NWELL_SPACE = 2.0          # hvnwell.8

# Spacings that the generators hold, above the minimum where the kit's own
# device generator does the same (diff_tap_space, diff_gate_space)
RING_DIFF_SPACE = 0.38
RING_POLY_SPACE = 0.38
DUMMY_DIFF_SPACE = 0.31


def require(name, where):
    if name is None:
        raise DesignError(f"{where} names no kit")
    if name not in KITS:
        raise DesignError(f"{where} names kit {name!r}, which Birsa does not support (supported: {', '.join(KITS)})")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 4)
    return round(math.ceil(steps) * GRID, 4)
