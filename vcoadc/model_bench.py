"""Model bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vcoadc import agreement, blocks, model, word_bench
from vcoadc.console import progress, report
from vcoadc.converter_runs import AGREEMENT_CLOCKS, AGREEMENT_LEVELS, run_converter
from vcoadc.decks import Corner, supply
from vcoadc.logic_report import BenchError
from vcoadc.measure import MeasurementError, SPAN_HIGH, SPAN_LOW, decode_phase
from vcoadc.wrdata import DataError, require


ROOT = Path(__file__).resolve().parents[1]


def describe(parameters):
    """Print the block figures that the model takes."""
    feed_offset = (parameters.feed_vring - parameters.feed_vin) * 1e3
    report("feed_offset_max_mv", feed_offset[np.argmax(np.abs(feed_offset))])
    fit = parameters.frequency(parameters.tune_vring)
    report("tune_residual_ppm", np.max(np.abs(fit / parameters.tune_hz - 1)) * 1e6)
    report("advance_low_steps", parameters.advance(SPAN_LOW))
    report("advance_high_steps", parameters.advance(SPAN_HIGH))
    for k, (offset, band) in enumerate(zip(parameters.offsets, parameters.bands)):
        report(f"offset_{k}_mv", offset * 1e3)
        report(f"band_{k}_mv", band * 1e3)
    report("jitter_ps", parameters.jitter * 1e12)
    for name, value in parameters.notes.items():
        report(name, value)


def model_agreement(converter, parameters):
    """Advances and code sums of the model and the transistors over the same settled windows.

    converter is the whole converter's record and the opening times of its
    windows. The model starts from the transistors' phase, so both read the
    same phase index at the first instant, give or take a step at a boundary.
    Returns the agreement in % of span.
    """
    data, opens = converter
    names = ["time", "clk", "vin", "q0", "q1", "q2", "q3", "d1", "d2", "d3", "d4"]
    time, clock, vin, *rest = require(data, names, "converter.dat")
    bits, stages = rest[:4], rest[4:]
    vdd = np.full(time.size, supply())
    clocks = AGREEMENT_CLOCKS
    windows, delay, agreeing = agreement.transistor_windows(time, clock, vdd, bits, stages,
                                                            opens, clocks)
    report("sampling_delay_ns", delay * 1e9)
    report("sampling_agreeing", agreeing)

    # Compare the advances, and the code sums within their end error
    model_advances, excess, starts = [], [], []
    for level, window in zip(AGREEMENT_LEVELS, windows):
        advance, total, record = agreement.model_window(parameters, level, window.phase0, clocks)
        model_advances.append(advance)
        bound = agreement.code_sum_bound(advance, window.advance, clocks)
        excess.append(abs(total - window.total) - bound)
        starts.append(agreement.index_difference(decode_phase(record.q[0]), window.index0))
        report(f"advance_model_{level:.2f}", advance)
        report(f"advance_transistors_{level:.2f}", window.advance)
        report(f"code_sum_model_{level:.2f}", total)
        report(f"code_sum_transistors_{level:.2f}", window.total)
        report(f"code_sum_bound_{level:.2f}", bound)
    span = windows[-1].advance - windows[0].advance
    report("code_sum_excess_max", max(excess))
    report("start_index_difference_max", max(starts))
    report("code_sum_ok", int(max(excess) <= 0 and max(starts) <= 1))
    report("agreement_resolution_pct", max(window.resolution for window in windows) / span * 100)

    # Count slips on the converter's own q
    counts = agreement.converter_slips(time, clock, vdd, bits, stages, opens, clocks, delay)
    report("slips", sum(slips for slips, judged in counts))
    report("slip_judged", sum(judged for slips, judged in counts))
    return agreement.agreement_pct(model_advances, [w.advance for w in windows], span)


def main(arguments):
    offsets_only = arguments[:1] == ["offsets"]
    if arguments and not offsets_only:
        raise SystemExit(f"usage: python3 -m vcoadc.model_bench [offsets], not {arguments}")
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            return run(pool, offsets_only)
    except (BenchError, DataError, MeasurementError, OSError) as error:
        progress(f"model bench failed: {error}")
        return 1


def run(pool, offsets_only):
    """Run the bench's parts and print its figures.

    The whole converter's run needs nothing from the block runs, so it runs
    beside them in its own ngspice.
    """
    converter = None
    if offsets_only:
        progress("model with four sampler offsets drawn from the run's mismatch")
        parameters = blocks.run_blocks(samplers=4)
        report("offset_spread_mv", np.std(parameters.offsets) * 1e3)
    else:
        converter = pool.submit(run_converter, Corner.from_environment(None))
        progress("model at the corner: sampler offsets are the systematic ones, "
                 "one sampler's offset and band for all four")
        parameters = blocks.run_blocks(samplers=1)
    describe(parameters)
    progress("simulating the model's spectra")
    result = model.spectra(parameters)
    report("sndr_db", result["sndr_db"])
    report("sndr_cubic_db", result["sndr_cubic_db"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    np.save(folder / "spectrum.npy", np.vstack([result["record"].codes, result["corrected"]]))

    progress("calibrating through test mode and running the words through the RTL")
    # Leave out a word figure that this converter cannot give, so that
    # its row fails, and let the rest of the bench report
    try:
        figures, words, problems = word_bench.run(ROOT, folder, parameters,
                                                  dc=not offsets_only)
    except word_bench.CalibrationFailed as error:
        progress(f"no calibrated words: {error}")
    else:
        for name, value in figures.items():
            if isinstance(value, (int, np.integer)):
                print(f"{name} = {value}", flush=True)
            else:
                report(name, value)
        for problem in problems:
            progress(f"word figures left out: {problem}")
        if words is not None:
            np.save(folder / "word_spectrum.npy", words)
    if converter is not None:
        report("agreement_pct", model_agreement(converter.result(), parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
