# LEF abstracts from built layouts

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import kit

ROOT = Path(__file__).resolve().parents[2]
METALS = (("Metal1", "Metal1.text"), ("Metal2", "Metal2.text"))
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def _region(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell):
    found = []
    for metal, text_layer in METALS:
        index = layout.find_layer(*kit.LAYERS[text_layer])
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, metal, text.position()))
    return found


def _net(metal, via, seeds):
    # Grow a net through Via1 until it stops gaining shapes.
    net = {name: db.Region() for name in metal}
    for name, region in seeds.items():
        net[name] = region
    while True:
        size = sum(r.count() for r in net.values())
        cuts = via.interacting(net["Metal1"]) + via.interacting(net["Metal2"])
        net["Metal1"] = (net["Metal1"] + metal["Metal1"].interacting(cuts)).merged()
        net["Metal2"] = (net["Metal2"] + metal["Metal2"].interacting(cuts)).merged()
        if sum(r.count() for r in net.values()) == size:
            net["Via1"] = via.interacting(net["Metal1"]).interacting(net["Metal2"])
            return net


def _rects(region):
    rects = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects)


def _um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _antenna(layout, cell, m1_net):
    cont = _region(layout, cell, "Cont")
    poly = _region(layout, cell, "GatPoly")
    activ = _region(layout, cell, "Activ")
    cuts = cont.interacting(m1_net)
    gate = (poly.interacting(cuts) & activ).area()
    diffusion = (activ - poly).merged().interacting(cuts).area()
    return gate, diffusion


def describe(layout, cell, roles):
    dbu = layout.dbu
    boundary = _region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise ValueError(f"{cell.name} has no prBoundary")
    metal = {name: _region(layout, cell, name) for name, _ in METALS}
    via = _region(layout, cell, "Via1")
    pins = {}
    for name, layer, point in _labels(layout, cell):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        seed = {layer: metal[layer].interacting(probe)}
        if seed[layer].is_empty():
            raise ValueError(f"label {name} of {cell.name} lies on no {layer}")
        net = _net(metal, via, seed)
        if name in pins:
            for key in net:
                pins[name][key] = (pins[name][key] + net[key]).merged()
        else:
            pins[name] = net
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(boundary.width(), dbu)} BY {_um(boundary.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    order = roles.get("ports", [])
    for name in sorted(pins, key=lambda n: (order.index(n) if n in order else len(order), n in SUPPLIES, n)):
        net = pins[name]
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = roles.get("directions", {}).get(name, "INOUT")
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            gate, diffusion = _antenna(layout, cell, net["Metal1"])
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion * dbu * dbu:.4f} LAYER Metal1 ;")
            if gate:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      ANTENNAGATEAREA {gate * dbu * dbu:.4f} LAYER Metal1 ;")
        lines.append("    PORT")
        for layer in ("Metal1", "Via1", "Metal2"):
            rects = _rects(net[layer])
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {' '.join(_um(v, dbu) for v in r)} ;" for r in rects]
        lines += ["    END", f"  END {name}"]
    obstruction = []
    for layer in ("Metal1", "Via1", "Metal2"):
        region = metal[layer] if layer in metal else via
        for net in pins.values():
            region = region - net[layer]
        rects = _rects(region.merged())
        if rects:
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [f"      RECT {' '.join(_um(v, dbu) for v in r)} ;" for r in rects]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {cell.name}")
    return lines


def port_roles(name, root=ROOT):
    # Take port order and directions from the cell's own cell.toml.
    path = root / "cells" / name / "cell.toml"
    if not path.exists():
        return {}
    data = tomllib.loads(path.read_text())
    directions = {port: "INPUT" for port in data.get("inputs", [])}
    if "clock" in data:
        directions[data["clock"]] = "INPUT"
    directions.update({port: "OUTPUT" for port in data.get("outputs", [])})
    return {"ports": list(data.get("ports", [])), "directions": directions}


def write_lef(gds_paths, output, roles=None, log=print):
    header = [
        f"# Generated by ixolap.layout.lef from {len(gds_paths)} layout(s); do not edit.",
        "# Rebuild with: python3 -m ixolap.layout.lef (reads build/gds, writes build/lef/ixolap.lef)",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    body = []
    for path in sorted(gds_paths, key=lambda p: Path(p).stem):
        layout = db.Layout()
        layout.read(str(path))
        for cell in layout.top_cells():
            cell_roles = (roles or {}).get(cell.name) or port_roles(cell.name)
            body += describe(layout, cell, cell_roles) + [""]
            log(f"lef: {cell.name} from {path}")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + body + ["END LIBRARY", ""]))
    log(f"lef: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of built cell layouts.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/lef/ixolap.lef"))
    parser.add_argument("gds", nargs="*")
    arguments = parser.parse_args(argv)
    paths = arguments.gds or sorted(str(p) for p in (ROOT / "build/gds").glob("*.gds"))
    if not paths:
        parser.error("no layouts given and none in build/gds")
    write_lef(paths, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
