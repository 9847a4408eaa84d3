"""Least real part of the common-mode impedance, from the cm_impedance deck's output."""

import sys
from pathlib import Path

import numpy as np


def main():
    path = Path(sys.argv[1]).with_suffix(".dat")
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 10:
        raise SystemExit(f"cm_impedance: {path} holds no sweep")
    frequency, real, imag = rows.T
    worst = np.argmin(real)
    print(f"least Re(Zcm) = {real[worst]:.2f} ohm at {frequency[worst] / 1e9:.1f} GHz")
    for target in (1e9, 10e9, 60e9, 120e9, 135e9, 150e9):
        index = np.argmin(abs(frequency - target))
        print(f"{frequency[index] / 1e9:6.1f} GHz: Zcm = {real[index]:8.2f} {imag[index]:+8.2f}j ohm")
    print("common mode passive" if real[worst] > 0 else "common mode NEGATIVE resistance")


if __name__ == "__main__":
    main()
