"""Tests of the model and its block measurements."""

import numpy as np
import pytest

from vcoadc import agreement, blocks, model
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


def linear_parameters(mid=4.1, gain=30.0, offsets=0.0, jitter=0.0, cubic=(0.0, 0.0)):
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
    instants, phase = agreement.continuous_phase(time, stages)
    for when in (0.2e-6, 0.55e-6, 0.9e-6):
        expected = 8 * 5e6 * when + 0.3
        measured = agreement.phase_at(instants, phase, when)
        assert measured == pytest.approx(expected, abs=0.02) or \
            (measured - expected) % 8 == pytest.approx(0, abs=0.02)
    assert np.diff(phase).min() == 1


def ring_stages(time, frequency, phase0=0.3):
    steps = 8 * frequency * time + phase0
    return np.sin(np.pi * (steps[None, :] - np.arange(1, 5)[:, None]) / 4)


def test_whole_cycles_of_a_slow_ring():
    time = np.linspace(0, 1.1e-6, 22001)
    start, stop, frequency = blocks.whole_cycles(time, ring_stages(time, 2.4e6))
    assert frequency == pytest.approx(2.4e6, rel=1e-4)
    assert stop - start == pytest.approx(2 / 2.4e6, rel=1e-4)


def test_less_than_a_cycle_fails():
    time = np.linspace(0, 0.3e-6, 6001)
    with pytest.raises(MeasurementError):
        blocks.whole_cycles(time, ring_stages(time, 2.4e6))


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


def test_decision_turn_of_a_known_ramp():
    time = np.arange(0, 6e-6, 0.5e-9)
    clock = ((time % 50e-9) < 25e-9) * 1.8
    differential = -0.06 + 0.12 * time / 6e-6
    decided = np.interp(np.floor(time / 50e-9) * 50e-9, time, differential) > 0.0123
    q = np.where(decided, 1.8, 0.0)
    assert blocks.decision_turn(time, clock, differential, q, 1.8) == pytest.approx(0.0123, abs=0.6e-3)


def test_crossing_slope_and_level_of_a_known_sine():
    time = np.linspace(0, 1e-6, 100001)
    positive = 0.2 + 0.5 * np.sin(2 * np.pi * 5e6 * time)
    negative = 0.2 - 0.5 * np.sin(2 * np.pi * 5e6 * time)
    slope = blocks.crossing_slope(time, positive - negative)
    assert slope == pytest.approx(2 * np.pi * 5e6, rel=1e-3)
    assert blocks.crossing_level(time, positive, negative) == pytest.approx(0.2, abs=1e-4)


def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 101)
    assert blocks.integrated_noise(frequency, np.full(101, 1e-6)) == pytest.approx(1e-3)


def test_probe_capacitance_of_a_known_load():
    time = np.arange(0, 1.6e-6, 0.25e-9)
    drive = 1.15 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    current = 50e-6 + 200e-6 * (drive - 1.15) + 2e-12 * np.gradient(drive, time)
    data = {"time": time, "ring_drive": drive, "current": current}
    conductance, capacitance = blocks.probe_capacitance(data)
    assert conductance == pytest.approx(200e-6, rel=0.02)
    assert capacitance == pytest.approx(2e-12, rel=0.02)


def test_probe_without_its_sine_fails():
    time = np.arange(0, 1.6e-6, 0.25e-9)
    data = {"time": time, "ring_drive": np.full(time.size, 1.15), "current": np.ones(time.size)}
    with pytest.raises(MeasurementError):
        blocks.probe_capacitance(data)


def test_core_schedule_keeps_each_level_apart():
    points, windows, probe, stop = blocks.core_schedule()
    assert len(windows) == len(blocks.TUNE_LEVELS) >= 9
    times = [time for time, level in points]
    assert np.all(np.diff(times) >= 0)
    for (start, end), level in zip(windows, blocks.TUNE_LEVELS):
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
    point = blocks.core_point(data, "synthetic")
    assert point.frequency == pytest.approx(4e6, rel=1e-4)
    assert point.vring == pytest.approx(1.1) and point.current == pytest.approx(5e-5)
    assert point.crossing == pytest.approx(0.3, abs=1e-3)


def test_ring_standin_matches_the_current():
    points = [blocks.CoreRun(v, 1e6, 1e-4 * v, 1e8, 0.1) for v in (1.0, 1.1, 1.2)]
    conductance, source = blocks.ring_standin(points, 1.15)
    assert conductance == pytest.approx(1e-4)
    assert conductance * 1.15 + source == pytest.approx(1.15e-4)


def test_garbled_and_missing_block_output_fails(tmp_path):
    with pytest.raises(DataError):
        blocks.parse_lines("feed_dc 1.0 nan\n", "feed_dc", 2, "feed")
    with pytest.raises(DataError):
        blocks.parse_lines("feed_dc 1.0 x\n", "feed_dc", 2, "feed")
    with pytest.raises(DataError):
        blocks.parse_lines("nothing here\n", "feed_dc", 2, "feed")
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(DataError):
        blocks.core_point({"time": time, "ring": time}, "short of columns")
    garbled = tmp_path / "core.dat"
    garbled.write_text(" time ring p1 n1 current\n 0 1 2 3 4\n 1e-9 1 2 three 4\n")
    with pytest.raises(DataError):
        read_wrdata(garbled)


def test_unfilled_deck_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(DataError):
        blocks.fill(template, {"HEADER": "/a"})
    assert "/b" in blocks.fill(template, {"HEADER": "/a", "NETLIST": "/b"})


def test_transistor_windows_of_a_known_ring():
    frequency = 6.1e6
    time = np.arange(0, 12e-6, 0.25e-9)
    stages = ring_stages(time, frequency, phase0=0.0)
    clock = np.where((time - 10e-9) % 50e-9 < 25e-9, 1.8, 0.0) * (time >= 10e-9)
    vdd = np.full(time.size, 1.8)

    # Hold each decision from 3 ns after its edge until 3 ns after the next
    edges = 10e-9 + 50e-9 * np.arange(240)
    decided = np.searchsorted(edges + 3e-9, time) - 1
    held = np.clip(decided, 0, None)
    bits = [np.where((decided >= 0) & (np.interp(edges[held] + agreement.SAMPLE_DELAY_S, time, stage) > 0),
                     1.8, 0.0) for stage in stages]

    result = agreement.transistor_windows(time, clock, vdd, bits, stages, [1e-6, 6e-6], 80)
    advance = 8 * frequency / 20e6
    for total, phase0, measured in result:
        assert measured == pytest.approx(advance, rel=1e-3)
        assert abs(total - 80 * advance) <= 1
        assert 0 <= phase0
