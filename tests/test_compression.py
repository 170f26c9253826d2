import math

import numpy as np
import pytest

from conftest import CASES
from measure.compression import (amplitude_v, fit, fit_saturation, input_compression_dbm,
                                 model_gain_db, model_stage, read_sweep)
from measure.wrdata import MeasureError

POWERS = np.array([-40.0, -28, -24, -21, -19, -17, -15, -13])
A1 = 4.7
A3 = -190.0


def polynomial_gain_db(a1, a3, a5=0.0, powers=POWERS):
    amplitude = amplitude_v(powers)
    return 20 * np.log10(np.abs(a1 + 0.75 * a3 * amplitude ** 2 + 0.625 * a5 * amplitude ** 4))


def iip3_dbm(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


def write_sweep(path, powers, gains):
    path.write_text("".join(f"{pin:.6f} {gain:.12f}\n" for pin, gain in zip(powers, gains)))
    return path


def test_amplitude_of_minus_30_dbm():
    # 1 uW on 50 ohm is a 10 mV peak
    assert amplitude_v(-30.0) == pytest.approx(0.01, rel=1e-12)


def test_known_cubic(tmp_path):
    record = write_sweep(tmp_path / "compression.txt", POWERS, polynomial_gain_db(A1, A3))
    result = fit(*read_sweep(str(record)))
    assert iip3_dbm(A1, A3) == pytest.approx(-4.817, abs=0.001)
    assert result.iip3_dbm() == pytest.approx(iip3_dbm(A1, A3), abs=0.05)
    assert result.a3 < 0
    assert result.a1 == pytest.approx(A1, rel=1e-3)
    # the -13 dBm point is 1.3 dB compressed and left out
    assert result.points == 7


def test_swapped_sign_of_a3(tmp_path):
    compressing = fit(POWERS, polynomial_gain_db(A1, A3))
    expanding = fit(POWERS, polynomial_gain_db(A1, -A3))
    assert expanding.a3 > 0
    top = POWERS[-2]
    assert abs(expanding.gain_db(top) - compressing.gain_db(top)) > 0.05
    assert expanding.gain_db(top) - polynomial_gain_db(A1, A3, powers=top) > 0.05


# a sweep to 9 dB of compression of the model's own form, 2 dB apart at the top like the bench's
SWEEP = np.array([-40.0, -30, -25, -22, -19, -17, -15, -13, -11, -9, -7, -5, -3, -1])


@pytest.mark.parametrize("limit, smooth", [(0.4, 3.0), (1.2, 1.5)])
def test_saturation_of_a_known_model(limit, smooth):
    gains = model_gain_db(A1, A3, limit, smooth, amplitude_v(SWEEP))
    result = fit_saturation(fit(SWEEP, gains), SWEEP, gains)
    assert result.a1 == pytest.approx(A1, rel=2e-3)
    assert result.smooth == smooth
    assert result.limit_v == pytest.approx(limit, rel=0.03)
    assert result.saturation_error_db < 0.02


def test_saturation_with_a_positive_fifth_order():
    # a5 > 0 bends the gain back up, so the model needs no limit at all
    gains = model_gain_db(A1, A3, 0.0, 1.0, amplitude_v(SWEEP))
    result = fit_saturation(fit(SWEEP, gains), SWEEP, gains)
    assert fit(SWEEP, gains).a5 > 0
    assert result.saturation_error_db < 0.02
    assert result.limit_v == 0.0 or result.limit_v > 2.0


def test_flipped_a3_is_kept_and_expands():
    gains = model_gain_db(A1, -A3, 0.6, 2.0, amplitude_v(SWEEP))
    result = fit(SWEEP[:8], gains[:8])
    assert result.a3 == pytest.approx(-A3, rel=0.05)
    # the model of the fitted set expands where a flipped set would be judged against
    # a compressing sweep
    compressing = model_gain_db(A1, A3, 0.6, 2.0, amplitude_v(SWEEP))
    expanding = model_gain_db(result.a1, result.a3, 0.6, 2.0, amplitude_v(SWEEP))
    assert expanding[6] - expanding[0] > 0.3
    assert np.max(np.abs(expanding[:10] - compressing[:10])) > 0.5


def test_model_stage_is_the_cubic_for_small_signals():
    u = np.array([-1e-3, 2e-3])
    assert model_stage(u, A1, A3, 0.0, 1.0) == pytest.approx(A1 * u + A3 * u ** 3, rel=1e-6)
    assert model_stage(u, A1, -A3, 0.0, 1.0) == pytest.approx(A1 * u - A3 * u ** 3, rel=1e-6)


def test_soft_limit_bounds_the_output():
    assert np.max(np.abs(model_stage(np.linspace(-5, 5, 101), A1, 0.0, 0.5, 2.0))) < 0.5


def test_sweep_short_of_3_db():
    gains = model_gain_db(A1, A3, 0.0, 1.0, amplitude_v(SWEEP[:9]))
    with pytest.raises(MeasureError, match="must reach 3 dB"):
        fit_saturation(fit(SWEEP[:9], gains), SWEEP[:9], gains)


def test_p1db_by_interpolation():
    # 0.5 dB at -20 dBm and 1.5 dB at -10 dBm cross 1 dB at -15 dBm, 3.5 dB at -10 dBm
    # crosses it a sixth of the way
    powers = np.array([-40.0, -20.0, -10.0])
    assert input_compression_dbm(powers, [14.0, 13.5, 12.5]) == pytest.approx(-15.0, abs=1e-9)
    assert input_compression_dbm(powers, [14.0, 13.5, 10.5]) == pytest.approx(-18.333333, abs=1e-6)
    # 3 dB lies 2.5 of the 3 dB from -20 to -10 dBm in the second sweep
    assert input_compression_dbm(powers, [14.0, 13.5, 10.5], 3.0) == pytest.approx(-11.666667,
                                                                                  abs=1e-6)


def test_p1db_not_crossed():
    with pytest.raises(MeasureError, match="does not cross 1 dB"):
        input_compression_dbm([-40.0, -30.0], [14.0, 13.5])


def test_missing_sweep(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_sweep(str(tmp_path / "compression.txt"))


def test_garbled_sweep():
    with pytest.raises(MeasureError, match="line 3: not a number"):
        read_sweep(str(CASES / "compression" / "garbled.txt"))


def test_powers_out_of_order():
    with pytest.raises(MeasureError, match="line 3: scale does not increase"):
        read_sweep(str(CASES / "compression" / "descending.txt"))


def test_too_few_points_below_1_db():
    gains = polynomial_gain_db(A1, A3)
    gains[3:] -= 2.0
    with pytest.raises(MeasureError, match="only 3 points"):
        fit(POWERS, gains)


def test_short_sweep(tmp_path):
    record = write_sweep(tmp_path / "compression.txt", POWERS[:3], polynomial_gain_db(A1, A3)[:3])
    with pytest.raises(MeasureError, match="at least 4"):
        read_sweep(str(record))
