"""Ring lock measurement."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from vcoadc.console import progress, report
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, MeasurementError, advance_steps, ring_frequency
from vcoadc.wrdata import DataError, read_wrdata, require

SPAN_V = SPAN_HIGH - SPAN_LOW
SWEEP_STEP_V = 0.5e-3
SWEEP_WIDTH_V = 8e-3
MIN_POINTS = 5
INPUT_TOLERANCE_V = 1e-6


def line_residuals(vin, frequency):
    """Slope, intercept and residuals of a least-squares line through the points."""
    vin = np.asarray(vin, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vin.shape != frequency.shape or vin.ndim != 1:
        raise MeasurementError("inputs and frequencies must be two lists of one length")
    if np.unique(np.round(vin, 7)).size < 3:
        raise MeasurementError("a straight-line residual needs at least 3 distinct inputs")
    slope, intercept = np.polyfit(vin, frequency, 1)
    return slope, intercept, frequency - (slope * vin + intercept)


def residual_pct(vin, frequency, span=SPAN_V):
    """Largest residual from the fitted line, referred to the input, in percent of span.

    Returns the signed residual of the worst point (positive where the point
    lies above the line), its index and the slope in Hz/V.
    """
    slope, _, residuals = line_residuals(vin, frequency)
    if slope <= 0:
        raise MeasurementError(f"the ring frequency falls with the input ({slope:.4g} Hz/V)")
    worst = int(np.argmax(np.abs(residuals)))
    return residuals[worst] / slope / span * 100, worst, slope


def check_sweep(vin):
    """Raise MeasurementError unless the inputs form an 8 mV sweep in steps of 0.5 mV or less."""
    vin = np.sort(np.asarray(vin, dtype=float))
    if vin.size < MIN_POINTS:
        raise MeasurementError(f"{vin.size} points, at least {MIN_POINTS} needed")
    step = np.max(np.diff(vin))
    if step > SWEEP_STEP_V + INPUT_TOLERANCE_V:
        raise MeasurementError(f"a step of {step * 1e3:.3f} mV, at most "
                               f"{SWEEP_STEP_V * 1e3:.1f} mV allowed")
    width = vin[-1] - vin[0]
    if width < SWEEP_WIDTH_V - INPUT_TOLERANCE_V:
        raise MeasurementError(f"the sweep covers {width * 1e3:.3f} mV, "
                               f"{SWEEP_WIDTH_V * 1e3:.0f} mV needed")
    centre = (vin[0] + vin[-1]) / 2
    if not SPAN_LOW <= centre <= SPAN_HIGH:
        raise MeasurementError(f"the sweep's centre {centre:.4f} V lies outside the span")


def sweep_points(folder):
    """Input and ring frequency of every file lock_N.dat in a run folder, by number."""
    pattern = re.compile(r"^lock_(\d+)\.dat$")
    found = sorted((int(m.group(1)), path) for path in Path(folder).iterdir()
                   if (m := pattern.match(path.name)))
    if not found:
        raise DataError(f"{folder}: no lock_N.dat files")
    numbers = [number for number, _ in found]
    if numbers != list(range(len(numbers))):
        missing = sorted(set(range(max(numbers) + 1)) - set(numbers))
        raise DataError(f"{folder}: lock_{missing[0]}.dat is missing")

    # Read each point's input and frequency
    vin, frequency = [], []
    for number, path in found:
        time, level, stage = require(read_wrdata(path), ["time", "input", "d1"], path.name)
        try:
            frequency.append(ring_frequency(time, stage))
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None
        vin.append(float(np.mean(level)))
    return np.array(vin), np.array(frequency)


def measure_sweep(folder):
    """Centre, slope and largest residual of one sweep's run folder."""
    vin, frequency = sweep_points(folder)
    check_sweep(vin)
    residual, worst, slope = residual_pct(vin, frequency)
    _, intercept, _ = line_residuals(vin, frequency)
    centre = (np.min(vin) + np.max(vin)) / 2
    return {
        "vin": vin,
        "frequency": frequency,
        "centre_v": centre,
        "slope_hz_per_v": slope,
        "residual_pct": abs(residual),
        "signed_residual_pct": residual,
        "worst_v": vin[worst],
        "advance_steps": float(advance_steps(slope * centre + intercept)),
    }


def worst_sweep(sweeps):
    """Name of the sweep with the largest residual, from a dict of measured sweeps."""
    if not sweeps:
        raise MeasurementError("no sweeps to compare")
    return max(sweeps, key=lambda name: sweeps[name]["residual_pct"])


def sweep_folders(folder):
    """Every folder under folder that holds lock_0.dat, by path."""
    folders = sorted({path.parent for path in Path(folder).rglob("lock_0.dat")})
    if not folders:
        raise DataError(f"{folder}: no sweep holds lock_0.dat")
    return folders


def post_sweep(folder):
    sweep = measure_sweep(folder)
    for level, frequency in sorted(zip(sweep["vin"], sweep["frequency"])):
        progress(f"{level:.5f} V  {frequency / 1e6:.6f} MHz")
    report("centre_v", sweep["centre_v"])
    report("advance_steps", sweep["advance_steps"])
    report("slope_khz_per_mv", sweep["slope_hz_per_v"] / 1e6)
    report("worst_v", sweep["worst_v"])
    report("signed_residual_pct", sweep["signed_residual_pct"])
    report("residual_pct", sweep["residual_pct"])


def summarize(folder):
    """Print every sweep under folder and the largest residual of all."""
    sweeps = {}
    for path in sweep_folders(folder):
        progress(f"reading {path}")
        sweeps[path.name] = measure_sweep(path)

    # Print one line per sweep
    print(f"{'sweep':<32}{'centre (V)':>12}{'advance':>10}{'slope (kHz/mV)':>16}"
          f"{'residual (%)':>14}{'at (V)':>10}")
    for name, sweep in sweeps.items():
        print(f"{name:<32}{sweep['centre_v']:>12.5f}{sweep['advance_steps']:>10.3f}"
              f"{sweep['slope_hz_per_v'] / 1e6:>16.3f}{sweep['signed_residual_pct']:>14.3f}"
              f"{sweep['worst_v']:>10.5f}")

    worst = worst_sweep(sweeps)
    progress(f"largest residual in {worst}")
    report("residual_pct", sweeps[worst]["residual_pct"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        progress("usage: python3 -m vcoadc.lock [FOLDER]")
        return 2
    try:
        if argv:
            summarize(argv[0])
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder or not Path(folder).is_dir():
                progress("SIGNOFF_DIR does not name a run folder")
                return 1
            post_sweep(folder)
    except (DataError, MeasurementError) as error:
        progress(f"lock: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
