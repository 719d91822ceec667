"""Slowest side-state check"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..pending import PENDING, read_rows, unlisted
from ..characterise.function import EDGES, FunctionError, load_function
from ..characterise.liberty import LibertyError, read_library, slews_ns, values_of
from ..characterise.ngspice import Clock, SimulationError
from ..characterise.pace import paced
from ..characterise.setup import SetupError, corners_of, read_setup
from ..characterise.sidestates import CORNER_POINTS, Arc, corner_points, screen, walked
from ..characterise.trial import LOADS_PF, SLEWS_NS, MeasureError

# The customer's bar: an entry fails only when it is short by both
LIMIT_SHARE = 0.05
LIMIT_S = 2e-12

ROW_PREFIX = "slowest"

# Relative agreement of a table's axes with the corner's points
AXIS_SHARE = 1e-4


class SlowestError(Exception):
    """The check cannot run, or a table cannot be read."""


@dataclass
class Finding:
    """One table entry against the slowest side state at its point."""

    cell: str
    corner: str
    arc: Arc
    slew: float
    load: float
    table: float
    slowest: float
    state: str

    @property
    def short(self):
        return self.slowest - self.table

    @property
    def share(self):
        return self.short / self.slowest

    @property
    def missed(self):
        return self.short > LIMIT_S and self.share > LIMIT_SHARE

    @property
    def key(self):
        arc = f"{self.arc.related}_{self.arc.pin}_{EDGES[self.arc.edge]}"
        return f"{ROW_PREFIX}:{self.cell}:{self.corner}:{arc}"

    @property
    def where(self):
        return f"{shown(self.slew)}, {self.load * 1e12:.4g} pF"


# Tables

def table_delays(path, function, corner):
    """{arc: 5 by 5 delays in seconds} of a cell in a Liberty file, checked against the function and corner."""
    try:
        library = read_library(path)
    except LibertyError as error:
        raise SlowestError(str(error)) from None
    where = f"{function.name} in {path}"
    cell = library.first("cell", function.name)
    if cell is None:
        raise SlowestError(f"{path} has no cell {function.name}")
    slews = slews_ns(corner)

    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            for edge in (1, 0):
                group = timing.first(f"cell_{EDGES[edge]}")
                if group is None:
                    continue
                arc = Arc(related, pin.name, edge)
                try:
                    values = values_of(group)
                    axes = [[float(word) for word in group.attributes[name][0].replace(",", " ").split()]
                            for name in ("index_1", "index_2")]
                except (LibertyError, KeyError, IndexError, ValueError):
                    raise SlowestError(f"{where}: the {arc.name} table cannot be read") from None
                if values.shape != (len(SLEWS_NS), len(LOADS_PF)):
                    raise SlowestError(f"{where}: the {arc.name} table is {values.shape[0]} by {values.shape[1]}")
                for axis, wanted, name in ((axes[0], slews, "slews"), (axes[1], LOADS_PF, "loads")):
                    if len(axis) != len(wanted) or not np.allclose(axis, wanted, rtol=AXIS_SHARE, atol=0):
                        raise SlowestError(f"{where}: the {arc.name} table's {name} are not those of {corner.name}")
                found[arc] = values * 1e-9

    wanted = {Arc(*key) for key in function.arcs()}
    if missing := sorted(arc.name for arc in wanted - set(found)):
        raise SlowestError(f"{where}: no table for {missing[0]}")
    if extra := sorted(arc.name for arc in set(found) - wanted):
        raise SlowestError(f"{where}: a table for {extra[0]}, which the function does not make")
    return {Arc(*key): found[Arc(*key)] for key in function.arcs()}


# Side states

def compare(cell, corner, tables, states):
    """A finding at each corner point of each arc, against the slowest state that makes the arc.

    states holds (key, label, {arc: [seconds at each corner point]}) for every side state, as screen
    returns them."""
    findings = []
    points = corner_points(corner.pace)
    for arc, table in tables.items():
        for number, at in enumerate(CORNER_POINTS):
            delays = [(measured[arc][number], f"{name}, path {walked(key[0])}") for key, name, measured in states
                      if arc in measured]
            if not delays:
                raise SlowestError(f"{cell} at {corner.name}: no side state makes {arc.name}")
            slowest, state = max(delays, key=lambda entry: entry[0])
            findings.append(Finding(cell, corner.name, arc, *points[number], float(table[at]), slowest, state))
    return findings


def worst(findings):
    """The finding of each row key that falls shortest of its slowest state."""
    chosen = {}
    for finding in findings:
        if finding.key not in chosen or finding.share > chosen[finding.key].share:
            chosen[finding.key] = finding
    return chosen


# Pending rows

def quoted(finding):
    return f"{finding.share * 100:.1f}%"


def check_pending(findings, rows, prefix):
    """Problems: a miss without its row, a row that quotes another figure, a row without a miss."""
    misses = {key: (quoted(finding), f"table {shown(finding.table)} lies {quoted(finding)} below the "
                    f"slowest side state at {finding.where}")
              for key, finding in worst(findings).items() if finding.missed}
    return unlisted(prefix, misses, rows, "every entry meets the bar")


def shown(seconds):
    """A delay in ps, ns or us, whichever gives it in four digits or fewer before the point."""
    for scale, unit in ((1e12, "ps"), (1e9, "ns"), (1e6, "us")):
        if abs(seconds) * scale < 1e4 or unit == "us":
            return f"{seconds * scale:.1f} {unit}"


def line(finding):
    mark = "MISS" if finding.missed else "met "
    return (f"slowest {finding.cell} {finding.corner}: {mark} {finding.arc.name:14} at {finding.where}: "
            f"table {shown(finding.table)}, slowest {shown(finding.slowest)} ({finding.state}), "
            f"{finding.share * 100:+.1f}% short")


# Runs

def main(argv=None):
    parser = argparse.ArgumentParser(description="Every side state at the corner points of each table, "
                                                 "against the committed Liberty")
    parser.add_argument("cells", nargs="*", help="cells (default: the configuration's library)")
    parser.add_argument("--config", default="signoff/sluice.toml")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner with a lib)")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--work", default="build/slowest")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    clock = Clock()
    try:
        setup = read_setup(arguments.config)
        names = arguments.cells or setup.cells
        corners = corners_of(setup, arguments.corner, arguments.config)
        rows = read_rows(arguments.pending, SlowestError)
        corners = paced(corners, setup.options, Path(arguments.work) / "pace")

        findings = []
        for corner in corners:
            if not corner.lib:
                raise SlowestError(f"corner {corner.name} has no lib to check")
            for name in names:
                function = load_function(name, arguments.cells_dir)
                tables = table_delays(corner.lib[0], function, corner)
                netlist = Path(arguments.extracted) / f"{name}.spice"
                states = screen(function, netlist, corner, setup.options, Path(arguments.work) / corner.name / name,
                                arguments.jobs, clock)
                found = compare(name, corner, tables, states)
                print(f"slowest {name} {corner.name}: {len(states)} side states, {len(tables)} arcs", flush=True)
                for finding in sorted(worst(found).values(), key=lambda finding: finding.key):
                    print(line(finding), flush=True)
                findings += found
    except (SlowestError, SimulationError, MeasureError, FunctionError, SetupError) as error:
        print(f"slowest: {error}", file=sys.stderr)
        return 1

    # Rows of the cells and corners run here only
    problems = []
    for corner in corners:
        for name in names:
            prefix = f"{ROW_PREFIX}:{name}:{corner.name}:"
            problems += check_pending([finding for finding in findings if finding.key.startswith(prefix)],
                                      rows, prefix)
    missed = sum(finding.missed for finding in worst(findings).values())
    summary = (f"slowest: {len(findings)} entries, {missed} arcs short of the bar; {clock.jobs} sweeps took "
               f"{clock.seconds / 60:.1f} core-minutes in {(time.monotonic() - start) / 60:.1f} minutes on "
               f"{arguments.jobs} workers")
    print(summary, flush=True)
    (Path(arguments.work) / "cost.txt").write_text(summary + "\n")
    for problem in problems:
        print(f"slowest: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
