import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from char import specify
from char.sim import CharError

ROOT = Path(__file__).resolve().parent.parent
# a frozen copy, so the figures below stay put when the library is characterised again
LIB = ROOT / "tests" / "cases" / "specify" / "localclockcells_typ_1p20V_25C.lib"
CELL = "lo_tspc_dfsbp_1"
CELLS = ["lo_tspc_dfsbp_1", "lo_mtspc_dfsbp_1", "lo_tspc_div2_1"]

CLOCK_HIGH_WIDTHS = '"0.081445, 0.14649, 0.27525"'
HOLD_FALL_ROW = '"-0.040625, -0.063125, -0.10063"'


def models(tmp_path, cells=CELLS):
    """Copies of the committed Verilog models in tmp_path/cells/CELL/CELL.v."""
    for cell in cells:
        (tmp_path / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.v", tmp_path / "cells" / cell)
    return tmp_path / "cells"


def single(cell=CELL):
    """The committed Liberty with the cell groups of every other cell taken out."""
    lines = LIB.read_text().split("\n")
    kept, skipping = [], False
    for line in lines:
        if line.startswith("  cell ("):
            skipping = not line.startswith(f"  cell ({cell})")
        if not skipping:
            kept.append(line)
        elif line == "  }":
            skipping = False
    return "\n".join(kept)


def edited(tmp_path, old, new):
    """The committed Liberty of CELL alone with old, found exactly once, replaced by new."""
    text = single()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def cut(tmp_path, marker, opening):
    """The committed Liberty of CELL alone, less the group that opens with `opening` and holds the marker line."""
    lines = single().split("\n")
    inside = [n for n, line in enumerate(lines) if marker in line]
    assert len(inside) == 1, marker
    start = max(n for n in range(inside[0]) if lines[n].strip().startswith(opening))
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    end = next(n for n in range(inside[0], len(lines)) if lines[n] == indent + "}")
    path = tmp_path / "cut.lib"
    path.write_text("\n".join(lines[:start] + lines[end + 1:]))
    return path


def statements(liberty, cell=CELL):
    library = specify.read_liberty(liberty)
    return specify.Cell(library, cell, liberty).statements()


def run(*args):
    return subprocess.run([sys.executable, "-m", "char.specify", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def table(values, index_1="0.02, 0.1, 0.4"):
    group = specify.Group("rise_constraint", ["width_template_3"], 1)
    group.attributes = {"index_1": [index_1], "values": [values]}
    return specify.Table(group, "case table")


# values read by hand from the committed Liberty

def test_delay_at_second_slew_and_load():
    # Q of CLK: cell_rise 0.13901 and cell_fall 0.14262 at 0.05 ns, 0.004 pF
    paths, _ = statements(LIB)
    assert "(posedge CLK => (Q : D)) = (0.139, 0.143);" in paths


def test_constraint_is_largest_entry():
    # setup_rising fall_constraint's largest is 0.25656 (last row, last column),
    # hold_rising fall_constraint's is -0.040625 (first row, first column)
    _, checks = statements(LIB)
    assert "$setuphold(posedge CLK, negedge D, 0.257, -0.041);" in checks


def test_whole_block_of_committed_lib():
    paths, checks = statements(LIB)
    assert paths == [
        "(posedge CLK => (Q : D)) = (0.139, 0.143);",
        "(posedge CLK => (Q_N : D)) = (0.163, 0.157);",
        "(negedge PRE_B => (Q : 1'b0)) = 0.111;",
        "(negedge PRE_B => (Q_N : 1'b1)) = 0.131;",
    ]
    assert checks == [
        "$setuphold(posedge CLK, posedge D, 0.110, 0.121);",
        "$setuphold(posedge CLK, negedge D, 0.257, -0.041);",
        "$recrem(posedge PRE_B, posedge CLK, 0.098, 0.069);",
        "$width(posedge CLK, 0.275);",
        "$width(negedge CLK, 0.229);",
        "$width(negedge PRE_B, 0.267);",
    ]


@pytest.mark.parametrize("values", ['"0.081445, 0.14649, 0.27525"', '"0.27525, 0.14649, 0.081445"'])
def test_largest_in_both_orders(tmp_path, values):
    _, checks = statements(edited(tmp_path, CLOCK_HIGH_WIDTHS, values))
    assert "$width(posedge CLK, 0.275);" in checks


@pytest.mark.parametrize("values", ["0.0010, 0.0030", "0.0030, 0.0010"])
def test_table_largest_in_both_orders(values):
    assert table(values, "0.02, 0.4").largest() == Decimal("0.0030")


# arcs the Liberty has, and has not

def test_cell_with_no_data_pin(tmp_path):
    # the flip-flop made a divider: next_state IQN and no D pin
    path = cut(tmp_path, "nextstate_type : data;", "pin (D)")
    path.write_text(path.read_text().replace('next_state : "D";', 'next_state : "IQN";'))
    paths, checks = statements(path)
    assert paths[:2] == ["(posedge CLK => (Q : Q_N)) = (0.139, 0.143);",
                         "(posedge CLK => (Q_N : Q)) = (0.163, 0.157);"]
    assert not [line for line in checks if line.startswith("$setuphold")]
    assert "$recrem(posedge PRE_B, posedge CLK, 0.098, 0.069);" in checks


def test_unknown_arc_fails(tmp_path):
    path = edited(tmp_path, "timing_type : removal_rising;", "timing_type : skew_rising;")
    with pytest.raises(CharError, match="no specify form for timing_type skew_rising"):
        statements(path)


# broken inputs fail, with a message and a non-zero exit

def test_missing_cell(tmp_path):
    result = run(LIB, CELL, "lo_case_absent", "--models", models(tmp_path))
    assert result.returncode != 0
    assert "no cell lo_case_absent" in result.stderr
    for cell in CELLS:
        copy = tmp_path / "cells" / cell / f"{cell}.v"
        assert copy.read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), cell


def test_missing_table(tmp_path):
    path = cut(tmp_path, HOLD_FALL_ROW, "fall_constraint")
    result = run(path, CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert "hold_rising arc of pin D from CLK has no fall_constraint" in result.stderr


@pytest.mark.parametrize("marker, opening, message", [
    ("timing_type : clear;", "timing ()", "no clear arc of pin Q from PRE_B"),
    ("timing_type : hold_rising;", "timing ()", "no hold_rising arc of pin D from CLK"),
    ('values ("0.074531, 0.15447, 0.26713");', "timing ()", "no min_pulse_width arc of pin PRE_B from PRE_B"),
])
def test_missing_arc(tmp_path, marker, opening, message):
    result = run(cut(tmp_path, marker, opening), CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("area : 27.2160;", "area : 27.2160", r"edited.lib:\d+: found 'dont_use' where ; belongs"),
    ("    ff (IQ, IQN) {", "    ff (IQ, IQN) {{", r"edited.lib:\d+: found '\{' where word belongs"),
    ('"0.0875, 0.10719, 0.17594"', '"0.0875, 0.1O719, 0.17594"', r"'0.1O719' is not a number"),
    ('"0.0875, 0.10719, 0.17594"', '"0.0875, 0.17594"', "the values do not fit index_1 and index_2"),
    ('comment : "localclockcells', 'comment : "localclockcells\n', "string is never closed"),
    ("  cell (lo_tspc_dfsbp_1) {", "  /* cell (lo_tspc_dfsbp_1) {", "comment is never closed"),
])
def test_garbled(tmp_path, old, new, message):
    result = run(edited(tmp_path, old, new), CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


def test_truncated(tmp_path):
    path = tmp_path / "truncated.lib"
    lines = LIB.read_text().split("\n")
    # cut just after a group opens, past the middle, so the file ends with whole statements and open groups
    cut = next(index for index, line in enumerate(lines) if index > len(lines) // 2 and line.strip().startswith("pin ("))
    path.write_text("\n".join(lines[:cut + 1]) + "\n")
    result = run(path, CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert "is never closed" in result.stderr


def test_no_liberty_file(tmp_path):
    result = run(tmp_path / "none.lib", CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert "cannot read the Liberty file" in result.stderr


# rounding guard

@pytest.mark.parametrize("values, chosen, expected", [
    ("0.0001, 0.0002, 0.0004", "0.0004", "0.001"),
    ("-0.0004, -0.0002, -0.0001", "-0.0001", "-0.001"),
    ("0, 0.0002, 0.02", "0", "0.001"),
    ("-0.02, -0.0002, 0", "0", "-0.001"),
    ("0.0005, 0.01, 0.02", "0.0005", "0.001"),
    ("-0.02, -0.01, -0.0005", "-0.0005", "-0.001"),
])
def test_zero_becomes_one_ps_of_table_sign(values, chosen, expected):
    assert specify.written(Decimal(chosen), table(values)) == expected


@pytest.mark.parametrize("chosen, expected", [("0.0206", "0.021"), ("0.0095", "0.010")])
def test_value_at_range_edge_to_the_ps(chosen, expected):
    assert specify.written(Decimal(chosen), table("0.0101, 0.015, 0.0204")) == expected


@pytest.mark.parametrize("chosen", ["0.0216", "0.0094"])
def test_value_one_ps_past_range_fails(chosen):
    with pytest.raises(CharError, match="outside the table's range"):
        specify.written(Decimal(chosen), table("0.0101, 0.015, 0.0204"))


def test_tiny_table_in_lib_gives_one_ps(tmp_path):
    _, checks = statements(edited(tmp_path, CLOCK_HIGH_WIDTHS, '"0.0001, 0.0004, 0.0002"'))
    assert "$width(posedge CLK, 0.001);" in checks


def test_tiny_negative_table_in_lib_gives_minus_one_ps(tmp_path):
    path = edited(tmp_path, '"0.01875, 0.0525, 0.12125"', '"-0.0003, -0.0002, -0.0004"')
    path.write_text(path.read_text().replace('"0.0053125, 0.033438, 0.095937"', '"-0.0001, -0.0002, -0.0003"')
                    .replace('"-0.0071873, 0.018125, 0.074375"', '"-0.0004, -0.0001, -0.0002"'))
    _, checks = statements(path)
    assert "$setuphold(posedge CLK, posedge D, 0.110, -0.001);" in checks


def test_zero_table_pushed_out_of_range_fails(tmp_path):
    path = edited(tmp_path, CLOCK_HIGH_WIDTHS, '"0, 0, 0"')
    result = run(path, CELL, "--models", models(tmp_path))
    assert result.returncode != 0
    assert "rise_constraint of the min_pulse_width arc of pin CLK from CLK: -0.001 lies outside" in result.stderr


# the Verilog model

def test_block_replaced_and_nothing_else():
    text = "a\n\n\t// old note\n\tspecify\n\t\t(A => Y) = 1;\n\tendspecify\n\nb\n"
    assert specify.rewritten(text, ["\tNEW"], "case.v") == "a\n\n\tNEW\n\nb\n"


def test_two_blocks_fail():
    with pytest.raises(CharError, match="no single specify"):
        specify.rewritten("specify\nendspecify\nspecify\nendspecify\n", ["x"], "case.v")


def test_regenerated_model_is_committed_model(tmp_path):
    folder = models(tmp_path)
    result = run("lib/localclockcells_typ_1p20V_25C.lib", CELL, "lo_mtspc_dfsbp_1", "--models", folder)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        assert (folder / cell / f"{cell}.v").read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), cell


def test_failure_writes_no_model(tmp_path):
    folder = models(tmp_path)
    model = folder / CELL / f"{CELL}.v"
    model.write_text(model.read_text() + "// untouched\n")
    result = run(LIB, CELL, "lo_case_absent", "--models", folder)
    assert result.returncode != 0
    assert model.read_text().endswith("// untouched\n")


def test_iverilog_compiles_generated_model(tmp_path):
    folder = models(tmp_path, [CELL])
    specify.rewrite(LIB, [CELL], folder)
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    result = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "/dev/null", str(folder / CELL / f"{CELL}.v")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # iverilog parses $setuphold, $recrem and $width, and says it does not simulate them
    others = [line for line in result.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert not others, result.stderr
    assert result.stderr.count("Timing checks are not supported") == 6


# a combinational cell: the converter's two arcs of Y

CONVERTER_LIB = Path(__file__).resolve().parent / "cases" / "converter" / "combinational.lib"
CONVERTER = "lo_case_conv"


def converter_text(tmp_path, old=None, new=None, count=1):
    """The converter case Liberty, with old replaced by new as often as count says."""
    text = CONVERTER_LIB.read_text()
    if old is not None:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    path = tmp_path / "converter.lib"
    path.write_text(text)
    return path


def test_combinational_arcs_at_second_slew_and_load():
    # cell_rise and cell_fall at 0.1 ns and 0.01 pF: 0.0764 and 0.0817 from INP, 0.0789 and 0.0851 from INN
    library = specify.read_liberty(CONVERTER_LIB)
    cell = specify.Cell(library, CONVERTER, CONVERTER_LIB)
    paths, checks = cell.statements()
    assert paths == ["(INP => Y) = (0.076, 0.082);", "(INN => Y) = (0.079, 0.085);"]
    assert checks == []
    assert cell.grid == {(Decimal("0.1"), Decimal("0.01"))}


def test_combinational_model_block(tmp_path):
    folder = tmp_path / "cells" / "lo_cml2cmos_1"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "lo_cml2cmos_1" / "lo_cml2cmos_1.v", folder)
    path = converter_text(tmp_path, CONVERTER, "lo_cml2cmos_1", count=2)
    specify.rewrite(path, ["lo_cml2cmos_1"], tmp_path / "cells")
    text = (folder / "lo_cml2cmos_1.v").read_text()
    assert "delays at 0.1 ns slew and 0.01 pF load" in text
    assert "\tspecify\n\t\t(INP => Y) = (0.076, 0.082);\n\t\t(INN => Y) = (0.079, 0.085);\n\tendspecify\n" in text
    assert "assign Y = INP & ~INN;" in text


def test_combinational_cell_without_combinational_arc_fails(tmp_path):
    path = converter_text(tmp_path, "timing_type : combinational;", "timing_type : rising_edge;", count=2)
    with pytest.raises(CharError, match="no ff group"):
        statements(path, CONVERTER)


def test_combinational_cell_without_timing_fails(tmp_path):
    text = CONVERTER_LIB.read_text()
    start = text.index("      timing () {")
    end = text.index("\n    }\n  }\n}")
    path = tmp_path / "converter.lib"
    path.write_text(text[:start] + text[end + 1:])
    with pytest.raises(CharError, match="no ff group has no combinational arc"):
        statements(path, CONVERTER)


def test_edge_arc_in_a_cell_without_ff_fails(tmp_path):
    path = converter_text(tmp_path, "timing_type : combinational;", "timing_type : rising_edge;", count=2)
    path.write_text(path.read_text().replace("timing_type : rising_edge;", "timing_type : combinational;", 1))
    with pytest.raises(CharError):
        statements(path, CONVERTER)


def test_combinational_arc_beside_an_ff_group_fails(tmp_path):
    # a combinational Q from D in the flip-flop, with tables on the grid of the others
    arc = "\n".join([
        'function : "IQ";',
        "      timing () {",
        '        related_pin : "D";',
        "        timing_type : combinational;",
        *[line for kind in ("cell_rise", "cell_fall") for line in (
            f"        {kind} (delay_template_5x5) {{",
            '          index_1 ("0.02, 0.05");',
            '          index_2 ("0.001, 0.004");',
            '          values ("0.1, 0.2", "0.3, 0.4");',
            "        }")],
        "      }",
    ])
    with pytest.raises(CharError, match="a combinational arc of pin Q in a cell with an ff group"):
        statements(edited(tmp_path, 'function : "IQ";', arc))


def test_ff_group_in_the_converter_fails(tmp_path):
    ff = '    ff (IQ, IQN) {\n      clocked_on : "INP";\n      next_state : "INN";\n    }\n  }\n}'
    path = converter_text(tmp_path, "\n  }\n}", "\n" + ff)
    with pytest.raises(CharError):
        statements(path, CONVERTER)
