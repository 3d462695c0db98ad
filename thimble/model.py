"""Wiener model of thimble."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

from thimble import MeasurementError

MW = 1e-3
COMPRESSION_DB = 1.0
BOLTZMANN = 1.380649e-23


def amplitude(p_dbm):
    """Return the amplitude sqrt(P) in sqrt(W) of a power in dBm."""
    return np.sqrt(MW * 10 ** (np.asarray(p_dbm, dtype=float) / 10))


def power_dbm(a):
    """Return the power in dBm of an amplitude in sqrt(W)."""
    a = np.asarray(a, dtype=float)
    if np.any(~(a > 0)):
        raise MeasurementError("an amplitude is not positive, so it has no dBm value")
    return 10 * np.log10(a ** 2 / MW)


@dataclass(frozen=True)
class Rapp:
    """AM-AM: |y| = g |u| / (1 + (g |u| / a_sat)^(2p))^(1/(2p)).

    |u| is the input amplitude and |y| the output amplitude, both in sqrt(W),
    g the small-signal voltage gain, a_sat the saturated output amplitude and
    p the smoothness of the knee.
    """
    gain: float
    a_sat: float
    p: float

    def __call__(self, u):
        linear = self.gain * np.abs(u)
        return linear / (1 + (linear / self.a_sat) ** (2 * self.p)) ** (1 / (2 * self.p))

    def op1db_dbm(self, reference_dbm=None):
        """Return the output power in dBm where the gain has fallen 1 dB.

        The fall is from g, or with reference_dbm, from the gain at that input
        level, as a measurement on the transistors takes it.
        """
        if reference_dbm is None:
            # (1 + x^(2p))^(1/(2p)) = 10^(1/20), with x = g |u| / a_sat
            x = (10 ** (2 * self.p * COMPRESSION_DB / 20) - 1) ** (1 / (2 * self.p))
            return float(power_dbm(self.a_sat * x * 10 ** (-COMPRESSION_DB / 20)))

        # solve the fall from the reference gain
        def gain_db(pin_dbm):
            return float(power_dbm(self(amplitude(pin_dbm)))) - pin_dbm

        reference_gain = gain_db(reference_dbm)
        top = reference_dbm + 60
        if reference_gain - gain_db(top) < COMPRESSION_DB:
            raise MeasurementError("the AM-AM curve does not compress by 1 dB")
        ip1db = brentq(lambda p: reference_gain - gain_db(p) - COMPRESSION_DB,
                       reference_dbm, top)
        return float(ip1db + reference_gain - COMPRESSION_DB)


@dataclass(frozen=True)
class Saleh:
    """AM-PM: phase = alpha r^2 / (1 + beta r^2), with r = |u| / sqrt(1 mW)."""
    alpha: float
    beta: float

    def __call__(self, u):
        r2 = np.abs(u) ** 2 / MW
        return self.alpha * r2 / (1 + self.beta * r2)


@dataclass(frozen=True)
class Wiener:
    """Linear part H(f) / H(f0), then the memoryless Rapp and Saleh curves.

    freq and s21 are the model's own small-signal sweep, f0 the frequency of
    the fitted curves, and noise_w_hz the white output noise density.
    """
    freq: np.ndarray
    s21: np.ndarray
    f0: float
    am_am: Rapp
    am_pm: Saleh
    noise_w_hz: float = 0.0

    def linear(self, f):
        """Return H(f) / H(f0), interpolated in magnitude and unwrapped phase."""
        f = np.asarray(f, dtype=float)
        if np.any(f < self.freq[0]) or np.any(f > self.freq[-1]):
            raise MeasurementError(
                f"frequency outside the model's sweep of {self.freq[0] / 1e9:g} "
                f"to {self.freq[-1] / 1e9:g} GHz")
        magnitude = np.interp(f, self.freq, np.abs(self.s21))
        phase = np.interp(f, self.freq, np.unwrap(np.angle(self.s21)))
        h0 = np.interp(self.f0, self.freq, np.abs(self.s21))
        p0 = np.interp(self.f0, self.freq, np.unwrap(np.angle(self.s21)))
        return magnitude / h0 * np.exp(1j * (phase - p0))

    def nonlinear(self, u):
        """Return the output of the memoryless part for complex input u."""
        return self.am_am(u) * np.exp(1j * (np.angle(u) + self.am_pm(u)))

    def tone(self, f, pin_dbm):
        """Return the complex output amplitude of a tone of available power pin_dbm at f."""
        return self.nonlinear(self.linear(f) * amplitude(pin_dbm))

    def gain_db(self, f):
        """Return the small-signal gain in dB at f."""
        return 20 * np.log10(self.am_am.gain * np.abs(self.linear(f)))

    def pout_dbm(self, f, pin_dbm):
        """Return the output power in dBm of a tone at f."""
        return power_dbm(np.abs(self.tone(f, pin_dbm)))

    def op1db_dbm(self, reference_dbm=None):
        """Return the output 1 dB compression point in dBm.

        The linear part comes first, so the memoryless part sets the same
        output compression at every frequency.
        """
        return self.am_am.op1db_dbm(reference_dbm)

    def delay(self, band_hz):
        """Return the group delay in s of the linear part, fitted over f0 +- band_hz."""
        f = self.freq[(self.freq >= self.f0 - band_hz) & (self.freq <= self.f0 + band_hz)]
        if f.size < 3:
            raise MeasurementError(f"fewer than three sweep points within {band_hz / 1e9:g} GHz "
                                   "of f0 to fit the group delay")
        slope = np.polyfit(f - self.f0, np.unwrap(np.angle(self.linear(f))), 1)[0]
        return float(-slope / (2 * np.pi))

    def channel(self, envelope, sample_rate, band_hz, seed=None):
        """Return the output envelope of a complex input envelope about f0.

        The linear part filters the envelope by FFT, the memoryless part acts
        on each sample, and with a seed, white output noise is added. The bulk
        delay fitted over the signal's band, f0 +- band_hz, is taken out, as a
        receiver's symbol timing would, so that only the dispersion is left.
        """
        x = np.asarray(envelope, dtype=complex)
        offsets = np.fft.fftfreq(x.size, 1 / sample_rate)
        f = np.clip(self.f0 + offsets, self.freq[0], self.freq[-1])
        h = self.linear(f) * np.exp(2j * np.pi * self.delay(band_hz) * (f - self.f0))
        y = self.nonlinear(np.fft.ifft(np.fft.fft(x) * h))
        if seed is not None and self.noise_w_hz > 0:
            rng = np.random.default_rng(seed)
            sigma = np.sqrt(self.noise_w_hz * sample_rate / 2)
            y = y + sigma * (rng.standard_normal(x.size) + 1j * rng.standard_normal(x.size))
        return y


def _check_levels(pin_dbm, values, what):
    pin = np.asarray(pin_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pin.ndim != 1 or pin.shape != values.shape or pin.size == 0:
        raise MeasurementError(f"{what}: one value for each drive level is needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what}: a level holds NaN or an infinite value")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"{what}: drive levels must increase")
    return pin, values


def fit_rapp(pin_dbm, pout_dbm):
    """Fit g, a_sat and p to the levels, least squares on the output power in dB."""
    pin, pout = _check_levels(pin_dbm, pout_dbm, "AM-AM fit")
    if pin.size < 4:
        raise MeasurementError(f"AM-AM fit: {pin.size} levels for three parameters and a check")

    # start from the lowest level's gain and the highest level's power
    gain0 = np.log(amplitude(pout[0]) / amplitude(pin[0]))
    sat0 = np.log(amplitude(pout[-1]))

    def residual(x):
        model = Rapp(np.exp(x[0]), np.exp(x[1]), np.exp(x[2]))
        return power_dbm(model(amplitude(pin))) - pout

    fit = least_squares(residual, [gain0, sat0, 0.0],
                        bounds=([gain0 - 3, sat0 - 3, np.log(0.2)],
                                [gain0 + 3, sat0 + 3, np.log(20)]))
    if not fit.success:
        raise MeasurementError(f"AM-AM fit did not converge: {fit.message}")
    return Rapp(*np.exp(fit.x)), float(np.sqrt(np.mean(fit.fun ** 2)))


def fit_saleh(pin_dbm, phase_rad):
    """Fit alpha and beta to the output phase against the drive, least squares in radians."""
    pin, phase = _check_levels(pin_dbm, phase_rad, "AM-PM fit")
    if pin.size < 3:
        raise MeasurementError(f"AM-PM fit: {pin.size} levels for two parameters and a check")
    r2 = amplitude(pin) ** 2 / MW

    def residual(x):
        return Saleh(x[0], np.exp(x[1]))(amplitude(pin)) - phase

    slope0 = phase[-1] / r2[-1]
    fit = least_squares(residual, [slope0, np.log(1 / r2[-1])],
                        bounds=([-np.inf, np.log(1e-4 / r2[-1])], [np.inf, np.log(1e4 / r2[-1])]))
    if not fit.success:
        raise MeasurementError(f"AM-PM fit did not converge: {fit.message}")
    return Saleh(float(fit.x[0]), float(np.exp(fit.x[1]))), float(np.sqrt(np.mean(fit.fun ** 2)))


def measured_op1db(reference, pin_dbm, pout_dbm, drop_db=COMPRESSION_DB):
    """Return the output power in dBm where the gain is drop_db below the reference level's.

    reference is (pin_dbm, pout_dbm) of a level well below compression, and
    pin_dbm, pout_dbm are levels about 1 dB apart either side of the crossing.
    The compression against drive is interpolated by a monotone cubic.
    """
    pin, pout = _check_levels(pin_dbm, pout_dbm, "OP1dB levels")
    ref_in, ref_out = (float(x) for x in reference)
    if not (np.isfinite(ref_in) and np.isfinite(ref_out)):
        raise MeasurementError("OP1dB levels: the reference level is not finite")
    if ref_in >= pin[0]:
        raise MeasurementError("OP1dB levels: the reference level must lie below the others")
    compression = (ref_out - ref_in) - (pout - pin)

    # bracket the crossing with two levels either side
    above = np.nonzero(compression >= drop_db)[0]
    if above.size == 0:
        raise MeasurementError(
            f"OP1dB levels: compression reaches only {compression.max():.3f} dB "
            f"by {pin[-1]:g} dBm, not {drop_db} dB")
    k = above[0]
    if k < 2 or k + 2 > pin.size:
        raise MeasurementError(
            f"OP1dB levels: the crossing near {pin[k]:g} dBm needs two levels "
            f"either side, from {pin[0]:g} to {pin[-1]:g} dBm")
    if np.any(np.diff(compression[k - 2:k + 2]) <= 0):
        raise MeasurementError("OP1dB levels: compression does not rise through the crossing")

    curve = PchipInterpolator(pin, compression)
    ip1db = brentq(lambda p: curve(p) - drop_db, pin[k - 1], pin[k])
    return float(ip1db + ref_out - ref_in - drop_db)


def thermal_noise_dbm_hz(temp_c):
    """Return kT in dBm/Hz."""
    return float(10 * np.log10(BOLTZMANN * (temp_c + 273.15) / MW))
