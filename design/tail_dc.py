"""Tail current table from the tail_dc deck's output: code, vtune and temperature."""

import sys
from pathlib import Path

import numpy as np

CODES = range(8)
VTUNE = (0.0, 0.3, 0.6, 0.9, 1.2)
TEMPS = (0.0, 27.0, 85.0)
TC_VTUNE = ("0", "0.6", "1.2")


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


def coefficient(rows):
    heat = [at(*rows, t) for t in TEMPS]
    return (heat[2] - heat[0]) / heat[1] / 85 * 1e6


def main():
    folder = Path(sys.argv[1])
    vtune = {code: sweep(folder / f"tail_vtune_{code}.dat") for code in CODES}
    temps = {(code, vt): sweep(folder / f"tail_temp_{code}_{vt}.dat") for code in CODES for vt in TC_VTUNE}

    print("code  " + "  ".join(f"vt {v:.1f}" for v in VTUNE) + "   " + "  ".join(f"{t:4.0f} C" for t in TEMPS)
          + "   " + "  ".join(f"TC {vt:>3s}" for vt in TC_VTUNE))
    for code in CODES:
        currents = [at(*vtune[code], v) * 1e3 for v in VTUNE]
        heat = [at(*temps[code, "0.6"], t) * 1e3 for t in TEMPS]
        print(f"{code:4d}  " + "  ".join(f"{i:6.3f}" for i in currents) + "   "
              + "  ".join(f"{i:6.3f}" for i in heat) + "   "
              + "  ".join(f"{coefficient(temps[code, vt]):6.0f}" for vt in TC_VTUNE))
    print("temperatures at vtune 0.6 V, TC in ppm/K from 0 to 85 C at the vtune given")

    print("ratio to vtune 0: " + "  ".join(f"vt {v:.1f}" for v in VTUNE))
    for code in (0, 7):
        low = at(*vtune[code], 0.0)
        print(f"code {code}           " + "  ".join(f"{at(*vtune[code], v) / low:6.3f}" for v in VTUNE))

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
