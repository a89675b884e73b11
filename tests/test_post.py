"""Post script tests on generated run folders."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from vcoadc.wrdata import read_wrdata
from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def post(bench, folder, **extra):
    """Run the post script and return its exit code, figures and messages."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **extra)
    result = subprocess.run([sys.executable, "-m", "vcoadc.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stderr


def write_point(folder, number, vin, frequency, vdd=synthetic.VDD, vring=None):
    time = np.arange(0, 2e-6, 0.1e-9)
    write_wrdata(folder / f"point_{number:02d}.dat", {
        "time": time,
        "vin": np.full(time.size, vin),
        "vring": np.full(time.size, vin if vring is None else vring),
        "vdd": np.full(time.size, vdd),
        "d1": 1.1 * np.sin(2 * np.pi * frequency * time + 0.3),
    })


# Tuning curve

def test_tune_prints_distortion(tmp_path):
    coefficients = [8e6, 12e6, -4e6, 20e6]
    for number, vin in enumerate(np.linspace(1.00, 1.30, 9)):
        write_point(tmp_path, number, vin,
                    np.polynomial.polynomial.polyval(vin - 1.15, coefficients))
    code, figures, messages = post("tune", tmp_path)
    assert code == 0, messages
    # HD2 11250 Hz, HD3 2109.4 Hz, fundamental 906328 Hz
    assert figures["hd_dbc"] == pytest.approx(-37.973, abs=0.05)
    assert figures["freq_mhz_00"] == pytest.approx(6.0425, rel=1e-4)


# Advance over the span

@pytest.mark.parametrize("order", [(6e6, 9.5e6), (9.5e6, 6e6)])
def test_span_prints_least_and_largest_advance(tmp_path, order):
    for number, frequency in enumerate(order):
        write_point(tmp_path, number, 1.0 + 0.3 * number, frequency)
    code, figures, messages = post("span", tmp_path)
    assert code == 0, messages
    assert figures["advance_min_steps"] == pytest.approx(2.4, rel=1e-4)
    assert figures["advance_max_steps"] == pytest.approx(3.8, rel=1e-4)


# Supply shift

def test_supply_prints_shift_and_vring(tmp_path):
    number = 0
    for vdd, extra in ((1.62, 0.0), (1.98, 6e3)):
        for vin, frequency in ((1.00, 6e6), (1.15, 8e6), (1.30, 10e6)):
            shift = extra if vin == 1.15 else 0.0
            write_point(tmp_path, number, vin, frequency + shift, vdd, vin + shift * 2e-8)
            number += 1
    code, figures, messages = post("supply", tmp_path)
    assert code == 0, messages
    assert figures["shift_pct"] == pytest.approx(0.15, rel=2e-3)
    assert figures["vring_shift_mv"] == pytest.approx(0.12, rel=1e-3)


# Whole converter at DC

def write_top(folder, number, frequency, **options):
    columns, edges, codes = synthetic.converter(frequency, **options)
    write_wrdata(folder / f"top_{number:02d}.dat", columns)


def test_top_counts_no_slip_on_a_correct_converter(tmp_path):
    for number, frequency in enumerate((6.1e6, 7.7e6, 9.4e6)):
        write_top(tmp_path, number, frequency)
    code, figures, messages = post("top", tmp_path)
    assert code == 0, messages
    assert figures["slips"] == 0
    assert figures["mean_code_01"] == pytest.approx(3.08, abs=0.03)
    assert figures["freq_mhz_02"] == pytest.approx(9.4, rel=1e-3)


def test_top_counts_a_dropped_step(tmp_path):
    write_top(tmp_path, 0, 6.1e6)
    write_top(tmp_path, 1, 7.7e6, dropped=70)
    code, figures, messages = post("top", tmp_path)
    assert code == 0, messages
    assert figures["slips"] == 1


@pytest.mark.parametrize("error", ["dropped", "gained"])
def test_top_counts_one_wrong_code_in_windows_of_the_bench(tmp_path, error):
    clocks = synthetic.top_clocks()
    write_top(tmp_path, 0, 5.3e6, clocks=clocks)
    write_top(tmp_path, 1, 6.25e6, clocks=clocks, phase0=0.0, **{error: clocks // 2})
    write_top(tmp_path, 2, 9.4e6, clocks=clocks)
    code, figures, messages = post("top", tmp_path)
    assert code == 0, messages
    assert figures["slips"] == 1
    assert figures["judged_01"] >= clocks - 5
    assert figures["mean_code_01"] == pytest.approx(2.5, abs=0.1)


def test_top_judges_only_inside_the_window(tmp_path):
    edge = synthetic.FIRST_EDGE + 80 * synthetic.CLOCK_PERIOD
    write_top(tmp_path, 0, 7.7e6, dropped=20, window_from=edge)
    code, figures, messages = post("top", tmp_path)
    assert code == 0, messages
    assert figures["slips"] == 0
    assert figures["judged_00"] < 80


def test_top_without_a_window_fails(tmp_path):
    columns, edges, codes = synthetic.converter(6.1e6, clocks=40)
    columns["window"] = np.zeros(columns["time"].size)
    write_wrdata(tmp_path / "top_00.dat", columns)
    code, figures, messages = post("top", tmp_path)
    assert code != 0
    assert "window never rises" in messages


# Input at the supply

def write_range(folder, frequency, vring=1.72, kick_at=None, stall=False, **options):
    """One range run. kick_at holds kick high over four clocks from that edge on.

    With stall the ring stops while kick is high, as a kicked ring does.
    """
    options.setdefault("clocks", synthetic.range_clocks())
    columns, edges, codes = synthetic.converter(frequency, **options)
    time = columns["time"]
    kick = np.zeros(time.size)
    if kick_at is not None:
        begin, end = edges[kick_at] - 10e-9, edges[kick_at + 3] + 10e-9
        kick = np.where((time > begin) & (time < end), synthetic.VDD, 0.0)
        if stall:
            held = np.clip(time - begin, 0, end - begin)
            phase = options.get("phase0", 0.03) + frequency * (time - held)
            for k, stage in enumerate(synthetic.ring_stages(phase), 1):
                columns[f"d{k}"] = stage
    columns["vring"] = np.full(time.size, vring)
    columns["kick"] = kick
    write_wrdata(folder / "range.dat", columns)
    return edges, codes


def test_range_prints_advance_increment_and_vring(tmp_path):
    write_range(tmp_path, 16e6, vring=1.72)
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["advance_steps"] == pytest.approx(6.4, rel=1e-3)
    assert figures["increment_max"] == 7
    assert figures["wrapped"] == 0
    assert figures["kick_clocks"] == 0
    assert figures["judged"] > 0
    assert figures["vring_v"] == pytest.approx(1.72)


@pytest.mark.parametrize("phase0, place", [(0.3, 1), (0.15, 6), (0.0, 11)])
def test_range_catches_one_wrapped_clock(tmp_path, phase0, place):
    # At 7.04 steps a clock one interval in 25 advances by 8 and reads 0
    frequency = 17.6e6
    edges, codes = write_range(tmp_path, frequency, phase0=phase0)
    increments = np.diff(np.floor(8 * (phase0 + frequency * (edges + 0.2e-9))))
    assert np.flatnonzero(increments[:16] >= 8).tolist() == [place]
    assert codes[place] == 0
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["wrapped"] == 1
    assert figures["increment_max"] == 8
    assert figures["advance_steps"] == pytest.approx(7.04, rel=1e-3)


def test_range_catches_a_wrong_code(tmp_path):
    write_range(tmp_path, 6.25e6, phase0=0.0, gained=8)
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["wrapped"] == 1
    assert figures["increment_max"] == 3


def test_range_wraps_every_clock_past_eight_steps(tmp_path):
    write_range(tmp_path, 20.6e6)
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["increment_max"] == 9
    assert figures["wrapped"] >= 14
    assert figures["advance_steps"] == pytest.approx(8.24, rel=1e-3)


@pytest.mark.parametrize("kick_at", [3, 12])
def test_range_takes_the_advance_outside_a_kick(tmp_path, kick_at):
    write_range(tmp_path, 16e6, kick_at=kick_at, stall=True)
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["kick_clocks"] == 4
    assert figures["advance_steps"] == pytest.approx(6.4, rel=2e-3)


def test_range_counts_wraps_where_no_clock_is_judged(tmp_path):
    # At 5.5 steps a crossing 0.5 ns after every other edge leaves each interval
    # with one edge inside the aperture
    frequency = 13.75e6
    edge = synthetic.FIRST_EDGE + 4 * synthetic.CLOCK_PERIOD
    phase0 = 5 / 8 - frequency * (edge + 0.5e-9)
    write_range(tmp_path, frequency, phase0=phase0)
    code, figures, messages = post("range", tmp_path)
    assert code == 0, messages
    assert figures["judged"] == 0
    assert figures["wrapped"] == 0
    assert figures["increment_max"] == 6
    assert "no clock interval could be judged" in messages


def test_range_without_its_file_fails(tmp_path):
    write_top(tmp_path, 0, 6.1e6)
    code, figures, messages = post("range", tmp_path)
    assert code != 0
    assert "range.dat" in messages
    assert "advance_steps" not in figures


def test_range_garbled_fails(tmp_path):
    write_range(tmp_path, 16e6)
    path = tmp_path / "range.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40]
    path.write_text("\n".join(lines) + "\n")
    code, figures, messages = post("range", tmp_path)
    assert code != 0
    assert "range.dat:201" in messages
    assert figures == {}


def test_range_without_kick_column_fails(tmp_path):
    columns, edges, codes = synthetic.converter(16e6, clocks=synthetic.range_clocks())
    columns["vring"] = np.full(columns["time"].size, 1.72)
    write_wrdata(tmp_path / "range.dat", columns)
    code, figures, messages = post("range", tmp_path)
    assert code != 0
    assert "kick" in messages


def test_range_with_two_windows_fails(tmp_path):
    write_range(tmp_path, 16e6)
    path = tmp_path / "range.dat"
    data = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    names = header.split()
    time = data[:, names.index("time")]
    gap = (time > 0.4e-6) & (time < 0.5e-6)
    data[gap, names.index("window")] = 0.0
    np.savetxt(path, data, fmt="% .8e", header=header, comments="")
    code, figures, messages = post("range", tmp_path)
    assert code != 0
    assert "2 windows" in messages


# Ramp

def write_ramp(folder, codes):
    clocks = len(codes) + 4
    stop = synthetic.FIRST_EDGE + (clocks + 0.5) * synthetic.CLOCK_PERIOD
    time = np.arange(0, stop, 0.25e-9)
    edges = synthetic.clock_edges(stop)
    columns = {"time": time, "vin": np.linspace(1.0, 1.3, time.size),
               "vdd": np.full(time.size, synthetic.VDD), "clk": synthetic.clock_wave(time)}
    for bit, wave in enumerate(synthetic.dout_waves(time, edges, codes, 3)):
        columns[f"dout{bit}"] = wave
    write_wrdata(folder / "ramp.dat", columns)


def test_ramp_counts_falls_of_the_block_mean(tmp_path):
    codes = np.repeat([2, 3, 2, 3, 4], 64)
    write_ramp(tmp_path, codes)
    code, figures, messages = post("ramp", tmp_path)
    assert code == 0, messages
    assert figures["reversals"] == 1


def test_ramp_rising_has_no_reversal(tmp_path):
    write_ramp(tmp_path, np.repeat([2, 2, 3, 4], 64))
    code, figures, messages = post("ramp", tmp_path)
    assert code == 0, messages
    assert figures["reversals"] == 0


# Start-up

def write_startup(folder, number, event, onset):
    time = np.arange(0, 4e-6, 0.1e-9)
    amplitude = np.where(time < onset, 0.02, 1.0)
    columns = {"time": time, "vring": np.full(time.size, 1.15),
               "vdd": np.full(time.size, synthetic.VDD)}
    for k, stage in enumerate(synthetic.ring_stages(8e6 * time, amplitude), 1):
        columns[f"d{k}"] = stage
    columns["mark"] = np.where(time < event, 0.0, synthetic.VDD)
    write_wrdata(folder / f"startup_{number:02d}.dat", columns)


@pytest.mark.parametrize("order", [(1.0625e-6, 2.0e-6), (2.0e-6, 1.0625e-6)])
def test_startup_prints_the_worst_scenario(tmp_path, order):
    for number, onset in enumerate(order):
        write_startup(tmp_path, number, 0.5e-6, onset)
    code, figures, messages = post("startup", tmp_path)
    assert code == 0, messages
    assert figures["time_us"] == pytest.approx(1.5, abs=1e-3)
    assert min(figures["time_us_00"], figures["time_us_01"]) == pytest.approx(0.5625, abs=1e-3)


def test_startup_without_oscillation_fails(tmp_path):
    write_startup(tmp_path, 0, 0.5e-6, 9e-6)
    code, figures, messages = post("startup", tmp_path)
    assert code != 0
    assert "startup_00.dat" in messages
    assert "time_us" not in figures


# Missing and garbled inputs

# Sampler threshold and chatter band

def write_band(folder, rising, falling, up_band=None, down_band=None, span=5e-3, step=0.1e-3):
    """A sampler on a ramp up and back down, with its decisions held on q.

    On the way up it decides high above rising, and on the way down above
    falling. Inside a band (low, high) its decisions alternate, high first.
    """
    start = 0.2e-6
    ramp = 2 * span / step * synthetic.CLOCK_PERIOD
    time = synthetic.time_axis(start + 2 * ramp + 0.1e-6, 0.5e-9)
    differential = np.interp(time, [0, start, start + ramp, start + 2 * ramp],
                             [-span, -span, span, -span])
    edges = synthetic.clock_edges(time[-1])
    inputs = np.interp(edges, time, differential)
    decisions = np.zeros(edges.size, dtype=int)
    for way, level, band in ((edges < start + ramp, rising, up_band),
                             (edges >= start + ramp, falling, down_band)):
        decisions[way] = inputs[way] > level
        if band is not None:
            inside = way & (inputs > band[0]) & (inputs < band[1])
            decisions[inside] = np.cumsum(inside)[inside] % 2
    held = np.searchsorted(edges + 5e-9, time) - 1
    q = np.where(held >= 0, decisions[np.clip(held, 0, None)], 0) * synthetic.VDD
    write_wrdata(folder / "band.dat", {"time": time, "clock_drive": synthetic.clock_wave(time),
                                       "differential": differential, "q": q})


def band(folder):
    return post("sampler_band", folder, SIGNOFF_VDD=str(synthetic.VDD))


@pytest.mark.parametrize("rising, falling", [(1.2e-3, 0.4e-3), (0.4e-3, 1.2e-3)])
def test_sampler_band_of_a_clean_ramp_gives_both_fifty_percent_points(tmp_path, rising, falling):
    write_band(tmp_path, rising, falling)
    code, figures, messages = band(tmp_path)
    assert code == 0, messages
    assert figures["rising_mv"] == pytest.approx(rising * 1e3, abs=0.01)
    assert figures["falling_mv"] == pytest.approx(falling * 1e3, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.8, abs=0.01)
    # The band holds the hysteresis less one step of the ramp
    assert figures["band_mv"] == pytest.approx(0.7, abs=0.01)


def test_sampler_band_of_one_clean_step_is_zero(tmp_path):
    write_band(tmp_path, -1.2e-3, -1.2e-3)
    code, figures, messages = band(tmp_path)
    assert code == 0, messages
    assert figures["offset_mv"] == pytest.approx(-1.2, abs=0.01)
    assert figures["band_mv"] == 0


def test_sampler_band_spans_the_mixed_decisions_of_both_ways(tmp_path):
    write_band(tmp_path, 2.5e-3, 0.5e-3, up_band=(0.5e-3, 2.5e-3), down_band=(-1.5e-3, 0.5e-3))
    code, figures, messages = band(tmp_path)
    assert code == 0, messages
    assert figures["band_mv"] == pytest.approx(2.45 + 1.35, abs=0.01)
    assert figures["rising_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["falling_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.01)


def test_sampler_band_short_of_the_ramp_fails(tmp_path):
    write_band(tmp_path, 1e-3, -6e-3)
    code, figures, messages = band(tmp_path)
    assert code != 0
    assert "chatter band" in messages
    assert figures == {}


def test_sampler_band_without_a_ramp_fails(tmp_path):
    write_band(tmp_path, 1e-3, 1e-3)
    path = tmp_path / "band.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    flat = [" ".join(row[:2] + ["-5e-03"] + row[3:]) for row in rows]
    path.write_text("\n".join([lines[0]] + flat) + "\n")
    code, figures, messages = band(tmp_path)
    assert code != 0
    assert "never ramps" in messages
    assert figures == {}


def test_sampler_band_needs_q_and_the_supply(tmp_path):
    write_band(tmp_path, 1e-3, 1e-3)
    code, figures, messages = post("sampler_band", tmp_path)
    assert code != 0
    assert "SIGNOFF_VDD" in messages
    data = read_wrdata(tmp_path / "band.dat")
    del data["q"]
    write_wrdata(tmp_path / "band.dat", data)
    code, figures, messages = band(tmp_path)
    assert code != 0
    assert "q" in messages
    assert figures == {}


@pytest.mark.parametrize("bench", ["tune", "span", "supply", "top", "range", "ramp", "startup",
                                   "sampler_band"])
def test_empty_run_folder_fails(tmp_path, bench):
    code, figures, messages = post(bench, tmp_path)
    assert code != 0
    assert figures == {}
    assert messages


def test_garbled_point_fails(tmp_path):
    write_point(tmp_path, 0, 1.0, 6e6)
    write_point(tmp_path, 1, 1.3, 9.5e6)
    path = tmp_path / "point_01.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30]
    path.write_text("\n".join(lines) + "\n")
    code, figures, messages = post("span", tmp_path)
    assert code != 0
    assert "point_01.dat:101" in messages
    assert "advance_min_steps" not in figures


def test_missing_column_fails(tmp_path):
    columns, edges, codes = synthetic.converter(6.1e6, clocks=20)
    del columns["d3"]
    write_wrdata(tmp_path / "top_00.dat", columns)
    code, figures, messages = post("top", tmp_path)
    assert code != 0
    assert "d3" in messages


def test_unknown_bench_is_refused(tmp_path):
    code, figures, messages = post("nobench", tmp_path)
    assert code == 2
    assert "usage" in messages


def test_missing_run_folder_fails(tmp_path):
    code, figures, messages = post("tune", tmp_path / "absent")
    assert code != 0
