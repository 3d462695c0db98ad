"""Power and PAE tests."""

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.power import (SENSE_INTO_LOAD, SENSE_OUT_OF_LOAD, dbm, load_current,
                           load_power, pae_pct, supply_power, supply_power_cycles,
                           watts)
from thimble.raw import read_raw

F = 26e9
W = 2 * np.pi * F


def load_waves(v_amp, z, phase_deg=20.0, t_end=3e-9, step=1e-12):
    """Voltage and current of a load z driven by a cosine of amplitude v_amp."""
    t = np.linspace(0, t_end, int(t_end / step) + 1)
    v_ph = v_amp * np.exp(1j * np.radians(phase_deg))
    i_ph = v_ph / z
    v = np.real(v_ph * np.exp(1j * W * t))
    i = np.real(i_ph * np.exp(1j * W * t))
    return t, v, i


def test_dbm_round_trip():
    assert dbm(1e-3) == pytest.approx(0.0)
    assert dbm(0.5) == pytest.approx(26.9897, abs=1e-4)
    assert watts(-3) == pytest.approx(0.501187e-3, rel=1e-5)
    assert dbm(watts(7.3)) == pytest.approx(7.3)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(MeasurementError):
            dbm(bad)


def test_resistive_load_power_is_v_squared_over_2r():
    t, v, i = load_waves(1.0, 50.0)
    assert load_power(t, v, i, F, 3e-9) == pytest.approx(0.01, rel=1e-4)


def test_reactive_load_counts_only_the_real_part():
    # Into 50 - j50 ohm, |I|^2 R / 2 = |V|^2 / 200, half of |V|^2 / 2R.
    t, v, i = load_waves(2.0, 50 - 50j)
    assert load_power(t, v, i, F, 3e-9) == pytest.approx(4 / 200, rel=1e-4)
    t, v, i = load_waves(2.0, -50j)
    assert abs(load_power(t, v, i, F, 3e-9)) < 1e-6


def test_sense_orientation_is_stated_not_guessed():
    t, v, i = load_waves(1.0, 50.0)
    reversed_sense = -i  # a sense source placed the other way round
    p = load_power(t, v, load_current(reversed_sense, SENSE_OUT_OF_LOAD), F, 3e-9)
    assert p == pytest.approx(0.01, rel=1e-4)
    wrong = load_power(t, v, load_current(reversed_sense, SENSE_INTO_LOAD), F, 3e-9)
    assert wrong == pytest.approx(-0.01, rel=1e-4)
    with pytest.raises(MeasurementError):
        load_current(i, "sideways")


def test_ngspice_load_power_matches_the_circuit(deck):
    data = read_raw(deck("meas_tone") / "meas_tone.raw")
    v = data["v(out)"] - data["v(out_ret)"]
    v_ph = np.exp(1j * np.radians(-60)) - 0.4 * np.exp(1j * np.radians(-150))
    expected = abs(v_ph) ** 2 / 200  # into 50 - j50 ohm
    p = load_power(data["time"], v, data["i(vsense)"], F, 11e-9)
    assert p == pytest.approx(expected, rel=0.01)


def test_supply_power_with_ngspice_sign():
    # ngspice gives i(vdd) = -50 mA for a 1.6 V source delivering 50 mA.
    t = np.linspace(0, 2e-9, 2001)
    v = np.full_like(t, 1.6)
    i = -0.05 + 0.01 * np.sin(2 * np.pi * F * t)  # ripple averages out
    assert supply_power(t, v, i, 0.5e-9, 2e-9) == pytest.approx(0.08, rel=1e-3)
    assert supply_power_cycles(t, v, i, F, 2e-9) == pytest.approx(0.08, rel=1e-6)
    assert supply_power(t, v, -i, 0.5e-9, 2e-9) == pytest.approx(-0.08, rel=1e-3)


def test_supply_power_of_ngspice_source(deck):
    data = read_raw(deck("meas_tone") / "meas_tone.raw")
    assert np.all(data["i(vdd)"] < 0)
    t = data["time"]
    idle = supply_power(t, data["v(vdd)"], data["i(vdd)"], 0, 1e-9)
    driven = supply_power_cycles(t, data["v(vdd)"], data["i(vdd)"], F, 11e-9)
    assert idle == pytest.approx(0.080, rel=1e-6)
    assert driven == pytest.approx(0.096, rel=1e-6)


def test_pae_known_answer():
    # 10 mW out for 1 mW available on 60 mW of supply is 15%.
    assert pae_pct(10e-3, 1e-3, 60e-3) == pytest.approx(15.0)
    assert pae_pct(watts(10), watts(0), 0.09) == pytest.approx(10.0)
    for bad in (0.0, -0.06):
        with pytest.raises(MeasurementError, match="supply"):
            pae_pct(10e-3, 1e-3, bad)
