"""The trim search in Verilog and XSPICE against its reference."""

import math
import shutil
import subprocess

import pytest

from circulator import trimsearch

CASES = {
    "best at code 0": [0.5 + 0.1 * code for code in range(16)],
    "best at code 15": [2.0 - 0.1 * code for code in range(16)],
    "tie between codes 4 and 9": [1.0, 0.9, 0.8, 0.7, 0.2, 0.6, 0.5, 0.4, 0.3, 0.2, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4],
    "ends at code 11": [0.8, 0.9, 0.6, 0.7, 0.5, 0.9, 0.4, 0.45, 0.9, 0.3, 0.35, 0.1, 0.2, 0.15, 0.9, 0.12],
}
EXPECTED = {"best at code 0": 0, "best at code 15": 15, "tie between codes 4 and 9": 4, "ends at code 11": 11}


@pytest.mark.parametrize("name", CASES)
def test_verilog_and_xspice_find_the_reference_code(name, tmp_path):
    magnitudes = CASES[name]
    reference = trimsearch.reference_code(magnitudes)
    assert reference == EXPECTED[name]
    bits = trimsearch.decisions(magnitudes)
    verilog = trimsearch.run_verilog(bits, tmp_path / "verilog")
    xspice = trimsearch.run_xspice(bits, tmp_path / "xspice")
    print(f"{name}: decisions {bits}, reference code {reference}, Verilog {verilog}, XSPICE {xspice}")
    assert verilog == reference
    assert xspice == reference


def test_beats_at_zero_volts_is_a_zero(tmp_path):
    bits = trimsearch.decisions(CASES["ends at code 11"])
    code = trimsearch.run_xspice(bits, tmp_path, low_v=0.0)
    print(f"BEATS at 0 V for a 0: XSPICE code {code}")
    assert code == 11


def test_xspice_at_a_short_period(tmp_path):
    bits = trimsearch.decisions(CASES["ends at code 11"])
    code = trimsearch.run_xspice(bits, tmp_path, period_ns=10.0)
    print(f"10 ns period: XSPICE code {code}")
    assert code == 11


def test_reference_code_orders_and_ties():
    magnitudes = [1.0] * 16
    magnitudes[3], magnitudes[12] = 0.5, 0.7
    first = trimsearch.reference_code(magnitudes)
    magnitudes[3], magnitudes[12] = 0.7, 0.5
    second = trimsearch.reference_code(magnitudes)
    magnitudes[3] = 0.5
    tied = trimsearch.reference_code(magnitudes)
    print(f"reference codes: {first} and {second} for unequal values, {tied} for a tie")
    assert (first, second, tied) == (3, 12, 3)
    assert trimsearch.decisions(magnitudes) == "001000000000000"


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
    with pytest.raises(ValueError):
        trimsearch.decisions(garbled)


@pytest.mark.parametrize("arguments", [
    [],
    ["+decisions=01x000000000000"],
    ["+decisions=01000000000100"],
    ["+decisions=0100000000010001"],
    ["+decisions="],
], ids=["missing", "letter", "14 bits", "16 bits", "empty"])
def test_testbench_refuses_a_garbled_plusarg(arguments, tmp_path):
    result = trimsearch.testbench(tmp_path, arguments)
    log = result.stdout + result.stderr
    print(f"testbench with {arguments or 'no plusarg'}: exit {result.returncode}, "
          f"{next((line for line in log.splitlines() if line.startswith('ERROR')), 'no error line')}")
    assert result.returncode != 0
    assert "ERROR" in log
    assert "code =" not in log


def test_run_functions_refuse_garbled_decisions(tmp_path):
    for garbled in ("01x000000000000", "0" * 14, [0, 1, 2] + [0] * 12):
        with pytest.raises(ValueError):
            trimsearch.run_verilog(garbled, tmp_path)
        with pytest.raises(ValueError):
            trimsearch.run_xspice(garbled, tmp_path)
    print("run_verilog and run_xspice refused garbled decisions")


def test_missing_state_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trimsearch, "STATE_FILE", tmp_path / "missing.state")
    with pytest.raises(trimsearch.TrimSearchError) as error:
        trimsearch.run_xspice("0" * 15, tmp_path / "run")
    print(f"missing state file: {error.value}")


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
