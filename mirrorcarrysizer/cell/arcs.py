"""Timing arcs of a cell and the side states that sensitise them, from its functions."""

import itertools
from dataclasses import dataclass

from .. import pcells
from . import functions

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str
    states: tuple


def side_states(inputs, pin):
    """Every assignment of the inputs other than pin, as ((name, level), ...) in port order."""
    others = [name for name in inputs if name != pin]
    return [tuple(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def condition(state):
    """A side state in Liberty's syntax, such as !B&C."""
    return "&".join(name if level else f"!{name}" for name, level in state)


def response(function, pin, state):
    """+1 where the output follows a rising pin, -1 where it falls, 0 where it holds."""
    values = dict(state)
    low = functions.evaluate(function.tree, {**values, pin: 0})
    high = functions.evaluate(function.tree, {**values, pin: 1})
    return high - low


def arcs(cell, root="."):
    return arcs_of(pcells.definition(cell).inputs(), functions.table(cell, root))


def arcs_of(inputs, output_functions):
    found = []
    for function in output_functions:
        for pin in inputs:
            senses = {POSITIVE: [], NEGATIVE: []}
            for state in side_states(inputs, pin):
                step = response(function, pin, state)
                if step:
                    senses[POSITIVE if step > 0 else NEGATIVE].append(state)
            for sense, states in senses.items():
                if states:
                    found.append(Arc(function.output, pin, sense, tuple(states)))
    return found


def pick_slowest(candidates):
    """The (state, delay, transition) with the greatest delay; the first one on a tie."""
    if not candidates:
        raise ValueError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best
