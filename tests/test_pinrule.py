"""Pin access rule tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sluice import kit, pinrule
from sluice.block import instance_masters
from sluice.pinrule import PinRuleError, check_cell, check_gds, check_lef, read_pending

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinrule"
WIDTH = 3840

# Cells the flow adds to the first block beside those of its netlist: port and repair buffers and ties
FLOW_CELLS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_tiehi",
              "sg13g2_tielo"]


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def region(*boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*box))
    return shapes.merged()


def check(pins, metal2=None, width=WIDTH):
    return check_cell("TEST", width, pins, metal2 or db.Region(), "tests/test_pinrule.py")


def kit_lef():
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"


# Values from the rules

def test_pads_and_patch_come_from_the_rules():
    assert pinrule.metal1_pads() == [(145, 105), (105, 145)]
    assert pinrule.metal2_pad() == (100, 145)
    assert pinrule.side_limit() == kit.rule("M1.b") // 2 == 90

    # A 0.20 um wide patch of 0.144 um2 is 0.72 um long and reaches 0.72 - 0.145 um past the via
    assert pinrule.patch_reach() == 720 - 145 == 575


# Side clearance

@pytest.mark.parametrize("gap, passes", [(80, False), (100, True)])
def test_whole_pad_near_the_left_side(gap, passes):
    pin = region((gap, 1000, gap + 310, 1230))
    print(f"pin {gap} nm from the left side, a whole pad fits")
    if passes:
        report, = check({"A": pin})
        assert report.left == gap
    else:
        with pytest.raises(PinRuleError, match=r"pin A takes a Via1 pad .* 0.080 um from the cell's side"):
            check({"A": pin})


@pytest.mark.parametrize("gap, passes", [(80, False), (100, True)])
def test_whole_pad_near_the_right_side(gap, passes):
    pin = region((WIDTH - gap - 310, 1000, WIDTH - gap, 1230))
    if passes:
        report, = check({"A": pin})
        assert report.right == gap
    else:
        with pytest.raises(PinRuleError, match="0.080 um from the cell's side"):
            check({"A": pin})


@pytest.mark.parametrize("gap, passes", [(80, False), (100, True)])
def test_narrow_strip_lets_the_pad_stick_out(gap, passes):
    # A 0.16 um strip holds no whole pad, so a pad of 0.29 um centred on its edge reaches 0.145 um past it
    edge = gap + 145
    pin = region((edge, 500, edge + 160, 3000), (1000, 1000, 1310, 1230))
    print(f"strip at {edge} nm, pad {gap} nm from the side")
    if passes:
        report, = check({"Z": pin})
        assert report.left == gap
    else:
        with pytest.raises(PinRuleError, match="pin Z takes a Via1 pad at \\(0.080, 0.395\\)"):
            check({"Z": pin})


def test_worst_side_is_taken_in_either_order():
    near_left = region((80, 1000, 390, 1230), (WIDTH - 600, 1000, WIDTH - 290, 1230))
    near_right = region((290, 1000, 600, 1230), (WIDTH - 390, 1000, WIDTH - 80, 1230))
    for pin in (near_left, near_right):
        with pytest.raises(PinRuleError, match="0.080 um from the cell's side"):
            check({"A": pin})


def test_old_c2x1_is_refused():
    with pytest.raises(PinRuleError) as caught:
        check_lef(CASES / "C2X1_dense_probe.lef", "C2X1")
    print(caught.value)
    assert "pin Z takes a Via1 pad" in str(caught.value)
    assert "pin A at (1.535, 1.260) to (2.945, 1.470) gives 0.000 um of play" in str(caught.value)


# Play

@pytest.mark.parametrize("play, passes", [(10, False), (30, True)])
def test_play_one_step_each_side_of_the_limit(play, passes):
    pin = region((1000, 1000, 1290 + play, 1210 + play))
    if passes:
        report, = check({"A": pin})
        assert report.play == play
    else:
        with pytest.raises(PinRuleError, match="pin A .* gives 0.010 um of play, under 0.020 um"):
            check({"A": pin})


def test_play_of_the_limit_passes():
    report, = check({"A": region((1000, 1000, 1310, 1230))})
    assert report.play == pinrule.PLAY_LEAST == 20


def test_play_takes_the_better_way_round_in_either_order():
    # A 0.31 by 0.35 um pin gives the pad stood on end 0.06 um and the pad lying down 0.02 um
    tall = region((1000, 1000, 1310, 1350))
    wide = region((1000, 1000, 1350, 1310))
    for pin in (tall, wide):
        report, = check({"A": pin})
        assert report.play == 60


def test_pin_without_a_whole_pad_fails():
    with pytest.raises(PinRuleError, match="pin A .* gives no whole Via1 pad"):
        check({"A": region((1000, 1000, 1160, 3000))})


def test_every_failing_pin_is_named():
    pins = {"A": region((1000, 1000, 1160, 3000)), "B": region((2000, 1000, 2160, 3000)),
            "VDD": region((0, 3560, WIDTH, 4000))}
    with pytest.raises(PinRuleError) as caught:
        check(pins)
    assert "pin A " in str(caught.value) and "pin B " in str(caught.value)
    assert "VDD" not in str(caught.value)


def test_empty_pin_fails():
    with pytest.raises(PinRuleError, match="pin A holds no Metal1"):
        check({"A": db.Region()})


# Metal2 patches

PAD_PIN = (1000, 1000, 1330, 1250)


def test_top_place_of_the_pad_pin():
    # Whole pads lying down fit with centres up to y = 1250 - 105
    centres, _, narrow = pinrule.places(region(PAD_PIN))
    assert centres.bbox().top in (1145, 1146)
    assert narrow.is_empty()


@pytest.mark.parametrize("gap, passes", [(205, False), (215, True)])
def test_metal2_above_the_patch(gap, passes):
    # The highest open place is at y = 1145, and its patch reaches 0.575 um above it
    bottom = 1145 + 575 + gap
    metal2 = region((900, bottom, 1500, bottom + 200))
    print(f"Metal2 {gap} nm above the highest patch")
    if passes:
        assert check({"A": region(PAD_PIN)}, metal2)
    else:
        with pytest.raises(PinRuleError, match=r"pin A takes a Metal2 patch within 0.210 um"):
            check({"A": region(PAD_PIN)}, metal2)


@pytest.mark.parametrize("gap, passes", [(205, False), (215, True)])
def test_metal2_below_the_patch(gap, passes):
    lowest = 1000 + 105
    top = lowest - 575 - gap
    metal2 = region((900, top - 200, 1500, top))
    if passes:
        assert check({"A": region(PAD_PIN)}, metal2)
    else:
        with pytest.raises(PinRuleError, match="Metal2 patch within 0.210 um"):
            check({"A": region(PAD_PIN)}, metal2)


@pytest.mark.parametrize("gap", [205, 215])
def test_metal2_beside_the_pad_passes(gap):
    # Within Mn.b of the pad the place is closed, and outside it the patch runs parallel at the same gap
    left = 1330 - 145 + 100 + gap
    metal2 = region((left, 500, left + 200, 2000))
    assert check({"A": region(PAD_PIN)}, metal2)


def test_metal2_that_closes_every_place_passes():
    metal2 = region((900, 1100, 1500, 1300))
    assert pinrule.patch_conflicts(region(PAD_PIN), metal2) == []


def test_old_drorx1_is_refused_at_the_probe_patch():
    # The dense probe's patch on A0 ended near the cell's Metal2 at x 2.84 to 5.56, y 2.10
    width, pins, metal2 = pinrule.lef_macro(CASES / "DRORX1_dense_probe.lef", "DRORX1")
    conflicts = pinrule.patch_conflicts(pins["A0"], metal2)
    print(f"A0 conflicts {len(conflicts)}")
    assert any(box.left == 2840 and box.bottom == 2100 and box.top == 2100 for box in conflicts)
    with pytest.raises(PinRuleError, match="pin A0 takes a Metal2 patch"):
        check_lef(CASES / "DRORX1_dense_probe.lef", "DRORX1")


# Kit cells of the first block

def test_kit_cells_of_the_first_block_pass():
    masters = {master for master in instance_masters([ROOT / "block" / "first" / "first.v"])
               if master.startswith(kit.CELL_PREFIX)}
    cells = sorted(masters | set(FLOW_CELLS))
    assert len(cells) > len(FLOW_CELLS)
    for cell in cells:
        reports = check_lef(kit_lef(), cell)
        least = min(report.play for report in reports)
        print(f"{cell}: least play {least} nm, least side {min(min(r.left, r.right) for r in reports)} nm")
        assert least >= pinrule.PLAY_LEAST


def test_kit_inverter_sets_the_play_limit():
    reports = {report.name: report for report in check_lef(kit_lef(), "sg13g2_inv_1")}
    assert reports["Y"].play == pinrule.PLAY_LEAST


# Missing and garbled input

def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinRuleError, match="C2X1: .*missing.lef not found"):
        check_lef(tmp_path / "missing.lef", "C2X1")


def test_lef_without_the_cell_fails():
    with pytest.raises(PinRuleError, match="holds no MACRO nokit_cell"):
        check_lef(kit_lef(), "nokit_cell")


def test_garbled_lef_fails(tmp_path):
    text = (CASES / "C2X1_dense_probe.lef").read_text()
    garbled = tmp_path / "C2X1.lef"
    garbled.write_text(text.replace("RECT 1.535 1.285 2.945 1.445 ;", "RECT 1.535 1.285 two 1.445 ;"))
    with pytest.raises(PinRuleError, match="two is no number"):
        check_lef(garbled, "C2X1")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PinRuleError, match="C2X1: .*C2X1.gds not found"):
        check_gds(tmp_path / "C2X1.gds", "C2X1")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "C2X1.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(PinRuleError, match="cannot be read"):
        check_gds(garbled, "C2X1")


def test_command_fails_on_the_old_cell():
    run = subprocess.run([sys.executable, "-m", "sluice.pinrule", "--lef", str(CASES / "C2X1_dense_probe.lef"),
                          "C2X1"], capture_output=True, text=True, cwd=ROOT)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "pinrule: C2X1: the pin rule fails" in run.stderr


# Misses listed in signoff/pending

NARROW = {"A": region((1000, 1000, 1160, 3000))}


def test_listed_miss_passes():
    rows = {"pinrule:TEST:A:play": "gives no whole Via1 pad, not redrawn yet"}
    assert check_cell("TEST", WIDTH, NARROW, db.Region(), "tests/test_pinrule.py", rows)


def test_miss_without_a_row_fails():
    with pytest.raises(PinRuleError, match="pinrule:TEST:A:play: pin A .* has no row for it"):
        check_cell("TEST", WIDTH, NARROW, db.Region(), "tests/test_pinrule.py", {})


def test_row_quoting_another_figure_fails():
    rows = {"pinrule:TEST:A:play": "0.010 um of play"}
    with pytest.raises(PinRuleError, match="does not quote the measured no whole Via1 pad"):
        check_cell("TEST", WIDTH, NARROW, db.Region(), "tests/test_pinrule.py", rows)


def test_row_without_a_miss_fails():
    rows = {"pinrule:TEST:A:side": "0.035 um"}
    with pytest.raises(PinRuleError, match="pinrule:TEST:A:side: the row stands"):
        check_cell("TEST", WIDTH, {"A": region((1000, 1000, 1310, 1230))}, db.Region(), "tests/test_pinrule.py",
                   rows)


def test_rows_of_another_cell_are_left_alone():
    rows = {"pinrule:OTHER:A:side": "0.035 um"}
    assert check_cell("TEST", WIDTH, {"A": region((1000, 1000, 1310, 1230))}, db.Region(), "x", rows)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(PinRuleError, match="pending not found"):
        read_pending(tmp_path / "pending")


def test_garbled_pending_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("pinrule:TEST:A:play\n")
    with pytest.raises(PinRuleError, match="line 1: a row needs a key and a reason"):
        read_pending(path)


def test_committed_pending_file_reads():
    rows = read_pending()
    assert all(key.count(":") == 3 for key in rows if key.startswith("pinrule:"))
