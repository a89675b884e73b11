"""Supply shift through the whole-step advances, with synthetic points."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from synthetic import write_wrdata
from vcoadc import ngspice, supply_steps
from vcoadc.measure import MeasurementError, supply_shift, supply_shifts
from vcoadc.supply_steps import (
    Point,
    analysis_seconds,
    check_bracket,
    figures,
    point_frequency,
    predict_input,
    whole_steps,
    worker_count,
    worst_of,
)
from vcoadc.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEVELS = (1.00, 1.15, 1.30)


# Prediction of a whole step's input

@pytest.mark.parametrize("curvature, expected", [
    # 1.5 + 4 x + 2 x^2 = 2 at x = (-4 + sqrt(20)) / 4
    (2.0, 1.0 + (-4 + np.sqrt(20)) / 4),
    # 1.5 + 4 x - 2 x^2 = 2 at x = (4 - sqrt(12)) / 4
    (-2.0, 1.0 + (4 - np.sqrt(12)) / 4),
])
def test_prediction_solves_the_quadratic(curvature, expected):
    x = np.array(LEVELS) - 1.0
    advances = 1.5 + 4 * x + curvature * x ** 2
    assert expected == pytest.approx(1.118034 if curvature > 0 else 1.133975, abs=1e-6)
    assert predict_input(LEVELS, advances, 2) == pytest.approx(expected, abs=1e-9)


def test_prediction_of_a_straight_line():
    advances = [1.5, 2.1, 2.7]
    assert predict_input(LEVELS, advances, 2) == pytest.approx(1.125, abs=1e-9)
    assert predict_input(LEVELS, advances, 2.4) == pytest.approx(1.225, abs=1e-9)


def test_prediction_outside_the_points_fails():
    with pytest.raises(MeasurementError):
        predict_input(LEVELS, [1.5, 2.1, 2.7], 3)
    with pytest.raises(MeasurementError):
        predict_input([1.0, 1.0, 1.3], [1.5, 2.1, 2.7], 2)


def test_whole_steps_lie_strictly_inside():
    assert whole_steps(1.78236, 3.14709) == [2, 3]
    assert whole_steps(2.0, 3.0) == []
    assert whole_steps(1.2, 1.9) == []
    assert whole_steps(1.9, 2.1) == [2]


# Worst shift

@pytest.mark.parametrize("shifts, worst", [((0.1, -0.3), (0.3, 1.1)), ((-0.3, 0.1), (0.3, 1.0))])
def test_worst_of_in_both_orders(shifts, worst):
    assert worst_of([1.0, 1.1], shifts) == pytest.approx(worst)


def base_and_sweeps(advance):
    """Frequencies of the base points and of sweeps about 2 and 3 steps."""
    base = supply_steps.base_points()
    results = {p: advance(p.level, p.supply) * 2.5e6 for p in base}
    steps = {}
    for step, centre in ((2, 1.111), (3, 1.2222)):
        points = supply_steps.sweep_points(step, centre)
        results |= {p: advance(p.level, p.supply) * 2.5e6 for p in points}
        steps[step] = (centre, points)
    return results, base, steps


@pytest.mark.parametrize("pulled", [2, 3])
def test_figures_pick_the_pulled_step(pulled):
    # 4.5 steps a volt and 0.001 steps higher at 1.98 V, with one point of the
    # pulled step's sweep 0.004 steps low at 1.62 V
    centre = {2: 1.111, 3: 1.2222}[pulled]
    def advance(level, supply):
        value = 1.5 + 4.5 * (level - 1.0) + (0.001 if supply > 1.8 else 0.0)
        if supply < 1.8 and level == round(centre - 0.6e-3, 6):
            value -= 0.004
        return value
    out = figures(*base_and_sweeps(advance))
    assert out["base_shift_pct"] == pytest.approx(0.001 / 1.35 * 100, rel=1e-9)
    assert out[f"step_{pulled}_shift_pct"] == pytest.approx(0.005 / 1.35 * 100, rel=1e-9)
    assert out[f"step_{pulled}_worst_v"] == pytest.approx(centre - 0.6e-3, abs=1e-9)
    assert out[f"step_{5 - pulled}_shift_pct"] == pytest.approx(0.001 / 1.35 * 100, rel=1e-9)
    assert out["shift_pct"] == out[f"step_{pulled}_shift_pct"]
    assert out["steps_swept"] == 2


def test_two_runs_at_one_input_fail():
    results, base, steps = base_and_sweeps(lambda level, supply: 1.5 + 4.5 * (level - 1.0))
    copy = Point("again", base[1].level, base[1].supply, 5e-6, 25e-6)
    results[copy] = results[base[1]]
    with pytest.raises(MeasurementError, match="share one input"):
        figures(results, base + [copy], steps)


# Pairing of the supplies

def test_sweep_points_pair_by_their_set_level():
    # 1.0490 and 1.0493 V are one input to 3 decimals and two to 6
    points = [(1.0, 1.62, 4.0e6), (1.0, 1.98, 4.0e6), (1.3, 1.62, 7.0e6), (1.3, 1.98, 7.0e6),
              (1.0490, 1.62, 5.0e6), (1.0490, 1.98, 5.0e6),
              (1.0493, 1.62, 5.0e6), (1.0493, 1.98, 5.03e6)]
    inputs, shifts = supply_shifts(points, 6)
    assert inputs.tolist() == [1.0, 1.049, 1.0493, 1.3]
    assert shifts == pytest.approx([0.0, 0.0, 1.0, 0.0])
    assert supply_shifts(points)[0].size == 3


def test_supply_shift_keeps_its_pairing():
    points = [(1.0, 1.62, 4e6, 0.5), (1.0, 1.98, 4.02e6, 0.5), (1.3, 1.62, 7e6, 0.6),
              (1.3, 1.98, 7e6, 0.6), (1.1493, 1.62, 5e6, 0.55), (1.1493, 1.98, 4.97e6, 0.556)]
    shift_pct, vring_mv = supply_shift(points)
    assert shift_pct == pytest.approx(3e4 / 2.99e6 * 100)
    assert vring_mv == pytest.approx(6.0)


def test_signed_shift_follows_the_high_supply():
    points = [(1.0, 1.98, 4e6), (1.0, 1.62, 4.03e6), (1.3, 1.62, 7.03e6), (1.3, 1.98, 7e6)]
    assert supply_shifts(points)[1] == pytest.approx([-1.0, -1.0])


# Bracket

def test_bracket_passes_across_the_step():
    check_bracket(2, {1.62: [(1.0494, 2.0021), (1.0482, 1.9903)],
                      1.98: [(1.0482, 1.9970), (1.0494, 2.0012)]})


@pytest.mark.parametrize("sweep", [
    {1.62: [(1.0482, 1.9903), (1.0494, 1.9958)], 1.98: [(1.0482, 1.9970), (1.0494, 2.0012)]},
    {1.62: [(1.0482, 1.9903), (1.0494, 2.0012)], 1.98: [(1.0482, 2.0), (1.0494, 2.0)]},
])
def test_bracket_fails_short_of_the_step(sweep):
    with pytest.raises(MeasurementError, match="does not bracket"):
        check_bracket(2, sweep)


# Point files and logs

POINT = Point("step2_0_v162", 1.1098, 1.62, 5e-6, 25e-6)


def write_point(path, frequency, start=5e-6, stop=25e-6):
    time = np.arange(start, stop + 0.5e-9, 1e-9)
    write_wrdata(path, {"time": time, "d1": 0.9 * np.sin(2 * np.pi * frequency * time + 0.3)})


def test_point_frequency_from_whole_cycles(tmp_path):
    write_point(tmp_path / "p.dat", 4.99e6)
    assert point_frequency(tmp_path / "p.dat", POINT) == pytest.approx(4.99e6, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short", "stalled"])
def test_damaged_point_file_fails(tmp_path, damage):
    path = tmp_path / "p.dat"
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        shutil.copy(CASES / "supply_point_garbled.dat", path)
    elif damage == "short":
        write_point(path, 5e6, stop=20e-6)
    elif damage == "stalled":
        time = np.arange(5e-6, 25e-6, 1e-9)
        write_wrdata(path, {"time": time, "d1": np.full(time.size, 0.3)})
    with pytest.raises((DataError, MeasurementError)):
        point_frequency(path, POINT)


def test_analysis_time_is_read_and_bounded():
    assert analysis_seconds("Total analysis time (seconds) = 176.8\n", "p") == pytest.approx(176.8)
    with pytest.raises(DataError, match="no analysis time"):
        analysis_seconds("No. of Data Rows : 51698\n", "p")
    with pytest.raises(DataError, match="over the 300 s"):
        analysis_seconds("Total analysis time (seconds) = 301\n", "p")


@pytest.mark.parametrize("text, jobs", [(None, 1), ("4", 4), (" 2 ", 2)])
def test_worker_count(text, jobs):
    environment = {} if text is None else {"SUPPLY_STEPS_JOBS": text}
    assert worker_count(environment) == jobs


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_bad_worker_count_fails(text):
    with pytest.raises(DataError):
        worker_count({"SUPPLY_STEPS_JOBS": text})


# The whole bench on a fake ngspice

def locked_ring(band, locked_supply=1.98):
    """Advance of 1.5 + 4.5 (vin - 1) steps, 0.001 higher at 1.98 V, and 2 steps
    at locked_supply wherever the ring would lie within band of 2 steps."""
    def advance(level, supply):
        value = 1.5 + 4.5 * (level - 1.0) + (0.001 if supply > 1.8 else 0.0)
        if supply == locked_supply and abs(value - 2) < band:
            value = 2.0
        return value
    return advance


def fake_ngspice(advance, damage=None):
    """A stand-in for ngspice.run that writes the deck's record from advance."""
    def run(folder, deck, name=None):
        text = Path(deck).read_text()
        supply = float(re.search(r"^vsupply vdd 0 (\S+)$", text, re.M).group(1))
        level = float(re.search(r"^vsource source 0 (\S+)$", text, re.M).group(1))
        stop, start = (float(v) for v in re.search(r"^tran 0\.5n (\S+) (\S+)$", text, re.M).groups())
        record = Path(folder) / re.search(r"^wrdata (\S+) d1$", text, re.M).group(1)
        assert re.search(rf"^vclock clock_drive 0 pulse\(0 {supply:.2f} ", text, re.M)
        if damage and damage[0] == Path(deck).stem:
            if damage[1] == "fail":
                raise DataError(f"{Path(deck).stem}: simulation aborted")
            if damage[1] == "garbled":
                shutil.copy(CASES / "supply_point_garbled.dat", record)
            return "Total analysis time (seconds) = 1.0\n"
        write_point(record, advance(level, supply) * 2.5e6, start, stop)
        return "Total analysis time (seconds) = 1.0\n"
    return run


def run_bench(tmp_path, monkeypatch, capsys, advance, damage=None, jobs="3"):
    monkeypatch.setattr(ngspice, "run", fake_ngspice(advance, damage))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SUPPLY_STEPS_JOBS", jobs)
    code = supply_steps.main([])
    captured = capsys.readouterr()
    found = {m.group(1): float(m.group(2))
             for m in re.finditer(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, found, captured.err


def test_bench_finds_a_lock_plateau(tmp_path, monkeypatch, capsys):
    # The mean advance 1.5005 + 4.5 (vin - 1) reaches 2 at 1.111 V. At 1.98 V
    # the ring locks from 1.1104 to 1.1113 V, and the worst is at 1.1104 V,
    # where 1.62 V gives 1.9968 steps: 0.0032 of the 1.35-step span.
    code, found, messages = run_bench(tmp_path, monkeypatch, capsys, locked_ring(0.003))
    assert code == 0, messages
    assert found["step_2_input_v"] == pytest.approx(1.111, abs=1e-9)
    assert found["step_2_shift_pct"] == pytest.approx(0.0032 / 1.35 * 100, rel=1e-4)
    assert found["step_2_worst_v"] == pytest.approx(1.1104, abs=1e-9)
    assert found["base_shift_pct"] == pytest.approx(0.001 / 1.35 * 100, rel=1e-4)
    assert found["shift_pct"] == pytest.approx(0.0032 / 1.35 * 100, rel=1e-4)
    assert found["steps_swept"] == 1
    assert "step2_0_v198: 1.10980 V at 1.98 V, advance 1.99510" in messages
    assert "step2_2_v198: 1.11040 V at 1.98 V, advance 2.00000" in messages


def test_bench_finds_a_plateau_at_the_low_supply(tmp_path, monkeypatch, capsys):
    # Locked at 1.62 V from 1.1107 to 1.1113 V: the worst is at 1.1113 V, where
    # 1.98 V gives 2.00185 steps, against -0.00085 at 1.1107 V and 0.001 unlocked
    code, found, messages = run_bench(tmp_path, monkeypatch, capsys,
                                      locked_ring(0.002, locked_supply=1.62))
    assert code == 0, messages
    assert found["step_2_shift_pct"] == pytest.approx(0.00185 / 1.35 * 100, rel=1e-4)
    assert found["step_2_worst_v"] == pytest.approx(1.1113, abs=1e-9)
    assert found["shift_pct"] == found["step_2_shift_pct"]


def test_bench_without_a_whole_step_reports_the_base_shift(tmp_path, monkeypatch, capsys):
    def advance(level, supply):
        return 2.1 + 2.5 * (level - 1.0) + (0.002 if supply > 1.8 else 0.0)
    code, found, messages = run_bench(tmp_path, monkeypatch, capsys, advance, jobs="1")
    assert code == 0, messages
    assert found["steps_swept"] == 0
    assert found["shift_pct"] == pytest.approx(0.002 / 0.75 * 100, rel=1e-4)
    assert found["base_shift_pct"] == found["shift_pct"]
    assert not any(name.startswith("step_") for name in found)


def test_bench_fails_where_the_sweep_does_not_cross_the_lock(tmp_path, monkeypatch, capsys):
    code, found, messages = run_bench(tmp_path, monkeypatch, capsys, locked_ring(0.006))
    assert code != 0
    assert "does not bracket it at 1.98 V" in messages
    assert not found


@pytest.mark.parametrize("damage, message", [
    (("base_1_v198", "fail"), "simulation aborted"),
    (("step2_4_v162", "missing"), "no such file"),
    (("step2_7_v198", "garbled"), "step2_7_v198.dat:4: 3 fields"),
])
def test_bench_fails_on_a_bad_point(tmp_path, monkeypatch, capsys, damage, message):
    code, found, messages = run_bench(tmp_path, monkeypatch, capsys, locked_ring(0.003), damage)
    assert code != 0
    assert message in messages
    assert not found


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert supply_steps.main([]) != 0
