import os
import subprocess
import sys
from pathlib import Path

import pytest

from nincol import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def band_of(name):
    return trim.choose_band(trim.read_band_table(CASES / name))


def current_of(name, threshold=0.25):
    return trim.choose_current(trim.read_detector_table(CASES / name), threshold)


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nincol.trim", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# BAND CODE

@pytest.mark.parametrize("name, code", [
    ("bands_centred.csv", 4),
    ("bands_shuffled.csv", 4),
    ("bands_swapped.csv", 6),
    ("bands_interior.csv", 4),
    ("bands_falling.csv", 5),
    ("bands_tie.csv", 2),
    ("bands_tie_reversed.csv", 2),
])
def test_band_known_answers(name, code):
    assert band_of(name) == code


def test_band_ignores_row_order():
    assert trim.read_band_table(CASES / "bands_shuffled.csv") == trim.read_band_table(CASES / "bands_centred.csv")


def test_band_span_uses_every_reading():
    table = trim.read_band_table(CASES / "bands_interior.csv")
    ends_only = {code: {v: f for v, f in readings.items() if v in (0.0, 1.2)} for code, readings in table.items()}
    assert trim.choose_band(ends_only) == 3
    assert trim.choose_band(table) == 4


def test_band_rejects_incomplete_table():
    table = trim.read_band_table(CASES / "bands_centred.csv")
    del table[7]
    with pytest.raises(ValueError, match="code 7"):
        trim.choose_band(table)


# COVERAGE OF THE CHOSEN CODE

def rejection_of(name):
    table = trim.read_band_table(CASES / name)
    return trim.rejection(table, trim.choose_band(table))


@pytest.mark.parametrize("name", [
    "bands_centred.csv", "bands_swapped.csv", "bands_interior.csv", "bands_falling.csv",
    "bands_cover_low_edge.csv", "bands_cover_high_edge.csv", "bands_cover_both_edges.csv",
    "bands_cover_low_edge_falling.csv", "bands_cover_high_edge_falling.csv", "bands_tie.csv",
])
def test_coverage_accepted(name):
    assert rejection_of(name) is None


@pytest.mark.parametrize("name, ends", [
    ("bands_cover_low_short.csv", "59.51 to 65.5"),
    ("bands_cover_low_short_falling.csv", "59.51 to 65.5"),
    ("bands_cover_high_short.csv", "58.5 to 64.49"),
    ("bands_cover_high_short_falling.csv", "58.5 to 64.49"),
])
def test_coverage_rejected(name, ends):
    message = rejection_of(name)
    assert message.startswith("band code 4 reads " + ends)
    assert "59.5 and 64.5 GHz" in message


def test_coverage_limits():
    assert trim.COVER_LOW_GHZ == 59.5
    assert trim.COVER_HIGH_GHZ == 64.5


def test_rejection_keeps_band_choice():
    for name in ("bands_cover_low_short.csv", "bands_cover_high_short.csv", "bands_cover_low_short_falling.csv"):
        assert band_of(name) == 4


def test_coverage_judges_the_chosen_code_alone():
    table = trim.read_band_table(CASES / "bands_swapped.csv")
    assert trim.rejection(table, 6) is None
    assert trim.rejection(table, 4).startswith("band code 4 reads 60.5 to 67.5")


def test_coverage_rejects_incomplete_table():
    table = trim.read_band_table(CASES / "bands_centred.csv")
    del table[4][1.2]
    with pytest.raises(trim.TrimError, match="code 4"):
        trim.rejection(table, 4)


# CURRENT CODE

@pytest.mark.parametrize("name, code", [
    ("detector_low_last.csv", 4),
    ("detector_low_first.csv", 4),
    ("detector_low_at_zero.csv", 4),
    ("detector_interior.csv", 5),
    ("detector_swapped.csv", 2),
])
def test_current_known_answers(name, code):
    assert current_of(name) == (code, True)


def test_current_threshold_is_inclusive():
    assert current_of("detector_low_last.csv", 0.25) == (4, True)
    assert current_of("detector_low_last.csv", 0.2501) == (5, True)
    assert current_of("detector_low_last.csv", 0.1) == (0, True)


def test_current_not_reached():
    assert current_of("detector_unreached.csv") == (7, False)
    assert current_of("detector_low_last.csv", 0.32) == (7, False)
    assert current_of("detector_low_last.csv", 0.31) == (7, True)


def test_current_rejects_bad_threshold():
    with pytest.raises(ValueError):
        current_of("detector_low_last.csv", float("nan"))


# CURRENT SEARCH

@pytest.mark.parametrize("name, threshold, choice", [
    ("detector_search_rising.csv", 0.25, (3, True)),
    ("detector_search_falling.csv", 0.25, (3, True)),
    ("detector_search_top.csv", 0.25, (7, False)),
    ("detector_search_zero.csv", 0.25, (0, True)),
    ("detector_missing_code.csv", 0.25, (4, True)),
])
def test_partial_table_known_answers(name, threshold, choice):
    assert current_of(name, threshold) == choice


@pytest.mark.parametrize("name, threshold, between", [
    ("detector_undecided_below.csv", 0.25, r"open \(3 or 4\); code 3 is the next"),
    ("detector_undecided_below_reversed.csv", 0.25, r"open \(3 or 4\); code 3 is the next"),
    ("detector_undecided_top.csv", 0.25, r"open \(7 or none\); code 7 is the next"),
    ("detector_undecided_alone.csv", 0.25, r"open \(0, 1, 2 or 3\); code 1 is the next"),
    ("detector_undecided_alone.csv", 0.3, r"open \(4, 5, 6, 7 or none\); code 6 is the next"),
    ("detector_missing_code.csv", 0.32, r"open \(7 or none\); code 7 is the next"),
])
def test_partial_table_left_open_fails(name, threshold, between):
    with pytest.raises(trim.TrimError, match=between):
        current_of(name, threshold)


def search(table, threshold):
    """Codes in the order that the tester reads them, and the choice from those readings alone."""
    read = {}
    order = []
    while (code := trim.next_current_code(read, threshold)) is not None:
        assert code not in read
        read[code] = table[code]
        order.append(code)
    return order, trim.choose_current(read, threshold)


@pytest.mark.parametrize("name", ["detector_low_last.csv", "detector_low_first.csv", "detector_low_at_zero.csv",
                                  "detector_interior.csv", "detector_unreached.csv"])
def test_search_agrees_with_full_table(name):
    table = trim.read_detector_table(CASES / name)
    for threshold in (0.0, 0.1, 0.17, 0.2, 0.23, 0.25, 0.2501, 0.29, 0.31, 0.32, 0.5):
        order, choice = search(table, threshold)
        assert choice == trim.choose_current(table, threshold)
        assert 3 <= len(order) <= 4


def test_search_order():
    table = trim.read_detector_table(CASES / "detector_low_last.csv")
    assert search(table, 0.25) == ([4, 2, 3], (4, True))
    assert search(table, 0.1) == ([4, 2, 1, 0], (0, True))
    assert search(table, 0.32) == ([4, 6, 7], (7, False))


def test_search_starts_at_the_middle():
    assert trim.next_current_code({}, 0.25) == 4


# GARBLED FILES

BAD_BANDS = [
    "missing.csv", "empty.csv", "bands_header_only.csv", "bands_wrong_header.csv", "bands_no_header.csv",
    "bands_text.csv", "bands_negative_code.csv", "bands_code_eight.csv", "bands_fractional_code.csv",
    "bands_nan.csv", "bands_missing_code.csv", "bands_missing_end.csv", "bands_duplicate.csv",
    "bands_vtune_range.csv", "bands_ragged.csv", "bands_truncated.csv", "bands_binary.csv",
]
BAD_DETECTOR = [
    "missing.csv", "empty.csv", "detector_wrong_header.csv", "detector_text.csv", "detector_nan.csv",
    "detector_negative_code.csv", "detector_missing_end.csv", "detector_missing_middle.csv",
    "detector_vtune_negative.csv",
]
OUT_OF_RANGE = [
    ("bands_hz_first.csv", "detector_low_last.csv", "Hz"),
    ("bands_hz_last.csv", "detector_low_last.csv", "Hz"),
    ("bands_below_range.csv", "detector_low_last.csv", "39.99 is outside 40 to 90 GHz"),
    ("bands_above_range.csv", "detector_low_last.csv", "90.01 is outside 40 to 90 GHz"),
    ("bands_centred.csv", "detector_mv_first.csv", "mV"),
    ("bands_centred.csv", "detector_mv_last.csv", "mV"),
    ("bands_centred.csv", "detector_negative_value.csv", "swap det and detref"),
    ("bands_centred.csv", "detector_above_range.csv", "1.21 is outside 0 to 1.2 V"),
]


@pytest.mark.parametrize("name", BAD_BANDS)
def test_bad_band_file_fails(name):
    with pytest.raises(trim.TrimError, match=name):
        trim.read_band_table(CASES / name)


@pytest.mark.parametrize("name", BAD_DETECTOR)
def test_bad_detector_file_fails(name):
    with pytest.raises(trim.TrimError, match=name):
        trim.read_detector_table(CASES / name)


@pytest.mark.parametrize("bands, detector, hint", OUT_OF_RANGE)
def test_reading_out_of_range_fails(bands, detector, hint):
    with pytest.raises(trim.TrimError, match="no NINCOL reads") as error:
        trim.read_band_table(CASES / bands)
        trim.read_detector_table(CASES / detector)
    assert hint in str(error.value)


def test_range_ends_are_accepted():
    bands = trim.read_band_table(CASES / "bands_range_ends.csv")
    assert bands[0][0.0] == 40.0 and bands[7][1.2] == 90.0
    detector = trim.read_detector_table(CASES / "detector_range_ends.csv")
    assert detector[0][1.2] == 0.0 and detector[7][0.0] == 1.2


# COMMAND

def test_cli_prints_codes():
    result = run_cli(CASES / "bands_swapped.csv", CASES / "detector_low_first.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["band = 6", "cur = 4"]
    assert result.stderr == ""


def test_cli_threshold_option():
    result = run_cli(CASES / "bands_centred.csv", CASES / "detector_low_last.csv", "--threshold", "0.28")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["band = 4", "cur = 6"]


def test_cli_default_threshold_is_module_constant():
    default = run_cli(CASES / "bands_centred.csv", CASES / "detector_interior.csv")
    explicit = run_cli(CASES / "bands_centred.csv", CASES / "detector_interior.csv",
                       "--threshold", repr(trim.DETECTOR_THRESHOLD_V))
    assert default.returncode == explicit.returncode
    assert default.stdout == explicit.stdout
    assert default.stdout.splitlines()[0] == "band = 4"


def test_cli_warns_when_not_reached():
    result = run_cli(CASES / "bands_centred.csv", CASES / "detector_unreached.csv")
    assert result.returncode == 3
    assert result.stdout.splitlines() == ["band = 4", "cur = 7"]
    assert "warning" in result.stderr


@pytest.mark.parametrize("bands, detector", [(name, "detector_low_last.csv") for name in BAD_BANDS]
                         + [("bands_centred.csv", name) for name in BAD_DETECTOR])
def test_cli_fails_on_bad_file(bands, detector):
    result = run_cli(CASES / bands, CASES / detector)
    assert result.returncode == 2
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("trim: error:")


@pytest.mark.parametrize("bands, detector, hint", OUT_OF_RANGE)
def test_cli_fails_on_reading_out_of_range(bands, detector, hint):
    result = run_cli(CASES / bands, CASES / detector)
    assert result.returncode == 2
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("trim: error:") and hint in message[0]


def test_cli_fails_on_open_detector_table():
    result = run_cli(CASES / "bands_centred.csv", CASES / "detector_undecided_below.csv", "--threshold", "0.25")
    assert result.returncode == 2
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("trim: error:") and "open" in message[0]


def test_cli_trims_partial_detector_table():
    result = run_cli(CASES / "bands_centred.csv", CASES / "detector_search_falling.csv", "--threshold", "0.25")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["band = 4", "cur = 3"]


@pytest.mark.parametrize("bands, detector", [
    ("bands_cover_low_short.csv", "detector_low_last.csv"),
    ("bands_cover_high_short_falling.csv", "detector_low_last.csv"),
    ("bands_cover_low_short.csv", "detector_unreached.csv"),
])
def test_cli_rejects_die(bands, detector):
    result = run_cli(CASES / bands, CASES / detector)
    assert result.returncode == 4
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("trim: die rejected: band code 4")


@pytest.mark.parametrize("bands", ["bands_cover_low_edge.csv", "bands_cover_high_edge.csv",
                                   "bands_cover_low_edge_falling.csv", "bands_cover_high_edge_falling.csv"])
def test_cli_accepts_die_at_the_edge(bands):
    result = run_cli(CASES / bands, CASES / "detector_low_last.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["band = 4", "cur = 4"]


def test_cli_input_error_comes_before_rejection():
    result = run_cli(CASES / "bands_cover_low_short.csv", CASES / "detector_mv_first.csv")
    assert result.returncode == 2
    assert result.stdout == ""


def test_cli_rejects_non_numeric_threshold():
    result = run_cli(CASES / "bands_centred.csv", CASES / "detector_low_last.csv", "--threshold", "high")
    assert result.returncode == 2
    assert result.stdout == ""
