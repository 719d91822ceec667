"""Hold study"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .. import kit
from ..characterise.function import FunctionError, State, load_function
from ..characterise.leakage import NODESET, walk_deck
from ..characterise.ngspice import Clock, SimulationError, header, read_columns, run_deck
from ..characterise.setup import Corner, SetupError, read_setup
from ..characterise.trial import check_ports, node
from .balance import paragraph, table

# Sweep of the supply, in millivolts
TOP_MV = 1200
STEP_MV = 10
FLOOR_MV = 50

# A held node stays this close to its own rail
RAIL_SHARE = 0.10

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 25, 125)

# VRED from the limit, doc/spec.rst (Reduced supply)
GUARD_MV = 50
ALLOWANCE_MV = 50
ROUND_MV = 50
VRED_CORNERS = ("tt_VRED_25C", "ss_VRED_m40C")

# Every sweep starts from the node voltages of a walk to its state at this corner
WALK_CORNER = Corner("tt_25C", "tt", TOP_MV / 1000, 25)

# Second simulation: the worst case written at full supply, then the supply ramped to the check point
CHECK_OFFSET_MV = 20
WALK_STEP_S = 2e-9
RAMP_S = 10e-6
SETTLE_S = 90e-6

PLOT = "doc/hold_worst.png"


class HoldError(Exception):
    """The study cannot run, or a case or a run cannot be read."""


# Hold rule

def held(volts, supply, written):
    """The hold rule: the stored node within RAIL_SHARE of the rail that was written."""
    if written == 1:
        return volts >= (1 - RAIL_SHARE) * supply
    return volts <= RAIL_SHARE * supply


def lost_at(supplies_mv, volts, written):
    """Highest supply (mV) at which the node breaks the hold rule, or None when it holds throughout."""
    lost = [supply for supply, level in zip(supplies_mv, volts) if not held(level, supply / 1000, written)]
    return max(lost) if lost else None


def sweep_points():
    return list(range(TOP_MV, FLOOR_MV - 1, -STEP_MV))


# Hold cases

def shown(function, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(function.inputs, vector))


@dataclass(frozen=True)
class Case:
    """A state node held at an input vector, with both stored values reachable."""

    cell: str
    node: str
    vector: tuple

    def label(self, function):
        return f"{self.node} at {shown(function, self.vector)}"


def reached(function, vector):
    """Known states that the cell reaches at a vector through its ports."""
    paths, _ = function.explore()
    return [state for state in paths if state.known and state.vector == vector]


def hold_case(function, name, vector):
    """The case (name, vector), refused when the vector forces the node or a stored value is not reached."""
    if name not in function.states:
        raise HoldError(f"{function.name}: {name} is no state of the cell")
    if len(vector) != len(function.inputs) or any(level not in (0, 1) for level in vector):
        raise HoldError(f"{function.name}: {vector} is no vector of {', '.join(function.inputs)}")
    at = function.states.index(name)
    states = reached(function, vector)
    for state in states:
        other = tuple(1 - level if index == at else level for index, level in enumerate(state.stored))
        kept = {function.next_stored(vector, stored)[at] for stored in (state.stored, other)}
        if len(kept) == 1:
            raise HoldError(f"{function.name}: {shown(function, vector)} forces {name} to {kept.pop()}, "
                            "so it is no hold case")
    found = {state.stored[at] for state in states}
    if found != {0, 1}:
        missing = sorted({0, 1} - found)
        raise HoldError(f"{function.name}: {name} cannot be written to {missing[0]} at {shown(function, vector)} "
                        "through the ports")
    return Case(function.name, name, vector)


def hold_cases(function):
    """Every hold case of every state node, in the order of the states and the vectors."""
    paths, _ = function.explore()
    vectors = sorted({state.vector for state in paths if state.known})
    cases = []
    for name in function.states:
        for vector in vectors:
            try:
                cases.append(hold_case(function, name, vector))
            except HoldError:
                continue
    if not cases:
        raise HoldError(f"{function.name}: the statetable gives no hold case")
    return cases


@dataclass(frozen=True)
class Sweep:
    """One supply sweep of one vector, every node that holds there written to one value."""

    vector: tuple
    written: int
    stored: tuple
    cases: tuple


def plan_sweeps(function, cases):
    """Two sweeps a vector that holds a case, the held nodes written to 1 and then to 0."""
    sweeps = []
    for vector in sorted({case.vector for case in cases}):
        members = tuple(case for case in cases if case.vector == vector)
        names = {case.node for case in members}
        states = set(reached(function, vector))
        for written in (1, 0):
            stored = next((state.stored for state in sorted(states, key=lambda state: state.stored)
                           if all(state.stored[function.states.index(name)] == written for name in names)), None)
            if stored is None:
                raise HoldError(f"{function.name}: no state reached at {shown(function, vector)} holds "
                                f"{', '.join(sorted(names))} all at {written}")
            sweeps.append(Sweep(vector, written, stored, members))
    return sweeps


# Decks

@dataclass(frozen=True)
class Place:
    process: str
    temp: int

    @property
    def name(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp)}C"

    def corner(self):
        return Corner(self.name, self.process, TOP_MV / 1000, self.temp)


def places():
    return [Place(process, temp) for process in PROCESSES for temp in TEMPERATURES]


def probe(ports, net):
    """Node of a net: the outer node for a port, else the inner net."""
    if net in ports:
        return f"s_{node(net)}"
    return f"xdut.{node(net)}"


def write_states(function, netlist, options, sweeps, folder):
    """Node voltages of each sweep's state, from one transient that walks to each in turn at full supply.

    A state net and its inverse alone did not steer the first point onto the written branch in every
    case (DRORX1 at ss and -40 C), so every node starts where the walk left it."""
    paths, _ = function.explore()
    walks = []
    for sweep in sweeps:
        state = State(sweep.vector, sweep.stored)
        if state not in paths:
            raise HoldError(f"{function.name}: the state {sweep.stored} at {sweep.vector} is not reached")
        walks.append((state, paths[state]))
    states = "; ".join(f"{shown(function, sweep.vector)}, {sweep.written} written" for sweep in sweeps)
    what = f"{function.name} hold at {WALK_CORNER.name}, walk to {states}"
    try:
        run_deck(walk_deck(function, netlist, WALK_CORNER, options, walks), folder, "walk", what)
        ports = {node(port) for port in check_ports(function, netlist)}
    except SimulationError as error:
        raise HoldError(f"{what}: {error}") from None
    found = []
    for index in range(len(sweeps)):
        path = Path(folder) / f"state{index}.ic"
        if not path.is_file():
            raise HoldError(f"{what}: ngspice wrote no {path.name}")
        levels = {}
        for line in path.read_text().splitlines():
            if match := NODESET.match(line.strip()):
                net, value = match.group(1).lower(), float(match.group(2))
                if net.startswith("xdut."):
                    levels[net[len("xdut."):]] = value
                elif net in ports:
                    levels[net] = value
        found.append(levels)
    return found


def sweep_deck(function, netlist, place, options, sweep, start):
    """One sweep of one cell at one place; start gives its node voltages at full supply, so the first
    point lands on the written branch."""
    ports = check_ports(function, netlist)
    levels = dict(zip(function.inputs, sweep.vector))
    wired = []
    for port in ports:
        if port in levels:
            wired.append("vdd" if levels[port] else "vss")
        elif port in ("VDD", "VSS"):
            wired.append(port.lower())
        else:
            wired.append(f"s_{node(port)}")
    lines = [f"* {function.name} hold sweep at {place.name}", *header(place.corner(), options),
             f'.include "{Path(netlist).resolve()}"', f"vvdd vdd 0 {TOP_MV / 1000:g}", "vvss vss 0 0",
             f"xdut {' '.join(wired)} {function.name}"]
    outer = {node(port): port for port in ports}
    for net, value in sorted(start.items()):
        if net in outer and outer[net] in (*function.inputs, "VDD", "VSS"):
            continue
        lines.append(f".nodeset v({probe(ports, outer.get(net, net))})={value:.6g}")
    probes = [f"v({probe(ports, function.nets[case.node])})" for case in sweep.cases]
    lines += [".control", "set wr_singlescale",
              f"dc vvdd {TOP_MV / 1000:g} {FLOOR_MV / 1000:g} {-STEP_MV / 1000:g}",
              f"wrdata hold.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def read_sweep(path, probes, sweep, what):
    """The supplies in mV and {node: volts} of one sweep, checked against the planned points."""
    columns = read_columns(path, probes, what)
    supplies = [round(value * 1000) for value in columns["time"]]
    if supplies != sweep_points():
        raise HoldError(f"{what}: the sweep holds {len(supplies)} supply points, not the "
                        f"{len(sweep_points())} from {TOP_MV} to {FLOOR_MV} mV")
    volts = {}
    for case, column in zip(sweep.cases, probes):
        volts[case.node] = columns[column]
        if not held(volts[case.node][0], TOP_MV / 1000, sweep.written):
            raise HoldError(f"{what}: {case.node} did not start at the written {sweep.written} "
                            f"({volts[case.node][0]:.3f} V at {TOP_MV / 1000:.2f} V)")
    return supplies, volts


@dataclass
class Outcome:
    """One case at one place: where each written value was lost, None where it held throughout."""

    case: Case
    place: Place
    lost: dict

    @property
    def limit(self):
        found = [value for value in self.lost.values() if value is not None]
        return max(found) if found else None

    @property
    def lowest_held(self):
        limit = self.limit
        return FLOOR_MV if limit is None else limit + STEP_MV

    @property
    def written_lost(self):
        """The written value that was lost at the limit, 1 before 0."""
        return next(written for written in (1, 0) if self.lost[written] is not None and self.lost[written] == self.limit)


def judge(sweeps, measured, place):
    """One Outcome a case, from its two sweeps; measured holds (supplies, volts) of each sweep."""
    found = {}
    for sweep, (supplies, volts) in zip(sweeps, measured):
        for case in sweep.cases:
            outcome = found.setdefault(case, Outcome(case, place, {}))
            outcome.lost[sweep.written] = lost_at(supplies, volts[case.node], sweep.written)
    for outcome in found.values():
        if set(outcome.lost) != {0, 1}:
            raise HoldError(f"{outcome.case.cell} {outcome.case.node} at {place.name}: the case was not swept "
                            "with both values written")
    return list(found.values())


def run_sweep(function, netlist, place, options, sweep, start, folder):
    """(supplies, volts) of one sweep, in a run of its own."""
    what = f"{function.name} hold at {place.name}, {shown(function, sweep.vector)}, {sweep.written} written"
    result = Path(folder) / "hold.txt"
    if result.exists():
        result.unlink()
    try:
        text, probes = sweep_deck(function, netlist, place, options, sweep, start)
        run_deck(text, folder, "hold", what)
        return read_sweep(result, probes, sweep, what)
    except SimulationError as error:
        raise HoldError(str(error)) from None


# Worst case and VRED

def worst(outcomes):
    """The outcome lost at the highest supply; the first in the given order on a tie."""
    lost = [outcome for outcome in outcomes if outcome.limit is not None]
    if not lost:
        return None
    return max(lost, key=lambda outcome: outcome.limit)


def vred_mv(limit_mv):
    """VRED: the hold limit plus the guard and the mismatch allowance, rounded up."""
    total = limit_mv + GUARD_MV + ALLOWANCE_MV
    return ROUND_MV * math.ceil(total / ROUND_MV)


def check_corners(corners, vred, config):
    """The VRED corners of the sign-off configuration must sit at the VRED found."""
    problems = []
    for name in VRED_CORNERS:
        if name not in corners:
            problems.append(f"{config} has no corner {name}")
        elif round(corners[name].vdd * 1000) != vred:
            problems.append(f"{config} corner {name} has vdd {corners[name].vdd:g}, "
                            f"but the hold study gives VRED = {vred / 1000:.2f} V")
    return problems


# Second simulation

def check_deck(function, netlist, place, options, case, written, supply_mv):
    """A transient that writes the case at full supply along its path, then ramps the supply down."""
    ports = check_ports(function, netlist)
    paths, _ = function.explore()
    at = function.states.index(case.node)
    target = next(state for state in sorted(paths, key=lambda state: len(paths[state]))
                  if state.known and state.vector == case.vector and state.stored[at] == written)
    path = paths[target]
    top = TOP_MV / 1000
    start = len(path) * WALK_STEP_S
    end = start + RAMP_S + SETTLE_S
    lines = [f"* {function.name} {case.node} transient hold at {supply_mv} mV, {place.name}",
             *header(place.corner(), options), f'.include "{Path(netlist).resolve()}"',
             f"vvdd vdd 0 pwl(0 {top:g} {start:.6e} {top:g} {start + RAMP_S:.6e} {supply_mv / 1000:g})",
             "vvss vss 0 0"]

    # Inputs follow the supply, each from a 0 or 1 shape
    for column, pin in enumerate(function.inputs):
        points = [(0.0, path[0][column])]
        for step in range(1, len(path)):
            if path[step][column] != path[step - 1][column]:
                middle = step * WALK_STEP_S
                points += [(middle - 25e-12, path[step - 1][column]), (middle + 25e-12, path[step][column])]
        shape = " ".join(f"{moment:.6e} {level}" for moment, level in points)
        lines += [f"vshape_{node(pin)} shape_{node(pin)} 0 pwl({shape})",
                  f"bin_{node(pin)} {node(pin)} 0 v=v(vdd)*v(shape_{node(pin)})"]
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {function.name}")
    net = function.nets[case.node]
    watched = f"v({node(net)})" if net in ports else f"v(xdut.{node(net)})"
    # The input edges set breakpoints, so the step may grow long once the supply settles
    lines += [".control", f"tran {WALK_STEP_S / 20:.3e} {end:.6e} 0 {RAMP_S / 100:.3e}",
              f"print {watched}[length({watched})-1] v(vdd)[length(v(vdd))-1]", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", watched


def run_check(function, netlist, place, options, case, written, supply_mv, folder):
    """(kept, node volts, supply volts) at the end of the transient."""
    what = f"{function.name} {case.node} transient hold at {supply_mv} mV, {place.name}"
    try:
        text, watched = check_deck(function, netlist, place, options, case, written, supply_mv)
        log = run_deck(text, folder, "check", what)
    except SimulationError as error:
        raise HoldError(str(error)) from None
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2:
            try:
                values[words[0].strip().lower()] = float(words[1])
            except ValueError:
                continue
    level = values.get(f"{watched}[length({watched})-1]".lower())
    supply = values.get("v(vdd)[length(v(vdd))-1]")
    if level is None or supply is None:
        raise HoldError(f"{what}: ngspice printed no final level")
    if abs(supply * 1000 - supply_mv) > 1:
        raise HoldError(f"{what}: the supply ended at {supply:.3f} V")
    return held(level, supply, written), level, supply


# Report

def mv(value):
    return f"{value / 1000:.2f}"


def report(studies, outcome, vred, checks, plot, command, date, core_minutes):
    outcomes = [found for study in studies.values() for found in study["outcomes"]]
    lines = [f".. Generated by sluice/study/hold.py ({command}) on {date}. Do not edit.", "",
             "Hold at reduced supply", "======================", ""]
    lines += paragraph(
        f"This page comes from ``{command}``, run on {date}. Each hold case of each state-holding cell, an "
        "input vector at which the statetable keeps a node's stored value, is swept on the netlist that "
        f"``signoff extract`` writes, from {mv(TOP_MV)} V down to {mv(FLOOR_MV)} V in {STEP_MV} mV steps, once "
        f"with 1 written and once with 0 written. A supply holds the case while both sweeps keep the node within "
        f"{RAIL_SHARE * 100:g}% of its own rail. Every input sits on a rail. Each written state is reached "
        "from power-up by single input changes at the ports, every pair code of a dual-rail cell alarm "
        f"included, in a transient at {WALK_CORNER.name} and full supply, and every node of the sweep starts "
        "from the voltages that walk left. The inner C-elements of a dual-rail cell are probed on their own "
        "nets.")
    lines += ["Result", "------", ""]
    if outcome is None:
        lines += paragraph("No case was lost above the floor of the sweep.")
    else:
        function_case = outcome.case
        lines += paragraph(
            f"The hold limit, the highest supply at which some case is lost, is {mv(outcome.limit)} V: "
            f"{function_case.cell} {studies[function_case.cell]['labels'][function_case]} at "
            f"{outcome.place.name}, with {outcome.written_lost} written. "
            f"{sum(found.limit == outcome.limit for found in outcomes)} of the {len(outcomes)} cases and corners "
            "were lost at that supply, and the first of them in the order of the table below is named. "
            f"With the guard of {GUARD_MV} mV and the "
            f"provisional mismatch allowance of {ALLOWANCE_MV} mV, rounded up to {ROUND_MV} mV, "
            f"VRED is {mv(vred)} V (doc/spec.rst, Reduced supply).")
        lines += table(["Transient at", "Supply (V)", "Node at the end (V)", "Result", "Expected"],
                       [[check["name"], f"{check['supply']:.3f}", f"{check['level']:.3f}",
                         "kept" if check["kept"] else "lost", check["expected"]] for check in checks])
        lines += paragraph(
            "The transients write the worst case along a path of input vectors at full supply, ramp the supply "
            f"to {CHECK_OFFSET_MV} mV below and above the limit over {RAMP_S * 1e6:g} us, and read the node "
            f"{SETTLE_S * 1e6:g} us later, under the same hold rule.")
        lines += [f".. image:: {Path(plot).name}", "   :alt: the two sweeps of the worst case", ""]
    lines += ["Lowest supply that held", "-----------------------", ""]
    lines += paragraph(
        f"Each entry is the lowest supply (V) of the sweep down to which both written values held; "
        f"{mv(FLOOR_MV)} means the case held to the floor of the sweep.")
    header_row = ["Cell", "Case", *[place.name for place in places()]]
    rows = []
    for cell, study in studies.items():
        for case in study["cases"]:
            found = {outcome.place: outcome for outcome in study["outcomes"] if outcome.case == case}
            rows.append([cell, study["labels"][case], *[mv(found[place].lowest_held) for place in places()]])
    lines += table(header_row, rows)
    sweeps = sum(len(study["sweeps"]) for study in studies.values()) * len(places())
    lines += paragraph(f"The study ran {sweeps} sweeps, each an ngspice run of its own, and two transients, and took "
                       f"{core_minutes:.1f} core-minutes.")
    return "\n".join(lines)


def plot_worst(outcome, traces, path):
    """The two sweeps of the worst case, node over supply, as a small PNG; traces maps written to (supplies, volts)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for written in (1, 0):
        supplies, volts = traces[written]
        supply = np.array(supplies) / 1000
        axes.plot(supply, volts, label=f"{written} written")
    axes.plot(supply, (1 - RAIL_SHARE) * supply, "k:", linewidth=0.8, label="hold rule")
    axes.plot(supply, RAIL_SHARE * supply, "k:", linewidth=0.8)
    axes.axvline(outcome.limit / 1000, color="grey", linewidth=0.8)
    # The region round the limit; the sweep goes on to 1.2 V
    reach = max(0.6, 2 * outcome.limit / 1000)
    axes.set_xlim(0, reach)
    axes.set_ylim(0, reach)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel(f"{outcome.case.node} (V)")
    axes.set_title(f"{outcome.case.cell} {outcome.case.node}, {outcome.place.name}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(path).with_name(Path(path).stem + ".partial.png")
    figure.savefig(partial)
    plt.close(figure)
    partial.replace(path)


# Runs

def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply sweeps of every hold case of every state-holding cell")
    parser.add_argument("cells", nargs="*", help="cells (default: the configuration's library)")
    parser.add_argument("--config", default="signoff/sluice.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--doc", default="doc/hold.rst")
    parser.add_argument("--plot", default=PLOT)
    parser.add_argument("--work", default="build/hold")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    command = "make hold"
    start = time.monotonic()
    try:
        setup = read_setup(arguments.config)
        names = arguments.cells or setup.cells
        studies, tasks = {}, []
        for name in names:
            function = load_function(name, arguments.cells_dir)
            cases = hold_cases(function)
            sweeps = plan_sweeps(function, cases)
            netlist = Path(arguments.extracted) / f"{name}.spice"
            studies[name] = {"function": function, "cases": cases, "sweeps": sweeps, "netlist": netlist,
                             "labels": {case: case.label(function) for case in cases}, "outcomes": []}
            print(f"hold {name}: {len(cases)} cases in {len(sweeps)} sweeps at {len(places())} corners", flush=True)
            tasks += [(name, place, index) for place in places() for index in range(len(sweeps))]

        # Node voltages of every written state, one walk a cell
        clock = Clock()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            starts = dict(zip(studies, pool.map(
                lambda name: clock.timed(lambda: write_states(studies[name]["function"], studies[name]["netlist"],
                                                              setup.options, studies[name]["sweeps"],
                                                              Path(arguments.work) / name / "walk"),
                                         f"{name} walk to {len(studies[name]['sweeps'])} states"), studies)))

        def one(task):
            name, place, index = task
            study = studies[name]
            sweep = study["sweeps"][index]
            return clock.timed(lambda: run_sweep(study["function"], study["netlist"], place, setup.options, sweep,
                                                 starts[name][index],
                                                 Path(arguments.work) / name / place.name / f"sweep{index}"),
                               f"{name} {place.name} sweep {index}")

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(one, tasks))
        measured = {(name, place, index): result for (name, place, index), result in zip(tasks, results)}
        outcomes = []
        for name, study in studies.items():
            for place in places():
                found = judge(study["sweeps"], [measured[(name, place, index)] for index in range(len(study["sweeps"]))],
                              place)
                study["outcomes"] += found
                outcomes += found

        # Worst case, VRED and the second simulation
        found = worst(outcomes)
        checks, vred = [], None
        if found is not None:
            vred = vred_mv(found.limit)
            study = studies[found.case.cell]
            print(f"hold: limit {mv(found.limit)} V at {found.case.cell} {study['labels'][found.case]}, "
                  f"{found.place.name}, {found.written_lost} written; VRED {mv(vred)} V", flush=True)
            for name, offset, expected in (("limit less 20 mV", -CHECK_OFFSET_MV, "lost"),
                                           ("limit plus 20 mV", CHECK_OFFSET_MV, "kept")):
                supply_mv = found.limit + offset
                kept, level, supply = clock.timed(
                    lambda: run_check(study["function"], study["netlist"], found.place, setup.options, found.case,
                                      found.written_lost, supply_mv, Path(arguments.work) / "check" / f"{supply_mv}"),
                    f"transient at {supply_mv} mV")
                checks.append({"name": name, "supply": supply, "level": level, "kept": kept, "expected": expected})
            traces = {}
            for index, sweep in enumerate(study["sweeps"]):
                if found.case in sweep.cases:
                    supplies, volts = measured[(found.case.cell, found.place, index)]
                    traces[sweep.written] = (supplies, volts[found.case.node])
            plot_worst(found, traces, arguments.plot)

        core_minutes = clock.seconds / 60
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        doc = Path(arguments.doc)
        doc.parent.mkdir(parents=True, exist_ok=True)
        partial = doc.with_name(doc.name + ".partial")
        partial.write_text(report(studies, found, vred, checks, arguments.plot, command, date, core_minutes))
        partial.replace(doc)
        print(f"hold: wrote {doc} and {arguments.plot}", flush=True)
        cost = (f"hold: {len(tasks)} runs took {core_minutes:.1f} core-minutes in "
                f"{(time.monotonic() - start) / 60:.1f} minutes on {arguments.jobs} workers")
        print(cost, flush=True)
        Path(arguments.work).mkdir(parents=True, exist_ok=True)
        (Path(arguments.work) / "cost.txt").write_text(cost + "\n")

        problems = []
        if found is None:
            problems.append("no case was lost above the floor of the sweep, so the study sets no VRED")
        else:
            problems += [f"the transient {check['name']} ({check['supply']:.3f} V) left the node "
                         f"{'kept' if check['kept'] else 'lost'}, and the sweeps say {check['expected']}"
                         for check in checks if ("kept" if check["kept"] else "lost") != check["expected"]]
            problems += check_corners(setup.corners, vred, arguments.config)
    except (HoldError, SimulationError, FunctionError, SetupError, kit.KitError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"hold: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
