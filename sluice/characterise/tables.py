"""Sweep plan and tables"""

from dataclasses import dataclass, field

import numpy as np

from .sidestates import label, walked
from .trial import LOADS_PF, SLEWS_NS, Sweep, points

POINTS = points()
SHAPE = (len(SLEWS_NS), len(LOADS_PF))

# Input charge, and with it the pin capacitance, is taken at the lightest load
CHARGE_LOAD = 0


@dataclass
class Planned:
    """A sweep and the arcs that its forward and its return edge serve."""

    sweep: Sweep
    forward: list
    back: list


def plan(function, chosen):
    """The sweeps that measure every arc in each of its chosen side states, each run once.

    chosen is {arc: [(path, moved)]}. A chosen change that is the return edge of another chosen sweep
    rides on that sweep."""
    groups = {}
    for arc, keys in chosen.items():
        for key in keys:
            groups.setdefault(key, []).append(arc)
    keys = sorted(groups, key=lambda key: (function.inputs.index(key[1]), key[0]))

    starts = {key: function.walk(key[0][:-1]) for key in keys}
    planned, served = [], set()
    for key in keys:
        if key in served:
            continue
        path, moved = key
        forward, back = list(groups[key]), []
        after = function.settle(path[-1], starts[key].stored)
        for other in keys:
            if other != key and other not in served and other[1] == moved and starts[other] == after:
                back += groups[other]
                served.add(other)
        served.add(key)
        serves = ", ".join(arc.name for arc in forward + back)
        planned.append(Planned(Sweep(function.name, moved, path, label(function, path, moved), serves), forward, back))
    return planned


@dataclass
class CellTables:
    """Liberty figures of one cell at one corner, in seconds, farads, joules and watts."""

    delay: dict
    slew: dict
    energy: dict
    capacitance: dict
    leakage: dict
    sweeps: int = 0

    # Label of the side state that gives each delay entry
    states: dict = field(default_factory=dict)


def charged(index):
    """Whether the tables take the input charge at a point."""
    return np.unravel_index(index, SHAPE)[1] == CHARGE_LOAD


def return_points(entry):
    """Points whose return window the tables read: all when the return edge serves an arc, else
    those at which the input charge is taken."""
    return {index for index in range(len(POINTS)) if entry.back or charged(index)}


def assemble(function, planned, results, vdd, leakage):
    """Tables from the measured points of every planned sweep.

    Where several sweeps measure an arc, each entry comes from the slowest of them at that point, its
    transition and energy from the same sweep, and the first in plan order wins a tie."""
    delay, slew, energy, states = {}, {}, {}, {}
    charges = {pin: {0: [], 1: []} for pin in function.inputs}
    for entry, points in zip(planned, results):
        moved_at = function.inputs.index(entry.sweep.pin)
        for arcs, side in ((entry.forward, "forward"), (entry.back, "back")):
            for arc in arcs:
                if arc not in delay:
                    delay[arc], slew[arc], energy[arc] = np.full(SHAPE, -np.inf), np.zeros(SHAPE), np.zeros(SHAPE)
                    states[arc] = np.full(SHAPE, "", dtype=object)
                for index, point in enumerate(points):
                    edge = getattr(point, side)
                    at = np.unravel_index(index, SHAPE)
                    if edge.delays[arc.pin] > delay[arc][at]:
                        delay[arc][at] = edge.delays[arc.pin]
                        slew[arc][at] = edge.slews[arc.pin]
                        energy[arc][at] = internal_energy(edge, point.load, vdd)
                        name = f"{entry.sweep.label}, path {walked(entry.sweep.path)}"
                        states[arc][at] = name if side == "forward" else f"return of {name}"

        # Input charge at the lightest load, over both edges of the moved pin; a falling edge takes charge back
        level = entry.sweep.after[moved_at]
        for index, point in enumerate(points):
            if charged(index):
                for edge, taken in ((level, point.forward.input_charge), (1 - level, point.back.input_charge)):
                    charges[entry.sweep.pin][edge].append(taken if edge else -taken)

    capacitance = {}
    for pin, by_edge in charges.items():
        if not by_edge[0] or not by_edge[1]:
            raise ValueError(f"{function.name}: no sweep moves {pin} both ways, so it has no capacitance")
        capacitance[pin] = {edge: float(np.mean(values)) / vdd for edge, values in by_edge.items()}
    return CellTables(delay, slew, energy, capacitance, leakage, len(planned), states)


def internal_energy(edge, load, vdd):
    """The supply's energy less what it puts into the loads that rise, shared by the outputs that switch."""
    rising = [output for output in edge.delays if edge.rising[output]]
    return (edge.energy - len(rising) * load * vdd ** 2) / len(edge.delays)
