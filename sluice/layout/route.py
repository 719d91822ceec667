"""Cell router"""

import heapq
from dataclasses import dataclass, field

import numpy

from .place import LayoutError


def box_distance(first, second):
    """Euclidean gap between two boxes, zero when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    if dx and dy:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


@dataclass
class Element:
    index: int
    kind: str
    shapes: list
    cost: int = 0
    owner: str = None
    ends: tuple = ()
    passable: bool = True


@dataclass
class Net:
    name: str
    groups: list
    path: set = field(default_factory=set)


class Router:
    """Negotiated-congestion router on a graph of shaped elements.

    Nodes and edges are both elements. Two elements of different nets conflict when any of
    their shapes on one layer lie closer than that layer's spacing. Contacts also conflict
    with contacts of their own net.
    """

    def __init__(self, spacing, global_layers=("CO",)):
        self.spacing = spacing
        self.global_layers = set(global_layers)
        self.elements = []
        self.adjacent = []
        self.axis = []
        self.conflicts = None
        self.forbidden = []
        self.bend = 150

    # Build the graph

    def add(self, kind, shapes, cost=0, owner=None, passable=True):
        element = Element(len(self.elements), kind, list(shapes), cost, owner, (), passable)
        self.elements.append(element)
        self.adjacent.append([])
        self.axis.append(0)
        self.forbidden.append(set())
        return element.index

    def forbid(self, index, nets):
        """Keep the named nets off one element, which other nets may still use."""
        self.forbidden[index].update(nets)

    def join(self, first, second, kind="wire", shapes=(), cost=0, axis=0):
        index = self.add(kind, shapes, cost)
        self.axis[index] = axis
        self.elements[index].ends = (first, second)
        self.adjacent[first].append((second, index))
        self.adjacent[second].append((first, index))
        return index

    def find_conflicts(self):
        conflicts = [set() for _ in self.elements]
        contact_conflicts = [set() for _ in self.elements]
        by_layer = {}
        for element in self.elements:
            for layer, box in element.shapes:
                by_layer.setdefault(layer, ([], []))
                by_layer[layer][0].append(element.index)
                by_layer[layer][1].append(box)
        for layer in sorted(by_layer):
            owners, boxes = by_layer[layer]
            owners = numpy.array(owners)
            boxes = numpy.array(boxes, dtype=numpy.int64)
            gap = self.spacing[layer]
            chunk = 256
            for start in range(0, len(boxes), chunk):
                part = boxes[start:start + chunk]
                dx = numpy.maximum(numpy.maximum(boxes[None, :, 0] - part[:, None, 2],
                                                 part[:, None, 0] - boxes[None, :, 2]), 0)
                dy = numpy.maximum(numpy.maximum(boxes[None, :, 1] - part[:, None, 3],
                                                 part[:, None, 1] - boxes[None, :, 3]), 0)
                close = dx * dx + dy * dy < gap * gap
                rows, columns = numpy.nonzero(close)
                for row, column in zip(rows.tolist(), columns.tolist()):
                    first, second = int(owners[start + row]), int(owners[column])
                    if first == second:
                        continue
                    conflicts[first].add(second)
                    if layer in self.global_layers:
                        contact_conflicts[first].add(second)
        self.conflicts = [sorted(items) for items in conflicts]
        self.contact_conflicts = [sorted(items) for items in contact_conflicts]

        # Fixed shapes block every other net outright
        self.blocked = [set() for _ in self.elements]
        for element in self.elements:
            if element.owner is None:
                continue
            for other in self.conflicts[element.index]:
                self.blocked[other].add(element.owner)

    # Route

    def route(self, nets, iterations=60):
        """Route every net, then reroute the clashing ones with rising penalties."""
        self.find_conflicts()
        count = len(self.elements)
        history = [0.0] * count
        pressure = [dict() for _ in range(count)]
        owner = {}
        for element in self.elements:
            if element.owner is not None:
                owner[element.index] = element.owner

        # Seed fixed shapes as used by their nets
        for index, net in owner.items():
            self._occupy(pressure, index, net, 1)

        present = 0.5
        clashes = set()
        for iteration in range(iterations):
            for net in nets:
                if iteration and not (net.path & clashes):
                    continue
                for index in net.path:
                    self._occupy(pressure, index, net.name, -1)
                net.path = self._route_net(net, pressure, history, present, owner)
                for index in net.path:
                    self._occupy(pressure, index, net.name, 1)
            clashes = self._clashes(nets, owner)
            if not clashes:
                return iteration + 1
            for index in clashes:
                history[index] += 1.0
            present *= 1.3
        names = sorted({self.elements[index].kind for index in clashes})
        raise LayoutError(f"routing did not converge after {iterations} passes; "
                          f"{len(clashes)} elements still clash ({', '.join(names)})")

    def _occupy(self, pressure, index, net, step):
        for other in self.conflicts[index] + [index]:
            users = pressure[other]
            users[net] = users.get(net, 0) + step
            if users[net] == 0:
                del users[net]

    def _congestion(self, pressure, index, net):
        return sum(1 for name in pressure[index] if name != net)

    def _clashes(self, nets, owner):
        used = {}
        for net in nets:
            for index in net.path:
                used.setdefault(index, set()).add(net.name)
        for index, name in owner.items():
            used.setdefault(index, set()).add(name)
        clashes = set()
        for index in sorted(used):
            names = used[index]
            if len(names) > 1:
                clashes.add(index)
            for other in self.conflicts[index]:
                # Two fixed shapes cannot move, so the finished layout's checks judge them
                if index in owner and other in owner:
                    continue
                if other in used and used[other] - names:
                    clashes.add(index)
        return clashes

    def _route_net(self, net, pressure, history, present, owner):
        path = set()
        reached = [False] * len(net.groups)
        group_of = {}
        for position, group in enumerate(net.groups):
            for index in group:
                group_of.setdefault(index, []).append(position)
        if not net.groups:
            return path
        reached[0] = True
        tree = set(net.groups[0])
        while not all(reached):
            found = self._search(net, tree, group_of, reached, pressure, history, present, owner,
                                 path)
            if found is None:
                raise LayoutError(f"net {net.name} cannot reach all of its terminals")
            route, target = found
            path.update(route)
            for index in route:
                if self.elements[index].ends == ():
                    tree.add(index)
            for position in group_of[target]:
                reached[position] = True
        path.update(tree)
        return path

    def _element_cost(self, index, net, pressure, history, present, owner, path):
        element = self.elements[index]
        if index in owner and owner[index] != net.name:
            return None
        if net.name in self.forbidden[index]:
            return None
        if any(name != net.name for name in self.blocked[index]):
            return None
        for other in self.contact_conflicts[index]:
            if other in path:
                return None
        congestion = self._congestion(pressure, index, net.name)
        return (element.cost + history[index] * 100) * (1 + present * congestion) + congestion * 200 * present

    def _search(self, net, tree, group_of, reached, pressure, history, present, owner, path):
        """Cheapest path from the tree to an unreached terminal; states carry the wire axis."""
        best = {}
        queue = []
        order = 0
        for index in sorted(tree):
            best[(index, 0)] = 0
            heapq.heappush(queue, (0, order, index, 0))
            order += 1
        parent = {}
        done = set()
        while queue:
            cost, _, node, axis = heapq.heappop(queue)
            if (node, axis) in done:
                continue
            done.add((node, axis))
            if node not in tree and node in group_of and any(not reached[p] for p in group_of[node]):
                route = []
                state = (node, axis)
                while state in parent:
                    route.append(state[0])
                    previous, edge = parent[state]
                    route.append(edge)
                    state = previous
                return route, node
            element = self.elements[node]
            if node not in tree and not element.passable:
                continue
            for neighbour, edge in self.adjacent[node]:
                turn = self.axis[edge]
                following = turn or 0
                if (neighbour, following) in done:
                    continue
                edge_cost = self._element_cost(edge, net, pressure, history, present, owner, path)
                node_cost = self._element_cost(neighbour, net, pressure, history, present, owner, path)
                if edge_cost is None or node_cost is None:
                    continue
                total = cost + edge_cost + node_cost
                if turn and axis and turn != axis:
                    total += self.bend
                if total < best.get((neighbour, following), float("inf")):
                    best[(neighbour, following)] = total
                    parent[(neighbour, following)] = ((node, axis), edge)
                    order += 1
                    heapq.heappush(queue, (total, order, neighbour, following))
        return None
