# Layout geometry helper tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ixolap.layout import geometry as g
from ixolap.layout.cell import clearance, parse_row, snap_grid
from ixolap.layout.devices import DeviceKey
from ixolap.layout.shapes import DeviceShapes, box_union


# snapping

def test_snap_rounds_to_nearest_grid_point():
    assert g.snap(0.1024) == 0.1
    assert g.snap(0.1026) == 0.105


def test_snap_keeps_float_sums_on_grid():
    assert g.snap_up(0.1 + 0.2) == 0.3
    assert g.snap_down(0.07 * 3) == 0.21


def test_snap_up_and_down_just_past_a_grid_point():
    assert g.snap_up(0.3001) == 0.305
    assert g.snap_down(0.3049) == 0.3


@pytest.mark.parametrize("bad", [None, "0.1", [0.1], True])
def test_snap_refuses_non_numbers(bad):
    with pytest.raises(TypeError):
        g.snap(bad)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_snap_refuses_non_finite(bad):
    with pytest.raises(ValueError):
        g.snap(bad)


def test_snap_refuses_a_zero_grid():
    with pytest.raises(ValueError):
        g.snap(0.1, grid=0)


def test_database_units_round_trip():
    assert g.to_dbu(0.745) == 745
    assert g.to_um(745) == 0.745
    with pytest.raises(TypeError):
        g.to_um(0.745)


def test_grid_check_just_off_the_grid():
    assert g.on_grid(0.13)
    assert not g.on_grid(0.131)


# sites and tracks

def test_site_count_exact_and_just_past():
    assert g.site_count(12.96) == 27
    assert g.site_count(12.961) == 28
    assert g.site_count(0.01) == 1


@pytest.mark.parametrize("bad", [0, -0.48])
def test_site_count_refuses_empty_width(bad):
    with pytest.raises(ValueError):
        g.site_count(bad)


def test_site_count_refuses_text():
    with pytest.raises(TypeError):
        g.site_count("27")


def test_site_width():
    assert g.site_width(27) == 12.96
    for bad in (0, 2.0, None):
        with pytest.raises(ValueError):
            g.site_width(bad)


def test_nearest_track_either_side_of_the_midpoint():
    assert g.nearest_track(0.719) == 0.48
    assert g.nearest_track(0.721) == 0.96


def test_nearest_track_kept_inside_bounds():
    assert g.nearest_track(0.1, low=0.3) == 0.48
    assert g.nearest_track(2.0, high=1.5) == 1.44
    with pytest.raises(ValueError):
        g.nearest_track(0.5, low=0.5, high=0.9)


def test_tracks_between_includes_both_ends():
    assert g.tracks_between(0.48, 1.44) == [0.48, 0.96, 1.44]
    assert g.tracks_between(0.481, 1.439) == [0.96]


# spacing and enclosure

def test_enclosed_size():
    assert g.enclosed(0.16, 0.07) == 0.3


def test_min_length_rounds_up():
    assert g.min_length(0.16, 0.09) == 0.565
    assert g.min_length(0.2, 0.144) == 0.72
    with pytest.raises(ValueError):
        g.min_length(0, 0.09)


def test_grow_to_area_leaves_long_wires_alone():
    assert g.grow_to_area(1.0, 1.6, 0.16, 0.09) == (1.0, 1.6)


def test_grow_to_area_grows_short_wires_both_ways():
    low, high = g.grow_to_area(1.0, 1.2, 0.16, 0.09)
    assert (low, high) == (0.815, 1.385)
    assert (high - low) * 0.16 >= 0.09


def test_grow_to_area_refuses_a_reversed_span():
    with pytest.raises(ValueError):
        g.grow_to_area(1.2, 1.0, 0.16, 0.09)


def test_edge_clearance_takes_the_larger_need():
    # Half the spacing wins against a distant neighbour, the neighbour wins when close.
    assert g.edge_clearance(0.21, 0.2) == 0.105
    assert g.edge_clearance(0.21, 0.05) == 0.16
    assert g.edge_clearance(0.18) == 0.09


def test_spacing_offset_ignores_boxes_far_enough_apart_in_y():
    left = [(0, 0, 100, 100)]
    assert g.spacing_offset(left, [(0, 280, 50, 300)], 180) is None
    assert g.spacing_offset(left, [(0, 279, 50, 300)], 180) == 280


def test_spacing_offset_takes_the_worst_pair_in_either_order():
    near, far = (0, 0, 100, 100), (0, 0, 300, 100)
    right = [(0, 0, 50, 100)]
    assert g.spacing_offset([near, far], right, 180) == 480
    assert g.spacing_offset([far, near], right, 180) == 480


def test_outside_band_keeps_what_sticks_out():
    assert g.outside_band([(0, -20, 100, 320)], 0, 300) == [(0, -20, 100, 0), (0, 300, 100, 320)]
    assert g.outside_band([(0, 0, 100, 301)], 0, 300) == [(0, 300, 100, 301)]
    assert g.outside_band([(0, 0, 100, 300)], 0, 300) == []


def test_outside_band_refuses_a_reversed_band():
    with pytest.raises(ValueError):
        g.outside_band([(0, 0, 100, 300)], 300, 0)
    with pytest.raises(TypeError):
        g.outside_band([(0, 0, 100, 300)], "0", 300)


def test_notch_fills_close_gaps_just_under_the_spacing():
    assert g.notch_fills([(0, 0, 100, 500), (279, 0, 379, 500)], 180) == [(100, 0, 279, 500)]
    assert g.notch_fills([(0, 0, 100, 500), (280, 0, 380, 500)], 180) == []
    assert g.notch_fills([(0, 0, 100, 500), (150, 600, 250, 900)], 180) == []


def test_notch_fills_span_the_shared_height_in_either_order():
    tall, short = (0, 0, 100, 900), (150, 300, 250, 600)
    assert g.notch_fills([tall, short], 180) == [(100, 300, 150, 600)]
    assert g.notch_fills([short, tall], 180) == [(100, 300, 150, 600)]
    assert g.notch_fills([(0, 300, 100, 600), (150, 0, 250, 900)], 180) == [(100, 300, 150, 600)]


@pytest.mark.parametrize("boxes, spacing", [
    ([(0, 0, 100)], 180),
    ([(100, 0, 0, 500)], 180),
    ([(0, 0, 100, 500)], 0),
])
def test_notch_fills_refuse_garbled_boxes(boxes, spacing):
    with pytest.raises(ValueError):
        g.notch_fills(boxes, spacing)


def test_largest_in_both_orders():
    assert g.largest(0.18, 0.21) == 0.21
    assert g.largest(0.21, 0.18) == 0.21
    assert g.largest(None, 0.07) == 0.07
    with pytest.raises(ValueError):
        g.largest(None)


def test_cell_clearance_keeps_pmos_inside_the_psd_band():
    assert clearance("Activ") == 110
    assert clearance("Metal1") == 90
    assert clearance("Metal2") == 105


def test_snap_grid_rounds_up_in_database_units():
    assert snap_grid(301) == 305
    assert snap_grid(300) == 300
    assert snap_grid(-3) == 0


# devices

def test_device_key_names_each_size():
    key = DeviceKey("nmos", 0.74, 0.13, 1, "top")
    assert key.name == "ixo_nmos_w0p74_l0p13_nf1_top"
    assert key.parameters()["viasrc"] == 0
    assert key.parameters()["topc"] == 1 and key.parameters()["botc"] == 0


@pytest.mark.parametrize("kind, w, l, contact", [
    ("nfet", 0.74, 0.13, "top"),
    ("nmos", 0.742, 0.13, "top"),
    ("nmos", 0.74, 0, "top"),
    ("nmos", 0.74, 0.13, "left"),
    ("nmos", "0.74", 0.13, "top"),
])
def test_device_key_refuses_garbled_parameters(kind, w, l, contact):
    with pytest.raises(ValueError):
        DeviceKey(kind, w, l, 1, contact)


def test_device_shapes_split_at_the_gate():
    boxes = {
        "Activ": [(-405, -465, 405, 275)],
        "GatPoly": [(-65, -645, 65, 345), (-150, 345, 150, 645)],
        "Cont": [(-335, -5, -175, 155), (175, -5, 335, 155), (-80, 415, 80, 575)],
        "Metal1": [(-385, -395, -125, 205), (125, -395, 385, 205), (-130, 415, 130, 575)],
    }
    shapes = DeviceShapes(boxes, "nmos")
    assert shapes.channel == (-65, 0, 65, 740)
    assert box_union(shapes.parts["left"]["Activ"]) == (-405, 0, -65, 740)
    assert shapes.parts["gate"]["Cont"] == [(-80, 880, 80, 1040)]
    assert shapes.column("right") == (175, 460, 335, 620)


def test_device_shapes_need_a_gate():
    with pytest.raises(ValueError):
        DeviceShapes({"Activ": [(0, 0, 100, 100)], "GatPoly": [(200, 0, 300, 100)]}, "nmos")


# rows

def test_parse_row_reads_breaks_gaps_and_flips():
    items = parse_row("MN0 ~MN1 | +0.2 MN2")
    assert [(i["name"], i["flip"], i["break"], i["gap"]) for i in items] == [
        ("MN0", False, True, 0), ("MN1", True, False, 0), ("MN2", False, True, 200)]
