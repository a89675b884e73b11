"""Corrected SNDR over a spread of the tuning curve."""

import sys
from dataclasses import replace
from pathlib import Path

from vcoadc import model
from vcoadc.measure import MeasurementError

SCALES = (0.95, 1.00, 1.05)


def scaled(parameters, scale):
    """The parameters with the ring's frequency scaled at every supply level."""
    return replace(parameters, tune_hz=parameters.tune_hz * scale, notes=dict(parameters.notes))


def spread(parameters, scales=SCALES):
    """Uncorrected and cubic-corrected SNDR (dB) at each scale of the tuning curve."""
    rows = []
    for scale in scales:
        result = model.spectra(scaled(parameters, scale))
        rows.append((scale, result["sndr_db"], result["sndr_cubic_db"]))
    return rows


def run_parameters(folders):
    """parameters.json of each model run found under the folders, by corner."""
    found = {}
    for folder in folders:
        for path in sorted(Path(folder).glob("**/model/*/parameters.json")):
            found[path.parent.name] = path
    if not found:
        raise MeasurementError(f"no model run's parameters.json under {', '.join(folders)}")
    return found


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python3 -m vcoadc.tuning_spread RUN_FOLDER...")
    try:
        found = run_parameters(arguments)
        print("| Corner | Tuning scale | SNDR (dB) | SNDR after cubic (dB) |")
        print("|---|---|---|---|")
        for corner, path in found.items():
            print(f"{corner}: {path}", file=sys.stderr, flush=True)
            for scale, plain, cubic in spread(model.load(path)):
                print(f"| {corner} | {scale:.2f} | {plain:.1f} | {cubic:.1f} |", flush=True)
    except MeasurementError as error:
        print(f"tuning spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
