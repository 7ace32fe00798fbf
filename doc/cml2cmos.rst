lo_cml2cmos_1, the CML to CMOS converter
=========================================

lo_cml2cmos_1 takes a CML clock pair (INP, INN) and gives a full-swing CMOS clock on Y that can clock our TSPC
cells. Y is high when INP is above INN. The cell sits on the double-height site ``lo_site_dh`` (0.48 by 7.56 um,
in lef/localclockcells_sites.lef), with VSS on both outer rails, VDD on the middle one and the tail bias VBN on
its own Metal3 track 1.92 um above the bottom edge, across the whole cell, so that abutted CML cells share it.

.. list-table:: Pins
   :header-rows: 1
   :widths: 10 12 50

   * - pin
     - layer
     - use
   * - INP, INN
     - Metal1
     - CML input pair, 100 mV each side of a common mode of vdd - 0.2 V
   * - VBN
     - Metal3
     - tail bias, the gate voltage of a diode-connected NMOS carrying 50 uA per unit
   * - Y
     - Metal1
     - CMOS output
   * - VDD, VSS
     - Metal1
     - supplies; the two VSS rails are joined by the rows

Circuit
-------

The circuit is in cells/lo_cml2cmos_1/lo_cml2cmos_1.cdl. Stage 1 is an NMOS pair (MN1, MN2, 12 um / 0.2 um) with
rppd loads (XR1, XR2, 0.5 um wide, about 2 kohm) and a tail of three bias units (MN3). A cross-coupled NMOS pair
(MN4, MN5) on the two outputs ``op`` and ``on`` takes a fourth unit (MN6) on its own tail ``ltail`` and gives the
cell a hysteresis of 8.5 mV at typ and 5.5 mV at slow (differential, by the DC sweep of ``cml2cmos_dc`` on the
extracted layout), part of it from the cross-coupled inverters of stage 2. Stage 2 is two
current mirrors without a tail that work in opposite sense: MN71 and MN72 compare op with on against a PMOS mirror
(MP71 diode, MP72 output of eight fingers against three) and drive ``s2p``, and MN81, MN82 with MP81, MP82 drive ``s2n`` the
other way. Two inverters make ``yb`` and ``ya`` from them, and a weak cross-coupled inverter pair (MN11, MP11,
MN12, MP12) pulls the two onto one crossing, so the slow edge of one mirror is averaged with the fast edge of the
other. The output inverter drives Y from yb, and its twin on ya (output ``yd``) keeps the two paths equally
loaded.

The tail is built from bias units of 5.1 um / 0.2 um in four fingers, each carrying 50 uA as the diode of the
bias. itail = "200u" is four units, three for the pair and one for the hysteresis pair, and itail = "400u" doubles
stage 1. rload sets the length of both rppd loads by the kit's rppd model (260 ohm a square and 35 ohm um at each
head, at typ), so "2k" draws 3.62 um. Stage 2 keeps its sizes.

Three review findings shaped the circuit:

* The tail device is sized for a saturation voltage of at most 0.15 V at 260 uA at slow, taken as Vgs - Vth, and
  the 0.2 um pair keeps the tail node at 0.35 V or more at slow with both inputs at 0.88 V (review R5). At 0.2 um
  the threshold of the kit's lv NMOS is lower than at 0.13 um, so the longer pair needs less width for the same
  tail node. ``benches/sizing/cml2cmos_tail.py`` measures both (table below). The PSP model's own saturation
  voltage ``vdss`` of the tail at 260 uA is 0.20 V at slow and does not fall below about 0.16 V however wide the
  tail is made, since it floors at a few kT/q at 125 C; we held the classic Vgs - Vth to the 0.15 V.
* With the inputs equal the output sits at a rail (review R6). The hysteresis keeps the last state where the
  mismatch offset is smaller than the trip point, and elsewhere the offset takes Y to a rail. The worst trip point
  over the 30 mismatch samples of the extracted layout is 17.3 mV at typ and 16.8 mV at slow (differential),
  well inside the 100 mV of the DC test.
* The duty cycle is held near 50% by the symmetric second stage (review R11). The centre of each mirror stage is
  set by the ratio of the mirror current to the current of its output NMOS, so MN72 and MN82 (four fingers of
  0.425 um) were chosen on the extracted netlist as the best compromise between typ and slow: 0.42 um passes
  4.5 GHz at typ but fails 3 GHz at slow.

The bias cell lo_cmlbias_1 does not exist yet. Until it does, every bench and the characteriser bias VBN with an
ideal 50 uA into a diode-connected NMOS of one unit (the device the bias cell will use), fed from ground, so its
current never shows in VDD. The sign-off configuration states the same as the cell's ``fixture``.

Layout
------

The two halves of the cell are mirror images about the VDD rail: the lower half is the INN side (MN2, XR2, the
mirror that makes s2p, yb and the output inverter), the upper half the INP side. Stage 1 stands in a window of the
NWell, where the NWell shrinks to a strip round the middle tie and no PMOS pSD is drawn, so the tail and the pair
have 1.275 and 1.2 um fingers. The rppd loads lie above the tails in the same window, over the substrate. The mirror
and the inverters follow in the NWell. Wires between the halves are vertical Metal2; each half has Metal3 tracks
for tail, d (its own stage-1 output), x (the other half's) and the mirror nodes. The layout script is
cells/lo_cml2cmos_1/lo_cml2cmos_1.py, on the family's drawing code in localclockcells/cml.py and the double-height
frame and rppd primitive in localclockcells/primitives.

A first layout with short (0.85 um) stage-1 fingers in the normal NMOS band was 28.8 um wide and put 16.5 fF of
wiring on op and on; on the extracted netlist at typ it reached 3.0 GHz with a delay of 284 ps. The window layout
is 25.4 um wide, puts 8 to 10 fF on op and on, and reached 3.5 GHz and 244 ps on the same bench.

Figures
-------

Every figure below is from the extracted layout (``signoff run signoff/localclockcells.toml``, the run that made
this table, with the sizes now committed) unless it says schematic. The DC bench drives INP and INN 100 mV each
side of vdd - 0.2 V. The AC bench drives complementary sines of 200 mV peak to peak about it from ideal sources,
with 10 fF on Y and nominal devices. The chain bench drives lo_tspc_div2_1, whose Q and Q_N each clock another
divider, with 1.5 fF of wiring on every net (Y included). The chain rows hold with that wiring ("The Gray
counter" gives what a few fF more on Y does).

.. list-table:: lo_cml2cmos_1 after extraction
   :header-rows: 1
   :widths: 44 14 14 28

   * - figure
     - typ
     - slow
     - row
   * - Y swing over +-100 mV of input (``cml2cmos_dc.swing_frac``)
     - 1.00
     - 1.00
     - at least 0.9, met
   * - polarity, 30 mismatch samples
     - 30 of 30
     - 30 of 30
     - every sample, met
   * - Y within 10% of a rail at INP = INN, from both sides, 30 samples
     - 30 of 30
     - 30 of 30
     - every sample, met
   * - tail current, static inputs (``cml2cmos_dc.tail_ua``)
     - 200.8 uA
     - 183.7 uA
     - 140 to 260 uA, met
   * - hysteresis, differential, DC sweep up and down
     - 8.5 mV
     - 5.5 mV
     - printed only; 0 to 12.0 mV over the 60 samples
   * - delay, input crossing to Y at half VDD, slower edge, 1 GHz sine
     - 236.3 ps
     - 323.7 ps
     - at most 250 ps, missed at slow
   * - highest rate with full swing and 45 to 55% duty (``cml2cmos_ac``)
     - 4.0 GHz
     - 3.0 GHz
     - 5 GHz typ missed, 3 GHz slow met
   * - chain: highest rate at which the loaded divider divides with full swing
     - 4.5 GHz
     - 3.0 GHz
     - 5 GHz typ missed, 3 GHz slow met
   * - supply current with static inputs (both states)
     - 808 uA
     - 452 uA
     - none; 1874 uW at hot
   * - input capacitance of INP or INN (Liberty)
     - 30.8 fF
     - 29.3 fF
     - none

The rate, delay and chain figures hold for nominal devices driven from a low-impedance source, ideal in our runs.
Mismatch is checked at DC only. With device mismatch some converters stop converting at 2.5 GHz at slow, where Y
stays at a rail or swings only part of the way, and a counter clocked by such a converter counts nothing. With 1
kohm in series with each input, the impedance of a CML stage's own load resistors, the converter misses 3 GHz at
slow.

The reference current of the bias stand-in flows from ground and is in none of these figures. The tail current
follows the mirror ratio: four units of 5.1 um under one diode of 5.1 um at 50 uA give 200 uA by hand, and the
typical run gives 200.8 uA (tests/test_cml_benches.py holds the recorded run to the hand figure within 5%).
At slow it is 8% lower, as the tail node (0.39 V) sits below the diode's drain voltage.

.. list-table:: Tail of review R5 (``python3 benches/sizing/cml2cmos_tail.py --corner slow`` and ``--corner typ``)
   :header-rows: 1
   :widths: 50 16 16

   * - figure
     - typ
     - slow
   * - tail node with both inputs at vdd - 0.2 V, extracted and schematic alike
     - 0.491 V
     - 0.387 V
   * - Vgs - Vth of the whole tail (20.4 um / 0.2 um) at 65 uA a unit, drain at 0.35 V
     - 0.125 V
     - 0.139 V
   * - PSP ``vdss`` of the same device
     - 0.168 V
     - 0.201 V

Schematic against layout
~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic, with the sizes first chosen (the same stage 1, a smaller stage 2), the converter reached
5.5 GHz at typ and 3 GHz at slow in the sizing runs, with a slower-edge delay of 200 and 280 ps (1 GHz sine).
With those sizes the first layout reached 3.5 and 2.5 GHz, and the stage 2 now committed was sized on the
extracted netlist to get back to 4.0 and 3.0 GHz. Extraction costs a grid step or more because stage 1 swings only about 0.2 V each side at
5 GHz, and the mirror nodes m7 and m8 barely move, so each mirror's output is pulled by its output NMOS alone
against a fixed PMOS current and its centre is set by a current ratio. At 5 GHz the duty then runs from 30 to 70%
depending on that ratio. At slow each of the four stages (op and on, s2p and s2n, yb and ya, Y) takes 70 to 90 ps.
Wider mirror devices that the sizing runs on the extracted netlist tried (MN71 doubled or tripled) reached 268 ps
at slow, still over the 250 ps, and the layout does not yet draw MN71 with more than one finger.

What the rows need is a second stage whose centre does not depend on a current ratio, or one stage fewer with
the duty restored some other way; the attempts on the schematic that dropped the ya/yb stage gained 35 to 60 ps
but lost the duty at 5 GHz (62%), because a single mirror path has one slow edge. Until then the rate and chain
rows at typ and the delay row stand in signoff/pending with the figures above.

The chain's clock has the converter's own duty; unlike the toggle bench, the bench does not skew the source to 45
and 55%.

Choosing a new circuit
~~~~~~~~~~~~~~~~~~~~~~

The rows need a new circuit, not new sizes, and it is chosen on the schematic first, from open-loop topologies
compared side by side. ``benches/sizing/cml2cmos_compare.py`` runs each candidate (a subcircuit in
``benches/sizing/cml2cmos/NAME.cdl`` with the wiring that the first layout extracted on the matching nodes:
10 fF on the stage-1 outputs and the tail, 3 to 4 fF on later nodes) at typ and slow, with 9 fF on VBN and
2 fF on each input. Y clocks the extracted lo_tspc_div2_1, whose Q and Q_N each clock another, as in the chain
bench. The bias stand-in gives 50 uA a unit at typ and 40 uA at slow, which the planned VGS/R reference is
expected to give at 125 C (review M7). Each grid point (0.5 GHz steps) is one run of 10 periods to settle and
16 judged, from which come the rate (full swing, 45 to 55% duty, every lower point passing), the chain rate and
Y's duty. The 1 GHz point gives the slower-edge delay. A DC deck gives the polarity, swing, trip points, idle
levels, static power and the stage-1 load current, and a step deck the input capacitance by the charge INP draws
(as char/converter.py). tests/test_cml2cmos_compare.py checks the harness's own logic on synthetic runs and on
the recorded DC and charge logs of today's circuit, whose figures (8.5 mV, 200.8 uA, 28.7 fF) it reproduces.

Today's circuit on the harness gives 236 / 329 ps, 4.0 / 2.5 GHz and 26.7 fF without the pin wiring, as a trial
outside the project had found (26.9 fF), so the harness and the extracted netlist agree.

Both rounds below ran with lo_tspc_div2_1 as extracted before its ``cn`` and ``y`` inverters (commit 94daeab),
whose clock pin and toggle loop differ from the divider's now, and were not repeated. Their chain rates compare the
candidates with one another, not with the chain row, which the table above gives for the divider as drawn now.

.. list-table:: Round 1 (``python3 benches/sizing/cml2cmos_compare.py today topo_a topo_a_fast b_pair3k``, typ / slow)
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - today
     - topo_a
     - topo_a_fast
     - b_pair3k
   * - stages after the input pair
     - 4
     - 4
     - 4
     - 3
   * - rate, full swing and 45 to 55% duty
     - 4.0 / 2.5 GHz
     - 4.0 / 2.5 GHz
     - 4.0 / 2.5 GHz
     - 2.5 / 1.0 GHz
   * - chain, the loaded divider divides
     - 4.0 / 2.5 GHz
     - 4.0 / 2.0 GHz
     - 4.0 / 2.5 GHz
     - 2.5 / 1.5 GHz
   * - delay, slower edge, 1 GHz
     - 236 / 329 ps
     - 260 / 349 ps
     - 248 / 332 ps
     - 250 / 345 ps
   * - Y duty at 5 GHz typ, 3 GHz slow
     - Y does not switch
     - Y does not switch
     - Y does not switch
     - Y does not switch
   * - Y duty at 1 GHz
     - 50.3 / 50.7%
     - 51.1 / 50.4%
     - 51.0 / 50.4%
     - 48.9 / 51.6%
   * - input capacitance, typ
     - 28.7 fF
     - 20.4 fF
     - 20.4 fF
     - 24.7 fF
   * - hysteresis
     - 8.5 / 9.5 mV
     - 11.5 / 19.5 mV
     - 11.5 / 19.5 mV
     - 42.4 / 74.4 mV
   * - idle at a rail
     - yes / yes
     - yes / yes
     - yes / yes
     - yes / no (0.13 V)
   * - static power
     - 970 / 535 uW
     - 616 / 407 uW
     - 806 / 531 uW
     - 525 / 347 uW
   * - area, sum of w x l
     - 18.5 um2
     - 25.5 um2
     - 31.6 um2
     - 20.9 um2

topo_a is the topology the plan names: stage 1 as today without its hysteresis pair and with the whole four-unit
tail, then two mirror-loaded differential amplifiers (an NMOS pair on op and on with a PMOS diode mirrored to the
output, one for each polarity, four units each), the ya/yb inverters with weak cross-coupling and the output
inverter. Its switching point is set by the matched mirrors and its idle state by the ya/yb hysteresis alone.
topo_a_fast gives each amplifier six units. b_pair3k is the best of the three-stage candidates: a second NMOS
pair with diode and cross-coupled PMOS loads straight into the output inverter, whose twin and keepers restore
the duty. Three more three-stage candidates did worse: PMOS loads on the input pair (b_pload3, the low level
pinned just above the tail node, so R5 fails and one edge is three times slower), a DCVS stage (b_dcvs3, a
current ratio again, 61 to 68% duty at 1 GHz), and a second pair straight into the output (b_pair3, no latch,
2.0 / 0 GHz).

Nothing in round 1 passes 5 GHz at typ, 3 GHz at slow or 250 ps at slow. The hand estimates were far too
optimistic: 165 ps at slow for topo_a against 349 ps simulated. Probes of the internal nodes at slow put the
first limit in stage 1 itself. With 2 kohm loads and 10 fF of wiring on op and on, its time constant is 45 to
55 ps at slow, and at 4 to 4.5 GHz at typ op and on swing only 0.08 to 0.1 V each side, so every candidate that
keeps today's stage 1 tops out near 4 GHz and spends about 70 ps in it at slow. The second limit is the level
shift: an NMOS second pair fed from about vdd - 0.2 V has its tail node at 0.25 to 0.4 V, so its outputs cannot
fall below about 0.3 V at slow, 0.2 V under the inverter trip point. Loads that hold the second stage's common
mode at the trip point (a resistor, a replica inverter) track it within 20 to 40 mV but give a gain of about
1.5, and only the mirror-loaded amplifiers gave nearly rail-to-rail outputs, at about 120 ps at slow. Fewer
stages were slower, not faster, because a node pulled up by a PMOS diode or held by a ratioed latch has one edge
about three times slower than the other, and that edge sets the slower-edge delay.

The input pair must keep the tail node at 0.35 V or more at slow with four units (review R5), which takes an
8 um pair (0.352 V; 6 um gives 0.329 V). Its gate capacitance alone puts the input near 20 fF, so the 15 fF aim
of review M1 cannot be met together with R5 at four units.

Round 2 tried to make stage 1 and the second stage faster. A lower load resistance made things worse: stage 1
is not bandwidth-limited at these rates, and its differential output at 5 GHz typ follows I x R (219 mV at
2 kohm and five units, 139 mV at 0.75 kohm), while the second stage needs that swing. With topo_a's amplifiers a
1 kohm load gave 407 ps at slow and failed 4.0 GHz at typ. Two kilohms is about the most the pair tolerates
before it leaves saturation at slow. Of the second stages tried, only the mirror-loaded amplifier worked. Diode
and cross-coupled PMOS loads must run at 10 uA/um or less to fit in 1.08 V and have one edge two to three times
slower; an rppd-loaded second stage is fast (about 30 ps) but cannot fall below about 0.5 V at slow; NMOS source
followers into inverters sat at 0.2 to 0.4 V through the body effect.

.. list-table:: Round 2 (``python3 benches/sizing/cml2cmos_compare.py today topo_a c_ota6 c_ota6w c_ota8 c_direct``, typ / slow)
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - c_ota6
     - c_ota8
     - c_direct
   * - stages after the input pair
     - 4
     - 4
     - 3
   * - rate, full swing and 45 to 55% duty
     - 4.5 / 2.5 GHz
     - 4.5 / 2.5 GHz
     - 4.0 / 2.5 GHz
   * - chain, the loaded divider divides
     - 4.5 / 2.5 GHz
     - 4.5 / 2.5 GHz
     - 3.5 / 2.5 GHz
   * - delay, slower edge, 1 GHz
     - 221 / 293 ps
     - 223 / 292 ps
     - 187 / 242 ps
   * - Y duty at 5 GHz typ, 3 GHz slow
     - 42.4 / 39.9%, fails
     - 43.9 / 42.8%, fails
     - 55.7 / 58.0%, fails
   * - Y duty at 1 GHz
     - 50.9 / 49.8%
     - 50.9 / 49.9%
     - 49.6 / 50.6%
   * - input capacitance, typ
     - 31.6 fF
     - 31.6 fF
     - 31.5 fF
   * - hysteresis
     - 5.5 / 5.9 mV
     - 5.5 / 5.0 mV
     - none (an offset of 1.8 mV)
   * - static power
     - 807 / 525 uW
     - 1002 / 654 uW
     - 834 / 536 uW
   * - stage-1 load current
     - 248.1 / 186.3 uA
     - 248.1 / 186.3 uA
     - 248.1 / 186.3 uA
   * - area, sum of w x l
     - 31.8 um2
     - 37.7 um2
     - 30.7 um2

c_ota6 is the best so far: stage 1 with 2 kohm loads, a 12 um pair and five units (248 uA at typ, inside the
tail row, and a tail node of 0.363 V at slow for review R5), two mirror-loaded amplifiers of a 3 um pair, 4.5 um
mirror PMOS and six units each (the best of a 96-point sweep), ya/yb with 0.3 um cross-coupling and the output
inverter. c_ota8 gives the amplifiers eight units, and c_direct drops ya/yb, which saves about 50 ps but leaves
no hysteresis and an offset that sets the idle state, which review M6 rules out.

.. list-table:: Where the delay goes at slow: differential crossings after the input crossing, 1 GHz (ps)
   :header-rows: 1
   :widths: 28 24 24 24

   * - node
     - c_ota6
     - c_direct
     - topo_a
   * - op - on
     - 59
     - 59
     - 50
   * - s2p - s2n
     - 144
     - 156
     - 170
   * - yb - ya
     - 235
     - none
     - 281
   * - Y, rise / fall
     - 292 / 291
     - 236 / 242
     - 345 / 349

Even from an ideal step on op and on, the best amplifier, inverter and output chain takes about 180 ps at slow.
Stage 1's common mode sits near 0.88 V there, so the mirror PMOS must conduct with a source-gate voltage of
0.62 V or less and is large and slow, and the amplifiers' tail nodes sit at only 0.10 to 0.16 V, so they are
short of current and their outputs ramp at about 8 mV/ps. With the wiring halved (5 fF on op and on, 2 fF
elsewhere) c_ota6 reaches 5.0 GHz at typ and 3.0 GHz at slow with 270 ps, so even a much tighter layout would
reach the rates with no margin for extraction and still miss the delay.

After two rounds no open-loop candidate meets the rows on the schematic, and no circuit has been chosen or
drawn. Two directions have not been tried: a capacitor-bypassed rppd level shift after stage 1, so that the
next stage can be plain inverters, and a wiring budget agreed with the layout first. The four rows stay in
signoff/pending until a circuit meets them after extraction.

Area and power
~~~~~~~~~~~~~~

The cell is 27.36 by 7.56 um (206.8 um2). Stage 1 with its 20.4 um tail and 12 um pairs takes 13.7 um of the width,
the second stage and the inverters the rest. It draws 0.97 mW at typ with static inputs, most of it in the two
class-A mirrors, which always conduct; stage 1 takes 0.24 mW.
