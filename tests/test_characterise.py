"""Characteriser tests"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sluice.characterise.function import load_function
from sluice.characterise.liberty import read_library, values_of
from sluice.characterise.ngspice import Clock, SimulationError, header, read_columns, run_deck
from sluice.characterise.setup import SetupError, corner_of, corners_of, read_setup
from sluice.characterise.sidestates import read_sidestates
from sluice.characterise.tables import POINTS, plan, return_points
from sluice.characterise.trial import (LOADS_PF, SLEWS_NS, MeasureError, Sweep, charge, measure_window, pwl,
                                       run_sweep, sweep_deck, timeline)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = ROOT / "lib" / "sluice_tt_1p20V_25C.lib"

A_RISE = Sweep("C2X1", "A", ((0, 0), (0, 1), (1, 1)), "A rise from A=0 B=1", "A->Z rise")
A_FALL = Sweep("C2X1", "A", ((1, 1), (1, 0), (0, 0)), "A fall from A=1 B=0", "A->Z fall")


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def c2x1():
    return load_function("C2X1", ROOT / "cells")


def point(slew_index, load_index):
    return SLEWS_NS[slew_index] * 1e-9, LOADS_PF[load_index] * 1e-12


# Convergence

def test_half_step_moves_delay_by_less_than_half_a_picosecond(c2x1, c2x1_extracted, setup, typical, tmp_path):
    """At the point where halving the step moved C2X1 most over its whole table."""
    where = point(2, 4)
    delays = []
    for scale in (1.0, 0.5):
        result = run_sweep(c2x1, A_FALL, c2x1_extracted, typical, setup.options, [where], tmp_path / f"step{scale}",
                           step_scale=scale)[0]
        delays.append(result.forward.delays["Z"])
    print(f"A->Z fall at slew {where[0] * 1e9} ns, load {where[1] * 1e12} pF: "
          f"{delays[0] * 1e12:.3f} ps, {delays[1] * 1e12:.3f} ps at half the step")
    assert abs(delays[0] - delays[1]) < 0.5e-12


# Return windows

def port_netlist(function, folder):
    """A netlist that gives the cell's ports and nothing else, enough to write a deck."""
    path = Path(folder) / f"{function.name}.spice"
    ports = " ".join([*function.inputs, *function.outputs, "VDD", "VSS"])
    path.write_text(f".subckt {function.name} {ports}\n.ends\n")
    return path


@pytest.mark.parametrize("cell", ["C2X1", "C2P1X1", "RSLATRX1", "DRORX1"])
def test_return_window_runs_only_where_the_tables_read_it(cell, setup, typical, tmp_path):
    """A sweep whose return edge serves an arc runs it at every point; any other stops soon after the
    forward window except at the lightest load, where the input charge of both edges is taken."""
    function = load_function(cell, ROOT / "cells")
    netlist = port_netlist(function, tmp_path)
    chosen = read_sidestates(function, ROOT / "cells" / cell / "sidestates.json")[typical.name][1]
    for entry in plan(function, chosen):
        text, _ = sweep_deck(function, entry.sweep, netlist, typical, setup.options, POINTS,
                             returns=return_points(entry))
        runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
        assert len(runs) == len(POINTS)
        whole = []
        for (slew, load), run in zip(POINTS, runs):
            shape = timeline(entry.sweep, function.inputs, slew, load)
            stop, step = float(run[2]), float(run[4])
            if entry.back or load == LOADS_PF[0] * 1e-12:
                assert stop == pytest.approx(shape.end, rel=1e-6)
                whole.append(f"{load * 1e12:g}")
                continue

            # Past the forward window's end, either by two steps or at a corner of the return ramp
            moved = function.inputs.index(entry.sweep.pin)
            corners = pwl(entry.sweep.before[moved], shape.edges[entry.sweep.pin], typical.vdd)
            assert corners in text
            assert shape.forward[1] < stop < shape.end
            assert run[2] in corners.split()[0::2] or stop == pytest.approx(shape.forward[1] + 2 * step, rel=1e-5)
        print(f"{cell} {entry.sweep.label}, return edge serves {[arc.name for arc in entry.back]}: "
              f"whole runs at loads {sorted(set(whole), key=float)} pF")
        assert len(whole) == (len(POINTS) if entry.back else len(SLEWS_NS))


# Hand calculations

def output_stage_delay_per_farad(corner, options, folder):
    """Seconds per farad of load from the output devices' currents: the integral of dV / I over half the swing."""
    deck = (CASES / "output_stage.sp").read_text().splitlines()
    text = "\n".join([deck[0], *header(corner, options), *deck[1:]]) + "\n"
    run_deck(text, folder, "output_stage", "output stage")
    slopes = {}
    for device, half in (("nmos", (0.5, 1.0)), ("pmos", (0.0, 0.5))):
        data = read_columns(Path(folder) / f"{device}.txt", ["i"], device)
        volts, amperes = data["time"], np.abs(data["i"])
        inside = (volts >= half[0] * corner.vdd - 1e-9) & (volts <= half[1] * corner.vdd + 1e-9)
        slopes[device] = float(np.trapezoid(1 / amperes[inside], volts[inside]))
    return slopes


def test_delay_per_load_matches_the_output_stage(setup, typical, tmp_path):
    """The table's delay per farad at a fast input against C dV / I of the output devices."""
    hand = output_stage_delay_per_farad(typical, setup.options, tmp_path)
    pin = read_library(TYPICAL).first("cell", "C2X1").first("pin", "Z")
    timing = next(group for group in pin.all("timing") if group.attributes["related_pin"] == "A")
    load = np.array(LOADS_PF) * 1e-12
    for kind, device in (("cell_fall", "nmos"), ("cell_rise", "pmos")):
        values = values_of(timing.first(kind))[0] * 1e-9
        table = (values[-1] - values[-2]) / (load[-1] - load[-2])
        print(f"{kind}: table {table * 1e-3:.4g} ns/pF, hand {hand[device] * 1e-3:.4g} ns/pF from the {device}")
        assert abs(table / hand[device] - 1) < 0.1
    assert hand["pmos"] / hand["nmos"] > 1.2


def test_rising_output_draws_the_load_energy(c2x1, c2x1_extracted, setup, typical, tmp_path):
    """At the heaviest load the supply gives C V squared on a rise and next to nothing on a fall."""
    where = point(0, 4)
    swing = where[1] * typical.vdd ** 2
    rise = run_sweep(c2x1, A_RISE, c2x1_extracted, typical, setup.options, [where], tmp_path / "rise")[0].forward
    fall = run_sweep(c2x1, A_FALL, c2x1_extracted, typical, setup.options, [where], tmp_path / "fall")[0].forward
    print(f"C V squared {swing * 1e15:.1f} fJ; the supply gives {rise.energy * 1e15:.1f} fJ on the rise, "
          f"{fall.energy * 1e15:.2f} fJ on the fall")
    assert abs(rise.energy / swing - 1) < 0.05
    assert abs(fall.energy) < 0.05 * swing

    # The table holds what is left after the load's share
    pin = read_library(TYPICAL).first("cell", "C2X1").first("pin", "Z")
    power = next(group for group in pin.all("internal_power") if group.attributes["related_pin"] == "A")
    table = values_of(power.first("rise_power"))[0, 4] * 1e-12
    print(f"rise_power at that point {table * 1e15:.2f} fJ, measured here {(rise.energy - swing) * 1e15:.2f} fJ")
    assert abs(rise.energy - swing - table) < 0.1 * table


# Failures

def test_output_that_never_switches_fails_with_cell_arc_and_point(c2x1, setup, typical, tmp_path):
    with pytest.raises(MeasureError) as error:
        run_sweep(c2x1, A_RISE, CASES / "C2X1_stuck.spice", typical, setup.options, [point(1, 1)], tmp_path)
    message = str(error.value)
    print(message)
    assert message.startswith("C2X1 A rise from A=0 B=1") and "arc A->Z rise" in message
    assert "point slew 0.174 ns load 0.0234 pF" in message


def test_ngspice_failure_names_cell_arc_and_point(c2x1, setup, typical, tmp_path):
    with pytest.raises(SimulationError) as error:
        run_sweep(c2x1, A_RISE, CASES / "C2X1_nomodel.spice", typical, setup.options, [point(1, 1)], tmp_path)
    message = str(error.value)
    print(message)
    assert message.startswith("C2X1 A rise from A=0 B=1 (A->Z rise)") and "point slew 0.174 ns" in message
    assert "ngspice" in message


def test_failure_inside_a_sweep_names_the_point_it_reached(c2x1, setup, typical, tmp_path, monkeypatch):
    """ngspice writes the first point and then stops: the error names the second."""
    import sluice.characterise.trial as trial

    def stopping(text, folder, stem, what):
        if stem == "walk":
            (folder / "side.ic").write_text("")
        else:
            (folder / "point0.txt").write_text("0 0\n")
            raise SimulationError(f"{what}: ngspice exited with 1")
        return ""

    monkeypatch.setattr(trial, "run_deck", stopping)
    with pytest.raises(SimulationError) as error:
        run_sweep(c2x1, A_RISE, CASES / "C2X1_stuck.spice", typical, setup.options, [point(1, 1), point(1, 2)], tmp_path)
    print(error.value)
    assert str(error.value).startswith("C2X1 A rise from A=0 B=1 (A->Z rise) at tt_1p20V_25C, "
                                       "point slew 0.174 ns load 0.0648 pF: ngspice exited with 1")


def test_netlist_without_a_port_fails(c2x1, setup, typical, tmp_path):
    with pytest.raises(SimulationError) as error:
        run_sweep(c2x1, A_RISE, CASES / "C2X1_noport.spice", typical, setup.options, [point(1, 1)], tmp_path)
    print(error.value)
    assert "C2X1" in str(error.value) and "has no port Z" in str(error.value)


def test_missing_netlist_fails(c2x1, setup, typical, tmp_path):
    with pytest.raises(SimulationError) as error:
        run_sweep(c2x1, A_RISE, tmp_path / "absent.spice", typical, setup.options, [point(1, 1)], tmp_path)
    assert "C2X1" in str(error.value) and "not found" in str(error.value)


def test_unreadable_wave_file_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("0 0 0\n1e-12 0.1 nan\n")
    with pytest.raises(SimulationError) as error:
        read_columns(path, ["v(a)", "v(z)"], "C2X1 test point")
    assert "C2X1 test point" in str(error.value)
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "absent.txt", ["v(a)"], "C2X1 test point")


# Cost

def test_clock_sums_each_job_under_its_corner_and_cell():
    clock = Clock()
    for corner, cell in (("tt", "C2X1"), ("tt", "DRORX1"), ("ss", "DRORX1")):
        assert clock.timed(lambda: cell, f"{corner} {cell}", (corner, cell)) == cell
    print({tag: f"{seconds:.2g} s" for tag, seconds in clock.tagged.items()})
    assert clock.jobs == 3 and set(clock.tagged) == {"tt", "ss", "C2X1", "DRORX1"}
    assert clock.tagged["tt"] + clock.tagged["ss"] == pytest.approx(clock.seconds)
    assert clock.tagged["C2X1"] + clock.tagged["DRORX1"] == pytest.approx(clock.seconds)


# Configuration

def test_configuration_problems_fail(tmp_path):
    with pytest.raises(SetupError) as error:
        read_setup(tmp_path / "absent.toml")
    assert "not found" in str(error.value)

    config = tmp_path / "nooptions.toml"
    config.write_text('[library]\ncells = ["C2X1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SetupError) as error:
        read_setup(config)
    assert "[spice] options" in str(error.value)

    config.write_text('[spice]\noptions = "reltol=1e-4"\n[library]\ncells = ["C2X1"]\n'
                      '[[corner]]\nname = "nokit"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SetupError) as error:
        read_setup(config)
    assert "process xx" in str(error.value)


def test_unknown_corner_fails(setup):
    with pytest.raises(SetupError) as error:
        corner_of(setup, "nokit_1p20V_25C")
    assert "nokit_1p20V_25C" in str(error.value)


# Measures on made-up waves

def waves_of(output_end, vdd=1.2):
    """A rising input at 1 ns and an output that rises from 1.1 ns to 1.3 ns, ending at output_end volts."""
    time = np.linspace(0, 4e-9, 4001)
    driven = np.clip((time - 0.95e-9) / 0.1e-9, 0, 1) * vdd
    rising = np.clip((time - 1.1e-9) / 0.2e-9, 0, 1)
    output = rising * output_end
    return {"time": time, "v(a)": driven, "v(b)": vdd + 0 * time, "v(z)": output,
            "i(vvdd)": 0 * time, "i(va)": 0 * time, "i(vb)": 0 * time}


@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True)])
def test_output_must_end_within_two_percent_of_its_rail(c2x1, share, fails):
    before = {"A": 0, "B": 1, "IQ": 0, "Z": 0}
    after = {"A": 1, "B": 1, "IQ": 1, "Z": 1}
    waves = waves_of(1.2 * (1 - share))
    if fails:
        with pytest.raises(MeasureError) as error:
            measure_window(waves, c2x1, "A", before, after, (0.5e-9, 4e-9), 1e-9, 1.2, "C2X1 test")
        assert "arc A->Z rise" in str(error.value) and "not at 1 after" in str(error.value)
    else:
        edge = measure_window(waves, c2x1, "A", before, after, (0.5e-9, 4e-9), 1e-9, 1.2, "C2X1 test")
        print(f"{share:.1%} short of the rail: delay {edge.delays['Z'] * 1e12:.2f} ps")
        assert edge.delays["Z"] == pytest.approx(0.2e-9 * 0.5 / (1 - share) + 0.1e-9, abs=1e-12)


def test_delay_and_slew_of_a_made_up_edge(c2x1):
    before = {"A": 0, "B": 1, "IQ": 0, "Z": 0}
    after = {"A": 1, "B": 1, "IQ": 1, "Z": 1}
    edge = measure_window(waves_of(1.2), c2x1, "A", before, after, (0.5e-9, 4e-9), 1e-9, 1.2, "C2X1 test")
    assert edge.delays["Z"] == pytest.approx(0.2e-9, abs=1e-13)
    assert edge.slews["Z"] == pytest.approx(0.12e-9, abs=1e-13)
    assert edge.rising["Z"]


def test_charge_takes_the_mean_standing_current():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time > 1e-9) & (time < 2e-9), 1e-3, 0.0)
    ringing = 1e-6 * np.where(np.arange(time.size) % 2, 1, -1)
    standing = 2e-9
    found = charge(time, pulse + ringing + standing, 0, 10e-9)
    print(f"charge {found * 1e15:.4f} fC against 1000 fC")
    assert found == pytest.approx(1e-12, rel=1e-3)


def test_corners_are_the_named_ones_or_every_one_with_a_lib(setup):
    assert [corner.name for corner in corners_of(setup, ["ss_1p08V_125C"], "sluice.toml")] == ["ss_1p08V_125C"]
    assert len(corners_of(setup, None, "sluice.toml")) == 4
    bare = replace(setup, corners={name: replace(corner, lib=()) for name, corner in setup.corners.items()})
    with pytest.raises(SetupError, match="sluice.toml has no corner with a lib"):
        corners_of(bare, None, "sluice.toml")
