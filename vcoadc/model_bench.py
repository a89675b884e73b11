"""Model bench."""

import os
import sys

import numpy as np

from vcoadc import agreement, blocks, model
from vcoadc.measure import MeasurementError
from vcoadc.wrdata import DataError, require


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def describe(parameters):
    """Print the block figures that the model takes."""
    feed_offset = (parameters.feed_vring - parameters.feed_vin) * 1e3
    report("feed_offset_max_mv", feed_offset[np.argmax(np.abs(feed_offset))])
    fit = parameters.frequency(parameters.tune_vring)
    report("tune_residual_ppm", np.max(np.abs(fit / parameters.tune_hz - 1)) * 1e6)
    report("advance_low_steps", parameters.advance(blocks.SPAN_LOW))
    report("advance_high_steps", parameters.advance(blocks.SPAN_HIGH))
    for k, offset in enumerate(parameters.offsets):
        report(f"offset_{k}_mv", offset * 1e3)
    report("jitter_ps", parameters.jitter * 1e12)
    for name, value in parameters.notes.items():
        report(name, value)


def model_agreement(folder, parameters):
    """Mean codes of the model and the transistors over the same settled windows."""
    corner = blocks.Corner.from_environment(folder)
    data, opens = blocks.run_converter(corner)
    names = ["time", "clk", "vin", "q0", "q1", "q2", "q3", "d1", "d2", "d3", "d4"]
    time, clock, vin, *rest = require(data, names, "converter.dat")
    bits, stages = rest[:4], rest[4:]
    vdd = np.full(time.size, float(os.environ["SIGNOFF_VDD"]))
    clocks = blocks.AGREEMENT_CLOCKS
    windows = agreement.transistor_windows(time, clock, vdd, bits, stages, opens, clocks)

    model_means, transistor_means = [], []
    for level, (total, phase0, advance) in zip(blocks.AGREEMENT_LEVELS, windows):
        record = model.simulate(parameters, np.full(clocks + 1, level), phase0=phase0)
        model_means.append(record.codes[1:].sum() / clocks)
        transistor_means.append(total / clocks)
        report(f"mean_code_model_{level:.2f}", model_means[-1])
        report(f"mean_code_transistors_{level:.2f}", transistor_means[-1])
        report(f"advance_transistors_{level:.2f}", advance)
    span = windows[-1][2] - windows[0][2]
    return agreement.agreement_pct(model_means, transistor_means, span)


def main(arguments):
    offsets_only = arguments[:1] == ["offsets"]
    if arguments and not offsets_only:
        raise SystemExit(f"usage: python3 -m vcoadc.model_bench [offsets], not {arguments}")
    try:
        if offsets_only:
            progress("model with four sampler offsets drawn from the run's mismatch")
            parameters = blocks.run_blocks(samplers=4)
            report("offset_spread_mv", np.std(parameters.offsets) * 1e3)
        else:
            progress("model at the corner: sampler offsets are the systematic ones, "
                     "one sampler's offset for all four")
            parameters = blocks.run_blocks(samplers=1)
        describe(parameters)
        progress("simulating the model's spectra")
        result = model.spectra(parameters)
        report("sndr_db", result["sndr_db"])
        report("sndr_cubic_db", result["sndr_cubic_db"])
        np.save(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "spectrum.npy"),
                np.vstack([result["record"].codes, result["corrected"]]))
        if not offsets_only:
            report("agreement_pct", model_agreement(None, parameters))
    except (DataError, MeasurementError) as error:
        progress(f"model bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
