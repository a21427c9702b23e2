# Cell functions
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>1'b[01])|(?P<operator>[~&|^()]))")

# Binding strength of the binary operators, as in Verilog
STRENGTH = {"|": 1, "^": 2, "&": 3}


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Expression:
    operator: str
    operands: tuple = ()
    name: str = ""

    def evaluate(self, levels: dict[str, int]) -> int:
        if self.operator == "name":
            if self.name not in levels:
                raise LogicError(f"no level for {self.name}")
            return levels[self.name]
        if self.operator == "constant":
            return int(self.name)
        values = [operand.evaluate(levels) for operand in self.operands]
        if self.operator == "~":
            return 1 - values[0]
        if self.operator == "&":
            return values[0] & values[1]
        if self.operator == "|":
            return values[0] | values[1]
        return values[0] ^ values[1]

    def names(self) -> set[str]:
        if self.operator == "name":
            return {self.name}
        return set().union(*(operand.names() for operand in self.operands)) if self.operands else set()

    def liberty(self) -> str:
        if self.operator == "name":
            return self.name
        if self.operator == "constant":
            return self.name
        if self.operator == "~":
            return f"!{self.operands[0].liberty_operand()}"
        left, right = self.operands
        return f"{left.liberty_operand()} {self.operator} {right.liberty_operand()}"

    def liberty_operand(self) -> str:
        text = self.liberty()
        return text if self.operator in ("name", "constant", "~") else f"({text})"


def parse(text: str) -> Expression:
    """Parse a Verilog expression of names, 1'b0, 1'b1, ~, &, | and ^."""
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:].strip()}' in '{text}'")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    if not tokens:
        raise LogicError("empty expression")

    # Climb precedence over the token list
    def primary(index: int) -> tuple[Expression, int]:
        if index >= len(tokens):
            raise LogicError(f"'{text}' ends early")
        token = tokens[index]
        if token == "~":
            operand, index = primary(index + 1)
            return Expression("~", (operand,)), index
        if token == "(":
            inner, index = binary(index + 1, 0)
            if index >= len(tokens) or tokens[index] != ")":
                raise LogicError(f"unbalanced parentheses in '{text}'")
            return inner, index + 1
        if token.startswith("1'b"):
            return Expression("constant", name=token[-1]), index + 1
        if token in STRENGTH or token == ")":
            raise LogicError(f"'{token}' where an operand belongs in '{text}'")
        return Expression("name", name=token), index + 1

    def binary(index: int, least: int) -> tuple[Expression, int]:
        left, index = primary(index)
        while index < len(tokens) and tokens[index] in STRENGTH and STRENGTH[tokens[index]] > least:
            operator = tokens[index]
            right, index = binary(index + 1, STRENGTH[operator])
            left = Expression(operator, (left, right))
        return left, index

    expression, index = binary(0, 0)
    if index != len(tokens):
        raise LogicError(f"'{tokens[index]}' left over in '{text}'")
    return expression


def states(inputs: list[str]) -> list[dict[str, int]]:
    """Every assignment of the inputs, the first input changing slowest."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def condition(levels: dict[str, int]) -> str:
    """A Liberty when string for a set of input levels, or an empty string for none."""
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    side_states: tuple


def arcs(output: str, function: Expression, inputs: list[str]) -> list[Arc]:
    """Each input on which the output depends, with its sense and every side state that lets it through."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        sides, senses = [], set()
        for side in states(others):
            low = function.evaluate(side | {pin: 0})
            high = function.evaluate(side | {pin: 1})
            if low != high:
                sides.append(tuple(side.items()))
                senses.add("positive_unate" if high else "negative_unate")
        if sides:
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(pin, output, sense, tuple(sides)))
    return found
