from birsa.sizing.decks import bench_body, cells_text, offset_searches, read_body
from birsa.sizing.offset import conditions, hand_sigma, offset_rows, sensitivities, worst_offset
from birsa.sizing.report import chosen_text, design_text, summary
from birsa.sizing.settings import (CONFIG, DEFAULT_EDGE, EDGES, ENERGY_CORNER, MARGIN, START, TARGET, WIRING,
                                   Settings, limits, parse_value)
from birsa.sizing.step import size

__all__ = [
    "CONFIG", "DEFAULT_EDGE", "EDGES", "ENERGY_CORNER", "MARGIN", "START", "TARGET", "WIRING", "Settings",
    "bench_body", "cells_text", "chosen_text", "conditions", "design_text", "hand_sigma", "limits", "offset_rows",
    "offset_searches", "parse_value", "read_body", "sensitivities", "size", "summary", "worst_offset",
]
