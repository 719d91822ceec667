"""Rail balance study"""

import argparse
import itertools
import os
import re
import runpy
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .. import kit
from ..netlist import spice_number
from ..pending import PENDING, read_rows, unlisted
from ..characterise.function import FunctionError, load_function
from ..characterise.ngspice import Clock, SimulationError, header, read_columns, run_deck, subckt_ports
from ..characterise.setup import SetupError, corner_of, read_setup

CORNER = "tt_1p20V_25C"
LIMIT = 0.05
SCHEMATIC_LIMIT = 0.03

# Cycle timing: four input events 1 ns apart after a lead
LEAD_S = 0.5e-9
GAP_S = 1.0e-9
DRIVE_EDGE_S = 50e-12
STEP_S = 2e-12

# Drivers and loads from the kit
FIRST_DRIVER = "sg13g2_inv_1"
SECOND_DRIVER = "sg13g2_inv_2"
LOAD = "sg13g2_inv_1"
LOADS_PER_RAIL = 4

# An output must end each step this close to its rail
SETTLED_SHARE = 0.05

ROW_PREFIX = "balance"


class BalanceError(Exception):
    """The study cannot run, or a run cannot be read."""


@dataclass(frozen=True)
class Code:
    """A code on every input pair: '0', '1' or 'alarm'."""

    values: tuple
    pairs: tuple

    @property
    def is_data(self):
        return "alarm" not in self.values

    @property
    def name(self):
        return " ".join(f"{pair}={value}" for pair, value in zip(self.pairs, self.values))

    @property
    def tag(self):
        return "_".join(f"{pair}{value}" for pair, value in zip(self.pairs, self.values))

    def rails(self, pair, rails):
        """Levels of a pair's two rails under this code."""
        value = self.values[self.pairs.index(pair)]
        return {rails[0]: value in ("0", "alarm"), rails[1]: value in ("1", "alarm")}


@dataclass(frozen=True)
class Run:
    code: Code
    last: str

    @property
    def label(self):
        return f"{self.code.name}, {self.last} last"

    @property
    def tag(self):
        return f"{self.code.tag}_{self.last}last"


@dataclass
class Result:
    run: Run
    delays: dict = field(default_factory=dict)
    cell_fj: float = 0.0
    driver_fj: float = 0.0

    @property
    def energy_fj(self):
        return self.cell_fj + self.driver_fj


@dataclass
class Cell:
    name: str
    inputs: dict
    outputs: dict
    mirrors: dict
    function: object

    @property
    def input_pins(self):
        return [rail for rails in self.inputs.values() for rail in rails]

    @property
    def output_pins(self):
        return [rail for rails in self.outputs.values() for rail in rails]


def load_cell(name, cells_dir="cells"):
    """The dual-rail pairs, mirror groups and function of a cell."""
    function = load_function(name, cells_dir)
    values = _read_values(Path(cells_dir) / name / "function.py", name)
    pairs, mirrors = values.get("rails"), values.get("mirrors")
    if not isinstance(pairs, dict) or not pairs:
        raise BalanceError(f"{name}: its function file gives no dual-rail pairs ('rails')")
    if not isinstance(mirrors, dict) or not mirrors:
        raise BalanceError(f"{name}: its function file gives no 'mirrors' groups")
    inputs = {pair: tuple(rails) for pair, rails in pairs.items() if rails[0] in function.inputs}
    outputs = {pair: tuple(rails) for pair, rails in pairs.items() if rails[0] in function.outputs}
    for pair, rails in pairs.items():
        if len(rails) != 2 or not all(rail in function.inputs + list(function.outputs) for rail in rails):
            raise BalanceError(f"{name}: pair {pair} is not two pins of the cell")
    if not inputs or not outputs:
        raise BalanceError(f"{name}: a dual-rail cell needs input and output pairs")
    return Cell(name, inputs, outputs, {group: list(nets) for group, nets in mirrors.items()}, function)


def _read_values(path, name):
    try:
        return runpy.run_path(str(path))
    except Exception as error:
        raise BalanceError(f"{name}: {path} cannot be read ({error})") from error


def dual_rail_cells(names, cells_dir="cells"):
    """The cells whose function file names dual-rail pairs in 'rails'."""
    found = []
    for name in names:
        values = _read_values(Path(cells_dir) / name / "function.py", name)
        if "rails" in values:
            found.append(name)
    return found


# Codes and runs

def codes(cell):
    pairs = tuple(cell.inputs)
    return [Code(values, pairs) for values in itertools.product(("0", "1", "alarm"), repeat=len(pairs))]


def runs(cell):
    return [Run(code, last) for code in codes(cell) for last in cell.inputs]


def events(cell, run):
    """Input levels after each of the four events: first pairs up, last up, first down, last down."""
    clear = {pin: False for pin in cell.input_pins}
    full = dict(clear)
    for pair, rails in cell.inputs.items():
        full |= run.code.rails(pair, rails)
    last = set(cell.inputs[run.last])
    first_up = {pin: (full[pin] if pin not in last else False) for pin in clear}
    both_up = dict(full)
    first_down = {pin: (full[pin] if pin in last else False) for pin in clear}
    return [clear, first_up, both_up, first_down, clear]


def expected_outputs(cell, steps):
    """Output levels that the function gives after each step, from clear."""
    function = cell.function
    vectors = [tuple(int(step[pin]) for pin in function.inputs) for step in steps]
    state = function.settle(vectors[0], (None,) * len(function.states))
    levels = []
    for vector in vectors:
        state = function.settle(vector, state.stored)
        shown = function.levels(state)
        if any(shown[pin] is None for pin in cell.output_pins):
            raise BalanceError(f"{cell.name}: the function leaves an output unknown after {vector}")
        levels.append({pin: bool(shown[pin]) for pin in cell.output_pins})
    return levels


# Deck

def event_times():
    return [LEAD_S + GAP_S * index for index in range(4)]


def stop_time():
    return LEAD_S + GAP_S * 4


def pwl(levels, vdd):
    """Driver input with a straight edge at each event where the level changes."""
    points = [(0.0, vdd if levels[0] else 0.0)]
    for time_s, before, after in zip(event_times(), levels, levels[1:]):
        if before != after:
            points += [(time_s - DRIVE_EDGE_S / 2, vdd if before else 0.0),
                       (time_s + DRIVE_EDGE_S / 2, vdd if after else 0.0)]
    return " ".join(f"{time_s:.4e} {volts:g}" for time_s, volts in points)


def deck(cell, run, netlist, corner, options, data_file):
    steps = events(cell, run)
    ports = subckt_ports(netlist, cell.name)
    supplies = {"VDD": "vcell", "VSS": "0"}
    for port in ports:
        if port not in cell.input_pins + cell.output_pins + list(supplies):
            raise BalanceError(f"{cell.name}: {netlist} has port {port}, which is neither a rail nor a supply")
    lines = [f"* {cell.name} rail balance, {run.label}", *header(corner, options),
             f".include {kit.kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}",
             f".include {Path(netlist).resolve()}",
             f"Vcell vcell 0 {corner.vdd:g}", f"Vdrive vdrive 0 {corner.vdd:g}", f"Vload vload 0 {corner.vdd:g}"]

    # Two kit inverters on each input rail
    for pin in cell.input_pins:
        levels = [step[pin] for step in steps]
        lines += [f"Vin_{pin} in_{pin} 0 PWL({pwl(levels, corner.vdd)})",
                  f"Xfirst_{pin} mid_{pin} in_{pin} vdrive 0 {FIRST_DRIVER}",
                  f"Xsecond_{pin} {pin} mid_{pin} vdrive 0 {SECOND_DRIVER}"]

    # Cell and its loads
    lines.append(f"Xcell {' '.join(supplies.get(port, port) for port in ports)} {cell.name}")
    for pin in cell.output_pins:
        lines += [f"Xload_{pin}_{index} load_{pin}_{index} {pin} vload 0 {LOAD}" for index in range(LOADS_PER_RAIL)]

    probes = [f"v({pin})" for pin in cell.input_pins + cell.output_pins] + ["i(Vcell)", "i(Vdrive)"]
    lines += [".control", "set wr_singlescale", f"save {' '.join(probes)}", f"tran {STEP_S:.3e} {stop_time():.4e} 0 {STEP_S:.3e}",
              f"wrdata {data_file} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measures

def crossings(time_s, volts, level):
    """(time, rising) of every crossing of a level, linearly interpolated."""
    above = volts > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - volts[index]) / (volts[index + 1] - volts[index])
        found.append((time_s[index] + share * (time_s[index + 1] - time_s[index]), bool(above[index + 1])))
    return found


def charge(time_s, current):
    """Charge drawn from a source, whose current ngspice gives as flowing into it."""
    return -float(np.trapezoid(current, time_s))


def measure(cell, run, columns, vdd, what):
    """Delays of every output edge from the input rail that moved last before it, and the cycle's energy."""
    time_s = columns["time"]
    steps = events(cell, run)
    expected = expected_outputs(cell, steps)
    bounds = [0.0, *event_times(), stop_time()]
    half = vdd / 2

    # Input crossings at the cell's pins
    inputs = []
    for pin in cell.input_pins:
        for at, rising in crossings(time_s, columns[pin], half):
            inputs.append((at, pin, rising))
    inputs.sort()

    result = Result(run)
    for pin in cell.output_pins:
        edges = crossings(time_s, columns[pin], half)
        for step in range(1, 5):
            start, end = bounds[step], bounds[step + 1]
            inside = [(at, rising) for at, rising in edges if start <= at < end]
            moves = expected[step][pin] != expected[step - 1][pin]
            if not moves:
                if inside:
                    raise BalanceError(f"{what}: {pin} crosses half supply at {inside[0][0] * 1e12:.1f} ps, "
                                       f"where the function holds it")
                continue
            if len(inside) != 1 or inside[0][1] != expected[step][pin]:
                sense = "rise" if expected[step][pin] else "fall"
                raise BalanceError(f"{what}: {pin} should {sense} once after event {step}, "
                                   f"and crosses half supply {len(inside)} times")
            at = inside[0][0]
            before = [edge for edge in inputs if edge[0] <= at]
            if not before:
                raise BalanceError(f"{what}: {pin} moved before any input")
            cause = before[-1]
            edge = "rise" if expected[step][pin] else "fall"
            result.delays[f"{pin}_{edge}"] = (at - cause[0], cause[1])

        # Settled at the end of every step
        for step in range(5):
            end = bounds[step + 1]
            index = min(np.searchsorted(time_s, end), len(time_s) - 1)
            target = vdd if expected[step][pin] else 0.0
            if abs(columns[pin][index] - target) > SETTLED_SHARE * vdd:
                raise BalanceError(f"{what}: {pin} is at {columns[pin][index]:.3f} V at {end * 1e9:.2f} ns, "
                                   f"not at its rail")

    result.cell_fj = charge(time_s, columns["i(Vcell)"]) * vdd * 1e15
    result.driver_fj = charge(time_s, columns["i(Vdrive)"]) * vdd * 1e15
    return result


def simulate(cell, run, netlist, corner, options, folder):
    what = f"{cell.name} {run.label}"
    folder = Path(folder) / run.tag
    names = [*cell.input_pins, *cell.output_pins, "i(Vcell)", "i(Vdrive)"]
    try:
        text = deck(cell, run, netlist, corner, options, "cycle.txt")
        run_deck(text, folder, "cycle", what)
        columns = read_columns(folder / "cycle.txt", names, what)
    except SimulationError as error:
        raise BalanceError(str(error)) from None
    return measure(cell, run, columns, corner.vdd, what)


# Limits

@dataclass
class Figure:
    """One bound item: the values it compares and its spread."""

    key: str
    kind: str
    values: dict
    limit: float

    @property
    def mean(self):
        return float(np.mean(list(self.values.values())))

    @property
    def spread(self):
        return spread(self.values, self.kind)

    @property
    def worst(self):
        return worst(self.values)

    @property
    def missed(self):
        return self.spread > self.limit


def spread(values, kind):
    """Largest share by which a value leaves the mean (data), or the range over the mean (alarm)."""
    numbers = np.array(list(values.values()), dtype=float)
    if len(numbers) < 2:
        raise BalanceError("a spread needs two values at least")
    mean = numbers.mean()
    if mean <= 0:
        raise BalanceError(f"a spread of values with mean {mean:g} has no meaning")
    if kind == "data":
        return float(np.abs(numbers - mean).max() / mean)
    return float((numbers.max() - numbers.min()) / mean)


def worst(values):
    """The name of the value farthest from the mean."""
    mean = np.mean(list(values.values()))
    return max(values, key=lambda name: abs(values[name] - mean))


def figures(cell, results, limit):
    """Data figures per edge and energy for each last pair, and alarm figures per alarm position."""
    found = []
    by_run = {(result.run.code, result.run.last): result for result in results}
    all_codes = codes(cell)
    for last in cell.inputs:
        data = [code for code in all_codes if code.is_data]

        # Data codes against their mean
        for pair, rails in cell.outputs.items():
            for edge in ("rise", "fall"):
                values = {}
                for code in data:
                    moved = [by_run[code, last].delays[f"{rail}_{edge}"][0] for rail in rails
                             if f"{rail}_{edge}" in by_run[code, last].delays]
                    if len(moved) != 1:
                        raise BalanceError(f"{cell.name} {code.name}, {last} last: {len(moved)} rails of {pair} "
                                           f"{edge}, where one should")
                    values[code.name] = moved[0] * 1e12
                found.append(Figure(f"data:{pair}_{edge}:{last}_last", "data", values, limit))
        found.append(Figure(f"data:energy:{last}_last", "data",
                            {code.name: by_run[code, last].energy_fj for code in data}, limit))

        # Alarm codes that differ only in the other pairs' data
        for alarm in cell.inputs:
            group = [code for code in all_codes if code.values[code.pairs.index(alarm)] == "alarm"
                     and sum(value == "alarm" for value in code.values) == 1]
            if len(group) < 2:
                continue
            edges = sorted(set.intersection(*(set(by_run[code, last].delays) for code in group)))
            union = set.union(*(set(by_run[code, last].delays) for code in group))
            if set(edges) != union:
                raise BalanceError(f"{cell.name} alarm on {alarm}, {last} last: the edges "
                                   f"{', '.join(sorted(union - set(edges)))} move in some codes only")
            for edge in edges:
                found.append(Figure(f"alarm_{alarm}:{edge}:{last}_last", "alarm",
                                    {code.name: by_run[code, last].delays[edge][0] * 1e12 for code in group}, limit))
            found.append(Figure(f"alarm_{alarm}:energy:{last}_last", "alarm",
                                {code.name: by_run[code, last].energy_fj for code in group}, limit))
    return found


# Pending rows

def read_pending(path):
    """{key: reason} of every row."""
    return read_rows(path, BalanceError)


def quoted(figure):
    return f"{figure.spread * 100:.1f}%"


def check_pending(cell, found, rows):
    """Problems: a miss without its row, a row that quotes another figure, a row without a miss."""
    misses = {f"{ROW_PREFIX}:{cell}:{figure.key}": (quoted(figure), f"spread {quoted(figure)} over the "
                                                    f"{figure.limit * 100:g}% limit (worst {figure.worst})")
              for figure in found if figure.missed}
    return unlisted(f"{ROW_PREFIX}:{cell}:", misses, rows, "the figure meets its limit")


# Wiring of the mirror groups

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


def wiring(cell, netlist):
    """{net: farads} of the extracted capacitors touching every mirror net."""
    path = Path(netlist)
    if not path.is_file():
        raise BalanceError(f"{cell.name}: netlist {path} not found")
    nets = {net for group in cell.mirrors.values() for net in group}
    total = {}
    seen = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        seen.update(words[1:-1])
        match = CAPACITOR.match(line)
        if match:
            try:
                farads = spice_number(match.group(3))
            except ValueError:
                raise BalanceError(f"{path} line {number}: capacitor value {match.group(3)} cannot be read") from None
            for net in (match.group(1), match.group(2)):
                total[net] = total.get(net, 0.0) + farads
    for group, members in cell.mirrors.items():
        for net in members:
            if net not in seen:
                raise BalanceError(f"{cell.name}: mirror net {net} ({group}) is not in {path}")
    return {net: total.get(net, 0.0) for net in nets}


# Report

def table(header_row, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_row, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return lines + [""]


def paragraph(text):
    return [*textwrap.wrap(text, 100, break_on_hyphens=False), ""]


def report(studies, command, netlist_kind, limit, date):
    lines = [f".. Generated by sluice/study/balance.py ({command}) on {date}. Do not edit.", "",
             "Rail balance", "============", ""]
    lines += paragraph(
        f"This page comes from ``{command}``, run on {date} on the {netlist_kind} netlist of each dual-rail "
        f"cell at {CORNER}. Each input rail is driven by {FIRST_DRIVER} then {SECOND_DRIVER}, and each output "
        f"rail drives {LOADS_PER_RAIL} {LOAD}. Every code runs one four-phase cycle from clear with each input "
        "pair arriving last in turn. A delay runs from the input rail that moved last before an output edge to "
        "that edge. Energy is the cycle's charge from the cell's supply and from the input drivers' supply, "
        "times the supply voltage, and the sum is bound. Data codes are bound against their mean, and under an "
        "alarm the codes that differ only in the other pair's data against each other. The limit is "
        f"{limit * 100:g}%, from the Rail balance section of the specification, and a miss stands in "
        "``signoff/pending``.")
    for study in studies:
        cell = study["cell"]
        lines += [cell.name, "-" * len(cell.name), ""]
        lines += ["Every code and arrival order:", ""]
        edges = sorted({edge for result in study["results"] for edge in result.delays})
        rows = []
        for result in study["results"]:
            delays = [f"{result.delays[edge][0] * 1e12:.1f}" if edge in result.delays else "" for edge in edges]
            rows.append([result.run.code.name, result.run.last, *delays, f"{result.cell_fj:.1f}",
                         f"{result.driver_fj:.1f}", f"{result.energy_fj:.1f}"])
        lines += table(["Code", "Last", *[f"{edge.replace('_', ' ')} (ps)" for edge in edges],
                        "Cell (fJ)", "Drivers (fJ)", "Sum (fJ)"], rows)
        lines += ["Bound figures, each spread against its limit:", ""]
        rows = [[figure.key, "data codes" if figure.kind == "data" else "alarm partners", f"{figure.mean:.1f}",
                 quoted(figure), figure.worst, "miss" if figure.missed else "met"] for figure in study["figures"]]
        lines += table(["Item", "Compared", "Mean", "Spread", "Worst code", "Result"], rows)
        if study["wiring"]:
            vdd = study["vdd"]
            lines += paragraph(f"Extracted wiring of each mirror group, the sum of the capacitors that touch each "
                               f"net, beside the cell's own mean energy per data cycle ({study['cell_mean']:.1f} fJ):")
            rows = [[group, net, f"{study['wiring'][net] * 1e15:.2f}",
                     f"{study['wiring'][net] * vdd * vdd * 1e15:.2f}"]
                    for group, members in cell.mirrors.items() for net in members]
            lines += table(["Group", "Net", "C (fF)", "C V^2 (fJ)"], rows)
        else:
            lines += ["The schematic netlist carries no wiring, so no mirror group is tabled.", ""]
        lines += [f"The study took {study['core_seconds'] / 60:.1f} core-minutes for {len(study['results'])} cycles.", ""]
    return "\n".join(lines)


# Runs

def study(name, netlist, corner, options, work, jobs, limit, cells_dir="cells"):
    cell = load_cell(name, cells_dir)
    try:
        subckt_ports(netlist, name)
    except SimulationError as error:
        raise BalanceError(str(error)) from None
    clock = Clock()
    planned = runs(cell)
    print(f"balance {name}: {len(planned)} cycles on {jobs} workers from {netlist}", flush=True)

    def one(run):
        return clock.timed(lambda: simulate(cell, run, netlist, corner, options, Path(work) / name), f"{name} {run.label}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, planned))
    found = figures(cell, results, limit)
    data = [result.cell_fj for result in results if result.run.code.is_data]
    return {"cell": cell, "results": results, "figures": found, "vdd": corner.vdd,
            "cell_mean": float(np.mean(data)), "core_seconds": clock.seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay and energy of every data code of each dual-rail cell")
    parser.add_argument("cells", nargs="*", help="cells (default: every dual-rail cell of the library)")
    parser.add_argument("--schematic", action="store_true",
                        help="run on the schematic netlists, with the design margin, and write no doc")
    parser.add_argument("--config", default="signoff/sluice.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--netlists", help="folder of netlists (default: build/extracted, or build/netlist)")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--doc", help="report (default: doc/balance.rst, or build/balance/schematic.rst)")
    parser.add_argument("--work", default="build/balance")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    kind = "schematic" if arguments.schematic else "extracted"
    folder = Path(arguments.netlists or ("build/netlist" if arguments.schematic else "build/extracted"))
    doc = Path(arguments.doc or ("build/balance/schematic.rst" if arguments.schematic else "doc/balance.rst"))
    limit = SCHEMATIC_LIMIT if arguments.schematic else LIMIT
    command = "make balance-schematic" if arguments.schematic else "make balance"
    start = time.monotonic()
    try:
        setup = read_setup(arguments.config)
        corner = corner_of(setup, CORNER)
        names = arguments.cells or dual_rail_cells(setup.cells, arguments.cells_dir)
        if not names:
            raise BalanceError(f"{arguments.config} lists no dual-rail cell")
        rows = {} if arguments.schematic else read_pending(arguments.pending)

        studies, problems = [], []
        for name in names:
            netlist = folder / f"{name}.spice"
            result = study(name, netlist, corner, setup.options, Path(arguments.work) / kind, arguments.jobs,
                           limit, arguments.cells_dir)
            result["wiring"] = {} if arguments.schematic else wiring(result["cell"], netlist)
            studies.append(result)
            for figure in result["figures"]:
                mark = "MISS" if figure.missed else "met "
                print(f"balance {name}: {mark} {figure.key:28} spread {quoted(figure):>6} "
                      f"(worst {figure.worst})", flush=True)
            if arguments.schematic:
                problems += [f"{ROW_PREFIX}:{name}:{figure.key}: spread {quoted(figure)} over the design margin "
                             f"of {limit * 100:g}%" for figure in result["figures"] if figure.missed]
            else:
                problems += check_pending(name, result["figures"], rows)
            print(f"balance {name}: {result['core_seconds'] / 60:.1f} core-minutes", flush=True)

        spent = sum(result["core_seconds"] for result in studies) / 60
        cycles = sum(len(result["results"]) for result in studies)
        cost = (f"balance: {cycles} cycles of {', '.join(names)} on the {kind} netlist took {spent:.1f} "
                f"core-minutes in {(time.monotonic() - start) / 60:.1f} minutes on {arguments.jobs} workers")
        print(cost, flush=True)
        (Path(arguments.work) / kind).mkdir(parents=True, exist_ok=True)
        (Path(arguments.work) / kind / "cost.txt").write_text(cost + "\n")

        date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
        doc.parent.mkdir(parents=True, exist_ok=True)
        partial = doc.with_name(doc.name + ".partial")
        partial.write_text(report(studies, command, kind, limit, date))
        partial.replace(doc)
        print(f"balance: wrote {doc}", flush=True)
    except (BalanceError, FunctionError, SetupError, kit.KitError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"balance: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
