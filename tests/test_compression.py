import math

import numpy as np
import pytest

from conftest import CASES
from measure.compression import amplitude_v, fit, read_sweep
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


@pytest.mark.parametrize("limit", [0.4, 1.2])
def test_limit_from_fifth_order(limit):
    a5 = -A1 ** 5 / (4 * limit ** 4)
    result = fit(POWERS, polynomial_gain_db(A1, A3, a5))
    assert result.limit_v == pytest.approx(limit, rel=0.02)


def test_no_limit_without_fifth_order_compression():
    assert fit(POWERS, polynomial_gain_db(A1, A3, a5=+5000.0)).limit_v == 0.0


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
