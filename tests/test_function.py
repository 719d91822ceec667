"""Cell function tests"""

from pathlib import Path

import pytest

from sluice.characterise.function import FunctionError, evaluate, load_function, parse_expression

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "characterise" / "functions"


def next_level(function, vector, stored):
    return function.settle(vector, stored).stored[0]


def test_c_element_follows_agreeing_inputs():
    function = load_function("C2X1", CELLS)
    for stored in (0, 1):
        assert next_level(function, (0, 0), (stored,)) == 0
        assert next_level(function, (1, 1), (stored,)) == 1
        assert next_level(function, (0, 1), (stored,)) == stored
        assert next_level(function, (1, 0), (stored,)) == stored
    assert next_level(function, (0, 1), (None,)) is None


def test_reset_wins_in_the_latch():
    function = load_function("RSLATRX1", CELLS)
    assert next_level(function, (1, 1), (1,)) == 0
    assert next_level(function, (1, 0), (0,)) == 1
    assert next_level(function, (0, 0), (1,)) == 1


def test_plus_input_acts_on_rising_edge_only():
    function = load_function("C2P1X1", CELLS)
    assert next_level(function, (1, 1), (0,)) == 1
    assert next_level(function, (1, 0), (1,)) == 1
    assert next_level(function, (1, 0), (0,)) == 0
    assert next_level(function, (0, 1), (1,)) == 0


@pytest.mark.parametrize("cell, expected", [
    ("C2X1", {("A", "Z", 1), ("A", "Z", 0), ("B", "Z", 1), ("B", "Z", 0)}),
    ("C2P1X1", {("A", "Z", 1), ("A", "Z", 0), ("BP", "Z", 1)}),
    ("RSLATRX1", {("S", "Q", 1), ("R", "Q", 1), ("R", "Q", 0)}),
])
def test_arcs_follow_the_function(cell, expected):
    function = load_function(cell, CELLS)
    arcs = set(function.arcs())
    print(f"{cell} arcs: {sorted(arcs)}")
    assert arcs == expected


def test_senses():
    latch = load_function("RSLATRX1", CELLS)
    assert latch.sense("S", "Q") == "positive_unate"
    assert latch.sense("R", "Q") == "negative_unate"
    assert load_function("C2X1", CELLS).sense("A", "Z") == "positive_unate"


def test_dual_rail_or_has_every_rail_arc():
    function = load_function("DRORX1", CELLS)
    arcs = function.arcs()
    print(f"DRORX1: {len(arcs)} arcs, {sum(len(changes) for changes in arcs.values())} changes")
    assert set(arcs) == {(pin, output, edge) for pin in function.inputs for output in ("Z0", "Z1") for edge in (0, 1)}
    assert all(function.sense(pin, output) == "positive_unate" for pin, output, _ in arcs)

    # Alarm on A raises both rails from clear; data codes raise one
    levels = function.levels(function.settle((1, 1, 0, 0), (0,) * 6))
    assert (levels["Z0"], levels["Z1"]) == (1, 1)
    levels = function.levels(function.settle((1, 0, 1, 0), (0,) * 6))
    assert (levels["Z0"], levels["Z1"]) == (1, 0)
    levels = function.levels(function.settle((0, 1, 1, 0), (0,) * 6))
    assert (levels["Z0"], levels["Z1"]) == (0, 1)


def test_leakage_conditions_name_inputs_and_outputs():
    function = load_function("C2X1", CELLS)
    conditions = sorted(function.when(state) for state in function.stable_states())
    print(f"C2X1 conditions: {conditions}")
    assert conditions == ["!A&!B&!Z", "!A&B&!Z", "!A&B&Z", "A&!B&!Z", "A&!B&Z", "A&B&Z"]


def test_expressions():
    names = {"A", "B", "C"}
    tree = parse_expression("A | !(B & C)", names, "test")
    assert evaluate(tree, {"A": 0, "B": 1, "C": 1}) == 0
    assert evaluate(tree, {"A": 0, "B": 0, "C": None}) == 1
    assert evaluate(tree, {"A": None, "B": 1, "C": 1}) is None


@pytest.mark.parametrize("case, problem", [
    ("BADWORD", "a word other than L, H, - and N"),
    ("SHORTROW", "does not have 2 inputs"),
    ("NONET", "gives no net for state IQ"),
    ("BADEXPR", "names C, which is no input or state"),
    ("GARBLED", "cannot be read"),
    ("ABSENT", "not found"),
])
def test_bad_function_file_fails(case, problem):
    with pytest.raises(FunctionError) as error:
        load_function(case, CASES)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(f"{case}: ") and problem in str(error.value)


def test_state_that_reads_another_has_no_primitive():
    function = load_function("LINKED", CASES)
    with pytest.raises(FunctionError) as error:
        function.depends("Q")
    assert "depends on state P" in str(error.value)
    assert function.depends("P") == ["A"]
