"""Logic bench tests."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from synthetic import write_wrdata
from vcoadc.logic_bench import model_record
from vcoadc.logic_icarus import Frame, parse_reset, parse_test_mode, run_test_mode
from vcoadc.logic_report import BenchError
from vcoadc.logic_secant import agreement_limit, gain_offset, secant_failures, tolerances
from vcoadc.logic_session import (
    WINDOW_CLOCKS,
    frames_at_levels,
    johnson,
    plan_session,
    write_stimulus,
)
from vcoadc.logic_tuning import read_tuning, tuning_deck
from vcoadc.measure import PHASE_OF_CODE, MeasurementError, code_increments, decode_phase
from vcoadc.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

ADVANCE_LOW = 1.78
ADVANCE_HIGH = 3.15


@dataclass
class Record:
    q: np.ndarray
    codes: np.ndarray


class IdealModel:
    """A ring whose advance is a straight line of the input, sampled without error."""

    @staticmethod
    def run_blocks(folder):
        return None

    @staticmethod
    def advance(vin):
        return ADVANCE_LOW + (ADVANCE_HIGH - ADVANCE_LOW) / 0.3 * (np.asarray(vin) - 1.0)

    @classmethod
    def simulate(cls, parameters, vin):
        phase = 0.37 + np.concatenate(([0.0], np.cumsum(cls.advance(vin)[:-1])))
        q = johnson(np.floor(phase).astype(int))
        return Record(q=q, codes=code_increments(decode_phase(q)))


# Decoder, the converter's own table in measure

def test_table_is_the_rtl_decoder():
    text = (ROOT / "rtl" / "johnson_decoder.sv").read_text()
    rtl = {code: int(phase) for code, phase in
           re.findall(r"4'b([01]{4}): phase = 3'd(\d);", text)}
    assert len(rtl) == 16
    assert rtl == PHASE_OF_CODE


def test_johnson_round_trip():
    index = np.arange(-3, 20)
    assert np.array_equal(decode_phase(johnson(index)), np.mod(index, 8))
    assert johnson(1).tolist() == [1, 0, 0, 0]
    assert johnson(5).tolist() == [0, 1, 1, 1]


def test_codes_are_phase_differences():
    q = johnson([6, 1, 3, 3, 10])
    assert code_increments(decode_phase(q)).tolist() == [0, 3, 2, 0, 7]


def test_decoder_rejects_bad_bits():
    with pytest.raises(MeasurementError):
        decode_phase([[0, 1, 2, 0]])
    with pytest.raises(MeasurementError):
        decode_phase([[0, 1, 1]])


# Gain and offset

def test_gain_and_offset_of_a_known_pair():
    gain, offset = gain_offset(1.00, 8192 / WINDOW_CLOCKS, 1.25, 12288 / WINDOW_CLOCKS)
    assert gain == pytest.approx(4.0, abs=1e-12)
    assert offset == pytest.approx(-2.0, abs=1e-12)


def test_swapped_levels_give_the_same_line():
    forward = gain_offset(1.00, 1.78, 1.30, 3.15)
    backward = gain_offset(1.30, 3.15, 1.00, 1.78)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward[0] == pytest.approx(1.37 / 0.3)


def test_gain_needs_two_levels():
    with pytest.raises(BenchError):
        gain_offset(1.1, 2.0, 1.1, 2.5)


def test_tolerances_of_a_known_span():
    error = 1 / 4096 + 0.015 * 1.2
    gain, offset = tolerances(1.2, 1.00, 1.30, 1.5)
    assert gain == pytest.approx(2 * error / 0.3, rel=1e-12)
    assert offset == pytest.approx(error * 2.3 / 0.3, rel=1e-12)
    assert tolerances(1.2, 1.30, 1.00, 1.5) == pytest.approx((gain, offset), rel=1e-12)


def test_tolerances_need_a_span():
    with pytest.raises(BenchError):
        tolerances(0.0, 1.00, 1.30, 1.5)
    with pytest.raises(BenchError):
        tolerances(1.2, 1.00, 1.00, 1.5)


@pytest.mark.parametrize("side", [1, -1])
def test_gain_just_inside_passes_and_just_outside_fails(side):
    secant, secant_offset, gain_tolerance, offset_tolerance = 4.55, -2.77, 0.14, 0.16
    inside = secant + side * 0.99 * gain_tolerance
    outside = secant + side * 1.01 * gain_tolerance
    arguments = (secant, secant_offset, gain_tolerance, offset_tolerance)
    assert secant_failures(inside, secant_offset, *arguments) == 0
    assert secant_failures(outside, secant_offset, *arguments) == 1
    assert secant_failures(secant, secant_offset + side * 1.01 * offset_tolerance,
                           *arguments) == 1
    assert secant_failures(outside, secant_offset - side * 1.01 * offset_tolerance,
                           *arguments) == 2


def test_agreement_limit_is_the_specification_row():
    assert agreement_limit(ROOT / "signoff" / "vco_adc.limits.toml") == 1.5


def test_agreement_limit_without_a_max_fails():
    with pytest.raises(BenchError):
        agreement_limit(CASES / "logic_limits_without_agreement.toml")


# Session and stimulus

def test_session_follows_the_procedure():
    session = plan_session()
    test = np.array(session.test)
    reset = np.array(session.reset)
    vin = np.array(session.vin)
    assert len(session.vin) == len(test) == len(reset) == session.clocks
    assert reset[:4].tolist() == [0, 0, 0, 0] and reset[4] == 1

    # Test rises on a settled level at each reading
    (low, first), (high, second) = session.readings
    assert (low, high) == (1.00, 1.30)
    for level, rise in session.readings:
        assert test[rise] == 1 and test[rise - 1] == 0
        assert np.all(vin[rise - 1000:rise + 2 * WINDOW_CLOCKS] == level)

    # Test falls in the middle of the second shift at the second level
    fall = second + np.argmin(test[second:])
    bit = fall + 2 - (second + 3 + 2 * WINDOW_CLOCKS)
    assert 4 <= bit <= 12

    # A later window is cut short
    rises = np.flatnonzero(np.diff(test) == 1) + 1
    falls = np.flatnonzero(np.diff(test) == -1) + 1
    assert len(rises) == len(falls) == 5
    assert falls[2] - rises[2] < WINDOW_CLOCKS

    # Resets come inside a window, in normal mode and inside a frame's shift
    starts = np.flatnonzero(np.diff(reset) == -1) + 1
    assert len(starts) == 3
    window, normal, shift = starts
    assert np.all(test[window:window + 4] == 1) and np.all(reset[window:window + 4] == 0)
    assert rises[3] < window < rises[3] + WINDOW_CLOCKS and window < falls[3] - WINDOW_CLOCKS
    assert falls[3] < normal < rises[4] and np.all(test[normal - 100:normal + 104] == 0)
    assert np.all(test[shift:shift + 4] == 1)
    assert 4 <= shift - (rises[4] + 3 + WINDOW_CLOCKS) <= 12
    assert reset[-1] == 1 and test[-1] == 0


def test_stimulus_rows(tmp_path):
    path = tmp_path / "known.stim"
    q = johnson([0, 1, 4])
    write_stimulus(path, q, [0, 1, 3], [0, 1, 1], [0, 1, 1])
    assert path.read_text() == "q code test rst_n\n0000 0 0 0\n0001 1 1 1\n1111 3 1 1\n"


def test_stimulus_refuses_bad_columns(tmp_path):
    path = tmp_path / "bad.stim"
    q = johnson([0, 1, 4])
    with pytest.raises(BenchError):
        write_stimulus(path, q, [0, 1], [0, 1, 1], [0, 1, 1])
    with pytest.raises(BenchError):
        write_stimulus(path, q, [0, 1, 8], [0, 1, 1], [0, 1, 1])
    with pytest.raises(BenchError):
        write_stimulus(path, q, [0, 1, 3], [0, 2, 1], [0, 1, 1])


# Testbench output

def test_frames_and_failures_are_read():
    failed, frames = parse_test_mode((CASES / "logic_test_mode_log.txt").read_text(), status=1)
    assert failed == 1
    assert frames == [Frame(0, 1005, 5100, 7291, 7291), Frame(1, 5101, 9196, 7290, 7291)]


@pytest.mark.parametrize("case", ["logic_test_mode_no_frames_log.txt",
                                  "logic_test_mode_garbled_log.txt",
                                  "logic_test_mode_stopped_log.txt"])
def test_broken_testbench_output_fails(case):
    with pytest.raises(BenchError):
        parse_test_mode((CASES / case).read_text())


def test_error_status_without_a_failure_fails():
    text = (CASES / "logic_test_mode_log.txt").read_text()
    text = text.replace("failed checks: 1", "failed checks: 0")
    assert parse_test_mode(text)[0] == 0
    with pytest.raises(BenchError):
        parse_test_mode(text, status=1)


def test_reset_unknowns_are_read():
    assert parse_reset((CASES / "logic_reset_log.txt").read_text(), status=1) == (1, 2)


def test_reset_without_unknowns_line_fails():
    with pytest.raises(BenchError):
        parse_reset((CASES / "logic_reset_no_unknowns_log.txt").read_text())


def test_tester_frames_are_taken_after_each_rise():
    session = plan_session()
    (_, first), (_, second) = session.readings
    frames = [Frame(0, first + 1, first + WINDOW_CLOCKS, 7291, 7291),
              Frame(1, first + 1 + WINDOW_CLOCKS, first + 2 * WINDOW_CLOCKS, 7290, 7290),
              Frame(2, second + 1, second + WINDOW_CLOCKS, 12905, 12905)]
    chosen = frames_at_levels(session, frames)
    assert [(level, frame.number) for level, frame in chosen] == [(1.00, 0), (1.30, 2)]

    # Refuse a frame whose window straddles the level change
    straddling = [Frame(0, first + 5000, first + 5000 + WINDOW_CLOCKS - 1, 9000, 9000)]
    with pytest.raises(BenchError):
        frames_at_levels(session, straddling + frames[2:])


# Tuning deck

def test_deck_simulates_the_netlist_core():
    deck = tuning_deck(ROOT, Path("header.spice"), CASES / "logic_cells.spice", (1.0, 1.3))
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    assert includes == ["header.spice", str(CASES / "logic_cells.spice"),
                        str(ROOT / "spice" / "feed.spice"), str(ROOT / "spice" / "vco_adc.spice")]
    assert "$ROOT" not in deck
    assert re.search(r"^foreach level 1\.0000 1\.3000$", deck, re.M)
    assert re.search(r"^xadc .* vco_adc$", deck, re.M)


def write_tuning(folder, index, vin, frequency, stop=4e-6):
    time = np.arange(1e-6, stop, 0.1e-9)
    write_wrdata(folder / f"tune_{index}.dat", {
        "time": time,
        "vin": np.full(time.size, vin),
        "d1": 0.9 * np.sin(2 * np.pi * frequency * time + 0.4),
    })


def test_tuning_gives_the_advance_at_each_level(tmp_path):
    write_tuning(tmp_path, 0, 1.00, 4.45e6)
    write_tuning(tmp_path, 1, 1.30, 7.875e6)
    advances = read_tuning(tmp_path, (1.00, 1.30))
    assert advances == pytest.approx([1.78, 3.15], rel=1e-4)


@pytest.mark.parametrize("fault", ["missing", "level", "short"])
def test_tuning_refuses_a_wrong_run(tmp_path, fault):
    write_tuning(tmp_path, 0, 1.00, 4.45e6)
    if fault == "level":
        write_tuning(tmp_path, 1, 1.15, 7.875e6)
    elif fault == "short":
        write_tuning(tmp_path, 1, 1.30, 7.875e6, stop=3e-6)
    with pytest.raises((BenchError, DataError)):
        read_tuning(tmp_path, (1.00, 1.30))


def test_deck_needs_a_core_in_the_netlist():
    with pytest.raises(BenchError):
        tuning_deck(ROOT, Path("header.spice"), CASES / "logic_cells_without_core.spice",
                    (1.0, 1.3))


# Testbench around the ideal model

def ideal_stimulus(folder):
    session = plan_session()
    _, q, codes = model_record(IdealModel, IdealModel.run_blocks, folder, session)
    return session, q, codes


def test_testbench_passes_the_ideal_model(tmp_path):
    session, q, codes = ideal_stimulus(tmp_path)
    write_stimulus(tmp_path / "ideal.stim", q, codes, session.test, session.reset)
    failures, frames = run_test_mode(ROOT, tmp_path, tmp_path / "ideal.stim")
    assert failures == 0
    assert len(frames) == 4
    assert all(frame.read == frame.expected for frame in frames)
    for level, frame in frames_at_levels(session, frames):
        assert abs(frame.read - WINDOW_CLOCKS * IdealModel.advance(level)) <= 1


def test_testbench_counts_codes_that_the_logic_does_not_give(tmp_path):
    session, q, codes = ideal_stimulus(tmp_path)
    (_, first), _ = session.readings
    wrong = codes.copy()
    wrong[first + 100] = (wrong[first + 100] + 1) % 8
    wrong[first - 100] = (wrong[first - 100] + 1) % 8
    write_stimulus(tmp_path / "wrong.stim", q, wrong, session.test, session.reset)
    failures, frames = run_test_mode(ROOT, tmp_path, tmp_path / "wrong.stim")
    assert frames[0].read == frames[0].expected - 1

    # Count the wrong frame bits, the frame and the normal code
    assert failures == bin(frames[0].read ^ frames[0].expected).count("1") + 2


def test_testbench_refuses_a_garbled_stimulus(tmp_path):
    session, q, codes = ideal_stimulus(tmp_path)
    path = tmp_path / "garbled.stim"
    write_stimulus(path, q, codes, session.test, session.reset)
    lines = path.read_text().splitlines()
    lines[50] = "01x1 2 0 1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        run_test_mode(ROOT, tmp_path, path)
