"""python3 -m char CELL CORNER: characterises one cell at one corner on its extracted netlist."""

import argparse
import concurrent.futures
import json
import os
import sys
import time
import tomllib
from pathlib import Path

from . import converter, sim, tables

# input slews (ns) and loads (pF) that a clock tree and a short local net give these cells
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4]
LOADS = [0.001, 0.004, 0.01, 0.02, 0.04]
CONSTRAINT_SLEWS = [0.02, 0.1, 0.4]


def description_of(name):
    return tomllib.loads((sim.ROOT / "cells" / name / "char.toml").read_text())


def cell_of(name, netlist):
    description = description_of(name)
    if description.get("kind") == "converter":
        return converter.cell_of(name, netlist, description)
    return tables.Cell(name=name, ports=sim.subckt_ports(netlist, name), clock=description["clock"],
                       preset=description["preset"], outputs=description["outputs"],
                       data=description.get("data", ""))


def grid_of(name):
    """The library's grid, or the input slews that the cell's char.toml narrows it to."""
    description = description_of(name)
    slews = description.get("slews", SLEWS)
    constraint_slews = description.get("constraint_slews", CONSTRAINT_SLEWS)
    for key, values, count in (("slews", slews, len(SLEWS)), ("constraint_slews", constraint_slews,
                                                              len(CONSTRAINT_SLEWS))):
        if (len(values) != count or any(not isinstance(value, (int, float)) or value <= 0 for value in values)
                or values != sorted(set(values))):
            raise sim.CharError(f"cells/{name}/char.toml: {key} must be {count} rising slews in ns, not {values}")
    if max(constraint_slews) > max(slews):
        raise sim.CharError(f"cells/{name}/char.toml: constraint_slews reach past the largest of slews")
    return tables.Grid(list(slews), LOADS, list(constraint_slews))


def plan(cell, setting, netlist, grid):
    """Every table of the cell but a flip-flop's leakage solution, which needs the settled states first."""
    if isinstance(cell, converter.Cell):
        return converter.plan(cell, setting, netlist, grid)
    found = [tables.delay_table(cell, setting, netlist, grid, output) for output in cell.outputs]
    found += [tables.preset_table(cell, setting, netlist, grid, output) for output in cell.outputs]
    found.append(tables.delay_table(cell, setting, netlist, grid, cell.q, energy=True))
    for search, kind in tables.searches(cell):
        points, places = tables.search_points(kind, grid)
        table = tables.search_table(cell, setting, netlist, grid, search, points)
        table.meta["places"] = places
        table.meta["kind"] = kind
        found.append(table)
    for pin in (cell.clock, cell.data, cell.preset):
        if pin:
            found.append(tables.pin_table(cell, setting, netlist, grid, pin))
    found.append(tables.settle_table(cell, setting, netlist, grid, sim.internal_nets(netlist, cell.name)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--only", nargs="*", help="table names, while working on one")
    args = parser.parse_args()

    netlist = Path(args.netlist or sim.ROOT / "build" / "extracted" / f"{args.cell}.spice")
    if not netlist.is_file():
        sys.exit(f"no extracted netlist {netlist}: run signoff extract first, which writes one only once lvs passes")
    setting = sim.corner(args.corner)
    try:
        grid = grid_of(args.cell)
    except sim.CharError as error:
        sys.exit(str(error))
    cell = cell_of(args.cell, netlist)
    folder = Path(args.out) / args.corner / args.cell
    todo = plan(cell, setting, netlist, grid)
    if args.only:
        todo = [table for table in todo if table.name in args.only]

    start_cpu, start_wall = sim.cpu_seconds(), time.monotonic()
    results = {}
    failures = []

    spent = {}

    def work(table):
        log, spent[table.name] = sim.run(folder / table.name, table.deck)
        return table.read(log, table, grid)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(work, table): table for table in todo}
        for future in concurrent.futures.as_completed(futures):
            table = futures[future]
            try:
                results[table.name] = future.result()
            except sim.CharError as error:
                failures.append(f"{table.name}: {error}")
    if "leakage_settle" in results:
        try:
            table = tables.leakage_table(cell, setting, netlist, results["leakage_settle"])
            log, spent[table.name] = sim.run(folder / table.name, table.deck)
            results["leakage"] = table.read(log, table, grid)
        except sim.CharError as error:
            failures.append(f"leakage: {error}")
    cpu = sim.cpu_seconds() - start_cpu
    wall = time.monotonic() - start_wall

    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    out = Path(args.out) / args.corner / f"{args.cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    places = {table.name: table.meta.get("places") for table in todo}
    out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "setting": setting,
                               "grid": vars(grid), "cell_pins": vars(cell), "places": places,
                               "results": results, "complete": not failures and not args.only,
                               "cpu_s": cpu, "table_cpu_s": spent}, indent=1))
    print(f"{args.cell} at {args.corner}: {len(todo)} tables, {cpu / 60:.2f} CPU-minutes, "
          f"{wall:.0f} s wall on {args.jobs} workers -> {out}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
