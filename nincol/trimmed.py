from . import measure, trim
from .sim import Corner, control, run_bench
from .tester import READ, SETTLE, STEP, bench_line, production_trim, staircase, windows
from .waveform import window

ROW_VTUNE = (1.2, 0.9, 0.6, 0.3, 0.0)


def trimmed():
    corner = Corner()
    tester = production_trim(corner)
    band, cur = tester.band, tester.current
    dwell = SETTLE + READ
    first = 0.2e-9 + dwell
    source, stop = staircase(ROW_VTUNE, dwell, first)
    vectors = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]
    body = "\n".join([bench_line(band, cur), f"vvt vt 0 {source}",
                      control(f".tran {STEP} {stop:.4g} 0 {STEP}", vectors, "trimmed")])
    wave = corner.run("trimmed", corner.deck("trimmed codes at the corner", body), vectors)
    t = wave["time"]
    tank, lo = wave["v(bp)"] - wave["v(bn)"], wave["v(lop)"] - wave["v(lon)"]
    frequencies, tanks, los, readings = [], [], [], {}
    for level, start, end in windows(ROW_VTUNE, dwell, first, SETTLE):
        frequencies.append(measure.frequency(*window(t, tank, t_from=start, t_to=end)) / 1e9)
        readings[level] = frequencies[-1]
        tanks.append(measure.amplitude(*window(t, tank, t_from=start, t_to=end)))
        los.append(measure.amplitude(*window(t, lo, t_from=start, t_to=end)))
        print(f"vtune {level:.1f} V: {frequencies[-1]:.3f} GHz, tank {tanks[-1]:.4f} V, LO {los[-1]:.4f} V")
    print(f"band_code = {band}")
    print(f"current_code = {cur}")
    print(f"f_low_ghz = {min(frequencies):.4f}")
    print(f"f_high_ghz = {max(frequencies):.4f}")
    print(f"tank_min_vpk = {min(tanks):.4f}")
    print(f"tank_max_vpk = {max(tanks):.4f}")
    print(f"lo_vpk = {min(los):.4f}")

    # SHIFT FROM THE TESTER READING
    down, up = measure.one_sided_shift(tester.bands[band], readings, trim.VTUNE_ENDS)
    print(f"shift_down_ghz = {down:.4f}")
    print(f"shift_up_ghz = {up:.4f}")


if __name__ == "__main__":
    run_bench("trimmed", trimmed)
