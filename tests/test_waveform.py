from pathlib import Path

import numpy as np
import pytest

from nincol.waveform import check_waveform, read_wrdata, resample, window

CASES = Path(__file__).resolve().parent / "cases"


def test_read_wrdata():
    data = read_wrdata(CASES / "wrdata_ok.txt")
    assert list(data) == ["time", "v(bp)", "v(bn)"]
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["v(bp)"] - data["v(bn)"], [0.1, 0.3, 0.5])


def test_read_wrdata_selects_names():
    data = read_wrdata(CASES / "wrdata_ok.txt", ["v(bn)"])
    assert list(data) == ["time", "v(bn)"]
    with pytest.raises(ValueError, match="v\\(lop\\)"):
        read_wrdata(CASES / "wrdata_ok.txt", ["v(bn)", "v(lop)"])


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.csv", "wrdata_no_header.txt", "wrdata_header_only.txt", "wrdata_ragged.txt",
    "wrdata_text.txt", "wrdata_nan.txt", "wrdata_repeated.txt",
])
def test_read_wrdata_rejects(name):
    with pytest.raises(ValueError, match=name):
        read_wrdata(CASES / name)


def test_check_waveform_rejects():
    t = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        check_waveform([], [])
    with pytest.raises(ValueError):
        check_waveform(t, t[:-1])
    with pytest.raises(ValueError):
        check_waveform(t, np.where(t > 0.5, np.nan, t))
    with pytest.raises(ValueError):
        check_waveform(t[::-1], t)


def test_window_and_resample():
    t = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    v = 2 * t
    tw, vw = window(t, v, t_from=1.0, t_to=4.0)
    assert np.array_equal(tw, [1.0, 1.5, 4.0]) and np.array_equal(vw, [2.0, 3.0, 8.0])
    with pytest.raises(ValueError):
        window(t, v, t_from=4.5)

    grid, uniform = resample(t, v, points=11)
    assert np.allclose(np.diff(grid), 0.5)
    assert np.allclose(uniform, 2 * grid)
