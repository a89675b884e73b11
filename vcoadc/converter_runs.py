"""Whole converter at three DC inputs."""

from vcoadc.decks import common_paths, simulate
from vcoadc.measure import SPAN_HIGH, SPAN_LOW, SPAN_MID
from vcoadc.wrdata import read_wrdata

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
