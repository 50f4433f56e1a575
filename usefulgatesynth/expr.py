# ----------------------------------------------------------------------
# expr.py  Gate expressions parsed into series-parallel trees
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

from usefulgatesynth.errors import UsefulError


class ExpressionError(UsefulError):
    """An expression that one complementary stage cannot make."""

    def __init__(self, column: int, message: str):
        super().__init__(f"column {column}: {message}")
        self.column = column


@dataclass(frozen=True)
class Node:
    """One node of the pull-down tree (AND is series, OR is parallel)."""

    kind: str
    name: str = ""
    leaf: str = ""
    children: tuple[Node, ...] = field(default_factory=tuple)

    def leaves(self) -> list[Node]:
        if self.kind == "leaf":
            return [self]
        return [leaf for child in self.children for leaf in child.leaves()]

    def inputs(self) -> list[str]:
        names: list[str] = []
        for leaf in self.leaves():
            if leaf.name not in names:
                names.append(leaf.name)
        return names


# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    column: int


_SYMBOLS = {
    "!": "not",
    "(": "open",
    ")": "close",
    "&": "and",
    "*": "and",
    "|": "or",
    "+": "or",
}


def _tokenize(text: str) -> list[_Token]:
    tokens: list[_Token] = []
    position = 0
    while position < len(text):
        char = text[position]
        column = position + 1

        if char.isspace():
            position += 1
            continue

        if char in _SYMBOLS:
            tokens.append(_Token(_SYMBOLS[char], char, column))
            position += 1
            continue

        if char.isascii() and char.isalnum():
            end = position
            while end < len(text) and text[end].isascii() and text[end].isalnum():
                end += 1
            word = text[position:end]
            if word in ("0", "1"):
                raise ExpressionError(column, f"constant {word} is not a gate input; a cell input must be a name")
            if char.isdigit():
                raise ExpressionError(column, f"'{word}' is not a name; input names start with a letter")
            if word != word.upper():
                raise ExpressionError(column, f"'{word}' is not a name; input names are upper-case letters and digits")
            tokens.append(_Token("name", word, column))
            position = end
            continue

        raise ExpressionError(column, f"unknown character {char!r}")
    return tokens


def _check_parentheses(tokens: list[_Token]) -> None:
    opened: list[_Token] = []
    for token in tokens:
        if token.kind == "open":
            opened.append(token)
        elif token.kind == "close":
            if not opened:
                raise ExpressionError(token.column, "unbalanced parentheses: this ')' has no matching '('")
            opened.pop()
    if opened:
        raise ExpressionError(opened[-1].column, "unbalanced parentheses: this '(' is never closed")


# ----------------------------------------------------------------------
# Syntax tree with negations
# ----------------------------------------------------------------------

@dataclass
class _Term:
    kind: str  # name, not, and, or
    column: int
    name: str = ""
    operands: list[_Term] = field(default_factory=list)
    grouped: bool = False


class _Parser:
    def __init__(self, tokens: list[_Token], length: int):
        self.tokens = tokens
        self.index = 0
        self.end_column = length + 1

    def peek(self) -> _Token | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> _Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self) -> _Term:
        term = self.sum()
        token = self.peek()
        if token is not None:
            raise ExpressionError(token.column, f"expected an operator before '{token.text}'")
        return term

    def sum(self) -> _Term:
        first = self.product()
        operands = [first]
        while (token := self.peek()) is not None and token.kind == "or":
            self.take()
            operands.append(self.product())
        if len(operands) == 1:
            return first
        return _Term("or", first.column, operands=operands)

    def product(self) -> _Term:
        first = self.unary()
        operands = [first]
        while (token := self.peek()) is not None and token.kind == "and":
            self.take()
            operands.append(self.unary())
        if len(operands) == 1:
            return first
        return _Term("and", first.column, operands=operands)

    def unary(self) -> _Term:
        token = self.peek()
        if token is not None and token.kind == "not":
            self.take()
            return _Term("not", token.column, operands=[self.unary()])
        return self.atom()

    def atom(self) -> _Term:
        token = self.peek()
        if token is None:
            raise ExpressionError(self.end_column, "expected an input name or '(' at the end")
        if token.kind == "name":
            self.take()
            return _Term("name", token.column, name=token.text)
        if token.kind == "open":
            self.take()
            after = self.peek()
            if after is not None and after.kind == "close":
                raise ExpressionError(token.column, "empty parentheses")
            inner = self.sum()
            closing = self.take()
            if closing.kind != "close":
                raise ExpressionError(closing.column, f"expected an operator or ')' before '{closing.text}'")
            inner.grouped = True
            if inner.kind != "not":
                inner.column = token.column
            return inner
        raise ExpressionError(token.column, f"expected an input name or '(' before '{token.text}'")


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def _has_negation(term: _Term) -> bool:
    return term.kind == "not" or any(_has_negation(operand) for operand in term.operands)


def _term_text(term: _Term, names: dict[str, str] | None = None, dual: bool = False) -> str:
    if term.kind == "name":
        return names[term.name] if names else term.name
    kind = term.kind
    if dual:
        kind = "and" if kind == "or" else "or"
    parts = []
    for operand in term.operands:
        text = _term_text(operand, names, dual)
        if operand.kind in ("and", "or"):
            text = f"({text})"
        parts.append(text)
    return (" & " if kind == "and" else " | ").join(parts)


def _inverted_names(term: _Term) -> dict[str, str]:
    used: list[str] = []

    def collect(node: _Term) -> None:
        if node.kind == "name" and node.name not in used:
            used.append(node.name)
        for operand in node.operands:
            collect(operand)

    collect(term)
    names = {}
    for name in used:
        inverted = name + "N"
        while inverted in used or inverted in names.values():
            inverted += "N"
        names[name] = inverted
    return names


def _refuse_non_inverting(term: _Term, text: str) -> None:
    shown = " ".join(text.split())
    if _has_negation(term):
        raise ExpressionError(
            term.column,
            f"{shown} is not one inverted sum or product. A one-stage complementary "
            "gate cannot make it, so its inverted inputs must be supplied as inputs "
            "of their own or a second stage added",
        )

    names = _inverted_names(term)
    pairs = ", ".join(f"{new} = !{old}" for old, new in names.items())
    raise ExpressionError(
        term.column,
        f"{shown} is not an inverting function. A one-stage complementary gate "
        "cannot make it, so its inputs must be supplied inverted: write "
        f"!({_term_text(term, names, dual=True)}) with {pairs}",
    )


def _refuse_negations(term: _Term, top: bool) -> None:
    if term.kind == "not":
        operand = term.operands[0]
        if top or operand.kind == "not":
            raise ExpressionError(
                term.column,
                "double negation makes a non-inverting function. A one-stage "
                "complementary gate cannot make it, so its inputs must be supplied inverted",
            )
        if operand.kind == "name":
            raise ExpressionError(
                term.column,
                f"negated literal !{operand.name} inside the expression; supply the "
                "inverted input as an input of its own",
            )
        raise ExpressionError(
            term.column,
            "negated sub-expression inside the expression needs a second stage; "
            "one complementary stage inverts exactly once, over the whole expression",
        )
    for operand in term.operands:
        _refuse_negations(operand, top=False)


# ----------------------------------------------------------------------
# Series-parallel tree
# ----------------------------------------------------------------------

def _build(term: _Term, counts: dict[str, int]) -> Node:
    if term.kind == "name":
        counts[term.name] = counts.get(term.name, 0) + 1
        count = counts[term.name]
        leaf = term.name if count == 1 else f"{term.name}_{count}"
        return Node("leaf", name=term.name, leaf=leaf)

    kind = "series" if term.kind == "and" else "parallel"
    children: list[Node] = []
    for operand in term.operands:
        child = _build(operand, counts)
        if child.kind == kind:
            children.extend(child.children)
        else:
            children.append(child)
    return Node(kind, children=tuple(children))


def parse(text: str) -> Node:
    """Parse !( ... ) into the pull-down network tree."""
    if not isinstance(text, str) or not text.strip():
        raise ExpressionError(1, "empty expression")

    tokens = _tokenize(text)
    _check_parentheses(tokens)
    term = _Parser(tokens, len(text)).parse()

    if term.kind != "not":
        _refuse_non_inverting(term, text)
    body = term.operands[0]
    _refuse_negations(body, top=True)

    return _build(body, {})


# ----------------------------------------------------------------------
# Evaluation and text
# ----------------------------------------------------------------------

def conducts(tree: Node, values: dict[str, bool]) -> bool:
    """True where the pull-down network conducts for these input values."""
    if tree.kind == "leaf":
        if tree.name not in values:
            raise UsefulError(f"no value given for input {tree.name}")
        return bool(values[tree.name])
    results = (conducts(child, values) for child in tree.children)
    return all(results) if tree.kind == "series" else any(results)


def output(tree: Node, values: dict[str, bool]) -> bool:
    return not conducts(tree, values)


def render(tree: Node) -> str:
    """Text of the pull-down function, each nested group in parentheses."""
    if tree.kind == "leaf":
        return tree.name
    parts = []
    for child in tree.children:
        text = render(child)
        if child.kind != "leaf":
            text = f"({text})"
        parts.append(text)
    return (" & " if tree.kind == "series" else " | ").join(parts)
