"""Slowest side states"""

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..files import write_whole
from .function import EDGES, FunctionError
from .trial import LOADS_PF, SLEWS_NS, Sweep, run_sweep

# The one table point at which side states are compared
SEARCH_POINT = (SLEWS_NS[2] * 1e-9, LOADS_PF[2] * 1e-12)


class SideStateError(Exception):
    """A side-state file is missing, garbled or no longer fits the cell's function."""


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    edge: int

    @property
    def name(self):
        return f"{self.related}->{self.pin} {EDGES[self.edge]}"


def candidates(function):
    """{(path, moved input): [arcs that the change makes]} over every side state."""
    found = {}
    for (related, pin, edge), changes in function.arcs().items():
        for change in changes:
            found.setdefault((change.path, change.moved), []).append(Arc(related, pin, edge))
    return found


def label(function, path, moved):
    levels = " ".join(f"{pin}={level}" for pin, level in zip(function.inputs, path[-2]))
    return f"{moved} {EDGES[path[-1][function.inputs.index(moved)]]} from {levels}"


def slowest(delays):
    """For each arc, the side state with the longest delay: {arc: (path, moved, delay)}.

    delays holds (path, moved, {arc: seconds}) for every side state that was run."""
    chosen = {}
    for path, moved, measured in delays:
        for arc, seconds in measured.items():
            if arc not in chosen or seconds > chosen[arc][2]:
                chosen[arc] = (path, moved, seconds)
    return chosen


def search(function, netlist, corner, options, folder, jobs):
    """Run every side state at the search point and keep the slowest for each arc."""
    folder = Path(folder)
    work = list(candidates(function).items())

    def run(index):
        (path, moved), arcs = work[index]
        sweep = Sweep(function.name, moved, path, label(function, path, moved), ", ".join(arc.name for arc in arcs))
        print(f"sidestates {function.name}: {sweep.label}", flush=True)
        result = run_sweep(function, sweep, netlist, corner, options, [SEARCH_POINT], folder / f"state{index}")[0]
        return path, moved, {arc: result.forward.delays[arc.pin] for arc in arcs}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        delays = list(pool.map(run, range(len(work))))
    return slowest(delays), delays


def write_sidestates(function, corner, chosen, delays, path):
    """cells/NAME/sidestates.json, with every side state's delay at the search point."""
    def state(path_, moved):
        return {"input": moved, "path": ["".join(map(str, vector)) for vector in path_]}

    arcs = sorted(chosen, key=lambda arc: (function.inputs.index(arc.related), list(function.outputs).index(arc.pin), -arc.edge))
    document = {
        "generated": "by make sidestates (python -m sluice.characterise --sidestates); do not edit",
        "cell": function.name,
        "corner": corner.name,
        "inputs": function.inputs,
        "point": {"slew_ns": round(SEARCH_POINT[0] * 1e9, 6), "load_pf": round(SEARCH_POINT[1] * 1e12, 6)},
        "arcs": [{"related": arc.related, "pin": arc.pin, "edge": EDGES[arc.edge],
                  "delay_ps": round(chosen[arc][2] * 1e12, 2), **state(*chosen[arc][:2]),
                  "others_ps": sorted(round(measured[arc] * 1e12, 2) for path_, moved, measured in delays
                                      if arc in measured)}
                 for arc in arcs],
    }
    write_whole(path, json.dumps(document, indent=1) + "\n")


def read_sidestates(function, path):
    """{arc: (path, moved)} from a side-state file, checked against the function."""
    path = Path(path)
    where = f"{function.name}: {path}"
    if not path.is_file():
        raise SideStateError(f"{where} not found; run make sidestates")
    try:
        document = json.loads(path.read_text())
        entries = document["arcs"]
        chosen = {}
        for entry in entries:
            arc = Arc(entry["related"], entry["pin"], EDGES.index(entry["edge"]))
            chosen[arc] = (tuple(tuple(int(level) for level in vector) for vector in entry["path"]), entry["input"])
        if document["inputs"] != function.inputs:
            raise SideStateError(f"{where} is for inputs {' '.join(document['inputs'])}")
    except (ValueError, KeyError, TypeError) as error:
        raise SideStateError(f"{where} cannot be read ({error!r})") from None
    if document.get("cell") != function.name:
        raise SideStateError(f"{where} is for cell {document.get('cell')}")

    # Each arc of the function, made by the state that the file names
    expected = {Arc(*key) for key in function.arcs()}
    if missing := sorted(arc.name for arc in expected - set(chosen)):
        raise SideStateError(f"{where} has no side state for {missing[0]}; run make sidestates")
    if extra := sorted(arc.name for arc in set(chosen) - expected):
        raise SideStateError(f"{where} names {extra[0]}, which the function does not make")
    for arc, (way, moved) in chosen.items():
        if not makes(function, way, moved, arc):
            raise SideStateError(f"{where}: the path given for {arc.name} does not make it; run make sidestates")
    return chosen


def makes(function, path, moved, arc):
    """Whether the last vector of path, reached one input at a time, makes the arc."""
    if len(path) < 2 or any(len(vector) != len(function.inputs) for vector in path):
        return False
    try:
        state = function.walk(path[:-1])
    except (FunctionError, IndexError):
        return False
    flipped = [pin for pin, old, new in zip(function.inputs, path[-2], path[-1]) if old != new]
    if flipped != [moved] or moved != arc.related or not state.known:
        return False
    after = function.settle(path[-1], state.stored)
    before, levels = function.levels(state), function.levels(after)
    return before[arc.pin] != levels[arc.pin] and levels[arc.pin] == arc.edge
