Design review
=============

The architecture was reviewed once before design work. Each finding below keeps its ID from that review. The last column names the test or run that covers it, or the step of the build order that will add one.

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
     - Servo bias whose OTA output reaches 60 mV, a 1.2 V ± 5 % rail, and a headroom constraint in the sizing engine. Until the bias block lands, the benches hold the stack current with an ideal servo and print the VB_CG it needs (``vb_cg_v``). With the first-cut sizes it needs −0.09 V at ss_hot (schematic, 2.2 mA), so the sizing engine must widen the stack or lower its current.
     - ``vb_cg_v`` of the sparam bench at every corner. The schematic run at ss_hot with the real bias comes with the bias block.
   * - R2
     - A doubled reference mirror ratio need not break 6 mW.
     - serious
     - The fault is planted in the output mirror, and the sizing engine predicts the faulted power. An uncaught fault is listed.
     - The sizing engine's prediction (issue 4), and the [[fault]] entry that comes with the bias block.
   * - R3
     - A halved CS device may still pass IS31.
     - serious
     - The fault is planted in M_CS alone. The trim range comes from the computed spread, and the engine predicts the trimmed IS31.
     - The sizing engine's prediction (issue 4), and the [[fault]] entry that comes with the trim.
   * - R4
     - The calibration loop and the 16-code sweep can pick different codes.
     - serious
     - One measure for both (least small-signal \|S31\| at the band centre), a magnitude detector, and ties to the lower code.
     - ``trim_code_error`` of the sparam bench and the XSPICE and Icarus cases, which come with the calibration loop.
   * - R5
     - RL2 and RL3 fail at the rppd extremes, because the reference holds gm R_B and not gm.
     - serious
     - The sizing engine evaluates every corner with its own rppd, MIM and reference current.
     - ``rl2_db`` and ``rl3_db`` of the sparam bench at ss_hot and ff_cold, on the schematic and the extracted view. The feasibility point missed RL2 at ff_cold (5.94 dB) and RL3 at tt (5.90 dB) on the extracted view, so the first cut moved R_L and the bias currents. It meets both with 0.26 dB to spare.
   * - R6
     - A 1:1 CS mirror draws I_CS again from the bias budget.
     - serious
     - A 1:M mirror. M_CS is drawn as eight units of one finger, and the bench feeds I_CS/8 into one such unit.
     - The power bench at every corner. The common-centroid pair comes with the bias block.
   * - R7
     - The .sp after the calibration transient sees the reset code.
     - serious
     - TRIM is read at the end of the transient and driven from parameter sources in every .sp.
     - A case that forces the loop to code 11, which comes with the calibration loop.
   * - R8
     - A plain .noise bench counts the RX termination, so NF reads 10.8 dB even for a noiseless core.
     - serious
     - A noiseless RX termination, with NF taken from the ANT source's share at 290 K.
     - The noise bench and its 6 dB pad case, which come with the benches step.
   * - R9
     - The NF and P1dB stretch rows are out of reach (about 10.6 dB and −10 dBm).
     - minor
     - The rows stay as stretch goals, and the hand figures go in the datasheet as expected values.
     - The noise and p1db benches at tt, which come with the benches step.
