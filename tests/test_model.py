"""Wiener model tests."""

import numpy as np
import pytest
from scipy.optimize import brentq

from thimble import MeasurementError
from thimble.evm import ROLLOFF, SYMBOL_RATE, run_evm
from thimble.model import (Rapp, Saleh, Wiener, amplitude, fit_rapp, fit_saleh,
                           measured_op1db, power_dbm)

GAIN_DB = 18.0
PSAT_DBM = 12.0
F0 = 26e9
BAND = (1 + ROLLOFF) * SYMBOL_RATE / 2


def rapp(p=2.0, gain_db=GAIN_DB, psat_dbm=PSAT_DBM):
    return Rapp(gain=10 ** (gain_db / 20), a_sat=float(amplitude(psat_dbm)), p=p)


def pout_of(curve, pin_dbm):
    return power_dbm(curve(amplitude(pin_dbm)))


def crossing(curve, reference_dbm):
    """Exact output 1 dB point of a curve, from the gain at reference_dbm."""
    def gain(pin):
        return float(pout_of(curve, pin)) - pin

    start = gain(reference_dbm)
    ip1 = brentq(lambda p: start - gain(p) - 1, reference_dbm, reference_dbm + 60)
    return ip1 + start - 1


def flat_model(curve, phase=Saleh(0.0, 1.0), delay=0.0, tilt_db_per_ghz=0.0):
    freq = 20e9 + 0.25e9 * np.arange(57)
    s21 = 10 ** (tilt_db_per_ghz * (freq - F0) / 1e9 / 20) * np.exp(-2j * np.pi * freq * delay)
    return Wiener(freq=freq, s21=s21, f0=F0, am_am=curve, am_pm=phase)


# Rapp curve

def test_rapp_1db_point_is_known():
    # p = 1: x = sqrt(10^0.1 - 1), so the 1 dB point is Psat + 10 log(x^2 10^-0.1)
    x2 = 10 ** 0.1 - 1
    assert rapp(1.0).op1db_dbm() == pytest.approx(PSAT_DBM + 10 * np.log10(x2 * 10 ** -0.1),
                                                  abs=1e-9)
    assert rapp(1.0).op1db_dbm() == pytest.approx(5.132, abs=0.001)


def test_rapp_1db_point_moves_with_saturation():
    # doubling the saturated amplitude moves the 1 dB point by 6.02 dB
    low = Rapp(gain=8.0, a_sat=0.05, p=2.0).op1db_dbm()
    high = Rapp(gain=8.0, a_sat=0.10, p=2.0).op1db_dbm()
    assert high - low == pytest.approx(20 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("p", [1.0, 2.0, 3.0])
def test_rapp_1db_point_from_a_reference_level(p):
    curve = rapp(p)
    reference = PSAT_DBM - GAIN_DB - 25
    assert curve.op1db_dbm(reference) == pytest.approx(crossing(curve, reference), abs=1e-6)


def test_rapp_reference_gain_lies_below_small_signal_for_a_soft_knee():
    # a soft knee is already compressed at the reference, so its fall comes later
    curve = rapp(1.0)
    assert curve.op1db_dbm(-25.0) > curve.op1db_dbm() + 0.05


# transistors' 1 dB point

@pytest.mark.parametrize("p", [1.0, 1.5, 2.0, 3.0, 5.0])
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
def test_levels_1db_apart_place_the_1db_point_within_0p1db(p, offset):
    curve = rapp(p)
    reference = rapp(p).op1db_dbm() - GAIN_DB + 1 - 15
    truth = crossing(curve, reference)
    ip1 = truth - GAIN_DB + 1
    pin = ip1 - 3 + offset + np.arange(7.0)
    got = measured_op1db((reference, float(pout_of(curve, reference))), pin, pout_of(curve, pin))
    assert got == pytest.approx(truth, abs=0.1)


def test_measured_1db_point_is_within_0p01db_on_a_hard_knee():
    curve = rapp(3.0)
    reference = -30.0
    truth = crossing(curve, reference)
    pin = np.arange(-14.0, -1.0)
    got = measured_op1db((reference, float(pout_of(curve, reference))), pin, pout_of(curve, pin))
    assert got == pytest.approx(truth, abs=0.01)


def test_measured_1db_point_reads_a_known_table():
    # gains of 20, 20, 19.5, 19, 18.5 and 18 dB: 1 dB down at -8 dBm in, 11 dBm out
    pin = np.array([-12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0])
    gain = np.array([20.0, 20.0, 19.75, 19.5, 19.0, 18.5, 18.0])
    got = measured_op1db((-30.0, -10.0), pin, pin + gain)
    assert got == pytest.approx(11.0, abs=1e-9)


def test_measured_1db_point_follows_the_reference_gain():
    pin = np.arange(-12.0, -3.0)
    pout = pin + np.array([20.0, 20.0, 19.75, 19.5, 19.0, 18.5, 18.0, 17.5, 17.0])
    # from a 20 dB reference the crossing is at 19 dB (-8 dBm in), from 19 dB at 18 dB (-6 dBm in)
    assert measured_op1db((-30.0, -10.0), pin, pout) == pytest.approx(11.0, abs=1e-9)
    assert measured_op1db((-30.0, -11.0), pin, pout) == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("levels", [
    ([], []),
    ([-10.0, -9.0, -8.0], [10.0, 11.0]),
    ([-10.0, -11.0, -8.0, -7.0, -6.0], [10.0, 11.0, 12.0, 12.5, 13.0]),
    ([-10.0, -9.0, np.nan, -7.0, -6.0], [10.0, 11.0, 12.0, 12.5, 13.0]),
])
def test_garbled_levels_fail(levels):
    with pytest.raises(MeasurementError):
        measured_op1db((-30.0, -10.0), *levels)


def test_uncompressed_levels_fail():
    pin = np.arange(-12.0, -5.0)
    with pytest.raises(MeasurementError, match="compression reaches only"):
        measured_op1db((-30.0, -10.0), pin, pin + 20.0)


def test_crossing_at_the_edge_of_the_levels_fails():
    pin = np.arange(-12.0, -5.0)
    pout = pin + 20.0 - np.array([0.0, 0.2, 0.5, 0.7, 0.9, 0.95, 1.2])
    with pytest.raises(MeasurementError, match="two levels"):
        measured_op1db((-30.0, -10.0), pin, pout)


def test_reference_above_the_levels_fails():
    pin = np.arange(-12.0, -5.0)
    with pytest.raises(MeasurementError, match="reference"):
        measured_op1db((-5.0, 15.0), pin, pin + 20.0)


# fits

@pytest.mark.parametrize("p", [1.0, 2.5])
def test_rapp_fit_recovers_its_curve(p):
    curve = rapp(p)
    pin = np.arange(-30.0, 3.0, 1.5)
    fitted, rms = fit_rapp(pin, pout_of(curve, pin))
    assert rms < 1e-6
    assert fitted.gain == pytest.approx(curve.gain, rel=1e-4)
    assert fitted.a_sat == pytest.approx(curve.a_sat, rel=1e-4)
    assert fitted.p == pytest.approx(p, rel=1e-3)


def test_rapp_fit_tells_two_saturations_apart():
    pin = np.arange(-30.0, 3.0, 1.5)
    low, _ = fit_rapp(pin, pout_of(rapp(2.0, psat_dbm=9.0), pin))
    high, _ = fit_rapp(pin, pout_of(rapp(2.0, psat_dbm=12.0), pin))
    assert power_dbm(high.a_sat) - power_dbm(low.a_sat) == pytest.approx(3.0, abs=1e-3)


def test_saleh_fit_recovers_its_curve():
    phase = Saleh(alpha=-0.8, beta=2.5)
    pin = np.arange(-30.0, 3.0, 1.5)
    fitted, rms = fit_saleh(pin, phase(amplitude(pin)))
    assert rms < 1e-8
    assert fitted.alpha == pytest.approx(-0.8, rel=1e-4)
    assert fitted.beta == pytest.approx(2.5, rel=1e-4)


def test_saleh_phase_has_its_sign():
    # at r^2 = 1 (0 dBm) the phase is alpha / (1 + beta)
    assert Saleh(alpha=0.6, beta=2.0)(amplitude(0.0)) == pytest.approx(0.2)
    assert Saleh(alpha=-0.6, beta=2.0)(amplitude(0.0)) == pytest.approx(-0.2)


def test_fits_refuse_too_few_or_garbled_levels():
    with pytest.raises(MeasurementError):
        fit_rapp([-20.0, -10.0, 0.0], [0.0, 9.0, 11.0])
    with pytest.raises(MeasurementError):
        fit_rapp([-20.0, -10.0, 0.0, -5.0], [0.0, 9.0, 11.0, 10.0])
    with pytest.raises(MeasurementError):
        fit_saleh([-20.0, -10.0], [0.0, 0.1])
    with pytest.raises(MeasurementError):
        fit_saleh([-20.0, -10.0, 0.0], [0.0, np.inf, 0.1])


# linear part and band

def test_linear_part_is_unity_at_f0_and_follows_s21():
    model = flat_model(rapp(), tilt_db_per_ghz=-0.5)
    assert abs(model.linear(F0)) == pytest.approx(1.0)
    assert model.gain_db(F0) == pytest.approx(GAIN_DB)
    assert model.gain_db(30e9) == pytest.approx(GAIN_DB - 2.0, abs=1e-9)
    assert model.gain_db(22e9) == pytest.approx(GAIN_DB + 2.0, abs=1e-9)


def test_linear_part_refuses_frequencies_outside_its_sweep():
    with pytest.raises(MeasurementError, match="outside"):
        flat_model(rapp()).linear(40e9)


def test_group_delay_is_read_with_its_sign():
    assert flat_model(rapp(), delay=40e-12).delay(BAND) == pytest.approx(40e-12, rel=1e-6)
    assert flat_model(rapp(), delay=-15e-12).delay(BAND) == pytest.approx(-15e-12, rel=1e-6)


def test_tone_compresses_at_the_model_1db_point():
    model = flat_model(rapp(2.0))
    op1 = model.op1db_dbm()
    pin = op1 - GAIN_DB + 1
    assert model.pout_dbm(F0, pin) == pytest.approx(op1, abs=1e-9)


def test_tone_carries_the_am_pm_phase():
    model = flat_model(rapp(2.0), phase=Saleh(alpha=0.3, beta=1.0))
    assert np.angle(model.tone(F0, 0.0)) == pytest.approx(0.15)


# channel

def test_delayed_linear_channel_gives_a_clean_constellation():
    # the bulk delay is removed, so only compression could cost EVM here
    model = flat_model(rapp(3.0, psat_dbm=60.0), delay=60e-12)
    result = run_evm(lambda x, rate: model.channel(x, rate, BAND), 1e-3, model.am_am.gain)
    assert result.evm_db < -60


def test_compressed_channel_is_worse_near_compression():
    model = flat_model(rapp(2.0), phase=Saleh(alpha=-0.5, beta=1.0))
    op1 = 1e-3 * 10 ** (model.op1db_dbm() / 10)

    def evm_at(backoff_db):
        return run_evm(lambda x, rate: model.channel(x, rate, BAND), op1 * 10 ** (-backoff_db / 10),
                       model.am_am.gain).evm_db

    assert evm_at(4.0) > evm_at(10.0) + 5


def test_channel_noise_sets_a_known_floor():
    # white output noise of N0 over 4 GBd symbols, with a unit-energy matched
    # filter, gives an error power of N0 * symbol rate
    curve = rapp(3.0, psat_dbm=60.0)
    output_w = 1e-3
    n0 = output_w * 10 ** (-40 / 10) / SYMBOL_RATE
    model = Wiener(freq=flat_model(curve).freq, s21=flat_model(curve).s21, f0=F0,
                   am_am=curve, am_pm=Saleh(0.0, 1.0), noise_w_hz=n0)
    result = run_evm(lambda x, rate: model.channel(x, rate, BAND, seed=3), output_w,
                     model.am_am.gain)
    assert result.evm_db == pytest.approx(-40.0, abs=0.3)
