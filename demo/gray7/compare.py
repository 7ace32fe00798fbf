#!/usr/bin/env python3
"""Holds a routed netlist to the structural Verilog, instance by instance, cell by cell and pin by pin."""

import re
import sys
from pathlib import Path

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b([^;]*);", re.M)
KEYWORDS = {"input", "output", "inout", "wire", "assign", "reg", "module", "endmodule"}


class NetlistError(Exception):
    pass


def net(text):
    return text.strip().lstrip("\\").replace(" ", "")


def read(text, top="gray7"):
    """{instance: (cell, {pin: net})} and the declared names of the top module; anything unparsed fails."""
    modules = {match.group(1): match for match in MODULE.finditer(re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S))}
    if top not in modules:
        raise NetlistError(f"no module {top}")
    body = modules[top].group(3)
    names = []
    for kind, rest in DECLARATION.findall(body):
        rest = re.sub(r"\[[^\]]*\]", "", rest)
        names += [name.strip() for name in rest.split(",") if name.strip()]
    instances = {}
    for cell, name, pins in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        connections = dict((pin, net(value)) for pin, value in CONNECTION.findall(pins))
        if not connections or len(connections) != pins.count("."):
            raise NetlistError(f"instance {name} of {cell}: connections not read")
        if name in instances:
            raise NetlistError(f"instance {name} twice")
        instances[net(name)] = (cell, connections)
    rest = DECLARATION.sub("", INSTANCE.sub("", body)).strip()
    if rest:
        raise NetlistError(f"not read: {rest.splitlines()[0][:80]}")
    if not instances:
        raise NetlistError(f"module {top} has no instance")
    return instances, names


def differences(structural, routed, ignored=()):
    """Lines that say where routed differs from structural; supply pins are ignored."""
    lines = []
    for name in sorted(set(structural) | set(routed)):
        if name not in routed:
            lines.append(f"{name}: missing in the routed netlist")
            continue
        if name not in structural:
            lines.append(f"{name}: {routed[name][0]} added by the flow")
            continue
        (cell, pins), (routed_cell, routed_pins) = structural[name], routed[name]
        if cell != routed_cell:
            lines.append(f"{name}: {cell} became {routed_cell}")
        for pin in sorted(set(pins) | set(routed_pins)):
            if pin in ignored:
                continue
            if pins.get(pin) != routed_pins.get(pin):
                lines.append(f"{name}.{pin}: {pins.get(pin)} became {routed_pins.get(pin)}")
    return lines


def clashes(names):
    """Names that equal another in other case; SPICE folds case, so LVS would join them."""
    seen = {}
    for name in names:
        seen.setdefault(name.lower(), set()).add(name)
    return sorted(" ".join(sorted(group)) for group in seen.values() if len(group) > 1)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: compare.py STRUCTURAL.v ROUTED.v", file=sys.stderr)
        return 2
    try:
        structural, names = read(Path(arguments[0]).read_text())
        routed, _ = read(Path(arguments[1]).read_text())
    except (OSError, NetlistError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    problems = differences(structural, routed, ignored={"VDD", "VSS"})
    problems += [f"names that differ only in case: {group}" for group in clashes(names)]
    for line in problems:
        print(line)
    cells = sorted({cell for cell, _ in structural.values()})
    print(f"gray7_instances = {len(routed)}")
    print(f"gray7_differences = {len(problems)}")
    print(("routed netlist equals " if not problems else "routed netlist differs from ") +
          f"the structural one ({len(structural)} instances of {', '.join(cells)})")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
