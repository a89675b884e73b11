"""Tests of the tester calibration."""

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from vcoadc.calibration import CutFrame, Frame, calibrate, read_frames, reading_volts
from vcoadc.measure import MeasurementError
from vcoadc.word import correct

SPAN = 0.30
GAP = 40


def frame_dout(value, bits=16):
    """dout of one frame in test mode, or of its first bits when cut."""
    return [2 | (value >> (15 - k)) & 1 for k in range(bits)]


def record_of(*pieces):
    """A test-mode dout record: each piece a frame value, or (value, bits) for a cut frame."""
    dout = [0] * GAP
    for piece in pieces:
        value, bits = piece if isinstance(piece, tuple) else (piece, 16)
        dout += frame_dout(value, bits) + [0] * GAP
    return np.array(dout)


def frame_sums(dout_records):
    """The first whole frame of each level's record."""
    return [read_frames(dout)[0][0].value for dout in dout_records]


def readings_against(calibration, truth, advance):
    """Worst reading error (share of span) of the word path over the given advances."""
    d = np.unique(np.round(32768 * advance).astype(np.int64))
    words, over, under = correct(d, calibration.raw)
    error = reading_volts(words) - truth(d / 32768)
    return np.max(np.abs(error)) / SPAN, int(over.sum() + under.sum())


# Frames

def test_frames_are_read_msb_first_at_their_first_edge():
    values = [7291, 0, 28672, 32769]
    frames, cut = read_frames(record_of(*values))
    assert frames == [Frame(GAP + k * (16 + GAP), value) for k, value in enumerate(values)]
    assert cut == []


def test_a_cut_frame_is_reported_apart():
    frames, cut = read_frames(record_of(7291, (7290, 8), 7000))
    assert [frame.value for frame in frames] == [7291, 7000]
    assert cut == [CutFrame(GAP + 16 + GAP, 8)]


def test_frames_at_the_ends_of_the_record():
    dout = np.array(frame_dout(1234, 9)[-5:] + [0] * 10 + frame_dout(4321) + [0] * 3
                    + frame_dout(999))
    frames, cut = read_frames(dout)
    assert frames == [Frame(15, 4321), Frame(34, 999)]
    assert cut == [CutFrame(0, 5)]

    # A full-length run at the start may have begun before the record
    frames, cut = read_frames(np.array(frame_dout(555) + [0] * 4 + frame_dout(666)))
    assert frames == [Frame(20, 666)] and cut == [CutFrame(0, 16)]

    frames, cut = read_frames(np.array([0] * 5 + frame_dout(321) + [0] * 2 + frame_dout(77, 10)))
    assert frames == [Frame(5, 321)] and cut == [CutFrame(23, 10)]


@pytest.mark.parametrize("dout", [
    record_of(),
    record_of((7291, 8)),
    record_of((7291, 15), (100, 1)),
], ids=["no frame", "cut only", "two cut"])
def test_a_record_without_a_whole_frame_raises(dout):
    with pytest.raises(MeasurementError):
        read_frames(dout)


@pytest.mark.parametrize("change", ["long run", "eight", "negative", "dout2", "serial outside"])
def test_a_garbled_record_raises(change):
    dout = record_of(7291, 7300)
    if change == "long run":
        dout[GAP + 16] = 2
    elif change == "eight":
        dout[3] = 8
    elif change == "negative":
        dout[3] = -1
    elif change == "dout2":
        dout[GAP + 4] |= 4
    else:
        dout[3] = 1
    with pytest.raises(MeasurementError):
        read_frames(dout)


def test_dout_must_be_a_record_of_integers():
    with pytest.raises(MeasurementError):
        read_frames(record_of(7291).astype(float))
    with pytest.raises(MeasurementError):
        read_frames(np.zeros((2, 40), dtype=int))


# Calibration

def test_a_straight_transfer_gives_exact_coefficients():
    # V = 1.00 + 0.2 (a - 2), so w = 43,690 + 174,760 u
    levels = [1.00, 1.10, 1.20, 1.30]
    sums = [8192, 10240, 12288, 14336]
    calibration = calibrate(levels, sums)
    assert calibration.raw == (43690 * 64, 174760 * 64, 0, 0)
    assert correct(65536, calibration.raw) == (0, 0, 0)
    assert correct(114688, calibration.raw) == (65535, 0, 0)
    assert correct(98304, calibration.raw) == (43690, 0, 0)
    assert calibration.volts(2.5) == pytest.approx(1.10)


@pytest.mark.parametrize("count", [4, 7])
def test_a_known_cubic_is_recovered_from_its_frames(count):
    # The input as a cubic in the advance, bending both ways over the span
    truth = Polynomial([1.15, 0.21, -0.02, 0.015])(Polynomial([-2.5, 1.0]))
    advance = np.linspace(1.8, 3.2, count)
    levels = truth(advance)
    sums = np.round(4096 * advance).astype(int)
    records = [record_of(int(total), int(total)) for total in sums]
    calibration = calibrate(levels, frame_sums(records))

    worst, saturated = readings_against(calibration, truth, np.linspace(1.85, 3.15, 5001))
    print(f"{count} levels: raw {calibration.raw}, worst reading error {100 * worst:.4f} % of span")
    assert saturated == 0
    assert worst < 0.0005


@pytest.mark.parametrize("count", [4, 7])
def test_realistic_cubic_rounds_within_half_an_lsb(count):
    # 1.8 to 3.2 steps over the span, -41.5 dBc of HD2 and HD3 at -6 dBFS
    tuning = Polynomial([2.48, 4.6, 1.0, 8.0])
    levels = np.linspace(1.00, 1.30, count)
    sums = np.round(4096 * tuning(levels - 1.15)).astype(int)
    calibration = calibrate(levels, sums)

    # Rounding: the word path against the unrounded fitted cubic
    d = np.arange(int(np.ceil(32768 * tuning(-0.15))), int(32768 * tuning(0.15)) + 1)
    words, over, under = correct(d, calibration.raw)
    ideal = np.clip(calibration.word((d - 98304) / 2**17), 0, 65535)
    rounding = np.max(np.abs(words - ideal))

    # Whole error: the reading against the input that gives each advance
    inputs = np.linspace(1.00, 1.30, 601)
    words, over, under = correct(np.round(32768 * tuning(inputs - 1.15)).astype(np.int64),
                                 calibration.raw)
    whole = np.max(np.abs(reading_volts(words) - inputs)) / SPAN
    print(f"{count} levels: rounding {rounding:.3f} LSB ({100 * rounding / 65535:.5f} % of span), "
          f"whole error {100 * whole:.3f} % of span")
    assert rounding < 0.52
    assert whole < 0.0015


def test_the_window_sets_the_advance():
    levels = [1.00, 1.10, 1.20, 1.30]
    quarter = calibrate(levels, [2048, 2560, 3072, 3584], window=1024)
    assert quarter.raw == calibrate(levels, [8192, 10240, 12288, 14336]).raw
    with pytest.raises(MeasurementError):
        calibrate(levels, [2048, 2560, 3072, 7169], window=1024)


@pytest.mark.parametrize("levels, sums", [
    ([1.00, 1.15, 1.30], [8192, 10240, 12288]),
    ([1.00, 1.15, 1.15, 1.30], [8192, 10240, 10241, 12288]),
    ([1.00, 1.10, 1.20, 1.30], [8192, 10240, 12288, 28673]),
    ([1.00, 1.10, 1.20, 1.30], [-1, 10240, 12288, 14336]),
    ([1.00, 1.10, 1.20, 1.30], [8192, 10240, 12288]),
    ([1.00, 1.10, float("nan"), 1.30], [8192, 10240, 12288, 14336]),
    ([1.00, 1.10, 1.20, 1.30], [8192, 10240, float("inf"), 14336]),
    ([1.00, 1.10, 1.20, 1.30], [12288, 12289, 12290, 12291]),
    ([1.00, 1.10, 1.20, 1.30], [8192, 12288, 10240, 14336]),
    ([1.30, 1.20, 1.10, 1.00], [8192, 10240, 12288, 14336]),
], ids=["three levels", "three distinct", "sum too large", "negative sum", "unequal lengths",
        "nan level", "infinite sum", "coefficient too large", "falling sum", "levels reversed"])
def test_bad_calibration_inputs_raise(levels, sums):
    with pytest.raises(MeasurementError):
        calibrate(levels, sums)


def test_repeated_levels_are_fitted_together():
    levels = [1.00, 1.00, 1.10, 1.20, 1.30, 1.30]
    assert calibrate(levels, [8192, 8192, 10240, 12288, 14336, 14336]).raw == (
        43690 * 64, 174760 * 64, 0, 0)

    # Frames one count either side of the line still read it within an LSB
    raw = calibrate(levels, [8191, 8193, 10240, 12288, 14335, 14337]).raw
    words = correct(np.array([65536, 81920, 98304, 114688]), raw)[0]
    assert np.abs(words - [0, 21845, 43690, 65535]).max() <= 1


# Readings

def test_reading_in_volts():
    assert reading_volts(0) == pytest.approx(1.00)
    assert reading_volts(21845) == pytest.approx(1.10)
    assert reading_volts(65535) == pytest.approx(1.30)
    assert reading_volts(np.array([0, 65535])).tolist() == pytest.approx([1.00, 1.30])
    for bad in (-1, 65536, float("nan")):
        with pytest.raises(MeasurementError):
            reading_volts(bad)
