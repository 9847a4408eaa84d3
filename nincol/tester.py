import csv
from typing import NamedTuple

import numpy as np

from . import measure, trim
from .sim import control
from .waveform import window

KICK = "80f"            # start charge, near the final amplitude
STEP = "0.5p"

# READINGS
# Every reading starts from the operating point at its own vtune and codes, kicked near the final
# amplitude, as a tester waits microseconds after setting a pin. A vtune step inside a run would
# be read while the varactor gates settle through their gate resistors (design notes).
FREQUENCY_WINDOW = (0.2e-9, 0.4e-9)   # frequency settles within a few MHz 0.2 ns after the kick
LEVEL_WINDOW = (0.6e-9, 0.8e-9)       # amplitude and detector, 0.6 ns after the kick (plan's envelope budget)


class TesterTrim(NamedTuple):
    band: int
    current: int
    bands: dict  # 25 C band table at current code 4, {band: {vtune: f_ghz}}
    rejection: str | None


def bench_line(band, cur):
    return f"xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band={band} cur={cur} on=1 kick={KICK}"


def reading(corner, name, title, band, cur, vtune, vectors, stop, header=None):
    """One run from the operating point at vtune and the codes, kicked at 0, to stop; returns its waveforms."""
    body = "\n".join([bench_line(band, cur), f"vvt vt 0 {vtune:g}",
                      control(f".tran {STEP} {stop:.4g} 0 {STEP}", vectors, name)])
    return corner.run(name, corner.deck(f"{title}, band {band}, current code {cur}, vtune {vtune:g} V", body, header),
                      vectors)


def frequency_reading(corner, name, title, band, cur, vtune, header=None):
    """Tank frequency in GHz in FREQUENCY_WINDOW of a reading."""
    wave = reading(corner, name, title, band, cur, vtune, ["v(bp)", "v(bn)"], FREQUENCY_WINDOW[1], header)
    return measure.frequency(*window(wave["time"], wave["v(bp)"] - wave["v(bn)"], t_from=FREQUENCY_WINDOW[0],
                                     t_to=FREQUENCY_WINDOW[1])) / 1e9


# TRIM AT 25 C, 1.8 V

def band_table(corner, header):
    """25 C frequencies in GHz of every band code at both vtune ends, as the tester reads them."""
    return {code: {end: frequency_reading(corner, f"band{code}_vtune{end:g}", "trim band table", code,
                                          trim.FREQ_CURRENT_CODE, end, header)
                   for end in trim.VTUNE_ENDS}
            for code in trim.CODES}


def detector_readings(corner, header, band, cur):
    """det - detref of one current code at the chosen band code, at each vtune point of the trim."""
    vectors = ["v(det)", "v(detref)"]
    readings = {}
    for level in trim.DETECTOR_VTUNE:
        wave = reading(corner, f"detector{cur}_vtune{level:g}", "trim detector", band, cur, level, vectors,
                       LEVEL_WINDOW[1], header)
        detected = wave["v(det)"] - wave["v(detref)"]
        readings[level] = float(np.mean(window(wave["time"], detected, t_from=LEVEL_WINDOW[0],
                                               t_to=LEVEL_WINDOW[1])[1]))
    return readings


def detector_table(corner, header, band):
    """Detector readings of the current codes that the trim's search asks for, in the order it asks."""
    table = {}
    while (cur := trim.next_current_code(table, trim.DETECTOR_THRESHOLD_V)) is not None:
        table[cur] = detector_readings(corner, header, band, cur)
        print(f"trim: current code {cur}, lowest detector reading {min(table[cur].values()):.4f} V")
    return table


def write_table(path, header, table):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        for code, readings in table.items():
            for vtune, value in sorted(readings.items()):
                writer.writerow([code, f"{vtune:g}", f"{value:.6f}"])


def production_trim(corner):
    """Trim as the tester does, at 25 C, 1.8 V and nominal code level, whatever the corner's conditions.

    The tester files are written in the bench's own run folder and read back as the tester's would be.
    """
    header = corner.header_at(temp=trim.TRIM_TEMP_C, vdd=trim.TRIM_VDD_V, vcode=trim.CODE_LEVEL_V)
    bands = corner.folder / "tester_bands.csv"
    detector = corner.folder / "tester_detector.csv"
    write_table(bands, ("band", "vtune", "f_ghz"), band_table(corner, header))
    chosen = trim.choose_band(trim.read_band_table(bands))
    write_table(detector, ("cur", "vtune", "det_v"), detector_table(corner, header, chosen))
    table = trim.read_band_table(bands)
    band = trim.choose_band(table)
    rejection = trim.rejection(table, band)
    choice = trim.choose_current(trim.read_detector_table(detector), trim.DETECTOR_THRESHOLD_V)
    print(f"trim: band {band}, current {choice.code}" + ("" if choice.reached else ", threshold not reached"))

    # The tester would stop at a rejection. The bench goes on with the chosen codes, so
    # that its rows still show how far the die misses.
    if rejection:
        print(f"trim: die rejected: {rejection}")
    return TesterTrim(band, choice.code, table, rejection)
