"""Logic bench around the model."""

import os
import sys
from pathlib import Path

import numpy as np

from vcoadc.console import progress, report
from vcoadc.logic_icarus import run_reset, run_test_mode
from vcoadc.logic_report import BenchError
from vcoadc.logic_secant import agreement_limit, gain_offset, secant_failures, tolerances
from vcoadc.logic_session import (
    LEVELS,
    WINDOW_CLOCKS,
    frames_at_levels,
    plan_session,
    write_stimulus,
)
from vcoadc.decks import supply
from vcoadc.logic_tuning import read_q, run_tuning
from vcoadc.logic_words import check_words, model_coefficients
from vcoadc.measure import MeasurementError, code_increments, decode_phase
from vcoadc.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
MIN_WORDS = 100
MIN_MEANS = 2


def model_record(model, run_blocks, folder, session):
    """The model's q and codes over the whole session."""
    blocks = Path(folder) / "model"
    blocks.mkdir(exist_ok=True)
    progress("running the model's blocks")
    parameters = run_blocks(blocks)
    progress(f"running the model over {session.clocks} clocks")
    record = model.simulate(parameters, np.asarray(session.vin, dtype=float))
    q = np.asarray(record.q)
    codes = np.asarray(record.codes)
    if q.shape != (session.clocks, 4) or codes.shape != (session.clocks,):
        raise BenchError(f"the model returned q {q.shape} and codes {codes.shape} "
                         f"for {session.clocks} clocks")
    differ = np.count_nonzero(code_increments(decode_phase(q))[1:] != codes[1:])
    if differ:
        progress(f"the model's codes depart from its q under the RTL's table at {differ} clocks")
    return parameters, q, codes


def run(folder, root, model, run_blocks, header, netlist):
    """Run every part of the bench and print its figures."""
    folder = Path(folder)
    agreement = agreement_limit(Path(root) / "signoff" / "vco_adc.limits.toml")
    session = plan_session()

    parameters, q, codes = model_record(model, run_blocks, folder, session)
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

    # Pass the transistors' q through the word path
    records = read_q(folder, LEVELS, supply())
    word_mismatches, (words, means) = check_words(root, folder, records,
                                                  model_coefficients(parameters))
    if words < MIN_WORDS or means < MIN_MEANS:
        raise BenchError(f"the word check gave {words} valid words and {means} valid means, "
                         f"fewer than {MIN_WORDS} and {MIN_MEANS}")
    failures += word_mismatches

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
    report("word_mismatches", word_mismatches)
    report("transistor_words", words)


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
        from vcoadc import blocks, model
        run(folder.resolve(), ROOT, model, blocks.run_blocks, os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"])
    except (BenchError, DataError, MeasurementError, OSError) as error:
        progress(f"logic: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
