import numpy as np
import pytest

from conftest import write_columns
from measure.settling import time_constant
from measure.wrdata import MeasureError

STEP = 10e-9
TIME = np.arange(1001) * STEP
VDD = 1.8
EN_AT, HG_AT, HG_BACK = 0.5e-6, 4e-6, 7e-6
TIMES = ("--en-at-us", 0.5, "--hg-at-us", 4, "--hg-back-us", 7, "--vdd", VDD)


def response(levels, taus, starts=(EN_AT, HG_AT, HG_BACK), time=TIME):
    """First-order steps from levels[0] to each later level in turn, at starts."""
    value = np.full_like(time, levels[0])
    for start, level, tau in zip(starts, levels[1:], taus):
        after = time > start
        value[after] = level + (value[after] - level) * np.exp(-(time[after] - start) / tau)
    return value


def pin(starts, high_first=False, time=TIME):
    level = np.full_like(time, VDD if high_first else 0.0)
    for start in starts:
        after = time >= start + 1e-9
        level[after] = VDD - level[after]
    return level


def write_records(folder, gate_taus, supply_taus, gate=None, hg=None):
    write_columns(folder / "settle_gate.txt", TIME,
                  response((0.0, 0.70, 0.76, 0.70), gate_taus) if gate is None else gate)
    # i(vsupply) flows into the source's positive pin, so the drawn current reads negative
    write_columns(folder / "settle_supply.txt", TIME,
                  response((0.0, -3.3e-3, -4.1e-3, -3.3e-3), supply_taus))
    write_columns(folder / "settle_hg.txt", TIME, pin([HG_AT, HG_BACK]) if hg is None else hg)
    write_columns(folder / "settle_en.txt", TIME, pin([EN_AT]))
    return folder


@pytest.mark.parametrize("tau, sign", [(0.317e-6, 1), (0.123e-6, -1)])
def test_known_time_constant(tau, sign):
    value = response((1.0, 1.0 + sign * 0.5), (tau,), starts=(1e-6,))
    fit = time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")
    assert fit.tau == pytest.approx(tau, rel=0.02)
    assert fit.initial == 1.0
    assert fit.final == pytest.approx(1.0 + sign * 0.5, rel=1e-4)


def test_gate_slower_at_wake_supply_slower_at_hg(run_cli, tmp_path):
    # wake: gate 0.5 us, supply 0.2 us; hg: gate 0.1 and 0.15 us, supply 0.3 and 0.45 us
    folder = write_records(tmp_path, (0.5e-6, 0.1e-6, 0.15e-6), (0.2e-6, 0.3e-6, 0.45e-6))
    result = run_cli("settling", "--dir", folder, *TIMES)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["tau_wake_us"] == pytest.approx(0.5, rel=0.02)
    assert figures["tau_hg_us"] == pytest.approx(0.45, rel=0.02)
    assert figures["tau_wake_supply_us"] == pytest.approx(0.2, rel=0.02)
    assert figures["tau_hg_at_gate_us"] == pytest.approx(0.1, rel=0.02)
    assert figures["tau_hg_at_supply_us"] == pytest.approx(0.3, rel=0.02)
    assert figures["tau_hg_back_gate_us"] == pytest.approx(0.15, rel=0.02)


def test_supply_slower_at_wake_gate_slower_at_hg(run_cli, tmp_path):
    folder = write_records(tmp_path, (0.2e-6, 0.4e-6, 0.1e-6), (0.5e-6, 0.15e-6, 0.3e-6))
    result = run_cli("settling", "--dir", folder, *TIMES)
    assert result.returncode == 0, result.stderr
    assert result.figures["tau_wake_us"] == pytest.approx(0.5, rel=0.02)
    assert result.figures["tau_hg_us"] == pytest.approx(0.4, rel=0.02)


def test_hg_starting_high(run_cli, tmp_path):
    hg = pin([HG_AT, HG_BACK], high_first=True)
    folder = write_records(tmp_path, (0.2e-6,) * 3, (0.2e-6,) * 3, hg=hg)
    result = run_cli("settling", "--dir", folder, *TIMES)
    assert result.returncode == 0, result.stderr
    assert result.figures["tau_hg_us"] == pytest.approx(0.2, rel=0.02)


def test_no_step():
    with pytest.raises(MeasureError, match="no step"):
        time_constant(TIME, np.full_like(TIME, 0.7), 1e-6, TIME[-1], 1e-3, "record")


def test_non_monotonic():
    value = response((0.0, 1.0), (0.2e-6,), starts=(1e-6,))
    value[(TIME > 1.5e-6) & (TIME < 1.6e-6)] -= 0.1
    with pytest.raises(MeasureError, match="not monotonic"):
        time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")


def test_overshoot():
    t = np.clip(TIME - 1e-6, 0, None)
    value = 1 - np.exp(-t / 0.2e-6) * np.cos(2 * np.pi * t / 0.5e-6)
    with pytest.raises(MeasureError, match="not monotonic"):
        time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")


def test_not_settled():
    value = response((0.0, 1.0), (2e-6,), starts=(1e-6,))
    with pytest.raises(MeasureError, match="not settled"):
        time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")


def test_faster_than_the_record():
    value = response((0.0, 1.0), (15e-9,), starts=(1e-6,))
    with pytest.raises(MeasureError, match="too fast"):
        time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")


def test_gate_without_a_step_at_hg(run_cli, tmp_path):
    gate = response((0.0, 0.7, 0.7, 0.7), (0.2e-6,) * 3)
    folder = write_records(tmp_path, None, (0.2e-6,) * 3, gate=gate)
    run_cli("settling", "--dir", folder, *TIMES).expect_failure(
        "settle_gate.txt: step at 4 us: no step")


def test_pin_that_does_not_toggle(run_cli, tmp_path):
    folder = write_records(tmp_path, (0.2e-6,) * 3, (0.2e-6,) * 3, hg=np.zeros_like(TIME))
    run_cli("settling", "--dir", folder, *TIMES).expect_failure("does not toggle at 4 us")


def test_steps_out_of_order(run_cli, tmp_path):
    folder = write_records(tmp_path, (0.2e-6,) * 3, (0.2e-6,) * 3)
    run_cli("settling", "--dir", folder, "--en-at-us", 5, "--hg-at-us", 4, "--hg-back-us", 7,
            "--vdd", VDD).expect_failure("order")


def test_missing_record(run_cli, tmp_path):
    folder = write_records(tmp_path, (0.2e-6,) * 3, (0.2e-6,) * 3)
    (folder / "settle_supply.txt").unlink()
    run_cli("settling", "--dir", folder, *TIMES).expect_failure("settle_supply.txt: file not found")


def test_garbled_record(run_cli, tmp_path):
    folder = write_records(tmp_path, (0.2e-6,) * 3, (0.2e-6,) * 3)
    path = folder / "settle_gate.txt"
    lines = path.read_text().splitlines()
    lines[11] = lines[11].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    run_cli("settling", "--dir", folder, *TIMES).expect_failure("settle_gate.txt: line 12")



@pytest.mark.parametrize("height", [0.05, 0.12])
def test_early_bump_takes_the_last_crossing(height):
    # a wobble in the first 50 ns, as the supply current shows while the bias starts
    value = response((0.0, 1.0), (0.3e-6,), starts=(1e-6,))
    bump = (TIME > 1e-6) & (TIME < 1.05e-6)
    value[bump] += height * np.sin(np.pi * (TIME[bump] - 1e-6) / 50e-9)
    fit = time_constant(TIME, value, 1e-6, TIME[-1], 1e-3, "record")
    assert fit.tau == pytest.approx(0.3e-6, rel=0.02)
