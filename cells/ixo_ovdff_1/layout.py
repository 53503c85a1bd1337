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
cell.place(
    nmos="+0.07 ~MN0 | ~MN1 | ~MN3 MN2 | ~MN4 | ~MN5 | ~MN8 +0.09 MN7 +0.09 MN6 MN9 MN10 MN12 MN11 MN14 +0.03 MN15 MN13 | ~MN16",
    pmos="+0.07 ~MP0 | ~MP1 | ~MP2 | ~MP3 | ~MP4 | ~MP5 MP7 MP6 MP8 MP11 MP10 MP9 | ~MP12",
    align=[("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN4", "MP3"), ("MN5", "MP4"), ("MN8", "MP5"),
           ("MN6", "MP7"), ("MN10", "MP6"), ("MN11", "MP8"), ("MN14", "MP11"), ("MN15", "MP10"),
           ("MN13", "MP9"), ("MN16", "MP12")],
)


def gx(name):
    return cell.devices[name].x / 1000


for name in sorted(cell.devices, key=lambda n: cell.devices[n].x):
    print(f"  {name:5s} {gx(name):.3f}")
