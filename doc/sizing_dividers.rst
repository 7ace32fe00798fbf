Sizing of the dividers
======================

lo_tspc_div2_1 is the TSPC flip-flop with its data input taken from inside the cell, so Q toggles at every
rising CLK edge. lo_mtspc_dfsbp_1 is the flip-flop with the MTSPC PMOS (MP9, gate ``a``) in series with the
precharge PMOS of ``b``. Both cores were sized on the schematic before layout for the loaded toggle rate
("Design review of the first plan", R10): 1.5 fF from every internal net to VSS, and Q and Q_N each clocking
an identical divider, at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C). The aim is 6 GHz at typ and
3.6 GHz at slow.

The toggle run
--------------

``benches/sizing/toggle.py`` builds the netlist from the cell's CDL with any device widths changed, adds
1.5 fF on every net inside the cell and on Q and Q_N of each of the three instances, and clocks the
first instance from an ideal source with 30 ps edges (a fifth of the period where that is shorter). A flip-flop
with a D pin gets its D from its own Q_N in the testbench. PRE_B is released a quarter period after the
first rising edge. The script walks a grid from 2 GHz in steps of 0.25 GHz and stops at the first failing
point. A point passes when, over 16 periods after 10, Q of the first divider crosses 90% of VDD rising
and 10% falling in strict turns, with its rising crossings two input periods apart (within a quarter
period), and Q of both loading dividers does the same at four periods. The rate is the lowest over 45, 50 and
55% clock duty. This is the seed of the toggle bench, which will run the same judgement on the extracted
netlist.

From the project root, with ``PDK_ROOT`` set::

    python3 benches/sizing/toggle.py --cell lo_tspc_div2_1 --corners typ,slow --out build/sizing/div2_drawn
    python3 benches/sizing/toggle.py --cell lo_mtspc_dfsbp_1 --corners typ,slow --out build/sizing/mtspc_drawn

``--size MN3A,MN3B=0.8u`` changes widths (``:ng=2`` a finger count) for what-if runs. Each run writes
``figures.csv`` into its folder.

Where the loop is
-----------------

In the first draft the divider's D came from the Q_N pin, as the plan has it. The loop from a rising edge then
runs through c, both output inverters and stage 1 (CLK, c, Q, Q_N, ``a``), about 200 ps at typ, and it carries
the load on Q_N. With the widths of the flip-flop's first sizing (0.40 and 0.60 um) that draft divided up to
3.5 GHz at typ and 2.0 GHz at slow (run toggle_base_tspc). An exploratory search over ten width groups, scored
at typ and 45% duty only, found no draft with D from Q_N above 4.9 GHz (run search_tspc; the search script was
scratch and is not kept).

We take D from ``c`` instead, the stage-3 node that Q_N buffers. It carries the same logic value, and the
loop shrinks to CLK, ``c`` and ``a``, so the rate no longer depends on what the user hangs on Q_N. The
change was reviewed on the schematic while the layout was being drawn (review C4 in "Design review"). With D from ``c``, the widths that set the
rate are the stage-1 PMOS (``a`` must rise within the low phase after ``c`` falls), the stage-2 NMOS (``b``
must fall within the high phase), the precharge PMOS MP4 and the stage-3 devices, while a lighter ``c``
(small MN2, MP6 and MP3) helps both. Scored at 45% duty alone the search reached 6.25 GHz, but the
same widths gave 5.25 GHz at 55%. The short low phase then limits, so the later runs were scored on the
worst duty.

Chosen sizes of lo_tspc_div2_1
------------------------------

============================  ==========================  =======  ============================
device                        gate                        fingers  width per finger (um)
============================  ==========================  =======  ============================
MP1A, MP1B with MP2A, MP2B    CLK, ``c`` (stage 1)        2 x 2    0.84 (``w_p``)
MN1, MN2                      PRE_B, ``c``                1 each   0.52 (``w_n``)
MP3                           PRE_B (preset of ``a``)     1        0.30
MP6                           PRE_B (preset of ``c``)     1        0.60
MP4                           CLK (precharge of ``b``)    1        0.84 (``w_p``)
MN3A, MN3B with MN4A, MN4B    ``a``, CLK (stage 2)        2 x 2    0.52 (``w_n``)
MP5                           ``b``                       2        0.60
MN5A, MN5B with MN6A, MN6B    ``b``, CLK (stage 3)        2 x 2    0.40
MP10, MN10                    ``c`` (``cn`` inverter)     1        0.84, 0.52
MP8, MN8                      ``cn`` (Q_N inverter)       2        0.84, 0.52
MP11, MN11                    ``cn`` (``y`` inverter)     1        0.84, 0.52
MP7, MN7                      ``y`` (Q inverter)          2        0.84, 0.74
============================  ==========================  =======  ============================

The fingers of a series stack are drawn as two stacks with their own middle nets (suffix A and B in the
CDL), because LVS merges parallel devices but not series ones. ``c`` drives only stage 1 and the ``cn``
inverter, and each output has its own inverter after ``cn`` (Q_N directly, Q through ``y``), so neither
output's load reaches ``c`` or the other output.

Run div2_drawn was made with an earlier output stage, in which ``c`` drove the Q inverter, Q drove the Q_N
inverter and MP6 was 0.30 um. It has not been repeated with the buffers above, which leave ``c`` a lighter
load:

=====  ==========  ==========  ==========  ======
       45% duty    50% duty    55% duty    rate
=====  ==========  ==========  ==========  ======
typ    6.25        6.50        6.00        6.00
slow   3.75        4.00        4.00        3.75
=====  ==========  ==========  ==========  ======

Rates are in GHz. Both meet the aim, with 0 and 4% to spare. The locked rows ask for 5.0 and 3.0 GHz extracted,
and the divider as drawn now gives 6.3 and 4.0 GHz after extraction (bench ``toggle``, "Toggle rate, node b and
fmin"). A search point with MP4 at two fingers of 0.5 um gave the same 6.0 GHz at typ and 3.75 GHz at slow (run
v_N4slow), and one finger was kept. With every finger at 0.4 and 0.6 um, the first sizing of lo_tspc_dfsbp_1 (run
div2_small), the same topology gives the figures in ``build/sizing/div2_small.txt``.

lo_mtspc_dfsbp_1
----------------

MP9 holds ``b`` low while ``a`` is high, so in a divider ``b`` can only be precharged after ``a`` has fallen,
which waits for the new Q_N (or ``c``). The precharge therefore sits inside the toggle loop, and the MTSPC core
divides well below the TSPC one. A scratch copy of the MTSPC core with D from ``c`` reached 3.0 GHz at typ with
the widths of the flip-flop's first sizing and MP4 and MP9 at 0.84 um, 3.5 GHz with every core finger as tall as
the row allows (0.52 and 0.84 um), and 3.75 GHz with the divider's fingers above (runs mc_A, mc_B, mc_L1, the
last at typ only). At slow the first failed at the grid's first point, 2.0 GHz, and the second reached 2.0 GHz.
The flip-flop itself keeps its D pin and is used as a flip-flop, so we drew it with the tallest single fingers
(``w_n`` 0.52u, ``w_p`` 0.84u for MP1 to MP6, MP9 and the ``cn`` inverter MP10/MN10, outputs as in
lo_tspc_dfsbp_1). Both series PMOS of stage 2 are then 0.84 um, the width of the single precharge PMOS of
lo_tspc_dfsbp_1. As a divider with D wired to its own Q_N in the testbench (run mtspc_drawn, made with the
earlier output stage in which Q drove the Q_N inverter, and not repeated) it divided up to 2.75 GHz at typ and
failed at 2.0 GHz, the grid's first point, at slow, because its loop also holds the two inverters from ``c`` to
Q_N. After extraction the cell as drawn now divides up to 3.3 GHz at typ and 2.1 GHz at slow ("Toggle rate, node
b and fmin"). The MTSPC divider of the plan, lo_mtspc_div2_2, will need its own sizing.

What this does not cover
------------------------

* The runs are on the schematic. Extraction and the toggle bench on the extracted netlist come with the
  toggle study.
* With CLK held high at hot, charge from ``p1`` through MP2 lifts ``a`` and the state is lost within a few
  nanoseconds (review C4b). Putting MP1 (CLK) next to ``a`` fixes it in the review's runs; the layout
  keeps the order of the other cells for now, and the fmin study must take it up.
* The judgement checks Q only; a divider whose Q_N equals Q would pass it (review C4d).
