# qcirc: quasi-circulator sizing tool

`circulator` is a Python sizing tool and the block that it sizes: `qcirc_2g4`, an inductorless current-reuse active quasi-circulator for a 2.4 GHz shared-antenna radio on IHP SG13G2. The core follows Fig. 1(b) and Section II of "A 30 GHz Active Quasi-Circulator With Current-Reuse Technique in 0.18 μm CMOS Technology". A common-drain device (M_CD) carries TX to ANT, a common-gate PMOS (P_CG) that reuses its current carries ANT to RX, and a common-source device (M_CS) cancels the TX leak at RX. There are no spirals, so every port is matched resistively or by 1/gm.

The tool writes the schematic from a sizes file, draws the layout with the PDK's PCells and hands both to `signoff`, which runs DRC, LVS, extraction and the benches over the locked corners and mismatch.

## Commands

You need two commands, run from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds the 2.4 GHz block (Python environment, netlist, layout, guard-ring check) and runs `signoff run signoff/qcirc_2g4.toml` |
| `make test` | the same build, the tests, and the same sign-off run |

Both set up everything they use: the first run creates a virtual environment in `build/venv` and installs numpy, scipy, scikit-rf and pytest from PyPI, all of which are served, so no package was replaced.

## What the machine must have

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners |
| ngspice 45 with the IHP OSDI models | benches and tests |
| KLayout's Python module in `$PYTHON_EXE` | the layout generator and the guard-ring check |
| Magic and Netgen | used by `signoff` for LVS and extraction |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks |

`signoff` judges and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Steps

Each step reads files and writes files, so make rebuilds only what changed.

| Step | Command | Output |
|---|---|---|
| netlist | `python -m circulator netlist` | `cells/qcirc_2g4.spice` and the bench bias stand-in `benches/qcirc_2g4_bias.inc` |
| layout | `$PYTHON_EXE -m circulator layout` | `build/gds/qcirc_2g4.gds` |
| guard-ring check | `make ringcheck` | a pass or a list of gates outside a closed tap loop |
| S-parameters | `python -m circulator sparams FOLDER` | the figures of the sparam bench from its three .ac runs |

The gm/ID tables, the sizing engine, the bias block with its trim and calibration loop, and the hand-over views are not built yet. Until the sizing engine lands, `design/qcirc_2g4.toml` holds first-cut sizes from the feasibility point of the architecture.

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

## Status

The figures below come from `signoff run signoff/qcirc_2g4.toml` on the extracted view, and from `signoff sim` with `--schematic`, both on the first-cut sizes. Power includes the CS reference current of the bench stand-in but not the servo, reference and trim of the bias block, which are not built yet.

| Figure | Limit | tt (sch / ext) | ss_hot (sch / ext) | ff_cold (sch / ext) |
|---|---|---|---|---|
| t21_db | ≥ −8 | −6.02 / −6.20 | −5.77 / −5.96 | −6.25 / −6.43 |
| t32_db | ≥ −8 | −7.26 / −7.38 | −7.62 / −7.73 | −6.94 / −7.05 |
| is31_db, untrimmed | ≥ 15 | 36.2 / 35.2 | 42.2 / 36.8 | 28.3 / 28.6 |
| rl1_db | ≥ 6 | 7.10 / 6.78 | 6.48 / 6.20 | 7.80 / 7.44 |
| rl2_db | ≥ 6 | 6.92 / 6.87 | 7.50 / 7.43 | 6.31 / 6.26 |
| rl3_db | ≥ 6 | 6.76 / 6.43 | 6.62 / 6.30 | 7.24 / 6.86 |
| power_mw at 1.2 V | ≤ 6 | 2.78 / 2.78 | 2.77 / 2.77 | 2.78 / 2.78 |
| vb_cg_v of the stand-in | ≥ 0.06 with a real bias | 0.037 | −0.093 | 0.151 |

The layout is 186.6 µm square (34,834 µm², limit 40,000 µm²) and passes DRC, LVS and extraction. The three layout faults (TX shorted to a bias net, a Metal5 spacing cut, the guard ring deleted) are each caught by LVS, DRC and the guard-ring check.

The binding rows that are still open are listed in `signoff/pending`. Some open items cannot stand there, because `signoff` refuses a pending row under which nothing fails:

- The is31 row is met at every corner without trim, so it is not listed, although the calibration loop that the row names does not exist yet.
- The p1db, nf, iref and yield stretch rows have no bench yet and are reported as not measured.
- The faults "CS width halved" and "reference mirror ratio doubled" are not built, because the trim and the reference they need do not exist yet.
- `signoff sim --schematic` exits with an error on the sparam bench while the trim rows are not measured, so the schematic view is checked with `make schematic`, which CI does not run yet.
