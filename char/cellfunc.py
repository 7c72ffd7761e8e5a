# ============================================================================
# cellfunc.py  --  cell functions, legal states and timing arcs
# ============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class CellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Expressions: ! & | ^ ?: maj() and parentheses
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&|^?:(),]))")


def tokenize(text):
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CellError(f"cannot read expression {text!r} at {text[position:]!r}")
        tokens.append(match.group("name") or match.group("const") or match.group("op"))
        position = match.end()
    return tokens


class Parser:
    """Precedence: ?: below |, then ^, then &, then unary !."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise CellError(f"expression {self.text!r}: expected {expected or 'more'}, found {token}")
        self.position += 1
        return token

    def parse(self):
        tree = self.select()
        if self.peek() is not None:
            raise CellError(f"expression {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def select(self):
        condition = self.either()
        if self.peek() == "?":
            self.take("?")
            high = self.select()
            self.take(":")
            low = self.select()
            return ("mux", condition, high, low)
        return condition

    def binary(self, operator, lower):
        tree = lower()
        while self.peek() == operator:
            self.take(operator)
            tree = (operator, tree, lower())
        return tree

    def either(self):
        return self.binary("|", self.differ)

    def differ(self):
        return self.binary("^", self.both)

    def both(self):
        return self.binary("&", self.unary)

    def unary(self):
        token = self.peek()
        if token == "!":
            self.take("!")
            return ("!", self.unary())
        if token == "(":
            self.take("(")
            tree = self.select()
            self.take(")")
            return tree
        if token in ("0", "1"):
            self.take()
            return ("const", int(token))
        if token == "maj":
            self.take()
            self.take("(")
            terms = [self.select()]
            while self.peek() == ",":
                self.take(",")
                terms.append(self.select())
            self.take(")")
            if len(terms) != 3:
                raise CellError(f"expression {self.text!r}: maj takes three terms")
            return ("maj", *terms)
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise CellError(f"expression {self.text!r}: unexpected {token!r}")
        self.take()
        return ("pin", token)


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise CellError(f"no value for pin {tree[1]}")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    if kind == "&":
        return evaluate(tree[1], values) & evaluate(tree[2], values)
    if kind == "|":
        return evaluate(tree[1], values) | evaluate(tree[2], values)
    if kind == "^":
        return evaluate(tree[1], values) ^ evaluate(tree[2], values)
    if kind == "mux":
        return evaluate(tree[2] if evaluate(tree[1], values) else tree[3], values)
    if kind == "maj":
        return int(sum(evaluate(term, values) for term in tree[1:]) >= 2)
    raise CellError(f"unknown node {kind}")


def inline(tree, known):
    """An output named in a later function stands for its own function."""
    if tree[0] == "pin":
        return known.get(tree[1], tree)
    if tree[0] == "const":
        return tree
    return (tree[0], *(inline(branch, known) for branch in tree[1:]))


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def liberty(tree):
    """Liberty function syntax, fully parenthesised."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "!":
        return "!" + liberty(tree[1])
    if kind in "&|^":
        return f"({liberty(tree[1])}{kind}{liberty(tree[2])})"
    if kind == "mux":
        select, high, low = (liberty(branch) for branch in tree[1:])
        return f"(({select}&{high})|(!{select}&{low}))"
    if kind == "maj":
        a, b, c = (liberty(branch) for branch in tree[1:])
        return f"(({a}&{b})|({a}&{c})|({b}&{c}))"
    raise CellError(f"unknown node {kind}")


def minterm(pins, values):
    """Liberty condition true in exactly one state of the pins."""
    return "&".join(pin if values[pin] else "!" + pin for pin in pins)


# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

@dataclass
class Arc:
    related: str             # the switching input
    output: str
    sense: str               # positive_unate or negative_unate
    states: list             # side states, dicts over the other inputs
    partners: dict = field(default_factory=dict)   # inputs that switch with related: pin -> inverted

    def when(self, inputs):
        others = [pin for pin in inputs if pin != self.related and pin not in self.partners]
        terms = [minterm(others, state) for state in self.states]
        if not others:
            return ""
        return "|".join(f"({term})" for term in terms) if len(terms) > 1 else terms[0]

    @property
    def key(self):
        return f"{self.related}_{self.output}_{'pos' if self.sense == 'positive_unate' else 'neg'}"


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict          # output -> tree
    legal: object            # tree or None
    ports: list              # CDL order, supplies included

    def states(self):
        """Every legal input state, in binary order of the inputs."""
        result = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, bits))
            if self.legal is None or evaluate(self.legal, values):
                result.append(values)
        if not result:
            raise CellError(f"{self.name}: no legal input state")
        return result

    def output_values(self, values):
        return {output: evaluate(tree, values) for output, tree in self.functions.items()}

    def partners(self, pin):
        """Inputs that must switch together with pin to stay legal."""
        if self.legal is None:
            return {}
        found = {}
        for other in self.inputs:
            if other == pin:
                continue
            # a partner is forced: in every legal state, other == pin or other == !pin
            same = all(state[other] == state[pin] for state in self.states())
            opposite = all(state[other] != state[pin] for state in self.states())
            if same or opposite:
                found[other] = opposite
        return found

    def arcs(self):
        arcs = []
        legal_states = self.states()
        for related in self.inputs:
            partners = self.partners(related)
            side = [pin for pin in self.inputs if pin != related and pin not in partners]
            for output in self.outputs:
                grouped = {}
                seen = set()
                for state in legal_states:
                    side_state = {pin: state[pin] for pin in side}
                    key = tuple(side_state[pin] for pin in side)
                    if key in seen:
                        continue
                    seen.add(key)
                    low = dict(side_state, **{related: 0}, **{p: int(inv) for p, inv in partners.items()})
                    high = dict(side_state, **{related: 1}, **{p: int(not inv) for p, inv in partners.items()})
                    before = evaluate(self.functions[output], low)
                    after = evaluate(self.functions[output], high)
                    if before == after:
                        continue
                    sense = "positive_unate" if after == 1 else "negative_unate"
                    grouped.setdefault(sense, []).append(side_state)
                for sense in ("positive_unate", "negative_unate"):
                    if sense in grouped:
                        arcs.append(Arc(related, output, sense, grouped[sense], partners))
        return arcs


SUPPLIES = ("VDD", "VSS")


def subckt_ports(cdl_text, name):
    for line in cdl_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            return words[2:]
    raise CellError(f"no .SUBCKT {name} in the schematic")


def load(name, root):
    root = Path(root)
    description = root / "cells" / f"{name}.toml"
    schematic = root / "cells" / f"{name}.cdl"
    if not description.exists():
        raise CellError(f"{name}: no description {description}")
    if not schematic.exists():
        raise CellError(f"{name}: no schematic {schematic}")
    data = tomllib.loads(description.read_text())
    functions = {}
    for part in data["function"].split(";"):
        if "=" not in part:
            raise CellError(f"{name}: cannot read function part {part!r}")
        output, expression = (text.strip() for text in part.split("=", 1))
        functions[output] = inline(parse(expression), functions)
    inputs, outputs = list(data["inputs"]), list(data["outputs"])
    if sorted(functions) != sorted(outputs):
        raise CellError(f"{name}: functions given for {sorted(functions)}, outputs are {sorted(outputs)}")
    for output, tree in functions.items():
        stray = pins_of(tree) - set(inputs)
        if stray:
            raise CellError(f"{name}: function of {output} reads {sorted(stray)}, which are no inputs")
    legal_text = data.get("notes", {}).get("legal")
    legal = parse(legal_text) if legal_text else None
    ports = subckt_ports(schematic.read_text(), name)
    if sorted(ports) != sorted(inputs + outputs + list(SUPPLIES)):
        raise CellError(f"{name}: schematic ports {ports} differ from the description's pins")
    return Cell(name, inputs, outputs, functions, legal, ports)
