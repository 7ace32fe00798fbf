Toggle rate, node b and fmin
============================

The library exists for prescalers and counters that outrun the kit's static flip-flops, so three figures
decide whether it is worth having: how fast our dividers toggle after extraction, how often the precharged
node ``b`` moves in TSPC and in MTSPC (and what that costs in supply current), and how slow a clock our
dynamic cells survive before they lose their state. Every figure here is measured on the netlists that
``signoff extract`` writes (C-only, with the schematic's net names), at the corners of the locked limits.

Toggle rate
-----------

A divider toggles when Q changes at every rising clock edge. The bench drives the divider from an ideal clock
(30 ps ramps, or a fifth of the period above 6.7 GHz) and loads Q and Q_N each with the CLK pin of an
identical divider, as in the Gray counter, with 1.5 fF of wiring on every pin net. The flip-flops become
dividers outside the cell, with D wired to their own Q_N, and the kit's sg13g2_dfrbp_1 is wired the same way
with RESET_B in place of PRE_B. A grid point passes when all of the following hold in a window of 16 input
periods after 10 periods of settling:

* Q and Q_N rise through 90% and fall through 10% of VDD in strict turn, every rising edge two input periods
  after the last (within a quarter period), and no rising edge of Q_N lies within a quarter period of one of
  Q, so a Q_N that copies Q fails (review C4d);
* Q of each loading divider does the same every four input periods;
* while PRE_B is held, Q stays under 10% and Q_N over 90% of VDD.

The grid runs from 1.0 to 10.0 GHz in 0.1 GHz steps. The rate at one clock duty is the last point before the
first failing one, so every lower point passes, and the figure is the lowest of the rates at 45, 50 and 55%
duty. ``benches/toggle_rate.py`` does the walk; it stops each duty at its first failing point. In signoff it is
the ``toggle`` bench of lo_tspc_div2_1, and ``make study`` runs the same script on the three library cells and
the kit's divider in one run and writes ``reports/toggle.md``.

.. list-table:: Toggle rate in GHz, and the ratio to the kit's divider (``make study JOBS=2``)
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - cell
     - wiring
     - typ
     - typ / kit
     - slow
     - slow / kit
   * - lo_tspc_div2_1
     - divider
     - 6.3
     - 2.25
     - 4.0
     - 2.35
   * - lo_tspc_dfsbp_1
     - Q_N to D
     - 4.5
     - 1.61
     - 2.8
     - 1.65
   * - lo_mtspc_dfsbp_1
     - Q_N to D
     - 3.3
     - 1.18
     - 2.1
     - 1.24
   * - sg13g2_dfrbp_1 (kit)
     - Q_N to D
     - 2.8
     - 1.00
     - 1.7
     - 1.00

The rates at each duty are in ``reports/toggle.md``. Signoff's own run of the bench gives the same figures for
lo_tspc_div2_1, 6.3 GHz at typ and 4.0 GHz at slow, so the rows ``tspc_div2_1_fmax_typ`` (5.0 GHz) and
``tspc_div2_1_fmax_slow`` (3.0 GHz) are met with 26% and 33% to spare. The library's aim, 8.0 and 5.0 GHz, is
missed by a fifth.

Where the divider stops
~~~~~~~~~~~~~~~~~~~~~~~

The divider stops where its outputs no longer complete their swing, while ``c`` still does. At typ 55% duty gives
the lowest rate. At 6.4 GHz ``c`` swings from 0.01 to 1.12 V, but Q_N, two inverters after ``c`` with a divider's
clock pin as its load, peaks at only 0.96 to 1.08 V in every other cycle (every four input periods), under 90% of
VDD, and the bench fails the point. At slow 45% duty gives the lowest rate. At 4.1 GHz ``c`` swings from 0.04 to
0.95 V, Q_N peaks at 0.93 to 0.96 V in every cycle and Q falls no lower than 0.12 V. At the rates themselves ``c``
swings from 0.04 to 1.11 V at typ and from 0.03 to 0.96 V at slow (review C4e). These figures are read from the
waves of ``make study`` in ``build/study/toggle/``. The recorded points of the test cases
(``tests/cases/benches/toggle_div2_typ_45_5.*``) are from the divider as drawn at commit 94daeab, in which ``c``
drove the Q inverter.

The schematic sizing of "Sizing of the dividers" (run div2_drawn) put 1.5 fF on every internal node and found
6.25, 6.50 and 6.00 GHz at typ for 45, 50 and 55% duty. To check the bench itself against a second simulation, we
ran it on the sizing script's own schematic netlist
(``benches/sizing/toggle.py --cell lo_tspc_div2_1 --corners typ`` writes it, then
``benches/toggle_rate.py study --cells lo_tspc_div2_1 --netlist`` on that file). The two scripts share no deck or
judging code. Both were run on the earlier output stage, in which ``c`` drove the Q inverter and Q the Q_N
inverter, and were not repeated:

.. list-table:: Schematic lo_tspc_div2_1 at typ, 1.5 fF on every node, in GHz
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - script and grid
     - 45%
     - 50%
     - 55%
     - rate
   * - ``benches/sizing/toggle.py``, 0.25 GHz from 2.0
     - 6.25
     - 6.50
     - 6.00
     - 6.00
   * - ``benches/toggle_rate.py``, 0.1 GHz from 1.0
     - 6.3
     - 6.6
     - 6.2
     - 6.2

Each pair agrees within the coarser grid step, and both find 55% the worst duty on the schematic, so neither a
duty taken the wrong way round nor a wrong period would have gone unseen.

TSPC against MTSPC in toggle mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As dividers, lo_mtspc_dfsbp_1 toggles a quarter slower than lo_tspc_dfsbp_1 at both corners. With D from Q_N the
extra PMOS MP9 only lets ``b`` precharge after ``a`` has fallen, and ``a`` waits for the new Q_N, so the precharge
sits in the toggle loop. The reference paper reports the opposite order in 180 nm (4 GHz for MTSPC and 2 GHz for
TSPC in toggle mode, in the section on the proposed flip-flop); its figures are context only and were not
reproduced here. Both of our flip-flops still toggle faster than the kit's sg13g2_dfrbp_1 wired the same way.

Node b
------

With D held low, the TSPC flip-flop precharges ``b`` while CLK is low and discharges it while CLK is high,
because ``a`` stays high and keeps the stage-2 pull-down on. MTSPC's MP9 stops the precharge while ``a`` holds
that path on, so ``b`` stays low after the first evaluation. The ``node_b`` bench runs both flip-flops at 1 GHz
for 100 cycles after PRE_B is released, counts the crossings of ``b`` through half VDD, and averages each cell's
supply current over the same window. Each cell has its own clock source too. An ideal source takes back on the
falling edge the charge it fed on the rising one, while a clock driver draws the fed charge from its own supply
and dumps it to ground, so the clock current is the fed part only.

.. list-table:: Bench ``node_b``, 100 cycles at 1 GHz, D low (``signoff sim signoff/localclockcells.toml node_b``)
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - cell
     - corner
     - transitions of ``b``
     - supply current (uA)
     - clock current (uA)
     - together (uW at VDD)
   * - lo_tspc_dfsbp_1
     - typ
     - 200
     - 6.68
     - 6.97
     - 16.4
   * - lo_mtspc_dfsbp_1
     - typ
     - 0
     - 0.00
     - 6.06
     - 7.3

The counts meet the hand figures exactly: two transitions a cycle for TSPC and none for MTSPC
(``tests/test_node_b.py::test_hand_count``). The rows ``node_b_tspc`` (at least 150) and ``node_b_mtspc`` (at most
2) are reported, not gated. TSPC pays for the moving ``b`` with 6.7 uA from its own supply, which MTSPC saves
entirely. MTSPC's supply current is leakage, 0.003 uA. The clock current checks against the Liberty: the CLK pin
capacitance times 1.2 V times 1 GHz gives 5.8 uA for TSPC and 5.4 uA for MTSPC, 16% and 11% under the bench
(``test_clock_current_against_the_pin_capacitance`` allows 0.75 to 1.35 times the hand figure). At 1 GHz with D
low, MTSPC therefore draws 44% of TSPC's power. The reference paper's 21.83 uW for its MTSPC flip-flop at 1 GHz in
180 nm and 1.8 V is context only.

Lowest clock frequency at hot
-----------------------------

A dynamic cell keeps its state on floating nodes, so a clock phase that lasts too long lets leakage change
it. The ``fmin`` bench finds, for each cell at the hot corner (ff, 1.32 V, 125 C), the longest clock phase
that still keeps the state. It stretches the high and the low phase separately, for both stored values, and
for the flip-flops with D steady and with D changed 100 ps after the edge that starts the phase (review S4),
which makes eight cases for each flip-flop and four for the divider. A phase holds when Q and Q_N stay beyond
10% and 90% of VDD from 0.5 ns after that edge until the next rising edge, and the next edge stores the right
value (D for the flip-flops, the toggled value for the divider), read 0.4 to 0.6 ns after it. Before that, the
cell stores the other value and then the judged one with 1 ns phases.

The search is a bisection on a log scale over a fixed bracket from 2 ns to 20 us, with 12 steps after both
ends have run; the shortest phase must hold in every case and at least one case of each cell must lose its
state within the bracket, or the bench fails. All 20 cases run side by side in one transient a step, in the
deck's control loop (``benches/fmin.sp``), and ``benches/fmin.py`` judges every printed step again, checks the
bisection path and the deck's own verdicts, and takes the worst case of each cell. The figure it prints for the
``*_fmin`` rows is 1 / (2 x the longest holding phase) of that case, the frequency a clock would have if that one
phase were half its period. It is not the lowest frequency of an ordinary clock.

.. list-table:: Bench ``fmin`` at hot (``signoff sim signoff/localclockcells.toml fmin --corner hot``)
   :header-rows: 1
   :widths: 24 24 16 14 22

   * - cell
     - worst case
     - longest single phase (ns)
     - that phase alone (MHz)
     - row (MHz)
   * - lo_tspc_dfsbp_1
     - stored 1, CLK high, D changed
     - 47.2
     - 10.6
     - at most 20, aim 5
   * - lo_mtspc_dfsbp_1
     - stored 1, CLK high, D changed
     - 72.2
     - 6.9
     - at most 20
   * - lo_tspc_div2_1
     - stored 1, CLK low
     - 312.2
     - 1.6
     - at most 20

All three rows are met, and lo_tspc_dfsbp_1 misses the library's aim of 5 MHz. The flip-flops fail the same way:
with CLK high and D fallen, ``a`` floats low behind the open stage-1 PMOS and leaks up until MN3 discharges ``b``,
which the high clock no longer precharges, so ``c`` rises and Q falls. That is the case the review added (S4, whose
own run on the cell as drawn then gave 53.5 ns). MP9 slows it in MTSPC, which holds half as long again. The divider
has no D to change. Its weakest case is ``c`` floating low through a long low phase while the off stage-3 PMOS leak
it up, and it holds four to seven times as long as the flip-flops.

With a 50% duty clock at hot both phases are long in turn, and lo_tspc_div2_1 and lo_mtspc_dfsbp_1 lose their state
at clock frequencies above the figures of the table. Wired as a toggle, the divider fails at 2.5 MHz and holds at 3
MHz, and lo_mtspc_dfsbp_1 fails at 8 MHz and holds at 9 MHz (one-off ngspice runs of six clock cycles on the
extracted netlists, not kept as a bench). A datasheet fmin must not be taken from the table.

We checked the divider's figure by hand on the cell as drawn at commit 94daeab, in which ``c`` drove the Q
inverter and MP6 was 0.3 um wide. Its recorded run is ``tests/cases/benches/fmin_hot.log``, which gave 278 ns for
this case. The check has not been repeated on the cell as drawn now, whose ``c`` drives other devices. ``c``
started the low phase at 0.21 V (the falling clock kicks it up through the wiring to ``a`` and CLK) and could rise
to 0.555 V, where Q had fallen to 90% of VDD in a DC sweep, so it had 0.349 V to lose. A DC deck that holds ``c``
gave 17.1 nA of leakage into it at the middle of that range (20.2 nA at the start, 14.3 nA at the end). Its
capacitance was 3.8 fF of wiring (the ``Cw`` entries on ``c`` and on the stage-3 middle nets of the extracted
netlist, the largest being 1.1 fF to CLK and 0.9 fF to ``a``) and the devices on it, 13.1 fF in all from a small
AC run at 0.38 V (14.8 fF when the devices are estimated from their sizes). Then t = C x dV / I = 13.1 fF x
0.349 V / 17.1 nA = 268 ns, against the 278 ns of that run (``tests/test_fmin.py::test_hand_div2_low1_phase``,
which allows 25%).

The counter's lowest input frequency is 64 times the largest hot fmin of its cells (review R2), 64 x 10.59 MHz or
678 MHz, which the counter states as 680 MHz. A run of the counter itself at hot passes there, and also at
600 MHz, where the last divider sees a 53 ns high phase followed by a 53 ns low phase ("The Gray counter", section
Runs at hot). The bench stretches one phase at a time, so it does not cover that case. The bench is for the hot
corner only, where the rows are. At typ every divider case keeps its state through the whole 20 us bracket, so the
bench fails there by design. The flip-flops then hold 11.9 us (TSPC) and 18.6 us (MTSPC) in
``signoff sim signoff/localclockcells.toml fmin --corner typ``.

What this does not cover
------------------------

* A cell clocked with both phases long in turn, as the counter's last stages are, is not a case of the fmin
  bench (above).
* The toggle rows of lo_mtspc_div2_2 and the fmin rows of lo_mtspc_dfsbp_2 and lo_mtspc_div2_2 wait for
  those cells (issue 19); they stand in ``signoff/pending``.
* No figure here runs with mismatch. The toggle rate is not measured at hot, where no row asks for it.
* The fmin flip-flop figures were not checked by hand: their failure runs through two nodes (``a`` leaks up
  until MN3 discharges ``b``), which the single-node estimate above does not describe.
* The bench reads the value after the next edge 0.4 to 0.6 ns after it. In the slowest case Q_N had only reached
  1.255 V at 0.4 ns, so a slower output stage would count as a lost state.
* The review's case C4b (``c`` climbing with CLK held high) did not show on the drawn divider: stored 1 with CLK
  high holds for the whole bracket, with Q at 1.266 V against the 1.188 V bound and ``c`` peaking at 0.41 V in a
  run of that case alone.
* The toggle bench judges Q and Q_N at 10% and 90% of VDD. An output that turns back between those levels, as
  Q_N does at 6.4 GHz at typ, fails the point even where it would still clock the next divider.
