"""Time constants of the mode pins' steps, from the records of benches/settle_tc.sp."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .cli import Parser, result_dir, run
from .wrdata import MeasureError, read_real, require_increasing

PROG = "measure.settling"

GATE_FILE = "settle_gate.txt"
SUPPLY_FILE = "settle_supply.txt"
HG_FILE = "settle_hg.txt"
EN_FILE = "settle_en.txt"

# a first-order step covers 1 - 1/e of its change in one time constant
FRACTION = 1 - math.exp(-1)

# The supply current at wake wobbles by 5 to 10% of its change in the first 0.1 us while the
# bias starts, so the time constant is taken where the response last crosses 63.2%, and
# only a fall of more than 8% after that crossing counts as not first order. One whose
# last fifth still covers more than 1% of it has not settled, and its final value would
# pull the 63% point early (a window of 5.5 time constants is about the shortest that passes).
MONOTONIC_TOLERANCE = 0.08
SETTLED_TOLERANCE = 0.01
TAIL = 0.2
MIN_SAMPLES = 4

# smallest change that counts as a step
MIN_GATE_CHANGE_V = 1e-3
MIN_SUPPLY_CHANGE_A = 1e-6


@dataclass
class Step:
    tau: float
    initial: float
    final: float


def time_constant(time, value, start, end, min_change, name):
    """First-order time constant of the step that begins at start, its window ending at end.

    The response runs from the last sample at or before start to the last sample at or
    before end, which is taken as settled. The time constant is the time at which it last
    crosses 63.2% of that change, interpolated linearly between samples.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = f"{name}: step at {start * 1e6:g} us"
    if not end > start:
        raise MeasureError(f"{at}: window ends at {end * 1e6:g} us, not after the step")

    before = np.flatnonzero(time <= start)
    if before.size == 0:
        raise MeasureError(f"{at}: the record starts at {time[0] * 1e6:g} us, after the step")
    spacing = (time[-1] - time[0]) / max(time.size - 1, 1)
    if time[-1] < end - 1e-6 * spacing:
        raise MeasureError(f"{at}: the record ends at {time[-1] * 1e6:g} us, before the "
                           f"window's end at {end * 1e6:g} us")
    inside = np.flatnonzero((time > start) & (time <= end + 1e-6 * spacing))
    if inside.size < 2 * MIN_SAMPLES:
        raise MeasureError(f"{at}: only {inside.size} samples in the window")

    initial = value[before[-1]]
    final = value[inside[-1]]
    change = final - initial
    if not abs(change) >= min_change:
        raise MeasureError(f"{at}: no step, the change of {change:.4g} is below {min_change:.4g}")

    progress = (value[inside] - initial) / change
    crossing = int(np.flatnonzero(progress < FRACTION)[-1]) + 1 if progress[0] < FRACTION else 0
    if crossing >= progress.size:
        raise MeasureError(f"{at}: never reaches 63% of its change")

    # from the last crossing on, the response must settle without falling back
    tail_progress = progress[crossing:]
    fallback = np.maximum.accumulate(tail_progress) - tail_progress
    worst = int(np.argmax(fallback))
    if fallback[worst] > MONOTONIC_TOLERANCE:
        raise MeasureError(
            f"{at}: not monotonic, it falls back by {100 * fallback[worst]:.1f}% of its change "
            f"at {time[inside[crossing + worst]] * 1e6:g} us")

    tail = np.flatnonzero(time[inside] >= end - TAIL * (end - start))
    remaining = 1 - progress[tail[0]]
    if remaining > SETTLED_TOLERANCE:
        raise MeasureError(
            f"{at}: not settled, {100 * remaining:.1f}% of the change comes in the last "
            f"{100 * TAIL:g}% of the window")

    if crossing < MIN_SAMPLES:
        raise MeasureError(
            f"{at}: covers 63% of its change within {crossing + 1} samples, too fast for the "
            f"record's step of {spacing * 1e9:.3g} ns")
    low, high = progress[crossing - 1], progress[crossing]
    t_low, t_high = time[inside[crossing - 1]], time[inside[crossing]]
    reached = t_low + (FRACTION - low) / (high - low) * (t_high - t_low)
    return Step(tau=reached - start, initial=initial, final=final)


def read_record(folder, name):
    path = os.path.join(folder, name)
    time, value = read_real(path)
    require_increasing(path, time)
    return time, value


def check_toggle(time, level, at, end, vdd, name):
    """Whether the pin rises at at. It must move by more than half the supply before end."""
    before = level[np.flatnonzero(time <= at)]
    after = level[np.flatnonzero(time <= end)]
    if before.size == 0 or abs(after[-1] - before[-1]) < vdd / 2:
        raise MeasureError(f"{name}: the pin does not toggle at {at * 1e6:g} us")
    return after[-1] > before[-1]


def mode_time_constants(folder, en_at, hg_at, hg_back, vdd):
    """Time constants of wake (en rising) and of both hg steps, at the gate and in the supply.

    Each step's window ends where the next begins, the last at the end of the record.
    tau_hg_us and tau_wake_us are the slowest of their steps.
    """
    if not en_at < hg_at < hg_back:
        raise MeasureError("the steps must come in the order en, hg, hg back")
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    records = {label: read_record(folder, name) for label, name in
               (("gate", GATE_FILE), ("supply", SUPPLY_FILE), ("hg", HG_FILE), ("en", EN_FILE))}
    end = min(time[-1] for time, _ in records.values())
    if not end > hg_back:
        raise MeasureError(f"the records end at {end * 1e6:g} us, before hg returns")

    # the pins must move as the deck says
    if not check_toggle(*records["en"], en_at, hg_at, vdd, EN_FILE):
        raise MeasureError(f"{EN_FILE}: en falls at {en_at * 1e6:g} us, the deck must wake")
    rising = check_toggle(*records["hg"], hg_at, hg_back, vdd, HG_FILE)
    if check_toggle(*records["hg"], hg_back, end, vdd, HG_FILE) == rising:
        raise MeasureError(f"{HG_FILE}: hg does not return at {hg_back * 1e6:g} us")

    # every step in both signals
    steps = {"wake": (en_at, hg_at), "hg_at": (hg_at, hg_back), "hg_back": (hg_back, end)}
    signals = {"gate": (GATE_FILE, MIN_GATE_CHANGE_V), "supply": (SUPPLY_FILE, MIN_SUPPLY_CHANGE_A)}
    each = []
    for step, (start, stop) in steps.items():
        for signal, (name, min_change) in signals.items():
            fit = time_constant(*records[signal], start, stop, min_change, name)
            each.append((f"tau_{step}_{signal}_us", fit.tau * 1e6))

    tau_hg = max(value for name, value in each if name.startswith("tau_hg_"))
    tau_wake = max(value for name, value in each if name.startswith("tau_wake_"))
    return [("tau_hg_us", tau_hg), ("tau_wake_us", tau_wake), *each]


def measure(argv=None):
    parser = Parser(PROG, "time constants of the mode pins' steps")
    parser.add_argument("--en-at-us", type=float, required=True, help="time at which en rises")
    parser.add_argument("--hg-at-us", type=float, required=True, help="time at which hg toggles")
    parser.add_argument("--hg-back-us", type=float, required=True, help="time at which hg returns")
    parser.add_argument("--vdd", type=float, required=True, help="supply, the pins' high level")
    args = parser.parse_args(argv)
    folder = result_dir(args)
    return mode_time_constants(folder, args.en_at_us * 1e-6, args.hg_at_us * 1e-6,
                               args.hg_back_us * 1e-6, args.vdd)


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
