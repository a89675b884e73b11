"""Calibrated words of the model's codes through the RTL."""

import numpy as np

from vcoadc import calibration, model, word
from vcoadc.console import progress
from vcoadc.logic_report import BenchError
from vcoadc.logic_session import ENTRY_LATENCY, FRAME_BITS, WINDOW_CLOCKS
from vcoadc.measure import AMPLITUDE, CLOCK_HZ, SPAN_HIGH, SPAN_LOW, SPAN_MID, MeasurementError
from vcoadc.word_stream import Schedule, mismatches, run_stream

CALIBRATION_LEVELS = (1.00, 1.10, 1.20, 1.30)
RESET_ROWS = 4
SETTLE_ROWS = 1000
FRAME_ROWS = WINDOW_CLOCKS + ENTRY_LATENCY + FRAME_BITS + 10
IDLE_ROWS = 200

# The load waits until the reset synchronizer has released the logic
LOAD_ROW = 10

DECIMATION = word.DECIMATION
SINE_WORDS = model.RECORD_CLOCKS // DECIMATION
LEAD_ROWS = 2048
DC_ROWS = 3072
DC_SETTLE_ROWS = 256
WHOLE_STEP_OFFSET = 0.001
WHOLE_STEP_TOLERANCE = 0.002

# A word's kernel holds the codes of edges b - 93 to b, which difference the
# samples of rows b - 96 to b - 2. A mean holds edges b - 1023 to b.
WORD_LATENCY = 3
MEAN_LATENCY = 6
KERNEL_ROWS = (96, 2)
WINDOW_ROWS = (1026, 2)


class CalibrationFailed(Exception):
    """Frames that no cubic of the word path's format can calibrate."""


def span_levels(count=9):
    """Centres of equal parts of the span, clear of its ends so that no reading saturates."""
    width = (SPAN_HIGH - SPAN_LOW) / count
    return SPAN_LOW + width * (np.arange(count) + 0.5)


def whole_step_levels(parameters):
    """Inputs at which the model's advance sits just above each whole step inside the span."""
    low, high = parameters.advance(SPAN_LOW), parameters.advance(SPAN_HIGH)
    levels = []
    for step in range(int(np.floor(low)), int(np.ceil(high)) + 1):
        target = step + WHOLE_STEP_OFFSET
        if not low < target < high:
            continue
        bottom, top = SPAN_LOW, SPAN_HIGH
        for _ in range(60):
            middle = (bottom + top) / 2
            if parameters.advance(middle) < target:
                bottom = middle
            else:
                top = middle
        level = (bottom + top) / 2
        if abs(parameters.advance(level) - step) > WHOLE_STEP_TOLERANCE:
            raise BenchError(f"no input within {WHOLE_STEP_TOLERANCE} step of {step} steps")
        levels.append(level)
    return levels


def calibration_schedule(levels=CALIBRATION_LEVELS):
    """The tester's procedure: settle at each level and read one frame."""
    schedule = Schedule()
    schedule.hold(RESET_ROWS, levels[0], reset=0)
    for level in levels:
        schedule.hold(SETTLE_ROWS, level)
        schedule.mark(("test", level))
        schedule.hold(FRAME_ROWS, level, test=1)
        schedule.hold(IDLE_ROWS, level)
    return schedule


def word_schedule(coefficients, dc_levels):
    """Reset, a coefficient load, the -6 dBFS sine, then each DC level."""
    schedule = Schedule()
    schedule.hold(RESET_ROWS, SPAN_MID, reset=0)
    schedule.hold(LOAD_ROW - RESET_ROWS, SPAN_MID)
    schedule.hold(1, SPAN_MID, load=1, coefficients=coefficients)
    schedule.mark("sine")
    clocks = np.arange(LEAD_ROWS + model.RECORD_CLOCKS + 4 * DECIMATION)
    sine = SPAN_MID + AMPLITUDE * np.sin(2 * np.pi * model.SIGNAL_BIN * clocks
                                         / model.RECORD_CLOCKS)
    schedule.hold(clocks.size, sine, coefficients=coefficients)
    schedule.mark("sine end")
    for level in dc_levels:
        schedule.mark(("dc", float(level)))
        schedule.hold(DC_ROWS, level, coefficients=coefficients)
    schedule.mark("end")
    return schedule


def readings(dump, kind, first, last, rows):
    """Valid readings whose codes all come from rows first to last - 1: boundaries and values."""
    latency, flag = (WORD_LATENCY, "word_valid") if kind == "word" else (MEAN_LATENCY,
                                                                          "mean_valid")
    strobes = np.flatnonzero(dump[flag])
    boundaries = strobes - latency
    oldest, newest = boundaries - rows[0], boundaries - rows[1]
    inside = (oldest >= first) & (newest < last)
    return boundaries[inside], dump[kind][strobes[inside]]


def error_pct(values, level):
    """Errors of calibrated readings at a DC input, as a share of the span."""
    volts = calibration.reading_volts(np.asarray(values))
    return np.abs(volts - level) / (SPAN_HIGH - SPAN_LOW) * 100


def calibrate(root, folder, parameters, levels=CALIBRATION_LEVELS):
    """Frames of the model's codes through the RTL at the tester's levels, and their fit."""
    schedule = calibration_schedule(levels)
    record = model.simulate(parameters, np.asarray(schedule.vin))
    dump = run_stream(root, folder, "calibration", schedule, record.q)

    # Read each level's frame from the edges that carry test-mode output
    sums = []
    for level in levels:
        first = schedule.marks[("test", level)] + ENTRY_LATENCY
        frames, cut = calibration.read_frames(dump["dout"][first:first + FRAME_ROWS])
        if cut or len(frames) != 1:
            raise BenchError(f"{len(frames)} whole and {len(cut)} cut frames at {level:.2f} V, "
                             f"not one whole frame")
        sums.append(frames[0].value)
    for level, total in zip(levels, sums):
        progress(f"calibration frame at {level:.2f} V: {total} ({total / WINDOW_CLOCKS:.5f} steps)")
    wrong = mismatches(dump, record.q)
    try:
        fit = calibration.calibrate(levels, sums)
    except MeasurementError as error:
        raise CalibrationFailed(f"frames {sums} at {levels} V: {error}") from None
    return fit, sums, wrong


def sine_words(dump, schedule):
    """The sine's calibrated words over one whole record, or None if fewer are valid in a row."""
    start = schedule.marks["sine"] + LEAD_ROWS // 2
    boundaries, values = readings(dump, "word", start, schedule.marks["sine end"], KERNEL_ROWS)
    if values.size < SINE_WORDS or np.any(np.diff(boundaries[:SINE_WORDS]) != DECIMATION):
        return None
    return values[:SINE_WORDS].astype(float)


def dc_errors(dump, schedule, levels):
    """Largest mean and single-word errors (% of span) at each DC level once it has settled.

    Returns both lists and the levels that gave no valid mean or word.
    """
    mean_errors, word_errors, unjudged = [], [], []
    for level in levels:
        first = schedule.marks[("dc", float(level))] + DC_SETTLE_ROWS
        last = first - DC_SETTLE_ROWS + DC_ROWS
        _, means = readings(dump, "mean", first, last, WINDOW_ROWS)
        _, level_words = readings(dump, "word", first, last, KERNEL_ROWS)
        if means.size == 0 or level_words.size == 0:
            unjudged.append(level)
            continue
        mean_errors.append(error_pct(means, level).max())
        word_errors.append(error_pct(level_words, level).max())
        progress(f"{level:.4f} V: {means.size} means, worst {mean_errors[-1]:.4f}% of span; "
                 f"{level_words.size} words, worst {word_errors[-1]:.4f}%")
    return mean_errors, word_errors, unjudged


def run(root, folder, parameters, dc=True):
    """Calibrate through test mode, then judge the RTL's words and means.

    Returns the figures, the sine's calibrated words and what could not be
    judged. A figure that cannot be judged on this converter (no valid words
    of the sine, a DC level with no valid reading, no input at a whole step)
    is left out, so that its row fails. Without dc, only the sine is run.
    """
    fit, sums, wrong = calibrate(root, folder, parameters)
    coefficients = fit.raw
    figures = {f"cal_c{k}": value for k, value in enumerate(coefficients)}
    figures |= {f"frame_{level:.2f}": total for level, total in zip(CALIBRATION_LEVELS, sums)}
    problems = []

    dc_levels = []
    if dc:
        dc_levels = list(span_levels())
        try:
            dc_levels += whole_step_levels(parameters)
        except BenchError as error:
            problems.append(str(error))
    schedule = word_schedule(coefficients, dc_levels)
    record = model.simulate(parameters, np.asarray(schedule.vin))
    dump = run_stream(root, folder, "words", schedule, record.q)
    wrong += mismatches(dump, record.q)
    figures["word_mismatches"] = wrong
    figures["word_kicks"] = int(np.count_nonzero(np.diff(dump["fire"]) == 1))

    # Judge the sine's words over one whole record
    words = sine_words(dump, schedule)
    if words is None:
        problems.append(f"fewer than {SINE_WORDS} valid words of the sine in a row")
    else:
        figures["word_sndr_db"] = model.sndr_db(words, rate=CLOCK_HZ / DECIMATION)

    # Judge every DC level's words and means
    if dc_levels:
        mean_errors, word_errors, unjudged = dc_errors(dump, schedule, dc_levels)
        if unjudged:
            problems.append("no valid mean or word at "
                            + ", ".join(f"{level:.4f}" for level in unjudged) + " V")
        if not problems:
            figures["mean_error_pct"] = max(mean_errors)
            figures["word_error_pct"] = max(word_errors)
    return figures, words, problems
