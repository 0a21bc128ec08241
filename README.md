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

The sizing engine, the bias block with its trim and calibration loop, and the hand-over views are not built yet. Until the sizing engine lands, `design/qcirc_2g4.toml` holds first-cut sizes from the feasibility point of the architecture.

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

The current per width of the kit's models depends on the finger width. At VGS = VDS = 0.61 V and VSB = 0.05 V at tt, an NMOS carries 32.6 µA/µm with 10 µm fingers and 27.6 µA/µm with 5 µm fingers, and a PMOS 13.8 µA/µm with 10 µm fingers and 7.0 µA/µm with 20 µm fingers (`test_table_holds_ten_micron_fingers_and_refuses_others`). The tables therefore hold only 10 µm fingers, the finger of M_CD and P_CG, and `Table.check_finger` refuses any other. The first cut's M_CS has 5 µm fingers, so the sizing engine must draw it again.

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

## Block

| Port | Direction | Function |
|---|---|---|
| TX | in | transmitter, 50 Ω, AC-coupled |
| ANT | inout | antenna, 50 Ω, AC-coupled |
| RX | out | receiver, 50 Ω, AC-coupled |
| VDD | supply | 1.2 V ± 5 % from a regulated rail |
| VSS | supply | ground and substrate |
| VB_CD, VB_CG, VB_CS | in | gate biases, driven from the benches until the bias block lands |

## Benches

The benches in `benches/` are plain ngspice decks that `signoff` runs at every corner. Until the bias block exists, the benches bias the cell from `benches/qcirc_2g4_bias.inc`, which is generated from the sizes file. It holds the stack current with an ideal servo on VB_CG, feeds the CS current divided by the unit count into one M_CS unit as a diode, and ties VB_CD to VDD. The servo's VB_CG is printed as `vb_cg_v`, so you can see where a real bias would run out of headroom.

The sparam bench drives each port in turn from a 1 V source behind 50 Ω, and `python -m circulator sparams` computes the S-matrix as S_ij = 2 V_i − δ_ij. Each figure is the worst point of the band from `fstart` to `fstop` in 10 MHz steps. The tests compare this matrix with ngspice's own `.sp` and with scikit-rf's conversion of the Y-matrix of the same cell.

## Extraction and the well of P_CG

The cell is extracted with wire resistance (`parasitics = "rc"`), because the gate feeds and the X and RXI straps are tens of micrometres long. Magic's IHP extraction rules give n-wells no capacitance to the substrate, so the well of P_CG, which sits on X, is missing from the extracted netlist. `make well` stands in for it, and CI runs it:

1. `$PYTHON_EXE -m circulator well-area` measures the merged NWell of the GDS. The step accepts exactly one well, because P_CG's is the only one drawn so far.
2. `signoff sim ... sparam --samples 0` runs the sparam bench on the extracted netlist at every locked corner.
3. `python -m circulator well` computes the well's capacitance at each corner's V(X) and temperature, adds it between the PMOS bulk net and VSS in a copy of each run's netlist, runs ngspice again and judges the binding sparam rows. It fails on a missed row that is not in `signoff/pending`.

The capacitance comes from the kit's n-well junction data in `diodes.lib`, the area, sidewall and corner terms of the isolation box's n-well (`ddnwpsub` at xd = 0), with SPICE's temperature update. The kit has no plain n-well diode with area and perimeter terms. The ESD cells' substrate diode gives about 0.4 times as much for the same well, so the figure errs high. `tests/test_well.py` compares the formula with a hand value and with an ngspice .ac of the kit's diode.

| Corner | V(X) | Temperature | Well capacitance |
|---|---|---|---|
| tt | 0.633 V | 27 °C | 38.5 fF |
| ss_hot | 0.558 V | 85 °C | 40.1 fF |
| ss_room | 0.531 V | 27 °C | 39.7 fF |
| ff_cold | 0.704 V | −40 °C | 34.9 fF |

The first cut's well is 229.4 µm² with a perimeter of 60.6 µm.

## Status

The figures below are on the first-cut sizes, from three runs on 2026-12-20: `signoff run signoff/qcirc_2g4.toml` as landed (capacitance only), the same with `parasitics = "rc"`, and `make well` on the RC view. Power includes the CS reference current of the bench stand-in but not the servo, reference and trim of the bias block, which are not built yet. Each cell gives the landed, RC and RC-with-well figures.

| Figure | Limit | tt | ss_hot | ss_room | ff_cold |
|---|---|---|---|---|---|
| t21_db | ≥ −8 | −6.20 / −6.27 / −6.28 | −5.96 / −6.05 / −6.06 | −5.95 / −6.03 / −6.03 | −6.43 / −6.48 / −6.48 |
| t32_db | ≥ −8 | −7.38 / −7.79 / −7.79 | −7.73 / **−8.17** / **−8.17** | −7.70 / **−8.13** / **−8.13** | −7.05 / −7.45 / −7.45 |
| is31_db, untrimmed | ≥ 15 | 35.2 / 28.9 / 28.7 | 36.8 / 33.7 / 33.3 | 34.6 / 28.6 / 28.4 | 28.6 / 24.2 / 24.1 |
| rl1_db | ≥ 6 | 6.78 / 6.49 / 6.49 | 6.20 / **5.96** / **5.95** | 6.79 / 6.50 / 6.49 | 7.44 / 7.10 / 7.09 |
| rl2_db | ≥ 6 | 6.87 / 7.83 / 7.81 | 7.43 / 8.42 / 8.39 | 6.88 / 7.84 / 7.81 | 6.26 / 7.19 / 7.18 |
| rl3_db | ≥ 6 | 6.43 / 6.14 / 6.13 | 6.30 / 6.14 / 6.13 | 6.76 / 6.53 / 6.52 | 6.86 / 6.47 / 6.47 |
| power_mw at 1.2 V | ≤ 6 | 2.78 | 2.77 | 2.77 | 2.78 |
| vb_cg_v of the stand-in | ≥ 0.06 with a real bias | 0.034 | −0.096 | −0.152 | 0.149 |

Wire resistance takes t32 below its limit at ss_hot and ss_room and rl1 at ss_hot. Both rows stay in `signoff/pending` until the sizing engine re-sizes the block. The well moves no figure by more than 0.45 dB (is31 at ss_hot) and t32 by less than 0.01 dB.

The layout is 186.6 µm square (34,834 µm², limit 40,000 µm²) and passes DRC, LVS and extraction. The three layout faults (TX shorted to a bias net, a Metal5 spacing cut, the guard ring deleted) are each caught by LVS, DRC and the guard-ring check.

With the revised plan's bias at its rail (VB_CG at VSS, VB_CD at VDD − 50 mV), the first cut fails at ss_room on the schematic: the stack carries 0.64 mA of its 2.2 mA target, RXI falls to 0.049 V, M_CS is 130 mV short of saturation, and t21 and t32 reach −8.62 dB and −10.66 dB. `tests/test_railed_bias.py` holds this case, and it is listed as `tests:ss_room_railed_bias` until the sizing engine re-sizes the block.

The rows and faults that are still open are listed in `signoff/pending`. Some open items cannot stand there, because `signoff` refuses a pending row under which nothing fails:

- The is31 row is met at every corner without trim, so it is not listed, although the calibration loop that the row names does not exist yet.
- The p1db, nf, iref and yield stretch rows have no bench yet and are reported as not measured.
- The faults "CS width halved" and "reference mirror ratio doubled" are not built, because the trim and the reference they need do not exist yet. With no [[fault]] entry nothing fails under their rows, so `signoff` refuses to list them.
- `signoff sim` exits 1 whenever a row misses or is not measured, so `make schematic` stops after its first bench while the trim rows are open, and CI does not run it yet. The schematic figures come from `signoff sim ... sparam --schematic --samples 0`, run by hand.
- The schematic view has no n-well capacitance either, because the kit's MOS model has none for the well to the substrate.
