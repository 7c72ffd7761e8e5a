# ============================================================================
# libread.py  --  strict reader for Liberty timing libraries
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

PUNCTUATION = "(){}:;,"


class LibertyError(Exception):
    pass


@dataclass
class Token:
    kind: str           # word, string or one punctuation character
    text: str
    line: int


@dataclass
class Group:
    type: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)   # simple: name -> text
    complex: dict = field(default_factory=dict)      # name -> [args, ...]
    groups: list = field(default_factory=list)

    def find(self, type, name=None):
        """Subgroups of one type, optionally with a given first argument."""
        return [group for group in self.groups
                if group.type == type and (name is None or group.args[:1] == [name])]


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

def tokenize(text, where):
    tokens = []
    line = 1
    position = 0
    size = len(text)
    while position < size:
        character = text[position]

        # blanks and continuations
        if character == "\n":
            line += 1
            position += 1
        elif character in " \t\r\f":
            position += 1
        elif character == "\\":
            end = continuation(text, position)
            if end is None:
                raise LibertyError(f"{where}:{line}: stray backslash")
            line += 1
            position = end

        # comments
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{where}:{line}: comment never closed")
            line += text.count("\n", position, end)
            position = end + 2

        # quoted strings
        elif character == '"':
            start = line
            position += 1
            pieces = []
            while True:
                if position >= size:
                    raise LibertyError(f"{where}:{start}: string never closed")
                character = text[position]
                if character == '"':
                    position += 1
                    break
                if character == "\\" and continuation(text, position) is not None:
                    position = continuation(text, position)
                    line += 1
                    continue
                if character == "\n":
                    raise LibertyError(f"{where}:{line}: line break inside a string")
                pieces.append(character)
                position += 1
            tokens.append(Token("string", "".join(pieces), start))

        elif character in PUNCTUATION:
            tokens.append(Token(character, character, line))
            position += 1

        # bare words: names, numbers, units
        else:
            start = position
            while (position < size and not text[position].isspace()
                   and text[position] not in PUNCTUATION + '"\\'
                   and not text.startswith("/*", position)):
                position += 1
            tokens.append(Token("word", text[start:position], line))
    return tokens


def continuation(text, position):
    """Offset after a backslash that ends its line, else None."""
    position += 1
    while position < len(text) and text[position] in " \t\r":
        position += 1
    if position < len(text) and text[position] == "\n":
        return position + 1
    return None


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

class Parser:
    def __init__(self, tokens, where):
        self.tokens = tokens
        self.where = where
        self.index = 0

    def fail(self, message, token=None):
        if token is None:
            token = self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise LibertyError(f"{self.where}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, *kinds):
        token = self.peek()
        if token is None:
            self.fail(f"file ends where {' or '.join(map(repr, kinds))} was expected")
        if token.kind not in kinds:
            self.fail(f"expected {' or '.join(map(repr, kinds))}, found {token.text!r}", token)
        self.index += 1
        return token

    def arguments(self):
        self.take("(")
        values = []
        if self.peek() is not None and self.peek().kind == ")":
            self.index += 1
            return values
        while True:
            values.append(self.take("word", "string").text)
            if self.take(",", ")").kind == ")":
                return values

    def statement(self, parent):
        name = self.take("word")
        following = self.peek()
        if following is None:
            self.fail(f"file ends after {name.text!r}", name)

        # simple attribute
        if following.kind == ":":
            self.index += 1
            value = self.take("word", "string")
            self.take(";")
            if name.text in parent.attributes:
                self.fail(f"attribute {name.text!r} given twice in {parent.type}", name)
            parent.attributes[name.text] = value.text
            return

        if following.kind != "(":
            self.fail(f"{name.text!r} is neither an attribute nor a group", name)
        values = self.arguments()
        after = self.peek()

        # complex attribute
        if after is not None and after.kind == ";":
            self.index += 1
            parent.complex.setdefault(name.text, []).append(values)
            return

        # group
        if after is None or after.kind != "{":
            self.fail(f"expected ';' or '{{' after {name.text} (...)", after or name)
        self.index += 1
        group = Group(name.text, values, name.line)
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"group {name.text} opened here is never closed", name)
            if token.kind == "}":
                self.index += 1
                break
            self.statement(group)
        parent.groups.append(group)


def parse(text, where="<text>"):
    """The top group of a Liberty text; raises LibertyError with file and line."""
    parser = Parser(tokenize(text, where), where)
    if not parser.tokens:
        raise LibertyError(f"{where}:1: no Liberty statements")
    root = Group("", [], 0)
    first = parser.peek()
    parser.statement(root)
    if not root.groups:
        parser.fail(f"{first.text!r} at the top level is not a group", first)
    if parser.peek() is not None:
        parser.fail(f"text after the closing brace of {root.groups[0].type}")
    return root.groups[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error.reason})") from None
    return parse(text, str(path))
