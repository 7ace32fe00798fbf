import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DEMO = ROOT / "demo" / "gray7"
BLOCK = ROOT / "build" / "block"
sys.path.insert(0, str(DEMO))
import compare  # noqa: E402

OURS = ("lo_tspc_dfsbp_1", "lo_mtspc_dfsbp_1", "lo_tspc_div2_1", "lo_cml2cmos_1")

SMALL = """
module gray7 (A, Y);
	input A;
	output Y;
	wire n;
	lo_tspc_div2_1 b0 (.CLK(A), .PRE_B(A), .Q(n), .Q_N());
	sg13g2_buf_2 out0 (.A(n), .X(Y));
endmodule
"""


def structural():
    return compare.read((DEMO / "gray7.v").read_text())


def routed():
    path = BLOCK / "6_final.v"
    assert path.exists(), "build/block/6_final.v is missing: run make gray7"
    return compare.read(path.read_text())


# the routed block against the structural Verilog (review R4)

def test_routed_netlist_equals_structural():
    problems = compare.differences(structural()[0], routed()[0], ignored={"VDD", "VSS"})
    assert problems == []


def test_routed_netlist_has_every_cell_of_ours():
    cells = [cell for cell, _ in routed()[0].values()]
    for cell in OURS:
        assert cell in cells
    assert cells.count("lo_tspc_div2_1") == 7
    assert cells.count("lo_tspc_dfsbp_1") + cells.count("lo_mtspc_dfsbp_1") == 6


def test_no_name_differs_only_in_case():
    assert compare.clashes(structural()[1]) == []


def test_command_line_passes_on_the_block():
    assert compare.main([str(DEMO / "gray7.v"), str(BLOCK / "6_final.v")]) == 0


# the comparison itself

def test_equal_netlists_have_no_difference():
    instances, _ = compare.read(SMALL)
    assert compare.differences(instances, instances) == []


@pytest.mark.parametrize("order", [0, 1])
def test_swapped_cell_is_found_in_both_orders(order):
    first, _ = compare.read(SMALL)
    second, _ = compare.read(SMALL.replace("lo_tspc_div2_1 b0", "lo_mtspc_dfsbp_1 b0"))
    pair = (first, second) if order == 0 else (second, first)
    assert any("became" in line for line in compare.differences(*pair))


def test_added_buffer_is_found():
    first, _ = compare.read(SMALL)
    second, _ = compare.read(SMALL.replace("endmodule", "\tsg13g2_buf_1 rebuffer_1 (.A(A), .X(m));\nendmodule"))
    assert compare.differences(first, second) == ["rebuffer_1: sg13g2_buf_1 added by the flow"]


def test_missing_instance_is_found():
    first, _ = compare.read(SMALL)
    second, _ = compare.read(SMALL.replace("\tsg13g2_buf_2 out0 (.A(n), .X(Y));\n", ""))
    assert compare.differences(first, second) == ["out0: missing in the routed netlist"]


def test_moved_net_is_found():
    first, _ = compare.read(SMALL)
    second, _ = compare.read(SMALL.replace(".PRE_B(A)", ".PRE_B(n)"))
    assert compare.differences(first, second) == ["b0.PRE_B: A became n"]


def test_case_clash_is_found():
    assert compare.clashes(["G", "g", "n"]) == ["G g"]


@pytest.mark.parametrize("text", [
    "",
    SMALL.replace("module gray7", "module other"),
    SMALL.replace(".X(Y));", ".X(Y);"),
    SMALL.replace("\twire n;", "\twire n;\n\tassign Y = A;"),
    SMALL.replace("\tlo_tspc_div2_1 b0 (.CLK(A), .PRE_B(A), .Q(n), .Q_N());\n\tsg13g2_buf_2 out0 (.A(n), .X(Y));\n", ""),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(compare.NetlistError):
        compare.read(text)


def test_missing_file_fails(tmp_path):
    assert compare.main([str(DEMO / "gray7.v"), str(tmp_path / "none.v")]) == 1


# the merged GDS (review R12)

def test_merged_gds_holds_each_cell_once_as_drawn():
    path = BLOCK / "6_final.gds"
    assert path.exists(), "build/block/6_final.gds is missing: run make gray7"
    merged = db.Layout()
    merged.read(str(path))
    names = [cell.name for cell in merged.each_cell()]
    for name in OURS:
        assert names.count(name) == 1
        drawn = db.Layout()
        drawn.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        for layer in drawn.layer_indexes():
            info = drawn.get_info(layer)
            theirs = db.Region(merged.cell(name).begin_shapes_rec(merged.layer(info)))
            ours = db.Region(drawn.cell(name).begin_shapes_rec(layer))
            assert (theirs ^ ours).is_empty(), f"{name} {info} differs in the block"


# the rows

def components():
    text = (BLOCK / "6_final.def").read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    found = re.findall(r"^\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    assert found, "no placed component in build/block/6_final.def"
    return [(name, cell, int(x) / units, int(y) / units) for name, cell, x, y in found]


def widths():
    found = {}
    for path in [ROOT / "cells" / cell / f"{cell}.lef" for cell in OURS]:
        found.update(re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY", path.read_text(), re.S))
    kit = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    found.update(re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY", kit.read_text(), re.S))
    return {cell: float(width) for cell, width in found.items()}


def test_kit_cells_abut_ours_on_both_sides():
    size = widths()
    placed = components()
    sides = set()
    for _, cell, x, y in placed:
        if not cell.startswith("lo_"):
            continue
        for _, other, other_x, other_y in placed:
            if not other.startswith("sg13g2_") or abs(other_y - y) > 1e-3:
                continue
            if abs(other_x + size[other] - x) < 1e-3:
                sides.add("left")
            if abs(x + size[cell] - other_x) < 1e-3:
                sides.add("right")
    assert sides == {"left", "right"}
