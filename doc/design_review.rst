Design review
=============

The architecture was reviewed before design work, again after the first cut, and once more for the sign-off budget (the plan's design review). Each finding of those reviews keeps its ID here. The findings of the gm/ID tables (T) and of the sizing engine (E) came up while those steps were built. The last column names the test or run that covers each finding, or the step of the build order that will add one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - A diode replica with an NMOS sink cannot make VB_CG, which sits near 0 V at tt and below it at ss_hot.
     - blocking
     - A 1.2 V ± 5 % rail, and a headroom constraint in the sizing engine. The first fix, a servo on VB_CG with a 60 mV floor, proved infeasible (L1), so P_CG's gate is now on VSS and the servo moves M_CD's gate (R10). On the extracted first cut, an ideal servo on VB_CG needed −0.09 V at ss_hot and −0.15 V at ss_room. Since 2026-12-21 P_CG's gate is tied to VSS inside the cell (E4), and the bench's servo search sets VB_CD.
     - ``vb_cd_v`` of the sparam bench at every corner, and ``tests/test_railed_bias.py`` for the revised bias. ``python -m circulator headroom`` gives the stack current from the gm/ID tables at each corner (T1). Since the bias block, the sparam bench at every locked corner runs on the block's own bias, and the servo rails at ss_room (``test_free_servo_rails_at_ss_room_and_every_row_holds``).
   * - R2
     - A doubled reference mirror ratio need not break 6 mW.
     - serious
     - The fault is planted in the output mirror, and the sizing engine predicts the faulted power. An uncaught fault is listed.
     - The sizing engine's prediction at 1.2 V, and the [[fault]] ``ref_mirror_doubled``, which the honest design does not catch (listed in ``signoff/pending`` with both figures).
   * - R3
     - A halved CS device may still pass IS31.
     - serious
     - The fault is planted in M_CS alone. The trim range comes from the computed spread, and the engine predicts the trimmed IS31.
     - The sizing engine's prediction, and the [[fault]] ``cs_width_halved``, which the honest design does not catch: the top codes make up part of the halved current (listed in ``signoff/pending`` with both figures).
   * - R4
     - The calibration loop and the 16-code sweep can pick different codes.
     - serious
     - One measure for both (least small-signal \|S31\| at the band centre), read by a detector of the tone's fundamental (E17). A tie goes to the lower code in the sweep and in the search, which climbs from code 8 and checks the carry (C3, C4).
     - ``trim_code_error`` of the sparam bench at every locked corner and over the 40 mismatch samples, and the cases of ``tests/test_trimsearch.py`` in Python, XSPICE and Icarus, among them best codes 0 and 15 and exact ties met climbing up and climbing down.
   * - R5
     - RL2 and RL3 fail at the rppd extremes, because the reference holds gm R_B and not gm.
     - serious
     - The sizing engine evaluates every corner with its own rppd, MIM and reference current.
     - ``rl2_db`` and ``rl3_db`` of the sparam bench at every locked corner, on the schematic and the extracted view. The feasibility point missed RL2 at ff_cold (5.94 dB) and RL3 at tt (5.90 dB) on the extracted view, so the first cut moved R_L and the bias currents. With wire resistance and P_CG's well it reaches 7.18 dB of RL2 at ff_cold and 6.13 dB of RL3 at tt (``make well``).
   * - R6
     - A 1:1 CS mirror draws I_CS again from the bias budget.
     - serious
     - A 1:M mirror. M_CS is M fingers of 10 µm (nine in the present sizes), and the bias cell feeds the CS reference, I_CS/M, into M_CSD, one more finger of the same device.
     - ``power_mw`` of the power bench at every locked corner with the bias cell. The layout places M_CSD beside M_CS, to the left of M_CS's gate feed, and not as a common-centroid pair.
   * - R7
     - The .sp after the calibration transient sees the reset code.
     - serious
     - TRIM is read at the end of the transient. In the .ac runs, sources in series with the search's outputs carry the loop's code less the code of the search's first state (8).
     - ``test_is31_at_the_loops_code_against_the_sweep`` forces the loop to end on code 11 and compares is31 at 2.4 GHz with the sweep's entry for code 11. Its forced comparator was written for the search that tried every code in turn and no longer matches the bench's, so the test fails (run on 2026-12-21) until it is rewritten for the climb.
   * - R8
     - A plain .noise bench counts the RX termination, so NF reads 10.8 dB even for a noiseless core.
     - serious
     - A noiseless RX termination, with NF taken from the ANT source's share at 290 K.
     - The noise bench and its 6 dB pad case, which come with the benches step.
   * - R9
     - The NF and P1dB stretch rows are out of reach (about 10.6 dB and −10 dBm).
     - minor
     - The rows stay as stretch goals, and the architecture's estimates go in the datasheet as expected values.
     - The noise and p1db benches at tt, which come with the benches step.

Revision after the first cut
----------------------------

The first cut was measured on the schematic and the extracted view, and the plan was revised. These findings keep the IDs of that revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - L1
     - With VB_CG held at 60 mV the first cut needs −93 mV at ss_hot and fails t32 (−9.3 dB), so the floor of R1 cannot be met by any sizes.
     - blocking
     - The servo may rail, and every binding row must hold at the railed current. The sizing engine and the bench stand-in took the stack current at VB_CD = VDD − 50 mV; since the bias block the engine takes the measured curve of the real servo (E14).
     - The real servo since the bias block, which rails within 2 mV of VDD (E14). ``tests/test_railed_bias.py`` runs the sparam bench with the free servo at ss_room and with M_CD's gate feed pinned at the engine's rail at tt and ss_room.
   * - L2
     - Slow silicon at 27 °C and 1.14 V loses the most headroom, and no locked corner tested it. On the first cut at ss_room with VB_CG at VSS and VB_CD at VDD − 50 mV, the stack carried 0.64 mA, RXI sat at 0.049 V with M_CS 130 mV short of saturation, and t21 and t32 read −8.62 dB and −10.66 dB on the schematic. IS31 stayed at 30.1 dB.
     - blocking
     - ss_room is a locked corner. The datasheet will state the lowest temperature at which slow silicon meets every row.
     - ss_room runs in every sign-off run. ``tests/test_railed_bias.py`` runs the sparam bench at ss_room with the free servo, which must rail with every binding row held and M_CS 50 mV into saturation, and with M_CD's gate feed pinned at the engine's rail. The built block fails t21 at ss, −40 °C, 1.14 V with wcs and with bcs passives, listed as study:crossings.
   * - L3
     - A start-up row judged against the run's own final value passes a reference that stays at zero current. At ff_cold a weak start-up leaves the beta multiplier with leakage only.
     - serious
     - A run that ends below half the predicted I_REF prints a startup_us longer than its transient, which fails the row. The reference bench holds the reference off until VDD reaches 90 % (E13).
     - The reference bench's startup row at every locked corner, and the [[fault]] ``startup_removed`` (E13).
   * - L4
     - The extraction had no wire resistance, and Magic's IHP rules give n-wells no capacitance, so P_CG's well on X (about 35 to 40 fF) is missing from the extracted netlist.
     - serious
     - The cell is extracted with ``parasitics = "rc"``. ``make well`` measures the drawn well, computes its capacitance from the kit's junction data at each corner's V(X) and temperature, adds it to a copy of each corner's extracted run and runs the sparam bench again. A 'tool:' row in ``signoff/pending`` names the gap.
     - ``tests/test_well.py`` (the junction formula written out for a 10 um by 10 um well, and the kit's diode in an ngspice .ac at three temperatures), and ``make well`` in every CI run.
   * - R10
     - A servo on VB_CG needs a decoupling cap at P_CG's gate, and only about 11 pF keeps t32 above −8 dB at ss_hot with bcs passives.
     - serious
     - P_CG's gate is tied to VSS, and the servo moves M_CD's gate through R_GD.
     - The sparam bench at every locked corner with the real bias.
   * - R11
     - A CS current that is a plain fraction of the stack lets RXI fall under M_CS's V_DSsat when the stack rails.
     - serious
     - The CS reference is f I_rep − I_0 plus the trim. The engine checks M_CS and the mirrors in saturation with 50 mV to spare at the railed current and at codes 0 and 15.
     - The sizing engine's saturation report. ``tests/test_railed_bias.py`` prints M_CS's V_DS − V_DSsat from the PSP model's ``vdss``.
   * - R12
     - Between the OTA's 10 mV floor and 40 mV above it the loop has little gain, so the current at the rail is optimistic.
     - serious
     - The engine took the current at VDD − 50 mV until the bias bench measured the real curve. It now takes the curve measured on the bias cell (E14).
     - ``python -m circulator rail`` and ``design/qcirc_2g4_rail.toml`` (E14).
   * - R13
     - A 5 % window around the predicted current fails a working reference 7 % off, and a first entry into the window passes an overshoot.
     - minor
     - The zero-current test is against half the prediction, and startup_us is the last entry into 5 % of the run's own final value.
     - ``tests/test_startup.py`` (a settling, an overshooting and a dead ramp) and the startup row.
   * - R14
     - Four locked corners push CI past 60 minutes once the calibration transient lands.
     - minor
     - The budget was recounted once the transient landed (C2).
     - The clean clone of 2026-12-21 with the bias, trim and calibration loop took 34 min 29 s and 159 CPU-minutes on 8 cores, most of it in the sparam bench's calibration transient on the extracted view. The revised budget is covered as C2.

Findings of the gm/ID tables
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1
     - The kit's current per width depends on the finger width (at tt and VGS = VDS = 0.61 V, NMOS 32.6 µA/µm with 10 µm fingers and 27.6 µA/µm with 5 µm, PMOS 13.8 µA/µm with 10 µm and 7.0 µA/µm with 20 µm), so a table of one finger width misjudges a device drawn with another. The architecture's Headroom table matches 5 µm fingers and lies 6 % to 22 % below the 10 µm figures.
     - serious
     - The tables hold 10 µm fingers, the finger of M_CD and P_CG, and refuse a lookup check for any other. The sizing engine draws every device of the core in 10 µm fingers, including M_CS, which had 5 µm fingers in the first cut.
     - ``test_table_holds_ten_micron_fingers_and_refuses_others``, ``test_stack_with_five_micron_fingers_carries_less`` and the headroom report of ``make tables``.

Findings of the sizing engine
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - E1
     - With P_CG's well on X, no sizes meet every row at ss_room with the railed bias inside the floorplan: every engine run with that tie ended with t32, rl3 and is31 short at ss_room and the cell over the area limit.
     - blocking
     - P_CG's well is tied to RXI (forward body bias, bounded at 0.45 V), which the layout draws as Via1 cuts where P_CG's drain bar crosses the ntap ring.
     - ``python -m circulator size`` tries both ties and reports the misses of the X tie. ``test_layout.py::test_well_tied_to_its_net`` and sign-off LVS check the RXI tie.
   * - E2
     - The engine's cell lost up to 0.9 dB of t32, rl1 and rl3 between the schematic and the extracted view, about twice the first cut's loss, because the wider devices and the RXI tie lengthen the X and RXI straps.
     - serious
     - ``python -m circulator parasitics`` measures the wiring capacitance by net on the extracted view, and the specification carries it into the model. The margins cover wire resistance, which the model leaves out.
     - The sign-off run on the generated sizes, and ``tests/test_parasitics.py``.
   * - E3
     - M_CD's body at X needs an isolated p-well. A test cell passes the kit's DRC and signoff's LVS with the body as its own net, but Magic extracts no p-well or buried-layer junction, so the extracted view would miss their capacitance on X.
     - minor
     - The engine does not offer the tie yet. It needs the core drawn with the isolated p-well and a step like ``make well`` that adds both junctions.
     - The test cell of ``circulator/isolated.py``, run through signoff's DRC, LVS and extraction from a scratch copy of the project on 2026-12-20 (Isolated p-well for M_CD, section Results).
   * - E4
     - Wire resistance of the extracted view cost t32 0.5 dB beyond the model at ss_hot and ss_room, so t32 missed by up to 0.19 dB. Shorting the extracted resistors net by net at ss_room put 0.23 dB on X (2.1 ohm from the devices to C_ANT, most of it a 2.2 um Metal5 run) and 0.4 dB on the 50 ohm VB_CG track, which left P_CG's common gate short of an AC ground.
     - serious
     - P_CG's gate is tied to VSS inside the cell on a Metal4 strap to M_CS's VSS stack, and the VB_CG port is gone; X is driven from M_CD's source bar through a Metal5 plane as wide as M_CD that runs on to C_ANT. The extracted t32 at ss_room rose from -8.19 dB to -7.65 dB.
     - ``signoff run`` of 2026-12-21 on the extracted view, and the binding rows of every CI run.
   * - E5
     - The engine's fault prediction for M_CS at half width kept M_CS's full width in the small-signal model, so it predicted 28.8 dB of trimmed is31 at tt where ngspice gives 17.7 dB.
     - serious
     - The small-signal model now takes M_CS's width from the finger count of its operating point.
     - ``test_halved_m_cs_prediction_against_ngspice`` (17.67 dB predicted, 17.71 dB in ngspice at tt, 2026-12-21).
   * - E6
     - The brute-force grid found smaller points than the engine twice (16,428 against 16,490 um2, then 15,638 against 15,728 um2), because SLSQP ends on its iteration limit or on a failed line search with its last iterate just short of the constraints, and the restore raises slack without regard to area.
     - minor
     - The engine searches the segment from the least-area point that met every constraint towards SLSQP's last iterate, runs SLSQP again over the caps alone once the fingers are whole, and shrinks each cap in turn as far as every constraint holds. It then reached 15,472 um2 and, with the point checked as the sizes file rounds it, 15,395 um2, under both grid cases; both grids of the benchmark of 2026-12-21 found no point of less area.
     - ``test_engine_needs_no_more_area_than_the_grid_case`` on ``tests/cases/grid_least.toml`` and ``grid_least_polished.toml``, and ``make benchmark`` (2026-12-21).
   * - E7
     - The ngspice loop of the benchmark ended at 13,517 um2 around the sizes of 15,472 um2, and at 13,426 um2 around the sizes of 15,395 um2, and the first met every binding row on its extracted view. The engine's model was pessimistic: S21 was 0.16 to 0.18 dB under ngspice on the bare schematic, because it stamped each device as two-terminal capacitances from the gate charge's derivatives, while the charge model is not reciprocal.
     - serious
     - Fixed on 2026-12-21. The tables hold PSP's drain and source rows, and the model stamps the full matrix. Two more terms came out of the device-level comparison. The kit's subcircuit gives odd and even finger counts different diffusion areas, and each overlap holds a fixed fringe per device, so the model rebuilds junctions and overlaps for each device's own fingers. PSP also puts a gate resistance (its poly contact resistance over the gate area, 0.39 ohm for the 26 fingers of M_CD) in series with the gate, which moves about 3 fF of charge between M_CD's drain and source rows. Every entry of M_CD's and P_CG's capacitance matrices now agrees with an ngspice .ac within 0.1 %, and the model's S-matrix agrees with the sparam bench within 0.012 dB at every point of the band at tt and ss_room.
     - ``test_device_capacitances_against_ngspice``, ``test_s_parameters_against_ngspice``, ``test_junctions_and_overlaps_of_other_fingers``, and ``make benchmark`` of 2026-12-21, where the engine ended at 12,739 um2 and the loop at 12,768 um2 from one start. The loop case of the earlier run (``tests/cases/loop_least.toml``) now misses a margin by 0.011 dB in ngspice, so ``test_engine_needs_no_more_area_than_the_loop_case`` stays listed as ``tests:loop_beats_engine``.
   * - E8
     - The bench stand-in fed the sensed stack current straight into the CS reference, so at 2.4 GHz the stack's signal current reached M_CS's gate through the diode and R_GS. The real CS reference follows the replica, which carries no signal. The path moved is31 at tt by 1.0 dB and rl1 by 0.09 dB (sizes of 2026-12-21), and it was the last difference between the model and the bench.
     - minor
     - The stand-in low-passed the sensed current (1 ohm, 1 F) before the CS reference, which left the operating point as it was. The stand-in is gone with the bias block, whose sense stack carries no signal.
     - ``test_s_parameters_against_ngspice`` at tt and ss_room.
   * - E9
     - The scalar solver settled V(RXI) by eight fixed passes of V(RXI) = R_L (I_stack - I_CS), which converge only while R_L times M_CS's g_ds is small. At tt with 16 fingers of M_CS and R_L of 400 ohm, both inside the engine's bounds, V(RXI) missed its own equation by 0.6 mV, and in 500 random jobs inside the bounds about 30 % were still moving on a ninth pass. The array solver, which solves the equation itself, found it.
     - minor
     - The scalar solver finds V(RXI) by bracketed root search, and its other searches were tightened to 1 nV, so the two solvers agree within 1e-7 V and 1e-5 relative on the design's jobs.
     - ``test_large_load_settles_on_its_own_equation`` and ``test_design_point_matches_the_scalar_solver``.

   * - E10
     - The kit's PSP cards do not scale a finger's current with its width. At L = 1 um, one PMOS finger of 39.25 um carried less current than one of 10 um, and one NMOS finger of 40 um 5.6 times as much. At L = 0.13 um a 5.77 um NMOS finger carried 0.37 times a 10 um finger's current instead of 0.58. A mirror drawn as a ratio of widths is therefore wrong by up to a factor of several.
     - serious
     - Every ratio of the bias block is a count of equal fingers. At L = 1 um the output mirror's unit is a 2 um PMOS finger of a fifth of I_REF, I_0 is counted in 1 um NMOS fingers of I_REF / 10, and the sense mirror in 4 um PMOS fingers. The reference's NMOS pair and the sense stack's NMOS diode and copy are 10 um fingers, and the core's ratios use its own 10 um fingers at L = 0.13 um. The replica's sink, which must carry M/N of a CS unit, is the one device of its own width, found by ngspice bisection at the typical corner for the CS unit's current and V(RXI) there (``bias.sink_width``).
     - ``test_operating_point_against_ngspice`` (the replica and the stack against the engine) and the rail curve, whose stack-to-target ratio held within 3 % at every locked corner with the earlier bias cell of 1 um units.
   * - E11
     - The architecture's CS reference f I_rep - I_0 needs a copy of the replica's current, but the replica's drain is on VDD and its source feeds the RXI load copy, so no mirror can take its current without moving one of the voltages that make it a replica.
     - serious
     - A second replica, the sense stack (one 10 um finger of M_CD and of P_CG at VB_CD, with P_CG's well tied as in the core), runs into an NMOS diode of four 10 um fingers 1 um long. A copy of the same size feeds a PMOS diode of 12 fingers of 4 um (MP_SENSE), and a PMOS copy of a whole number of those fingers (MP_SHARE, 11 in the present sizes) gives N f / M. The sizing engine models the sense stack from the tables (``model.sense_curve``), including the copy's drain at the PMOS diode's V_SG. The P_CG finger is the core's unit, not P_CG's width over N, so that the tables model it as drawn; with W_CG / N the engine's sense current was 9 % under ngspice's.
     - ``test_operating_point_against_ngspice`` and the rows of the sparam bench with the real bias at every locked corner.
   * - E12
     - The beta multiplier with its PMOS mirror carried 21 % more than the engine's model of it, which held M2's drain at M1's gate. M2's drain sits at VDD - V_SG(M3) and M4's at M1's gate, and at L = 1 um the difference moves the current.
     - serious
     - The engine solves the reference with M3 and M4 (``model.reference_current``). The reference bench prints iref_error_pct against the engine's figure.
     - ``iref_error_pct`` of the reference bench (0.7 % on the schematic at every locked corner with the earlier mirror of 1 um fingers) and ``test_operating_point_against_ngspice``.
   * - E13
     - The simulated beta multiplier leaves its zero-current state by itself, because in weak inversion its loop gain there is K. Without its start-up device it still started within a few microseconds of a supply ramp on the schematic, so the startup row could not see a missing start-up device.
     - serious
     - The reference bench holds the mirror's gate at VDD and M1's gate at VSS through 1 kohm until VDD reaches 90 %, as leakage and coupling can in silicon, and then releases them. On the extracted view of the earlier bias cell (sign-off of 2026-12-21), the honest reference started in at most 2.7 us, and without its start-up device it needed up to 15.5 us at ff_cold and 12.7 us at ss_room.
     - The [[fault]] ``startup_removed`` and the startup row.
   * - E14
     - The engine took the stack current on a railed servo at VB_CD = VDD - 50 mV. On the earlier bias cell, the OTA's PMOS load pulled its output to within 0.1 mV of VDD when it railed, and the servo held the stack within 1 to 3 % of its target down to about 2 mV of headroom.
     - minor
     - ``python -m circulator rail`` sweeps VDD at every locked corner on the schematic and writes the stack's shortfall from the engine's target against the headroom (``design/qcirc_2g4_rail.toml``). The engine rails at the least headroom where the servo still holds and applies the measured shortfall where it holds. The curve is written again for each sizes file, and ``test_committed_rail_curve_is_the_sizes_own`` holds it within 0.2 % of the target.
     - The rail curve, and ``test_operating_point_against_ngspice`` at ss_room, where the servo rails.
   * - E15
     - Where the servo rails, its loop is open and a loop-gain run measures no phase margin.
     - minor
     - The servo bench's probe carries a DC offset that lifts the replica's gate until the OTA's output sits 50 mV under VDD, so the margin is measured with the loop regulating at the corner's devices. The offset is printed.
     - ``servo_offset_mv`` and ``servo_pm_deg`` of the servo bench.
   * - E16
     - The least-area sizes met is31 untrimmed with path B 3.4 dB under path A, so every corner's best trim code lay near code 55 of the 16 that the DAC has, and no trim range could cover the spread without taking M_CS out of saturation.
     - blocking
     - The engine holds the code of least \|S31\| inside codes 0 to 15 with 3 sigma of mismatch to spare at every corner (``engine.trim_window``), and the block was sized again (12,302 µm², best codes 7 to 11).
     - ``test_trim_window_*`` and ``test_trim_span_*``, and ``loop_code`` and ``sweep_code`` of the sparam bench at every corner.
   * - E17
     - An envelope detector reads the residual at RX up to 1.2 dB above its small-signal figure near the null, because the second harmonic is a third of the fundamental there.
     - serious
     - The detector multiplies v(RX) by a cosine and a sine at the tone and filters both, which reads the fundamental alone.
     - ``test_loop_against_the_sweep_at_tt`` and ``test_detector_reads_the_tone_against_a_hand_value``. The first still pairs one reading with each code, as the search that tried every code in turn gave them, and fails on the climb's readings (run on 2026-12-21).
   * - E18
     - A dac_bridge driving the extracted TRIM nets holds ngspice's time step under a picosecond, so one calibration transient would take hours.
     - serious
     - The search's outputs drive TRIM through VCVS buffers in the bench, and ``xtrtol=7`` keeps XSPICE from cutting the truncation tolerance.
     - The sparam bench's run time in the sign-off run.
   * - E19
     - The loop's reading near the null differs from the small-signal \|S31\| by up to 0.3 dB, which moves the apparent best code by 0.03 to 0.04 codes, so a sample whose best code falls near halfway between two codes can end one code off.
     - minor
     - The tone is set under the band centre by tan(π/N)/(π/N), 5.5 % at the bench's N = 8 steps a cycle, because ngspice's trapezoidal rule at a fixed step answers the circuit at that factor times the tone's frequency, and xtrtol is raised to 40 so that the truncation error does not cut the step. At 16 steps a cycle the uncorrected tone read 0.34 dB above the .ac figure on the schematic at tt (2026-12-21), and the corrected one reads within 0.02 dB at 8 to 16 steps. Each code is held for 48 tone cycles, and each compared pair is decided on readings that each follow the other code (C4). The trim rows count any miss that remains.
     - ``trim_code_error`` at every corner and over the 40 samples.

Revision for the sign-off budget
--------------------------------

The Calibration loop, Bias and Budgets sections of the architecture were revised to cut the cost of a sign-off run once the calibration transient had landed (R14). These findings keep the IDs of that revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - C1
     - One large mirror unit cannot also be the trim LSB. With 8 units in the diode at the nominal code, one LSB is 12.5 % of its current, one code restores IS31 with M_CS halved, and code 15 doubles the CS current and takes M_CS out of saturation.
     - serious
     - Large units are used only where no fine ratio is needed. The output mirror's unit is a fifth of I_REF in a 2 um finger (M3 and M4 five fingers, MP_SET 19, MP_LOAD and MP_FEED five, MP_TAIL one), and the trim bits are 1, 2, 4 and 8 such fingers, so the LSB is one unit (0.2 I_REF into the diode unit, 1.8 I_REF at M_CS). I_0 stays in 1 um NMOS fingers of I_REF / 10 (MN_FEED ten, MN_OFFSET thirteen), and the sense mirror is counted in twelfths (MP_SENSE 12 fingers of 4 um, MP_SHARE 11). The OTA, its output device and MC_DEC are drawn in few wide fingers. The two schematics hold 59 + 141 = 200 transistor fingers, against 358 before, of which 299 were in the bias cell. The outcome of the halved M_CS fault is given under R3.
     - The sizing engine's saturation check of M_CS and P_CG at codes 0 and 15 and its halved-M_CS prediction, both with the realised counts, and ``tests/test_bias.py``, in which the realised counts must give the sizes file's bias values back.
   * - C2
     - Cutting fingers alone cannot bring a sparam run down to 50 CPU-seconds. Of the 89 s transient, 44 s is not spent evaluating the bias cell's devices, and the rest of CI takes at least 28 CPU-minutes, which puts a budget of 80 CPU-minutes out of reach.
     - serious
     - The budget is counted as readings times period times the cost of a time point. One sparam run may take at most 70 CPU-seconds, and one block at most 100 CPU-minutes and 20 min on 8 cores. Three blocks join CI only after a measured run fits. The bias cell now holds 141 transistor fingers (C1), and the search holds each code for 48 tone cycles and takes 7 periods when it ends on code 8 and at most 27 for a monotonic DAC (Trim search, section Timing).
     - The budget table of a clean-clone run in the project's top-level guide (qcirc: quasi-circulator sizing tool).
   * - C3
     - A DAC that steps backward at its 7-to-8 carry gives \|S31\| two minima. With code 8 at position 6.7, between 7 and 9, the sweep picks 9, while a bisection or a climb that compares neighbours alone ends on 7.
     - medium
     - The search climbs from code 8 and then compares a best code of 6, 7, 8 or 9 with its partner two codes away (6 with 8, 7 with 9). A partner that wins starts a new climb, so the search ends on the sweep's code for such a DAC. The search is written in Python (``circulator/trimsearch.py``), as a d_state table generated from it for XSPICE, and in Verilog.
     - The C3 case of ``tests/test_trimsearch.py`` (readings 1.5, 0.5, 0.8, 0.2 and 1.2 at codes 6 to 10, which must end on 9) in XSPICE, Icarus and Python. In Python the search must also end on 9 from code 7, and on the sweep's code for every null of a DAC whose codes 8 to 15 step back by 0.3 to 1.9 codes.
   * - C4
     - A reading taken after a jump of J codes keeps J times the settling residue, and at a tie the residue favours the code read later for any period. A period set from the difference to resolve therefore has no finite answer. A null at 7.45 read after a jump from code 0 with a residue of 2 % ends on code 8.
     - serious
     - Each compared pair is decided on two readings, each taken right after the other code (the candidate after the best code, then the best code after the candidate). The residue moves both readings towards each other, and the sign of the settled difference holds while less than half of each jump remains. Each code is held for 48 tone cycles, and the first, the operating point's code, for half as long. A code step across the carry leaves 4.6 % of itself in the detector after 48 cycles at tt and 8.9 % at ss_hot on the schematic, and 7.8 % and 14.6 % on the extracted view (``make settling``, 2026-12-21); without the dump PMOS it left 24 % after 32 cycles at tt on the schematic. The part of the residue that does not mirror between the two readings is about the square of it. With 32 cycles the loop ended one code off at ss_hot on the schematic. While a trim bit is off, a PMOS with its gate on the bit's TRIM line (MP_DUMP<k>) sinks the bit's current to VSS. Its switch node then stays near VB_CS's voltage, and no charge is dumped into VB_CS when the bit turns on.
     - The C4 case of ``tests/test_trimsearch.py`` (null at 7.45, each reading keeping 2 % of its jump, which must end on 7) in XSPICE, Icarus and Python, and in Python every null from 0 to 15 in steps of 0.01 code with that residue. The trim path's step response is measured with ``make settling`` at tt and ss_hot on both views, and ``trim_code_error`` is judged at the four locked corners and over the 40 mismatch samples, all of which ended on the sweep's code in the sign-off run of 2026-12-21.
