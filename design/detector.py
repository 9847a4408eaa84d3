"""Detector transfer of the whole macro at 25 C and 1.8 V, process corners tt, slow and fast."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nincol import measure  # noqa: E402
from nincol.waveform import read_wrdata, window  # noqa: E402
from point import CORNERS, header, spiceinit  # noqa: E402

TEMP = 25
VDD = 1.8
VCODE = 1.2
CODES = range(8)
EXTRA = {"slow": (2e-3, 4e-3, 6e-3)}  # A of extra tail current at code 7, where the codes stop short of 1.0 V
STEPS = ((1.2, 0.0, 1.9e-9), (0.6, 1.9e-9, 3.6e-9), (0.0, 3.6e-9, 5.3e-9))  # vtune, step, end of dwell
READ = 0.2e-9
TARGET = 1.0          # V differential peak
SPAN = 0.3            # fit range about the target
BUDGET = 0.02
SETTLE_LIMIT = 1.5e-9
WORKERS = 2


def corner_header(corner):
    return header(*CORNERS[corner], TEMP, VDD, VCODE, seed=None, one_param_line=True)


def simulate(folder, corner, code, extra=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "design/detector.sp").read_text().replace("../../", f"{ROOT}/")
    (folder / "detector.sp").write_text(deck)
    (folder / "header.inc").write_text(corner_header(corner))
    (folder / "code.inc").write_text(f".param cur={code} extra={extra:g}\n")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "detector.dat").unlink(missing_ok=True)
    with open(folder / "detector.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "detector.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}).returncode
    if status != 0 or not (folder / "detector.dat").is_file():
        raise SystemExit(f"detector: ngspice failed in {folder} (status {status})")
    return read_wrdata(folder / "detector.dat", ["v(bp)", "v(bn)", "v(det)", "v(detref)"])


def settling(t, reading, start, end, final, period):
    """Time from start until the reading, averaged over one oscillation period, stays within 1% of final."""
    grid = np.arange(start, end, 0.5e-12)
    smooth = np.convolve(np.interp(grid, t, reading), np.ones(int(period / 0.5e-12)), "valid")
    smooth /= int(period / 0.5e-12)
    outside = np.flatnonzero(abs(smooth - final) > 0.01 * abs(final))
    return 0.0 if outside.size == 0 else grid[outside[-1]] + period - start


def readings(wave):
    """(vtune, amplitude, reading, settling) per step. An envelope still moving by 1% over the last
    two read windows gives no amplitude, because the oscillation has not settled or is dying."""
    t = wave["time"]
    tank, reading = wave["v(bp)"] - wave["v(bn)"], wave["v(det)"] - wave["v(detref)"]
    points = []
    for vtune, start, end in STEPS:
        final = float(np.mean(window(t, reading, t_from=end - READ, t_to=end)[1]))
        try:
            amplitude = measure.amplitude(*window(t, tank, t_from=end - READ, t_to=end))
            earlier = measure.amplitude(*window(t, tank, t_from=end - 2 * READ, t_to=end - READ))
            period = 1 / measure.frequency(*window(t, tank, t_from=end - READ, t_to=end))
        except ValueError:
            points.append((vtune, None, final, None))
            continue
        if abs(amplitude / earlier - 1) > 0.01:
            points.append((vtune, None, final, None))
            continue
        points.append((vtune, amplitude, final, settling(t, reading, start, end, final, period)))
    return points


def fit(points):
    near = [(a, r) for _, a, r, _ in points if a is not None and abs(a - TARGET) <= SPAN]
    if len(near) < 4:
        raise SystemExit(f"detector: {len(near)} readings within {SPAN} V of {TARGET} V, need 4")
    amplitude, reading = np.array(near).T
    return np.polyfit(amplitude, reading, 2), amplitude, reading


def crossing(coefficients, level):
    roots = np.roots(coefficients - np.array([0, 0, level]))
    real = roots[abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise SystemExit(f"detector: the transfer never reaches {level:.4f} V")
    return real[np.argmin(abs(real - TARGET))]


def main():
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/design/detector"
    jobs = [(corner, code, 0.0) for corner in CORNERS for code in CODES]
    jobs += [(corner, CODES[-1], extra) for corner, extras in EXTRA.items() for extra in extras]
    with ThreadPoolExecutor(WORKERS) as pool:
        waves = list(pool.map(lambda job: simulate(base / f"{job[0]}_{job[1]}_{job[2] * 1e3:g}mA", *job), jobs))
    results = {corner: [] for corner in CORNERS}
    for (corner, code, extra), wave in zip(jobs, waves):
        results[corner] += [(code, extra, *point) for point in readings(wave)]

    # TRANSFER
    print("corner  code  extra mA  vtune  tank V  det-detref V  settle ns")
    for corner, rows in results.items():
        for code, extra, vtune, amplitude, reading, settle in rows:
            tank = "moving" if amplitude is None else f"{amplitude:.4f}"
            time = "-" if settle is None else f"{settle * 1e9:.2f}"
            print(f"{corner:6s}  {code:4d}  {extra * 1e3:8g}  {vtune:5.1f}  {tank:>7s}  {reading:12.4f}  {time:>9s}")

    # THRESHOLD
    typical, _, _ = fit([row[2:] for row in results["tt"]])
    threshold = float(np.polyval(typical, TARGET))
    print(f"threshold = {threshold:.4f} V at {TARGET} V differential peak, typical, 25 C")

    # ERROR PER CORNER
    worst_settle = 0.0
    missed = []
    for corner, rows in results.items():
        coefficients, amplitude, reading = fit([row[2:] for row in rows])
        error = crossing(coefficients, threshold) / TARGET - 1
        scatter = np.max(abs(amplitude - np.array([crossing(typical, r) for r in reading]))) / TARGET
        settles = [settle for *_, settle in rows if settle is not None]
        worst_settle = max(worst_settle, max(settles))
        verdict = "within" if abs(error) <= BUDGET else "OUTSIDE"
        if abs(error) > BUDGET:
            missed.append(corner)
        print(f"{corner}: 1.0 V reads as {crossing(coefficients, threshold):.4f} V, amplitude error {error * 100:+.2f} % "
              f"({verdict} the {BUDGET * 100:.0f} % budget), scatter about the typical transfer {scatter * 100:.2f} %, "
              f"settling {max(settles) * 1e9:.2f} ns")
    print(f"worst settling to 1 % = {worst_settle * 1e9:.2f} ns against {SETTLE_LIMIT * 1e9:.1f} ns")
    if worst_settle > SETTLE_LIMIT:
        missed.append("settling")
    if missed:
        sys.exit(f"detector: budget missed at {', '.join(missed)}")


if __name__ == "__main__":
    main()
