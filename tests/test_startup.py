"""Supply at start, from the startup bench's post script."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.startup import band_entry
from epigap.measure import MeasureError


def test_entry_on_a_linear_rise():
    # 0 to 1.04 V over 10 us, then flat: the lower edge 1.0296 V is passed at 9.9 us
    time = np.linspace(0, 20e-6, 201)
    value = np.minimum(time / 10e-6, 1.0) * 1.04
    assert band_entry(time, value, final=1.04) == pytest.approx(9.9e-6, rel=1e-9)


def test_entry_is_the_first_not_the_last():
    # overshoot through the band, out above it, then back in
    time = [0, 1, 2, 3, 4]
    value = [0.0, 0.995, 1.05, 1.02, 1.0]
    assert band_entry(time, value, final=1.0) == pytest.approx(0.99 / 0.995, abs=1e-12)


def test_entry_from_above():
    time = [0, 1, 2]
    value = [2.0, 1.5, 1.0]
    assert band_entry(time, value, final=1.0) == pytest.approx(1 + 0.49 / 0.5, abs=1e-12)


def test_wider_band_enters_earlier():
    time = np.linspace(0, 10, 101)
    value = 1 - np.exp(-time)
    narrow = band_entry(time, value, final=1.0, band=0.01)
    wide = band_entry(time, value, final=1.0, band=0.05)
    assert wide < narrow
    assert narrow == pytest.approx(np.log(100), abs=0.01)


@pytest.mark.parametrize("time, value, final, band, message", [
    ([0, 1, 2], [0.0, 0.5, 0.9], 1.0, 0.01, "never comes within"),
    ([0, 1, 2], [1.0, 1.0, 1.0], 1.0, 0.01, "from the first sample"),
    ([0, 1, 2], [0.0, 0.5, 1.0], 0.0, 0.01, "no relative band"),
    ([0, 1, 2], [0.0, 0.5, 1.0], 1.0, 0.0, "no relative band"),
    ([0, 1, 2], [0.0, 0.5, 1.0], float("nan"), 0.01, "no relative band"),
    ([0, 2, 1], [0.0, 0.5, 1.0], 1.0, 0.01, "strictly increasing"),
    ([0, 1, 2], [0.0, float("nan"), 1.0], 1.0, 0.01, "NaN"),
    ([0, 1], [0.0, 0.5, 1.0], 1.0, 0.01, "equal 1-D arrays"),
    ([0], [1.0], 1.0, 0.01, "equal 1-D arrays"),
])
def test_entry_refuses(time, value, final, band, message):
    with pytest.raises(MeasureError, match=message):
        band_entry(time, value, final=final, band=band)
