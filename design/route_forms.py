import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import measure, sim, tester  # noqa: E402
from nincol.tester import LEVEL_WINDOW, reading  # noqa: E402
from nincol.waveform import resample, window  # noqa: E402
from point import corner_on_tree  # noqa: E402

# Band, current code and vtune of each reading; the lossiest state, the ends of the band and the
# osc bench's point
POINTS = ((0, 4, 0.0), (0, 4, 1.2), (4, 4, 0.6), (4, 7, 0.6), (7, 4, 0.0), (7, 4, 1.2))
VECTORS = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]
# The tight step of make steps (trtol 1, 0.1 ps, reltol 1e-4), under which what is left of the step
# error between the two forms shows
TIGHT_STEP, TIGHT_OPTIONS, TIGHT_RELTOL = "0.1p", ".option trtol=1", 1e-4


def harmonic(t, signal, f0, order):
    """Amplitude of one harmonic over the whole cycles of the window, by projection."""
    cycles = int((t[-1] - t[0]) * f0)
    t, signal = window(t, signal, t_to=t[0] + cycles / f0)
    t, signal = resample(t, signal, points=4096)
    signal = signal - np.polyval(np.polyfit(t - t[0], signal, 1), t - t[0])  # bias drift leaks into the lines
    phasor = np.exp(-2j * np.pi * order * f0 * t)
    return float(2 * abs(np.trapezoid(signal * phasor, t)) / (t[-1] - t[0]))


def figures(wave):
    t, bp, bn, lop, lon = window(wave["time"], *(wave[name] for name in VECTORS), t_from=LEVEL_WINDOW[0],
                                 t_to=LEVEL_WINDOW[1])
    differential, common = bp - bn, 0.5 * (bp + bn)
    f0 = measure.frequency(t, differential)
    fundamental = harmonic(t, differential, f0, 1)
    return (f0 / 1e9, measure.amplitude(t, differential), measure.amplitude(t, lop - lon),
            harmonic(t, differential, f0, 3) / fundamental, harmonic(t, common, f0, 2) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/route_forms.py")
    parser.add_argument("run", type=Path, help="command bench run folder of signoff sim at a corner")
    parser.add_argument("segments", type=Path, help="the route tree with one R and L for each segment")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--tight", action="store_true", help="read at the tight step instead of the benches' own")
    arguments = parser.parse_args(argv)
    if arguments.tight:
        tester.STEP = TIGHT_STEP

    trees = {"folded": ROOT / sim.ROUTES, "segments": arguments.segments}
    corners = {}
    for form, tree in trees.items():
        corners[form] = corner_on_tree(arguments.run, arguments.folder / form, tree)
        if arguments.tight:
            corners[form].text = corners[form].header_at(reltol=TIGHT_RELTOL) + f"\n{TIGHT_OPTIONS}\n"

    def one(job):
        form, (band, cur, vtune) = job
        name = f"band{band}_cur{cur}_vtune{vtune:g}"
        wave = reading(corners[form], name, f"route form {form}", band, cur, vtune, VECTORS, LEVEL_WINDOW[1])
        return job, figures(wave)

    jobs = [(form, point) for point in POINTS for form in trees]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(pool.map(one, jobs))

    print(f"{'band':>4} {'cur':>3} {'vtune':>5} {'form':>8} {'f_ghz':>9} {'tank_v':>7} {'lo_v':>7} "
          f"{'h3_diff':>8} {'h2_cm':>8}")
    for point in POINTS:
        for form in trees:
            f, tank, lo, h3, h2 = results[form, point]
            print(f"{point[0]:4d} {point[1]:3d} {point[2]:5.1f} {form:>8} {f:9.4f} {tank:7.4f} {lo:7.4f} "
                  f"{h3:8.5f} {h2:8.5f}")
        (f1, a1, l1, *_), (f2, a2, l2, *_) = results["folded", point], results["segments", point]
        print(f"{'':>4} {'':>3} {'':>5} {'diff':>8} {(f1 / f2 - 1) * 1e6:7.0f}pm {(a1 / a2 - 1) * 100:6.3f}% "
              f"{(l1 / l2 - 1) * 100:6.3f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
