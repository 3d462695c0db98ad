"""S-parameter figures."""

import numpy as np
import skrf

from thimble import MeasurementError
from thimble.raw import read_raw, vector

Z0 = 50.0

# bands and spot frequency in Hz
BAND = (22e9, 30e9)
STABILITY_BAND = (1e9, 60e9)
GAIN_AT = 26e9


def s_matrix(data, ports=3, path="the raw file"):
    """Return (frequency in Hz, S of shape (points, ports, ports)) from read_raw data.

    ngspice writes S_ij, the wave out of port i for a wave into port j, as the
    vector s_i_j. The driver's ports are 1 (inp), 2 (inn) and 3 (out), all at
    50 ohm.
    """
    freq = vector(data, "frequency", path)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequency is not increasing")

    s = np.empty((freq.size, ports, ports), dtype=complex)
    for row in range(ports):
        for col in range(ports):
            s[:, row, col] = vector(data, f"s_{row + 1}_{col + 1}", path)
    return freq, s


def differential_two_port(freq, s3):
    """Return the 2-port S (points, 2, 2) from the differential input to the output.

    Ports 1 and 2 of s3 form the differential input (100 ohm reference) and
    port 3 is the single-ended output (50 ohm). The common-mode input is
    terminated in its 25 ohm reference.
    """
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                       s=np.asarray(s3, dtype=complex), z0=Z0)
    net.se2gmm(p=1)

    # se2gmm leaves the last port single-ended and orders the ports as
    # differential, common and output, so keep the first and last.
    keep = [0, 2]
    return net.s[:, keep][:, :, keep]


def rollett(s2):
    """Return (K, |delta|) arrays of 2-port S (points, 2, 2).

    K is infinite where S12 S21 is zero (a unilateral network).
    """
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    top = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    bottom = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(bottom > 0, top / np.where(bottom > 0, bottom, 1), np.inf)
    return k, abs(delta)


def db(x):
    """Return 20 log10 |x|."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def band_values(freq, y, lo, hi):
    """Return y at every point of [lo, hi], with the band edges interpolated.

    The sweep must cover the band, to a relative slack of 1e-9 for rounding.
    """
    slack = 1e-9 * hi
    if freq[0] > lo + slack or freq[-1] < hi - slack:
        raise MeasurementError(
            f"the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
            f"{lo:.6g} to {hi:.6g} Hz")

    inside = (freq > lo + slack) & (freq < hi - slack)
    edges = [_edge_value(freq, y, f, slack) for f in (lo, hi)]
    return np.concatenate(([edges[0]], y[inside], [edges[1]]))


def _edge_value(freq, y, f, slack):
    # use a sweep point on the edge
    nearest = int(np.argmin(np.abs(freq - f)))
    if abs(freq[nearest] - f) <= slack:
        return y[nearest]

    # K is infinite where S12 S21 is zero, and np.interp cannot blend an
    # infinite value, so the larger neighbour is taken instead.
    above = int(np.searchsorted(freq, f))
    pair = y[above - 1:above + 1]
    if not np.all(np.isfinite(pair)):
        return np.max(pair)
    return np.interp(f, freq[above - 1:above + 1], pair)


def value_at(freq, y, f):
    """Return y interpolated linearly at frequency f, which the sweep must cover."""
    return float(band_values(freq, y, f, f)[0])


def balance_curves(s3):
    """Return (20 log |S31/S32| in dB, angle(S31/S32) - 180 in degrees) at every point.

    Ports 1 and 2 are the two sides of a balanced pair and port 3 the
    single-ended end, so balanced sides give 0 dB and 0 degrees. The phase is
    wrapped to -180 to 180 degrees.
    """
    if np.any(s3[:, 2, 1] == 0):
        raise MeasurementError("S32 is zero, so the path balance is undefined")
    ratio = s3[:, 2, 0] / s3[:, 2, 1]
    return db(ratio), np.degrees(np.angle(-ratio))


def path_balance(freq, s3):
    """Return (amplitude dB, phase degrees) of the worst imbalance of the two paths into port 3, 22 to 30 GHz.

    In the whole amplifier, a pair without a common tail, S31 (inp to out) and
    S32 (inn to out) each follow one side. In the output network alone they
    are the paths from cp and cn. The figures are the largest
    |20 log |S31/S32|| and the largest deviation from 180 degrees in the band.
    """
    amplitude, phase = balance_curves(s3)
    return (float(np.max(band_values(freq, np.abs(amplitude), *BAND))),
            float(np.max(band_values(freq, np.abs(phase), *BAND))))


def balance_figures(path):
    """Return balance_db and balance_deg of the two paths into port 3 of a 3-port sp raw file."""
    freq, s3 = s_matrix(read_raw(path), path=path)
    balance_db, balance_deg = path_balance(freq, s3)
    return {"balance_db": balance_db, "balance_deg": balance_deg}


def small_signal_figures(freq, s2):
    """Return the small-signal figures of a 2-port S (points, 2, 2) as a dict."""
    gain = db(s2[:, 1, 0])
    band_gain = band_values(freq, gain, *BAND)
    k, delta = rollett(s2)
    return {
        "gain_min_db": float(np.min(band_gain)),
        "gain_ripple_db": float(np.max(band_gain) - np.min(band_gain)),
        "gain_26g_db": value_at(freq, gain, GAIN_AT),
        "s11_max_db": float(np.max(band_values(freq, db(s2[:, 0, 0]), *BAND))),
        "k_min": float(np.min(band_values(freq, k, *STABILITY_BAND))),
        "delta_max": float(np.max(band_values(freq, delta, *STABILITY_BAND))),
    }
