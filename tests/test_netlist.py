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


def test_wide_set_widths():
    wide = CellParams.of(CELL).set("wide")
    rendered = devices(netlist.render(CELL, "wide"))
    for device in CellParams.of(CELL).devices["w_n"]:
        assert rendered[device][1]["w"] == wide["w_n"]
    for device in CellParams.of(CELL).devices["w_p"]:
        assert rendered[device][1]["w"] == wide["w_p"]


def test_renamed_subcircuit():
    text = netlist.render(CELL, "wide", name=f"{CELL}__wide")
    header = [line for line in text.splitlines() if line.upper().startswith((".SUBCKT", ".ENDS", "*.PININFO"))]
    assert header[0] == f".SUBCKT {CELL}__wide CLK D PRE_B Q Q_N VDD VSS"
    assert header[1].startswith("*.PININFO CLK:I")
    assert re.fullmatch(rf"\.ENDS( {CELL}__wide)?", header[2])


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
