"""String parameters of the PCells, parsed and checked against a cell's params.toml."""

import re
import tomllib
from pathlib import Path

from .tech import RPPD_HEAD, RPPD_SHEET, RPPD_WIDTH_BIAS, RULES

# installed, the cells lie inside the package; in the repository, beside it
PACKAGE = Path(__file__).resolve().parent
CELLS = PACKAGE / "cells" if (PACKAGE / "cells").is_dir() else PACKAGE.parent / "cells"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(meg|[fpnumk]?)\s*$")

# parameters in um, in counts, or in plain SI units (A, ohm)
LENGTHS = {"w_n", "w_p", "l"}
COUNTS = {"ng", "drive"}
GRID_NM = 5
MIN_FINGER = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
SLACK = 1e-9


class ParameterError(ValueError):
    pass


def parse(name, text):
    """The value of one parameter string: um for lengths, an int for counts, SI otherwise."""
    if not isinstance(text, str):
        raise ParameterError(f"{name} = {text!r} is not a string")
    if name in COUNTS:
        if not re.fullmatch(r"\s*[0-9]+\s*", text):
            raise ParameterError(f"{name} = {text!r} is not a whole number")
        return int(text)
    match = NUMBER.match(text.lower())
    if not match:
        raise ParameterError(f"{name} = {text!r} does not parse as a number with an SI suffix")
    value = float(match.group(1)) * SUFFIX[match.group(2)]
    if name in LENGTHS:
        if match.group(2) not in ("n", "u"):
            raise ParameterError(f"{name} = {text!r} needs a length in u or n")
        nm = value * 1e9
        if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
            raise ParameterError(f"{name} = {text!r} is off the {GRID_NM} nm grid")
        return round(nm) / 1000.0
    return value


def nm(value_um):
    return int(round(value_um * 1000))


def rppd_length(resistance, width):
    """Body length in um of an rppd `width` um wide that gives `resistance` ohm by the kit's model at typ, on the
    5 nm grid."""
    length = round((resistance - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET * 1000 / GRID_NM) \
        * GRID_NM / 1000
    if length < RULES["Rppd.e"]:
        raise ParameterError(f"an rppd {width} um wide and {resistance:g} ohm would be {length:.3f} um long, "
                             f"under Rppd.e ({RULES['Rppd.e']} um)")
    return length


def rppd_resistance(length, width):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD / width


class CellParams:
    """Ranges, corner sets and device roles of one cell, from cells/CELL/params.toml."""

    def __init__(self, path):
        self.path = Path(path)
        with open(self.path, "rb") as handle:
            data = tomllib.load(handle)
        self.cell = data["cell"]
        self.range = data["range"]
        self.finger = data.get("finger", {})
        self.devices = data.get("devices", {})
        self.unit = data.get("unit", {})
        self.sets = data["set"]
        if not self.sets or self.sets[0]["name"] != "default":
            raise ParameterError(f"{self.path}: the first [[set]] must be 'default'")

    @classmethod
    def of(cls, cell):
        return cls(CELLS / cell / "params.toml")

    def defaults(self):
        return {key: value for key, value in self.sets[0].items() if key != "name"}

    def set(self, name):
        for entry in self.sets:
            if entry["name"] == name:
                merged = self.defaults()
                merged.update({k: v for k, v in entry.items() if k != "name"})
                return merged
        raise ParameterError(f"{self.cell} has no parameter set {name!r}")

    def check(self, given):
        """Parsed values of `given` (strings, defaults filled in), or ParameterError."""
        text = self.defaults()
        unknown = set(given) - set(self.range)
        if unknown:
            raise ParameterError(f"{self.cell} takes no parameter {', '.join(sorted(unknown))}")
        text.update(given)
        values = {}
        for name, (low, high) in self.range.items():
            value = parse(name, text[name])
            lo, hi = parse(name, low), parse(name, high)
            # a bound written in other units ("0.4m" for "400u") may parse one rounding step away
            if not lo - SLACK * abs(lo) <= value <= hi + SLACK * abs(hi):
                raise ParameterError(f"{name} = {text[name]!r} is outside its range {low} to {high}")
            values[name] = value
        for name, step in self.unit.items():
            count = values[name] / parse(name, step)
            if abs(count - round(count)) > 1e-6:
                raise ParameterError(f"{name} = {text[name]!r} is not a whole number of {step} units "
                                     f"(range {self.range[name][0]} to {self.range[name][1]})")
        for name, most in self.finger.items():
            count = values["ng"]
            width = nm(values[name])
            if width % count or (width // count) % GRID_NM:
                raise ParameterError(
                    f"{name} = {text[name]!r} with ng = {text['ng']!r} gives fingers of "
                    f"{width / count / 1000:.4f} um, off the {GRID_NM} nm grid")
            finger = width // count
            if finger < nm(MIN_FINGER):
                raise ParameterError(
                    f"{name} = {text[name]!r} with ng = {text['ng']!r} gives fingers of "
                    f"{finger / 1000:.3f} um, under {MIN_FINGER:.2f} um (a contact needs Cnt.a plus twice Cnt.c)")
            if finger > nm(parse(name, most)):
                raise ParameterError(
                    f"{name} = {text[name]!r} with ng = {text['ng']!r} gives fingers of "
                    f"{finger / 1000:.3f} um, taller than the {most} its half of the row holds")
        return values
