"""Load power, supply power and PAE."""

import numpy as np

from thimble import MeasurementError
from thimble.tone import CYCLES, fundamental, window, window_mean

# sense source orientations
SENSE_INTO_LOAD = "into-load"
SENSE_OUT_OF_LOAD = "out-of-load"
SENSE_FLOWS = (SENSE_INTO_LOAD, SENSE_OUT_OF_LOAD)


def dbm(watts):
    """Return watts in dBm, raising MeasurementError unless the power is positive."""
    if not watts > 0:
        raise MeasurementError(f"power {watts:.6g} W is not positive, "
                               "so it has no dBm value")
    return float(10 * np.log10(watts / 1e-3))


def watts(p_dbm):
    """Return a power in dBm as watts."""
    return float(1e-3 * 10 ** (p_dbm / 10))


def load_current(i_sense, flow=SENSE_INTO_LOAD):
    """Return the current into the load from i(NAME) of the 0 V sense source.

    ngspice's i(NAME) is positive from the source's + node through the source
    to its - node. Its sign therefore depends on how the bench placed the
    source, and the caller must state the flow.
    """
    if flow == SENSE_INTO_LOAD:
        return i_sense
    if flow == SENSE_OUT_OF_LOAD:
        return -i_sense
    raise MeasurementError(f"sense flow must be one of {SENSE_FLOWS}, not {flow!r}")


def load_power(t, v, i, freq, t_end, cycles=CYCLES):
    """Return 0.5 Re(V conj(I)) in W over the whole cycles ending at t_end.

    v is the load voltage and i the current into the load.
    """
    v_ph = fundamental(t, v, freq, t_end, cycles)
    i_ph = fundamental(t, i, freq, t_end, cycles)
    return float(0.5 * np.real(v_ph * np.conj(i_ph)))


def supply_power(t, v, i, t_start, t_end):
    """Return the mean power in W that a supply source delivers over [t_start, t_end].

    v is the voltage of its + node with - on ground, and i is its ngspice
    current i(NAME), which is negative while the source delivers power.
    """
    return window_mean(t, -v * i, t_start, t_end)


def supply_power_cycles(t, v, i, freq, t_end, cycles=CYCLES):
    """Return the supply power over the same whole cycles as load_power."""
    t_start, t_end = window(freq, t_end, cycles)
    return supply_power(t, v, i, t_start, t_end)


def pae_pct(pout_w, pavail_w, pdc_w):
    """Return PAE = 100 (Pout - Pavail) / Pdc in percent."""
    if not pdc_w > 0:
        raise MeasurementError(f"supply delivers {pdc_w:.6g} W, not a positive "
                               "power: check the supply source and its sign")
    return float(100 * (pout_w - pavail_w) / pdc_w)
