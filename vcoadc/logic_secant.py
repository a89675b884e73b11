"""Test-mode gain and offset against the secant."""

import tomllib
from pathlib import Path

from vcoadc.console import progress
from vcoadc.logic_report import BenchError
from vcoadc.logic_session import WINDOW_CLOCKS


def gain_offset(level_a, advance_a, level_b, advance_b):
    """Gain (steps per volt) and offset (steps at 0 V) of the line through two points."""
    if level_a == level_b:
        raise BenchError("two distinct levels are needed")
    gain = (advance_b - advance_a) / (level_b - level_a)
    return gain, advance_a - gain * level_a


def tolerances(span, level_a, level_b, agreement_pct, window=WINDOW_CLOCKS):
    """Allowed gain and offset errors of two window sums against the transistors.

    Each sum lies within one step of the phase change over its window, and the
    model may stand agreement_pct of span from the transistors, so each level's
    mean advance may be off by e = 1/window + agreement_pct/100 * span. The
    gain is then within 2e / |b - a| and the offset at 0 V within
    e (|a| + |b|) / |b - a|.
    """
    spread = abs(level_b - level_a)
    if spread == 0 or span <= 0:
        raise BenchError("tolerances need two distinct levels and a positive span")
    error = 1 / window + agreement_pct / 100 * span
    return 2 * error / spread, error * (abs(level_a) + abs(level_b)) / spread


def secant_failures(gain, offset, secant, secant_offset, gain_tolerance, offset_tolerance):
    """One failure for a gain and one for an offset outside its tolerance of the secant."""
    failures = 0
    if abs(gain - secant) > gain_tolerance:
        progress(f"FAIL: gain {gain:.4f} steps/V, secant {secant:.4f} +- {gain_tolerance:.4f}")
        failures += 1
    if abs(offset - secant_offset) > offset_tolerance:
        progress(f"FAIL: offset {offset:.4f} steps, secant {secant_offset:.4f} "
                 f"+- {offset_tolerance:.4f}")
        failures += 1
    return failures


def agreement_limit(path):
    """The specification's bound on the model's agreement, in % of span."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == "model_agreement" and "max" in row:
            return float(row["max"])
    raise BenchError(f"{path} has no model_agreement row with a max")
