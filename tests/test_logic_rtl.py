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


# Word path

@pytest.mark.parametrize("bit", [0, 1, 2, 3])
def test_word_blank_on_stalled_ring(tmp_path, bit):
    log = run_bench("tb_word_stall", tmp_path, f"+bit={bit}")
    assert re.search(r"^\d+ word boundaries and [2-9] mean boundaries read blank$", log, re.M)


def test_word_validity_after_reset(tmp_path):
    log = run_bench("tb_word_reset", tmp_path)
    # Working edge 96 is the third boundary, the first with quiet >= 95
    assert log.count("first valid word") == 2
    assert re.search(r"^first valid word \d+ at working edge 96, quiet 95$", log, re.M)
    assert re.search(r"^first valid mean \d+ at working edge 2048,", log, re.M)


@pytest.mark.parametrize("stall, slot", [(2300, 15), (2315, 30), (2316, 31)])
def test_word_blank_after_one_kick(tmp_path, stall, slot):
    log = run_bench("tb_word_kick", tmp_path, f"+stall={stall}")
    # Slot 31 puts the last kick on a boundary, slot 30 one edge before it
    assert re.search(rf"^last kick at working edge \d+, slot {slot}$", log, re.M)
    assert re.search(r"^boundary 4 after the kick at working edge \d+ reads \d+, valid 1$", log, re.M)


@pytest.mark.parametrize("stall, quiet, valid", [(2026, 1025, 1), (2027, 1024, 0)])
def test_mean_blank_after_one_kick(tmp_path, stall, quiet, valid):
    log = run_bench("tb_word_kick", tmp_path, f"+stall={stall}")
    assert re.search(rf"^mean boundary at working edge 3072, quiet {quiet}, reads \d+, valid {valid}$",
                     log, re.M)


def test_coefficient_load_between_boundaries(tmp_path):
    log = run_bench("tb_word_load", tmp_path)
    sets = re.findall(r"^word at working edge (\d+): d \d+, read \d+, set (\w+) ", log, re.M)
    assert sets == [("128", "identity"), ("160", "A"), ("192", "A"), ("224", "B"), ("256", "A"),
                    ("288", "B"), ("320", "B"), ("352", "A"), ("2048", "A"), ("2080", "B")]


def test_full_codes_and_saturation(tmp_path):
    log = run_bench("tb_word_full", tmp_path)
    assert re.search(r"^\d+ identity words of 57344 and \d+ saturated words of 65535$", log, re.M)
    assert re.search(r"^means 57344 and 65535$", log, re.M)


def test_identity_words_round_half_up(tmp_path):
    log = run_bench("tb_word_identity", tmp_path)
    assert re.search(r"^a = 2\.50: 16 words, the last d = 81920, word 20480$", log, re.M)
    assert re.search(r"^a = 0\.50: 16 words, the last d = 16384, word 4096$", log, re.M)


def test_coefficients_of_both_signs(tmp_path):
    log = run_bench("tb_word_signs", tmp_path)
    for known in ("a = 2.5: \\d+ words of 29518", "a = 4.5: \\d+ words of 11901",
                  "a = 7.0: \\d+ words of 0", "a = 0.5: \\d+ words of 65535"):
        assert re.search(rf"^{known}$", log, re.M)


# Stream runner

STREAM_LINE = re.compile(r"^e (\d+)((?: -?\d+){18})$")


def run_stream(folder, stimulus):
    image = compile_bench("tb_word_stream", folder)
    print("running tb_word_stream on", stimulus.name)
    return subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}"],
                          capture_output=True, text=True, check=False, timeout=600)


def test_stream_dump_form(tmp_path):
    stimulus = ROOT / "tests" / "cases" / "word_stream_steady.stim"
    rows = len(stimulus.read_text().splitlines()) - 1
    result = run_stream(tmp_path, stimulus)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    start = lines.index("edges")
    edges = [STREAM_LINE.match(line) for line in lines[start + 1:start + 1 + rows]]
    assert all(edges), "unparsed dump line"
    assert lines[start + 1 + rows:start + 3 + rows] == [f"edges: {rows}", "DONE"]
    fields = [[int(edge.group(1))] + [int(value) for value in edge.group(2).split()]
              for edge in edges]
    assert [row[0] for row in fields] == list(range(rows))

    # A ring at 2.5 steps a clock gives d = 81,920 and the identity word 20,480.
    # rst_n rises after edge 4, so working edge 96 is edge 102.
    valid = [row for row in fields if row[11] == 1]
    assert valid and all(row[10] == 20480 and row[12:14] == [0, 0] for row in valid)
    assert valid[0][0] == 105
    assert [row[2] for row in fields[:7]] == [0, 0, 0, 0, 0, 0, 1]


def test_stream_rejects_short_row(tmp_path):
    result = run_stream(tmp_path, ROOT / "tests" / "cases" / "word_stream_short_row.stim")
    assert result.returncode != 0
    assert "line 31: unreadable row" in result.stdout + result.stderr
    assert "DONE" not in result.stdout
