"""Tests of the model and its block measurements."""

import numpy as np
import pytest

from vcoadc import agreement, model
from vcoadc.core_runs import (
    CoreRun,
    TUNE_LEVELS,
    core_point,
    core_schedule,
    probe_capacitance,
    ring_standin,
)
from vcoadc.decks import fill, parse_lines
from vcoadc.ring import continuous_phase, crossing_level, crossing_slope, phase_at, whole_cycles
from vcoadc.sampler_runs import ramp_decisions, threshold
from vcoadc.stage_noise import integrated_noise
from vcoadc.measure import (
    CLOCK_HZ,
    AMPLITUDE,
    MeasurementError,
    decode_phase,
    harmonic_distortion_dbc,
)
from vcoadc.wrdata import DataError, read_wrdata
from synthetic import write_wrdata

LEVELS = np.linspace(0.98, 1.32, 9)


def linear_parameters(mid=4.1, gain=30.0, offsets=0.0, jitter=0.0, cubic=(0.0, 0.0), bands=0.0):
    """An ideal feed and a tuning curve of the given advance (steps) and gain (steps/V)."""
    x = LEVELS - 1.15
    advance = mid + gain * x + cubic[0] * x**2 + cubic[1] * x**3
    return model.Parameters(
        feed_vin=np.linspace(1.0, 1.3, 7),
        feed_vring=np.linspace(1.0, 1.3, 7),
        response_hz=[1e3, 1e7],
        response=[1.0, 1.0],
        tune_vring=LEVELS,
        tune_hz=advance * CLOCK_HZ / 8,
        slew=1e8,
        offsets=offsets,
        jitter=jitter,
        bands=bands,
    )


def harmonics_dbc(codes, signal_bin):
    """Combined second and third harmonic of a coherent record, in dBc."""
    power = np.abs(np.fft.rfft((codes - np.mean(codes)) * np.hanning(codes.size))) ** 2
    lobe = lambda k: power[k - 2:k + 3].sum()
    return 10 * np.log10((lobe(2 * signal_bin) + lobe(3 * signal_bin)) / lobe(signal_bin))


def test_ideal_converter_meets_the_shaped_noise_formula():
    # The formula takes the quantization error as white, which needs a busy
    # quantizer: the sine sweeps the advance over several whole steps.
    parameters = linear_parameters(mid=4.1, gain=30.0)
    record = model.simulate(parameters, model.sine_input(), periodic=True)
    measured = model.sndr_db(record.codes)
    expected = model.shaped_noise_sndr_db(30.0)
    print(f"ideal converter: {measured:.2f} dB against {expected:.2f} dB")
    assert abs(measured - expected) < 1.0


def test_a_halved_gain_loses_six_decibels():
    full = model.simulate(linear_parameters(gain=30.0), model.sine_input(), periodic=True)
    half = model.simulate(linear_parameters(gain=15.0), model.sine_input(), periodic=True)
    loss = model.sndr_db(full.codes) - model.sndr_db(half.codes)
    assert 4.5 < loss < 7.5


def test_known_cubic_gives_the_measured_distortion():
    cubic = (40.0, 300.0)
    parameters = linear_parameters(mid=3.0, gain=5.0, cubic=cubic)
    record = model.simulate(parameters, model.sine_input(), periodic=True)
    measured = harmonics_dbc(record.codes.astype(float), model.SIGNAL_BIN)
    coefficients = [3.0, 5.0, cubic[0], cubic[1]]
    expected = harmonic_distortion_dbc(coefficients, AMPLITUDE)
    print(f"cubic: {measured:.2f} dBc against {expected:.2f} dBc")
    assert abs(measured - expected) < 0.5


def test_cubic_correction_removes_a_known_cubic():
    parameters = linear_parameters(mid=3.0, gain=5.0, cubic=(2.0, 20.0))
    result = model.spectra(parameters)
    print(f"before {result['sndr_db']:.1f} dB, after {result['sndr_cubic_db']:.1f} dB")
    assert result["sndr_db"] < 40
    assert result["sndr_cubic_db"] > result["sndr_db"] + 10


def test_known_jitter_gives_its_noise_floor():
    gain, mid, jitter = 5.0, 3.0, 200e-12
    parameters = linear_parameters(mid=mid, gain=gain, jitter=jitter)
    record = model.simulate(parameters, model.sine_input(), periodic=True, seed=7)

    # White increments of variance jitter^2 a (8 f)^2 put 1/OSR of it in the band
    advance = mid + gain * (model.sine_input() - 1.15)
    variance = np.mean(jitter**2 * advance * (advance * CLOCK_HZ) ** 2)
    signal = (gain * AMPLITUDE) ** 2 / 2
    expected = 10 * np.log10(signal / (variance / 100))
    measured = model.sndr_db(record.codes)
    print(f"jitter floor: {measured:.2f} dB against {expected:.2f} dB")
    assert abs(measured - expected) < 1.0


def test_jitter_can_be_left_out():
    parameters = linear_parameters(jitter=200e-12)
    with_jitter = model.simulate(parameters, model.sine_input(), periodic=True)
    without = model.simulate(parameters, model.sine_input(), periodic=True, jitter=False)
    assert model.sndr_db(without.codes) > model.sndr_db(with_jitter.codes) + 3


def test_positive_offset_delays_the_rise_and_advances_the_fall():
    offset = 1e-3
    parameters = linear_parameters(offsets=[0.0, offset, 0.0, 0.0])
    frequency = np.array([5e6])
    rise, fall = model.thresholds(parameters, frequency)
    shift = 8 * 5e6 * offset / 1e8
    assert rise[0, 1] == pytest.approx(2 + shift)
    assert fall[0, 1] == pytest.approx(6 - shift)
    assert rise[0, 0] == pytest.approx(1) and fall[0, 0] == pytest.approx(5)

    # Just past the ideal rise, q[1] is still low, and just before the ideal fall, already low
    assert model.sample(np.array([2 + shift / 2]), rise, fall)[0, 1] == 0
    assert model.sample(np.array([6 - shift / 2]), rise, fall)[0, 1] == 0
    plain_rise, plain_fall = model.thresholds(linear_parameters(), frequency)
    assert model.sample(np.array([2 + shift / 2]), plain_rise, plain_fall)[0, 1] == 1


def test_negative_offset_moves_the_other_way():
    parameters = linear_parameters(offsets=[-1e-3, 0.0, 0.0, 0.0])
    rise, fall = model.thresholds(parameters, np.array([5e6]))
    assert rise[0, 0] < 1 and fall[0, 0] > 5


def test_ideal_q_is_the_johnson_code_of_the_phase():
    parameters = linear_parameters()
    rise, fall = model.thresholds(parameters, np.full(8, 5e6))
    q = model.sample(np.arange(8) + 0.5, rise, fall)
    assert list(decode_phase(q)) == list(range(8))


def test_codes_follow_the_advance():
    parameters = linear_parameters(mid=2.5, gain=5.0)
    record = model.simulate(parameters, np.full(4001, 1.15))
    assert record.codes[0] == 0
    assert record.codes[1:].mean() == pytest.approx(2.5, abs=1e-3)
    assert set(np.unique(record.codes[1:])) == {2, 3}


def test_feed_offset_moves_the_advance():
    parameters = linear_parameters(mid=3.0, gain=5.0)
    shifted = linear_parameters(mid=3.0, gain=5.0)
    shifted.feed_vring = shifted.feed_vring + 0.01
    shifted.__post_init__()
    assert shifted.advance(1.15) - parameters.advance(1.15) == pytest.approx(0.05, rel=1e-3)


def test_too_few_tuning_levels_fail():
    with pytest.raises(MeasurementError):
        model.Parameters([1.0, 1.1, 1.2, 1.3, 1.4], [1.0, 1.1, 1.2, 1.3, 1.4], [1e3, 1e7], [1, 1],
                         LEVELS[:4], np.ones(4), 1e8, 0.0, 0.0)


def test_signal_outside_the_band_fails():
    with pytest.raises(MeasurementError):
        model.sndr_db(np.ones(65536), signal_bin=400)


# Block measurements

def test_continuous_phase_of_a_known_ramp():
    time = np.linspace(0, 1e-6, 20001)
    steps = 8 * 5e6 * time + 0.3
    angle = np.pi * (steps[None, :] - np.arange(1, 5)[:, None]) / 4
    stages = np.sin(angle)
    instants, phase = continuous_phase(time, stages)
    for when in (0.2e-6, 0.55e-6, 0.9e-6):
        expected = 8 * 5e6 * when + 0.3
        measured = phase_at(instants, phase, when)
        assert measured == pytest.approx(expected, abs=0.02) or \
            (measured - expected) % 8 == pytest.approx(0, abs=0.02)
    assert np.diff(phase).min() == 1


def ring_stages(time, frequency, phase0=0.3):
    steps = 8 * frequency * time + phase0
    return np.sin(np.pi * (steps[None, :] - np.arange(1, 5)[:, None]) / 4)


def test_whole_cycles_of_a_slow_ring():
    time = np.linspace(0, 1.1e-6, 22001)
    start, stop, frequency = whole_cycles(time, ring_stages(time, 2.4e6))
    assert frequency == pytest.approx(2.4e6, rel=1e-4)
    assert stop - start == pytest.approx(2 / 2.4e6, rel=1e-4)


def test_less_than_a_cycle_fails():
    time = np.linspace(0, 0.3e-6, 6001)
    with pytest.raises(MeasurementError):
        whole_cycles(time, ring_stages(time, 2.4e6))


def test_agreement_picks_the_worst_input_in_either_order():
    transistors = [2.0, 2.5, 3.0]
    assert agreement.agreement_pct([2.01, 2.5, 3.0], transistors, 1.0) == pytest.approx(1.0)
    assert agreement.agreement_pct([2.0, 2.5, 2.97], transistors, 1.0) == pytest.approx(3.0)
    assert agreement.agreement_pct([2.0, 2.48, 3.01], transistors, 1.0) == pytest.approx(2.0)
    assert agreement.agreement_pct([2.01, 2.5, 3.0], transistors, 0.5) == pytest.approx(2.0)


def test_agreement_of_wrapped_codes_stays_defined():
    assert agreement.agreement_pct([6.5, 1.0], [6.5, 0.9], 2.4) == pytest.approx(100 * 0.1 / 2.4)


def test_agreement_needs_a_rising_span():
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([3.0, 2.0], [3.0, 2.0], -1.0)


def test_window_sum_and_its_edges():
    codes = np.array([0, 2, 3, 2, 3, 2])
    assert agreement.window_sum(codes, 1, 3) == 8
    with pytest.raises(MeasurementError):
        agreement.window_sum(codes, 3, 3)


def test_sampler_threshold_of_a_clean_ramp_both_ways():
    start, ramp = 0.2e-6, 6e-6
    time = np.arange(0, start + 2 * ramp + 0.1e-6, 0.5e-9)
    clock = ((time % 50e-9) < 25e-9) * 1.8
    differential = np.interp(time, [0, start, start + ramp, start + 2 * ramp],
                             [-0.06, -0.06, 0.06, -0.06])
    decided = np.interp(np.floor(time / 50e-9) * 50e-9, time, differential) > 0.0123
    q = np.where(decided, 1.8, 0.0)
    found = threshold(*ramp_decisions(time, clock, differential, q, 1.8), start, ramp)
    assert found.offset == pytest.approx(0.0123, abs=0.6e-3)
    assert found.rising == pytest.approx(0.0123, abs=0.6e-3)
    assert found.falling == pytest.approx(0.0123, abs=0.6e-3)
    assert found.band == 0


def test_crossing_slope_and_level_of_a_known_sine():
    time = np.linspace(0, 1e-6, 100001)
    positive = 0.2 + 0.5 * np.sin(2 * np.pi * 5e6 * time)
    negative = 0.2 - 0.5 * np.sin(2 * np.pi * 5e6 * time)
    slope = crossing_slope(time, positive - negative)
    assert slope == pytest.approx(2 * np.pi * 5e6, rel=1e-3)
    assert crossing_level(time, positive, negative) == pytest.approx(0.2, abs=1e-4)


def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 101)
    assert integrated_noise(frequency, np.full(101, 1e-6)) == pytest.approx(1e-3)


def test_probe_capacitance_of_a_known_load():
    time = np.arange(0, 1.6e-6, 0.25e-9)
    drive = 1.15 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    current = 50e-6 + 200e-6 * (drive - 1.15) + 2e-12 * np.gradient(drive, time)
    data = {"time": time, "ring_drive": drive, "current": current}
    conductance, capacitance = probe_capacitance(data)
    assert conductance == pytest.approx(200e-6, rel=0.02)
    assert capacitance == pytest.approx(2e-12, rel=0.02)


def test_probe_without_its_sine_fails():
    time = np.arange(0, 1.6e-6, 0.25e-9)
    data = {"time": time, "ring_drive": np.full(time.size, 1.15), "current": np.ones(time.size)}
    with pytest.raises(MeasurementError):
        probe_capacitance(data)


def test_core_schedule_keeps_each_level_apart():
    points, windows, probe, stop = core_schedule()
    assert len(windows) == len(TUNE_LEVELS) >= 9
    times = [time for time, level in points]
    assert np.all(np.diff(times) >= 0)
    for (start, end), level in zip(windows, TUNE_LEVELS):
        held = [t for t, value in points if value == level]
        assert min(held) < start < end <= max(held)
    assert windows[-1][1] < probe[0] < probe[1] == stop


def test_core_point_of_a_known_ring():
    time = np.linspace(0, 1e-6, 40001)
    stages = ring_stages(time, 4e6)
    data = {"time": time, "ring": np.full(time.size, 1.1), "current": np.full(time.size, 5e-5)}
    for k, name in enumerate(["1", "2", "3", "4"]):
        sign = 1 if k in (0, 2) else -1
        data["p" + name] = 0.3 + sign * stages[k] / 2
        data["n" + name] = 0.3 - sign * stages[k] / 2
    point = core_point(data, "synthetic")
    assert point.frequency == pytest.approx(4e6, rel=1e-4)
    assert point.vring == pytest.approx(1.1) and point.current == pytest.approx(5e-5)
    assert point.crossing == pytest.approx(0.3, abs=1e-3)


def test_ring_standin_matches_the_current():
    points = [CoreRun(v, 1e6, 1e-4 * v, 1e8, 0.1) for v in (1.0, 1.1, 1.2)]
    conductance, source = ring_standin(points, 1.15)
    assert conductance == pytest.approx(1e-4)
    assert conductance * 1.15 + source == pytest.approx(1.15e-4)


def test_garbled_and_missing_block_output_fails(tmp_path):
    with pytest.raises(DataError):
        parse_lines("feed_dc 1.0 nan\n", "feed_dc", 2, "feed")
    with pytest.raises(DataError):
        parse_lines("feed_dc 1.0 x\n", "feed_dc", 2, "feed")
    with pytest.raises(DataError):
        parse_lines("nothing here\n", "feed_dc", 2, "feed")
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(DataError):
        core_point({"time": time, "ring": time}, "short of columns")
    garbled = tmp_path / "core.dat"
    garbled.write_text(" time ring p1 n1 current\n 0 1 2 3 4\n 1e-9 1 2 three 4\n")
    with pytest.raises(DataError):
        read_wrdata(garbled)


def test_unfilled_deck_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(DataError):
        fill(template, {"HEADER": "/a"})
    assert "/b" in fill(template, {"HEADER": "/a", "NETLIST": "/b"})


def test_transistor_windows_of_a_known_ring():
    frequency = 6.1e6
    time = np.arange(0, 12e-6, 0.25e-9)
    stages = ring_stages(time, frequency, phase0=0.0)
    clock = np.where((time - 10e-9) % 50e-9 < 25e-9, 1.8, 0.0) * (time >= 10e-9)
    vdd = np.full(time.size, 1.8)

    # Decide 6.25 ns after each edge and hold from 8 ns after it
    edges = 10e-9 + 50e-9 * np.arange(240)
    decided = np.searchsorted(edges + 8e-9, time) - 1
    held = np.clip(decided, 0, None)
    bits = [np.where((decided >= 0) & (np.interp(edges[held] + 6.25e-9, time, stage) > 0),
                     1.8, 0.0) for stage in stages]

    result, _, _ = agreement.transistor_windows(time, clock, vdd, bits, stages, [1e-6, 6e-6], 80)
    advance = 8 * frequency / 20e6
    for window in result:
        assert window.advance == pytest.approx(advance, rel=1e-3)
        assert abs(window.total - 80 * advance) <= 1
        assert 0 <= window.phase0


# Agreement from whole ring cycles

# The synthetic samplers decide this long after the clk pin, whose first
# edge is at FIRST_EDGE
DECISION_DELAY = 5.75e-9
FIRST_EDGE = 5e-9


def converter_record(advances, opens, clocks, phase0=0.3, dropped=None):
    """Stages, q and clock of a converter whose ring advance steps between windows.

    q samples the stages DECISION_DELAY after each rising clock edge and
    holds from 8 ns after it. From clock dropped on, q reads one step low.
    """
    step = 0.25e-9
    held = (clocks + 2) * 50e-9
    time = np.arange(0, opens[-1] + held + 0.3e-6, step)
    boundaries = [(opens[k] + held + opens[k + 1]) / 2 for k in range(len(opens) - 1)]
    frequency = np.array(advances)[np.searchsorted(boundaries, time)] * 20e6 / 8
    mean = (frequency[1:] + frequency[:-1]) / 2
    steps = phase0 + 8 * np.concatenate(([0], np.cumsum(mean * step)))
    stages = np.sin(np.pi * (steps[None, :] - np.arange(1, 5)[:, None]) / 4)
    clock = np.where((time - FIRST_EDGE) % 50e-9 < 25e-9, 1.8, 0.0) * (time >= FIRST_EDGE)

    edges = FIRST_EDGE + 50e-9 * np.arange(int((time[-1] - FIRST_EDGE) / 50e-9) + 1)
    sampled = np.interp(edges + DECISION_DELAY, time, steps)
    if dropped is not None:
        sampled[dropped:] -= 1
    decided = np.searchsorted(edges + 8e-9, time) - 1
    held_phase = sampled[np.clip(decided, 0, None)]
    data = {"time": time, "clk": clock, "vin": np.full(time.size, 1.15)}
    for k in range(4):
        high = np.sin(np.pi * (held_phase - (k + 1)) / 4) > 0
        data[f"q{k}"] = np.where((decided >= 0) & high, 1.8, 0.0)
        data[f"d{k + 1}"] = stages[k]
    return data


def test_known_advances_are_recovered_from_whole_cycles():
    advances = [1.7645, 2.45, 3.1355]
    opens = [0.8e-6, 6.4e-6, 12.0e-6]
    data = converter_record(advances, opens, 100)
    bits = [data[f"q{k}"] for k in range(4)]
    stages = [data[f"d{k}"] for k in range(1, 5)]
    vdd = np.full(data["time"].size, 1.8)
    windows, _, _ = agreement.transistor_windows(data["time"], data["clk"], vdd, bits, stages,
                                           opens, 100)
    span = advances[-1] - advances[0]
    for window, advance in zip(windows, advances):
        print(f"advance {window.advance:.6f} against {advance}, resolution {window.resolution:.2g}")
        assert abs(window.advance - advance) / span < 1e-4
        assert window.resolution / span < 1e-4
        assert abs(window.total - 100 * advance) <= 1


def test_transistor_phase_at_the_first_instant_is_exact():
    data = converter_record([2.45], [1e-6], 80, phase0=0.3)
    bits = [data[f"q{k}"] for k in range(4)]
    stages = [data[f"d{k}"] for k in range(1, 5)]
    vdd = np.full(data["time"].size, 1.8)
    (window,), _, _ = agreement.transistor_windows(data["time"], data["clk"], vdd, bits, stages,
                                           [1e-6], 80)
    first_edge = FIRST_EDGE + 50e-9 * np.ceil((1e-6 - FIRST_EDGE) / 50e-9)
    expected = 0.3 + 8 * (2.45 * 20e6 / 8) * (first_edge + DECISION_DELAY)
    difference = (window.phase0 - expected + 4) % 8 - 4
    print(f"starting phase {window.phase0:.4f}, expected {expected % 8:.4f} modulo 8")
    assert abs(difference) < 0.01
    assert window.index0 == int(np.floor(expected)) % 8


def test_model_window_starts_from_the_given_phase():
    parameters = linear_parameters(mid=2.45, gain=4.57)
    advance, total, record = agreement.model_window(parameters, 1.15, 3.7, 100)
    assert record.phase[0] == 3.7
    assert advance == pytest.approx(parameters.advance(1.15), rel=1e-12)
    assert abs(total - 100 * advance) <= 1
    assert list(decode_phase(record.q[:1])) == [3]


def test_code_sum_bound_holds_the_end_error():
    assert agreement.code_sum_bound(2.45, 2.44, 100) == pytest.approx(3.0)
    assert agreement.code_sum_bound(2.44, 2.45, 100) == pytest.approx(3.0)
    assert agreement.index_difference(7, 0) == 1 and agreement.index_difference(1, 6) == 3


def test_agreement_with_garbled_advances_fails():
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([2.0, np.nan], [2.0, 3.0], 1.0)
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([2.0], [2.0, 3.0], 1.0)


def bench_figures(monkeypatch, tmp_path, capsys, data, opens, parameters):
    from vcoadc import model_bench

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    agreement_pct = model_bench.model_agreement((data, opens), parameters)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return agreement_pct, figures


def test_model_bench_agrees_with_a_matching_converter(monkeypatch, tmp_path, capsys):
    parameters = linear_parameters(mid=2.45, gain=4.57)
    opens = [0.8e-6, 6.4e-6, 12.0e-6]
    advances = [parameters.advance(level) for level in (1.0, 1.15, 1.3)]
    data = converter_record(advances, opens, 100)
    found, figures = bench_figures(monkeypatch, tmp_path, capsys, data, opens, parameters)
    print(f"agreement {found:.4g} %, figures {figures}")
    assert found < 0.01
    assert figures["agreement_resolution_pct"] < 0.01
    assert figures["start_index_difference_max"] == 0
    assert figures["code_sum_ok"] == 1
    assert figures["slips"] == 0 and figures["slip_judged"] > 150


def test_model_bench_sees_a_dropped_step_and_an_offset_advance(monkeypatch, tmp_path, capsys):
    parameters = linear_parameters(mid=2.45, gain=4.57)
    opens = [0.8e-6, 6.4e-6, 12.0e-6]
    advances = [parameters.advance(level) for level in (1.0, 1.15, 1.3)]
    advances[1] += 0.01 * (advances[2] - advances[0])
    data = converter_record(advances, opens, 100, dropped=170)
    found, figures = bench_figures(monkeypatch, tmp_path, capsys, data, opens, parameters)
    assert found == pytest.approx(1.0, abs=0.01)
    assert figures["slips"] == 1


# Sampler threshold and chatter band

def chatter_ramp(low, high, step=0.25e-3, span=0.06):
    """Inputs and decisions of one way up a ramp, alternating inside low to high."""
    inputs = np.arange(-span, span + step / 2, step)
    inside = (inputs >= low - 1e-9) & (inputs <= high + 1e-9)
    alternate = np.cumsum(inside) % 2 == 0
    return inputs, ((inputs > high + 1e-9) | (inside & alternate)).astype(int)


def both_ways(rising, falling, start=0.2e-6):
    """Times, inputs and decisions of a ramp up then down, one clock apart."""
    inputs = np.concatenate((rising[0], falling[0][::-1]))
    decisions = np.concatenate((rising[1], falling[1][::-1]))
    ramp = rising[0].size * 50e-9
    times = start + 25e-9 + 50e-9 * np.arange(inputs.size)
    return times, inputs, decisions, start, ramp


def test_chattering_ramp_gives_its_fifty_percent_point_and_band():
    found = threshold(*both_ways(chatter_ramp(-2e-3, 6e-3), chatter_ramp(-6e-3, 2e-3)))
    print(f"offset {found.offset * 1e3:.3f} mV, band {found.band * 1e3:.3f} mV, "
          f"rising {found.rising * 1e3:.3f}, falling {found.falling * 1e3:.3f}")
    assert found.rising == pytest.approx(2e-3, abs=0.25e-3)
    assert found.falling == pytest.approx(-2e-3, abs=0.25e-3)
    assert found.offset == pytest.approx(0.0, abs=0.25e-3)
    assert found.band == pytest.approx(12e-3, abs=0.5e-3)


def test_a_lopsided_band_moves_the_offset_from_both_ramps():
    found = threshold(*both_ways(chatter_ramp(1e-3, 9e-3), chatter_ramp(-3e-3, 1e-3)))
    assert found.offset == pytest.approx((5e-3 - 1e-3) / 2, abs=0.25e-3)
    assert found.band == pytest.approx(12e-3, abs=0.5e-3)


def test_ramp_short_of_the_band_fails():
    inputs, decisions = chatter_ramp(-1e-3, 1e-3)
    with pytest.raises(MeasurementError):
        threshold(*both_ways((inputs, np.ones(inputs.size, dtype=int)), (inputs, decisions)))
    with pytest.raises(MeasurementError):
        threshold(*both_ways((inputs, decisions), (inputs, np.zeros(inputs.size, dtype=int))))


def test_chatter_band_draws_a_seeded_threshold_each_decision():
    parameters = linear_parameters(mid=2.45, gain=4.57, offsets=[1e-3, 0, 0, 0],
                                   bands=[4e-3, 0, 0, 0])
    drawn = model.decision_offsets(parameters, 20000, seed=3)
    assert np.array_equal(drawn, model.decision_offsets(parameters, 20000, seed=3))
    assert not np.array_equal(drawn, model.decision_offsets(parameters, 20000, seed=4))
    assert drawn[:, 0].min() >= -1e-3 and drawn[:, 0].max() <= 3e-3
    assert drawn[:, 0].mean() == pytest.approx(1e-3, abs=5e-5)
    assert drawn[:, 0].std() == pytest.approx(4e-3 / np.sqrt(12), rel=0.03)
    assert np.all(drawn[:, 1:] == 0)
    with pytest.raises(MeasurementError):
        linear_parameters(bands=-1e-3)


# Signal window and band edges

def tone(bin_number, amplitude, clocks=model.RECORD_CLOCKS):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(clocks) / clocks)


def test_tone_beside_the_signal_window_is_noise_but_its_near_lobe():
    # Under the Hann window a coherent tone puts 1, 1/4 and 1/4 of its peak
    # power in its bin and the two beside it, so a tone three bins away
    # lends one quarter to the signal window of bins k - 2 to k + 2.
    k = model.SIGNAL_BIN
    expected = 10 * np.log10((1.5 + 0.25 * 0.01) / (1.25 * 0.01))
    assert model.sndr_db(tone(k, 1.0) + tone(k + 3, 0.1)) == pytest.approx(expected, abs=0.02)
    assert model.sndr_db(tone(k, 1.0) + tone(k - 3, 0.1)) == pytest.approx(expected, abs=0.02)


def test_tones_at_the_band_edges_count_by_their_lobes_inside():
    k = model.SIGNAL_BIN
    edge = model.band_bins(model.RECORD_CLOCKS)
    expected = 10 * np.log10(1.5 / (1.25 * 0.01))
    for bin_number in (3, edge):
        measured = model.sndr_db(tone(k, 1.0) + tone(bin_number, 0.1))
        print(f"tone at bin {bin_number}: {measured:.3f} dB against {expected:.3f} dB")
        assert measured == pytest.approx(expected, abs=0.02)


# Feed response

def one_pole(frequency, gain=0.98, pole=2e6):
    return gain / (1 + 1j * np.asarray(frequency) / pole)


def test_feed_log_of_a_one_pole_response():
    from vcoadc.feed_runs import FEED_LEVELS, RESPONSE_HZ, read_feed

    lines = [f"feed_dc {level:.4f} {10.0 * k}" for k, level in enumerate(FEED_LEVELS)]
    lines += [f"feed_ac {f:g} {one_pole(f).real:.9e} {one_pole(f).imag:.9e}" for f in RESPONSE_HZ]
    vin, vring, hz, response = read_feed("\n".join(lines))
    assert np.allclose(response, one_pole(hz), rtol=1e-6)
    assert np.angle(response[list(hz).index(1e6)]) == pytest.approx(-np.arctan(0.5), abs=1e-4)
    assert vring[1] - vin[1] == pytest.approx(10e-6)
    with pytest.raises(DataError):
        read_feed("\n".join(lines[:-1]))


def test_one_pole_feed_lags_the_input_by_its_phase():
    parameters = linear_parameters(mid=2.45, gain=4.57)
    parameters.response_hz = np.logspace(3, 7, 41)
    parameters.response = one_pole(parameters.response_hz)
    parameters.__post_init__()
    shape = parameters.shape([2e6])[0]
    assert abs(shape) == pytest.approx(1 / np.sqrt(2), rel=1e-3)
    assert np.angle(shape) == pytest.approx(-np.pi / 4, abs=2e-3)

    clocks, cycles = 4096, 205
    frequency = cycles * CLOCK_HZ / clocks
    vin = 1.15 + 0.01 * np.sin(2 * np.pi * cycles * np.arange(clocks) / clocks)
    vring = model.through_feed(parameters, vin, periodic=True)
    ratio = np.fft.rfft(vring - 1.15)[cycles] / np.fft.rfft(vin - 1.15)[cycles]
    expected = one_pole(frequency) / one_pole(1e3)
    print(f"feed at {frequency:.4g} Hz: {abs(ratio):.4f} at {np.degrees(np.angle(ratio)):.2f} deg")
    assert abs(ratio) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(ratio) == pytest.approx(np.angle(expected), abs=3e-3)


# Static correction

def test_cubic_is_fitted_from_the_dc_points_only():
    parameters = linear_parameters(mid=3.0, gain=5.0, cubic=(2.0, 20.0))
    result = model.spectra(parameters)
    levels, means = model.dc_points(parameters, seed=model.SEED + 1)
    assert np.allclose(levels, np.linspace(1.15 - 2 * AMPLITUDE, 1.15 + 2 * AMPLITUDE, 9))
    assert np.array_equal(result["dc_levels"], levels)
    assert np.array_equal(result["dc_means"], means)
    expected = model.cubic_correction(levels, means)
    grid = np.linspace(means.min(), means.max(), 7)
    assert np.allclose(result["correction"](grid), expected(grid), rtol=0, atol=1e-12)


def test_saved_parameters_load_back(tmp_path):
    parameters = linear_parameters(mid=2.45, gain=4.57, offsets=[1e-3, 0, 0, 2e-3], bands=3e-3)
    model.save(tmp_path / "parameters.json", parameters)
    loaded = model.load(tmp_path / "parameters.json")
    assert np.array_equal(loaded.bands, parameters.bands)
    assert np.array_equal(loaded.offsets, parameters.offsets)
    assert loaded.advance(1.3) == pytest.approx(parameters.advance(1.3))
    (tmp_path / "broken.json").write_text('{"feed_vin": [1.0]}')
    with pytest.raises(MeasurementError):
        model.load(tmp_path / "broken.json")
    with pytest.raises(MeasurementError):
        model.load(tmp_path / "missing.json")


# Stage noise and node wiring

def test_crossing_noise_of_a_flat_density_and_bandwidth():
    from vcoadc.stage_noise import crossing_noise

    frequency = np.concatenate((np.linspace(1e3, 1e9, 200001), [1.000001e9, 1e11]))
    spectrum = np.where(frequency <= 1e9, 1e-7, 1e-12)
    measured = crossing_noise(frequency, spectrum, 6e6)
    assert measured == pytest.approx(1e-7 * np.sqrt(1e9 - 6e6), rel=1e-3)
    assert crossing_noise(frequency, spectrum, 1e3) > measured


def test_crossing_noise_of_a_one_pole_density():
    from vcoadc.stage_noise import crossing_noise

    frequency = np.logspace(3, 11, 161)
    density, pole, low = 1e-7, 1e7, 6e6
    spectrum = density / np.sqrt(1 + (frequency / pole) ** 2)
    expected = density * np.sqrt(pole * (np.pi / 2 - np.arctan(low / pole)))
    assert crossing_noise(frequency, spectrum, low) == pytest.approx(expected, rel=0.02)


def test_noise_sweep_ending_inside_the_band_fails():
    from vcoadc.stage_noise import crossing_noise

    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasurementError):
        crossing_noise(frequency, np.full(frequency.size, 1e-7), 6e6)


def test_unbalanced_stage_fails():
    from vcoadc.stage_noise import BALANCE_V, check_balance

    check_balance(0.6055, 0.6055)
    check_balance(0.6055 + 0.5 * BALANCE_V, 0.6055)
    with pytest.raises(MeasurementError):
        check_balance(0.6055 + 5e-3, 0.6055)
    with pytest.raises(MeasurementError):
        check_balance(0.6055, 0.6055 + 5e-3)
    with pytest.raises(MeasurementError):
        check_balance(float("nan"), 0.6055)


def test_thermal_bound_of_a_known_ring():
    from vcoadc.stage_noise import thermal_jitter

    # 7.33 kT/P at 300.15 K and 79 uW is 3.866e-16 s, over one step of 20.41 ns
    bound = thermal_jitter(79e-6, 6.125e6, 27.0)
    assert bound == pytest.approx(2.809e-12, rel=2e-3)
    assert thermal_jitter(79e-6 / 4, 6.125e6, 27.0) == pytest.approx(2 * bound)
    with pytest.raises(MeasurementError):
        thermal_jitter(0.0, 6.125e6, 27.0)


def test_node_wiring_from_an_extracted_netlist():
    from vcoadc.core_runs import RING_NODES, node_wiring

    lines = [".subckt feed_amp p1 n1", "C9 p1 0 1p", ".ends", ".subckt vco_core p1 n1 vss"]
    lines += [f"Cw{k} {node} vss {90 + k}f" for k, node in enumerate(RING_NODES)]
    lines += ["Cw20 p1 n1 2e-15", "X9 p1 vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6", ".ends"]
    expected = (sum(90 + k for k in range(8)) + 4) / 8 * 1e-15
    assert node_wiring("\n".join(lines)) == pytest.approx(expected)
    with pytest.raises(DataError):
        node_wiring("\n".join(line for line in lines if "Cw3 " not in line))
    with pytest.raises(DataError):
        node_wiring("\n".join(lines).replace("93f", "9x3"))


def test_drive_level_is_the_driving_stage_at_the_crossing():
    time = np.linspace(0, 1e-6, 100001)
    positive = 0.2 + 0.5 * np.sin(2 * np.pi * 5e6 * time)
    negative = 0.2 - 0.5 * np.sin(2 * np.pi * 5e6 * time)
    # The driving pair's common mode peaks at 0.9 V just as the driven pair crosses
    common = 0.6 + 0.3 * np.cos(4 * np.pi * 5e6 * time)
    swing = 0.5 * np.cos(2 * np.pi * 5e6 * time)
    level = crossing_level(time, positive, negative, level_of=(common + swing, common - swing))
    assert level == pytest.approx(0.9, abs=1e-3)


# Tuning spread

def test_tuning_spread_scales_the_advance(tmp_path):
    from vcoadc import tuning_spread

    parameters = linear_parameters(mid=2.45, gain=4.57)
    for scale in tuning_spread.SCALES:
        moved = tuning_spread.scaled(parameters, scale)
        assert moved.advance(1.3) == pytest.approx(scale * parameters.advance(1.3))
    assert parameters.advance(1.3) == pytest.approx(2.45 + 0.15 * 4.57)
    folder = tmp_path / "spec" / "model" / "tt_27C_1v80"
    folder.mkdir(parents=True)
    model.save(folder / "parameters.json", parameters)
    assert list(tuning_spread.run_parameters([str(tmp_path)])) == ["tt_27C_1v80"]
    assert tuning_spread.main([str(tmp_path / "nothing")]) == 1


# Sampling instant fitted after the clk pin

def fit_record(delay, wrong=()):
    """Edges, decisions and ring phase of a 2.4137-step ring sampled delay after each edge."""
    edges = 5e-9 + 50e-9 * np.arange(100)
    instants = np.arange(0, 5.2e-6, 50e-9 / 2.4137)
    phase = 0.3 + np.arange(instants.size)
    index = np.floor(np.interp(edges + delay, instants, phase)).astype(int)
    index[list(wrong)] += 1
    q = np.array([[(index_ - k - 1) % 8 < 4 for k in range(4)] for index_ in index]).astype(int)
    return edges, q, instants, phase


@pytest.mark.parametrize("delay", [4.3e-9, 8.6e-9])
def test_fitted_delay_finds_the_decision_instant(delay):
    edges, q, instants, phase = fit_record(delay)
    found, agreeing = agreement.sampling_delay(edges, q, instants, phase)
    print(f"fitted {found * 1e9:.2f} ns for {delay * 1e9:.2f} ns")
    assert abs(found - delay) < 0.25e-9
    assert agreeing == 1.0


def test_a_few_wrong_decisions_do_not_move_the_fit():
    edges, q, instants, phase = fit_record(6.0e-9, wrong=[10, 40, 70])
    found, agreeing = agreement.sampling_delay(edges, q, instants, phase)
    assert abs(found - 6.0e-9) < 0.25e-9
    assert agreeing == pytest.approx(0.97)


def test_fit_outside_the_crossings_fails():
    edges, q, instants, phase = fit_record(6.0e-9)
    with pytest.raises(MeasurementError):
        agreement.sampling_delay(edges + 10e-6, q, instants, phase)
