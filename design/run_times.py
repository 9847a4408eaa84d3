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
    arguments = parser.parse_args(argv)

    benches = sorted(path for path in arguments.spec.iterdir() if path.is_dir())
    spans = {bench.name: [folder_span(point) for point in sorted(bench.iterdir()) if point.is_dir()]
             for bench in benches}
    spans = {name: points for name, points in spans.items() if points}
    if not spans:
        raise SystemExit(f"run_times: {arguments.spec} holds no run folders")
    start = min(first for points in spans.values() for first, _ in points)
    end = max(last for points in spans.values() for _, last in points)
    print(f"{'bench':>10} {'points':>6} {'mean_min':>8} {'longest_min':>11} {'sum_min':>7} {'first_start_min':>15}")
    for name, points in sorted(spans.items(), key=lambda item: -sum(b - a for a, b in item[1])):
        minutes = [(last - first) / 60 for first, last in points]
        print(f"{name:>10} {len(points):6d} {sum(minutes) / len(minutes):8.1f} {max(minutes):11.1f} "
              f"{sum(minutes):7.1f} {(min(first for first, _ in points) - start) / 60:15.1f}")
    print(f"first file to last: {(end - start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
