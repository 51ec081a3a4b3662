import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "layout"))
from builder import draw  # noqa: E402

SCHEMATIC = os.path.join(HERE, "pair.sp")
ROWS = [
    ("pmos", ["XMP", "XMQ"]),
    ("nmos", [("XM1 XM2", "DABD"), "XMT"]),
]

if __name__ == "__main__":
    draw(SCHEMATIC, "pair", ROWS, ["bias", "tail"], ["inp", "outp", "vdda", "vss", "outn", "inn"], {},
         globals().get("output") or sys.argv[1])
