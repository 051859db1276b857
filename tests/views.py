"""Readers of dicts and Liberty for the tests of the library writers."""
import re


# Tcl dicts as the characteriser writes them: braces and bare words only
def tcl_words(text):
    words, i = [], 0
    while i < len(text):
        if text[i].isspace():
            i += 1
        elif text[i] == "{":
            depth, j = 1, i + 1
            while depth:
                if j == len(text):
                    raise ValueError("unbalanced braces")
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            words.append(text[i:j])
            i = j
    return words


def tcl_dict(text):
    words = tcl_words(text)
    assert len(words) % 2 == 0, "odd number of words"
    return dict(zip(words[::2], words[1::2]))


def tcl_vector(text):
    return [float(word) for word in tcl_words(text)]


def tcl_table(text):
    return [tcl_vector(row) for row in tcl_words(text)]


# Edits of the good dict's text. Each anchor is found in turn after the one
# before, so an edit lands in exactly the table that is named.
def _after(text, anchors):
    position = 0
    for anchor in anchors:
        position = text.index(anchor, position) + len(anchor)
    return position


def replace_after(text, anchors, old, new):
    start = text.index(old, _after(text, anchors))
    return text[:start] + new + text[start + len(old):]


def drop_block(text, anchors, key):
    """Removes the line of key (found after anchors) and its braced value."""
    start = text.index(key, _after(text, anchors))
    line_start = text.rindex("\n", 0, start) + 1
    open_brace = text.index("{", start)
    depth, end = 1, open_brace + 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
    line_end = text.index("\n", end) + 1
    return text[:line_start] + text[line_end:]


# Liberty
_TOKEN = re.compile(r'\s+|\\\s*\n|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = []
        self.groups = []

    def values(self, name):
        return [value for key, value in self.attributes if key == name]

    def attribute(self, name):
        found = self.values(name)
        assert len(found) == 1, f"{self.kind} {self.args}: {name} given {len(found)} times"
        return found[0]

    def all(self, kind, *args):
        return [group for group in self.groups
                if group.kind == kind and list(group.args[:len(args)]) == list(args)]

    def one(self, kind, *args):
        found = self.all(kind, *args)
        assert len(found) == 1, f"{self.kind} {self.args}: {len(found)} {kind} {args} groups"
        return found[0]

    def timing(self, timing_type):
        found = [group for group in self.all("timing")
                 if group.attribute("timing_type") == timing_type]
        assert len(found) == 1, f"{len(found)} {timing_type} timing groups"
        return found[0]


def _tokens(text):
    tokens, position = [], 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ValueError(f"Liberty text not understood at {text[position:position + 40]!r}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        tokens.append(token[1:-1] if token.startswith('"') else token)
    return tokens


def parse_liberty(text):
    tokens = _tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        token = tokens[position]
        if expected is not None and token != expected:
            raise ValueError(f"expected {expected!r}, got {token!r} at token {position}")
        position += 1
        return token

    def arguments():
        take("(")
        args = []
        while tokens[position] != ")":
            if tokens[position] == ",":
                take()
                continue
            args.append(take())
        take(")")
        return args

    def statements(group):
        while tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take(":")
                group.attributes.append((name, take()))
                take(";")
                continue
            args = arguments()
            if tokens[position] == "{":
                take("{")
                child = Group(name, args)
                statements(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.attributes.append((name, args))

    kind = take()
    library = Group(kind, arguments())
    take("{")
    statements(library)
    take("}")
    if position != len(tokens):
        raise ValueError("text after the library group")
    return library


def numbers(text):
    return [float(item) for item in text.split(",")]


def table(group):
    """index_1, index_2 (or None) and rows of a Liberty table group."""
    index_1 = numbers(group.attribute("index_1")[0])
    index_2 = numbers(group.attribute("index_2")[0]) if group.values("index_2") else None
    rows = [numbers(row) for row in group.attribute("values")]
    return index_1, index_2, rows
