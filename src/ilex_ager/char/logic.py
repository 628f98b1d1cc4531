# ==============================================================================
# logic.py: Liberty functions, input vectors and side states
# ==============================================================================

import itertools
import re
from dataclasses import dataclass

from ilex_ager.errors import InputError

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


# ------------------------------------------------------------------------------
# Expression tree
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Expression:
    operator: str
    operands: tuple = ()
    name: str = ""

    def evaluate(self, values):
        if self.operator == "name":
            return values[self.name]
        if self.operator == "const":
            return self.name == "1"
        results = [operand.evaluate(values) for operand in self.operands]
        if self.operator == "not":
            return not results[0]
        if self.operator == "and":
            return all(results)
        if self.operator == "or":
            return any(results)
        return results[0] != results[1]

    def names(self):
        if self.operator == "name":
            return {self.name}
        found = set()
        for operand in self.operands:
            found |= operand.names()
        return found


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise InputError(f"function '{text}': cannot read at column {position + 1}")
        position = match.end()
        if match.group("name"):
            tokens.append(("name", match.group("name")))
        elif match.group("const"):
            tokens.append(("const", match.group("const")))
        else:
            tokens.append(("op", match.group("op")))
    return tokens


class _Reader:
    """Recursive descent over | + (or), ^ (xor), & * or space (and), ! and ' (not)."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise InputError(f"function '{self.text}': ends too early")
        self.position += 1
        return token

    def parse(self):
        tree = self.disjunction()
        if self.peek() is not None:
            raise InputError(f"function '{self.text}': unexpected '{self.peek()[1]}'")
        return tree

    def disjunction(self):
        operands = [self.exclusive()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else Expression("or", tuple(operands))

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == ("op", "^"):
            self.take()
            tree = Expression("xor", (tree, self.conjunction()))
        return tree

    def conjunction(self):
        operands = [self.unary()]
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
                operands.append(self.unary())
            elif token is not None and (token[0] in ("name", "const") or token in (("op", "!"), ("op", "("))):
                # Liberty reads juxtaposition as AND
                operands.append(self.unary())
            else:
                break
        return operands[0] if len(operands) == 1 else Expression("and", tuple(operands))

    def unary(self):
        token = self.take()
        if token == ("op", "!"):
            tree = Expression("not", (self.unary(),))
        elif token == ("op", "("):
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                raise InputError(f"function '{self.text}': unbalanced parentheses")
        elif token[0] == "name":
            tree = Expression("name", name=token[1])
        elif token[0] == "const":
            tree = Expression("const", name=token[1])
        else:
            raise InputError(f"function '{self.text}': unexpected '{token[1]}'")
        while self.peek() == ("op", "'"):
            self.take()
            tree = Expression("not", (tree,))
        return tree


def parse_function(text):
    return _Reader(text.strip().strip('"')).parse()


# ------------------------------------------------------------------------------
# Vectors and side states
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    pin: str
    sense: str
    others: tuple

    def assignment(self, level):
        values = dict(self.others)
        values[self.pin] = level
        return values

    def label(self):
        return " ".join(f"{name}={int(level)}" for name, level in self.others) or "-"

    def description(self):
        return f"{self.sense} {self.label()}"


def vectors(inputs):
    for levels in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def side_states(function, inputs, pin):
    """Assignments of the other inputs under which the output follows `pin`."""
    if pin not in inputs:
        raise InputError(f"pin {pin} is not an input of the function")
    unknown = function.names() - set(inputs)
    if unknown:
        raise InputError(f"function names pins that are not inputs: {', '.join(sorted(unknown))}")
    others = [name for name in inputs if name != pin]
    states = []
    for values in vectors(others):
        low = function.evaluate({**values, pin: False})
        high = function.evaluate({**values, pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(SideState(pin, sense, tuple(sorted(values.items()))))
    return states


def slowest(values_by_state):
    """Largest value at each point over side states, with the state that gave it."""
    if not values_by_state:
        raise InputError("no side state to choose from")
    best = None
    best_state = None
    for state, values in values_by_state.items():
        if best is None:
            best = values.copy()
            best_state = {index: state for index in _indices(values.shape)}
            continue
        if values.shape != best.shape:
            raise InputError("side states have tables of different shapes")
        for index in _indices(values.shape):
            if values[index] > best[index]:
                best[index] = values[index]
                best_state[index] = state
    return best, best_state


def _indices(shape):
    return itertools.product(*(range(size) for size in shape))


# ------------------------------------------------------------------------------
# Three-state outputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class EnableState:
    """Side inputs of an enable pin, and the level the output takes once enabled."""

    pin:    str
    others: tuple
    level:  bool
    enable: str

    @property
    def disable(self):
        return "rise" if self.enable == "fall" else "fall"

    def label(self):
        return " ".join(f"{name}={int(level)}" for name, level in self.others) or "-"

    def description(self):
        return f"enabled on {self.enable}, output {int(self.level)}, {self.label()}"


def enabled_states(function, three_state, inputs, pin):
    """Side states of a data pin with the output enabled."""
    return [state for state in side_states(function, inputs, pin)
            if not three_state.evaluate(state.assignment(False))]


def enable_states(function, three_state, inputs, pin):
    """Side states of an enable pin: one per assignment of the other inputs that enables and
    disables the output by this pin alone, with the pin's enabling edge."""
    unknown = (function.names() | three_state.names()) - set(inputs)
    if unknown:
        raise InputError(f"function names pins that are not inputs: {', '.join(sorted(unknown))}")
    others = [name for name in inputs if name != pin]
    states = []
    for values in vectors(others):
        low = three_state.evaluate({**values, pin: False})
        high = three_state.evaluate({**values, pin: True})
        if low == high:
            continue
        enabling = False if high else True
        level = function.evaluate({**values, pin: enabling})
        states.append(EnableState(pin, tuple(sorted(values.items())), level, "rise" if enabling else "fall"))
    return states


def enable_senses(states):
    """Timing senses of the enable and disable groups, from the enabling edge of the pin."""
    edges = {state.enable for state in states}
    if len(edges) != 1:
        raise InputError("the enable pin enables the output on both edges; the arc is not unate")
    enable = "positive_unate" if edges.pop() == "rise" else "negative_unate"
    disable = "negative_unate" if enable == "positive_unate" else "positive_unate"
    return enable, disable
