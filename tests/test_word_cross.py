"""The RTL's word path against the reference arithmetic over a busy stream."""

from pathlib import Path

import numpy as np

from vcoadc import word
from vcoadc.logic_session import johnson
from vcoadc.word_stream import Schedule, code_mismatches, output_mismatches, run_stream

ROOT = Path(__file__).resolve().parents[1]
SEED = 7

# A calibration of the typical corner's model, and sets of each sign
SETS = [
    word.IDENTITY,
    (3749452, 11879526, -404742, 3124153),
    (-2500000, 14000000, 6000000, -9000000),
    (4200000, -3000000, -20000000, 40000000),
]


def busy_stream(rng):
    """A ring that runs, stalls with one noisy bit, runs again and is reset, with many loads."""
    schedule = Schedule()
    rows = []
    position = 0.3

    def run(count, advance, **controls):
        nonlocal position
        steps = position + advance * np.arange(1, count + 1)
        rows.append(johnson(np.floor(steps).astype(int)))
        position = steps[-1]
        schedule.hold(count, **controls)

    def stall(count, bit):
        held = np.repeat(johnson(int(np.floor(position)))[None, :], count, axis=0)
        held[:, bit] = rng.integers(0, 2, count)
        rows.append(held)
        schedule.hold(count)

    run(4, 0.0, reset=0)
    run(3000, 2.3)
    stall(400, 2)
    run(2500, 3.7)
    run(4, 3.7, reset=0)
    run(3000, 6.9, test=1)
    run(1200, 1.1)
    q = np.concatenate(rows)

    # Load a set at many offsets from the boundaries, some twice in a word
    row = 20
    while row < schedule.rows - 1:
        chosen = SETS[rng.integers(len(SETS))]
        schedule.load[row] = 1
        schedule.coefficients[row:] = [chosen] * (schedule.rows - row)
        row += int(rng.integers(5, 70))
    return schedule, q


def test_rtl_matches_reference_over_a_busy_stream(tmp_path):
    rng = np.random.default_rng(SEED)
    schedule, q = busy_stream(rng)
    print(f"stream of {schedule.rows} rows, {sum(schedule.load)} loads")
    dump = run_stream(ROOT, tmp_path, "busy", schedule, q)

    # Check that the stream exercised what it is for
    assert dump["fire"].sum() >= 4
    assert dump["word_valid"].sum() > 200
    assert dump["mean_valid"].sum() >= 3
    assert dump["over_range"].sum() > 0 and dump["under_range"].sum() > 0
    assert (dump["reset_pre"] == 0).sum() >= 8

    codes, judged = code_mismatches(dump, q)
    words, means = output_mismatches(dump)
    print(f"{codes} of {judged} codes, {words} word edges and {means} mean edges differ")
    assert (codes, words, means) == (0, 0, 0)
