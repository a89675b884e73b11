"""Telemetry word path reference."""

import numpy as np

from vcoadc.measure import MeasurementError

CODE_MAX = 7
DECIMATION = 32
WORDS_PER_MEAN = 32
MEAN_CLOCKS = DECIMATION * WORDS_PER_MEAN
KERNEL_GAIN = DECIMATION**3
MEAN_SCALE = KERNEL_GAIN // MEAN_CLOCKS
VALUE_MAX = CODE_MAX * KERNEL_GAIN
VALUE_MODULUS = 1 << 18

D_REF = 98304
X_SHIFT = 17
FRACTION_BITS = 6
COEFFICIENT_BITS = 28
COEFFICIENT_MIN = -(1 << COEFFICIENT_BITS - 1)
COEFFICIENT_MAX = (1 << COEFFICIENT_BITS - 1) - 1
WORD_MAX = 65535
IDENTITY = (24576 << FRACTION_BITS, 32768 << FRACTION_BITS, 0, 0)

# A word or mean is blanked until every code it holds was taken at least two
# edges after the last fire, so that both samples of each code follow the kick.
QUIET_MAX = 2047
QUIET_WORD = 95
QUIET_MEAN = 1025
STALL_WORDS = 3
WORD_STEPS = 3
MEAN_STEPS = 6

OUTPUTS = ("word", "word_valid", "over_range", "under_range",
           "mean", "mean_valid", "mean_over_range", "mean_under_range")
RESET_OUTPUTS = (0, 0, 0, 1, 0, 0, 0, 1)


def sinc_kernel(decimation=DECIMATION):
    """h = box * box * box for boxes of the decimation's length."""
    box = np.ones(decimation, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


KERNEL = sinc_kernel()


def check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes must be a non-empty record, one code an edge")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError(f"codes must be integers, not {codes.dtype}")
    if np.any((codes < 0) | (codes > CODE_MAX)):
        raise MeasurementError(f"codes must lie from 0 to {CODE_MAX}")
    return codes.astype(np.int64)


def check_boundaries(boundaries, edges):
    boundaries = np.asarray(boundaries)
    if boundaries.size == 0:
        boundaries = boundaries.astype(np.int64)
    if boundaries.ndim != 1 or not np.issubdtype(boundaries.dtype, np.integer):
        raise MeasurementError("boundaries must be a list of edge indices")
    if np.any((boundaries < 0) | (boundaries >= edges)):
        raise MeasurementError(f"a boundary lies outside the record of {edges} edges")
    return boundaries


def check_coefficients(coefficients):
    """The raw c0..c3 as Python integers, each inside the 28-bit signed range."""
    values = np.asarray(coefficients)
    if values.shape != (4,) or not np.issubdtype(values.dtype, np.integer):
        raise MeasurementError("coefficients must be four raw integers c0..c3")
    if np.any((values < COEFFICIENT_MIN) | (values > COEFFICIENT_MAX)):
        raise MeasurementError(f"a coefficient lies outside {COEFFICIENT_BITS}-bit signed range")
    return tuple(int(value) for value in values)


def decimate(codes, boundaries):
    """d(b) = sum of h[k] code(b - k) at each boundary, codes before the record being 0."""
    codes = check_codes(codes)
    boundaries = check_boundaries(boundaries, codes.size)
    return np.convolve(codes, KERNEL)[boundaries]


def mean_value(codes, boundaries):
    """m(b) = 32 times the sum of the 1024 codes up to and including code(b)."""
    codes = check_codes(codes)
    boundaries = check_boundaries(boundaries, codes.size)
    running = np.concatenate(([0], np.cumsum(codes)))
    start = np.maximum(boundaries + 1 - MEAN_CLOCKS, 0)
    return MEAN_SCALE * (running[boundaries + 1] - running[start])


def horner_step(p, x, c):
    """One step of the corrector: ((p x) >>> 17) + c."""
    return ((p * x) >> X_SHIFT) + c


def horner(value, coefficients):
    """p1, p2 and p3 of the corrector for a value v (d or m)."""
    c0, c1, c2, c3 = check_coefficients(coefficients)
    value = np.asarray(value)
    if not np.issubdtype(value.dtype, np.integer):
        raise MeasurementError(f"values must be integers, not {value.dtype}")
    if np.any((value < 0) | (value > VALUE_MAX)):
        raise MeasurementError(f"values must lie from 0 to {VALUE_MAX}")
    x = value.astype(np.int64) - D_REF
    p1 = horner_step(c3, x, c2)
    p2 = horner_step(p1, x, c1)
    p3 = horner_step(p2, x, c0)
    return p1, p2, p3


def round_word(p3):
    """r = (p3 + 32) >>> 6."""
    return (p3 + (1 << FRACTION_BITS - 1)) >> FRACTION_BITS


def saturate(r):
    """Word, over_range and under_range of an unsaturated result r."""
    r = np.asarray(r, dtype=np.int64)
    over = (r > WORD_MAX).astype(np.int64)
    under = (r < 0).astype(np.int64)
    return np.clip(r, 0, WORD_MAX), over, under


def correct(value, coefficients):
    """Word, over_range and under_range for a value v (d or m) through the cubic.

    A scalar value gives Python integers, an array gives arrays of its shape.
    """
    p1, p2, p3 = horner(value, coefficients)
    word, over, under = saturate(round_word(p3))
    if np.ndim(value) == 0:
        return int(word), int(over), int(under)
    return word, over, under


def check_flags(name, values, edges):
    values = np.asarray(values)
    integral = np.issubdtype(values.dtype, np.integer) or values.dtype == np.bool_
    if values.shape != (edges,) or not integral:
        raise MeasurementError(f"{name} must hold one integer an edge, {edges} in all")
    if np.any((values != 0) & (values != 1)):
        raise MeasurementError(f"{name} must be 0 or 1")
    return values.astype(np.int64).tolist()


def _corrected(p, x, c0):
    """Word outputs (word, valid, over, under) from the last Horner step."""
    word, over, under = saturate(round_word(horner_step(p, x, c0)))
    return [int(word), 1, int(over), int(under)]


def reference(codes, fire, load, coefficients, running, reset_after):
    """Outputs of the word path as read after each edge of a record.

    codes, fire, load and running hold each input before edge n, and
    coefficients[n] the raw c0..c3 before edge n. reset_after[n] is reset_n
    when the outputs are read after edge n. Returns a dict of integer arrays,
    one per output port, each one entry an edge.
    """
    codes = check_codes(codes)
    edges = codes.size
    fire = check_flags("fire", fire, edges)
    load = check_flags("load", load, edges)
    running = check_flags("running", running, edges)
    reset_after = check_flags("reset_after", reset_after, edges)
    coefficients = np.asarray(coefficients)
    if coefficients.shape != (edges, 4) or not np.issubdtype(coefficients.dtype, np.integer):
        raise MeasurementError(f"coefficients must be {edges} rows of four raw integers")
    if np.any((coefficients < COEFFICIENT_MIN) | (coefficients > COEFFICIENT_MAX)):
        raise MeasurementError(f"a coefficient lies outside {COEFFICIENT_BITS}-bit signed range")
    rows = [tuple(row) for row in coefficients.tolist()]
    codes = codes.tolist()

    outputs = []
    reset = True
    for n in range(edges):

        # Clear every register on a non-working edge or an asynchronous reset
        if reset:
            slot = word_count = quiet = stall_words = 0
            i1 = i2 = i3 = s1 = s2 = s3 = total = 0
            shadow = active = IDENTITY
            pending = 0
            since = None
            word_x = mean_x = p = 0
            blank_word = blank_mean = with_mean = 0
            word_out = list(RESET_OUTPUTS[:4])
            mean_out = list(RESET_OUTPUTS[4:])
        if not running[n]:
            reset = True
            outputs.append(list(RESET_OUTPUTS))
            continue

        code = codes[n]
        boundary = slot == DECIMATION - 1
        mean_boundary = boundary and word_count == WORDS_PER_MEAN - 1

        # Run the corrector's steps for the boundary in flight
        if since is not None:
            since += 1
            c0, c1, c2, c3 = active
            if since == 1:
                p = horner_step(c3, word_x, c2)
            elif since == 2:
                p = horner_step(p, word_x, c1)
            elif since == WORD_STEPS:
                word_out = [0, 0, 0, 1] if blank_word else _corrected(p, word_x, c0)
            elif since == WORD_STEPS + 1:
                word_out[1] = 0
                if with_mean:
                    p = horner_step(c3, mean_x, c2)
                else:
                    since = None
            elif since == WORD_STEPS + 2:
                p = horner_step(p, mean_x, c1)
            elif since == MEAN_STEPS:
                mean_out = [0, 0, 0, 1] if blank_mean else _corrected(p, mean_x, c0)
            elif since == MEAN_STEPS + 1:
                mean_out[1] = 0
                since = None

        # Integrate the code
        i1 = (i1 + code) % VALUE_MODULUS
        i2 = (i2 + i1) % VALUE_MODULUS
        i3 = (i3 + i2) % VALUE_MODULUS

        # Form d and m and start the sequence at a boundary
        if boundary:
            k1 = (i3 - s1) % VALUE_MODULUS
            k2 = (k1 - s2) % VALUE_MODULUS
            d = (k2 - s3) % VALUE_MODULUS
            s1, s2, s3 = i3, k1, k2
            word_x = d - D_REF
            blank_word = int(fire[n] or stall_words > 0 or quiet < QUIET_WORD)
            with_mean = mean_boundary
            if mean_boundary:
                mean_x = MEAN_SCALE * (total + code) - D_REF
                blank_mean = int(fire[n] or stall_words > 0 or quiet < QUIET_MEAN)
            since = 0
        total = 0 if mean_boundary else total + code

        # Move the coefficients
        if boundary and pending:
            active = shadow
            pending = 0
        if load[n]:
            shadow = rows[n]
            pending = 1

        # Count
        if fire[n]:
            stall_words = STALL_WORDS
            quiet = 0
        else:
            if boundary and stall_words > 0:
                stall_words -= 1
            quiet = min(quiet + 1, QUIET_MAX)
        slot = (slot + 1) % DECIMATION
        if boundary:
            word_count = (word_count + 1) % WORDS_PER_MEAN

        reset = not reset_after[n]
        outputs.append(list(RESET_OUTPUTS) if reset else word_out + mean_out)

    table = np.array(outputs, dtype=np.int64).reshape(edges, len(OUTPUTS))
    return {name: table[:, column] for column, name in enumerate(OUTPUTS)}
