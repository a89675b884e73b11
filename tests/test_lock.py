"""Lock measurement tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import write_wrdata
from vcoadc.lock import check_sweep, line_residuals, residual_pct, worst_sweep
from vcoadc.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SLOPE = 13e6
CENTRE = 1.167
INPUTS = CENTRE + np.arange(-8, 9) * 0.5e-3


def straight(vin):
    return 7.5e6 + SLOPE * (np.asarray(vin) - CENTRE)


def pulled(index, shift):
    frequency = straight(INPUTS)
    frequency[index] += shift
    return frequency


def leverage(index, inputs=INPUTS):
    """Share of a pull at one point that the least-squares line absorbs there."""
    offset = inputs - inputs.mean()
    return 1 / inputs.size + offset[index] ** 2 / np.sum(offset ** 2)


def write_sweep(folder, frequencies, inputs=INPUTS):
    """One lock_N.dat per point, a clean sine at the point's frequency."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 1.5e-6, 0.2e-9)
    for number, (level, frequency) in enumerate(zip(inputs, frequencies)):
        write_wrdata(folder / f"lock_{number}.dat", {
            "time": time,
            "input": np.full(time.size, level),
            "d1": 1.1 * np.sin(2 * np.pi * frequency * time + 0.4),
        })
    return folder


def lock(folder=None, environment_folder=None):
    """Run the lock script and return its exit code, figures and messages."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if environment_folder is not None:
        environment["SIGNOFF_DIR"] = str(environment_folder)
    argv = [sys.executable, "-m", "vcoadc.lock"] + ([str(folder)] if folder else [])
    result = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True,
                            text=True, check=False)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


# Known answers

@pytest.mark.parametrize("shift", [2.6e3, -2.6e3])
def test_centre_pull_gives_its_residual(shift):
    residual, worst, slope = residual_pct(INPUTS, pulled(8, shift))
    # 2.6 kHz less the 1/17 that the line takes, over 13 MHz/V and 0.3 V
    expected = np.sign(shift) * 2.6e3 * 16 / 17 / 13e6 / 0.3 * 100
    assert expected == pytest.approx(np.sign(shift) * 0.062745, rel=1e-4)
    assert residual == pytest.approx(expected, rel=1e-6)
    assert worst == 8
    assert slope == pytest.approx(SLOPE, rel=1e-9)


def test_off_centre_pull_gives_its_residual():
    residual, worst, slope = residual_pct(INPUTS, pulled(12, 5e3))
    # A pull off the centre tilts the line as well
    offset = INPUTS - INPUTS.mean()
    assert slope == pytest.approx(SLOPE + 5e3 * offset[12] / np.sum(offset ** 2), rel=1e-9)
    expected = 5e3 * (1 - leverage(12)) / slope / 0.3 * 100
    assert residual == pytest.approx(expected, rel=1e-6)
    assert residual == pytest.approx(0.11477, rel=1e-4)
    assert worst == 12


def test_straight_line_has_no_residual():
    _, _, residuals = line_residuals(INPUTS, straight(INPUTS))
    assert np.max(np.abs(residuals)) < 1e-6


def test_sweep_script_prints_residual_and_slope(tmp_path):
    folder = write_sweep(tmp_path / "sweep", pulled(8, -2.6e3))
    code, figures, messages = lock(environment_folder=folder)
    assert code == 0, messages
    assert figures["residual_pct"] == pytest.approx(0.062745, rel=1e-3)
    assert figures["signed_residual_pct"] == pytest.approx(-0.062745, rel=1e-3)
    assert figures["slope_khz_per_mv"] == pytest.approx(13.0, rel=1e-4)
    assert figures["centre_v"] == pytest.approx(CENTRE, abs=1e-9)
    assert figures["worst_v"] == pytest.approx(CENTRE, abs=1e-9)
    assert figures["advance_steps"] == pytest.approx(3.0, abs=1e-3)


# Worst sweep

@pytest.mark.parametrize("order", [("a_small", "b_large"), ("a_large", "b_small")])
def test_summary_picks_the_largest_residual(tmp_path, order):
    for name in order:
        shift = 10e3 if name.endswith("large") else 2.6e3
        write_sweep(tmp_path / name, pulled(8, shift))
    code, figures, messages = lock(tmp_path)
    assert code == 0, messages
    assert figures["residual_pct"] == pytest.approx(10e3 * 16 / 17 / 13e6 / 0.3 * 100, rel=1e-3)
    assert re.search(r"largest residual in \w_large", messages)


@pytest.mark.parametrize("values", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_sweep_in_both_orders(values):
    sweeps = {f"sweep_{k}": {"residual_pct": value} for k, value in enumerate(values)}
    assert sweeps[worst_sweep(sweeps)]["residual_pct"] == 0.2


# Missing and garbled inputs

def test_missing_point_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep", straight(INPUTS))
    (folder / "lock_5.dat").unlink()
    code, figures, messages = lock(environment_folder=folder)
    assert code != 0
    assert "lock_5.dat is missing" in messages
    assert "residual_pct" not in figures


def test_garbled_point_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep", straight(INPUTS))
    shutil.copy(CASES / "lock_garbled.dat", folder / "lock_3.dat")
    code, figures, messages = lock(environment_folder=folder)
    assert code != 0
    assert "lock_3.dat:8: 4 fields" in messages
    assert "residual_pct" not in figures


def test_missing_column_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep", straight(INPUTS))
    time = np.arange(0, 1.5e-6, 0.2e-9)
    write_wrdata(folder / "lock_2.dat", {"time": time, "input": np.full(time.size, INPUTS[2])})
    code, _, messages = lock(environment_folder=folder)
    assert code != 0
    assert "missing column(s) d1" in messages


def test_empty_folders_fail(tmp_path):
    assert lock(environment_folder=tmp_path)[0] != 0
    assert lock(tmp_path)[0] != 0
    assert lock(tmp_path / "absent")[0] != 0
    assert lock()[0] != 0


def test_stalled_ring_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep", straight(INPUTS))
    time = np.arange(0, 1.5e-6, 0.2e-9)
    write_wrdata(folder / "lock_7.dat", {"time": time, "input": np.full(time.size, INPUTS[7]),
                                          "d1": np.full(time.size, 0.4)})
    code, _, messages = lock(environment_folder=folder)
    assert code != 0
    assert "lock_7.dat: 0 rising crossings" in messages


@pytest.mark.parametrize("inputs", [
    CENTRE + np.arange(-4, 5) * 1e-3,
    CENTRE + np.arange(-6, 7) * 0.5e-3,
    0.992 + np.arange(-8, 9) * 0.5e-3,
])
def test_short_or_coarse_sweep_fails(inputs):
    with pytest.raises(MeasurementError):
        check_sweep(inputs)


def test_falling_or_flat_line_fails():
    with pytest.raises(MeasurementError):
        residual_pct(INPUTS, straight(2 * CENTRE - INPUTS))
    with pytest.raises(MeasurementError):
        residual_pct(INPUTS[:2], straight(INPUTS[:2]))
