"""Side state and sweep plan tests"""

import json
from pathlib import Path

import pytest

from sluice.characterise.function import load_function
from sluice.characterise.sidestates import Arc, SideStateError, read_sidestates, slowest
from sluice.characterise.tables import plan

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def test_slowest_side_state_wins_in_either_order():
    arc = Arc("A", "Z", 1)
    fast = ((("00",), ("01",)), "A", {arc: 400e-12})
    slow = ((("00",), ("11",)), "A", {arc: 410e-12})
    for order in ([fast, slow], [slow, fast]):
        chosen = slowest(order)
        print(f"order {[entry[2][arc] for entry in order]}: chose {chosen[arc][2]}")
        assert chosen[arc][2] == 410e-12 and chosen[arc][0] == slow[0]


def test_slowest_keeps_each_arc_apart():
    rise, fall = Arc("A", "Z", 1), Arc("A", "Z", 0)
    entries = [("p", "A", {rise: 3.0}), ("q", "A", {fall: 5.0}), ("r", "A", {rise: 2.0, fall: 6.0})]
    chosen = slowest(entries)
    assert chosen[rise][0] == "p" and chosen[fall][0] == "r"


@pytest.mark.parametrize("cell", ["C2X1", "C2P1X1", "RSLATRX1", "DRORX1"])
def test_committed_side_states_fit_the_function(cell):
    function = load_function(cell, CELLS)
    chosen = read_sidestates(function, CELLS / cell / "sidestates.json")
    assert set(chosen) == {Arc(*key) for key in function.arcs()}


def variant(tmp_path, change):
    document = json.loads((CELLS / "C2X1" / "sidestates.json").read_text())
    change(document)
    path = tmp_path / "sidestates.json"
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("name, change, problem", [
    ("other cell", lambda document: document.update(cell="C2P1X1"), "is for cell C2P1X1"),
    ("other inputs", lambda document: document.update(inputs=["B", "A"]), "is for inputs B A"),
    ("missing arc", lambda document: document["arcs"].pop(0), "has no side state for A->Z rise"),
    ("stale path", lambda document: document["arcs"][0].update(path=["00", "10"]), "does not make it"),
    ("extra arc", lambda document: document["arcs"].append(dict(document["arcs"][0], pin="Q")), "names A->Q rise"),
    ("garbled path", lambda document: document["arcs"][0].update(path=["0x", "11"]), "cannot be read"),
    ("no arcs", lambda document: document.pop("arcs"), "cannot be read"),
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


def test_return_edge_serves_the_opposite_arc():
    function = load_function("RSLATRX1", CELLS)
    planned = plan(function, read_sidestates(function, CELLS / "RSLATRX1" / "sidestates.json"))
    served = {entry.sweep.label: ([arc.name for arc in entry.forward], [arc.name for arc in entry.back]) for entry in planned}
    print(f"RSLATRX1 sweeps: {served}")
    assert len(planned) == 2
    assert served["R rise from S=1 R=0"] == (["R->Q fall"], ["R->Q rise"])


def test_every_arc_is_swept_once():
    for cell in ("C2X1", "C2P1X1", "RSLATRX1", "DRORX1"):
        function = load_function(cell, CELLS)
        chosen = read_sidestates(function, CELLS / cell / "sidestates.json")
        planned = plan(function, chosen)
        arcs = [arc for entry in planned for arc in entry.forward + entry.back]
        print(f"{cell}: {len(planned)} sweeps for {len(arcs)} arcs")
        assert sorted(arc.name for arc in arcs) == sorted(arc.name for arc in chosen)
