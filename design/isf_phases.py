import argparse
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import pn  # noqa: E402
from nincol.phase_noise import phase_noise_dbc, phase_shift, run_injections  # noqa: E402
from nincol.sim import SimulationError  # noqa: E402
from nincol.tester import frequency_reading  # noqa: E402
from nincol.waveform import read_wrdata  # noqa: E402
from point import run_corner  # noqa: E402

PHASES = 10
STOP = 1.6e-9
WINDOWS = ((0.6e-9, 0.8e-9), (0.8e-9, 1.0e-9), (1.0e-9, 1.2e-9), (1.2e-9, 1.6e-9))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/isf_phases.py")
    parser.add_argument("run", type=Path, help="run folder of a signoff command bench (header.spice, cells.spice)")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cur", type=int, required=True)
    parser.add_argument("--vtune", type=float, default=pn.PN_VTUNE)
    arguments = parser.parse_args(argv)

    # Ten injected copies over a whole period, run to 1.6 ns, against the bench's five over half
    # a period read from 0.8 ns to 1.0 ns
    corner = run_corner(arguments.run, arguments.folder)
    try:
        f0 = frequency_reading(corner, "frequency", "injection placement", pn.PN_BAND, arguments.cur,
                               arguments.vtune) * 1e9
        build = partial(pn.injection_deck, corner, arguments.cur, arguments.vtune, corner.text, stop=STOP)
        isf = run_injections(build, pn.injection_signal, pn.INJECTED, f0, pn.SETTLE, pn.READ_FROM, corner.folder,
                             phases=PHASES, span=1.0, name="isf_full")
    except (SimulationError, ValueError) as failure:
        raise SystemExit(f"isf_phases: {failure}")

    s = isf.s
    half = PHASES // 2
    print(f"f0 {isf.f0 / 1e9:.4f} GHz, amplitude {isf.amplitude:.4f} V")
    for index in range(half):
        print(f"theta {math.degrees(isf.theta[index]):5.1f} deg: s {s[index]:+.4e} rad/C, "
              f"half a period later {s[index + half]:+.4e} rad/C")
    reference = phase_noise_dbc(s, 1.0, pn.OFFSET)
    for label, subset in (("every 36 deg, 10 phases", s), ("first half period, 5 at 36 deg", s[:half]),
                          ("even phases, 5 at 72 deg", s[0::2]), ("odd phases, 5 at 72 deg", s[1::2])):
        print(f"{label}: rms s {np.sqrt(np.mean(subset ** 2)):.4e} rad/C, "
              f"{phase_noise_dbc(subset, 1.0, pn.OFFSET) - reference:+.3f} dB against ten")
    antisymmetry = np.max(np.abs(s[:half] + s[half:])) / np.sqrt(np.mean(s ** 2))
    print(f"largest |s(theta) + s(theta + pi)| over rms s: {antisymmetry:.4f}")

    # WINDOWS
    # The same copies read in windows, each cut off at its end
    names = [vector for copy in range(PHASES + 1) for vector in pn.injection_signal(copy)]
    data = read_wrdata(corner.folder / "isf_full.txt", names)
    t = data["time"]
    copies = [data[p] - data[n] for p, n in map(pn.injection_signal, range(PHASES + 1))]
    for start, stop in WINDOWS:
        keep = t <= stop
        dphi = np.array([phase_shift(t[keep], copies[0][keep], copy[keep], isf.f0, start) for copy in copies[1:]])
        print(f"phase read {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
              f"{phase_noise_dbc(dphi / isf.charge, 1.0, pn.OFFSET) - reference:+.3f} dB against the bench's reading "
              f"from {pn.READ_FROM * 1e9:.1f} ns to the end")
    return 0


if __name__ == "__main__":
    sys.exit(main())
