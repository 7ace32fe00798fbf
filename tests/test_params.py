import tomllib
from pathlib import Path

import pytest

from localclockcells.params import COUNTS, CellParams, ParameterError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "lo_tspc_dfsbp_1"

with open(ROOT / "cells" / CELL / "params.toml", "rb") as handle:
    RANGE = tomllib.load(handle)["range"]

GARBLED = ["abc", "1.2.3u", "", "0.13", "-0.5u", "5x", 0.5, 1, None]


def past(name, bound, step):
    """The next value beyond a bound: one count, or one 5 nm grid step."""
    if name in COUNTS:
        return str(int(bound) + step)
    return f"{round(parse(name, bound) * 1000) + 5 * step}n"


def bounds():
    cases = []
    for name, (low, high) in RANGE.items():
        cases += [(name, low, -1), (name, high, +1)]
    return cases


@pytest.fixture(scope="module")
def cell():
    return CellParams.of(CELL)


@pytest.fixture(scope="module")
def fingers():
    return CellParams(CASES / "lo_case_fingers" / "params.toml")


# ranges

@pytest.mark.parametrize("name, bound, step", bounds())
def test_bound_passes(cell, name, bound, step):
    values = cell.check({name: bound})
    assert values[name] == parse(name, bound)


@pytest.mark.parametrize("name, bound, step", bounds())
def test_past_bound_fails(cell, name, bound, step):
    value = past(name, bound, step)
    low, high = RANGE[name]
    with pytest.raises(ParameterError) as error:
        cell.check({name: value})
    message = str(error.value)
    assert name in message and repr(value) in message
    assert low in message and high in message


def test_every_listed_set_passes(cell):
    for entry in cell.sets:
        cell.check(cell.set(entry["name"]))


def test_unknown_parameter(cell):
    with pytest.raises(ParameterError, match="w_x"):
        cell.check({"w_x": "1u"})


# strings

@pytest.mark.parametrize("name", list(RANGE))
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_string(cell, name, value):
    with pytest.raises(ParameterError) as error:
        cell.check({name: value})
    message = str(error.value)
    assert name in message and repr(value) in message


@pytest.mark.parametrize("name", sorted(set(RANGE) - COUNTS))
@pytest.mark.parametrize("value", ["0.132u", "132.5n", "0.5001u"])
def test_off_grid(cell, name, value):
    with pytest.raises(ParameterError, match="grid") as error:
        cell.check({name: value})
    assert name in str(error.value)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5), ("500n", 0.5), ("0.13u", 0.13), ("1.12u", 1.12)])
def test_lengths_parse_to_um(text, value):
    assert parse("w_n", text) == value


# fingers

@pytest.mark.parametrize("given", [
    {"w_n": "600n", "ng": "2"},
    {"w_n": "1.48u", "ng": "2"},
    {"w_p": "2.24u", "ng": "2"},
    {"w_n": "1.2u", "w_p": "1.6u", "ng": "4"},
    {"w_n": "740n", "w_p": "1.12u", "ng": "1"},
])
def test_fingers_pass(fingers, given):
    fingers.check(given)


@pytest.mark.parametrize("given, name, reason", [
    ({"w_n": "500n", "ng": "2"}, "w_n", "under 0.30 um"),
    ({"w_n": "590n", "ng": "2"}, "w_n", "under 0.30 um"),
    ({"w_p": "590n", "ng": "2"}, "w_p", "under 0.30 um"),
    ({"w_n": "1u", "ng": "3"}, "w_n", "grid"),
    ({"w_n": "1.005u", "ng": "2"}, "w_n", "grid"),
    ({"w_n": "1.2u", "w_p": "1.6u", "ng": "3"}, "w_p", "grid"),
    ({"w_n": "1.49u", "ng": "2"}, "w_n", "taller"),
    ({"w_n": "2u", "ng": "2"}, "w_n", "taller"),
    ({"w_p": "2.25u", "ng": "2"}, "w_p", "taller"),
])
def test_fingers_fail(fingers, given, name, reason):
    with pytest.raises(ParameterError) as error:
        fingers.check(given)
    message = str(error.value)
    assert name in message and "ng" in message and reason in message
    assert repr(given[name]) in message


# parameter files

def test_missing_params_file():
    with pytest.raises((OSError, ParameterError)):
        CellParams(CASES / "lo_case_missing" / "params.toml")


def test_missing_cell():
    with pytest.raises((OSError, ParameterError)):
        CellParams.of("lo_case_missing")


def test_garbled_params_file():
    with pytest.raises(ValueError):
        CellParams(CASES / "lo_case_garbled" / "params.toml")


def test_first_set_not_default():
    with pytest.raises(ParameterError, match="default"):
        CellParams(CASES / "lo_case_no_default" / "params.toml")


def test_garbled_bound():
    params = CellParams(CASES / "lo_case_bad_range" / "params.toml")
    with pytest.raises(ParameterError, match="w_n"):
        params.check({})
