"""Model against the whole converter."""

from dataclasses import dataclass

import numpy as np

from vcoadc import model
from vcoadc.measure import (
    APERTURE_S,
    MeasurementError,
    STEPS_PER_CYCLE,
    clock_instants,
    code_increments,
    crossing_times,
    decode_phase,
    settled_over_aperture,
)
from vcoadc.ring import cycles_between, phase_at, phase_events

# The samplers' instant is fitted after the core's clk pin, because the
# extracted core names the samplers' own clock only where its layout matches
# the schematic, and a planted layout fault must still give figures. Their
# clkb falls 3.3 to 7.5 ns after the pin over the five corners and the latch
# decides 0.5 to 1.25 ns later (model bench's converter runs, extracted).
# The delays tried cover that span with room on both sides, and no more,
# because a delay a whole step away can fit a record that holds a slip.
DELAY_GRID_S = np.arange(2e-9, 11e-9, 0.05e-9)

# On the drawn core q settles at most about 9 ns after the sampling edge
# (ss_70C_1v62) and holds until after the next edge, so it is read 1 ns
# before that edge.
READ_BEFORE_S = 1e-9

# A window sum is the phase at its end less that at its start, each read
# through the samplers, so it stands within one step of the true advance.
# Two sums over the same window then differ by at most their advances'
# difference over the window plus two steps.
SUM_END_STEPS = 2


@dataclass
class Window:
    """The transistors over one settled window of clocks.

    first: index of the window's first sampling edge. total: code sum of the
    window's clocks. index0: phase index that q reads at the first sampling
    instant. phase0: continuous phase at that instant.
    advance: mean advance (steps a clock) from whole ring cycles inside the
    window. resolution: bound (steps a clock) of advance's error from the
    timing of its two end crossings.
    """

    first: int
    total: int
    index0: int
    phase0: float
    advance: float
    resolution: float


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


def sampling_delay(edges, q, instants, phase, grid=DELAY_GRID_S):
    """Delay after the clk pin at which the most decisions agree with the ring's phase.

    q[n] is the decision taken at edges[n]. At a delay d a clock agrees when
    the phase index that q decodes to is the whole step of the ring's phase
    at edges[n] + d. A wrong decision disagrees at every delay, so a few of
    them cannot move the fit. The delay is the middle of the longest run of
    delays that share the most agreeing clocks. Returns it and the share of
    clocks that agree there.
    """
    edges = np.asarray(edges, dtype=float)[:len(q)]
    usable = (edges + grid[0] >= instants[0]) & (edges + grid[-1] <= instants[-1])
    if np.count_nonzero(usable) < 10:
        raise MeasurementError("fewer than 10 clocks lie inside the stage crossings")
    steps = np.floor(np.interp(edges[usable][:, None] + grid[None, :], instants, phase))
    agree = np.count_nonzero(np.mod(steps, STEPS_PER_CYCLE) == decode_phase(q)[usable][:, None],
                             axis=0)
    best = np.flatnonzero(agree == agree.max())
    runs = np.split(best, np.flatnonzero(np.diff(best) > 1) + 1)
    longest = max(runs, key=len)
    return float(grid[longest].mean()), float(agree.max() / np.count_nonzero(usable))


def transistor_windows(time, clock, vdd, bits, stages, opens, clocks):
    """The transistors' code sum, starting phase and advance over each settled window.

    opens holds the time at which each window opens. A window starts at the
    first clock edge after it and holds the codes of the next clocks. Its
    advance counts the stage crossings over whole ring cycles between its
    first and last sampling instants, which no wrap of the codes can hide.
    The sampling instants lie a delay after the clock edges, fitted on the
    first window, whose input has settled at its level before any later
    window. Returns the windows, the delay and the share of the first
    window's clocks that agree at it.
    """
    edges, q, codes = q_codes(time, clock, vdd, bits)
    instants, phase, errors = phase_events(time, stages)

    # Fit the sampling instant on the first window's clocks
    first = int(np.searchsorted(edges, opens[0]))
    span = slice(first, first + clocks)
    delay, agreeing = sampling_delay(edges[span], q[span], instants, phase)

    windows = []
    for start in opens:
        first = int(np.searchsorted(edges, start))
        total = window_sum(codes, first, clocks)
        begin, end = edges[[first, first + clocks]] + delay
        low, high, cycles = cycles_between(instants, phase, begin, end)
        duration = instants[high] - instants[low]
        period = (edges[first + clocks] - edges[first]) / clocks
        advance = STEPS_PER_CYCLE * cycles / duration * period
        resolution = advance * (errors[low] + errors[high]) / duration
        windows.append(Window(first, total, int(decode_phase(q[first])),
                              float(phase_at(instants, phase, begin)), advance, resolution))
    return windows, delay, agreeing


def model_window(parameters, level, phase0, clocks):
    """The model at a DC level over a window, started from the transistors' phase.

    Returns its mean advance (steps a clock) from its own phase, its code sum
    and its record.
    """
    record = model.simulate(parameters, np.full(clocks + 1, level), phase0=phase0)
    advance = (record.phase[clocks] - record.phase[0]) / clocks
    return float(advance), int(record.codes[1:clocks + 1].sum()), record


def index_difference(first, second):
    """Distance (steps) between two phase indices around the cycle."""
    step = abs(int(first) - int(second)) % STEPS_PER_CYCLE
    return min(step, STEPS_PER_CYCLE - step)


def code_sum_bound(model_advance, transistor_advance, clocks):
    """Largest difference (steps) that two window sums of these advances may show."""
    return clocks * abs(model_advance - transistor_advance) + SUM_END_STEPS


def window_slips(time, codes, edges, stages, first, clocks):
    """Slips and judged clocks of the window's codes against the ring's crossings.

    codes[n] is the code of the interval from edge n - 1 to edge n. As the
    converter's slip count does, the true increment of an interval is the
    number of stage crossings in it, an interval is judged only where every
    stage is settled over the aperture after both its edges, and an
    increment of a whole cycle or more is a slip wherever it happens.
    """
    spans = np.asarray(edges[first:first + clocks + 1])
    if first < 0 or first + clocks >= len(codes) or spans.size != clocks + 1:
        raise MeasurementError(f"the window of {clocks} clocks from {first} leaves the record")
    increment = np.zeros(clocks, dtype=int)
    settled = np.ones(clocks + 1, dtype=bool)
    for stage in stages:
        crossings = crossing_times(time, stage, 0.0, "both")
        increment += np.diff(np.searchsorted(crossings, spans, side="right"))
        settled &= settled_over_aperture(time, stage, spans)
    judged = settled[:-1] & settled[1:]
    window = np.asarray(codes[first + 1:first + clocks + 1])
    slips = (judged & (window != increment)) | (increment >= STEPS_PER_CYCLE)
    return int(np.count_nonzero(slips)), int(np.count_nonzero(judged))


def converter_slips(time, clock, vdd, bits, stages, opens, clocks, delay):
    """Slips and judged clocks over each settled window, from the converter's own q.

    The aperture is centred on the sampling instants, delay after the edges.
    """
    edges, _, codes = q_codes(time, clock, vdd, bits)
    instants = edges + delay - APERTURE_S / 2
    return [window_slips(time, codes, instants, stages, int(np.searchsorted(edges, start)), clocks)
            for start in opens]


def q_codes(time, clock, vdd, bits):
    """Clock edges, the q sampled at each and the code of each interval."""
    edges = clock_instants(time, clock, vdd)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} clock edges, too few")
    q = sampled_q(time, bits, vdd, edges)
    return edges, q, code_increments(decode_phase(q))


def agreement_pct(model_means, transistor_means, span):
    """Largest difference of mean advances as a share of the span, in steps a clock.

    The span is the transistors' advance at the highest input less that at
    the lowest, from whole ring cycles, so that it stays defined when the
    codes wrap.
    """
    model_means = np.asarray(model_means, dtype=float)
    transistor_means = np.asarray(transistor_means, dtype=float)
    if model_means.size != transistor_means.size or model_means.size < 1:
        raise MeasurementError("agreement needs the same inputs on both sides")
    if not np.all(np.isfinite(model_means)) or not np.all(np.isfinite(transistor_means)):
        raise MeasurementError("agreement needs finite advances on both sides")
    if not span > 0:
        raise MeasurementError("the transistors' advance does not rise over the inputs")
    return float(np.max(np.abs(model_means - transistor_means)) / span * 100)
