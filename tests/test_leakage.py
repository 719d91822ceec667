"""Leakage tests"""

import re
from pathlib import Path

import pytest

from sluice.characterise.function import load_function
from sluice.characterise.leakage import (NODESET, RELEASE_SIEMENS, leakage_deck, leakage_states, measure_leakage,
                                         probes, read_leakage, stored_node, walk_deck)
from sluice.characterise.ngspice import SimulationError, header, run_deck
from sluice.characterise.trial import check_ports, node

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
WHAT = "C2X1 leakage at tt_1p20V_25C"


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def c2x1():
    return load_function("C2X1", ROOT / "cells")


@pytest.fixture(scope="module")
def drorx1():
    return load_function("DRORX1", ROOT / "cells")


def members(groups):
    return [state for group in groups.values() for state in group]


# The deck

def test_each_state_is_set_and_then_let_go(drorx1, typical, tmp_path):
    """Each sweep sets the inputs and the stored levels of one state, and its last point has no pull."""
    netlist = tmp_path / "DRORX1.spice"
    netlist.write_text(".subckt DRORX1 A0 A1 B0 B1 Z0 Z1 VDD VSS\n.ends\n")
    states = members(leakage_states(drorx1))
    text = leakage_deck(drorx1, netlist, typical, "", states)
    blocks = text.split(".control")[1].split("destroy all")[:-1]
    print(f"DRORX1: {len(states)} states, {len(blocks)} sweeps")
    assert len(blocks) == len(states)
    for state, block in zip(states, blocks):
        levels = drorx1.levels(state)
        altered = dict(re.findall(r"^alter (\S+) = (\S+)$", block, re.M))
        assert altered == {f"v{node(pin)}": f"{levels[pin] * 1.2:g}" for pin in drorx1.inputs} | \
            {f"vlevel_{node(name)}": f"{level * 1.2:g}" for name, level in zip(drorx1.states, state.stored)}
        assert f"dc vrelease 0 {len(RELEASE_SIEMENS) - 1} 1" in block
    for name in drorx1.states:
        pull = rf"^bpull_{name} xdut\.{name} 0 i = pwl\(v\(release\), 0, 1, .*, {len(RELEASE_SIEMENS) - 1}, 0\) "
        assert re.search(pull, text, re.M)


# Made-up output

def release_file(function, path, vdd, change=None):
    """A wave file in which every state sits at its levels with 0.1 nA from VDD once let go; change(probe,
    state) may give another value for one probe of one state."""
    names = probes(function)
    lines = []
    for state in members(leakage_states(function)):
        levels = function.levels(state)
        expected = {"i(vvdd)": -1e-10} | {f"v({node(pin)})": levels[pin] * vdd for pin in function.outputs}
        expected |= {f"v({stored_node(function, name)})": level * vdd
                     for name, level in zip(function.states, state.stored)}
        for at in range(len(RELEASE_SIEMENS)):
            row = [float(at)]
            for name in names:
                value = change(name, state) if change else None
                row.append(expected[name] if value is None else value)
            lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_made_up_output_gives_the_power_of_each_condition(c2x1, typical, tmp_path):
    groups = leakage_states(c2x1)
    watts = read_leakage(c2x1, groups, release_file(c2x1, tmp_path / "leakage.txt", 1.2), typical, WHAT)
    print({when: f"{value * 1e12:.1f} pW" for when, value in watts.items()})
    assert set(watts) == set(groups)
    assert all(value == pytest.approx(1.2e-10) for value in watts.values())


@pytest.mark.parametrize("volts, fails", [(0.11, False), (0.13, True)])
def test_state_must_hold_within_a_tenth_of_the_supply(c2x1, typical, tmp_path, volts, fails):
    groups = leakage_states(c2x1)
    target = members(groups)[-1]
    shifted = release_file(c2x1, tmp_path / "leakage.txt", 1.2, lambda name, state: abs(
        c2x1.levels(state)["Z"] * 1.2 - volts) if name == "v(z)" and state == target else None)
    if fails:
        with pytest.raises(SimulationError) as error:
            read_leakage(c2x1, groups, shifted, typical, WHAT)
        print(error.value)
        assert str(error.value).startswith(f"{WHAT}: state {c2x1.when(target)} is not held: IQ (Z) is at")
    else:
        read_leakage(c2x1, groups, shifted, typical, WHAT)


def test_stored_node_off_its_rail_fails_with_the_state(drorx1, typical, tmp_path):
    """Both outputs right, one minterm C-element lost: only the stored node tells."""
    groups = leakage_states(drorx1)
    target = next(state for state in members(groups) if state.stored[0] == 1)
    lost = release_file(drorx1, tmp_path / "leakage.txt", 1.2,
                        lambda name, state: 0.0 if name == "v(xdut.m00)" and state == target else None)
    with pytest.raises(SimulationError) as error:
        read_leakage(drorx1, groups, lost, typical, "DRORX1 leakage at tt_1p20V_25C")
    print(error.value)
    assert str(error.value) == (f"DRORX1 leakage at tt_1p20V_25C: state {drorx1.when(target)} is not held: "
                                "m00 (m00) is at 0.000 V, not 1")


def test_output_off_its_rail_fails(drorx1, typical, tmp_path):
    groups = leakage_states(drorx1)
    target = members(groups)[3]
    level = drorx1.levels(target)["Z1"]
    lost = release_file(drorx1, tmp_path / "leakage.txt", 1.2,
                        lambda name, state: 0.6 if name == "v(z1)" and state == target else None)
    with pytest.raises(SimulationError) as error:
        read_leakage(drorx1, groups, lost, typical, "DRORX1 leakage at tt_1p20V_25C")
    print(error.value)
    assert f"state {drorx1.when(target)} does not hold Z1 at {level} (0.600 V)" in str(error.value)


def test_current_that_is_not_positive_fails(c2x1, typical, tmp_path):
    groups = leakage_states(c2x1)
    target = members(groups)[2]
    reversed_ = release_file(c2x1, tmp_path / "leakage.txt", 1.2,
                             lambda name, state: 1e-10 if name == "i(vvdd)" and state == target else None)
    with pytest.raises(SimulationError) as error:
        read_leakage(c2x1, groups, reversed_, typical, WHAT)
    print(error.value)
    assert str(error.value) == f"{WHAT}: state {c2x1.when(target)} draws -1e-10 A from VDD"


# Missing and garbled output

def test_output_that_stops_early_fails_at_the_first_state_it_misses(c2x1, typical, tmp_path):
    groups = leakage_states(c2x1)
    path = release_file(c2x1, tmp_path / "leakage.txt", 1.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3 * len(RELEASE_SIEMENS) - 1]) + "\n")
    with pytest.raises(SimulationError) as error:
        read_leakage(c2x1, groups, path, typical, WHAT)
    print(error.value)
    assert str(error.value) == f"{WHAT}: ngspice wrote no operating point for state {c2x1.when(members(groups)[2])}"


def test_missing_or_garbled_output_fails(c2x1, typical, tmp_path):
    groups = leakage_states(c2x1)
    with pytest.raises(SimulationError) as error:
        read_leakage(c2x1, groups, tmp_path / "leakage.txt", typical, WHAT)
    print(error.value)
    assert str(error.value) == f"{WHAT}: ngspice wrote no leakage.txt"

    path = release_file(c2x1, tmp_path / "leakage.txt", 1.2)
    lines = path.read_text().splitlines()
    for garbled in ("7.0e+00 -1.0e-10 nan", "7.0e+00 -1.0e-10", "7.0e+00 -1.0e-1O 1.2"):
        path.write_text("\n".join(lines[:7] + [garbled] + lines[8:]) + "\n")
        with pytest.raises(SimulationError) as error:
            read_leakage(c2x1, groups, path, typical, WHAT)
        print(error.value)
        assert str(error.value).startswith(f"{WHAT}: {path}")


# Against ngspice

def test_leakage_of_each_condition(c2x1, c2x1_extracted, setup, typical, tmp_path):
    watts = measure_leakage(c2x1, c2x1_extracted, typical, setup.options, tmp_path)
    print({when: f"{value * 1e12:.1f} pW" for when, value in watts.items()})
    assert set(watts) == {c2x1.when(state) for state in c2x1.stable_states()}
    assert all(10e-12 < value < 10e-9 for value in watts.values())


def test_state_that_the_cell_cannot_hold_fails(c2x1_extracted, setup, typical, tmp_path):
    """A statetable in which A and B high hold Z low: let go, the cell drives Z high."""
    wrong = load_function("C2X1", CASES / "unheld")
    with pytest.raises(SimulationError) as error:
        measure_leakage(wrong, c2x1_extracted, typical, setup.options, tmp_path)
    print(error.value)
    assert str(error.value).startswith("C2X1 leakage at tt_1p20V_25C: state A&B&!Z is not held: IQ (Z) is at 1.")


def test_state_net_that_the_netlist_lacks_fails(c2x1_extracted, setup, typical, tmp_path):
    misnamed = load_function("C2X1", CASES / "misnamed")
    with pytest.raises(SimulationError) as error:
        measure_leakage(misnamed, c2x1_extracted, typical, setup.options, tmp_path)
    print(error.value)
    assert str(error.value).startswith("C2X1 leakage at tt_1p20V_25C: ngspice found a singular matrix at xdut.iq")


CURRENT = re.compile(r"^-i\(vvdd\)\s*=\s*(\S+)", re.M)

# Both runs solve the same circuit to the [spice] tolerances from nearby starts; at 1.2 V and 25 C they
# land within 1e-6 of each other, never more than one unit in the sixth digit that the Liberty prints
AGREE = 1e-6


def test_leakage_agrees_with_an_operating_point_of_each_state_alone(c2x1, c2x1_extracted, setup, typical, tmp_path):
    """One copy of the cell, its inputs at the state's levels, every node set where a transient walk left it."""
    groups = leakage_states(c2x1)
    released = measure_leakage(c2x1, c2x1_extracted, typical, setup.options, tmp_path / "released")
    paths, _ = c2x1.explore()
    for index, (when, [state]) in enumerate(groups.items()):
        folder = tmp_path / f"alone{index}"
        run_deck(walk_deck(c2x1, c2x1_extracted, typical, setup.options, [(state, paths[state])]), folder, "walk",
                 f"C2X1 walk to {when}")
        levels = c2x1.levels(state)
        lines = [f"* C2X1 {when} alone", *header(typical, setup.options), f'.include "{c2x1_extracted}"',
                 f"xdut {' '.join(node(port) for port in check_ports(c2x1, c2x1_extracted))} C2X1",
                 f"vvdd vdd 0 {typical.vdd:g}", "vvss vss 0 0",
                 *(f"v{node(pin)} {node(pin)} 0 {levels[pin] * typical.vdd:g}" for pin in c2x1.inputs)]
        for line in (folder / "state0.ic").read_text().splitlines():
            if match := NODESET.match(line.strip()):
                lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
        lines += [".control", "set numdgt=12", "op", "print -i(vvdd)", "quit", ".endc", ".end"]
        log = run_deck("\n".join(lines) + "\n", folder, "op", f"C2X1 {when} alone")
        alone = float(CURRENT.search(log).group(1)) * typical.vdd

        print(f"{when}: released {released[when] * 1e12:.9g} pW, alone {alone * 1e12:.9g} pW, "
              f"apart by {abs(released[when] / alone - 1):.2g}")
        assert released[when] == pytest.approx(alone, rel=AGREE)
