import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cavmin import CavminError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        for group in self.groups:
            if group.kind == kind and name in group.names:
                return group
        raise CavminError(f"no {kind} ({name}) in {self.kind} ({', '.join(self.names)})")

    def values(self, key):
        """The numbers of a complex attribute such as index_1 or values, joined."""
        for name, items in self.complex:
            if name == key:
                text = ",".join(items)
                try:
                    return np.array([float(word) for word in text.replace("\\", "").split(",") if word.strip()])
                except ValueError as error:
                    raise CavminError(f"{self.kind}: {key} holds a value that is no number: {error}") from None
        raise CavminError(f"{self.kind} ({', '.join(self.names)}) has no {key}")


def tokens(text, source):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            if text[at:].strip():
                raise CavminError(f"{source}: unreadable text at offset {at}: {text[at:at + 40]!r}")
            return
        at = match.end()
        comment, string, _, mark, word = match.groups()
        if comment:
            continue
        if string is not None:
            yield "string", string[1:-1]
        elif mark:
            yield "mark", mark
        elif word:
            yield "word", word


def parse(text, source="liberty"):
    """The top group of a Liberty text."""
    stream = list(tokens(text, source))
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(stream) or stream[position][1] != value:
            found = stream[position][1] if position < len(stream) else "end of file"
            raise CavminError(f"{source}: expected {value!r}, found {found!r}")
        position += 1

    def group(kind):
        nonlocal position
        expect("(")
        names = arguments()
        expect("{")
        node = Group(kind, names)
        while position < len(stream) and stream[position][1] != "}":
            statement(node)
        expect("}")
        return node

    def arguments():
        nonlocal position
        items, current = [], ""
        while position < len(stream) and stream[position][1] != ")":
            kind, value = stream[position]
            if kind == "mark" and value == ",":
                items.append(current)
                current = ""
            elif kind == "mark":
                raise CavminError(f"{source}: unexpected {value!r} in an argument list")
            else:
                current += value
            position += 1
        if current or items:
            items.append(current)
        expect(")")
        return [item.strip() for item in items]

    def statement(node):
        nonlocal position
        kind, name = stream[position]
        if kind != "word":
            raise CavminError(f"{source}: expected a name, found {name!r}")
        position += 1
        mark = stream[position][1] if position < len(stream) else None
        if mark == ":":
            position += 1
            parts = []
            while position < len(stream) and stream[position] != ("mark", ";"):
                kind, value = stream[position]
                if kind == "mark":
                    raise CavminError(f"{source}: attribute {name} is not closed by ';'")
                parts.append(value)
                position += 1
            expect(";")
            node.attributes[name] = " ".join(parts)
        elif mark == "(":
            start = position
            args_end = start
            depth = 0
            for args_end in range(start, len(stream)):
                if stream[args_end][1] == "(":
                    depth += 1
                elif stream[args_end][1] == ")":
                    depth -= 1
                    if depth == 0:
                        break
            after = stream[args_end + 1][1] if args_end + 1 < len(stream) else None
            if after == "{":
                node.groups.append(group(name))
            else:
                expect("(")
                items = arguments()
                if position < len(stream) and stream[position][1] == ";":
                    position += 1
                node.complex.append((name, items))
        else:
            raise CavminError(f"{source}: {name} is followed by {mark!r}, not ':' or '('")

    if not stream or stream[0][1] != "library":
        raise CavminError(f"{source}: a Liberty file starts with a library group")
    position = 1
    top = group("library")
    if position != len(stream):
        raise CavminError(f"{source}: text after the library group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CavminError(f"no Liberty file {path}")
    return parse(path.read_text(), str(path))


def header_text(path):
    """The library's attributes up to its first cell, closed so that it parses alone."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise CavminError(f"no Liberty file {path}")
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    return (text[:cut.start()] if cut else text.rstrip().rstrip("}")) + "\n}\n"


def cell_text(path, cell):
    """One cell group of a large Liberty file, wrapped in an empty library so that it parses alone."""
    text = Path(path).read_text()
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
    if not match:
        raise CavminError(f"{path}: no cell {cell}")
    depth, at = 1, match.end()
    while depth and at < len(text):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    if depth:
        raise CavminError(f"{path}: cell {cell} is not closed")
    return "library (extract) {\n" + text[match.start():at] + "\n}\n"
