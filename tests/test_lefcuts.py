from pathlib import Path

import klayout.db as db
import pytest

from localclockcells import lefcuts

ROOT = Path(__file__).resolve().parent.parent
CELL = "lo_tspc_dfsbp_1"

LEF = """VERSION 5.7 ;
MACRO lo_case
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.100000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 0.500 0.500 1.000 ;
      LAYER Metal2 ;
        RECT 0.200 0.500 1.500 0.800 ;
{pin_cuts}    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 1.200 2.000 1.500 2.500 ;
      LAYER Metal2 ;
        RECT 1.200 2.000 1.800 2.300 ;
{obs_cuts}  END
END lo_case
END LIBRARY
"""
PIN_CUT = "      LAYER Via1 ;\n        RECT 0.250 0.550 0.440 0.740 ;\n"
OBS_CUT = "      LAYER Via1 ;\n        RECT 1.250 2.050 1.440 2.240 ;\n"
CUTS = {"Via1": [db.Box(250, 550, 440, 740), db.Box(1250, 2050, 1440, 2240)]}


def lef(pin_cuts=PIN_CUT, obs_cuts=OBS_CUT):
    return LEF.format(pin_cuts=pin_cuts, obs_cuts=obs_cuts)


def write_gds(path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lo_case")
    for layer, boxes in layers.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return path


def test_complete_lef_passes():
    assert lefcuts.check(lef(), "lo_case", CUTS) == []


def test_cut_left_out_fails():
    problems = lefcuts.check(lef(obs_cuts=""), "lo_case", CUTS)
    assert len(problems) == 1 and "(1.25,2.05;1.44,2.24) of the GDS is not in the LEF" in problems[0]


def test_cut_covered_in_part_fails():
    part = "      LAYER Via1 ;\n        RECT 0.250 0.550 0.440 0.700 ;\n"
    problems = lefcuts.check(lef(pin_cuts=part), "lo_case", CUTS)
    assert any("of the GDS is not in the LEF" in problem for problem in problems)


def test_cut_of_the_lef_not_drawn_fails():
    extra = OBS_CUT + "        RECT 1.550 2.050 1.740 2.240 ;\n"
    problems = lefcuts.check(lef(obs_cuts=extra), "lo_case", CUTS)
    assert len(problems) == 1 and "of the LEF is not in the GDS" in problems[0]


def test_cut_in_the_wrong_pin_fails():
    moved = lef(pin_cuts=PIN_CUT + "        RECT 1.250 2.050 1.440 2.240 ;\n", obs_cuts="")
    problems = lefcuts.check(moved, "lo_case", CUTS)
    assert any("of pin A has no Metal1 of A" in problem for problem in problems)


@pytest.mark.parametrize("bad", [
    "        RECT 0.250 0.550 0.440 ;\n",
    "        RECT 0.250 0.550 0.440 0.740\n",
    "        RECT 0.440 0.550 0.250 0.740 ;\n",
    "        POLYGON 0.25 0.55 0.44 0.55 0.44 0.74 ;\n",
])
def test_lef_that_does_not_parse_fails(bad):
    with pytest.raises(lefcuts.LefError):
        lefcuts.check(lef(pin_cuts=PIN_CUT + bad), "lo_case", CUTS)


def test_lef_without_the_macro_fails():
    with pytest.raises(lefcuts.LefError, match="no MACRO"):
        lefcuts.check(lef().replace("END lo_case", "END other"), "lo_case", CUTS)


def test_gds_with_no_cut_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {(8, 0): [db.Box(200, 500, 500, 1000)]})
    cuts = lefcuts.gds_cuts(gds, "lo_case")
    assert cuts == {}
    assert "nothing was checked" in lefcuts.check(lef(), "lo_case", cuts)[0]


def test_gds_without_the_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", {(19, 0): CUTS["Via1"]})
    with pytest.raises(lefcuts.LefError, match="no cell"):
        lefcuts.gds_cuts(gds, "lo_other")


def test_gds_cut_not_a_rectangle_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lo_case")
    top.shapes(layout.layer(19, 0)).insert(db.Polygon([db.Point(0, 0), db.Point(400, 0), db.Point(400, 190),
                                                       db.Point(190, 190), db.Point(190, 400), db.Point(0, 400)]))
    layout.write(str(tmp_path / "case.gds"))
    with pytest.raises(lefcuts.LefError, match="not a rectangle"):
        lefcuts.gds_cuts(tmp_path / "case.gds", "lo_case")


def test_add_puts_each_cut_with_its_pin_or_obs():
    text = lefcuts.add(lef(pin_cuts="", obs_cuts=""), "lo_case", CUTS)
    shapes = lefcuts.read_macro(text, "lo_case")
    assert shapes["A"]["Via1"] == [db.Box(250, 550, 440, 740)]
    assert shapes["OBS"]["Via1"] == [db.Box(1250, 2050, 1440, 2240)]
    assert lefcuts.check(text, "lo_case", CUTS) == []


def test_add_makes_an_obs_block_when_there_is_none():
    bare = lef(pin_cuts="", obs_cuts="")
    start = bare.index("  OBS")
    bare = bare[:start] + bare[bare.index("END lo_case"):]
    cut = {"Via1": [db.Box(1600, 3000, 1790, 3190)]}
    shapes = lefcuts.read_macro(lefcuts.add(bare, "lo_case", cut), "lo_case")
    assert shapes["OBS"]["Via1"] == cut["Via1"]


def test_add_fails_on_a_cut_joining_two_pins():
    joined = lef(pin_cuts="", obs_cuts="").replace("  OBS\n", "  PIN B\n    PORT\n").replace(
        "  END\nEND lo_case", "    END\n  END B\nEND lo_case")
    with pytest.raises(lefcuts.LefError, match="joins pins"):
        lefcuts.add(joined, "lo_case", {"Via1": [db.Box(400, 700, 1300, 2100)]})


def test_add_fails_on_a_lef_that_lists_cuts_already():
    with pytest.raises(lefcuts.LefError, match="already lists"):
        lefcuts.add(lef(), "lo_case", CUTS)


def test_committed_cell_passes():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.exists(), "run make first"
    text = (ROOT / "cells" / CELL / f"{CELL}.lef").read_text()
    cuts = lefcuts.gds_cuts(gds, CELL)
    assert len(cuts["Via1"]) == 6
    assert lefcuts.check(text, CELL, cuts) == []


def test_old_lef_of_the_cell_fails():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    text = (ROOT / "tests" / "cases" / "lef_no_cuts" / f"{CELL}.lef").read_text()
    problems = lefcuts.check(text, CELL, lefcuts.gds_cuts(gds, CELL))
    assert len(problems) == 6 and all("of the GDS is not in the LEF" in problem for problem in problems)


def test_command_fails_on_a_missing_lef(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", {(19, 0): CUTS["Via1"]})
    assert lefcuts.main(["check", "lo_case", str(gds), str(tmp_path / "missing.lef")]) == 1
    assert "lefcuts check" in capsys.readouterr().err


def test_add_leaves_other_macros_alone():
    other = "MACRO lo_other\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.200 0.500 0.500 1.000 ;\n" \
            "    END\n  END A\nEND lo_other\n"
    text = lefcuts.add(other + lef(pin_cuts="", obs_cuts=""), "lo_case", CUTS)
    assert lefcuts.read_macro(text, "lo_other") == {"A": {"Metal1": [db.Box(200, 500, 500, 1000)]}}
    assert lefcuts.check(text, "lo_case", CUTS) == []
