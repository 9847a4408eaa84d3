from . import measure, trim
from .sim import Corner, run_bench
from .tester import band_table

VTUNE_RANGE = trim.VTUNE_ENDS[1] - trim.VTUNE_ENDS[0]


def band():
    corner = Corner()
    table = band_table(corner, corner.text)
    codes = measure.code_spans(table, VTUNE_RANGE)
    spans = []
    for code, span in codes.items():
        spans.append((span.low, span.high))
        print(f"code {code}: {span.low:.3f} to {span.high:.3f} GHz, span {span.span:.3f} GHz, "
              f"centre {span.centre:.3f} GHz, Kvco {span.kvco:.3f} GHz/V")
    print(f"f_min_ghz = {min(low for low, _ in spans):.4f}")
    print(f"f_max_ghz = {max(high for _, high in spans):.4f}")
    print(f"overlap_ghz = {measure.least_overlap(spans, 57.0, 64.0):.4f}")

    # SPANS AND CENTRES
    nearest, distance = measure.nearest_centre(codes, trim.TARGET_GHZ)
    print(f"span_min_ghz = {min(span.span for span in codes.values()):.4f}")
    print(f"centre_step_max_ghz = {measure.largest_centre_step(codes):.4f}")
    print(f"nearest_code = {nearest}")
    print(f"nearest_centre_ghz = {codes[nearest].centre:.4f}")
    print(f"nearest_distance_ghz = {distance:.4f}")


if __name__ == "__main__":
    run_bench("band", band)
