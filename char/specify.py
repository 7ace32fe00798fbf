"""python3 -m char.specify LIB CELL...: the specify block of each cell's Verilog model, from a Liberty file."""

import argparse
import re
import sys
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

from .sim import ROOT, CharError

PS = Decimal("0.001")

LEXEME = re.compile(r"""(?P<space>(?:\s|\\[ \t]*\r?\n)+)
                       |(?P<comment>/\*.*?\*/)
                       |(?P<string>"[^"\n]*")
                       |(?P<mark>[(){}:;,])
                       |(?P<word>(?!/\*)[^\s(){}:;,"\\]+)""", re.VERBOSE | re.DOTALL)

EDGE = {"rising": "posedge", "falling": "negedge"}
TABLE_EDGE = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
CONSTRAINTS = ("rise_constraint", "fall_constraint")
PAIRS = {"setup": "hold", "recovery": "removal"}
KNOWN = {"rising_edge", "falling_edge", "clear", "preset", "min_pulse_width", "combinational"} | {
    f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal") for edge in EDGE}


class LibertyError(CharError):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def name(self):
        return self.args[0] if self.args else ""


# reading

def tokens(text, path):
    """(kind, text, line) of each lexeme; kind is word, string or the mark itself."""
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(path, line, "comment is never closed")
            if text.startswith('"', position):
                raise LibertyError(path, line, "string is never closed on its line")
            raise LibertyError(path, line, f"cannot read {text[position:position + 20]!r}")
        lexeme = match.group()
        if match.lastgroup == "string":
            found.append(("string", lexeme[1:-1], line))
        elif match.lastgroup == "word":
            found.append(("word", lexeme, line))
        elif match.lastgroup == "mark":
            found.append((lexeme, lexeme, line))
        line += lexeme.count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0
        self.last_line = text.count("\n") + 1

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, *kinds):
        token = self.peek()
        if token is None:
            raise LibertyError(self.path, self.last_line, f"file ends where {' or '.join(kinds)} belongs")
        if token[0] not in kinds:
            raise LibertyError(self.path, token[2], f"found {token[1]!r} where {' or '.join(kinds)} belongs")
        self.position += 1
        return token

    def arguments(self):
        """Words and strings up to the closing parenthesis, separated by commas."""
        args = []
        if self.peek() is not None and self.peek()[0] == ")":
            self.take(")")
            return args
        while True:
            args.append(self.take("word", "string")[1])
            if self.take(",", ")")[0] == ")":
                return args

    def body(self, group, top):
        while True:
            token = self.peek()
            if token is None:
                if top:
                    return
                opened = f"{group.kind} ({', '.join(group.args)})"
                raise LibertyError(self.path, group.line, f"group {opened} is never closed")
            if token[0] == "}":
                if top:
                    raise LibertyError(self.path, token[2], "} closes no group")
                self.take("}")
                return

            _, name, line = self.take("word")
            if self.take(":", "(")[0] == ":":
                value = self.take("word", "string")[1]
                self.take(";")
                self.attribute(group, name, value, line)
                continue

            args = self.arguments()
            if self.take("{", ";")[0] == ";":
                self.attribute(group, name, args, line)
                continue
            child = Group(name, args, line)
            self.body(child, top=False)
            group.groups.append(child)

    def attribute(self, group, name, value, line):
        if name in group.attributes:
            raise LibertyError(self.path, line, f"{name} is given twice in {group.kind} ({', '.join(group.args)})")
        group.attributes[name] = value


def read_liberty(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"cannot read the Liberty file {path}: {error.strerror}") from None
    return parse_liberty(text, path)


def parse_liberty(text, path):
    """The library group of Liberty text; path names it in messages."""
    top = Group("", [], 1)
    Reader(text, path).body(top, top=True)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.attributes:
        raise CharError(f"{path}: a Liberty file holds exactly one library group and nothing else")
    return libraries[0]


def number(text, where):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise CharError(f"{where}: {text.strip()!r} is not a number")
    return value


class Table:
    def __init__(self, group, where):
        self.group = group
        self.where = where
        attributes = group.attributes
        for name in ("index_1", "values"):
            if not isinstance(attributes.get(name), list):
                raise CharError(f"{where}: the table has no {name}")
        self.index_1 = self.numbers(attributes["index_1"])
        index_2 = attributes.get("index_2")
        self.index_2 = None if index_2 is None else self.numbers(index_2)
        rows = [self.numbers([row]) for row in attributes["values"]]

        # one index: a single row along index_1
        if self.index_2 is None:
            shape_ok = len(rows) == 1 and len(rows[0]) == len(self.index_1)
            self.rows = [rows[0]] if rows else []
        else:
            shape_ok = len(rows) == len(self.index_1) and all(len(row) == len(self.index_2) for row in rows)
            self.rows = rows
        if not shape_ok or not self.index_1:
            raise CharError(f"{where}: the values do not fit index_1"
                            + ("" if self.index_2 is None else " and index_2"))

    def numbers(self, args):
        return [number(text, self.where) for arg in args for text in arg.split(",")]

    def entries(self):
        return [value for row in self.rows for value in row]

    def least(self):
        return min(self.entries())

    def largest(self):
        return max(self.entries())

    def at(self, first, second):
        if self.index_2 is None or first >= len(self.index_1) or second >= len(self.index_2):
            raise CharError(f"{self.where}: the table has no entry at index_1[{first}], index_2[{second}]")
        return self.rows[first][second]


# values as written

def written(value, table):
    """value to the ps, never 0.000, and inside the table's range taken to the ps."""
    printed = value.quantize(PS, ROUND_HALF_UP)
    if printed == 0:
        positive = value > 0 or (value == 0 and table.largest() > 0)
        printed = PS if positive else -PS
    low = table.least().quantize(PS, ROUND_FLOOR)
    high = table.largest().quantize(PS, ROUND_CEILING)
    if not low <= printed <= high:
        raise CharError(f"{table.where}: {printed} lies outside the table's range, {low} to {high}")
    return format(printed, "f")


# the cell

def pin_term(expression, where):
    """(inverted, name) of a pin expression such as CLK or !PRE_B."""
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", expression or "")
    if match is None:
        raise CharError(f"{where}: {expression!r} is not a pin or its inverse")
    return bool(match.group(1)), match.group(2)


class Cell:
    def __init__(self, library, name, path):
        cells = [cell for cell in library.children("cell") if cell.name() == name]
        if len(cells) != 1:
            raise CharError(f"{path}: {'no' if not cells else 'more than one'} cell {name}")
        self.name = name
        self.library = library
        self.group = cells[0]
        self.pins = {pin.name(): pin for pin in self.group.children("pin")}

        # a cell with no ff group is combinational
        flops = self.group.children("ff")
        if len(flops) > 1 or (flops and len(flops[0].args) != 2):
            raise CharError(f"{name}: only a cell with one ff (IQ, IQN) group, or none, is written")
        self.ff = flops[0] if flops else None
        self.states = tuple(self.ff.args) if self.ff else ()
        self.grid = set()

        self.arcs = {}
        for pin in self.group.children("pin"):
            for timing in pin.children("timing"):
                kind = timing.attributes.get("timing_type")
                related = timing.attributes.get("related_pin")
                where = f"{name}: timing of pin {pin.name()} from {related}"
                if kind not in KNOWN:
                    raise CharError(f"{where}: no specify form for timing_type {kind}")
                if not isinstance(related, str) or related not in self.pins:
                    raise CharError(f"{where}: related_pin is not one pin of the cell")
                key = (pin.name(), kind, related)
                if self.ff is None and kind != "combinational":
                    raise CharError(f"{where}: a {kind} arc in a cell with no ff group")
                if key in self.arcs:
                    raise CharError(f"{where}: two {kind} groups")
                self.arcs[key] = timing

    def table(self, pin, kind, related, table):
        arc = self.arcs.get((pin, kind, related))
        if arc is None:
            raise CharError(f"{self.name}: the Liberty has no {kind} arc of pin {pin} from {related}")
        groups = arc.children(table)
        if len(groups) != 1:
            raise CharError(f"{self.name}: the {kind} arc of pin {pin} from {related} has "
                            f"{'no' if not groups else 'more than one'} {table}")
        return Table(groups[0], f"{self.name}: {table} of the {kind} arc of pin {pin} from {related}")

    def function(self, pin):
        text = self.pins[pin].attributes.get("function")
        return text.strip() if isinstance(text, str) else None

    def outputs(self):
        """Output pins that carry a state of the ff, in Liberty order."""
        return [pin for pin in self.pins if self.function(pin) in self.states]

    def source(self, output):
        """The pin whose value the output takes at the clock edge, polarity aside."""
        inverted, name = pin_term(self.ff.attributes.get("next_state"), f"{self.name}: next_state")
        if self.function(output) == self.states[1]:
            inverted = not inverted
        if name in self.states:
            if inverted:
                name = self.states[1 - self.states.index(name)]
            carriers = [pin for pin in self.outputs() if self.function(pin) == name]
            if not carriers:
                raise CharError(f"{self.name}: no output pin carries {name}")
            return carriers[0]
        if name not in self.pins:
            raise CharError(f"{self.name}: next_state names {name}, which is no pin of the cell")
        return name

    def required(self):
        """(pin, timing_type, related_pin, table) that the ff group implies, or a combinational arc has."""
        if self.ff is None:
            arcs = [key for key in self.arcs if key[1] == "combinational"]
            if not arcs:
                raise CharError(f"{self.name}: a cell with no ff group has no combinational arc")
            return [key + (table,) for key in arcs for table in ("cell_rise", "cell_fall")]
        where = f"{self.name}: ff"
        clock_inverted, clock = pin_term(self.ff.attributes.get("clocked_on"), f"{where} clocked_on")
        edge = "falling" if clock_inverted else "rising"
        needed = [(output, f"{edge}_edge", clock, table)
                  for output in self.outputs() for table in ("cell_rise", "cell_fall")]
        needed += [(clock, "min_pulse_width", clock, table) for table in CONSTRAINTS]

        _, data = pin_term(self.ff.attributes.get("next_state"), f"{where} next_state")
        if data in self.pins:
            needed += [(data, f"{check}_{edge}", clock, table) for check in ("setup", "hold") for table in CONSTRAINTS]

        # clear drives IQ low, preset drives it high; IQN follows inverted
        for action in ("clear", "preset"):
            if action not in self.ff.attributes:
                continue
            low_active, pin = pin_term(self.ff.attributes[action], f"{where} {action}")
            for output in self.outputs():
                falls = (action == "clear") == (self.function(output) == self.states[0])
                needed.append((output, "clear" if falls else "preset", pin, "cell_fall" if falls else "cell_rise"))
            release, active = ("rise_constraint", "fall_constraint") if low_active else CONSTRAINTS[::-1]
            needed += [(pin, f"{check}_{edge}", clock, release) for check in ("recovery", "removal")]
            needed.append((pin, "min_pulse_width", pin, active))
        return needed

    def delay(self, pin, kind, related, table):
        """The delay entry at the second slew and second load of the table."""
        found = self.table(pin, kind, related, table)
        template = [group for group in self.library.children("lu_table_template")
                    if group.name() == found.group.name()]
        variables = [template[0].attributes.get(name) for name in ("variable_1", "variable_2")] if template else None
        if variables != ["input_net_transition", "total_output_net_capacitance"]:
            raise CharError(f"{found.where}: template {found.group.name()} is not indexed by input slew, then load")
        value = found.at(1, 1)
        self.grid.add((found.index_1[1], found.index_2[1]))
        return written(value, found)

    def worst(self, pin, kind, related, table):
        found = self.table(pin, kind, related, table)
        return written(found.largest(), found)

    def statements(self):
        """Path delays, then timing checks, in the order the block holds them."""
        for pin, kind, related, table in self.required():
            self.table(pin, kind, related, table)
        self.grid.clear()
        paths = []
        checks = []

        for (pin, kind, related) in self.arcs:
            if kind == "combinational":
                if self.ff is not None:
                    raise CharError(f"{self.name}: a combinational arc of pin {pin} in a cell with an ff group")
                rise = self.delay(pin, kind, related, "cell_rise")
                fall = self.delay(pin, kind, related, "cell_fall")
                paths.append(f"({related} => {pin}) = ({rise}, {fall});")
            if kind.endswith("_edge"):
                rise = self.delay(pin, kind, related, "cell_rise")
                fall = self.delay(pin, kind, related, "cell_fall")
                paths.append(f"({EDGE[kind[:-5]]} {related} => ({pin} : {self.source(pin)})) = ({rise}, {fall});")

        for (pin, kind, related), timing in self.arcs.items():
            if kind in ("clear", "preset"):
                table = "cell_fall" if kind == "clear" else "cell_rise"
                sense = timing.attributes.get("timing_sense")
                if sense not in ("positive_unate", "negative_unate"):
                    raise CharError(f"{self.name}: the {kind} arc of pin {pin} from {related} is neither "
                                    "positive_unate nor negative_unate")
                falls = (kind == "clear") == (sense == "positive_unate")
                level = "1'b0" if kind == "clear" else "1'b1"
                value = self.delay(pin, kind, related, table)
                paths.append(f"({'negedge' if falls else 'posedge'} {related} => ({pin} : {level})) = {value};")

        for first, second in PAIRS.items():
            task = "$setuphold" if first == "setup" else "$recrem"
            for (pin, kind, related), timing in self.arcs.items():
                check, _, edge = kind.partition("_")
                if check not in (first, second):
                    continue
                other = f"{second if check == first else first}_{edge}"
                if (pin, other, related) not in self.arcs:
                    raise CharError(f"{self.name}: pin {pin} has a {kind} arc from {related} but no {other}")
                if check != first:
                    continue
                for table in CONSTRAINTS:
                    if timing.children(table) or self.arcs[(pin, other, related)].children(table):
                        limit = self.worst(pin, kind, related, table)
                        other_limit = self.worst(pin, other, related, table)
                        clock_event = f"{EDGE[edge]} {related}"
                        pin_event = f"{TABLE_EDGE[table]} {pin}"

                        # $setuphold takes the clock first, $recrem the asynchronous pin
                        events = (clock_event, pin_event) if first == "setup" else (pin_event, clock_event)
                        checks.append(f"{task}({events[0]}, {events[1]}, {limit}, {other_limit});")

        for (pin, kind, related), timing in self.arcs.items():
            if kind == "min_pulse_width":
                if related != pin:
                    raise CharError(f"{self.name}: the min_pulse_width of pin {pin} is related to {related}")
                for table in CONSTRAINTS:
                    if timing.children(table):
                        checks.append(f"$width({TABLE_EDGE[table]} {pin}, {self.worst(pin, kind, related, table)});")

        if len(self.grid) != 1:
            raise CharError(f"{self.name}: the delay tables differ in their second slew and load")
        return paths, checks


# the Verilog model

def block(cell, command, indent):
    paths, checks = cell.statements()
    (slew, load), = cell.grid
    note = (f"{indent}// generated by `{command}`: delays at {format(slew.normalize(), 'f')} ns slew and "
            f"{format(load.normalize(), 'f')} pF load, timing checks at the largest entry of each table")
    lines = [note, f"{indent}specify"]
    lines += [f"{indent}\t{line}" for line in paths]
    if checks:
        lines.append("")
    lines += [f"{indent}\t{line}" for line in checks]
    lines.append(f"{indent}endspecify")
    return lines


def rewritten(text, lines, path):
    """text with its specify block, and the comment line just above it, replaced by lines."""
    old = text.split("\n")
    starts = [n for n, line in enumerate(old) if line.strip() == "specify"]
    ends = [n for n, line in enumerate(old) if line.strip() == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CharError(f"{path}: no single specify ... endspecify block to rewrite")
    start = starts[0] - 1 if starts[0] > 0 and old[starts[0] - 1].strip().startswith("//") else starts[0]
    return "\n".join(old[:start] + lines + old[ends[0] + 1:])


def from_root(path):
    """path from the repository's root where it lies inside, else as given."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def rewrite(liberty, cells, models=ROOT / "cells"):
    """Rewrites models/CELL/CELL.v of each cell; writes nothing unless every cell succeeds."""
    library = read_liberty(liberty)
    if library.attributes.get("time_unit") != "1ns":
        raise CharError(f"{liberty}: time_unit is not 1ns")
    load_unit = library.attributes.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or [text.strip().lower() for text in load_unit] != ["1", "pf"]:
        raise CharError(f"{liberty}: capacitive_load_unit is not (1,pf)")

    changed = {}
    for name in cells:
        cell = Cell(library, name, liberty)
        path = Path(models) / name / f"{name}.v"
        if not path.is_file():
            raise CharError(f"no Verilog model {path}")
        text = path.read_text()
        indent = next((line[:len(line) - len(line.lstrip())] for line in text.split("\n")
                       if line.strip() == "specify"), "\t")
        command = f"python3 -m char.specify {from_root(liberty)} {name}"
        changed[path] = rewritten(text, block(cell, command, indent), path)

    for path, text in changed.items():
        path.write_text(text)
    return list(changed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--models", default=ROOT / "cells", help="folder of CELL/CELL.v (default: cells/)")
    args = parser.parse_args(argv)
    try:
        paths = rewrite(args.liberty, args.cells, args.models)
    except CharError as error:
        sys.exit(f"char.specify: {error}")
    for path in paths:
        print(from_root(path))


if __name__ == "__main__":
    main()
