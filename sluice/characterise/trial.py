"""Sweep decks and their measures"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .function import EDGES
from .ngspice import SimulationError, header, read_columns, run_deck, subckt_ports

# Table axes of an X1 drive, from the kit's own range (ns, pF)
SLEWS_NS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# Thresholds of the kit's Liberty
DELAY_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)

# The side state is reached once, at a light load, one vector a step with quick edges
# (20 to 80%), and every point starts from the node voltages found there
QUICK_SLEW = 50e-12
WALK_STEP = 2e-9
WALK_LOAD = 1e-15

# Time from the side state to the start of the measured edge
LEAD_S = 0.2e-9

# Time given to the outputs after an edge, at the slow corner's pace
SETTLE_S = 1.0e-9
SETTLE_S_PER_F = 25e-9 / 1e-12

# Largest time step. A light load makes the output edge sharp, so the step shrinks with the load.
STEP_S = 10e-12
STEP_S_PER_F = 0.1e-12 / 1e-15
MOST_STEP_S = 40e-12

# At a slower corner the 2 ps floor of signoff's arcs tolerance no longer covers the step's error on a
# light load's edge (15% on DRORX1 at 1 fF), so the base of the step is a quarter there
PACED_STEP_S = 2.5e-12

# An output must end this close to its rail in each window
SETTLED_SHARE = 0.02

# Share of a window, at its end, over which the standing current is taken
STANDING_SHARE = 0.2


class MeasureError(Exception):
    """A measure of a sweep point cannot be taken."""


def ramp(slew):
    """Full length of a straight ramp whose 20 to 80% time is slew."""
    return slew / (SLEW_SHARES[1] - SLEW_SHARES[0])


def settle(load, pace=1):
    return pace * (SETTLE_S + SETTLE_S_PER_F * load)


def max_step(load, scale=1.0, pace=1):
    base = STEP_S if pace == 1 else PACED_STEP_S
    return pace * scale * min(MOST_STEP_S, base + STEP_S_PER_F * load)


def points(pace=1):
    """(slew, load) of every table point in seconds and farads; slews follow the corner's pace."""
    return [(slew * pace * 1e-9, load * 1e-12) for slew in SLEWS_NS for load in LOADS_PF]


@dataclass(frozen=True)
class Sweep:
    """One input edge from one side state, then its return edge."""

    cell: str
    pin: str
    path: tuple
    label: str
    serves: str = ""

    @property
    def before(self):
        return self.path[-2]

    @property
    def after(self):
        return self.path[-1]


@dataclass
class Timeline:
    edges: dict
    forward: tuple
    back: tuple
    event: float
    turn: float
    end: float


def timeline(sweep, inputs, slew, load, pace=1):
    """Input edges and the two measure windows of one point, from the side state at time zero."""
    length = ramp(slew)
    event = pace * LEAD_S + length / 2
    turn = event + length + settle(load, pace)
    end = turn + length / 2 + settle(load, pace)
    moved = inputs.index(sweep.pin)
    edges = {pin: [] for pin in inputs}
    edges[sweep.pin] += [(event, slew, sweep.after[moved]), (turn, slew, sweep.before[moved])]
    return Timeline(edges, (event - length / 2, turn - length / 2), (turn - length / 2, end), event, turn, end)


def walk_edges(path, inputs, pace=1):
    """Quick edges along a path of input vectors, one vector a step, and the time at which the last has settled."""
    edges = {pin: [] for pin in inputs}
    for step in range(1, len(path)):
        for at, pin in enumerate(inputs):
            if path[step][at] != path[step - 1][at]:
                edges[pin].append((step * pace * WALK_STEP, pace * QUICK_SLEW, path[step][at]))
    return edges, len(path) * pace * WALK_STEP


def pwl(start, edges, vdd):
    points = [(0.0, start * vdd)]
    for middle, slew, level in sorted(edges):
        half = ramp(slew) / 2
        points += [(middle - half, (1 - level) * vdd), (middle + half, level * vdd)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def node(pin):
    return pin.lower()


def check_ports(function, netlist):
    ports = subckt_ports(netlist, function.name)
    wanted = [*function.inputs, *function.outputs, "VDD", "VSS"]
    if missing := [port for port in wanted if port not in ports]:
        raise SimulationError(f"{function.name}: the extracted netlist {netlist} has no port {missing[0]}")
    if extra := [port for port in ports if port not in wanted]:
        raise SimulationError(f"{function.name}: the extracted netlist {netlist} has a port {extra[0]} "
                              "that the function does not name")
    return ports


def circuit(function, netlist, corner, options, title):
    ports = check_ports(function, netlist)
    return [f"* {title}", *header(corner, options), f'.include "{Path(netlist).resolve()}"',
            f"xdut {' '.join(node(port) for port in ports)} {function.name}",
            f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]


def walk_deck(function, sweep, netlist, corner, options):
    """A transient along the sweep's path that writes every node voltage at the side state."""
    lines = circuit(function, netlist, corner, options, f"{function.name} walk to {sweep.label} at {corner.name}")
    edges, end = walk_edges(sweep.path[:-1], function.inputs, corner.pace)
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({pwl(sweep.path[0][at], edges[pin], corner.vdd)})"
              for at, pin in enumerate(function.inputs)]
    lines += [f"cload_{node(pin)} {node(pin)} 0 {WALK_LOAD:g}" for pin in function.outputs]
    step = corner.pace * WALK_STEP
    lines += [".control", f"tran {step / 100:.3e} {end:.6e} 0 {step / 20:.3e}", "wrnodev side.ic",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(function, sweep, netlist, corner, options, points, step_scale=1.0, returns=None):
    """One deck that starts every (slew, load) point of a sweep from the walked side state.

    The points in returns (every point when None) run on through the return edge; the others stop soon
    after the forward window."""
    vdd = corner.vdd
    inputs, outputs = function.inputs, list(function.outputs)
    lines = circuit(function, netlist, corner, options, f"{function.name} {sweep.label} at {corner.name}")
    lines.append(".include side.ic")
    first = timeline(sweep, inputs, *points[0], corner.pace)
    for at, pin in enumerate(inputs):
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl(sweep.before[at], first.edges[pin], vdd)})")
    lines += [f"cload_{node(pin)} {node(pin)} 0 {points[0][1]:.6e}" for pin in outputs]

    probes = [*(f"v({node(pin)})" for pin in [*inputs, *outputs]), "i(vvdd)",
              *(f"i(v{node(pin)})" for pin in inputs)]
    lines += [".control", "set wr_singlescale", f"save {' '.join(probes)}"]
    for index, (slew, load) in enumerate(points):
        shape = timeline(sweep, inputs, slew, load, corner.pace)
        if index:
            lines += [f"alter @v{node(pin)}[pwl] = [ {pwl(sweep.before[at], shape.edges[pin], vdd)} ]"
                      for at, pin in enumerate(inputs)]
            lines += [f"alter cload_{node(pin)} = {load:.6e}" for pin in outputs]
        step = max_step(load, step_scale, corner.pace)
        stop = shape.end if returned(index, returns) else cut_stop(shape, slew, step)
        lines += [f"tran {step / 10:.3e} {stop:.6e} 0 {step:.3e}",
                  f"wrdata point{index}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def returned(index, returns):
    return returns is None or index in returns


def cut_stop(shape, slew, step):
    """End of a run that measures the forward edge alone.

    The deck rounds the window's end, so the measures read the first sample after it too, and that sample
    must come out as in the whole run. ngspice solves a run's last point otherwise than the same point in a
    longer run, and makes its first step after a corner a tenth of the smaller of the step before and the
    time to the next corner. So the run goes two steps past the corner, or to the end of the return ramp
    where that comes sooner."""
    length = ramp(slew)
    if length <= 2 * step:
        return shape.turn + length / 2
    return shape.forward[1] + 2 * step


# Measures

def crossing(time, volts, level, rising, start, end):
    """Time of the last crossing of level in the given sense inside [start, end], or None."""
    inside = (time >= start) & (time <= end)
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0) & inside[:-1] & inside[1:])
    if not at.size:
        return None
    at = at[-1]
    return float(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def value_at(time, volts, moment):
    return float(np.interp(moment, time, volts))


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[value_at(time, values, start)], values[inside], [value_at(time, values, end)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))


def charge(time, amperes, start, end):
    """Charge delivered over [start, end], less the current still flowing at its end.

    The trapezoidal method makes single current samples ring from step to step while their
    integral stays exact, so the standing current is the mean over the last part of the window.
    """
    tail = start + (1 - STANDING_SHARE) * (end - start)
    standing = integral(time, amperes, tail, end) / (end - tail)
    return integral(time, amperes, start, end) - standing * (end - start)


@dataclass
class Edge:
    """Measures of one input edge: delay and slew of each output that switched."""

    delays: dict
    slews: dict
    rising: dict
    energy: float
    input_charge: float


def measure_window(waves, function, pin, levels_before, levels_after, window, moment, vdd, what):
    """Delay and slew of every output that switches, the supply's energy and the input's charge."""
    time = waves["time"]
    start, end = window
    edge = EDGES[levels_after[pin]]
    delays, slews, rising = {}, {}, {}
    for output in function.outputs:
        volts = waves[f"v({node(output)})"]
        switching = levels_before[output] != levels_after[output]
        arc = f"arc {pin}->{output} {EDGES[levels_after[output]]}" if switching else f"{pin} {edge} with {output} held"
        for check, level, place in ((start, levels_before[output], "before"), (end, levels_after[output], "after")):
            if abs(value_at(time, volts, check) - level * vdd) > SETTLED_SHARE * vdd:
                raise MeasureError(f"{what}, {arc}: {output} is not at {level} {place} the {pin} edge "
                                   f"({value_at(time, volts, check):.3f} V at {check * 1e9:.3f} ns)")
        if not switching:
            continue
        rising[output] = bool(levels_after[output])
        middle = crossing(time, volts, DELAY_SHARE * vdd, rising[output], start, end)
        low, high = (crossing(time, volts, share * vdd, rising[output], start, end) for share in SLEW_SHARES)
        if None in (middle, low, high):
            raise MeasureError(f"{what}, {arc}: {output} does not cross its thresholds")
        delays[output] = middle - moment
        slews[output] = abs(high - low)
    energy = vdd * charge(time, -waves["i(vvdd)"], start, end)
    input_charge = charge(time, -waves[f"i(v{node(pin)})"], start, end)
    return Edge(delays, slews, rising, energy, input_charge)


@dataclass
class PointResult:
    """Measures of one point; back is None where the run stopped before the return edge."""

    slew: float
    load: float
    forward: Edge
    back: Edge | None


def point_name(slew, load):
    return f"point slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF"


def run_sweep(function, sweep, netlist, corner, options, points, folder, step_scale=1.0, returns=None):
    """Measures of every point of one sweep: a walk to the side state, then one ngspice run for all points.

    Only the points in returns (every point when None) measure the return edge."""
    folder = Path(folder)
    what = f"{function.name} {sweep.label}" + (f" ({sweep.serves})" if sweep.serves else "") + f" at {corner.name}"
    stored = side_state(function, sweep)
    run_deck(walk_deck(function, sweep, netlist, corner, options), folder, "walk",
             f"{what}, walk to the side state ahead of {point_name(*points[0])}")
    if not (folder / "side.ic").is_file():
        raise SimulationError(f"{what}: the walk to the side state wrote no node voltages")
    text, probes = sweep_deck(function, sweep, netlist, corner, options, points, step_scale, returns)
    for old in folder.glob("point*.txt"):
        old.unlink()
    try:
        run_deck(text, folder, "sweep", what)
    except SimulationError as error:
        reached = next((index for index in range(len(points)) if not (folder / f"point{index}.txt").is_file()), 0)
        raise SimulationError(str(error).replace(what, f"{what}, {point_name(*points[reached])}", 1)) from None

    before = function.levels(function.settle(sweep.before, stored))
    after_state = function.settle(sweep.after, stored)
    after = function.levels(after_state)
    back = function.levels(function.settle(sweep.before, after_state.stored))
    results = []
    for index, (slew, load) in enumerate(points):
        where = f"{what}, {point_name(slew, load)}"
        waves = read_columns(folder / f"point{index}.txt", probes, where)
        shape = timeline(sweep, function.inputs, slew, load, corner.pace)
        forward = measure_window(waves, function, sweep.pin, before, after, shape.forward, shape.event,
                                 corner.vdd, where)
        turned = None
        if returned(index, returns):
            turned = measure_window(waves, function, sweep.pin, after, back, shape.back, shape.turn,
                                    corner.vdd, f"{where}, return edge")
        results.append(PointResult(slew, load, forward, turned))
    return results


def side_state(function, sweep):
    """Stored values at the side state, by walking the sweep's path."""
    state = function.walk(sweep.path[:-1])
    if not state.known:
        raise MeasureError(f"{function.name} {sweep.label}: the path leaves a stored value unknown")
    return state.stored
