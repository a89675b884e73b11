"""Model of errors and noise."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vcoadc.measure import (
    AMPLITUDE,
    CLOCK_HZ,
    MeasurementError,
    SPAN_MID,
    STEPS_PER_CYCLE,
    code_increments,
    decode_phase,
)

RECORD_CLOCKS = 65536
SIGNAL_BIN = 67
BAND_HZ = 100e3
TUNE_DEGREE = 4
FEED_DEGREE = 3
DC_POINTS = 9
DC_CLOCKS = 8192
SEED = 1


@dataclass
class Parameters:
    """What the block runs at one corner give the model.

    feed_vin, feed_vring: DC transfer of the feed with the ring's stand-in (V).
    response_hz, response: closed-loop response from the source to VRING.
    tune_vring, tune_hz: the drawn core's ring frequency against its supply.
    slew: slope of a stage's differential output at its crossing (V/s).
    offsets: input offset of each of the four samplers, its 50% point (V).
    jitter: timing noise of one stage crossing, an estimate from .noise (s rms).
    bands: width of each sampler's chatter band about its offset (V).
    """

    feed_vin: np.ndarray
    feed_vring: np.ndarray
    response_hz: np.ndarray
    response: np.ndarray
    tune_vring: np.ndarray
    tune_hz: np.ndarray
    slew: float
    offsets: np.ndarray
    jitter: float
    bands: np.ndarray = 0.0
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.feed_vin = np.asarray(self.feed_vin, dtype=float)
        self.feed_vring = np.asarray(self.feed_vring, dtype=float)
        self.response_hz = np.asarray(self.response_hz, dtype=float)
        self.response = np.asarray(self.response, dtype=complex)
        self.tune_vring = np.asarray(self.tune_vring, dtype=float)
        self.tune_hz = np.asarray(self.tune_hz, dtype=float)
        self.offsets = np.broadcast_to(np.asarray(self.offsets, dtype=float), (4,)).copy()
        self.bands = np.broadcast_to(np.asarray(self.bands, dtype=float), (4,)).copy()
        if self.tune_vring.size < TUNE_DEGREE + 2:
            raise MeasurementError(f"{self.tune_vring.size} tuning levels, too few for the fit")
        if self.feed_vin.size < FEED_DEGREE + 2:
            raise MeasurementError(f"{self.feed_vin.size} feed levels, too few for the fit")
        if self.response_hz.size < 2 or self.response.size != self.response_hz.size:
            raise MeasurementError("the feed's response needs two frequencies or more")
        if not self.slew > 0 or not self.jitter >= 0:
            raise MeasurementError("slew must be positive and jitter not negative")
        if not np.all(self.bands >= 0):
            raise MeasurementError("a sampler's chatter band must not be negative")
        self.tuning = np.polynomial.Polynomial.fit(self.tune_vring - SPAN_MID, self.tune_hz,
                                                   TUNE_DEGREE)
        self.transfer = np.polynomial.Polynomial.fit(self.feed_vin - SPAN_MID, self.feed_vring,
                                                     FEED_DEGREE)

    def vring(self, vin):
        """VRING (V) that the feed sets at DC for the input vin (V)."""
        return self.transfer(np.asarray(vin, dtype=float) - SPAN_MID)

    def frequency(self, vring):
        """Ring frequency (Hz) at the ring supply vring (V), from the tuning polynomial."""
        return self.tuning(np.asarray(vring, dtype=float) - SPAN_MID)

    def advance(self, vin):
        """Mean phase advance per clock (steps) at a DC input: a = 8 f(VRING(vin)) / f_clk."""
        return STEPS_PER_CYCLE * self.frequency(self.vring(vin)) / CLOCK_HZ

    def shape(self, frequency):
        """The feed's closed-loop response at frequency (Hz), normalized to 1 at DC."""
        frequency = np.abs(np.asarray(frequency, dtype=float))
        order = np.argsort(self.response_hz)
        hz, response = self.response_hz[order], self.response[order] / self.response[order][0]
        logf = np.log10(np.clip(frequency, hz[0], hz[-1]))
        magnitude = np.interp(logf, np.log10(hz), np.abs(response))
        phase = np.interp(logf, np.log10(hz), np.unwrap(np.angle(response)))
        return magnitude * np.exp(1j * phase)


@dataclass
class Record:
    """The model's converter output, one entry a clock."""

    phase: np.ndarray
    q: np.ndarray
    codes: np.ndarray


def through_feed(parameters, vin, periodic=False):
    """VRING at each clock: the input through the feed's normalized response, then its DC transfer.

    The response acts on the input's spectrum. A record that is not periodic
    is padded with its end values first, so that its ends do not wrap.
    """
    vin = np.asarray(vin, dtype=float)
    pad = 0 if periodic else 1024
    padded = np.pad(vin, pad, mode="edge")
    spectrum = np.fft.rfft(padded)
    frequency = np.fft.rfftfreq(padded.size, 1 / CLOCK_HZ)
    shaped = np.fft.irfft(spectrum * parameters.shape(frequency), padded.size)
    return parameters.vring(shaped[pad:pad + vin.size])


def decision_offsets(parameters, clocks, seed=SEED):
    """Threshold (V) of each sampler's decision at each clock, shape (clocks, 4).

    A sampler's chatter band is taken as a random threshold, drawn for each
    decision uniformly over a band of the measured width about its offset.
    """
    offsets = np.broadcast_to(parameters.offsets, (clocks, 4))
    if not np.any(parameters.bands > 0):
        return offsets
    draw = np.random.default_rng([seed, 2]).random((clocks, 4)) - 0.5
    return offsets + draw * parameters.bands


def thresholds(parameters, frequency, offsets=None):
    """Phase (steps) at which each q[k] rises and falls, at ring frequency (Hz).

    Sampler k compares stage k + 1, and q[k] rises at phase k + 1 and falls at
    k + 5 in an ideal converter. An input offset v_os delays the rising
    decision by v_os / slew and advances the falling one as much, which in
    phase is s_k = 8 f v_os / slew. offsets holds one threshold a sampler,
    or one a sampler and clock, and defaults to the samplers' offsets.
    """
    offsets = parameters.offsets if offsets is None else np.asarray(offsets, dtype=float)
    frequency = np.asarray(frequency, dtype=float)[:, None]
    shift = STEPS_PER_CYCLE * frequency * offsets / parameters.slew
    index = np.arange(4)
    return index + 1 + shift, index + 5 - shift


def sample(phase, rise, fall):
    """q[n, k]: whether phase[n] lies between q[k]'s rising and falling thresholds."""
    position = np.mod(np.asarray(phase)[:, None] - rise, STEPS_PER_CYCLE)
    return (position < fall - rise).astype(int)


def simulate(parameters, vin, phase0=0.0, seed=SEED, periodic=False, jitter=True):
    """Run the model over one input value (V) a clock.

    phase[n] is the ring phase in steps at sampling instant n, from phase0:
    phase[n + 1] = phase[n] + 8 f(VRING[n]) / f_clk + j[n], where j[n] is a
    white increment of sigma_t sqrt(a) 8 f steps, sigma_t being the timing
    noise of one stage crossing and a the crossings in a clock. q[n] is the
    phase through the four thresholds, decoded by the RTL's table, and the
    code is the modulo-8 difference of successive phase indices.
    """
    vin = np.asarray(vin, dtype=float)
    frequency = parameters.frequency(through_feed(parameters, vin, periodic))
    if np.any(frequency <= 0):
        raise MeasurementError("the ring stalls at some input")
    increment = STEPS_PER_CYCLE * frequency / CLOCK_HZ
    if jitter and parameters.jitter > 0:
        sigma = parameters.jitter * np.sqrt(increment) * STEPS_PER_CYCLE * frequency
        increment = increment + sigma * np.random.default_rng(seed).standard_normal(vin.size)
    phase = phase0 + np.concatenate(([0.0], np.cumsum(increment[:-1])))
    rise, fall = thresholds(parameters, frequency, decision_offsets(parameters, vin.size, seed))
    q = sample(phase, rise, fall)
    return Record(phase=phase, q=q, codes=code_increments(decode_phase(q)))


def sine_input(clocks=RECORD_CLOCKS, cycles=SIGNAL_BIN, amplitude=AMPLITUDE):
    """A coherent -6 dBFS sine about mid-span, one value a clock (V)."""
    n = np.arange(clocks)
    return SPAN_MID + amplitude * np.sin(2 * np.pi * cycles * n / clocks)


def band_bins(clocks, band=BAND_HZ, rate=CLOCK_HZ):
    return int(np.floor(band / rate * clocks))


def sndr_db(record, signal_bin=SIGNAL_BIN, band=BAND_HZ, rate=CLOCK_HZ):
    """SNDR (dB) of a coherent sine in the band, under a Hann window.

    The signal is bins k - 2 to k + 2. Noise and distortion are every other
    bin from 3 up to the band edge, the first bins holding the window's DC.
    rate is the record's sample rate, the clock's unless it was decimated.
    """
    record = np.asarray(record, dtype=float)
    clocks = record.size
    window = np.hanning(clocks)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    edge = band_bins(clocks, band, rate)
    if signal_bin + 2 > edge or signal_bin < 5:
        raise MeasurementError(f"signal bin {signal_bin} is not inside the band")
    signal = power[signal_bin - 2:signal_bin + 3].sum()
    rest = power[3:edge + 1].sum() - signal
    if rest <= 0:
        raise MeasurementError("no noise in the band")
    return 10 * np.log10(signal / rest)


def band_limited(record, band=BAND_HZ):
    """The record with every bin above the band removed (periodic record)."""
    spectrum = np.fft.rfft(np.asarray(record, dtype=float))
    spectrum[band_bins(np.size(record), band) + 1:] = 0
    return np.fft.irfft(spectrum, np.size(record))


def dc_points(parameters, points=DC_POINTS, clocks=DC_CLOCKS, seed=SEED):
    """Mean code at DC inputs across the span, from the model's own codes."""
    levels = np.linspace(SPAN_MID - 2 * AMPLITUDE, SPAN_MID + 2 * AMPLITUDE, points)
    means = []
    for number, level in enumerate(levels):
        record = simulate(parameters, np.full(clocks + 1, level), seed=seed + number)
        means.append(record.codes[1:].mean())
    return levels, np.array(means)


def cubic_correction(levels, means):
    """Cubic that maps a mean code back to the input (V), fitted to DC points."""
    return np.polynomial.Polynomial.fit(means, levels, 3)


def corrected(record_codes, correction, band=BAND_HZ):
    """The band-limited output through the static correction.

    The correction acts after the band limit, because on the raw codes it
    would fold the shaped quantization noise into the band.
    """
    return correction(band_limited(record_codes, band))


def spectra(parameters, seed=SEED):
    """The -6 dBFS record and its SNDR before and after the cubic correction."""
    record = simulate(parameters, sine_input(), seed=seed, periodic=True)
    levels, means = dc_points(parameters, seed=seed + 1)
    correction = cubic_correction(levels, means)
    fixed = corrected(record.codes, correction)
    return {
        "record": record,
        "corrected": fixed,
        "correction": correction,
        "sndr_db": sndr_db(record.codes),
        "sndr_cubic_db": sndr_db(fixed),
        "dc_levels": levels,
        "dc_means": means,
    }


def shaped_noise_sndr_db(gain, amplitude=AMPLITUDE, oversampling=CLOCK_HZ / (2 * BAND_HZ)):
    """SNDR (dB) of an ideal first-order shaped quantizer of one step.

    The in-band noise is (1/12) pi^2 / (3 OSR^3) steps^2 and the sine's power
    is (gain A)^2 / 2, with gain in steps per volt.
    """
    noise = np.pi**2 / (36 * oversampling**3)
    return 10 * np.log10((gain * amplitude) ** 2 / 2 / noise)


def save(path, parameters):
    """Write the parameters for the datasheet's plots and later model runs."""
    table = {
        "feed_vin": parameters.feed_vin.tolist(),
        "feed_vring": parameters.feed_vring.tolist(),
        "response_hz": parameters.response_hz.tolist(),
        "response_re": parameters.response.real.tolist(),
        "response_im": parameters.response.imag.tolist(),
        "tune_vring": parameters.tune_vring.tolist(),
        "tune_hz": parameters.tune_hz.tolist(),
        "slew": parameters.slew,
        "offsets": parameters.offsets.tolist(),
        "jitter": parameters.jitter,
        "bands": parameters.bands.tolist(),
        "notes": parameters.notes,
    }
    Path(path).write_text(json.dumps(table, indent=1))


def load(path):
    """Parameters written by save."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        table = json.loads(path.read_text())
        return Parameters(
            feed_vin=table["feed_vin"], feed_vring=table["feed_vring"],
            response_hz=table["response_hz"],
            response=np.asarray(table["response_re"]) + 1j * np.asarray(table["response_im"]),
            tune_vring=table["tune_vring"], tune_hz=table["tune_hz"],
            slew=table["slew"], offsets=table["offsets"], jitter=table["jitter"],
            bands=table["bands"], notes=table.get("notes", {}))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable parameters ({error})") from None
