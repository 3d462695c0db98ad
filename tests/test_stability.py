"""Ring-down, loop gain and open-pin tests."""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import assert_failed, post
from thimble import MeasurementError
from thimble.stability import (envelope, envelope_fall, loop_margins, ring_down,
                               tian_loop_gain)

KICK = 0.2e-9
RING = 21.7e9


def ring(fall_db, phase_deg=0.0, step=0.25e-12, end=6.2e-9, grow=False):
    """Return t and a 21.7 GHz ring from the kick that falls fall_db in 2 ns."""
    t = np.arange(0, end + step / 2, step)
    tau = 2e-9 / (fall_db / 20 * np.log(10))
    after = np.clip(t - KICK, 0, None)
    envelope = np.exp((1 if grow else -1) * after / tau)
    x = 1.5 + 0.05 * (t >= KICK) * envelope * np.sin(2 * np.pi * RING * after
                                                      + np.radians(phase_deg))
    return t, x


# ring-down

@pytest.mark.parametrize("fall_db", [45.0, 50.0, 60.0])
@pytest.mark.parametrize("phase_deg", [0.0, 75.0, 160.0])
def test_known_decay_gives_its_fall(fall_db, phase_deg):
    t, x = ring(fall_db, phase_deg)
    got, peak, residue = ring_down(t, x, KICK)
    assert got == pytest.approx(fall_db, abs=0.5)
    assert peak == pytest.approx(0.05, rel=0.1)
    assert residue == pytest.approx(0.05 * 10 ** (-fall_db / 20), rel=0.1)


def test_steady_ring_has_no_fall():
    t = np.arange(0, 6.2e-9 + 1e-13, 0.25e-12)
    x = 0.05 * (t >= KICK) * np.sin(2 * np.pi * RING * (t - KICK))
    fall_db, _, _ = ring_down(t, x, KICK)
    assert abs(fall_db) < 0.5


def test_growing_ring_has_a_negative_fall():
    # it grows 20 dB in 2 ns, so 40 dB from the end of the first 2 ns to the end of the tail
    t, x = ring(20.0, grow=True)
    fall_db, _, _ = ring_down(t, x, KICK)
    assert fall_db == pytest.approx(-40.0, abs=0.5)


def test_coarse_steps_are_refused():
    t, x = ring(50.0, step=2e-12)
    with pytest.raises(MeasurementError, match="coarse step"):
        ring_down(t, x, KICK)


def test_ring_before_the_kick_is_refused():
    t, x = ring(50.0)
    x = x + 1e-3 * np.sin(2 * np.pi * RING * t)
    with pytest.raises(MeasurementError, match="not quiet"):
        ring_down(t, x, KICK)


def test_short_run_is_refused():
    t, x = ring(50.0, end=2.8e-9)
    with pytest.raises(MeasurementError, match="ring-down"):
        ring_down(t, x, KICK)


# envelope

@pytest.mark.parametrize("fall_db", [45.0, 60.0])
@pytest.mark.parametrize("phase_deg", [0.0, 160.0])
def test_decaying_ring_keeps_falling(fall_db, phase_deg):
    t, x = ring(fall_db, phase_deg)
    peaks = envelope(t, x, KICK)
    assert peaks.size == 12
    fall, _ = envelope_fall(peaks)
    assert fall == pytest.approx(fall_db / 4, abs=1.0)


def test_slowly_growing_ring_fails():
    # 4 dB in 2 ns is 1 dB a window
    t, x = ring(4.0, grow=True)
    fall, _ = envelope_fall(envelope(t, x, KICK))
    assert fall == pytest.approx(-1.0, abs=0.3)


def test_ring_that_decays_then_grows_fails():
    # it falls 30 dB/ns to 2.5 ns, then grows 3 dB/ns, so that the 2 ns ring-down still passes
    t, x = ring(60.0)
    after = np.clip(t - KICK, 0, None)
    turn = 2.5e-9
    x = 1.5 + (x - 1.5) * np.where(after < turn, 1.0, 10 ** (33e9 * (after - turn) / 20))
    fall_db, _, _ = ring_down(t, x, KICK)
    assert fall_db > 40
    fall, index = envelope_fall(envelope(t, x, KICK))
    assert fall == pytest.approx(-1.5, abs=0.3)
    assert index * 0.5e-9 >= turn


def test_weak_growing_mode_under_a_decaying_ring_fails():
    # a 9.3 GHz mode 90 dB below the kick grows 5 dB/ns and passes the ring-down
    t, x = ring(50.0)
    after = np.clip(t - KICK, 0, None)
    weak = 0.05 * 10 ** (-90 / 20) * 10 ** (5e9 * after / 20) * np.sin(2 * np.pi * 9.3e9 * after)
    x = x + (t >= KICK) * weak
    fall_db, _, _ = ring_down(t, x, KICK)
    assert fall_db == pytest.approx(50.0, abs=0.5)
    fall, _ = envelope_fall(envelope(t, x, KICK))
    assert fall < -1


def test_envelope_floor():
    # pairs deep under the first window are left out, a rise out of the floor is not
    quiet = [1.0, 1e-3, 1e-5, 1e-7, 2e-8, 5e-9, 1e-8, 3e-9]
    assert envelope_fall(quiet) == (pytest.approx(40.0), 2)
    fall, index = envelope_fall(quiet[:-2] + [2e-6, 1e-6])
    assert fall < 0 and index == 6


def test_envelope_refuses_a_short_run():
    t, x = ring(50.0, end=5.8e-9)
    with pytest.raises(MeasurementError, match="envelope windows"):
        envelope(t, x, KICK)


# kick kind

@pytest.fixture(scope="module")
def kick_raw(deck):
    return deck("meas_kick") / "meas_kick.raw"


def kick(raw, collectors, out, *extra):
    options = {"--kick": KICK, "--collectors": collectors, "--load-plus": out,
               "--load-minus": "0", "--supply-source": "vdd", "--min-current-ma": 13,
               "--min-peak-mv": 1}
    for name, value in zip(extra[::2], extra[1::2]):
        options[name] = value
    return post("kick", "--raw", raw, *[item for pair in options.items() for item in pair])


def test_kick_takes_the_smaller_fall_either_way(kick_raw):
    # set A falls 50 dB in the common mode and 70 dB at the output, set B the reverse
    a = kick(kick_raw, "cp_a,cn_a", "out_a")
    b = kick(kick_raw, "cp_b,cn_b", "out_b")
    assert a.status == b.status == 0, a.err + b.err
    assert a.figures["cm_fall_db"] == pytest.approx(50, abs=0.5)
    assert a.figures["out_fall_db"] == pytest.approx(70, abs=0.5)
    assert b.figures["cm_fall_db"] == pytest.approx(70, abs=0.5)
    assert b.figures["out_fall_db"] == pytest.approx(50, abs=0.5)
    assert a.figures["ringdown_db"] == a.figures["cm_fall_db"]
    assert b.figures["ringdown_db"] == b.figures["out_fall_db"]
    assert a.figures["idle_ma"] == pytest.approx(27.0, rel=1e-3)


def test_kick_takes_the_common_mode_not_one_collector(kick_raw):
    # set A's collectors also carry a steady differential ring
    got = kick(kick_raw, "cp_a,cn_a", "out_a")
    assert got.figures["cm_peak_mv"] == pytest.approx(50, rel=0.05)


def test_kick_steady_ring_fails_the_row(kick_raw):
    got = kick(kick_raw, "cp_c,cn_c", "out_a")
    assert got.status == 0, got.err
    assert got.figures["ringdown_db"] < 1
    assert got.figures["envelope_fall_db"] < 0


def test_kick_decaying_rings_keep_falling(kick_raw):
    got = kick(kick_raw, "cp_a,cn_a", "out_a")
    assert got.figures["cm_envelope_fall_db"] == pytest.approx(12.5, abs=1)
    assert got.figures["out_envelope_fall_db"] == pytest.approx(17.5, abs=1)
    assert got.figures["envelope_fall_db"] == got.figures["cm_envelope_fall_db"]


@pytest.mark.parametrize("collectors, fall", [("cp_d,cn_d", -2.5), ("cp_e,cn_e", -1.5)])
def test_kick_growth_after_the_fall_fails_the_envelope(kick_raw, collectors, fall):
    # set D hides a growing mode under a decaying ring, set E turns and grows
    got = kick(kick_raw, collectors, "out_a")
    assert got.status == 0, got.err
    assert got.figures["ringdown_db"] > 40
    assert got.figures["envelope_fall_db"] == pytest.approx(fall, abs=0.5)
    assert got.figures["cm_envelope_ns"] >= 3


def test_kick_too_small_is_refused(kick_raw):
    assert_failed(kick(kick_raw, "cp_f,cn_f", "out_a"), "numerical floor")


@pytest.mark.parametrize("option, value, words", [
    ("--collectors", "cp_a,nothere", "no vector v(nothere)"),
    ("--load-plus", "nothere", "no vector v(nothere)"),
    ("--supply-source", "vnothere", "no vector i(vnothere)"),
    ("--min-current-ma", 100, "not powered"),
    ("--min-peak-mv", 200, "numerical floor"),
    ("--collectors", "cp_a", "two collector nodes"),
])
def test_kick_refuses(kick_raw, option, value, words):
    assert_failed(kick(kick_raw, "cp_a,cn_a", "out_a", option, value), words)


def test_kick_bad_files(kick_raw, tmp_path):
    good = kick_raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    (tmp_path / "empty.raw").write_bytes(b"")
    assert_failed(kick(tmp_path / "cut.raw", "cp_a,cn_a", "out_a"), "cut.raw")
    assert_failed(kick(tmp_path / "empty.raw", "cp_a,cn_a", "out_a"), "is empty")
    assert_failed(kick(tmp_path / "none.raw", "cp_a,cn_a", "out_a"), "no raw file")


# loop gain

def one_stage(freq, gm=5e-3, rx=2e3, cx=20e-12, ry=1e3, cy=5e-12):
    """Return the two runs of a Tian injection into a one-stage loop, and its true T.

    x is the forward side, y the return side. A transconductance gm sinks
    gm v(x) from y, so T = gm (Zx || Zy).
    """
    s = 2j * np.pi * freq
    zx, zy = rx / (1 + s * rx * cx), ry / (1 + s * ry * cy)

    # inject 1 V with + on y: y - x = 1 and -gm vx = vy / zy + vx / zx
    vx = -1 / (zy * (gm + 1 / zx) + 1)
    vy = vx + 1

    # inject 1 A into x with the sides joined: i_s flows from y to x
    v = 1 / (gm + 1 / zx + 1 / zy)
    i_s = -gm * v - v / zy
    true = gm * zx * zy / (zx + zy)
    return (vx, v), (vy, v), (np.zeros_like(i_s), i_s), true


def test_tian_gives_the_true_loop_gain():
    freq = np.logspace(3, 10, 50)
    forward, back, current, true = one_stage(freq)
    np.testing.assert_allclose(tian_loop_gain(forward, back, current), true, rtol=1e-9)


def test_tian_refuses_a_reversed_break():
    freq = np.logspace(3, 10, 50)
    forward, back, current, _ = one_stage(freq)
    with pytest.raises(MeasurementError, match="1 V above"):
        tian_loop_gain(back, forward, current)


def two_pole(freq, gain=100.0, first=1e6, second=1e8):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_two_pole_margin():
    freq = np.logspace(3, 10, 281)
    margin, unity, low_db = loop_margins(freq, two_pole(freq))
    exact = brentq(lambda f: abs(two_pole(f)) - 1, 1e6, 1e10)
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(exact))), abs=0.2)
    assert margin == pytest.approx(52.56, abs=0.2)
    assert low_db == pytest.approx(40.0, abs=1e-3)


def test_three_pole_unstable_loop_has_negative_margin():
    freq = np.logspace(3, 11, 321)
    gain = two_pole(freq, 1000.0, 1e6, 3e7) / (1 + 1j * freq / 3e7)
    margin, _, _ = loop_margins(freq, gain)
    assert margin < 0


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_several_crossings(reverse):
    # |T| crosses 0 dB down at 1 MHz, up at 10 MHz (phase -100) and down at 100 MHz
    freq = np.logspace(5, 9, 401)
    first, last = (-150.0, -110.0) if reverse else (-110.0, -150.0)
    mag_db = np.interp(np.log10(freq), [5, 6, 6.5, 7, 7.5, 8, 9], [20, 0, -5, 0, 5, 0, -20])
    phase = np.interp(np.log10(freq), [5, 6, 7, 8, 9], [-10.0, first, -100.0, last, -170.0])
    gain = 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase))
    margin, unity, _ = loop_margins(freq, gain)
    assert margin == pytest.approx(30.0, abs=0.1)
    assert unity == pytest.approx(1e6 if reverse else 1e8, rel=1e-3)


@pytest.mark.parametrize("gain, words", [
    (-two_pole(np.logspace(3, 10, 281)), "not a negative-feedback loop"),
    (two_pole(np.logspace(3, 10, 281), gain=0.5), "no crossover"),
    (two_pole(np.logspace(3, 10, 281), gain=1e6, second=1e12), "sweep higher"),
])
def test_loop_margins_refuse(gain, words):
    with pytest.raises(MeasurementError, match=words):
        loop_margins(np.logspace(3, 10, 281), gain)


# loop kind

@pytest.fixture(scope="module")
def loop_dir(deck):
    return deck("meas_loop")


def deck_loop(freq, second_gm):
    """Return T of meas_loop.cir from its element values."""
    s = 2j * np.pi * freq
    zx = 1 / (1 / 2e3 + s * 159.1549e-12)
    zy = 1 / (1 / 1e3 + s * 79.57747e-12)
    zm = 1 / (1 / 1e3 + s * 1.591549e-12)
    return 12.24745e-3 * second_gm * zm * zx * zy / (zx + zy)


def expected_loop(second_gm):
    unity = brentq(lambda f: abs(deck_loop(f, second_gm)) - 1, 1e5, 1e10)
    return 180 + np.degrees(np.angle(deck_loop(unity, second_gm))), unity / 1e6


def loop(folder, cases, *extra):
    options = {"--raw-dir": folder, "--cases": cases, "--forward": "x", "--return-side": "y",
               "--break-source": "vbreak", "--idle": folder / "idle.raw",
               "--supply-source": "vsupply", "--min-current-ma": 13}
    for name, value in zip(extra[::2], extra[1::2]):
        options[name] = value
    return post("loop", *[item for pair in options.items() for item in pair])


def test_loop_matches_the_deck(loop_dir):
    got = loop(loop_dir, "a")
    assert got.status == 0, got.err
    margin, unity = expected_loop(12.24745e-3)
    assert got.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert got.figures["ugf_mhz"] == pytest.approx(unity, rel=3e-3)
    assert got.figures["lf_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert got.figures["idle_ma"] == pytest.approx(27.0, rel=1e-3)


@pytest.mark.parametrize("cases", ["a,b", "b,a"])
def test_loop_takes_the_worst_case_either_way(loop_dir, cases):
    got = loop(loop_dir, cases)
    assert got.status == 0, got.err
    margin, unity = expected_loop(48.9898e-3)
    assert got.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert got.figures["pm_b_deg"] == got.figures["pm_deg"]
    assert got.figures["pm_a_deg"] > got.figures["pm_deg"] + 20
    assert got.figures["ugf_mhz"] == pytest.approx(unity, rel=3e-3)
    assert got.figures["lf_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert got.figures["lf_gain_b_db"] == pytest.approx(52.04, abs=0.01)


@pytest.mark.parametrize("option, value, words", [
    ("--forward", "y", "1 V above"),
    ("--break-source", "vnothere", "no vector i(vnothere)"),
    ("--cases", "a,c", "no raw file"),
    ("--min-current-ma", 100, "not powered"),
])
def test_loop_refuses(loop_dir, option, value, words):
    extra = [option, value]
    if option == "--forward":
        extra += ["--return-side", "x"]
    assert_failed(loop(loop_dir, "a", *extra), words)


def test_loop_bad_files(loop_dir, tmp_path):
    for name in ("loop_a_voltage.raw", "idle.raw"):
        (tmp_path / name).write_bytes((loop_dir / name).read_bytes())
    good = (loop_dir / "loop_a_current.raw").read_bytes()
    (tmp_path / "loop_a_current.raw").write_bytes(good[: len(good) // 2])
    assert_failed(loop(tmp_path, "a", "--idle", tmp_path / "idle.raw"), "loop_a_current.raw")


# open-pin kinds

@pytest.fixture(scope="module")
def pins_raw(deck):
    return deck("meas_pins") / "meas_pins.raw"


def range_open(raw, driven, open_, floor=4.7):
    return post("range-open", "--raw", raw, "--driven", driven, "--open", open_,
                "--end", 20e-9, "--window", 5e-9, "--min-current-ma", floor)


def test_range_open_share_of_the_driven_current(pins_raw):
    forward, reverse = range_open(pins_raw, "vlow", "vopen"), range_open(pins_raw, "vopen", "vlow")
    assert forward.status == reverse.status == 0, forward.err + reverse.err
    assert forward.figures["range_open_pct"] == pytest.approx(3.0, abs=1e-3)
    assert reverse.figures["range_open_pct"] == pytest.approx(100 * 0.3 / 10.3, abs=1e-3)
    assert forward.figures["i_driven_ma"] == pytest.approx(10.0, rel=1e-6)
    assert forward.figures["i_open_ma"] == pytest.approx(10.3, rel=1e-6)


def test_range_open_refuses(pins_raw):
    assert_failed(range_open(pins_raw, "vramp", "vlow"), "not settled")
    assert_failed(range_open(pins_raw, "vlow", "vopen", floor=20), "not powered")
    assert_failed(range_open(pins_raw, "vlow", "vnothere"), "no vector i(vnothere)")


@pytest.mark.parametrize("sources", ["vtiny,vsmall,vback", "vback,vsmall,vtiny"])
def test_no_iref_takes_the_largest_magnitude(pins_raw, sources):
    got = post("no-iref", "--raw", pins_raw, "--supply-sources", sources,
               "--end", 20e-9, "--window", 5e-9)
    assert got.status == 0, got.err
    assert got.figures["no_iref_ua"] == pytest.approx(3.0, rel=1e-6)
    assert got.figures["vtiny_ua"] == pytest.approx(0.26e-3, rel=1e-3)
    assert got.figures["vsmall_ua"] == pytest.approx(2.0, rel=1e-6)


def test_no_iref_bad_files(pins_raw, tmp_path):
    good = pins_raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    for raw, words in ((tmp_path / "cut.raw", "cut.raw"), (pins_raw, "no vector i(vnothere)")):
        got = post("no-iref", "--raw", raw, "--supply-sources", "vtiny,vnothere",
                   "--end", 20e-9, "--window", 5e-9)
        assert_failed(got, words)
