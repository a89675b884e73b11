"""Tester session and stimulus."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vcoadc.logic_report import BenchError
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, STEPS_PER_CYCLE

WINDOW_CLOCKS = 4096
ENTRY_LATENCY = 3
RESET_CLOCKS = 4
SETTLE_CLOCKS = 1000
IDLE_CLOCKS = 200
ABORT_CLOCKS = 1500
FRAME_BITS = 16

# The tester's levels sit at the ends of the input span. There the model's
# agreement with the transistors is measured, the two runs give the span as
# well, and the lever for gain and offset is the widest.
LEVELS = (SPAN_LOW, SPAN_HIGH)


@dataclass
class Session:
    """Input level, test and rst_n at each clock, and the tester's readings."""

    vin: list = field(default_factory=list)
    test: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    readings: list = field(default_factory=list)

    def hold(self, clocks, vin, test, reset=1):
        self.vin += [vin] * clocks
        self.test += [test] * clocks
        self.reset += [reset] * clocks

    @property
    def clocks(self):
        return len(self.vin)


def plan_session(low=LEVELS[0], high=LEVELS[1]):
    """The tester's procedure at two levels, then the aborts and the resets.

    The first level is read for two back-to-back frames. The second level's
    test falls halfway through the shift of its second frame, and a later test
    falls in the middle of a window. Reset then comes with test high in a
    window, with test low while normal codes run, and in the middle of a
    frame's shift.
    """
    session = Session()

    # Reset and settle at the first level
    session.hold(RESET_CLOCKS, low, 0, reset=0)
    session.hold(SETTLE_CLOCKS, low, 0)

    # Read two frames at the first level
    session.readings.append((low, session.clocks))
    session.hold(2 * WINDOW_CLOCKS + ENTRY_LATENCY + FRAME_BITS + 10, low, 1)
    session.hold(IDLE_CLOCKS, low, 0)

    # Settle at the second level and read a frame, then abort the next shift
    session.hold(SETTLE_CLOCKS, high, 0)
    session.readings.append((high, session.clocks))
    session.hold(2 * WINDOW_CLOCKS + ENTRY_LATENCY - 1 + FRAME_BITS // 2, high, 1)
    session.hold(IDLE_CLOCKS, high, 0)

    # Abort a window
    session.hold(ABORT_CLOCKS, high, 1)
    session.hold(IDLE_CLOCKS, high, 0)

    # Reset with test high, then read the frame after the release
    session.hold(ABORT_CLOCKS, high, 1)
    session.hold(RESET_CLOCKS, high, 1, reset=0)
    session.hold(WINDOW_CLOCKS + 2 * ENTRY_LATENCY + FRAME_BITS + 10, high, 1)
    session.hold(IDLE_CLOCKS, high, 0)

    # Reset while normal codes run
    session.hold(RESET_CLOCKS, high, 0, reset=0)
    session.hold(IDLE_CLOCKS, high, 0)

    # Reset in the middle of a frame's shift, then return to normal codes
    session.hold(WINDOW_CLOCKS + ENTRY_LATENCY + FRAME_BITS // 2, high, 1)
    session.hold(RESET_CLOCKS, high, 1, reset=0)
    session.hold(IDLE_CLOCKS, high, 0)
    return session


def johnson(index):
    """q[3:0] of each phase index, q[k] high for the four phases from k + 1."""
    index = np.mod(np.asarray(index, dtype=int), STEPS_PER_CYCLE)
    return np.stack([(np.mod(index - k - 1, STEPS_PER_CYCLE) < 4).astype(int)
                     for k in range(4)], axis=-1)


def write_stimulus(path, q, codes, test, reset):
    """Write one row a clock: q[3:0] MSB first, the model's code, test and rst_n."""
    q = np.asarray(q, dtype=int)
    codes = np.asarray(codes, dtype=int)
    test = np.asarray(test, dtype=int)
    reset = np.asarray(reset, dtype=int)
    clocks = len(codes)
    if q.shape != (clocks, 4) or test.shape != (clocks,) or reset.shape != (clocks,):
        raise BenchError("q, codes, test and rst_n differ in length")
    if not (np.all((q == 0) | (q == 1)) and np.all((test == 0) | (test == 1))
            and np.all((reset == 0) | (reset == 1))):
        raise BenchError("q, test and rst_n must be 0 or 1")
    if np.any((codes < 0) | (codes > 7)):
        raise BenchError("codes must lie from 0 to 7")
    lines = ["q code test rst_n"]
    for bits, code, level, release in zip(q, codes, test, reset):
        lines.append(f"{bits[3]}{bits[2]}{bits[1]}{bits[0]} {code} {level} {release}")
    Path(path).write_text("\n".join(lines) + "\n")


def frames_at_levels(session, frames):
    """The frame read at each tester level, its window wholly at that level."""
    vin = np.asarray(session.vin)
    chosen = []
    for level, rise in session.readings:
        frame = next((f for f in frames if f.first > rise), None)
        if frame is None or frame.last >= vin.size:
            raise BenchError(f"no frame after test rose at clock {rise}")
        if np.any(vin[frame.first:frame.last + 1] != level):
            raise BenchError(f"frame {frame.number} straddles a level change")
        chosen.append((level, frame))
    return chosen
