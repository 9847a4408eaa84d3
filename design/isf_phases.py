import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import pn  # noqa: E402
from nincol.phase_noise import _signal, phase_noise_dbc, phase_shift, run_injections  # noqa: E402
from nincol.sim import SimulationError  # noqa: E402
from point import run_corner  # noqa: E402

PHASES = 10
SIGNAL = ("v(bp)", "v(bn)")
WINDOWS = ((0.8e-9, 1.0e-9), (1.0e-9, 1.2e-9), (1.2e-9, 1.4e-9), (1.4e-9, 1.6e-9))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/isf_phases.py")
    parser.add_argument("run", type=Path, help="run folder of a signoff command bench (header.spice, cells.spice)")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cur", type=int, required=True)
    parser.add_argument("--vtune", type=float, default=pn.PN_VTUNE)
    arguments = parser.parse_args(argv)

    corner = run_corner(arguments.run, arguments.folder)
    try:
        isf = run_injections(pn.injection_template(corner, arguments.cur, arguments.vtune, corner.text), SIGNAL,
                             pn.INJECTED, pn.SETTLE, pn.READ_FROM, corner.folder / "isf", phases=PHASES)
    except (SimulationError, ValueError) as failure:
        raise SystemExit(f"isf_phases: {failure}")

    # A differential charge half a period later sees the other half of a symmetric pair, so
    # s(theta + pi) = -s(theta), and five phases 72 degrees apart sample s^2 as ten do.
    s = isf.s
    half = PHASES // 2
    print(f"f0 {isf.f0 / 1e9:.4f} GHz, amplitude {isf.amplitude:.4f} V")
    for index in range(half):
        print(f"theta {math.degrees(isf.theta[index]):5.1f} deg: s {s[index]:+.4e} rad/C, "
              f"half a period later {s[index + half]:+.4e} rad/C")
    reference = phase_noise_dbc(s, 1.0, pn.OFFSET)
    for label, subset in (("every 36 deg, 10 phases", s), ("even phases, 5 at 72 deg", s[0::2]),
                          ("odd phases, 5 at 72 deg", s[1::2])):
        print(f"{label}: rms s {np.sqrt(np.mean(subset ** 2)):.4e} rad/C, "
              f"{phase_noise_dbc(subset, 1.0, pn.OFFSET) - reference:+.3f} dB against ten")
    antisymmetry = np.max(np.abs(s[:half] + s[half:])) / np.sqrt(np.mean(s ** 2))
    print(f"largest |s(theta) + s(theta + pi)| over rms s: {antisymmetry:.4f}")

    # SHORTER RUNS
    # The same runs read in 0.2 ns windows, each cut off at its end, against the bench's reading
    # from 1.2 ns to the end of the run at 1.6 ns
    t_ref, v_ref = _signal(corner.folder / "isf/reference.txt", SIGNAL)
    for start, stop in WINDOWS:
        dphi = []
        for index in range(PHASES):
            t, v = _signal(corner.folder / f"isf/inject{index:02d}.txt", SIGNAL)
            dphi.append(phase_shift(t_ref[t_ref <= stop], v_ref[t_ref <= stop], v[t <= stop], isf.f0, start,
                                    t_pert=t[t <= stop]))
        print(f"phase read {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
              f"{phase_noise_dbc(np.array(dphi) / isf.charge, 1.0, pn.OFFSET) - reference:+.3f} dB against the bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
