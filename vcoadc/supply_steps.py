"""Supply shift through the whole-step advances."""

import math
import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass

import numpy as np

from vcoadc import ngspice
from vcoadc.console import progress, report
from vcoadc.decks import DECKS, Corner, common_paths, fill
from vcoadc.measure import (
    SPAN_HIGH,
    SPAN_LOW,
    SPAN_MID,
    MeasurementError,
    advance_steps,
    ring_frequency,
    supply_shifts,
)
from vcoadc.wrdata import DataError, read_wrdata, require

TEMPLATE = DECKS / "supply_point.sp"
SUPPLIES = (1.62, 1.98)
BASE_LEVELS = (SPAN_LOW, SPAN_MID, SPAN_HIGH)

# Base points settle as in the supply bench. Near a lock the ring takes a few
# microseconds to be pulled in, so a sweep point settles for 5 us before its
# 20 us window.
BASE_START_S, BASE_STOP_S = 1.5e-6, 5e-6
SWEEP_START_S, SWEEP_STOP_S = 5e-6, 25e-6
SWEEP_STEP_V = 0.3e-3
SWEEP_SIDE_POINTS = 4

# Set levels are written to 1 uV, so the two supplies pair on them exactly
LEVEL_DECIMALS = 6
RECORD_TOLERANCE_S = 1e-9
RUN_CPU_LIMIT_S = 300
JOBS_VARIABLE = "SUPPLY_STEPS_JOBS"


@dataclass(frozen=True)
class Point:
    """One ngspice run: a set input level at one supply over one window."""

    name: str
    level: float
    supply: float
    start: float
    stop: float


def set_level(value):
    return round(float(value), LEVEL_DECIMALS)


def worker_count(environment=None):
    """Size of the worker pool from SUPPLY_STEPS_JOBS, 1 where it is unset."""
    environment = os.environ if environment is None else environment
    text = environment.get(JOBS_VARIABLE, "1").strip()
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise DataError(f"{JOBS_VARIABLE}={text!r} is not a whole number of workers")
    return int(text)


def supply_tag(supply):
    return f"v{round(supply * 100):d}"


def base_points():
    return [Point(f"base_{k}_{supply_tag(supply)}", set_level(level), supply,
                  BASE_START_S, BASE_STOP_S)
            for supply in SUPPLIES for k, level in enumerate(BASE_LEVELS)]


def sweep_levels(centre):
    """9 set levels 0.3 mV apart centred on centre."""
    centre = set_level(centre)
    return [set_level(centre + k * SWEEP_STEP_V)
            for k in range(-SWEEP_SIDE_POINTS, SWEEP_SIDE_POINTS + 1)]


def sweep_points(step, centre):
    levels = sweep_levels(centre)
    if levels[0] < SPAN_LOW or levels[-1] > SPAN_HIGH:
        raise MeasurementError(f"the sweep about {step} steps, {levels[0]:.5f} to "
                               f"{levels[-1]:.5f} V, reaches outside the span")
    return [Point(f"step{step}_{k}_{supply_tag(supply)}", level, supply,
                  SWEEP_START_S, SWEEP_STOP_S)
            for supply in SUPPLIES for k, level in enumerate(levels)]


def whole_steps(low, high):
    """Every whole step strictly between the advances low and high."""
    return [n for n in range(math.floor(low), math.ceil(high) + 1) if low < n < high]


def predict_input(levels, advances, target):
    """Input where the quadratic through three (level, advance) points reaches target."""
    levels = np.asarray(levels, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if levels.shape != (3,) or advances.shape != (3,):
        raise MeasurementError("the prediction needs three levels and three advances")
    if np.unique(np.round(levels, LEVEL_DECIMALS)).size != 3:
        raise MeasurementError("the prediction needs three distinct levels")
    x = levels - levels[0]
    c2, c1, c0 = np.polyfit(x, advances, 2)

    # Keep the real roots inside the three points' range
    roots = np.roots([c2, c1, c0 - target])
    roots = roots[np.abs(roots.imag) < 1e-12].real
    low, high = np.min(x), np.max(x)
    inside = roots[(roots >= low - 1e-12) & (roots <= high + 1e-12)]
    if inside.size == 0:
        raise MeasurementError(f"the quadratic through the base points does not reach "
                               f"{target} steps inside {levels.min():.3f} to {levels.max():.3f} V")

    # Of two roots inside, take the one nearer the broken line through the points
    order = np.argsort(x)
    linear = np.interp(target, advances[order], x[order])
    return float(levels[0] + inside[np.argmin(np.abs(inside - linear))])


def check_bracket(step, sweep):
    """Raise MeasurementError unless the sweep's ends straddle step at every supply.

    sweep maps each supply to its (level, advance) pairs.
    """
    for supply, pairs in sorted(sweep.items()):
        pairs = sorted(pairs)
        (first_v, first), (last_v, last) = pairs[0], pairs[-1]
        if not first < step < last:
            raise MeasurementError(
                f"the sweep about {step} steps does not bracket it at {supply:.2f} V "
                f"({first:.5f} at {first_v:.5f} V, {last:.5f} at {last_v:.5f} V), "
                f"so it did not cross the lock band")


def worst_of(levels, shifts):
    """Largest shift by magnitude and its level."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size == 0:
        raise MeasurementError("no shifts to compare")
    worst = int(np.argmax(np.abs(shifts)))
    return float(abs(shifts[worst])), float(levels[worst])


def rows_of(results, points):
    """(level, supply, frequency) rows of the given points."""
    return [(p.level, p.supply, results[p]) for p in points]


def figures(results, base, steps):
    """Figures from the measured frequencies.

    results maps each Point to its ring frequency, base lists the base points
    and steps maps each whole step to its predicted input and sweep points.
    The span is the base points' f(1.30) - f(1.00), the mean of both supplies,
    so every shift is a share of the same span.
    """
    everything = list(base) + [p for _, points in steps.values() for p in points]
    keys = [(p.supply, p.level) for p in everything]
    if len(set(keys)) != len(keys):
        raise MeasurementError("two runs share one input at one supply")
    inputs, shifts = supply_shifts(rows_of(results, everything), LEVEL_DECIMALS)
    if inputs[0] != set_level(SPAN_LOW) or inputs[-1] != set_level(SPAN_HIGH):
        raise MeasurementError("the span's ends are not paired at both supplies")
    shift_at = dict(zip(inputs, shifts))

    out = {"shift_pct": worst_of(inputs, shifts)[0]}
    base_levels = sorted({p.level for p in base})
    out["base_shift_pct"] = worst_of(base_levels, [shift_at[v] for v in base_levels])[0]
    for step, (centre, points) in sorted(steps.items()):
        levels = sorted({p.level for p in points})
        missing = [v for v in levels if v not in shift_at]
        if missing:
            raise MeasurementError(f"{missing[0]:.5f} V of the sweep about {step} steps "
                                   f"is not present at both supplies")
        shift, level = worst_of(levels, [shift_at[v] for v in levels])
        out[f"step_{step}_input_v"] = centre
        out[f"step_{step}_shift_pct"] = shift
        out[f"step_{step}_worst_v"] = level
    out["steps_swept"] = len(steps)
    return out


def analysis_seconds(log, name):
    """CPU seconds of the run's analysis from ngspice's rusage lines."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not found:
        raise DataError(f"{name}: no analysis time in the log")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise DataError(f"{name}: unparsed analysis time {found[-1]!r}") from None
    if seconds > RUN_CPU_LIMIT_S:
        raise DataError(f"{name}: {seconds:.0f} s of CPU, over the {RUN_CPU_LIMIT_S} s a run may take")
    return seconds


def point_frequency(path, point):
    """Ring frequency of one point's record, which must cover the point's window."""
    time, stage = require(read_wrdata(path), ["time", "d1"], path.name)
    if time[0] > point.start + RECORD_TOLERANCE_S or time[-1] < point.stop - RECORD_TOLERANCE_S:
        raise DataError(f"{path.name}: the record covers {time[0] * 1e6:.3f} to "
                        f"{time[-1] * 1e6:.3f} us, not the window of {point.start * 1e6:.3f} "
                        f"to {point.stop * 1e6:.3f} us")
    try:
        return ring_frequency(time, stage)
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None


def run_point(corner, point):
    """Simulate one point and return its ring frequency and CPU seconds."""
    deck = corner.folder / f"{point.name}.sp"
    deck.write_text(fill(TEMPLATE, common_paths(corner) | {
        "VDD": f"{point.supply:.2f}",
        "VIN": f"{point.level:.{LEVEL_DECIMALS}f}",
        "START": f"{point.start:.4g}",
        "STOP": f"{point.stop:.4g}",
        "NAME": point.name,
    }))
    log = ngspice.run(corner.folder, deck)
    seconds = analysis_seconds(log, point.name)
    return point_frequency(corner.folder / f"{point.name}.dat", point), seconds


def run_points(pool, corner, points, results):
    """Run the points in the pool and add their frequencies to results.

    The first point that fails cancels those not yet started and is raised.
    """
    futures = {pool.submit(run_point, corner, point): point for point in points}
    pending = set(futures)
    while pending:
        done, pending = wait(pending, return_when=FIRST_COMPLETED)
        for future in done:
            if future.exception() is not None:
                for other in pending:
                    other.cancel()
                raise future.exception()
            point = futures[future]
            frequency, seconds = future.result()
            results[point] = frequency
            progress(f"{point.name}: {point.level:.5f} V at {point.supply:.2f} V, advance "
                     f"{float(advance_steps(frequency)):.5f}, {seconds:.1f} s CPU")


def mean_advances(results, base):
    """Each base level's advance, the mean of both supplies."""
    levels = sorted({p.level for p in base})
    return levels, [float(np.mean([advance_steps(results[p]) for p in base if p.level == v]))
                    for v in levels]


def sweep_by_supply(results, points):
    sweep = {}
    for p in points:
        sweep.setdefault(p.supply, []).append((p.level, float(advance_steps(results[p]))))
    return sweep


def measure(corner, jobs):
    """Run the base points, then a sweep about every whole step inside the span."""
    results, steps = {}, {}
    base = base_points()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        run_points(pool, corner, base, results)
        levels, advances = mean_advances(results, base)
        progress(f"span from {advances[0]:.5f} to {advances[-1]:.5f} steps (mean of both supplies)")
        for step in whole_steps(advances[0], advances[-1]):
            centre = set_level(predict_input(levels, advances, step))
            progress(f"{step} steps predicted at {centre:.5f} V")
            steps[step] = (centre, sweep_points(step, centre))
        run_points(pool, corner, [p for _, points in steps.values() for p in points], results)
    for step, (_, points) in sorted(steps.items()):
        check_bracket(step, sweep_by_supply(results, points))
    return figures(results, base, steps)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        progress("usage: python3 -m vcoadc.supply_steps (in a signoff run folder)")
        return 2
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise DataError("environment lacks SIGNOFF_DIR")
        corner = Corner.from_environment(None)
        if not corner.folder.is_dir():
            raise DataError(f"{corner.folder}: no such run folder")
        jobs = worker_count()
        progress(f"{jobs} worker(s)")
        out = measure(corner, jobs)
    except (DataError, MeasurementError) as error:
        progress(f"supply_steps: {error}")
        return 1
    for name, value in out.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
