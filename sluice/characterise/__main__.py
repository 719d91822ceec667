"""Characterisation runs"""

import argparse
import collections
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..lefcheck import LefError, read_lef
from .function import FunctionError, load_function
from .leakage import measure_leakage
from .liberty import LibertyError, write_library
from .ngspice import Clock, SimulationError
from .pace import paced
from .setup import SetupError, corners_of, read_setup
from .sidestates import SideStateError, chosen_at, read_sidestates, screen, write_sidestates
from .tables import POINTS, assemble, plan, return_points
from .trial import MeasureError, points, run_sweep

ERRORS = (FunctionError, SimulationError, MeasureError, SideStateError, SetupError, LibertyError, LefError, ValueError)


def cell_area(name, lef_dir):
    macro = read_lef(Path(lef_dir) / f"{name}.lef", name)
    return macro.width * macro.height / 1e6


def library_name(corner):
    """sluice_ with the process, supply and temperature in the kit's form, as sluice_ss_1p08V_125C."""
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{'m' if corner.temp < 0 else ''}{abs(corner.temp):g}"
    return f"sluice_{corner.process}_{volts}V_{temp}C"


def characterise(setup, corners, names, arguments):
    """Every cell at every corner from one pool of ngspice runs, then one Liberty file a corner."""
    functions = {name: load_function(name, arguments.cells_dir) for name in names}
    areas = {name: cell_area(name, arguments.lef) for name in names}
    corners = paced(corners, setup.options, Path(arguments.work) / "pace")

    # The side states of each corner, swept at every point of its tables
    plans = {}
    for name, function in functions.items():
        path = Path(arguments.cells_dir) / name / "sidestates.json"
        found = read_sidestates(function, path)
        for corner in corners:
            plans[corner.name, name] = plan(function, chosen_at(function, found, corner, path))

    # Largest cells first, so that the pool ends evenly
    order = sorted(names, key=lambda name: -len(functions[name].states) * len(functions[name].inputs))
    tasks = [(corner, name, index) for corner in corners for name in order
             for index in ["leakage", *range(len(plans[corner.name, name]))]]

    clock = Clock()
    count = sum(len(planned) for planned in plans.values())
    print(f"characterise: {count} sweeps of {len(POINTS)} points and {len(names) * len(corners)} leakage runs "
          f"on {arguments.jobs} workers", flush=True)

    def run(task):
        corner, name, index = task
        netlist = Path(arguments.extracted) / f"{name}.spice"
        folder = Path(arguments.work) / corner.name / name
        tags = (corner.name, name)
        if index == "leakage":
            return clock.timed(lambda: measure_leakage(functions[name], netlist, corner, setup.options, folder / "leakage"),
                               f"{corner.name} {name} leakage", tags)
        entry = plans[corner.name, name][index]
        return clock.timed(lambda: run_sweep(functions[name], entry.sweep, netlist, corner, setup.options,
                                             points(corner.pace), folder / f"sweep{index}",
                                             returns=return_points(entry)),
                           f"{corner.name} {name} {entry.sweep.label}", tags)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, tasks))
    wall = time.monotonic() - start

    written = []
    for corner in corners:
        cells = []
        for name in names:
            found = [result for (done, cell, _), result in zip(tasks, results) if done == corner and cell == name]
            leakage, sweeps = found[0], found[1:]
            tables = assemble(functions[name], plans[corner.name, name], sweeps, corner.vdd, leakage)
            cells.append((functions[name], tables, areas[name]))
            for arc in sorted(tables.states, key=lambda arc: arc.name):
                given = collections.Counter(tables.states[arc].flat)
                if len(given) > 1:
                    shares = ", ".join(f"{state} at {count}" for state, count in given.most_common())
                    print(f"characterise: {corner.name} {name} {arc.name} from {len(given)} states: {shares} points",
                          flush=True)
        path = Path(arguments.out) / f"{library_name(corner)}.lib"
        written.append(write_library(path, library_name(corner), corner, cells))
        print(f"characterise: wrote {path}", flush=True)
    summary = [f"characterise: {clock.jobs} sweeps and leakage runs took {clock.seconds / 60:.1f} core-minutes "
               f"in {wall / 60:.1f} minutes on {arguments.jobs} workers"]
    for kind, tags in (("corner", [corner.name for corner in corners]), ("cell", names)):
        shares = ", ".join(f"{tag} {clock.tagged.get(tag, 0.0) / 60:.1f}" for tag in tags)
        summary.append(f"characterise: core-minutes by {kind}: {shares}")
    print("\n".join(summary), flush=True)
    (Path(arguments.work) / "cost.txt").write_text("\n".join(summary) + "\n")
    return written


def find_sidestates(setup, corners, names, arguments):
    """Every side state at the corner points of every corner, and the states to sweep, into each cell's file."""
    corners = paced(corners, setup.options, Path(arguments.work) / "pace")
    clock = Clock()
    start = time.monotonic()
    for name in names:
        function = load_function(name, arguments.cells_dir)
        netlist = Path(arguments.extracted) / f"{name}.spice"
        screens = []
        for corner in corners:
            folder = Path(arguments.work) / "sidestates" / corner.name / name
            states = screen(function, netlist, corner, setup.options, folder, arguments.jobs, clock)
            screens.append((corner, states))
        path = Path(arguments.cells_dir) / name / "sidestates.json"
        write_sidestates(function, screens, path)
        print(f"sidestates {name}: {len(screens[0][1])} side states at {len(corners)} corners, wrote {path}",
              flush=True)
    print(f"sidestates: {clock.jobs} sweeps took {clock.seconds / 60:.1f} core-minutes in "
          f"{(time.monotonic() - start) / 60:.1f} minutes on {arguments.jobs} workers", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells in ngspice and write Liberty")
    parser.add_argument("--config", default="signoff/sluice.toml")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner with a lib)")
    parser.add_argument("--cells", nargs="+", help="cells (default: the configuration's library)")
    parser.add_argument("--sidestates", action="store_true",
                        help="run every side state at the corner points of each corner and write the states to sweep")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    try:
        setup = read_setup(arguments.config)
        names = arguments.cells or setup.cells
        corners = corners_of(setup, arguments.corner, arguments.config)
        if arguments.sidestates:
            find_sidestates(setup, corners, names, arguments)
        else:
            characterise(setup, corners, names, arguments)
    except ERRORS as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
