"""Levels of the input sweep."""

import numpy as np
import pytest

from synthetic import VDD, clock_edges, clock_wave, dout_waves, ring_stages, time_axis, write_wrdata
from vcoadc import word
from vcoadc.input_sweep import (
    Level,
    judge,
    mean_reading,
    measure_levels,
    own_calibration,
    read_levels,
    readings,
)
from vcoadc.measure import CLOCK_HZ, MeasurementError
from vcoadc.wrdata import DataError

LEVEL_S = 1.2e-6


def test_kicks_inside_and_above_the_span():
    levels = [Level(0.5, 0.0, 0.0, 1, 0, 0.0), Level(1.1, 1.1, 2.0, 1, 0, 2.0),
              Level(1.9, 1.9, 7.9, 2, 3, 0.3)]
    marks = [(0, 0, 1), (0, 0, 1), (0, 0, 1)]
    figures = judge(levels, marks)
    assert figures["kicks_below_v"] == pytest.approx(0.5)
    assert figures["kicked_above"] == 2
    assert figures["over_flags"] == 0


def sweep(levels):
    """Waveforms of a converter held at each (volts, advance, kicks) for LEVEL_S in turn."""
    stop = LEVEL_S * len(levels)
    time = time_axis(stop)
    index = np.minimum((time // LEVEL_S).astype(int), len(levels) - 1)
    volts = np.array([level[0] for level in levels])[index]
    frequency = np.array([level[1] for level in levels])[index] * CLOCK_HZ / 8
    phase = 0.03 + np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    edges = clock_edges(stop)
    sampled = np.floor(8 * np.interp(edges + 0.2e-9, time, phase))
    codes = np.mod(np.diff(sampled), 8).astype(int)
    kick = np.zeros(time.size)
    for number, (_, _, kicks) in enumerate(levels):
        for k in range(kicks):
            start = number * LEVEL_S + 0.1e-6 + k * 0.5e-6
            kick[(time >= start) & (time < start + 0.2e-6)] = VDD
    columns = {"time": time, "source": volts, "vring": volts - 0.02, "vdd": np.full(time.size, VDD),
               "clk": clock_wave(time)}
    for k, stage in enumerate(ring_stages(phase), 1):
        columns[f"d{k}"] = stage
    for bit, wave in enumerate(dout_waves(time, edges, codes, 3)):
        columns[f"dout{bit}"] = wave
    columns["kick"] = kick
    return columns


def test_known_levels():
    levels = measure_levels(sweep([(1.30, 2.5, 0), (0.40, 0.0, 2), (1.98, 8.4, 0)]))
    assert [level.volts for level in levels] == pytest.approx([1.30, 0.40, 1.98])
    assert levels[0].advance == pytest.approx(2.5, rel=2e-3)
    assert levels[1].advance == 0.0
    assert levels[2].advance == pytest.approx(8.4, rel=2e-3)
    assert [level.kicks for level in levels] == [0, 2, 0]
    assert levels[0].wrapped == 0 and levels[2].wrapped > 0
    assert levels[0].code_mean == pytest.approx(2.5, abs=0.1)
    assert levels[0].vring == pytest.approx(1.28)


def test_mean_reading_identity():
    assert mean_reading(2.5, word.IDENTITY) == (20480, 0, 0)
    assert mean_reading(1.25, word.IDENTITY) == (10240, 0, 0)
    assert mean_reading(8.5, word.IDENTITY) == (4096, 0, 0)


def test_blanked_while_kicking():
    levels = [Level(0.4, 0.1, 0.0, 2, 0, 0.0), Level(0.6, 0.3, 0.2, 1, 0, 0.2),
              Level(1.3, 1.28, 2.5, 0, 0, 2.5)]
    assert readings(levels, word.IDENTITY) == [(0, 0, 1), (0, 0, 1), (20480, 0, 0)]


def test_judge_in_both_orders():
    levels = [Level(0.5, 0.0, 0.0, 1, 0, 0.0), Level(0.95, 0.9, 1.0, 0, 0, 1.0),
              Level(1.15, 1.1, 2.0, 0, 0, 2.0), Level(1.5, 1.48, 5.0, 0, 1, 5.0)]
    marks = [(0, 0, 1), (0, 0, 1), (30000, 0, 0), (65535, 1, 0)]
    for order in ([0, 1, 2, 3], [3, 2, 1, 0]):
        figures = judge([levels[k] for k in order], [marks[k] for k in order])
        assert figures["runs_from_v"] == pytest.approx(0.95)
        assert figures["kicks_below_v"] == pytest.approx(0.5)
        assert figures["advance_max_steps"] == pytest.approx(5.0)
        assert figures["wrapped"] == 1
        assert figures["kicked_above"] == 0
        assert figures["monotonic"] == 1
        assert figures["under_flags"] == 1 and figures["over_flags"] == 1


def test_judge_catches_a_fall_and_a_missing_flag():
    levels = [Level(0.9, 0.9, 0.9, 0, 0, 0.9), Level(1.15, 1.1, 2.0, 0, 0, 2.0),
              Level(1.6, 1.58, 5.0, 0, 0, 5.0), Level(1.8, 1.6, 5.1, 0, 0, 5.1)]
    marks = [(0, 0, 1), (30000, 0, 0), (65535, 1, 0), (60000, 0, 0)]
    figures = judge(levels, marks)
    assert figures["monotonic"] == 0
    assert figures["over_flags"] == 0
    marks[0] = (100, 0, 0)
    assert judge(levels, marks)["under_flags"] == 0


def test_own_calibration_needs_the_tester_levels():
    levels = [Level(v, v, a, 0, 0, a) for v, a in ((1.00, 1.7), (1.10, 2.1), (1.20, 2.6), (1.30, 3.0))]
    raw = own_calibration(levels)
    assert mean_reading(1.7, raw)[0] == pytest.approx(0, abs=40)
    assert mean_reading(3.0, raw)[0] == pytest.approx(65535, abs=40)
    with pytest.raises(MeasurementError):
        own_calibration(levels[:3])


def test_missing_and_garbled(tmp_path):
    with pytest.raises((DataError, MeasurementError)):
        read_levels(tmp_path)
    columns = sweep([(1.30, 2.5, 0)])
    del columns["kick"]
    write_wrdata(tmp_path / "input_sweep.dat", columns)
    with pytest.raises((DataError, MeasurementError)):
        read_levels(tmp_path)
