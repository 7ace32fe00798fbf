Sizing of lo_tspc_dfsbp_1
=========================

The core of lo_tspc_dfsbp_1 has one width for every NMOS (``w_n``, MN1 to MN6) and one for every PMOS
(``w_p``, MP1 to MP6), all at l = 0.13 um with one finger. The inverter MP10/MN10, which drives ``cn`` from
``c`` for the Q_N inverter, takes the same two widths. The output inverters keep their drive-1 size (MN7 and
MN8 0.74 um, MP7 and MP8 1.12 um). The default set is

* ``w_n`` = 0.52u
* ``w_p`` = 0.84u

for the reason given in "The default set" below. The sweep that follows is the first sizing, made on the
schematic before layout, when Q_N was driven from Q and the cell had no ``cn`` inverter. It ran single fingers
of 0.30 to 0.74 um for ``w_n`` and 0.30 to 1.12 um for ``w_p``. The drawn rows, which keep four routing tracks
between the NMOS and PMOS halves, hold 0.52 and 0.84 um (params.toml), so the widest points of the sweep lie
outside the PCell's range. The sweep chose 0.40/0.60, which is now the parameter set ``mid``.

Set-up
------

``benches/sizing/sweep.py`` takes the hand-written CDL, replaces the core widths, adds 1.5 fF from each
internal node (a, b, c, p1, n1, n2, n3) to VSS and loads Q and Q_N with 5 fF each. It runs ngspice with the
kit's lv MOS models at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), and at hot (ff, 1.32 V, 125 C)
where asked. Clock and data are ideal ramps of 30 ps from rail to rail.

================  =========================================================================================
figure            how it is taken
================  =========================================================================================
CLK to Q delay    Rising CLK at half VDD to Q at half VDD, averaged over the rising and over the falling
                  transitions of a 32-bit D pattern at 1 GHz.
highest rate      The same pattern on a grid from 1 GHz in steps of 0.25 GHz, walked upwards. The rate is the
                  last point before the first failing one. A point passes if, from the third bit on, Q
                  reaches 90% of VDD in each cycle that holds a 1 (10% for a 0) and is on the right side of
                  half VDD at the next rising edge. D moves with the falling clock edge, so it has half a
                  period of setup. Above 6.67 GHz the edges shrink to a fifth of the period.
glitch            ``dev_frac_light`` and ``dev_frac_full`` of the gating bench (``benches/gating.sp``), the
                  worst excursion of Q from 0 and of Q_N from VDD over VDD, with 1 fF and 15 fF on the
                  outputs, CLK at 1 GHz, D low and PRE_B taken low while CLK runs.
preset current    ``idd_ua`` of the preset bench (``benches/preset_idd.sp``), the worst supply current of the
                  four static CLK and D states with PRE_B low.
================  =========================================================================================

The glitch and preset figures come from the same decks that signoff runs, with the wiring capacitance added
here only. Each run writes ``figures.csv`` into its folder under ``build/sizing``, and the tables below name
the run by that folder.

Runs
----

With ``PDK_ROOT`` set to the folder that holds ihp-sg13g2, from the project root::

    python3 benches/sizing/sweep.py --w-n 0.30,0.40,0.50,0.60,0.74 --w-p 0.30,0.50,0.74,0.90,1.12 \
        --out build/sizing/coarse
    python3 benches/sizing/sweep.py --w-n 0.35,0.40,0.45 --w-p 0.55,0.60,0.65 --corners typ,slow,hot \
        --out build/sizing/fine
    python3 benches/sizing/sweep.py --w-n 0.74 --w-p 1.12 --change MP5:w=2.24u:ng=2 \
        --out build/sizing/whatif_mp5
    python3 benches/sizing/sweep.py --w-n 0.74 --w-p 1.12 --change MN3:w=1.48u:ng=2 \
        --change MN4:w=1.48u:ng=2 --out build/sizing/whatif_mn34
    python3 benches/sizing/sweep.py --w-n 0.74 --w-p 1.12 --change MN3:w=1.48u:ng=2 \
        --change MN4:w=1.48u:ng=2 --change MP1:w=2.24u:ng=2 --change MP2:w=2.24u:ng=2 \
        --out build/sizing/whatif_mn34_mp12

The script runs at most four ngspice processes at once. The coarse and fine runs together took about a
quarter of an hour.

Sweep
-----

Highest rate in GHz at typ and slow (run coarse):

=====  ==========  ==========  ==========  ==========  ==========
w_n    w_p 0.30    w_p 0.50    w_p 0.74    w_p 0.90    w_p 1.12
=====  ==========  ==========  ==========  ==========  ==========
0.30   2.75, 1.50  3.25, 2.00  3.50, 2.00  3.50, 2.25  3.50, 2.00
0.40   2.75, 1.50  3.50, 2.00  3.75, 2.25  4.00, 2.50  4.00, 2.50
0.50   2.50, 1.50  3.50, 2.00  4.00, 2.50  4.25, 2.50  4.50, 2.75
0.60   2.50, 1.50  3.50, 2.00  4.00, 2.50  4.25, 2.75  4.50, 2.75
0.74   2.25, 1.50  3.25, 2.00  4.00, 2.50  4.50, 2.75  4.75, 3.00
=====  ==========  ==========  ==========  ==========  ==========

The glitch and the preset current do not pick the size. Over the whole coarse run ``dev_frac`` stays between
0.010 and 0.023 at typ and slow against a bound of 0.1, and the preset current is at most 0.025 uA against
5 uA. The glitch grows slowly with ``w_n``, because MN5 and MN6 pull c down harder while b is still
precharged at the rising edge. Speed is what the widths trade. Q falling is the slow edge at every size, since
it waits for b to discharge through MN3 and MN4 and then for MP5 to lift c against the output inverter.

First choice
------------

Chosen set and its neighbours (run fine):

==========  ======  ======  ======  ======  ======  ======  ====================  ==========
w_n, w_p    typ                     slow                    dev_frac              idd_ua
----------  ----------------------  ----------------------  --------------------  ----------
\           rise    fall    rate    rise    fall    rate    typ, slow, hot        slow, hot
==========  ======  ======  ======  ======  ======  ======  ====================  ==========
0.35, 0.60  124     174     3.50    199     279     2.25    0.013, 0.012, 0.033   0.017, 0.044
0.40, 0.55  116     171     3.50    183     273     2.25    0.014, 0.014, 0.037   0.018, 0.045
0.40, 0.60  116     169     3.75    185     268     2.25    0.014, 0.014, 0.036   0.018, 0.045
0.40, 0.65  117     166     3.75    186     265     2.25    0.014, 0.014, 0.035   0.018, 0.045
0.45, 0.60  110     164     3.75    173     260     2.25    0.015, 0.015, 0.038   0.018, 0.045
==========  ======  ======  ======  ======  ======  ======  ====================  ==========

Delays are CLK to Q in ps, rates in GHz. ``dev_frac`` is the light load, which is the worse one at every
corner (the full load gives 0.007 to 0.021). The hot rate of the chosen set is 5.0 GHz.

In the Gray counter this cell is clocked by a ripple stage, so it runs at half the input rate at most
("localclockcells architecture", Demonstrator). At the dividers' aim of 6 GHz typ and 3.6 GHz slow ("Design
review of the first plan", R10) that is 3.0 GHz typ and 1.8 GHz slow. We want at least 15% over both, because
layout adds capacitance. The smallest pairs that give it are 0.35/0.60 and 0.40/0.55, at 3.5 GHz typ (17%).
We took 0.40/0.60, which reaches 3.75 GHz typ and 2.25 GHz slow (25% at both corners) for 0.05 um more on
one width, and keeps the CLK pin load at 2 (``w_n`` + ``w_p``) = 2.0 um of gate. Wider sets gain little,
for example 0.50/0.74 gives 4.0 and 2.5 GHz.

The default set
---------------

Q_N is driven from ``c`` through its own inverter (MP10/MN10 to ``cn``), so a load on Q stays off the Q_N path.
What remains is the Miller charge of the Q inverter's gate-drain capacitance on ``c``. A loaded Q switches
later and pulls ``c`` less, so Q_N comes earlier. The Liberty is characterised with Q unloaded, which is the
slower case, and ``tests/test_other_output_load.py`` holds every CLK and PRE_B arc within 5% or 2 ps of it with
the other output at 0, 12 and 40 fF. With the core at 0.40/0.60 the effect exceeded that bound, so the default
takes the widest single fingers the rows hold, 0.52/0.84, the widths of lo_mtspc_dfsbp_1. The largest effect is
then 4.0%, at slow with 40 fF on Q (CLK to Q_N falls from 254.2 to 244.0 ps at 0.02 ns CLK slew, in
``build/test_other_output_load/lo_tspc_dfsbp_1/slow/clk_q_n/compare.txt``). The price is the clock load,
2 (``w_n`` + ``w_p``) = 2.72 um of gate. The sweep did not run this set, and the rate and
glitch figures above are those of the first sizing.

Limits of the model
-------------------

This model cannot reach the dividers' aim of 6 GHz typ and 3.6 GHz slow in the D-pattern test. The widest set,
0.74/1.12, gives 4.75 and 3.0 GHz (run coarse). We tried single devices on top of it:

=====================================  =================  ===============  ================
change at 0.74/1.12                    run                rate typ, slow   fall typ, slow
=====================================  =================  ===============  ================
none                                   coarse             4.75, 3.00       134, 211
MP5 at 2.24u, ng=2                     whatif_mp5         5.00, 3.25       123, 195
MN3 and MN4 at 1.48u, ng=2             whatif_mn34        5.50, 3.50       112, 174
MN3, MN4 at 1.48u and MP1, MP2 at      whatif_mn34_mp12   6.00, 4.00       110, 171
2.24u, all with ng=2
=====================================  =================  ===============  ================

Rates are in GHz and the fall delay (CLK to Q falling) in ps.

The ratio that helps most is the stage-2 NMOS stack (MN3, MN4) at twice ``w_n``, which needs two fingers.
It still falls short, because stage 1 then limits (a must rise through MP1 and MP2 within half a period). Only
the stage-2 NMOS and the stage-1 PMOS together, each at twice its width, reach 6.0 and 4.0 GHz. This cell does
not need the aim itself. lo_tspc_div2_1 does, and its D comes from its own Q_N a clock-to-Q after the rising
edge rather than with the falling edge as here, so it has to be sized on its toggle bench.

What this does not cover
------------------------

* The runs are on the schematic with an assumed 1.5 fF per node. The draft layout extracted by signoff had
  0.9 to 1.3 fF on a, b and c and almost none on the stack nodes, so the assumption is on the safe side for
  now.
* The rate test judges Q only. Q_N comes two inverters after ``c``, one more than Q.
* The preset current at slow is mostly the charging of the 1.5 fF on the stack nodes during the 4 ns window,
  not leakage (0.018 uA with them, 0.004 uA without). A per-state figure can come out slightly negative,
  where p1, lifted above VDD by the clock, discharges into VDD.
* The minimum clock frequency at hot was not run for these widths.
* With CLK low and ``c`` high, ``c`` floats and shares its charge with n3 through MN5 once ``b`` is precharged:
  it sits at 1.02 V at typ and 0.92 V at slow in the preset state runs (``benches/sizing/preset_states.py``).
  The inverters on ``c`` still read it as high, but it is the first margin the fmin study has to look at.
  Putting MN6 (CLK) above MN5 would isolate ``c`` in the low phase, at the cost of the shared ``b`` gate column
  of the layout.
