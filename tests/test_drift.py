"""Temperature drift of the calibrated mean."""

import numpy as np
import pytest

from vcoadc import calibration, drift, model
from vcoadc.measure import CLOCK_HZ, MeasurementError
from vcoadc.word_bench import CALIBRATION_LEVELS

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def line(shift_steps=0.0):
    """Parameters of an ideal feed and a tuning line of 4.5 steps/V, shifted by some steps."""
    vring = np.linspace(0.98, 1.32, 9)
    return model.Parameters(
        feed_vin=np.linspace(1.0, 1.3, 7), feed_vring=np.linspace(1.0, 1.3, 7),
        response_hz=[1e3, 1e7], response=[1.0, 1.0], tune_vring=vring,
        tune_hz=(2.45 + shift_steps + 4.5 * (vring - 1.15)) * CLOCK_HZ / 8,
        slew=1e8, offsets=0.0, jitter=0.0)


def calibrated(parameters):
    sums = [round(parameters.advance(level) * 4096) for level in CALIBRATION_LEVELS]
    return calibration.calibrate(CALIBRATION_LEVELS, sums).raw


def test_coefficients_from_a_log():
    assert drift.read_coefficients(CASES / "drift_model_log.txt") == (
        3749374, 11868789, -561075, 2696358)


def test_log_without_a_whole_set_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cal_c0 = 1\ncal_c1 = 2\ncal_c3 = 4\n")
    with pytest.raises(MeasurementError):
        drift.read_coefficients(log)
    log.write_text("cal_c0 = 1\ncal_c1 = 2\ncal_c2 = 3\ncal_c3 = 4\ncal_c2 = 5\n")
    with pytest.raises(MeasurementError):
        drift.read_coefficients(log)
    with pytest.raises(MeasurementError):
        drift.read_coefficients(tmp_path / "missing.log")


# A 1024-clock mean is within 1/1024 step of the ring's own, 0.072% of this
# line's 1.35-step span
RESOLUTION_PCT = 100 / 1024 / 1.35


def test_same_parameters_read_within_the_calibration():
    parameters = line()
    errors = drift.mean_errors(parameters, calibrated(parameters), [1.05, 1.15, 1.25])
    assert np.all(errors < RESOLUTION_PCT + 0.005)


@pytest.mark.parametrize("shift", [0.045, -0.045])
def test_a_shifted_line_reads_its_shift(shift):
    # 0.045 step at 4.5 steps/V is 10 mV, a third of a percent of the span
    errors = drift.mean_errors(line(shift), calibrated(line()), [1.10, 1.20])
    assert errors == pytest.approx([10 / 3, 10 / 3], abs=0.1)


def test_drift_uses_the_set_of_27_C(tmp_path):
    runs = []
    for name, shift in (("tt_0C_1v80", -0.045), ("tt_27C_1v80", 0.0), ("tt_70C_1v80", 0.09)):
        folder = tmp_path / name
        folder.mkdir()
        parameters = line(shift)
        model.save(folder / "parameters.json", parameters)
        raw = calibrated(parameters)
        (folder / "command.log").write_text(
            "".join(f"cal_c{k} = {value}\n" for k, value in enumerate(raw)))
        runs.append(folder)
    worst = drift.drift(runs)
    assert worst["tt_27C_1v80"] < RESOLUTION_PCT + 0.005
    assert worst["tt_0C_1v80"] == pytest.approx(10 / 3, abs=0.1)
    assert worst["tt_70C_1v80"] == pytest.approx(20 / 3, abs=0.1)


def test_drift_without_the_calibrated_corner_fails(tmp_path):
    folder = tmp_path / "tt_0C_1v80"
    folder.mkdir()
    with pytest.raises(MeasurementError):
        drift.drift([folder])
