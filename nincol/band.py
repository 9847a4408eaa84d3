from . import measure
from .sim import Corner, run_bench
from .tester import band_table


def band():
    corner = Corner()
    table = band_table(corner, corner.text)
    spans = []
    for code, readings in table.items():
        low, high = min(readings.values()), max(readings.values())
        spans.append((low, high))
        print(f"code {code}: {low:.3f} to {high:.3f} GHz")
    print(f"f_min_ghz = {min(low for low, _ in spans):.4f}")
    print(f"f_max_ghz = {max(high for _, high in spans):.4f}")
    print(f"overlap_ghz = {measure.least_overlap(spans, 57.0, 64.0):.4f}")


if __name__ == "__main__":
    run_bench("band", band)
