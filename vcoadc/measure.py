"""Converter measurements."""

import numpy as np

CLOCK_HZ = 20e6
STEPS_PER_CYCLE = 8
SPAN_LOW = 1.00
SPAN_HIGH = 1.30
SPAN_MID = (SPAN_LOW + SPAN_HIGH) / 2
AMPLITUDE = (SPAN_HIGH - SPAN_LOW) / 4

# Clocks from the sampling edge that closes an interval to the edge that
# puts its code on dout: q is captured on the next edge and dout is
# registered on the one after.
LATENCY_CLOCKS = 2

SETTLED_STAGE_V = 0.05
BLOCK_CLOCKS = 64

# The drawn sampler decides 0.5 to 1.25 ns after its clock edge (0.14 to
# 0.28 ns on the schematic), so a sampling instant is known only to lie in
# this span after the edge.
APERTURE_S = 1.5e-9


# Phase index of each q[3:0], written stage 1 first as in the RTL's decoder
# Each invalid code takes the phase midway between its two valid neighbours.
PHASE_OF_CODE = {
    "0000": 0, "1000": 1, "1100": 2, "1110": 3, "1111": 4, "0111": 5, "0011": 6, "0001": 7,
    "1001": 0, "0100": 1, "1010": 2, "1101": 3, "0110": 4, "1011": 5, "0101": 6, "0010": 7,
}
_PHASE_TABLE = np.zeros(16, dtype=int)
for _written, _phase in PHASE_OF_CODE.items():
    _PHASE_TABLE[sum(int(bit) << k for k, bit in enumerate(_written))] = _phase


class MeasurementError(ValueError):
    """Waveforms that do not hold what a measurement needs."""


def crossing_times(time, signal, level=0.0, edge="both"):
    """Times where signal crosses level, by linear interpolation.

    level may be a number or an array the size of signal. edge is "rising",
    "falling" or "both". A sample exactly on the level counts as below it.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    above = offset > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rising":
        index = index[above[index + 1]]
    elif edge == "falling":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    start, stop = offset[index], offset[index + 1]
    return time[index] - start / (stop - start) * (time[index + 1] - time[index])


def ring_frequency(time, differential):
    """Ring frequency in Hz from the rising zero crossings of one stage."""
    rising = crossing_times(time, differential, 0.0, "rising")
    if rising.size < 3:
        raise MeasurementError(f"{rising.size} rising crossings, at least 3 needed")
    return (rising.size - 1) / (rising[-1] - rising[0])


def advance_steps(frequency, clock=CLOCK_HZ):
    """Phase advance per clock in eighths of a ring cycle."""
    return STEPS_PER_CYCLE * np.asarray(frequency, dtype=float) / clock


def tuning_fit(vin, frequency):
    """Cubic fit of frequency against x = vin - mid-span, lowest order first."""
    vin = np.asarray(vin, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vin.size < 4 or np.unique(np.round(vin, 6)).size < 4:
        raise MeasurementError("a cubic fit needs at least 4 distinct inputs")
    return np.polynomial.polynomial.polyfit(vin - SPAN_MID, frequency, 3)


def harmonic_distortion_dbc(coefficients, amplitude=AMPLITUDE):
    """Combined HD2 and HD3 of a sine of the given amplitude through the cubic.

    f(x) = c0 + c1 x + c2 x^2 + c3 x^3 with x = A sin(wt) gives a fundamental of
    c1 A + 3/4 c3 A^3, a second harmonic of c2 A^2 / 2 and a third of c3 A^3 / 4.
    """
    c0, c1, c2, c3 = coefficients
    fundamental = c1 * amplitude + 0.75 * c3 * amplitude**3
    second = c2 * amplitude**2 / 2
    third = c3 * amplitude**3 / 4
    if fundamental == 0:
        raise MeasurementError("the tuning curve has no slope")
    return 20 * np.log10(np.hypot(second, third) / abs(fundamental))


def supply_shift(points, decimals=3):
    """Worst frequency and VRING shift between the two supplies.

    points holds (vin, vdd, frequency, vring) for every run. The runs fall into
    a low and a high supply. At each input present at both supplies, the shift
    is |f(high) - f(low)| as a percentage of the tuning span f(highest input) -
    f(lowest input), averaged over the two supplies. Inputs are paired after
    rounding to the given decimals. Returns the worst shift in percent and the
    worst VRING shift in mV.
    """
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasurementError("supply points must be (vin, vdd, frequency, vring)")
    inputs, shifts = supply_shifts(table[:, :3], decimals)

    # Pair VRING as supply_shifts pairs the frequencies
    vring = {(round(vdd, 2), round(vin, decimals)): level for vin, vdd, _, level in table}
    low, high = np.unique(np.round(table[:, 1], 2))
    vring_mv = max(abs(vring[(high, v)] - vring[(low, v)]) * 1e3 for v in inputs)
    return float(np.max(np.abs(shifts))), vring_mv


def supply_shifts(points, decimals=3):
    """Frequency shift between the two supplies at each input present at both.

    points holds (vin, vdd, frequency) for every run. The runs fall into a low
    and a high supply, and inputs are paired after rounding to the given
    decimals. The span is f(highest input) - f(lowest input), averaged over
    the two supplies. Returns the paired inputs, in rising order, and the
    signed shift f(high) - f(low) at each as a percentage of the span.
    """
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise MeasurementError("supply points must be (vin, vdd, frequency)")
    supplies = np.unique(np.round(table[:, 1], 2))
    if supplies.size != 2:
        raise MeasurementError(f"expected two supplies, found {supplies.size}")

    # Index each run by supply and input
    runs = {}
    for vin, vdd, frequency in table:
        runs[(round(vdd, 2), round(vin, decimals))] = frequency
    low, high = supplies
    inputs = sorted(v for s, v in runs if s == low and (high, v) in runs)
    if len(inputs) < 2:
        raise MeasurementError("fewer than two inputs present at both supplies")

    # Take the span from the outermost inputs at both supplies
    span = np.mean([runs[(s, inputs[-1])] - runs[(s, inputs[0])] for s in (low, high)])
    if span <= 0:
        raise MeasurementError("the ring frequency does not rise with the input")

    shifts = np.array([(runs[(high, v)] - runs[(low, v)]) / span * 100 for v in inputs])
    return np.array(inputs), shifts


def clock_instants(time, clock, vdd):
    """Rising crossings of the clock at half the supply."""
    return crossing_times(time, clock, np.asarray(vdd, dtype=float) / 2, "rising")


def read_codes(time, bits, vdd, instants):
    """Read the 3-bit code at each instant, each bit sliced at half the supply."""
    half = np.interp(instants, time, vdd) / 2
    code = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.interp(instants, time, bit) > half).astype(int) << weight
    return code


def interval_codes(time, bits, vdd, instants):
    """Code of each clock interval between sampling instants n and n + 1.

    The code of that interval sits on dout from edge n + 1 + LATENCY_CLOCKS to
    the next edge, so it is read midway between them. Returns the codes of the
    intervals that have one, starting with the interval from instant 0.
    """
    first = 1 + LATENCY_CLOCKS
    reading = (instants[first:-1] + instants[first + 1:]) / 2
    return read_codes(time, bits, vdd, reading)


def slip_count(time, clock, vdd, stages, bits):
    """Clock intervals whose code departs from the ring's true phase increment.

    The sampling instant t_n lies somewhere from the sampler's clock edge to
    APERTURE_S after it. The true increment of the interval between t_n and
    t_n+1 is the number of zero crossings of all four stage outputs in that
    interval, each crossing being one eighth of a cycle. An interval is judged
    only where every stage stays at least 50 mV from its crossing over both
    spans, because a crossing at a sampling instant may fall on either side of
    it. An increment of 8 or more wraps the code and is a slip wherever it
    happens. Returns a dict of slips, judged intervals, intervals, mean code
    and the largest true increment.
    """
    instants = clock_instants(time, clock, vdd)
    codes = interval_codes(time, bits, vdd, instants)
    if codes.size < 1:
        raise MeasurementError(f"{instants.size} clock edges, too few for one code")
    edges = instants[:codes.size + 1]

    # Count stage crossings in each interval
    increment = np.zeros(codes.size, dtype=int)
    settled = np.ones(edges.size, dtype=bool)
    for stage in stages:
        crossings = crossing_times(time, stage, 0.0, "both")
        increment += np.diff(np.searchsorted(crossings, edges, side="right"))
        settled &= settled_over_aperture(time, stage, edges)
    judged = settled[:-1] & settled[1:]

    slips = (judged & (codes != increment)) | (increment >= STEPS_PER_CYCLE)
    return {
        "slips": int(np.count_nonzero(slips)),
        "judged": int(np.count_nonzero(judged)),
        "intervals": int(codes.size),
        "mean_code": float(np.mean(codes)),
        "increment_max": int(np.max(increment)),
    }


def settled_over_aperture(time, stage, edges):
    """Whether the stage stays 50 mV or more from zero from each edge to APERTURE_S after it."""
    time = np.asarray(time, dtype=float)
    stage = np.asarray(stage, dtype=float)
    settled = np.empty(len(edges), dtype=bool)
    for k, edge in enumerate(edges):
        inside = (time > edge) & (time < edge + APERTURE_S)
        values = np.concatenate((np.interp([edge, edge + APERTURE_S], time, stage), stage[inside]))
        settled[k] = np.all(np.abs(values) >= SETTLED_STAGE_V) and (
            np.all(values > 0) or np.all(values < 0))
    return settled


def windows(time, window, vdd):
    """Spans (start, stop) in which window is high, sliced at half the supply.

    A window still high at the end of the record closes there. A record that
    starts inside a window has no defined start for it, which is an error.
    """
    half = np.asarray(vdd, dtype=float) / 2
    if np.asarray(window, dtype=float)[0] > np.atleast_1d(half)[0]:
        raise MeasurementError("the record starts inside a window")
    starts = crossing_times(time, window, half, "rising")
    stops = crossing_times(time, window, half, "falling")
    if starts.size == 0:
        raise MeasurementError("window never rises")
    if stops.size < starts.size:
        stops = np.append(stops, time[-1])
    return list(zip(starts, stops[:starts.size]))


def reversals(codes, block=BLOCK_CLOCKS):
    """Falls of the mean code from one whole block of clocks to the next."""
    codes = np.asarray(codes, dtype=float)
    blocks = codes.size // block
    if blocks < 2:
        raise MeasurementError(f"{codes.size} codes, too few for two blocks of {block}")
    means = codes[:blocks * block].reshape(blocks, block).mean(axis=1)
    return int(np.count_nonzero(np.diff(means) < 0)), means


def startup_time(time, mark, vdd, vring, stages):
    """Time from the event to the start of full oscillation, in seconds.

    The event is the rising crossing of mark at half the supply. Full
    oscillation starts at the first stage 1 crossing, after the event, that
    opens a run of 12 crossings (one and a half ring cycles) in which the stages
    cross in turn, 1, 2, 3, 4, 1 and so on, and in which each of the first
    8 crossings is followed, before that stage crosses again, by a swing of
    at least half of VRING in that stage's differential output.
    """
    events = crossing_times(time, mark, np.asarray(vdd, dtype=float) / 2, "rising")
    if events.size == 0:
        raise MeasurementError("mark never rises")
    event = events[0]

    # List every stage crossing after the event in time order
    crossings = []
    for number, stage in enumerate(stages):
        for instant in crossing_times(time, stage, 0.0, "both"):
            if instant > event:
                crossings.append((instant, number))
    crossings.sort()
    instants = np.array([c[0] for c in crossings])
    order = np.array([c[1] for c in crossings], dtype=int)
    count = len(stages)

    # Find the first run in turn with full swing
    run = 12
    for start in np.nonzero(order == 0)[0]:
        if start + run > order.size:
            break
        window = order[start:start + run]
        if np.any(window != np.arange(run) % count):
            continue
        if all(_swing_ok(time, stages, vring, instants, order, j, count)
               for j in range(start, start + 2 * count)):
            return instants[start] - event
    raise MeasurementError("no full oscillation after the event")


def _swing_ok(time, stages, vring, instants, order, j, count):
    """Whether stage order[j] swings to half of VRING before it crosses again."""
    stage = stages[order[j]]
    begin, end = instants[j], instants[j + count]
    inside = (time > begin) & (time < end)
    if not np.any(inside):
        return False
    peak = np.max(np.abs(stage[inside]))
    return peak >= 0.5 * np.interp((begin + end) / 2, time, vring)


def decode_phase(q):
    """Phase index 0 to 7 of each row of q, where q[..., k] is bit q[k] (stage k + 1)."""
    q = np.asarray(q)
    if q.shape[-1] != 4 or not np.all((q == 0) | (q == 1)):
        raise MeasurementError("q must hold rows of four bits, 0 or 1")
    return _PHASE_TABLE[q[..., 0] + 2 * q[..., 1] + 4 * q[..., 2] + 8 * q[..., 3]]


def code_increments(phase):
    """Modulo-8 differences of successive phase indices, the first being 0."""
    phase = np.asarray(phase, dtype=int)
    return np.concatenate(([0], np.mod(np.diff(phase), STEPS_PER_CYCLE))).astype(int)
