"""Sampler offsets and chatter bands."""

from dataclasses import dataclass

import numpy as np

from vcoadc.decks import common_paths, simulate
from vcoadc.measure import MeasurementError, crossing_times
from vcoadc.wrdata import read_wrdata, require

CLOCK_PERIOD = 50e-9

# Each input moves by RAMP_STEP a clock and spans RAMP_SPAN each way, so the
# differential input ramps by twice both. 1 mV a clock resolves the 50% point
# to 0.5 mV against mismatch offsets of about 12.5 mV rms, and 60 mV each way
# holds offsets beyond four sigma.
RAMP_SPAN = 30e-3
RAMP_STEP = 0.5e-3
RAMP_START = 0.2e-6
RAMP_TIME = 2 * RAMP_SPAN / RAMP_STEP * CLOCK_PERIOD


@dataclass
class Threshold:
    """A sampler's decision threshold from both ramps (V)."""

    offset: float
    band: float
    rising: float
    falling: float


def sampler_lines(count):
    lines = []
    for k in range(count):
        lines += [f"rclock{k} clock_drive clk{k} 100",
                  f"xsampler{k} dp dn clk{k} tail_bias q{k} vdd 0 sampler"]
    return "\n".join(lines), " ".join(f"q{k}" for k in range(count))


def ramp_decisions(time, clock, differential, q, vdd):
    """Input at each clock edge and the decision taken there, in time order.

    The decision of each clock is read just before the next rising edge, and
    the input at the clock's own edge.
    """
    edges = crossing_times(time, clock, vdd / 2, "rising")
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} clock edges, too few")
    inputs = np.interp(edges[:-1], time, differential)
    decisions = np.interp(edges[1:] - 1e-9, time, q) > vdd / 2
    return edges[:-1], inputs, decisions.astype(int)


def one_way(inputs, decisions):
    """50% point, lowest input decided high and highest decided low, of one monotonic ramp.

    The 50% point is where a clean step with as many low decisions would
    sit, so each decision inside the chatter band counts by its share.
    """
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, dtype=float)[order]
    decisions = np.asarray(decisions)[order]
    if inputs.size < 4:
        raise MeasurementError(f"{inputs.size} decisions, too few for a ramp")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasurementError("the ramp does not reach past the sampler's chatter band")
    spacing = np.diff(inputs)
    step = float(np.median(spacing))
    if not step > 0 or np.ptp(spacing) > 0.1 * step:
        raise MeasurementError("the ramp's inputs are not evenly spaced")
    lows = np.count_nonzero(decisions == 0)
    return (inputs[0] + step * (lows - 0.5),
            float(inputs[decisions == 1].min()), float(inputs[decisions == 0].max()))


def threshold(times, inputs, decisions, start=RAMP_START, ramp=RAMP_TIME):
    """Offset, chatter band and both 50% points from a ramp up and back down.

    The offset is the mean of the rising and falling 50% points. The band
    runs from the lowest input decided high to the highest decided low over
    both ramps, and is zero where no decision is mixed. ramp is the time of
    one way.
    """
    times = np.asarray(times, dtype=float)
    up = (times > start) & (times < start + ramp)
    down = (times > start + ramp) & (times < start + 2 * ramp)
    rising, low_up, high_up = one_way(inputs[up], decisions[up])
    falling, low_down, high_down = one_way(inputs[down], decisions[down])
    band = max(max(high_up, high_down) - min(low_up, low_down), 0.0)
    return Threshold((rising + falling) / 2, band, rising, falling)


def run_samplers(corner, count, crossing, vdd):
    """Threshold of each of count samplers about the ring's crossing level."""
    instances, saved = sampler_lines(count)
    simulate(corner, "sampler", common_paths(corner) | {
        "SAMPLERS": instances,
        "SAVED": saved,
        "VCM": f"{crossing:.4f}",
        "SPAN": f"{RAMP_SPAN:.4g}",
        "START": f"{RAMP_START:.4g}",
        "RAMP": f"{RAMP_TIME:.6g}",
        "STOP": f"{RAMP_START + 2 * RAMP_TIME + 0.1e-6:.6g}",
    })
    data = read_wrdata(corner.folder / "sampler.dat")
    time, clock, differential = require(data, ["time", "clock_drive", "differential"],
                                        "sampler.dat")
    found = []
    for k in range(count):
        q = require(data, [f"q{k}"], "sampler.dat")[0]
        found.append(threshold(*ramp_decisions(time, clock, differential, q, vdd)))
    return found
