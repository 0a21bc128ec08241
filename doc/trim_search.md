# Trim search

The trim search sets the 4-bit trim code TRIM[3:0] by trying the codes 0 to 15 in turn and keeping the best one. An analog comparator outside this block decides once per code whether the present code beats the best code so far. A code beats only when it is strictly better. Of two equal codes the lower one is kept.

The same logic is written twice. `rtl/trim_search.v` is plain Verilog-2005 for Icarus Verilog and Yosys. The subcircuit `trim_search` in `benches/trim_search.inc` is an XSPICE model with analog ports for the ngspice benches, and its counter is described by the state table `benches/trim_search.state`.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| CLK | input | One code for each clock period |
| BEATS | input | Comparator decision for the present code, sampled on the rising edge of CLK |
| TRIM[3:0] | output | Present code during the search, best code after it |
| LOAD | output | High while CLK is high in a period whose code was taken |
| DONE | output | Asserted after the sixteenth falling edge of CLK |
| rst | input | Asynchronous reset, active high (Verilog only) |

In the XSPICE model the ports are analog. CLK switches at vdd/2. BEATS is a 1 at any voltage above 0 V and a 0 at 0 V or below. The tests drive it with +1 V and -1 V. The outputs swing from 0 V to vdd.

| Parameter | Default | Description |
|-----------|---------|-------------|
| vdd | 1.2 | Output high level and CLK threshold (V) |
| state_file | trim_search.state | Path of `benches/trim_search.state` |

## Operation

Each code is applied for one clock period. While CLK is low the analog side settles and the comparator presents BEATS. The rising edge decides, and the falling edge moves on to the next code.

| Event | Condition | Action |
|-------|-----------|--------|
| Reset or start of a simulation | | present, best, load and done are cleared |
| Rising edge of CLK | done is low | take = (present = 0) or BEATS. If take is high, best is set to present. load is set to take. |
| Falling edge of CLK | done is low | load is cleared. If present is 15, done is set, otherwise present is incremented. |

| Output | Value |
|--------|-------|
| TRIM[3:0] | best when done is high, present otherwise |
| LOAD | load and CLK |
| DONE | done |

Code 0 is always taken, and BEATS is ignored in the first period. After 16 clock periods DONE is asserted and TRIM holds the best code. Nothing changes after that until the next reset. You can use LOAD to track the detector while a better code is applied and to hold it otherwise.

Because a single flop cannot set on the rising edge and clear on the falling one, the load register is kept as two parity flops, one for each edge, and load is their difference. This leaves LOAD free of glitches at both clock edges.

## Using the XSPICE model

You instantiate the model with the absolute path of the state table:

```
.include /path/to/benches/trim_search.inc
Xtrim CLK BEATS TRIM0 TRIM1 TRIM2 TRIM3 LOAD DONE trim_search vdd={vdd} state_file="/path/to/benches/trim_search.state"
```

A relative state_file is looked up beside the top-level deck, then in the folder named by NGSPICE_INPUT_DIR and then in the current folder, never beside the include file. If the table is not found, ngspice stops with "D_STATE: failed to open state file".

Every flop and the counter start at 0, and all outputs are at 0 V in an operating point. XSPICE returns to this state in every .op and .ac analysis, so a bench that needs another trim code there must drive TRIM from separate sources.

The bridges and gates switch in 50 ps and the flops 100 ps after their clock. LOAD rises about 0.3 ns after CLK and falls about 0.15 ns after it.

## Verification

You run the checks with `make rtl`, defined in `rtl/Makefile.inc`, which runs `tests/test_trimsearch.py`. The Python module `circulator.trimsearch` drives both models:

| Function | Description |
|----------|-------------|
| `reference_code(magnitudes)` | Code of least magnitude among 16 values, the lower code on a tie |
| `decisions(magnitudes)` | The 15 BEATS bits that a perfect comparator gives for codes 1 to 15 |
| `run_verilog(decisions, folder)` | Code found by the Icarus testbench |
| `run_xspice(decisions, folder, period_ns=100)` | Code found by the XSPICE model in ngspice |

The testbench `rtl/tb_trim_search.v` takes the decisions as a plusarg of exactly 15 characters of 0 and 1, the first for code 1 (for example `+decisions=010000000001000`). It prints `code = N` and `done = 1` at the end. It stops with an error and a non-zero exit status when the plusarg is missing or garbled, when TRIM differs from the present code during the search, or when LOAD does not follow the decisions.

The XSPICE run fails unless all outputs are within 50 mV of 0 V in the operating point, LOAD pulses exactly once for every code taken, and each pulse rises within 0.5 ns of a rising edge of CLK and falls within 0.5 ns of the following falling edge. At the end DONE must be high, LOAD low and every TRIM bit within 50 mV of 0 V or vdd.

The tests feed the same decisions to both models and compare the codes with `reference_code` for these cases:

| Case | Expected code |
|------|---------------|
| Every later code worse than code 0 | 0 |
| Every code better than the one before | 15 |
| Equal least magnitudes at codes 4 and 9 | 4 |
| Several improvements, the last at code 11 | 11 |

They also check BEATS at 0 V as a 0, a 10 ns clock period, the refusal of garbled magnitudes, decisions and plusargs, a missing state table, and synthesis with Yosys.
