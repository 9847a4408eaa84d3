import argparse
import resource
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol.tester import frequency_reading  # noqa: E402
from point import corner_on_tree  # noqa: E402

# REFERENCE READING
# The run-time budget counts CPU in units of this reading: the pn bench's tuning-curve reading at
# vtune 0 at typical, as commit 78dc36a ran it, on the route tree with one R and L for each
# segment. Band 4, the current code that the trim picks at typical, reltol 1e-4, 0.4 ns.
BAND, VTUNE, RELTOL = 4, 0.0, 1e-4
CURRENT = 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/reference_reading.py")
    parser.add_argument("run", type=Path, help="a command bench run folder of signoff sim at tt (header.spice, cells.spice)")
    parser.add_argument("tree", type=Path, help="the route tree with one R and L for each segment")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--repeat", type=int, default=3)
    arguments = parser.parse_args(argv)

    corner = corner_on_tree(arguments.run, arguments.folder, arguments.tree)
    if corner.temp != 25 or corner.vdd != 1.8:
        raise SystemExit(f"reference_reading: {arguments.run} is not at typical (25 C, 1.8 V)")
    corner.text = corner.header_at(reltol=RELTOL)

    # Each reading runs alone, one after the other, and its CPU is what its ngspice child used.
    seconds = []
    for index in range(arguments.repeat):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        frequency = frequency_reading(corner, f"reference{index}", "reference reading", BAND, CURRENT, VTUNE)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
        print(f"reading {index}: {frequency:.4f} GHz, {seconds[-1]:.2f} s of CPU")
    print(f"unit_s = {statistics.median(seconds):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
