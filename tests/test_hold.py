"""Hold study tests"""

from pathlib import Path

import numpy as np
import pytest

from sluice.characterise.function import load_function
from sluice.characterise.ngspice import SimulationError
from sluice.characterise.setup import Corner
from sluice.study import hold
from sluice.study.hold import Case, HoldError, Outcome, Place

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
OPTIONS = "reltol=1e-4 trtol=1"


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def functions():
    return {name: load_function(name, CELLS) for name in ("C2X1", "C2P1X1", "RSLATRX1", "DRORX1")}


# Hold rule

@pytest.mark.parametrize("written, share, kept", [(1, 0.91, True), (1, 0.89, False), (0, 0.09, True), (0, 0.11, False)])
def test_node_one_percent_inside_and_past_the_rule(written, share, kept):
    print(f"{written} written, node at {share:.2f} of 0.50 V")
    assert hold.held(share * 0.5, 0.5, written) is kept


@pytest.mark.parametrize("order", [1, -1])
def test_lost_at_is_the_highest_supply_that_breaks_the_rule(order):
    supplies = [400, 300, 200, 100][::order]
    volts = np.array([0.40, 0.20, 0.19, 0.01][::order])
    assert hold.lost_at(supplies, volts, 1) == 300


def test_lost_at_is_none_when_the_node_holds_throughout():
    supplies = hold.sweep_points()
    volts = np.array(supplies) / 1000
    assert hold.lost_at(supplies, volts, 1) is None


# Case finder

def test_rs_latch_holds_only_at_s_and_r_low(functions):
    cases = hold.hold_cases(functions["RSLATRX1"])
    print([case.label(functions["RSLATRX1"]) for case in cases])
    assert cases == [Case("RSLATRX1", "IQ", (0, 0))]
    sweeps = hold.plan_sweeps(functions["RSLATRX1"], cases)
    assert [(sweep.written, sweep.stored) for sweep in sweeps] == [(1, (1,)), (0, (0,))]


def test_asymmetric_c_element_holds_only_at_a_high_and_bp_low(functions):
    assert hold.hold_cases(functions["C2P1X1"]) == [Case("C2P1X1", "IQ", (1, 0))]


@pytest.mark.parametrize("cell, vector, forced", [("RSLATRX1", (1, 0), 1), ("RSLATRX1", (0, 1), 0),
                                                  ("RSLATRX1", (1, 1), 0), ("C2P1X1", (0, 1), 0),
                                                  ("C2X1", (1, 1), 1)])
def test_a_forced_vector_is_refused(functions, cell, vector, forced):
    with pytest.raises(HoldError, match=f"forces IQ to {forced}, so it is no hold case") as error:
        hold.hold_case(functions[cell], "IQ", vector)
    print(error.value)


def test_an_unknown_state_is_refused(functions):
    with pytest.raises(HoldError, match="nokit is no state"):
        hold.hold_case(functions["C2X1"], "nokit", (0, 1))


def test_every_inner_c_element_of_the_dual_rail_or_is_a_case(functions):
    function = functions["DRORX1"]
    cases = hold.hold_cases(function)
    sweeps = hold.plan_sweeps(function, cases)
    print(f"{len(cases)} cases in {len(sweeps)} sweeps")
    assert {case.node for case in cases} == set(function.states)
    for name in function.states:
        assert len([case for case in cases if case.node == name]) == 8
    for case in cases:
        for written in (0, 1):
            assert len([sweep for sweep in sweeps if case in sweep.cases and sweep.written == written]) == 1


# Worst case and VRED

def outcome(limit, cell="C2X1"):
    return Outcome(Case(cell, "IQ", (0, 1)), Place("sf", 125), {1: limit, 0: None})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_highest_limit_in_either_order(order):
    found = [outcome(210, "C2X1"), outcome(230, "RSLATRX1"), outcome(None, "C2P1X1")][::order]
    assert hold.worst(found).case.cell == "RSLATRX1"


def test_worst_takes_the_first_on_a_tie_and_none_when_nothing_is_lost():
    assert hold.worst([outcome(220, "C2X1"), outcome(220, "DRORX1")]).case.cell == "C2X1"
    assert hold.worst([outcome(None)]) is None


@pytest.mark.parametrize("limit, vred", [(220, 350), (250, 350), (251, 400)])
def test_vred_rounds_up_to_fifty_millivolts(limit, vred):
    assert hold.vred_mv(limit) == vred


def test_vred_corners_must_sit_at_vred():
    corners = {"tt_VRED_25C": Corner("tt_VRED_25C", "tt", 0.35, 25), "ss_VRED_m40C": Corner("ss_VRED_m40C", "ss", 0.40, -40)}
    problems = hold.check_corners(corners, 350, "sluice.toml")
    print(problems)
    assert len(problems) == 1 and "ss_VRED_m40C has vdd 0.4" in problems[0]
    del corners["ss_VRED_m40C"]
    assert hold.check_corners(corners, 350, "sluice.toml") == ["sluice.toml has no corner ss_VRED_m40C"]


# Runs that cannot be read

def sweep_of(function, vector, written):
    case = hold.hold_case(function, "IQ", vector)
    return next(sweep for sweep in hold.plan_sweeps(function, [case]) if sweep.written == written)


def test_missing_netlist_fails_with_the_cell_named(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    with pytest.raises(HoldError, match="C2X1 hold at tt_25C, walk to A=0 B=1, 1 written: .*not found") as error:
        hold.write_states(functions["C2X1"], tmp_path / "C2X1.spice", OPTIONS, [sweep], tmp_path)
    print(error.value)


def test_netlist_without_the_cell_fails(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    with pytest.raises(HoldError, match="C2X1 hold at tt_25C, walk to A=0 B=1, 1 written: .*no .subckt C2X1"):
        hold.write_states(functions["C2X1"], CASES / "no_subckt.spice", OPTIONS, [sweep], tmp_path)


def test_failed_ngspice_run_names_cell_case_and_corner(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    with pytest.raises(HoldError, match=r"C2X1 hold at sf_125C, A=0 B=1, 1 written: ngspice") as error:
        hold.run_sweep(functions["C2X1"], CASES / "characterise" / "C2X1_nomodel.spice", Place("sf", 125), OPTIONS,
                       sweep, {}, tmp_path)
    print(error.value)


def write_columns(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_run_that_prints_nothing_fails(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    what = "C2X1 hold at ss_m40C, A=0 B=1, 1 written"
    with pytest.raises(SimulationError, match=f"{what}: ngspice wrote no hold.txt"):
        hold.read_sweep(tmp_path / "hold.txt", ["v(s_z)"], sweep, what)
    (tmp_path / "hold.txt").write_text("")
    with pytest.raises(SimulationError, match=what):
        hold.read_sweep(tmp_path / "hold.txt", ["v(s_z)"], sweep, what)


def test_short_sweep_fails(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    write_columns(tmp_path / "hold.txt", [(supply / 1000, supply / 1000) for supply in hold.sweep_points()[:-1]])
    with pytest.raises(HoldError, match="holds 115 supply points"):
        hold.read_sweep(tmp_path / "hold.txt", ["v(s_z)"], sweep, "C2X1 hold")


def test_sweep_that_does_not_start_at_the_written_value_fails(functions, tmp_path):
    sweep = sweep_of(functions["C2X1"], (0, 1), 1)
    write_columns(tmp_path / "hold.txt", [(supply / 1000, 0.0) for supply in hold.sweep_points()])
    with pytest.raises(HoldError, match="IQ did not start at the written 1"):
        hold.read_sweep(tmp_path / "hold.txt", ["v(s_z)"], sweep, "C2X1 hold")


# Simulations of the drawn C2X1

def test_good_loop_holds_at_full_supply_and_both_values(functions, c2x1_extracted, tmp_path):
    function = functions["C2X1"]
    sweeps = hold.plan_sweeps(function, [hold.hold_case(function, "IQ", (0, 1))])
    starts = hold.write_states(function, c2x1_extracted, OPTIONS, sweeps, tmp_path / "walk")
    measured = [hold.run_sweep(function, c2x1_extracted, Place("tt", 25), OPTIONS, sweep, start,
                               tmp_path / f"sweep{sweep.written}") for sweep, start in zip(sweeps, starts)]
    [found] = hold.judge(sweeps, measured, Place("tt", 25))
    print(f"lost at {found.lost} mV")
    for supplies, volts in measured:
        assert supplies[0] == 1200
    assert found.limit is not None and found.limit < 300


def test_transient_agrees_with_the_sweep_about_the_limit(functions, c2x1_extracted, tmp_path):
    function = functions["C2X1"]
    case = hold.hold_case(function, "IQ", (0, 1))
    place = Place("tt", 25)
    kept, level, supply = hold.run_check(function, c2x1_extracted, place, OPTIONS, case, 1, 300, tmp_path / "above")
    print(f"300 mV: node {level:.3f} V")
    assert kept and abs(supply - 0.3) < 1e-3
    kept, level, _ = hold.run_check(function, c2x1_extracted, place, OPTIONS, case, 1, 60, tmp_path / "below")
    print(f"60 mV: node {level:.3f} V")
    assert not kept
