#!/usr/bin/env python3
"""Judges the bisection that benches/fmin.sp prints in $SIGNOFF_DIR/run.log and prints each cell's lowest clock frequency."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# as the deck's control loop runs it
SHORTEST = 2e-9
LONGEST = 20e-6
STEPS = 12
CELLS = {"tspc": "tspc_dfsbp_1", "mtspc": "mtspc_dfsbp_1", "div2": "tspc_div2_1"}
CASES = [f"{cell}_{phase}{stored}{data}" for cell in CELLS for phase in ("high", "low") for stored in (0, 1)
         for data in (("",) if cell == "div2" else ("_steady", "_changed"))]

LOW = 0.1
HIGH = 0.9
# the deck prints six digits
SAME = 1e-4
# a level this far outside the rails means a window without samples
OUTSIDE = 0.25

NAME = re.compile(r"(?P<cell>[a-z0-9]+)_(?P<phase>high|low)(?P<stored>[01])(?:_(?P<data>steady|changed))?")
TROUBLE = re.compile(r"(?i)\berror\b|timestep too small|aborted|\bnan\b|\binf\b")
LEVELS = ["q_low", "q_high", "qn_low", "qn_high", "next_q_low", "next_q_high", "next_qn_low", "next_qn_high"]


class LogError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    phase: str
    stored: int
    data: str

    @property
    def expected(self):
        """The value that the next rising edge stores."""
        return self.stored if self.data == "steady" else 1 - self.stored

    def describe(self):
        data = "" if self.cell == "div2" else f", D {self.data}"
        return f"stored {self.stored}, {self.phase} phase{data}"


def case(name):
    match = NAME.fullmatch(name)
    if not match or name not in CASES:
        raise LogError(f"unknown case {name}")
    return Case(name, match["cell"], match["phase"], int(match["stored"]), match["data"] or "")


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise LogError(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise LogError(f"not a finite number in: {line}")
    return value


def beyond(low, high, low_n, high_n, value, vdd):
    """Q and Q_N both past 10% and 90% of vdd on the side of value."""
    if value:
        return low > HIGH * vdd and high_n < LOW * vdd
    return high < LOW * vdd and low_n > HIGH * vdd


def keeps(record, vdd):
    """The stored value held over the stretched phase, and the right value taken at the next rising edge."""
    item = record["case"]
    held = beyond(record["q_low"], record["q_high"], record["qn_low"], record["qn_high"], item.stored, vdd)
    taken = beyond(record["next_q_low"], record["next_q_high"], record["next_qn_low"], record["next_qn_high"],
                   item.expected, vdd)
    return held and taken


def read_log(text):
    """The bracket, and for each step in order its supply, end time and case records, from the lines 'fmin ...'."""
    bracket, steps, abandoned = None, [], None
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise LogError(f"ngspice: {line.strip()}")
        words = line.split()
        if not words or words[0] != "fmin":
            continue
        if re.fullmatch(r"fmin bracket \S+ \S+ steps \S+", line.strip()):
            if bracket is not None:
                raise LogError("two bracket lines")
            bracket = (number(words[2], line), number(words[3], line), number(words[5], line))
        elif re.fullmatch(r"fmin step \S+ vdd \S+ end \S+", line.strip()):
            steps.append({"step": number(words[2], line), "vdd": number(words[4], line),
                          "end": number(words[6], line), "cases": {}})
            if not steps[-1]["vdd"] > 0:
                raise LogError(f"no supply: {line}")
        elif len(words) == 14 and words[1] == "case":
            if not steps:
                raise LogError(f"a case before any step: {line}")
            step = steps[-1]
            if number(words[2], line) != step["step"]:
                raise LogError(f"a case of another step: {line}")
            record = {"case": case(words[3]), "length": number(words[4], line)}
            record |= {name: number(word, line) for name, word in zip(LEVELS, words[5:13])}
            if words[13] not in ("0", "1"):
                raise LogError(f"a verdict that is neither 0 nor 1: {line}")
            record["keeps"] = words[13] == "1"
            if any(abs(record[name] / step["vdd"] - 0.5) > 0.5 + OUTSIDE for name in LEVELS):
                raise LogError(f"a level outside the rails (a window without samples?): {line}")
            if record["case"].name in step["cases"]:
                raise LogError(f"{record['case'].name} twice in one step")
            step["cases"][record["case"].name] = record
        elif len(words) > 1 and words[1] == "abandoned:":
            abandoned = line.strip()
        else:
            raise LogError(f"garbled: {line.strip()}")
    if bracket is None:
        raise LogError("no bracket line")
    if bracket != (SHORTEST, LONGEST, STEPS):
        raise LogError(f"the deck's bracket {bracket} is not {(SHORTEST, LONGEST, STEPS)}")
    return steps, abandoned


def judged(step, names):
    """Python's verdict for each named case of a step, after checking that the deck printed exactly those and agrees."""
    vdd = step["vdd"]
    if set(step["cases"]) != set(names):
        missing = sorted(set(names) - set(step["cases"]))
        extra = sorted(set(step["cases"]) - set(names))
        raise LogError(f"step {step['step']:g}: missing {missing}, unexpected {extra}")
    verdicts = {}
    for name in names:
        record = step["cases"][name]
        if step["end"] < 6.6e-9 + record["length"] * (1 - SAME):
            raise LogError(f"step {step['step']:g}: the run ends at {step['end']:g} s, before {name} is judged")
        verdicts[name] = keeps(record, vdd)
        if verdicts[name] != record["keeps"]:
            raise LogError(f"step {step['step']:g}: the deck says {name} {'keeps' if record['keeps'] else 'loses'} "
                           f"its state at {record['length']:g} s, the levels say otherwise")
    return verdicts


def same(length, wanted):
    return abs(length - wanted) <= SAME * wanted


def bisect(steps):
    """{case: longest phase that keeps the state, or None where the longest phase of the bracket keeps it}."""
    for index, length in enumerate((SHORTEST, LONGEST)):
        if len(steps) <= index or steps[index]["step"] != index - 1:
            raise LogError(f"the run at {length:g} s, an end of the bracket, is missing")
        for name, record in steps[index]["cases"].items():
            if not same(record["length"], length):
                raise LogError(f"step {index - 1}: {name} runs at {record['length']:g} s, not {length:g} s")
        if index == 0:
            first = judged(steps[0], CASES)
            if lost := [name for name in CASES if not first[name]]:
                raise LogError(f"{', '.join(lost)} lose{'s' * (len(lost) == 1)} the state at the shortest phase, "
                               f"{SHORTEST:g} s")
    last = judged(steps[1], CASES)
    active = [name for name in CASES if not last[name]]
    for cell, figure in CELLS.items():
        if not any(case(name).cell == cell for name in active):
            raise LogError(f"no case of {figure} loses its state in the bracket up to {LONGEST:g} s")

    lower = {name: SHORTEST for name in active}
    upper = {name: LONGEST for name in active}
    bisection = steps[2:]
    if [step["step"] for step in bisection] != list(range(1, STEPS + 1)):
        raise LogError(f"steps {[step['step'] for step in bisection]}, not 1 to {STEPS}")
    for step in bisection:
        verdicts = judged(step, active)
        for name in active:
            length = step["cases"][name]["length"]
            middle = math.sqrt(lower[name] * upper[name])
            if not same(length, middle):
                raise LogError(f"step {step['step']:g}: {name} runs at {length:g} s, not at {middle:g} s, "
                               "the middle of its bracket")
            if verdicts[name]:
                lower[name] = length
            else:
                upper[name] = length
    return {name: lower.get(name) for name in CASES}


def worst(lengths, cell):
    """The case of a cell with the shortest phase that keeps its state; a tie goes to the first."""
    mine = [(length, name) for name, length in lengths.items() if case(name).cell == cell and length is not None]
    return min(mine, key=lambda pair: pair[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(options.dir) / "run.log"

    try:
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise LogError(f"{path}: {error.strerror}") from None
        steps, abandoned = read_log(text)
        lengths = bisect(steps)
        if abandoned:
            raise LogError(f"the deck stopped although its bracket holds: {abandoned}")
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, length in lengths.items():
        held = "the whole bracket" if length is None else f"{length * 1e9:.4g} ns"
        print(f"{name} ({case(name).describe()}) keeps its state for {held}")
    for cell, figure in CELLS.items():
        length, name = worst(lengths, cell)
        print(f"{figure} worst case: {name} ({case(name).describe()})")
        print(f"{figure}_phase_ns = {length * 1e9:.4g}")
        print(f"{figure}_mhz = {1e-6 / (2 * length):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
