"""64-QAM error vector magnitude."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from thimble import MeasurementError

# signal
SYMBOL_RATE = 4e9
ROLLOFF = 0.25
SYMBOLS = 4096
SEED = 2026
SAMPLES_PER_SYMBOL = 8
SPAN_SYMBOLS = 32

# equalizer
EQUALIZER_TAPS = 5
MIN_ROWS_PER_TAP = 4

# The stream is padded cyclically by the filter span plus this many symbols
# at each end, so that every measured symbol sees a steady signal even
# through a channel with memory up to this long on either side.
MEMORY_SYMBOLS = 8

# drive search
SEARCH_STEP_DB = 10.0
SEARCH_STEPS = 20
INPUT_TOL_DB = 1e-6
TARGET_TOL_DB = 0.001


@dataclass(frozen=True)
class Evm:
    evm_db: float
    evm_equalized_db: float
    gain: complex
    input_power_w: float
    output_power_w: float
    reference: np.ndarray
    received: np.ndarray


def qam_symbols(count=SYMBOLS, order=64, seed=SEED):
    """Return `count` random square-QAM symbols of unit mean power.

    The mapping is natural (index modulo the side is I, the quotient Q), and
    the power is normalised over the ideal constellation, not the draw.
    """
    # check the order and count
    try:
        bits = math.log2(order)
    except (TypeError, ValueError):
        bits = math.nan
    if not (bits >= 2 and bits == int(bits) and int(bits) % 2 == 0):
        raise MeasurementError(f"QAM order must be a square power of 2 (4, 16, 64, ...), "
                               f"not {order}")
    if int(count) != count or count < 1:
        raise MeasurementError(f"symbol count must be a positive whole number, not {count}")

    # draw and map
    side = int(round(np.sqrt(order)))
    index = np.random.default_rng(seed).integers(0, int(order), int(count))
    levels = 2.0 * np.arange(side) - (side - 1)
    points = levels[index % side] + 1j * levels[index // side]
    return points / np.sqrt(2 * (side ** 2 - 1) / 3)


def rrc_taps(rolloff=ROLLOFF, samples_per_symbol=SAMPLES_PER_SYMBOL,
             span_symbols=SPAN_SYMBOLS):
    """Return the span_symbols * samples_per_symbol + 1 taps of a unit-energy
    root-raised-cosine filter."""
    check_filter(rolloff, samples_per_symbol, span_symbols)
    half = span_symbols * samples_per_symbol // 2
    t = np.arange(-half, half + 1) / samples_per_symbol
    beta = rolloff

    # evaluate the regular points
    centre = np.isclose(t, 0.0, atol=1e-12)
    edge = np.isclose(np.abs(4 * beta * t), 1.0, rtol=0, atol=1e-12)
    regular = ~(centre | edge)
    tr = t[regular]
    taps = np.empty_like(t)
    taps[regular] = ((np.sin(np.pi * tr * (1 - beta))
                      + 4 * beta * tr * np.cos(np.pi * tr * (1 + beta)))
                     / (np.pi * tr * (1 - (4 * beta * tr) ** 2)))

    # fill in the limits at t = 0 and t = +-T / (4 beta)
    taps[centre] = 1 - beta + 4 * beta / np.pi
    taps[edge] = beta / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * beta))
                                      + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta)))
    return taps / np.sqrt(np.sum(taps ** 2))


def check_filter(rolloff, samples_per_symbol, span_symbols):
    """Raise MeasurementError unless the pulse shape is usable."""
    if not 0 < rolloff <= 1:
        raise MeasurementError(f"roll-off must be in (0, 1], not {rolloff}")
    if int(samples_per_symbol) != samples_per_symbol or samples_per_symbol < 2:
        raise MeasurementError("samples per symbol must be a whole number of at "
                               f"least 2, not {samples_per_symbol}")
    if int(span_symbols) != span_symbols or span_symbols < 2:
        raise MeasurementError(f"filter span must be a whole number of at least 2 "
                               f"symbols, not {span_symbols}")
    if (span_symbols * samples_per_symbol) % 2:
        raise MeasurementError("filter length must be odd (span times samples per "
                               "symbol even) so that its delay is whole samples")


def padding(span_symbols=SPAN_SYMBOLS):
    """Return the number of cyclic symbols added at each end of the stream."""
    return span_symbols + MEMORY_SYMBOLS


def shape(symbols, rolloff=ROLLOFF, samples_per_symbol=SAMPLES_PER_SYMBOL,
          span_symbols=SPAN_SYMBOLS):
    """Return (waveform, delay_samples) of the RRC-shaped symbols.

    The symbols are padded cyclically at each end by padding(span_symbols),
    and those extra symbols are never measured. delay_samples is the index
    of the first real symbol's peak. The pulse has unit energy, so
    matched_samples gives back each symbol at its own scale.
    """
    symbols = check_symbols(symbols, "symbols")
    taps = rrc_taps(rolloff, samples_per_symbol, span_symbols)
    pad = padding(span_symbols)
    if symbols.size < pad:
        raise MeasurementError(f"at least {pad} symbols are needed, not {symbols.size}")

    # pad cyclically and upsample
    stream = np.concatenate((symbols[-pad:], symbols, symbols[:pad]))
    impulses = np.zeros(stream.size * samples_per_symbol, dtype=complex)
    impulses[::samples_per_symbol] = stream

    # filter
    waveform = np.convolve(impulses, taps)
    delay = pad * samples_per_symbol + (taps.size - 1) // 2
    return waveform, delay


def steady(delay_samples, count, samples_per_symbol=SAMPLES_PER_SYMBOL):
    """Return the slice of count * samples_per_symbol samples, one period of
    the padded stream, centred on the real symbols."""
    start = delay_samples - samples_per_symbol // 2
    return slice(start, start + count * samples_per_symbol)


def matched_samples(waveform, symbols, delay_samples, rolloff=ROLLOFF,
                    samples_per_symbol=SAMPLES_PER_SYMBOL, span_symbols=SPAN_SYMBOLS):
    """Return (reference, received): the sent symbols and one matched-filter
    sample for each, at the symbol instants that `shape` gave.

    waveform must be as long as shape made it, sample for sample.
    """
    reference = check_symbols(symbols, "symbols")
    waveform = check_symbols(waveform, "waveform")
    taps = rrc_taps(rolloff, samples_per_symbol, span_symbols)
    expected = ((reference.size + 2 * padding(span_symbols)) * samples_per_symbol
                + taps.size - 1)
    if waveform.size != expected:
        raise MeasurementError(f"waveform holds {waveform.size} samples, not the "
                               f"{expected} that {reference.size} shaped symbols make")
    delay = padding(span_symbols) * samples_per_symbol + (taps.size - 1) // 2
    if delay_samples != delay:
        raise MeasurementError(f"delay of {delay_samples} samples is not the {delay} "
                               "that shape gives for this pulse")

    # filter and pick the symbol instants
    filtered = np.convolve(waveform, taps)
    first = delay_samples + (taps.size - 1) // 2
    instants = first + samples_per_symbol * np.arange(reference.size)
    return reference, filtered[instants]


def check_symbols(values, what):
    """Return values as a complex 1-D array, or raise if empty or not finite."""
    try:
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} are not numbers: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{what} must be a non-empty 1-D array, "
                               f"not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} hold NaN or infinite values")
    return values


def check_pair(reference, received):
    """Return both as complex arrays of one length, or raise."""
    reference = check_symbols(reference, "reference symbols")
    received = check_symbols(received, "received symbols")
    if reference.size != received.size:
        raise MeasurementError(f"{reference.size} reference symbols but "
                               f"{received.size} received")
    if not np.any(reference):
        raise MeasurementError("reference symbols are all zero")
    return reference, received


def ls_gain(reference, received):
    """Return the complex g that minimises sum |received - g reference|^2."""
    reference, received = check_pair(reference, received)
    return complex(np.vdot(reference, received) / np.vdot(reference, reference).real)


def rms_ratio_db(error, reference):
    """Return 20 log10(rms error / rms reference)."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(np.sqrt(np.mean(np.abs(error) ** 2)
                                           / np.mean(np.abs(reference) ** 2))))


def check_gain(gain):
    """Return gain as a complex number, or raise unless finite and non-zero."""
    try:
        value = complex(gain)
    except (TypeError, ValueError):
        raise MeasurementError(f"expected gain is not a number: {gain!r}") from None
    if not (np.isfinite(value) and value != 0):
        raise MeasurementError(f"expected gain must be finite and non-zero, not {gain}")
    return value


def evm_db(reference, received, expected_gain, gain_tol_db=3.0, phase_tol_deg=30.0):
    """Return (evm_db, g): the EVM after one least-squares complex gain g.

    g must lie within gain_tol_db and phase_tol_deg of expected_gain, the
    channel's small-signal gain, because g would otherwise absorb a scaled
    or rotated constellation.
    """
    reference, received = check_pair(reference, received)
    expected = check_gain(expected_gain)

    # check the gain against the expected one
    gain = ls_gain(reference, received)
    if gain == 0:
        raise MeasurementError("received symbols are uncorrelated with the reference")
    ratio = gain / expected
    error_db = 20 * np.log10(abs(ratio))
    error_deg = np.degrees(np.angle(ratio))
    if abs(error_db) > gain_tol_db:
        raise MeasurementError(f"gain is {error_db:+.2f} dB from the expected "
                               f"{abs(expected):.4g} (limit {gain_tol_db} dB)")
    if abs(error_deg) > phase_tol_deg:
        raise MeasurementError(f"gain phase is {error_deg:+.1f} deg from the expected "
                               f"{np.degrees(np.angle(expected)):.1f} deg "
                               f"(limit {phase_tol_deg} deg)")

    return rms_ratio_db(received / gain - reference, reference), gain


def equalized_evm_db(reference, received, taps=EQUALIZER_TAPS):
    """Return the EVM after a least-squares symbol-spaced equalizer of `taps`
    taps centred on each symbol, over the symbols that all taps reach."""
    reference, received = check_pair(reference, received)
    if int(taps) != taps or taps < 1 or taps % 2 == 0:
        raise MeasurementError(f"equalizer taps must be an odd whole number, not {taps}")
    taps = int(taps)
    half = taps // 2
    rows = reference.size - taps + 1
    if rows < MIN_ROWS_PER_TAP * taps:
        raise MeasurementError(f"{reference.size} symbols are too few for a "
                               f"{taps}-tap equalizer fit")

    # stack the delayed copies and fit
    window = np.stack([received[k:k + rows] for k in range(taps)], axis=1)
    target = reference[half:half + rows]
    weights = np.linalg.lstsq(window, target, rcond=None)[0]
    return rms_ratio_db(window @ weights - target, target)


def run_evm(channel, target_output_w, expected_gain, seed=SEED):
    """Return the Evm of channel(x, sample_rate) at a mean output power of
    target_output_w.

    x is the complex envelope in sqrt(W), so its power is mean |x|^2, and the
    channel returns its output envelope in the same units, sample for sample.
    Both powers are taken over one period of the padded stream.

    The symbols are sampled where they were sent, so the channel must carry
    no bulk delay. A delay of 10 ps alone reads as about -24.5 dB of EVM.
    """
    try:
        target_output_w = float(target_output_w)
    except (TypeError, ValueError):
        target_output_w = math.nan
    if not (math.isfinite(target_output_w) and target_output_w > 0):
        raise MeasurementError(f"target output power must be positive, not {target_output_w}")
    expected = check_gain(expected_gain)
    sample_rate = SYMBOL_RATE * SAMPLES_PER_SYMBOL

    # shape the stream and scale it to 1 W
    symbols = qam_symbols(seed=seed)
    waveform, delay = shape(symbols)
    period = steady(delay, symbols.size)
    unit_scale = 1 / np.sqrt(np.mean(np.abs(waveform[period]) ** 2))

    def output(drive_dbw):
        x = waveform * (unit_scale * 10 ** (drive_dbw / 20))
        y = check_symbols(channel(x, sample_rate), "channel output")
        if y.size != x.size:
            raise MeasurementError(f"channel returned {y.size} samples for {x.size}")
        return y

    def excess_db(drive_dbw):
        power = np.mean(np.abs(output(drive_dbw)[period]) ** 2)
        return 10 * np.log10(max(power, 1e-300) / target_output_w)

    # walk down from the small-signal guess until below the target
    drive = 10 * np.log10(target_output_w / abs(expected) ** 2)
    level = excess_db(drive)
    for _ in range(SEARCH_STEPS):
        if level <= 0:
            break
        drive -= SEARCH_STEP_DB
        level = excess_db(drive)
    if level > 0:
        raise MeasurementError(f"output stays above the target {target_output_w:.4g} W "
                               f"down to {drive:.1f} dBW of drive")

    # walk up until the target is crossed
    for _ in range(SEARCH_STEPS):
        upper = excess_db(drive + SEARCH_STEP_DB)
        if upper >= 0:
            break
        drive += SEARCH_STEP_DB
    else:
        raise MeasurementError(
            f"target output {target_output_w:.4g} W out of reach: the channel gives "
            f"{target_output_w * 10 ** (upper / 10):.4g} W at {drive + SEARCH_STEP_DB:.1f} "
            "dBW of drive")

    # solve for the drive
    drive = brentq(excess_db, drive, drive + SEARCH_STEP_DB, xtol=INPUT_TOL_DB)
    miss = excess_db(drive)
    if abs(miss) > TARGET_TOL_DB:
        raise MeasurementError(f"output power misses its target by {miss:+.4f} dB; "
                               "the channel's output power jumps with drive")

    # measure at that drive, referred to unit symbols
    result = output(drive)
    symbol_scale = unit_scale * 10 ** (drive / 20)
    reference, received = matched_samples(result / symbol_scale, symbols, delay)
    evm, gain = evm_db(reference, received, expected)
    return Evm(evm_db=evm,
               evm_equalized_db=equalized_evm_db(reference, received),
               gain=gain,
               input_power_w=float(10 ** (drive / 10)),
               output_power_w=float(np.mean(np.abs(result[period]) ** 2)),
               reference=reference,
               received=received / gain)
