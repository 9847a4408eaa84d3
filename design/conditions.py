import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import measure, trim  # noqa: E402
from nincol.sim import SimulationError  # noqa: E402
from nincol.tester import LEVEL_WINDOW, reading  # noqa: E402
from nincol.waveform import window  # noqa: E402
from point import run_corner  # noqa: E402

VECTORS = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]


def figures(corner, name, band, cur, vtune, header):
    wave = reading(corner, name, "trimmed codes, condition check", band, cur, vtune, VECTORS, LEVEL_WINDOW[1], header)
    tank = window(wave["time"], wave["v(bp)"] - wave["v(bn)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
    lo = window(wave["time"], wave["v(lop)"] - wave["v(lon)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
    return measure.frequency(*tank) / 1e9, measure.amplitude(*tank), measure.amplitude(*lo)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/conditions.py")
    parser.add_argument("trimmed", type=Path, help="trimmed bench run folder at the corner, with the tester files")
    parser.add_argument("at", type=Path, help="command bench run folder of signoff sim --at, same corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vtune", type=float, nargs="+", default=[0.0, 1.2])
    arguments = parser.parse_args(argv)

    bench = run_corner(arguments.trimmed, arguments.folder)
    signoff = run_corner(arguments.at, arguments.folder)
    band, current, _ = trim.trim(arguments.trimmed / "tester_bands.csv", arguments.trimmed / "tester_detector.csv",
                                 trim.DETECTOR_THRESHOLD_V)

    # HEADERS
    # The bench's header for the condition against the header that signoff writes for --at at it
    built = bench.header_at(temp=signoff.temp, vdd=signoff.vdd, vcode=bench.vcode)
    differing = [(a, b) for a, b in zip(built.splitlines(), signoff.text.splitlines()) if a != b]
    print(f"condition {signoff.temp:g} C, {signoff.vdd:g} V, code level {bench.vcode:g} V; band {band}, "
          f"current {current.code}")
    for ours, theirs in differing:
        print(f"header line differs: bench {ours!r}, signoff --at {theirs!r}")
    if len(built.splitlines()) != len(signoff.text.splitlines()):
        print("headers differ in length")

    # READINGS
    worst = 0.0
    try:
        for vtune in arguments.vtune:
            ours = figures(bench, f"bench_vtune{vtune:g}", band, current.code, vtune, built)
            theirs = figures(signoff, f"signoff_at_vtune{vtune:g}", band, current.code, vtune, signoff.text)
            print(f"vtune {vtune:g} V: bench {ours[0]:.4f} GHz, tank {ours[1]:.4f} V, LO {ours[2]:.4f} V; "
                  f"signoff --at {theirs[0]:.4f} GHz, tank {theirs[1]:.4f} V, LO {theirs[2]:.4f} V")
            worst = max([worst] + [abs(a - b) / abs(b) for a, b in zip(ours, theirs)])
    except (SimulationError, ValueError) as failure:
        raise SystemExit(f"conditions: {failure}")
    print(f"largest relative difference {worst:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
