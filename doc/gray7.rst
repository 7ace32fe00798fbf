The Gray counter
================

``demo/gray7`` is the asynchronous 7-bit Gray counter of the reference paper ("Design of a high-speed,
low-power presettable MTSPC D flip-flop and its performance comparison with the TSPC D flip-flop", the
counter section), built from our cells as a placed and routed block. It shows that the central cells abut,
route and pass the kit's DRC and LVS beside the kit's own cells, and it is the ``[routed]`` block of
``signoff/localclockcells.toml``.

Circuit
-------

A binary ripple of seven lo_tspc_div2_1 (``b0`` to ``b6``) counts the input clock. Each divider is clocked by the
Q_N of the one before, so bit i rises when bit i - 1 falls. In the step from n to n + 1 the lowest zero bit k of n
rises and every bit below it falls, and the Gray code n ^ (n >> 1) changes in bit k alone, so a toggle flip-flop
``gk`` that flips when ripple bit k rises gives Gray bit k. ``g0`` to ``g5`` are flip-flops with Q_N wired to D,
clocked by Q of their ripple bit, and G[6] is ripple bit 6 itself. Only rising ripple edges clock a toggle stage,
so the bits that fall on the way to bit k move no Gray bit, and each step of the count changes exactly one Gray
bit. G steps one bit at a time and in order only while the input period is longer than the ripple latency from the
input edge to G[6]. Summed from the Liberty delays of the converter, the Q_N of b0 to b5 and the Q of b6 (at 0.05
ns and 10 fF), that latency is about 1.5 ns at typ, 2.4 ns at slow and 1.1 ns at hot, so G is in order below about
650, 420 and 900 MHz. Above that rate successive steps overlap along the ripple, and G passes through codes out of
order, because a later step's change of G[0] can overtake an earlier step's change of a higher bit, while the count
itself stays right. On the cells as drawn at commit 94daeab, at 3.5 GHz at typ, G read 1, 3, 2, 3, 7 where the
count was 1, 3, 2, 6, 7.

.. list-table:: Instances
   :header-rows: 1
   :widths: 18 26 56

   * - instance
     - cell
     - clocked by
   * - conv
     - lo_cml2cmos_1
     - INP and INN, the CML input pair; Y is the clock of b0
   * - b0 to b6
     - lo_tspc_div2_1
     - conv's Y (b0), the Q_N of the stage before (b1 to b6)
   * - g0 to g2
     - lo_tspc_dfsbp_1
     - Q of b0 to b2
   * - g3 to g5
     - lo_mtspc_dfsbp_1
     - Q of b3 to b5
   * - out0 to out6
     - sg13g2_buf_2 (kit)
     - none; they drive G[0] to G[6] from g0 to g5 and b6

The toggle stages near the input use TSPC, which toggles faster, and the stages from f/16 down use MTSPC, whose
node b stays still while D is low ("Toggle rate, node b and fmin"). The kit buffers keep the port wiring off
the outputs of the dynamic cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - pin
     - direction
     - function
   * - INP, INN
     - input
     - the CML clock pair, common mode vdd - 0.2 V; the counter steps when INP rises above INN
   * - VBN
     - input
     - tail bias of lo_cml2cmos_1, the gate voltage of a diode-connected unit carrying 50 uA; inside the block
       it runs on the converter's Metal3 track
   * - PRE_B
     - input
     - active-low preset; low loads 0000000 into G and every ripple bit
   * - G[6:0]
     - output
     - the Gray code, G[0] the least significant bit

Preset and clocking
-------------------

While PRE_B is low every cell holds Q low, so the counter reads 0000000. PRE_B is released on a running clock,
while the converter's output is low (INP below INN), as the recovery and removal arcs of the Liberty ask. The
counter steps at every rising edge of INP - INN. A CML clock that starts from a static pair can lose its first
cycles at the top rates: started from a static input at 3 GHz at slow, the converter drops the first one or two
input cycles.

The cells are dynamic, so the counter has a lowest input frequency as well as a highest. The last stages (g5 and
b6) are clocked at 1/64 of the input, so the plan takes the lowest input frequency as 64 times the largest hot
fmin of the counter's cells (review R2). With 10.59 MHz for lo_tspc_dfsbp_1 that is 678 MHz, and the stated range
starts at 680 MHz, where a run of the counter itself at hot passes (below).

.. list-table:: Input frequency range
   :header-rows: 1
   :widths: 30 20 50

   * - bound
     - value
     - source
   * - lowest, hot
     - 680 MHz
     - ``make gray7-hot``: every code right and every ripple and toggle output within 10% of a rail
   * - highest, typ
     - 4.5 GHz
     - the ``chain`` bench (lo_cml2cmos_1 clocking a loaded lo_tspc_div2_1), "lo_cml2cmos_1" (Figures)
   * - highest, slow
     - 3.0 GHz
     - the same bench at slow

The bounds hold from 25 to 125 C, the temperatures of the corners. The upper bounds are the chain bench's, with
1.5 fF of wiring on the converter's output, and no bench of ours runs the counter itself at them. There the divider
behind the converter has no margin. A one-off run of the extracted counter, wired as ``demo/gray7/gray7.v`` with
1.5 fF on every internal net and 20 fF on each G output, ended one count short at both rates (G = 0000111 where
0000101 was due), since the last input edge before the clock stopped was never counted. At slow, b0's Q followed
each clock edge by 0.53 to 0.75 ns, about twice its Liberty CLK to Q. With 4 fF instead of 1.5 fF on the
converter's output, the chain bench's divider stops dividing at both rates. The upper bounds are also for nominal
devices driven from a low-impedance source, as the converter's are ("lo_cml2cmos_1", Figures): with device mismatch
a converter can fail at 2.5 GHz at slow, and a counter behind it then counts nothing. The slow corner (ss, 1.08 V,
125 C) is not the slowest case for the counter. At ss, 1.08 V and 25 C, on the cells as drawn at commit 94daeab,
the counter at 2.5 GHz lost counts just after PRE_B was released in Y's low half and ended two counts behind, while
the same run at 125 C counted right. The slow bound does not cover that crossing, and the run has not been repeated
on the cells as drawn now.

The counter is asynchronous, so a new code settles bit by bit along the ripple. The hot run reads each code 5% of a
period before the next rising input edge, and there the last bit settles about 1.2 ns after the edge. Across the
range above the input period is shorter than that latency at typ and slow, so G is a Gray code stepping in order
only at the lower rates that "Circuit" gives, and no sampling phase makes it one above them.

Layout
------

``make gray7`` runs OpenROAD-flow-scripts (``$FLOW_HOME``) with ``demo/gray7/config.mk`` into
``build/block/flow`` and copies the final odb, GDS, DEF, SPEF and netlist to ``build/block``. The structural
Verilog is the synthesis result (SYNTH_NETLIST_FILES), so the flow starts from our instances. It reads our
LEF, the site LEF, the committed Liberty of all three corners and the cells' GDS, and places lo_cml2cmos_1 on
``lo_site_dh`` (ADDITIONAL_SITES).

The flow must leave our cells and the CML nets alone (review R4). A kit buffer on INP, INN or VBN would pass DRC
and LVS and kill the signal, and the resizer could swap lo_tspc_dfsbp_1 and lo_mtspc_dfsbp_1, which have the same
pins and function. So the configuration sets DONT_BUFFER_PORTS, names our cells in DONT_USE_CELLS, skips the
timing repairs, and ``dont_touch.tcl`` marks every instance and the INP, INN, VBN and clk nets after the power
grid (marking them before it makes ``global_connect`` skip them). The SDC makes INP and INN two clocks of
opposite phase. The ripple stages clock one another, so no other net is a clock, and clock tree synthesis skips
both single-sink clock nets.

Internal nets must not share a port's name in other case. SPICE folds case, so a net ``g[0]`` beside the port
``G[0]`` joined the buffer's input and output in the LVS netlist in a first run. The ripple nets are called
``ripple`` and ``ripple_n`` (``bit`` is a SystemVerilog keyword) and the toggle outputs ``tog`` and ``tog_n``.

.. list-table:: The routed block (``make gray7``, and ``routed`` in ``signoff run signoff/localclockcells.toml``)
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - die, core
     - 100 x 100 um, 59.52 x 56.70 um (15 CoreSite rows)
   * - instances
     - 21 (14 of ours, 7 kit buffers), and 242 kit fill and decap cells
   * - cell area, utilisation
     - 742 um2, 22% of the core
   * - wire length
     - 590 um, on Metal2 to Metal4
   * - detailed router
     - 7 violations after the first pass, 0 at the end
   * - flow time
     - 100 s by the flow's own stage log, 2 min 40 s of wall time on 8 cores that other runs shared
   * - signoff ``routed``
     - LVS 765 devices match, KLayout DRC clean

The core is larger than the cells need because the kit's power grid needs room for its TopMetal1 straps. A
core under about 54 um wide stops the flow (PDN-0185). Kit fill cells and buffers abut our cells on both sides
in the rows, and some of our cells abut one another (b2 and g3, g2 and b3).

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - check
     - what it holds
   * - signoff ``routed``
     - DRC and LVS of the routed block, and that it uses every row cell as now drawn
   * - tests/test_gray7.py
     - the routed netlist equals ``gray7.v`` instance by instance, cell by cell and pin by pin
       (``demo/gray7/compare.py``), no two names differ only in case, the merged GDS holds each of our cells
       once and equal to its own GDS layer by layer (review R12), and kit cells abut ours on both sides
   * - ``make gray7-sim``
     - the Icarus testbench ``demo/gray7/tb`` on ``gray7.v`` and on the routed netlist, with the specify delays
       of the cell models: preset gives 0000000, then 260 steps at 5 ns, each changing exactly one bit to the
       next Gray code, all 128 codes in each cycle, and no change in the second half of a period
   * - tests/test_gray7_tb.py
     - the testbench passes on ``gray7.v`` and fails on each of five planted netlist faults
       (``tests/faults/gray7_*.patch``), on a missing or garbled netlist and on a missing kit
   * - ``make gray7-hot``
     - the counter at hot from its CML ports at 680 MHz (``demo/gray7/hot_run.py``), on the extracted cell
       netlists with each net's wiring from the routed SPEF as one capacitor
   * - tests/test_gray7_run.py
     - the same run at 600 MHz, under the stated low end (below)
   * - tests/test_gray7_hot.py
     - the hot run's judge and SPEF reader on synthetic codes and a small SPEF of our own

Runs at hot
-----------

``demo/gray7/hot_run.py`` builds one ngspice deck of the whole counter from the netlists that ``signoff
extract`` writes for our cells and the kit buffer, adds each routed net's total capacitance from
``build/block/6_final.spef``, and drives INP and INN as sines at the CML levels of lo_cml2cmos_1 with its VBN
stand-in. PRE_B is released in the clock's low phase, and the run covers 130 steps. At each sample, 5% of a
period before a rising input edge, every G must lie within 10% of a rail, and so must every ripple and toggle
output inside the block (the band of the fmin bench). The code after preset must be 0000000, and each step
must go to the next Gray code, through all 128 codes.

.. list-table:: The counter at hot (``python3 demo/gray7/hot_run.py --corner hot --mhz F``)
   :header-rows: 1
   :widths: 12 40 48

   * - input
     - codes on G
     - inner outputs at the samples
   * - 600 MHz
     - right
     - within 0.2% of a rail: passes
   * - 680 MHz
     - right
     - within 0.4% of a rail: passes
   * - 700 MHz
     - right
     - within 0.6% of a rail: passes

No run below 600 MHz or above 700 MHz was made on the cells as drawn now. A run takes 2.4 to 3.1 CPU-minutes.

At 600 MHz, under the 680 MHz of the rule, b6 and g5 are clocked with phases of 53 ns, one long high phase
followed by one long low phase. The fmin bench stretches one phase at a time (312 ns for the divider), so it does
not cover that case, and the run at 600 MHz (``tests/test_gray7_run.py::test_hot_below_64_times_fmin``) holds the
counter to it.

What the checks leave out
-------------------------

Icarus does not run the cells' timing checks (``$setuphold``, ``$recrem``, ``$width``), so the testbench holds
the connections and the path delays but not the setup, recovery or pulse-width figures. The routed netlist is
simulated without wire delays. The hot run grounds coupling capacitance, drives the CML pair and PRE_B from
ideal sources and loads G with its wiring only. The block's timing, antennas and density are not checked by
``routed``.
