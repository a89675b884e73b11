"""Logic bench around the model."""

import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vcoadc import ngspice
from vcoadc.measure import (
    MeasurementError,
    SPAN_HIGH,
    SPAN_LOW,
    STEPS_PER_CYCLE,
    advance_steps,
    ring_frequency,
)
from vcoadc.wrdata import DataError, read_wrdata, require

ROOT = Path(__file__).resolve().parents[1]
BENCHES = Path("tests") / "logic"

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

TUNE_START = 1e-6
TUNE_STOP = 4e-6

# Phase index of each q[3:0], written stage 1 first, as in the RTL's decoder
PHASE_OF_CODE = {
    "0000": 0, "1000": 1, "1100": 2, "1110": 3, "1111": 4, "0111": 5, "0011": 6, "0001": 7,
    "1001": 0, "0100": 1, "1010": 2, "1101": 3, "0110": 4, "1011": 5, "0101": 6, "0010": 7,
}

FRAME_LINE = re.compile(r"^frame (\d+): samples (\d+) to (\d+), read (\d+), expected (\d+)$")


class BenchError(RuntimeError):
    """A simulation, file or number that the bench needs is missing."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Decoder

def decode_phase(q):
    """Phase index of each row of q, where q[n, k] is bit q[k]."""
    q = np.asarray(q)
    if q.ndim != 2 or q.shape[1] != 4 or not np.all((q == 0) | (q == 1)):
        raise BenchError("q must hold rows of four bits, 0 or 1")
    table = np.zeros(16, dtype=int)
    for written, phase in PHASE_OF_CODE.items():
        table[sum(int(bit) << k for k, bit in enumerate(written))] = phase
    return table[q @ np.array([1, 2, 4, 8])]


def codes_of(q):
    """Modulo-8 difference of successive phases, the first being 0."""
    phase = decode_phase(q)
    return np.concatenate(([0], np.mod(np.diff(phase), STEPS_PER_CYCLE))).astype(int)


def johnson(index):
    """q[3:0] of each phase index, q[k] high for the four phases from k + 1."""
    index = np.mod(np.asarray(index, dtype=int), STEPS_PER_CYCLE)
    return np.stack([(np.mod(index - k - 1, STEPS_PER_CYCLE) < 4).astype(int)
                     for k in range(4)], axis=-1)


# Tester session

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
    """The tester's procedure at two levels, then the aborts and a reset in test mode.

    The first level is read for two back-to-back frames. The second level's
    test falls halfway through the shift of its second frame, a later test
    falls in the middle of a window, and the last one sees a reset.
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
    return session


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


# Icarus runs

@dataclass
class Frame:
    number: int
    first: int
    last: int
    read: int
    expected: int


def compile_bench(root, folder, name):
    """Build one testbench with the RTL into the run folder."""
    sources = sorted(str(path) for path in (Path(root) / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"{root}/rtl holds no SystemVerilog")
    image = Path(folder) / f"{name}.vvp"
    benches = Path(root) / BENCHES
    command = ["iverilog", "-g2012", "-I", str(benches), "-o", str(image), "-s", name,
               str(benches / f"{name}.sv"), *sources]
    progress(f"compiling {name}")
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} does not compile:\n{result.stdout}{result.stderr}")
    return image


def run_image(image, log, *plusargs):
    """Run a vvp image, keep its log and return its exit code and text."""
    progress(f"running {Path(image).stem} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                            text=True, check=False)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    return result.returncode, text


def totals(text, source):
    """Checks and failed checks of a finished testbench."""
    checks = re.search(r"^checks: (\d+)$", text, re.M)
    failed = re.search(r"^failed checks: (\d+)$", text, re.M)
    if not re.search(r"^DONE$", text, re.M) or not checks or not failed:
        raise BenchError(f"{source} stopped before its totals")
    if int(checks.group(1)) == 0:
        raise BenchError(f"{source} checked nothing")
    return int(checks.group(1)), int(failed.group(1))


def parse_test_mode(text, status=0):
    """Failed checks and frames of the test-mode testbench."""
    frames = []
    for line in text.splitlines():
        if line.startswith("frame"):
            match = FRAME_LINE.match(line.strip())
            if not match:
                raise BenchError(f"unparsed line from tb_test_mode: {line!r}")
            frames.append(Frame(*(int(value) for value in match.groups())))
    checks, failed = totals(text, "tb_test_mode")
    if not frames:
        raise BenchError("tb_test_mode reported no frame")
    if [frame.number for frame in frames] != list(range(len(frames))):
        raise BenchError("tb_test_mode numbered its frames out of order")
    if status != 0 and failed == 0:
        raise BenchError(f"tb_test_mode exited with {status} and no failed check")
    return failed, frames


def parse_reset(text, status=0):
    """Unknown outputs and other failed checks of the reset test."""
    unknowns = re.search(r"^unknowns = (\d+)$", text, re.M)
    if not unknowns:
        raise BenchError("tb_reset printed no unknowns")
    checks, failed = totals(text, "tb_reset")
    if status != 0 and failed == 0:
        raise BenchError(f"tb_reset exited with {status} and no failed check")
    count = int(unknowns.group(1))
    return count, failed - count


def run_test_mode(root, folder, stimulus):
    image = compile_bench(root, folder, "tb_test_mode")
    status, text = run_image(image, Path(folder) / "tb_test_mode.log", f"+stimulus={stimulus}")
    for line in text.splitlines():
        if line.startswith(("FAIL", "frame", "test ", "reset ")):
            progress(line)
    return parse_test_mode(text, status)


def run_reset(root, folder):
    image = compile_bench(root, folder, "tb_reset")
    unknowns, others = 0, 0
    for level in ("0", "1"):
        status, text = run_image(image, Path(folder) / f"tb_reset_{level}.log", f"+test={level}")
        count, failed = parse_reset(text, status)
        progress(f"reset test with test = {level}: {count} unknowns, {failed} other failures")
        unknowns += count
        others += failed
    return unknowns, others


# Transistor tuning at the tester levels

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
        "  save vin p1 n1",
        f"  tran 0.5n {TUNE_STOP:.3g} {TUNE_START:.3g}",
        "  let d1 = v(p1) - v(n1)",
        "  wrdata tune_{$&index}.dat vin d1",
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


# Gain and offset

def gain_offset(level_a, advance_a, level_b, advance_b):
    """Gain (steps per volt) and offset (steps at 0 V) of the line through two points."""
    if level_a == level_b:
        raise BenchError("two distinct levels are needed")
    gain = (advance_b - advance_a) / (level_b - level_a)
    return gain, advance_a - gain * level_a


def tolerances(span, level_a, level_b, agreement_pct, window=WINDOW_CLOCKS):
    """Allowed gain and offset errors of two window sums against the transistors.

    Each sum lies within one step of the phase change over its window, and the
    model may stand agreement_pct of span from the transistors, so each level's
    mean advance may be off by e = 1/window + agreement_pct/100 * span. The
    gain is then within 2e / |b - a| and the offset at 0 V within
    e (|a| + |b|) / |b - a|.
    """
    spread = abs(level_b - level_a)
    if spread == 0 or span <= 0:
        raise BenchError("tolerances need two distinct levels and a positive span")
    error = 1 / window + agreement_pct / 100 * span
    return 2 * error / spread, error * (abs(level_a) + abs(level_b)) / spread


def secant_failures(gain, offset, secant, secant_offset, gain_tolerance, offset_tolerance):
    """One failure for a gain and one for an offset outside its tolerance of the secant."""
    failures = 0
    if abs(gain - secant) > gain_tolerance:
        progress(f"FAIL: gain {gain:.4f} steps/V, secant {secant:.4f} +- {gain_tolerance:.4f}")
        failures += 1
    if abs(offset - secant_offset) > offset_tolerance:
        progress(f"FAIL: offset {offset:.4f} steps, secant {secant_offset:.4f} "
                 f"+- {offset_tolerance:.4f}")
        failures += 1
    return failures


def agreement_limit(path):
    """The specification's bound on the model's agreement, in % of span."""
    rows = tomllib.loads(path.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == "model_agreement" and "max" in row:
            return float(row["max"])
    raise BenchError(f"{path} has no model_agreement row with a max")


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


# Bench

def model_record(model, folder, session):
    """The model's q and codes over the whole session."""
    blocks = Path(folder) / "model"
    blocks.mkdir(exist_ok=True)
    progress("running the model's blocks")
    parameters = model.run_blocks(blocks)
    progress(f"running the model over {session.clocks} clocks")
    record = model.simulate(parameters, np.asarray(session.vin, dtype=float))
    q = np.asarray(record.q)
    codes = np.asarray(record.codes)
    if q.shape != (session.clocks, 4) or codes.shape != (session.clocks,):
        raise BenchError(f"the model returned q {q.shape} and codes {codes.shape} "
                         f"for {session.clocks} clocks")
    differ = np.count_nonzero(codes_of(q)[1:] != codes[1:])
    if differ:
        progress(f"the model's codes depart from its q under the RTL's table at {differ} clocks")
    return q, codes


def run(folder, root, model, header, netlist):
    """Run every part of the bench and print its figures."""
    folder = Path(folder)
    agreement = agreement_limit(Path(root) / "signoff" / "vco_adc.limits.toml")
    session = plan_session()

    q, codes = model_record(model, folder, session)
    stimulus = folder / "test_mode.stim"
    write_stimulus(stimulus, q, codes, session.test, session.reset)
    failures, frames = run_test_mode(root, folder, stimulus)

    low, high = LEVELS
    advance_low, advance_high = run_tuning(root, folder, header, netlist)
    span = advance_high - advance_low
    secant, secant_offset = gain_offset(low, advance_low, high, advance_high)

    # Compare the tester's gain and offset with the secant
    (level_a, frame_a), (level_b, frame_b) = frames_at_levels(session, frames)
    gain, offset = gain_offset(level_a, frame_a.read / WINDOW_CLOCKS,
                               level_b, frame_b.read / WINDOW_CLOCKS)
    gain_tolerance, offset_tolerance = tolerances(span, level_a, level_b, agreement)
    failures += secant_failures(gain, offset, secant, secant_offset,
                                gain_tolerance, offset_tolerance)

    unknowns, others = run_reset(root, folder)
    failures += others

    report("failures", failures)
    report("unknowns", unknowns)
    report("frame_low", frame_a.read)
    report("frame_high", frame_b.read)
    report("gain_steps_per_v", gain)
    report("offset_steps", offset)
    report("secant_steps_per_v", secant)
    report("secant_offset_steps", secant_offset)
    report("gain_tolerance_steps_per_v", gain_tolerance)
    report("offset_tolerance_steps", offset_tolerance)
    report("advance_low_steps", advance_low)
    report("advance_high_steps", advance_high)
    report("span_steps", span)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        progress(f"environment lacks {', '.join(missing)}")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        progress(f"{folder} is not a run folder")
        return 1
    try:
        from vcoadc import model
        run(folder.resolve(), ROOT, model, os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"])
    except (BenchError, DataError, MeasurementError, OSError) as error:
        progress(f"logic: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
