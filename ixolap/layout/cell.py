# Cell assembly with klayout.db

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .devices import DeviceKey, generate
from .geometry import (ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH, edge_clearance, notch_fills, outside_band,
                       site_count, site_width, spacing_offset, to_dbu, to_um)
from .shapes import DeviceShapes, box_mirror, box_move, box_union, read_boxes

ROUTE_LAYERS = {"M1": "Metal1", "M2": "Metal2", "poly": "GatPoly"}
WIRE_WIDTH = {"Metal1": 160, "Metal2": 200, "GatPoly": 130}
PIN_WIDTH = 200
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
CONDUCTORS = ("GatPoly", "Metal1", "Metal2")


def nm(value):
    return to_dbu(value)


def clearance(layer):
    spacing = kit.SPACINGS.get((layer, layer))
    if spacing is None:
        return 0
    least = nm(edge_clearance(spacing, kit.KIT_EDGE_MARGIN.get(layer)))
    if layer == "Activ":
        # The pSD band stops just past the side, so P+ Activ keeps pSD.c to it.
        least = max(least, nm(kit.RULES["pSD.c"] - kit.PSD_OVERHANG_SIDE))
    return least


@dataclass
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float = 0.13
    contact: str = "top"

    def key(self):
        return DeviceKey(self.kind, self.w, self.l, 1, self.contact)


def nmos(name, drain, gate, source, w, l=0.13, contact="top"):
    return Transistor(name, "nmos", drain, gate, source, w, l, contact)


def pmos(name, drain, gate, source, w, l=0.13, contact="bottom"):
    return Transistor(name, "pmos", drain, gate, source, w, l, contact)


@dataclass
class Anchor:
    x: int
    y: int
    box: tuple
    layer: str


class Placed:
    def __init__(self, transistor, shapes, flipped):
        self.transistor = transistor
        self.shapes = shapes
        self.flipped = flipped
        self.x = None
        self.y = 0
        self.drop = {"left": set(), "right": set()}
        self.activ = {}
        self.gate_pad = None

    @property
    def name(self):
        return self.transistor.name

    def net(self, side):
        t = self.transistor
        if side == "gate":
            return t.gate
        first, second = (t.source, t.drain) if self.flipped else (t.drain, t.source)
        return first if side == "left" else second

    def side_of(self, terminal):
        t = self.transistor
        if terminal == "g":
            return "gate"
        if terminal not in ("d", "s"):
            raise ValueError(f"terminal of {t.name} must be d, g or s, not {terminal!r}")
        drain_side = "right" if self.flipped else "left"
        if terminal == "d":
            return drain_side
        return "left" if drain_side == "right" else "right"

    def local(self, part, layer):
        # A flipped device mirrors about its gate, so its sides swap.
        source_part = part
        if self.flipped and part in ("left", "right"):
            source_part = "right" if part == "left" else "left"
        boxes = self.shapes.parts[source_part].get(layer, [])
        if self.flipped:
            boxes = [box_mirror(b) for b in boxes]
        return boxes

    def placed(self, part, layer):
        return [box_move(b, self.x, self.y) for b in self.local(part, layer)]

    def channel(self):
        c = self.shapes.channel
        return box_move(box_mirror(c) if self.flipped else c, self.x, self.y)

    def column(self, side):
        return box_union(self.placed(side, "Cont"))


def parse_row(text):
    # Split a row into chains; "|" breaks the diffusion, "+0.2" adds space
    # in um before the next device, and "~" flips a device.
    items = []
    gap, broken = 0, True
    for token in text.split():
        if token == "|":
            broken = True
        elif re.fullmatch(r"\+\d*\.?\d+", token):
            gap += nm(float(token[1:]))
        else:
            flip = token.startswith("~")
            items.append({"name": token.lstrip("~"), "flip": flip, "gap": gap, "break": broken})
            gap, broken = 0, False
    return items


class Cell:
    def __init__(self, name, ports, log=print):
        self.name = name
        self.ports = list(ports)
        self.log = log
        self.contacted_nets = set()
        self.transistors = {}
        self.devices = {}
        self.rows = {}
        self.shapes = []
        self.pins = []

    # Netlist

    def add(self, *transistors):
        for t in transistors:
            if t.name in self.transistors:
                raise ValueError(f"transistor {t.name} is listed twice")
            self.transistors[t.name] = t

    def _uses(self, net):
        count = 0
        for t in self.transistors.values():
            count += (t.drain == net) + (t.source == net) + (t.gate == net)
        return count + (net in SUPPLY.values()) + (net in self.ports)

    # Placement

    def place(self, nmos="", pmos="", align=(), nmos_base=None, pmos_top=None, contacted=()):
        self.contacted_nets = set(contacted)
        # Check the row lists
        rows = {"nmos": parse_row(nmos), "pmos": parse_row(pmos)}
        listed = [item["name"] for items in rows.values() for item in items]
        for name in listed:
            if name not in self.transistors:
                raise ValueError(f"row lists {name}, which is not a transistor of {self.name}")
        missing = set(self.transistors) - set(listed)
        if missing or len(listed) != len(set(listed)):
            raise ValueError(f"every transistor must be placed once; missing {sorted(missing)}")
        for kind, items in rows.items():
            for item in items:
                if self.transistors[item["name"]].kind != kind:
                    raise ValueError(f"{item['name']} is not {kind} but sits in the {kind} row")

        # Load each distinct device once
        paths = generate([t.key() for t in self.transistors.values()], log=self.log)
        loaded = {key: DeviceShapes(read_boxes(path), key.kind) for key, path in paths.items()}

        # Orient, stack and draw the rows
        for kind, items in rows.items():
            self._orient(items, loaded)
            self.rows[kind] = items

        self._baselines(nmos_base, pmos_top)
        self._positions(align)
        self._check_wells()
        self._emit_devices()
        self._rails_to_columns()
        self.log(f"{self.name}: placed {len(self.devices)} transistors")

    def _orient(self, items, loaded):
        for i, item in enumerate(items):
            t = self.transistors[item["name"]]
            shapes = loaded[t.key()]
            following = items[i + 1] if i + 1 < len(items) and not items[i + 1]["break"] else None
            if item["break"]:
                flipped = item["flip"]
                if following and not item["flip"]:
                    nets = {self.transistors[following["name"]].drain, self.transistors[following["name"]].source}
                    flipped = t.source not in nets and t.drain in nets
            else:
                previous = self.devices[items[i - 1]["name"]]
                shared = previous.net("right")
                if t.drain == shared:
                    flipped = False
                elif t.source == shared:
                    flipped = True
                else:
                    raise ValueError(f"{t.name} shares no diffusion net with {previous.name} ({shared})")
            item["shared"] = None if item["break"] else self.devices[items[i - 1]["name"]].net("right")
            self.devices[t.name] = Placed(t, shapes, flipped)

    def _baselines(self, nmos_base, pmos_top):
        # Keep every device clear of the tie strips and the rails.
        half_tie = nm(kit.TIE_WIDTH) // 2
        rail = nm(kit.RAIL_WIDTH) // 2
        contact_half = nm(kit.RULES["Cnt.a"]) // 2
        floor = {
            "Activ": max(half_tie + nm(kit.RULES["Act.b"]), nm(kit.PSD_TIE_HALF + kit.RULES["pSD.d"])),
            "GatPoly": half_tie + nm(kit.RULES["Gat.d"]),
            "Cont": max(contact_half + nm(kit.RULES["Cnt.b"]), half_tie + nm(kit.RULES["Cnt.e"])),
            "Metal1": rail + nm(kit.RULES["M1.b"]),
        }
        height = nm(ROW_HEIGHT)
        ceiling = {
            "Activ": min(height - half_tie - nm(kit.RULES["Act.b"]), nm(kit.PSD_TOP - kit.RULES["pSD.c"])),
            "GatPoly": height - half_tie - nm(kit.RULES["Gat.d"]),
            "Cont": min(height - contact_half - nm(kit.RULES["Cnt.b"]), height - half_tie - nm(kit.RULES["Cnt.e"])),
            "Metal1": height - rail - nm(kit.RULES["M1.b"]),
        }
        # The tie and PMOS implants must also clear every gate (pSD.j, pSD.i).
        gate_floor = nm(kit.PSD_TIE_HALF + kit.RULES["pSD.j"])
        gate_ceiling = nm(kit.PSD_TOP - kit.RULES["pSD.i"])
        for kind, items in self.rows.items():
            need = None
            for item in items:
                d = self.devices[item["name"]]
                c = d.shapes.channel
                if kind == "nmos":
                    value = gate_floor - c[1]
                    need = value if need is None else max(need, value)
                else:
                    value = gate_ceiling - c[3]
                    need = value if need is None else min(need, value)
                for part in ("left", "gate", "right"):
                    net = d.net(part)
                    for layer in floor:
                        if layer == "Metal1" and net == SUPPLY[kind]:
                            continue
                        for b in d.local(part, layer):
                            if kind == "nmos":
                                value = floor[layer] - b[1]
                                need = value if need is None else max(need, value)
                            else:
                                value = ceiling[layer] - b[3]
                                need = value if need is None else min(need, value)
            given = nmos_base if kind == "nmos" else pmos_top
            if given is not None:
                need = nm(given)
            base = need or 0
            for item in items:
                self.devices[item["name"]].y = base

    def _check_wells(self):
        nwell = nm(kit.NWELL_BOTTOM)
        for d in self.devices.values():
            c = d.channel()
            if d.transistor.kind == "nmos":
                top = max(b[3] for part in ("left", "gate", "right") for b in d.placed(part, "Activ"))
                limit = min(nwell - nm(kit.RULES["NW.d"]) - top, nm(kit.PSD_BOTTOM - kit.RULES["pSD.j"]) - c[3])
                if limit < 0:
                    raise ValueError(f"{d.name} reaches {to_um(-limit)} um too close to the NWell")
            else:
                bottom = min(b[1] for part in ("left", "gate", "right") for b in d.placed(part, "Activ"))
                limit = min(bottom - nwell - nm(kit.RULES["NW.c"]), c[1] - nm(kit.PSD_BOTTOM + kit.RULES["pSD.i"]))
                if limit < 0:
                    raise ValueError(f"{d.name} reaches {to_um(-limit)} um out of the NWell band")

    def _all_local(self, d, parts=("left", "gate", "right")):
        return {layer: [b for part in parts for b in d.local(part, layer)]
                for layer in ("Activ", "GatPoly", "Cont", "Metal1")}

    def _offset(self, left, right, share):
        # Least distance between the gate centres of two row neighbours; the
        # shared side of a diffusion is left out, since it merges.
        if share is None:
            first, second = self._all_local(left), self._all_local(right)
            pairs = [p for p in kit.SPACINGS if p[0] in first and p[1] in second]
        else:
            first = self._all_local(left, ("left", "gate"))
            second = self._all_local(right, ("gate", "right"))
            pairs = [p for p in kit.SPACINGS if "Activ" not in p and p[0] in first and p[1] in second]
        need = 0
        for one, other in pairs:
            value = spacing_offset(first[one], second[other], nm(kit.SPACINGS[(one, other)]))
            if value is not None:
                need = max(need, value)
        if share is not None and self._contacted(share):
            aligned = self._column_centre(left, "right") - self._column_centre(right, "left")
            need = max(need, aligned)
            # A wider neighbour's shared Activ reaches past the narrower
            # channel and must keep Gat.d from that gate's poly.
            space = nm(kit.RULES["Gat.d"])
            for tall, side, gated in ((left, "right", right), (right, "left", left)):
                channel = gated.shapes.channel
                overhang = outside_band(tall.local(side, "Activ"), channel[1], channel[3])
                poly = gated.local("gate", "GatPoly")
                pair = (overhang, poly) if tall is left else (poly, overhang)
                value = spacing_offset(*pair, space)
                if value is not None:
                    need = max(need, value)
        elif share is not None:
            lengths = [d.shapes.channel[2] - d.shapes.channel[0] for d in (left, right)]
            need = max(need, lengths[0] // 2 + nm(kit.RULES["Gat.b"]) + lengths[1] // 2)
        return snap_grid(need)

    def _column_centre(self, device, side):
        column = box_union(device.local(side, "Cont"))
        return (column[0] + column[2]) // 2

    def _contacted(self, net):
        return net in self.contacted_nets or self._uses(net) > 2

    def _positions(self, align):
        partners = {}
        for first, second in align:
            for name in (first, second):
                if name not in self.devices:
                    raise ValueError(f"align names {name}, which is not placed")
            partners.setdefault(first, []).append(second)
            partners.setdefault(second, []).append(first)
        # Find each device's least distance to its left neighbour
        offsets = {}
        starts = {}
        for kind, items in self.rows.items():
            for i, item in enumerate(items):
                d = self.devices[item["name"]]
                if i == 0:
                    shapes = self._all_local(d)
                    starts[d.name] = max(clearance(layer) - b[0] for layer, boxes in shapes.items() for b in boxes)
                else:
                    previous = self.devices[items[i - 1]["name"]]
                    offsets[d.name] = (previous.name, self._offset(previous, d, item["shared"]))
        # Push devices right until both rows and every alignment agree
        x = {}
        for _ in range(200):
            changed = False
            for kind, items in self.rows.items():
                for item in items:
                    name = item["name"]
                    if name in starts:
                        low = starts[name] + item["gap"]
                    else:
                        previous, distance = offsets[name]
                        low = x[previous] + distance + item["gap"]
                    for partner in partners.get(name, []):
                        if partner in x:
                            low = max(low, x[partner])
                    if x.get(name) != low and (name not in x or low > x[name]):
                        x[name] = low
                        changed = True
            if not changed:
                break
        else:
            raise ValueError("alignment does not settle; check align pairs against the row order")
        for name, value in x.items():
            self.devices[name].x = snap_grid(value)
        for first, second in align:
            if self.devices[first].x != self.devices[second].x:
                raise ValueError(f"{first} and {second} cannot share a column")

    # Device shapes

    def _emit_devices(self):
        # Merge shared diffusions
        for kind, items in self.rows.items():
            for i, item in enumerate(items):
                if item["shared"] is None:
                    continue
                left = self.devices[items[i - 1]["name"]]
                right = self.devices[item["name"]]
                if self._contacted(item["shared"]):
                    self._share_contact(left, right)
                else:
                    self._share_diffusion(left, right)
        # Copy the device shapes into the cell
        for d in self.devices.values():
            for part in ("left", "gate", "right"):
                net = d.net(part)
                for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
                    if part in d.activ and layer == "Activ":
                        boxes = d.activ[part]
                    else:
                        boxes = d.placed(part, layer)
                    if layer in d.drop.get(part, ()):
                        continue
                    for b in boxes:
                        self.shapes.append((layer, b, None if layer == "Activ" else net))

    def _share_contact(self, left, right):
        ending, starting = left.column("right"), right.column("left")
        if starting[0] < ending[2] + nm(kit.RULES["Cnt.b"]):
            # Keep one set of contacts where the two columns meet.
            if (ending[3] - ending[1]) >= (starting[3] - starting[1]):
                right.drop["left"].add("Cont")
            else:
                left.drop["right"].add("Cont")
        if starting[0] > ending[0]:
            # Bridge the columns where the other row's alignment pulled them apart.
            for layer, minimum in (("Activ", kit.RULES["Act.a"]), ("Metal1", kit.RULES["M1.a"])):
                first = box_union(left.placed("right", layer))
                second = box_union(right.placed("left", layer))
                low, high = max(first[1], second[1]), min(first[3], second[3])
                if high - low < nm(minimum):
                    raise ValueError(f"{left.name} and {right.name} overlap too little to share {layer}")
                if layer == "Activ":
                    # Run between the contact columns only, so that a narrow
                    # device keeps its Activ notch beside the gate.
                    self.shapes.append((layer, (ending[0], low, starting[2], high), None))
                else:
                    self.shapes.append((layer, (first[0], low, second[2], high), left.net("right")))

    def _share_diffusion(self, left, right):
        # Strip the contacts of a stack node and fill Activ between the gates,
        # each half as wide as its own channel.
        first, second = left.channel(), right.channel()
        middle = snap_grid((first[2] + second[0]) // 2)
        left.drop["right"].update({"Cont", "Metal1"})
        right.drop["left"].update({"Cont", "Metal1"})
        left.activ["right"] = [(first[2], first[1], middle, first[3])]
        right.activ["left"] = [(middle, second[1], second[0], second[3])]

    def _rails_to_columns(self):
        height = nm(ROW_HEIGHT)
        straps = {supply: [] for supply in SUPPLY.values()}
        for d in self.devices.values():
            supply = SUPPLY[d.transistor.kind]
            for side in ("left", "right"):
                if d.net(side) != supply or "Metal1" in d.drop[side]:
                    continue
                m1 = box_union(d.placed(side, "Metal1"))
                if d.transistor.kind == "nmos":
                    strap = (m1[0], 0, m1[2], m1[3])
                else:
                    strap = (m1[0], m1[1], m1[2], height)
                self.shapes.append(("Metal1", strap, supply))
                straps[supply].append(strap)

        # Close the notch between the straps of a bridged column pair
        for supply, boxes in straps.items():
            for fill in notch_fills(boxes, nm(kit.RULES["M1.b"])):
                self.shapes.append(("Metal1", fill, supply))

    # Terminals

    def anchor(self, reference):
        if reference.startswith("pin:"):
            name = reference[4:]
            for net, box in self.pins:
                if net == name:
                    return Anchor((box[0] + box[2]) // 2, (box[1] + box[3]) // 2, box, "Metal1")
            raise ValueError(f"no pin {name}")
        try:
            device, terminal = reference.rsplit(".", 1)
        except ValueError:
            raise ValueError(f"terminal must read DEVICE.d, DEVICE.g or DEVICE.s, not {reference!r}") from None
        if device not in self.devices:
            raise ValueError(f"no transistor {device} in {self.name}")
        d = self.devices[device]
        side = d.side_of(terminal)
        if side == "gate":
            if d.gate_pad is not None:
                box = d.gate_pad
                return Anchor((box[0] + box[2]) // 2, (box[1] + box[3]) // 2, box, "Metal1")
            pads = d.placed("gate", "Metal1")
            if pads:
                box = box_union(pads)
                return Anchor((box[0] + box[2]) // 2, (box[1] + box[3]) // 2, box, "Metal1")
            poly = box_union(d.placed("gate", "GatPoly"))
            end = poly[3] if d.transistor.kind == "nmos" else poly[1]
            return Anchor((poly[0] + poly[2]) // 2, end, poly, "GatPoly")
        if "Metal1" in d.drop[side]:
            raise ValueError(f"{reference} is an uncontacted stack node")
        box = box_union(d.placed(side, "Metal1"))
        return Anchor((box[0] + box[2]) // 2, (box[1] + box[3]) // 2, box, "Metal1")

    def x(self, reference):
        return to_um(self.anchor(reference).x)

    def y(self, reference):
        return to_um(self.anchor(reference).y)

    def _point(self, point):
        if isinstance(point, str):
            a = self.anchor(point)
            return a.x, a.y
        x, y = point
        x = self.anchor(x).x if isinstance(x, str) else nm(x)
        y = self.anchor(y).y if isinstance(y, str) else nm(y)
        return x, y

    # Wiring

    def _terminal(self, point):
        if isinstance(point, str):
            return point
        if isinstance(point, tuple) and isinstance(point[0], str):
            return point[0]
        return None

    def _strap(self, net, terminal, point):
        # Join a point above or below a terminal's Metal1 to it.
        a = self.anchor(terminal)
        x, y = point
        if a.layer != "Metal1" or a.box[1] <= y <= a.box[3]:
            return
        half = WIRE_WIDTH["Metal1"] // 2
        low, high = (a.box[3] - half, y) if y > a.box[3] else (y, a.box[1] + half)
        self.shapes.append(("Metal1", (x - half, low, x + half, high), net))

    def wire(self, net, layer, *points, width=None, vias=(True, True)):
        name = ROUTE_LAYERS[layer]
        width = nm(width) if width is not None else WIRE_WIDTH[name]
        resolved = [self._point(p) for p in points]
        if len(resolved) < 2:
            raise ValueError(f"a wire of {net} needs two points")
        half = width // 2
        last = len(resolved) - 1
        extension = {0: half, last: half}
        for i, wanted in zip((0, last), vias):
            terminal = self._terminal(points[i])
            if name == "Metal2" and wanted:
                self._via(net, resolved[i], terminal)
                extension[i] = max(half, nm(kit.RULES["V1.a"]) // 2 + nm(kit.RULES["M2.c1"]))
            elif name == "Metal1" and terminal:
                self._strap(net, terminal, resolved[i])
        for i, ((x0, y0), (x1, y1)) in enumerate(zip(resolved, resolved[1:])):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"wire of {net} is not rectilinear between {points[i]} and {points[i + 1]}")
            start = extension[0] if i == 0 else half
            stop = extension[last] if i + 1 == last else half
            if x0 == x1:
                (low, grow_low), (high, grow_high) = sorted(((y0, start), (y1, stop)))
                box = (x0 - half, low - grow_low, x0 + half, high + grow_high)
            else:
                (low, grow_low), (high, grow_high) = sorted(((x0, start), (x1, stop)))
                box = (low - grow_low, y0 - half, high + grow_high, y0 + half)
            self.shapes.append((name, box, net))

    def via(self, net, point, pad="vertical", cap="horizontal"):
        # A via on a Metal2 corner or crossing takes its own endcap.
        x, y = self._point(point)
        self._via(net, (x, y), self._terminal(point), pad)
        size = nm(kit.RULES["V1.a"]) // 2
        along, across = size + nm(kit.RULES["M2.c1"]), nm(kit.RULES["M2.a"]) // 2
        if cap == "vertical":
            along, across = across, along
        self.shapes.append(("Metal2", (x - along, y - across, x + along, y + across), net))

    def _via(self, net, point, terminal=None, pad="vertical"):
        # Land Via1 on a Metal1 pad whose endcap runs along the pad, and strap
        # the pad to its terminal.
        x, y = point
        size = nm(kit.RULES["V1.a"]) // 2
        cap, side = nm(kit.RULES["V1.c1"]), nm(kit.RULES["V1.c"])
        self.shapes.append(("Via1", (x - size, y - size, x + size, y + size), net))
        across, along = (side, cap) if pad == "vertical" else (cap, side)
        self.shapes.append(("Metal1", (x - size - across, y - size - along, x + size + across, y + size + along), net))
        if terminal:
            self._strap(net, terminal, (x, y))

    def contact(self, net, point, pad="horizontal"):
        # Poly contact with its GatPoly and Metal1 pads centred on the point.
        x, y = self._point(point)
        half = nm(kit.RULES["Cnt.a"]) // 2
        poly = half + nm(kit.RULES["Cnt.d"])
        cap = half + nm(kit.RULES["M1.c1"])
        self.shapes.append(("Cont", (x - half, y - half, x + half, y + half), net))
        self.shapes.append(("GatPoly", (x - poly, y - poly, x + poly, y + poly), net))
        box = (x - cap, y - half, x + cap, y + half) if pad == "horizontal" else (x - half, y - cap, x + half, y + cap)
        self.shapes.append(("Metal1", box, net))
        return box

    def gate_contact(self, device, y, x=None, pad="horizontal"):
        # Contact a gate away from its own column, joined by GatPoly.
        d = self.devices[device]
        gate = box_union(d.placed("gate", "GatPoly"))
        channel = d.channel()
        centre = (channel[0] + channel[2]) // 2
        x = centre if x is None else (self.anchor(x).x if isinstance(x, str) else nm(x))
        y = self.anchor(y).y if isinstance(y, str) else nm(y)
        poly = nm(kit.RULES["Cnt.a"]) // 2 + nm(kit.RULES["Cnt.d"])
        above = y > gate[3]
        reach = [b for layer, b, net in self.shapes if layer == "GatPoly" and net == d.net("gate")
                 and b[0] < x + poly and b[2] > x - poly and (b[3] <= y if above else b[1] >= y)]
        edge = max([gate[3]] + [b[3] for b in reach]) if above else min([gate[1]] + [b[1] for b in reach])
        low, high = sorted((edge, y))
        stub = (channel[0], channel[2])
        if 0 < high - low - poly < nm(kit.RULES["Gat.b"]):
            # Fill the stub to the pad's width so that no notch is left beside it.
            stub = (min(channel[0], x - poly), max(channel[2], x + poly))
        self.shapes.append(("GatPoly", (stub[0], low, stub[1], high), d.net("gate")))
        if x != centre:
            left, right = sorted((centre, x))
            self.shapes.append(("GatPoly", (left, y - poly, right, y + poly), d.net("gate")))
        d.gate_pad = self.contact(d.net("gate"), (to_um(x), to_um(y)), pad)
        return d.gate_pad

    def poly_join(self, *names):
        # Join neighbouring gates of one net with a GatPoly bar on the
        # channel side, tall enough to fill the notches between their ends.
        devices = [self.devices[n] for n in names]
        nets = {d.net("gate") for d in devices}
        kinds = {d.transistor.kind for d in devices}
        if len(nets) != 1 or len(kinds) != 1:
            raise ValueError(f"poly_join needs gates of one net in one row: {names}")
        kind = kinds.pop()
        upward = kind == "nmos"
        gates = [d.channel() for d in devices]
        left, right = min(g[0] for g in gates), max(g[2] for g in gates)
        spacing = nm(kit.RULES["Gat.d"])

        # Clear every Activ of the row below the bar
        activ = [b for other in self.devices.values() if other.transistor.kind == kind
                 for part in ("left", "gate", "right")
                 for b in other.activ.get(part, other.placed(part, "Activ"))
                 if b[2] > left - spacing and b[0] < right + spacing]
        start = max(b[3] for b in activ) + spacing if upward else min(b[1] for b in activ) - spacing

        # Reach the bare gate ends and the bottoms of any contact heads
        reach = [start + WIRE_WIDTH["GatPoly"] if upward else start - WIRE_WIDTH["GatPoly"]]
        for d, gate in zip(devices, gates):
            polys = d.placed("gate", "GatPoly")
            if d.transistor.contact == "none":
                reach.append(max(b[3] for b in polys) if upward else min(b[1] for b in polys))
            heads = [b[1] for b in polys if b[1] > gate[3]] if upward else [b[3] for b in polys if b[3] < gate[1]]
            if heads:
                reach.append(min(heads) if upward else max(heads))
        low, high = (start, max(reach)) if upward else (min(reach), start)
        self.shapes.append(("GatPoly", (left, low, right, high), nets.pop()))

    def poly_link(self, lower, upper):
        a, b = self.devices[lower], self.devices[upper]
        if a.net("gate") != b.net("gate"):
            raise ValueError(f"{lower} and {upper} have different gate nets")
        ga, gb = a.channel(), b.channel()
        if (ga[0] + ga[2]) != (gb[0] + gb[2]):
            raise ValueError(f"{lower} and {upper} are not in one column; align them")
        top = max(bx[3] for bx in a.placed("gate", "GatPoly"))
        bottom = min(bx[1] for bx in b.placed("gate", "GatPoly"))
        width = min(ga[2] - ga[0], gb[2] - gb[0])
        centre = (ga[0] + ga[2]) // 2
        self.shapes.append(("GatPoly", (centre - width // 2, top - width, centre + width // 2, bottom + width), a.net("gate")))

    def pin(self, net, track, low, high, width=None):
        x = nm(track * TRACK_PITCH) if isinstance(track, int) else nm(track)
        if x % nm(TRACK_PITCH):
            raise ValueError(f"pin {net} at x = {to_um(x)} um is off the {TRACK_PITCH} um Metal1 tracks")
        half = (nm(width) if width is not None else PIN_WIDTH) // 2
        box = (x - half, nm(low), x + half, nm(high))
        self.pins.append((net, box))
        self.shapes.append(("Metal1", box, net))
        return box

    # Output

    def track(self, reference):
        return round(self.anchor(reference).x / nm(TRACK_PITCH))

    def width(self, sites=None):
        edge = max(b[2] + clearance(layer) for layer, b, _ in self.shapes)
        needed = site_count(to_um(edge))
        if sites is not None:
            if sites < needed:
                raise ValueError(f"{self.name} needs {needed} sites, more than the {sites} asked for")
            needed = sites
        return needed

    def _check_shorts(self):
        # Catch two nets drawn into one another before DRC and LVS are run.
        for layer in CONDUCTORS:
            nets = {}
            for name, b, net in self.shapes:
                if name == layer and net is not None:
                    nets.setdefault(net, db.Region()).insert(db.Box(*b))
            names = sorted(nets)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    touching = nets[first].merged().interacting(nets[second].merged())
                    if not touching.is_empty():
                        box = (touching & nets[second].merged().sized(1)).bbox()
                        raise ValueError(f"{layer} of {first} touches {second} near "
                                         f"({to_um(box.left)}, {to_um(box.bottom)}) in {self.name}")

    def _check_left_edge(self):
        for layer, b, net in self.shapes:
            if b[0] < clearance(layer):
                raise ValueError(f"{layer} of {net or 'a device'} at x = {to_um(b[0])} um is too near the left side")

    def _row_shapes(self, width):
        # Rails, tie strips, implants and NWell span the whole cell as in the kit.
        height = nm(ROW_HEIGHT)
        rail = nm(kit.RAIL_WIDTH) // 2
        tie = nm(kit.TIE_WIDTH) // 2
        psd_side = nm(kit.PSD_OVERHANG_SIDE)
        well_side = nm(kit.NWELL_OVERHANG_SIDE)
        shapes = [
            ("Metal1", (0, -rail, width, rail), "VSS"),
            ("Metal1", (0, height - rail, width, height + rail), "VDD"),
            ("Activ", (0, -tie, width, tie), None),
            ("Activ", (0, height - tie, width, height + tie), None),
            ("pSD", (-psd_side, -nm(kit.PSD_TIE_HALF), width + psd_side, nm(kit.PSD_TIE_HALF)), None),
            ("pSD", (-psd_side, nm(kit.PSD_BOTTOM), width + psd_side, nm(kit.PSD_TOP)), None),
            ("NWell", (-well_side, nm(kit.NWELL_BOTTOM), width + well_side, height + nm(kit.NWELL_OVERHANG_TOP)), None),
        ]
        half = nm(kit.RULES["Cnt.a"]) // 2
        x = nm(kit.TIE_CONTACT_OFFSET)
        while x + half <= width:
            for y, net in ((0, "VSS"), (height, "VDD")):
                shapes.append(("Cont", (x - half, y - half, x + half, y + half), net))
            x += nm(SITE_WIDTH)
        return shapes

    def build(self, sites=None):
        self._check_left_edge()
        self._check_shorts()
        sites = self.width(sites)
        width = nm(site_width(sites))
        shapes = self.shapes + self._row_shapes(width)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)

        # Merge each layer; cuts stay single squares
        merged = {}
        for layer, b, _ in shapes:
            merged.setdefault(layer, db.Region()).insert(db.Box(*b))
        for layer, region in merged.items():
            index = layout.layer(*kit.LAYERS[layer])
            if layer in ("Cont", "Via1"):
                seen = set()
                for layer_name, b, _ in shapes:
                    if layer_name == layer and b not in seen:
                        seen.add(b)
                        top.shapes(index).insert(db.Box(*b))
            else:
                top.shapes(index).insert(region.merged())
        # Mark and label the pins as the kit cells do
        pin_layer = layout.layer(*kit.LAYERS["Metal1.pin"])
        text_layer = layout.layer(*kit.LAYERS["Metal1.text"])
        height = nm(ROW_HEIGHT)
        rail = nm(kit.RAIL_WIDTH) // 2
        labels = [("VSS", (0, -rail, width, rail)), ("VDD", (0, height - rail, width, height + rail))]
        for net, box in labels + self.pins:
            top.shapes(pin_layer).insert(db.Box(*box))
            text = db.Text(net, db.Trans(db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)))
            text.size = 200
            top.shapes(text_layer).insert(text)
        top.shapes(layout.layer(*kit.LAYERS["prBoundary"])).insert(db.Box(0, 0, width, height))
        return layout, sites

    def write(self, path, sites=None):
        layout, sites = self.build(sites)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        area = site_width(sites) * ROW_HEIGHT
        self.log(f"{self.name}: {sites} sites, {site_width(sites):.2f} x {ROW_HEIGHT} um = {area:.2f} um2 -> {path}")
        return sites


def snap_grid(value):
    grid = nm(0.005)
    return int(-((-round(value)) // grid) * grid)
