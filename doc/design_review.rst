Design review
=============

The plan was reviewed once before any design work, by three reviewers who each hunted one kind of failure
(ordinary operation; limits, errors and mode changes; budgets). Their findings R1 to R13 are listed below with
the test or run that covers each, or the issue that will. A second review of the plan (cases S1 to S5) and a
review of the buffered outputs that S1 led to (C1 onwards) follow. "Open" names the issue that will cover a row,
in the order the issues are taken.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix
     - covered by
   * - R1
     - A single preset PMOS on the stage-3 node fights the stage-3 pull-down at PRE_B = 0, D = 1, CLK = 1.
     - Three preset devices: MP3 pulls ``a`` high, MN1 opens the D pull-down, MP6 holds the stage-3 node.
       State table in "Preset of the TSPC flip-flop".
     - ``preset`` bench and row ``preset_leakage`` (slow, hot) in signoff/localclockcells.toml, and rows
       ``preset_SET`` of every parameter set in signoff/pcells.toml. Open: the Liberty leakage state
       PRE_B = 0, D = 1, CLK = 1 (issue 4); logic vectors that release PRE_B at CLK high with D = 1 (issue 5).
   * - R2
     - A counter clocked near fmin loses state in its slowest bits.
     - Lowest counter input frequency is 64 times the largest hot fmin; fmin bound 20 MHz.
     - Open: the fmin bench and the extracted counter at hot (Gray counter issues).
   * - R3
     - Parameters checked one by one let a finger fall under 0.30 um or off the 5 nm grid.
     - Joint check of w/ng, error naming both parameters; corner sets in params.toml.
     - tests/test_params.py (every bound and a step past it, the joint finger checks); drc and lvs of every
       set in signoff/pcells.toml.
   * - R4
     - ORFS buffers the CML ports and may swap our flip-flops.
     - DONT_BUFFER_PORTS, set_dont_touch, no resizing of our cells.
     - Open: the routed Gray counter.
   * - R5
     - The plain rppd reference falls under 140 uA at slow; the tail node of lo_cml2cmos_1 is too low.
     - VGS/R reference with start-up; tail and input pair sized for slow.
     - Open: lo_cml2cmos_1 (issue 6) and lo_cmlbias_1.
   * - R6
     - An idle CML clock parks lo_cml2cmos_1 near its trip point.
     - A defined output at zero differential input.
     - Open: row cml2cmos_failsafe (issue 6).
   * - R7
     - tail_ua read in the AC benches includes switching current.
     - tail_ua from the DC benches.
     - Open: issue 6, and lo_cmos2cml_1.
   * - R8
     - Characterisation with the kit's grids costs more than CI has.
     - 5x5 and 3x3 tables, bracketed bisection, one ngspice process per table.
     - Open: issues 4 and 5.
   * - R9
     - The characteriser item is too large for one session.
     - Split into one cell at one corner, then all.
     - Open: issues 4 and 5.
   * - R10
     - The dividers do not toggle at 5 GHz loaded.
     - Size both cores for 1.5 fF per node with divider loads.
     - Open: issue 3.
   * - R11
     - A 40% converter duty breaks the loaded divider.
     - Duty held to 45 to 55%; chain bench.
     - Open: issue 6.
   * - R12
     - Same-named subcells collapse when ORFS merges cell GDS.
     - Flat cell GDS, or subcells prefixed by the cell's name.
     - tests/test_gds.py (no shared subcell names). Open: ``routed`` on the Gray counter.
   * - R13
     - pcells.toml could drift from the library's kind, kit and corners.
     - Locked signoff/pcells.limits.toml.
     - ``signoff lock`` in .ci/run, and the lock check of both signoff runs.
