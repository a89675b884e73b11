"""Block runs for the model."""

import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vcoadc import ngspice
from vcoadc.agreement import continuous_phase
from vcoadc.measure import (
    MeasurementError,
    STEPS_PER_CYCLE,
    SPAN_HIGH,
    SPAN_LOW,
    SPAN_MID,
    crossing_times,
)
from vcoadc.model import Parameters
from vcoadc.wrdata import DataError, read_wrdata, require

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"

# Ring supply levels of the tuning runs, a little wider than the input span so
# that the feed's offset stays inside the fit
TUNE_LEVELS = np.linspace(SPAN_LOW - 0.02, SPAN_HIGH + 0.02, 9)
FIRST_START = 0.5e-6
LEVEL_HOLD = 1.0e-6
LEVEL_SKIP = 0.15e-6
PROBE_SPAN = 1.6e-6
PROBE_HZ = 5e6
PROBE_V = 10e-3

FEED_LEVELS = np.linspace(SPAN_LOW, SPAN_HIGH, 7)


def progress(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Corner:
    """Where the block runs take their models and cells from."""

    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, folder=None):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DataError(f"environment lacks {', '.join(missing)}")
        folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


def fill(template, values):
    """Deck text from a template whose fields are written @NAME@."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise DataError(f"{template}: unfilled field {leftover.group(0)}")
    return text


def simulate(corner, name, values):
    """Write one deck into the run folder from its template and run it."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(fill(DECKS / f"{name}.sp", values))
    return ngspice.run(corner.folder, deck)


def common_paths(corner):
    return {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT}


def spaced(values):
    return " ".join(f"{value:.4f}" for value in values)


@dataclass
class CoreRun:
    """One ring supply level of the drawn core."""

    vring: float
    frequency: float
    current: float
    slew: float
    crossing: float


def crossing_slope(time, signal):
    """Mean magnitude of the slope of signal at its zero crossings, per second."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 2:
        raise MeasurementError(f"{index.size} crossings, at least 2 needed for a slope")
    slopes = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def crossing_level(time, positive, negative):
    """Mean common-mode level of a differential pair at its crossings."""
    instants = crossing_times(time, np.asarray(positive) - np.asarray(negative), 0.0, "both")
    if instants.size < 2:
        raise MeasurementError(f"{instants.size} crossings, at least 2 needed for a level")
    return float(np.mean(np.interp(instants, time, positive)))


def whole_cycles(time, stages):
    """Start, end and frequency of the whole ring cycles in a record.

    Every stage crossing is one step of the phase, so the record's first
    crossing and the last one a whole number of cycles later bound those
    cycles, even when a slow ring gives fewer than three periods of one stage.
    """
    instants, phase = continuous_phase(time, stages)
    cycles = int((phase[-1] - phase[0]) // STEPS_PER_CYCLE)
    if cycles < 1:
        raise MeasurementError("the record holds less than one ring cycle")
    end = int(np.argmax(phase >= phase[0] + cycles * STEPS_PER_CYCLE))
    return instants[0], instants[end], cycles / (instants[end] - instants[0])


def mean_between(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def core_schedule(levels=TUNE_LEVELS):
    """The ring supply's steps and the window kept at each, then the probe's.

    The first level also holds the ring's start-up after the kick. Each later
    step is kept from LEVEL_SKIP after it, which the ring needs to settle on
    its new supply. Returns the PWL points, the level windows, the probe's
    window and the run's end.
    """
    points, windows = [], []
    start = 0.0
    for number, level in enumerate(levels):
        stop = (FIRST_START if number == 0 else start) + LEVEL_HOLD
        points += [(start, level), (stop, level)]
        windows.append((FIRST_START if number == 0 else start + LEVEL_SKIP, stop))
        start = stop + 1e-9
    probe = (start + LEVEL_SKIP, start + LEVEL_SKIP + PROBE_SPAN)
    points += [(start, SPAN_MID), (probe[1], SPAN_MID)]
    return points, windows, probe, probe[1]


def between(data, start, stop):
    """The columns of a record from start to stop."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"the record holds too few points from {start:.3g} to {stop:.3g} s")
    return {name: column[inside] for name, column in data.items()}


def core_point(data, source):
    """Frequency, mean ring supply and current, slew and crossing level of one level."""
    names = ["time", "ring", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4", "current"]
    time, ring, p1, n1, p2, n2, p3, n3, p4, n4, current = require(data, names, source)
    start, stop, frequency = whole_cycles(time, [p1 - n1, n2 - p2, p3 - n3, n4 - p4])
    return CoreRun(
        vring=mean_between(time, ring, start, stop),
        frequency=frequency,
        current=mean_between(time, current, start, stop),
        slew=crossing_slope(time, p1 - n1),
        crossing=crossing_level(time, p1, n1),
    )


def probe_capacitance(data, frequency=PROBE_HZ, amplitude=PROBE_V):
    """Ring conductance and capacitance seen on its supply, from the probe run.

    The supply current is projected on the probe sine under a Hann window.
    The in-phase part over the amplitude is the conductance (S) and the
    quadrature part over 2 pi f times the amplitude is the capacitance (F).
    """
    time, drive, current = require(data, ["time", "ring_drive", "current"], "probe")
    grid = np.linspace(time[0], time[-1], 8192)
    current = np.interp(grid, time, current)
    ring = np.interp(grid, time, drive)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (grid - grid[0]) / (grid[-1] - grid[0]))
    weight = np.mean(window)

    # Find the probe's phase from the drive itself
    arg = 2 * np.pi * frequency * grid
    drive_in = 2 * np.mean(ring * np.sin(arg) * window) / weight
    drive_q = 2 * np.mean(ring * np.cos(arg) * window) / weight
    if np.hypot(drive_in, drive_q) < 0.5 * amplitude:
        raise MeasurementError("the probe sine is missing from the drive")
    reference = np.exp(1j * np.arctan2(drive_q, drive_in))
    current_in = 2 * np.mean(current * np.sin(arg) * window) / weight
    current_q = 2 * np.mean(current * np.cos(arg) * window) / weight
    phasor = complex(current_in, current_q) / reference / np.hypot(drive_in, drive_q)
    return phasor.real, phasor.imag / (2 * np.pi * frequency)


def run_core(corner):
    """The drawn core at each ring supply level, and its capacitance at mid-span."""
    points, windows, probe, stop = core_schedule()
    simulate(corner, "core", common_paths(corner) | {
        "STEPS": " ".join(f"{time:.6g} {level:.4f}" for time, level in points),
        "PROBE_FROM": f"{probe[0]:.6g}",
        "START": f"{FIRST_START:.3g}",
        "STOP": f"{stop:.6g}",
    })
    data = read_wrdata(corner.folder / "core.dat")
    runs = [core_point(between(data, *window), f"core.dat level {number}")
            for number, window in enumerate(windows)]
    conductance, capacitance = probe_capacitance(between(data, *probe))
    return runs, conductance, capacitance


def ring_standin(points, level):
    """Ring conductance (S) and current source (A) that match its average current near level.

    The conductance is the slope of the average current against the ring
    supply between the two tuning levels around level, and the source makes
    up the rest, so the stand-in draws the ring's own current at level.
    """
    vring = np.array([point.vring for point in points])
    current = np.array([point.current for point in points])
    order = np.argsort(vring)
    vring, current = vring[order], current[order]
    upper = int(np.clip(np.searchsorted(vring, level), 1, vring.size - 1))
    slope = (current[upper] - current[upper - 1]) / (vring[upper] - vring[upper - 1])
    if slope <= 0:
        raise MeasurementError(f"the ring's current does not rise with its supply near {level} V")
    return slope, float(np.interp(level, vring, current)) - slope * level


# Frequencies of the feed's closed-loop response
RESPONSE_HZ = [1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7]


def feed_control(points, capacitance):
    """Control lines of the feed deck: one operating point a level, then the response."""
    lines = []
    for level in FEED_LEVELS:
        conductance, source = ring_standin(points, level)
        lines += [
            f"alterparam vlevel = {level:.4f}",
            f"alterparam gring = {conductance:.6e}",
            f"alterparam iring = {source:.6e}",
            f"alterparam cring = {capacitance:.6e}",
            "reset",
            "op",
            "let offset_uv = ( v(vring) - v(vin) ) * 1e6",
            f'echo "feed_dc {level:.4f} $&offset_uv"',
        ]
    conductance, source = ring_standin(points, SPAN_MID)
    lines += [
        f"alterparam vlevel = {SPAN_MID:.4f}",
        f"alterparam gring = {conductance:.6e}",
        f"alterparam iring = {source:.6e}",
        "reset",
        "ac dec 10 500 20meg",
        "let response_re = real(v(vring))",
        "let response_im = imag(v(vring))",
    ]
    for number, frequency in enumerate(RESPONSE_HZ):
        lines += [
            f"meas ac re_{number} find response_re at={frequency:g}",
            f"meas ac im_{number} find response_im at={frequency:g}",
            f'echo "feed_ac {frequency:g} $&re_{number} $&im_{number}"',
        ]
    return "\n".join(lines)


def parse_lines(text, tag, fields, name):
    """Rows of numbers from log lines that start with tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DataError(f"{name}: unparsed line {line.strip()!r}") from None
        if len(values) != fields or not np.all(np.isfinite(values)):
            raise DataError(f"{name}: unparsed line {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise DataError(f"{name}: no {tag} lines")
    return np.array(rows)


def run_feed(corner, points, capacitance):
    """DC transfer and closed-loop response of the feed with the ring's stand-in."""
    text = simulate(corner, "feed", common_paths(corner) | {
        "POINTS": feed_control(points, capacitance),
    })
    dc = parse_lines(text, "feed_dc", 2, "feed")
    ac = parse_lines(text, "feed_ac", 3, "feed")
    if dc.shape[0] != len(FEED_LEVELS) or ac.shape[0] != len(RESPONSE_HZ):
        raise DataError("feed: some operating points or frequencies are missing")
    return dc[:, 0], dc[:, 0] + dc[:, 1] * 1e-6, ac[:, 0], ac[:, 1] + 1j * ac[:, 2]


SAMPLER_RAMP = 6e-6
SAMPLER_START = 0.2e-6


def sampler_lines(count):
    lines = []
    for k in range(count):
        lines += [f"rclock{k} clock_drive clk{k} 100",
                  f"xsampler{k} dp dn clk{k} pbias q{k} vdd 0 sampler"]
    return "\n".join(lines), " ".join(f"q{k}" for k in range(count))


def decision_turn(time, clock, differential, q, vdd):
    """Input at which a sampler's decision turns, from a rising input ramp.

    The decision of each clock is read just before the next rising edge, and
    the input at the clock's own edge. The turn lies midway between the
    inputs of the last low decision and the first high one after it.
    """
    edges = crossing_times(time, clock, vdd / 2, "rising")
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} clock edges, too few")
    inputs = np.interp(edges[:-1], time, differential)
    decisions = np.interp(edges[1:] - 1e-9, time, q) > vdd / 2
    turns = np.nonzero(~decisions[:-1] & decisions[1:])[0]
    if turns.size == 0:
        raise MeasurementError("the decision never turns high along the ramp")
    last = turns[-1]
    return float((inputs[last] + inputs[last + 1]) / 2)


def run_samplers(corner, count, crossing, vdd):
    """Offset (V) of each of count samplers about the ring's crossing level."""
    instances, saved = sampler_lines(count)
    simulate(corner, "sampler", common_paths(corner) | {
        "SAMPLERS": instances,
        "SAVED": saved,
        "STOP": f"{SAMPLER_START + SAMPLER_RAMP + 0.1e-6:.3g}",
    } | {"VCM": f"{crossing:.4f}"})
    data = read_wrdata(corner.folder / "sampler.dat")
    time, clock, differential = require(data, ["time", "clock_drive", "differential"],
                                        "sampler.dat")
    return np.array([decision_turn(time, clock, differential, data_column(data, f"q{k}"), vdd)
                     for k in range(count)])


def data_column(data, name):
    return require(data, [name], "sampler.dat")[0]


def integrated_noise(frequency, spectrum):
    """RMS of a noise spectral density (per root hertz) over its frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(spectrum, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise spectrum needs rising frequencies")
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2))


def run_stage_noise(corner, crossing, level):
    """Differential output noise (V rms) of one stage held at its crossing point."""
    text = simulate(corner, "stage_noise", common_paths(corner) | {
        "VCM": f"{crossing:.4f}", "LEVEL": f"{level:.4f}"})
    balance = parse_lines(text, "balance_mv", 1, "stage_noise")
    data = read_wrdata(corner.folder / "stage_noise.dat")
    frequency, spectrum = require(data, ["frequency", "onoise_spectrum"], "stage_noise.dat")
    return integrated_noise(frequency, spectrum), float(balance[0, 0])


# Whole-converter run for the agreement: three DC inputs in one transient
AGREEMENT_LEVELS = (SPAN_LOW, SPAN_MID, SPAN_HIGH)
AGREEMENT_CLOCKS = 100
FIRST_OPEN = 0.8e-6
SETTLE = 0.5e-6
CLOCK_PERIOD = 50e-9


def agreement_schedule(levels=AGREEMENT_LEVELS, clocks=AGREEMENT_CLOCKS):
    """Times at which each window opens and the input steps, and the run's end."""
    held = (clocks + 2) * CLOCK_PERIOD
    opens, steps = [], []
    start = FIRST_OPEN
    for number in range(len(levels)):
        opens.append(start)
        steps.append(start + held)
        start += held + SETTLE
    return opens, steps, steps[-1]


def step_source(levels, steps):
    """PWL points of an input that holds each level until its step."""
    points = [(0.0, levels[0])]
    for level, (step, following) in zip(levels, zip(steps[:-1], levels[1:])):
        points += [(step, level), (step + 10e-9, following)]
    return " ".join(f"{time:.4g} {value:.4f}" for time, value in points)


def run_converter(corner, levels=AGREEMENT_LEVELS, clocks=AGREEMENT_CLOCKS):
    """The whole converter at each DC input: its record and the windows' opening times."""
    opens, steps, stop = agreement_schedule(levels, clocks)
    simulate(corner, "converter", common_paths(corner) | {
        "STEPS": step_source(levels, steps),
        "START": f"{FIRST_OPEN - 0.1e-6:.4g}",
        "STOP": f"{stop:.4g}",
    })
    return read_wrdata(corner.folder / "converter.dat"), opens


def run_blocks(folder=None, samplers=1):
    """Run the block decks at the environment's corner and return the model's parameters.

    With one sampler the offset is that corner's systematic one, used for all
    four. Four samplers give four draws when the run has mismatch.
    """
    corner = Corner.from_environment(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise DataError("environment lacks SIGNOFF_VDD")

    points, conductance, capacitance = run_core(corner)
    mid = points[len(points) // 2]
    feed_vin, feed_vring, response_hz, response = run_feed(corner, points, capacitance)
    offsets = run_samplers(corner, samplers, mid.crossing, vdd)
    noise, balance = run_stage_noise(corner, mid.crossing, mid.vring)

    parameters = Parameters(
        feed_vin=feed_vin,
        feed_vring=feed_vring,
        response_hz=response_hz,
        response=response,
        tune_vring=[point.vring for point in points],
        tune_hz=[point.frequency for point in points],
        slew=mid.slew,
        offsets=offsets,
        jitter=noise / mid.slew,
        notes={
            "ring_conductance_us": conductance * 1e6,
            "ring_capacitance_pf": capacitance * 1e12,
            "crossing_v": mid.crossing,
            "stage_noise_uv": noise * 1e6,
            "stage_balance_mv": balance,
        },
    )
    save(corner.folder / "parameters.json", parameters)
    return parameters


def save(path, parameters):
    """Write the parameters for the datasheet's plots."""
    table = {
        "feed_vin": parameters.feed_vin.tolist(),
        "feed_vring": parameters.feed_vring.tolist(),
        "response_hz": parameters.response_hz.tolist(),
        "response_re": parameters.response.real.tolist(),
        "response_im": parameters.response.imag.tolist(),
        "tune_vring": parameters.tune_vring.tolist(),
        "tune_hz": parameters.tune_hz.tolist(),
        "slew": parameters.slew,
        "offsets": parameters.offsets.tolist(),
        "jitter": parameters.jitter,
        "notes": parameters.notes,
    }
    path.write_text(json.dumps(table, indent=1))
