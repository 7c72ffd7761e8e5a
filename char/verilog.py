# ============================================================================
# verilog.py  --  Verilog cell model with delays from Liberty
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from libread import LibertyError, read

# table point of every specify delay
SLEW = 0.0966       # ns, input transition (index_1)
LOAD = 0.0234       # pF, output load (index_2)

ROOT = Path(__file__).resolve().parents[1]
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------------

# Liberty binds ! and ' tightest, then ^, then & and *, then | and +.
OPERATORS = {"|": "or", "+": "or", "&": "and", "*": "and", "^": "xor"}
SYMBOLS = {"or": "|", "and": "&", "xor": "^"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![0-9A-Za-z_])|(\S))")


def expression_tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'()" and symbol not in OPERATORS:
            raise Failure(f"unexpected {symbol!r} in expression {text!r}")
        tokens.append(("name", name) if name else ("constant", constant) if constant
                      else ("symbol", symbol))
        position = match.end()
    return tokens


class Expression:
    def __init__(self, text, names):
        self.text = text
        self.names = names
        self.tokens = expression_tokens(text)
        self.index = 0
        if not self.tokens:
            raise Failure("empty expression")
        self.tree = self.binary("or")
        if self.index < len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.index][1]!r}")

    def fail(self, message):
        raise Failure(f"{message} in expression {self.text!r}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def binary(self, kind):
        lower = {"or": "and", "and": "xor", "xor": None}[kind]
        operands = []
        while True:
            operand = self.binary(lower) if lower else self.unary()
            operands += operand[1] if operand[0] == kind else [operand]
            token, text = self.peek()
            if token == "symbol" and OPERATORS.get(text) == kind:
                self.index += 1
                continue
            if token in ("name", "constant") or text in ("!", "("):
                self.fail("missing operator before " + repr(text))
            break
        return operands[0] if len(operands) == 1 else (kind, operands)

    def unary(self):
        token, text = self.peek()
        if text == "!":
            self.index += 1
            return ("not", self.unary())
        node = self.primary()
        while self.peek()[1] == "'":
            self.index += 1
            node = ("not", node)
        return node

    def primary(self):
        token, text = self.peek()
        self.index += 1
        if token == "name":
            if text not in self.names:
                self.fail(f"{text} is not an input of the cell")
            return ("name", text)
        if token == "constant":
            return ("constant", text)
        if text == "(":
            node = self.binary("or")
            if self.peek()[1] != ")":
                self.fail("unbalanced '('")
            self.index += 1
            return node
        self.fail("expression ends early" if token is None else f"unexpected {text!r}")


def emit(node):
    kind, content = node
    if kind == "name":
        return content
    if kind == "constant":
        return f"1'b{content}"
    if kind == "not":
        return "~" + wrap(content)
    return f" {SYMBOLS[kind]} ".join(wrap(operand) for operand in content)


def wrap(node):
    text = emit(node)
    return f"({text})" if node[0] in SYMBOLS else text


def translate(text, names):
    """Liberty Boolean expression as a fully bracketed Verilog expression."""
    return emit(Expression(text, set(names)).tree)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def numbers(text, label):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise Failure(f"{label}: {text!r} is not a list of numbers") from None


def single(group, name, label):
    """The one argument string of a complex attribute such as index_1."""
    found = group.complex.get(name, [])
    if len(found) > 1 or (found and len(found[0]) != 1):
        raise Failure(f"{label}: {name} given in an unexpected form")
    return found[0][0] if found else None


def lookup(table, templates, label):
    template = templates.get(table.args[0]) if table.args else None
    if template is not None:
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if variables != VARIABLES:
            raise Failure(f"{label}: template {table.args[0]} has variables {variables}, "
                          f"needs {VARIABLES}")

    # index from the table, else from its template
    axes = []
    for name in ("index_1", "index_2"):
        text = single(table, name, label)
        if text is None and template is not None:
            text = single(template, name, label)
        if text is None:
            raise Failure(f"{label}: no {name} in the table or its template")
        axes.append(numbers(text, f"{label} {name}"))
    slews, loads = axes

    rows = table.complex.get("values", [])
    if len(rows) != 1:
        raise Failure(f"{label}: needs exactly one values attribute")
    grid = [numbers(row, f"{label} values") for row in rows[0]]
    if len(grid) != len(slews) or any(len(row) != len(loads) for row in grid):
        raise Failure(f"{label}: values are not {len(slews)} rows of {len(loads)}")

    # exact grid point, never interpolated
    if SLEW not in slews:
        raise Failure(f"{label}: index_1 has no {SLEW} ns")
    if LOAD not in loads:
        raise Failure(f"{label}: index_2 has no {LOAD} pF")
    return grid[slews.index(SLEW)][loads.index(LOAD)]


# ----------------------------------------------------------------------------
# Cell model
# ----------------------------------------------------------------------------

def check_units(library):
    unit = library.attributes.get("time_unit", "1ns")
    if unit != "1ns":
        raise Failure(f"time_unit is {unit}, needs 1ns")
    for load_unit in library.complex.get("capacitive_load_unit", []):
        if len(load_unit) != 2 or numbers(load_unit[0], "capacitive_load_unit") != [1.0] \
                or load_unit[1].lower() != "pf":
            raise Failure(f"capacitive_load_unit is {load_unit}, needs (1, pf)")


def directions(cell, ports):
    pins = {}
    for pin in cell.find("pin"):
        name = pin.args[0] if len(pin.args) == 1 else None
        direction = pin.attributes.get("direction")
        if name is None or direction is None:
            raise Failure(f"{cell.args[0]}: pin at line {pin.line} lacks a name or direction")
        if direction == "internal":
            continue
        if direction not in ("input", "output"):
            raise Failure(f"{cell.args[0]}: pin {name} is {direction}, only input and output "
                          f"are supported")
        pins[name] = (direction, pin)

    if len(set(ports)) != len(ports):
        raise Failure(f"{cell.args[0]}: --ports repeats a name")
    for port in ports:
        if port not in pins:
            raise Failure(f"{cell.args[0]}: port {port} has no pin in the Liberty cell")
        if not IDENTIFIER.match(port):
            raise Failure(f"{cell.args[0]}: port {port} is not a Verilog identifier")
    for name in pins:
        if name not in ports:
            raise Failure(f"{cell.args[0]}: pin {name} has no port in --ports")
    return pins


def paths(cell, name, pin, inputs, templates):
    lines = []
    for timing in pin.find("timing"):
        source = timing.attributes.get("related_pin", "")
        label = f"{cell.args[0]} {source} to {name} (line {timing.line})"
        if source not in inputs:
            raise Failure(f"{label}: related_pin must be one input of the cell")
        kind = timing.attributes.get("timing_type", "combinational")
        if kind != "combinational":
            raise Failure(f"{label}: timing_type {kind} is not supported")

        delays = []
        for table_type in ("cell_rise", "cell_fall"):
            tables = timing.find(table_type)
            if len(tables) != 1:
                raise Failure(f"{label}: needs exactly one {table_type}, has {len(tables)}")
            delays.append(lookup(tables[0], templates, f"{label} {table_type}"))

        path = f"({source} => {name}) = ({delays[0]:.4f}, {delays[1]:.4f});"
        if "when" in timing.attributes:
            try:
                condition = translate(timing.attributes["when"], inputs)
            except Failure as error:
                raise Failure(f"{label}: when: {error}") from None
            path = f"if ({condition}) {path}"
        lines.append(path)
    return lines


def shown(path):
    """Liberty path as written in the header: repository relative, else bare name."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def model(liberty, cell_name, ports, out_name):
    library = read(liberty)
    check_units(library)
    cells = library.find("cell", cell_name)
    if not cells:
        raise Failure(f"no cell {cell_name} in {liberty}")
    if len(cells) > 1:
        raise Failure(f"cell {cell_name} is given {len(cells)} times in {liberty}")
    cell = cells[0]
    if not IDENTIFIER.match(cell_name):
        raise Failure(f"cell {cell_name} is not a Verilog identifier")
    templates = {group.args[0]: group for group in library.find("lu_table_template")
                 if group.args}

    pins = directions(cell, ports)
    inputs = [port for port in ports if pins[port][0] == "input"]
    outputs = [port for port in ports if pins[port][0] == "output"]
    for port in inputs:
        if pins[port][1].find("timing"):
            raise Failure(f"{cell_name}: timing on input pin {port} is not supported")

    # functions and paths
    assigns = []
    specify = []
    for port in outputs:
        pin = pins[port][1]
        if "function" not in pin.attributes:
            raise Failure(f"{cell_name}: output {port} has no function")
        try:
            function = translate(pin.attributes["function"], inputs)
        except Failure as error:
            raise Failure(f"{cell_name} {port} function: {error}") from None
        assigns.append(f"  assign {port} = {function};")
        specify += [f"    {line}" for line in paths(cell, port, pin, inputs, templates)]

    rule = "// " + "=" * 76
    lines = [
        rule,
        f"// {out_name}  --  {cell_name} model with typical path delays",
        rule,
        f"// Generated by char/verilog.py from {shown(liberty)}. Do not edit by hand.",
        f"// Delays are cell_rise and cell_fall at input slew {SLEW} ns and load {LOAD} pF.",
        "",
        "`timescale 1ns/1ps",
        "",
        "`celldefine",
        f"module {cell_name} ({', '.join(ports)});",
        "",
        *[f"  {pins[port][0]:<7}{port};" for port in ports],
        "",
        *assigns,
    ]
    if specify:
        lines += ["", "  specify", *specify, "  endspecify"]
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Verilog cell model from a Liberty file")
    parser.add_argument("--liberty", required=True, help="typical Liberty file of the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True,
                        help="ports in .SUBCKT order without supplies, e.g. \"A B X\"")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args()

    try:
        text = model(options.liberty, options.cell, options.ports.split(), options.out.name)
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text, newline="\n")
    except (Failure, LibertyError) as error:
        sys.exit(f"verilog.py: {error}")
    except OSError as error:
        sys.exit(f"verilog.py: {options.out}: {error.strerror or error}")


if __name__ == "__main__":
    main()
