Characterisation
================

Our Liberty comes from ngspice runs on the netlist that ``signoff extract`` writes for each cell
(``build/extracted/CELL.spice``, C-only, with the schematic's net names). ``signoff extract`` runs the layout
against the schematic first and writes no netlist when they do not match, so a cell whose lvs fails is never
characterised. The characteriser is ``char/``: ``python3 -m char CELL CORNER`` runs every table of one cell at one
corner into ``build/char/CORNER/CELL.json``, and ``python3 -m char.liberty CORNER CELL...`` writes one library from
those results. The Makefile wraps both::

    make char CELL=lo_tspc_dfsbp_1 CORNER=typ    # one cell at one corner, prints the CPU-minutes
    make lib                                     # build/lib/*.lib for the cells each corner lists
    make lib-update                              # copies them to lib/, which signoff reads

The corner's models, supply and temperature come from the locked limits (``signoff/localclockcells.limits.toml``),
and the simulator options are those of signoff's own arcs decks, so both simulate alike. Thresholds are the kit's:
delays at 50% of VDD, slews from 20 to 80%. Every input is a straight ramp, so a ramp of slew ``s`` lasts
``s / 0.6``.

The grid
--------

Delay, slew and output energy tables are 5x5, constraint tables 3x3, and pulse widths have three points.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - index
     - values
   * - input slew (ns)
     - 0.02, 0.05, 0.1, 0.2, 0.4
   * - output load (pF)
     - 0.001, 0.004, 0.01, 0.02, 0.04
   * - constraint and pulse slews (ns)
     - 0.02, 0.1, 0.4

The slews are those of a clock net in a block, from a strong local driver (20 ps) to a long net (400 ps), and the
loads run from one clock pin of our own dividers (about 4 fF) to a short routed net with a few pins. Every input pin
gets ``max_transition`` 0.4 ns and every output ``max_capacitance`` 0.04 pF, the edges of what was characterised.
We did not extrapolate: a slower clock edge at a dynamic cell can turn on the clocked PMOS and NMOS of one stage
together (review C4c). Both flip-flops work at 0.4 ns at every corner.

The divider does not. At hot a CLK ramp of 0.4 ns lets ``c`` fall while MP1 still conducts, and a free-running
divider at that slew no longer divides: Q rises at every clock edge and falls back about 0.2 ns later, while the
clock is still high. It divides at 0.3 ns, and at 0.4 to 0.6 ns at typ and slow (short runs of the extracted cell
with a 5 ns clock period and 1 fF loads, whose decks were not kept). Its ``char.toml`` therefore narrows its slews
to 0.02, 0.05, 0.1, 0.15 and 0.2 ns, and its constraint slews to 0.02, 0.1 and 0.2 ns, so its Liberty gives every
pin ``max_transition`` 0.2 ns at every corner. The CLK to Q deck of the divider at hot, run by hand with the
library's slews, shows the same failure: at 0.4 and 0.5 ns, with 1 fF or 40 fF on Q, Q has risen and fallen back
under 1 mV before the clock falls. ``tests/cases/char/delay_clk_q_div2_hot.log`` records that table on the divider
as drawn before its ``cn`` and ``y`` inverters, where Q had sunk to 1.18 V at 0.4 ns and 40 fF.

How a table runs
----------------

One ngspice process runs a whole table. Each point changes parameters with ``alterparam`` and ``reset`` and runs
its transient, the deck sets ``set num_threads=1``, and each table has its own run folder under
``build/char/CORNER/CELL/``. Tables run side by side, ``JOBS`` at a time (the number of cores by default). The
decks print their figures on lines that start with ``@``, and ``char/tables.py`` reads them. Any ngspice error
line, a measurement that failed, a number that does not parse or a missing point fails the whole cell. So does a
delay table whose output does not stand beyond 90% of VDD after it rose (or under 10% after it fell), just before
the next event: a delay is only taken from a cell that works at that point.

Every deck follows the same timeline. PRE_B is released at 0.3 ns, the first clock edge at 1 ns stores the starting
value, CLK falls at 2.5 ns, the side inputs take their levels at 3 ns, and the edge under test comes at 5 ns. All
inputs other than the one under test have 20 ps slews.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - table
     - what it measures
   * - CLK to Q, CLK to Q_N
     - Q rises at the first edge and falls at the edge at 5 ns (D falls at 3 ns). Only the measured output is
       loaded. Delay, and output slew of both senses.
   * - PRE_B to Q, PRE_B to Q_N
     - PRE_B falls at 5 ns with Q high, at each static CLK and D. Liberty takes, at each point, the slowest side
       state and the slew of that same run. At typ the slowest is CLK = 1, D = 0 everywhere: with CLK high and
       ``b`` still precharged, the stage-3 pull-down fights the preset PMOS until ``b`` discharges.
   * - output energy
     - As CLK to Q, with both outputs loaded. The energy drawn from VDD over each output event, less leakage and
       less the C V\ :sup:`2` of the output that the event pulls up. Liberty holds it on Q, related to CLK.
   * - setup, hold
     - D moves at 5 ns less or more the searched time, once rising and once falling.
   * - recovery, removal
     - PRE_B rises at 5 ns less or more the searched time, with D high. Two histories: the clock runs during the
       preset, or it stays low until the edge under test.
   * - pulse widths
     - A high and a low CLK pulse that must store 1 and store 0, and a low PRE_B pulse at each static CLK and D.
       Liberty takes the worst of the stored values and side states.
   * - input pins
     - Each input rises at 5 ns and falls 0.9 ns later in every static state where no output moves. The mean
       over the states gives the pin's internal energy (a table over slew) and its capacitance, taken as the
       charge the source delivers during its ramp over VDD.
   * - leakage
     - A transient reaches each static state, and a DC solution started from its node voltages (``.nodeset``)
       gives the power of all sources.

The constraints
~~~~~~~~~~~~~~~

A constraint or pulse width is found by bisection on one time, where more time always passes. A try passes when,
by the push-out deadline, Q has crossed half of VDD towards the value it must store and it still holds beyond 90%
(or under 10%) of VDD 2.5 ns after the edge, with CLK held high. The deadline is the clock edge plus 1.1 times the
delay of a reference run with the data far from the edge, so a push-out of up to 10% still passes. Removal passes
when Q never rises above 10% of VDD in those 2.5 ns. The result is the least passing time.

Every point of a table has its own reference run, at that point's own slews. "Far from the edge" is 0.8 ns, and a
0.4 ns ramp ends only 0.47 ns before the edge, so the reference still depends on the data slew. In
lo_tspc_dfsbp_1 at hot, CLK to Q is 112.7 ps with a 0.02 ns PRE_B ramp and 108.5 ps with a 0.4 ns one, and a
deadline taken from the wrong one of the two moves the recovery at 0.4 ns slews by 20 ps.

The 2.5 ns matter at hot. A value taken with D moving close to the edge leaves ``c`` part-way between the rails,
and with CLK held high it then decays (the charge sharing of review C4b does the rest). In lo_tspc_dfsbp_1 at hot,
with D falling at 100 ps slew 24 ps before a 20 ps clock edge, Q stands at 1.30 V 1.1 ns after the edge and has
fallen to 0.1 mV 2.5 ns after it. At 8 ps before the edge Q still stands at 11.9 ns. A judgement at 1.1 ns would
give a hold of about -25 ps there, which signoff's ``arcs``, watching Q for about 2.2 ns after the edge, would
fail. Judged at 2.5 ns the hold is -18.6 ps, the figure of the hot Liberty. These figures are from a copy of the
hold deck in ``build/char/hot/lo_tspc_dfsbp_1/`` with D moved in 1 ps steps. The later judgement costs no
measurable CPU time, since the quiet tail of a transient takes few steps.

The first point of a table is searched over a wide bracket (-300 to 500 ps, or 10 to 600 ps for a pulse). Every
later point is next to the one before (the points of a 3x3 table are taken row by row, turning at the end of each
row), and its bracket is that result plus and minus 25 ps and a quarter of the slew change. Each bracket is halved
until it is no wider than 1.6 ps, which takes nine tries at the first point and seven for a 200 ps bracket, so the
least pass lies less than 1.6 ps above the crossing. A pulse must outlast more of a slower ramp, so its bracket reaches 1.2 times the slew change upwards. A
pulse narrower than its ramps becomes a triangle that turns back at its middle. The ends of a bracket are only
simulated when every step went the same way. Where the end goes that way too, the crossing lies beyond it, and the
bracket moves past that end at twice its width and is searched again, up to three times, never below the search's
floor (5 ps for a pulse, -0.8 ns for a constraint) nor above 0.8 ns. At slow and hot the brackets seeded from the
neighbouring point missed in this way (the falling setup of lo_tspc_dfsbp_1 at slow grows by more than 100 ps
from 0.1 to 0.4 ns of D slew), and ``tests/cases/char/width_low_0_shifted.log`` records a bracket that moved down.
A point then needs a pass and a fail among its tries: a bracket with no crossing, or a pass below a fail, fails
the cell instead of giving a value at the bracket's edge. The one exception is a search that passes at its floor,
which has nothing to find; the floor is then an upper bound of the answer and goes into the table.

Every transient allows a maximum time step of 100 ps (``TRAN`` in char/tables.py). Halving it moves no constraint
by more than 1 ps: with ``TRAN`` set to 100 and to 50 ps and ``RESOLUTION`` to 0.25 ps for the comparison only, the
setup, hold, recovery, removal and pulse-width tables of lo_tspc_dfsbp_1 at hot (96 values) moved by at most 0.60
ps from a 100 ps to a 50 ps step, the least CLK low pulse that stores 1 at a 0.4 ns slew (280.65 and 280.05 ps). On
the cells as drawn at commit 94daeab, the same comparison down to a 2.5 ps step left every setup, hold, recovery
and removal within 0.41 ps of its value at 100 ps. The least CLK low pulse that stores 1 at a 0.4 ns slew settles
only below a 10 ps step, and at 100 ps it lies 4.3 ps (1.6%) above its value at 2.5 ps, on the safe side. A 5 ps
step for the pulse searches alone would cost about 9 CPU-minutes more a library. The delay tables moved by at most
0.28 ps and the output slews by 0.77 ps between the 100 ps and the 2.5 ps step.

Leakage states
~~~~~~~~~~~~~~

The states are every static level of CLK, D and PRE_B, eight for a flip-flop, among them PRE_B = 0, D = 1,
CLK = 1 (review R1). They name no output value. With the clock stopped the stored value is only charge on a
dynamic node, and the DC solution from either value was the same to four digits in our runs, so a ``when`` with
Q in it would claim a state that the cell does not keep.

Every dynamic cell is ``dont_use : true`` (second review, case 3), so synthesis and the resizer never pick it.
The Gray counter instantiates our cells by name.

The divider
~~~~~~~~~~~

lo_tspc_div2_1 has no D pin, since it takes D from ``c`` inside, and its next state is its own Q_N. Its Liberty
is an ``ff`` group with ``next_state : "IQN"`` and ``clear : "!PRE_B"``, and it has no setup or hold. The decks are
those of the flip-flops without D, with three changes where a flip-flop sets its stored value through D:

- The first clock edge at 1 ns toggles Q to 1, so the edge under test stores 0. To store 1, a pulse-width search
  releases PRE_B at 3 ns instead of 0.3 ns, after the first edge, and the edge under test toggles Q from 0.
- The clock moves Q at every edge unless the preset holds it, so the clock pin's energy and capacitance are taken
  with PRE_B low only.
- For the preset pin, the clock stands at its level from the start, so Q stays 0 and the PRE_B pulse moves no
  output.

Its leakage states are the four levels of CLK and PRE_B. One of them is large: with CLK stopped high and PRE_B
high, nothing drives ``b`` (MP4 is off, and MN3 is off with ``a`` low), leakage leaves it near 0.64 V at typ,
and stage 3 then conducts from VDD to VSS. The DC solution draws 13.9 uW (11.6 uA) at typ, and the cell's mean
leakage in Liberty is set by that state. A divider whose clock is to stop should have PRE_B held low, where it
draws under 0.5 nW at typ with CLK at either level. With CLK stopped low and PRE_B high it draws 1.7 nW.

The converter
~~~~~~~~~~~~~

lo_cml2cmos_1 has no clock and no state, so its ``char.toml`` names it a converter, with the pair INP and INN and
the output Y, and ``char/converter.py`` runs two decks instead of the flip-flop's tables. The input levels and
the fixture that biases VBN are read from the cell's ``[[cell]]`` entry in ``signoff/localclockcells.toml``, so
our runs and signoff's ``arcs`` drive the same circuit: the pair switches between vdd - 0.3 V and vdd - 0.1 V, and
VBN comes from an ideal 50 uA, fed from ground, into one bias unit.

- The delay deck starts with INP low and INN high, ramps both across at 1 ns (Y rises) and back at 3 ns (Y
  falls). The input slew is 20 to 80% of the 0.2 V swing, and the delay runs from the crossing of the pair to Y
  at half VDD. The same runs give the supply energy of each edge, less the static current of the state it ends
  in and the load's CV2 on the rise, and the charge of each input, whose mean over the smallest load is the pin
  capacitance.
- The static power of both states is the mean supply power over the last 0.5 ns of a 4 ns transient started at
  zero (``uic``). An operating point gives the same (701.1 against 698.7 uW at typ, 0.35% apart, on the first
  layout), but at slow ngspice first finds the noise nodes of the PSP models singular and gets there only by
  gmin stepping, which the characteriser takes as an error.

The Liberty group has a combinational arc from INP (positive unate) and one from INN (negative unate) with the
same tables, because the pair switches together, and Y's function is ``INP&!INN``. With ``legal = "INP ^ INN"``
signoff's ``logic`` drives only the two states where the pair differs. VBN is an input with a direction only
(``bias = {VBN = "open"}``, the fixture drives it). A converter costs about 0.7 CPU-minutes a corner.

Results
-------

``make lib`` characterised lo_tspc_dfsbp_1, lo_mtspc_dfsbp_1 and lo_tspc_div2_1 at typ, slow and hot into the three
files of ``lib/``, and in the library run ``signoff run signoff/localclockcells.toml`` on those files every item of
these checks passed: logic 43 of 43, liberty 76 of 76, arcs 309 of 309 and rebuilt 7 of 7. The kit's static
flip-flop with the same outputs is given beside them from its own typical Liberty, at its nearest grid point
(0.0186 ns, 0.001 pF). The divider has no D, so it has no setup or hold.

.. list-table:: Typical corner (tt, 1.20 V, 25 C), 0.02 ns input slew
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - lo_tspc_dfsbp_1
     - lo_mtspc_dfsbp_1
     - lo_tspc_div2_1
     - sg13g2_dfrbp_1
   * - CLK to Q rise / fall, 1 fF (ps)
     - 103 / 111
     - 101 / 110
     - 194 / 196
     - 190 / 172
   * - setup, D rise / fall (ps)
     - 41 / 78
     - 144 / 97
     -
     - 112 / 115
   * - hold, D rise / fall (ps)
     - 17 / -34
     - 17 / -44
     -
     - -56 / -32
   * - recovery / removal of PRE_B or RESET_B (ps)
     - 41 / 2
     - 142 / 2
     - 47 / -3
     - 120 / -103
   * - least CLK high / low pulse (ps)
     - 80 / 80
     - 77 / 98
     - 84 / 60
     - 112 / 131
   * - least PRE_B low pulse (ps)
     - 69
     - 79
     - 113
     -
   * - pin capacitance CLK / D / PRE_B (fF)
     - 4.87 / 2.05 / 4.27
     - 4.52 / 2.02 / 4.37
     - 7.99 / - / 2.22
     - 2.80 / 1.55 / -
   * - mean leakage (pW)
     - 1240
     - 6203
     - 3.49e6
     - 567

Both flip-flops are faster from the clock than the kit's static cell in under 60% of its area, at a higher clock
load. MTSPC needs more setup for a rising D and more recovery, because node b is precharged only after ``a`` has
fallen (through MP9), and a preset taken with a clock edge leaves b discharged. The divider's clock load is 1.6
to 1.8 times a flip-flop's, since its first three stages are drawn as two chains each for its toggle rate. Its
CLK to Q is the slowest in the table, because Q comes three inverters after ``c`` (through ``cn`` and ``y``) so
that neither output's load reaches ``c`` or the other output.

.. list-table:: Slow (ss, 1.08 V, 125 C) and hot (ff, 1.32 V, 125 C), 0.02 ns input slew
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure, slow / hot
     - lo_tspc_dfsbp_1
     - lo_mtspc_dfsbp_1
     - lo_tspc_div2_1
     - sg13g2_dfrbp_1, slow
   * - CLK to Q rise, 1 fF (ps)
     - 164 / 75
     - 163 / 74
     - 310 / 139
     - 293
   * - CLK to Q fall, 1 fF (ps)
     - 177 / 81
     - 174 / 80
     - 314 / 141
     - 270
   * - setup, D rise (ps)
     - 62 / 25
     - 228 / 105
     -
     -
   * - setup, D fall (ps)
     - 120 / 53
     - 150 / 67
     -
     -
   * - hold, D rise / fall (ps)
     - 33 / -55, 12 / -14
     - 30 / -67, 11 / -20
     -
     -
   * - recovery (ps)
     - 62 / 23
     - 225 / 103
     - 72 / 28
     -
   * - least CLK high pulse (ps)
     - 129 / 66
     - 113 / 65
     - 132 / 62
     -
   * - mean leakage (pW)
     - 1554 / 77960
     - 1477 / 72940
     - 1.39e6 / 1.30e7
     -

The kit ships no Liberty at 1.32 V and 125 C, so the hot column has no kit figure. The kit's slow figures are from
``sg13g2_stdcell_slow_1p08V_125C.lib`` at the same grid point as above.

The stopped-clock states
~~~~~~~~~~~~~~~~~~~~~~~~

The mean leakage of a dynamic cell is set by the states with the clock stopped high, which only occur when the
clock stops for longer than the dynamic nodes hold, and which these cells are not meant for (fmin study, issue 11).
We list them and changed no circuit for them.

In MTSPC with CLK stopped high and D high, the DC solution leaves b at 0.93 V at typ (MP4 is off, MP9 on and
nothing holds b), which turns the stage-3 pull-down fully on and the stage-3 PMOS weakly on, and the cell draws
45 nW. TSPC draws 3.7 nW in that state. In the divider, with CLK stopped high and PRE_B high, ``b`` floats near
0.64 V and stage 3 conducts: 13.9 uW at typ, 5.6 uW at slow and 51.8 uW at hot. signoff's ``arcs`` solves that
state from its own starting point and gets the same power to four digits at every corner.

Cost
----

``make char`` prints the CPU time of its ngspice processes, and ``build/char/CORNER/CELL.json`` keeps it per table.
The files in ``lib/`` come from one ``make lib JOBS=8`` on the machine's 8 cores, with nothing else running:

.. list-table:: CPU-minutes of the run that wrote ``lib/`` (``cpu_s`` in ``build/char/CORNER/CELL.json``)
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - cell
     - tables
     - typ
     - slow
     - hot
   * - lo_tspc_dfsbp_1
     - 25
     - 7.82
     - 7.14
     - 7.22
   * - lo_mtspc_dfsbp_1
     - 25
     - 7.73
     - 7.72
     - 7.81
   * - lo_tspc_div2_1
     - 18
     - 6.35
     - 6.37
     - 6.28
   * - lo_cml2cmos_1
     - 2
     - 0.58
     - 0.62
     - 0.71

The four cells took 66.4 CPU-minutes at the three corners and 10 min 46 s of wall time. That is 6.4 CPU-minutes
over the 60 that the library may take (review R8), before any of the cells still to come. The reference run at
every point of a search and the bisection down to 1.6 ps take 13 to 19% more runs than one reference a clock slew
and five halvings did. On an earlier drawing of the cells the same cell at the same corner varied by up to 18%
between runs of the same code (lo_tspc_dfsbp_1 at typ took 5.25 and 6.17 CPU-minutes), and a run on two cores
(``taskset -c 0,1 make lib JOBS=2``) wrote the same three files to the last digit as a run with 8 workers, for 12%
more CPU time. A flip-flop is to be brought to about 4 CPU-minutes a corner before the drive-2 cells join (review
N2), which is also where the library comes back under its budget.

In this run a flip-flop took about 1,120 transients of 6 to 8 ns at a corner and the divider 596, at about 0.4 s of
CPU each in a flip-flop and 0.6 s in the divider, most of it in the PSP model evaluation. The preset delay tables
cost the most (four side states at every point, 36 to 40 CPU-seconds each in lo_tspc_dfsbp_1 at hot), then hold,
setup, recovery and removal.

Hand check of CLK to Q_N
------------------------

The last stage of the CLK to Q_N path in lo_tspc_dfsbp_1 is the inverter MN8/MP8 (0.74 um NMOS and 1.12 um
PMOS at l = 0.13 um). Its gate is ``cn``, which the inverter MP10/MN10 drives from ``c``, so the Q output
inverter and its load stay off this path. Nothing hangs on Q_N but the table's load and the inverter's own
parasitics, so the way the Q_N tables grow with load can be worked out by hand from the two devices alone.
``tests/test_char_hand.py`` does that and compares the result with the typical Liberty
(``lib/localclockcells_typ_1p20V_25C.lib``, written by ``make lib`` on the typical corner, tt models at
1.2 V and 25 C).

Slope against load
~~~~~~~~~~~~~~~~~~

At the two largest loads (20 and 40 fF) the Q_N edge lasts 1.3 to 5.7 times as long as the edge of ``cn`` (20 to
80%, in the stage run of the next section repeated at those loads with CLK slews of 0.02 and 0.4 ns), so each
added femtofarad is charged or discharged by one device whose gate is already at the rail. For such a step input
the output needs C times the integral of dV / I_D(V) to swing from one level to another, where I_D is the drain
current at \|V_GS\| = VDD with the output at V. The slope of the table against load is that integral. The 50%
delay of the falling edge takes the NMOS over an output of 0.6 to 1.2 V, the rising edge takes the PMOS over 0 to
0.6 V, and the 20% to 80% transitions take 0.24 to 0.96 V. The test gets I_D from one ngspice DC sweep of both
devices with the kit's ``mos_tt`` models.

We did not use ln 2 times VDD / I_on. A linear resistor of VDD / I_on would give 2.87 kohm for the NMOS,
30% above the table, because the device is a current source over most of the swing. The constant-current
limit VDD / (2 I_on) gives 2.07 kohm, 7% low. The integral lies between the two because the current drops
as V_DS falls. The on-currents are 290.0 uA for the NMOS and 236.7 uA for the PMOS.

The finite edge of ``cn``, the current through the opposing device while ``cn`` moves, and the charge
coupled through the gate overlap all shift the delay by an amount that hardly depends on the load, so they
enter the slope only through the part of the Q_N edge that overlaps the ``cn`` edge. We allow 10% for them.
That is tight enough to tell the edges apart, since the PMOS figure is 26% above the NMOS figure for the
delay and 35% above it for the transition, and a factor of 2 in either direction fails by far. The test also
checks that each table misses the other edge's hand figure and misses its own figure doubled or halved.

Intrinsic delay
~~~~~~~~~~~~~~~

The intrinsic term is the NMOS slope above times the capacitance of Q_N without load. The test sums it
from the extracted netlist (``build/extracted/lo_tspc_dfsbp_1.spice``). The drain junctions come from the
AD and PD of the two devices on Q_N (X3 for MN8 and X0 for MP8), with a capacitance per area and per
perimeter that a small ngspice measurement gives. Off devices with stepped AD and PD have their drains
pulled from 1.2 to 0.6 V, and the difference in the charge they draw is divided by the step and by the
swing, so the figures are averages over the swing of the falling edge. Gate-edge junction and overlap
capacitance depend on W only and drop out of the differences, so they are not counted. The wiring is the
sum of the Cw capacitors on Q_N, with the one to ``cn`` counted twice because ``cn`` swings the other way.
Q rises too, but it stands at 1.19 V by the time Q_N falls back through VDD, so its capacitor counts
once.

==================================  ===========  ===========
part of Q_N                          NMOS          PMOS
==================================  ===========  ===========
junction per area (fF/um^2)          0.762         0.784
junction per perimeter (fF/um)       0.0207        0.0310
drain junction (fF)                  0.339         0.548
==================================  ===========  ===========

The wiring adds 0.525 fF (Cw31 to ``cn`` twice, Cw23 to Q, Cw28 to VDD, Cw29 to VSS and Cw30 to ``c``), so
Q_N carries 1.413 fF of its own and the intrinsic term is 3.10 ps.

The CLK to Q_N delay at the smallest load holds the whole path from CLK through ``b``, ``c`` and ``cn``, so
the test compares only the share of the last stage. It runs the extracted netlist once at the Liberty's
smallest point (0.02 ns CLK slew, 1 fF on Q_N, Q unloaded) with the characteriser's sources and timeline,
and takes the share as the time from ``cn`` rising through half VDD to Q_N falling through it. That run
gives the Liberty's CLK to Q_N fall delay at the point to the last printed digit
(``test_stage_run_repeats_the_liberty``). The hand figure for the share is the NMOS slope times the
capacitance above plus the 1 fF load. A tolerance of 30% would cover the junction and wiring estimate, but
the stage misses by a factor of almost six and the test is kept as a listed miss.

We wrote out the waveforms of that run once (the test's deck with a ``wrdata`` line added). Q_N first rises
43 mV above VDD through the gate overlap of MP8 and MN8, is back at VDD only when ``cn`` has reached
0.72 V, and crosses half VDD when ``cn`` is at 0.97 V. MP10 is 0.84 um wide and drives the gates of MP8 and
MN8, so ``cn`` takes 52 ps from 20 to 80%. At this load the stage therefore follows the rise of ``cn``, which
a step-input model cannot describe.

Results
~~~~~~~

The hand figures come from ``tests/test_char_hand.py``. The characterised slopes are those of the typical
Liberty at the smallest input slew (0.02 ns), and the slopes at the other four slews lie within 0.3% of them.
Slopes are in ps/fF, which is kohm. The share of the last stage comes from the test's own run described above.

==============================  =====  =============  =====  ============================================
figure                          hand   characterised  ratio  test
==============================  =====  =============  =====  ============================================
cell_fall slope, 20 to 40 fF    2.191  2.215          1.011  ``test_load_slope_meets_hand[cell_fall]``
cell_rise slope, 20 to 40 fF    2.752  2.772          1.007  ``test_load_slope_meets_hand[cell_rise]``
fall_transition slope           2.968  2.917          0.983  ``test_load_slope_meets_hand[fall_transition]``
rise_transition slope           3.996  3.998          1.001  ``test_load_slope_meets_hand[rise_transition]``
cn to Q_N share of cell_fall    5.29   30.45          5.76   ``test_intrinsic_delay_meets_hand``, listed
at 1 fF (ps)                                                 miss
==============================  =====  =============  =====  ============================================

Against the hand figure of the other edge the same tables give ratios of 0.805 (cell_fall), 1.265
(cell_rise), 0.730 (fall_transition) and 1.347 (rise_transition), all outside 10%
(``test_load_slope_of_other_edge_misses``).
