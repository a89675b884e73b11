"""Synthetic bench waveforms."""

import re
from pathlib import Path

import numpy as np

VDD = 1.8
CLOCK_PERIOD = 50e-9
FIRST_EDGE = 25e-9
EDGE_TIME = 0.1e-9

ROOT = Path(__file__).resolve().parents[1]


def bench_clocks(deck):
    """Settled clocks in each window, as the deck's clocks parameter sets them."""
    text = (ROOT / "bench" / deck).read_text()
    match = re.search(r"^\.param clocks=(\d+)\b", text, re.M)
    if not match:
        raise ValueError(f"bench/{deck} sets no clocks parameter")
    return int(match.group(1))


def top_clocks():
    return bench_clocks("top.sp")


def range_clocks():
    return bench_clocks("range.sp")


def write_wrdata(path, columns):
    """Write columns in ngspice's wrdata layout with vector names and one scale."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")


def time_axis(stop, step=0.05e-9):
    return np.arange(0.0, stop, step)


def clock_edges(stop):
    return np.arange(FIRST_EDGE, stop, CLOCK_PERIOD)


def clock_wave(time):
    """A 20 MHz clock from 0 to VDD whose rising edges are centred on clock_edges."""
    position = np.mod(time - FIRST_EDGE + EDGE_TIME / 2, CLOCK_PERIOD)
    rise = np.clip(position / EDGE_TIME, 0, 1)
    fall = np.clip((position - CLOCK_PERIOD / 2) / EDGE_TIME, 0, 1)
    return VDD * (rise - fall)


def ring_stages(phase, amplitude=0.9):
    """Stage outputs d1..d4 for a ring phase in cycles.

    Stage k crosses zero where 8 phase - (k - 1) is a multiple of 4, so the
    stages cross in turn, eight crossings per cycle.
    """
    phase = np.asarray(phase, dtype=float)
    amplitude = np.broadcast_to(amplitude, phase.shape)
    return [amplitude * np.sin(2 * np.pi * (phase - k / 8)) * (-1) ** k for k in range(4)]


def dout_waves(time, edges, codes, first_edge_index):
    """dout0..dout2 holding codes[i] from edges[first_edge_index + i] on, 0.5 ns late."""
    value = np.zeros(time.size, dtype=int)
    for i, code in enumerate(codes):
        edge = first_edge_index + i
        if edge >= edges.size:
            break
        value[time >= edges[edge] + 0.5e-9] = code
    return [VDD * ((value >> bit) & 1) for bit in range(3)]


def converter(frequency, clocks=150, phase0=0.03, sampler_delay=0.2e-9, latency=2,
              dropped=None, gained=None, window_from=None):
    """Waveforms of an ideal converter with a steady ring.

    The samplers look sampler_delay after each rising clock edge. The code of
    the interval between samples n and n + 1 appears latency clocks after
    sample n + 1. dropped names an interval whose code is one step short, and
    gained one whose code is one step long. The window column rises at
    window_from (default: half a clock before the first edge) and stays high
    to the end.
    """
    stop = FIRST_EDGE + (clocks + 0.5) * CLOCK_PERIOD
    time = time_axis(stop)
    phase = phase0 + frequency * time
    edges = clock_edges(stop)
    sampled = np.floor(8 * (phase0 + frequency * (edges + sampler_delay)))
    codes = np.mod(np.diff(sampled), 8).astype(int)
    if dropped is not None:
        codes[dropped] = (codes[dropped] - 1) % 8
    if gained is not None:
        codes[gained] = (codes[gained] + 1) % 8
    columns = {"time": time, "vin": np.full(time.size, 1.15), "vdd": np.full(time.size, VDD),
               "clk": clock_wave(time)}
    for k, stage in enumerate(ring_stages(phase), 1):
        columns[f"d{k}"] = stage
    for bit, wave in enumerate(dout_waves(time, edges, codes, 1 + latency)):
        columns[f"dout{bit}"] = wave
    if window_from is None:
        window_from = FIRST_EDGE - CLOCK_PERIOD / 2
    columns["window"] = np.where(time > window_from, VDD, 0.0)
    return columns, edges, codes
