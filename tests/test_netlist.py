import re
import subprocess
import sys
from pathlib import Path

import pytest

import localclockcells.netlist as netlist
import localclockcells.params as params
from localclockcells.params import CellParams, ParameterError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "lo_tspc_dfsbp_1"
SETS = [entry["name"] for entry in CellParams.of(CELL).sets]


def devices(text):
    """Device name to (nets and model, {w, l, ng}) of a CDL."""
    found = {}
    for line in text.splitlines():
        if line[:1].upper() != "M":
            continue
        words = line.split()
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nets, sizes)
    return found


@pytest.fixture
def case_cells(monkeypatch):
    monkeypatch.setattr(params, "CELLS", CASES)
    monkeypatch.setattr(netlist, "CELLS", CASES)


def test_default_equals_committed_cdl():
    committed = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_bytes()
    assert netlist.render(CELL).encode() == committed


@pytest.mark.parametrize("set_name", SETS)
def test_set_renders_listed_sizes(set_name):
    cell = CellParams.of(CELL)
    values = cell.check(cell.set(set_name))
    rendered = devices(netlist.render(CELL, set_name))
    committed = devices((ROOT / "cells" / CELL / f"{CELL}.cdl").read_text())

    expected = {}
    for role in ("w_n", "w_p"):
        for device in cell.devices[role]:
            expected[device] = (values[role], values["ng"])
    for device, base in cell.devices["drive"].items():
        expected[device] = (parse("w_n", base) * values["drive"], values["drive"])

    assert set(rendered) == set(committed) == set(expected)
    for device, (width, fingers) in expected.items():
        nets, sizes = rendered[device]
        assert nets == committed[device][0], device
        assert parse("w_n", sizes["w"]) == pytest.approx(width), device
        assert parse("l", sizes["l"]) == pytest.approx(values["l"]), device
        assert int(sizes["ng"]) == fingers, device


def test_mid_set_widths():
    mid = CellParams.of(CELL).set("mid")
    rendered = devices(netlist.render(CELL, "mid"))
    for device in CellParams.of(CELL).devices["w_n"]:
        assert rendered[device][1]["w"] == mid["w_n"]
    for device in CellParams.of(CELL).devices["w_p"]:
        assert rendered[device][1]["w"] == mid["w_p"]


def test_renamed_subcircuit():
    text = netlist.render(CELL, "mid", name=f"{CELL}__mid")
    header = [line for line in text.splitlines() if line.upper().startswith((".SUBCKT", ".ENDS", "*.PININFO"))]
    assert header[0] == f".SUBCKT {CELL}__mid CLK D PRE_B Q Q_N VDD VSS"
    assert header[1].startswith("*.PININFO CLK:I")
    assert re.fullmatch(rf"\.ENDS( {CELL}__mid)?", header[2])


def test_command_line(tmp_path):
    output = tmp_path / f"{CELL}__long.cdl"
    subprocess.run([sys.executable, "-m", "localclockcells.netlist", CELL, "--set", "long",
                    "--name", f"{CELL}__long", "-o", str(output)], cwd=ROOT, check=True)
    assert output.read_text() == netlist.render(CELL, "long", name=f"{CELL}__long")


def test_unknown_set():
    with pytest.raises(ParameterError, match="huge"):
        netlist.render(CELL, "huge")


def test_out_of_range_given():
    with pytest.raises(ParameterError, match="w_n"):
        netlist.render(CELL, given={"w_n": "2u"})


def test_cdl_device_not_in_params(case_cells):
    with pytest.raises(ValueError, match="MN2"):
        netlist.render("lo_case_extra_device")


def test_params_device_not_in_cdl(case_cells):
    with pytest.raises(ValueError, match="MN3"):
        netlist.render("lo_case_missing_device")


def test_netlister_imports_no_layout_code():
    import ast
    from pathlib import Path

    source = Path(__file__).resolve().parent.parent / "localclockcells" / "netlist.py"
    names = set()
    for node in ast.walk(ast.parse(source.read_text())):
        if isinstance(node, ast.ImportFrom):
            names.add((node.module or "").split(".")[0])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
    assert not names & {"klayout", "pya", "primitives", "library"}, names


# fixed sizes of the divider

DIVIDER = "lo_tspc_div2_1"


def test_divider_default_equals_committed_cdl():
    committed = (ROOT / "cells" / DIVIDER / f"{DIVIDER}.cdl").read_bytes()
    assert netlist.render(DIVIDER).encode() == committed


@pytest.mark.parametrize("set_name", ["narrow", "long"])
def test_divider_fixed_devices_keep_width_and_fingers(set_name):
    text = netlist.render(DIVIDER, set_name)
    found = devices(text)
    assert found["MP5"][1]["w"] == "1.2u" and found["MP5"][1]["ng"] == "2"
    assert found["MN7"][1]["w"] == "1.48u" and found["MN7"][1]["ng"] == "2"
    assert found["MN5A"][1]["w"] == "0.4u" and found["MN5A"][1]["ng"] == "1"
    length = "0.18u" if set_name == "long" else "0.13u"
    assert {sizes["l"] for _, sizes in found.values()} == {length}
    if set_name == "narrow":
        assert found["MN3A"][1]["w"] == "0.3u" and found["MP1A"][1]["w"] == "0.3u"


def test_fixed_device_without_fingers_fails(case_cells):
    with pytest.raises(ValueError, match="MN2"):
        netlist.render("lo_case_fixed_bad")


# the converter: rppd loads follow rload, stage 1 follows itail

CONVERTER = "lo_cml2cmos_1"
CONVERTER_SETS = [entry["name"] for entry in CellParams.of(CONVERTER).sets]
CONVERTER_CASES = CASES / "converter"
TAIL = ["MN1", "MN2", "MN3", "MN4", "MN5", "MN6"]


def resistors(text):
    """rppd name to (nets, {w, l, b, m}) of a CDL."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if line[:1].upper() == "X" and "rppd" in words:
            found[words[0]] = (words[1:words.index("rppd")], dict(word.split("=", 1) for word in words if "=" in word))
    return found


@pytest.fixture
def converter_cases(monkeypatch):
    monkeypatch.setattr(params, "CELLS", CONVERTER_CASES)
    monkeypatch.setattr(netlist, "CELLS", CONVERTER_CASES)


def test_converter_default_equals_committed_cdl():
    committed = (ROOT / "cells" / CONVERTER / f"{CONVERTER}.cdl").read_bytes()
    assert netlist.render(CONVERTER).encode() == committed


@pytest.mark.parametrize("set_name", CONVERTER_SETS)
def test_converter_loads_follow_rload(set_name):
    cell = CellParams.of(CONVERTER)
    values = cell.check(cell.set(set_name))
    rendered = resistors(netlist.render(CONVERTER, set_name))
    committed = resistors((ROOT / "cells" / CONVERTER / f"{CONVERTER}.cdl").read_text())
    assert set(rendered) == set(committed) == {"XR1", "XR2"}
    for name, (nets, sizes) in rendered.items():
        assert nets == committed[name][0]
        assert sizes["w"] == "0.5u" and sizes["b"] == "0" and sizes["m"] == "1"
        assert parse("l", sizes["l"]) == pytest.approx(params.rppd_length(values["rload"], 0.5))


@pytest.mark.parametrize("set_name, length", [("default", "3.62u"), ("low", "1.675u"), ("high", "4.595u"),
                                              ("double", "1.675u")])
def test_converter_load_lengths(set_name, length):
    rendered = resistors(netlist.render(CONVERTER, set_name))
    assert rendered["XR1"][1]["l"] == rendered["XR2"][1]["l"] == length


@pytest.mark.parametrize("set_name", CONVERTER_SETS)
def test_converter_tail_scales_with_itail(set_name):
    cell = CellParams.of(CONVERTER)
    units = round(cell.check(cell.set(set_name))["itail"] / 200e-6)
    rendered = devices(netlist.render(CONVERTER, set_name))
    committed = devices((ROOT / "cells" / CONVERTER / f"{CONVERTER}.cdl").read_text())
    assert set(rendered) == set(committed)
    for device, (nets, sizes) in rendered.items():
        old = committed[device][1]
        assert nets == committed[device][0], device
        assert sizes["l"] == old["l"], device
        if device in TAIL:
            assert parse("w_n", sizes["w"]) == pytest.approx(parse("w_n", old["w"]) * units), device
            assert int(sizes["ng"]) == int(old["ng"]) * units, device
        else:
            assert sizes == old, device


def test_converter_double_tail_by_hand():
    # twice the default widths; fingers twice those that params.toml gives each 200 uA unit
    found = devices(netlist.render(CONVERTER, "double"))
    assert {device: found[device][1]["w"] for device in TAIL} == {
        "MN1": "24u", "MN2": "24u", "MN3": "30.6u", "MN4": "2u", "MN5": "2u", "MN6": "10.2u"}
    for device, (finger, fingers) in CellParams.of(CONVERTER).devices["itail"].items():
        assert found[device][1]["ng"] == str(2 * fingers), device
        assert parse("w_n", found[device][1]["w"]) == pytest.approx(2 * fingers * parse("w_n", finger)), device


def test_converter_lines_other_than_sizes_kept():
    committed = (ROOT / "cells" / CONVERTER / f"{CONVERTER}.cdl").read_text().splitlines()
    rendered = netlist.render(CONVERTER, "double").splitlines()
    assert len(rendered) == len(committed)
    changed = [old.split()[0] for old, new in zip(committed, rendered) if old != new]
    assert changed == ["XR1", "XR2"] + TAIL


def test_converter_given_values():
    text = netlist.render(CONVERTER, given={"itail": "400u", "rload": "2.5k"})
    assert resistors(text)["XR1"][1]["l"] == "4.595u"
    committed = devices((ROOT / "cells" / CONVERTER / f"{CONVERTER}.cdl").read_text())
    assert int(devices(text)["MN3"][1]["ng"]) == 2 * int(committed["MN3"][1]["ng"])


@pytest.mark.parametrize("given, name", [({"rload": "995"}, "rload"), ({"itail": "300u"}, "itail")])
def test_converter_bad_value_renders_nothing(given, name):
    with pytest.raises(ParameterError, match=name):
        netlist.render(CONVERTER, given=given)


def test_rppd_not_in_params_fails(converter_cases):
    with pytest.raises(ValueError, match="resistor XR3 takes no parameter"):
        netlist.render("lo_case_rppd_extra")


def test_rload_device_not_in_cdl_fails(converter_cases):
    with pytest.raises(ValueError, match="names devices not in the CDL: XR2"):
        netlist.render("lo_case_rppd_missing")


def test_rload_device_without_width_fails(converter_cases):
    with pytest.raises(ValueError, match="XR2"):
        netlist.render("lo_case_rppd_no_width")
