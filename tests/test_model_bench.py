"""Model bench tests."""

import shutil
import subprocess

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.model import Rapp, Saleh, amplitude, measured_op1db, power_dbm
from thimble.model_bench import (FREQ, centre_dbm, envelope_func, fit_model, level_ends,
                                 main, measure_levels, schedule, simulate)

GAIN = 10 ** (24 / 20)
PSAT_DBM = 11.8
P = 2.0
ALPHA, BETA = -0.6, 1.5


def test_schedule_places_its_levels_about_the_centre():
    pin, roles = schedule(-13.0)
    assert np.all(np.diff(pin) > 0)
    assert roles.count("reference") == 1
    assert pin[roles.index("reference")] == -28.0
    measured = pin[[r == "measure" for r in roles]]
    assert measured.tolist() == [float(p) for p in range(-16, -9)]
    fitted = pin[[r == "fit" for r in roles]]
    assert not set(fitted) & set(measured)
    assert fitted.max() > measured.max() and fitted.min() < measured.min()


def test_centre_follows_the_gain():
    assert centre_dbm(23.8) == -13.0
    assert centre_dbm(18.8) == -8.0
    assert centre_dbm(28.8) - centre_dbm(23.8) == -5.0


def test_envelope_gives_the_available_power():
    # 0 dBm available from two 50 ohm sides: e^2 / 200 = 1 mW
    text = envelope_func([0.0, -30.0])
    numbers = [float(x) for x in text.split("pwl(t, ")[1].rstrip(")}").split(",")]
    assert numbers[5] == pytest.approx(np.sqrt(0.2), rel=1e-5)
    assert numbers[9] == pytest.approx(np.sqrt(0.2e-3), rel=1e-5)
    assert numbers[-2] == pytest.approx(level_ends(2)[-1])


def test_main_refuses_to_run_outside_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert main(["--dir", str(tmp_path)]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_simulation_is_an_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\ntran 1n 10n\n"
                    "write broken.raw v(a)\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        simulate(tmp_path, deck, "broken.raw")


def test_missing_raw_is_an_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "quiet.spice"
    deck.write_text("quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="wrote no"):
        simulate(tmp_path, deck, "quiet.raw")


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    """A stepped tone through an ideal Rapp and Saleh envelope, into 50 ohm."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    work = tmp_path_factory.mktemp("stepped")
    pin, roles = schedule(-13.0)
    a_sat = float(amplitude(PSAT_DBM))

    # The output amplitude across 50 ohm is sqrt(100) |y| for a power |y|^2.
    deck = f"""stepped Rapp tone
{envelope_func(pin)}
.func drive(t) {{envelope(t)/sqrt(200)}}
.func lin(t) {{{GAIN}*drive(t)}}
.func am(t) {{lin(t)/(1 + (lin(t)/{a_sat})**{2 * P})**{1 / (2 * P)}}}
.func pm(t) {{{ALPHA}*(drive(t)**2/1e-3)/(1 + {BETA}*drive(t)**2/1e-3)}}
bout out 0 v = 10*am(time)*cos(2*pi*{FREQ}*time + pm(time))
vsense out load dc 0
rload load out_ret 50
vret out_ret 0 dc 0
vsupply vdd_bench 0 dc 1.6
rsupply vdd_bench 0 100
.control
tran 1p {level_ends(pin.size)[-1]:.6g} 0 1p
write step.raw v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)
.endc
.end
"""
    (work / "step.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "step.spice"], cwd=work, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return pin, roles, measure_levels(work / "step.raw", pin)


def test_levels_read_the_known_curve(stepped):
    pin, roles, (pout_w, phase, supply_w) = stepped
    curve = Rapp(GAIN, float(amplitude(PSAT_DBM)), P)
    assert power_dbm(np.sqrt(pout_w)) == pytest.approx(power_dbm(curve(amplitude(pin))), abs=0.01)
    expected = Saleh(ALPHA, BETA)(amplitude(pin))
    assert phase - phase[0] == pytest.approx(expected - expected[0], abs=0.005)
    assert supply_w == pytest.approx(np.full(pin.size, 1.6 ** 2 / 100), rel=1e-6)


def test_levels_give_the_known_1db_point(stepped):
    pin, roles, (pout_w, _, _) = stepped
    pout = power_dbm(np.sqrt(pout_w))
    reference = roles.index("reference")
    measure = np.array([r == "measure" for r in roles])
    truth = Rapp(GAIN, float(amplitude(PSAT_DBM)), P).op1db_dbm(pin[reference])
    got = measured_op1db((pin[reference], pout[reference]), pin[measure], pout[measure])
    assert got == pytest.approx(truth, abs=0.05)


def test_fit_on_the_fit_levels_returns_the_curve(stepped):
    pin, roles, (pout_w, phase, _) = stepped
    freq = 20e9 + 0.25e9 * np.arange(57)
    model, rms_db, rms_deg = fit_model(freq, np.ones(freq.size, dtype=complex), 0.0, pin,
                                       power_dbm(np.sqrt(pout_w)), phase, roles)
    assert rms_db < 0.02 and rms_deg < 0.5
    assert model.am_am.p == pytest.approx(P, rel=0.05)
    assert power_dbm(model.am_am.a_sat) == pytest.approx(PSAT_DBM, abs=0.05)
    assert model.am_pm.alpha == pytest.approx(ALPHA, rel=0.05)
