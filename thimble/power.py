"""Load power at the fundamental, supply power, dBm and PAE.

ngspice's current of a voltage source, i(NAME), is positive flowing from the
source's + node through the source to its - node.  So:
- a 0 V sense source in series with the load reads the load current with a
  sign that depends on how the bench placed it; the caller states it
  (SENSE_INTO_LOAD or SENSE_OUT_OF_LOAD), the code never guesses;
- a supply source with + on the supply node and - on ground reads negative
  while it delivers power, so the power it delivers is -v * i.
"""

import numpy as np

from thimble import MeasurementError
from thimble.tone import CYCLES, fundamental, window, window_mean

SENSE_INTO_LOAD = "into-load"
SENSE_OUT_OF_LOAD = "out-of-load"
SENSE_FLOWS = (SENSE_INTO_LOAD, SENSE_OUT_OF_LOAD)


def dbm(watts):
    """Return watts in dBm; the power must be positive."""
    if not watts > 0:
        raise MeasurementError(f"power {watts:.6g} W is not positive, "
                               "so it has no dBm value")
    return float(10 * np.log10(watts / 1e-3))


def watts(p_dbm):
    """Return a power in dBm as watts."""
    return float(1e-3 * 10 ** (p_dbm / 10))


def load_current(i_sense, flow=SENSE_INTO_LOAD):
    """Return the current into the load from the sense source's i(NAME)."""
    if flow == SENSE_INTO_LOAD:
        return i_sense
    if flow == SENSE_OUT_OF_LOAD:
        return -i_sense
    raise MeasurementError(f"sense flow must be one of {SENSE_FLOWS}, not {flow!r}")


def load_power(t, v, i, freq, t_end, cycles=CYCLES):
    """Return 0.5 Re(V conj(I)) in W over the whole cycles ending at t_end.

    v is the load voltage, i the current into the load.
    """
    v_ph = fundamental(t, v, freq, t_end, cycles)
    i_ph = fundamental(t, i, freq, t_end, cycles)
    return float(0.5 * np.real(v_ph * np.conj(i_ph)))


def supply_power(t, v, i, t_start, t_end):
    """Return the mean power a supply source delivers over [t_start, t_end].

    v is its + node voltage (- on ground), i its ngspice current i(NAME),
    negative while it delivers power.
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
