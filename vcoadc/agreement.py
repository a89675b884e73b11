"""Model against the whole converter."""

import numpy as np

from vcoadc.measure import (
    MeasurementError,
    STEPS_PER_CYCLE,
    clock_instants,
    code_increments,
    crossing_times,
    decode_phase,
)

# The samplers decide about 2 ns after the core's clock pin: their delayed
# clkb falls about 1.5 ns after it and the drawn latch turns 0.5 to 1.25 ns
# later. Only the model's starting phase depends on it, by 0.05 step a ns.
SAMPLE_DELAY_S = 2e-9

# q settles 1 to 5 ns after the sampling edge and holds until after the next
# edge, so it is read 1 ns before that edge.
READ_BEFORE_S = 1e-9


def continuous_phase(time, stages):
    """Ring phase in steps as a function of time, from the stage crossings.

    stages holds the four samplers' differential inputs, stage 1 first. Stage
    k + 1 rising through zero is the phase boundary k + 1 and falling through
    zero is k + 5 (modulo 8), as q[k] rises and falls. The boundaries are
    unwrapped in time order, a step back counting as -1, and the phase is
    interpolated linearly between them. Returns (instants, phase).
    """
    events = []
    for k, stage in enumerate(stages):
        for instant in crossing_times(time, stage, 0.0, "rising"):
            events.append((instant, (k + 1) % STEPS_PER_CYCLE))
        for instant in crossing_times(time, stage, 0.0, "falling"):
            events.append((instant, (k + 5) % STEPS_PER_CYCLE))
    if len(events) < 2:
        raise MeasurementError(f"{len(events)} stage crossings, too few for a phase")
    events.sort()
    instants = np.array([event[0] for event in events])
    labels = np.array([event[1] for event in events])
    step = np.mod(np.diff(labels), STEPS_PER_CYCLE)
    step = np.where(step > STEPS_PER_CYCLE // 2, step - STEPS_PER_CYCLE, step)
    return instants, labels[0] + np.concatenate(([0], np.cumsum(step)))


def phase_at(instants, phase, when):
    """Continuous phase at the times when, which must lie inside the crossings."""
    when = np.asarray(when, dtype=float)
    if np.any(when < instants[0]) or np.any(when > instants[-1]):
        raise MeasurementError("a sampling instant lies outside the stage crossings")
    return np.interp(when, instants, phase)


def sampled_q(time, bits, vdd, edges):
    """q[n, k] read just before edge n + 1, for every edge but the last."""
    reading = np.asarray(edges[1:]) - READ_BEFORE_S
    half = np.interp(reading, time, vdd) / 2
    return np.column_stack([(np.interp(reading, time, bit) > half).astype(int) for bit in bits])


def window_sum(codes, first, clocks):
    """Sum of the codes of the clocks first + 1 to first + clocks."""
    if first < 0 or first + clocks >= len(codes):
        raise MeasurementError(f"the window of {clocks} clocks from {first} leaves the record")
    return int(np.sum(codes[first + 1:first + clocks + 1]))


def transistor_windows(time, clock, vdd, bits, stages, opens, clocks):
    """Code sum, starting phase and mean advance of the converter over each settled window.

    opens holds the time at which each window opens. A window starts at the
    first clock edge after it and holds the codes of the next clocks. The
    mean advance is the continuous phase's, in steps a clock, which no wrap
    of the codes can hide. Returns a list of (sum, phase at the first
    sampling instant, mean advance).
    """
    edges = clock_instants(time, clock, vdd)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} clock edges, too few")
    codes = code_increments(decode_phase(sampled_q(time, bits, vdd, edges)))
    instants, phase = continuous_phase(time, stages)
    results = []
    for start in opens:
        first = int(np.searchsorted(edges, start))
        total = window_sum(codes, first, clocks)
        ends = phase_at(instants, phase, edges[[first, first + clocks]] + SAMPLE_DELAY_S)
        results.append((total, float(ends[0]), float(ends[1] - ends[0]) / clocks))
    return results


def agreement_pct(model_means, transistor_means, span):
    """Largest difference of mean codes as a share of the span, in steps a clock.

    The span is the transistors' advance at the highest input less that at
    the lowest, from their continuous phase, so that it stays defined when
    the codes wrap.
    """
    model_means = np.asarray(model_means, dtype=float)
    transistor_means = np.asarray(transistor_means, dtype=float)
    if model_means.size != transistor_means.size or model_means.size < 1:
        raise MeasurementError("agreement needs the same inputs on both sides")
    if not span > 0:
        raise MeasurementError("the transistors' advance does not rise over the inputs")
    return float(np.max(np.abs(model_means - transistor_means)) / span * 100)
