# Isolated p-well for M_CD

M_CD normally sits in the substrate, so its body is at VSS and the body effect raises its threshold. The transistor can instead be placed in a p-well of its own, which lets its body be tied to its source X. The p-well is isolated from the substrate by the n-buried layer (nBuLay) underneath and by an n-well ring around it, and the ring is tied to a net of its own.

The test cell `isolated_nmos` checks whether this drawing is usable on SG13G2. The kit's DRC decks pass it, and the signoff extraction keeps the body as its own net, so the sizing engine may offer "M_CD's body at X".

## The test cell

The cell is drawn by `circulator/isolated.py` with the kit's PCells and the placement helpers of `circulator/layout.py`. From the inside out it contains:

- one sg13_lv_nmos (w=20u, l=0.13u, ng=2), with source and drain strapped on Metal2 and the gates joined on Metal1,
- a ptap1 ring on B, 0.8 um from the transistor's Activ and gate strap,
- an ntap1 ring on NISO in an n-well frame 1.48 um wide, 0.6 um outside the body tie,
- nBuLay under the n-well and everything inside it,
- a ptap1 ring on VSS, 1.0 um outside the n-well.

The ntap1 PCell already draws nBuLay under its strips, out to the n-well's outer edge. The generator adds one nBuLay box (32/0) that closes the middle.

| Port | Layer | Connects to |
|------|-------|-------------|
| D | Metal2 | drain strap |
| S | Metal2 | source strap |
| G | Metal1 | gate strap |
| B | Metal1 | ptap1 ring inside the isolated p-well |
| NISO | Metal1 | ntap1 ring, n-well and nBuLay |
| VSS | Metal1 | ptap1 ring in the substrate |

The schematic `tests/cases/isolated_nmos.spice` holds only the transistor, with its bulk on B. Magic's IHP extraction has no device for the p-well to nBuLay or the nBuLay to substrate junction, so NISO and VSS carry no device in the schematic either.

The kit's rules for an NMOS in an isolated p-well are the nmosi rules of the maximal deck and the nBuLay table of the main deck. The drawing keeps them with margin:

| Rule | Requirement | Limit | Drawn |
|------|-------------|-------|-------|
| nmosi.b | nBuLay enclosure of Activ in the isolated p-well | at least 1.24 um | 2.08 um |
| nmosi.c | NWell space to Activ in the isolated p-well | at least 0.39 um | 0.60 um |
| nmosi.d | width of the NWell and nBuLay ring | at least 0.62 um | 1.48 um |
| NBL.f | nBuLay space to unrelated P+Activ | at least 0.50 um | 1.00 um |

## Running the test

You write the GDS to a scratch folder and run signoff from a copy of the project in that folder, because a run empties `build/signoff` and the repository holds no configuration for this cell. Below, `SCRATCH` stands for the scratch folder's absolute path, and the first two commands run from the project's root:

```
$PYTHON_EXE -m circulator.isolated --out SCRATCH/isolated_nmos/isolated_nmos.gds
rsync -a --exclude build ./ SCRATCH/project/
cd SCRATCH/project
signoff validate signoff/isolated_nmos.toml
signoff run signoff/isolated_nmos.toml --only drc,lvs -v
signoff extract signoff/isolated_nmos.toml isolated_nmos
```

The two configuration files are written into the copy only. `signoff/isolated_nmos.toml` is:

```
include = "signoff/isolated_nmos.limits.toml"

[[cell]]
name = "isolated_nmos"
layout = "SCRATCH/isolated_nmos/isolated_nmos.gds"
schematic = "tests/cases/isolated_nmos.spice"
ports = "D G S B NISO VSS"
```

`signoff/isolated_nmos.limits.toml` sets `kind = "analog"` and `kit = "ihp-sg13g2"` and lists three corners (tt, ss_hot and ff_cold), taken from `signoff/qcirc_2g4.limits.toml` without their parameters. The verdict is SIGNOFF PARTIAL, because `--only` leaves the other checks out.

## Results

| Run | Result |
|-----|--------|
| drc (kit's main and maximal KLayout decks) | no violation, with NBL.b to NBL.f run by the main deck and NBL.a and nmosi.b, c, d, f and g by the maximal deck |
| lvs (Magic and netgen) | 1 device and 6 ports match, port order as configured |
| signoff extract | both fingers have their bulk on B, and B is joined to neither VSS nor NISO |
| control without nBuLay | lvs fails with "the ports B and VSS are shorted (that net is the substrate's)" |
| control at M_CD's size (w=200u, ng=20) | drc clean, lvs match, cell 22.3 um by 22.3 um |
| control with the body tie 2 um from the transistor | drc clean, lvs match |
| kit's KLayout LVS (`run_lvs.py`), not part of signoff | match, with the body on its own net behind a ptap1 tie device |

The extracted netlist of the test cell is:

```
.subckt isolated_nmos D G S B NISO VSS
X0 D G S B sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
* and 15 wiring capacitors, among them 1.93 fF from B to NISO
.ends isolated_nmos
```

The kit's KLayout deck compares ptap1 and ntap1 as tie devices, while signoff treats them as wires. The KLayout run therefore used a schematic of its own in the scratch folder with the three ties added, and that schematic is not kept.

## Limitations

The extracted netlist has no junction between B and NISO or between NISO and VSS, only wiring capacitance. With the body at X, the p-well junction loads X, so a simulation must add it the way `circulator/well.py` adds P_CG's n-well. The kit models both junctions in the `isolbox` subcircuit of `diodes.lib` (dpwdnw and ddnwpsub). In the test cell the isolated p-well is 93.5 um2, and the nBuLay is 165.6 um2 with a perimeter of 54.6 um. NISO must be held at or above X (at VDD, for example) to keep both junctions reverse-biased.

The test did not run pex, spec, lef, antenna or density rules, and it did not change the circulator layout. The kit's `isolbox` PCell was not used. Its Recog.diode marker and `isolbox` text matter only to the kit's KLayout LVS, which extracts an isolbox device from them, and Magic would not match that device.
