"""Cell functions"""

import collections
import itertools
import re
import runpy
from dataclasses import dataclass, field
from pathlib import Path

EDGES = ("fall", "rise")
ROW_WORDS = {"L": 0, "H": 1, "-": None}
NEXT_WORDS = {"L": 0, "H": 1, "N": "hold"}


class FunctionError(Exception):
    """A cell's function file is missing or cannot be read."""


# Expressions

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def parse_expression(text, names, where):
    """A Liberty expression of |, &, ! and parentheses as a tree of tuples."""
    tokens = [match.group(1) or match.group(2) for match in TOKEN.finditer(text) if match.group(0).strip()]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"{where}: '{text}' is not understood at {token or 'its end'}")
        position += 1
        return token

    def either():
        terms = [both()]
        while peek() == "|":
            take("|")
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def both():
        terms = [single()]
        while peek() == "&":
            take("&")
            terms.append(single())
        return terms[0] if len(terms) == 1 else ("and", *terms)

    def single():
        token = take()
        if token == "!":
            return ("not", single())
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token not in names:
            raise FunctionError(f"{where}: '{text}' names {token}, which is no input or state")
        return ("name", token)

    tree = either()
    if peek() is not None:
        raise FunctionError(f"{where}: '{text}' is not understood at {peek()}")
    return tree


def evaluate(tree, levels):
    """0, 1 or None (unknown) of a parsed expression."""
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "not":
        value = evaluate(tree[1], levels)
        return None if value is None else 1 - value
    values = [evaluate(part, levels) for part in tree[1:]]
    decisive = 1 if kind == "or" else 0
    if decisive in values:
        return decisive
    return None if None in values else 1 - decisive


def names_of(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(names_of(part) for part in tree[1:]))


def verilog_expression(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "not":
        return f"~{verilog_expression(tree[1])}"
    joined = (" | " if kind == "or" else " & ").join(verilog_expression(part) for part in tree[1:])
    return f"({joined})"


# States and changes

@dataclass(frozen=True)
class State:
    vector: tuple
    stored: tuple

    @property
    def known(self):
        return None not in self.stored


@dataclass
class Change:
    """One input moved from a state whose stored values are all known."""

    before: State
    moved: str
    after: State
    path: tuple
    levels_before: dict
    levels_after: dict

    def edge(self, pin):
        return self.levels_after[pin]

    def switching(self, outputs):
        return [pin for pin in outputs if self.levels_before[pin] != self.levels_after[pin]]


@dataclass
class Function:
    name: str
    inputs: list
    states: list
    rows: list
    outputs: dict
    nets: dict
    source: str = ""
    trees: dict = field(default_factory=dict)
    explored: tuple = None

    def __post_init__(self):
        where = f"{self.name}: {self.source}"
        names = set(self.inputs) | set(self.states)
        self.trees = {pin: parse_expression(text, names, f"{where} output {pin}")
                      for pin, text in self.outputs.items()}

    # Statetable

    def next_stored(self, vector, stored):
        """Stored values after the vector has been applied, None where unknown."""
        unknown = [at for at, level in enumerate(stored) if level is None]
        outcomes = set()
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            trial = list(stored)
            for at, level in zip(unknown, guess):
                trial[at] = level
            outcomes.add(self._look_up(vector, tuple(trial)))
        if len(outcomes) == 1:
            return outcomes.pop()
        return tuple(levels.pop() if len(levels) == 1 else None
                     for levels in (set(column) for column in zip(*outcomes)))

    def _look_up(self, vector, stored):
        for inputs, current, after in self.rows:
            if all(want is None or want == have for want, have in zip(inputs, vector)) and \
                    all(want is None or want == have for want, have in zip(current, stored)):
                return tuple(have if word == "hold" else word for word, have in zip(after, stored))
        return (None,) * len(self.states)

    def settle(self, vector, stored):
        for _ in range(len(self.states) + 1):
            after = self.next_stored(vector, stored)
            if after == stored:
                return State(vector, stored)
            stored = after
        return State(vector, stored)

    def walk(self, path):
        """The state that a path of input vectors reaches from power-up."""
        state = self.settle(path[0], (None,) * len(self.states))
        for vector in path[1:]:
            state = self.settle(vector, state.stored)
        return state

    def levels(self, state):
        """Every input, state and output level of a state."""
        levels = dict(zip(self.inputs, state.vector)) | dict(zip(self.states, state.stored))
        for pin, tree in self.trees.items():
            levels[pin] = evaluate(tree, levels)
        return levels

    def shown(self, state):
        levels = self.levels(state)
        return tuple(levels[pin] for pin in self.outputs)

    # Reachable states

    def explore(self):
        """Shortest input path to every state, and every single-input change from a known state."""
        if self.explored is None:
            self.explored = self._explore()
        return self.explored

    def _explore(self):
        paths = {}
        queue = collections.deque()
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            state = self.settle(vector, (None,) * len(self.states))
            if state not in paths:
                paths[state] = (vector,)
                queue.append(state)
        changes = []
        while queue:
            state = queue.popleft()
            for at, pin in enumerate(self.inputs):
                vector = tuple(1 - level if index == at else level for index, level in enumerate(state.vector))
                after = self.settle(vector, state.stored)
                if after not in paths:
                    paths[after] = paths[state] + (vector,)
                    queue.append(after)
                if state.known and after.known:
                    changes.append(Change(state, pin, after, paths[state] + (vector,),
                                          self.levels(state), self.levels(after)))
        return paths, changes

    def arcs(self):
        """{(input, output, output edge): [changes that make it]}, in a fixed order."""
        _, changes = self.explore()
        found = {}
        for change in changes:
            for pin in change.switching(self.outputs):
                found.setdefault((change.moved, pin, change.edge(pin)), []).append(change)
        return dict(sorted(found.items(), key=lambda item: (self.inputs.index(item[0][0]),
                                                             list(self.outputs).index(item[0][1]),
                                                             -item[0][2])))

    def sense(self, related, pin):
        """Liberty timing sense of an arc, from the edges that make it."""
        pairs = {(change.levels_after[related], edge) for (moved, output, edge), changes in self.arcs().items()
                 if (moved, output) == (related, pin) for change in changes}
        if all(level == edge for level, edge in pairs):
            return "positive_unate"
        if all(level != edge for level, edge in pairs):
            return "negative_unate"
        return "non_unate"

    def stable_states(self):
        """Known states, in a fixed order."""
        paths, _ = self.explore()
        return sorted((state for state in paths if state.known), key=lambda state: (state.vector, state.stored))

    def when(self, state):
        """Liberty condition on the inputs and outputs of a state."""
        levels = self.levels(state)
        return "&".join(("" if levels[pin] else "!") + pin for pin in [*self.inputs, *self.outputs])

    def depends(self, node):
        """The inputs on which one state's next value depends, if it depends on no other state."""
        at = self.states.index(node)
        used = []
        for pin in self.inputs:
            for vector, stored in itertools.product(itertools.product((0, 1), repeat=len(self.inputs)),
                                                    itertools.product((0, 1), repeat=len(self.states))):
                other = tuple(1 - level if name == pin else level for name, level in zip(self.inputs, vector))
                if self._look_up(vector, stored)[at] != self._look_up(other, stored)[at]:
                    used.append(pin)
                    break
        for index, name in enumerate(self.states):
            if index == at:
                continue
            for vector, stored in itertools.product(itertools.product((0, 1), repeat=len(self.inputs)),
                                                    itertools.product((0, 1), repeat=len(self.states))):
                other = tuple(1 - level if place == index else level for place, level in enumerate(stored))
                if self._look_up(vector, stored)[at] != self._look_up(vector, other)[at]:
                    raise FunctionError(f"{self.name}: state {node} depends on state {name}, which a "
                                        "primitive of its own cannot model")
        return used


def parse_row(row, inputs, states, where):
    parts = [part.split() for part in row.split(":")]
    if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(states), len(states)]:
        raise FunctionError(f"{where}: row '{row}' does not have {len(inputs)} inputs, "
                            f"{len(states)} states and {len(states)} next states")
    words = [*parts[0], *parts[1]]
    if any(word not in ROW_WORDS for word in words) or any(word not in NEXT_WORDS for word in parts[2]):
        raise FunctionError(f"{where}: row '{row}' holds a word other than L, H, - and N")
    return (tuple(ROW_WORDS[word] for word in parts[0]), tuple(ROW_WORDS[word] for word in parts[1]),
            tuple(NEXT_WORDS[word] for word in parts[2]))


def load_function(name, cells_dir="cells"):
    path = Path(cells_dir) / name / "function.py"
    if not path.is_file():
        raise FunctionError(f"{name}: function file {path} not found")
    try:
        values = runpy.run_path(str(path))
    except Exception as error:
        raise FunctionError(f"{name}: function file {path} cannot be read ({error})") from error
    where = f"{name}: {path}"
    for key, kind in (("inputs", list), ("states", list), ("table", list), ("outputs", dict), ("nets", dict)):
        if not isinstance(values.get(key), kind):
            raise FunctionError(f"{where} has no {kind.__name__} '{key}'")
    inputs, states = values["inputs"], values["states"]
    if missing := [node for node in states if node not in values["nets"]]:
        raise FunctionError(f"{where} gives no net for state {missing[0]}")
    rows = [parse_row(row, inputs, states, where) for row in values["table"]]
    return Function(name, inputs, states, rows, values["outputs"], values["nets"], str(path))
