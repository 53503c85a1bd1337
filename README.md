# ixolap

ixolap is a set of KLayout rule decks for dynamic sequential cells in IHP SG13G2, with a small cell library that
proves them. The kit's DRC and LVS check geometry and connectivity; the decks find what those miss in TSPC and
overlap-clocked flip-flops, such as a missing precharge device or a clk' brought in from outside the cell. The
library is generated from source, characterised from extracted netlists and signed off at three corners.

This release holds one cell, ixo_ovdff_1. The other eight cells and the four decks are on the pending list.

## Tools

You need the machine's EDA tools on PATH: `signoff`, `ngspice`, `magic`, `netgen` and `klayout`, with the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff` is the project's sign-off command: it runs the kit's DRC and
LVS, extraction, Liberty and arc checks and the specification rows, and it compares the locked limits. Its last
line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While items stay on
`signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Commands

Both commands do their own set-up on a fresh machine (a virtual environment in `build/venv` with the package and
pytest).

| command | what it does |
|---|---|
| `make library` | proves the overlap cells at 45 PVT points, generates the layouts and LEF, extracts, characterises into `build/`, and runs `signoff run signoff/ixolap.toml` |
| `make test` | `make library`, then the unit tests; `.ci/run` calls this |

`make views` copies the built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and
`verilog/`. Run it after a change that moves them, and commit the result; signoff's rebuilt check compares
the committed views with the ones just built.

## Cells

| cell | function | sites | area (um2) | devices | CLK max transition |
|---|---|---|---|---|---|
| ixo_ovdff_1 | D flip-flop, rising CLK, overlap-clocked with its own clk' | 23 | 41.73 | 30 | 140 ps |

The table compares ixo_ovdff_1 with the kit's smallest flip-flop at the typical corner (tt, 1.20 V, 25 C),
with a 79.3 ps clock slew and 15 fF on Q. The ixo_ovdff_1 figures come from `make library` on the commit that
added this table (`build/char/summary.json`, characterised from `signoff extract`'s netlist), and the area from
`lef/ixolap.lef`. The kit figures are read from `sg13g2_stdcell_typ_1p20V_25C.lib`, with the delays
interpolated to the same point, and from its LEF.

| figure | ixo_ovdff_1 | sg13g2_dfrbpq_1 |
|---|---|---|
| area | 41.73 um2 (23 sites) | 48.99 um2 (27 sites) |
| devices | 30 | 28 |
| CLK to Q, rising / falling | 315 / 351 ps | 227 / 218 ps |
| setup of D, worst table entry | -107 ps | |
| hold of D, worst table entry | 264 ps | |
| minimum CLK pulse, high / low | 178 / 182 ps | |
| CLK / D capacitance | 2.67 / 1.16 fF | 2.77 / 1.42 fF |
| leakage, mean over states | 306 pW | 511 pW |
| reset | none | RESET_B |

The overlap cell trades clock-to-Q delay for a negative setup time: D may still change while the internal
clock rises, and it must hold until the overlap ends. Its hold time is therefore long, and a block that uses it
must repair hold at the slow and fast corners. The kit's setup and hold tables mix D and RESET_B arcs and are
not compared here.

Don't let an overlap cell sample an asynchronous input. Its first stage regenerates only through minimum-size
keepers, so a metastable capture can take several nanoseconds to resolve at ss, 1.08 V, -40 C (design review,
finding V3).

## Run time

`.ci/run` on a clean clone with only ixo_ovdff_1 took 351 s on 8 cores and 945 s with the same run held to two
cores. On 8 cores, the proof made 180 simulations in 117 s, characterisation made 165 runs at three corners in
about 160 s, and `signoff run` took 34 s.

## Layout of the repository

| folder | contents |
|---|---|
| `ixolap/` | the package: the schematic proof (`proof.py`), the layout generator (`layout/`) and the characteriser (`characterize/`) |
| `cells/NAME/` | one folder a cell: schematic, layout source and cell data |
| `lef/`, `lib/`, `verilog/` | committed views, generated |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases` for inputs the project writes, `tests/fixtures` for files from elsewhere |
| `doc/` | the design review with the schematic proof |
