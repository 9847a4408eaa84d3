"""Tail current table from the tail_dc deck's output: code, vtune and temperature."""

import sys
from pathlib import Path

import numpy as np

CODES = range(8)
VTUNE = (0.0, 0.3, 0.6, 0.9, 1.2)
TEMPS = (0.0, 27.0, 85.0)


def sweep(path, points=2):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 or len(rows) < points:
        raise SystemExit(f"tail_dc: {path} holds no sweep")
    return rows.T


def at(x, y, where):
    index = np.argmin(abs(x - where))
    if abs(x[index] - where) > 1e-6:
        raise SystemExit(f"tail_dc: no point at {where}")
    return y[index]


def main():
    folder = Path(sys.argv[1])
    vtune = {code: sweep(folder / f"tail_vtune_{code}.dat") for code in CODES}
    temps = {code: sweep(folder / f"tail_temp_{code}.dat") for code in CODES}

    print("code  " + "  ".join(f"vt {v:.1f}" for v in VTUNE) + "   " + "  ".join(f"{t:4.0f} C" for t in TEMPS)
          + "   TC ppm/K")
    for code in CODES:
        currents = [at(*vtune[code], v) * 1e3 for v in VTUNE]
        heat = [at(*temps[code], t) * 1e3 for t in TEMPS]
        tc = (heat[2] - heat[0]) / heat[1] / 85 * 1e6
        print(f"{code:4d}  " + "  ".join(f"{i:6.3f}" for i in currents) + "   "
              + "  ".join(f"{i:6.3f}" for i in heat) + f"   {tc:7.0f}")

    mid = np.array([at(*vtune[code], 0.6) for code in CODES])
    step, offset = np.polyfit(np.arange(8), mid, 1)
    worst = np.max(abs(mid - (offset + step * np.arange(8)))) / step
    print(f"I0 = {mid[0] * 1e3:.3f} mA, dI = {step * 1e6:.1f} uA (fit), worst step error {worst:.3f} LSB")
    for code in (0, 7):
        low, flat, high = (at(*vtune[code], v) for v in (0.0, 0.3, 1.2))
        print(f"code {code}: vtune 0 to 0.3 V moves {(flat - low) / low * 100:+.2f} %, "
              f"0 to 1.2 V moves {(high - low) / low * 100:+.2f} %")

    off = sweep(folder / "tail_off.dat", points=1)[1][0]
    print(f"en low: {off * 1e6:.1f} uA")
    voltage, current = sweep(folder / "tail_headroom.dat")
    knee = voltage[np.argmax(current >= 0.99 * at(voltage, current, 0.55))]
    print(f"code 7 reaches 99 % of its 0.55 V current at {knee:.2f} V on the tail node")


if __name__ == "__main__":
    main()
