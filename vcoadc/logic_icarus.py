"""Icarus runs of the logic testbenches."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from vcoadc.console import progress
from vcoadc.logic_report import BenchError

BENCHES = Path("tests") / "logic"

FRAME_LINE = re.compile(r"^frame (\d+): samples (\d+) to (\d+), read (\d+), expected (\d+)$")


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
