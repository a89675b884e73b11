"""The transistors' q through the RTL's word path."""

import numpy as np

from vcoadc import calibration, model
from vcoadc.console import progress
from vcoadc.logic_session import WINDOW_CLOCKS
from vcoadc.word_bench import CALIBRATION_LEVELS
from vcoadc.word_stream import Schedule, mismatches, run_stream

RESET_ROWS = 4
STREAM_ROWS = 4400

# The calibrated set is loaded 13 clocks into a word, so that a set applied
# before the word's boundary shows.
LOAD_ROW = 10 + 3 * 32 + 13


def model_coefficients(parameters):
    """A calibration from the model's own frame sums at the tester's levels."""
    sums = []
    for number, level in enumerate(CALIBRATION_LEVELS):
        record = model.simulate(parameters, np.full(WINDOW_CLOCKS + 1, level), seed=number + 1)
        sums.append(int(record.codes[1:].sum()))
    return calibration.calibrate(CALIBRATION_LEVELS, sums).raw


def stream_q(records, rows=STREAM_ROWS):
    """The transistors' q at each level in turn, repeated to fill the rows."""
    cycle = np.concatenate([np.asarray(record, dtype=int) for record in records])
    return np.resize(cycle, (rows, 4))


def check_words(root, folder, records, coefficients):
    """Words and means of the RTL that differ from the reference on the transistors' q.

    The stream starts in reset with the identity set, then loads the given set
    in the middle of a word and runs past two mean boundaries.
    """
    q = stream_q(records)
    schedule = Schedule()
    schedule.hold(RESET_ROWS, reset=0)
    schedule.hold(LOAD_ROW - RESET_ROWS)
    schedule.hold(1, load=1, coefficients=coefficients)
    schedule.hold(STREAM_ROWS - LOAD_ROW - 1, coefficients=coefficients)
    progress(f"transistor q over {STREAM_ROWS} clocks through the word path, "
             f"set {tuple(coefficients)} loaded at row {LOAD_ROW}")
    dump = run_stream(root, folder, "transistor_words", schedule, q)
    valid = int(dump["word_valid"].sum()), int(dump["mean_valid"].sum())
    progress(f"{valid[0]} valid words and {valid[1]} valid means")
    return mismatches(dump, q), valid
