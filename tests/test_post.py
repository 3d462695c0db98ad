"""Command line tests."""

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, assert_failed, post
from thimble.compression import compression

F = 26e9
TONE_OPTIONS = ["--freq", F, "--pavail-dbm", 0, "--drive-start", 1e-9, "--end", 11e-9,
                "--supply-source", "vdd", "--vdd-node", "vdd", "--load-plus", "out",
                "--load-minus", "out_ret", "--load-sense", "vsense"]


@pytest.fixture(scope="module")
def tone(deck):
    return deck("meas_tone")


def large(raw, *extra):
    return post("large", "--raw", raw, *TONE_OPTIONS, *extra)


def expected_tone_pout_w():
    v = np.exp(1j * np.radians(-60)) - 0.4 * np.exp(1j * np.radians(-150))
    return abs(v) ** 2 / 200  # 0.5 |V|^2 Re(1/Z*) for Z = 50 - j50 ohm


# large-signal kind

def test_large_known_tone(tone):
    got = large(tone / "meas_tone.raw")
    assert got.status == 0, got.err
    pout_w = 1e-3 * 10 ** (got.figures["pout_dbm"] / 10)
    assert pout_w == pytest.approx(expected_tone_pout_w(), rel=0.01)
    assert got.figures["gain_db"] == pytest.approx(got.figures["pout_dbm"])
    assert got.figures["pae_pct"] == pytest.approx(100 * (expected_tone_pout_w() - 1e-3) / 0.096,
                                                   rel=0.01)
    assert got.figures["supply_mw"] == pytest.approx(96.0, rel=1e-6)  # driven > idle
    assert got.figures["idle_mw"] == pytest.approx(80.0, rel=1e-6)
    assert list(got.figures) == ["pout_dbm", "gain_db", "pae_pct", "supply_mw", "idle_mw"]


def test_large_available_power_sets_gain_and_pae(tone):
    got = post("large", "--raw", tone / "meas_tone.raw", *TONE_OPTIONS[:2],
               "--pavail-dbm", -3, *TONE_OPTIONS[4:])
    base = large(tone / "meas_tone.raw")
    assert got.figures["gain_db"] == pytest.approx(base.figures["pout_dbm"] + 3)
    pout = expected_tone_pout_w()
    assert got.figures["pae_pct"] == pytest.approx(100 * (pout - 10 ** -0.3 * 1e-3) / 0.096,
                                                   rel=0.01)


def test_large_reversed_vectors_give_identical_figures(tone):
    forward = large(tone / "meas_tone.raw")
    reverse = large(tone / "meas_tone_rev.raw")
    assert forward.status == reverse.status == 0
    assert forward.out == reverse.out


def test_large_ascii_file_gives_the_same_figures(tone):
    binary, ascii_ = large(tone / "meas_tone.raw"), large(tone / "meas_tone_ascii.raw")
    for name, value in binary.figures.items():
        assert ascii_.figures[name] == pytest.approx(value, rel=1e-9)


def test_large_wrong_sense_orientation_is_no_power(tone):
    assert_failed(large(tone / "meas_tone.raw", "--sense-flow", "out-of-load"), "not positive")


def test_large_not_settled(deck):
    # The compress deck steps its drive at 24 ns, so the windows ending at 22 and
    # 27 ns differ.
    raw = deck("meas_compress") / "meas_compress.raw"
    got = post("large", "--raw", raw, "--freq", F, "--pavail-dbm", -6, "--drive-start", 1e-9,
               "--end", 27e-9, "--supply-source", "vdd", "--vdd-node", "vdd",
               "--load-plus", "out", "--load-minus", "0", "--load-sense", "vsense")
    assert_failed(got, "not settled")


def test_large_needs_room_for_the_settling_windows(tone):
    got = post("large", "--raw", tone / "meas_tone.raw", *TONE_OPTIONS[:6], "--end", 6e-9,
               *TONE_OPTIONS[8:])
    assert_failed(got, "settling test needs")


def test_large_end_past_the_data_is_too_few_cycles(tone):
    got = post("large", "--raw", tone / "meas_tone.raw", *TONE_OPTIONS[:6], "--end", 12e-9,
               *TONE_OPTIONS[8:])
    assert_failed(got, "too few cycles")


@pytest.mark.parametrize("option, value, words", [
    ("--load-sense", "vnothere", "no vector i(vnothere)"),
    ("--load-plus", "nothere", "no vector v(nothere)"),
    ("--supply-source", "vx", "no vector i(vx)"),
])
def test_large_missing_vector(tone, option, value, words):
    options = list(TONE_OPTIONS)
    options[options.index(option) + 1] = value
    assert_failed(post("large", "--raw", tone / "meas_tone.raw", *options), words)


def test_large_bad_files(tone, tmp_path):
    good = (tone / "meas_tone.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    (tmp_path / "header.raw").write_bytes(good.replace(b"No. Points:", b"No. Pxints:", 1))
    (tmp_path / "empty.raw").write_bytes(b"")
    assert_failed(large(tmp_path / "cut.raw"), "cut.raw")
    assert_failed(large(tmp_path / "header.raw"), "header.raw")
    assert_failed(large(tmp_path / "empty.raw"), "is empty")
    assert_failed(large(tmp_path / "none.raw"), "no raw file")


# sp kind

def star_figures():
    """Return the sp figures of the star deck, worked out from its Z matrix."""
    z = 40 + np.diag([20.0, 80.0, 30.0])
    s = (z - 50 * np.eye(3)) @ np.linalg.inv(z + 50 * np.eye(3))
    s11 = (s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2
    s21, s12, s22 = (s[2, 0] - s[2, 1]) / np.sqrt(2), (s[0, 2] - s[1, 2]) / np.sqrt(2), s[2, 2]
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    gain = 20 * np.log10(abs(s21))
    ratio = s[2, 0] / s[2, 1]
    return {"gain_min_db": gain, "gain_ripple_db": 0.0, "gain_26g_db": gain,
            "s11_max_db": 20 * np.log10(abs(s11)), "k_min": k, "delta_max": delta,
            "balance_db": abs(20 * np.log10(abs(ratio))),
            "balance_deg": abs(np.degrees(np.angle(-ratio)))}


def sp(folder, floor):
    """Run the sp kind on the star deck with a current floor in mA."""
    return post("sp", "--raw", folder / "meas_sp.raw", "--idle", folder / "meas_sp_idle.raw",
                "--supply-source", "vdd", "--min-current-ma", floor)


def test_sp_star_network(deck):
    got = sp(deck("meas_sp"), 5)
    assert got.status == 0, got.err
    assert list(got.figures) == ["idle_ma", "gain_min_db", "gain_ripple_db", "gain_26g_db",
                                 "s11_max_db", "k_min", "delta_max", "balance_db",
                                 "balance_deg"]
    assert got.figures["idle_ma"] == pytest.approx(20.0, rel=1e-6)
    for name, value in star_figures().items():
        assert got.figures[name] == pytest.approx(value, rel=1e-6), name


def test_sp_refuses_an_unpowered_circuit(deck):
    assert_failed(sp(deck("meas_sp"), 25), "below the 25 mA floor")


def test_sp_sweep_must_cover_the_bands(deck):
    got = post("sp", "--raw", deck("meas_sp_dir") / "meas_sp_dir.raw",
               "--idle", deck("meas_sp") / "meas_sp_idle.raw",
               "--supply-source", "vdd", "--min-current-ma", 5)
    assert_failed(got, "does not cover")


# idle kind

def idle(raw, source, *extra, ranges="high,low,high", window=5e-9):
    return post("idle", "--raw", raw, "--supply-source", source,
                "--phase-ends", "10e-9,20e-9,30e-9", "--ranges", ranges,
                "--window", window, "--load-plus", "out", "--load-minus", "0", *extra)


def test_idle_high_phases_in_both_orders(deck):
    raw = deck("meas_idle") / "meas_idle.raw"
    # The high phases of vdd1 draw 30 then 31 mA, and those of vdd2 31 then 30 mA.
    first, second = idle(raw, "vdd1"), idle(raw, "vdd2")
    assert first.status == second.status == 0, first.err + second.err
    assert first.figures == pytest.approx(second.figures)
    assert first.figures["i_high_ma"] == pytest.approx(30.5, rel=1e-6)
    assert first.figures["i_low_ma"] == pytest.approx(9.0, rel=1e-6)
    assert first.figures["current_ratio_pct"] == pytest.approx(100 * 9 / 30.5, rel=1e-6)
    assert first.figures["out_peak_mv"] == pytest.approx(4.0, rel=1e-6)


def test_idle_range_that_did_not_return_fails(deck):
    assert_failed(idle(deck("meas_idle") / "meas_idle.raw", "vdd3"), "did not return")


@pytest.mark.parametrize("ranges, window, words", [
    ("high,low,high", 12e-9, "shorter than"),
    ("high,low", 5e-9, "one range"),
    ("high,mid,high", 5e-9, "one range"),
    ("high,high,high", 5e-9, "no low phase"),
])
def test_idle_bad_phases_fail(deck, ranges, window, words):
    got = idle(deck("meas_idle") / "meas_idle.raw", "vdd1", ranges=ranges, window=window)
    assert_failed(got, words)


# compress kind

LEVELS = [-25, -20, -15, -10, -6, -3, 0, 3, 6, 9]
ENDS = [6e-9 * (k + 1) for k in range(10)]


def tanh_pout_dbm(level_dbm):
    """The compress deck's load power: 1.5 tanh(2 A sin) halved into 50 ohm."""
    amplitude = np.sqrt(400 * 1e-3 * 10 ** (level_dbm / 10))
    theta = 2 * np.pi * np.arange(4096) / 4096
    wave = 1.5 * np.tanh(2 * amplitude * np.sin(theta)) / 2
    fundamental = 2 * abs(np.mean(wave * np.exp(-1j * theta)))
    return 10 * np.log10(fundamental ** 2 / 100 / 1e-3)


def compress(raw, levels=LEVELS, ends=ENDS, *extra):
    return post("compress", "--raw", raw, "--freq", F,
                "--levels-dbm", ",".join(map(str, levels)),
                "--level-ends", ",".join(map(str, ends)),
                "--load-plus", "out", "--load-minus", "0", "--load-sense", "vsense", *extra)


def test_compress_tanh_limiter(deck):
    raw = deck("meas_compress") / "meas_compress.raw"
    got = compress(raw)
    assert got.status == 0, got.err
    expected = [tanh_pout_dbm(p) for p in LEVELS]
    for k, pout in enumerate(expected):
        assert got.figures[f"pout_{k}_dbm"] == pytest.approx(pout, abs=0.02), k
    known = compression(LEVELS, expected)
    assert got.figures["op1db_dbm"] == pytest.approx(known.op1db_dbm, abs=0.02)
    assert got.figures["ip1db_dbm"] == pytest.approx(known.ip1db_dbm, abs=0.02)
    assert got.figures["gain_ss_db"] == pytest.approx(known.gain_ss_db, abs=0.02)
    assert "supply_0_mw" not in got.figures


def test_compress_with_supply_adds_supply_and_pae(deck):
    raw = deck("meas_compress") / "meas_compress.raw"
    got = compress(raw, LEVELS, ENDS, "--supply-source", "vdd", "--vdd-node", "vdd")
    assert got.status == 0, got.err
    for k, level in enumerate(LEVELS):
        assert got.figures[f"supply_{k}_mw"] == pytest.approx(64.0, rel=1e-6)
        pout_w = 1e-3 * 10 ** (got.figures[f"pout_{k}_dbm"] / 10)
        pae = 100 * (pout_w - 1e-3 * 10 ** (level / 10)) / 0.064
        assert got.figures[f"pae_{k}_pct"] == pytest.approx(pae, rel=1e-6)


def test_compress_that_never_reaches_1db_fails(deck):
    raw = deck("meas_compress") / "meas_compress.raw"
    assert_failed(compress(raw, LEVELS[:4], ENDS[:4]), "compression never reached")


@pytest.mark.parametrize("levels, ends, words", [
    (LEVELS[:3], ENDS[:4], "3 levels but 4 level ends"),
    (LEVELS[:3], [6e-9, 9e-9, 18e-9], "settling test needs"),
    (LEVELS[:3], [6e-9, 18e-9, 12e-9], "increasing"),
])
def test_compress_bad_levels_fail(deck, levels, ends, words):
    assert_failed(compress(deck("meas_compress") / "meas_compress.raw", levels, ends), words)


# command and exit status

def test_usage_errors_are_one_line():
    assert_failed(post("large", "--raw", "x.raw"), "required")
    assert_failed(post("nosuchkind"), "invalid choice")
    assert_failed(post("idle", "--raw", "x.raw", "--supply-source", "v", "--phase-ends", "1,a",
                       "--ranges", "high", "--window", "1", "--load-plus", "o",
                       "--load-minus", "0"), "comma-separated")


def test_python_dash_m_entry_point(tone, tmp_path):
    command = [sys.executable, "-m", "thimble.post", "large", "--raw",
               str(tone / "meas_tone.raw"), *map(str, TONE_OPTIONS)]
    ok = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert ok.returncode == 0 and ok.stderr == ""
    assert ok.stdout == large(tone / "meas_tone.raw").out
    broken = tmp_path / "broken.raw"
    shutil.copy(tone / "meas_tone.raw", broken)
    broken.write_bytes(broken.read_bytes()[:-100])
    command[command.index("--raw") + 1] = str(broken)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0 and bad.stdout == ""
    assert bad.stderr.startswith("thimble.post: ") and bad.stderr.count("\n") == 1
