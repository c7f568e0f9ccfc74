"""SPEF reader and writer"""

import gzip
import importlib.metadata
import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNITS = {"PS": 1e-12, "NS": 1e-9, "US": 1e-6, "MS": 1e-3, "S": 1.0}
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3}
INDUCT_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
UNIT_KEYWORDS = {"T_UNIT": TIME_UNITS, "C_UNIT": CAP_UNITS, "R_UNIT": RES_UNITS, "L_UNIT": INDUCT_UNITS}
HEADER_KEYWORDS = (
    "SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW",
    "DIVIDER", "DELIMITER", "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT",
)
UNSUPPORTED = {
    "*D_PNET": "onpole reads *D_NET nets only", "*R_NET": "onpole reads *D_NET nets only",
    "*R_PNET": "onpole reads *D_NET nets only", "*INDUC": "onpole reads RC nets only",
}
DIRECTIONS = ("I", "O", "B")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRIPLET = re.compile(r"[^:]+:[^:]+:[^:]+")
MAPPED = re.compile(r"\*(\d+)(.*)")
TOKEN = re.compile(r'"[^"]*"|\S+')


class SpefError(Exception):
    """A SPEF file is missing, garbled or truncated; the message starts with the file and line."""


class WireError(Exception):
    """A net that the wire model cannot take: no driver, a resistor loop, a node that the driver does not reach."""


@dataclass
class Connection:
    name: str
    kind: str
    direction: str
    cell: str | None = None
    load: float | None = None
    line: int | None = field(default=None, compare=False)


@dataclass
class Origin:
    """Where a net stands in the file it was read from: the line of its *D_NET and *CONN, and the line and
    entry id of each *CAP and *RES entry, in the order of Net.caps, Net.couplings and Net.resistors. The units
    are the header's unit names with their size in SI, so that a value can be told in the file's own unit."""

    path: str
    line: int
    conn_line: int | None = None
    caps: list[tuple[int, str]] = field(default_factory=list)
    couplings: list[tuple[int, str]] = field(default_factory=list)
    resistors: list[tuple[int, str]] = field(default_factory=list)
    cap_unit: tuple[float, str] = (1e-15, "FF")
    res_unit: tuple[float, str] = (1.0, "OHM")


@dataclass
class Net:
    name: str
    total_cap: float
    connections: list[Connection] = field(default_factory=list)
    caps: list[tuple[str, float]] = field(default_factory=list)
    couplings: list[tuple[str, str, float]] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    origin: Origin | None = field(default=None, compare=False, repr=False)

    def driver(self):
        """The one pin that drives the net: an instance output pin or an input port."""
        drivers = [c for c in self.connections
                   if (c.kind == "I" and c.direction == "O") or (c.kind == "P" and c.direction == "I")]
        if len(drivers) != 1:
            names = ", ".join(c.name for c in drivers) or "none"
            line = drivers[1].line if len(drivers) > 1 else self.origin and self.origin.conn_line
            raise self.fault(f"needs one driving pin in *CONN (an instance output or an input port), has {names}",
                             line)
        return drivers[0]

    # Messages

    def fault(self, reason, line=None):
        """A WireError that starts with the file and line when the net was read from a file."""
        if self.origin is None:
            return WireError(f"net {self.name}: {reason}")
        return WireError(f"{self.origin.path}:{line or self.origin.line}: net {self.name}: {reason}")

    def entry(self, group, index):
        """The line and id of a *CAP or *RES entry by its place in caps, couplings or resistors."""
        entries = getattr(self.origin, group, None) or []
        return entries[index] if 0 <= index < len(entries) else (None, None)

    def capacitance_text(self, farads):
        if self.origin is None:
            return f"{farads} F"
        size, unit = self.origin.cap_unit
        return f"{farads / size:.6g} {unit}"

    def resistance_text(self, ohms):
        if self.origin is None:
            return f"{ohms} ohm"
        size, unit = self.origin.res_unit
        return f"{ohms / size:.6g} {unit}"

    def node_lines(self):
        """The first line of the file that names each node; empty for a net that was not read from a file."""
        if self.origin is None:
            return {}
        lines = {}

        def note(node, line):
            if line and (node not in lines or line < lines[node]):
                lines[node] = line

        for connection in self.connections:
            note(connection.name, connection.line)
        for group, values in (("caps", self.caps), ("couplings", self.couplings), ("resistors", self.resistors)):
            for index, value in enumerate(values):
                for node in value[:-1]:
                    note(node, self.entry(group, index)[0])
        return lines

    def loads(self):
        """Instance input pins and output ports, in *CONN order."""
        return [c for c in self.connections
                if (c.kind == "I" and c.direction == "I") or (c.kind == "P" and c.direction == "O")]

    def nodes(self):
        names = {c.name for c in self.connections}
        names.update(node for node, _ in self.caps)
        names.update(node for node, _, _ in self.couplings)
        for first, second, _ in self.resistors:
            names.update((first, second))
        return names


@dataclass
class Spef:
    """A design's nets; header maps each header keyword, without its star, to its text as written."""

    design: str
    header: dict[str, str]
    time_unit: tuple[float, str] = (1e-12, "PS")
    cap_unit: tuple[float, str] = (1e-15, "FF")
    res_unit: tuple[float, str] = (1.0, "OHM")
    induct_unit: tuple[float, str] = (1.0, "HENRY")
    ports: list[tuple[str, str]] = field(default_factory=list)
    nets: list[Net] = field(default_factory=list)

    def net(self, name):
        for net in self.nets:
            if net.name == name:
                return net
        raise WireError(f"design {self.design}: no net {name}")


def read(path):
    """Read a SPEF file into SI values, with the name map expanded; a gzip-compressed file is read through gzip."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpefError(f"{path}: SPEF file not found") from None
    except OSError as error:
        raise SpefError(f"{path}: cannot read the SPEF file: {error}") from None

    # Unpack a gzip-compressed file, known by its magic bytes whatever its name
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError, zlib.error) as error:
            raise SpefError(f"{path}: gzip-compressed SPEF that does not unpack: {error}") from None
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        raise SpefError(f"{path}: not a SPEF text file: byte {error.start} is not UTF-8") from None
    return _Reader(path).read(text)


class _Reader:
    def __init__(self, path):
        self.path = path
        self.line = 0
        self.header = {}
        self.units = {}
        self.names = {}
        self.ports = []
        self.nets = []
        self.section = "header"
        self.net = None
        self.net_line = 0
        self.net_lines = {}
        self.net_section = None
        self.pins = set()

    def fail(self, reason):
        raise SpefError(f"{self.path}:{self.line}: {reason}")

    def read(self, text):
        lines = text.splitlines()
        for self.line, raw in enumerate(lines, 1):
            tokens = []
            for token in TOKEN.findall(raw):
                if token.startswith("//"):
                    break
                tokens.append(token)
            if not tokens:
                continue
            if not self.header and tokens[0] != "*SPEF":
                self.fail(f"not a SPEF file: {tokens[0]} comes before *SPEF")
            if self.net is None:
                self.outside(tokens)
            else:
                self.inside(tokens)

        # Check the end
        self.line = max(len(lines), 1)
        if not self.header:
            self.fail("not a SPEF file: no *SPEF header")
        if self.net is not None:
            self.fail(f"file ends inside *D_NET {self.net.name} of line {self.net_line}, which has no *END")
        if not self.nets:
            self.fail("no *D_NET in the file")
        return Spef(
            design=self.header["DESIGN"].strip('"'),
            header=self.header,
            time_unit=self.units.get("T_UNIT", (1e-12, "PS")),
            cap_unit=self.units["C_UNIT"],
            res_unit=self.units["R_UNIT"],
            induct_unit=self.units.get("L_UNIT", (1.0, "HENRY")),
            ports=self.ports,
            nets=self.nets,
        )

    def outside(self, tokens):
        keyword = tokens[0]
        if keyword.startswith("*") and keyword[1:] in HEADER_KEYWORDS:
            self.header_line(keyword[1:], tokens[1:])
        elif keyword == "*NAME_MAP":
            self.begin_body(keyword)
            self.section = "name_map"
        elif keyword == "*PORTS":
            self.begin_body(keyword)
            self.section = "ports"
        elif keyword == "*D_NET":
            self.begin_body(keyword)
            self.section = "nets"
            self.begin_net(tokens)
        elif keyword in UNSUPPORTED:
            self.fail(f"{keyword} is not supported; {UNSUPPORTED[keyword]}")
        elif self.section == "name_map" and re.fullmatch(r"\*\d+", keyword):
            self.name_entry(tokens)
        elif self.section == "ports" and (not keyword.startswith("*") or MAPPED.fullmatch(keyword)):
            self.port(tokens)
        elif keyword.startswith("*"):
            self.fail(f"unknown keyword {keyword}")
        else:
            self.fail(f"unexpected {keyword!r} outside a net")

    def inside(self, tokens):
        keyword = tokens[0]
        name = self.net.name
        if keyword == "*CONN":
            if self.net_section != "start":
                self.fail(f"*CONN after *{self.net_section.upper()} in *D_NET {name}")
            self.net_section = "conn"
            self.net.origin.conn_line = self.line
        elif keyword in ("*CAP", "*RES", "*END"):
            if self.net_section == "start":
                self.fail(f"*D_NET {name} has no *CONN")
            if keyword == "*END":
                self.nets.append(self.net)
                self.net = None
                return
            order = ("conn", "cap", "res")
            if order.index(keyword[1:].lower()) <= order.index(self.net_section):
                self.fail(f"{keyword} after *{self.net_section.upper()} in *D_NET {name}")
            self.net_section = keyword[1:].lower()
        elif keyword in ("*P", "*I") and self.net_section == "conn":
            self.connection(tokens)
        elif self.net_section == "cap" and not keyword.startswith("*"):
            self.capacitor(tokens)
        elif self.net_section == "res" and not keyword.startswith("*"):
            self.resistor(tokens)
        elif keyword in UNSUPPORTED:
            self.fail(f"{keyword} is not supported; {UNSUPPORTED[keyword]}")
        elif keyword in ("*D_NET", "*NAME_MAP", "*PORTS") or keyword[1:] in HEADER_KEYWORDS:
            self.fail(f"{keyword} inside *D_NET {name} of line {self.net_line}, which has no *END")
        elif keyword in ("*P", "*I"):
            self.fail(f"{keyword} outside *CONN in *D_NET {name}")
        elif keyword.startswith("*"):
            self.fail(f"unknown keyword {keyword} in *D_NET {name}")
        else:
            self.fail(f"unexpected {keyword!r} before *CONN in *D_NET {name}")

    # Header and name map

    def header_line(self, word, values):
        if self.section != "header":
            self.fail(f"*{word} after the header")
        if word in self.header:
            self.fail(f"second *{word} in the header")
        if not values:
            self.fail(f"*{word} has no value")
        if word in UNIT_KEYWORDS:
            if len(values) != 2:
                self.fail(f"*{word} needs a number and a unit, has {' '.join(values)}")
            table = UNIT_KEYWORDS[word]
            unit = values[1].upper()
            if unit not in table:
                self.fail(f"*{word} unit {values[1]} is not one of {', '.join(table)}")
            self.units[word] = (self.number(values[0]) * table[unit], unit)
        if word in ("DIVIDER", "DELIMITER") and (len(values) != 1 or len(values[0]) != 1):
            self.fail(f"*{word} needs one character, has {' '.join(values)}")
        self.header[word] = " ".join(values)

    def begin_body(self, keyword):
        if self.section != "header":
            return
        for word in ("DESIGN", "C_UNIT", "R_UNIT"):
            if word not in self.header:
                self.fail(f"{keyword} before *{word}; the header must give it")

    def name_entry(self, tokens):
        if len(tokens) != 2:
            self.fail(f"name map entry needs an index and a name, has {' '.join(tokens)}")
        index = int(tokens[0][1:])
        if index in self.names:
            self.fail(f"name map index {tokens[0]} defined twice")
        self.names[index] = tokens[1]

    @property
    def delimiter(self):
        return self.header.get("DELIMITER", ":")

    def name(self, token):
        """A name with its name-map index replaced."""
        match = MAPPED.fullmatch(token)
        if not match:
            return token
        index, rest = match.groups()
        if int(index) not in self.names:
            self.fail(f"name map has no index *{index}")
        if rest and not rest.startswith(self.delimiter):
            self.fail(f"{token!r} is neither *INDEX nor *INDEX{self.delimiter}SUFFIX")
        return self.names[int(index)] + rest

    def number(self, token):
        parts = token.split(":")
        if len(parts) == 3 and all(NUMBER.fullmatch(part) for part in parts):
            self.fail(f"triplet value {token}: onpole reads single values only")
        if not NUMBER.fullmatch(token):
            self.fail(f"{token!r} is not a number")
        return float(token)

    def direction(self, token):
        if token not in DIRECTIONS:
            self.fail(f"direction {token!r} is not one of {', '.join(DIRECTIONS)}")
        return token

    def attributes(self, tokens):
        """The *C, *L and *D attributes of a port or *CONN entry: (cell, load)."""
        cell = load = None
        counts = {"*C": 2, "*L": 1, "*D": 1}
        position = 0
        while position < len(tokens):
            keyword = tokens[position]
            if keyword not in counts:
                self.fail(f"unknown keyword {keyword} in a *CONN or *PORTS entry")
            values = tokens[position + 1:position + 1 + counts[keyword]]
            if len(values) != counts[keyword] or any(value.startswith("*") for value in values):
                self.fail(f"{keyword} needs {counts[keyword]} value(s)")
            if keyword == "*C":
                for value in values:
                    self.number(value)
            elif keyword == "*L":
                load = self.number(values[0]) * self.units["C_UNIT"][0]
            else:
                cell = values[0]
            position += 1 + counts[keyword]
        return cell, load

    def port(self, tokens):
        if len(tokens) < 2:
            self.fail(f"port {tokens[0]} has no direction")
        self.attributes(tokens[2:])
        self.ports.append((self.name(tokens[0]), self.direction(tokens[1])))

    # Nets

    def begin_net(self, tokens):
        if len(tokens) != 3:
            self.fail(f"*D_NET needs a net name and a total capacitance, has {' '.join(tokens[1:])}")
        name = self.name(tokens[1])
        if name in self.net_lines:
            self.fail(f"second *D_NET {name}; the first is at line {self.net_lines[name]}")
        self.net = Net(name=name, total_cap=self.number(tokens[2]) * self.units["C_UNIT"][0])
        cap_unit, res_unit = self.units["C_UNIT"][1], self.units["R_UNIT"][1]
        self.net.origin = Origin(str(self.path), self.line, cap_unit=(CAP_UNITS[cap_unit], cap_unit),
                                 res_unit=(RES_UNITS[res_unit], res_unit))
        self.net_line = self.net_lines[name] = self.line
        self.net_section = "start"
        self.pins = set()

    def connection(self, tokens):
        if len(tokens) < 3:
            self.fail(f"{tokens[0]} entry needs a name and a direction")
        kind = tokens[0][1:]
        name = self.name(tokens[1])
        if kind == "I" and self.delimiter not in name:
            self.fail(f"instance pin {name} has no {self.delimiter!r} between instance and pin")
        direction = self.direction(tokens[2])
        cell, load = self.attributes(tokens[3:])
        self.net.connections.append(Connection(name, kind, direction, cell=cell, load=load, line=self.line))
        self.pins.add(name)

    def owns(self, node):
        net = self.net.name
        return node in self.pins or node == net or node.startswith(net + self.delimiter)

    def node(self, token, entry):
        node = self.name(token)
        if not self.owns(node):
            self.fail(f"{entry} node {node} is neither in *CONN nor {self.net.name}{self.delimiter}NUMBER")
        return node

    def entry_id(self, token, section):
        if not token.isdigit():
            self.fail(f"*{section} entry id {token!r} is not a number")

    def capacitor(self, tokens):
        self.entry_id(tokens[0], "CAP")
        scale = self.units["C_UNIT"][0]
        if len(tokens) == 3:
            self.net.caps.append((self.node(tokens[1], "*CAP"), self.number(tokens[2]) * scale))
            self.net.origin.caps.append((self.line, tokens[0]))
        elif len(tokens) == 4:
            first, second = self.name(tokens[1]), self.name(tokens[2])
            if not self.owns(first):
                first, second = second, first
            if not self.owns(first):
                self.fail(f"neither node of coupling capacitor {tokens[0]} is in *D_NET {self.net.name}")
            self.net.couplings.append((first, second, self.number(tokens[3]) * scale))
            self.net.origin.couplings.append((self.line, tokens[0]))
        else:
            self.fail(f"*CAP entry needs an id, one or two nodes and a value, has {' '.join(tokens)}")

    def resistor(self, tokens):
        self.entry_id(tokens[0], "RES")
        if len(tokens) != 4:
            self.fail(f"*RES entry needs an id, two nodes and a value, has {' '.join(tokens)}")
        first = self.node(tokens[1], "*RES")
        second = self.node(tokens[2], "*RES")
        self.net.resistors.append((first, second, self.number(tokens[3]) * self.units["R_UNIT"][0]))
        self.net.origin.resistors.append((self.line, tokens[0]))


def write(path, spef, comments, name_map=False):
    """Write SPEF in 1 PS, 1 FF, 1 OHM and 1 HENRY.

    Each coupling capacitor goes into both nets' *CAP sections, as extractors
    write it; a capacitor that both nets already list is written once in each.
    """
    path = Path(path)
    delimiter = spef.header.get("DELIMITER", ":")
    couplings = _couplings(path, spef, delimiter)
    names = _name_map(spef, delimiter) if name_map else {}

    def mapped(name):
        if name in names:
            return f"*{names[name]}"
        prefix, found, suffix = name.rpartition(delimiter)
        if found and prefix in names:
            return f"*{names[prefix]}{delimiter}{suffix}"
        return name

    def attributes(connection):
        words = []
        if connection.load is not None:
            words.append(f"*L {_value(connection.load / 1e-15)}")
        if connection.cell is not None:
            words.append(f"*D {connection.cell}")
        return "".join(f" {word}" for word in words)

    # Write the comments and header
    lines = [f"// {line}" for comment in comments for line in comment.splitlines()]
    header = {
        "SPEF": '"IEEE 1481-1998"', "DATE": '""', "VENDOR": '""', "PROGRAM": '"onpole"',
        "VERSION": f'"{importlib.metadata.version("onpole")}"',
        "DESIGN_FLOW": '"NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "DIVIDER": "/", "DELIMITER": ":", "BUS_DELIMITER": "[ ]",
    }
    header.update(spef.header)
    header.update(DESIGN=f'"{spef.design}"', T_UNIT="1 PS", C_UNIT="1 FF", R_UNIT="1 OHM", L_UNIT="1 HENRY")
    lines += [f"*{word} {header[word]}" for word in HEADER_KEYWORDS]

    # Write the name map and ports
    if names:
        lines += ["", "*NAME_MAP"]
        lines += [f"*{index} {name}" for name, index in names.items()]
    if spef.ports:
        lines += ["", "*PORTS"]
        lines += [f"{mapped(name)} {direction}" for name, direction in spef.ports]

    # Write the nets
    for net in spef.nets:
        for connection in net.connections:
            if connection.kind not in ("I", "P") or connection.direction not in DIRECTIONS:
                raise SpefError(
                    f"{path}: net {net.name} pin {connection.name} has kind {connection.kind!r} and direction "
                    f"{connection.direction!r}; the kind is I or P and the direction one of {', '.join(DIRECTIONS)}"
                )
        lines += ["", f"*D_NET {mapped(net.name)} {_value(net.total_cap / 1e-15)}", "*CONN"]
        lines += [f"*{connection.kind} {mapped(connection.name)} {connection.direction}{attributes(connection)}"
                  for connection in net.connections]
        capacitors = [f"{mapped(node)} {_value(value / 1e-15)}" for node, value in net.caps]
        capacitors += [f"{mapped(own)} {mapped(other)} {_value(value / 1e-15)}"
                       for own, other, value in couplings[net.name]]
        if capacitors:
            lines.append("*CAP")
            lines += [f"{number} {text}" for number, text in enumerate(capacitors, 1)]
        if net.resistors:
            lines.append("*RES")
            lines += [f"{number} {mapped(first)} {mapped(second)} {_value(value)}"
                      for number, (first, second, value) in enumerate(net.resistors, 1)]
        lines.append("*END")
    path.write_text("\n".join(lines) + "\n")


def _value(number):
    return f"{number:.12g}"


def _couplings(path, spef, delimiter):
    """Each net's coupling capacitors, with those that only the other net lists mirrored in."""
    known = {net.name for net in spef.nets}
    owner = {}
    for net in spef.nets:
        owned = {net.name} | {connection.name for connection in net.connections} | {node for node, _ in net.caps}
        owned |= {own for own, _, _ in net.couplings}
        owned |= {node for first, second, _ in net.resistors for node in (first, second)}
        for node in owned:
            owner.setdefault(node, net.name)

    def owner_of(node):
        if node in owner:
            return owner[node]
        prefix, found, _ = node.rpartition(delimiter)
        return prefix if found and prefix in known else None

    # Group each net's couplings by node pair
    listed = {net.name: {} for net in spef.nets}
    for net in spef.nets:
        for own, other, value in net.couplings:
            listed[net.name].setdefault(frozenset((own, other)), []).append(value)

    # Mirror what one net lists into the other
    result = {net.name: list(net.couplings) for net in spef.nets}
    for net in spef.nets:
        for own, other, _ in net.couplings:
            other_net = owner_of(other)
            if other_net is None or other_net == net.name:
                continue
            pair = frozenset((own, other))
            theirs = listed[other_net].get(pair)
            ours = listed[net.name][pair]
            if theirs is None:
                result[other_net] += [(other, own, value) for value in ours]
                listed[other_net][pair] = ours
            elif sorted(theirs) != sorted(ours):
                raise SpefError(
                    f"{path}: nets {net.name} and {other_net} list different coupling capacitors "
                    f"between {own} and {other}: {sorted(ours)} and {sorted(theirs)} F"
                )
    return result


def _name_map(spef, delimiter):
    """Indices for net, port and instance names, in that order."""
    names = {}
    for net in spef.nets:
        names.setdefault(net.name, len(names) + 1)
    for port, _ in spef.ports:
        names.setdefault(port, len(names) + 1)
    for net in spef.nets:
        for connection in net.connections:
            if connection.kind == "I":
                names.setdefault(connection.name.rpartition(delimiter)[0], len(names) + 1)
    return names
