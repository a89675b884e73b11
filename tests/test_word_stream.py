"""Stream runs of the word path: stimulus, dump and reference check."""

import numpy as np
import pytest

from vcoadc import word
from vcoadc.logic_report import BenchError
from vcoadc.logic_session import johnson
from vcoadc.word_stream import (
    FIELDS,
    Schedule,
    code_mismatches,
    output_mismatches,
    parse_dump,
    write_stimulus,
)


def dump_text(rows, done=True, count=None):
    """A dump of rows edges, every field a small number, with its totals."""
    lines = ["reading stimulus", "edges"]
    for n in range(rows):
        lines.append("e " + " ".join(str(v) for v in [n] + [n % 2] * len(FIELDS)))
    lines.append(f"edges: {rows if count is None else count}")
    if done:
        lines.append("DONE")
    return "\n".join(lines) + "\n"


# Dump parser

def test_dump_columns():
    columns = parse_dump(dump_text(3), 3)
    assert set(columns) == set(FIELDS)
    assert list(columns["word"]) == [0, 1, 0]


@pytest.mark.parametrize("text", [
    dump_text(3, done=False),
    dump_text(3, count=4),
    dump_text(3).replace("e 1 ", "e 1 x "),
    dump_text(3).replace("e 2 ", "e 7 "),
    dump_text(3).replace("edges\n", ""),
    dump_text(3).replace("e 2 0 0", "e 2 0"),
])
def test_garbled_dump_fails(text):
    with pytest.raises(BenchError):
        parse_dump(text, 3)


def test_short_dump_fails():
    with pytest.raises(BenchError):
        parse_dump(dump_text(3), 4)


def test_failure_line_fails():
    with pytest.raises(BenchError):
        parse_dump(dump_text(3).replace("edges: 3", "FATAL: line 4: unreadable row\nedges: 3"), 3)


# Stimulus

def test_stimulus_rows(tmp_path):
    schedule = Schedule()
    schedule.hold(2, reset=0)
    schedule.hold(1, load=1, coefficients=(1, -2, 3, -4))
    q = johnson(np.arange(3))
    write_stimulus(tmp_path / "s.stim", schedule, q)
    lines = (tmp_path / "s.stim").read_text().splitlines()
    assert lines[1].split()[:4] == ["0000", "0", "0", "0"]
    assert lines[3] == f"{q[2][3]}{q[2][2]}{q[2][1]}{q[2][0]} 0 1 1 1 -2 3 -4"
    assert len(lines) == 4


def test_stimulus_of_wrong_length_fails(tmp_path):
    schedule = Schedule()
    schedule.hold(3)
    with pytest.raises(BenchError):
        write_stimulus(tmp_path / "s.stim", schedule, johnson(np.arange(2)))


def test_stimulus_with_a_bad_bit_fails(tmp_path):
    schedule = Schedule()
    schedule.hold(2, test=2)
    with pytest.raises(BenchError):
        write_stimulus(tmp_path / "s.stim", schedule, johnson(np.arange(2)))


# Code check

def steady_dump(advance, rows, release=3):
    """Columns of an ideal logic on a steady ring: each code differences rows n - 2 and n - 3."""
    index = np.floor(0.3 + advance * np.arange(rows)).astype(int)
    q = johnson(index)
    running = (np.arange(rows) >= release).astype(int)
    code = np.zeros(rows, dtype=int)
    code[3:] = np.mod(index[1:-2] - index[:-3], 8)
    return {"reset_pre": running, "code": code}, q


def test_codes_of_a_steady_ring_agree():
    dump, q = steady_dump(2.6, 200)
    wrong, judged = code_mismatches(dump, q)
    assert wrong == 0
    assert judged == 200 - 5


def test_one_wrong_code_counts_once():
    dump, q = steady_dump(2.6, 200)
    dump["code"][50] = (dump["code"][50] + 1) % 8
    assert code_mismatches(dump, q)[0] == 1


def test_codes_a_clock_late_disagree():
    dump, q = steady_dump(2.6, 200)
    dump["code"] = np.roll(dump["code"], 1)
    assert code_mismatches(dump, q)[0] > 100


def test_codes_right_after_reset_are_not_judged():
    dump, q = steady_dump(2.6, 200)
    dump["code"][3:5] = 0
    assert code_mismatches(dump, q)[0] == 0
    dump["code"][5] = 0
    assert code_mismatches(dump, q)[0] == 1


# Output check against the reference

def reference_dump(rows=300):
    """Columns whose outputs are the reference's own, for a steady ring."""
    dump, _ = steady_dump(2.6, rows)
    dump["fire"] = np.zeros(rows, dtype=int)
    dump["load"] = np.zeros(rows, dtype=int)
    dump["reset_after"] = dump["reset_pre"].copy()
    for k in range(4):
        dump[f"c{k}"] = np.full(rows, word.IDENTITY[k])
    coefficients = np.stack([dump[f"c{k}"] for k in range(4)], axis=1)
    dump |= word.reference(dump["code"], dump["fire"], dump["load"], coefficients,
                           dump["reset_pre"], dump["reset_after"])
    return dump


def test_reference_outputs_agree():
    dump = reference_dump()
    assert dump["word_valid"].sum() > 3
    assert output_mismatches(dump) == (0, 0)


def test_a_wrong_word_counts():
    dump = reference_dump()
    edge = np.flatnonzero(dump["word_valid"])[1]
    dump["word"][edge] += 1
    assert output_mismatches(dump) == (1, 0)


def test_a_wrong_mean_flag_counts():
    dump = reference_dump()
    dump["mean_under_range"][10] ^= 1
    assert output_mismatches(dump) == (0, 1)
