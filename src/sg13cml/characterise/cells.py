# Cell descriptions for characterisation
import itertools
import re
from dataclasses import dataclass, field

from ..records import BIAS, FIXTURE, GROUND, RECORDS, SUPPLY

# Drive levels below VDD
LOW_OFFSET = 0.33
HIGH_OFFSET = 0.03

SUPPLIES = (SUPPLY, GROUND)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple = ()
    functions: dict = field(default_factory=dict)
    bias_output: bool = False
    fixture: tuple = FIXTURE

    def input_pins(self):
        return [pin for true in self.inputs for pin in (true, true + "_N")]

    def output_pins(self):
        return [pin for true in self.functions for pin in (true, true + "_N")]

    def check(self):
        expected = self.input_pins() + self.output_pins() + [BIAS, *SUPPLIES]
        if sorted(expected) != sorted(self.ports):
            raise ValueError(f"{self.name}: ports {self.ports} do not match pairs, {BIAS} and supplies {expected}")
        for output, text in self.functions.items():
            unknown = names(text) - set(self.inputs)
            if unknown:
                raise ValueError(f"{self.name}: function of {output} names {sorted(unknown)}, not an input pair")

    def states(self):
        """Legal input states, each a dict of true input to 0 or 1."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def value(self, output, state):
        return evaluate(self.functions[output], state)


def from_record(record):
    return Cell(record.name, record.port_names, record.inputs, dict(record.functions), record.bias_output,
                record.fixture)


CELLS = {name: from_record(record) for name, record in RECORDS.items()}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation description for cell {name!r}; known: {', '.join(CELLS)}")
    described = CELLS[name]
    described.check()
    return described


def when(state):
    """Liberty condition of a legal state, both pins of each pair named."""
    terms = []
    for pin, bit in state.items():
        terms += [pin, "!" + pin + "_N"] if bit else ["!" + pin, pin + "_N"]
    return "&".join(terms)


# Liberty function expressions: ! and postfix ' bind tightest, then ^, then & (or *), then | (or +)
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


def tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"cannot read function {text!r} at {position}")
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'^&*|+()":
            raise ValueError(f"unknown symbol {symbol!r} in function {text!r}")
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
        position = match.end()
    return found


def names(text):
    return {value for kind, value in tokens(text) if kind == "name"}


def evaluate(text, state):
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        if position >= len(items):
            raise ValueError(f"function {text!r} ends too early")
        position += 1
        return items[position - 1]

    def primary():
        kind, value = take()
        if kind == "op" and value == "!":
            result = 1 - primary()
        elif kind == "op" and value == "(":
            result = either()
            if take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif kind == "name":
            if value not in state:
                raise KeyError(f"function {text!r} names {value}, which has no value")
            result = state[value]
        elif kind == "const":
            result = value
        else:
            raise ValueError(f"unexpected end or symbol in function {text!r}")
        while peek() == ("op", "'"):
            take()
            result = 1 - result
        return result

    def exclusive():
        result = primary()
        while peek() == ("op", "^"):
            take()
            result ^= primary()
        return result

    def both():
        result = exclusive()
        while peek() in (("op", "&"), ("op", "*")):
            take()
            result &= exclusive()
        return result

    def either():
        result = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            result |= both()
        return result

    result = either()
    if position != len(items):
        raise ValueError(f"unexpected text after position {position} in function {text!r}")
    return result


def sense(cell, output, pin):
    """Timing sense of true output from true input pin, over legal states where it matters."""
    rises = falls = False
    for state in cell.states():
        if state[pin]:
            continue
        low = cell.value(output, state)
        high = cell.value(output, {**state, pin: 1})
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return None


def side_states(cell, pin):
    """States of the other inputs in which the output pair follows this input."""
    found = []
    for state in cell.states():
        if state[pin]:
            continue
        side = {name: bit for name, bit in state.items() if name != pin}
        if any(cell.value(output, state) != cell.value(output, {**state, pin: 1}) for output in cell.functions):
            found.append(side)
    return found
