"""Composed cell tests"""

import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from sluice import kit, pinrule
from sluice.layout import compose
from sluice.layout import template_values as template
from sluice.layout.compose import ComposedBuilder, Floorplan, load_composed
from sluice.layout.place import LayoutError
from sluice.netlist import flatten, read_netlist

ROOT = Path(__file__).resolve().parent.parent
FLOORPLAN = ROOT / "cells" / "DRORX1" / "floorplan.py"


@pytest.fixture(scope="module")
def dror(netlists):
    path = netlists("DRORX1")
    return SimpleNamespace(path=path, netlist=read_netlist(path, "DRORX1"))


@pytest.fixture
def edited(tmp_path):
    """DRORX1's floorplan with one setting changed, in a cells folder of its own beside the C2X1 it reads."""
    shutil.copytree(ROOT / "cells" / "C2X1", tmp_path / "C2X1")
    (tmp_path / "DRORX1").mkdir()

    def make(change=None, drop=None):
        text = FLOORPLAN.read_text()
        lines = [line for line in text.splitlines() if not (drop and line.startswith(drop))]
        path = tmp_path / "DRORX1" / f"test_floorplan_{tmp_path.name}.py"
        path.write_text("\n".join(lines) + "\n" + (change or "") + "\n")
        return path
    return make


# Hierarchical netlist

def test_dror_netlist_holds_blocks(dror):
    print("reading the DRORX1 blocks")
    cells = sorted(block.cell for block in dror.netlist.blocks)
    assert cells == ["C2X1"] * 6 + ["OR5"] * 2
    assert dror.netlist.devices == []
    assert dror.netlist.ports == ["A0", "A1", "B0", "B1", "Z0", "Z1", "VDD", "VSS"]


def test_dror_flattens_to_96_transistors(dror):
    devices = flatten(dror.path, "DRORX1")
    assert len(devices) == 96
    by_name = {device.name: device for device in devices}

    # Alarm terms next to the NOR output, minterms at the supply end
    for stage in ("xor0", "xor1"):
        assert by_name[f"{stage}/MP1"].gate == "alarm_a" and by_name[f"{stage}/MP2"].gate == "alarm_b"
    assert by_name["xor0/MP5"].gate == "m00" and by_name["xor1/MP5"].gate == "m11"

    # The Z0 stage has its two unused inputs on VSS, in the same stack places as Z1's m01 and m10
    assert by_name["xor0/MP3"].gate == "VSS" and by_name["xor0/MP4"].gate == "VSS"
    assert by_name["xor1/MP3"].gate == "m01" and by_name["xor1/MP4"].gate == "m10"
    for name in ("MP1", "MP2", "MP3", "MP4", "MP5", "MN1", "MN6"):
        first, second = by_name[f"xor0/{name}"], by_name[f"xor1/{name}"]
        assert (first.w_nm, first.l_nm) == (second.w_nm, second.l_nm)
    assert by_name["xalarma/MN1"].gate == "A1" and by_name["xalarma/MN2"].gate == "A0"


# Floorplan against the double-height template

def test_floorplan_loads(dror):
    plan = load_composed(FLOORPLAN, "DRORX1", dror.netlist)
    assert plan.rows == 2
    assert plan.width == 42 * template.SITE_WIDTH
    assert len(plan.crossings) == 7


@pytest.mark.parametrize("change, message", [
    ("rows = 3", r"rows = 3; a composed cell is drawn on the double-height template"),
    ("rows = 1", r"rows = 1"),
    ("lower = []", r"no list 'lower'"),
    ("upper = ['xalarmb', 'xm10', 'xm01']", r"blocks xor1 are not in the floorplan"),
    ("upper = ['xalarmb', 'xm10', 'xor1', 'xm01', 'xm00']", r"places a block twice"),
    ("upper = ['xalarmb', 'xm10', 'xor9', 'xm01']", r"block xor9 is not in the netlist"),
    ("crossings = [42]", r"puts a crossing outside its 42 sites"),
    ("width = 0", r"gives no width in sites"),
    ("flipped = ['xor7']", r"flips xor7"),
    ("pins = {'A0': 'xm11', 'A1': 'xm10', 'B0': 'xm00', 'B1': 'xm01', 'Z0': 'xor0', 'Z1': 'xor1'}",
     r"puts pin A0 on block xm11"),
])
def test_floorplan_that_does_not_fit_fails(dror, edited, change, message):
    path = edited(change)
    with pytest.raises(LayoutError, match=message) as caught:
        load_composed(path, "DRORX1", dror.netlist)
    assert "DRORX1" in str(caught.value) and path.name in str(caught.value)


def test_schematic_pin_missing_from_the_layout_fails(dror, edited):
    path = edited("pins = {'A0': 'xalarma', 'A1': 'xm10', 'B0': 'xm00', 'B1': 'xm01', 'Z0': 'xor0'}")
    with pytest.raises(LayoutError, match=r"DRORX1: schematic pin Z1 has no pin in the layout; .*test_floorplan"):
        load_composed(path, "DRORX1", dror.netlist)


def test_missing_block_floorplan_fails(dror, edited):
    path = edited("blocks = {'C2X1': '../C2X1/floorplan.py'}")
    with pytest.raises(LayoutError, match="gives no floorplan for block OR5"):
        load_composed(path, "DRORX1", dror.netlist)


def test_blocks_past_the_width_fail(dror, edited, monkeypatch):
    path = edited("width = 41")
    drawn = SimpleNamespace(placement=SimpleNamespace(width=3840), pin_bars=[], routed=[])
    monkeypatch.setattr(compose, "route_cell", lambda *arguments, **keywords: drawn)
    builder = ComposedBuilder("DRORX1", dror.path, path)
    with pytest.raises(LayoutError, match=r"block xm11 ends at .* past the 19.68 um that .*test_floorplan"):
        builder.draw_blocks()


def test_blocks_stay_on_tracks_and_clear_of_crossings(dror, monkeypatch):
    drawn = SimpleNamespace(placement=SimpleNamespace(width=3840), pin_bars=[], routed=[])
    monkeypatch.setattr(compose, "route_cell", lambda *arguments, **keywords: drawn)
    builder = ComposedBuilder("DRORX1", dror.path, FLOORPLAN)
    builder.draw_blocks()
    slots = [(site * 480, site * 480 + 480) for site in builder.plan.crossings]
    for placed in builder.placed:
        assert not any(placed.x < high and low < placed.x + placed.width for low, high in slots)
        if placed.name in builder.plan.pins.values():
            edge = placed.x + placed.width if placed.flipped else placed.x
            assert edge % 420 == 0, placed.name
    uppers = {placed.name for placed in builder.placed if placed.upper}
    assert uppers == {"xalarmb", "xm10", "xor1", "xm01"}


# Pin bars widened after routing

def bars(pin, *neighbours):
    """A routed cell of one port Z on a pad-sized bar, with another net's Metal1 beside it."""
    builder = ComposedBuilder.__new__(ComposedBuilder)
    builder.cell = "BARS"
    builder.pin_sites = {"Z": (pin, [])}
    regions = {"M1": {"Z": db.Region(db.Box(*pin))}}
    for number, box in enumerate(neighbours):
        regions["M1"][f"X{number}"] = db.Region(db.Box(*box))
    builder.grow_pin_bars(regions)
    return builder, regions


@pytest.mark.parametrize("pin, across", [((0, 0, 710, 210), "y"), ((0, 0, 210, 720), "x")])
def test_pad_sized_bar_is_widened_to_the_play(pin, across):
    builder, regions = bars(pin)
    grown = regions["M1"]["Z"].bbox()
    print(f"bar {pin} widened to {grown}")
    assert builder.grown == ["Z"]
    assert pinrule.play(regions["M1"]["Z"]) == pinrule.PLAY_LEAST
    if across == "y":
        assert (grown.bottom, grown.top, grown.left, grown.right) == (-10, 220, 0, 710)
    else:
        assert (grown.left, grown.right, grown.bottom, grown.top) == (-10, 220, 0, 720)


def above(gap):
    return (0, 210 + gap, 710, 210 + gap + 160)


def below(gap):
    return (0, -gap - 160, 710, -gap)


@pytest.mark.parametrize("neighbours, span", [
    ([above(kit.rule("M1.b") + 10)], (-10, 220)),
    ([above(kit.rule("M1.b") + 5)], (-20, 210)),
    ([below(kit.rule("M1.b") + 5)], (0, 230)),
    ([above(kit.rule("M1.b") + 5), below(kit.rule("M1.b") + 5)], None),
    ([above(kit.rule("M1.b") + 15), below(kit.rule("M1.b") + 5)], None),
    ([above(kit.rule("M1.b") + 5), below(kit.rule("M1.b") + 15)], None),
])
def test_bar_keeps_the_metal1_spacing(neighbours, span):
    # A growth of 10 nm a side, or of 20 nm on one side, must leave M1.b to the other net
    pin = (0, 0, 710, 210)
    builder, regions = bars(pin, *neighbours)
    grown = regions["M1"]["Z"].bbox()
    print(f"neighbours {neighbours}: bar spans {grown.bottom} to {grown.top}")
    if span is None:
        assert builder.grown == []
        assert grown == db.Box(*pin)
    else:
        assert builder.grown == ["Z"]
        assert (grown.bottom, grown.top) == span
        assert pinrule.play(regions["M1"]["Z"]) == pinrule.PLAY_LEAST


def test_bar_with_play_is_left_alone():
    pin = (0, 0, 710, 230)
    builder, regions = bars(pin)
    assert builder.grown == []
    assert regions["M1"]["Z"].bbox() == db.Box(*pin)


# Double-height frame

def frame(crossings):
    builder = ComposedBuilder.__new__(ComposedBuilder)
    builder.cell = "FRAME"
    builder.width = 10 * template.SITE_WIDTH
    builder.height = template.DOUBLE_HEIGHT
    builder.plan = Floorplan(2, {}, [[], []], crossings, {}, builder.width, "test", [])
    builder.netlist = SimpleNamespace(ports=["VDD", "VSS"])
    builder.placed = []
    builder.final = {layer: {} for layer in ("M1", "PO", "CO", "M2", "V1")}
    builder.rail_boxes = [("VSS", (0, -220, builder.width, 220)),
                          ("VDD", (0, 3560, builder.width, 4000)),
                          ("VSS", (0, 7340, builder.width, 7780))]
    layout = builder.layout()
    return layout, layout.cell("FRAME")


def region(layout, top, name):
    return db.Region(top.shapes(layout.layer(*kit.layer(name)))).merged()


def test_template_values():
    assert template.DOUBLE_HEIGHT == 7560
    assert template.DOUBLE_VSS_RAILS == ((-220, 220), (7340, 7780))
    assert template.DOUBLE_VDD_RAIL == (3560, 4000)
    assert template.DOUBLE_NWELL_Y == (1750, 5810)
    assert template.DOUBLE_WELL_TAP_Y == template.WELL_TAP_Y


def test_frame_is_mirrored_with_one_nwell():
    layout, top = frame([4])
    nwell = region(layout, top, "NWell")
    assert nwell.count() == 1
    assert nwell.bbox() == db.Box(-240, 1750, 4800 + 240, 5810)
    boundary = region(layout, top, "prBoundary.boundary").bbox()
    assert boundary == db.Box(0, 0, 4800, 7560)
    psd = region(layout, top, "pSD")
    assert sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in psd.each()) == [
        (-180, 180), (1760, 3600), (3960, 5800), (7380, 7740)]


def test_frame_taps_under_all_three_rails_with_a_crossing_gap():
    layout, top = frame([4])
    activ = region(layout, top, "Activ")
    pieces = sorted((polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().right)
                    for polygon in activ.each())
    assert pieces == [(-150, 0, 4800), (3630, 0, 1920), (3630, 2400, 4800), (7410, 0, 4800)]
    contacts = region(layout, top, "Cont")
    middle = [polygon.bbox().left for polygon in contacts.each() if polygon.bbox().bottom == 3700]
    assert 160 + 4 * 480 not in middle and len(middle) == 9
    labels = [(shape.text_string, shape.text_pos.y) for shape in
              top.shapes(layout.layer(*kit.layer("Metal1.text"))).each()]
    assert sorted(labels) == [("VDD", 3780), ("VSS", 0), ("VSS", 7560)]


def test_missing_floorplan_fails(dror, tmp_path):
    with pytest.raises(LayoutError, match=r"DRORX1: floorplan .*nothere.py not found"):
        load_composed(tmp_path / "nothere.py", "DRORX1", dror.netlist)


def test_garbled_floorplan_fails(dror, edited):
    path = edited("rows = = 2")
    with pytest.raises(LayoutError, match=r"DRORX1: floorplan .*test_floorplan.* cannot be read"):
        load_composed(path, "DRORX1", dror.netlist)
