"""Side state and sweep plan tests"""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sluice.characterise.function import load_function
from sluice.characterise.setup import read_setup
from sluice.characterise.sidestates import (Arc, SideStateError, chosen_at, read_sidestates, swept,
                                            write_sidestates)
from sluice.characterise.tables import SHAPE, assemble, plan
from sluice.characterise.trial import Edge, PointResult

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CORNERS = [corner for corner in read_setup(ROOT / "signoff" / "sluice.toml").corners.values() if corner.lib]
RISE = Arc("A", "Z", 1)
FALL = Arc("A", "Z", 0)


# Choice of the states to sweep

def test_slowest_state_at_each_corner_point_is_swept_in_either_order():
    fast = ("fast", "fast", {RISE: [400e-12, 500e-12, 600e-12, 700e-12]})
    slow = ("slow", "slow", {RISE: [410e-12, 510e-12, 610e-12, 710e-12]})
    for order in ([fast, slow], [slow, fast]):
        chosen = swept(order)
        print(f"order {[entry[0] for entry in order]}: swept {chosen[RISE]}")
        assert chosen[RISE] == ["slow"]


def test_a_state_slowest_at_one_corner_point_is_swept_beside_the_other():
    light = ("light", "light", {RISE: [410e-12, 500e-12, 610e-12, 700e-12]})
    heavy = ("heavy", "heavy", {RISE: [400e-12, 510e-12, 600e-12, 710e-12]})
    third = ("third", "third", {RISE: [300e-12, 300e-12, 300e-12, 300e-12]})
    for order in ([light, heavy, third], [third, heavy, light]):
        assert sorted(swept(order)[RISE]) == ["heavy", "light"]


@pytest.mark.parametrize("delay, kept", [(0.979e-9, False), (0.981e-9, True)])
def test_state_just_outside_and_inside_a_margin(delay, kept):
    states = [("slowest", "", {RISE: [1e-9] * 4}), ("near", "", {RISE: [delay] * 4})]
    assert ("near" in swept(states, margin=0.02)[RISE]) is kept


def test_each_arc_is_chosen_apart():
    states = [("p", "", {RISE: [3.0] * 4}), ("q", "", {FALL: [5.0] * 4}), ("r", "", {RISE: [2.0] * 4, FALL: [6.0] * 4})]
    chosen = swept(states)
    assert chosen == {RISE: ["p"], FALL: ["r"]}


# Committed files

@pytest.mark.parametrize("cell", ["C2X1", "C2P1X1", "RSLATRX1", "DRORX1"])
def test_committed_side_states_fit_the_function_at_every_corner(cell):
    function = load_function(cell, CELLS)
    found = read_sidestates(function, CELLS / cell / "sidestates.json")
    assert set(found) == {corner.name for corner in CORNERS}
    for corner, (pace, chosen) in found.items():
        print(f"{cell} {corner} at pace {pace}: {sum(map(len, chosen.values()))} states for {len(chosen)} arcs")
        assert set(chosen) == {Arc(*key) for key in function.arcs()}


def variant(tmp_path, change, cell="C2X1"):
    document = json.loads((CELLS / cell / "sidestates.json").read_text())
    change(document)
    path = tmp_path / "sidestates.json"
    path.write_text(json.dumps(document))
    return path


def first_arc(document):
    return document["corners"][0]["arcs"][0]


@pytest.mark.parametrize("name, change, problem", [
    ("other cell", lambda document: document.update(cell="C2P1X1"), "is for cell C2P1X1"),
    ("other inputs", lambda document: document.update(inputs=["B", "A"]), "is for inputs B A"),
    ("missing arc", lambda document: document["corners"][0]["arcs"].pop(0), "has no side state for A->Z rise"),
    ("stale path", lambda document: first_arc(document)["swept"][0].update(path=["00", "10"]), "does not make it"),
    ("extra arc", lambda document: document["corners"][0]["arcs"].append(dict(first_arc(document), pin="Q")),
     "names A->Q rise"),
    ("no state", lambda document: first_arc(document).update(swept=[]), "sweeps no state for A->Z rise"),
    ("garbled path", lambda document: first_arc(document)["swept"][0].update(path=["0x", "11"]), "cannot be read"),
    ("no corners", lambda document: document.pop("corners"), "cannot be read"),
    ("empty corners", lambda document: document.update(corners=[]), "gives no corner"),
])
def test_bad_side_state_file_fails(tmp_path, name, change, problem):
    function = load_function("C2X1", CELLS)
    with pytest.raises(SideStateError) as error:
        read_sidestates(function, variant(tmp_path, change))
    print(f"{name}: {error.value}")
    assert str(error.value).startswith("C2X1: ") and problem in str(error.value)


def test_missing_or_truncated_side_state_file_fails(tmp_path):
    function = load_function("C2X1", CELLS)
    with pytest.raises(SideStateError) as error:
        read_sidestates(function, tmp_path / "absent.json")
    assert "not found" in str(error.value)
    cut = tmp_path / "cut.json"
    text = (CELLS / "C2X1" / "sidestates.json").read_text()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(SideStateError) as error:
        read_sidestates(function, cut)
    assert "cannot be read" in str(error.value)


def test_corner_at_another_pace_or_missing_fails():
    function = load_function("C2X1", CELLS)
    path = CELLS / "C2X1" / "sidestates.json"
    found = read_sidestates(function, path)
    vred = next(corner for corner in CORNERS if corner.name == "tt_VRED_25C")
    pace = found[vred.name][0]
    assert chosen_at(function, found, replace(vred, pace=pace), path)
    with pytest.raises(SideStateError, match="made at pace"):
        chosen_at(function, found, replace(vred, pace=pace * 2), path)
    with pytest.raises(SideStateError, match="has no corner nokit_25C"):
        chosen_at(function, found, replace(vred, name="nokit_25C"), path)


def test_written_file_reads_back(tmp_path):
    function = load_function("C2X1", CELLS)
    found = read_sidestates(function, CELLS / "C2X1" / "sidestates.json")
    corner = replace(CORNERS[0], pace=found[CORNERS[0].name][0])
    states = [(key, "", {arc: [100e-12 + index * 1e-12] * 4}) for index, (arc, keys) in enumerate(found[corner.name][1].items())
              for key in keys]
    write_sidestates(function, [(corner, states)], tmp_path / "sidestates.json")
    again = read_sidestates(function, tmp_path / "sidestates.json")
    assert again[corner.name] == found[corner.name]


# Plans

def test_return_edge_serves_the_opposite_arc():
    function = load_function("RSLATRX1", CELLS)
    chosen = {Arc("R", "Q", 0): [(((1, 0), (1, 1)), "R")], Arc("R", "Q", 1): [(((1, 1), (1, 0)), "R")]}
    planned = plan(function, chosen)
    served = {entry.sweep.label: ([arc.name for arc in entry.forward], [arc.name for arc in entry.back]) for entry in planned}
    print(f"RSLATRX1 sweeps: {served}")
    assert served == {"R rise from S=1 R=0": (["R->Q fall"], ["R->Q rise"])}


@pytest.mark.parametrize("cell", ["C2X1", "C2P1X1", "RSLATRX1", "DRORX1"])
def test_every_arc_is_swept_once_in_each_of_its_states(cell):
    function = load_function(cell, CELLS)
    for corner, (_, chosen) in read_sidestates(function, CELLS / cell / "sidestates.json").items():
        planned = plan(function, chosen)
        measured = [(arc.name, entry.sweep.path, arc in entry.back) for entry in planned for arc in entry.forward + entry.back]
        print(f"{cell} {corner}: {len(planned)} sweeps for {len(measured)} arc and state pairs")
        assert len(measured) == len(set(measured)) == sum(map(len, chosen.values()))


# Tables from several states

def edge(delay, slew):
    return Edge({"Z": delay}, {"Z": slew}, {"Z": True}, 1e-15, 0.0)


def test_each_entry_comes_from_the_slowest_sweep_in_either_order():
    """Two sweeps of A->Z rise, each the slower at some points, handed over in both orders."""
    function = load_function("C2X1", CELLS)
    planned = plan(function, read_sidestates(function, CELLS / "C2X1" / "sidestates.json")[CORNERS[0].name][1])
    rise = next(entry for entry in planned if entry.forward == [RISE])
    others = [entry for entry in planned if entry is not rise]
    twin = replace(rise, sweep=replace(rise.sweep, label="twin"))
    points = [(1e-11, 1e-15)] * int(np.prod(SHAPE))
    growing = [PointResult(slew, load, edge(100e-12 + index * 1e-12, 10e-12), edge(50e-12, 5e-12))
               for index, (slew, load) in enumerate(points)]
    level = [PointResult(slew, load, edge(112e-12, 20e-12), edge(50e-12, 5e-12)) for slew, load in points]
    for entries, results in (([rise, twin], [growing, level]), ([twin, rise], [level, growing])):
        tables = assemble(function, entries + others, results + [growing] * len(others), 1.2, {})
        delays, slews, states = (table[RISE].flatten() for table in (tables.delay, tables.slew, tables.states))
        print(f"order {[entry.sweep.label for entry in entries]}: first {delays[0] * 1e12:.0f} ps from {states[0]}, "
              f"last {delays[-1] * 1e12:.0f} ps from {states[-1]}")
        assert delays[0] == pytest.approx(112e-12) and slews[0] == pytest.approx(20e-12) and states[0].startswith("twin, path ")
        assert delays[-1] == pytest.approx(124e-12) and slews[-1] == pytest.approx(10e-12)
        assert states[-1].startswith(rise.sweep.label + ", path ")
