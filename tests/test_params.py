import tomllib
from pathlib import Path

import pytest

from localclockcells.params import COUNTS, CellParams, ParameterError, parse, rppd_length, rppd_resistance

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


# the converter: tail current in whole units, load resistance

CONVERTER = "lo_cml2cmos_1"

with open(ROOT / "cells" / CONVERTER / "params.toml", "rb") as handle:
    CONVERTER_RANGE = tomllib.load(handle)["range"]


@pytest.fixture(scope="module")
def converter():
    return CellParams.of(CONVERTER)


@pytest.mark.parametrize("text, amps", [("200u", 200e-6), ("400u", 400e-6), ("0.2m", 200e-6),
                                        ("200000n", 200e-6)])
def test_whole_tail_units_pass(converter, text, amps):
    assert converter.check({"itail": text})["itail"] == pytest.approx(amps)


@pytest.mark.parametrize("text", ["0.4m", "400000n"])
def test_upper_tail_bound_in_other_units_passes(converter, text):
    assert converter.check({"itail": text})["itail"] == pytest.approx(400e-6)


@pytest.mark.parametrize("text", ["300u", "399u", "201u", "0.3m"])
def test_part_of_a_tail_unit_fails(converter, text):
    with pytest.raises(ParameterError, match="whole number of 200u units") as error:
        converter.check({"itail": text})
    message = str(error.value)
    assert "itail" in message and repr(text) in message and "200u" in message and "400u" in message


@pytest.mark.parametrize("name, value", [("itail", "150u"), ("itail", "199u"), ("itail", "401u"), ("itail", "600u"),
                                         ("rload", "995"), ("rload", "2.505k"), ("rload", "0.995k")])
def test_converter_past_bound_fails(converter, name, value):
    low, high = CONVERTER_RANGE[name]
    with pytest.raises(ParameterError) as error:
        converter.check({name: value})
    message = str(error.value)
    assert name in message and repr(value) in message
    assert low in message and high in message


@pytest.mark.parametrize("name, value, parsed", [("rload", "1k", 1000.0), ("rload", "2.5k", 2500.0),
                                                 ("rload", "1000", 1000.0), ("rload", "2500", 2500.0),
                                                 ("itail", "200u", 200e-6), ("itail", "400u", 400e-6)])
def test_converter_bound_passes(converter, name, value, parsed):
    assert converter.check({name: value})[name] == pytest.approx(parsed)


@pytest.mark.parametrize("name", list(CONVERTER_RANGE))
@pytest.mark.parametrize("value", GARBLED + ["2k ohm", "1kk", "nan", "inf", "-2k"], ids=repr)
def test_converter_garbled_string(converter, name, value):
    with pytest.raises(ParameterError) as error:
        converter.check({name: value})
    message = str(error.value)
    assert name in message and repr(value) in message


@pytest.mark.parametrize("set_name, itail, rload", [("default", 200e-6, 2000.0), ("low", 200e-6, 1000.0),
                                                    ("high", 200e-6, 2500.0), ("double", 400e-6, 1000.0)])
def test_converter_sets(converter, set_name, itail, rload):
    assert [entry["name"] for entry in converter.sets] == ["default", "low", "high", "double"]
    values = converter.check(converter.set(set_name))
    assert values == pytest.approx({"itail": itail, "rload": rload})


def test_converter_takes_no_length(converter):
    with pytest.raises(ParameterError, match="takes no parameter l"):
        converter.check({"l": "0.13u"})


# rppd loads

def kit_rppd(length, width):
    """The kit's rppd PCell at typ, w and l in um."""
    return 260 * length / (width + 0.006) + 2 * 35 / width


def test_rppd_resistance_by_hand():
    # 260 * 2 / 0.506 + 70 / 0.5 = 1027.67 + 140
    assert rppd_resistance(2.0, 0.5) == pytest.approx(1167.67, abs=0.01)
    assert kit_rppd(2.0, 0.5) == pytest.approx(1167.67, abs=0.01)


@pytest.mark.parametrize("ohms, length", [(1000, 1.675), (2000, 3.62), (2500, 4.595)])
def test_rppd_length_within_one_grid_step(ohms, length):
    found = rppd_length(ohms, 0.5)
    assert found == pytest.approx(length)
    assert round(found * 1000) % 5 == 0
    step = kit_rppd(found + 0.005, 0.5) - kit_rppd(found, 0.5)
    assert abs(rppd_resistance(found, 0.5) - ohms) <= step
    assert abs(kit_rppd(found, 0.5) - ohms) <= step / 2 + 1e-9
    assert rppd_resistance(found, 0.5) == pytest.approx(kit_rppd(found, 0.5))


@pytest.mark.parametrize("ohms, width", [(395, 0.5), (140, 0.5), (0, 0.5), (197, 1.0)])
def test_rppd_too_short_fails(ohms, width):
    with pytest.raises(ParameterError, match=f"{width} um wide and {ohms:g} ohm would be .* under Rppd.e"):
        rppd_length(ohms, width)


@pytest.mark.parametrize("ohms, width", [(396, 0.5), (199, 1.0)])
def test_rppd_just_long_enough_passes(ohms, width):
    assert rppd_length(ohms, width) == pytest.approx(0.5)
