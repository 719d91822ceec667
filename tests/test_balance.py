"""Rail balance study tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from sluice import kit
from sluice.characterise.ngspice import header, run_deck
from sluice.study import balance
from sluice.study.balance import BalanceError, Code, Figure, Result, Run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "balance"


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def drorx1():
    return balance.load_cell("DRORX1", ROOT / "cells")


@pytest.fixture(scope="module")
def schematic(netlists):
    return netlists("DRORX1")


def run_of(cell, values, last):
    return Run(Code(tuple(values), tuple(cell.inputs)), last)


# Spread and worst code

@pytest.mark.parametrize("high, missed", [(104.9, False), (105.1, True)])
def test_data_spread_just_inside_and_past_five_percent(high, missed):
    values = {"a": high, "b": 200 - high, "c": 100.0, "d": 100.0}
    figure = Figure("data:Z_rise:B_last", "data", values, balance.LIMIT)
    print(f"values {values}: spread {figure.spread * 100:.2f}%")
    assert figure.missed is missed


@pytest.mark.parametrize("share, missed", [(0.049, False), (0.051, True)])
def test_alarm_spread_just_inside_and_past_five_percent(share, missed):
    values = {"A=alarm B=0": 100.0 * (1 + share / 2), "A=alarm B=1": 100.0 * (1 - share / 2)}
    figure = Figure("alarm_A:energy:B_last", "alarm", values, balance.LIMIT)
    print(f"values {values}: spread {figure.spread * 100:.2f}%")
    assert figure.missed is missed


@pytest.mark.parametrize("order", [("low", "high", "middle"), ("middle", "high", "low"), ("high", "low", "middle")])
def test_worst_code_is_farthest_from_mean_in_any_order(order):
    given = {"low": 96.0, "middle": 100.0, "high": 106.0}
    values = {name: given[name] for name in order}
    assert balance.worst(values) == "high"
    flipped = {name: 200 - given[name] for name in order}
    assert balance.worst(flipped) == "high"


def test_figures_pick_the_worst_data_code_in_both_orders(drorx1):
    """The same return delays handed over in two orders name the same worst code."""
    falls = {("0", "0"): 400.0, ("0", "1"): 430.0, ("1", "0"): 401.0, ("1", "1"): 402.0}
    results = []
    for code in balance.codes(drorx1):
        for last in drorx1.inputs:
            result = Result(Run(code, last), cell_fj=70.0, driver_fj=70.0)
            rails = ["Z0"] if code.values == ("0", "0") else ["Z1"] if code.is_data else ["Z0", "Z1"]
            for rail in rails:
                fall = falls.get(code.values, 300.0)
                result.delays |= {f"{rail}_rise": (250e-12, "B0"), f"{rail}_fall": (fall * 1e-12, "B0")}
            results.append(result)
    for order in (results, list(reversed(results))):
        found = {figure.key: figure for figure in balance.figures(drorx1, order, balance.LIMIT)}
        assert found["data:Z_fall:B_last"].worst == "A=0 B=1"
        assert found["data:Z_fall:B_last"].missed
        assert not found["data:Z_rise:B_last"].missed


def test_spread_of_one_value_fails():
    with pytest.raises(BalanceError, match="two values"):
        balance.spread({"a": 1.0}, "data")


# Codes and cycles

def test_codes_and_cycles_of_drorx1(drorx1):
    assert len(balance.codes(drorx1)) == 9
    assert len(balance.runs(drorx1)) == 18
    steps = balance.events(drorx1, run_of(drorx1, ("1", "alarm"), "A"))
    assert steps[1] == {"A0": False, "A1": False, "B0": True, "B1": True}
    assert steps[2] == {"A0": False, "A1": True, "B0": True, "B1": True}
    assert steps[3] == {"A0": False, "A1": True, "B0": False, "B1": False}


def test_function_gives_the_moving_rail(drorx1):
    steps = balance.events(drorx1, run_of(drorx1, ("1", "0"), "B"))
    expected = balance.expected_outputs(drorx1, steps)
    assert [levels["Z1"] for levels in expected] == [False, False, True, True, False]
    assert not any(levels["Z0"] for levels in expected)


def synthetic_columns(drorx1, run, vdd, stuck=None):
    """Ideal waveforms: every rail steps 100 ps after the event that moves it."""
    time_s = np.linspace(0, balance.stop_time(), 4501)
    steps = balance.events(drorx1, run)
    expected = balance.expected_outputs(drorx1, steps)
    bounds = [0.0, *balance.event_times()]
    columns = {"time": time_s}
    for pin in drorx1.input_pins:
        levels = [step[pin] for step in steps]
        columns[pin] = np.select([time_s >= at + 20e-12 for at in reversed(bounds[1:])],
                                 [vdd * levels[index] for index in range(4, 0, -1)], vdd * levels[0])
    for pin in drorx1.output_pins:
        levels = [step[pin] for step in expected]
        if pin == stuck:
            levels = [False] * 5
        columns[pin] = np.select([time_s >= at + 120e-12 for at in reversed(bounds[1:])],
                                 [vdd * levels[index] for index in range(4, 0, -1)], vdd * levels[0])
    columns["i(Vcell)"] = np.full_like(time_s, -1e-6)
    columns["i(Vdrive)"] = np.full_like(time_s, -2e-6)
    return columns


def test_ideal_waveforms_give_their_delay_and_energy(drorx1):
    run = run_of(drorx1, ("0", "0"), "B")
    result = balance.measure(drorx1, run, synthetic_columns(drorx1, run, 1.2), 1.2, "ideal")
    rise, cause = result.delays["Z0_rise"]
    assert cause == "B0"
    assert rise == pytest.approx(100e-12, abs=2e-12)
    assert result.cell_fj == pytest.approx(1e-6 * balance.stop_time() * 1.2 * 1e15, rel=1e-3)
    assert result.driver_fj == pytest.approx(2 * result.cell_fj, rel=1e-3)


def test_output_that_never_moves_fails_with_cell_and_code(drorx1):
    run = run_of(drorx1, ("1", "1"), "A")
    with pytest.raises(BalanceError, match=r"DRORX1 A=1 B=1, A last: Z1 should rise"):
        balance.measure(drorx1, run, synthetic_columns(drorx1, run, 1.2, stuck="Z1"), 1.2,
                        f"DRORX1 {run.label}")


# Pending rows

def missed_figure():
    return Figure("data:Z_fall:A_last", "data", {"A=0 B=0": 100.0, "A=0 B=1": 112.0,
                                                   "A=1 B=0": 100.0, "A=1 B=1": 100.0}, balance.LIMIT)


def met_figure():
    return Figure("data:Z_rise:A_last", "data", {"A=0 B=0": 100.0, "A=0 B=1": 101.0,
                                                   "A=1 B=0": 100.0, "A=1 B=1": 100.0}, balance.LIMIT)


def test_miss_with_its_row_passes():
    rows = {"balance:DRORX1:data:Z_fall:A_last": "spread 8.7% over the 5% limit"}
    assert balance.check_pending("DRORX1", [missed_figure(), met_figure()], rows) == []


def test_miss_without_a_row_fails():
    problems = balance.check_pending("DRORX1", [missed_figure(), met_figure()], {})
    print(problems)
    assert len(problems) == 1 and "has no row" in problems[0] and "8.7%" in problems[0]


def test_row_without_a_miss_fails():
    rows = {"balance:DRORX1:data:Z_fall:A_last": "spread 8.7%", "balance:DRORX1:data:Z_rise:A_last": "spread 1.0%"}
    problems = balance.check_pending("DRORX1", [missed_figure(), met_figure()], rows)
    print(problems)
    assert len(problems) == 1 and "meets its limit" in problems[0]


def test_row_that_quotes_another_figure_fails():
    rows = {"balance:DRORX1:data:Z_fall:A_last": "spread 7.9%"}
    problems = balance.check_pending("DRORX1", [missed_figure()], rows)
    assert len(problems) == 1 and "8.7%" in problems[0]


def test_rows_of_other_cells_and_checks_are_left_alone():
    rows = {"balance:C2X1:data:Z_fall:A_last": "spread 9.0%", "study:hold": "not written yet"}
    assert balance.check_pending("DRORX1", [met_figure()], rows) == []


def test_pending_file_garbled_or_missing_fails(tmp_path):
    garbled = tmp_path / "pending"
    garbled.write_text("cell:C3X1   not drawn yet\nbalance:DRORX1:data:Z_fall:A_last\n")
    with pytest.raises(BalanceError, match="line 2"):
        balance.read_pending(garbled)
    with pytest.raises(BalanceError, match="not found"):
        balance.read_pending(tmp_path / "absent")


# Mirror groups

def test_wiring_sums_every_capacitor_on_a_net(drorx1, tmp_path):
    netlist = tmp_path / "DRORX1.spice"
    nets = [net for group in drorx1.mirrors.values() for net in group]
    lines = [".subckt DRORX1 A0 A1 B0 B1 Z0 Z1 VDD VSS",
             *(f"X{index} {net} {net} VSS VSS sg13_lv_nmos w=1u l=0.13u" for index, net in enumerate(nets)),
             "Cw0 m00 VSS 1.5f", "Cw1 m00 m01 2e-15", "Cw2 A1 VDD 0.25fF", ".ends"]
    netlist.write_text("\n".join(lines) + "\n")
    found = balance.wiring(drorx1, netlist)
    assert found["m00"] == pytest.approx(3.5e-15)
    assert found["m01"] == pytest.approx(2e-15)
    assert found["A1"] == pytest.approx(0.25e-15)
    assert found["m11"] == 0.0


def test_missing_mirror_net_fails_with_cell_and_net(drorx1, tmp_path):
    netlist = tmp_path / "DRORX1.spice"
    netlist.write_text(".subckt DRORX1 A0 A1 B0 B1 Z0 Z1 VDD VSS\nCw0 m00 VSS 1f\n.ends\n")
    with pytest.raises(BalanceError, match=r"DRORX1: mirror net m01 \(minterms\)"):
        balance.wiring(drorx1, netlist)


def test_garbled_capacitor_fails_with_its_line(drorx1, tmp_path):
    netlist = tmp_path / "DRORX1.spice"
    netlist.write_text(".subckt DRORX1 A0 A1 B0 B1 Z0 Z1 VDD VSS\nCw0 m00 VSS lots\n.ends\n")
    with pytest.raises(BalanceError, match="line 2"):
        balance.wiring(drorx1, netlist)


# Broken inputs

def test_missing_netlist_fails_with_cell(setup, typical, tmp_path):
    with pytest.raises(BalanceError, match="DRORX1: netlist .* not found"):
        balance.study("DRORX1", tmp_path / "absent.spice", typical, setup.options, tmp_path, 1, balance.LIMIT,
                      ROOT / "cells")


def test_netlist_without_the_cell_fails(setup, typical, tmp_path):
    netlist = tmp_path / "DRORX1.spice"
    netlist.write_text("* nothing here\n.subckt OTHER A Z\n.ends\n")
    with pytest.raises(BalanceError, match="DRORX1.*no .subckt DRORX1"):
        balance.study("DRORX1", netlist, typical, setup.options, tmp_path, 1, balance.LIMIT, ROOT / "cells")


def test_ngspice_failure_names_cell_and_code(drorx1, typical, setup, tmp_path):
    netlist = tmp_path / "DRORX1.spice"
    netlist.write_text(".subckt DRORX1 A0 A1 B0 B1 Z0 Z1 VDD VSS\nX0 Z0 A0 VSS VSS no_such_model w=1u l=1u\n.ends\n")
    with pytest.raises(BalanceError, match=r"DRORX1 A=0 B=1, B last: ngspice"):
        balance.simulate(drorx1, run_of(drorx1, ("0", "1"), "B"), netlist, typical, setup.options, tmp_path)


def test_run_that_writes_nothing_names_cell_and_code(drorx1, typical, setup, tmp_path, monkeypatch, schematic):
    monkeypatch.setattr(balance, "run_deck", lambda text, folder, stem, what: "")
    with pytest.raises(BalanceError, match=r"DRORX1 A=alarm B=0, A last: ngspice wrote no cycle.txt"):
        balance.simulate(drorx1, run_of(drorx1, ("alarm", "0"), "A"), schematic, typical, setup.options, tmp_path)


def test_function_file_without_pairs_fails(tmp_path):
    folder = tmp_path / "cells" / "DRORX1"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "DRORX1" / "function.py").read_text()
    (folder / "function.py").write_text(text[:text.index("# Dual-rail pairs")])
    with pytest.raises(BalanceError, match=r"DRORX1: its function file gives no dual-rail pairs \('rails'\)"):
        balance.load_cell("DRORX1", tmp_path / "cells")


# Second simulation and hand calculation

def test_delay_against_a_deck_of_its_own(drorx1, typical, setup, schematic, tmp_path):
    """Z0 rise after B0 for A=0 B=0 with B last, from the study and from a .meas deck."""
    run = run_of(drorx1, ("0", "0"), "B")
    result = balance.simulate(drorx1, run, schematic, typical, setup.options, tmp_path / "study")
    study_ps = result.delays["Z0_rise"][0] * 1e12

    lines = (CASES / "delay_A0_B0.sp").read_text().splitlines()
    stdcell = kit.kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    body = "\n".join(lines[1:]).replace("@STDCELL@", str(stdcell)).replace("@NETLIST@", str(Path(schematic).resolve()))
    log = run_deck("\n".join([lines[0], *header(typical, setup.options), body]) + "\n", tmp_path / "deck", "delay",
                   "delay deck")
    deck_ps = float(re.search(r"^rise\s*=\s*(\S+)", log, re.M).group(1)) * 1e12
    print(f"Z0 rise after B0: study {study_ps:.2f} ps, deck {deck_ps:.2f} ps")
    assert study_ps == pytest.approx(deck_ps, rel=0.02)


# Kit figures for the hand calculation: the kit Liberty's input capacitance of sg13g2_inv_1 and
# sg13g2_inv_2, the oxide thickness, overlap length and zero-bias junction capacitances of
# sg13_lv_nmos and sg13_lv_pmos in the kit's model parameters (pre-layout), in fF and um
INV1_INPUT = 2.867
INV2_INPUT = 5.675
GATE_PER_UM = INV1_INPUT / (0.74 + 1.12)
OXIDE = 3.9 * 8.854e-3
OVERLAP = {"n": OXIDE / 2.2404e-3 * (2.9423e-2 - 0.9e-2), "p": OXIDE / 1.9704e-3 * (2.5254e-2 - 0.885e-2)}
JUNCTION = {"n": (0.97636, 0.025279, 0.030), "p": (0.86306, 0.031915, 0.027474)}
DIFFUSION_LENGTH = 0.34


def drain(kind, width, area=None, perimeter=None):
    """Junction of one drain, and its gate overlap counted twice because the gate moves against it."""
    area = width * DIFFUSION_LENGTH if area is None else area
    perimeter = 2 * (width + DIFFUSION_LENGTH) if perimeter is None else perimeter
    bottom, side, gate_edge = JUNCTION[kind]
    return bottom * area + side * perimeter + gate_edge * width + 2 * OVERLAP[kind] * width


def hand_energy_fj(vdd):
    """C V^2 of the nets that swing fully when A0 and B0 rise and return: two driven rails, m00 and Z0."""
    middle = drain("n", 0.74, 0.2516, 2.16) + drain("p", 1.12, 0.3808, 2.92) + INV2_INPUT
    rail = drain("n", 1.48, 0.2812, 2.24) + drain("p", 2.24, 0.4256, 3.0) + 3 * (2 * 0.5 + 2 * 0.8) * GATE_PER_UM
    inverted = 2 * drain("n", 0.5) + 2 * drain("p", 0.8) + (0.74 + 1.12) * GATE_PER_UM
    minterm = drain("n", 0.74) + drain("p", 1.12) + (0.5 + 0.8 + 0.55 + 1.0) * GATE_PER_UM
    nor = 5 * drain("n", 0.55) + drain("p", 1.0) + (0.74 + 1.12) * GATE_PER_UM
    output = drain("n", 0.74) + drain("p", 1.12) + balance.LOADS_PER_RAIL * INV1_INPUT
    farads = 2 * (middle + rail) + inverted + minterm + nor + output
    return farads * vdd * vdd


def test_summed_energy_against_c_v_squared(drorx1, typical, setup, schematic, tmp_path):
    """The schematic has no wiring, and the hand sum leaves out partial swings and crossing current."""
    run = run_of(drorx1, ("0", "0"), "B")
    result = balance.simulate(drorx1, run, schematic, typical, setup.options, tmp_path)
    hand = hand_energy_fj(typical.vdd)
    print(f"A=0 B=0, B last: cell {result.cell_fj:.1f} fJ + drivers {result.driver_fj:.1f} fJ = "
          f"{result.energy_fj:.1f} fJ, hand {hand:.1f} fJ")
    assert abs(result.energy_fj - hand) / result.energy_fj <= 0.30
