"""Slowest side-state check tests"""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sluice.characterise.function import load_function
from sluice.characterise.ngspice import Clock
from sluice.characterise.sidestates import Arc
from sluice.study import slowest
from sluice.study.slowest import Finding, SlowestError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TYPICAL_LIB = ROOT / "lib" / "sluice_tt_1p20V_25C.lib"
RISE = Arc("A", "Z", 1)
FALL = Arc("A", "Z", 0)


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def c2x1():
    return load_function("C2X1", CELLS)


def finding(table_ps, slowest_ps, arc=RISE):
    return Finding("C2X1", "tt_1p20V_25C", arc, 18.6e-12, 1e-15, table_ps * 1e-12, slowest_ps * 1e-12, "state")


# The bar

@pytest.mark.parametrize("table_ps, slowest_ps, missed", [
    (95.1, 100.0, False),     # 4.9% short
    (94.9, 100.0, True),      # 5.1% short
    (28.1, 30.0, False),      # 6.3% but 1.9 ps short
    (27.9, 30.0, True),       # 7.0% and 2.1 ps short
    (951e3, 1000e3, False),   # 4.9% of a microsecond
    (949e3, 1000e3, True),
    (130.0, 100.0, False),    # above the slowest
])
def test_entry_just_inside_and_past_the_bar(table_ps, slowest_ps, missed):
    found = finding(table_ps, slowest_ps)
    print(f"table {table_ps} ps, slowest {slowest_ps} ps: {found.share * 100:+.2f}%, {found.short * 1e12:.2f} ps short")
    assert found.missed is missed


# Picking the slowest state and the worst point

def test_slowest_state_wins_in_either_order(c2x1, typical):
    tables = {RISE: np.full((5, 5), 100e-12)}
    fast = ((((0, 0), (0, 1), (1, 1)), "A"), "fast", {RISE: [90e-12, 90e-12, 90e-12, 90e-12]})
    slow = ((((1, 0), (1, 1)), "A"), "slow", {RISE: [90e-12, 120e-12, 90e-12, 90e-12]})
    for order in ([fast, slow], [slow, fast]):
        found = slowest.compare("C2X1", typical, tables, order)
        second = found[1]
        print(f"order {[name for _, name, _ in order]}: {second.state} {second.slowest * 1e12:.0f} ps")
        assert second.state.startswith("slow, path ") and second.missed
        assert not found[0].missed and found[0].state.split(",")[0] in ("fast", "slow")


def test_worst_point_of_an_arc_in_either_order():
    small = finding(97.0, 100.0)
    large = replace(finding(90.0, 100.0), load=0.3e-12)
    other = finding(90.0, 100.0, FALL)
    for order in ([small, large, other], [other, large, small]):
        chosen = slowest.worst(order)
        assert chosen[large.key] is large and chosen[other.key] is other
    assert large.key == "slowest:C2X1:tt_1p20V_25C:A_Z_rise"


def test_arc_without_a_state_fails(typical):
    with pytest.raises(SlowestError, match="no side state makes A->Z rise"):
        slowest.compare("C2X1", typical, {RISE: np.zeros((5, 5))}, [("key", "other", {FALL: [1e-12] * 4})])


# Tables

def test_committed_tables_read_at_their_corner(c2x1, typical):
    tables = slowest.table_delays(TYPICAL_LIB, c2x1, typical)
    assert set(tables) == {Arc(*key) for key in c2x1.arcs()}
    assert all(table.shape == (5, 5) and 10e-12 < table.min() < table.max() < 5e-9 for table in tables.values())


def edited(tmp_path, change):
    path = tmp_path / "edited.lib"
    path.write_text(change(TYPICAL_LIB.read_text()))
    return path


def first_table(text, kind, replacement):
    """The text with the first C2X1 table of a kind changed by replacement(body)."""
    start = text.index("cell (C2X1)")
    at = text.index(f"{kind} (delay_template_5x5)", start)
    end = text.index("}", at)
    return text[:at] + replacement(text[at:end]) + text[end:]


def shorten_first_row(body):
    values = body.index("values")
    return body[:values] + re.sub(r'"[^",]+, ', '"', body[values:], count=1)


@pytest.mark.parametrize("name, change, problem", [
    ("no cell", lambda text: text.replace("cell (C2X1)", "cell (C2X9)"), "has no cell C2X1"),
    ("no fall table", lambda text: first_table(text, "cell_fall", lambda body: body.replace("cell_fall", "cell_flat")),
     "no table for A->Z fall"),
    ("short row", lambda text: first_table(text, "cell_rise", shorten_first_row), "cannot be read"),
    ("other slews", lambda text: first_table(text, "cell_rise", lambda body: body.replace("0.0186,", "0.0190,", 1)),
     "slews are not those of tt_1p20V_25C"),
    ("garbled", lambda text: text[:len(text) // 2], "the file ends inside a group"),
])
def test_bad_table_fails(c2x1, typical, tmp_path, name, change, problem):
    with pytest.raises(SlowestError) as error:
        slowest.table_delays(edited(tmp_path, change), c2x1, typical)
    print(f"{name}: {error.value}")
    assert problem in str(error.value)


def test_missing_liberty_fails(c2x1, typical, tmp_path):
    with pytest.raises(SlowestError, match="not found"):
        slowest.table_delays(tmp_path / "absent.lib", c2x1, typical)


# Pending rows

def test_miss_needs_a_row_that_quotes_it():
    missed = finding(90.0, 100.0)
    prefix = "slowest:C2X1:tt_1p20V_25C:"
    assert "has no row" in slowest.check_pending([missed], {}, prefix)[0]
    assert "does not quote" in slowest.check_pending([missed], {missed.key: "short by 8.0%"}, prefix)[0]
    assert slowest.check_pending([missed], {missed.key: "short by 10.0%"}, prefix) == []
    met = finding(99.0, 100.0)
    assert "meets the bar" in slowest.check_pending([met], {met.key: "short by 10.0%"}, prefix)[0]


# Runs on the extracted C2X1

def test_c2x1_tables_meet_the_bar_and_a_lowered_table_misses(c2x1, c2x1_extracted, setup, typical, tmp_path):
    tables = slowest.table_delays(TYPICAL_LIB, c2x1, typical)
    states = slowest.screen(c2x1, c2x1_extracted, typical, setup.options, tmp_path, 2, Clock())
    found = slowest.compare("C2X1", typical, tables, states)
    for entry in found:
        print(slowest.line(entry))
    assert len(found) == 4 * len(tables) and not any(entry.missed for entry in found)

    # Each entry near its slowest state, which the committed tables hold
    assert all(abs(entry.share) < 0.01 for entry in found)
    lowered = {arc: table * 0.9 for arc, table in tables.items()}
    assert all(entry.missed for entry in slowest.compare("C2X1", typical, lowered, states))


def test_check_without_netlists_fails(tmp_path, capsys):
    code = slowest.main(["C2X1", "--corner", "tt_1p20V_25C", "--extracted", str(tmp_path), "--work",
                         str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "not found" in capsys.readouterr().err


def test_check_with_garbled_pending_list_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("slowest:C2X1:tt_1p20V_25C:A_Z_rise\n")
    code = slowest.main(["C2X1", "--corner", "tt_1p20V_25C", "--pending", str(pending), "--work",
                         str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "a row needs a key and a reason" in capsys.readouterr().err


@pytest.mark.parametrize("seconds, text", [(211.46e-12, "211.5 ps"), (9999e-12, "9999.0 ps"), (10.001e-9, "10.0 ns"),
                                           (1384.13e-9, "1384.1 ns"), (217.342e-6, "217.3 us")])
def test_delays_are_shown_in_a_unit_that_suits_them(seconds, text):
    assert slowest.shown(seconds) == text


@pytest.mark.parametrize("slew, fails", [("0.018601", False), ("0.018605", True)])
def test_table_axis_just_inside_and_past_its_tolerance(c2x1, typical, tmp_path, slew, fails):
    """The first slew moved by 0.5e-4 and 2.7e-4 of its value against the limit of 1e-4."""
    path = edited(tmp_path, lambda text: first_table(text, "cell_rise", lambda body: body.replace("0.0186,", f"{slew},", 1)))
    if fails:
        with pytest.raises(SlowestError, match="slews are not those"):
            slowest.table_delays(path, c2x1, typical)
    else:
        assert slowest.table_delays(path, c2x1, typical)
