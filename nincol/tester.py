import csv
from typing import NamedTuple

import numpy as np

from . import measure, trim
from .sim import control
from .waveform import window

KICK = "80f"            # start charge, near the final amplitude
STEP = "0.5p"
SETTLE = 0.4e-9         # after a vtune step, for frequency and amplitude
DETECTOR_SETTLE = 0.5e-9
DETECTOR_READ = 0.1e-9
READ = 0.2e-9           # window of one reading
TRIM_VTUNE = (1.2, 0.6, 0.0)              # detector readings of the trim


class TesterTrim(NamedTuple):
    band: int
    current: int
    bands: dict  # 25 C band table at current code 4, {band: {vtune: f_ghz}}
    rejection: str | None


def staircase(levels, dwell, first):
    """PWL text of a vtune source that steps through levels with 50 ps edges."""
    points = [f"0 {levels[0]}"]
    time = first
    for level in levels[1:]:
        points.append(f"{time:.4g} {points[-1].split()[1]}")
        points.append(f"{time + 50e-12:.4g} {level}")
        time += dwell
    return "pwl(" + " ".join(points) + ")", time


def windows(levels, dwell, first, settle):
    """(level, start, stop) of the reading that ends each step, after settle."""
    return [(level, first + index * dwell - (dwell - settle), first + index * dwell)
            for index, level in enumerate(levels)]


def bench_line(band, cur):
    return f"xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band={band} cur={cur} on=1 kick={KICK}"


# TRIM AT 25 C, 1.8 V

def band_table(corner, header):
    """25 C frequencies in GHz of every band code at both vtune ends, as the tester reads them."""
    first = 0.6e-9
    source, stop = staircase((1.2, 0.0), first + 0.4e-9 + 0.3e-9, first)
    table = {}
    for code in trim.CODES:
        body = "\n".join([bench_line(code, trim.FREQ_CURRENT_CODE), f"vvt vt 0 {source}",
                          control(f".tran {STEP} {stop:.4g} 0 {STEP}", ["v(bp)", "v(bn)"], f"band{code}")])
        wave = corner.run(f"band{code}", corner.deck(f"trim band table, code {code}", body, header), ["v(bp)", "v(bn)"])
        t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
        high = measure.frequency(*window(t, tank, t_from=0.3e-9, t_to=first))
        low = measure.frequency(t, tank, t_from=first + 0.4e-9)
        table[code] = {0.0: low / 1e9, 1.2: high / 1e9}
    return table


def detector_table(corner, header, band):
    """det - detref of every current code at the chosen band code, at each trim vtune point."""
    dwell = DETECTOR_SETTLE + DETECTOR_READ
    first = 0.2e-9 + dwell
    source, stop = staircase(TRIM_VTUNE, dwell, first)
    table = {}
    for code in trim.CODES:
        vectors = ["v(det)", "v(detref)"]
        body = "\n".join([bench_line(band, code), f"vvt vt 0 {source}",
                          control(f".tran {STEP} {stop:.4g} 0 {STEP}", vectors, f"detector{code}")])
        wave = corner.run(f"detector{code}", corner.deck(f"trim detector, current code {code}", body, header), vectors)
        t, reading = wave["time"], wave["v(det)"] - wave["v(detref)"]
        table[code] = {}
        for level, start, end in windows(TRIM_VTUNE, dwell, first, DETECTOR_SETTLE):
            table[code][level] = float(np.mean(window(t, reading, t_from=start, t_to=end)[1]))
    return table


def write_table(path, header, table):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        for code, readings in sorted(table.items()):
            for vtune, value in sorted(readings.items()):
                writer.writerow([code, f"{vtune:g}", f"{value:.6f}"])


def production_trim(corner):
    """Trim as the tester does, at 25 C, 1.8 V and nominal code level, whatever the corner's conditions."""
    header = corner.header_at(temp=trim.TRIM_TEMP_C, vdd=trim.TRIM_VDD_V, vcode=trim.CODE_LEVEL_V)
    bands = corner.folder / "tester_bands.csv"
    detector = corner.folder / "tester_detector.csv"
    write_table(bands, ("band", "vtune", "f_ghz"), band_table(corner, header))
    table = trim.read_band_table(bands)
    band = trim.choose_band(table)
    rejection = trim.rejection(table, band)
    write_table(detector, ("cur", "vtune", "det_v"), detector_table(corner, header, band))
    choice = trim.choose_current(trim.read_detector_table(detector), trim.DETECTOR_THRESHOLD_V)
    print(f"trim: band {band}, current {choice.code}" + ("" if choice.reached else ", threshold not reached"))

    # The tester would stop at a rejection. The bench goes on with the chosen codes, so
    # that its rows still show how far the die misses.
    if rejection:
        print(f"trim: die rejected: {rejection}")
    return TesterTrim(band, choice.code, table, rejection)
