"""Ring-down, loop gain and pin-current figures."""

import math
from pathlib import Path

import numpy as np

from thimble import MeasurementError
from thimble.raw import read_raw
from thimble.tone import check_span, clip, window_mean

# ring-down windows
FALL_TIME = 2e-9
TAIL = 4e-9
BASELINE = 0.15e-9

# Each envelope window is taken about its own mean, so that a level that
# settles slowly after the kick (the HBTs' heating) is not counted as ring.
ENVELOPE_WINDOW = 0.5e-9

# Window pairs both this far below the first window are left out, because
# the solver's own noise (about 0.5 nV on the collectors) wanders there.
ENVELOPE_FLOOR_DB = 120

# Gear integration damps a ring whose period spans only a few steps, which
# would fake a decay, so the ring-down windows need fine steps.
MAX_STEP = 1e-12

# the kick must stand this far above the residue before it
QUIET_DB = 60

# a residue of exactly zero reads as this fall
FLOOR_DB = 240

# loop gain
MAX_LOW_PHASE = 90
INJECTION_TOL = 1e-6

# supply current settling
SETTLE_REL = 1e-3
SETTLE_ABS = 1e-12


def ring_down(t, x, kick, what="response"):
    """Return (fall_db, peak, residue) of x after a kick at time `kick`.

    The peak is the largest excursion from the pre-kick level within
    FALL_TIME of the kick, the residue the largest in the TAIL after that,
    and fall_db = 20 log10(peak / residue).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    end = kick + FALL_TIME + TAIL
    check_span(t, kick - BASELINE, end, f"the ring-down of the {what}")

    # refuse coarse steps after the kick
    after = t[(t >= kick) & (t <= end)]
    step = np.max(np.diff(after)) if after.size > 1 else np.inf
    if step > MAX_STEP * (1 + 1e-6):
        raise MeasurementError(
            f"time step up to {step * 1e12:.3g} ps after the kick, above "
            f"{MAX_STEP * 1e12:g} ps: a coarse step damps a ring numerically")

    # measure against the level before the kick
    quiet = (t >= kick - BASELINE) & (t < kick)
    if np.count_nonzero(quiet) < 2:
        raise MeasurementError(f"fewer than two time points in the {BASELINE * 1e9:g} ns "
                               "before the kick")
    level = np.trapezoid(x[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])
    before = np.max(np.abs(x[quiet] - level))
    peak = np.max(np.abs(clip(t, x, kick, kick + FALL_TIME)[1] - level))
    residue = np.max(np.abs(clip(t, x, kick + FALL_TIME, end)[1] - level))
    if not peak > 0 or before > peak * 10 ** (-QUIET_DB / 20):
        raise MeasurementError(
            f"the {what} moved {before:.3g} before the kick and peaked at "
            f"{peak:.3g} after it: it was not quiet {QUIET_DB} dB below the kick")

    fall_db = 20 * math.log10(peak / max(residue, peak * 10 ** (-FLOOR_DB / 20)))
    return fall_db, peak, residue


def envelope(t, x, kick, span=FALL_TIME + TAIL, width=ENVELOPE_WINDOW):
    """Return the peak of x about its own mean in each window of `width` from the kick."""
    count = round(span / width)
    if count < 2 or abs(count * width - span) > 1e-6 * span:
        raise MeasurementError(f"the envelope span {span:.6g} s is not two or more "
                               f"windows of {width:.6g} s")
    check_span(t, kick, kick + span, "the envelope windows")
    peaks = []
    for index in range(count):
        start = kick + index * width
        ts, xs = clip(t, x, start, start + width)
        mean = np.trapezoid(xs, ts) / width
        peaks.append(float(np.max(np.abs(xs - mean))))
    return np.array(peaks)


def envelope_fall(peaks, floor_db=ENVELOPE_FLOOR_DB):
    """Return (fall_db, index): the smallest fall of the envelope from one window to the next.

    index is the later window of that pair, and a rise gives a negative fall.
    Pairs whose windows both lie floor_db or more below the first are left out.
    """
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size < 2 or not peaks[0] > 0:
        raise MeasurementError("the envelope needs two or more windows and a kick")
    floor = peaks[0] * 10 ** (-floor_db / 20)
    tiny = peaks[0] * 10 ** (-FLOOR_DB / 20)

    # compare each window with the one before it
    worst = None
    for index in range(1, peaks.size):
        before, after = peaks[index - 1], peaks[index]
        if max(before, after) < floor:
            continue
        fall = 20 * math.log10(max(before, tiny) / max(after, tiny))
        if worst is None or fall < worst[0]:
            worst = (fall, index)
    return worst


def kick_figures(path, kick, collectors, load, supply, min_current_ma, min_peak_mv):
    """Return ringdown_db, envelope_fall_db and each response's own figures of a kick bench.

    The responses are the collectors' common-mode voltage and the load voltage.
    ringdown_db is the smaller fall, envelope_fall_db the smaller of the
    smallest falls from one envelope window to the next.
    """
    if len(collectors) != 2:
        raise MeasurementError(f"give two collector nodes, not {len(collectors)}")
    plus, minus = (f"v({node.lower()})" for node in collectors)
    data = read_raw(path, required=["time", plus, minus, *supply.names(), *load.names()])
    if next(iter(data)) != "time":
        raise MeasurementError(f"{path} is not a transient analysis")
    t = data["time"]

    # refuse an unpowered circuit
    check_span(t, kick - BASELINE, kick, "the idle window before the kick")
    idle_ma = -1e3 * window_mean(t, supply.current(data), kick - BASELINE, kick)
    if not idle_ma >= min_current_ma:
        raise MeasurementError(
            f"supply {supply.source} delivers {idle_ma:.4g} mA before the kick, below "
            f"the {min_current_ma:g} mA floor: the circuit is not powered")

    # measure both responses
    figures = {}
    responses = {"cm": (data[plus] + data[minus]) / 2, "out": load.voltage(data)}
    for name, x in responses.items():
        fall_db, peak, _ = ring_down(t, x, kick, what=f"{name} voltage")
        if not 1e3 * peak >= min_peak_mv:
            raise MeasurementError(
                f"the kick moved the {name} voltage by {1e3 * peak:.3g} mV, below "
                f"{min_peak_mv:g} mV: too small to stand above the numerical floor")
        fall, index = envelope_fall(envelope(t, x, kick))
        figures[f"{name}_fall_db"] = fall_db
        figures[f"{name}_peak_mv"] = 1e3 * peak
        figures[f"{name}_envelope_fall_db"] = fall
        figures[f"{name}_envelope_ns"] = 1e9 * index * ENVELOPE_WINDOW

    ringdown = min(figures["cm_fall_db"], figures["out_fall_db"])
    envelope_db = min(figures["cm_envelope_fall_db"], figures["out_envelope_fall_db"])
    return {"ringdown_db": ringdown, "envelope_fall_db": envelope_db, **figures,
            "idle_ma": idle_ma}


def tian_loop_gain(v_forward, v_return, i_break):
    """Return the loop gain T from the two runs of a Tian injection.

    Each argument is a pair (voltage run, current run) of complex arrays. The
    break is a voltage source with + on the return side and - on the forward
    side, with ac 1 V in the voltage run. In the current run, 1 A is pushed
    into the forward side and i_break is the source's ngspice current, which
    flows from the return side to the forward side.
    """
    (vx, vx_i), (vy, vy_i), (_, i_s) = (
        tuple(np.asarray(a, dtype=complex) for a in pair)
        for pair in (v_forward, v_return, i_break))

    # check the injections' orientation
    if not np.allclose(vy - vx, 1, rtol=0, atol=INJECTION_TOL):
        raise MeasurementError(
            "in the voltage run the return side is not 1 V above the forward side: "
            "the break source needs + on the return side and ac 1")
    if not np.allclose(vy_i, vx_i, rtol=0, atol=INJECTION_TOL * np.max(np.abs(vx_i))):
        raise MeasurementError("in the current run the break source holds a voltage: "
                               "its ac must be 0")

    # combine the voltage and current loop gains (Middlebrook's double injection)
    t_voltage = -vy / vx
    t_current = -i_s / (1 + i_s)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_margins(freq, gain):
    """Return the phase margin (deg), unity-gain frequency (Hz) and low-frequency gain (dB).

    Where |T| crosses 1 more than once, the crossing with the smallest margin is
    reported. The phase is unwrapped from the lowest frequency, where the loop
    must be negative feedback.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.shape != gain.shape:
        raise MeasurementError("the loop gain needs three or more frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("the loop gain holds NaN, infinite or zero values")

    mag_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # check the ends of the sweep
    if abs(phase[0]) >= MAX_LOW_PHASE:
        raise MeasurementError(
            f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:.4g} Hz: "
            "not a negative-feedback loop, or the break is reversed")
    if not mag_db[0] > 0:
        raise MeasurementError(f"the loop gain is {mag_db[0]:.2f} dB at {freq[0]:.4g} Hz: "
                               "there is no crossover to judge")
    if not mag_db[-1] < 0:
        raise MeasurementError(f"the loop gain is still {mag_db[-1]:.2f} dB at "
                               f"{freq[-1]:.4g} Hz: sweep higher")

    # take the margin at every crossing of 0 dB
    crossings = []
    log_f = np.log10(freq)
    for k in np.flatnonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0)):
        share = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        at = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((180 - abs(crossing_phase), at))

    margin, unity = min(crossings)
    return margin, unity, float(mag_db[0])


def _read_ac(path, names):
    data = read_raw(path, required=names)
    if next(iter(data)) != "frequency":
        raise MeasurementError(f"{path} is not an ac analysis")
    return data


def loop_figures(raw_dir, cases, forward, return_side, source, idle, supply, min_current_ma):
    """Return pm_deg, ugf_mhz and lf_gain_db, the worst of the cases, and each case's own.

    Each case has raw files loop_CASE_voltage.raw and loop_CASE_current.raw in
    raw_dir, and `idle` is a transient that holds the supply current.
    """
    if not cases:
        raise MeasurementError("give one or more cases")
    names = [f"v({forward.lower()})", f"v({return_side.lower()})", f"i({source.lower()})"]

    # refuse an unpowered circuit
    data = read_raw(idle, required=["time", *supply.names()])
    t = data["time"]
    idle_ma = -1e3 * window_mean(t, supply.current(data), t[0] + 0.5 * (t[-1] - t[0]), t[-1])
    if not idle_ma >= min_current_ma:
        raise MeasurementError(
            f"supply {supply.source} delivers {idle_ma:.4g} mA at idle, below the "
            f"{min_current_ma:g} mA floor: the circuit is not powered")

    # measure each case
    per_case, worst = {}, None
    for case in cases:
        runs = [_read_ac(Path(raw_dir) / f"loop_{case}_{run}.raw", names)
                for run in ("voltage", "current")]
        freq = runs[0]["frequency"]
        if not np.array_equal(freq, runs[1]["frequency"]):
            raise MeasurementError(f"the two runs of case {case} have different frequencies")
        gain = tian_loop_gain(*([run[name] for run in runs] for name in names))
        margin, unity, low_db = loop_margins(freq, gain)
        per_case.update({f"pm_{case}_deg": margin, f"ugf_{case}_mhz": unity / 1e6,
                         f"lf_gain_{case}_db": low_db})
        if worst is None or margin < worst[0]:
            worst = (margin, unity)

    low_db = min(per_case[f"lf_gain_{case}_db"] for case in cases)
    return {"pm_deg": worst[0], "ugf_mhz": worst[1] / 1e6, "lf_gain_db": low_db,
            **per_case, "idle_ma": idle_ma}


def settled_current(t, delivered, end, window, what):
    """Return the mean of `delivered` over the window ending at `end`.

    MeasurementError is raised unless the window before it agrees within
    SETTLE_REL or SETTLE_ABS.
    """
    if not window > 0:
        raise MeasurementError(f"window must be positive, not {window}")
    check_span(t, end - 2 * window, end, f"the settling windows of {what}")
    late = window_mean(t, delivered, end - window, end)
    early = window_mean(t, delivered, end - 2 * window, end - window)
    if abs(late - early) > SETTLE_REL * max(abs(late), abs(early)) + SETTLE_ABS:
        raise MeasurementError(f"{what} not settled: {early:.6g} A, then {late:.6g} A")
    return late


def _read_supplies(path, sources):
    data = read_raw(path, required=["time", *(f"i({s.lower()})" for s in sources)])
    if next(iter(data)) != "time":
        raise MeasurementError(f"{path} is not a transient analysis")
    return data


def range_open_figures(path, driven, open_, end, window, min_current_ma):
    """Return range_open_pct, |open - driven| as a share of the driven-low current, and both currents."""
    data = _read_supplies(path, [driven, open_])
    t = data["time"]
    driven_a = settled_current(t, -data[f"i({driven.lower()})"], end, window, driven)
    open_a = settled_current(t, -data[f"i({open_.lower()})"], end, window, open_)
    if not 1e3 * driven_a >= min_current_ma:
        raise MeasurementError(
            f"supply {driven} delivers {1e3 * driven_a:.4g} mA, below the "
            f"{min_current_ma:g} mA floor: the circuit is not powered")
    return {"range_open_pct": 100 * abs(open_a - driven_a) / driven_a,
            "i_driven_ma": 1e3 * driven_a, "i_open_ma": 1e3 * open_a}


def no_iref_figures(path, sources, end, window):
    """Return no_iref_ua, the largest |supply current| of the sources, and each one's."""
    if not sources:
        raise MeasurementError("give one or more supply sources")
    data = _read_supplies(path, sources)
    t = data["time"]
    each = {f"{source.lower()}_ua":
            1e6 * abs(settled_current(t, -data[f"i({source.lower()})"], end, window, source))
            for source in sources}
    return {"no_iref_ua": max(each.values()), **each}
