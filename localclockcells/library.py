"""The KLayout library "localclockcells": one PCell per folder under cells/."""

import importlib.util
import sys

import klayout.db as db

from .params import CELLS, CellParams
from .primitives import Canvas

LIBRARY = "localclockcells"


def load_script(cell):
    """The layout script cells/CELL/CELL.py as a module."""
    path = CELLS / cell / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(f"localclockcells_cells.{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_cell(layout, cell, name, given):
    """Checks `given` (strings) against the cell's params.toml and draws it into `cell`."""
    params = CellParams.of(name)
    values = params.check(given)
    script = sys.modules.get(f"localclockcells_cells.{name}") or load_script(name)
    canvas = Canvas(layout, cell)
    script.draw(canvas, values, params)
    return canvas


class ClockCell(db.PCellDeclarationHelper):

    def __init__(self, name):
        super().__init__()
        self.cell_name = name
        self.params = CellParams.of(name)
        defaults = self.params.defaults()
        for key, (low, high) in self.params.range.items():
            self.param(key, self.TypeString, f"{key} ({low} to {high})", default=defaults[key])

    def display_text_impl(self):
        return self.cell_name

    def produce_impl(self):
        given = {key: getattr(self, key) for key in self.params.range}
        draw_cell(self.layout, self.cell, self.cell_name, given)


class ClockLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "High-speed local clock cells for IHP SG13G2"
        for folder in sorted(CELLS.iterdir()):
            if (folder / "params.toml").exists() and (folder / f"{folder.name}.py").exists():
                self.layout().register_pcell(folder.name, ClockCell(folder.name))
        self.register(LIBRARY)


def write_gds(name, path, set_name="default", top=None):
    """Draws one parameter set of a cell, flat, as the only top cell of a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)
    params = CellParams.of(name)
    draw_cell(layout, cell, name, params.set(set_name))
    layout.write(str(path))
    return layout


def run_from_klayout(name, variables):
    """Entry point of `klayout -zz -r cells/CELL/CELL.py -rd out=FILE [-rd set=SET -rd name=TOP]`."""
    out = variables.get("out")
    if not out:
        raise SystemExit(f"{name}: give the GDS to write with -rd out=FILE")
    write_gds(name, out, variables.get("set", "default"), variables.get("name"))
