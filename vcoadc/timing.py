"""Sampler output timing."""

import re
from pathlib import Path

import numpy as np

from vcoadc.measure import MeasurementError, clock_instants, crossing_times

# q must not move until this long after the next clock edge
HOLD_S = 1e-9

Q_MAX_DELAY = re.compile(
    r"^\s*set_input_delay\s+-clock\s+clk\s+-max\s+([0-9.eE+-]+)\s+\[get_ports\s+\{q\[\*\]\}\]\s*$",
    re.M)


def sdc_q_max_delay(path):
    """The SDC's maximum input delay on q, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = Q_MAX_DELAY.findall(path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} maximum input delays on q, one needed")
    try:
        delay = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: unparsed delay {found[0]!r}") from None
    if not delay > 0:
        raise MeasurementError(f"{path}: the maximum input delay on q is not positive")
    return delay * 1e-9


def clock_to_q(time, clock, vdd, q):
    """Delay of each change of q from the rising clock edge before it.

    Both the clock and q are sliced at half the supply. Changes before the
    first edge have no edge to count from and are left out. Returns the
    delays (s) and the index of the edge each counts from.
    """
    time = np.asarray(time, dtype=float)
    half = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) / 2
    edges = clock_instants(time, clock, half * 2)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} clock edges, at least 2 needed")
    changes = crossing_times(time, q, half, "both")
    changes = changes[changes > edges[0]]
    owner = np.searchsorted(edges, changes) - 1
    return changes - edges[owner], owner


def q_timing(time, clock, vdd, bits, settle, hold=HOLD_S):
    """Clock-to-q of every bit, and whether each stays inside its window.

    A bit passes when every change lies from hold to settle after the clock
    edge before it, and it changes at most once a clock. Returns a list of
    (shortest, longest, ok) a bit; a bit that never changes has no delays
    and fails, because nothing was timed.
    """
    results = []
    for number, bit in enumerate(bits):
        delays, owner = clock_to_q(time, clock, vdd, bit)
        if delays.size == 0:
            raise MeasurementError(f"q{number} never changes after the first clock edge")
        once = np.all(np.diff(owner) > 0)
        inside = np.all((delays >= hold) & (delays <= settle))
        results.append((float(delays.min()), float(delays.max()), bool(once and inside)))
    return results
