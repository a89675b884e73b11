"""Judging of the calibrated words and means in the model bench."""

import numpy as np
import pytest

from vcoadc import word_bench
from vcoadc.logic_report import BenchError


class Line:
    """A converter whose advance rises linearly over the span."""

    def __init__(self, low, high):
        self.low, self.high = low, high

    def advance(self, vin):
        return self.low + (self.high - self.low) * (vin - 1.00) / 0.30


def test_span_levels_clear_both_ends():
    levels = word_bench.span_levels()
    assert len(levels) == 9
    assert levels[0] == pytest.approx(1.00 + 0.30 / 18)
    assert levels[-1] == pytest.approx(1.30 - 0.30 / 18)
    assert np.allclose(np.diff(levels), 0.30 / 9)


def test_whole_steps_inside_the_span():
    converter = Line(1.8, 3.2)
    levels = word_bench.whole_step_levels(converter)
    assert len(levels) == 2
    for step, level in zip((2, 3), levels):
        assert converter.advance(level) == pytest.approx(step + 0.001, abs=1e-9)


def test_no_whole_step_in_a_narrow_span():
    assert word_bench.whole_step_levels(Line(2.1, 2.9)) == []


def test_a_whole_step_at_the_span_ends():
    assert len(word_bench.whole_step_levels(Line(2.0, 2.9))) == 1
    assert len(word_bench.whole_step_levels(Line(2.002, 3.0))) == 0


def test_calibration_schedule_reads_one_frame_a_level():
    schedule = word_bench.calibration_schedule()
    test = np.asarray(schedule.test)
    rises = np.flatnonzero(np.diff(test) == 1) + 1
    assert len(rises) == 4
    for level, rise in zip(word_bench.CALIBRATION_LEVELS, rises):
        assert schedule.marks[("test", level)] == rise
        assert np.all(np.asarray(schedule.vin)[rise - word_bench.SETTLE_ROWS:rise] == level)
    assert schedule.reset[:word_bench.RESET_ROWS] == [0] * word_bench.RESET_ROWS


def strobe_dump(boundaries, values, kind="word", rows=400):
    latency = word_bench.WORD_LATENCY if kind == "word" else word_bench.MEAN_LATENCY
    dump = {name: np.zeros(rows, dtype=int) for name in ("word", "word_valid", "mean",
                                                         "mean_valid")}
    for boundary, value in zip(boundaries, values):
        dump[f"{kind}_valid"][boundary + latency] = 1
        dump[kind][boundary + latency] = value
    return dump


def test_readings_keep_words_whose_kernel_is_inside():
    dump = strobe_dump([100, 132, 164, 196], [1, 2, 3, 4])
    boundaries, values = word_bench.readings(dump, "word", 36, 195, word_bench.KERNEL_ROWS)
    assert list(boundaries) == [132, 164, 196]
    assert list(values) == [2, 3, 4]
    boundaries, _ = word_bench.readings(dump, "word", 36, 194, word_bench.KERNEL_ROWS)
    assert list(boundaries) == [132, 164]


def test_readings_of_means_use_their_own_latency():
    dump = strobe_dump([30, 60], [7, 9], kind="mean", rows=100)
    _, values = word_bench.readings(dump, "mean", 0, 100, (20, 2))
    assert list(values) == [7, 9]


def test_error_is_a_share_of_the_span():
    assert word_bench.error_pct([0], 1.00)[0] == pytest.approx(0, abs=1e-9)
    assert word_bench.error_pct([65535], 1.00)[0] == pytest.approx(100)
    assert word_bench.error_pct([0], 1.03)[0] == pytest.approx(10)
    assert word_bench.error_pct([65535 / 2], 1.18)[0] == pytest.approx(10)


def test_word_schedule_loads_once_after_release():
    schedule = word_bench.word_schedule((1, 2, 3, 4), [1.1, 1.2])
    load = np.asarray(schedule.load)
    assert list(np.flatnonzero(load)) == [word_bench.LOAD_ROW]
    assert schedule.coefficients[word_bench.LOAD_ROW] == (1, 2, 3, 4)
    assert schedule.marks[("dc", 1.2)] - schedule.marks[("dc", 1.1)] == word_bench.DC_ROWS
    sine = np.asarray(schedule.vin)[schedule.marks["sine"]:schedule.marks["sine end"]]
    assert sine.max() == pytest.approx(1.15 + 0.075, abs=1e-4)
    assert sine.min() == pytest.approx(1.15 - 0.075, abs=1e-4)


def test_whole_step_without_an_input_fails():
    class Flat(Line):
        def advance(self, vin):
            return 1.5 + 1.0 * (vin > 1.2)

    with pytest.raises(BenchError):
        word_bench.whole_step_levels(Flat(1.5, 2.5))


def level_dump(schedule, valid_levels, value):
    """Strobes of words and means inside the chosen DC levels, reading value (one or one a level)."""
    rows = schedule.rows
    dump = {name: np.zeros(rows, dtype=int) for name in ("word", "word_valid", "mean",
                                                         "mean_valid")}
    values = np.broadcast_to(value, (len(valid_levels),))
    for level, value in zip(valid_levels, values):
        first = schedule.marks[("dc", level)]
        for boundary in range(first + 1100, first + word_bench.DC_ROWS, 32):
            dump["word_valid"][boundary + word_bench.WORD_LATENCY] = 1
            dump["word"][boundary + word_bench.WORD_LATENCY] = value
        boundary = first + 2047
        dump["mean_valid"][boundary + word_bench.MEAN_LATENCY] = 1
        dump["mean"][boundary + word_bench.MEAN_LATENCY] = value
    return dump


def test_a_level_without_valid_readings_is_unjudged():
    schedule = word_bench.word_schedule((1, 2, 3, 4), [1.1, 1.2])
    dump = level_dump(schedule, [1.1], round(0.1 / 0.3 * 65535))
    means, words, unjudged = word_bench.dc_errors(dump, schedule, [1.1, 1.2])
    assert unjudged == [1.2]
    assert means == [pytest.approx(0, abs=0.001)]
    assert words == [pytest.approx(0, abs=0.001)]


@pytest.mark.parametrize("order", [(1.1, 1.2), (1.2, 1.1)])
def test_each_level_keeps_its_own_error_in_either_order(order):
    # 1.1 V reads 1.15 V and 1.2 V reads 1.17 V, so 16.7% and 10% of span
    reading = {1.1: round(0.15 / 0.3 * 65535), 1.2: round(0.17 / 0.3 * 65535)}
    schedule = word_bench.word_schedule((1, 2, 3, 4), list(order))
    dump = level_dump(schedule, list(order), [reading[level] for level in order])
    means, words, unjudged = word_bench.dc_errors(dump, schedule, list(order))
    expected = {1.1: 50 / 3, 1.2: 10.0}
    assert not unjudged
    assert means == [pytest.approx(expected[level], abs=0.01) for level in order]
    assert words == [pytest.approx(expected[level], abs=0.01) for level in order]


def test_sine_without_enough_valid_words_gives_none():
    schedule = word_bench.word_schedule((1, 2, 3, 4), [])
    rows = schedule.rows
    dump = {"word": np.zeros(rows, dtype=int), "word_valid": np.zeros(rows, dtype=int)}
    start = schedule.marks["sine"] + word_bench.LEAD_ROWS
    for boundary in range(start, start + 32 * word_bench.SINE_WORDS, 32):
        dump["word_valid"][boundary + word_bench.WORD_LATENCY] = 1
        dump["word"][boundary + word_bench.WORD_LATENCY] = 100
    assert word_bench.sine_words(dump, schedule).shape == (word_bench.SINE_WORDS,)
    dump["word_valid"][start + 32 * 100 + word_bench.WORD_LATENCY] = 0
    assert word_bench.sine_words(dump, schedule) is None
