"""Drawn core on a driven ring supply."""

from dataclasses import dataclass

import numpy as np

from vcoadc.decks import common_paths, simulate
from vcoadc.measure import MeasurementError, SPAN_HIGH, SPAN_LOW, SPAN_MID
from vcoadc.ring import between, crossing_level, crossing_slope, mean_between, whole_cycles
from vcoadc.wrdata import DataError, read_wrdata, require

# Ring supply levels of the tuning runs, a little wider than the input span so
# that the feed's offset stays inside the fit
TUNE_LEVELS = np.linspace(SPAN_LOW - 0.02, SPAN_HIGH + 0.02, 9)
FIRST_START = 0.5e-6
LEVEL_HOLD = 1.0e-6
LEVEL_SKIP = 0.15e-6
PROBE_SPAN = 1.6e-6
PROBE_HZ = 5e6
PROBE_V = 10e-3

RING_NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]

SI_PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class CoreRun:
    """One ring supply level of the drawn core."""

    vring: float
    frequency: float
    current: float
    slew: float
    crossing: float
    drive: float = float("nan")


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


def core_point(data, source):
    """Frequency, mean ring supply and current, slew and crossing levels of one level.

    crossing is stage 1's own level where its outputs cross, and drive the
    common mode of stage 4's outputs, which drive stage 1, at that instant.
    """
    names = ["time", "ring", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4", "current"]
    time, ring, p1, n1, p2, n2, p3, n3, p4, n4, current = require(data, names, source)
    start, stop, frequency = whole_cycles(time, [p1 - n1, n2 - p2, p3 - n3, n4 - p4])
    return CoreRun(
        vring=mean_between(time, ring, start, stop),
        frequency=frequency,
        current=mean_between(time, current, start, stop),
        slew=crossing_slope(time, p1 - n1),
        crossing=crossing_level(time, p1, n1),
        drive=crossing_level(time, p1, n1, level_of=(p4, n4)),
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


def spice_number(word):
    """A SPICE value such as 9.5e-14 or 95f."""
    lowered = word.lower()
    try:
        return float(lowered)
    except ValueError:
        pass
    for suffix, scale in SI_PREFIX.items():
        if lowered.endswith(suffix):
            return float(lowered[:-1]) * scale
    raise ValueError(f"not a number: {word}")


def node_wiring(text, nodes=RING_NODES):
    """Mean wiring capacitance (F) of the ring's output nodes in an extracted netlist.

    Every capacitor on a node counts in full, to ground or to another net,
    as the extraction gives it. The node's own stage holds its MIM load.
    """
    total = dict.fromkeys(nodes, 0.0)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1] == "vco_core"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        if not inside or len(words) < 4 or words[0][0] not in "cC":
            continue
        try:
            value = spice_number(words[3])
        except ValueError:
            raise DataError(f"extracted netlist: unparsed capacitor {line.strip()!r}") from None
        for node in {words[1], words[2]} & total.keys():
            total[node] += value
    missing = [node for node, value in total.items() if value <= 0]
    if missing:
        raise DataError(f"extracted netlist: no wiring capacitance on {', '.join(missing)}")
    return float(np.mean(list(total.values())))
