import math

import numpy as np
import pytest

from conftest import write_columns
from measure.dft import Window
from measure.wrdata import MeasureError

F1 = 2.44e9
F2 = 2.46e9
STEP = 10e-12
PIN_DBM = -30.0


def times(stop=60e-9):
    return np.arange(round(stop / STEP) + 1) * STEP


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def write_record(folder, signal, name="tone2.txt"):
    t = times()
    write_columns(folder / name, t, signal(t))
    return folder


def two_tones(t, amplitude):
    return amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))


# cubic amplifier y = a1 x + a3 x^3, with x = A at the stated input power
A1 = 10.0
A3 = -200.0
AMPLITUDE = 0.01
IIP3_DBM = PIN_DBM + 20 * math.log10(math.sqrt(4 / 3 * abs(A1 / A3)) / AMPLITUDE)


def cubic(t):
    x = two_tones(t, AMPLITUDE)
    return A1 * x + A3 * x ** 3


def switch_on(t):
    # supply step settling to 0.3 V and a ring near the band, both gone by 10 ns
    step = 0.3 * (1 - np.exp(-t / 0.5e-9))
    ring = 0.5 * np.exp(-t / 0.7e-9) * np.sin(2 * np.pi * 2.3e9 * t)
    return cubic(t) + step + ring


def test_cubic_matches_analytic_intercept(run_cli, tmp_path):
    result = run_cli("twotone", "--dir", write_record(tmp_path, cubic))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db"]
    assert IIP3_DBM == pytest.approx(-1.760912591, abs=1e-8)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert figures[name] == pytest.approx(IIP3_DBM, abs=0.1)
    # tones are compressed by 9/4 a3 A^3
    tone = A1 * AMPLITUDE + 9 / 4 * A3 * AMPLITUDE ** 3
    assert figures["gain_db"] == pytest.approx(dbm(tone) - PIN_DBM, abs=1e-6)


def test_input_power_shifts_intercept(run_cli, tmp_path):
    folder = write_record(tmp_path, cubic)
    result = run_cli("twotone", "--dir", folder, "--pin-dbm", -25, "--start-ns", 10,
                     "--window-ns", 50, "--f1-ghz", 2.44, "--f2-ghz", 2.46)
    assert result.returncode == 0, result.stderr
    assert result.figures["iip3_dbm"] == pytest.approx(IIP3_DBM + 5, abs=0.1)


def test_switch_on_transient_excluded(run_cli, tmp_path):
    folder = write_record(tmp_path, switch_on)
    settled = run_cli("twotone", "--dir", folder)
    assert settled.returncode == 0, settled.stderr
    assert settled.figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)

    run_cli("twotone", "--dir", folder, "--start-ns", 0).expect_failure("not settled")


def enveloped_cubic(envelope_f1, envelope_f2):
    def signal(t):
        x = AMPLITUDE * (envelope_f1(t) * np.cos(2 * np.pi * F1 * t)
                         + envelope_f2(t) * np.cos(2 * np.pi * F2 * t))
        return A1 * x + A3 * x ** 3
    return signal


def rising(t):
    return 1 - np.exp(-t / 3e-9)


def falling(t):
    return 1 + np.exp(-t / 3e-9)


def steady(t):
    return np.ones_like(t)


# from a 2 ns start a 3 ns switch-on puts IIP3 about 16 dB low, so no figure may come out
@pytest.mark.parametrize("envelope_f1, envelope_f2", [
    (rising, rising), (falling, falling), (rising, steady), (steady, rising)])
def test_switch_on_envelope_fails(run_cli, tmp_path, envelope_f1, envelope_f2):
    folder = write_record(tmp_path, enveloped_cubic(envelope_f1, envelope_f2))
    run_cli("twotone", "--dir", folder, "--start-ns", 2).expect_failure("not settled")


# a ramp of the tones by 0.03 dB between the centres of the halves passes, 0.06 dB fails
@pytest.mark.parametrize("change_db, settled", [
    (0.03, True), (-0.03, True), (0.06, False), (-0.06, False)])
def test_settling_tolerance(run_cli, tmp_path, change_db, settled):
    ratio = 10 ** (change_db / 20)
    slope = 2 * (ratio - 1) / (ratio + 1) / 25e-9

    def ramp(t):
        return 1 + slope * (t - 35e-9)

    result = run_cli("twotone", "--dir", write_record(tmp_path, enveloped_cubic(ramp, ramp)))
    if settled:
        assert result.returncode == 0, result.stderr
    else:
        result.expect_failure("not settled")


def test_fit_reads_lines_off_whole_cycles(tmp_path):
    # 20 MHz apart, closer than the 40 MHz resolution of a 25 ns half
    freqs = [2.40e9 + 20e6 * index for index in range(6)]
    amplitudes = [1e-4, 3e-3, 0.2, 0.1, 2e-3, 5e-5]

    def signal(t):
        return 0.3 + sum(amplitude * np.cos(2 * np.pi * freq * t + index)
                         for index, (freq, amplitude) in enumerate(zip(freqs, amplitudes)))

    window = Window(str(write_record(tmp_path, signal) / "tone2.txt"), 10e-9, 50e-9)
    for half in window.halves():
        assert half.size == 2500
        assert window.fitted_amplitudes(half, freqs) == pytest.approx(amplitudes, rel=1e-6)

    with pytest.raises(MeasureError, match="too close"):
        window.fitted_amplitudes(window.samples[:200], freqs)


@pytest.mark.parametrize("low, high", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_worse_side_is_reported(run_cli, tmp_path, low, high):
    def signal(t):
        im3 = (low * np.cos(2 * np.pi * (2 * F1 - F2) * t + 0.3)
               + high * np.cos(2 * np.pi * (2 * F2 - F1) * t + 1.1))
        return two_tones(t, 0.1) + im3

    result = run_cli("twotone", "--dir", write_record(tmp_path, signal))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    # IIP3 = Pin + 10 log10(tone / im3) for each side
    assert figures["iip3_low_dbm"] == pytest.approx(PIN_DBM + 10 * math.log10(0.1 / low), abs=1e-6)
    assert figures["iip3_high_dbm"] == pytest.approx(PIN_DBM + 10 * math.log10(0.1 / high), abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(-6.020599913, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_missing_file(run_cli, tmp_path):
    run_cli("twotone", "--dir", tmp_path).expect_failure("tone2.txt")


def test_garbled_line(run_cli, tmp_path):
    path = write_record(tmp_path, cubic) / "tone2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + "#" + lines[100][31:]
    path.write_text("\n".join(lines) + "\n")
    run_cli("twotone", "--dir", tmp_path).expect_failure("line 101")


def test_three_columns(run_cli, tmp_path):
    t = times()
    write_columns(tmp_path / "tone2.txt", t, cubic(t), cubic(t))
    run_cli("twotone", "--dir", tmp_path).expect_failure("expected 2 columns")


def test_uneven_samples(run_cli, tmp_path):
    t = times()
    signal = cubic(t)
    t[3000] += 0.01 * STEP
    write_columns(tmp_path / "tone2.txt", t, signal)
    run_cli("twotone", "--dir", tmp_path).expect_failure("evenly spaced")


def test_window_past_record_end(run_cli, tmp_path):
    folder = write_record(tmp_path, cubic)
    run_cli("twotone", "--dir", folder, "--start-ns", 20).expect_failure("inside the record")


def test_tone_not_whole_cycles(run_cli, tmp_path):
    folder = write_record(tmp_path, cubic)
    run_cli("twotone", "--dir", folder, "--f1-ghz", 2.441).expect_failure("whole number")
