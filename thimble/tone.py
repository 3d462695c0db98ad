"""Fundamental phasors and settling."""

import numpy as np
from scipy.interpolate import CubicSpline

from thimble import MeasurementError

# phasor windows
CYCLES = 10
POINTS_PER_CYCLE = 128
MIN_RAW_POINTS_PER_CYCLE = 8

# settling test
SETTLE_GAP = 5e-9
SETTLE_TOL_DB = 0.05


def window(freq, t_end, cycles=CYCLES):
    """Return (start, end) of the window of `cycles` whole cycles ending at t_end."""
    if not freq > 0:
        raise MeasurementError(f"frequency must be positive, not {freq}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number, not {cycles}")
    return t_end - cycles / freq, t_end


def check_span(t, t_start, t_end, what="the window"):
    """Raise MeasurementError unless t increases and covers t_start to t_end."""
    tol = 1e-9 * max(t_end - t_start, 1e-15)
    if t.size < 2 or t[0] > t_start + tol or t[-1] < t_end - tol:
        first, last = (t[0], t[-1]) if t.size else (np.nan, np.nan)
        raise MeasurementError(
            f"{what} runs {t_start:.6g} to {t_end:.6g} s but the waveform "
            f"covers {first:.6g} to {last:.6g} s")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time axis is not increasing")


def resample(t, x, t_start, t_end, count):
    """Return `count` uniform samples of x on [t_start, t_end), by cubic spline."""
    check_span(t, t_start, t_end)

    # take the window and three points either side
    lo = max(np.searchsorted(t, t_start, side="right") - 3, 0)
    hi = min(np.searchsorted(t, t_end, side="left") + 3, t.size)
    ts, xs = t[lo:hi], x[lo:hi]

    # drop repeated time points
    keep = np.append(np.diff(ts) > 0, True)
    ts, xs = ts[keep], xs[keep]
    if ts.size < 4:
        raise MeasurementError("too few time points in the window to interpolate")

    grid = t_start + (t_end - t_start) * np.arange(count) / count
    return CubicSpline(ts, xs)(grid)


def fundamental(t, x, freq, t_end, cycles=CYCLES,
                points_per_cycle=POINTS_PER_CYCLE):
    """Return the phasor X of x at freq over `cycles` whole cycles ending at t_end.

    X stands for Re(X exp(j 2 pi f t)) with t the simulation time, so |X| is
    the amplitude and angle(X) the phase of a cosine.
    """
    if points_per_cycle < 64:
        raise MeasurementError("at least 64 points a cycle are needed")

    # check the window and the time step
    t_start, t_end = window(freq, t_end, cycles)
    check_span(t, t_start, t_end, f"too few cycles: the {cycles}-cycle window")
    raw_points = np.count_nonzero((t >= t_start) & (t <= t_end))
    if raw_points < MIN_RAW_POINTS_PER_CYCLE * cycles:
        raise MeasurementError(
            f"time step too coarse: {raw_points} simulated points in "
            f"{cycles} cycles, fewer than {MIN_RAW_POINTS_PER_CYCLE} a cycle")

    # project the uniform samples onto the fundamental
    count = int(cycles * points_per_cycle)
    grid = t_start + (t_end - t_start) * np.arange(count) / count
    samples = resample(t, x, t_start, t_end, count)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def window_mean(t, x, t_start, t_end):
    """Return the time average of x over [t_start, t_end], x linear between points."""
    if not t_end > t_start:
        raise MeasurementError(f"empty window {t_start:.6g} to {t_end:.6g} s")
    check_span(t, t_start, t_end)
    ts, xs = clip(t, x, t_start, t_end)
    return float(np.trapezoid(xs, ts) / (t_end - t_start))


def window_peak(t, x, t_start, t_end):
    """Return the largest |x| over [t_start, t_end]."""
    check_span(t, t_start, t_end)
    _, xs = clip(t, x, t_start, t_end)
    return float(np.max(np.abs(xs)))


def clip(t, x, t_start, t_end):
    """Return (t, x) on [t_start, t_end], with both ends interpolated."""
    inside = (t > t_start) & (t < t_end)
    ends = np.interp([t_start, t_end], t, x)
    ts = np.concatenate(([t_start], t[inside], [t_end]))
    xs = np.concatenate(([ends[0]], x[inside], [ends[1]]))
    return ts, xs


def require_settled(power_at, t_end, gap=SETTLE_GAP, tol_db=SETTLE_TOL_DB,
                    what="level"):
    """Return power_at(t_end), the fundamental power of the window ending at t_end.

    MeasurementError is raised unless it is positive and within tol_db of
    power_at(t_end - gap).
    """
    late = power_at(t_end)
    early = power_at(t_end - gap)
    if not (late > 0 and early > 0):
        raise MeasurementError(f"{what}: fundamental power is not positive "
                               f"({early:.6g} then {late:.6g} W); check the load "
                               "nodes and the sense orientation")

    change = 10 * np.log10(late / early)
    if not abs(change) <= tol_db:
        raise MeasurementError(
            f"{what} not settled: fundamental power moved {change:+.3f} dB "
            f"between the windows ending at {t_end - gap:.6g} and {t_end:.6g} s "
            f"(limit {tol_db} dB)")
    return late


def settled_power(t, x, freq, t_end, gap=SETTLE_GAP, tol_db=SETTLE_TOL_DB):
    """Return |X|^2 / 2 of x at freq for the window ending at t_end, once settled."""
    def power_at(end):
        return abs(fundamental(t, x, freq, end)) ** 2 / 2

    return require_settled(power_at, t_end, gap, tol_db)
