Preset of the TSPC flip-flop
============================

lo_tspc_dfsbp_1 is the TSPC flip-flop of "Design of a high-speed, low-power presettable modified true
single-phase clock (MTSPC) D flip-flop and its performance comparison with the TSPC D flip-flop" (translated
title), with the preset built from three devices so that nothing fights while PRE_B is low (review R1), and
with both outputs buffered (second review, case 1).

.. list-table:: Devices
   :header-rows: 1

   * - device
     - gate
     - between
     - job
   * - MP1, MP2
     - CLK, D
     - VDD, ``a``
     - stage 1 pull-up, on while CLK is low
   * - MN1, MN2
     - PRE_B, D
     - ``a``, VSS
     - stage 1 pull-down; MN1 opens it during preset
   * - MP3
     - PRE_B
     - VDD, ``a``
     - forces ``a`` high during preset
   * - MP4
     - CLK
     - VDD, ``b``
     - precharges ``b`` while CLK is low
   * - MN3, MN4
     - ``a``, CLK
     - ``b``, VSS
     - evaluates ``b`` while CLK is high
   * - MP5
     - ``b``
     - VDD, ``c``
     - stage 3 pull-up
   * - MP6
     - PRE_B
     - VDD, ``c``
     - the preset PMOS: holds ``c`` high, so Q low and Q_N high
   * - MN5, MN6
     - ``b``, CLK
     - ``c``, VSS
     - stage 3 pull-down, on only while CLK is high
   * - MP7/MN7
     - ``c``
     - Q
     - Q inverter: Q is not ``c``
   * - MP10/MN10
     - ``c``
     - ``cn``
     - drives ``cn`` from ``c``, so a load on Q stays off the Q_N path
   * - MP8/MN8
     - ``cn``
     - Q_N
     - Q_N inverter: Q_N is not ``cn``

In normal operation ``a`` follows not D while CLK is low and ``b`` is precharged. At the rising edge ``b``
becomes not ``a`` (that is, D) and ``c`` becomes not ``b``, so Q takes D. While CLK is low ``c`` keeps its charge,
and the output inverters keep Q and Q_N driven in both phases.

Holding the preset
------------------

With PRE_B low, MP3 holds ``a`` high whatever D does, because MN1 has opened the stage-1 pull-down. MP6 holds
``c`` high. The table gives the settled nodes for every static CLK and D.

.. list-table:: PRE_B low, settled
   :header-rows: 1

   * - CLK
     - D
     - ``a``
     - ``b``
     - ``c``
     - Q, Q_N
     - conducting path from VDD to VSS
   * - 0
     - 0 or 1
     - 1
     - 1 (MP4)
     - 1 (MP6)
     - 0, 1
     - none: MN1, MN4 and MN6 are off
   * - 1
     - 0 or 1
     - 1
     - 0 (MN3, MN4)
     - 1 (MP5, MP6)
     - 0, 1
     - none: MP1, MP4 are off and MN5 is off with ``b`` low

The only fight is transient. When CLK rises during preset, or PRE_B falls while CLK is high and ``b`` is still
high, MN5 and MN6 conduct against MP6 until ``b`` has discharged through MN3 and MN4. The gating bench measures
what this does to Q and Q_N, and the preset bench measures the settled supply current at slow and hot.

Asserting
---------

.. list-table:: PRE_B falls
   :header-rows: 1

   * - CLK
     - ``b`` before
     - stored Q
     - what happens
   * - 0
     - 1 (precharged)
     - 0 or 1
     - MP6 pulls ``c`` high, MN6 is off, Q falls
   * - 1
     - 0
     - 0
     - nothing moves: ``c`` is already high
   * - 1
     - 1
     - 1
     - MP3 pulls ``a`` high, MN3 discharges ``b``; MP6 fights MN5 and MN6 until ``b`` is low, then ``c`` is high

Releasing
---------

After PRE_B rises, Q stays low until the next rising edge of CLK, and then takes D.

.. list-table:: PRE_B rises
   :header-rows: 1

   * - CLK
     - D
     - nodes after release
     - next rising edge
   * - 0
     - 0
     - ``a`` high (MP1, MP2), ``b`` precharged, ``c`` high and floating
     - ``b`` falls, ``c`` stays high, Q = 0
   * - 0
     - 1
     - ``a`` falls (MN1, MN2), ``b`` precharged, ``c`` high and floating
     - ``b`` stays high, ``c`` falls, Q = 1
   * - 1
     - 0
     - ``a`` high and floating, ``b`` low and floating, ``c`` high (MP5)
     - Q = 0 after the low phase
   * - 1
     - 1
     - ``a`` falls (MN1, MN2), ``b`` stays low and floating, ``c`` high (MP5)
     - the low phase precharges ``b``; at the edge ``c`` falls, Q = 1

The last row is the case of review R1: with a single preset PMOS on the stage-3 node, ``b`` would still be high
at release and Q would change with no clock edge. Here ``b`` was discharged during preset, so ``c`` stays high.
