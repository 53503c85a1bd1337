# Device shapes and boxes

import klayout.db as db

from . import kit

SIDES = ("left", "right")


def box_union(boxes):
    boxes = list(boxes)
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def box_move(box, dx=0, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def box_mirror(box):
    return (-box[2], box[1], -box[0], box[3])


def box_clip_x(box, low, high):
    x0, x1 = max(box[0], low), min(box[2], high)
    if x1 <= x0:
        return None
    return (x0, box[1], x1, box[3])


def read_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    scale = round(layout.dbu / 0.001)
    found = {}
    for name in kit.DEVICE_LAYERS:
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        boxes = []
        for polygon in region.each():
            if polygon.is_box():
                boxes.append(polygon.bbox())
            else:
                boxes.extend(p.bbox() for p in polygon.decompose_trapezoids())
        found[name] = [(b.left * scale, b.bottom * scale, b.right * scale, b.top * scale) for b in boxes]
    return found


class DeviceShapes:
    # One Magic device in nm, split into its drain side, gate and source
    # side, with the gate centred on x = 0 and the row edge of its Activ on
    # y = 0. Magic draws the drain on the left.

    def __init__(self, boxes, kind):
        activ = boxes.get("Activ", [])
        poly = boxes.get("GatPoly", [])
        channel = None
        for a in activ:
            for p in poly:
                x0, y0 = max(a[0], p[0]), max(a[1], p[1])
                x1, y1 = min(a[2], p[2]), min(a[3], p[3])
                if x1 > x0 and y1 > y0:
                    piece = (x0, y0, x1, y1)
                    channel = piece if channel is None else box_union([channel, piece])
        if channel is None:
            raise ValueError("device has no gate where GatPoly crosses Activ")
        dx = -(channel[0] + channel[2]) // 2
        if (channel[0] + channel[2]) % 2:
            raise ValueError("device gate is not centred on the grid")
        low = min(b[1] for b in activ)
        high = max(b[3] for b in activ)
        dy = -low if kind == "nmos" else -high
        self.kind = kind
        self.channel = box_move(channel, dx, dy)
        self.parts = {"left": {}, "gate": {}, "right": {}}
        gate_low, gate_high = self.channel[0], self.channel[2]
        for layer, items in boxes.items():
            for raw in items:
                b = box_move(raw, dx, dy)
                if layer == "Activ":
                    for part, lo, hi in (("left", -10**9, gate_low), ("gate", gate_low, gate_high),
                                         ("right", gate_high, 10**9)):
                        clipped = box_clip_x(b, lo, hi)
                        if clipped:
                            self.parts[part].setdefault(layer, []).append(clipped)
                elif layer == "GatPoly":
                    self.parts["gate"].setdefault(layer, []).append(b)
                else:
                    centre = (b[0] + b[2]) / 2
                    part = "left" if centre < gate_low else "right" if centre > gate_high else "gate"
                    self.parts[part].setdefault(layer, []).append(b)

    def column(self, side):
        contacts = self.parts[side].get("Cont", [])
        if not contacts:
            raise ValueError(f"device has no contacts on its {side} side")
        return box_union(contacts)
