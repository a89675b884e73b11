"""Transistor tuning at the tester levels."""

import re
from pathlib import Path

import numpy as np

from vcoadc import ngspice
from vcoadc.console import progress
from vcoadc.logic_report import BenchError
from vcoadc.logic_session import LEVELS
from vcoadc.agreement import sampled_q
from vcoadc.measure import advance_steps, clock_instants, ring_frequency
from vcoadc.wrdata import read_wrdata, require

TUNE_START = 1e-6
TUNE_STOP = 4e-6


def subcircuits(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def subcircuit_body(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b", text, re.M | re.I | re.S)
    if not match:
        raise BenchError(f"{path} does not define {name}")
    return match.group(0)


def instances(text):
    """Cells that the X lines of a netlist instantiate, in lower case."""
    found = set()
    for line in text.splitlines():
        fields = [f for f in line.split() if "=" not in f]
        if len(fields) > 1 and fields[0][:1] in "xX":
            found.add(fields[-1].lower())
    return found


def tuning_deck(root, header, netlist, levels):
    """Deck of the analog top at each level, on the netlist's own cells.

    The fixture includes the hand-written levels. A level that defines a cell
    that the netlist also holds is left out, so that the netlist's cell (the
    extracted vco_core) is the one simulated, and so is a level that nothing
    kept instantiates.
    """
    root = Path(root)
    listed = subcircuits(netlist)
    if "vco_core" not in listed:
        raise BenchError(f"{netlist} holds no vco_core")
    levels_named, body = [], []
    for line in (root / "bench" / "adc_fixture.spice").read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if match:
            level = root / match.group(1)
            if not level.is_file():
                raise BenchError(f"the fixture includes {level}, which is missing")
            levels_named.append(level)
        elif re.match(r"^\s*\.(include|lib)\b", line, re.I):
            raise BenchError(f"the fixture has a line the bench cannot place: {line}")
        else:
            body.append(line)

    # Keep the levels that the fixture needs, following instances down
    candidates = [level for level in levels_named if not subcircuits(level) & listed]
    needed = instances("\n".join(body))
    includes = []
    while True:
        found = [level for level in candidates
                 if level not in includes and subcircuits(level) & needed]
        if not found:
            break
        for level in found:
            includes.append(level)
            needed |= instances(level.read_text())
    for level in levels_named:
        if level not in includes:
            progress(f"leaving out {level.relative_to(root)}")
    includes.sort(key=levels_named.index)
    defined = [path for path in [netlist, *includes] if "vco_core" in subcircuits(path)]
    if defined != [netlist]:
        raise BenchError(f"vco_core is defined in {', '.join(map(str, defined))}")

    points = " ".join(f"{level:.4f}" for level in levels)
    lines = [
        "Logic bench tuning at the tester levels",
        f".include {header}",
        f".include {netlist}",
        *(f".include {path}" for path in includes),
        ".param vin_level=1.0 vdd_level={vdd}",
        *body,
        "vdd vdd 0 {vdd_level}",
        "vsource source 0 {vin_level}",
        "vkick kick_drive 0 pwl(0 {vdd_level} 100n {vdd_level} 100.2n 0)",
        "rkick kick_drive kick 200",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let index = 0",
        f"foreach level {points}",
        "  alterparam vin_level = $level",
        "  reset",
        "  save vin p1 n1 clk q0 q1 q2 q3",
        f"  tran 0.5n {TUNE_STOP:.3g} {TUNE_START:.3g}",
        "  let d1 = v(p1) - v(n1)",
        "  wrdata tune_{$&index}.dat vin d1 clk q0 q1 q2 q3",
        "  let index = index + 1",
        "end",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_tuning(root, folder, header, netlist, levels=LEVELS):
    """Advance per clock (steps) of the transistors at each level."""
    folder = Path(folder)
    netlist = Path(netlist).resolve()
    capacitors = sum(1 for line in subcircuit_body(netlist, "vco_core").splitlines()
                     if line.startswith(("c", "C")))
    progress(f"vco_core from {netlist.name}, {capacitors} capacitors")
    deck = folder / "tune.sp"
    deck.write_text(tuning_deck(root, Path(header).resolve(), netlist, levels))

    progress(f"simulating the analog top at {', '.join(f'{v:.2f}' for v in levels)} V")
    ngspice.run(folder, deck)
    return read_tuning(folder, levels)


def read_tuning(folder, levels):
    """Advance per clock (steps) from stage 1 in each level's waveform file."""
    advances = []
    for index, level in enumerate(levels):
        path = Path(folder) / f"tune_{index}.dat"
        time, vin, d1 = require(read_wrdata(path), ["time", "vin", "d1"], path.name)
        if abs(np.mean(vin) - level) > 0.01:
            raise BenchError(f"{path.name}: vin is {np.mean(vin):.3f} V, not {level:.3f} V")
        if time[-1] < TUNE_STOP * 0.999:
            raise BenchError(f"{path.name} ends at {time[-1] * 1e6:.3f} us, short of the run")
        advances.append(float(advance_steps(ring_frequency(time, d1))))
        progress(f"transistors at {level:.2f} V: {advances[-1]:.4f} steps per clock")
    return advances


def read_q(folder, levels, vdd):
    """q[3:0] of each level's run, read just before each rising clock edge that follows."""
    records = []
    for index, level in enumerate(levels):
        path = Path(folder) / f"tune_{index}.dat"
        names = ["time", "clk", "q0", "q1", "q2", "q3"]
        time, clock, *bits = require(read_wrdata(path), names, path.name)
        supply = np.full(time.size, vdd)
        edges = clock_instants(time, clock, supply)
        if edges.size < 3:
            raise BenchError(f"{path.name} holds {edges.size} clock edges, too few")
        records.append(sampled_q(time, bits, supply, edges))
        progress(f"q of the transistors at {level:.2f} V over {len(records[-1])} clocks")
    return records
