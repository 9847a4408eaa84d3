"""Least noise figure against collector current, from the nfmin deck's log."""

import sys

import numpy as np


def read(path):
    current = {}
    points = {}
    with open(path) as log:
        for line in log:
            words = line.split()
            if words[:1] == ["bias"]:
                current[words[1]] = float(words[3])
            elif words[:1] == ["point"]:
                bias, rs, xs, factor = words[1], float(words[2]), float(words[3]), float(words[4])
                nf = 10 * np.log10(factor)
                if bias not in points or nf < points[bias][0]:
                    points[bias] = (nf, rs, xs)
    if not points or set(points) != set(current):
        raise SystemExit(f"nfmin: {path} holds no complete sweep")
    rows = sorted((current[bias], *points[bias]) for bias in points)
    return np.array(rows)


def main():
    rows = read(sys.argv[1])
    emitters, area_um2 = 8, 0.07 * 0.90
    print("ic_ma  jc_ma_per_um2  nfmin_db  rs_ohm  xs_ohm")
    for ic, nf, rs, xs in rows:
        print(f"{ic:6.2f}  {ic / (emitters * area_um2):13.2f}  {nf:8.2f}  {rs:6.0f}  {xs:6.0f}")
    best = rows[np.argmin(rows[:, 1])]
    print(f"minimum: nfmin = {best[1]:.2f} dB at ic = {best[0]:.2f} mA "
          f"({best[0] / (emitters * area_um2):.2f} mA/um2)")
    if len(sys.argv) > 2:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(4.5, 3))
        axes.plot(rows[:, 0], rows[:, 1], "o-")
        axes.set_xlabel("collector current, Nx = 8 (mA)")
        axes.set_ylabel("NFmin at 62 GHz (dB)")
        axes.grid(True)
        figure.tight_layout()
        figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
