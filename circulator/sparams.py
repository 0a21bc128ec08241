"""S-parameters from the .ac runs of the sparam bench."""

import os
from pathlib import Path

import numpy as np

from .raw import RawError, read

# bench ports in order, each a 50 ohm source of 1 V EMF when driven
PORTS = ("tx", "ant", "rx")
RUNS = tuple(f"port{number}.raw" for number in (1, 2, 3))
EMF = 1.0


def load(folder):
    """Frequencies and node voltages V[f, node, driven port] of the three runs."""
    folder = Path(folder)
    frequency = None
    voltages = []
    for name in RUNS:
        vectors = read(folder / name)
        if "frequency" not in vectors:
            raise RawError(f"{folder / name}: no frequency vector")
        grid = vectors["frequency"].real
        if frequency is None:
            frequency = grid
        elif grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-12, atol=0):
            raise RawError(f"{folder / name}: frequency grid differs from {RUNS[0]}")
        missing = [port for port in PORTS if f"v({port})" not in vectors]
        if missing:
            raise RawError(f"{folder / name}: no vector for {', '.join(missing)}")
        voltages.append([vectors[f"v({port})"] for port in PORTS])
    # voltages[driven][node][f] -> [f, node, driven]
    return frequency, np.transpose(np.array(voltages), (2, 1, 0))


def s_matrix(voltages):
    """S[f, i, j] = 2 V_i / EMF - delta_ij, for equal 50 ohm ports."""
    identity = np.eye(voltages.shape[1])
    return 2.0 * voltages / EMF - identity[np.newaxis, :, :]


def db(values):
    magnitude = np.abs(values)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("an S-parameter is zero or not finite, so it has no dB figure")
    return 20.0 * np.log10(magnitude)


def figures(s):
    """Worst point of the band for each figure of the bench."""
    def gain(i, j):
        return float(np.min(db(s[:, i, j])))

    def loss(i, j):
        return float(np.min(-db(s[:, i, j])))

    return {
        "t21_db": gain(1, 0),
        "t32_db": gain(2, 1),
        "is31_db": loss(2, 0),
        "rl1_db": loss(0, 0),
        "rl2_db": loss(1, 1),
        "rl3_db": loss(2, 2),
        "is12_db": loss(0, 1),
        "is23_db": loss(1, 2),
        "is13_db": loss(0, 2),
    }


def report(folder=None, supply=None):
    """Print the figures of the band at the loop's code, and then the loop's code against the sweep's."""
    from . import calibration
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawError("no run folder given and SIGNOFF_DIR is not set")
    if supply is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise RawError("no supply given and SIGNOFF_VDD is not set")
        supply = float(os.environ["SIGNOFF_VDD"])
    frequency, voltages = load(folder)
    print(f"sparams: {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    found = figures(s_matrix(voltages))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    calibration.report(folder, supply, found["is31_db"])
