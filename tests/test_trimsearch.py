"""The trim search in Python, Verilog and XSPICE against its reference."""

import functools
import math
import shutil
import subprocess

import pytest

from circulator import trimsearch

CODES = trimsearch.CODES
# the grid of nulls, in hundredths of a code so that equal readings are exactly equal
NULLS = range(0, 100 * (CODES - 1) + 1)


def settled(values):
    return lambda codes: values[codes[-1]]


def residue(null, share):
    """|x - null| with the code's position x pulled towards the code of the period before by share."""
    def reading(codes):
        code = codes[-1]
        previous = codes[-2] if len(codes) > 1 else code
        return abs(code + share * (previous - code) - null)
    return reading


def magnitudes(null, floor):
    return [floor + 0.01 * abs(code - null) for code in range(CODES)]


def decibels(values):
    return lambda codes: 20 * math.log10(values[codes[-1]])


def near_tie(lower):
    values = [abs(code - 9.5) for code in range(CODES)]
    values[lower] -= 2 * trimsearch.THRESHOLD
    return values


C3 = [1.5 + 0.4 * (6 - code) for code in range(6)] + [1.5, 0.5, 0.8, 0.2, 1.2] \
    + [1.2 + 0.4 * (code - 10) for code in range(11, CODES)]
C4 = [abs(code - 7.45) for code in range(CODES)]

# name: reading, settled readings, expected code
CASES = {
    "best at code 0": (settled([0.5 + 0.1 * code for code in range(CODES)]),
                       [0.5 + 0.1 * code for code in range(CODES)], 0),
    "best at code 15": (settled([2.0 - 0.1 * code for code in range(CODES)]),
                        [2.0 - 0.1 * code for code in range(CODES)], 15),
    "exact tie of codes 9 and 10, met climbing up": (settled([abs(code - 9.5) for code in range(CODES)]),
                                                     [abs(code - 9.5) for code in range(CODES)], 9),
    "exact tie of codes 4 and 5, met climbing down": (settled([abs(code - 4.5) for code in range(CODES)]),
                                                      [abs(code - 4.5) for code in range(CODES)], 4),
    "code 10 two thresholds under code 9": (settled(near_tie(10)), near_tie(10), 10),
    "code 9 two thresholds under code 10": (settled(near_tie(9)), near_tie(9), 9),
    "backward DAC step at the carry": (settled(C3), C3, 9),
    "settling residue of 2 %, null at 7.45": (residue(7.45, 0.02), C4, 7),
    "ends at code 11, read in dB": (decibels(magnitudes(11.3, 0.002)), magnitudes(11.3, 0.002), 11),
    "climbs down to code 4, read in dB": (decibels(magnitudes(3.7, 0.003)), magnitudes(3.7, 0.003), 4),
}


def codes(periods):
    return " ".join(str(code) for code in periods)


# the three models on the same comparator edges

@pytest.mark.parametrize("name", CASES)
def test_python_verilog_and_xspice_agree(name, tmp_path):
    reading, values, expected = CASES[name]
    reference = trimsearch.reference_code(values)
    search = trimsearch.simulate(reading)
    verilog = trimsearch.run_verilog(search.edges, tmp_path / "verilog")
    xspice = trimsearch.run_xspice(search.edges, tmp_path / "xspice")
    print(f"{name}: {len(search.periods)} periods ({codes(search.periods)}), Python {search.code}, "
          f"Verilog {verilog.code}, XSPICE {xspice.code}, reference {reference}")
    assert reference == expected
    assert search.code == reference
    assert verilog.periods == search.periods
    assert xspice.periods == search.periods
    assert verilog.code == xspice.code == search.code
    assert not any(verilog.done) and not any(xspice.done)


def test_done_holds_after_the_search(tmp_path):
    search = trimsearch.simulate(CASES["ends at code 11, read in dB"][0])
    edges = search.edges + [(1, 1), (0, 1), (1, 0), (0, 0)]
    python = trimsearch.replay(edges)
    verilog = trimsearch.run_verilog(edges, tmp_path / "verilog")
    xspice = trimsearch.run_xspice(edges, tmp_path / "xspice")
    print(f"four edges after DONE: Python {codes(python.periods[-4:])}, Verilog {codes(verilog.periods[-4:])}, "
          f"XSPICE {codes(xspice.periods[-4:])}, DONE {xspice.done[-4:]}")
    assert python.periods[-4:] == [11] * 4 and python.done[-4:] == [1] * 4
    assert verilog == python
    assert xspice == python


def test_longest_search(tmp_path):
    states, moves = trimsearch.graph()
    longest = trimsearch.longest()

    # follow the inputs that keep the most periods ahead
    @functools.lru_cache(maxsize=None)
    def ahead(number):
        if states[number].phase == trimsearch.DONE:
            return 0
        return 1 + max(ahead(after) for after in moves[number])

    edges, number = [], 0
    while states[number].phase != trimsearch.DONE:
        index = max(range(len(trimsearch.INPUTS)), key=lambda index: ahead(moves[number][index]))
        edges.append(trimsearch.INPUTS[index])
        number = moves[number][index]
    python = trimsearch.replay(edges)
    verilog = trimsearch.run_verilog(edges, tmp_path / "verilog")
    xspice = trimsearch.run_xspice(edges, tmp_path / "xspice", period_ns=10.0)
    print(f"longest search: {len(edges)} periods of at most {longest}, ends on {python.code} "
          f"({codes(python.periods)}), Verilog {verilog.code}, XSPICE {xspice.code}")
    assert len(edges) == longest
    assert verilog == python
    assert xspice == python


def cover(transitions):
    """Edges from INIT to DONE that together visit every state of the table, or take every transition."""
    states, moves = trimsearch.graph()
    if transitions:
        remaining = {(number, after) for number, following in enumerate(moves)
                     if states[number].phase != trimsearch.DONE for after in following}
    else:
        remaining = set(range(len(states)))
    runs = []
    while remaining:

        # find the way to DONE that covers the most of the rest
        @functools.lru_cache(maxsize=None)
        def best(number):
            gain = 0 if transitions else int(number in remaining)
            if states[number].phase == trimsearch.DONE:
                return gain, ()
            ways = []
            for index, after in enumerate(moves[number]):
                ahead, inputs = best(after)
                ways.append((gain + ahead + int(transitions and (number, after) in remaining), (index,) + inputs))
            return max(ways, key=lambda way: (way[0], -len(way[1])))

        # vary the inputs of the edges that decide nothing
        covered, inputs = best(0)
        assert covered or 0 in remaining, f"{len(remaining)} items of the state table out of reach"
        number, edges = 0, []
        remaining.discard(number)
        for index in inputs:
            if len(set(moves[number])) == 1:
                index = len(edges) % len(trimsearch.INPUTS)
            after = moves[number][index]
            remaining.discard((number, after) if transitions else after)
            edges.append(trimsearch.INPUTS[index])
            number = after
        runs.append(edges)
    return runs


def test_verilog_takes_every_transition_of_the_state_table(tmp_path):
    runs = cover(transitions=True)
    for edges in runs:
        python = trimsearch.replay(edges)
        verilog = trimsearch.run_verilog(edges, tmp_path)
        assert verilog == python, f"edges {edges}"
    states, moves = trimsearch.graph()
    print(f"Verilog against the state table: every transition of {len(states)} states in {len(runs)} runs, "
          f"{sum(len(edges) for edges in runs)} periods")


def test_xspice_visits_every_state_of_the_state_table(tmp_path):
    runs = cover(transitions=False)
    for edges in runs:
        python = trimsearch.replay(edges)
        xspice = trimsearch.run_xspice(edges, tmp_path, period_ns=10.0)
        assert xspice == python, f"edges {edges}"
    states, _ = trimsearch.graph()
    print(f"XSPICE against the state table: every one of {len(states)} states in {len(runs)} runs, "
          f"{sum(len(edges) for edges in runs)} periods")


def test_bit_levels_and_a_long_period(tmp_path):
    search = trimsearch.simulate(CASES["backward DAC step at the carry"][0])
    zero = trimsearch.run_xspice(search.edges, tmp_path / "zero", low_v=0.0)
    slow = trimsearch.run_xspice(search.edges, tmp_path / "slow", period_ns=1000.0, high_v=0.01)
    print(f"BEATS and WORSE at 0 V for a 0: XSPICE {zero.code}; 1 us period with 10 mV for a 1: XSPICE {slow.code}")
    assert zero.periods == slow.periods == search.periods
    assert zero.code == slow.code == 9


# the search in Python alone

def test_carry_check_from_code_7():
    reading, values, _ = CASES["backward DAC step at the carry"]
    search = trimsearch.simulate(reading, start=7)
    print(f"backward DAC step from code 7: {len(search.periods)} periods ({codes(search.periods)}), "
          f"code {search.code}, reference {trimsearch.reference_code(values)}")
    assert search.code == trimsearch.reference_code(values) == 9


def test_every_null_of_a_monotonic_dac():
    missed, periods = [], []
    for null in NULLS:
        values = [abs(100 * code - null) / 100 for code in range(CODES)]
        search = trimsearch.simulate(settled(values))
        periods.append(len(search.periods))
        if search.code != trimsearch.reference_code(values):
            missed.append((null / 100, search.code, trimsearch.reference_code(values)))
    print(f"monotonic DAC: {len(NULLS)} nulls from 0 to 15, {len(missed)} missed {missed[:5]}, "
          f"{min(periods)} to {max(periods)} periods")
    assert not missed


def test_every_null_with_a_settling_residue():
    missed = []
    for null in NULLS:
        values = [abs(100 * code - null) / 100 for code in range(CODES)]
        search = trimsearch.simulate(residue(null / 100, 0.02))
        if search.code != trimsearch.reference_code(values):
            missed.append((null / 100, search.code, trimsearch.reference_code(values)))
    print(f"2 % settling residue: {len(NULLS)} nulls, {len(missed)} missed {missed[:5]}")
    assert not missed


def test_every_null_of_a_dac_that_steps_back_at_the_carry():
    missed, ties, tie_misses, periods = [], 0, 0, []
    for tenths in range(3, 20):
        positions = [100 * code - (10 * tenths if code >= 8 else 0) for code in range(CODES)]
        for null in NULLS:
            values = [abs(position - null) / 100 for position in positions]
            search = trimsearch.simulate(settled(values))
            periods.append(len(search.periods))
            reference = trimsearch.reference_code(values)
            if values.count(min(values)) > 1:
                ties += 1
                if search.code != reference:
                    tie_misses += 1
                    print(f"  tie at null {null / 100} with codes 8 to 15 {tenths / 10} down: "
                          f"code {search.code}, reference {reference}")
                continue
            if search.code != reference:
                missed.append((tenths / 10, null / 100, search.code, reference))
    print(f"DAC stepping back by 0.3 to 1.9 codes at the carry: {17 * len(NULLS)} nulls, {ties} exact ties "
          f"({tie_misses} of them off the reference), "
          f"{len(missed)} missed {missed[:5]}, {min(periods)} to {max(periods)} periods")
    assert not missed


def test_reference_code_orders_and_ties():
    magnitudes = [1.0] * CODES
    magnitudes[3], magnitudes[12] = 0.5, 0.7
    first = trimsearch.reference_code(magnitudes)
    magnitudes[3], magnitudes[12] = 0.7, 0.5
    second = trimsearch.reference_code(magnitudes)
    magnitudes[3] = 0.5
    tied = trimsearch.reference_code(magnitudes)
    print(f"reference codes: {first} and {second} for unequal values, {tied} for a tie")
    assert (first, second, tied) == (3, 12, 3)


def test_a_search_that_never_ends_fails(monkeypatch):
    trimsearch.longest()
    monkeypatch.setattr(trimsearch, "step", lambda state, beats, worse: state)
    with pytest.raises(trimsearch.TrimSearchError) as error:
        trimsearch.simulate(settled(C4))
    print(f"endless search: {error.value}")


# garbled inputs

@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf, "0.5", None, True],
                         ids=["NaN", "infinity", "minus infinity", "string", "None", "bool"])
def test_garbled_readings_raise(garbled):
    def reading(codes):
        return garbled if len(codes) == 3 else 1.0
    with pytest.raises(ValueError) as error:
        trimsearch.simulate(reading)
    print(f"simulate refused: {error.value}")


@pytest.mark.parametrize("options", [{"start": 16}, {"start": -1}, {"start": 8.0}, {"start": True},
                                     {"threshold": -1e-3}, {"threshold": math.nan}, {"threshold": "1m"}],
                         ids=["start 16", "start -1", "start 8.0", "start True", "negative threshold",
                              "NaN threshold", "string threshold"])
def test_garbled_options_raise(options):
    with pytest.raises(ValueError) as error:
        trimsearch.simulate(settled(C4), **options)
    print(f"simulate refused {options}: {error.value}")


@pytest.mark.parametrize("garbled", [
    [1.0] * 15,
    [1.0] * 7 + [math.nan] + [1.0] * 8,
    [1.0] * 7 + [math.inf] + [1.0] * 8,
    [1.0] * 7 + ["0.5"] + [1.0] * 8,
    "0123456789abcdef",
    None,
], ids=["15 values", "NaN", "infinity", "string value", "string", "None"])
def test_garbled_magnitudes_raise(garbled):
    with pytest.raises(ValueError) as error:
        trimsearch.reference_code(garbled)
    print(f"reference_code refused: {error.value}")


GOOD = trimsearch.simulate(settled(C4)).edges


@pytest.mark.parametrize("garbled", [
    "0121",
    None,
    [],
    GOOD[:-1],
    GOOD[:-1] + [(0, 2)],
    GOOD[:-1] + [(0,)],
    GOOD[:-1] + [(0, 1, 0)],
    GOOD[:-1] + [("0", "1")],
    GOOD[:-1] + [(0.0, 1.0)],
    GOOD[:-1] + ["01"],
    GOOD[:-1] + [None],
], ids=["string", "None", "no edges", "one edge short", "a 2", "one bit", "three bits", "strings", "floats",
        "string pair", "None pair"])
def test_run_functions_refuse_garbled_edges(garbled, tmp_path):
    with pytest.raises(ValueError) as error:
        trimsearch.run_verilog(garbled, tmp_path)
    with pytest.raises(ValueError):
        trimsearch.run_xspice(garbled, tmp_path)
    with pytest.raises(ValueError):
        trimsearch.replay(garbled)
    print(f"run_verilog, run_xspice and replay refused: {error.value}")


@pytest.mark.parametrize("arguments", [
    [],
    ["+edges="],
    ["+edges=0121x"],
    ["+edges=01214"],
    ["+edges=" + "0" * 300],
    ["+edges=" + trimsearch._plusarg(GOOD[:-1])],
], ids=["missing", "empty", "letter", "digit 4", "300 edges", "one edge short"])
def test_testbench_refuses_a_garbled_plusarg(arguments, tmp_path):
    result = trimsearch.testbench(tmp_path, arguments)
    log = result.stdout + result.stderr
    print(f"testbench with {arguments[0][:24] if arguments else 'no plusarg'}: exit {result.returncode}, "
          f"{next((line for line in log.splitlines() if line.startswith('ERROR')), 'no error line')}")
    assert result.returncode != 0
    assert "ERROR" in log
    assert "code =" not in log


def test_missing_state_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trimsearch, "STATE_FILE", tmp_path / "missing.state")
    with pytest.raises(trimsearch.TrimSearchError) as error:
        trimsearch.run_xspice(GOOD, tmp_path / "run")
    print(f"missing state file: {error.value}")


def test_garbled_state_file_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.state"
    garbled.write_text(trimsearch.STATE_FILE.read_text().replace(" 1s 0s x x -> 1\n", " 1q 0s x x -> 1\n", 1))
    monkeypatch.setattr(trimsearch, "STATE_FILE", garbled)
    with pytest.raises(trimsearch.TrimSearchError) as error:
        trimsearch.run_xspice(GOOD, tmp_path / "run")
    print(f"garbled state file: {error.value}")


def test_committed_state_table_is_generated():
    generated = trimsearch.state_table()
    committed = trimsearch.STATE_FILE.read_text()
    states, _ = trimsearch.graph()
    print(f"state table: {len(states)} states, {len(generated.splitlines())} lines, "
          f"committed copy {'equal' if committed == generated else 'different'}")
    assert committed.splitlines()[0].endswith(trimsearch.COMMAND)
    assert committed == generated


def test_yosys_synthesizes_the_module(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    source = trimsearch.ROOT / "rtl/trim_search.v"
    result = subprocess.run([yosys, "-p", f"read_verilog {source}; synth -top trim_search; check -assert; stat"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    cells = next((line.strip() for line in result.stdout.splitlines() if line.strip().endswith(" cells")), "")
    print(f"yosys: exit {result.returncode}, {cells or 'no cell count'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert cells
