"""S-parameter measurement of the sparam bench."""

import shutil

import numpy as np
import pytest
import skrf

from circulator import calibration, netlist, raw, sparams, trimsearch

from . import spice

CASES = spice.ROOT / "tests" / "cases"


# raw reader

def test_ascii_raw_reads():
    print("reading an ascii raw file")
    vectors = raw.read(CASES / "ascii_ac.raw")
    assert sorted(vectors) == ["frequency", "i(v1)", "v(a)"]
    assert np.allclose(vectors["i(v1)"], -0.02)
    assert np.allclose(vectors["frequency"].real, [1e9, 1.5e9, 2e9])


def test_missing_raw_fails(tmp_path):
    print("a missing raw file must fail")
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "port1.raw")


@pytest.mark.parametrize("damage", ["truncated", "header", "number", "empty"])
def test_garbled_raw_fails(tmp_path, damage):
    print(f"a {damage} raw file must fail")
    text = (CASES / "ascii_ac.raw").read_text()
    if damage == "truncated":
        text = text[: len(text) * 2 // 3]
    elif damage == "header":
        text = text.replace("No. Points: 3", "No. Points: three")
    elif damage == "number":
        text = text.replace("-2.000000000000000e-02", "-2.0x0e-02", 1)
    else:
        text = ""
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_truncated_binary_fails(tmp_path, bench_runs):
    print("a binary raw file cut short must fail")
    data = (bench_runs / "port1.raw").read_bytes()
    for name in sparams.RUNS:
        shutil.copy(bench_runs / name, tmp_path / name)
    (tmp_path / "port2.raw").write_bytes(data[:-16])
    with pytest.raises(raw.RawError, match="bytes of data"):
        sparams.load(tmp_path)


def test_missing_port_run_fails(tmp_path, bench_runs):
    print("a folder without the third port run must fail")
    for name in sparams.RUNS[:2]:
        shutil.copy(bench_runs / name, tmp_path / name)
    with pytest.raises(raw.RawError, match="port3.raw"):
        sparams.load(tmp_path)


# worst point of the band

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    print(f"worst point with the band in order {order}")
    s = np.full((3, 3, 3), 0.1 + 0j)
    gains = np.array([0.5, 0.4, 0.45])[::order]
    s[:, 1, 0] = gains
    s[:, 2, 0] = np.array([0.01, 0.02, 0.05])[::order]
    result = sparams.figures(s)
    assert result["t21_db"] == pytest.approx(20 * np.log10(0.4))
    assert result["is31_db"] == pytest.approx(-20 * np.log10(0.05))


def test_figures_refuse_a_perfect_null():
    print("an exact zero has no finite dB figure and must fail")
    s = np.full((2, 3, 3), 0.1 + 0j)
    s[0, 2, 0] = 0
    with pytest.raises(ValueError):
        sparams.figures(s)


# against ngspice's .sp and scikit-rf

@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparam")
    print(f"running benches/sparam.sp at tt in {folder}")
    spice.run(folder, spice.bench("sparam.sp", code=None).replace("\n", "\n" + spice.header("tt"), 1))
    return folder


def _second_decks(folder, code):
    core = spice.header("tt") + "\n".join([
        f"Xdut TX ANT RX VDD 0 {netlist.trim_nets(code)} qcirc_2g4",
        "VDD VDD 0 {vdd}",
    ]) + "\n"

    # ngspice's own S-parameters
    ports = "".join(f"V{index} {node} 0 dc 0 ac 1 portnum {index} z0 50\n"
                    for index, node in enumerate(("TX", "ANT", "RX"), start=1))
    names = " ".join(f"S_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3))
    spice.run(folder, "* sp\n" + core + ports +
              f".control\nset filetype=binary\nsp lin 3 2.3e9 2.5e9\nwrite sp.raw {names}\n.endc\n.end\n",
              "sp.sp")

    # Y-matrix with every port shorted, one driven at a time
    runs = []
    for driven in (1, 2, 3):
        ports = "".join(f"V{index} {node} 0 dc 0 ac {1 if index == driven else 0}\n"
                        for index, node in enumerate(("TX", "ANT", "RX"), start=1))
        spice.run(folder, "* y\n" + core + ports +
                  f".control\nset filetype=binary\nac lin 3 2.3e9 2.5e9\n"
                  f"write y{driven}.raw i(V1) i(V2) i(V3)\n.endc\n.end\n",
                  f"y{driven}.sp")
        runs.append(raw.read(folder / f"y{driven}.raw"))
    return raw.read(folder / "sp.raw"), runs


def test_against_ngspice_and_scikit_rf(bench_runs, tmp_path):
    frequency, voltages = sparams.load(bench_runs)
    ours = sparams.s_matrix(voltages)
    centre = int(np.argmin(abs(frequency - 2.4e9)))
    assert frequency[centre] == pytest.approx(2.4e9)
    print("S at 2.4 GHz from the bench:\n", np.round(ours[centre], 4))

    sp_run, y_runs = _second_decks(tmp_path, calibration.loop(bench_runs, 1.2)[0])
    from_sp = np.array([[sp_run[f"s_{i}_{j}"][1] for j in (1, 2, 3)] for i in (1, 2, 3)])

    # Y[i, j] is the current into port i for 1 V on port j; ngspice's i(V) flows into the source
    y = np.array([[-y_runs[j][f"i(v{i + 1})"][1] for j in range(3)] for i in range(3)])
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.4e9], unit="hz"),
                           s=skrf.network.y2s(y[np.newaxis], z0=50))
    from_y = network.s[0]

    print("largest difference to ngspice .sp:", np.max(abs(ours[centre] - from_sp)))
    print("largest difference to scikit-rf from Y:", np.max(abs(ours[centre] - from_y)))
    assert np.max(abs(ours[centre] - from_sp)) < 1e-6
    assert np.max(abs(ours[centre] - from_y)) < 1e-6

    # the block is far from reciprocal, so a transposed or swapped port cannot pass
    assert abs(ours[centre, 1, 0] - ours[centre, 0, 1]) > 0.2
    assert abs(ours[centre, 2, 1] - ours[centre, 1, 2]) > 0.2


def test_report_prints_every_figure(bench_runs, capsys):
    sparams.report(bench_runs, 1.2)
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["t21_db", "t32_db", "is31_db", "rl1_db", "rl2_db", "rl3_db", "is12_db", "is23_db", "is13_db",
                     "loop_code", "loop_periods", "sweep_code", "trim_code_error", "is31_pass"]


def test_loop_against_the_sweep_at_tt(bench_runs):
    # The first period holds the operating point's code, so its reading has no residue of another code and
    # must equal the small-signal |S31| of that code; the later readings keep a share of the code before.
    code, periods = calibration.loop(bench_runs, 1.2)
    magnitudes = calibration.sweep(bench_runs)
    for number, (held, reading) in enumerate(periods, start=1):
        print(f"period {number}, code {held}: loop {reading:.4f} dB, sweep {20 * np.log10(magnitudes[held]):.4f} dB")
    first, reading = periods[0]
    assert reading == pytest.approx(20 * np.log10(magnitudes[first]), abs=0.05)
    assert max(abs(reading - 20 * np.log10(magnitudes[held])) for held, reading in periods) < 1.0
    print(f"the loop ends on code {code}, the sweep's least |S31| is at code {calibration.least_code(magnitudes)}")
    assert code == calibration.least_code(magnitudes)


COMPARATOR = ("BBEATS BEATS 0 V = v(BEFORE) - v(NOW) - threshold\n",
              "BWORSE WORSE 0 V = v(NOW) - v(BEFORE) - threshold\n")


def forced(text, edges):
    """The bench with its comparator replaced by sources of the given (beats, worse) decisions, one for each
    rising edge of the clock."""
    for line in COMPARATOR:
        assert line in text
    for line, name, index in zip(COMPARATOR, ("BEATS", "WORSE"), (0, 1)):
        points = ["0 -1"]
        for number, edge in enumerate(edges):
            # each decision is set a quarter period before the edge that reads it
            level = "1" if edge[index] else "-1"
            points.append(f"{{first + ({number} - 0.25) * period}} {level}")
            points.append(f"{{first + ({number} - 0.25) * period + 10p}} {level}")
        text = text.replace(line, f"V{name} {name} 0 pwl({' '.join(points)})\n")
    return text


def test_is31_at_the_loops_code_against_the_sweep(tmp_path):
    # decisions of a search whose readings are least at code 11, so that the loop ends there whatever the tone
    # reads
    search = trimsearch.simulate(lambda codes: abs(codes[-1] - 11.2) + 1.0)
    assert search.code == 11
    folder = tmp_path / "forced"
    text = forced(spice.bench("sparam.sp", code=None), search.edges)
    spice.run(folder, text.replace("\n", "\n" + spice.header("tt"), 1))
    code, periods = calibration.loop(folder, 1.2)
    assert [held for held, _ in periods] == search.periods
    frequency, voltages = sparams.load(folder)
    centre = int(np.argmin(abs(frequency - 2.4e9)))
    band = -20 * np.log10(abs(sparams.s_matrix(voltages)[centre, 2, 0]))
    swept = -20 * np.log10(calibration.sweep(folder)[11])
    print(f"the forced loop ends on code {code} after {len(periods)} periods; is31 at 2.4 GHz {band:.4f} dB from "
          f"the band's run, {swept:.4f} dB from the sweep's entry for code 11")
    assert code == 11
    assert band == pytest.approx(swept, abs=1e-3)
    assert sparams.figures(sparams.s_matrix(voltages))["is31_db"] <= band + 1e-9
