"""Tank load per side, buffer current and loaded Q of the LO load, from the tank_load deck's output."""

import sys
from pathlib import Path

import numpy as np

CENTRE = 61e9
LOAD_LIMIT = 15e-15
Q_LIMIT = 3.0
BUFFER_LIMIT = 14e-3


def table(path, columns):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != columns or len(rows) < 1:
        raise SystemExit(f"tank_load: {path} holds no result")
    return rows.T


def main():
    folder = Path(sys.argv[1])
    _, buffer = table(folder / "tank_load_buffer.dat", 2)
    frequency, side, detector = table(folder / "tank_load.dat", 3)
    load = np.interp(CENTRE, frequency, side)
    print(f"tank load per side at {CENTRE / 1e9:.0f} GHz: {load * 1e15:.2f} fF "
          f"(detector {np.interp(CENTRE, frequency, detector) * 1e15:.2f} fF), limit {LOAD_LIMIT * 1e15:.0f} fF")
    print(f"buffer current at the operating point: {buffer[0] * 1e3:.2f} mA, limit {BUFFER_LIMIT * 1e3:.0f} mA")

    frequency, impedance = table(folder / "lo_load.dat", 2)
    peak = np.argmax(impedance)
    band = frequency[impedance >= impedance[peak] / np.sqrt(2)]
    quality = frequency[peak] / (band[-1] - band[0])
    print(f"LO load: {impedance[peak]:.1f} ohm per side at {frequency[peak] / 1e9:.1f} GHz, "
          f"loaded Q {quality:.2f}, limit {Q_LIMIT:.0f}")


if __name__ == "__main__":
    main()
