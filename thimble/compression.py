"""Output 1 dB compression point."""

from dataclasses import dataclass

import numpy as np

from thimble import MeasurementError

SMALL_SIGNAL_TOL_DB = 0.2


@dataclass(frozen=True)
class Compression:
    op1db_dbm: float
    ip1db_dbm: float
    gain_ss_db: float


def compression(pin_dbm, pout_dbm, drop_db=1.0, small_signal_tol_db=SMALL_SIGNAL_TOL_DB):
    """Return the point where gain has fallen `drop_db` below small signal.

    pin_dbm are the available input powers in increasing order and pout_dbm
    the measured output powers. The gain at the lowest level is taken as
    small-signal gain, and the two lowest levels must agree within
    small_signal_tol_db. The crossing is interpolated linearly in gain
    against input power.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)

    # check the levels
    if pin.ndim != 1 or pin.shape != pout.shape or pin.size < 2:
        raise MeasurementError("compression needs at least two levels, with "
                               "one output power for each input power")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("compression levels hold NaN or infinite powers")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("drive levels must increase")

    # check the small-signal gain
    gain = pout - pin
    if abs(gain[1] - gain[0]) > small_signal_tol_db:
        raise MeasurementError(
            f"not small-signal: gain is {gain[0]:.3f} dB at {pin[0]:g} dBm and "
            f"{gain[1]:.3f} dB at {pin[1]:g} dBm (limit {small_signal_tol_db} dB)")

    # find the first level below the target gain
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"compression never reached: gain falls at most "
            f"{gain[0] - gain.min():.3f} dB up to {pin[-1]:g} dBm, not {drop_db} dB")

    # interpolate the crossing
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    ip1db = pin[k - 1] + share * (pin[k] - pin[k - 1])
    return Compression(op1db_dbm=float(ip1db + target), ip1db_dbm=float(ip1db),
                       gain_ss_db=float(gain[0]))
