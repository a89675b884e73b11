"""Measurement tests with known answers."""

import numpy as np
import pytest

import synthetic
from vcoadc.measure import (
    LATENCY_CLOCKS,
    MeasurementError,
    advance_steps,
    crossing_times,
    harmonic_distortion_dbc,
    reversals,
    ring_frequency,
    slip_count,
    startup_time,
    supply_shift,
    tuning_fit,
    windows,
)


# Crossings and frequency

def test_crossing_times_by_edge():
    time = np.linspace(0, 1e-6, 10001)
    wave = np.sin(2 * np.pi * 3e6 * time + 0.4)
    rising = crossing_times(time, wave, 0.0, "rising")
    falling = crossing_times(time, wave, 0.0, "falling")
    first_rising = (2 * np.pi - 0.4) / (2 * np.pi * 3e6)
    first_falling = (np.pi - 0.4) / (2 * np.pi * 3e6)
    assert rising[0] == pytest.approx(first_rising, abs=1e-12)
    assert falling[0] == pytest.approx(first_falling, abs=1e-12)
    assert crossing_times(time, wave).size == rising.size + falling.size


def test_crossing_times_at_a_level():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 2.0 * time / 1e-6
    assert crossing_times(time, ramp, 0.5, "rising") == pytest.approx([0.25e-6])
    assert crossing_times(time, ramp, 0.5, "falling").size == 0


def test_ring_frequency_of_a_differential_sine():
    time = np.arange(0, 3e-6, 0.05e-9)
    frequency = 7.3e6
    differential = 0.8 * np.sin(2 * np.pi * frequency * time + 1.0) + 0.01
    assert ring_frequency(time, differential) == pytest.approx(frequency, rel=2e-4)


def test_ring_frequency_needs_crossings():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        ring_frequency(time, np.full(time.size, 0.3))


def test_advance_in_steps():
    assert advance_steps(10e6) == pytest.approx(4.0)
    assert advance_steps(1.25e6) == pytest.approx(0.5)
    assert advance_steps(16.25e6) == pytest.approx(6.5)


# Tuning curve and distortion

def test_fit_recovers_a_cubic():
    vin = np.linspace(1.00, 1.30, 9)
    x = vin - 1.15
    frequency = 8e6 + 12e6 * x - 5e6 * x**2 + 30e6 * x**3
    assert tuning_fit(vin, frequency) == pytest.approx([8e6, 12e6, -5e6, 30e6], rel=1e-6)


def test_second_harmonic_alone():
    # c1 = 1e7, c2 = 2e7: fundamental 7.5e5, HD2 2e7 * 0.075^2 / 2 = 56250
    assert harmonic_distortion_dbc([0, 1e7, 2e7, 0]) == pytest.approx(20 * np.log10(0.075))


def test_third_harmonic_sign_moves_the_fundamental():
    # c3 = +-4e8: c3 A^3 = 168750, fundamental 7.5e5 +- 126562.5, HD3 42187.5
    rising = harmonic_distortion_dbc([0, 1e7, 0, 4e8])
    falling = harmonic_distortion_dbc([0, 1e7, 0, -4e8])
    assert rising == pytest.approx(20 * np.log10(42187.5 / 876562.5))
    assert falling == pytest.approx(20 * np.log10(42187.5 / 623437.5))


def test_distortion_matches_a_spectrum():
    coefficients = [8e6, 12e6, -9e6, 40e6]
    samples = 4096
    x = 0.075 * np.sin(2 * np.pi * 5 * np.arange(samples) / samples)
    frequency = np.polynomial.polynomial.polyval(x, coefficients)
    spectrum = np.abs(np.fft.rfft(frequency)) * 2 / samples
    expected = 20 * np.log10(np.hypot(spectrum[10], spectrum[15]) / spectrum[5])
    assert harmonic_distortion_dbc(coefficients) == pytest.approx(expected, abs=1e-6)


def test_fit_needs_four_inputs():
    with pytest.raises(MeasurementError):
        tuning_fit([1.0, 1.15, 1.3], [6e6, 8e6, 9e6])


# Supply shift

def supply_points(shift_at_low, shift_at_high):
    """Span 4 MHz at the low supply, VRING 0.1 mV per 10 kHz of shift."""
    points = []
    frequency = {1.00: 6e6, 1.15: 8e6, 1.30: 10e6}
    shifts = {1.00: shift_at_low, 1.15: 0.0, 1.30: shift_at_high}
    for vin, f in frequency.items():
        points.append((vin, 1.62, f, vin))
        points.append((vin, 1.98, f + shifts[vin], vin + shifts[vin] * 1e-8))
    return points


@pytest.mark.parametrize("low, high", [(4e3, -12e3), (12e3, -4e3)])
def test_supply_shift_takes_the_worst_input(low, high):
    # The span is the mean of 4 MHz and 4 MHz - 16 kHz
    shift_pct, vring_mv = supply_shift(supply_points(low, high))
    assert shift_pct == pytest.approx(12e3 / 3.992e6 * 100)
    assert vring_mv == pytest.approx(0.12)


def test_supply_shift_needs_two_supplies():
    points = [p for p in supply_points(1e3, 1e3) if p[1] == 1.62]
    with pytest.raises(MeasurementError):
        supply_shift(points)


# Slips

def slips_of(columns):
    return slip_count(columns["time"], columns["clk"], columns["vdd"],
                      [columns[f"d{k}"] for k in range(1, 5)],
                      [columns[f"dout{k}"] for k in range(3)])


def crossing_before_edge(edge_index, lead, frequency):
    """Initial phase that puts a crossing lead seconds before a clock edge."""
    edge = synthetic.FIRST_EDGE + edge_index * synthetic.CLOCK_PERIOD
    return 5 / 8 - frequency * (edge - lead)


def test_steady_ring_has_no_slip():
    columns, edges, codes = synthetic.converter(7.7e6)
    result = slips_of(columns)
    assert result["slips"] == 0
    # A crossing anywhere in either aperture leaves an interval unjudged, which
    # at 3.1 steps a clock is about a third of them.
    assert result["judged"] > 90
    assert result["mean_code"] == pytest.approx(advance_steps(7.7e6), abs=0.05)


def test_crossing_just_before_the_clock_is_not_a_slip():
    # Let the samplers look 20 ps early, so they see this crossing one clock late
    phase0 = crossing_before_edge(60, 10e-12, 6.07e6)
    columns, edges, codes = synthetic.converter(6.07e6, phase0=phase0, sampler_delay=-20e-12)
    at_edges = np.diff(np.floor(8 * (phase0 + 6.07e6 * edges)))
    assert np.nonzero(codes != at_edges)[0].tolist() == [59, 60]
    result = slips_of(columns)
    assert result["slips"] == 0
    assert result["judged"] < result["intervals"]


def test_late_sampler_inside_the_aperture_is_not_a_slip():
    # A sampler that looks 1 ns after its clock sees each crossing that falls
    # in that nanosecond one clock early, and the aperture leaves those
    # intervals unjudged.
    columns, edges, codes = synthetic.converter(6.07e6, sampler_delay=1e-9)
    at_edges = np.diff(np.floor(8 * (0.03 + 6.07e6 * edges)))
    assert np.count_nonzero(codes != at_edges) > 0
    result = slips_of(columns)
    assert result["slips"] == 0
    assert result["judged"] < result["intervals"]


def test_sampler_later_than_the_aperture_slips():
    # A sampler 5 ns late sees crossings that the aperture leaves judged.
    columns, edges, codes = synthetic.converter(6.07e6, sampler_delay=5e-9)
    assert slips_of(columns)["slips"] > 0


def test_dropped_step_is_one_slip():
    phase0 = crossing_before_edge(60, 10e-12, 6.07e6)
    columns, edges, codes = synthetic.converter(6.07e6, phase0=phase0, dropped=90)
    assert slips_of(columns)["slips"] == 1


def test_wrong_latency_shows_as_slips():
    for latency in (LATENCY_CLOCKS - 1, LATENCY_CLOCKS + 1):
        columns, edges, codes = synthetic.converter(6.3e6, latency=latency)
        assert slips_of(columns)["slips"] > 20


def test_wrapped_increment_is_a_slip():
    columns, edges, codes = synthetic.converter(20.8e6, clocks=40)
    result = slips_of(columns)
    assert result["slips"] == result["intervals"]


# Slips in a window as long as the top bench's

def settled_window(frequency=6.25e6, phase0=0.0, **options):
    """At 2.5 steps a clock from phase 0, every instant sits a quarter step from a crossing."""
    return synthetic.converter(frequency, clocks=synthetic.top_clocks(), phase0=phase0, **options)


def test_bench_window_judges_every_clock():
    columns, edges, codes = settled_window()
    result = slips_of(columns)
    assert result["slips"] == 0
    assert result["intervals"] >= synthetic.top_clocks() - 5
    assert result["judged"] == result["intervals"]


@pytest.mark.parametrize("error", ["dropped", "gained"])
@pytest.mark.parametrize("place", [0.0, 0.5, 1.0])
def test_lost_or_gained_step_in_the_bench_window_is_one_slip(error, place):
    columns, edges, codes = settled_window()
    index = round(place * (slips_of(columns)["intervals"] - 1))
    columns, edges, codes = settled_window(**{error: index})
    assert slips_of(columns)["slips"] == 1


@pytest.mark.parametrize("frequency, phase0", [(20.0e6, 1 / 16), (21.3e6, 0.0)])
def test_wrapped_step_in_the_bench_window_is_a_slip_every_clock(frequency, phase0):
    # Exactly 8 steps a clock reads as code 0, half a step from every crossing
    columns, edges, codes = settled_window(frequency, phase0)
    result = slips_of(columns)
    assert result["slips"] == result["intervals"]


# Reversals

# Windows

def test_windows_by_their_edges():
    time = np.linspace(0, 10e-6, 10001)
    window = np.where((time > 2e-6) & (time < 4e-6) | (time > 7e-6), 1.8, 0.0)
    spans = windows(time, window, np.full(time.size, 1.8))
    assert len(spans) == 2
    assert spans[0] == pytest.approx((2e-6, 4e-6), abs=2e-9)
    assert spans[1] == pytest.approx((7e-6, 10e-6), abs=2e-9)


def test_windows_must_open_inside_the_record():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        windows(time, np.full(time.size, 1.8), np.full(time.size, 1.8))
    with pytest.raises(MeasurementError):
        windows(time, np.zeros(time.size), np.full(time.size, 1.8))


def test_rising_codes_have_no_reversal():
    codes = np.repeat([2, 2, 3, 3, 3, 4], 64)
    count, means = reversals(codes)
    assert count == 0
    assert means.size == 6


def test_each_fall_is_one_reversal():
    codes = np.concatenate([np.full(64, 3), np.full(64, 2), np.full(64, 4), np.full(64, 3),
                            np.full(30, 0)])
    count, means = reversals(codes)
    assert count == 2
    assert means.tolist() == [3, 2, 4, 3]


def test_reversals_need_two_blocks():
    with pytest.raises(MeasurementError):
        reversals(np.full(100, 3))


# Start-up

def startup_waves(event, onset, frequency=8e6, vring=1.15, reverse=False, stop=4e-6):
    """A ring with a 5 % swing before onset and a full one after it."""
    time = np.arange(0, stop, 0.05e-9)
    amplitude = np.where(time < onset, 0.05 * vring, 0.9 * vring)
    phase = frequency * time * (-1 if reverse else 1)
    return {
        "time": time,
        "vring": np.full(time.size, vring),
        "vdd": np.full(time.size, synthetic.VDD),
        "mark": np.where(time < event, 0.0, synthetic.VDD) * (time < 3.5e-6),
        "stages": synthetic.ring_stages(phase, amplitude),
    }


def startup_of(waves):
    return startup_time(waves["time"], waves["mark"], waves["vdd"], waves["vring"],
                        waves["stages"])


def test_startup_from_the_event_to_full_swing():
    # Stage 1 crosses at every multiple of 62.5 ns and swings fully from 2.0625 us
    waves = startup_waves(event=1.0e-6, onset=2.0625e-6)
    assert startup_of(waves) == pytest.approx(1.0625e-6, abs=0.1e-9)


def test_startup_counts_from_the_rising_mark():
    waves = startup_waves(event=0.5e-6, onset=2.0625e-6)
    assert startup_of(waves) == pytest.approx(1.5625e-6, abs=0.1e-9)


def test_startup_after_a_supply_dip_counts_from_the_supply_return():
    # The ring runs before the dip, so only its restart after the mark may count
    waves = startup_waves(event=3.0e-6, onset=3.0625e-6)
    time = waves["time"]
    dipped = (time >= 1.0e-6) & (time < 3.0e-6)
    waves["vdd"] = np.where(dipped, 0.0, synthetic.VDD)
    waves["vring"] = np.where(dipped, 0.2, 1.15)
    amplitude = np.where((time < 1.0e-6) | (time >= 3.0625e-6), 0.9 * 1.15, 0.02)
    waves["stages"] = synthetic.ring_stages(8e6 * time, amplitude)
    assert startup_of(waves) == pytest.approx(0.0625e-6, abs=0.1e-9)


def test_small_swing_is_not_full_oscillation():
    waves = startup_waves(event=1.0e-6, onset=5e-6)
    with pytest.raises(MeasurementError):
        startup_of(waves)


def test_reverse_order_is_not_full_oscillation():
    waves = startup_waves(event=1.0e-6, onset=1.5e-6, reverse=True)
    with pytest.raises(MeasurementError):
        startup_of(waves)


def test_onset_too_near_the_end_of_the_record_fails():
    # 12 crossings at 8 MHz take 187.5 ns, and the record ends 100 ns after onset
    waves = startup_waves(event=1.0e-6, onset=3.9e-6)
    with pytest.raises(MeasurementError):
        startup_of(waves)
    waves = startup_waves(event=1.0e-6, onset=3.7e-6)
    assert startup_of(waves) == pytest.approx(2.75e-6, abs=0.07e-6)


def test_latched_ring_never_starts():
    waves = startup_waves(event=1.0e-6, onset=1.5e-6)
    waves["stages"] = [np.full(waves["time"].size, level) for level in (-0.9, 0.9, -0.9, 0.9)]
    with pytest.raises(MeasurementError):
        startup_of(waves)
