"""Liberty function expressions"""

import itertools
import re


class ExpressionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    result = []
    for match in TOKEN.finditer(text):
        name, constant, other = match.groups()
        if name:
            result.append(("name", name))
        elif constant:
            result.append(("const", constant == "1"))
        elif other and not other.isspace():
            result.append(("op", other))
    return result


class Expression:
    """A Liberty boolean function: ! and postfix ' for not, ^ for exclusive or, & or * (or space) for and,
    | or + for or. Binding rises from or through and and exclusive or to not, as OpenSTA and Yosys
    read it."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        if not self.tokens:
            raise ExpressionError(f"empty function {text!r}")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ExpressionError(f"cannot read {text!r} past token {self.position + 1}")
        self.names = sorted(self._names(self.tree))

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                pass
            else:
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise ExpressionError(f"unclosed '(' in {self.text!r}")
            return node
        raise ExpressionError(f"unexpected {value!r} in {self.text!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in levels:
                    raise ExpressionError(f"{self.text!r}: no level for {node[1]}")
                return bool(levels[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return value(self.tree)


def vectors(names):
    """Every assignment of 0 and 1 to the names, in counting order with the first name slowest"""
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def when(levels, names=None):
    """A Liberty when string for the given levels"""
    names = names or list(levels)
    return "&".join(name if levels[name] else f"!{name}" for name in names)
