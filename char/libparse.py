import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args} has {len(found)} {kind} {name or ''}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at {position}: {text[position:position + 40]!r}")
            return
        position = match.end()
        comment, string, _, mark, word = match.groups()
        if comment:
            continue
        if string is not None:
            yield string[1:-1]
        elif mark:
            yield mark
        elif word:
            yield word


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the text ends inside a group")
        token = stream[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r} at token {position}")
        position += 1
        return token

    def peek():
        if position >= len(stream):
            raise LibertyError("the text ends inside a group")
        return stream[position]

    def arguments():
        take("(")
        found = []
        while peek() != ")":
            token = take()
            if token != ",":
                found.append(token)
        take(")")
        return found

    def end_of_statement():
        if position < len(stream) and stream[position] == ";":
            take(";")

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            if peek() == ":":
                take(":")
                group.attributes[name] = take()
                end_of_statement()
            elif peek() == "(":
                args = arguments()
                if peek() == "{":
                    take("{")
                    group.groups.append(body(Group(name, args)))
                else:
                    end_of_statement()
                    group.attributes.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"unexpected {peek()!r} after {name!r}")

    kind = take()
    args = arguments()
    take("{")
    top = body(Group(kind, args))
    if position != len(stream):
        raise LibertyError("text follows the library group")
    return top


def values(group):
    """The numbers of a table group, row by row."""
    if "values" not in group.attributes:
        raise LibertyError(f"{group.kind} has no values")
    rows = []
    for row in group.attributes["values"][0]:
        try:
            rows.append([float(value) for value in row.split(",")])
        except ValueError:
            raise LibertyError(f"{group.kind}: unreadable row {row!r}") from None
    return rows


def index(group, number):
    name = f"index_{number}"
    if name not in group.attributes:
        raise LibertyError(f"{group.kind} has no {name}")
    return [float(value) for value in group.attributes[name][0][0].split(",")]
