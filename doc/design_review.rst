Design review
=============

"Design review of the first plan" records one review of the plan before any design work, by three reviewers
who each hunted one kind of failure (ordinary operation; limits, errors and mode changes; budgets). Its
findings R1 to R13 are listed below with the test or run that covers each, or the issue that will. A second review of the plan (cases S1 to S5) and a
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
       ``preset_SET`` of every parameter set in signoff/pcells.toml; rows ``preset_leakage_mtspc`` and
       ``preset_leakage_div2`` for the other two cells (lo_tspc_div2_1 has its own deck, PRE_B low at both
       CLK levels with D = 1 inside). The typical Liberty lists the leakage state ``CLK&D&!PRE_B`` (341 pW for
       lo_tspc_dfsbp_1, 309 pW for lo_mtspc_dfsbp_1), and signoff's ``arcs`` compares it with ngspice
       ("Characterisation"); the slow and hot Liberty list it too. signoff's own ``logic`` sequence releases
       PRE_B at CLK high with D = 1 (the step from CLK=1 D=1 PRE_B=0 to CLK=1 D=1 PRE_B=1) at typ, slow and hot
       for both flip-flops, and at CLK high for the divider, as its bench.v files in
       build/signoff/localclockcells/models show, so no ``vectors`` were set; ``logic`` passes 43 of 43 in
       the library run. The faults ``preset_drain_cut`` and ``preset_source_cut`` are caught by those
       preset vectors.
   * - R2
     - A counter clocked near fmin loses state in its slowest bits.
     - Lowest counter input frequency is 64 times the largest hot fmin; fmin bound 20 MHz.
     - Bench ``fmin`` at hot and rows ``*_fmin``: 10.6, 6.9 and 1.6 MHz for lo_tspc_dfsbp_1, lo_mtspc_dfsbp_1
       and lo_tspc_div2_1 ("Toggle rate, node b and fmin"), so the rule gives 678 MHz, which the counter
       states as 680 MHz. ``make gray7-hot`` runs the counter from its CML ports at hot on the extracted cells
       with the routed wiring through 130 steps ("The Gray counter", section Runs at hot): it passes at 680 MHz,
       the stated low end, and ``tests/test_gray7_run.py::test_hot_below_64_times_fmin`` passes it at 600 MHz.
   * - R3
     - Parameters checked one by one let a finger fall under 0.30 um or off the 5 nm grid.
     - Joint check of w/ng, error naming both parameters; corner sets in params.toml.
     - tests/test_params.py (every bound and a step past it, the joint finger checks); drc and lvs of every
       set in signoff/pcells.toml.
   * - R4
     - ORFS buffers the CML ports and may swap our flip-flops.
     - DONT_BUFFER_PORTS, set_dont_touch, no resizing of our cells.
     - ``demo/gray7/config.mk`` and ``dont_touch.tcl`` ("The Gray counter", section Layout);
       tests/test_gray7.py::test_routed_netlist_equals_structural holds the routed netlist to ``gray7.v``
       instance by instance and pin by pin, and ``make gray7-hot`` simulates the extracted counter from its
       CML ports.
   * - R5
     - The plain rppd reference falls under 140 uA at slow; the tail node of lo_cml2cmos_1 is too low.
     - VGS/R reference with start-up; tail and input pair sized for slow.
     - lo_cml2cmos_1 (doc/cml2cmos.rst): ``benches/sizing/cml2cmos_tail.py`` gives the tail's Vgs - Vth at
       260 uA at slow as 0.139 V and the tail node at slow with both inputs at 0.88 V as 0.387 V;
       ``cml2cmos_dc.tail_ua`` in the library run. Open: lo_cmlbias_1 and its power-up bench.
   * - R6
     - An idle CML clock parks lo_cml2cmos_1 near its trip point.
     - A defined output at zero differential input.
     - Row cml2cmos_failsafe (``cml2cmos_dc.idle_ok``, 30 mismatch samples at typ and slow, extracted): passes.
       The cell has hysteresis, so the bench brings the inputs to equal from both sides.
   * - R7
     - tail_ua read in the AC benches includes switching current.
     - tail_ua from the DC benches.
     - ``cml2cmos_dc`` reads tail_ua as the sum of both load currents, through replica rppd loads held at the
       loads' voltages, with static inputs; tests/test_cml_benches.py holds it to the mirror ratio (4 units of
       50 uA) by hand. Open: lo_cmos2cml_1.
   * - R8
     - Characterisation with the kit's grids costs more than CI has.
     - 5x5 and 3x3 tables, bracketed bisection, one ngspice process per table.
     - ``char/`` as "Characterisation" describes it. The ``make lib JOBS=8`` that wrote ``lib/`` took 64.4
       CPU-minutes for the three central cells at typ, slow and hot and 66.4 with the converter, over the
       budget (section Cost of "Characterisation", which also gives the 2-core run). Open: review N2.
   * - R9
     - The characteriser item is too large for one session.
     - Split into one cell at one corner, then all.
     - Issue 4 built the characteriser on lo_tspc_dfsbp_1 at typ (``make char CELL=lo_tspc_dfsbp_1
       CORNER=typ``) and added lo_mtspc_dfsbp_1 at typ, which needed no change. Issue 5 added the divider and
       the slow and hot corners, which needed the changes that "Characterisation" describes.
   * - R10
     - The dividers do not toggle at 5 GHz loaded.
     - Size both cores for 1.5 fF per node with divider loads.
     - The schematic toggle runs of "Sizing of the dividers" (lo_tspc_div2_1 with its earlier output stage:
       6.00 GHz typ, 3.75 GHz slow, run div2_drawn), and bench ``toggle`` on the extracted netlist with rows
       ``tspc_div2_1_fmax_typ`` and ``_slow`` (6.3 and 4.0 GHz, both met; "Toggle rate, node b and fmin").
       Open: lo_mtspc_div2_2 (issue 19).
   * - R11
     - A 40% converter duty breaks the loaded divider.
     - Duty held to 45 to 55%; chain bench.
     - Benches ``cml2cmos_ac`` (duty inside 45 to 55% at every grid point counted) and ``chain``. After
       extraction the converter misses both rates at typ and meets both at slow (doc/cml2cmos.rst), so the two
       typical rows stand in signoff/pending.
       Bench ``toggle`` takes the lowest rate over 45, 50 and 55% duty
       (``tests/test_toggle_rate.py::test_lowest_duty_is_picked``).
   * - R12
     - Same-named subcells collapse when ORFS merges cell GDS.
     - Flat cell GDS, or subcells prefixed by the cell's name.
     - tests/test_gds.py (no shared subcell names); signoff's ``routed`` on the Gray counter (LVS of 765
       devices, DRC clean), and tests/test_gray7.py::test_merged_gds_holds_each_cell_once_as_drawn, which
       compares each of our cells in the merged GDS with its own GDS layer by layer.
   * - R13
     - pcells.toml could drift from the library's kind, kit and corners.
     - Locked signoff/pcells.limits.toml.
     - ``signoff lock`` in .ci/run, and the lock check of both signoff runs.

Second review of the plan
-------------------------

A second reading of the plan found five cases; nothing was simulated for it. Each was checked here with the
shortest run that would show it.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - outcome
     - covered by
   * - S1
     - The plan put the floating stage-3 node on the Q_N pin. With CLK low and ``b`` precharged nothing drives
       it, so coupling from a routed neighbour moves it and it stays moved.
     - Held. Fixed: the stage-3 node is the internal net ``c``, and Q and Q_N are driven from it through
       inverters (Q_N through ``cn``, row F3), so both pins are driven in both clock phases. The change was then
       reviewed as C1 to C3 below.
     - The coupling run of the sizing record (5 fF to a rising neighbour, old and new netlist), made before
       the ``cn`` inverter of F3 and not repeated since.
   * - S2
     - At each rising CLK edge with D low, the stage-3 pull-down conducts until ``b`` has discharged, so Q can
       pulse; the same happens during preset with CLK running.
     - Held as a risk; measured small. The buffered outputs filter the dip of ``c``.
     - Bench ``gating`` and row ``gating`` at typ, slow and hot (1 fF and 15 fF loads), and rows
       ``gating_SET`` on every parameter set in signoff/pcells.toml.
   * - S3
     - Liberty offers the dynamic flip-flops to synthesis as small ordinary flip-flops, which lose state on a
       stopped clock.
     - Every dynamic cell's Liberty gets ``dont_use : true`` and its datasheet states fmin and the loss of
       state on a stopped clock.
     - ``char/liberty.py`` writes ``dont_use : true`` in every cell group, and
       ``tests/test_char.py::test_every_cell_is_dont_use`` checks every committed Liberty file. Open: the
       datasheets.
   * - S4
     - An fmin bench with D held steady misses the worst leakage case, D changing just after the edge.
     - Held. In a hold run of the review below (extracted netlist, hot, CLK held high, D falling 200 ps after
       the edge; its scratch scripts were not kept) Q flipped after 53.5 ns, about 9.3 MHz: inside the 20 MHz
       row, outside the 5 MHz aim. The fmin bench stretches each phase for both stored values, with D steady and
       with D changed after the edge, and reports the highest frequency.
     - Bench ``fmin``: the worst case of both flip-flops is the one found here (stored 1, CLK high, D changed;
       47.2 ns for lo_tspc_dfsbp_1, 10.6 MHz). ``tests/test_fmin.py`` picks the worst whichever case comes
       first.
   * - S5
     - A built-in offset in lo_cml2cmos_1 pushes the duty outside 45 to 55% on mismatched parts.
     - Not built yet. The converter uses symmetric hysteresis or an offset whose worst mismatched duty stays in
       45 to 55%, and cml2cmos_ac and chain run with the input-referred mismatch at plus and minus 3 sigma.
     - The pending row of lo_cml2cmos_1 (issue 6).

Review of the buffered outputs
------------------------------

The change of S1 was reviewed once, after it was drawn into lo_tspc_dfsbp_1 and before any other cell, by one
reviewer taking the three passes of the first review in turn, by reading, hand calculation and short ngspice
runs on the schematic and on the netlist of ``signoff extract``.

.. list-table:: Buffered outputs
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - fix
     - covered by
   * - C1
     - The core at the drawn widths does not reach the divider's toggle rows: as a divider with ``c`` fed to D,
       4.75 GHz typ and 3.0 GHz slow extracted with no margin (3.75 and 2.25 GHz on the schematic with 1.5 fF per
       node). The buffers are not the cause: the plan's netlist fails at 3 GHz typ too.
     - Size the divider core for R10 before lo_tspc_div2_1 is drawn, with room for wider stage-2 and stage-3
       devices.
     - lo_tspc_div2_1 was sized for it with D from ``c`` (review C4 below). Bench ``toggle`` gives it 6.3 GHz
       at typ and 4.0 GHz at slow after extraction, 26% and 33% above the rows.
   * - C2
     - MP5 and MP6 share their drain contact column, so the planned fault "preset contact cut" would remove the
       whole stage-3 pull-up and fail every logic vector, not the preset ones.
     - Plant the cut on the source contact of MP6 (its own VDD contact), which fails exactly the preset
       vectors with CLK low in a replay of signoff's 128 logic vectors.
     - Open: the fault (issue 5); its pending row names the contact.
   * - C3
     - Q is now one inverter after ``c`` and Q_N two, so the specify delays of the first model were half the
       extracted ones.
     - Specify delays taken from the ``delays`` bench on the extracted netlist until Liberty exists.
     - Bench ``delays`` (typ: CLK to Q 122/125 ps rise/fall, CLK to Q_N 159/155 ps; slow: 195/199 and
       255/249 ps, at the default set). The specify blocks of lo_tspc_dfsbp_1 and lo_mtspc_dfsbp_1 are now
       written by ``char/specify.py`` from the typical Liberty, and signoff's ``liberty`` check holds them to
       its tables (item ``specify``); tests/test_specify.py holds the committed models to the generator.

Review of the divider feedback
------------------------------

The plan feeds Q_N back to D inside lo_tspc_div2_1. The sizing runs showed that this loop (CLK, ``c``, Q,
Q_N, ``a``) stays below 5 GHz at typ however the widths are chosen, and we proposed to take D from ``c``
instead (C4). One reviewer took the three passes of the first review in turn on the schematic, with
ngspice runs on a scratch copy of the cell at an early sizing. The review started before the layout and
reported while it was being drawn, so C4b below reached the layout too late and stays open. Its runs lie in
build/review_c4 of the working copy and were not committed; the table gives their figures.

.. list-table:: Divider feedback
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - fix
     - covered by
   * - C4a
     - Scored on 45% duty alone, the early sizing looked like 5.4 GHz at typ; over 45, 50 and 55% it gives
       4.875 GHz typ and 3.125 GHz slow, since at 55% the short low phase lifts ``a`` only to 0.57 V.
     - Sizing scored on the worst duty, with the stage-1 PMOS and the precharge PMOS widened.
     - Run div2_drawn of "Sizing of the dividers": 6.00 GHz typ and 3.75 GHz slow over the three duties.
   * - C4b
     - With CLK held high at hot, ``p1`` shares its charge onto ``a`` through MP2 once ``c`` has fallen, ``b``
       leaks and ``c`` climbs to 0.61 V within 5 ns. The divider with D from Q_N fails the same way.
     - Put MP1 (CLK) next to ``a`` and MP2 (D) at VDD. In the review's runs ``c`` then stays at 0.01 V and the
       state holds through 400 ns phases, with the rate unchanged or better.
     - Not drawn. The fmin bench at hot does not show it on the drawn divider: stored 1 with CLK held high
       keeps its state for the whole 20 us bracket (Q at 1.266 V against 1.188 V, and ``c`` peaks at 0.41 V
       in a run of that case alone). The flip-flops lose a stored 1 after 47.2 and 72.2 ns with CLK high and D
       changed, through ``a``. Whether the swap lengthens that was not measured. The constraint searches of
       ``char/`` judge a stored value 2.5 ns after the edge with CLK held high, so the Liberty setup and hold
       include the decay (at hot the falling hold of lo_tspc_dfsbp_1 at 20 ps CLK and 100 ps D slew is
       -18.6 ps, where a judgement at 1.1 ns would give about -25 ps).
   * - C4c
     - A 600 ps CLK ramp at hot breaks the divider, since ``c`` falls while MP1 still conducts.
     - The C4b swap clears it; otherwise a CLK max_transition in Liberty.
     - Both flip-flops are characterised up to 0.4 ns at typ, slow and hot, and every delay table checks that
       the cell works at each point. The divider stops dividing at 0.4 ns at hot (it divides at 0.3 ns), so
       it is characterised up to 0.2 ns and its Liberty gives ``max_transition`` 0.2 ns
       (``tests/test_char.py::test_divider_at_hot_with_a_slow_clock_does_not_work`` and
       ``test_divider_grid_stops_short_of_the_failing_slew``). The C4b swap is still open.
   * - C4d
     - A cell with Q_N equal to Q passes the toggle judgement, which looks at Q only.
     - The toggle bench also checks that Q_N is the complement of Q before each edge and that Q is low while
       PRE_B is held.
     - Bench ``toggle`` checks both (``tests/test_toggle_rate.py::test_q_n_opposite_to_q`` and
       ``test_outputs_held_by_preset``). Q_N must not rise within a quarter input period of Q, which a
       copy of Q fails.
   * - C4e
     - At its passing rates ``c`` swings only 0.15 to 0.95 V; the output inverters restore Q.
     - Report the swing of ``c`` with the rate.
     - ``reports/toggle.md`` gives it for each cell at its rate (lo_tspc_div2_1: 0.04 to 1.11 V at 6.3 GHz
       typ). One step above, at 6.4 GHz and 55% duty, ``c`` still swings 0.01 to 1.12 V, but Q_N peaks at
       0.96 to 1.08 V in every other cycle, under 90% of VDD, which is where the divider stops at typ.
   * - C4f
     - With a stopped clock at hot ``c`` drifts and drives stage 1, so the supply current rises to 3.4 uA
       after 100 ns (0.49 uA with D from Q_N).
     - None for function; the datasheet takes its stopped-clock current from this state.
     - Open: the datasheets.
   * - C4g
     - PRE_B to Q is 7 to 20 ps slower with CLK low.
     - MP6 may be widened if the preset time matters. It is 0.6 um in the drawn divider.
     - Bench ``delays_div2``: PRE_B to Q 202 ps at typ extracted.
   * - C4h to C4m
     - Cleared: the race at the rising edge (``b`` is at 10% 67 to 106 ps before ``a`` crosses half), extra
       load on the pins, preset assert and release at each CLK level, power-up, lower grid points and 100 ps
       edges, and the CLK pin load (5.7 to 5.8 fF at that sizing, the same with either feedback).
     - None.
     - The review's runs.

Repairs
-------

Faults found after the reviews are repaired here. F1 and F2 were found by use in what had landed with
lo_tspc_dfsbp_1, one in a trial block routed by ORFS and one by installing the package as a new user would. F3 lay
in the output stage of both flip-flops and the divider, F4 in the constraint searches of ``char/``, and F5 and F6
in the documents.

.. list-table:: Repairs
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - fix
     - covered by
   * - F1
     - The LEF lists none of the four Via1 cuts of lo_tspc_dfsbp_1 (CLK at x 1.80 and 4.67, PRE_B at x 0.54
       and 4.255), because Magic's ``lef write`` gives metal only. In a routed ripple counter the router put
       a Via1 on the CLK pin 0.07 um from the cell's own, a V1.b error of the kit's DRC that the router could
       not see.
     - After Magic, the LEF step copies every cut of the GDS (Via1 to TopVia2) into the LEF, as port geometry
       of the pin whose metal it joins or as OBS, and checks the result. The committed LEF now lists the four
       cuts in the CLK and PRE_B ports.
     - ``make lef`` (``localclockcells.lefcuts check``); tests/test_lefcuts.py, which also fails the LEF as
       committed before the fix; signoff's ``lef`` and ``rebuilt``. Open: the routed block itself (issue 12).
   * - F2
     - The wheel held the package code but no cell, and the installed library looked for ``cells/`` beside
       site-packages, so ``import localclockcells`` failed with FileNotFoundError.
     - ``cells/`` is installed as ``localclockcells/cells`` (package-dir in pyproject.toml), the library finds
       it inside the package when installed and beside it in the repository, and an autorun macro registers
       the library in the KLayout application.
     - tests/test_wheel.py: builds the wheel offline, installs it into a new virtual environment and places
       every cell at its default and one other set; the same test applied with
       tests/faults/old_package_layout.patch fails.
   * - F3
     - Q_N's inverter took its gate from Q, so loading Q made CLK to Q_N up to twice its Liberty delay.
     - Q_N is buffered from ``c`` through ``cn``, and the divider's Q through ``cn`` and ``y``.
     - tests/test_other_output_load.py
   * - F4
     - Constraints at 0.4 ns slews were up to 20 ps off (one push-out reference a clock slew, 6.25 ps steps).
     - A reference at each point's own slews, and brackets halved to 1.6 ps.
     - tests/test_char_step.py
   * - F5
     - Documents stated Gray order, converter rates and fmin beyond their conditions.
     - Each states them: ripple latency, nominal devices and source, one long phase, 25 to 125 C, running clock.
     - "The Gray counter", "lo_cml2cmos_1" (Figures), "Toggle rate, node b and fmin"
   * - F6
     - The counter's upper rates came from the chain bench, yet the counter run there ended one count short.
     - The documents give them as the chain bench's, with its 1.5 fF wiring.
     - "The Gray counter" (Preset and clocking)
