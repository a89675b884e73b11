"""Feed with the ring's stand-in."""

import numpy as np

from vcoadc.core_runs import ring_standin
from vcoadc.decks import common_paths, parse_lines, simulate
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, SPAN_MID
from vcoadc.wrdata import DataError

FEED_LEVELS = np.linspace(SPAN_LOW, SPAN_HIGH, 7)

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


def read_feed(text):
    """DC transfer (vin, vring) and closed-loop response (hz, complex) from the feed's log."""
    dc = parse_lines(text, "feed_dc", 2, "feed")
    ac = parse_lines(text, "feed_ac", 3, "feed")
    if dc.shape[0] != len(FEED_LEVELS) or ac.shape[0] != len(RESPONSE_HZ):
        raise DataError("feed: some operating points or frequencies are missing")
    return dc[:, 0], dc[:, 0] + dc[:, 1] * 1e-6, ac[:, 0], ac[:, 1] + 1j * ac[:, 2]


def run_feed(corner, points, capacitance):
    """DC transfer and closed-loop response of the feed with the ring's stand-in."""
    return read_feed(simulate(corner, "feed", common_paths(corner) | {
        "POINTS": feed_control(points, capacitance),
    }))
