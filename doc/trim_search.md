# Trim search

The trim search sets the 4-bit trim code TRIM[3:0] by climbing from code 8 towards the neighbouring code that reads lower. Each comparison of the best code with a candidate takes two readings, one of the candidate right after a period of the best code and one of the best code right after the candidate. A carry check then compares codes 6 to 9 with the code two steps away, because the DAC can step backward at its 7-to-8 carry. An analog comparator outside this block compares consecutive readings and presents two bits at every rising edge of CLK.

The same search is written three times, and the three must agree in every period:

- `circulator.trimsearch` is the reference model in Python.
- `rtl/trim_search.v` is a hand-written FSM in plain Verilog-2005 for Icarus Verilog and Yosys.
- The subcircuit `trim_search` in `benches/trim_search.inc` is an XSPICE model for the ngspice benches. Its d_state reads the state table `benches/trim_search.state`, which is generated from the Python model.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| CLK | input | One code is held for each clock period, and the rising edge ends the period |
| BEATS | input | The reading of the period just ended is lower than the one before by more than the threshold |
| WORSE | input | The reading of the period just ended is higher than the one before by more than the threshold |
| TRIM[3:0] | output | The code held in the present period, and the best code once DONE is asserted |
| DONE | output | Asserted when the search has ended |
| rst | input | Asynchronous reset to INIT, active high (Verilog only) |

BEATS and WORSE both low means a tie. The comparator, its threshold and the holds of the readings belong to the bench, which strobes them from CLK.

In the XSPICE model the ports are analog. CLK switches at vdd/2. BEATS and WORSE are a 1 at any voltage above 0 V and a 0 at 0 V or below. The outputs swing from 0 V to vdd.

| Parameter | Default | Description |
|-----------|---------|-------------|
| vdd | 1.2 | Output high level and CLK threshold (V) |
| state_file | trim_search.state | Path of `benches/trim_search.state` |

## Operation

The search is always in one of five phases, and each phase lasts one clock period.

| Phase | TRIM | DONE | At the rising edge that ends it |
|-------|------|------|---------------------------------|
| INIT | 8 | low | The climb from 8 chooses its first candidate |
| PROBE | candidate n | low | RETURN follows |
| RETURN | best code b | low | The reading of b is compared with the reading of n before it |
| CONFIRM | new best code b | low | The next comparison is chosen |
| DONE | b | high | Nothing changes until the next reset |

The candidate n wins a comparison when n > b and WORSE is high, or when n < b and BEATS is low. A candidate above the best code must therefore read lower than it by more than the threshold, while a candidate below it wins unless the best code reads lower by more than the threshold. A tie thus goes to the lower code. The 16-code sweep of the sparam bench follows the same rule and picks the lower of two equal codes.

When n wins, it becomes the best code and CONFIRM holds it for one period without a decision. When n loses, the next PROBE follows at once, because RETURN has already held b. Every comparison thus starts after a period of b.

### Climb

A climb from a code c starts with b = c and goes up first:

1. Going up, b is compared with b + 1 while b < 15. Each win moves b up. The first loss, or b = 15, ends the climb if b has moved up, and turns the climb down otherwise.
2. Going down, b is compared with b − 1 while b > 0. Each win moves b down, and the first loss or b = 0 ends the climb.

### Carry check

When a climb ends on code 6, 7, 8 or 9 and that code has not had its carry check yet, b is compared with its partner p (8 for 6, 9 for 7, 6 for 8 and 7 for 9) by the same rule. If p wins, it becomes the best code, CONFIRM holds it, and a new climb starts from p going up, followed by the carry check again. If p loses, or the climb ends outside 6 to 9 or on a code already checked, the search enters DONE.

A DAC that steps backward at the 7-to-8 carry gives |S31| two minima, and a climb that compares neighbours alone can end on the wrong one. Finding C3 of the plan's design review (section "Revision for the sign-off budget") places code 8 at position 6.7, where the sweep picks 9 and a bisection or a climb ends on 7. With the carry check the search ends on 9 from both 7 and 8.

### Paired readings

A reading taken after a jump from another code keeps a settling residue that pulls it towards that code. In a comparison the reading of n follows b and the reading of b follows n, so to first order the residue moves the two readings by the same amount towards each other. The sign of the settled difference is kept as long as less than half of each jump remains at the reading, whatever the period (finding C4 of the same section).

### Registers

The Verilog keeps the search in these registers, and the XSPICE model numbers their reachable combinations as the states of its table.

| Register | Width | Description |
|----------|-------|-------------|
| phase | 3 | INIT, PROBE, RETURN, CONFIRM or DONE |
| best | 4 | The best code b, 8 after a reset |
| candidate | 4 | The candidate n of the present comparison |
| down | 1 | The climb goes down |
| moved | 1 | The climb has moved up |
| carry | 1 | The present comparison is a carry check |
| checked | 4 | The codes 6 to 9 that have had their carry check |

## Timing

The search decides on the rising edge of CLK, and BEATS and WORSE must be settled before it. In the XSPICE model every bridge and the d_state switch in 50 ps, instead of the XSPICE default of 1 ns. The outputs start to move 100 ps after CLK crosses vdd/2 and reach their new level 150 ps after it. In the Verilog the outputs are decoded from the state registers.

Every operating point of the XSPICE model is in INIT, with TRIM at code 8 and DONE low. XSPICE returns to this state in every .op and .ac analysis, so a bench that needs another trim code there must drive TRIM from separate sources.

The bench's cost is the number of periods times the period. The search takes 7 periods when it ends on code 8 and 72 at most.

| Search | Periods |
|--------|---------|
| Ends on 8 (both neighbours and the partner 6 lose) | 7 |
| Ends on 9 with the backward DAC step at the carry | 8 |
| Null at 7.45 with a settling residue of 2 % | 10 |
| Ends on 11 | 12 |
| Ends on 4 | 17 |
| Ends on 15 | 22 |
| Ends on 0 | 27 |
| Any null of a monotonic DAC | 7 to 27 |
| Any null of a DAC that steps back by 0.3 to 1.9 codes at the carry | 7 to 28 |
| Longest path through the state table | 72 |

## Using the XSPICE model

You instantiate the model with the absolute path of the state table:

```
.include /path/to/benches/trim_search.inc
Xtrim CLK BEATS WORSE TRIM0 TRIM1 TRIM2 TRIM3 DONE trim_search vdd={vdd} state_file="/path/to/benches/trim_search.state"
```

A relative state_file is looked up beside the top-level deck, then in the folder named by NGSPICE_INPUT_DIR and then in the current folder, never beside the include file. If the table is not found, ngspice stops with "D_STATE: failed to open state file". A table that d_state cannot parse gives "D_STATE: state file was not read successfully", and ngspice goes on with exit status 0, so a bench must treat that line as an error.

The state table is generated, and you must not edit it. After a change to the search in `circulator/trimsearch.py` you write it again with

```
python -m circulator.trimsearch --state benches/trim_search.state
```

and commit it with the change. The table holds 936 states, numbered from INIT at 0. Each state line gives the state, the outputs TRIM0 to TRIM3 and DONE as 0s or 1s, the inputs BEATS and WORSE, and the next state after `->`. An input of x matches either value. A RETURN state has a second line, a continuation with the inputs and the next state only, for the other value of the bit that decides it. A comment above each state names its phase, its codes and its direction.

## Verification

You run the checks with `make rtl`, defined in `rtl/Makefile.inc`, which runs `tests/test_trimsearch.py`. The Python module `circulator.trimsearch` provides the reference and drives both simulators:

| Function | Description |
|----------|-------------|
| `simulate(reading, start=8, threshold=1e-3)` | Runs the search against `reading(codes)`, which returns the reading of the last of the codes held so far, and returns the final code, the code of each period, the (beats, worse) pair at each edge and the readings |
| `replay(edges)` | The final code, and the code and DONE of each period, for a list of (beats, worse) pairs |
| `reference_code(magnitudes)` | The code of least magnitude among 16 values, the lower code on a tie, with the picker of the 16-code sweep |
| `state_table(start=8)` | The text of the state table |
| `run_verilog(edges, folder)` | The same as `replay`, from the Icarus testbench |
| `run_xspice(edges, folder, period_ns=100)` | The same as `replay`, from the XSPICE model in ngspice |

The first edge of a search carries no comparison, and `simulate` gives it (0, 0). A reading that is not a finite number, a garbled edge, and too few edges for the search to end raise ValueError.

The testbench `rtl/tb_trim_search.v` takes the edges as one digit from 0 to 3 for each rising edge, 2 × BEATS + WORSE, in a plusarg of at most 255 characters (for example `+edges=0122121212`). It applies the bits of each edge a quarter period before it and prints `period K: trim = N, done = D` for every period, then `code = N` and `done = 1`. It stops with ERROR and a non-zero exit status when the plusarg is missing, empty, too long or holds another character, when the edges run out before DONE, when an output is unknown, when TRIM or DONE change after DONE, or when a reset without a clock does not return TRIM to 8 with DONE low.

The XSPICE run fails unless the operating point holds code 8 with DONE low, every output crosses vdd/2 only within 0.5 ns after a rising edge of CLK, every output is within 50 mV of 0 V or vdd in the middle of each period, and DONE is high after the last edge.

The tests run every case below through `simulate`, replay its edges in the Verilog and in XSPICE, and require the same code in every period and a final code equal to `reference_code` of the settled readings.

| Case | Final code |
|------|------------|
| Best code 0 | 0 |
| Best code 15 | 15 |
| Exact tie of codes 9 and 10, met climbing up | 9 |
| Exact tie of codes 4 and 5, met climbing down | 4 |
| Code 10 two thresholds under code 9, and the values swapped | 10 and 9 |
| Readings 1.5, 0.5, 0.8, 0.2 and 1.2 at codes 6 to 10 (finding C3) | 9 |
| \|x − 7.45\| with x = code + 0.02 (previous code − code) (finding C4) | 7 |
| Readings in dB that end on 11, and ones that climb down to 4 | 11 and 4 |

They also replay the longest path through the state table, take every one of its 1,232 transitions in the Verilog (270 runs), visit every one of its states in XSPICE (46 runs), check that DONE and TRIM hold after the search, and run XSPICE with 0 V for a 0, with 10 mV for a 1, and with 10 ns and 1 µs periods. In Python alone, the search must end on `reference_code` from code 7 in the C3 case, for every null from 0 to 15 in steps of 0.01 code with a monotonic DAC, with and without the 2 % residue, and for every such null with codes 8 to 15 shifted down by 0.3 to 1.9 codes, exact ties aside. Garbled readings, options, edges and plusargs, a missing or garbled state table and a search that does not end must fail, the committed state table must equal the generated one, and Yosys must synthesize the module (`synth -top trim_search; check -assert`).
