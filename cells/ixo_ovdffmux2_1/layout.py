# ixo_ovdffmux2_1 layout

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixolap.layout import Cell, nmos, pmos

TRACK = 0.48

cell = Cell("ixo_ovdffmux2_1", ports=["CLK", "D0", "D1", "S", "Q", "VDD", "VSS"])

# List the transistors
cell.add(
    pmos("MP0", "sn", "S", "VDD", w=0.3, contact="none"),
    nmos("MN0", "sn", "S", "VSS", w=0.2, contact="none"),
    pmos("MP1", "ckn", "CLK", "VDD", w=0.64, contact="none"),
    nmos("MN1", "ckn", "CLK", "VSS", w=0.42, contact="none"),
    pmos("MP2", "ck", "ckn", "VDD", w=1.12, contact="none"),
    nmos("MN2", "ck", "ckn", "VSS", w=0.74, contact="none"),
    pmos("MP3", "ckx", "ck", "VDD", w=0.3, contact="none"),
    nmos("MN3", "ckx", "ck", "s1", w=0.3, contact="none"),
    nmos("MN4", "s1", "ck", "s2", w=0.3, contact="none"),
    nmos("MN5", "s2", "ck", "VSS", w=0.3, contact="none"),
    pmos("MP4", "ckd", "ckx", "VDD", w=0.9, contact="none"),
    nmos("MN6", "ckd", "ckx", "VSS", w=0.2, contact="none"),
    pmos("MP5", "ckb", "ckd", "VDD", w=0.6, contact="none"),
    nmos("MN7", "ckb", "ckd", "VSS", w=0.4, contact="none"),
    pmos("MP6", "v1", "ck", "VDD", w=0.5, contact="none"),
    nmos("MN8", "v1", "ckb", "n1", w=0.74, contact="none"),
    nmos("MN9", "n1", "D1", "m1", w=0.74, contact="none"),
    nmos("MN10", "m1", "S", "n2", w=0.74, contact="none"),
    nmos("MN11", "n1", "D0", "m0", w=0.74, contact="none"),
    nmos("MN12", "m0", "sn", "n2", w=0.74, contact="none"),
    nmos("MN13", "n2", "ck", "VSS", w=0.74, contact="none"),
    pmos("MP7", "k1", "x", "VDD", w=0.15, contact="none"),
    pmos("MP8", "v1", "ckb", "k1", w=0.15, contact="none"),
    nmos("MN14", "v1", "ckd", "k2", w=0.15, contact="none"),
    nmos("MN15", "k2", "x", "VSS", w=0.15, contact="none"),
    pmos("MP9", "x", "v1", "VDD", w=1.0, contact="none"),
    nmos("MN16", "x", "v1", "n3", w=0.3, contact="none"),
    nmos("MN17", "n3", "ck", "VSS", w=0.3, contact="none"),
    pmos("MP10", "xb", "x", "VDD", w=0.3, contact="none"),
    nmos("MN18", "xb", "x", "VSS", w=0.3, contact="none"),
    pmos("MP11", "k3", "xb", "VDD", w=0.15, contact="none"),
    pmos("MP12", "x", "ck", "k3", w=0.15, contact="none"),
    nmos("MN19", "x", "ckn", "k4", w=0.15, contact="none"),
    nmos("MN20", "k4", "xb", "VSS", w=0.15, contact="none"),
    pmos("MP13", "Q", "xb", "VDD", w=1.12, contact="none"),
    nmos("MN21", "Q", "xb", "VSS", w=0.74, contact="none"),
)

# Place the rows
# The CLK inverter shares its ground column with the output driver at the far
# end, which saves a diffusion break. The pull-down network is one chain
# from n2 through both branches to n2 again, broken before the ckb switch,
# and the gap before MN20 lets the ckn and ck contacts clear the x column.
cell.place(
    nmos="MN2 MN5 MN4 MN3 | MN6 MN7 | MN0 MN13 MN12 MN11 MN9 MN10 | MN8 MN14 MN15 MN17 MN16 MN19 +0.19 MN20 "
         "MN18 | MN21 MN1",
    pmos="MP2 MP3 | MP4 MP5 | MP0 MP6 | MP8 MP7 MP9 MP12 MP11 MP10 | MP13 MP1",
    align=[("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"), ("MN6", "MP4"), ("MN7", "MP5"), ("MN0", "MP0"),
           ("MN13", "MP6"), ("MN8", "MP8"), ("MN15", "MP7"), ("MN16", "MP9"), ("MN19", "MP12"),
           ("MN20", "MP11"), ("MN18", "MP10"), ("MN21", "MP13")],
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


# Link the gates
for lower, upper in (("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"), ("MN6", "MP4"), ("MN7", "MP5"),
                     ("MN0", "MP0"), ("MN13", "MP6"), ("MN8", "MP8"), ("MN15", "MP7"), ("MN16", "MP9"),
                     ("MN20", "MP11"), ("MN18", "MP10"), ("MN21", "MP13")):
    cell.poly_link(lower, upper)
cell.poly_join("MN5", "MN4", "MN3")

# Contact the clock buffer
# The CLK pin takes the first track right of its gate, clear of the xb contact.
clk_track = math.ceil((gate_x("MN1") + 0.01) / TRACK)
cell.gate_contact("MN1", 1.75, x=clk_track * TRACK)
cell.pin("CLK", clk_track, 1.33, 2.07)
cell.gate_contact("MN2", 1.9, x=gate_x("MN2") + 0.135)
cell.wire("ckn", "M1", (gate_x("MN2") + 0.135, 1.9), (gate_x("MN2") + 0.485, 1.9), width=0.21)
cell.wire("ck", "M1", "MN2.d", "MP2.d")

# Wire the clk' generator
# ckx reaches the MN6 gate on a poly bar under the ckd column, so ckd joins its
# two rows on Metal1 and crosses to the MP5 gate below the VDD column of the wide MP4.
CKD_Y = 2.1
cell.gate_contact("MN5", 1.42, x=gate_x("MN5") + 0.085)
cell.wire("ck", "M1", ("MN2.d", 1.42), ("MN5.g", 1.42))
cell.wire("ckx", "M1", "MN3.d", ("MN3.d", "MP3.d"))
cell.contact("ckx", (cell.x("MN3.d") + 0.15, 1.5), pad="vertical")
cell.wire("ckx", "poly", (cell.x("MN3.d") + 0.15, 1.5), (gate_x("MN6"), 1.5))
cell.wire("ckd", "M1", "MN6.d", ("MN6.d", "MP4.d"))
cell.wire("ckd", "M1", "MN6.d", ("MN6.d", 1.0), width=0.21)
cell.gate_contact("MP5", CKD_Y, x=gate_x("MP5") - 0.145)
cell.wire("ckd", "M1", ("MP4.d", CKD_Y), ("MP5.g", CKD_Y))
cell.wire("ckb", "M1", "MN7.d", "MP5.d")

# Wire the select inverter
# The S contact keeps its distance from the sn column whatever the width of MN0.
cell.wire("sn", "M1", "MN0.d", ("MN0.d", "MP0.d"))
select_x = cell.x("MN0.d") + 0.39
cell.gate_contact("MN0", 1.94, x=select_x)
cell.gate_contact("MN12", 1.44, x=gate_x("MN12") - 0.085)
cell.wire("sn", "M1", ("MN0.d", 1.44), ("MN12.g", 1.44))

# Pin the data and select inputs
# Each pin takes the next track right of its gate, and the gate contact sits on the pin.
tracks = {net: int(gate_x(device) / TRACK) + 1 for net, device in (("D0", "MN11"), ("D1", "MN9"), ("S", "MN10"))}
for net, device, y in (("D0", "MN11", 1.92), ("D1", "MN9", 2.42), ("S", "MN10", 1.94)):
    cell.gate_contact(device, y, x=tracks[net] * TRACK)
    cell.pin(net, tracks[net], 1.7, 2.6)
cell.wire("S", "M1", (select_x, 1.94), (select_x + 0.4, 1.94), width=0.21)
cell.wire("S", "M2", (select_x, 1.94), (tracks["S"] * TRACK, 1.94))

# Join the pull-down network
# n2 closes under the data pins on Metal2, and n1 crosses the n2 column to the ckb switch on Metal1.
# The n2 vias take flat pads to keep their distance from the sn and n1 wires above.
N2_Y = 1.075
for column in ("MN13.d", "MN10.s"):
    cell.via("n2", (column, N2_Y), pad="horizontal")
cell.wire("n2", "M2", ("MN13.d", N2_Y), ("MN10.s", N2_Y), vias=(False, False))
cell.wire("n1", "M1", ("MN9.d", 1.44), ("MN8.s", 1.44))
cell.gate_contact("MN8", 1.85, x=gate_x("MN8") - 0.135)
cell.wire("ckb", "M1", (gate_x("MN8") - 0.35, 1.85), (gate_x("MN8") - 0.135, 1.85), width=0.21)
cell.wire("ckb", "M2", ("MN7.d", 1.53), (gate_x("MN8") - 0.135, 1.53), (gate_x("MN8") - 0.135, 1.85))
cell.gate_contact("MN13", 2.45, x=gate_x("MN13") - 0.135)
land("ck", gate_x("MN13") - 0.135, 2.45)

# Wire the v1 keeper
# v1 climbs to the PMOS row right of the ckb gate link and runs along it to the precharge drain.
cell.wire("v1", "M1", "MN8.d", ("MN8.d", 2.26), ("MP8.d", 2.26), "MP8.d")
cell.wire("v1", "M1", ("MP6.d", 3.15), ("MP8.d", 3.15))
cell.gate_contact("MN14", 2.65, x=gate_x("MN14") - 0.085)
land("ckd", gate_x("MN14") - 0.085, 2.65)
cell.gate_contact("MN15", 1.85, x=gate_x("MN15") + 0.085)

# Wire the second stage
cell.wire("x", "M1", "MN16.d", "MP9.d")
cell.gate_contact("MN16", 1.48, x=gate_x("MN16") - 0.135)
cell.wire("v1", "M1", ("MN8.d", 1.48), ("MN16.g", 1.48))
cell.wire("x", "M1", ("MN16.d", 1.85), ("MN15.g", 1.85))
cell.gate_contact("MN17", 1.0, x=gate_x("MN17") - 0.085)
land("ck", gate_x("MN17") - 0.085, 1.0)

# Wire the x keeper
# The ckn and ck contacts hug their gates, and their vias step out over the k4 and k3 gaps.
cell.gate_contact("MN19", 1.0, x=gate_x("MN19") + 0.055, pad="vertical")
cell.wire("ckn", "M1", (gate_x("MN19") + 0.105, 1.0), (gate_x("MN19") + 0.27, 1.0), width=0.26)
cell.via("ckn", (gate_x("MN19") + 0.25, 1.0))
cell.gate_contact("MP12", 2.78, x=gate_x("MP12") + 0.105, pad="vertical")
cell.wire("ck", "M1", (gate_x("MP12") + 0.155, 2.78), (gate_x("MP12") + 0.27, 2.78), width=0.26)
cell.via("ck", (gate_x("MP12") + 0.25, 2.78))
cell.gate_contact("MN18", 1.45, x=gate_x("MN18") - 0.135)
cell.wire("x", "M1", ("MN16.d", 1.45), ("MN18.g", 1.45))
cell.wire("xb", "M1", "MN18.d", "MP10.d")
cell.gate_contact("MN20", 1.93)
cell.wire("xb", "M1", ("MN20.g", 1.93), ("MN18.d", 1.93))

# Wire the output driver
# xb steps over the Q column on Metal2, and the Q pin stays below its contact.
cell.gate_contact("MN21", 1.88, x=gate_x("MN21") + 0.14)
cell.wire("xb", "M1", (gate_x("MN21") + 0.14, 1.6), (gate_x("MN21") + 0.14, 1.88), width=0.21)
cell.wire("xb", "M2", ("MN18.d", 1.88), ("MN21.g", 1.88))
cell.wire("Q", "M1", "MN21.d", "MP13.d")
cell.pin("Q", round(cell.x("MN21.d") / TRACK), 0.9, 1.55)

# Run the clock lines on Metal2
# ckn leaves the CLK inverter at the far end, joins its two rows there and
# returns low along the cell to the x keeper and the ck driver. ckd dips
# between ckn and n2 under the mux, so that ckb, which switches against it,
# runs beside n2 there instead.
# The ckn column steps out past the drains, so that a router's Via1 on the
# CLK pin keeps its Metal2 spacing to it.
CKN_Y = 0.255
# Each step takes the full height of its drain contacts, which leaves no notch,
# and starts at the drain's far side to keep clear of the supply column.
ckn_x = cell.x("MN1.d") + 0.39
drains = [cell.anchor(drain).box for drain in ("MN1.d", "MP1.d")]
steps = [((box[1] + box[3]) / 2000, (box[3] - box[1]) / 1000) for box in drains]
cell.wire("ckn", "M2", (gate_x("MN2") + 0.135, 1.9), (gate_x("MN2") + 0.135, CKN_Y), (ckn_x, CKN_Y),
          (ckn_x, steps[1][0]))
cell.via("ckn", (ckn_x, steps[0][0]), cap="vertical")
for (y, height), box in zip(steps, drains):
    cell.wire("ckn", "M1", (box[2] / 1000, y), (ckn_x, y), width=height)
cell.wire("ckn", "M2", (gate_x("MN19") + 0.25, CKN_Y), (gate_x("MN19") + 0.25, 1.0), vias=(False, False))
ckd_y, ckd_under = 0.86, 0.665
ckd_in, ckd_out = cell.x("MN13.d") - 0.455, cell.x("MN10.s") + 0.455
cell.wire("ckd", "M2", ("MN6.d", ckd_y), (ckd_in, ckd_y), (ckd_in, ckd_under), (ckd_out, ckd_under),
          (ckd_out, ckd_y), (gate_x("MN14") - 0.085, ckd_y), (gate_x("MN14") - 0.085, 2.65), vias=(True, False))
cell.wire("ck", "M2", ("MN2.d", 3.0), ("MN2.d", 3.46), (gate_x("MP12") + 0.25, 3.46),
          (gate_x("MP12") + 0.25, 2.78), vias=(True, False))
cell.wire("ck", "M2", (gate_x("MN13") - 0.135, 3.46), (gate_x("MN13") - 0.135, 2.45), vias=(False, False))
cell.wire("ck", "M2", (gate_x("MN17") - 0.085, 3.46), (gate_x("MN17") - 0.085, 1.0), vias=(False, False))

cell.write(ROOT / "build/gds/ixo_ovdffmux2_1.gds")
