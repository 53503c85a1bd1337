# Layout geometry helpers

import math

GRID = 0.005
DBU = 0.001
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
TRACK_PITCH = 0.48


def _number(value, what="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, not {value!r}")
    return float(value)


def _steps(value, step, rounding):
    # Nudge before rounding so that 0.1 + 0.2 style sums land on the grid.
    step = _number(step, "step")
    if step <= 0:
        raise ValueError(f"step must be positive, not {step}")
    ratio = _number(value) / step
    nearest = round(ratio)
    if abs(ratio - nearest) < 1e-6:
        return nearest
    return rounding(ratio)


def snap(value, grid=GRID):
    return round(_steps(value, grid, round) * grid, 6)


def snap_up(value, grid=GRID):
    return round(_steps(value, grid, math.ceil) * grid, 6)


def snap_down(value, grid=GRID):
    return round(_steps(value, grid, math.floor) * grid, 6)


def to_dbu(value):
    return int(_steps(value, DBU, round))


def to_um(dbu):
    if isinstance(dbu, bool) or not isinstance(dbu, int):
        raise TypeError(f"database units must be an integer, not {dbu!r}")
    return round(dbu * DBU, 6)


def on_grid(value, grid=GRID):
    ratio = _number(value) / _number(grid, "grid")
    return abs(ratio - round(ratio)) < 1e-6


def site_count(width, site=SITE_WIDTH):
    width = _number(width, "width")
    if width <= 0:
        raise ValueError(f"cell width must be positive, not {width}")
    return _steps(width, site, math.ceil)


def site_width(count, site=SITE_WIDTH):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"site count must be a positive integer, not {count!r}")
    return round(count * site, 6)


def nearest_track(x, pitch=TRACK_PITCH, low=None, high=None):
    index = round(_number(x, "x") / pitch)
    if low is not None:
        index = max(index, _steps(low, pitch, math.ceil))
    if high is not None:
        index = min(index, _steps(high, pitch, math.floor))
    if low is not None and high is not None and index * pitch < low - 1e-9:
        raise ValueError(f"no track between {low} and {high}")
    return round(index * pitch, 6)


def tracks_between(low, high, pitch=TRACK_PITCH):
    first = _steps(low, pitch, math.ceil)
    last = _steps(high, pitch, math.floor)
    return [round(i * pitch, 6) for i in range(first, last + 1)]


def enclosed(size, enclosure):
    return snap(_number(size, "size") + 2 * _number(enclosure, "enclosure"))


def min_length(width, area, grid=GRID):
    width = _number(width, "width")
    if width <= 0:
        raise ValueError(f"width must be positive, not {width}")
    return snap_up(_number(area, "area") / width, grid)


def grow_to_area(low, high, width, area, grid=GRID):
    # Grow a span symmetrically until a wire of this width reaches the area.
    low, high = _number(low, "low"), _number(high, "high")
    if high < low:
        raise ValueError(f"span ends before it starts: {low} to {high}")
    need = min_length(width, area, grid)
    if high - low >= need - 1e-9:
        return low, high
    extra = snap_up((need - (high - low)) / 2, grid)
    return snap(low - extra), snap(high + extra)


def edge_clearance(spacing, neighbour_margin=None, grid=GRID):
    # A shape near the cell side must clear a copy of itself mirrored across
    # the side, and a neighbour whose own shape sits neighbour_margin away.
    spacing = _number(spacing, "spacing")
    own = snap_up(spacing / 2, grid)
    if neighbour_margin is None:
        return own
    return max(own, snap_up(spacing - _number(neighbour_margin, "margin"), grid))


def spacing_offset(left_boxes, right_boxes, spacing):
    # Least shift of right_boxes along x that keeps every pair at least
    # spacing apart, measured as projections (corners counted as overlap).
    spacing = _number(spacing, "spacing")
    shift = None
    for left in left_boxes:
        for right in right_boxes:
            x0, y0, x1, y1 = left
            u0, v0, u1, v1 = right
            if v0 >= y1 + spacing - 1e-9 or y0 >= v1 + spacing - 1e-9:
                continue
            need = x1 + spacing - u0
            if shift is None or need > shift:
                shift = need
    return shift


def outside_band(boxes, low, high):
    # The parts of boxes that lie below low or above high.
    low, high = _number(low, "low"), _number(high, "high")
    if high < low:
        raise ValueError(f"band ends before it starts: {low} to {high}")
    parts = []
    for x0, y0, x1, y1 in boxes:
        if y0 < low:
            parts.append((x0, y0, x1, min(y1, low)))
        if y1 > high:
            parts.append((x0, max(y0, high), x1, y1))
    return parts


def notch_fills(boxes, spacing):
    # Boxes that close each gap narrower than spacing between two boxes that
    # stand side by side, over the height they share.
    spacing = _number(spacing, "spacing")
    if spacing <= 0:
        raise ValueError(f"spacing must be positive, not {spacing}")
    checked = []
    for box in boxes:
        if len(box) != 4:
            raise ValueError(f"a box needs four coordinates, not {box!r}")
        x0, y0, x1, y1 = (_number(v, "coordinate") for v in box)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"box {box!r} is empty or reversed")
        checked.append(tuple(box))
    checked.sort()
    fills = []
    for i, left in enumerate(checked):
        for right in checked[i + 1:]:
            low, high = max(left[1], right[1]), min(left[3], right[3])
            if high > low and 0 < right[0] - left[2] < spacing:
                fills.append((left[2], low, right[0], high))
    return fills


def largest(*values):
    numbers = [_number(v) for v in values if v is not None]
    if not numbers:
        raise ValueError("largest() needs at least one number")
    return max(numbers)


def overlap(a0, a1, b0, b1):
    return min(a1, b1) - max(a0, b0)
