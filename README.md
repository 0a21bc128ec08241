# qcirc: quasi-circulator sizing tool

`circulator` is a Python sizing tool and the block that it sizes: `qcirc_2g4`, an inductorless current-reuse active quasi-circulator for a 2.4 GHz shared-antenna radio on IHP SG13G2. The core follows Fig. 1(b) and Section II of "A 30 GHz Active Quasi-Circulator With Current-Reuse Technique in 0.18 μm CMOS Technology". A common-drain device (M_CD) carries TX to ANT, a common-gate PMOS (P_CG) that reuses its current carries ANT to RX, and a common-source device (M_CS) cancels the TX leak at RX. There are no spirals, so every port is matched resistively or by 1/gm.

The tool writes the schematic from a sizes file, draws the layout with the PDK's PCells and hands both to `signoff`, which runs DRC, LVS, extraction and the benches over the locked corners and mismatch.

## Commands

You need two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and the 2.4 GHz block (Python environment, netlist, layout, guard-ring check), runs `signoff run signoff/qcirc_2g4.toml`, and then the well check on the sign-off's own sparam runs |
| `make test` | the same build, the sign-off run and the tests side by side, and then the same well check |

Both set up everything they use: the first run creates a virtual environment in `build/venv` and installs numpy, scipy, scikit-rf and pytest from PyPI, all of which are served, so no package was replaced.

## What the machine must have

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners |
| ngspice 45 with the IHP OSDI models | benches and tests |
| KLayout's Python module in `$PYTHON_EXE` | the layout generator, the guard-ring check and the well measurement |
| Magic and Netgen | used by `signoff` for LVS and extraction |
| Icarus Verilog (`iverilog`, `vvp`) and Yosys | the trim search's RTL testbench and a synthesis check (`make rtl`); `.ci/run` installs Debian's `iverilog` where it is missing |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks |

`signoff` judges and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Steps

Each step reads files and writes files, so make rebuilds only what changed.

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `python -m circulator tables` | `build/tables/CORNER.npz` for each locked corner and crossing |
| headroom | `python -m circulator headroom` | `build/tables/headroom.md`, the stack current from the tables against the architecture's table |
| netlist | `python -m circulator netlist` | `cells/qcirc_2g4.spice`, the bias cell `cells/qcirc_2g4_bias.spice` and the servo bench's load `benches/servo_load.inc` |
| layout | `$PYTHON_EXE -m circulator layout` | `build/gds/qcirc_2g4.gds` and `build/gds/qcirc_2g4_bias.gds` |
| servo curve | `python -m circulator rail` | `design/qcirc_2g4_rail.toml`, the stack current against the engine's target as the servo nears its rail, and `build/rail/curve.md` |
| guard-ring check | `make ringcheck` | a pass or a list of gates outside a closed tap loop |
| well check | `make well` | `build/well/added/report.md`, the sign-off's sparam figures with P_CG's well capacitance added |
| step response | `make settling` (`python -m circulator.settling --run`) | `build/settling/report.md`, the detector's residue of a trim step at tt and ss_hot on the schematic and on the sign-off's extracted view; CI does not run it |
| S-parameters | `python -m circulator sparams FOLDER [--vdd V]` | the figures of the sparam bench from its three .ac runs at the loop's code, then the loop's code, the sweep's code of least \|S31\|, `trim_code_error` and `is31_pass` |
| trim search | `make rtl` | the trim search's Verilog in Icarus and its XSPICE model in ngspice, fed the same comparator decisions (`tests/test_trimsearch.py`) |
| sizing | `make size` (`python -m circulator size`) | `design/qcirc_2g4.toml` with the predicted figures, and `build/size/report.md` |
| bias counts | `python -m circulator size --start design/qcirc_2g4.toml --recount` | the same sizes with the bias drawn again as whole fingers, the caps and resistors settled around the counts where they cost a constraint, and the predicted figures |
| wiring capacitance | `python -m circulator parasitics NETLIST` | the wiring capacitance by net of an extracted cell, in the form of the specification's `[parasitics]` table |
| brute force | `python -m circulator grid [--cap-shares ...] [--finger-steps=...] [--out FILE]` | the least area of a grid around the sizes that meets every constraint of the engine's model; exits 1 when no grid point does |
| benchmark | `make benchmark` (`python -m circulator benchmark`) | `build/benchmark/report.md`: the engine against two grids and an ngspice loop, timed; CI does not run it |
| scaling | `make scaling` (`python -m circulator scaling`) | `build/benchmark/scaling.md`: the engine's time with 1 to 8 corners and 3 or 6 variables; CI does not run it |

The hand-over views are not built yet.

## gm/ID tables

`python -m circulator tables` runs ngspice DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` at eight corners: the four locked corners and the study's crossings ss at −40 °C (`ss_cold`), ff at 85 °C (`ff_hot`), and sf and fs at 27 °C. Each run uses the kit's `.spiceinit` with `PDK=ihp-sg13g2`, one thread, its own folder under `build/tables/runs`, and the corner's sections of cornerMOSlv, cornerRES and cornerCAP. The crossings take the typical passive sections, which do not enter a MOS sweep. One sweep covers one device type and length, so the 160 sweeps spread over one worker per core.

| Axis | Grid |
|---|---|
| L | 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7 and 1.0 µm |
| VSB | −0.6 V to 0.8 V in 0.1 V steps (negative is forward body bias) |
| VDS | 25 mV to 1.3 V in 25 mV steps |
| VGS | 0 V to 1.3 V in 25 mV steps |

PMOS voltages are stored as magnitudes (VSG, VSD, VBS). Every device is 20 µm wide in two 10 µm fingers, and the table stores per µm of width: ID, gm, gmb, g_ds, the threshold voltage, V_DSsat, and PSP's charge derivatives. The intrinsic ones are the gate row (cgg, cgd, cgs) and the drain and source rows (cdg, cdd, cds, csg, csd, css), signed as PSP reports them (C_xx = dQx/dVx, C_xy = −dQx/dVy); the bulk row and column follow from charge conservation. The overlaps (`cgsol`, `cgdol`) and the junctions (`cjs`, `cjd`) are stored apart, because they do not scale with the width alone. The sums cgg, cgs, cgd, cdb and csb that load each node are kept as well, so the fT of the lookup, gm / (2π cgg), equals PSP's own `fug`.

Each table also holds three terms that do not depend on the bias axes, from one small sweep a device type and corner (`python -m circulator tables` runs it with the others):

| Term | How it is found | Why |
|---|---|---|
| junctions | three 10 µm devices with given AS and PS, swept over the reverse voltage from −0.6 V to 2.1 V, give the area, sidewall and gate-edge terms of C_j = area · AS + sidewall · max(PS − W, 0) + edge · W | the kit's subcircuit gives odd and even finger counts different AS, AD, PS and PD, so a 27-finger device's source junction is 0.57 times the 2-finger table device's per width |
| overlap fringes | one and three 10 µm fingers; each overlap carries a fixed 2.0 fF (NMOS) or 1.0 fF (PMOS) a device, whatever its fingers | the overlap per width of the table device is 21 % above that of a 27-finger device |
| gate resistance | PSP's `rg` of the same two devices, stored as rg · W | PSP puts its poly contact resistance (`rint`) in series with the gate: 0.37 Ω for 27 fingers of 10 µm, which shifts about 3 fF of charge between the drain and source rows at every frequency |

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

The tables are built from source in every CI run and are not committed, because each corner's file holds 33 MB. The sweeps took 273 s with two workers (4 min 35 s in all) and 92 s with eight on 2026-12-20. The tt and fs tables of those two runs were compared array by array and were identical, and that comparison was not kept. `test_tables_do_not_depend_on_the_worker_count` now builds the tt table at two lengths with one and with two workers and compares every array, and with the same slices of the `make tables` run.

### Headroom

`python -m circulator headroom` solves the stack for the current that M_CD (gate and drain at VDD, body at VSS) and P_CG (well at X, drain at 0.3 V, equal widths, L = 0.13 µm) carry for a given VB_CG, and compares it with the Headroom table of the architecture. The tables are per width, so 400 and 800 µm carry two and four times the 200 µm figure. From the run of 2026-12-20:

| Corner | VDD | Tables, VB_CG 0 / 0.1 V (mA) | Architecture (mA) | Difference | ngspice, 5 µm fingers (mA) |
|---|---|---|---|---|---|
| tt, 27 °C | 1.20 V | 2.61 / 1.49 | 2.4 / 1.4 | +9 / +6 % | 2.39 / 1.34 |
| ss, 85 °C | 1.14 V | 1.30 / 0.65 | 1.2 / 0.6 | +9 / +9 % | 1.17 / 0.57 |
| ss, 27 °C | 1.14 V | 0.82 / 0.33 | 0.7 / 0.3 | +17 / +11 % | 0.72 / 0.28 |
| ss, −40 °C | 1.14 V | 0.43 / 0.11 | 0.4 / 0.1 | +7 / +14 % | 0.35 / 0.09 |
| ss, 85 °C | 1.08 V | 0.88 / 0.40 | 0.8 / none | +10 % | not run |

The tables give 6 % to 17 % more current than the architecture's table, and 14 of its 27 figures differ by more than 10 %. The direct ngspice stack with 10 µm fingers agrees with the tables to 0.01 mA and 1 mV at tt and ss_room (`test_headroom_against_the_stack_in_ngspice`). The same stack with 5 µm fingers (`test_stack_with_five_micron_fingers_carries_less`) comes within the rounding (0.05 mA) of seven of the eight figures it was run for, all but 1.34 mA against 1.4 mA at tt with VB_CG = 0.1 V, so that table was most likely taken with 5 µm fingers. The headroom is then a little better than the architecture states, by the finger width alone.

## Sizing engine

`python -m circulator size` (or `make size`) sizes the block for the least summed gate and MIM area that meets every binding row at the four locked corners, and writes `design/qcirc_2g4.toml` with the predicted figures. It takes about 2 minutes on 8 cores (1 min 52 s on 2026-12-21), and neither `make` nor CI runs it. The sizes file is committed with the line that names its generator, and `tests/test_engine.py` checks that the engine still predicts the committed figures.

The specification is `specs/qcirc_2g4.toml`. It reads the corners, the band and the limits from the locked file and adds only the engine's margins, the bounds of its variables and the wiring capacitance of the drawn cell.

| Variable | Meaning |
|---|---|
| fingers_cd, fingers_cg, fingers_cs | 10 µm fingers of M_CD, P_CG and M_CS (the tables hold only 10 µm fingers) |
| r_t, r_l | R_T and R_L at the typical sheet |
| c_ant, c_rx, c_txd, c_txs | coupling caps; C_ANT and C_RX are drawn as two pieces each |
| stack_ma | stack target at tt: N replicas, each at the set current, a whole number of tenths of I_REF |
| cs_share, cs_offset | the CS reference f N I_sense − I_0 of all M units, with I_0 in units of I_REF |

The model solves the operating point of the block with its own bias from the gm/ID tables at each corner. The beta-multiplier reference is solved with its PMOS mirror (M2's drain at VDD − V_SG(M3), M4's at M1's gate), which gives I_REF at the corner's sheet resistance and temperature. The stack's target is N replicas at the set current; the servo holds it less the measured shortfall at the headroom that it leaves, or rails at the least headroom at which the measured servo still holds (`design/qcirc_2g4_rail.toml`). P_CG's gate is at VSS. The CS reference is the sense stack's current, solved from the tables at the servo's output, times N f, less I_0, plus the trim, each copy with its drain's factor at the diode's V_GS. The engine solves these on arrays (`circulator/arrays.py`): every point of a finite-difference step, every corner and the trim codes 0, nominal and 15 go through one set of vectorised Newton iterations on the tables' L = 0.13 µm and 1 µm slices, with the derivatives of the tables' own cubic B-splines. The scalar solver of `circulator/model.py` (nested root searches on `Table.raw`) stays as the reference that the array solver is tested against, within 1e-7 V.

After SLSQP, the engine writes the bias as whole fingers (`bias.realise`): I_REF is chosen so that a whole number of tenths of it per replica gives the stack target, I_0 and the trim LSB are whole tenths of I_REF in each CS unit, and N f / M is a whole number of fiftieths, the fingers of MP_SHARE against the 50 of MP_SENSE. R_B is then solved for that I_REF at tt, and the replica's sink is drawn by `bias.sink_width`. The point is checked again as written, and where the counts cost a row, the caps and resistors settle again around them.

The small-signal model is a nodal solve. Each device is stamped as its full 4 × 4 conductance and non-reciprocal capacitance matrix, built from the tables' intrinsic entries scaled by its width, its overlaps and junctions rebuilt for its own finger count, and PSP's gate resistance on an inner gate node. The resistors and MIM caps take the corner's kit values (`circulator/passives.py`, fitted to ngspice runs of the kit's rppd and cap_cmim), each rppd adds its substrate capacitance, half at each end, and the layout adds P_CG's well from the kit's junction data and the wiring capacitance of the drawn cell. The 3-port Y-matrix and its S-parameters are computed for all cases at once.

Each binding row must hold at every locked corner with the margin of the specification, M_CS and P_CG must stay 50 mV into saturation at the nominal trim code and at codes 0 and 15, the forward bias of P_CG's well is bounded, and the cell must fit the floorplan under the area limit. The trim must also reach the cancellation: at every corner, the code of least |S31| at the band centre, found from S31 at codes 0 and 15 as the least of a line through them (`engine.trim_window`), must lie inside codes 0 to 15 with 3 sigma of the CS mirror's mismatch to spare on either side. While sizing, the LSB is two copies of I_REF / 10 into the diode unit (0.2 M I_REF at M_CS). Without this constraint the least area cancels nothing: the sizes of 8,049 µm² met is31 untrimmed with path B 3.4 dB under path A, and every corner's best code lay near code 55. One evaluation of the four locked corners (operating points at three codes and the small-signal solve over the band) costs about 15 to 20 ms of CPU with the bias block's model, against 0.48 s for the nested scalar searches that the engine used before 2026-12-21 (`test_array_evaluation_against_the_scalar_one` prints the figure). SLSQP gets its constraint Jacobian from one batch of forward steps, one a variable.

SLSQP over the twelve variables ends in different local optima from nearby starts: from the built-in start alone it ended at 14,840 µm² on 2026-12-21, and from seven starts spread about it by up to 1.25 times each variable (a fixed seed) at 12,888 to 13,920 µm². The engine therefore runs eight starts, one process each, and keeps the least area. From each start, a Nelder-Mead pass first raises the least slack to zero, and SLSQP then minimises the area; where its last iterate misses, the engine halves the segment from the least-area point that met every constraint towards that iterate 12 times and keeps the least area that holds. The finger counts are then rounded to the neighbour with the most slack, a Nelder-Mead pass restores any slack that rounding lost, SLSQP runs again over the four coupling caps alone, and each cap is finally shrunk in turn, by 12 halvings of its interval, as far as every constraint holds, and put on the 1 fF grid. A start whose point misses once it is rounded as the sizes file writes it is dropped. The last three steps came from the brute-force grid of the benchmark, which found smaller points than the engine twice (below). The trim is then set from each corner's best code, found by a bounded search on the code (`engine.trim_range`), and 3 sigma of the CS mirror's mismatch about it: the LSB takes the fewest whole copies whose 16 codes cover that span, and I_0 moves so that code 7.5 falls on its middle (`engine.trim_span`). Where that takes M_CS or P_CG out of saturation at code 0 or 15, the LSB and I_0 are drawn back towards the sizing's by halving until every constraint holds.

`python -m circulator size --crossing NAME` also holds every row at a crossing of the study. Run on 2026-12-21 with ss_cold and ff_hot (sizes not committed), no start met every constraint: the last point, at 31 fingers of M_CD and P_CG, missed the floorplan's fit and area, ss_cold's t21 (−8.00 dB against the −7.9 dB of the margin) and its untrimmed is31 (17.6 dB against 18 dB), rl1 at ss_hot and the saturation margins at four corners, with the stack at ss_cold railed at 0.91 mA of its 1.35 mA target. Wider devices that would carry more current at ss_cold no longer fit the floorplan under the area limit.

### Results

The run of 2026-12-21 with the trim window (`python -m circulator size --start` from the sizes of 8,049 µm², with the servo curve of its own first run) reached 12,302 µm² of gate and MIM area, in the same cell of 186.6 µm square: M_CD 27, P_CG 22 and M_CS 9 fingers of 10 µm, P_CG's well on RXI, R_T 124.0 Ω, R_L 177.9 Ω, C_ANT 7.64 pF, C_RX 8.01 pF, C_TXD 1.78 pF, C_TXS 0.95 pF and a 2.10 mA stack target. The MIM grew from the 8,049 µm² sizes, because path B must now reach path A within the trim.

When the bias cell was redrawn with fewer fingers, `size --recount` kept those sizes and drew the bias again: 19 fifths of I_REF a replica in the set copy, so I_REF is 20.45 µA with R_B of 3,800.8 Ω, I_0 thirteen tenths of I_REF and the LSB one fifth in each CS unit (1.8 I_REF at M_CS, 37 µA), and a sense gain of 11 twelfths. Realised, the point missed ss_room's t32 margin by 0.001 dB and its M_CS saturation margin by 0.6 mV, so the caps and R_L settled again and the cap polish then took the area to 12,154 µm² (C_ANT 7.27 pF, C_RX 8.23 pF, C_TXD 1.79 pF, C_TXS 0.88 pF, R_L 179.2 Ω), in the same cell. The servo curve was measured again on these sizes (`python -m circulator rail`) and the predictions made with it. The full report is `build/size/report.md`.

| Corner | Path A | Path B | Apart | S31 at code 8 | Best code, is31 | M_CS halved, best code, is31 | Power at 1.2 V, output mirror doubled, code 15 |
|---|---|---|---|---|---|---|---|
| tt | −8.67 dB | −8.72 dB | 182.6° | −35.5 dB | 8, 35.5 dB | 15, 18.3 dB | 5.67 mW |
| ss_hot | −8.96 dB | −8.89 dB | 183.4° | −33.4 dB | 8, 33.4 dB | 15, 19.1 dB | 4.51 mW |
| ss_room | −10.35 dB | −11.47 dB | 184.0° | −27.6 dB | 12, 33.1 dB | 15, 19.0 dB | 3.61 mW |
| ff_cold | −8.64 dB | −8.91 dB | 182.3° | −34.8 dB | 9, 36.5 dB | 15, 17.8 dB | 5.87 mW |

Path A is S31 with M_CS's transconductance cut, and path B is what M_CS adds, at 2.4 GHz. The best codes, 8 to 12, leave the trim room for mismatch on both sides. With M_CS halved the best code is 15 and gives 17.8 to 19.1 dB, above the is31 row, because the top codes make up part of the lost current, so the engine predicts that the fault "CS width halved" is not caught. With the output mirror doubled the power at code 15 stays under 6 mW (5.87 mW at ff_cold in the engine's model), because the stack rails at its headroom. The engine's power now also counts the trim bits that are off, whose dump PMOS sink their copies to VSS (0.03 mW at code 8), and the power bench runs at code 15, where none is off.

At the crossings the engine predicts (without margin) that ss at −40 °C misses t21 (−8.38 dB) with the stack railed at 1.04 mA, that tt with bcs resistors misses rl2 (5.98 dB), and that ff at 85 °C with typical passives lies on rl2's limit (6.00 dB) with nothing in hand; the cap polish of the recount gave up 0.02 dB of each (6.02 and 6.00 dB before it). The built block fails t21 at ss, −40 °C, 1.14 V with wcs and with bcs passives, and fails rl2 at ff, 85 °C with bcs passives at 1.26 V and at 1.14 V, on the extracted view and on the schematic; `signoff/pending` lists these under study:crossings with their causes. The engine predicts that sf, fs, ss at 85 °C with bcs passives, ff at −40 °C with wcs passives and tt with wcs resistors meet every row; these crossings, tt with bcs resistors, ff at 85 °C with typical passives and the 500-sample Monte Carlo have not run on the built block.

The engine's model is compared with the sparam bench on the written netlist in `tests/test_engine.py`, at tt, where the servo regulates, and at ss_room, where it rails. At every point of the band the transmission and return-loss entries of S must agree within 0.05 dB and the isolation entries within 0.5 dB. I_REF (as R_B's voltage) must agree within 2 %, the replica's current within 3 % and the stack current within 5 %, V(X) within 20 mV and V(RXI) within 30 mV, the transconductances within 3 % and the port impedances within 10 %. On the present sizes in ngspice on the schematic with the real bias (`bench.simulate`, 2026-12-21), every binding row lies within 0.04 dB of the engine's prediction at the four locked corners, is31 within 0.1 dB and the power within 0.03 mW. Each device's capacitance matrix is compared with an ngspice .ac of M_CD and P_CG at their tt operating points, entry by entry within 3 %, and a copy with the gate and drain rows swapped must fail that check.

## The engine against brute force and an ngspice loop

`make benchmark` (`python -m circulator benchmark`) measures the engine on this block; it is a benchmark, and CI does not run it. The last run, of 2026-12-21 on 8 cores, took 12 min 25 s and wrote `build/benchmark/report.md`; the figures below are from it, on the sizes of 12,905 µm² before the bias block, with the bench stand-in. It has not run on the present sizes.

**Brute force.** `python -m circulator grid` judges every point of a grid over the coupling caps and the finger counts of M_CD and P_CG, with the other variables at the engine's values, by the engine's own model at the four locked corners and with the specification's margins, and keeps the least area that meets every constraint. Each finger pair's operating points are shared by its cap combinations. The bypass cap is not a variable: the floorplan fixes it at 10 pF, and the engine's area leaves it out.

| Grid | Points | Meet every constraint | Least area | Time |
|---|---|---|---|---|
| each cap 0.7 to 1.2 times the engine's in steps of 0.1, fingers −6 to +4 in steps of 2 | 23,328 | 29 | 12,905 µm², the engine's point | 36 s |
| each cap 0.94 to 1.04 times in steps of 0.02, fingers −3 to +2 | 23,328 | 63 | 12,905 µm², the engine's point | 35 s |

Values clipped to a bound merge, so an axis may hold fewer than six (C_TXS sits on its lower bound). No grid point of less area than the engine's meets every constraint. The engine's point in ngspice, with both benches on the written netlist with the specification's wiring caps and P_CG's well at each corner (the power bench at the corner's own supply), meets every row:

| Corner | t21 | t32 | is31 | rl1 | rl2 | rl3 | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | −7.35 | −7.50 | 33.26 | 6.88 | 6.21 | 7.90 | 2.55 |
| ss_hot | −7.25 | −7.65 | 26.66 | 6.33 | 7.24 | 6.78 | 2.07 |
| ss_room | −7.90 | −7.70 | 18.29 | 6.94 | 8.18 | 6.10 | 1.43 |
| ff_cold | −7.90 | −7.31 | 27.13 | 7.51 | 6.21 | 8.04 | 2.31 |

These agreed with the engine's predictions within 0.01 dB. The grid beat the engine twice before 2026-12-21: around the engine's sizes of 16,490 µm² the fine grid found 16,428 µm² with C_TXD 2 % smaller, which led to the cap polish, and around the polished 15,728 µm² it found 15,638 µm² by trading C_ANT against C_RX, which led to the segment search and the caps-only SLSQP (doc/design_review.rst, E6). Those sizes files held no bias counts. Around the sizes of 8,049 µm² the fine grid (0.94 to 1.04 in 2 % steps, fingers −3 to +2) found no point of less area than the engine's. Around the sizes with the trim window (12,302 µm²) it found 12,295 µm² (`tests/cases/grid_least.toml`, 2 min on 8 cores) with C_ANT 2 % smaller and C_RX 2 % larger, a trade that the polish, one cap at a time, does not make; with the bias drawn in fewer fingers that case misses ss_room's t32 margin by 0.001 dB. Around the present sizes (12,154 µm²) it finds 12,141 µm² (`tests/cases/grid_least_recount.toml`, 81 s on 8 cores, 2026-12-21) with C_ANT 2 % larger and C_RX 2 % smaller. The cell's side is the same for all of them, and both cases stand in `signoff/pending` as tests:engine_beats_grid. Around two earlier sizings with the bias block, on 2026-12-21, it found points 0.7 % smaller (8,032 against 8,086 µm² and 7,984 against 8,039 µm²), so the eight starts do not always reach the least area; the sense mirror changed after those runs, and under the present model neither grid has a point that meets every constraint.

**ngspice loop.** `circulator/loop.py` runs SLSQP over the same six variables (the finger counts continuous, the netlist's fingers rounded) with both benches at the four locked corners for every evaluation, on netlists with the specification's wiring caps and P_CG's well, one ngspice run a core at most and one thread a run. It judges the rows and the power with the specification's margins; the saturation and forward-bias constraints of the engine come from its model and have no bench yet. The engine and the loop start from the same point (the engine's, with C_ANT, C_TXD and C_TXS 20 % larger: 14,130 µm²), with the same SLSQP options and at most 30 iterations:

| Optimiser | Area | Wall time | Evaluations | Wall time against the engine's |
|---|---|---|---|---|
| engine, on its model, one process | 12,739 µm² | 8.1 s | 489 | 1 |
| ngspice loop, to SLSQP's end, 8 ngspice runs at once | 12,768 µm² | 346 s | 452 | 42.9 |

The loop never reached the engine's area, so its run that stops there went on to its iteration limit too and ended at the same point. The engine ends 0.2 % under the loop, and both ends meet every row in ngspice:

| Point | Corner | t21 | t32 | is31 | rl1 | rl2 | rl3 | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| engine, six variables | tt | −7.36 | −7.51 | 33.24 | 6.88 | 6.12 | 7.89 | 2.55 |
| | ss_hot | −7.25 | −7.65 | 26.68 | 6.33 | 7.12 | 6.79 | 2.08 |
| | ss_room | −7.90 | −7.71 | 18.25 | 6.93 | 8.02 | 6.11 | 1.44 |
| | ff_cold | −7.90 | −7.32 | 26.80 | 7.50 | 6.11 | 8.03 | 2.31 |
| loop, to its end | tt | −7.35 | −7.50 | 33.10 | 6.88 | 6.12 | 7.88 | 2.55 |
| | ss_hot | −7.25 | −7.64 | 26.65 | 6.33 | 7.11 | 6.79 | 2.08 |
| | ss_room | −7.90 | −7.70 | 18.23 | 6.93 | 8.01 | 6.11 | 1.44 |
| | ff_cold | −7.90 | −7.32 | 26.69 | 7.50 | 6.10 | 8.03 | 2.31 |

Both race ends have continuous finger counts. The sizes committed at the time (12,905 µm², before the bias block) had whole fingers and the twelve variables of `make size`; the loop's end with whole fingers (`build/benchmark/loop.toml`, 12,768 µm²) misses ss_room's t32 margin by 0.026 dB on the model, and no single coupling cap 1 to 8 % larger mends it. The earlier loop case, `tests/cases/loop_least.toml` (13,596 µm², from an earlier loop of 2026-12-21 around the sizes of 15,472 µm²), now misses ff_cold's t21 margin by 0.011 dB in ngspice, so the test that held the engine to it no longer decides anything and stays listed as `tests:loop_beats_engine` (doc/design_review.rst, E7).

**Scaling.** `make scaling` (`python -m circulator scaling`) times 5 SLSQP iterations of the engine from the common start in one process (last run of 2026-12-21, `build/benchmark/scaling.md`). Each Jacobian evaluates its point and its finite-difference steps at every corner together on arrays, so an evaluation here is one point of such a batch, and the first evaluation of a corner set also stacks that set's tables (about 40 ms for four corners). The 8-corner set adds the crossings ss_cold, ff_hot, sf and fs.

| Corners | Variables | Evaluations | Wall time (s) | CPU time (s) | CPU seconds an evaluation |
|---|---|---|---|---|---|
| 1 | 3 | 37 | 0.3 | 0.3 | 0.007 |
| 1 | 6 | 58 | 0.3 | 0.3 | 0.005 |
| 2 | 3 | 37 | 0.4 | 0.4 | 0.009 |
| 2 | 6 | 55 | 0.3 | 0.3 | 0.006 |
| 4 | 3 | 46 | 0.9 | 0.9 | 0.019 |
| 4 | 6 | 64 | 0.5 | 0.5 | 0.007 |
| 8 | 3 | 9 | 0.6 | 0.7 | 0.072 |
| 8 | 6 | 54 | 0.6 | 0.6 | 0.012 |

The figures include the table stacking, which dominates the short 8-corner run with three variables. Before 2026-12-21, with the nested scalar searches and one process a corner, the same runs cost 0.037 to 1.30 CPU seconds an evaluation.

## Block

| Port | Direction | Function |
|---|---|---|
| TX | in | transmitter, 50 Ω, AC-coupled |
| ANT | inout | antenna, 50 Ω, AC-coupled |
| RX | out | receiver, 50 Ω, AC-coupled |
| VDD | supply | 1.2 V ± 5 % from a regulated rail |
| VSS | supply | ground and substrate |

The figures hold with VDD and VSS as ideal rails and with VSS common to the ports' ground, so a user keeps the supply's impedance low at 2.4 GHz: series inductance on VDD or VSS, as a package or a long strap adds, moves the transmission, isolation and return-loss rows. No package is specified, so the benches keep ideal rails.

P_CG's gate is tied to VSS inside the cell, on a Metal4 strap to M_CS's VSS stack. The block instantiates its bias cell, `qcirc_2g4_bias`, which `signoff` also checks as a cell of its own, and joins the cell's replica gate VG to its servo output VB_CD.

## Bias

The bias cell holds every bias of the core, and no ideal element.

| Part | Devices | What it does |
|---|---|---|
| reference | M1 (one 10 µm finger, 1 µm long), M2 (four), R_B (rppd), PMOS mirror M3 and M4 (five 2 µm fingers each) | a beta multiplier: I_REF in R_B holds the reference's gm R_B constant |
| start-up | MS_PULL, MS_SENSE, MS_KICK | while M1's gate is low, MS_KICK pulls the mirror's gate down into M1 |
| output mirror | MP_SET (19 fingers), MP_TAIL (one), MP_LOAD and MP_FEED (five each), MP_TRIM0 to MP_TRIM3, all 2 µm fingers of a fifth of I_REF | copies of I_REF for the set current, the OTA, the feed of I_0 and the four trim bits |
| I_0 | MN_FEED (ten 1 µm NMOS fingers) and MN_OFFSET (thirteen) | I_0 in tenths of I_REF |
| trim DAC | MP_TRIM<k> (2^k fingers, one LSB each) in series with MN_TRIM<k> (one finger 2^k × 2 µm wide, 0.13 µm long, gate on TRIM<k>), and MP_DUMP<k> (a PMOS 2^k µm wide on the same gate, to VSS) | adds code × LSB to the CS reference; while a bit is off its dump PMOS sinks the bit's current, so its switch node stays near VB_CS and dumps no charge there when the bit turns on |
| replica | MR_CD and PR_CG (one finger of M_CD and of P_CG), RR_L (N R_L) and MR_SINK | one N-th of the stack, with a copy of the RXI load, so that the replica's P_CG sits at the main one's V_SD and body bias |
| set branch | MP_SET into RF_L and MF_SINK, the same load | the voltage that the replica's RXI must reach when it carries I_SET |
| servo | a two-stage OTA (PMOS pair of one 4 µm finger each, NMOS mirror of one 2 µm finger each, NMOS second stage of five 4 µm fingers with MP_LOAD), Miller C_C with R_Z, and MC_DEC (one 40 µm finger, 5 µm long) on its output | moves VB_CD until the replica's RXI equals the set branch's, so the stack carries N I_SET; its output pulls up to within 2 mV of VDD when it rails |
| sense stack | MS_CD and PS_CG (one 10 µm finger each), MS_DIODE and MS_COPY (four 10 µm fingers, 1 µm long), MP_SENSE (12 fingers of 4 µm) and MP_SHARE | the share f of the stack's current that feeds the CS reference, which follows the stack when the servo rails |
| CS reference | MP_SHARE + trim DAC − MN_OFFSET into M_CSD, one CS unit in the core | f I_rep − I_0 plus the trim, mirrored 1:M into M_CS |

Every ratio is a count of equal fingers, because the kit's PSP cards do not scale a finger's current with its width (a 40 µm NMOS finger at L = 1 µm carries 5.6 times a 10 µm one). Each finger of the extracted view is a device of its own, and device evaluation is most of the sparam transient's cost, so each mirror's unit is the largest current its ratios allow. The output mirror's unit is the LSB, a fifth of I_REF, because the LSB must stay a small share of the CS reference for the trim to resolve the null and for a halved M_CS to fall outside its range (C1 in doc/design_review.rst). I_0 keeps tenths of I_REF. The OTA, its output device and the decoupling device need no fine ratio and are drawn in few wide fingers, whose offsets the measured servo curve takes in. `bias.realise` counts the set current in fifths of I_REF, I_0 in tenths and the LSB in fifths, and the sense gain in twelfths, which must land within 5 % of the engine's value. The two schematics hold 200 transistor fingers, 59 in the core and 141 in the bias cell (358 and 299 before this bias cell). The replica's sink is the one device of its own width: it must carry M/N of a CS unit, and `bias.sink_width` finds that width by ngspice bisection at tt for the unit's current and V(RXI) there. The sizing engine writes the counts into the sizes file, solves the reference with its PMOS mirror, models the sense stack from the tables, and takes the stack current on the measured servo curve (`design/qcirc_2g4_rail.toml`): it rails at the least headroom at which the servo still holds, and where it holds the stack is short of its target by the measured shortfall. `python -m circulator rail` measures that curve on the schematic by sweeping VDD at every locked corner with 0 V sources in the drains of M_CD, the replica and MP_SET and in R_B.

## Benches

The benches in `benches/` are plain ngspice decks that `signoff` runs at every locked corner.

| Bench | Cell | Figures |
|---|---|---|
| sparam | qcirc_2g4 | the calibration loop, then the S-parameter rows over the band at the loop's code, and |S31| at every code at the band centre: `loop_code`, `loop_periods`, `sweep_code`, `trim_code_error` and `is31_pass`; it prints `vb_cd_v`, `vb_cs_v`, `vx_v` and `vrxi_v` at the loop's code |
| power | qcirc_2g4 | `power_mw` of the block with its own bias, at 1.2 V as the power row asks, with TRIM at code 15, whose copies draw the most; it is drawn with no RF signal at any port, so it is the quiescent power, and the supply current rises with the drive at TX |
| reference | qcirc_2g4 | `startup_us` from VDD ramps of 1 µs and 100 µs, and `iref_error_pct` against the sizes file's prediction for the corner, at code 8 |
| servo | qcirc_2g4_bias | `servo_pm_deg` and `servo_ugf_mhz` of the servo's loop, and the probe's `servo_offset_mv`, at code 8 |

The reference bench takes R_B's voltage for I_REF. startup_us runs from VDD reaching 90 % of its final value until that voltage last enters ±5 % of its own final value, and a run that ends below half the predicted value prints twice its transient (`circulator/startup.py`). The simulated beta multiplier leaves its zero-current state by itself, because its loop gain there is K in weak inversion, so the bench holds the mirror's gate at VDD and M1's gate at VSS through 1 kΩ until VDD reaches 90 %, as leakage and coupling can in silicon. Without its start-up device the reference then needs up to 15.5 µs at ff_cold and 12.7 µs at ss_room on the extracted view, and the startup row fails (the fault `startup_removed`, sign-off of 2026-12-21).

The servo bench breaks the loop between the OTA's output and the replica's gate with a 0 V source and a 0 A current source, and runs .ac once with each (Middlebrook's double injection, `circulator/loopgain.py`). The bench loads the OTA's output with R_GD, C_TXD and M_CD of the block's sizes, and VB_CS with the diode unit, R_GS, C_TXS and M_CS (`benches/servo_load.inc`, written with the netlist). Where the servo rails, its loop is open, so the probe's DC offset lifts the replica's gate until the OTA's output sits 50 mV under VDD and the loop regulates. The phase margin is a row of the project's own configuration (at least 45°).

The sparam bench drives each port in turn from a 1 V source behind 50 Ω, and `python -m circulator sparams` computes the S-matrix as S_ij = 2 V_i − δ_ij, at the code that the calibration loop chose (below). Each figure is the worst point of the band from `fstart` to `fstop` in 10 MHz steps. The tests compare this matrix with ngspice's own `.sp` and with scikit-rf's conversion of the Y-matrix of the same cell.

## Calibration loop

TRIM0 to TRIM3 are ports of the block, 1.2 V CMOS inputs with TRIM0 the LSB. The calibration loop that sets them is part of the sparam bench, not of the block, and runs as a transient ahead of the .ac runs in the same ngspice run.

| Part | In the bench | What it does |
|---|---|---|
| tone | 20 mV EMF on TX, 5.5 % under the band centre, with ANT and RX in 50 Ω | the residual at RX is S31 times half the EMF |
| detector | products of v(RX) with a cosine and a sine at the tone, each through four 0.5 ns poles | 20 log10 \|S31\| of the tone's fundamental, in dB |
| holds | an ideal switch onto 1 pF samples the detector over the tone cycle that ends 0.1 ns before each clock edge (NOW), and a second passes NOW on 0.1 ns after the edge (BEFORE) | the period's reading and the one before it |
| comparator | `BEATS = BEFORE − NOW − 1 mdB` and `WORSE = NOW − BEFORE − 1 mdB` into the search's adc_bridges | whether the period's reading is lower or higher than the one before by more than 1 mdB |
| search | `benches/trim_search.inc`, a d_state with a generated table, with a dac_bridge onto TRIM through unity-gain buffers | climbs from code 8 and ends on the best code (below) |
| clock | 48 tone cycles a code (21.1 ns), the decision on the rising edge that ends the period; the first period, at the operating point's code, is half as long | every reading falls at the same phase of the tone |

The search compares the best code b with a neighbour n on two periods, n and then b, so that each of the two readings is taken after the other code. n wins when it reads lower, and also on a tie when it is the lower code, so a tie always goes to the lower code as in the sweep. A winner is read once more before the next comparison. The search climbs up from code 8 while the upper neighbour wins, or else down, and where it stops on a code from 6 to 9 it also compares the code two away across the 7-to-8 carry and climbs on from there if that wins, because a DAC that steps backward at the carry gives |S31| two minima. It asserts DONE at its end, and the transient stops there. A search that ends on code 8 takes 7 periods (137 ns), one that ends on 11 takes 12, and the longest path through the table is 72. `doc/trim_search.md` gives the table of phases.

A reading keeps a share of the code before it, because a code step reaches M_CS's gate through R_GS, loaded by C_TXS and the gate. `make settling` steps TRIM in the sparam bench's tone and detector on the schematic and on the sign-off's extracted view, and reads the detector's unsettled share of the step (`build/settling/report.md`, run of 2026-12-21 on the extracted view of the sign-off run in the Status section):

| View, step | tt, 32 cycles | tt, 48 cycles | ss_hot, 32 cycles | ss_hot, 48 cycles | Within 1 % after (tt, ss_hot) |
|---|---|---|---|---|---|
| schematic, 8 to 7 across the carry | 18.2 % | 4.6 % | 24.3 % | 8.9 % | 64, 75 cycles |
| schematic, 8 to 9 | 8.2 % | 1.7 % | 15.6 % | 5.4 % | 54, 67 cycles |
| extracted, 8 to 7 across the carry | 27.7 % | 7.8 % | 37.9 % | 14.6 % | 147, 88 cycles |
| extracted, 8 to 9 | 4.5 % | 1.0 % | 12.7 % | 4.8 % | 702, 70 cycles |
| the detector alone, its tone halved | | | | | 12 cycles at tt |

The step from 8 to 9 on the extracted view at tt settles to 1 % by 48 cycles and then drifts back to 2.4 % at 87 cycles before it settles, a slow tail that the schematic does not show; its cause was not isolated.

Before each trim bit had its dump PMOS, a bit that turned on dumped the charge of its switch node, held at VDD while the bit was off, into VB_CS. A step across the carry then left 24 % after 32 cycles at tt, and the servo's correction of the replica's load left a tail of −3.4 % of a step from 64 to 96 cycles, so no period short of about 150 cycles read a code free of the code before it. Reading the two codes of a pair each after the other makes their residues mirror each other about the pair's midpoint to first order, and the second-order part is about e² times the distance to the code read before the pair, where e is the residue at one period. At 32 cycles the loop ended one code off the sweep at ss_hot on the schematic (7 against 8, 0.18 dB apart in small-signal |S31|), with and without the dump PMOS, while 48 cycles end on the sweep's code at the four locked corners on both views and in all 40 mismatch samples. Across the carry at ss_hot on the extracted view e is still 0.15 at 48 cycles, so a pair whose null lies within a few hundredths of a code of its midpoint can still be decided the other way, although every sample of this sign-off run ended on the sweep's code.

The transient's integrator sets the tone. ngspice's trapezoidal rule at a fixed step h answers a tone of angular frequency ω as the circuit answers (2/h) tan(ωh/2). At 16 steps a cycle that is 1.3 % higher, so a tone at the band centre read the circuit at 2.431 GHz and sat 0.34 dB above the small-signal |S31| of 2.4 GHz at code 8 on the schematic at tt (0.09 dB at 32 steps and 0.03 dB at 64). The tone is therefore set under the band centre by that factor and the step held at a fixed share of its cycle. The factor holds only while the step is fixed, so the truncation error must not cut it: XSPICE puts `xtrtol` in place of `trtol` wherever a code model is present, and the signoff configuration and the project's `.spiceinit` set it to 40, against ngspice's default trtol of 7. On the schematic at tt, a tone so set read code 8 within 0.003 dB and code 9 within 0.017 dB of the .ac figures at 8, 10, 12 and 16 steps a cycle alike, while at xtrtol 7 the truncation error cut the steps of 8 and 10 and code 9 read 0.32 and 0.06 dB low. The bench therefore runs 8 steps a cycle with the tone 5.5 % under the band centre. The first period's reading, which has no residue, equals the .ac figure of its code within 0.02 dB (`test_loop_against_the_sweep_at_tt`). The 0.017 dB left at code 9 does not shrink with the step, so it is most likely the 20 mV tone's own compression.

After the transient the deck reads the search's outputs, sets the four sources in series with TRIM to that code and runs the .ac runs, because XSPICE outputs return to the search's first state, code 8, in every operating point; the sources carry the difference from that code (the deck prints `trim_v`, the code that TRIM carries in the .ac runs' operating point, in volts of code). It then sets each of the 16 codes in turn and runs .ac at the band centre. The post script reads the loop's code from the transient, the sweep's code of least small-signal |S31| (the lower code on a tie), and prints `trim_code_error`, their distance, `loop_periods`, and `is31_pass`, whether is31 over the band at the loop's code meets the is31 row. It also prints each period's code and reading beside the sweep's |S31| of that code. `test_is31_at_the_loops_code_against_the_sweep` forces the comparator's decisions of a search that ends on code 11 and checks is31 at 2.4 GHz against the sweep's entry for code 11.

The search is written three times, in Python (`circulator/trimsearch.py`, which also writes the d_state table), as the XSPICE model and as hand-written Verilog (`rtl/trim_search.v`), and `tests/test_trimsearch.py` (`make rtl`) replays the same comparator decisions in all three. Its cases include a best code of 0 and of 15, exact ties, the backward DAC step of C3 (readings 1.5, 0.5, 0.8, 0.2, 1.2 at codes 6 to 10, which ends on 9) and the residue of C4 (a null at 7.45 read with 2 % of each jump, which ends on 7).

Two more simulator effects shaped the bench. A dac_bridge that drives the extracted TRIM nets itself cut ngspice's time step below a picosecond (1,145 time points in the first 0.5 ns against 63 with the buffers), so the outputs go through VCVS buffers. Without `xtrtol`, XSPICE cuts the transient's truncation tolerance from 7 to 1 wherever a code model is present, which doubled the time points on the extracted cell. An envelope detector, v² + (v′/ω)², read the null up to 1.2 dB high, because the residual's second harmonic is a third of its fundamental near the null (20 mV tone), and the I/Q detector replaced it.

## Extraction and the well of P_CG

The cell is extracted with wire resistance (`parasitics = "rc"`), because the gate feeds and the X and RXI straps are tens of micrometres long. Magic's IHP extraction rules give n-wells no capacitance to the substrate, so the well of P_CG, which sits on RXI, is missing from the extracted netlist. `make well` stands in for it, and CI runs it after the sign-off, on the sign-off's own runs:

1. `$PYTHON_EXE -m circulator well-area` measures the merged NWell of the GDS, leaving out the bias cell (`--skip qcirc_2g4_bias`), whose PMOS wells sit on VDD, RXR and RXS. The step accepts exactly one well, P_CG's.
2. `signoff run` has already run the sparam bench, with its calibration loop, on the extracted netlist at every locked corner, and left each corner's deck, netlist and log in `build/signoff/qcirc_2g4/spec/sparam/CORNER`. The well step reads those, so it repeats neither the extraction nor those four runs.
3. `python -m circulator well` computes the well's capacitance at each corner's voltage on the well's net (`vx_v` or `vrxi_v` of the bench) and temperature, adds it between P_CG's bulk net (of the PMOS wells off VDD, the one with the most PMOS width) and VSS in a copy of each run's netlist, runs ngspice again and judges the binding sparam rows. It fails on a missed row that is not in `signoff/pending`.

The capacitance comes from the kit's n-well junction data in `diodes.lib`, the area, sidewall and corner terms of the isolation box's n-well (`ddnwpsub` at xd = 0), with SPICE's temperature update. The kit has no plain n-well diode with area and perimeter terms. The ESD cells' substrate diode gives about 0.4 times as much for the same well, so the figure errs high. `tests/test_well.py` compares the formula with a hand value and with an ngspice .ac of the kit's diode.

| Corner | V(RXI) | Temperature | Well capacitance |
|---|---|---|---|
| tt | 0.261 V | 27 °C | 45.5 fF |
| ss_hot | 0.271 V | 85 °C | 47.1 fF |
| ss_room | 0.189 V | 27 °C | 47.0 fF |
| ff_cold | 0.219 V | −40 °C | 41.5 fF |

The well is 244.6 µm² with a perimeter of 62.6 µm (`make well` on the sign-off run of 2026-12-21, sizes of 12,154 µm²). The reruns with the well repeat the calibration loop. With the well, every binding row still holds at the four locked corners and the loop still ends on the sweep's best code; it costs up to 0.06 dB of t32, whose least figure is then −7.83 dB at ss_room, and 0.28 dB of rl3, whose least figure is then 6.93 dB at ss_room.

### Wire resistance

Shorting the extracted resistors net by net in copies of the ss_room run of 2026-12-21 (on the sizes of 2026-12-20, before the fixes below) showed where the wire resistance went: X's resistors cost 0.23 dB of t32 (2.1 Ω from M_CD's and P_CG's sources to C_ANT, most of it in a 2.2 µm Metal5 run), and the 50 Ω VB_CG track cost 0.4 dB, because P_CG's common gate had no AC ground closer than the bench. Adding 10 to 20 fF to X cost at most 0.01 dB. The generator now drops vias from the length of M_CD's source bar to a Metal5 plane as wide as M_CD that runs on to C_ANT, and ties P_CG's gate to VSS inside the cell on a Metal4 strap to M_CS's VSS stack; the VB_CG port is gone. On the same sizes the extracted t32 at ss_room rose from −8.19 dB to −7.65 dB.

## CI budget

CI runs `make test` on a clean clone: the tables, the layout and the guard-ring check, then the sign-off and the tests side by side, then the well check on the sign-off's runs. The Makefile prints the wall and CPU seconds of each heavy step (`time:` lines). The figures below are from `time bash .ci/run` on a clean clone of the commit that cut the sign-off's cost (2026-12-21, 8 cores, empty HOME), beside those of the clean clone of 2026-12-21 before it (`.ci/run` on 138c0e4).

| Step | Runs | Before: wall | After: wall | After: CPU seconds |
|---|---|---|---|---|
| gm/ID tables | 160 sweeps | | 63 s | 484 |
| tests (`make pytest`, beside the sign-off after the change) | 538 tests, 5 of them listed misses | 140 s | 265 s | 248 |
| sign-off, spec group | sparam 44 (4 corners, 40 samples), power 4, reference 4, servo 4 | 1,088 s | 422 s | about 3,060 as the sum of its runs |
| sign-off, faults group | layout builds and checks 3, power 4, reference 4, sparam 4 | 596 s | 453 s | about 1,280 as the sum of its runs |
| sign-off, DRC, LVS and extraction | 2 cells | | 32 s | |
| sign-off in all | | | 876 s | 3,781 |
| well check on the sign-off's runs | sparam 4 (8 before) | | 72 s | 215 |
| the rest (environment, netlists, layout, ring check, views' diff) | | | | about 60 |
| `.ci/run` in all | | 34 min 29 s, 159 CPU-minutes | 17 min 45 s | 4,789 (79.8 CPU-minutes) |

One run of each bench on the extracted view, as the wall seconds of its single-thread ngspice run with eight at once, which bound its CPU seconds from above:

| Bench | Runs in CI | Before | After |
|---|---|---|---|
| sparam, mean over the 40 samples | 52 (56 before) | about 140 s (transient 120 s) | 54.7 s (corners 43 to 80 s, by their periods) |
| sparam with a halved M_CS, which climbs to code 15 in 22 periods | 4 | | 81 to 177 s |
| reference, two VDD ramps | 8 | | 139 to 217 s |
| servo | 4 | | 5 to 17 s |
| power | 8 | | 2 to 6 s |

The sparam run's cost fell for three reasons: the extracted view holds 200 transistor fingers instead of 358, the search reads 7 to 15 periods instead of 17, and the tone's correction for the trapezoidal rule lets the transient take 8 steps a cycle instead of 16 (the tt run's transient took 3,409 time points over its 8 periods, against 9,622 over 17 before, and a run that ends on code 8 takes 2,956; at 16 steps a cycle the same 8 periods took 6,420). The reference bench is now the longest single run.

Three blocks would need about 3 × 3,800 CPU seconds of sign-off and 3 × 215 of well checks beside one set of tables and tests, about 210 CPU-minutes. At this run's use of the cores (56 %) that is about 47 minutes on 8 cores, inside the hour, and about 105 minutes on 2 cores, outside it, so three blocks on a 2-core machine still need a further cut. One block needs about 80 CPU-minutes, about 40 to 45 minutes on 2 cores.

## Status

The figures below are on the sizes of 2026-12-21 with the bias drawn in fewer fingers (`design/qcirc_2g4.toml`, 12,154 µm², see Results). Each cell gives the engine's prediction and the figure of `signoff run signoff/qcirc_2g4.toml` on the extracted view with the block's own bias and the calibration loop, run on 2026-12-21 (the sign-off run of the working tree before the commit that landed it, whose figures the clean-clone run below repeats). The engine predicts is31 at the nominal code 8 over the band, and the bench judges it over the band at the loop's code. The power row is judged at 1.2 V with TRIM at code 15 at every corner, while the engine predicts at the corner's own supply and code 8.

| Figure | Limit | tt | ss_hot | ss_room | ff_cold |
|---|---|---|---|---|---|
| t21_db | ≥ −8 | −7.41 / −7.31 | −7.08 / −7.16 | −7.69 / −7.79 | −7.90 / −7.76 |
| t32_db | ≥ −8 | −7.49 / −7.49 | −7.68 / −7.69 | −7.70 / −7.77 | −7.25 / −7.26 |
| is31_db | ≥ 15 | 34.5 / 33.5 | 32.6 / 31.2 | 27.4 / 31.2 | 34.0 / 35.0 |
| loop's code, sweep's best code | equal | 8 predicted / 9, 9 | 8 / 8, 8 | 12 / 12, 12 | 9 / 10, 10 |
| loop's periods | | / 8 | / 7 | / 15 | / 9 |
| rl1_db | ≥ 6 | 6.88 / 6.63 | 6.30 / 6.10 | 6.90 / 6.66 | 7.51 / 7.23 |
| rl2_db | ≥ 6 | 6.45 / 6.84 | 6.89 / 7.64 | 7.57 / 8.27 | 6.18 / 6.55 |
| rl3_db | ≥ 6 | 7.74 / 8.11 | 7.19 / 7.30 | 6.85 / 7.17 | 8.14 / 8.57 |
| power_mw | ≤ 6 | 3.22 / 3.12 | 3.02 / 3.23 | 2.29 / 2.91 | 3.20 / 2.87 |
| startup_us, 1 µs and 100 µs ramps | ≤ 10 | / 0.07, 1.52 | / 0.08, 2.14 | / 0.08, 2.77 | / 0.06, 1.03 |
| iref_error_pct (stretch) | ±10 | / +1.11 | / +0.74 | / +0.75 | / +1.48 |
| servo_pm_deg (the project's own row) | ≥ 45 | / 64.9 | / 72.7 | / 69.5 | / 57.4 |

Every binding row holds at the four locked corners on the extracted view with the block's own bias, and the calibration loop ends on the sweep's best code at each of them (the trim row). The least margins are rl1 0.10 dB at ss_hot, t21 0.21 dB and t32 0.23 dB at ss_room (0.10, 0.23 and 0.24 dB with the bias cell of 299 fingers). Over the 40 mismatch samples at tt the loop ends on the sweep's best code in every sample, so the trim_mismatch row is met. The loop's codes run from 5 to 11 (most often 8), in 7 to 14 periods, the trimmed is31 lies between 32.9 and 34.3 dB (mean 33.6 dB), and every sample meets the is31 row, so the yield stretch row reads 1.0. The block is 186.6 µm square (34,834 µm², limit 40,000 µm²), and it and its bias cell (52.1 µm by 55.1 µm) pass DRC, LVS and extraction. The three layout faults are each caught by LVS, DRC and the guard-ring check, and the start-up device's removal by the startup row.

`tests/test_servo.py` compares the servo's phase margin at tt (64.3° from the loop gain, on the schematic) with the overshoot of the replica's RXI after a 1 µA step into the set branch (7.9 %, a second-order margin of 61.0°).

The rows and faults that are still open are listed in `signoff/pending`:

- The fault "CS width halved" (M_CS as nine fingers of 5 µm, M_CSD left at 10 µm) is built and not caught: the loop ends on code 15 at every locked corner, and the faulted extracted view gives a trimmed is31 of 16.6, 17.4, 17.3 and 16.2 dB over the band at tt, ss_hot, ss_room and ff_cold, against 18.3, 19.1, 19.0 and 17.8 dB that the engine predicts at the band centre. The top codes make up part of the halved current. The layout draws M_CSD's top level with M_CS's, so that a unit taller than M_CS's fingers stays clear of P_CG's well; before that, the faulted layout failed DRC and LVS.
- The fault "reference mirror ratio doubled" is built and not caught: at 1.2 V and code 15 the engine predicts 5.67, 4.51, 3.61 and 5.87 mW at tt, ss_hot, ss_room and ff_cold, and the faulted extracted view measured 4.91, 3.94, 3.14 and 5.48 mW.
- The p1db and nf stretch rows have no bench yet and are reported as not measured; each stands in `signoff/pending` as a benches: row. is23 misses its stretch limit (19.46 dB against 20 dB at ss_hot).
- `signoff sim` exits 1 whenever a row misses or is not measured, so `make schematic` stops after its first bench while a row is open, and CI does not run it.
- The schematic view has no n-well capacitance either, because the kit's MOS model has none for the well to the substrate. The wells of the bias cell's replica and sense P_CG (on RXR and RXS) are missing from the extracted view as well, and `make well` adds only P_CG's.
