import math

import numpy as np
import pytest

from measure.band import Band, fit, group_delay_s, section
from measure.wrdata import MeasureError

FREQ = np.arange(1.0e9, 4.0e9 + 1, 10e6)
KNOWN = Band(2.52e9, 2.0, 2.40e9, 3.2, 40e-12)


def test_section_of_a_known_resonator():
    # half power at f / f0 - f0 / f = 1 / Q
    assert abs(section(2.44e9, 2.44e9, 3.0)) == pytest.approx(1.0)
    upper = 2.44e9 * (1 / 6 + math.sqrt(1 / 36 + 1))
    assert abs(section(upper, 2.44e9, 3.0)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_fit_finds_a_known_band():
    s21 = 5.3 * np.exp(0.7j) * KNOWN.response(FREQ)
    result = fit(FREQ, s21)
    assert result.f_in_hz == pytest.approx(KNOWN.f_in_hz, rel=0.005)
    assert result.q_in == pytest.approx(KNOWN.q_in, rel=0.02)
    assert result.f_tank_hz == pytest.approx(KNOWN.f_tank_hz, rel=0.005)
    assert result.q_tank == pytest.approx(KNOWN.q_tank, rel=0.02)
    assert result.delay_s == pytest.approx(KNOWN.delay_s, abs=5e-12)
    assert result.error_db < 0.01


def test_input_is_the_lower_q():
    swapped = Band(2.40e9, 3.2, 2.52e9, 2.0, 40e-12)
    result = fit(FREQ, swapped.response(FREQ))
    assert result.q_in < result.q_tank
    assert result.f_in_hz == pytest.approx(2.52e9, rel=0.005)


def test_group_delay_of_a_pure_delay():
    delay = 0.625e-9
    s21 = np.exp(-2j * np.pi * FREQ * delay)
    assert group_delay_s(FREQ, s21) == pytest.approx(delay, rel=1e-6)
    assert group_delay_s(FREQ, np.conj(s21)) == pytest.approx(-delay, rel=1e-6)


def test_noise_bandwidth_of_one_section():
    # a single resonator passes pi/2 times its 3 dB bandwidth f0 / Q
    single = Band(2.44e9, 3.0, 2.44e9, 1e-3, 0.0)
    single.q_tank = 1e-6
    assert single.noise_bandwidth_hz(100e9) == pytest.approx(math.pi / 2 * 2.44e9 / 3.0, rel=0.02)


def test_too_few_points():
    with pytest.raises(MeasureError, match="the band fit needs"):
        fit(FREQ[::20], KNOWN.response(FREQ[::20]))


def test_no_point_at_the_centre():
    shifted = FREQ + 3e6
    with pytest.raises(MeasureError, match="no point at 2.44 GHz"):
        fit(shifted, KNOWN.response(shifted))
