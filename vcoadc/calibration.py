"""Tester calibration of the word path."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

from vcoadc.logic_session import FRAME_BITS, WINDOW_CLOCKS
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, MeasurementError
from vcoadc.word import (
    CODE_MAX,
    COEFFICIENT_BITS,
    COEFFICIENT_MAX,
    COEFFICIENT_MIN,
    D_REF,
    FRACTION_BITS,
    KERNEL_GAIN,
    WORD_MAX,
    X_SHIFT,
)

# In test mode dout[2] stays low and dout[0] is low between frames.
TEST_MODE_DOUT = (0, 2, 3)
CUBIC_TERMS = 4


@dataclass(frozen=True)
class Frame:
    """A whole frame: the edge of its first bit and its value."""

    first: int
    value: int


@dataclass(frozen=True)
class CutFrame:
    """A run of dout[1] shorter than a frame, or one the record does not hold whole."""

    first: int
    edges: int


@dataclass(frozen=True)
class Calibration:
    """Raw c0..c3 for the word path, with the fits they come from.

    volts is the fitted input (V) as a cubic in the advance a (steps), and
    word the calibrated word as a cubic in u = (d - D_REF) / 2^17, before its
    coefficients are rounded to raw integers.
    """

    raw: tuple
    volts: Polynomial
    word: Polynomial


def read_frames(dout):
    """Whole frames and cut frames in a per-edge record of dout in test mode.

    dout[1] is high for the 16 edges of a frame, and dout[0] carries its bits
    MSB first. A shorter run of dout[1] is a cut frame, as when test falls or
    rst_n asserts during a shift, and so is a run that the record does not
    hold from its start. A run that reaches the end of the record is whole
    only if it holds all 16 bits. Returns (frames, cut) as lists of Frame and
    CutFrame. A record that holds no whole frame, a run longer than a frame
    or a dout other than 0, 2 or 3 (the only values of test mode) raises
    MeasurementError.
    """
    dout = np.asarray(dout)
    if dout.ndim != 1 or dout.size == 0 or not np.issubdtype(dout.dtype, np.integer):
        raise MeasurementError("dout must be a non-empty record of integers, one an edge")
    if np.any((dout < 0) | (dout > CODE_MAX)):
        raise MeasurementError(f"dout must lie from 0 to {CODE_MAX}")
    strange = np.nonzero(~np.isin(dout, TEST_MODE_DOUT))[0]
    if strange.size:
        raise MeasurementError(f"edge {strange[0]}: dout {dout[strange[0]]} is not a test-mode value")

    # Find the runs of dout[1]
    high = np.concatenate(([0], (dout >> 1) & 1, [0]))
    starts = np.nonzero(np.diff(high) == 1)[0]
    stops = np.nonzero(np.diff(high) == -1)[0]

    frames, cut = [], []
    for start, stop in zip(starts.tolist(), stops.tolist()):
        edges = stop - start
        if edges > FRAME_BITS:
            raise MeasurementError(f"edge {start}: dout[1] high for {edges} edges, "
                                   f"longer than a frame of {FRAME_BITS}")
        if edges < FRAME_BITS or start == 0:
            cut.append(CutFrame(start, edges))
            continue
        bits = (dout[start:stop] & 1).tolist()
        frames.append(Frame(start, int("".join(str(bit) for bit in bits), 2)))
    if not frames:
        raise MeasurementError(f"no whole frame in {dout.size} edges ({len(cut)} cut)")
    return frames, cut


def calibrate(levels, frame_sums, window=WINDOW_CLOCKS):
    """Raw coefficients c0..c3 that make the word read the input.

    The procedure on the tester is:

    1. Hold rst_n low, release it, and hold the first input level.
    2. Raise test, record dout at every edge and read it with read_frames.
       Take one whole frame whose window lies wholly at the level.
    3. Repeat for each level. Four levels or more are needed, spread over
       1.00 to 1.30 V and including its ends.
    4. Call calibrate with the levels (V) and their frame sums.
    5. Put the returned raw c0..c3 on the coefficient ports and hold
       coef_load high for one clock. Every word and mean whose boundary is
       after that edge uses the new set.

    A frame is the sum of window codes, so the mean advance at a level is
    a = sum / window steps. The input is fitted as a cubic in a by least
    squares, exact for four levels. The fit is scaled to the word
    (w = (V - 1.00) / 0.30 * 65,535) and re-expressed in the corrector's
    variable u = (d - 98,304) / 2^17, where d = 32,768 a, so a = 3 + 4 u.
    Each coefficient is rounded to the raw format (64 per word LSB).

    Returns a Calibration. Raises MeasurementError on unequal lengths,
    non-finite values, fewer than four distinct levels, a frame sum outside
    0 to 7 window, sums that do not rise with the level, or a coefficient
    outside the 28-bit signed range.
    """
    levels = np.asarray(levels, dtype=float)
    sums = np.asarray(frame_sums, dtype=float)
    if levels.ndim != 1 or sums.ndim != 1 or levels.size != sums.size:
        raise MeasurementError(f"{levels.size} levels against {sums.size} frame sums")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sums))):
        raise MeasurementError("levels and frame sums must be finite")
    if int(window) != window or window < 1:
        raise MeasurementError(f"a window of {window} codes")
    distinct = np.unique(levels)
    if distinct.size < CUBIC_TERMS:
        raise MeasurementError(f"{distinct.size} distinct levels, a cubic needs {CUBIC_TERMS}")
    if np.any((sums < 0) | (sums > CODE_MAX * window)):
        raise MeasurementError(f"a frame sum lies outside 0 to {CODE_MAX * window}")

    # Check that the sums rise with the level
    lowest = [sums[levels == level].min() for level in distinct]
    highest = [sums[levels == level].max() for level in distinct]
    if not all(low > high for low, high in zip(lowest[1:], highest[:-1])):
        raise MeasurementError("the frame sums do not rise with the level")

    # Fit the input against the advance
    advance = sums / window
    volts = Polynomial.fit(advance, levels, CUBIC_TERMS - 1).convert()

    # Scale to the word and substitute a = 3 + 4 u
    per_step = 2**X_SHIFT / KERNEL_GAIN
    advance_of_u = Polynomial([D_REF / KERNEL_GAIN, per_step])
    word = (volts(advance_of_u) - SPAN_LOW) * (WORD_MAX / (SPAN_HIGH - SPAN_LOW))
    coefficients = np.zeros(CUBIC_TERMS)
    coefficients[:word.coef.size] = word.coef

    # Round to the raw format
    raw = tuple(int(np.floor(value * 2**FRACTION_BITS + 0.5)) for value in coefficients)
    for name, value in zip(("c0", "c1", "c2", "c3"), raw):
        if not COEFFICIENT_MIN <= value <= COEFFICIENT_MAX:
            raise MeasurementError(f"{name} = {value} does not fit {COEFFICIENT_BITS} bits")
    return Calibration(raw=raw, volts=volts, word=Polynomial(coefficients))


def reading_volts(value):
    """Input (V) that a calibrated word or mean reads: v = 1.00 + 0.30 w / 65,535."""
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any((value < 0) | (value > WORD_MAX)):
        raise MeasurementError(f"a reading must lie from 0 to {WORD_MAX}")
    return SPAN_LOW + (SPAN_HIGH - SPAN_LOW) * value / WORD_MAX
