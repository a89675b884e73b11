"""The converter over inputs from the supply down to 0 V."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vcoadc import word
from vcoadc.calibration import calibrate, reading_volts
from vcoadc.console import progress
from vcoadc.drift import read_coefficients
from vcoadc.logic_session import WINDOW_CLOCKS
from vcoadc.measure import (
    CLOCK_HZ,
    SPAN_HIGH,
    SPAN_LOW,
    STEPS_PER_CYCLE,
    MeasurementError,
    clock_instants,
    crossing_times,
    interval_codes,
)
from vcoadc.wrdata import DataError, read_wrdata, require

COLUMNS = ["time", "source", "vring", "vdd", "clk", "d1", "d2", "d3", "d4",
           "dout0", "dout1", "dout2", "kick"]
SETTLE_S = 0.4e-6

# The logic kicks the ring as it leaves reset, so kicks count from here on.
KICKS_FROM_S = 1.0e-6
LEVEL_TOLERANCE_V = 5e-3
CALIBRATION_LEVELS = (1.00, 1.10, 1.20, 1.30)

# A level is judged outside the span once it lies this far beyond an end,
# because the calibrated mean may read either side of an end itself.
OUTSIDE_V = 0.01


@dataclass
class Level:
    """What the converter does at one held input."""

    volts: float
    vring: float
    advance: float
    kicks: int
    wrapped: int
    code_mean: float


def level_spans(time, source):
    """(start, stop, volts) of each held input, in time order.

    A new level starts wherever the input moves by more than the tolerance.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if time.size < 2:
        raise MeasurementError("too few samples for a level")
    moves = np.nonzero(np.abs(np.diff(source)) > LEVEL_TOLERANCE_V)[0] + 1
    starts = np.concatenate(([0], moves))
    stops = np.concatenate((moves, [time.size]))
    return [(time[a], time[b - 1], float(np.median(source[a:b]))) for a, b in zip(starts, stops)]


def step_crossings(time, stages):
    """Zero crossings of every stage in time order, each one step of phase."""
    return np.sort(np.concatenate([crossing_times(time, stage, 0.0, "both") for stage in stages]))


def advance_over(crossings, start, stop):
    """Mean phase advance per clock from the crossings inside start to stop.

    Fewer than two crossings give 0, a ring too slow or stopped to measure.
    """
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 2:
        return 0.0
    return (inside.size - 1) / (inside[-1] - inside[0]) / CLOCK_HZ


def rising_count(time, signal, vdd, start, stop):
    edges = crossing_times(time, signal, np.asarray(vdd, dtype=float) / 2, "rising")
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def measure_levels(data, settle=SETTLE_S):
    """Each held input's ring supply, advance, kicks, wrapped clocks and mean code.

    The advance and codes are read from settle after the level starts to its
    end, and the kicks over the whole level. A wrapped clock is a clock
    interval in which the ring moves 8 steps or more, so its code wraps.
    """
    time = data["time"]
    stages = [data[f"d{k}"] for k in range(1, 5)]
    bits = [data[f"dout{k}"] for k in range(3)]
    crossings = step_crossings(time, stages)
    instants = clock_instants(time, data["clk"], data["vdd"])
    codes = interval_codes(time, bits, data["vdd"], instants)
    levels = []
    for start, stop, volts in level_spans(time, data["source"]):
        opened = start + settle
        if stop - opened < 4 / CLOCK_HZ:
            raise MeasurementError(f"the level at {volts:.3f} V holds too few settled clocks")
        inside = (time >= opened) & (time <= stop)
        edges = instants[(instants >= opened) & (instants <= stop)]
        increments = np.diff(np.searchsorted(crossings, edges, side="right"))
        held = codes[np.nonzero((instants[:codes.size] >= opened) & (instants[1:codes.size + 1] <= stop))[0]]
        levels.append(Level(
            volts=volts,
            vring=float(np.mean(data["vring"][inside])),
            advance=advance_over(crossings, opened, stop),
            kicks=rising_count(time, data["kick"], data["vdd"], max(start, KICKS_FROM_S), stop),
            wrapped=int(np.count_nonzero(increments >= STEPS_PER_CYCLE)),
            code_mean=float(np.mean(held)) if held.size else float("nan"),
        ))
    return levels


def read_levels(folder):
    path = Path(folder) / "input_sweep.dat"
    progress(f"reading {path}")
    data = dict(zip(COLUMNS, require(read_wrdata(path), COLUMNS, path.name)))
    return measure_levels(data)


def mean_reading(advance, coefficients):
    """Calibrated 1024-clock mean, over_range and under_range of a ring at this advance.

    The codes of a steady ring sum to the advance times 1024 to within one
    step, and every code wraps modulo 8.
    """
    codes_sum = int(np.floor(word.MEAN_CLOCKS * (advance % STEPS_PER_CYCLE) + 0.5))
    value = min(word.MEAN_SCALE * codes_sum, word.VALUE_MAX)
    return word.correct(value, coefficients)


def readings(levels, coefficients):
    """(word, over, under) of the mean at each level.

    While the watchdog kicks, the word path blanks the mean to 0 with
    under_range set, and so it does for a ring too slow to measure, which the
    watchdog kicks within 16 clocks of its last bit change.
    """
    result = []
    for level in levels:
        if level.kicks > 0 or level.advance == 0.0:
            result.append((0, 0, 1))
        else:
            result.append(mean_reading(level.advance, coefficients))
    return result


def own_calibration(levels):
    """Coefficients from the sweep's own advance at the tester's levels."""
    sums, volts = [], []
    for target in CALIBRATION_LEVELS:
        near = [level for level in levels if abs(level.volts - target) < LEVEL_TOLERANCE_V]
        if not near:
            raise MeasurementError(f"the sweep holds no level at {target:.2f} V")
        sums.append(round(near[0].advance * WINDOW_CLOCKS))
        volts.append(target)
    return calibrate(volts, sums).raw


def judge(levels, marks):
    """Range figures of one corner from its levels and their mean readings."""
    order = np.argsort([level.volts for level in levels])
    levels = [levels[k] for k in order]
    marks = [marks[k] for k in order]
    running = [level.volts for level in levels if level.advance > 0 and level.kicks == 0]
    kicking = [level.volts for level in levels if level.kicks > 0 and level.volts < SPAN_LOW]
    values = np.array([mark[0] for mark in marks])
    below = [mark for level, mark in zip(levels, marks) if level.volts < SPAN_LOW - OUTSIDE_V]
    above = [mark for level, mark in zip(levels, marks) if level.volts > SPAN_HIGH + OUTSIDE_V]
    return {
        "runs_from_v": min(running) if running else float("nan"),
        "kicks_below_v": max(kicking) if kicking else float("nan"),
        "advance_max_steps": max(level.advance for level in levels),
        "wrapped": sum(level.wrapped for level in levels),
        "kicked_above": sum(level.kicks > 0 for level in levels if level.volts >= SPAN_LOW),
        "monotonic": int(np.all(np.diff(values) >= 0)),
        "under_flags": int(all(mark[2] == 1 for mark in below)),
        "over_flags": int(all(mark[1] == 1 and mark[0] == word.WORD_MAX for mark in above)),
    }


def corner_summary(folder, model_runs=None):
    """Levels, readings and figures of one corner's run folder."""
    folder = Path(folder)
    levels = read_levels(folder)
    log = Path(model_runs) / folder.name / "command.log" if model_runs else None
    if log is not None and log.is_file():
        coefficients, source = read_coefficients(log), "model bench"
    else:
        coefficients, source = own_calibration(levels), "own levels"
    marks = readings(levels, coefficients)
    return levels, marks, judge(levels, marks), source


def write_table(rows, out):
    lines = ["corner,calibration,runs_from_v,kicks_below_v,advance_max_steps,wrapped,"
             "kicked_above,monotonic,under_flags,over_flags"]
    for name, (figures, source) in rows.items():
        lines.append(",".join([name, source] + [f"{figures[key]:.4g}" for key in (
            "runs_from_v", "kicks_below_v", "advance_max_steps", "wrapped",
            "kicked_above", "monotonic", "under_flags", "over_flags")]))
    Path(out).write_text("\n".join(lines) + "\n")


def plot(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    kicked = []
    for name, (levels, marks) in curves.items():
        quiet = [level for level in levels if level.kicks == 0]
        kicked += [level for level in levels if level.kicks > 0]
        top.plot([level.volts for level in quiet], [level.advance for level in quiet],
                 marker=".", label=name)
        bottom.plot([level.volts for level in levels], [reading_volts(mark[0]) for mark in marks],
                    marker=".", label=name)
    top.plot([level.volts for level in kicked], [level.advance for level in kicked], "x",
             color="0.4", label="kicked by the watchdog")
    for axis in (top, bottom):
        axis.axvspan(SPAN_LOW, SPAN_HIGH, color="0.9")
        axis.grid(True, alpha=0.4)
    top.axhline(7, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("Advance (steps a clock)")
    bottom.set_ylabel("Calibrated mean reads (V)")
    bottom.set_xlabel("Input (V)")
    top.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def post(folder):
    """Print one corner's figures, calibrated from its own levels, for the bench."""
    levels = read_levels(folder)
    figures = judge(levels, readings(levels, own_calibration(levels)))
    for level in levels:
        progress(f"{level.volts:.3f} V: VRING {level.vring:.3f} V, advance {level.advance:.3f}, "
                 f"{level.kicks} kicks, {level.wrapped} wrapped, mean code {level.code_mean:.3f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def summary(run, model_runs=None, plot_path=None):
    """Table of every corner under a run folder and a plot; 1 where a corner fails.

    The plot holds the corners calibrated from a model run, or every corner
    where none is.
    """
    runs = Path(run) / "spec" / "input_sweep"
    if not runs.is_dir():
        raise MeasurementError(f"{runs}: no such folder")
    rows, curves, status = {}, {}, 0
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        levels, marks, figures, source = corner_summary(folder, model_runs)
        rows[folder.name] = (figures, source)
        curves[folder.name] = (levels, marks)
        progress(f"{folder.name} ({source}): " + ", ".join(
            f"{key} {value:.4g}" for key, value in figures.items()))
        if not (figures["monotonic"] and figures["under_flags"] and figures["over_flags"]
                and figures["wrapped"] == 0 and figures["kicked_above"] == 0):
            status = 1
    if not rows:
        raise MeasurementError(f"{runs}: no corner folders")
    write_table(rows, Path(run) / "input_sweep.csv")
    modelled = {name: curve for name, curve in curves.items() if rows[name][1] == "model bench"}
    plot(modelled or curves, plot_path or Path(run) / "input_sweep.png")
    return status


def main(arguments):
    try:
        if arguments[:1] == ["post"] and len(arguments) == 1:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder or not Path(folder).is_dir():
                raise MeasurementError("SIGNOFF_DIR does not name a run folder")
            post(folder)
            return 0
        if arguments[:1] == ["summary"] and len(arguments) in (2, 3, 4):
            return summary(*arguments[1:])
    except (MeasurementError, DataError) as error:
        progress(f"input sweep: {error}")
        return 1
    progress("usage: python3 -m vcoadc.input_sweep post | summary RUN_FOLDER [MODEL_RUNS [PLOT]]")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
