"""Slowest side states"""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..files import write_whole
from .function import EDGES, FunctionError
from .trial import LOADS_PF, SLEWS_NS, Sweep, run_sweep

# Side states are compared at the four corners of a table: the fastest and slowest input with the
# lightest and heaviest load, as (slew, load) indices
CORNER_POINTS = ((0, 0), (0, len(LOADS_PF) - 1), (len(SLEWS_NS) - 1, 0), (len(SLEWS_NS) - 1, len(LOADS_PF) - 1))

# A state is swept over the whole table when it is this close to the slowest at one corner point
MARGIN = 0.0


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


def walked(path):
    """The input vectors of a side state's path, as 0100-0110-1110."""
    return "-".join("".join(map(str, vector)) for vector in path)


def corner_points(pace=1, at=CORNER_POINTS):
    """(slew, load) of table points given as (slew, load) indices, in seconds and farads; slews follow
    the corner's pace."""
    return [(SLEWS_NS[slew] * pace * 1e-9, LOADS_PF[load] * 1e-12) for slew, load in at]


def screen(function, netlist, corner, options, folder, jobs, clock, at=CORNER_POINTS):
    """Every side state at the table points at (the corner points unless given), each from its own walk,
    forward edge only.

    Returns [((path, moved), label, {arc: [seconds at each point]})] in the order of candidates."""
    work = list(candidates(function).items())
    chosen = corner_points(corner.pace, at)

    def run(index):
        (path, moved), arcs = work[index]
        sweep = Sweep(function.name, moved, path, label(function, path, moved), ", ".join(arc.name for arc in arcs))
        results = clock.timed(lambda: run_sweep(function, sweep, netlist, corner, options, chosen,
                                                Path(folder) / f"state{index}", returns=set()),
                              f"{corner.name} {function.name} {sweep.label}", (corner.name, function.name))
        return (path, moved), sweep.label, {arc: [result.forward.delays[arc.pin] for result in results] for arc in arcs}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, range(len(work))))


def swept(states, margin=MARGIN):
    """{arc: [states to sweep]}: those within margin of the slowest at one corner point at least.

    states holds (key, label, {arc: [seconds at each point]}) for every side state that was run."""
    slowest = {}
    for _, _, measured in states:
        for arc, delays in measured.items():
            slowest[arc] = [max(pair) for pair in zip(slowest.get(arc, delays), delays)]
    chosen = {}
    for key, _, measured in states:
        for arc, delays in measured.items():
            if any(delay >= (1 - margin) * most for delay, most in zip(delays, slowest[arc])):
                chosen.setdefault(arc, []).append(key)
    return chosen


# Side-state files

def state_entry(key, delays):
    path, moved = key
    return {"input": moved, "path": ["".join(map(str, vector)) for vector in path],
            "delay_ps": [round(delay * 1e12, 2) for delay in delays]}


def write_sidestates(function, screens, path):
    """cells/NAME/sidestates.json: for each corner and arc, the states swept and their corner-point delays.

    screens is [(corner, states)], states as screen returns them."""
    corners = []
    for corner, states in screens:
        chosen = swept(states)
        delays = {(key, arc): measured[arc] for key, _, measured in states for arc in measured}
        counts = {arc: sum(arc in measured for _, _, measured in states) for arc in chosen}
        arcs = [{"related": arc.related, "pin": arc.pin, "edge": EDGES[arc.edge], "states": counts[arc],
                 "swept": [state_entry(key, delays[key, arc]) for key in chosen[arc]]}
                for arc in (Arc(*key) for key in function.arcs()) if arc in chosen]
        corners.append({"corner": corner.name, "pace": corner.pace, "arcs": arcs})
    document = {
        "generated": "by make sidestates (python -m sluice.characterise --sidestates); do not edit",
        "cell": function.name,
        "inputs": function.inputs,
        "margin": MARGIN,
        "points": [{"slew_ns": SLEWS_NS[slew], "load_pf": LOADS_PF[load]} for slew, load in CORNER_POINTS],
        "corners": corners,
    }
    write_whole(path, compact(json.dumps(document, indent=1)) + "\n")


def compact(text):
    """Short lists of numbers or names on one line."""
    return re.sub(r"\[\n\s*([^\[\]{}]*?)\n\s*\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)


def read_sidestates(function, path):
    """{corner name: (pace, {arc: [(path, moved)]})} from a side-state file, checked against the function."""
    path = Path(path)
    where = f"{function.name}: {path}"
    if not path.is_file():
        raise SideStateError(f"{where} not found; run make sidestates")
    try:
        document = json.loads(path.read_text())
        if document["inputs"] != function.inputs:
            raise SideStateError(f"{where} is for inputs {' '.join(document['inputs'])}")
        found = {}
        for corner in document["corners"]:
            chosen = {}
            for entry in corner["arcs"]:
                arc = Arc(entry["related"], entry["pin"], EDGES.index(entry["edge"]))
                chosen[arc] = [(tuple(tuple(int(level) for level in vector) for vector in state["path"]), state["input"])
                               for state in entry["swept"]]
            found[corner["corner"]] = (int(corner["pace"]), chosen)
    except (ValueError, KeyError, TypeError) as error:
        raise SideStateError(f"{where} cannot be read ({error!r})") from None
    if document.get("cell") != function.name:
        raise SideStateError(f"{where} is for cell {document.get('cell')}")
    if not found:
        raise SideStateError(f"{where} gives no corner; run make sidestates")

    # Each arc of the function at each corner, made by every state that the file names
    expected = {Arc(*key) for key in function.arcs()}
    for corner, (_, chosen) in found.items():
        at = f"{where} at {corner}"
        if missing := sorted(arc.name for arc in expected - set(chosen)):
            raise SideStateError(f"{at} has no side state for {missing[0]}; run make sidestates")
        if extra := sorted(arc.name for arc in set(chosen) - expected):
            raise SideStateError(f"{at} names {extra[0]}, which the function does not make")
        for arc, keys in chosen.items():
            if not keys:
                raise SideStateError(f"{at} sweeps no state for {arc.name}; run make sidestates")
            for way, moved in keys:
                if not makes(function, way, moved, arc):
                    raise SideStateError(f"{at}: a path given for {arc.name} does not make it; run make sidestates")
    return found


def chosen_at(function, found, corner, path):
    """The arcs and states of one corner, whose pace must be the one the file was made at."""
    if corner.name not in found:
        raise SideStateError(f"{function.name}: {path} has no corner {corner.name}; run make sidestates")
    pace, chosen = found[corner.name]
    if pace != corner.pace:
        raise SideStateError(f"{function.name}: {path} was made at pace {pace} for {corner.name}, which now runs "
                             f"at pace {corner.pace}; run make sidestates")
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
