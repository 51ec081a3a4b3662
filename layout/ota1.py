import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from builder import draw  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog", "ota1.sp")

# PLACEMENT
# Rows from top to bottom. A group is one device, or a matched pair split into unit devices by a
# pattern: A and B are the two halves, D a dummy of the same unit size tied to the row's bulk.
ROWS = [
    ("cap", ["XCCP", "XCRP", "XCRN", "XCCN"]),
    ("pmos", ["XSI1P", "XSI2P", "XSI3P", "XSI4P", "XSU1", "XSU2", "XSU3", "XSU4",
              "XSR1P", "XSR2P", "XSS1P", "XSS2P", "XMBP1", "XMBP2", "XMBC"]),
    ("pmos", [("XMP1 XMP2", "DABBAD")]),
    ("pmos", [("XMCP1 XMCP2", "DABBAD")]),
    ("nmos", [("XMCN1 XMCN2", "DABBAD")]),
    ("nmos", [("XM1 XM2", "DABBAABBAD")]),
    ("nmos", [("XMSA XMSB", "DABBAD")]),
    ("nmos", ["XMTAIL", "XMREF", "XMCR"]),
    ("nmos", ["XSI1N", "XSI2N", "XSI3N", "XSI4N", "XSL1", "XSL2", "XSL3", "XSL4",
              "XSR1N", "XSR2N", "XSR3", "XSR4", "XSS1N", "XSS2N", "XSS3", "XSS4",
              "XMBN1", "XMBN2", "XMBN3"]),
]

# NET ORDER
# Spines from left to right, and tracks within a channel in the same order. The quiet bias nets
# come first, then the clocks, then the two halves of each differential path mirrored about the
# summing nodes in the middle. A supply separates each summing node from its chopped gate: a
# wiring capacitor across the input chopper sees the chopped offset flip sign every chop phase,
# and the charge it moves into the summing node leaks the chopped offsets into the residual.
# Nets not listed join the quiet ones.
QUIET = ["vbp", "vbc", "ib", "vcm", "tail", "nref", "bp1", "bn2"]
CLOCKS = ["phi1", "phi1_b", "phi2", "phi2_b", "chop", "chop_b"]
POSITIVE = ["rpt", "rpb", "outp", "ka", "yp", "xp", "f1", "gp"]
MIDDLE = ["vdda", "inp", "inn", "vss"]
NEGATIVE = ["gn", "f2", "xn", "yn", "kb", "outn", "rnb", "rnt", "cmfb"]

# A channel gives each guarded group a track of the row bulk on both sides, so nothing runs
# alongside a gate or summing track but the bulk or its own group.
GUARDED = {"gp": "gp", "inp": "summing", "inn": "summing", "gn": "gn"}


if __name__ == "__main__":
    # klayout -zz -r layout/ota1.py -rd output=OUT.gds, or python with OUT.gds as the argument
    draw(SCHEMATIC, "ota1", ROWS, QUIET, CLOCKS + POSITIVE + MIDDLE + NEGATIVE, GUARDED,
         globals().get("output") or sys.argv[1])
