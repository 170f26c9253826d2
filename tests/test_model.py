import importlib.util
import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from measure import band, compression, twotone
from measure.dft import Window, dbm
from measure.wrdata import MeasureError, read_real

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

A1 = 4.7
A3 = -190.0
A1_HG = 8.0
A1_OFF = 0.05
TAU_HG_S = 20e-9
TAU_WAKE_S = 30e-9

# sections so wide that the band is flat to 0.01 dB from 2.40 to 2.48 GHz
FLAT = {"F_IN_HZ": 2.44e9, "Q_IN": 0.3, "F_TANK_HZ": 2.44e9, "Q_TANK": 0.3}
MODES = {"A1_HG": A1_HG, "A3_HG": -300.0, "LIMIT_V_HG": 0.0, "SMOOTH_HG": 1.0, "NF_DB_HG": 0.0,
         **{key + "_HG": value for key, value in FLAT.items()},
         "A1_OFF": A1_OFF, "TAU_HG_S": TAU_HG_S, "TAU_WAKE_S": TAU_WAKE_S, "DELAY_S": 0.0}
CUBIC = {"A1": A1, "A3": A3, "LIMIT_V": 0.0, "SMOOTH": 1.0, "NF_DB": 0.0, **FLAT, **MODES}
TONE2 = ["--start-ns", "10", "--window-ns", "50"]


def iip3_dbm(a1, a3):
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


def image(folder, parameters, sample_hz=200e9, clock_hz=None, name="model"):
    return bench.compile_model(folder, name, parameters, sample_hz, clock_hz)


def one_tone_gain_db(folder, parameters, pin_dbm, freq=2.44e9, window_ns=25.0, **pins):
    record = bench.run_model(image(folder, parameters), "tone", samples=7001, tones=1,
                             pin_dbm=pin_dbm, f1_hz=freq, **pins)
    return bench.tone_gain_db(record, pin_dbm, freq, window_ns)


def test_compiles_without_warnings(tmp_path):
    assert image(tmp_path, CUBIC).is_file()


def test_missing_parameter_fails(tmp_path):
    parameters = {key: value for key, value in CUBIC.items() if key != "A1"}
    with pytest.raises(bench.BenchError, match="iverilog"):
        image(tmp_path, parameters)


@pytest.mark.parametrize("name", sorted(MODES))
def test_missing_mode_parameter_fails(tmp_path, name):
    parameters = {key: value for key, value in CUBIC.items() if key != name}
    with pytest.raises(bench.BenchError, match="iverilog"):
        image(tmp_path, parameters)


def test_two_tone_of_a_known_cubic(tmp_path):
    record = bench.run_model(image(tmp_path, CUBIC), "tone2", samples=12001, tones=2,
                             pin_dbm=-40.0)
    figures = dict(twotone.measure(["--dir", str(tmp_path), "--file", record.name,
                                    "--pin-dbm", "-40"] + TONE2))
    assert iip3_dbm(A1, A3) == pytest.approx(-4.817, abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm(A1, A3), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_a3(tmp_path, sign):
    # at -20 dBm A^2 is 1e-3 V^2, so 3/4 a3 A^2 is 3.03% of a1, less a fifth-order share
    gain = one_tone_gain_db(tmp_path, dict(CUBIC, A3=sign * A3), -20.0)
    expected = compression.model_gain_db(A1, sign * A3, 0.0, 1.0, 0.1 ** 1.5)[0]
    assert expected == pytest.approx(20 * math.log10(A1 * (1 - sign * 0.0303)), abs=0.02)
    assert gain == pytest.approx(expected, abs=0.01)


def test_soft_limit(tmp_path):
    parameters = dict(CUBIC, A3=0.0, LIMIT_V=0.5, SMOOTH=2.0)
    # driven hard, the limit clips to a square wave whose fundamental is 4 / pi of it
    record = bench.run_model(image(tmp_path, parameters), "limit", samples=7001, tones=1,
                             pin_dbm=20.0)
    assert 0.6 < Window(str(record), 10e-9, 25e-9).amplitude(2.44e9) < 4 / math.pi * 0.5
    # at -10 dBm the linear part peaks at 0.47 V, near the limit
    gain = one_tone_gain_db(tmp_path, parameters, -10.0)
    assert gain == pytest.approx(compression.model_gain_db(A1, 0.0, 0.5, 2.0, 0.1)[0], abs=0.01)
    assert gain < 20 * math.log10(A1) - 0.5


@pytest.mark.parametrize("smooth", [1.0, 4.0])
def test_compression_curve_matches_the_fit(tmp_path, smooth):
    parameters = dict(CUBIC, LIMIT_V=0.6, SMOOTH=smooth)
    for pin in (-20.0, -12.0, -6.0):
        expected = compression.model_gain_db(A1, A3, 0.6, smooth,
                                             compression.amplitude_v(pin))[0]
        assert one_tone_gain_db(tmp_path, parameters, pin) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("freq, window_ns", [(2.0e9, 25.0), (2.9e9, 20.0)])
def test_band_of_known_sections(tmp_path, freq, window_ns):
    sections = {"F_IN_HZ": 2.52e9, "Q_IN": 2.0, "F_TANK_HZ": 2.40e9, "Q_TANK": 3.2}
    shape = band.Band(2.52e9, 2.0, 2.40e9, 3.2, 0.0)
    expected = 20 * math.log10(A1 * abs(shape.response(freq)))
    assert expected < 20 * math.log10(A1) - 3
    gain = one_tone_gain_db(tmp_path, dict(CUBIC, **sections), -40.0, freq, window_ns)
    assert gain == pytest.approx(expected, abs=0.05)


def test_delay(tmp_path):
    def phase(delay):
        record = bench.run_model(image(tmp_path, dict(CUBIC, DELAY_S=delay)), "delay",
                                 samples=7001, tones=1, pin_dbm=-40.0)
        window = Window(str(record), 10e-9, 25e-9)
        cycles = np.arange(window.count) * window.step * 2.44e9
        return np.angle(np.dot(window.samples, np.exp(-2j * np.pi * cycles)))

    # 100 ps is 20 samples, 0.244 of a cycle at 2.44 GHz
    shift = (phase(0.0) - phase(100e-12)) % (2 * math.pi)
    assert shift == pytest.approx(2 * math.pi * 0.244, abs=1e-3)


@pytest.mark.parametrize("nf_db", [1.0, 3.0])
def test_noise_figure(tmp_path, nf_db):
    record = bench.run_model(image(tmp_path, dict(CUBIC, NF_DB=nf_db)), "noise",
                             samples=400000, tones=0)
    shape = band.Band(2.44e9, 0.3, 2.44e9, 0.3, 0.0)
    assert bench.noise_figure_db(record, A1, shape) == pytest.approx(nf_db, abs=0.05)


@pytest.mark.parametrize("nf_db", [1.0, 3.0])
def test_noise_figure_at_high_gain(tmp_path, nf_db):
    parameters = dict(CUBIC, NF_DB=4.0 - nf_db, NF_DB_HG=nf_db)
    record = bench.run_model(image(tmp_path, parameters), "noise", samples=400000, tones=0,
                             hg=1)
    shape = band.Band(2.44e9, 0.3, 2.44e9, 0.3, 0.0)
    assert bench.noise_figure_db(record, A1_HG, shape) == pytest.approx(nf_db, abs=0.05)


@pytest.mark.parametrize("hg, en, gain", [(0, 1, A1), (1, 1, A1_HG), (0, 0, A1_OFF),
                                          (1, 0, A1_OFF)])
def test_gain_of_each_mode(tmp_path, hg, en, gain):
    measured = one_tone_gain_db(tmp_path, CUBIC, -40.0, hg=hg, en=en)
    assert measured == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_power_down_without_feed_through(tmp_path):
    parameters = dict(CUBIC, A1_OFF=0.0, NF_DB=3.0)
    record = bench.run_model(image(tmp_path, parameters), "off", samples=2001, tones=1,
                             pin_dbm=-20.0, en=0)
    _, output = read_real(str(record))
    assert np.max(np.abs(output)) == 0.0


def test_mode_pin_out_of_range_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="vvp"):
        bench.run_model(image(tmp_path, CUBIC), "badpin", samples=101, tones=1, hg=2)


@pytest.mark.parametrize("clock_hz", [199.5e9, 201e9])
def test_wrong_clock_stops_the_model(tmp_path, clock_hz):
    with pytest.raises(bench.BenchError, match="clock period"):
        bench.run_model(image(tmp_path, CUBIC, clock_hz=clock_hz), "clock", samples=101,
                        tones=1)


def test_clock_within_tolerance(tmp_path):
    record = bench.run_model(image(tmp_path, CUBIC, clock_hz=200.1e9), "clock", samples=101,
                             tones=1)
    assert record.is_file()


def test_rate_below_the_lowest_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="needs"):
        bench.run_model(image(tmp_path, CUBIC, sample_hz=40e9), "slow", samples=101, tones=1)


def test_gain_at_the_lowest_rate(tmp_path):
    record = bench.run_model(image(tmp_path, CUBIC, sample_hz=50e9), "slow", samples=1751,
                             tones=1, pin_dbm=-40.0)
    gain = bench.tone_gain_db(record, -40.0)
    assert gain == pytest.approx(20 * math.log10(A1), abs=0.02)


# A linear model is stepped at sample 1000 (5 ns) and read 1 and 3 time constants later,
# where 1/e and 1/e^3 of the change remain.
STEP_AT = 1000


def gain_after_step(folder, start, toggle, tau):
    parameters = dict(CUBIC, A3=0.0, A3_HG=0.0)
    samples = STEP_AT + round(3.2 * tau * 200e9)
    record = bench.run_model(image(folder, parameters), "step", samples=samples, tones=1,
                             pin_dbm=-20.0, **start, **{toggle: STEP_AT})
    time, output = read_real(str(record))
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-2))
    incident = amplitude * np.sin(2 * np.pi * 2.44e9 * time)

    # the flat sections turn the phase, so the gain is the amplitude fitted over 2 ns
    def gain_at(delay):
        window = Window.from_samples("step", time, output, time[STEP_AT] + delay - 1e-9, 2e-9)
        return window.fitted_amplitudes(window.samples, [2.44e9])[0] / amplitude

    return gain_at(-3e-9), gain_at(tau), gain_at(3 * tau)


@pytest.mark.parametrize("start, toggle, before, after, tau", [
    ({"hg": 0}, "hg_toggle", A1, A1_HG, TAU_HG_S),
    ({"hg": 1}, "hg_toggle", A1_HG, A1, TAU_HG_S),
    ({"en": 0}, "en_on", A1_OFF, A1, TAU_WAKE_S),
    ({"en": 1}, "en_off", A1, A1_OFF, TAU_WAKE_S),
    ({"en": 0, "hg": 1}, "en_on", A1_OFF, A1_HG, TAU_WAKE_S),
])
def test_first_order_settling(tmp_path, start, toggle, before, after, tau):
    held, one, three = gain_after_step(tmp_path, start, toggle, tau)
    assert held == pytest.approx(before, rel=1e-3)
    # a time constant off by a factor of 1.5 (the other pin's) leaves 51% or 13% at one tau
    assert (one - after) / (before - after) == pytest.approx(math.exp(-1), abs=0.01)
    assert (three - after) / (before - after) == pytest.approx(math.exp(-3), abs=0.005)


@pytest.mark.parametrize("hg", [0, 1])
def test_mode_steps_read_the_set(tmp_path, hg):
    parameters = dict(CUBIC, A3=0.0, A3_HG=0.0, TAU_HG_S=200e-9, TAU_WAKE_S=300e-9)
    lowest = image(tmp_path, parameters, sample_hz=50e9)
    gains, taus = bench.mode_steps(lowest, (200e-9, 300e-9), hg)
    first, other = (A1_HG, A1) if hg else (A1, A1_HG)
    expected = [20 * math.log10(gain) for gain in (first, other, A1_OFF, other)]
    assert gains == pytest.approx(expected, abs=0.02)
    assert taus == pytest.approx((200e-9, 300e-9), rel=0.03)


def test_mode_steps_see_swapped_time_constants(tmp_path):
    parameters = dict(CUBIC, A3=0.0, A3_HG=0.0, TAU_HG_S=300e-9, TAU_WAKE_S=200e-9)
    lowest = image(tmp_path, parameters, sample_hz=50e9)
    _, taus = bench.mode_steps(lowest, (200e-9, 300e-9), 0)
    assert taus[0] == pytest.approx(300e-9, rel=0.03)
    assert taus[1] == pytest.approx(200e-9, rel=0.03)


@pytest.mark.parametrize("text, level", [(None, "default"), ("0", 0), ("1", 1), ("1.0", 1)])
def test_mode_pin(monkeypatch, text, level):
    if text is None:
        monkeypatch.delenv("SIGNOFF_HG", raising=False)
        assert bench.mode_pin("SIGNOFF_HG", 0) == 0
        assert bench.mode_pin("SIGNOFF_HG", 1) == 1
    else:
        monkeypatch.setenv("SIGNOFF_HG", text)
        assert bench.mode_pin("SIGNOFF_HG", 1 - level) == level


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "on", "", "nan"])
def test_mode_pin_out_of_range(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_EN", text)
    with pytest.raises(bench.BenchError, match="SIGNOFF_EN"):
        bench.mode_pin("SIGNOFF_EN", 1)


def test_mode_line_goes_last(tmp_path):
    source = tmp_path / "source" / "deck.sp"
    source.parent.mkdir()
    source.write_text("* title\n.param hg=0\nr1 a 0 1\n.control\nop\n.endc\n\n.end\n")
    deck = bench.write_deck(source, tmp_path, "header.spice", "cells.spice", [".param hg=1 en=0"])
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert lines[-2:] == [".param hg=1 en=0", ".end"]


def test_mode_line_needs_an_end(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("* title\nr1 a 0 1\n")
    with pytest.raises(bench.BenchError, match="no .end"):
        bench.write_deck(source, tmp_path, "h", "n", [".param hg=1 en=1"])


def test_step_times_of_the_settle_deck():
    times = bench.deck_parameters(bench.BENCHES / "settle_tc.sp", ("en_at", "hg_at", "hg_back"))
    assert times == pytest.approx([0.5e-6, 4e-6, 7e-6], rel=1e-12)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("4U", 4e-6), ("1n", 1e-9),
                                         ("2.5e-6", 2.5e-6), ("3", 3.0), ("20m", 0.02)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1us", "1meg", "{hg_at}", "u", "1e"])
def test_spice_number_garbled(text):
    with pytest.raises(bench.BenchError, match="not a plain SPICE number"):
        bench.spice_number(text)


def test_later_param_wins_and_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param en_at=1u hg_at=2u\n.PARAM hg_at=3u\n.end\n")
    assert bench.deck_parameters(deck, ("en_at", "hg_at")) == pytest.approx([1e-6, 3e-6])
    with pytest.raises(bench.BenchError, match="no .param for hg_back"):
        bench.deck_parameters(deck, ("en_at", "hg_back"))


def test_model_set_keeps_the_modes_apart():
    fits = {"normal": compression.Fit(a1=4.7, a3=-190.0, a5=0.0, points=7, residual_db=0.0,
                                      limit_v=0.5, smooth=2.0),
            "high": compression.Fit(a1=6.5, a3=-140.0, a5=0.0, points=7, residual_db=0.0,
                                    limit_v=0.7, smooth=3.0)}
    bands = {"normal": band.Band(2.5e9, 2.0, 2.4e9, 3.0, 40e-12),
             "high": band.Band(2.5e9, 2.1, 2.4e9, 3.5, 60e-12)}
    parameters = bench.model_set(fits, bands, {"normal": 2.4, "high": 2.3}, 0.02, (2e-7, 3e-7))
    assert (parameters["A1"], parameters["A1_HG"]) == (4.7, 6.5)
    assert (parameters["A3"], parameters["A3_HG"]) == (-190.0, -140.0)
    assert (parameters["LIMIT_V"], parameters["SMOOTH_HG"]) == (0.5, 3.0)
    assert (parameters["NF_DB"], parameters["NF_DB_HG"]) == (2.4, 2.3)
    assert (parameters["Q_TANK"], parameters["Q_TANK_HG"]) == (3.0, 3.5)
    assert parameters["A1_OFF"] == 0.02
    assert (parameters["TAU_HG_S"], parameters["TAU_WAKE_S"]) == (2e-7, 3e-7)
    assert parameters["DELAY_S"] == pytest.approx(50e-12)


def write_vgs(folder, peaks):
    deck = folder / "compress.sp"
    labels = [str(40 - 10 * index) for index in range(len(peaks))]
    deck.write_text("* sweep\n.control\nforeach below " + " ".join(labels) + "\nend\n.endc\n.end\n")
    time = np.arange(0, 36e-9, 5e-12)
    for label, peak in zip(labels, peaks):
        wave = 0.9 + (peak - 0.9) * np.sin(2 * np.pi * 2.44e9 * time)
        # a spike before 10 ns, where the tone builds up, is not read
        wave[time < 5e-9] = 5.0
        np.savetxt(folder / f"vgs_{label}.txt", np.column_stack([time, wave]))
    return deck


def test_gate_source_limit_interpolated(tmp_path):
    # 1.6 V at -20 dBm and 2.0 V at -10 dBm cross 1.8 V half way
    deck = write_vgs(tmp_path, [1.0, 1.3, 1.6, 2.0])
    power, peak = bench.gate_source_limit_dbm(tmp_path, deck)
    assert power == pytest.approx(-15.0, abs=0.05)
    assert peak == pytest.approx(2.0, abs=0.01)


def test_gate_source_limit_not_reached(tmp_path):
    deck = write_vgs(tmp_path, [1.0, 1.2, 1.4])
    assert bench.gate_source_limit_dbm(tmp_path, deck) == (None, pytest.approx(1.4, abs=0.01))


def test_gate_source_record_missing(tmp_path):
    deck = write_vgs(tmp_path, [1.0, 1.2])
    (tmp_path / "vgs_30.txt").unlink()
    with pytest.raises(MeasureError):
        bench.gate_source_limit_dbm(tmp_path, deck)


def test_sweep_deck_split_by_powers(tmp_path):
    source = tmp_path / "source" / "compress.sp"
    source.parent.mkdir()
    source.write_text("* sweep\n.control\nforeach below 40 30 25 22\nend\n.endc\n.end\n")
    decks = [bench.write_deck(source, tmp_path, "h", "n", [".param hg=1 en=1"],
                              f"compress_{half}.sp", ["40", "30", "25", "22"][start::2])
             for half, start in (("even", 0), ("odd", 1))]
    assert [deck.name for deck in decks] == ["compress_even.sp", "compress_odd.sp"]
    assert "foreach below 40 25" in decks[0].read_text()
    assert "foreach below 30 22" in decks[1].read_text()
    assert bench.compression_points(decks[1]) == ([-30.0, -22.0], ["30", "22"])
