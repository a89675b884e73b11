"""Tests of the word path reference."""

import itertools
import math
from fractions import Fraction

import numpy as np
import pytest

from vcoadc.measure import CLOCK_HZ, MeasurementError
from vcoadc.word import (
    COEFFICIENT_MAX,
    COEFFICIENT_MIN,
    D_REF,
    IDENTITY,
    KERNEL,
    correct,
    decimate,
    horner,
    mean_value,
    reference,
)

RELEASE = 4
SET_B = (30000 * 64 + 17, 150000 * 64 + 5, -20000 * 64 - 33, 9000 * 64 + 7)


def record(edges, codes=3, release=RELEASE):
    """Stimulus of a record whose reset releases at edge release - 1.

    Working edge k (counted from 1) is at index release + k - 1.
    """
    index = np.arange(edges)
    return {
        "codes": np.broadcast_to(np.asarray(codes, dtype=np.int64), (edges,)).copy(),
        "fire": np.zeros(edges, dtype=np.int64),
        "load": np.zeros(edges, dtype=np.int64),
        "coefficients": np.tile(np.asarray(IDENTITY, dtype=np.int64), (edges, 1)),
        "running": (index >= release).astype(np.int64),
        "reset_after": (index >= release - 1).astype(np.int64),
    }


def run(stimulus):
    return reference(**stimulus)


def working_edge(k, release=RELEASE):
    return release + k - 1


def boundaries(edges, release=RELEASE):
    """Indices of the word boundaries, every 32nd working edge."""
    return np.arange(working_edge(32, release), edges, 32)


def load_at(stimulus, edge, coefficients):
    stimulus["load"][edge] = 1
    stimulus["coefficients"][edge] = coefficients


def ring_codes(edges, advance, seed=1):
    """Codes of a ring whose phase advances by advance (steps) a clock, with a little jitter."""
    jitter = 0.05 * np.random.default_rng(seed).standard_normal(edges)
    phase = np.cumsum(np.broadcast_to(advance, (edges,)) + jitter)
    return np.diff(np.floor(phase), prepend=0).astype(np.int64)


def rational_steps(value, coefficients):
    """p1, p2, p3 and r in exact rational arithmetic, floor for each shift."""
    c0, c1, c2, c3 = coefficients
    x = value - D_REF
    p1 = math.floor(Fraction(c3 * x, 2**17)) + c2
    p2 = math.floor(Fraction(p1 * x, 2**17)) + c1
    p3 = math.floor(Fraction(p2 * x, 2**17)) + c0
    return p1, p2, p3, math.floor(Fraction(p3 + 32, 64))


# Kernel and decimator

def test_kernel_is_three_boxes_of_32():
    assert KERNEL.size == 94
    assert KERNEL.sum() == 32768
    rising = [(k + 1) * (k + 2) // 2 for k in range(32)]
    assert KERNEL[:32].tolist() == rising
    assert KERNEL.tolist() == KERNEL[::-1].tolist()


def test_decimator_step_response():
    codes = np.full(200, 7)
    d = decimate(codes, [0, 31, 93, 150])
    # The first 32 taps sum to C(34, 3) = 5984
    assert d.tolist() == [7, 7 * 5984, 229376, 229376]


def test_sine_gain_at_100_khz():
    # A first-order shaped ring carries the advance exactly, plus noise that
    # is high-passed and then removed by the kernel.
    frequency, decimation, skip, words = 100e3, 32, 3, 2000
    edges = decimation * (skip + words)
    n = np.arange(edges)
    amplitude = 3.0
    advance = 3.5 + amplitude * np.sin(2 * np.pi * frequency * n / CLOCK_HZ)
    codes = np.diff(np.floor(np.cumsum(advance)), prepend=0).astype(np.int64)
    assert codes.min() >= 0 and codes.max() <= 7

    ends = decimation * np.arange(skip, skip + words) + decimation - 1
    d = decimate(codes, ends).astype(float)
    tone = np.exp(-2j * np.pi * frequency * ends / CLOCK_HZ)
    measured = 2 * abs(np.sum((d - d.mean()) * tone)) / words / (amplitude * 32768)

    ratio = np.pi * frequency / CLOCK_HZ
    expected = abs(np.sin(ratio * decimation) / (decimation * np.sin(ratio))) ** 3
    error_db = 20 * np.log10(measured / expected)
    print(f"sinc3 gain at 100 kHz: {20 * np.log10(measured):.4f} dB, "
          f"formula {20 * np.log10(expected):.4f} dB")
    assert abs(error_db) < 0.05


def test_mean_sums_1024_codes():
    codes = np.zeros(3000, dtype=np.int64)
    codes[1000] = 5
    codes[2047] = 2
    m = mean_value(codes, [999, 1000, 2023, 2024, 2047])
    assert m.tolist() == [0, 160, 160, 0, 64]


def test_codes_of_seven_reach_full_scale_without_wrapping():
    edges = 4200
    codes = np.full(edges, 7)
    assert decimate(codes, [93, 1000, 4199]).tolist() == [229376] * 3
    assert mean_value(codes, [1023, 2047, 4199]).tolist() == [229376] * 3
    assert correct(229376, IDENTITY) == (57344, 0, 0)

    out = run(record(edges, codes=7))
    words = out["word"][out["word_valid"] == 1]
    means = out["mean"][out["mean_valid"] == 1]
    print(f"codes of 7: {words.size} words and {means.size} means")
    assert words.size > 100 and set(words.tolist()) == {57344}
    assert means.size >= 2 and set(means.tolist()) == {57344}
    assert not np.any(out["over_range"]) and not np.any(out["mean_over_range"])


# Corrector

def test_identity_rounds_a_quarter_half_up():
    values = [0, 1, 2, 3, 6, 10, 98305, 98306, 131073, 229375, 229376]
    expected = [0, 0, 1, 1, 2, 3, 24576, 24577, 32768, 57344, 57344]
    words = [correct(value, IDENTITY)[0] for value in values]
    assert words == expected
    assert correct(np.array(values), IDENTITY)[0].tolist() == expected


@pytest.mark.parametrize("signs", list(itertools.product((-1, 1), repeat=3)))
def test_coefficient_signs_against_rationals(signs):
    c0, c1, c2, c3 = SET_B
    coefficients = (c0, signs[0] * abs(c1), signs[1] * abs(c2), signs[2] * abs(c3))
    values = np.array([0, 12345, 65537, 98303, 98304, 98305, 140001, 229376])
    words, over, under = correct(values, coefficients)
    steps = np.stack(horner(values, coefficients), axis=1).tolist()
    for value, p, word, high, low in zip(values.tolist(), steps, words, over, under):
        *rational, r = rational_steps(value, coefficients)
        assert p == rational
        assert (word, high, low) == (min(max(r, 0), 65535), int(r > 65535), int(r < 0))

        # Within a little over half an LSB of the real cubic in u
        u = (value - D_REF) / 2**17
        exact = sum(c * u**k for k, c in enumerate(coefficients)) / 64
        if 0 <= exact <= 65535:
            assert abs(word - exact) < 0.6


def test_corrector_saturates_with_flags():
    low = (-100 * 64, 32768 * 64, 0, 0)
    high = (40000 * 64, 32768 * 64, 0, 0)
    assert correct(D_REF, low) == (0, 0, 1)
    assert correct(D_REF + 400, low) == (0, 0, 0)
    assert correct(D_REF + 404, low) == (1, 0, 0)
    assert correct(229376, high) == (65535, 1, 0)
    edge = (65535 * 64, 0, 0, 0)
    assert correct(5, edge) == (65535, 0, 0)
    assert correct(5, (65535 * 64 + 32, 0, 0, 0)) == (65535, 1, 0)


def test_products_stay_inside_thirty_bits():
    extremes = (COEFFICIENT_MIN, COEFFICIENT_MAX)
    values = np.array([0, 229376])
    worst = 0
    for coefficients in itertools.product(extremes, repeat=4):
        for p in horner(values, coefficients):
            worst = max(worst, int(np.max(np.abs(p))))
    print(f"largest |p| at extreme coefficients: 2^{np.log2(worst):.3f}")
    assert worst < 2**30


# Sequence and timing

def test_first_valid_word_after_release_is_at_working_edge_96():
    edges = working_edge(400)
    out = run(record(edges))
    first = int(np.nonzero(out["word_valid"])[0][0])
    print(f"first valid word from the boundary at working edge {first - 3 - RELEASE + 1}")
    assert first == working_edge(96) + 3
    assert out["under_range"][working_edge(64) + 3] == 1


@pytest.mark.parametrize("quiet, valid", [(1024, 0), (1025, 1)])
def test_mean_needs_1025_quiet_edges(quiet, valid):
    edges = working_edge(3100)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    mean_end = working_edge(3072)
    stimulus["fire"][mean_end - quiet - 1] = 1
    out = run(stimulus)
    assert out["mean_valid"][mean_end + 6] == valid
    assert out["word_valid"][mean_end + 3] == 1
    assert (out["mean"][mean_end + 6] > 0) == bool(valid)


def test_first_valid_mean_after_release_is_at_working_edge_2048():
    edges = working_edge(3200)
    out = run(record(edges))
    valid = np.nonzero(out["mean_valid"])[0]
    assert valid[0] == working_edge(2048) + 6
    assert valid[1] == working_edge(3072) + 6

    # The mean of the first mean boundary is blanked
    before = out["mean"][:working_edge(2048) + 6]
    assert not np.any(before) and np.all(out["mean_under_range"][:working_edge(2048) + 6])


def test_outputs_move_at_b_plus_3_and_b_plus_6_and_strobe_one_clock():
    edges = working_edge(5000)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    out = run(stimulus)
    ends = boundaries(edges)
    valid_words = np.nonzero(out["word_valid"])[0]
    valid_means = np.nonzero(out["mean_valid"])[0]
    assert valid_words.tolist() == [b + 3 for b in ends if b + 3 < edges and b >= valid_words[0] - 3]
    assert valid_means.tolist() == [b + 6 for b in ends[31::32] if b >= working_edge(2048)]

    # Each word holds from b + 3 to b + 34
    for b in ends[5:-2]:
        held = out["word"][b + 3:b + 35]
        assert np.all(held == held[0])
    expected = (decimate(stimulus["codes"], ends[4:-1]) + 2) // 4
    assert out["word"][ends[4:-1] + 3].tolist() == expected.tolist()
    assert out["word"][ends[4:-1] + 2].tolist() == out["word"][ends[3:-2] + 3].tolist()


def test_a_stall_blanks_every_word_and_mean():
    edges = working_edge(4500)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    for start in range(working_edge(50), edges, 20):
        stimulus["fire"][start:start + 4] = 1
    out = run(stimulus)
    after = slice(working_edge(50), None)
    assert not np.any(out["word_valid"][after]) and not np.any(out["mean_valid"])
    assert not np.any(out["word"][after]) and np.all(out["under_range"][after])
    assert not np.any(out["mean"]) and np.all(out["mean_under_range"])


@pytest.mark.parametrize("place", [-1, 0, 1, 20])
def test_three_words_are_blanked_after_the_last_fire(place):
    edges = working_edge(2000)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    ends = boundaries(edges)
    last = ends[20] + place
    stimulus["fire"][last - 3:last + 1] = 1
    out = run(stimulus)

    following = [b for b in ends if b > last][:4]
    for b in following[:3]:
        assert (out["word_valid"][b + 3], out["word"][b + 3], out["under_range"][b + 3]) == (0, 0, 1)
    assert out["word_valid"][following[3] + 3] == 1
    assert out["word"][following[3] + 3] > 0


def test_a_load_between_boundaries_never_splits_a_word():
    edges = working_edge(1200)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    ends = boundaries(edges)
    codes = stimulus["codes"]

    # Load at b + 1, inside the Horner steps of the word of b
    b = ends[10]
    load_at(stimulus, b + 1, SET_B)
    out = run(stimulus)
    assert out["word"][b + 3] == correct(int(decimate(codes, [b])[0]), IDENTITY)[0]
    assert out["word"][b + 35] == correct(int(decimate(codes, [b + 32])[0]), SET_B)[0]
    assert correct(int(decimate(codes, [b + 32])[0]), IDENTITY)[0] != out["word"][b + 35]


@pytest.mark.parametrize("offset, first_with_b", [(-1, 0), (0, 1), (-31, 0)])
def test_a_set_applies_from_the_first_boundary_after_its_load(offset, first_with_b):
    edges = working_edge(1200)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    ends = boundaries(edges)
    codes = stimulus["codes"]
    load_at(stimulus, ends[10] + offset, SET_B)
    out = run(stimulus)
    for index in range(8, 14):
        b = ends[index]
        chosen = SET_B if index >= 10 + first_with_b else IDENTITY
        assert out["word"][b + 3] == correct(int(decimate(codes, [b])[0]), chosen)[0]


def test_a_set_loaded_at_a_boundary_waits_behind_a_pending_one():
    edges = working_edge(1200)
    stimulus = record(edges, codes=ring_codes(edges, 2.6))
    ends = boundaries(edges)
    codes = stimulus["codes"]
    set_c = (20000 * 64, 100000 * 64, 0, 0)
    load_at(stimulus, ends[10] - 5, SET_B)
    load_at(stimulus, ends[10], set_c)
    out = run(stimulus)
    for index, chosen in ((9, IDENTITY), (10, SET_B), (11, set_c), (12, set_c)):
        b = ends[index]
        assert out["word"][b + 3] == correct(int(decimate(codes, [b])[0]), chosen)[0]


def test_mean_uses_the_set_of_its_own_boundary():
    edges = working_edge(4200)
    stimulus = record(edges, codes=ring_codes(edges, 3.1))
    ends = boundaries(edges)
    codes = stimulus["codes"]
    mean_end = ends[63]
    load_at(stimulus, mean_end + 2, SET_B)
    out = run(stimulus)
    m = int(mean_value(codes, [mean_end])[0])
    assert out["mean_valid"][mean_end + 6] == 1
    assert out["mean"][mean_end + 6] == correct(m, IDENTITY)[0]
    later = ends[95]
    assert out["mean"][later + 6] == correct(int(mean_value(codes, [later])[0]), SET_B)[0]


def test_reset_in_mid_record_restarts_the_path():
    edges = working_edge(3000)
    stimulus = record(edges, codes=ring_codes(edges, 2.9))
    ends = boundaries(edges)
    load_at(stimulus, working_edge(40), SET_B)

    # Assert reset between b + 1 and b + 2 of a boundary and release 6 edges later
    b = ends[20]
    stimulus["reset_after"][b + 1:b + 7] = 0
    stimulus["running"][b + 2:b + 8] = 0
    release = b + 8
    out = run(stimulus)

    for name, value in (("word", 0), ("word_valid", 0), ("over_range", 0), ("under_range", 1),
                        ("mean", 0), ("mean_valid", 0), ("mean_under_range", 1)):
        assert np.all(out[name][b + 1:release] == value), name
    assert out["word"][b] > 0 and out["word_valid"][b + 3] == 0

    # Count boundaries from the release, with the codes before it taken as 0
    codes = stimulus["codes"].copy()
    codes[:release] = 0
    ends_after = boundaries(edges, release=release)
    assert not np.any(out["word_valid"][release:ends_after[1] + 4])
    expected = (decimate(codes, ends_after[3:-1]) + 2) // 4
    assert out["word"][ends_after[3:-1] + 3].tolist() == expected.tolist()
    assert np.all(out["word_valid"][ends_after[3:-1] + 3] == 1)


def test_a_reset_pulse_between_edges_clears_the_registers():
    edges = working_edge(1000)
    stimulus = record(edges, codes=ring_codes(edges, 2.9))
    ends = boundaries(edges)
    pulse = ends[10] + 10
    stimulus["reset_after"][pulse] = 0
    out = run(stimulus)
    assert out["word"][pulse - 1] > 0 and out["word"][pulse] == 0
    assert out["under_range"][pulse] == 1
    ends_after = boundaries(edges, release=pulse + 1)
    assert not np.any(out["word_valid"][pulse:ends_after[1] + 4])
    assert out["word_valid"][ends_after[3] + 3] == 1


def test_reset_falling_after_a_read_clears_the_next_edge():
    edges = working_edge(1000)
    stimulus = record(edges, codes=ring_codes(edges, 2.9))
    ends = boundaries(edges)
    stop = ends[10] + 3
    stimulus["running"][stop:stop + 5] = 0
    stimulus["reset_after"][stop:stop + 4] = 0
    out = run(stimulus)
    assert out["word_valid"][stop - 1] == 0 and out["word"][stop - 1] > 0
    assert out["word"][stop] == 0 and out["under_range"][stop] == 1
    ends_after = boundaries(edges, release=stop + 5)
    assert not np.any(out["word_valid"][stop:ends_after[1] + 4])
    assert out["word_valid"][ends_after[3] + 3] == 1


def test_reference_agrees_with_the_equations_over_a_long_record():
    edges = 200_000
    stimulus = record(edges, codes=ring_codes(edges, 2.2 + 0.8 * np.sin(np.arange(edges) / 3000)))
    load_at(stimulus, working_edge(10), SET_B)
    out = run(stimulus)
    codes = stimulus["codes"]
    ends = boundaries(edges)
    ends = ends[ends + 6 < edges]

    word_ends = ends[ends >= working_edge(128)]
    words, over, under = correct(decimate(codes, word_ends), SET_B)
    assert out["word"][word_ends + 3].tolist() == words.tolist()
    assert out["over_range"][word_ends + 3].tolist() == over.tolist()
    assert out["under_range"][word_ends + 3].tolist() == under.tolist()

    mean_ends = ends[31::32][1:]
    means, over, under = correct(mean_value(codes, mean_ends), SET_B)
    assert out["mean"][mean_ends + 6].tolist() == means.tolist()
    assert out["mean_over_range"][mean_ends + 6].tolist() == over.tolist()
    print(f"{word_ends.size} words and {mean_ends.size} means agree")


# Inputs

def test_bad_inputs_raise():
    edges = 100
    good = record(edges)
    cases = {
        "codes of 8": {"codes": np.full(edges, 8)},
        "negative code": {"codes": np.r_[np.zeros(edges - 1, dtype=int), -1]},
        "float codes": {"codes": np.full(edges, 3.0)},
        "short fire": {"fire": np.zeros(edges - 1, dtype=int)},
        "fire of 2": {"fire": np.full(edges, 2)},
        "three coefficients": {"coefficients": np.zeros((edges, 3), dtype=int)},
        "c2 too large": {"coefficients": np.tile([0, 0, COEFFICIENT_MAX + 1, 0], (edges, 1))},
        "c3 too small": {"coefficients": np.tile([0, 0, 0, COEFFICIENT_MIN - 1], (edges, 1))},
        "codes in two rows": {"codes": np.zeros((2, edges), dtype=int)},
    }
    for name, change in cases.items():
        with pytest.raises(MeasurementError):
            reference(**{**good, **change})
        print(f"rejected {name}")
    with pytest.raises(MeasurementError):
        decimate(np.zeros(10, dtype=int), [10])
    with pytest.raises(MeasurementError):
        correct(229377, IDENTITY)
    with pytest.raises(MeasurementError):
        correct(1000, (0, 0, 0, COEFFICIENT_MAX + 1))
    with pytest.raises(MeasurementError):
        correct(1000, (0, 0, 0))
