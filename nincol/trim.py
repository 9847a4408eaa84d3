import argparse
import csv
import math
import sys
from pathlib import Path
from typing import NamedTuple

# TESTER CONDITIONS
TRIM_TEMP_C = 25.0
TRIM_VDD_V = 1.8
CODE_LEVEL_V = 1.2
FREQ_CURRENT_CODE = 4  # current code held for every frequency reading
CODES = tuple(range(8))
VTUNE_ENDS = (0.0, 1.2)
DETECTOR_VTUNE = (0.0, 0.6, 1.2)  # detector readings of every current code that is read
VTUNE_TOLERANCE = 1e-6
TARGET_GHZ = 62.0

# READINGS A NINCOL CAN PRODUCE
FREQUENCY_RANGE_GHZ = (40.0, 90.0)
DETECTOR_RANGE_V = (0.0, 1.2)

# COVERAGE AT 25 C
# The chosen code must reach past 60 and 64 GHz by the drift allowance, so that the
# one-sided shift to 0 or 85 C, either supply end and the trimmed current code still leaves
# 60 to 64 GHz. The trimmed bench measures that shift at each vtune end against the tester
# readings (shift_down_ghz, shift_up_ghz): at most 0.407 GHz down (slow, 85 C, 1.71 V) and
# 0.338 GHz up (mismatch sample 3 at tt, 0 C, 1.89 V) over tt, slow, fast and the six mismatch
# samples at tt, on the extracted core (.ci/run of commit c522a51).
# The allowance is the larger with a margin of 0.093 GHz. The samples' upward shift, the more
# spread of the two, reaches 0.471 GHz at its mean plus three sigma (0.260 + 3 x 0.070 GHz).
COVER_GHZ = (60.0, 64.0)
DRIFT_ALLOWANCE_GHZ = 0.5
COVER_LOW_GHZ = round(COVER_GHZ[0] - DRIFT_ALLOWANCE_GHZ, 9)
COVER_HIGH_GHZ = round(COVER_GHZ[1] + DRIFT_ALLOWANCE_GHZ, 9)

# det - detref at 1.0 V differential peak from the whole macro at typical and 25 C
# (make detector, schematic, band 4, interpolated over the current codes)
DETECTOR_THRESHOLD_V = 0.2359


class TrimError(ValueError):
    pass


class CurrentChoice(NamedTuple):
    code: int
    reached: bool


class Trim(NamedTuple):
    band: int
    current: CurrentChoice
    rejection: str | None  # None for a die that covers the band


# READING

def _read_table(path, header, value_name, value_range, unit, likely_causes):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot be read as text ({error})") from None
    rows = [row for row in csv.reader(text.splitlines()) if any(field.strip() for field in row)]
    if not rows:
        raise TrimError(f"{path}: empty file")
    found = [field.strip() for field in rows[0]]
    if found != list(header):
        raise TrimError(f"{path}: header must be '{','.join(header)}', found '{','.join(found)}'")
    if len(rows) < 2:
        raise TrimError(f"{path}: no readings after the header")

    table = {}
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}:{number}"
        if len(row) != 3:
            raise TrimError(f"{where}: expected 3 fields, found {len(row)}")
        code_text, vtune_text, value_text = (field.strip() for field in row)
        try:
            code = int(code_text)
        except ValueError:
            raise TrimError(f"{where}: {header[0]} code {code_text!r} is not an integer") from None
        if code not in CODES:
            raise TrimError(f"{where}: {header[0]} code {code} is outside 0 to 7")
        vtune = _number(vtune_text, where, "vtune")
        if not VTUNE_ENDS[0] - VTUNE_TOLERANCE <= vtune <= VTUNE_ENDS[1] + VTUNE_TOLERANCE:
            raise TrimError(f"{where}: vtune {vtune} V is outside 0 to 1.2 V")
        value = _number(value_text, where, value_name)
        if not value_range[0] <= value <= value_range[1]:
            cause = likely_causes[0] if value < value_range[0] else likely_causes[1]
            raise TrimError(f"{where}: {value_name} {value_text} is outside {value_range[0]:g} to "
                            f"{value_range[1]:g} {unit}, which no NINCOL reads ({cause})")
        readings = table.setdefault(code, {})
        if any(abs(vtune - other) <= VTUNE_TOLERANCE for other in readings):
            raise TrimError(f"{where}: second reading for {header[0]} {code} at vtune {vtune} V")
        readings[vtune] = value
    return table


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: {name} is {text!r}")
    return value


def _check_complete(table, source, kind, levels, codes=CODES):
    """Every code of codes has a reading at each of levels; no code lies outside CODES."""
    extra = sorted(set(table) - set(CODES))
    if extra:
        raise TrimError(f"{source}: unknown {kind} codes {extra}")
    for code in codes:
        readings = table.get(code)
        if not readings:
            raise TrimError(f"{source}: no readings for {kind} code {code}")
        for level in levels:
            if not any(abs(vtune - level) <= VTUNE_TOLERANCE for vtune in readings):
                raise TrimError(f"{source}: no reading for {kind} code {code} at vtune {level:g} V")


def read_band_table(path):
    """Band table (band,vtune,f_ghz) as {band: {vtune: f_ghz}}, every code at both vtune ends."""
    table = _read_table(path, ("band", "vtune", "f_ghz"), "f_ghz", FREQUENCY_RANGE_GHZ, "GHz",
                        ("does the tester count a divided or missing signal?", "does the tester write Hz or MHz?"))
    _check_complete(table, path, "band", VTUNE_ENDS)
    return table


def read_detector_table(path):
    """Detector readings (cur,vtune,det_v) as {cur: {vtune: det_v}}, each code read at every DETECTOR_VTUNE.

    The search reads only some current codes, so a code may be absent; choose_current refuses a
    table that leaves the choice open.
    """
    table = _read_table(path, ("cur", "vtune", "det_v"), "det_v", DETECTOR_RANGE_V, "V",
                        ("does the tester swap det and detref?", "does the tester write mV?"))
    _check_complete(table, path, "cur", DETECTOR_VTUNE, codes=sorted(table))
    return table


# CHOICE

def choose_band(table):
    """Band code whose span centre lies closest to 62 GHz, the lower code on a tie."""
    _check_complete(table, "band table", "band", VTUNE_ENDS)
    best, best_distance = None, None
    for code in CODES:
        readings = table[code].values()
        distance = abs(0.5 * (min(readings) + max(readings)) - TARGET_GHZ)
        if best is None or distance < best_distance:
            best, best_distance = code, distance
    return best


def end_readings(table, band):
    """Frequencies of a band code at vtune 0 and 1.2 V, lower first."""
    readings = table[band]
    ends = [value for end in VTUNE_ENDS for vtune, value in readings.items() if abs(vtune - end) <= VTUNE_TOLERANCE]
    if len(ends) != len(VTUNE_ENDS):
        raise TrimError(f"band table: band code {band} needs one reading at each vtune end")
    return min(ends), max(ends)


def rejection(table, band):
    """Why a die must be rejected at the chosen band code, or None when the code covers the band."""
    _check_complete(table, "band table", "band", VTUNE_ENDS)
    low, high = end_readings(table, band)
    if low <= COVER_LOW_GHZ and high >= COVER_HIGH_GHZ:
        return None
    return (f"band code {band} reads {low:g} to {high:g} GHz at the vtune ends, but must reach "
            f"{COVER_LOW_GHZ:g} and {COVER_HIGH_GHZ:g} GHz to keep {COVER_GHZ[0]:g} to {COVER_GHZ[1]:g} GHz "
            f"with the {DRIFT_ALLOWANCE_GHZ:g} GHz drift allowance")


# CURRENT SEARCH
# The tail current rises with the code, and so does the amplitude, so a code that reaches the
# threshold while the code below it falls short is the answer. The tester reads only the codes
# that next_current_code asks for, three or four in a binary search, and where the readings rise
# with the code the choice equals that of all eight.

def _search_bounds(table, threshold):
    """(low, high): the answer lies in low to high, where high = 8 stands for no code reaching threshold."""
    if not math.isfinite(threshold):
        raise TrimError(f"detector threshold {threshold} is not a number")
    _check_complete(table, "detector table", "cur", DETECTOR_VTUNE, codes=sorted(table))
    reached = [code for code in sorted(table) if min(table[code].values()) >= threshold]
    high = reached[0] if reached else len(CODES)
    short = [code for code in table if code < high]
    return (max(short) + 1 if short else 0), high


def next_current_code(table, threshold):
    """The current code to read next, or None once the readings decide the choice."""
    low, high = _search_bounds(table, threshold)
    return None if low >= high else (low + high) // 2


def choose_current(table, threshold):
    """Lowest current code whose lowest detector reading over vtune meets threshold, else code 7 unreached.

    The table may leave out codes, but not one that the choice rests on.
    """
    low, high = _search_bounds(table, threshold)
    if low < high:
        options = [str(code) if code < len(CODES) else "none" for code in range(low, high + 1)]
        raise TrimError(f"detector table leaves the current code open ({', '.join(options[:-1])} or {options[-1]}); "
                        f"code {(low + high) // 2} is the next to read")
    if high == len(CODES):
        return CurrentChoice(CODES[-1], False)
    return CurrentChoice(high, True)


def trim(band_path, detector_path, threshold):
    """Read both tester files and return the chosen codes with the rejection, if any."""
    bands = read_band_table(band_path)
    detector = read_detector_table(detector_path)
    band = choose_band(bands)
    return Trim(band, choose_current(detector, threshold), rejection(bands, band))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nincol.trim",
        description="Production trim from the 25 C tester readings.",
        epilog="exit status: 0 trimmed, 2 unusable input, 3 no current code reaches the threshold, "
               "4 die rejected because its band code cannot cover the band")
    parser.add_argument("bands", help="band table, CSV with header band,vtune,f_ghz")
    parser.add_argument("detector", help="detector readings at the chosen band, CSV with header cur,vtune,det_v")
    parser.add_argument("--threshold", type=float, default=DETECTOR_THRESHOLD_V,
                        help=f"det - detref in V for 1.0 V differential peak (default {DETECTOR_THRESHOLD_V})")
    arguments = parser.parse_args(argv)

    try:
        band, current, reason = trim(arguments.bands, arguments.detector, arguments.threshold)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2

    if reason:
        print(f"trim: die rejected: {reason}", file=sys.stderr)
        return 4

    print(f"band = {band}")
    print(f"cur = {current.code}")
    if not current.reached:
        print(f"trim: warning: no current code reaches the {arguments.threshold} V threshold, "
              f"cur = {current.code} is the highest code", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
