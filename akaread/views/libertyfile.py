import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]]*")
TOKEN = re.compile(r'\s*(?:(?P<string>"(?:[^"\\\n]|\\.)*")|(?P<punct>[(){};:,])|(?P<word>[^\s(){};:,"]+))')


class LibertyFormatError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """Child groups of one kind, and of one name where given."""
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyFormatError(f"{self.kind} ({', '.join(self.names)}) has {len(found)} {label} groups, not one")
        return found[0]

    def value(self, key):
        if key not in self.attributes:
            raise LibertyFormatError(f"{self.kind} ({', '.join(self.names)}) at line {self.line} has no {key}")
        return self.attributes[key]


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def numbers(text, where="table"):
    """The numbers of an index or values row, such as "0.1, 0.2"."""
    try:
        return [float(item) for item in unquote(text.strip()).replace(",", " ").split()]
    except ValueError:
        raise LibertyFormatError(f"{where}: {text!r} is not a list of numbers") from None


def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    if "/*" in text:
        raise LibertyFormatError(f"{source}: a comment is not closed")
    text = text.replace("\\\n", " \n")
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            rest = text[position:]
            if not rest.strip():
                return
            raise LibertyFormatError(f"{source}:{line}: cannot read {rest.strip()[:20]!r}")
        line += text.count("\n", position, match.start(match.lastgroup))
        kind = match.lastgroup
        yield kind, match.group(kind), line
        line += match.group(kind).count("\n")
        position = match.end()


def read_text(text, source="liberty"):
    """The library group of a Liberty text, or a LibertyFormatError that names the line."""
    stream = list(tokens(text, source))
    index = 0

    def expect(wanted):
        nonlocal index
        if index >= len(stream):
            raise LibertyFormatError(f"{source}: the file ends where {wanted!r} was expected")
        kind, value, line = stream[index]
        if value != wanted:
            raise LibertyFormatError(f"{source}:{line}: {value!r} where {wanted!r} was expected")
        index += 1

    def arguments():
        nonlocal index
        expect("(")
        found, current = [], []
        while True:
            if index >= len(stream):
                raise LibertyFormatError(f"{source}: the file ends inside an argument list")
            kind, value, line = stream[index]
            index += 1
            if value == ")":
                if current:
                    found.append(" ".join(current))
                return found
            if value == ",":
                found.append(" ".join(current))
                current = []
            elif kind == "punct":
                raise LibertyFormatError(f"{source}:{line}: {value!r} inside an argument list")
            else:
                current.append(value)

    def statement(parent):
        nonlocal index
        kind, key, line = stream[index]
        if kind != "word" or not NAME.fullmatch(key):
            raise LibertyFormatError(f"{source}:{line}: {key!r} is not an attribute or group name")
        index += 1
        if index >= len(stream):
            raise LibertyFormatError(f"{source}:{line}: the file ends after {key!r}")
        following = stream[index][1]
        if following == ":":
            index += 1
            if index >= len(stream) or stream[index][0] == "punct":
                raise LibertyFormatError(f"{source}:{line}: {key} has no value")
            parts = []
            while index < len(stream) and stream[index][1] != ";":
                if stream[index][0] == "punct":
                    raise LibertyFormatError(f"{source}:{line}: {key} is not closed by ';'")
                parts.append(stream[index][1])
                index += 1
            expect(";")
            parent.attributes[key] = " ".join(parts)
            return
        if following != "(":
            raise LibertyFormatError(f"{source}:{line}: {key} is followed by {following!r}, not ':' or '('")
        names = arguments()
        if index < len(stream) and stream[index][1] == "{":
            index += 1
            group = Group(key, [unquote(name) for name in names], line)
            while True:
                if index >= len(stream):
                    raise LibertyFormatError(f"{source}:{line}: group {key} is not closed")
                if stream[index][1] == "}":
                    index += 1
                    break
                statement(group)
            parent.groups.append(group)
            return
        # A complex attribute may repeat (voltage_map), so every call is kept.
        expect(";")
        parent.attributes.setdefault(key, []).append(names)

    root = Group("file", [], 0)
    while index < len(stream):
        statement(root)
    libraries = root.find("library")
    if len(libraries) != 1 or len(root.groups) != 1:
        raise LibertyFormatError(f"{source}: holds {len(root.groups)} top groups, not one library")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyFormatError(f"{path} is missing")
    return read_text(path.read_text(), str(path))


def table(group, where="table"):
    """Index and values of a table group: (index_1, index_2, rows)."""
    first = numbers(group.value("index_1")[0][0], f"{where} index_1")
    second = numbers(group.value("index_2")[0][0], f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in group.value("values")[0]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyFormatError(f"{where} at line {group.line}: values are not {len(first)} by {len(second)}")
    return first, second, rows
