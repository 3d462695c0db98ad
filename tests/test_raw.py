"""Raw file reader tests."""

import shutil

import numpy as np
import pytest

from thimble.raw import RawError, read_raw

TONE = ["time", "v(out)", "v(out_ret)", "i(vsense)", "v(vdd)", "i(vdd)"]


@pytest.fixture(scope="module")
def tone(deck):
    return deck("meas_tone")


def test_binary_transient_has_the_saved_vectors(tone):
    data = read_raw(tone / "meas_tone.raw")
    assert list(data) == TONE
    assert all(v.dtype == np.float64 for v in data.values())
    assert np.all(np.diff(data["time"]) >= 0)
    assert data["time"][-1] == pytest.approx(11e-9)
    assert np.max(data["v(vdd)"]) == pytest.approx(1.6)


def test_reversed_order_reads_the_same(tone):
    forward = read_raw(tone / "meas_tone.raw")
    reverse = read_raw(tone / "meas_tone_rev.raw")
    assert list(reverse) == ["time", "i(vdd)", "v(vdd)", "i(vsense)", "v(out_ret)", "v(out)"]
    for name in TONE:
        np.testing.assert_array_equal(forward[name], reverse[name])


def test_ascii_reads_like_binary(tone):
    binary = read_raw(tone / "meas_tone.raw")
    ascii_ = read_raw(tone / "meas_tone_ascii.raw")
    for name in TONE:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-14, atol=1e-25)


@pytest.mark.parametrize("name", ["meas_sp_dir.raw", "meas_sp_dir_ascii.raw"])
def test_sp_vectors_are_complex_with_a_real_frequency(deck, name):
    data = read_raw(deck("meas_sp_dir") / name, required=["s_3_1", "s_1_3"])
    assert data["frequency"].dtype == np.float64
    np.testing.assert_allclose(data["frequency"], np.linspace(20e9, 40e9, 5))
    names = [f"s_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3)]
    assert set(names) <= set(data)
    assert all(np.iscomplexobj(data[n]) for n in names)


def test_sp_vector_s_i_j_is_wave_out_of_i_for_a_wave_into_j(deck):
    # The deck is one-way, so port 1 drives port 3 (S31 = 2) and nothing comes
    # back (S13 = 0).
    data = read_raw(deck("meas_sp_dir") / "meas_sp_dir.raw")
    np.testing.assert_allclose(data["s_3_1"], 2, atol=1e-9)
    np.testing.assert_allclose(data["s_3_2"], -2, atol=1e-9)
    np.testing.assert_allclose(data["s_1_3"], 0, atol=1e-9)
    np.testing.assert_allclose(data["s_1_1"], 1 / 3, atol=1e-9)


def corrupt(src, dst, change):
    content = src.read_bytes()
    dst.write_bytes(change(content))
    return dst


BAD_FILES = {
    "truncated data": lambda c: c[:-4000],
    "one byte short": lambda c: c[:-1],
    "bytes appended": lambda c: c + b"\0" * 16,
    "header cut off": lambda c: c[200:],
    "points mangled": lambda c: c.replace(b"No. Points:", b"No. Pts:", 1),
    "variables mangled": lambda c: c.replace(b"Variables:", b"Varia#les:", 1),
    "points wrong": lambda c: c.replace(b"No. Points: 22", b"No. Points: 33", 1),
    "flags wrong": lambda c: c.replace(b"Flags: real", b"Flags: complex", 1),
    "binary marker lost": lambda c: c.replace(b"Binary:", b"Bin4ry:", 1),
    "not a raw file": lambda c: b"\x89PNG\r\n" * 400,
}


@pytest.mark.parametrize("how", BAD_FILES)
def test_garbled_binary_file_fails(tone, tmp_path, how):
    bad = corrupt(tone / "meas_tone.raw", tmp_path / "bad.raw", BAD_FILES[how])
    with pytest.raises(RawError):
        read_raw(bad, required=TONE)


def test_truncated_ascii_file_fails(tone, tmp_path):
    bad = corrupt(tone / "meas_tone_ascii.raw", tmp_path / "bad.raw",
                  lambda c: c[: len(c) // 2])
    with pytest.raises(RawError):
        read_raw(bad)


def test_garbled_ascii_value_fails(tone, tmp_path):
    bad = corrupt(tone / "meas_tone_ascii.raw", tmp_path / "bad.raw",
                  lambda c: c.replace(b"e-01\n", b"e-O1\n", 1))
    with pytest.raises(RawError):
        read_raw(bad)


def test_nan_in_a_required_vector_fails(tone, tmp_path):
    bad = corrupt(tone / "meas_tone_ascii.raw", tmp_path / "bad.raw",
                  lambda c: c.replace(b"\t1.600000000000000e+00\n", b"\tnan\n", 1))
    # A NaN is allowed in a vector that is not required.
    read_raw(bad)
    with pytest.raises(RawError, match="NaN"):
        read_raw(bad, required=["v(vdd)"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(empty)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no raw file"):
        read_raw(tmp_path / "nothing.raw")


def test_missing_vector_fails(tone):
    with pytest.raises(RawError, match="no vector v\\(nothere\\)"):
        read_raw(tone / "meas_tone.raw", required=["v(out)", "v(nothere)"])


def test_two_plots_in_one_file_fail(tone, tmp_path):
    two = tmp_path / "two.raw"
    shutil.copy(tone / "meas_tone.raw", two)
    two.write_bytes(two.read_bytes() * 2)
    with pytest.raises(RawError):
        read_raw(two)
