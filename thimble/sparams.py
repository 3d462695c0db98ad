"""S-parameter figures of the differential-input, single-ended-output driver.

ngspice's sp analysis writes S_ij as the vector `s_i_j` (wave out of port i
for a wave into port j), all ports here at 50 ohm: port 1 = inp, port 2 = inn,
port 3 = out.
"""

import numpy as np
import skrf

from thimble import MeasurementError
from thimble.raw import vector

Z0 = 50.0
BAND = (22e9, 30e9)
STABILITY_BAND = (1e9, 60e9)
GAIN_AT = 26e9


def s_matrix(data, ports=3, path="the raw file"):
    """Return (frequency in Hz, S of shape (points, ports, ports)) from read_raw data."""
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

    Ports 1 and 2 of s3 form the differential input (100 ohm reference), port 3
    is the single-ended output (50 ohm); the common-mode input is terminated in
    its 25 ohm reference.  scikit-rf's se2gmm keeps the last port of a 3-port
    single-ended and orders the result as (differential, common, output).
    """
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                       s=np.asarray(s3, dtype=complex), z0=Z0)
    net.se2gmm(p=1)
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
    """Return y at every point of [lo, hi], the band edges interpolated in.

    The data must cover the band (a relative slack of 1e-9 for rounding).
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
    nearest = int(np.argmin(np.abs(freq - f)))
    if abs(freq[nearest] - f) <= slack:
        return y[nearest]
    above = int(np.searchsorted(freq, f))
    pair = y[above - 1:above + 1]
    if not np.all(np.isfinite(pair)):  # K is infinite where S12 S21 = 0
        return np.max(pair)
    return np.interp(f, freq[above - 1:above + 1], pair)


def value_at(freq, y, f):
    """Return y interpolated linearly at frequency f, which the data must cover."""
    return float(band_values(freq, y, f, f)[0])


def small_signal_figures(freq, s2):
    """Return the small-signal figures of a 2-port S (points, 2, 2) as a dict."""
    gain = db(s2[:, 1, 0])
    k, delta = rollett(s2)
    return {
        "gain_min_db": float(np.min(band_values(freq, gain, *BAND))),
        "gain_26g_db": value_at(freq, gain, GAIN_AT),
        "s11_max_db": float(np.max(band_values(freq, db(s2[:, 0, 0]), *BAND))),
        "k_min": float(np.min(band_values(freq, k, *STABILITY_BAND))),
        "delta_max": float(np.max(band_values(freq, delta, *STABILITY_BAND))),
    }
