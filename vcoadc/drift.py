"""Temperature drift of the calibrated mean."""

import re
import sys
from pathlib import Path

import numpy as np

from vcoadc import model, word
from vcoadc.calibration import reading_volts
from vcoadc.console import progress
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, MeasurementError
from vcoadc.word_bench import span_levels

CALIBRATED_AT = "tt_27C_1v80"
MEANS = 4
COEFFICIENT_LINE = re.compile(r"^cal_c([0-3]) = (-?\d+)$", re.M)


def read_coefficients(log):
    """The raw c0..c3 that a model run printed."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    found = {}
    for index, value in COEFFICIENT_LINE.findall(log.read_text()):
        if index in found and found[index] != int(value):
            raise MeasurementError(f"{log}: cal_c{index} is printed twice with different values")
        found[index] = int(value)
    if sorted(found) != ["0", "1", "2", "3"]:
        raise MeasurementError(f"{log}: no whole coefficient set")
    return tuple(found[str(k)] for k in range(4))


def mean_errors(parameters, coefficients, levels, means=MEANS):
    """Largest error of the calibrated 1024-clock mean at each DC level, in % of span."""
    errors = []
    for number, level in enumerate(levels):
        clocks = means * word.MEAN_CLOCKS
        codes = model.simulate(parameters, np.full(clocks + 1, level), seed=number + 1).codes[1:]
        ends = np.arange(word.MEAN_CLOCKS - 1, clocks, word.MEAN_CLOCKS)
        readings, _, _ = word.correct(word.mean_value(codes, ends), coefficients)
        volts = reading_volts(readings)
        errors.append(np.max(np.abs(volts - level)) / (SPAN_HIGH - SPAN_LOW) * 100)
    return np.array(errors)


def drift(folders, calibrated_at=CALIBRATED_AT):
    """Worst mean error at each corner with the set calibrated at one of them."""
    folders = {Path(folder).name: Path(folder) for folder in folders}
    if calibrated_at not in folders:
        raise MeasurementError(f"no model run at {calibrated_at}")
    coefficients = read_coefficients(folders[calibrated_at] / "command.log")
    levels = span_levels()
    worst = {}
    for name, folder in sorted(folders.items()):
        parameters = model.load(folder / "parameters.json")
        worst[name] = float(mean_errors(parameters, coefficients, levels).max())
        progress(f"{name}: calibrated mean within {worst[name]:.3f}% of span "
                 f"with the set from {calibrated_at}")
    return worst


def main(arguments):
    if len(arguments) != 1:
        progress("usage: python3 -m vcoadc.drift RUN_FOLDER")
        return 2
    runs = Path(arguments[0]) / "spec" / "model"
    try:
        if not runs.is_dir():
            raise MeasurementError(f"{runs}: no such folder")
        worst = drift(sorted(path for path in runs.iterdir() if path.is_dir()))
    except MeasurementError as error:
        progress(f"drift: {error}")
        return 1
    for name, value in worst.items():
        print(f"mean_error_pct_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
