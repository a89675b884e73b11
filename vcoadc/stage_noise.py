"""Ring stage noise at its crossing."""

import os

import numpy as np

from vcoadc.decks import common_paths, parse_lines, simulate
from vcoadc.measure import MeasurementError, STEPS_PER_CYCLE
from vcoadc.wrdata import DataError, read_wrdata, require

BOLTZMANN = 1.380649e-23

# The stage's outputs must sit within this of each other at the operating point
BALANCE_V = 1e-3

# The sweep must reach past the stage's own pole, where the density has
# fallen to this share of its largest value in the band
ROLLOFF = 0.01

# Phase noise of a ring at its thermal bound is 7.33 kT/P (f0/df)^2, which
# holds for a CMOS inverter ring whatever its length (Abidi, Phase noise and
# jitter in CMOS ring oscillators, IEEE Journal of Solid-State Circuits, 2006).
RING_NOISE_FACTOR = 7.33


def integrated_noise(frequency, spectrum):
    """RMS of a noise spectral density (per root hertz) over its frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(spectrum, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise spectrum needs rising frequencies")
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2))


def crossing_noise(frequency, spectrum, low):
    """RMS of the output noise that one crossing sees, from low to the sweep's end.

    Noise slower than the ring's own cycle moves every crossing of a cycle
    alike, which is frequency noise and not the white increment the model
    draws, so the band starts at the ring frequency. Above the stage's pole
    the node filters the noise itself, so the band ends where the sweep does,
    which must lie well past that pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.abs(np.asarray(spectrum, dtype=float))
    inside = frequency >= low
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the noise sweep holds too few points above {low:.3g} Hz")
    if spectrum[inside][-1] > ROLLOFF * spectrum[inside].max():
        raise MeasurementError("the noise sweep ends inside the stage's bandwidth")
    start = np.interp(low, frequency, spectrum)
    return integrated_noise(np.concatenate(([low], frequency[inside & (frequency > low)])),
                            np.concatenate(([start], spectrum[inside & (frequency > low)])))


def check_balance(outp, outn, limit=BALANCE_V):
    """Fail unless the stage's outputs sit within limit of each other."""
    if not abs(outp - outn) <= limit:
        raise MeasurementError(f"the stage's outputs differ by {abs(outp - outn) * 1e3:.3g} mV "
                               f"at its operating point, more than {limit * 1e3:.3g} mV")


def thermal_jitter(power, frequency, temperature):
    """Timing noise (s rms) of one stage crossing for a ring at its thermal bound.

    White phase noise L(df) = c f0^2 / df^2 accumulates c tau of timing
    variance over a time tau, and a crossing lasts one step, 1 / (8 f0).
    """
    if not power > 0 or not frequency > 0:
        raise MeasurementError("the thermal bound needs a positive power and frequency")
    rate = RING_NOISE_FACTOR * BOLTZMANN * (temperature + 273.15) / power
    return float(np.sqrt(rate / (STEPS_PER_CYCLE * frequency)))


def run_stage_noise(corner, drive, level, wiring, ring_hz):
    """Differential output noise (V rms) of one stage balanced where its outputs cross.

    Returns the noise, the outputs' level at the operating point and the
    input trim (V) that balanced them.
    """
    text = simulate(corner, "stage_noise", common_paths(corner) | {
        "VCM": f"{drive:.4f}", "LEVEL": f"{level:.4f}", "WIRING": f"{wiring:.4e}"})
    (trim,), = parse_lines(text, "stage_trim", 1, "stage_noise")
    (outp, outn), = parse_lines(text, "stage_op", 2, "stage_noise")
    check_balance(outp, outn)
    data = read_wrdata(corner.folder / "stage_noise.dat")
    frequency, spectrum = require(data, ["frequency", "onoise_spectrum"], "stage_noise.dat")
    return crossing_noise(frequency, spectrum, ring_hz), (outp + outn) / 2, trim


def temperature():
    """The corner's temperature (C) from the environment."""
    value = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(value):
        raise DataError("environment lacks SIGNOFF_TEMP")
    return value
