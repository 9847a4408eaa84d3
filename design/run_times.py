import argparse
import sys
from pathlib import Path


def folder_span(folder):
    """(first, last) modification time of the files in one run folder, subfolders included."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"run_times: {folder} holds no files")
    return min(times), max(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/run_times.py",
                                     description="Wall time of each run folder of a signoff run, by bench.")
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run (build/signoff/NAME/spec)")
    parser.add_argument("--unit", type=float, help="seconds of CPU of one reference reading (make reference-reading); "
                        "the longest run and the sum are then printed in units as well")
    arguments = parser.parse_args(argv)
    if arguments.unit is not None and arguments.unit <= 0:
        raise SystemExit("run_times: --unit must be a positive number of seconds")

    benches = sorted(path for path in arguments.spec.iterdir() if path.is_dir())
    spans = {bench.name: [folder_span(point) for point in sorted(bench.iterdir()) if point.is_dir()]
             for bench in benches}
    spans = {name: points for name, points in spans.items() if points}
    if not spans:
        raise SystemExit(f"run_times: {arguments.spec} holds no run folders")
    start = min(first for points in spans.values() for first, _ in points)
    end = max(last for points in spans.values() for _, last in points)
    units = arguments.unit is not None
    print(f"{'bench':>10} {'points':>6} {'mean_min':>8} {'longest_min':>11} {'sum_min':>7} {'first_start_min':>15}"
          + (f" {'longest_units':>13} {'sum_units':>9}" if units else ""))
    total = 0.0
    for name, points in sorted(spans.items(), key=lambda item: -sum(b - a for a, b in item[1])):
        minutes = [(last - first) / 60 for first, last in points]
        total += sum(minutes)
        line = (f"{name:>10} {len(points):6d} {sum(minutes) / len(minutes):8.1f} {max(minutes):11.1f} "
                f"{sum(minutes):7.1f} {(min(first for first, _ in points) - start) / 60:15.1f}")
        if units:
            line += f" {max(minutes) * 60 / arguments.unit:13.1f} {sum(minutes) * 60 / arguments.unit:9.1f}"
        print(line)
    print(f"first file to last: {(end - start) / 60:.1f} min; run folders add up to {total:.1f} min"
          + (f", {total * 60 / arguments.unit:.1f} units" if units else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
