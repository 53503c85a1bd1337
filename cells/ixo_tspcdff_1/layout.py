# ixo_tspcdff_1 layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixolap.layout import Cell, nmos, pmos

cell = Cell("ixo_tspcdff_1", ports=["CLK", "D", "Q", "VDD", "VSS"])

# Transistors
cell.add(
    pmos("MP0", "a", "D", "VDD", w=0.6, contact="none"),
    pmos("MP1", "x", "CLK", "a", w=0.6, contact="none"),
    nmos("MN0", "x", "D", "VSS", w=0.3, contact="none"),
    pmos("MP2", "y", "CLK", "VDD", w=0.4, contact="none"),
    nmos("MN1", "y", "x", "b", w=0.6, contact="none"),
    nmos("MN2", "b", "CLK", "VSS", w=0.6, contact="none"),
    pmos("MP3", "z", "y", "VDD", w=0.6, contact="none"),
    nmos("MN3", "z", "CLK", "c", w=0.5, contact="none"),
    nmos("MN4", "c", "y", "VSS", w=0.5, contact="none"),
    pmos("MP4", "Q", "z", "VDD", w=1.12, contact="none"),
    nmos("MN5", "Q", "z", "VSS", w=0.74, contact="none"),
)

# Rows
# The gap before MN1 lets its x contact step clear of both the CLK gate and
# the y column.
cell.place(
    nmos="MN0 MN2 +0.22 MN1 | MN3 MN4 MN5",
    pmos="~MP0 MP1 | MP2 MP3 | ~MP4",
    align=[("MN0", "MP0"), ("MN2", "MP1"), ("MN3", "MP2"), ("MN4", "MP3"), ("MN5", "MP4")],
)


def gate_x(name):
    return cell.devices[name].x / 1000


# Gate links
for lower, upper in (("MN0", "MP0"), ("MN2", "MP1"), ("MN3", "MP2"), ("MN4", "MP3"), ("MN5", "MP4")):
    cell.poly_link(lower, upper)

# First stage
cell.gate_contact("MN0", 1.85)
cell.pin("D", round(gate_x("MN0") / 0.48), 1.56, 2.4)

# Gate contacts beside a drain column step sideways on a poly bar. The x drop
# meets the MP1 drain column from the right, clear of the CLK contact.
cell.gate_contact("MN1", 1.3, x=gate_x("MN1") - 0.135)
cell.wire("x", "M1", "MN0.d", ("MN0.d", 1.3), ("MN1.g", 1.3))
cell.wire("x", "M1", "MN1.g", ("MN1.g", 2.9))

# Clock
# A GatPoly bar under the PMOS row carries CLK to the third stage. It crosses
# the x and y drops once each and runs clear of the y wire.
cell.gate_contact("MN2", 1.85)
cell.pin("CLK", round(gate_x("MN2") / 0.48), 1.56, 2.4)
cell.wire("CLK", "poly", (gate_x("MN2"), 2.56), (gate_x("MN3"), 2.56))

# Second stage
cell.gate_contact("MN4", 1.8, x=gate_x("MN4") - 0.135)
cell.wire("y", "M1", "MN1.d", ("MN1.d", 1.8), ("MN4.g", 1.8))
cell.wire("y", "M1", ("MP2.d", 1.8), "MP2.d")

# Third stage
# The z contact sits far enough left to clear the Q pin on its track.
cell.gate_contact("MN5", 1.45, x=gate_x("MN5") - 0.255)
cell.wire("z", "M1", "MN3.d", ("MN3.d", 1.45), ("MN5.g", 1.45))
cell.wire("z", "M1", ("MP3.d", 1.45), "MP3.d")

# Output
cell.wire("Q", "M1", "MN5.d", "MP4.d")
cell.pin("Q", round(cell.x("MN5.d") / 0.48), 0.9, 2.9)

cell.write(ROOT / "build/gds/ixo_tspcdff_1.gds")
