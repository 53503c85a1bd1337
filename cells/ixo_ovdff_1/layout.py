# ixo_ovdff_1 layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixolap.layout import Cell, nmos, pmos

cell = Cell("ixo_ovdff_1", ports=["CLK", "D", "Q", "VDD", "VSS"])

# Transistors
cell.add(
    pmos("MP0", "ckn", "CLK", "VDD", w=0.64, contact="none"),
    nmos("MN0", "ckn", "CLK", "VSS", w=0.42, contact="none"),
    pmos("MP1", "ck", "ckn", "VDD", w=1.12, contact="none"),
    nmos("MN1", "ck", "ckn", "VSS", w=0.74, contact="none"),
    pmos("MP2", "ckx", "ck", "VDD", w=0.3, contact="none"),
    nmos("MN2", "ckx", "ck", "s1", w=0.3, contact="none"),
    nmos("MN3", "s1", "ck", "VSS", w=0.3, contact="none"),
    pmos("MP3", "ckd", "ckx", "VDD", w=0.3, contact="none"),
    nmos("MN4", "ckd", "ckx", "VSS", w=0.2, contact="none"),
    pmos("MP4", "ckb", "ckd", "VDD", w=0.6, contact="none"),
    nmos("MN5", "ckb", "ckd", "VSS", w=0.4, contact="none"),
    pmos("MP5", "v1", "ck", "VDD", w=0.5, contact="none"),
    pmos("MP13", "n1", "ck", "VDD", w=0.15, contact="none"),
    nmos("MN6", "v1", "ckb", "n1", w=0.74, contact="none"),
    nmos("MN7", "n1", "D", "n2", w=0.74, contact="none"),
    nmos("MN8", "n2", "ck", "VSS", w=0.74, contact="none"),
    pmos("MP6", "k1", "x", "VDD", w=0.15, contact="none"),
    pmos("MP7", "v1", "ckb", "k1", w=0.15, contact="none"),
    nmos("MN9", "v1", "ckd", "k2", w=0.15, contact="none"),
    nmos("MN10", "k2", "x", "VSS", w=0.15, contact="none"),
    pmos("MP8", "x", "v1", "VDD", w=1.0, contact="none"),
    nmos("MN11", "x", "v1", "n3", w=0.3, contact="none"),
    nmos("MN12", "n3", "ck", "VSS", w=0.3, contact="none"),
    pmos("MP9", "xb", "x", "VDD", w=0.3, contact="none"),
    nmos("MN13", "xb", "x", "VSS", w=0.3, contact="none"),
    pmos("MP10", "k3", "xb", "VDD", w=0.15, contact="none"),
    pmos("MP11", "x", "ck", "k3", w=0.15, contact="none"),
    nmos("MN14", "x", "ckn", "k4", w=0.15, contact="none"),
    nmos("MN15", "k4", "xb", "VSS", w=0.15, contact="none"),
    pmos("MP12", "Q", "xb", "VDD", w=1.12, contact="none"),
    nmos("MN16", "Q", "xb", "VSS", w=0.74, contact="none"),
)

# Rows
# The ckd and ckb inverters share their supply diffusions; the gap between them
# lets the ckd contact of MN5 clear both the ckx link and the ckb column. MP13,
# the precharge of n1, shares VDD with MP5. The gap before MN7 makes room for
# the D contact beside the ck link, the gap before MN9 keeps the ckd contact of
# MN9 clear of the v1 column, and the gap before MN15 lets the MN14 and MP11
# contacts step clear of the x column.
cell.place(
    nmos="+0.07 ~MN0 | +0.02 MN1 MN3 MN2 | MN4 +0.05 ~MN5 | MN8 +0.09 MN7 MN6 +0.28 MN9 MN10 MN12 MN11 MN14 +0.26 MN15 "
         "MN13 | ~MN16",
    pmos="+0.07 ~MP0 | MP1 MP2 | MP3 +0.05 ~MP4 | MP13 ~MP5 MP7 MP6 MP8 MP11 MP10 MP9 | ~MP12",
    align=[("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN4", "MP3"), ("MN5", "MP4"), ("MN8", "MP5"),
           ("MN6", "MP7"), ("MN10", "MP6"), ("MN11", "MP8"), ("MN14", "MP11"), ("MN15", "MP10"),
           ("MN13", "MP9"), ("MN16", "MP12")],
)


def gate_x(name):
    return cell.devices[name].x / 1000


def land(net, x, y, pad="horizontal", reach=(-0.11, 0.11)):
    # Land a Via1 on a lone gate contact, grown to the Metal1 minimum area.
    cell.via(net, (x, y), pad=pad)
    low, high = reach
    if pad == "horizontal":
        cell.wire(net, "M1", (x + low, y), (x + high, y), width=0.21)
    else:
        cell.wire(net, "M1", (x, y + low), (x, y + high), width=0.21)


# Gate links
for lower, upper in (("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN4", "MP3"), ("MN5", "MP4"),
                     ("MN8", "MP5"), ("MN6", "MP7"), ("MN10", "MP6"), ("MN11", "MP8"), ("MN15", "MP10"),
                     ("MN13", "MP9"), ("MN16", "MP12")):
    cell.poly_link(lower, upper)
cell.poly_join("MN3", "MN2")

# Clock buffer
# A gate contact beside an output strap steps sideways on a poly bar; the
# ckn bar to MN1 passes under the ck strap.
cell.gate_contact("MN0", 1.75, x=gate_x("MN0") - 0.135)
cell.pin("CLK", 1, 1.02, 2.54)
cell.wire("ckn", "M1", "MN0.d", "MP0.d")
cell.gate_contact("MN1", 1.7, x=gate_x("MN0") + 0.395)
cell.wire("ckn", "M1", ("MN0.d", 1.7), ("MN1.g", 1.7))
cell.wire("ck", "M1", "MN1.d", "MP1.d")

# Clock inverter chain
cell.gate_contact("MN3", 1.45, x=gate_x("MN3") - 0.085)
cell.wire("ck", "M1", ("MN1.d", 1.45), ("MN3.g", 1.45))
cell.wire("ckx", "M1", "MN2.d", "MP2.d")
# ckx steps over the ckd column on Metal2 to a contact right of the MN4 gate.
cell.gate_contact("MN4", 1.45, x=gate_x("MN4") + 0.135)
land("ckx", gate_x("MN4") + 0.135, 1.45, reach=(0.0, 0.22))
cell.wire("ckx", "M2", ("MN2.d", 1.45), ("MN4.g", 1.45), vias=(True, False))
cell.wire("ckd", "M1", "MN4.d", ("MN4.d", "MP3.d"))
cell.gate_contact("MN5", 1.95, x=gate_x("MN5") - 0.19)
cell.wire("ckd", "M1", ("MN4.d", 1.95), ("MN5.g", 1.95))
cell.wire("ckb", "M1", "MN5.d", "MP4.d")

# First stage
# n1 runs from its NMOS contact to MP13 on Metal2 below the D contact, and ckb
# crosses the n1 column on Metal2 to the MN6 gate.
cell.gate_contact("MN7", 1.56)
cell.pin("D", 12, 1.33, 2.19)
cell.wire("D", "M1", ("pin:D", 1.56), ("MN7.g", 1.56))
cell.gate_contact("MN6", 2.05, x=gate_x("MN6") - 0.135)
land("ckb", gate_x("MN6") - 0.135, 2.05, pad="vertical")
cell.wire("ckb", "M2", ("MN5.d", 2.05), ("MN6.g", 2.05), vias=(True, False))
cell.gate_contact("MN8", 2.48)
land("ck", gate_x("MN8"), 2.48)
cell.wire("ck", "poly", (gate_x("MP13"), 2.95), (gate_x("MP13"), 2.62))
cell.poly_join("MP13", "MP5")
cell.wire("n1", "M2", ("MP13.d", 1.12), ("MN6.s", 1.12))

# V1 keeper
# v1 climbs to the PMOS row on the MN6 drain column and joins MP5 and MP7 along
# the strap.
cell.wire("v1", "M1", "MN6.d", ("MN6.d", 2.97))
cell.wire("v1", "M1", ("MP5.d", 2.97), ("MN6.d", 2.97), width=0.2)
cell.gate_contact("MN9", 2.65, x=gate_x("MN9") - 0.085)
land("ckd", gate_x("MN9") - 0.085, 2.65)
cell.gate_contact("MN10", 1.85, x=gate_x("MN10") + 0.085)

# Second stage
cell.wire("x", "M1", "MN11.d", "MP8.d")
cell.gate_contact("MN11", 1.48, x=gate_x("MN11") - 0.135)
cell.wire("v1", "M1", ("MN6.d", 1.48), ("MN11.g", 1.48))
cell.wire("x", "M1", ("MN11.d", 1.85), ("MN10.g", 1.85))
cell.gate_contact("MN12", 1.0, x=gate_x("MN12") - 0.085)
land("ck", gate_x("MN12") - 0.085, 1.0)

# X keeper
cell.gate_contact("MN14", 1.0, x=gate_x("MN14") + 0.17)
land("ckn", gate_x("MN14") + 0.17, 1.0, reach=(0.0, 0.22))
cell.gate_contact("MP11", 2.78, x=gate_x("MP11") + 0.17)
land("ck", gate_x("MP11") + 0.17, 2.78, pad="vertical")
cell.gate_contact("MN13", 1.45, x=gate_x("MN13") - 0.135)
cell.wire("x", "M1", ("MN11.d", 1.45), ("MN13.g", 1.45))
cell.wire("xb", "M1", "MN13.d", "MP9.d")
cell.gate_contact("MN15", 1.93)
cell.gate_contact("MN16", 1.93, x=gate_x("MN16") - 0.16)
cell.wire("xb", "M1", ("MN15.g", 1.93), ("MN16.g", 1.93))

# Output
cell.wire("Q", "M1", "MN16.d", "MP12.d")
cell.pin("Q", round(cell.x("MN16.d") / 0.48), 0.9, 2.9)

# Clock lines on Metal2
# ckn and ckd run low over the NMOS row and ck high over the PMOS row, so that
# every drop reaches its gate without crossing another Metal2 line.
cell.wire("ckn", "M2", ("MN0.d", 0.69), ("MN0.d", 0.3), (gate_x("MN14") + 0.17, 0.3),
          (gate_x("MN14") + 0.17, 1.0), vias=(True, False))
cell.wire("ckd", "M2", ("MN4.d", 0.71), (gate_x("MN9") - 0.085, 0.71), (gate_x("MN9") - 0.085, 2.65),
          vias=(True, False))
cell.wire("ck", "M2", ("MN1.d", 3.0), ("MN1.d", 3.46), (gate_x("MP11") + 0.17, 3.46),
          (gate_x("MP11") + 0.17, 2.78), vias=(True, False))
cell.wire("ck", "M2", (gate_x("MN8"), 3.46), (gate_x("MN8"), 2.48), vias=(False, False))
cell.wire("ck", "M2", (gate_x("MN12") - 0.085, 3.46), (gate_x("MN12") - 0.085, 1.0), vias=(False, False))

cell.write(ROOT / "build/gds/ixo_ovdff_1.gds")
