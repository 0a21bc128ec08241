# qcirc: quasi-circulator sizing tool

`circulator` is a Python sizing tool and the block that it sizes: `qcirc_2g4`, an inductorless current-reuse active quasi-circulator for a 2.4 GHz shared-antenna radio on IHP SG13G2. The core follows Fig. 1(b) and Section II of "A 30 GHz Active Quasi-Circulator With Current-Reuse Technique in 0.18 μm CMOS Technology". A common-drain device (M_CD) carries TX to ANT, a common-gate PMOS (P_CG) that reuses its current carries ANT to RX, and a common-source device (M_CS) cancels the TX leak at RX. There are no spirals, so every port is matched resistively or by 1/gm.

The tool writes the schematic from a sizes file, draws the layout with the PDK's PCells and hands both to `signoff`, which runs DRC, LVS, extraction and the benches over the locked corners and mismatch.

## Commands

You need two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and the 2.4 GHz block (Python environment, netlist, layout, guard-ring check, well check) and runs `signoff run signoff/qcirc_2g4.toml` |
| `make test` | the same build, the tests, and the same sign-off run |

Both set up everything they use: the first run creates a virtual environment in `build/venv` and installs numpy, scipy, scikit-rf and pytest from PyPI, all of which are served, so no package was replaced.

## What the machine must have

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners |
| ngspice 45 with the IHP OSDI models | benches and tests |
| KLayout's Python module in `$PYTHON_EXE` | the layout generator, the guard-ring check and the well measurement |
| Magic and Netgen | used by `signoff` for LVS and extraction |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks |

`signoff` judges and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Steps

Each step reads files and writes files, so make rebuilds only what changed.

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `python -m circulator tables` | `build/tables/CORNER.npz` for each locked corner and crossing |
| headroom | `python -m circulator headroom` | `build/tables/headroom.md`, the stack current from the tables against the architecture's table |
| netlist | `python -m circulator netlist` | `cells/qcirc_2g4.spice` and the bench bias stand-in `benches/qcirc_2g4_bias.inc` |
| layout | `$PYTHON_EXE -m circulator layout` | `build/gds/qcirc_2g4.gds` |
| guard-ring check | `make ringcheck` | a pass or a list of gates outside a closed tap loop |
| well check | `make well` | `build/well/added/report.md`, the sparam figures with P_CG's well capacitance added |
| S-parameters | `python -m circulator sparams FOLDER` | the figures of the sparam bench from its three .ac runs |
| sizing | `make size` (`python -m circulator size`) | `design/qcirc_2g4.toml` with the predicted figures, and `build/size/report.md` |
| wiring capacitance | `python -m circulator parasitics NETLIST` | the wiring capacitance by net of an extracted cell, in the form of the specification's `[parasitics]` table |
| brute force | `python -m circulator grid [--cap-shares ...] [--finger-steps=...] [--out FILE]` | the least area of a grid around the sizes that meets every constraint of the engine's model; exits 1 when no grid point does |
| benchmark | `make benchmark` (`python -m circulator benchmark`) | `build/benchmark/report.md`: the engine against two grids and an ngspice loop, timed; CI does not run it |
| scaling | `make scaling` (`python -m circulator scaling`) | `build/benchmark/scaling.md`: the engine's time with 1 to 8 corners and 3 or 6 variables; CI does not run it |

The bias block with its trim and calibration loop and the hand-over views are not built yet.

## gm/ID tables

`python -m circulator tables` runs ngspice DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` at eight corners: the four locked corners and the study's crossings ss at −40 °C (`ss_cold`), ff at 85 °C (`ff_hot`), and sf and fs at 27 °C. Each run uses the kit's `.spiceinit` with `PDK=ihp-sg13g2`, one thread, its own folder under `build/tables/runs`, and the corner's sections of cornerMOSlv, cornerRES and cornerCAP. The crossings take the typical passive sections, which do not enter a MOS sweep. One sweep covers one device type and length, so the 160 sweeps spread over one worker per core.

| Axis | Grid |
|---|---|
| L | 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7 and 1.0 µm |
| VSB | −0.6 V to 0.8 V in 0.1 V steps (negative is forward body bias) |
| VDS | 25 mV to 1.3 V in 25 mV steps |
| VGS | 0 V to 1.3 V in 25 mV steps |

PMOS voltages are stored as magnitudes (VSG, VSD, VBS). Every device is 20 µm wide in two 10 µm fingers, and the table stores per µm of width: ID, gm, gmb, g_ds, cgg, cgs, cgd, cdb, csb and the threshold voltage. The capacitances are the sums that load each node, because PSP reports the intrinsic terms apart from the overlap (`cgsol`, `cgdol`) and junction (`cjd`, `cjs`) terms. The fT of the lookup, gm / (2π cgg), therefore equals PSP's own `fug`.

The lookup (`circulator.tables.load(corner).point(device, l_um, vds, vsb, vgs=... or gm_id=...)`) returns the current density, gm/ID, gm/g_ds, fT and the capacitances per width. It interpolates a cubic B-spline along the bias axes within each length and a not-a-knot cubic spline in 1/L across lengths. Currents and conductances are interpolated as asinh(x / scale), which is logarithmic above the leakage floor. A point outside the grid, including a gm/ID that the curve does not reach, is an error.

The current per width of the kit's models depends on the finger width. At VGS = VDS = 0.61 V and VSB = 0.05 V at tt, an NMOS carries 32.6 µA/µm with 10 µm fingers and 27.6 µA/µm with 5 µm fingers, and a PMOS 13.8 µA/µm with 10 µm fingers and 7.0 µA/µm with 20 µm fingers (`test_table_holds_ten_micron_fingers_and_refuses_others`). The tables therefore hold only 10 µm fingers, the finger of M_CD and P_CG, and `Table.check_finger` refuses any other. The sizing engine draws every device in 10 µm fingers.

### Accuracy

`tests/test_tables.py` compares the tables with fresh ngspice operating points halfway between the grid lines of VGS, VDS and VSB, for both devices at tt and ss_hot, at three grid lengths (0.13, 0.3 and 1 µm) and two lengths between them (0.165 and 0.45 µm), six bias points each. The tolerance is 1 % on ID, gm and cgg and 2 % on g_ds. A 1 % error in ID or gm moves T21, T32 or S31 by under 0.09 dB, and g_ds enters the port conductances at about a tenth of gm, so 2 % there is 0.2 % of G_X. The worst errors in the run of 2026-12-20 were:

| Device | ID | gm | g_ds | cgg |
|---|---|---|---|---|
| sg13_lv_nmos, tt / ss_hot | 0.14 / 0.13 % | 0.16 / 0.15 % | 0.18 / 0.17 % | 0.15 / 0.16 % |
| sg13_lv_pmos, tt / ss_hot | 0.05 / 0.07 % | 0.15 / 0.15 % | 0.66 / 0.66 % | 0.12 / 0.12 % |

The table's gm at one point is 0.47 % above a central difference of ID (±2 mV), and its fT equals PSP's `fug` to 0.01 % for both devices.

### Generation time

The tables are built from source in every CI run and are not committed, because each corner's file holds 33 MB. The sweeps took 273 s with two workers (4 min 35 s in all) and 92 s with eight on 2026-12-20. The tt and fs tables of the two runs were compared array by array and are identical.

### Headroom

`python -m circulator headroom` solves the stack for the current that M_CD (gate and drain at VDD, body at VSS) and P_CG (well at X, drain at 0.3 V, equal widths, L = 0.13 µm) carry for a given VB_CG, and compares it with the Headroom table of the architecture. The tables are per width, so 400 and 800 µm carry two and four times the 200 µm figure. From the run of 2026-12-20:

| Corner | VDD | Tables, VB_CG 0 / 0.1 V (mA) | Architecture (mA) | Difference | ngspice, 5 µm fingers (mA) |
|---|---|---|---|---|---|
| tt, 27 °C | 1.20 V | 2.61 / 1.49 | 2.4 / 1.4 | +9 / +6 % | 2.39 / 1.34 |
| ss, 85 °C | 1.14 V | 1.30 / 0.65 | 1.2 / 0.6 | +9 / +9 % | 1.17 / 0.57 |
| ss, 27 °C | 1.14 V | 0.82 / 0.33 | 0.7 / 0.3 | +17 / +11 % | 0.72 / 0.28 |
| ss, −40 °C | 1.14 V | 0.43 / 0.11 | 0.4 / 0.1 | +7 / +14 % | 0.35 / 0.09 |
| ss, 85 °C | 1.08 V | 0.88 / 0.40 | 0.8 / none | +10 % | not run |

The tables give 6 % to 22 % more current than the architecture's table, and 14 of its 27 figures differ by more than 10 %. The direct ngspice stack with 10 µm fingers agrees with the tables to 0.01 mA and 1 mV at tt and ss_room (`test_headroom_against_the_stack_in_ngspice`). The same stack with 5 µm fingers (`test_stack_with_five_micron_fingers_carries_less`) comes within the rounding (0.05 mA) of seven of the eight figures it was run for, all but 1.34 mA against 1.4 mA at tt with VB_CG = 0.1 V, so that table was most likely taken with 5 µm fingers. The headroom is then a little better than the architecture states, by the finger width alone.

## Sizing engine

`python -m circulator size` (or `make size`) sizes the block for the least summed gate and MIM area that meets every binding row at the four locked corners, and writes `design/qcirc_2g4.toml` with the predicted figures. It takes about 20 minutes on 8 cores, so neither `make` nor CI runs it. The sizes file is committed with the line that names its generator, and `tests/test_engine.py` checks that the engine still predicts the committed figures.

The specification is `specs/qcirc_2g4.toml`. It reads the corners, the band and the limits from the locked file and adds only the engine's margins, the bounds of its variables and the wiring capacitance of the drawn cell.

| Variable | Meaning |
|---|---|
| fingers_cd, fingers_cg, fingers_cs | 10 µm fingers of M_CD, P_CG and M_CS (the tables hold only 10 µm fingers) |
| r_t, r_l | R_T and R_L at the typical sheet |
| c_ant, c_rx, c_txd, c_txs | coupling caps; C_ANT and C_RX are drawn as two pieces each |
| stack_ma | stack target at tt, N times I_REF of the reference |
| cs_share, cs_offset | the CS reference f I_stack − I_0, with I_0 in units of I_REF |

The model solves the operating point of the stack from the gm/ID tables at each corner: the beta-multiplier reference (M1 one finger and M2 four fingers, 1 µm long, R_B of rppd) gives I_REF at the corner's sheet resistance and temperature, the servo holds N I_REF or rails with M_CD's gate at VDD − 50 mV, P_CG's gate is at VSS, and the CS reference follows the stack. The small-signal model is a nodal solve with gm, gmb, g_ds and the capacitances of every device from the tables, the resistors and MIM caps at the corner's kit values (`circulator/passives.py`, fitted to ngspice runs of the kit's rppd and cap_cmim), P_CG's well from the kit's junction data, and the wiring capacitance of the drawn cell. The 3-port Y-matrix is converted to S-parameters with scikit-rf.

Each binding row must hold at every locked corner with the margin of the specification, M_CS and P_CG must stay 50 mV into saturation at the nominal trim code and at codes 0 and 15, the forward bias of P_CG's well is bounded, and the cell must fit the floorplan under the area limit. scipy's SLSQP minimises the area for each well tie; where its last iterate misses, the engine halves the segment from the least-area point that met every constraint towards that iterate 12 times and keeps the least area that holds. The finger counts are then rounded to the neighbour with the most slack, a Nelder-Mead pass restores any slack that rounding lost, SLSQP runs again over the four coupling caps alone (with the fingers whole it converges where it did not over all twelve variables), and each cap is finally shrunk in turn, by 12 halvings of its interval, as far as every constraint holds, and put on the 1 fF grid. The last three steps came from the brute-force grid of the benchmark, which found smaller points than the engine twice (below). The trim LSB is then set so that the 16 codes cover the best CS current of every locked corner and 3 sigma of the CS mirror's mismatch.

### Results

The last run of 2026-12-21 (`python -m circulator size --start design/qcirc_2g4.toml`, about 10 minutes on 8 cores) reached 15,395 µm² of gate and MIM area in a cell of 191.9 µm square. It started from the sizes of the previous run of that day; the runs of that day followed the specification's new wiring capacitance (the cell with X's Metal5 plane and P_CG's gate on VSS), the segment search, the caps-only SLSQP and the cap polish, and the last one checks and predicts the point as the sizes file rounds it. Only P_CG's well on RXI is sized, because the tie at X met no point in any run of 2026-12-20 (doc/design_review.rst, E1). The trim range that covers every corner's best current and 3 sigma of mismatch would take M_CS or P_CG out of saturation at code 0 or 15, so the engine kept the untrimmed LSB (1.55 I_REF, 0 % of the way to that spread), and ss_room wants code 19.8 against the 15 that the DAC has. The full report is `build/size/report.md`.

| Corner | Path A | Path B | Apart | S31 | Best code, is31 | M_CS halved, best code, is31 | Power, output mirror doubled |
|---|---|---|---|---|---|---|---|
| tt | −8.21 dB | −9.21 dB | 185.1° | −25.4 dB | 14, 29.2 dB | 15, 16.7 dB | 3.82 mW |
| ss_hot | −9.10 dB | −10.55 dB | 187.3° | −23.4 dB | 13, 27.1 dB | 15, 17.3 dB | no operating point |
| ss_room | −10.88 dB | −15.63 dB | 189.1° | −18.0 dB | 15, 24.3 dB | 15, 16.7 dB | no operating point |
| ff_cold | −8.68 dB | −10.41 dB | 184.9° | −22.8 dB | 15, 28.4 dB | 15, 16.2 dB | 4.61 mW |

Path A is S31 with M_CS's transconductance cut, and path B is what M_CS adds, at 2.4 GHz. With M_CS halved the best code still gives 16.2 to 17.3 dB, so the fault "CS width halved" would not fail the is31 row when it is built; the prediction at tt agreed with ngspice to 0.04 dB on the sizes of 2026-12-20 (`test_halved_m_cs_prediction_against_ngspice`, 17.67 dB predicted and 17.71 dB in ngspice). Before 2026-12-21 the engine kept M_CS's full width in its small-signal model under this fault and predicted over 25 dB (doc/design_review.rst, E5). With the output mirror doubled, the CS reference goes negative at ss_hot and ss_room, because I_0 doubles while the railed stack cannot follow, and the model finds no operating point there.

At the crossings (predicted, without margin) ss at −40 °C misses t21 (−8.79 dB) and rl3 (5.40 dB) with the stack railed at 0.78 mA, ff at 85 °C misses rl2 (5.86 dB), and tt with bcs resistors misses rl2 (5.71 dB). sf, fs, ss at 85 °C with bcs passives, ff at −40 °C with wcs passives and tt with wcs resistors meet every row.

The engine's model is compared with ngspice on the written netlist in `tests/test_engine.py`, at tt, where the servo regulates, and at ss_room, where it rails: the stack current within 1 %, V(X) and V(RXI) within 10 mV, the transconductances within 3 %, the transmission and return-loss entries of S within 0.5 dB and the isolation entries within 0.02 of the incident wave, and the port impedances within 10 %. The impedance test compares the model without the wiring capacitance against the schematic; until 2026-12-21 it compared the model with the wiring against the schematic and missed by 15 % at TX.

## The engine against brute force and an ngspice loop

`make benchmark` (`python -m circulator benchmark`) measures the engine on this block; it is a benchmark, and CI does not run it. The last run of 2026-12-21 on 8 cores took about 9 minutes and wrote `build/benchmark/report.md`; the figures below are from it, on the sizes of `design/qcirc_2g4.toml` (15,395 µm²).

**Brute force.** `python -m circulator grid` judges every point of a grid over the coupling caps and the finger counts of M_CD and P_CG, with the other variables at the engine's values, by the engine's own model at the four locked corners and with the specification's margins, and keeps the least area that meets every constraint. Each finger pair's operating points are shared by its cap combinations. The bypass cap is not a variable: the floorplan fixes it at 10 pF, and the engine's area leaves it out.

| Grid | Points | Meet every constraint | Least area | Time |
|---|---|---|---|---|
| each cap 0.7 to 1.2 times the engine's in steps of 0.1, fingers −6 to +4 in steps of 2 | 38,880 | 9 | 15,395 µm², the engine's point | 56 s |
| each cap 0.94 to 1.04 times in steps of 0.02, fingers −3 to +2 | 46,656 | 35 | 15,395 µm², the engine's point | 69 s |

Values clipped to a bound merge, so an axis may hold fewer than six. No grid point of less area than the engine's meets every constraint. The engine's point in ngspice, with both benches on the written netlist with the specification's wiring caps and P_CG's well at each corner (the power bench at the corner's own supply), meets every row:

| Corner | t21 | t32 | is31 | rl1 | rl2 | rl3 | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | −7.21 | −7.43 | 26.87 | 7.14 | 6.28 | 7.95 | 2.56 |
| ss_hot | −7.07 | −7.58 | 24.69 | 6.57 | 7.10 | 7.02 | 2.18 |
| ss_room | −7.70 | −7.63 | 18.26 | 7.18 | 8.11 | 6.40 | 1.52 |
| ff_cold | −7.73 | −7.24 | 23.42 | 7.77 | 6.33 | 8.11 | 2.31 |

The grid beat the engine twice on the way, and both cases are kept in `tests/cases/` with a test that the engine's sizes need no more area: around the engine's sizes of 16,490 µm² the fine grid found 16,428 µm² with C_TXD 2 % smaller (`grid_least.toml`), which led to the cap polish; around the polished 15,728 µm² it found 15,638 µm² by trading C_ANT against C_RX (`grid_least_polished.toml`), which led to the segment search and the caps-only SLSQP (doc/design_review.rst, E6).

**ngspice loop.** `circulator/loop.py` runs SLSQP over the same six variables (the finger counts continuous, the netlist's fingers rounded) with both benches at the four locked corners for every evaluation, on netlists with the specification's wiring caps and P_CG's well, one ngspice run a core at most and one thread a run. It judges the rows and the power with the specification's margins; the saturation and forward-bias constraints of the engine come from its model and have no bench yet. The engine and the loop start from the same point (the engine's, with C_ANT, C_TXD and C_TXS 20 % larger: 17,045 µm², which meets every constraint of the model), with the same SLSQP options and at most 30 iterations:

| Optimiser | Area | Wall time | Evaluations | Wall time against the engine's |
|---|---|---|---|---|
| engine, on its model | 14,908 µm² | 144 s | 475 | 1 |
| ngspice loop, stopped at the first step that meets every row at no more than the engine's area | 14,680 µm² | 6 s | 9 | 0.04 |
| ngspice loop, to SLSQP's end | 13,426 µm² | 251 s | 380 | 1.74 |

| Point | Corner | t21 | t32 | is31 | rl1 | rl2 | rl3 | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| engine, six variables | tt | −7.22 | −7.42 | 27.44 | 7.13 | 6.16 | 7.89 | 2.56 |
| | ss_hot | −7.09 | −7.57 | 25.03 | 6.57 | 6.98 | 6.97 | 2.18 |
| | ss_room | −7.71 | −7.62 | 18.27 | 7.17 | 7.93 | 6.36 | 1.52 |
| | ff_cold | −7.73 | −7.24 | 23.70 | 7.76 | 6.18 | 8.05 | 2.31 |
| loop, to its end | tt | −7.36 | −7.49 | 26.57 | 7.18 | 6.10 | 7.98 | 2.56 |
| | ss_hot | −7.24 | −7.63 | 24.14 | 6.60 | 7.01 | 6.98 | 2.13 |
| | ss_room | −7.90 | −7.70 | 18.00 | 7.22 | 7.91 | 6.35 | 1.49 |
| | ff_cold | −7.90 | −7.32 | 22.98 | 7.83 | 6.10 | 8.14 | 2.31 |

The engine does not earn its keep on this block yet. The loop reached the engine's six-variable area in 9 evaluations, because ngspice gives 0.1 to 0.3 dB more on most rows than the engine's model at the same point, and its own end, 13,426 µm², is 13 % below the engine's sizes. The loop's end of an earlier run (13,517 µm², around the sizes of 15,472 µm²) was drawn with its fingers rounded and extracted in a scratch copy, and it met every binding row on the extracted view (signoff run of 2026-12-21: t21 −7.80 dB and t32 −7.68 dB at ss_room, rl1 6.36 dB at ss_hot). The engine's model has S21 0.16 to 0.18 dB under ngspice on the bare schematic (`test_s_parameters_against_ngspice`), and it puts that point's t21 0.18 dB under its margin. The likely cause is the model's two-terminal capacitances: an ngspice .ac of one 20 µm M_CD at its tt operating point (`test_source_follower_capacitances_against_ngspice`, listed as `tests:device_transcapacitance`) gives its source 13.0 fF of charge per volt on the gate and 20.0 fF on itself, where the model stamps 14.9 and 21.8 fF (doc/design_review.rst, E7); the tables do not hold the derivatives that the full matrix needs yet. One evaluation of the model costs about 0.65 s of CPU for the four corners and six variables (scaling table below) against about 5 s for the eight ngspice runs (251 s on 8 cores for 380 evaluations), so the engine's lead is about eight times an evaluation, and SLSQP needs about as many evaluations on either. This stays open as `tests:loop_beats_engine`, with that earlier loop end, C_ANT 2 % larger so that every row keeps its margin with whole fingers, in `tests/cases/loop_least.toml` (13,596 µm²).

**Scaling.** `make scaling` (`python -m circulator scaling`) times 5 SLSQP iterations of the engine from the common start, with each evaluation running its corners in parallel, one process a corner (last run of 2026-12-21 on 8 cores, `build/benchmark/scaling.md`). The 8-corner set adds the crossings ss_cold, ff_hot, sf and fs.

| Corners | Variables | Evaluations | Wall time (s) | CPU time (s) | CPU seconds an evaluation |
|---|---|---|---|---|---|
| 1 | 3 | 36 | 0.6 | 1.3 | 0.037 |
| 1 | 6 | 55 | 5.6 | 6.3 | 0.115 |
| 2 | 3 | 36 | 1.2 | 2.5 | 0.069 |
| 2 | 6 | 55 | 11.1 | 17.2 | 0.313 |
| 4 | 3 | 55 | 2.4 | 5.6 | 0.102 |
| 4 | 6 | 55 | 14.5 | 35.8 | 0.650 |
| 8 | 3 | 8 | 2.4 | 9.1 | 1.140 |
| 8 | 6 | 23 | 7.3 | 29.8 | 1.296 |

With six variables the CPU cost of an evaluation grows about linearly with the corners (doubling them multiplies it by 2.0 to 2.7), and the wall time grows less, because the corners run in parallel on the 8 cores. With three variables, all caps, the operating points are cached after the first evaluation, so an evaluation costs a sixth of one with six. With eight corners the start misses the crossings' rows (at the engine's sizes ss_cold misses t21 and rl3), so SLSQP stops after fewer evaluations, each dominated by the operating points of new corners. SLSQP's finite-difference gradient takes one evaluation a variable, so the evaluations an iteration grow with the variables.

## Block

| Port | Direction | Function |
|---|---|---|
| TX | in | transmitter, 50 Ω, AC-coupled |
| ANT | inout | antenna, 50 Ω, AC-coupled |
| RX | out | receiver, 50 Ω, AC-coupled |
| VDD | supply | 1.2 V ± 5 % from a regulated rail |
| VSS | supply | ground and substrate |
| VB_CD, VB_CS | in | gate biases of M_CD and M_CS, driven from the benches until the bias block lands |

P_CG's gate is tied to VSS inside the cell, on a Metal4 strap to M_CS's VSS stack.

## Benches

The benches in `benches/` are plain ngspice decks that `signoff` runs at every locked corner. Until the bias block exists, the benches bias the cell from `benches/qcirc_2g4_bias.inc`, which is generated from the sizes file and follows the sizing engine's model:

| Part | Stand-in |
|---|---|
| reference | a beta multiplier of kit devices (M1 one 10 µm finger, M2 four, 1 µm long, R_B of rppd) with an ideal 1:1 mirror and a start-up that injects current only below 0.2 V |
| VB_CD | a DC source that starts at the rail, VDD − 50 mV; where the stack carries more than N times I_REF there, the bench's servo search moves it to where the stack carries N I_REF |
| VB_CS | one M_CS unit as a diode, fed with (f I_stack − I_0 + code LSB) / M, where I_0 and the LSB are multiples of I_REF |

The servo search is in the `.control` block of both benches, between the lines `* servo search:` and `* end of the servo search`. The stack current rises with VB_CD, so the search runs one operating point at the rail and, if the stack carries more than its target there, halves the interval from 0 V to the rail 20 times, which holds VB_CD to about 1 µV. Each step is a plain operating point with VB_CD fixed, so there is no loop for ngspice's Newton solver to find, and a bench never falls back to ngspice's transient stepping (in `signoff run` of 2026-12-21, none of the 4 corner runs and 40 mismatch samples did). An earlier stand-in with an ideal integrating servo found no operating point at ss_room in some runs, and its 1 F integrator left the fallback's answer unsettled. The bench prints `vb_cd_v`, `vx_v`, `vrxi_v` and `istack_ma`, so you can see where the servo rails. The trim code is the sizes file's nominal code until the calibration loop lands.

The sparam bench drives each port in turn from a 1 V source behind 50 Ω, and `python -m circulator sparams` computes the S-matrix as S_ij = 2 V_i − δ_ij. Each figure is the worst point of the band from `fstart` to `fstop` in 10 MHz steps. The tests compare this matrix with ngspice's own `.sp` and with scikit-rf's conversion of the Y-matrix of the same cell.

## Extraction and the well of P_CG

The cell is extracted with wire resistance (`parasitics = "rc"`), because the gate feeds and the X and RXI straps are tens of micrometres long. Magic's IHP extraction rules give n-wells no capacitance to the substrate, so the well of P_CG, which sits on RXI, is missing from the extracted netlist. `make well` stands in for it, and CI runs it:

1. `$PYTHON_EXE -m circulator well-area` measures the merged NWell of the GDS. The step accepts exactly one well, because P_CG's is the only one drawn so far.
2. `signoff sim ... sparam --samples 0` runs the sparam bench on the extracted netlist at every locked corner.
3. `python -m circulator well` computes the well's capacitance at each corner's voltage on the well's net (`vx_v` or `vrxi_v` of the bench) and temperature, adds it between the PMOS bulk net and VSS in a copy of each run's netlist, runs ngspice again and judges the binding sparam rows. It fails on a missed row that is not in `signoff/pending`.

The capacitance comes from the kit's n-well junction data in `diodes.lib`, the area, sidewall and corner terms of the isolation box's n-well (`ddnwpsub` at xd = 0), with SPICE's temperature update. The kit has no plain n-well diode with area and perimeter terms. The ESD cells' substrate diode gives about 0.4 times as much for the same well, so the figure errs high. `tests/test_well.py` compares the formula with a hand value and with an ngspice .ac of the kit's diode.

| Corner | V(RXI) | Temperature | Well capacitance |
|---|---|---|---|
| tt | 0.264 V | 27 °C | 50.6 fF |
| ss_hot | 0.273 V | 85 °C | 52.4 fF |
| ss_room | 0.200 V | 27 °C | 52.0 fF |
| ff_cold | 0.211 V | −40 °C | 46.3 fF |

The well is 290.2 µm² with a perimeter of 68.8 µm (`make well` on 2026-12-21).

### Wire resistance

Shorting the extracted resistors net by net in copies of the ss_room run of 2026-12-21 (on the sizes of 2026-12-20, before the fixes below) showed where the wire resistance went: X's resistors cost 0.23 dB of t32 (2.1 Ω from M_CD's and P_CG's sources to C_ANT, most of it in a 2.2 µm Metal5 run), and the 50 Ω VB_CG track cost 0.4 dB, because P_CG's common gate had no AC ground closer than the bench. Adding 10 to 20 fF to X cost at most 0.01 dB. The generator now drops vias from the length of M_CD's source bar to a Metal5 plane as wide as M_CD that runs on to C_ANT, and ties P_CG's gate to VSS inside the cell on a Metal4 strap to M_CS's VSS stack; the VB_CG port is gone. On the same sizes the extracted t32 at ss_room rose from −8.19 dB to −7.65 dB.

## Status

The figures below are on the sizes that `python -m circulator size` wrote last on 2026-12-21 (`design/qcirc_2g4.toml`: M_CD 27, P_CG 28 and M_CS 15 fingers of 10 µm, P_CG's well on RXI, R_T 115.1 Ω, R_L 185.2 Ω, C_ANT 7.95 pF, C_RX 10.62 pF, C_TXD 3.85 pF, C_TXS 0.58 pF, a 2.05 mA stack target). Each cell gives the engine's prediction (with the wiring capacitance and P_CG's well) and the figure of `signoff run signoff/qcirc_2g4.toml` on the extracted view, run on 2026-12-21; `make well` adds P_CG's well to the extracted runs, and its figure follows in brackets where it changes the row by more than 0.02 dB.

| Figure | Limit | tt | ss_hot | ss_room | ff_cold |
|---|---|---|---|---|---|
| t21_db | ≥ −8 | −7.38 / −7.12 | −7.26 / −7.06 | −7.89 / −7.67 | −7.90 / −7.61 |
| t32_db | ≥ −8 | −7.51 / −7.46 (−7.53) | −7.67 / −7.60 (−7.67) | −7.70 / −7.63 (−7.70) | −7.32 / −7.27 (−7.33) |
| is31_db, untrimmed | ≥ 15 | 25.2 / 24.8 (24.8) | 23.2 / 22.6 (22.7) | 18.0 / 17.5 (17.6) | 22.7 / 22.2 (22.3) |
| rl1_db | ≥ 6 | 6.98 / 6.88 | 6.43 / 6.34 | 7.04 / 6.91 | 7.60 / 7.49 |
| rl2_db | ≥ 6 | 6.22 / 6.57 | 7.00 / 7.50 | 7.89 / 8.54 | 6.26 / 6.62 |
| rl3_db | ≥ 6 | 7.69 / 8.34 (8.01) | 6.77 / 7.29 (7.01) | 6.15 / 6.63 (6.39) | 7.86 / 8.49 (8.18) |
| stack current (mA) | | 2.05 / 2.05 | 1.85 railed / 1.81 | 1.29 railed / 1.27 | 1.77 / 1.77 |
| power_mw | ≤ 6 | 2.56 / 2.56 | 2.18 / 2.82 | 1.52 / 2.29 | 2.31 / 2.20 |

The power bench runs every corner at the bench's VDD of 1.2 V, while the engine predicts at the corner's own supply. Every binding row holds at the four locked corners on the extracted view, with and without the well; the least margins are t32 0.30 dB at ss_room and rl3 0.39 dB there with the well, and rl1 0.34 dB at ss_hot. The cell is 191.9 µm square (36,839 µm², limit 40,000 µm²) and passes DRC, LVS and extraction, and the three layout faults are each caught by LVS, DRC and the guard-ring check. The wiring capacitance of this cell, measured again with `python -m circulator parasitics`, is within 9 % of the specification's to AC ground on every net; of the couplings, ANT to X is 20 % lower, GCS to TX 18 % lower and RX to RXI 16 % higher, all under 3 fF apart. The specification's figures came from the cell drawn from the sizes before the last three engine runs.

Under the railed bias at ss_room the stack carries 1.29 mA of its 2.06 mA target (`test_railed_bias[ss_room]`, schematic). With VB_CD pinned at VDD − 50 mV at tt, where the servo normally regulates, the stack runs at 3.38 mA and rl2 falls to 4.73 dB (`tests:tt_pinned_bias`).

The rows and faults that are still open are listed in `signoff/pending`. Some open items cannot stand there, because `signoff` refuses a pending row under which nothing fails:

- The is31 row is met at every corner without trim, so it is not listed, although the calibration loop that the row names does not exist yet.
- The p1db, nf, iref and yield stretch rows have no bench yet and are reported as not measured. is23 misses its stretch limit (19.06 dB against 20 dB at ss_hot, 2026-12-21).
- The faults "CS width halved" and "reference mirror ratio doubled" are not built, because the trim and the reference they need do not exist yet. The engine's predictions for them are in `build/size/report.md`.
- `signoff sim` exits 1 whenever a row misses or is not measured, so `make schematic` stops after its first bench while the trim rows are open, and CI does not run it yet.
- The schematic view has no n-well capacitance either, because the kit's MOS model has none for the well to the substrate.
