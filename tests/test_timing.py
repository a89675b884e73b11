"""Sampler output timing tests."""

from pathlib import Path

import numpy as np
import pytest

import synthetic
from synthetic import write_wrdata
from vcoadc import post
from vcoadc.measure import MeasurementError
from vcoadc.timing import clock_to_q, q_timing, sdc_q_max_delay

CASES = Path(__file__).parent / "cases"
SETTLE = 20e-9
STOP = 12 * synthetic.CLOCK_PERIOD


def toggling(time, delays, start=0):
    """q toggling at edge n plus delays[n], for each edge that delays names."""
    edges = synthetic.clock_edges(time[-1])
    state = np.full(time.size, float(start))
    for edge, delay in zip(edges, delays):
        if delay is None:
            continue
        ramp = np.clip((time - edge - delay) / 0.1e-9 + 0.5, 0, 1)
        before = state.copy()
        state = before + (1 - 2 * before[np.searchsorted(time, edge + delay)]) * ramp
    return synthetic.VDD * state


def setup():
    time = synthetic.time_axis(STOP, 0.02e-9)
    return time, synthetic.clock_wave(time)


def test_known_delays_are_timed_from_the_edge_before():
    time, clock = setup()
    delays, owner = clock_to_q(time, clock, synthetic.VDD, toggling(time, [None, 8e-9, None, 12e-9]))
    assert delays == pytest.approx([8e-9, 12e-9], abs=0.02e-9)
    assert list(owner) == [1, 3]


def test_shortest_and_longest_in_either_order():
    time, clock = setup()
    for delays in ([7e-9, 13e-9, 9e-9], [13e-9, 7e-9, 9e-9]):
        [(low, high, ok)] = q_timing(time, clock, synthetic.VDD,
                                     [toggling(time, [None, *delays])], SETTLE)
        assert low == pytest.approx(7e-9, abs=0.02e-9)
        assert high == pytest.approx(13e-9, abs=0.02e-9)
        assert ok


@pytest.mark.parametrize("delay", [0.5e-9, 21e-9])
def test_a_change_outside_the_window_fails(delay):
    time, clock = setup()
    bits = [toggling(time, [None, 8e-9, 8e-9]), toggling(time, [None, 8e-9, delay])]
    results = q_timing(time, clock, synthetic.VDD, bits, SETTLE)
    assert [ok for _, _, ok in results] == [True, False]


def test_a_glitch_inside_the_window_fails():
    time, clock = setup()
    edge = synthetic.clock_edges(STOP)[2]
    pulse = synthetic.VDD * ((time > edge + 6e-9) & (time < edge + 9e-9))
    [(_, _, ok)] = q_timing(time, clock, synthetic.VDD, [pulse.astype(float)], SETTLE)
    assert not ok


def test_a_bit_that_never_changes_fails():
    time, clock = setup()
    with pytest.raises(MeasurementError):
        q_timing(time, clock, synthetic.VDD, [np.zeros(time.size)], SETTLE)


def test_a_record_without_clock_edges_fails():
    time, _ = setup()
    with pytest.raises(MeasurementError):
        clock_to_q(time, np.zeros(time.size), synthetic.VDD, toggling(time, [None, 8e-9]))


def test_sdc_delay_is_read_in_seconds():
    assert sdc_q_max_delay(CASES / "sdc_q_delay.sdc") == pytest.approx(20e-9)


@pytest.mark.parametrize("name", ["sdc_q_delay_twice.sdc", "sdc_q_delay_garbled.sdc", "missing.sdc"])
def test_sdc_without_one_readable_delay_fails(name):
    with pytest.raises(MeasurementError):
        sdc_q_max_delay(CASES / name)


def write_core(folder, number, delays):
    time, clock = setup()
    bits = {f"q{k}": toggling(time, [None, *delays[k]], start=k % 2) for k in range(4)}
    write_wrdata(folder / f"core_{number}.dat", {"time": time, "clk": clock, **bits})


def test_core_post_prints_the_timing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    write_core(tmp_path, 0, [[8e-9], [9e-9], [10e-9], [11e-9]])
    write_core(tmp_path, 1, [[6e-9], [9e-9], [16e-9], [11e-9]])
    post.post_core(tmp_path, CASES / "sdc_q_delay.sdc")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tcq_min_ns"]) == pytest.approx(6, abs=0.02)
    assert float(figures["tcq_max_ns"]) == pytest.approx(16, abs=0.02)
    assert float(figures["settle_ns"]) == pytest.approx(20)
    assert figures["hold_ok"] == "1"


def test_core_post_fails_a_late_change(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    write_core(tmp_path, 0, [[8e-9], [9e-9], [22e-9], [11e-9]])
    post.post_core(tmp_path, CASES / "sdc_q_delay.sdc")
    assert "hold_ok = 0" in capsys.readouterr().out
