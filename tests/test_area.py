# Cell area from LEF against the limits

import os
import tomllib
from pathlib import Path

import pytest

from ixolap.area import AreaError, area_limits, judge, lef_areas

ROOT = Path(__file__).resolve().parents[1]


def macro(name, size):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE {size} ;\nEND {name}\n"


def test_kit_flip_flop_matches_hand_area():
    print("kit sg13g2_dfrbpq_1 from its LEF")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    areas = lef_areas(kit.read_text())
    assert areas["sg13g2_dfrbpq_1"] == pytest.approx(12.96 * 3.78)


def test_committed_cells_meet_their_limits():
    print("committed LEF against signoff/ixolap.limits.toml")
    config = tomllib.loads((ROOT / "signoff/ixolap.toml").read_text())
    limits = area_limits(tomllib.loads((ROOT / config["include"]).read_text()))
    areas = {}
    for path in config["library"]["lef"]:
        areas |= lef_areas((ROOT / path).read_text())
    assert limits["ixo_ovdff_1"] == pytest.approx(48.99)
    assert judge(config["library"]["cells"], areas, limits) == []


def test_just_past_the_limit():
    print("area at and past the limit")
    limits = {"a": 48.99}
    assert judge(["a"], lef_areas(macro("a", "12.96 BY 3.78")), limits) == []
    assert judge(["a"], lef_areas(macro("a", "12.97 BY 3.78")), limits)


def test_tighter_row_wins_in_both_orders():
    print("two rows for one cell")
    rows = [{"figure": "a.area_um2", "max": 50.0}, {"figure": "a.area_um2", "max": 40.0}]
    assert area_limits({"spec": rows}) == {"a": 40.0}
    assert area_limits({"spec": rows[::-1]}) == {"a": 40.0}
    assert area_limits({"spec": [{"figure": "a.area_um2", "max": 30.0, "stretch": True}]}) == {}


def test_missing_and_garbled_input():
    print("missing macro and garbled SIZE")
    assert judge(["a"], {}, {"a": 10.0}) == ["a: no macro in the LEF"]
    with pytest.raises(AreaError):
        lef_areas(macro("a", "twelve BY 3.78"))
    with pytest.raises(AreaError):
        lef_areas("MACRO a\n  CLASS CORE ;\nEND a\n")
