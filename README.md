# localclockcells

localclockcells is a Python package of KLayout PCells that draw high-speed local clock cells for IHP SG13G2.
The flip-flops and dividers are true single-phase clock (TSPC) circuits. Each cell is drawn from our own
klayout.db primitives and comes with a hand-written CDL netlist, a LEF abstract written by Magic and the parameter
sets it is checked at. Importing the package registers the KLayout library `localclockcells`, whose PCells take
their parameters as strings (`w_n = "0.5u"`, `ng = "1"`), as the kit's own PCells do.

## Cells

| cell | signal pins | function |
|---|---|---|
| lo_tspc_dfsbp_1 | CLK D PRE_B Q Q_N | Q takes D at the rising CLK edge, and PRE_B low holds Q_N high (Q low) |
| lo_mtspc_dfsbp_1 | CLK D PRE_B Q Q_N | as lo_tspc_dfsbp_1, with the MTSPC PMOS that stops node b from being recharged while D is low |
| lo_tspc_div2_1 | CLK PRE_B Q Q_N | Q toggles at each rising CLK edge, and PRE_B low holds Q_N high (Q low) |
| lo_cml2cmos_1 | INP INN VBN Y | Y is high when INP is above INN; a CML clock pair in, a CMOS clock out |

Against the kit's static flip-flop with the same function and output drive, sg13g2_dfrbp_1:

| figure, typical corner | lo_tspc_dfsbp_1 | lo_mtspc_dfsbp_1 | lo_tspc_div2_1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| size | 7.68 x 3.78 um | 8.16 x 3.78 um | 11.04 x 3.78 um | 13.92 x 3.78 um |
| area | 29.0 um2 | 30.8 um2 | 41.7 um2 | 52.6 um2 |
| CLK to Q, rise / fall, 5 fF load | 122 / 125 ps | 119 / 124 ps | 200 / 200 ps | 200 / 181 ps |

Our delays are from `signoff sim signoff/localclockcells.toml delays --corner typ` (and `delays_mtspc`,
`delays_div2`) on the extracted layout
(30 ps input ramps); the kit's are interpolated from its typical Liberty at its smallest input slew (18.6 ps)
between the 1 fF and 23.4 fF loads. Unlike the kit's cell, ours is dynamic: it keeps its state only while the
clock runs, so it is meant for clock dividers and counters that are always clocked, not for general registers.

Every cell also has VDD and VSS on Metal1 rails. The flip-flops and the divider sit on the kit's CoreSite
(3.78 um high, 0.48 um pitch), so they abut the kit's sg13g2_stdcell cells in every flip. The converter
lo_cml2cmos_1 sits on our double-height site `lo_site_dh` (0.48 by 7.56 um, in `lef/localclockcells_sites.lef`),
with VSS on both outer rails, VDD in the middle and its tail bias VBN on its own Metal3 track 1.92 um above the
bottom edge; it abuts itself in every flip and rows of single-height cells. Its PCell parameters are the tail
current `itail` ("200u" or "400u") and the load `rload` ("1k" to "2.5k"). The ranges and corner sets of each
cell's parameters are in `cells/CELL/params.toml`.

The converter needs a bias on VBN: the gate voltage of a diode-connected NMOS of 5.1 um / 0.2 um in four fingers
that carries 50 uA. The library's bias cell lo_cmlbias_1 is not drawn yet; our benches feed that diode from an
ideal current. After extraction, with nominal devices driven from a low-impedance source, the converter reaches 4.0
GHz at typ and 3.0 GHz at slow with a 45 to 55% duty, short of its 5 GHz typical row, draws about 1 mW at typ, and
is 207 um2; doc/cml2cmos.rst gives its figures.

## Installing the PCells

The package installs with pip from the repository (or from a wheel that `pip wheel .` builds), and carries every
cell's layout script, parameter sets, CDL, LEF and Verilog:

```
python3 -m pip install .
```

Importing `localclockcells` in any Python that has klayout.db registers the library. In the KLayout application,
the autorun macro `localclockcells/klayout/pymacros/localclockcells.lym` does the import at start-up, in the same way
as the kit's own PCell libraries are loaded. KLayout finds the macro through `KLAYOUT_PATH`, which replaces the
default `~/.klayout`, so both are given:

```
export KLAYOUT_PATH="$HOME/.klayout:$(python3 -c 'import localclockcells, os; print(os.path.dirname(localclockcells.__file__))')/klayout"
klayout -e
```

The macro appends the folder that holds the package to KLayout's own Python path, so an install made with
another Python than KLayout's is found too (the package is pure Python and needs 3.11 or newer). The cells then
appear in the library browser under `localclockcells`, and Instance places them with their parameters. To use the
repository itself without installing, point `KLAYOUT_PATH` at its `localclockcells/klayout` folder.

## Building and testing

Two commands do all set-up, from the repository root with `PDK_ROOT` naming the folder that holds ihp-sg13g2:

```
make
make test
```

`make` builds every cell's GDS (`build/gds/`), every listed parameter set as its own GDS and CDL
(`build/pcells/`), every LEF (`build/lef/`) and the Liberty of every characterised corner (`build/lib/`), then
prints a table of the cells with their width, height and area.
`make test` builds first, places and routes the Gray counter (`make gray7`), runs its Icarus testbench on the
structural and the routed netlist (`make gray7-sim`) and its hot run (`make gray7-hot`), then runs the pytest
suite in `tests/`, which also measures the built GDS and the routed block.

Magic writes the metal of the pins and obstructions but no cut layer, so the LEF step then copies every Via1
(and higher) cut of the GDS into the LEF, as port geometry of its pin or as OBS, and checks the result
(`python -m localclockcells.lefcuts check`). A router that does not see our vias places its own too close to them.
A changed layout gives a new LEF under `build/lef/`. `make lef-update` copies it over the committed
`cells/CELL/CELL.lef`, which signoff and the place-and-route flow read.

## Liberty

`lib/` holds the Liberty files, one a corner, which `char/` makes from our own ngspice runs on the netlist that
`signoff extract` writes for each cell (so only after the cell's layout matches its schematic):

```
make char CELL=lo_tspc_dfsbp_1 CORNER=typ    # one cell at one corner; prints the CPU-minutes it used
make lib                                     # build/lib/, every cell each corner lists in the Makefile
make lib-update                              # copies build/lib/ to lib/
```

The three files (typ, slow and hot: `localclockcells_typ_1p20V_25C.lib`, `localclockcells_slow_1p08V_125C.lib`
and `localclockcells_fast_1p32V_125C.lib`) hold lo_tspc_dfsbp_1, lo_mtspc_dfsbp_1, lo_tspc_div2_1 and
lo_cml2cmos_1. The converter's arcs run from the pair switching together between vdd - 0.3 V and vdd - 0.1 V, as
its `levels` in `signoff/localclockcells.toml` state. Every cell
is `dont_use`, because a dynamic flip-flop keeps its state only while its clock runs. The flip-flops are
characterised for input slews up to 0.4 ns, the divider up to 0.2 ns (its `max_transition`), because at the hot
corner a 0.4 ns clock edge stops it dividing. A divider whose clock is stopped high with PRE_B high draws
13.9 uW at typ (node b floats to mid-rail and stage 3 conducts), so a clock that stops should have PRE_B held
low. The specify blocks of the Verilog models are written from the typical Liberty by
`python3 -m char.specify lib/localclockcells_typ_1p20V_25C.lib CELL...`. doc/characterisation.rst describes the
runs, their figures and their cost.

## The study

```
make study
```

runs the toggle bench (`benches/toggle_rate.py`) on lo_tspc_div2_1, on both flip-flops wired as dividers and on the
kit's sg13g2_dfrbp_1 wired the same way, at typ and slow, all on the netlists of `signoff extract`, and writes
`reports/toggle.md`. With `JOBS=2` it took 30 minutes on a machine that other runs shared. The node_b and fmin
figures come from signoff's benches of the same names. doc/study.rst gives all three with the runs that made them.

## The Gray counter

`demo/gray7` is the paper's asynchronous 7-bit Gray counter: lo_cml2cmos_1 takes the CML clock, seven
lo_tspc_div2_1 count it in binary, and three lo_tspc_dfsbp_1 and three lo_mtspc_dfsbp_1 turn the count into Gray
code, with kit buffers on the outputs. `make gray7` places and routes it with OpenROAD-flow-scripts
(`$FLOW_HOME`) into `build/block/`, which signoff's `routed` check reads:

```
make gray7        # build/block/6_final.odb and .gds
make gray7-sim    # Icarus testbench on demo/gray7/gray7.v and on the routed netlist
make gray7-hot    # the extracted counter at hot at 680 MHz, the low end of its input range
```

The block is 100 by 100 um with 21 instances, and routes with no violation in under 3 minutes. It counts from 680
MHz at hot, where leakage is worst. The highest rates, 4.5 GHz at typ and 3.0 GHz at slow, are those of the `chain`
bench, where the converter clocks a loaded divider with 1.5 fF of wiring on its output, for nominal devices driven
from a low-impedance source. No bench runs the counter itself at these rates. A one-off run of the extracted
counter there ended one count short at both, and with a few fF more on the converter's output the divider stops
dividing at both. G steps one bit at a time and in order only while the input period is longer than the ripple
latency to G[6] (about 1.5 ns at typ and 2.4 ns at slow). Above that, successive steps overlap and G passes through
codes out of order, while the count stays right. The range holds from 25 to 125 C, the temperatures of the corners.
At ss, 1.08 V and 25 C the counter lost counts after preset at 2.5 GHz (a run on the cells as drawn before the cn
inverter), so the slow bound does not cover that crossing. doc/gray7.rst describes the block, its pins and its
runs.

## Tools

| tool | used for |
|---|---|
| KLayout, with its Python module (`pip install klayout`) | drawing the cells and reading the GDS in tests |
| Magic | writing the LEF abstracts |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | placing and routing the Gray counter |
| ngspice | simulating the benches and characterising the cells |
| OpenSTA (`sta`), Yosys, Icarus Verilog | reading the Liberty and the Verilog models back in the tests |
| signoff | DRC, LVS, extraction, LEF, abutment and model checks |
| Python 3.11 or newer, pytest, wheel, GNU make | the build and the tests (one test builds and installs the wheel) |

The kit is read from `$PDK_ROOT/ihp-sg13g2`, and the Makefile exports `PDK=ihp-sg13g2` for the simulations.
`.ci/run` installs the Debian and Python packages that the build uses, and runs everything CI runs.

## Sign-off

```
make signoff
```

runs `signoff run signoff/localclockcells.toml` on the library and `signoff run signoff/pcells.toml` on every
listed parameter set. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, each with its reason, and those items are still open.

The library run ends SIGNOFF OPEN today: the drawn checks (drc, lvs, pex, lef, abutment, original), logic,
liberty, arcs and rebuilt pass for the four drawn cells at typ, slow and hot, `routed` passes on the Gray
counter, and `faults` catches all five planted faults. The spec rows whose benches or cells are not built yet,
the converter's rate and chain rows at typ and its delay row, and the divider's area goal are open. The
parameter-set run ends SIGNOFF PASS.

## Documents

| document | contents |
|---|---|
| doc/preset.rst | how the preset of the TSPC flip-flop works, with its state table |
| doc/sizing_lo_tspc_dfsbp_1.rst | the first schematic sizing of lo_tspc_dfsbp_1, and why its default core is 0.52/0.84 um |
| doc/sizing_dividers.rst | the toggle sizing of lo_tspc_div2_1 and lo_mtspc_dfsbp_1, and why the divider takes D from c |
| doc/characterisation.rst | how `char/` characterises a cell, the figures at three corners beside the kit's flip-flop, and its cost |
| doc/cml2cmos.rst | the converter lo_cml2cmos_1: circuit, layout, benches and its figures after extraction |
| doc/study.rst | toggle rate against the kit's divider, node b and supply current of TSPC and MTSPC, fmin at hot |
| doc/gray7.rst | the Gray counter: circuit, pins, input range, the routed block and its runs |
| doc/design_review.rst | the review findings and the test or run that covers each |
