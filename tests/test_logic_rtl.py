"""Icarus testbenches of the logic."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vcoadc.logic_icarus import run_test_mode
from vcoadc.logic_session import (
    ENTRY_LATENCY,
    FRAME_BITS,
    RESET_CLOCKS,
    WINDOW_CLOCKS,
    Session,
    johnson,
    write_stimulus,
)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "logic"


def rtl_sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def compile_bench(name, folder):
    """Build one testbench with the RTL and return the vvp image."""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-o", str(image),
               "-s", name, *rtl_sources(), str(BENCHES / f"{name}.sv")]
    print("compiling", name)
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_bench(name, folder, *plusargs):
    """Run one testbench and return its log after checking its totals."""
    image = compile_bench(name, folder)
    print("running", name, *plusargs)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                            capture_output=True, text=True, check=False, timeout=600)
    log = result.stdout + result.stderr
    print(log)
    assert "DONE" in log, "the testbench stopped early\n" + log
    checks = int(re.search(r"^checks: (\d+)$", log, re.M).group(1))
    failures = int(re.search(r"^failed checks: (\d+)$", log, re.M).group(1))
    assert checks > 0, "the testbench checked nothing"
    assert failures == 0, log
    assert result.returncode == 0, log
    return log


def test_top_compiles_alone(tmp_path):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "top.vvp"),
               "-s", "vco_adc_logic", *rtl_sources()]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == "", result.stdout + result.stderr


def test_every_rtl_file_has_a_timescale():
    for source in rtl_sources():
        assert "`timescale 1ns / 1ps" in Path(source).read_text(), source


def test_decoder_all_codes(tmp_path):
    run_bench("tb_decoder", tmp_path)


def test_code_latency(tmp_path):
    run_bench("tb_latency", tmp_path)


def test_bubbles_never_wrap(tmp_path):
    log = run_bench("tb_bubbles", tmp_path)
    assert "a = 1 steps" in log and "a = 6 steps" in log


@pytest.mark.parametrize("level", ["0", "1"])
def test_reset_leaves_no_unknown(tmp_path, level):
    log = run_bench("tb_reset", tmp_path, f"+test={level}")
    assert re.search(r"^unknowns = 0$", log, re.M)


def test_watchdog_on_stalled_ring(tmp_path):
    run_bench("tb_watchdog", tmp_path, "+mode=stall")


@pytest.mark.parametrize("bit", [0, 1, 2, 3])
def test_watchdog_with_noisy_sampler(tmp_path, bit):
    run_bench("tb_watchdog", tmp_path, "+mode=noisy", f"+bit={bit}")


@pytest.mark.parametrize("advance", ["0.5", "6.5"])
def test_no_kick_while_running(tmp_path, advance):
    run_bench("tb_watchdog", tmp_path, "+mode=running", f"+advance={advance}")


def test_bench_rejects_unknown_mode(tmp_path):
    with pytest.raises(AssertionError):
        run_bench("tb_watchdog", tmp_path, "+mode=nomode")


# Frames above 2^14

def steady_ring(advance, clocks, start=0.37):
    """q[3:0] and codes of an ideal ring that moves advance steps a clock."""
    position = np.floor(start + advance * np.arange(clocks)).astype(int)
    return johnson(position), np.concatenate(([0], np.diff(position)))


@pytest.mark.parametrize("advance, total", [(6.5, 26624), (7.0, 28672)])
def test_frames_above_fourteen_bits(tmp_path, advance, total):
    session = Session()
    session.hold(RESET_CLOCKS, 0.0, 0, reset=0)
    session.hold(100, 0.0, 0)
    session.hold(3 * WINDOW_CLOCKS + ENTRY_LATENCY + FRAME_BITS + 10, 0.0, 1)
    session.hold(100, 0.0, 0)
    q, codes = steady_ring(advance, session.clocks)
    print(f"ring at {advance} steps a clock over {session.clocks} clocks")
    write_stimulus(tmp_path / "steady.stim", q, codes, session.test, session.reset)

    # Every edge and frame bit is checked in the testbench
    failures, frames = run_test_mode(ROOT, tmp_path, tmp_path / "steady.stim")
    assert failures == 0
    assert [(frame.read, frame.expected) for frame in frames] == [(total, total)] * 3
