"""Compression point tests."""

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.compression import compression

GAIN_DB = 12.0
PSAT_DBM = 8.0


def rapp(pin_dbm, p=2.0):
    """Output power of a Rapp curve: G x / (1 + (G x / Psat)^p)^(1/p), in power."""
    g = 10 ** (GAIN_DB / 10)
    x = 10 ** (np.asarray(pin_dbm) / 10)
    psat = 10 ** (PSAT_DBM / 10)
    return 10 * np.log10(g * x / (1 + (g * x / psat) ** p) ** (1 / p))


def rapp_1db(p=2.0):
    """Its 1 dB point: G x / Psat = (10^(p/10) - 1)^(1/p)."""
    ip1 = PSAT_DBM - GAIN_DB + 10 * np.log10((10 ** (p / 10) - 1) ** (1 / p))
    return ip1, ip1 + GAIN_DB - 1


@pytest.mark.parametrize("p", [1.0, 2.0, 3.0])
def test_rapp_curve_gives_its_1db_point(p):
    pin = np.arange(-40.0, 10.01, 0.5)
    got = compression(pin, rapp(pin, p))
    ip1, op1 = rapp_1db(p)
    assert got.gain_ss_db == pytest.approx(GAIN_DB, abs=0.01)
    assert got.ip1db_dbm == pytest.approx(ip1, abs=0.03)
    assert got.op1db_dbm == pytest.approx(op1, abs=0.03)


def test_interpolates_between_coarse_levels():
    # With gains of 10, 10, 9.5 and 8.5 dB, 1 dB down is midway between the last two inputs.
    got = compression([-20, -10, 0, 2], [-10, 0, 9.5, 10.5])
    assert got.ip1db_dbm == pytest.approx(1.0)
    assert got.op1db_dbm == pytest.approx(10.0)
    assert got.gain_ss_db == pytest.approx(10.0)


def test_first_crossing_counts_after_expansion():
    # With gains of 12, 12.1, 12.4, 10.5 and 10 dB, 11 dB is crossed between -10 and -5 dBm.
    got = compression([-20, -15, -10, -5, 0], [-8, -2.9, 2.4, 5.5, 10.0])
    assert got.ip1db_dbm == pytest.approx(-10 + 5 * (12.4 - 11.0) / (12.4 - 10.5))


def test_never_compressing_fails():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasurementError, match="compression never reached"):
        compression(pin, rapp(pin))


def test_not_small_signal_at_the_lowest_levels_fails():
    pin = np.arange(0.0, 10.01, 1.0)
    with pytest.raises(MeasurementError, match="not small-signal"):
        compression(pin, rapp(pin))


@pytest.mark.parametrize("pin, pout", [
    ([-10, -20, 0], [0, -10, 9]),     # not increasing
    ([-10], [0]),                      # one level
    ([-10, 0, 5], [0, 10]),            # lengths differ
    ([-10, 0, 5], [0, np.nan, 10]),    # NaN
])
def test_bad_levels_fail(pin, pout):
    with pytest.raises(MeasurementError):
        compression(pin, pout)
