"""Path balance tests."""

import numpy as np
import pytest

from conftest import assert_failed, post
from thimble.sparams import balance_curves

# S31/S32 of the meas_balance deck: 6.02 dB, and 10.8 degrees short of 180 at 30 GHz
KNOWN_DB = 20 * np.log10(2)
KNOWN_DEG = 360 * 30e9 * 1e-12


@pytest.fixture(scope="module")
def folder(deck):
    return deck("meas_balance")


def balance(raw):
    return post("balance", "--raw", raw)


def paths(s31, s32):
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 2, 0], s[0, 2, 1] = s31, s32
    return s


@pytest.mark.parametrize("order", [1, -1])
def test_curves_keep_their_sign_in_both_orders(order):
    # S31 is twice S32 and leads it by 190 degrees, or the reverse
    lead = 2 * np.exp(1j * np.radians(190))
    s31, s32 = (lead, 1.0) if order == 1 else (1.0, lead)
    amplitude, phase = balance_curves(paths(s31, s32))
    assert amplitude[0] == pytest.approx(order * KNOWN_DB)
    assert phase[0] == pytest.approx(order * 10.0)


def test_known_network(folder):
    got = balance(folder / "meas_balance.raw")
    assert got.status == 0, got.err
    assert list(got.figures) == ["balance_db", "balance_deg"]
    assert got.figures["balance_db"] == pytest.approx(KNOWN_DB, rel=1e-6)
    assert got.figures["balance_deg"] == pytest.approx(KNOWN_DEG, rel=1e-6)


def test_missing_s_vector_fails(folder):
    assert_failed(balance(folder / "meas_balance_part.raw"), "no vector s_1_2")


def test_bad_files_fail(folder, tmp_path):
    good = (folder / "meas_balance.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    (tmp_path / "empty.raw").write_bytes(b"")
    assert_failed(balance(tmp_path / "cut.raw"), "cut.raw")
    assert_failed(balance(tmp_path / "empty.raw"), "is empty")
    assert_failed(balance(tmp_path / "none.raw"), "no raw file")
