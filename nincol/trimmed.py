from . import measure, trim
from .sim import Corner, run_bench
from .tester import LEVEL_WINDOW, production_trim, reading
from .waveform import window

ROW_VTUNE = (1.2, 0.9, 0.6, 0.3, 0.0)


def trimmed():
    corner = Corner()
    tester = production_trim(corner)
    band, cur = tester.band, tester.current
    vectors = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]
    frequencies, tanks, los, readings = [], [], [], {}
    for level in ROW_VTUNE:
        wave = reading(corner, f"trimmed_vtune{level:g}", "trimmed codes at the corner", band, cur, level, vectors,
                       LEVEL_WINDOW[1])
        t = wave["time"]
        tank = window(t, wave["v(bp)"] - wave["v(bn)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
        lo = window(t, wave["v(lop)"] - wave["v(lon)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
        frequencies.append(measure.frequency(*tank) / 1e9)
        readings[level] = frequencies[-1]
        tanks.append(measure.amplitude(*tank))
        los.append(measure.amplitude(*lo))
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
