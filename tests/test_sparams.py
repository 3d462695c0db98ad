"""S-parameter figure tests."""

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.raw import read_raw
from thimble.sparams import (band_values, differential_two_port, path_balance, rollett,
                             s_matrix, small_signal_figures)

FREQ = np.linspace(1e9, 60e9, 119)  # 0.5 GHz steps, 22, 26 and 30 GHz on the grid
GHZ = 1e9


def by_formula(s3):
    """The reduction written out: differential input (100 ohm), single-ended output."""
    s = s3
    sdd11 = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    s21 = (s[:, 2, 0] - s[:, 2, 1]) / np.sqrt(2)
    s12 = (s[:, 0, 2] - s[:, 1, 2]) / np.sqrt(2)
    return np.stack([np.stack([sdd11, s12], -1), np.stack([s21, s[:, 2, 2]], -1)], -2)


def two_port(s11=0.0, s12=0.0, s21=1.0, s22=0.0, freq=FREQ):
    """A 2-port S array; each entry a number or an array over freq."""
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    for (r, c), value in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        s[:, r, c] = value
    return s


def test_scikit_rf_agrees_with_the_formulas_on_a_random_3port():
    rng = np.random.default_rng(7)
    s3 = (rng.normal(size=(5, 3, 3)) + 1j * rng.normal(size=(5, 3, 3))) / 3
    np.testing.assert_allclose(differential_two_port(FREQ[:5], s3), by_formula(s3),
                               atol=1e-12)


def test_ideal_differential_amplifier_has_known_k_and_delta():
    # The output is g (v1 - v2) / sqrt(2) and the back path r likewise. The common
    # mode on top must be ignored, which leaves S = [[0, r], [g, 0]].
    g, r, common = 4.0, 0.05, 0.3
    s3 = np.zeros((FREQ.size, 3, 3), dtype=complex)
    s3[:, 2, 0], s3[:, 2, 1] = g / np.sqrt(2) + common, -g / np.sqrt(2) + common
    s3[:, 0, 2], s3[:, 1, 2] = r / np.sqrt(2) + common, -r / np.sqrt(2) + common
    s2 = differential_two_port(FREQ, s3)
    np.testing.assert_allclose(s2[:, 1, 0], g, atol=1e-12)
    np.testing.assert_allclose(s2[:, 0, 1], r, atol=1e-12)
    np.testing.assert_allclose(s2[:, 0, 0], 0, atol=1e-12)
    got = small_signal_figures(FREQ, s2)
    assert got["gain_min_db"] == pytest.approx(20 * np.log10(4))
    assert got["k_min"] == pytest.approx((1 + 0.2 ** 2) / (2 * 0.2))  # 2.6
    assert got["delta_max"] == pytest.approx(0.2)


def test_matched_attenuator_k_and_delta():
    # With S11 = S22 = 0 and S12 = S21 = a, K = (1 + a^4) / 2a^2 and |delta| = a^2.
    k, delta = rollett(two_port(s12=0.5, s21=0.5))
    np.testing.assert_allclose(k, (1 + 0.5 ** 4) / (2 * 0.25))
    np.testing.assert_allclose(delta, 0.25)


def test_unilateral_network_has_infinite_k():
    k, delta = rollett(two_port(s11=0.2, s21=3.0, s22=0.1))
    assert np.all(np.isinf(k))
    np.testing.assert_allclose(delta, 0.02)
    assert small_signal_figures(FREQ, two_port(s11=0.2, s21=3.0, s22=0.1))["k_min"] == np.inf


def dip(f0, depth_db=3.0, width=0.6 * GHZ, base_db=12.0):
    """|S21| of base_db with a narrow dip of depth_db at f0."""
    return 10 ** ((base_db - depth_db * np.exp(-((FREQ - f0) / width) ** 2)) / 20)


@pytest.mark.parametrize("f0", [22 * GHZ, 30 * GHZ])
def test_gain_minimum_at_either_band_edge(f0):
    got = small_signal_figures(FREQ, two_port(s21=dip(f0)))
    assert got["gain_min_db"] == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("f0", [22 * GHZ, 26 * GHZ, 30 * GHZ])
def test_gain_ripple_is_the_band_peak_to_trough(f0):
    # a 3 dB dip on a 12 dB base anywhere in the band gives 3 dB of ripple
    got = small_signal_figures(FREQ, two_port(s21=dip(f0)))
    assert got["gain_ripple_db"] == pytest.approx(3.0, abs=1e-9)


def test_gain_ripple_ignores_a_peak_outside_the_band():
    bump = 10 ** ((12.0 + 6.0 * np.exp(-((FREQ - 40 * GHZ) / GHZ) ** 2)) / 20)
    got = small_signal_figures(FREQ, two_port(s21=bump))
    assert got["gain_ripple_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("f0", [20 * GHZ, 32 * GHZ])
def test_gain_dip_outside_the_band_is_not_counted(f0):
    got = small_signal_figures(FREQ, two_port(s21=dip(f0)))
    assert got["gain_min_db"] == pytest.approx(12.0 - 3.0 * np.exp(-(2 / 0.6) ** 2), abs=1e-6)


def test_gain_at_26ghz_is_interpolated():
    freq = np.array([1, 25, 27, 60]) * GHZ
    s21 = 10 ** (np.array([10.0, 10.0, 12.0, 12.0]) / 20)
    got = small_signal_figures(freq, two_port(s21=s21, s12=0.01, freq=freq))
    assert got["gain_26g_db"] == pytest.approx(11.0)


@pytest.mark.parametrize("worst_at", [22 * GHZ, 30 * GHZ])
def test_s11_worst_at_either_band_end(worst_at):
    s11_db = -20 + 12 * np.exp(-((FREQ - worst_at) / GHZ) ** 2)
    s11_db[FREQ < 21.5 * GHZ] = -2  # bad, but out of band
    s11_db[FREQ > 30.5 * GHZ] = -2
    got = small_signal_figures(FREQ, two_port(s11=10 ** (s11_db / 20), s12=0.01))
    assert got["s11_max_db"] == pytest.approx(-8.0, abs=1e-9)


def test_band_edge_between_grid_points_is_interpolated():
    freq = np.array([21.5, 22.5, 29.5, 30.5]) * GHZ
    assert band_values(freq, np.array([0, 10, 20, 40.0]), 22 * GHZ, 30 * GHZ).tolist() == \
        [5.0, 10.0, 20.0, 30.0]


def attenuator(a):
    """A matched 2-port with S12 = S21 = a(f)."""
    return two_port(s12=a, s21=a)


@pytest.mark.parametrize("low_at", [1 * GHZ, 60 * GHZ, 7 * GHZ, 55 * GHZ])
def test_k_minimum_and_delta_maximum_early_or_late(low_at):
    a = 0.5 + 0.4 * np.exp(-((FREQ - low_at) / GHZ) ** 2)  # 0.9 at low_at
    got = small_signal_figures(FREQ, attenuator(a))
    assert got["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.81))
    assert got["delta_max"] == pytest.approx(0.81)


def test_k_outside_1_to_60ghz_is_not_counted():
    freq = np.linspace(0.5e9, 65e9, 130)
    a = np.where((freq < 1e9) | (freq > 60e9), 0.95, 0.5)
    got = small_signal_figures(freq, two_port(s12=a, s21=a, freq=freq))
    assert got["k_min"] == pytest.approx(2.125)
    assert got["delta_max"] == pytest.approx(0.25)


@pytest.mark.parametrize("lo, hi", [(1, 59), (2, 60), (23, 60), (1, 29)])
def test_sweep_must_cover_every_band(lo, hi):
    freq = np.linspace(lo * GHZ, hi * GHZ, 50)
    with pytest.raises(MeasurementError, match="does not cover"):
        small_signal_figures(freq, two_port(s12=0.5, s21=0.5, freq=freq))


def test_star_network_from_ngspice_matches_its_z_matrix(deck):
    # Arms of 20, 80 and 30 ohm meet at a centre with 40 ohm to ground, so
    # Z_ij = 40 + (i == j) R_i.
    data = read_raw(deck("meas_sp") / "meas_sp.raw")
    freq, s3 = s_matrix(data)
    z = 40 + np.diag([20.0, 80.0, 30.0])
    s_expected = (z - 50 * np.eye(3)) @ np.linalg.inv(z + 50 * np.eye(3))
    np.testing.assert_allclose(s3, np.broadcast_to(s_expected, s3.shape), atol=1e-9)
    np.testing.assert_allclose(freq, np.linspace(1e9, 60e9, 60))


def test_one_way_network_from_ngspice(deck):
    freq, s3 = s_matrix(read_raw(deck("meas_sp_dir") / "meas_sp_dir.raw"))
    s2 = differential_two_port(freq, s3)
    np.testing.assert_allclose(s2[:, 1, 0], 4 / np.sqrt(2), atol=1e-9)  # (2 + 2)/sqrt 2
    np.testing.assert_allclose(s2[:, 0, 1], 0, atol=1e-9)
    np.testing.assert_allclose(s2[:, 0, 0], 1 / 3, atol=1e-9)


def test_missing_s_vector_fails(deck):
    data = read_raw(deck("meas_sp_dir") / "meas_sp_dir.raw")
    del data["s_2_3"]
    with pytest.raises(MeasurementError, match="s_2_3"):
        s_matrix(data)


def three_port(s31, s32, freq=FREQ):
    """A 3-port S array with only the two input-to-output paths set."""
    s = np.zeros((freq.size, 3, 3), dtype=complex)
    s[:, 2, 0], s[:, 2, 1] = s31, s32
    return s


def test_balanced_paths_have_no_imbalance():
    assert path_balance(FREQ, three_port(2.0, -2.0)) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_imbalance_in_either_order(order):
    # S31 is 1 dB above S32, or 1 dB below it
    s31, s32 = 2.0 * 10 ** (order * 0.5 / 20), -2.0 * 10 ** (-order * 0.5 / 20)
    amplitude, phase = path_balance(FREQ, three_port(s31, s32))
    assert amplitude == pytest.approx(1.0, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_error_from_180_degrees_in_either_direction(sign):
    s31 = 2.0 * np.exp(1j * np.radians(180 + sign * 10))
    amplitude, phase = path_balance(FREQ, three_port(s31, 2.0))
    assert amplitude == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(10.0, abs=1e-9)


def test_imbalance_outside_the_band_is_not_counted():
    s31 = np.where((FREQ < 21 * GHZ) | (FREQ > 31 * GHZ), 4.0, 2.0)
    assert path_balance(FREQ, three_port(s31, -2.0)) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_in_phase_paths_are_180_degrees_off():
    assert path_balance(FREQ, three_port(1.0, 1.0))[1] == pytest.approx(180.0)


def test_dead_path_fails():
    with pytest.raises(MeasurementError):
        path_balance(FREQ, three_port(1.0, 0.0))
