import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from builder import draw  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog", "ota2.sp")

# PLACEMENT
# Rows from top to bottom, as in the first OTA. The common-mode capacitors are all one unit, the
# sense pairs outside and the switched pair in the middle. The folding sources have three units a
# side, which cannot share a centroid in one row, so ABBAAB leaves them a third of a unit apart.
ROWS = [
    ("cap", ["XC0A", "XC1A", "XC2", "XC3", "XC1B", "XC0B"]),
    ("pmos", ["XM19", "XM23", "XM21", "XM25", "XM2", "XM5", "XM4"]),
    ("pmos", [("XM10 XM11", "DABBAABD")]),
    ("pmos", [("XM12 XM13", "DABBAD")]),
    ("nmos", [("XM14 XM15", "DABBAD")]),
    ("nmos", [("XM16 XM17", "DABBAD")]),
    ("nmos", [("XM8 XM9", "DABBAD")]),
    ("nmos", ["XM7"]),
    ("nmos", ["XM0", "XM1", "XM3"]),
    ("nmos", ["XM18", "XM22", "XM20", "XM24", "XM26", "XM27", "XM6"]),
]

# NET ORDER
# Spines from left to right, and tracks within a channel in the same order. The two halves are
# mirrored about the summing nodes, and bulk tracks keep the summing nodes from every net but
# each other.
QUIET = ["vbp", "vbpc", "vbnc", "ib", "vcm", "tail", "swtop", "cmfb"]
CLOCKS = ["phi1", "phi1_b", "phi2", "phi2_b"]
NEGATIVE = ["swn", "sinkn", "outn", "foldn"]
MIDDLE = ["vdda", "inp", "inn", "vss"]
POSITIVE = ["foldp", "outp", "sinkp", "swp"]

GUARDED = {"inp": "summing", "inn": "summing"}


if __name__ == "__main__":
    # klayout -zz -r layout/ota2.py -rd output=OUT.gds, or python with OUT.gds as the argument
    draw(SCHEMATIC, "ota2", ROWS, QUIET, CLOCKS + NEGATIVE + MIDDLE + POSITIVE, GUARDED,
         globals().get("output") or sys.argv[1])
