import klayout.db as db
import pytest

import localclockcells  # noqa: F401  registers the library
from localclockcells.library import LIBRARY, draw_cell
from localclockcells.params import CellParams, ParameterError
from localclockcells.tech import LAYERS

CELL = "lo_tspc_dfsbp_1"


def boundary(cell):
    layout = cell.layout()
    index = layout.layer(*LAYERS["prBoundary"])
    return cell.bbox_per_layer(index)


def test_library_registered():
    library = db.Library.library_by_name(LIBRARY)
    assert library is not None
    assert CELL in library.layout().pcell_names()


def test_parameters_are_strings_with_the_default_set():
    library = db.Library.library_by_name(LIBRARY)
    declaration = library.layout().pcell_declaration(CELL)
    defaults = CellParams.of(CELL).defaults()
    for parameter in declaration.get_parameters():
        assert parameter.type == db.PCellParameterDeclaration.TypeString
        assert parameter.default == defaults[parameter.name]


def test_variant_draws_a_row_cell():
    layout = db.Layout()
    cell = layout.create_cell(CELL, LIBRARY, {"w_n": "0.35u", "w_p": "500n"})
    box = boundary(cell)
    assert box.height() == 3780
    assert box.width() % 480 == 0 and box.width() > 0


def shape_count(cell):
    layout = cell.layout()
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def test_variant_past_its_range_draws_nothing():
    layout = db.Layout()
    drawn = layout.create_cell(CELL, LIBRARY, {"w_n": "0.3u"})
    refused = layout.create_cell(CELL, LIBRARY, {"w_n": "0.25u"})
    assert shape_count(drawn) > 0
    assert shape_count(refused) == 0 and refused.child_cells() == 0


def test_draw_cell_names_parameter_value_and_range():
    layout = db.Layout()
    cell = layout.create_cell("target")
    with pytest.raises(ParameterError) as error:
        draw_cell(layout, cell, CELL, {"w_p": "0.85u"})
    assert "w_p" in str(error.value) and "0.85u" in str(error.value) and "0.84u" in str(error.value)
    assert cell.bbox().empty()


def test_draw_cell_garbled_string_draws_nothing():
    layout = db.Layout()
    cell = layout.create_cell("target")
    with pytest.raises(ParameterError):
        draw_cell(layout, cell, CELL, {"l": "0.13"})
    assert cell.bbox().empty()
