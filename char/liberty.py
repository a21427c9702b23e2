# Liberty groups
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

INDENT = "  "


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str = ""
    attributes: list[tuple[str, str]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def set(self, key: str, value) -> "Group":
        self.attributes.append((key, value if isinstance(value, str) else format_number(value)))
        return self

    def add(self, group: "Group") -> "Group":
        self.groups.append(group)
        return group

    def raw(self, key: str) -> str:
        found = [value for name, value in self.attributes if name == key]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} {key} attributes, not one")
        return found[0]

    def value(self, key: str) -> str:
        return self.raw(key).strip('"')

    def children(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind: str, name: str | None = None) -> "Group":
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} {kind} {name or ''} groups, not one")
        return found[0]


def format_number(value: float) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def quoted_list(values: list[float]) -> str:
    return '"' + ", ".join(format_number(value) for value in values) + '"'


def table(kind: str, template: str, index_1: list[float], index_2: list[float] | None,
          values: list[list[float]]) -> Group:
    """A lookup table group with its indices written out."""
    group = Group(kind, template)
    group.attributes.append(("index_1", f"({quoted_list(index_1)})"))
    if index_2 is not None:
        group.attributes.append(("index_2", f"({quoted_list(index_2)})"))
    rows = [quoted_list(row) for row in values]
    group.attributes.append(("values", "( \\\n" + ", \\\n".join(rows) + " \\\n)"))
    return group


def write(group: Group, depth: int = 0) -> str:
    pad = INDENT * depth
    lines = [f"{pad}{group.kind} ({group.name}) {{"]
    for key, value in group.attributes:
        if value.startswith("("):
            inner = value.replace("\n", "\n" + pad + INDENT * 2)
            lines.append(f"{pad}{INDENT}{key} {inner};")
        else:
            lines.append(f"{pad}{INDENT}{key} : {value};")
    for child in group.groups:
        lines.append(write(child, depth + 1).rstrip("\n"))
    lines.append(f"{pad}}}")
    return "\n".join(lines) + "\n"


TOKEN = re.compile(r'\s*(?:(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\]|\\.)*")|(?P<word>[^\s:;(){},"]+)'
                   r'|(?P<mark>[:;(){},])|(?P<join>\\\n))', re.S)


def tokens(text: str, path: str) -> list[str]:
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{path}:{line}: cannot read '{text[position:position + 20].strip()}'")
        position = match.end()
        if match.lastgroup in ("comment", "join"):
            continue
        found.append(match.group(match.lastgroup))
    return found


def parse(text: str, path: str = "liberty") -> Group:
    """Read a Liberty file into groups, keeping attribute values as written."""
    words = tokens(text, path)
    index = 0

    def expect(mark: str) -> None:
        nonlocal index
        if index >= len(words) or words[index] != mark:
            seen = words[index] if index < len(words) else "the end"
            raise LibertyError(f"{path}: expected '{mark}' and found '{seen}'")
        index += 1

    def arguments() -> str:
        nonlocal index
        expect("(")
        parts = []
        while index < len(words) and words[index] != ")":
            parts.append(words[index])
            index += 1
        expect(")")
        return " ".join(part for part in parts if part != ",")

    def body(group: Group) -> Group:
        nonlocal index
        expect("{")
        while index < len(words) and words[index] != "}":
            key = words[index]
            index += 1
            if index < len(words) and words[index] == ":":
                index += 1
                if index >= len(words):
                    raise LibertyError(f"{path}: {key} has no value")
                group.attributes.append((key, words[index]))
                index += 1
                expect(";")
            elif index < len(words) and words[index] == "(":
                argument = arguments()
                if index < len(words) and words[index] == "{":
                    group.groups.append(body(Group(key, argument.strip('"'))))
                else:
                    group.attributes.append((key, f"({argument})"))
                    expect(";")
            else:
                raise LibertyError(f"{path}: attribute {key} has neither ':' nor '('")
        expect("}")
        return group

    if not words:
        raise LibertyError(f"{path}: empty")
    kind = words[index]
    index += 1
    name = arguments()
    library = body(Group(kind, name.strip('"')))
    if index != len(words):
        raise LibertyError(f"{path}: '{words[index]}' after the library group")
    return library


def read(path: Path) -> Group:
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def numbers(value: str) -> list[list[float]]:
    """The rows of a quoted number list attribute such as index_1 or values."""
    rows = re.findall(r'"([^"]*)"', value)
    if not rows:
        raise LibertyError(f"no quoted numbers in {value[:40]}")
    try:
        return [[float(word) for word in row.replace(",", " ").split()] for row in rows]
    except ValueError:
        raise LibertyError(f"not a number in {value[:60]}") from None


def lookup(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """Indices and values of a two-dimensional table group."""
    index_1 = numbers(group.raw("index_1"))[0]
    index_2 = numbers(group.raw("index_2"))[0]
    values = numbers(group.raw("values"))
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{group.kind}: values are not {len(index_1)} x {len(index_2)}")
    return index_1, index_2, values

