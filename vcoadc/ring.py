"""Ring waveforms."""

import numpy as np

from vcoadc.measure import MeasurementError, STEPS_PER_CYCLE, crossing_times


def interpolation_error(time, signal):
    """Error bound (s) of each zero crossing that crossing_times gives by linear interpolation.

    The crossing is found again on the parabola through the two samples
    around it and the one before, then the one after. The larger distance
    from the straight-line crossing bounds the interpolation's error.
    Crossings come in the order of crossing_times(time, signal, 0, "both").
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    linear = crossing_times(time, signal, 0.0, "both")
    error = np.zeros(index.size)
    for number, (k, straight) in enumerate(zip(index, linear)):
        for first in (k - 1, k):
            if first < 0 or first + 3 > time.size:
                continue
            span = slice(first, first + 3)
            curve = np.polynomial.Polynomial.fit(time[span] - time[k], signal[span], 2)
            roots = curve.roots()
            roots = roots[np.isreal(roots)].real + time[k]
            roots = roots[(roots >= time[k]) & (roots <= time[k + 1])]
            if roots.size:
                error[number] = max(error[number], float(np.min(np.abs(roots - straight))))
    return error


def phase_events(time, stages):
    """Stage crossings in time order, the phase after each, and its timing error bound.

    stages holds the four samplers' differential inputs, stage 1 first. Stage
    k + 1 rising through zero is the phase boundary k + 1 and falling through
    zero is k + 5 (modulo 8), as q[k] rises and falls. The boundaries are
    unwrapped in time order, a step back counting as -1.
    """
    instants, labels, errors = [], [], []
    for k, stage in enumerate(stages):
        above = np.asarray(stage) > 0
        rising = above[1:][above[1:] != above[:-1]]
        instants.append(crossing_times(time, stage, 0.0, "both"))
        labels.append(np.where(rising, k + 1, k + 5) % STEPS_PER_CYCLE)
        errors.append(interpolation_error(time, stage))
    instants = np.concatenate(instants)
    if instants.size < 2:
        raise MeasurementError(f"{instants.size} stage crossings, too few for a phase")
    labels = np.concatenate(labels)
    order = np.lexsort((labels, instants))
    instants, labels = instants[order], labels[order]
    step = np.mod(np.diff(labels), STEPS_PER_CYCLE)
    step = np.where(step > STEPS_PER_CYCLE // 2, step - STEPS_PER_CYCLE, step)
    phase = labels[0] + np.concatenate(([0], np.cumsum(step)))
    return instants, phase, np.concatenate(errors)[order]


def continuous_phase(time, stages):
    """Ring phase in steps against time, from the stage crossings: (instants, phase).

    The phase is read between crossings by linear interpolation.
    """
    instants, phase, _ = phase_events(time, stages)
    return instants, phase


def phase_at(instants, phase, when):
    """Continuous phase at the times when, which must lie inside the crossings."""
    when = np.asarray(when, dtype=float)
    if np.any(when < instants[0]) or np.any(when > instants[-1]):
        raise MeasurementError("a sampling instant lies outside the stage crossings")
    return np.interp(when, instants, phase)


def cycles_between(instants, phase, begin=-np.inf, end=np.inf):
    """First and last crossing index of the whole ring cycles from begin to end, and the cycles.

    Every stage crossing is one step of the phase, so the first crossing
    after begin and the last one a whole number of cycles later, before end,
    bound those cycles, even when a slow ring gives fewer than three periods
    of one stage.
    """
    inside = np.nonzero((instants >= begin) & (instants <= end))[0]
    if inside.size < 2:
        raise MeasurementError("too few stage crossings for a ring cycle")
    first = inside[0]
    cycles = int((phase[inside[-1]] - phase[first]) // STEPS_PER_CYCLE)
    if cycles < 1:
        raise MeasurementError("the record holds less than one ring cycle")
    last = first + int(np.argmax(phase[first:] >= phase[first] + cycles * STEPS_PER_CYCLE))
    return first, last, cycles


def whole_cycles(time, stages):
    """Start, end and frequency of the whole ring cycles in a record."""
    instants, phase = continuous_phase(time, stages)
    first, last, cycles = cycles_between(instants, phase)
    return instants[first], instants[last], cycles / (instants[last] - instants[first])


def crossing_slope(time, signal):
    """Mean magnitude of the slope of signal at its zero crossings, per second."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 2:
        raise MeasurementError(f"{index.size} crossings, at least 2 needed for a slope")
    slopes = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def crossing_level(time, positive, negative, level_of=None):
    """Mean common-mode level of a pair at the crossings of another pair.

    The crossings are those of positive - negative. With level_of, a pair
    (positive, negative) of other nodes, the level is that pair's common
    mode at those instants, else the crossing pair's own.
    """
    instants = crossing_times(time, np.asarray(positive) - np.asarray(negative), 0.0, "both")
    if instants.size < 2:
        raise MeasurementError(f"{instants.size} crossings, at least 2 needed for a level")
    if level_of is None:
        return float(np.mean(np.interp(instants, time, positive)))
    common = (np.asarray(level_of[0]) + np.asarray(level_of[1])) / 2
    return float(np.mean(np.interp(instants, time, common)))


def mean_between(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def between(data, start, stop):
    """The columns of a record from start to stop."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"the record holds too few points from {start:.3g} to {stop:.3g} s")
    return {name: column[inside] for name, column in data.items()}
