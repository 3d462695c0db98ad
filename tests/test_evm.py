"""EVM tests."""

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.evm import (EQUALIZER_TAPS, SAMPLES_PER_SYMBOL, SYMBOLS, equalized_evm_db,
                         evm_db, ls_gain, matched_samples, qam_symbols, rrc_taps,
                         run_evm, shape, steady)

GAIN = 4.0 * np.exp(0.7j)
PSAT_W = 0.02


def noisy(level_db, seed=7):
    """Return (symbols, symbols plus complex Gaussian noise level_db below them)."""
    symbols = qam_symbols()
    rng = np.random.default_rng(seed)
    sigma = np.sqrt(10 ** (level_db / 10) / 2)
    noise = sigma * (rng.standard_normal(symbols.size) + 1j * rng.standard_normal(symbols.size))
    return symbols, symbols + noise


def orthogonal_error(reference, ratio, seed=3):
    """Return an error of rms `ratio` times the reference's that the
    least-squares gain cannot absorb."""
    rng = np.random.default_rng(seed)
    error = rng.standard_normal(reference.size) + 1j * rng.standard_normal(reference.size)
    error -= np.vdot(reference, error) / np.vdot(reference, reference) * reference
    return error * ratio * np.sqrt(np.mean(np.abs(reference) ** 2) / np.mean(np.abs(error) ** 2))


def rapp(x, fs, p=2.0):
    """Memoryless Rapp AM-AM with a little AM-PM, gain GAIN, saturating at PSAT_W."""
    amplitude = np.abs(GAIN * x) / np.sqrt(PSAT_W)
    compressed = GAIN * x / (1 + amplitude ** (2 * p)) ** (1 / (2 * p))
    return compressed * np.exp(0.1j * amplitude ** 2 / (1 + amplitude ** 2))


def isi(x, fs):
    """Symbol-spaced ISI of [0.1, 1, -0.05j] on the previous, current and next symbol."""
    kernel = np.zeros(2 * SAMPLES_PER_SYMBOL + 1, dtype=complex)
    kernel[[0, SAMPLES_PER_SYMBOL, 2 * SAMPLES_PER_SYMBOL]] = [0.1, 1, -0.05j]
    return np.convolve(x, kernel, mode="same")


# symbols

def test_symbols_are_reproducible_64_points_of_unit_power():
    first = qam_symbols()
    assert first.size == SYMBOLS
    np.testing.assert_array_equal(first, qam_symbols())
    assert not np.array_equal(first, qam_symbols(seed=1))

    points = np.unique(np.round(first, 9))
    assert points.size == 64
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=1e-8)

    # the outer corner of 64-QAM is 7 + 7j over sqrt(42)
    assert np.max(np.abs(first.real)) == pytest.approx(7 / np.sqrt(42))


@pytest.mark.parametrize("order, size", [(4, 4), (16, 16), (256, 256)])
def test_other_square_orders(order, size):
    points = np.unique(np.round(qam_symbols(order=order), 9))
    assert points.size == size
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=1e-8)


@pytest.mark.parametrize("order", [32, 8, 2, 1, 0, -64, 64.5, "64"])
def test_orders_that_are_not_square_powers_of_2_fail(order):
    with pytest.raises(MeasurementError, match="square power of 2"):
        qam_symbols(order=order)


@pytest.mark.parametrize("count", [0, -5, 10.5])
def test_bad_symbol_counts_fail(count):
    with pytest.raises(MeasurementError):
        qam_symbols(count=count)


# pulse shape

def test_rrc_has_unit_energy_and_a_nyquist_cascade():
    taps = rrc_taps()
    assert np.sum(taps ** 2) == pytest.approx(1.0)
    np.testing.assert_allclose(taps, taps[::-1])

    # the cascade is one at its peak and near zero a whole symbol away
    cascade = np.convolve(taps, taps)
    centre = taps.size - 1
    assert cascade[centre] == pytest.approx(1.0)
    away = cascade[centre % SAMPLES_PER_SYMBOL::SAMPLES_PER_SYMBOL]
    assert np.max(np.abs(np.delete(away, centre // SAMPLES_PER_SYMBOL))) < 3e-3


def test_rrc_singular_points_match_their_neighbourhood():
    # at roll-off 0.25 and 8 samples a symbol, t = T / (4 beta) lands on a tap
    beta, half = 0.25, 32
    t = np.arange(-half, half + 1) / SAMPLES_PER_SYMBOL + 1e-7
    near = ((np.sin(np.pi * t * (1 - beta)) + 4 * beta * t * np.cos(np.pi * t * (1 + beta)))
            / (np.pi * t * (1 - (4 * beta * t) ** 2)))
    near /= np.sqrt(np.sum(near ** 2))
    np.testing.assert_allclose(rrc_taps(span_symbols=8), near, atol=1e-5)


@pytest.mark.parametrize("kwargs", [dict(rolloff=0), dict(rolloff=1.5),
                                    dict(samples_per_symbol=1), dict(span_symbols=3.5),
                                    dict(samples_per_symbol=3, span_symbols=3)])
def test_bad_filters_fail(kwargs):
    with pytest.raises(MeasurementError):
        rrc_taps(**kwargs)


# known EVM

@pytest.mark.parametrize("level_db", [-30.0, -20.0])
def test_awgn_gives_its_own_level(level_db):
    reference, received = noisy(level_db)
    got, gain = evm_db(reference, received, 1.0)
    print(f"AWGN at {level_db} dB: EVM {got:.2f} dB")
    assert got == pytest.approx(level_db, abs=0.3)
    assert abs(gain - 1) < 0.02


def test_doubling_the_error_adds_6_db():
    reference = qam_symbols()
    small = evm_db(reference, reference + orthogonal_error(reference, 0.01), 1.0)[0]
    large = evm_db(reference, reference + orthogonal_error(reference, 0.02), 1.0)[0]
    assert small == pytest.approx(-40.0, abs=1e-9)
    assert large - small == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_ls_gain_is_received_over_reference():
    reference = qam_symbols()
    gain = 0.5 * np.exp(0.3j)
    assert ls_gain(reference, gain * reference) == pytest.approx(gain, abs=1e-14)
    assert ls_gain(gain * reference, reference) == pytest.approx(1 / gain, abs=1e-13)


def test_error_is_referred_to_the_reference_after_the_gain():
    reference = qam_symbols()
    gain = 0.5 * np.exp(0.3j)
    received = gain * (reference + orthogonal_error(reference, 0.01))
    got, found = evm_db(reference, received, gain)
    assert got == pytest.approx(-40.0, abs=1e-9)
    assert found == pytest.approx(gain, abs=1e-12)


# gain check

@pytest.mark.parametrize("factor", [2.0, 0.5, 1j, -1j, -1.0])
def test_scaled_or_rotated_constellations_fail(factor):
    reference = qam_symbols()
    with pytest.raises(MeasurementError, match="gain"):
        evm_db(reference, factor * reference, 1.0)


@pytest.mark.parametrize("factor", [10 ** (0.1 / 20) * np.exp(1j * np.radians(2)),
                                    10 ** (-0.1 / 20) * np.exp(-1j * np.radians(2))])
def test_small_gain_errors_pass(factor):
    reference = qam_symbols()
    got, gain = evm_db(reference, factor * reference, 1.0)
    assert got < -200
    assert gain == pytest.approx(factor)


@pytest.mark.parametrize("error_db, error_deg, fails", [
    (2.9, 0, False), (-2.9, 0, False), (3.1, 0, True), (-3.1, 0, True),
    (0, 29, False), (0, -29, False), (0, 31, True), (0, -31, True)])
def test_gain_limits_hold_both_ways(error_db, error_deg, fails):
    reference = qam_symbols()
    expected = 3.0 * np.exp(-2.0j)
    received = expected * 10 ** (error_db / 20) * np.exp(1j * np.radians(error_deg)) * reference
    if fails:
        with pytest.raises(MeasurementError):
            evm_db(reference, received, expected)
    else:
        evm_db(reference, received, expected)


# waveform path

def test_ideal_shaping_and_matched_filter():
    symbols = qam_symbols()
    waveform, delay = shape(symbols)
    reference, received = matched_samples(waveform, symbols, delay)
    np.testing.assert_array_equal(reference, symbols)
    assert evm_db(reference, received, 1.0)[0] < -60
    assert equalized_evm_db(reference, received) < -60

    # one period of the stream holds unit symbol power over the samples a symbol
    power = np.mean(np.abs(waveform[steady(delay, symbols.size)]) ** 2)
    assert power * SAMPLES_PER_SYMBOL == pytest.approx(np.mean(np.abs(symbols) ** 2), rel=1e-3)


def test_a_late_waveform_is_not_mistaken_for_aligned():
    symbols = qam_symbols()
    waveform, delay = shape(symbols)
    reference, received = matched_samples(np.roll(waveform, SAMPLES_PER_SYMBOL), symbols, delay)
    with pytest.raises(MeasurementError, match="gain"):
        evm_db(reference, received, 1.0)


@pytest.mark.parametrize("gain", [1.0, 0.3 * np.exp(2.5j)])
def test_ideal_channel_through_run_evm(gain):
    result = run_evm(lambda x, fs: gain * x, 1e-3, gain)
    print(f"ideal channel, gain {gain:.3g}: EVM {result.evm_db:.1f} dB, "
          f"equalized {result.evm_equalized_db:.1f} dB")
    assert result.evm_db < -60
    assert result.evm_equalized_db < -60
    assert result.gain == pytest.approx(gain, rel=1e-4)
    assert result.output_power_w == pytest.approx(1e-3, rel=1e-6)
    assert result.input_power_w == pytest.approx(1e-3 / abs(gain) ** 2, rel=1e-6)
    np.testing.assert_allclose(result.received, result.reference, atol=1e-3)


def test_compression_worsens_evm_with_drive():
    targets_w = PSAT_W * 10 ** (np.array([-16.0, -10.0, -6.0, -3.0]) / 10)
    evms = []
    for target in targets_w:
        outputs = []

        def channel(x, fs):
            outputs.append(rapp(x, fs))
            return outputs[-1]

        result = run_evm(channel, target, GAIN)
        evms.append(result.evm_db)
        print(f"Rapp {10 * np.log10(target / PSAT_W):.0f} dB from Psat: "
              f"EVM {result.evm_db:.2f} dB")

        # check the output power on the last waveform
        symbols = qam_symbols()
        _, delay = shape(symbols)
        last = outputs[-1][delay:delay + SYMBOLS * SAMPLES_PER_SYMBOL]
        assert 10 * np.log10(np.mean(np.abs(last) ** 2) / target) == pytest.approx(0, abs=0.01)
        assert result.output_power_w == pytest.approx(target, rel=1e-3)
    assert np.all(np.diff(evms) > 0)
    assert evms[0] < -30 < evms[-1]


def test_run_evm_finds_drive_from_above_the_guess():
    # expected gain 1.5 dB under the real one puts the first guess above the target
    result = run_evm(rapp, PSAT_W / 10, GAIN * 10 ** (-1.5 / 20))
    assert result.output_power_w == pytest.approx(PSAT_W / 10, rel=1e-3)


def test_equalizer_removes_symbol_spaced_isi():
    result = run_evm(isi, 1e-3, 1.0)
    print(f"ISI channel: EVM {result.evm_db:.1f} dB, equalized {result.evm_equalized_db:.1f} dB")
    assert result.evm_db == pytest.approx(10 * np.log10(0.1 ** 2 + 0.05 ** 2), abs=0.3)
    assert result.evm_equalized_db < result.evm_db - 20


def test_equalizer_fits_a_known_inverse():
    # received = reference + 0.2 x previous is undone exactly only with taps on the past
    reference = qam_symbols()
    received = reference + 0.2 * np.roll(reference, 1)
    one = equalized_evm_db(reference, received, taps=1)
    five = equalized_evm_db(reference, received, taps=EQUALIZER_TAPS)
    assert one == pytest.approx(10 * np.log10(0.04 / 1.04), abs=0.3)
    assert five < 20 * np.log10(0.2 ** 3) + 1


# bad inputs

@pytest.mark.parametrize("reference, received", [
    ([], []),
    ([1, 1j], [1, 1j, 1]),
    ([1, 1j, 1], [1, 1j]),
    ([1, np.nan, 1], [1, 1j, 1]),
    ([1, 1j, 1], [1, np.inf, 1]),
    ([0, 0, 0], [1, 1j, 1]),
    (np.ones((2, 2)), np.ones((2, 2))),
])
def test_garbled_symbols_fail(reference, received):
    for measure in (ls_gain, lambda a, b: evm_db(a, b, 1.0), equalized_evm_db):
        with pytest.raises(MeasurementError):
            measure(reference, received)


@pytest.mark.parametrize("expected", [0, np.nan, np.inf, "one"])
def test_bad_expected_gain_fails(expected):
    reference = qam_symbols()
    with pytest.raises(MeasurementError, match="expected gain"):
        evm_db(reference, reference, expected)


@pytest.mark.parametrize("taps", [0, 4, 2.5])
def test_bad_equalizer_taps_fail(taps):
    reference = qam_symbols()
    with pytest.raises(MeasurementError, match="taps"):
        equalized_evm_db(reference, reference, taps)


def test_too_few_symbols_for_the_equalizer_fail():
    reference = qam_symbols(count=15)
    with pytest.raises(MeasurementError, match="too few"):
        equalized_evm_db(reference, reference)


def test_short_or_bad_waveform_fails():
    symbols = qam_symbols()
    waveform, delay = shape(symbols)
    with pytest.raises(MeasurementError, match="samples"):
        matched_samples(waveform[:-1], symbols, delay)
    with pytest.raises(MeasurementError, match="samples"):
        matched_samples(waveform, symbols[:-1], delay)
    with pytest.raises(MeasurementError, match="delay"):
        matched_samples(waveform, symbols, delay + 1)
    waveform[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        matched_samples(waveform, symbols, delay)


@pytest.mark.parametrize("target", [0.0, -1e-3, np.nan, np.inf, None])
def test_non_positive_target_fails(target):
    with pytest.raises(MeasurementError, match="target"):
        run_evm(rapp, target, GAIN)


def test_target_above_saturation_fails():
    with pytest.raises(MeasurementError, match="out of reach"):
        run_evm(rapp, 2 * PSAT_W, GAIN)


@pytest.mark.parametrize("channel, words", [
    (lambda x, fs: x[:-1], "samples"),
    (lambda x, fs: x * np.nan, "NaN"),
    (lambda x, fs: np.zeros_like(x), "out of reach"),
])
def test_broken_channels_fail(channel, words):
    with pytest.raises(MeasurementError, match=words):
        run_evm(channel, 1e-3, 1.0)
