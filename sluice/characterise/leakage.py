"""Leakage per state"""

import re
from pathlib import Path

from .ngspice import SimulationError, header, run_deck
from .trial import WALK_LOAD, WALK_STEP, check_ports, circuit, node, pwl, walk_edges

# States averaged under one Liberty condition
MOST_STATES = 2

NODESET = re.compile(r"^\.(?:ic|nodeset)\s+v\((\S+)\)\s*=\s*(\S+)", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def leakage_states(function):
    """{when: [(state, path)]}, a few states for each condition on the inputs and outputs."""
    paths, _ = function.explore()
    found = {}
    for state in function.stable_states():
        members = found.setdefault(function.when(state), [])
        if len(members) < MOST_STATES:
            members.append((state, paths[state]))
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


def op_deck(function, netlist, corner, options, walks, folder):
    """One operating point of every state, each an instance with its own sources, started at its walk's end."""
    ports = check_ports(function, netlist)
    lines = [f"* {function.name} leakage at {corner.name}", *header(corner, options),
             f'.include "{Path(netlist).resolve()}"']
    prints = []
    for index, (state, _) in enumerate(walks):
        levels = function.levels(state)
        lines += [f".subckt state{index}", f"xdut {' '.join(node(port) for port in ports)} {function.name}",
                  f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        lines += [f"v{node(pin)} {node(pin)} 0 {levels[pin] * corner.vdd:g}" for pin in function.inputs]
        lines += [".ends", f"x{index} state{index}"]

        # Every node starts where the walk left it
        written = Path(folder) / f"state{index}.ic"
        if not written.is_file():
            raise SimulationError(f"{function.name} leakage at {corner.name}: ngspice wrote no {written.name}")
        for line in written.read_text().splitlines():
            if match := NODESET.match(line.strip()):
                lines.append(f".nodeset v(x{index}.{match.group(1)})={match.group(2)}")
        prints.append(f"print -i(v.x{index}.vvdd) " + " ".join(f"v(x{index}.{node(pin)})" for pin in function.outputs))
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_leakage(function, netlist, corner, options, folder):
    """{when: watts}, the mean supply power of the states under each condition."""
    groups = leakage_states(function)
    walks = [member for members in groups.values() for member in members]
    what = f"{function.name} leakage at {corner.name}"
    run_deck(walk_deck(function, netlist, corner, options, walks), folder, "walk", what)
    log = run_deck(op_deck(function, netlist, corner, options, walks, folder), folder, "leakage", what)
    return read_leakage(function, groups, log, corner, what)


def read_leakage(function, groups, log, corner, what):
    """Mean supply power under each condition, from the printed operating points in order."""
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{what}: '{line.strip()}' is not a number") from None

    watts, index = {}, 0
    for when, members in groups.items():
        found = []
        for state, _ in members:
            current = values.get(f"-i(v.x{index}.vvdd)")
            if current is None:
                raise SimulationError(f"{what}: ngspice printed no supply current for state {when}")
            levels = function.levels(state)
            for pin in function.outputs:
                volts = values.get(f"v(x{index}.{node(pin)})")
                if volts is None or abs(volts - levels[pin] * corner.vdd) > 0.1 * corner.vdd:
                    raise SimulationError(f"{what}: the operating point of state {when} does not hold "
                                          f"{pin} at {levels[pin]}")
            if current <= 0:
                raise SimulationError(f"{what}: state {when} draws {current:g} A from VDD")
            found.append(current * corner.vdd)
            index += 1
        watts[when] = sum(found) / len(found)
    return watts
