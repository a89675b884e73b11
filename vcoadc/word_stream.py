"""Stream runs of the word path in Icarus."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vcoadc import word
from vcoadc.console import progress
from vcoadc.logic_icarus import compile_bench, run_image
from vcoadc.logic_report import BenchError
from vcoadc.measure import code_increments, decode_phase

FIELDS = (
    "reset_pre", "reset_after", "code", "fire", "load", "c0", "c1", "c2", "c3",
    "word", "word_valid", "over_range", "under_range",
    "mean", "mean_valid", "mean_over_range", "mean_under_range", "dout",
)
WORD_OUTPUTS = ("word", "word_valid", "over_range", "under_range")
MEAN_OUTPUTS = ("mean", "mean_valid", "mean_over_range", "mean_under_range")

# The code before edge n differences the samples of rows n - 2 and n - 3
CODE_DELAY = 2


@dataclass
class Schedule:
    """One row a clock: the input level, test, rst_n, coef_load and the coefficient inputs."""

    vin: list = field(default_factory=list)
    test: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    load: list = field(default_factory=list)
    coefficients: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)

    def hold(self, rows, vin=np.nan, test=0, reset=1, load=0, coefficients=word.IDENTITY):
        """Append rows, vin being one level or one value a row."""
        self.vin += np.broadcast_to(np.asarray(vin, dtype=float), (rows,)).tolist()
        self.test += [test] * rows
        self.reset += [reset] * rows
        self.load += [load] * rows
        self.coefficients += [tuple(int(c) for c in coefficients)] * rows

    def mark(self, name):
        """Remember the row at which a part of the schedule starts."""
        self.marks[name] = self.rows

    @property
    def rows(self):
        return len(self.vin)


def write_stimulus(path, schedule, q):
    """Write the header and one row a clock, q MSB first."""
    q = np.asarray(q, dtype=int)
    columns = [schedule.test, schedule.reset, schedule.load]
    if q.shape != (schedule.rows, 4) or any(len(c) != schedule.rows for c in columns) \
            or len(schedule.coefficients) != schedule.rows:
        raise BenchError("q and the schedule's columns differ in length")
    if not np.all((q == 0) | (q == 1)) or any(v not in (0, 1) for c in columns for v in c):
        raise BenchError("q, test, rst_n and coef_load must be 0 or 1")
    lines = ["q test rst_n coef_load c0 c1 c2 c3"]
    for bits, test, reset, load, coefficients in zip(q, schedule.test, schedule.reset,
                                                     schedule.load, schedule.coefficients):
        lines.append(f"{bits[3]}{bits[2]}{bits[1]}{bits[0]} {test} {reset} {load} "
                     + " ".join(str(c) for c in coefficients))
    Path(path).write_text("\n".join(lines) + "\n")


def parse_dump(text, rows):
    """The per-edge columns of a stream run, one entry an edge.

    The run must have read every row, numbered its edges in order and ended
    with its totals.
    """
    lines = text.splitlines()
    if "edges" not in lines:
        raise BenchError("tb_word_stream printed no edges")
    body = lines[lines.index("edges") + 1:]
    table = []
    for line in body:
        if line.startswith("edges: ") or line == "DONE":
            continue
        fields = line.split()
        if not fields or fields[0] != "e":
            if line.startswith(("FAIL", "ERROR", "FATAL")):
                raise BenchError(f"tb_word_stream: {line}")
            continue
        if len(fields) != len(FIELDS) + 2:
            raise BenchError(f"unparsed line from tb_word_stream: {line!r}")
        try:
            table.append([int(value) for value in fields[1:]])
        except ValueError:
            raise BenchError(f"unparsed line from tb_word_stream: {line!r}") from None
    if "DONE" not in body or not any(line == f"edges: {len(table)}" for line in body):
        raise BenchError("tb_word_stream stopped before its totals")
    data = np.array(table, dtype=np.int64).reshape(-1, len(FIELDS) + 1)
    if len(data) != rows:
        raise BenchError(f"tb_word_stream dumped {len(data)} edges for {rows} rows")
    if not np.array_equal(data[:, 0], np.arange(rows)):
        raise BenchError("tb_word_stream numbered its edges out of order")
    return {name: data[:, k + 1] for k, name in enumerate(FIELDS)}


def run_stream(root, folder, name, schedule, q):
    """Run the stream testbench on a schedule and its q, and return the dump's columns."""
    folder = Path(folder)
    stimulus = folder / f"{name}.stim"
    write_stimulus(stimulus, schedule, q)
    image = folder / "tb_word_stream.vvp"
    if not image.is_file():
        image = compile_bench(root, folder, "tb_word_stream")
    status, text = run_image(image, folder / f"{name}.log", f"+stimulus={stimulus}")
    if status != 0:
        raise BenchError(f"tb_word_stream exited with {status} on {name}, see {name}.log")
    return parse_dump(text, schedule.rows)


def code_mismatches(dump, q):
    """Working edges whose code differs from the RTL's table applied to the stream's q.

    An edge counts once the two samples behind its code were taken while the
    logic ran, since the first code after a reset is zero by design.
    """
    expected = code_increments(decode_phase(np.asarray(q, dtype=int)))
    running = np.asarray(dump["reset_pre"], dtype=bool)
    edges = np.arange(len(running))
    settled = np.zeros(len(running), dtype=bool)
    quiet = 0
    for n, on in enumerate(running):
        quiet = quiet + 1 if on else 0
        settled[n] = quiet > CODE_DELAY
    judged = settled & (edges >= CODE_DELAY + 1)
    rows = edges[judged] - CODE_DELAY
    return int(np.count_nonzero(dump["code"][judged] != expected[rows])), int(judged.sum())


def output_mismatches(dump):
    """Edges at which the RTL's word or mean outputs differ from the reference arithmetic."""
    coefficients = np.stack([dump[f"c{k}"] for k in range(4)], axis=1)
    expected = word.reference(dump["code"], dump["fire"], dump["load"], coefficients,
                              dump["reset_pre"], dump["reset_after"])
    words = np.zeros(len(dump["code"]), dtype=bool)
    means = np.zeros(len(dump["code"]), dtype=bool)
    for name in WORD_OUTPUTS:
        words |= np.asarray(expected[name]) != dump[name]
    for name in MEAN_OUTPUTS:
        means |= np.asarray(expected[name]) != dump[name]
    for kind, wrong in (("word", words), ("mean", means)):
        for n in np.flatnonzero(wrong)[:5]:
            progress(f"edge {n}: the RTL's {kind} outputs depart from the reference")
    return int(words.sum()), int(means.sum())


def mismatches(dump, q):
    """Codes, words and means of a stream run that differ from the reference on the same q."""
    codes, judged = code_mismatches(dump, q)
    words, means = output_mismatches(dump)
    progress(f"reference check: {codes} of {judged} codes, {words} word edges and "
             f"{means} mean edges differ")
    return codes + words + means
