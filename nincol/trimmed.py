from . import measure, trim
from .sim import Corner, run_bench
from .tester import LEVEL_WINDOW, production_trim, reading
from .waveform import window

ROW_VTUNE = (1.2, 0.9, 0.6, 0.3, 0.0)

# CONDITIONS
# The die is trimmed once, at 25 C and 1.8 V, and its codes are held at the ends of the
# temperature and supply ranges. Each condition's decks take the corner's header with the .temp
# and vdd lines replaced, so process, passives, mismatch seed and code level stay the corner's.
CONDITIONS = ((0.0, 1.71), (0.0, 1.89), (85.0, 1.71), (85.0, 1.89))  # temperature in C, supply in V
PLACES = ("temp_c", "vdd_v", "vtune_v")  # where a worst reading occurs


def held_reading(corner, name, title, band, cur, vtune, header):
    """Frequency in GHz, tank and LO amplitude in V of the held codes at one vtune, in LEVEL_WINDOW."""
    vectors = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]
    wave = reading(corner, name, title, band, cur, vtune, vectors, LEVEL_WINDOW[1], header)
    t = wave["time"]
    tank = window(t, wave["v(bp)"] - wave["v(bn)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
    lo = window(t, wave["v(lop)"] - wave["v(lon)"], t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])
    return measure.frequency(*tank) / 1e9, measure.amplitude(*tank), measure.amplitude(*lo)


def condition_readings(corner, temp, vdd, band, cur):
    """{vtune: (frequency in GHz, tank and LO amplitude in V)} of the trimmed codes at one condition."""
    header = corner.header_at(temp=temp, vdd=vdd, vcode=corner.vcode)
    readings = {}
    for level in ROW_VTUNE:
        readings[level] = held_reading(corner, f"trimmed_{temp:g}c_{vdd:g}v_vtune{level:g}",
                                       f"trimmed codes at {temp:g} C, {vdd:g} V", band, cur, level, header)
        print(f"{temp:g} C, {vdd:g} V, vtune {level:.1f} V: {readings[level][0]:.3f} GHz, "
              f"tank {readings[level][1]:.4f} V, LO {readings[level][2]:.4f} V")
    return readings


def print_worst(name, values, highest, unit):
    """The worst of {(temp, vdd[, vtune]): value} as name = value, and where it occurs."""
    where, value = measure.worst(values, highest)
    print(f"{name}_{unit} = {value:.4f}")
    for place, level in zip(PLACES, where):
        print(f"{name}_{place} = {level:g}")


def trimmed():
    corner = Corner()
    tester = production_trim(corner)
    band, cur = tester.band, tester.current
    lows, highs, tanks, los, downs, ups = {}, {}, {}, {}, {}, {}
    for temp, vdd in CONDITIONS:
        readings = condition_readings(corner, temp, vdd, band, cur)
        frequencies = {level: frequency for level, (frequency, _, _) in readings.items()}
        lows[temp, vdd] = min(frequencies.values())
        highs[temp, vdd] = max(frequencies.values())
        for level, (_, tank, lo) in readings.items():
            tanks[temp, vdd, level] = tank
            los[temp, vdd, level] = lo

        # SHIFT FROM THE TESTER READING
        downs[temp, vdd], ups[temp, vdd] = measure.one_sided_shift(tester.bands[band], frequencies,
                                                                  trim.VTUNE_ENDS)

    print(f"band_code = {band}")
    print(f"current_code = {cur}")
    # 1 where the trim rejects the die (exit status 4), 0 where it accepts it
    print(f"rejected = {int(tester.rejection is not None)}")
    print_worst("f_low", lows, True, "ghz")
    print_worst("f_high", highs, False, "ghz")
    print_worst("tank_min", tanks, False, "vpk")
    print_worst("tank_max", tanks, True, "vpk")
    print_worst("lo", los, False, "vpk")
    print_worst("shift_down", downs, True, "ghz")
    print_worst("shift_up", ups, True, "ghz")


if __name__ == "__main__":
    run_bench("trimmed", trimmed)
