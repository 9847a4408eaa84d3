"""Least real part of the common-mode impedance, from the cm_impedance deck's output."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nincol.sim import LOG_FAILURES  # noqa: E402
from nincol.waveform import read_wrdata  # noqa: E402

COLUMNS = ["frequency", "zreal", "zimag"]
START = 1e9
STOP = 150e9


def sweep(log):
    """Frequency, real and imaginary part of Zcm over the whole sweep, or a plain failure."""
    if not log.is_file():
        raise SystemExit(f"cm_impedance: no log at {log}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if any(marker in line.lower() for marker in LOG_FAILURES):
            raise SystemExit(f"cm_impedance: ngspice reports '{line.strip()}' in {log}")
    counts = re.findall(r"^No\. of Data Rows : (\d+)\s*$", text, flags=re.M)
    if len(counts) != 1:
        raise SystemExit(f"cm_impedance: {log} does not give the number of data rows of one analysis")

    path = log.with_suffix(".dat")
    try:
        columns = read_wrdata(path)
    except ValueError as error:
        raise SystemExit(f"cm_impedance: {error}") from None
    if list(columns) != COLUMNS:
        raise SystemExit(f"cm_impedance: {path} does not hold exactly the columns {' '.join(COLUMNS)}")
    rows = np.array([columns[name] for name in COLUMNS]).T
    if len(rows) < 10:
        raise SystemExit(f"cm_impedance: {path} holds no sweep")
    if len(rows) != int(counts[0]):
        raise SystemExit(f"cm_impedance: {path} holds {len(rows)} rows where the log gives {counts[0]}")

    frequency = rows[:, 0]
    if frequency[0] > START * 1.001 or frequency[-1] < STOP * 0.999:
        raise SystemExit(f"cm_impedance: {path} covers {frequency[0] / 1e9:.1f} to {frequency[-1] / 1e9:.1f} GHz, "
                         f"not {START / 1e9:.0f} to {STOP / 1e9:.0f} GHz")
    return rows.T


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 design/cm_impedance.py LOG")
    frequency, real, imag = sweep(Path(sys.argv[1]))
    worst = np.argmin(real)
    print(f"least Re(Zcm) = {real[worst]:.2f} ohm at {frequency[worst] / 1e9:.1f} GHz")
    for target in (1e9, 10e9, 60e9, 120e9, 135e9, 150e9):
        index = np.argmin(abs(frequency - target))
        print(f"{frequency[index] / 1e9:6.1f} GHz: Zcm = {real[index]:8.2f} {imag[index]:+8.2f}j ohm")
    if real[worst] <= 0:
        print(f"cm_impedance: Re(Zcm) falls to {real[worst]:.2f} ohm at {frequency[worst] / 1e9:.1f} GHz, "
              "so the common mode is not passive over the sweep", file=sys.stderr)
        return 1
    print("common mode passive")
    return 0


if __name__ == "__main__":
    sys.exit(main())
