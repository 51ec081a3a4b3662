import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from builder import draw  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog", "comparator.sp")

# PLACEMENT
# Rows from top to bottom, each with the set side on the left and the reset side mirrored on
# the right. A and B are the two halves of a matched pair, D a dummy tied to the row's bulk.
ROWS = [
    ("pmos", ["XM21", "XM22", "XM23", "XM15", "XM19", "XM17", "XM28", "XM27"]),
    ("pmos", ["XM11", "XM9", "XM7", ("XM5 XM6", "DABBAD"), "XM8", "XM10", "XM13"]),
    ("nmos", ["XM12", ("XM3 XM4", "DABBAD"), "XM14"]),
    ("nmos", [("XM1 XM2", "DABBAD"), "XM0"]),
    ("nmos", ["XM24", "XM25", "XM26", "XM16", "XM20", "XM18", "XM30", "XM29"]),
]

# NET ORDER
# Spines from left to right, and tracks within a channel in the same order. The clocks come
# first, then the two halves of the latch mirrored about the comparator's core. Each supply
# spine runs beside one side of the core, so that set_b and reset_b, and dp and dn, see the same
# neighbours. Nets not listed join the clocks.
CLOCKS = ["cmp_clk", "preset", "preset_b"]
SET = ["bit", "set2", "set1", "set_o", "set_i", "inp"]
CORE = ["vdda", "set_b", "dp", "dn", "reset_b", "vss"]
RESET = ["inn", "reset_i", "reset_o", "reset1", "bit_b"]

# A channel gives the inputs and the core a track of the row bulk on both sides.
GUARDED = {"inp": "input", "inn": "input", "set_b": "core", "dp": "core", "dn": "core", "reset_b": "core"}

# Equal wire for both halves in every channel
BALANCED = [("inp", "inn"), ("dp", "dn"), ("set_b", "reset_b"), ("set_i", "reset_i"), ("set_o", "reset_o")]


if __name__ == "__main__":
    # klayout -zz -r layout/comparator.py -rd output=OUT.gds, or python with OUT.gds as the argument
    draw(SCHEMATIC, "comparator", ROWS, CLOCKS, SET + CORE + RESET, GUARDED,
         globals().get("output") or sys.argv[1], BALANCED)
