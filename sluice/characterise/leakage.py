"""Leakage per state"""

import re
from pathlib import Path

from .ngspice import SimulationError, read_columns, run_deck
from .trial import WALK_LOAD, WALK_STEP, circuit, node, pwl, walk_edges

# States averaged under one Liberty condition
MOST_STATES = 2

# An output or a stored node of a state sits this close to its rail
RAIL_SHARE = 0.1

# Conductance from each stored net to its level, falling over one DC sweep a state; the last point is
# the cell alone
RELEASE_SIEMENS = (1, 1e-3, 1e-6, 1e-9, 1e-12, 1e-15, 1e-18, 0)

NODESET = re.compile(r"^\.(?:ic|nodeset)\s+v\((\S+)\)\s*=\s*(\S+)", re.I)
SINGULAR = re.compile(r"singular matrix:\s*check node (\S+)", re.I)


def leakage_states(function):
    """{when: [state]}, a few states for each condition on the inputs and outputs."""
    found = {}
    for state in function.stable_states():
        members = found.setdefault(function.when(state), [])
        if len(members) < MOST_STATES:
            members.append(state)
    return found


def walk_deck(function, netlist, corner, options, walks):
    """Transients that reach each state along its path and write every node voltage there."""
    lines = circuit(function, netlist, corner, options, f"{function.name} leakage states at {corner.name}")
    shapes = []
    for _, path in walks:
        edges, end = walk_edges(path, function.inputs, corner.pace)
        shapes.append(({pin: pwl(path[0][at], edges[pin], corner.vdd) for at, pin in enumerate(function.inputs)}, end))
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({shapes[0][0][pin]})" for pin in function.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 {WALK_LOAD:g}" for pin in function.outputs]
    lines += [".control"]
    for index, (shape, end) in enumerate(shapes):
        if index:
            lines += [f"alter @v{node(pin)}[pwl] = [ {shape[pin]} ]" for pin in function.inputs]
        step = corner.pace * WALK_STEP
        lines += [f"tran {step / 100:.3e} {end:.3e} 0 {step / 20:.3e}", f"wrnodev state{index}.ic",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stored_node(function, name):
    """Node of the net that carries a state: the port itself, else the net inside the cell."""
    net = function.nets[name]
    if net in (*function.inputs, *function.outputs):
        return node(net)
    return f"xdut.{node(net)}"


def probes(function):
    """The supply current, the outputs and the stored nodes, each once."""
    stored = [f"v({stored_node(function, name)})" for name in function.states]
    return list(dict.fromkeys(["i(vvdd)", *(f"v({node(pin)})" for pin in function.outputs), *stored]))


def leakage_deck(function, netlist, corner, options, states):
    """One cell that is set to each state in turn and then let go, one DC sweep a state.

    An op starts afresh and loses a held state, and a DC walk of the inputs loses held states wherever
    Newton fails on a switching edge and ngspice solves that point afresh. So each sweep starts with the
    stored nets pulled to their levels, where the solution is unique, and the pull falls to zero."""
    lines = circuit(function, netlist, corner, options, f"{function.name} leakage at {corner.name}")
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in function.inputs]
    release = ", ".join(f"{at}, {siemens:g}" for at, siemens in enumerate(RELEASE_SIEMENS))
    lines.append("vrelease release 0 0")

    # A net inside the cell is reached by its flattened name
    for name in function.states:
        held, level = stored_node(function, name), f"level_{node(name)}"
        lines += [f"v{level} {level} 0 0",
                  f"bpull_{node(name)} {held} 0 i = pwl(v(release), {release}) * (v({held}) - v({level}))"]

    lines += [".control", "set wr_singlescale", "set appendwrite"]
    for state in states:
        levels = function.levels(state)
        lines += [f"alter v{node(pin)} = {levels[pin] * corner.vdd:g}" for pin in function.inputs]
        lines += [f"alter vlevel_{node(name)} = {level * corner.vdd:g}"
                  for name, level in zip(function.states, state.stored)]
        lines += [f"dc vrelease 0 {len(RELEASE_SIEMENS) - 1} 1", f"wrdata leakage.txt {' '.join(probes(function))}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_leakage(function, netlist, corner, options, folder):
    """{when: watts}, the mean supply power of the states under each condition."""
    groups = leakage_states(function)
    states = [state for members in groups.values() for state in members]
    what = f"{function.name} leakage at {corner.name}"
    written = Path(folder) / "leakage.txt"
    written.unlink(missing_ok=True)
    log = run_deck(leakage_deck(function, netlist, corner, options, states), folder, "leakage", what)

    # A pull on a net that the cell does not have leaves a floating node, which ngspice only warns of
    if match := SINGULAR.search(log):
        raise SimulationError(f"{what}: ngspice found a singular matrix at {match.group(1)}; "
                              "is every net of the function in the netlist?")
    return read_leakage(function, groups, written, corner, what)


def read_leakage(function, groups, path, corner, what):
    """Mean supply power under each condition, from the last point of each state's sweep."""
    columns = read_columns(path, probes(function), what)
    count = len(RELEASE_SIEMENS)
    watts, index = {}, 0
    for when, members in groups.items():
        found = []
        for state in members:
            at = (index + 1) * count - 1
            if at >= columns["time"].size or round(columns["time"][at]) != count - 1:
                raise SimulationError(f"{what}: ngspice wrote no operating point for state {when}")
            levels = function.levels(state)
            for name, level in zip(function.states, state.stored):
                volts = columns[f"v({stored_node(function, name)})"][at]
                if abs(volts - level * corner.vdd) > RAIL_SHARE * corner.vdd:
                    raise SimulationError(f"{what}: state {when} is not held: {name} ({function.nets[name]}) "
                                          f"is at {volts:.3f} V, not {level}")
            for pin in function.outputs:
                volts = columns[f"v({node(pin)})"][at]
                if abs(volts - levels[pin] * corner.vdd) > RAIL_SHARE * corner.vdd:
                    raise SimulationError(f"{what}: state {when} does not hold {pin} at {levels[pin]} "
                                          f"({volts:.3f} V)")
            current = -columns["i(vvdd)"][at]
            if current <= 0:
                raise SimulationError(f"{what}: state {when} draws {current:g} A from VDD")
            found.append(current * corner.vdd)
            index += 1
        watts[when] = sum(found) / len(found)
    return watts
