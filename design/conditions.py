import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import trim  # noqa: E402
from nincol.sim import SimulationError  # noqa: E402
from nincol.trimmed import held_reading  # noqa: E402
from point import run_corner  # noqa: E402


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
            ours = held_reading(bench, f"bench_vtune{vtune:g}", "condition check, bench header", band,
                                current.code, vtune, built)
            theirs = held_reading(signoff, f"signoff_at_vtune{vtune:g}", "condition check, signoff --at header",
                                  band, current.code, vtune, signoff.text)
            print(f"vtune {vtune:g} V: bench {ours[0]:.4f} GHz, tank {ours[1]:.4f} V, LO {ours[2]:.4f} V; "
                  f"signoff --at {theirs[0]:.4f} GHz, tank {theirs[1]:.4f} V, LO {theirs[2]:.4f} V")
            worst = max([worst] + [abs(a - b) / abs(b) for a, b in zip(ours, theirs)])
    except (SimulationError, ValueError) as failure:
        raise SystemExit(f"conditions: {failure}")
    print(f"largest relative difference {worst:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
