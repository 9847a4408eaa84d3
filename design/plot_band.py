"""Plot the band table of a signoff run: python3 design/plot_band.py COMMAND_LOG PNG."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    spans = {}
    with open(sys.argv[1]) as log:
        for line in log:
            found = re.match(r"code (\d): ([\d.]+) to ([\d.]+) GHz", line)
            if found:
                spans[int(found[1])] = (float(found[2]), float(found[3]))
    if sorted(spans) != list(range(8)):
        raise SystemExit(f"plot_band: {sys.argv[1]} does not hold all eight band codes")
    figure, axes = plt.subplots(figsize=(4.5, 3))
    for code, (low, high) in spans.items():
        axes.plot([low, high], [code, code], "o-", color="tab:blue")
    axes.axvspan(57, 64, color="tab:green", alpha=0.15)
    axes.set_xlabel("frequency, vtune 0 to 1.2 V (GHz)")
    axes.set_ylabel("band code")
    axes.invert_yaxis()
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
