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
stage a hysteresis of about 12 mV (differential, measured by the DC sweep of ``cml2cmos_dc``). Stage 2 is two
current mirrors without a tail that work in opposite sense: MN71 and MN72 compare op with on against a PMOS mirror
(MP71 diode, MP72 output at twice its width) and drive ``s2p``, and MN81, MN82 with MP81, MP82 drive ``s2n`` the
other way. Two inverters make ``yb`` and ``ya`` from them, and a weak cross-coupled inverter pair (MN11, MP11,
MN12, MP12) pulls the two onto one crossing, so the slow edge of one mirror is averaged with the fast edge of the
other. The output inverter drives Y from yb, and its twin on ya (output ``yd``) keeps the two paths equally
loaded.

The tail is built from bias units of 5.1 um / 0.2 um in four fingers, each carrying 50 uA as the diode of the
bias. itail = "200u" is four units, three for the pair and one for the hysteresis pair, and itail = "400u" doubles
stage 1. rload sets the length of both rppd loads by the kit's rppd model (260 ohm a square and 35 ohm um at each
head, at typ), so "2k" draws 3.62 um. Stage 2 keeps its sizes.

Three review findings shaped the circuit:

* The tail device is sized for Vgs - Vth of at most 0.15 V at 260 uA at slow (0.143 V in the schematic run of the
  sizing), and the 0.2 um pair keeps the tail node at 0.381 V at slow with both inputs at 0.88 V (review R5).
  At 0.2 um the threshold of the kit's lv NMOS is lower than at 0.13 um, so the longer pair needs less width for
  the same tail node.
* With the inputs equal the output sits at a rail (review R6). The hysteresis keeps the last state where the
  mismatch offset is smaller than the trip point, and elsewhere the offset takes Y to a rail. The worst trip point
  seen over 30 mismatch samples was 31 mV in the schematic runs, well inside the 100 mV of the DC test.
* The duty cycle is held near 50% by the symmetric second stage (review R11).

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
