"""Bench post-processing."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from vcoadc.console import progress, report
from vcoadc.measure import (
    MeasurementError,
    advance_steps,
    clock_instants,
    harmonic_distortion_dbc,
    interval_codes,
    reversals,
    ring_frequency,
    slip_count,
    startup_time,
    supply_shift,
    tuning_fit,
    windows,
)
from vcoadc.sampler_runs import ramp_decisions, threshold
from vcoadc.timing import q_timing, sdc_q_max_delay
from vcoadc.wrdata import DataError, read_wrdata, require

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"


def numbered(folder, prefix):
    """Files PREFIX_NN.dat in the run folder, by number."""
    pattern = re.compile(rf"^{prefix}_(\d+)\.dat$")
    found = sorted((int(m.group(1)), path) for path in Path(folder).iterdir()
                   if (m := pattern.match(path.name)))
    if not found:
        raise DataError(f"{folder}: no {prefix}_NN.dat files")
    return found


def operating_points(folder, columns):
    """Read every point file and yield its number, path and columns."""
    for number, path in numbered(folder, "point"):
        progress(f"reading {path.name}")
        data = read_wrdata(path)
        yield number, path, dict(zip(columns, require(data, columns, path.name)))


def post_tune(folder):
    vin, frequency = [], []
    for number, path, data in operating_points(folder, ["time", "vin", "d1"]):
        vin.append(np.mean(data["vin"]))
        frequency.append(ring_frequency(data["time"], data["d1"]))
        report(f"freq_mhz_{number:02d}", frequency[-1] / 1e6)
    coefficients = tuning_fit(vin, frequency)
    report("hd_dbc", harmonic_distortion_dbc(coefficients))


def post_span(folder):
    advances = []
    for number, path, data in operating_points(folder, ["time", "vin", "d1"]):
        advances.append(float(advance_steps(ring_frequency(data["time"], data["d1"]))))
        report(f"advance_steps_{number:02d}", advances[-1])
    report("advance_min_steps", min(advances))
    report("advance_max_steps", max(advances))


def post_supply(folder):
    points = []
    for number, path, data in operating_points(folder, ["time", "vin", "vring", "vdd", "d1"]):
        points.append((np.mean(data["vin"]), np.mean(data["vdd"]),
                       ring_frequency(data["time"], data["d1"]), np.mean(data["vring"])))
    shift_pct, vring_mv = supply_shift(points)
    report("shift_pct", shift_pct)
    report("vring_shift_mv", vring_mv)


def window_slips(data, start, stop):
    """The columns from start to stop, and slip_count's result over them."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    part = {name: values[inside] for name, values in data.items()}
    result = slip_count(part["time"], part["clk"], part["vdd"],
                        [part[f"d{k}"] for k in range(1, 5)],
                        [part[f"dout{k}"] for k in range(3)])
    return part, result


def post_top(folder):
    """Slips in every settled window of the DC runs, and each window's mean code."""
    columns = ["time", "vin", "vdd", "clk", "d1", "d2", "d3", "d4",
               "dout0", "dout1", "dout2", "window"]
    total, number = 0, 0
    for _, path in numbered(folder, "top"):
        progress(f"reading {path.name}")
        data = dict(zip(columns, require(read_wrdata(path), columns, path.name)))
        for start, stop in windows(data["time"], data["window"], data["vdd"]):
            part, result = window_slips(data, start, stop)
            if result["judged"] == 0:
                raise MeasurementError(f"{path.name}: no clock interval could be judged "
                                       f"from {start * 1e6:.2f} us")
            progress(f"{path.name} from {start * 1e6:.2f} us at {np.mean(part['vin']):.3f} V: "
                     f"{result['slips']} slips in {result['judged']} judged "
                     f"of {result['intervals']} intervals")
            total += result["slips"]
            report(f"vin_{number:02d}", np.mean(part["vin"]))
            report(f"mean_code_{number:02d}", result["mean_code"])
            report(f"judged_{number:02d}", result["judged"])
            report(f"freq_mhz_{number:02d}", ring_frequency(part["time"], part["d1"]) / 1e6)
            number += 1
    report("slips", total)


def post_range(folder):
    """Advance, largest increment and wrapped clocks in the settled window at vin = vdd."""
    columns = ["time", "vin", "vring", "vdd", "clk", "kick", "d1", "d2", "d3", "d4",
               "dout0", "dout1", "dout2", "window"]
    path = Path(folder) / "range.dat"
    progress(f"reading {path.name}")
    data = dict(zip(columns, require(read_wrdata(path), columns, path.name)))
    spans = windows(data["time"], data["window"], data["vdd"])
    if len(spans) != 1:
        raise MeasurementError(f"{path.name}: {len(spans)} windows, one expected")
    start, stop = spans[0]
    part, result = window_slips(data, start, stop)
    # Count wraps on every clock, codes only where judged
    # A ring locked near a half step can leave no clock judged, and the wrap
    # count from the crossings still holds there.
    if result["judged"] == 0:
        progress(f"{path.name}: no clock interval could be judged, so only increments are counted")
    progress(f"{path.name} from {start * 1e6:.2f} us at {np.mean(part['vin']):.3f} V: "
             f"{result['slips']} wrapped or wrong, {result['judged']} judged "
             f"of {result['intervals']} intervals")

    # Take the advance where the watchdog leaves the ring running
    # Near 8 steps q barely moves, so the watchdog kicks a running ring, and
    # the stopped clocks would pull the mean down.
    kicked = part["kick"] > part["vdd"] / 2
    instants = clock_instants(part["time"], part["clk"], part["vdd"])
    kick_clocks = int(np.count_nonzero(np.interp(instants, part["time"], kicked) > 0.5))
    free = longest_run(~kicked)
    if kick_clocks:
        progress(f"{path.name}: kick high at {kick_clocks} clocks, advance taken "
                 f"from {part['time'][free.start] * 1e6:.3f} to "
                 f"{part['time'][free.stop - 1] * 1e6:.3f} us")
    advance = float(advance_steps(ring_frequency(part["time"][free], part["d1"][free])))

    report("advance_steps", advance)
    report("increment_max", result["increment_max"])
    report("mean_code", result["mean_code"])
    report("judged", result["judged"])
    report("wrapped", result["slips"])
    report("kick_clocks", kick_clocks)
    report("vring_v", np.mean(part["vring"]))
    report("vin_v", np.mean(part["vin"]))


def longest_run(flags):
    """Slice of the longest run of true samples."""
    flags = np.concatenate(([False], np.asarray(flags, dtype=bool), [False]))
    edges = np.flatnonzero(np.diff(flags.astype(int)))
    if edges.size == 0:
        raise MeasurementError("no sample is free of the kick")
    starts, stops = edges[0::2], edges[1::2]
    best = int(np.argmax(stops - starts))
    return slice(int(starts[best]), int(stops[best]))


def post_ramp(folder):
    columns = ["time", "vin", "vdd", "clk", "dout0", "dout1", "dout2"]
    path = Path(folder) / "ramp.dat"
    progress(f"reading {path.name}")
    data = dict(zip(columns, require(read_wrdata(path), columns, path.name)))
    instants = clock_instants(data["time"], data["clk"], data["vdd"])
    codes = interval_codes(data["time"], [data[f"dout{k}"] for k in range(3)],
                           data["vdd"], instants)
    count, means = reversals(codes)
    progress(f"{means.size} blocks, mean code {means[0]:.3f} to {means[-1]:.3f}")
    report("reversals", count)


def post_startup(folder):
    columns = ["time", "vring", "vdd", "d1", "d2", "d3", "d4", "mark"]
    times = []
    for number, path in numbered(folder, "startup"):
        progress(f"reading {path.name}")
        data = dict(zip(columns, require(read_wrdata(path), columns, path.name)))
        try:
            seconds = startup_time(data["time"], data["mark"], data["vdd"], data["vring"],
                                   [data[f"d{k}"] for k in range(1, 5)])
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None
        times.append(seconds * 1e6)
        report(f"time_us_{number:02d}", times[-1])
    report("time_us", max(times))


def post_core(folder, sdc=SDC):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise DataError("environment lacks SIGNOFF_VDD")
    settle = sdc_q_max_delay(sdc)
    columns = ["time", "clk", "q0", "q1", "q2", "q3"]
    shortest, longest, held = [], [], True
    for number, path in numbered(folder, "core"):
        progress(f"reading {path.name}")
        data = dict(zip(columns, require(read_wrdata(path), columns, path.name)))
        bits = [data[f"q{k}"] for k in range(4)]
        for k, (low, high, ok) in enumerate(q_timing(data["time"], data["clk"], vdd, bits, settle)):
            if not ok:
                progress(f"level {number} q{k} changes outside its window")
            report(f"tcq_min_ns_q{k}", low * 1e9)
            report(f"tcq_max_ns_q{k}", high * 1e9)
            shortest.append(low)
            longest.append(high)
            held = held and ok
    report("tcq_min_ns", min(shortest) * 1e9)
    report("tcq_max_ns", max(longest) * 1e9)
    report("settle_ns", settle * 1e9)
    report("hold_ok", int(held))


def ramp_turns(time, differential):
    """Start of the ramp and the time of one way, from its floor and its peak."""
    peak = int(np.argmax(differential))
    floor = differential[0]
    if not differential[peak] > floor:
        raise MeasurementError("the input never ramps up")
    flat = np.nonzero(differential[:peak] <= floor)[0]
    if flat.size == 0:
        raise MeasurementError("the input ramps from the first sample, with no floor to start from")
    start = time[flat[-1]]
    if not differential[-1] < differential[peak]:
        raise MeasurementError("the input never ramps back down")
    return start, time[peak] - start


def post_sampler_band(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise DataError("environment lacks SIGNOFF_VDD")
    path = Path(folder) / "band.dat"
    progress(f"reading {path.name}")
    columns = ["time", "clock_drive", "differential", "q"]
    time, clock, differential, q = require(read_wrdata(path), columns, path.name)
    start, ramp = ramp_turns(time, differential)
    times, inputs, decisions = ramp_decisions(time, clock, differential, q, vdd)
    progress(f"{decisions.size} decisions over {ramp * 1e6:.2f} us each way")
    found = threshold(times, inputs, decisions, start, ramp)
    report("offset_mv", found.offset * 1e3)
    report("band_mv", found.band * 1e3)
    report("rising_mv", found.rising * 1e3)
    report("falling_mv", found.falling * 1e3)


BENCHES = {
    "core": post_core,
    "tune": post_tune,
    "span": post_span,
    "supply": post_supply,
    "top": post_top,
    "ramp": post_ramp,
    "range": post_range,
    "startup": post_startup,
    "sampler_band": post_sampler_band,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        progress(f"usage: python3 -m vcoadc.post {{{','.join(BENCHES)}}}")
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        progress("SIGNOFF_DIR does not name a run folder")
        return 1
    try:
        BENCHES[argv[0]](folder)
    except (DataError, MeasurementError) as error:
        progress(f"{argv[0]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
