"""Model bench of thimble."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from thimble import MeasurementError
from thimble.evm import ROLLOFF, SYMBOL_RATE, run_evm
from thimble.model import (Wiener, amplitude, fit_rapp, fit_saleh, measured_op1db,
                           power_dbm)
from thimble.power import load_power, pae_pct, supply_power_cycles, watts
from thimble.raw import read_raw, vector
from thimble.sparams import differential_two_port, s_matrix
from thimble.tone import fundamental

PROG = "thimble.model_bench"
ROOT = Path(__file__).resolve().parent.parent

# Stepped drive at 26 GHz, in dB of available power from the centre level,
# which lies near the input 1 dB point. The measured levels are 1 dB apart,
# and the fit takes the levels between them, two below and three above.
FREQ = 26e9
START = 1e-9
RAMP = 0.3e-9
HOLD = 2.2e-9
OP1DB_GUESS_DBM = 9.5
REFERENCE_DB = -15.0
MEASURE_DB = tuple(float(d) for d in range(-3, 4))
FIT_DB = (-9.0, -6.0, *(d + 0.5 for d in range(-3, 3)), 5.0, 8.0, 11.0)

# settling of each level
SETTLE_GAP = 1e-9
SETTLE_TOL_DB = 0.05
SETTLE_TOL_DEG = 0.5

# figures
SWEEP = 20e9 + 0.25e9 * np.arange(57)
GAIN_BAND = (22e9, 30e9)
BAND_SPOTS = (22e9, 26e9, 30e9)
DRIVE_DBM = -3.0
BACKOFF_DB = 4.0
NOISE_SEED = 7
SIGNAL_BAND = (1 + ROLLOFF) * SYMBOL_RATE / 2
LOAD_OHM = 50.0


def centre_dbm(gain_db):
    """Return the centre level in whole dBm, from the small-signal gain at 26 GHz."""
    return float(round(OP1DB_GUESS_DBM - gain_db + 1))


def schedule(centre):
    """Return (pin_dbm, role) of each level in the order that the drive steps."""
    roles = {REFERENCE_DB: "reference"}
    roles.update({d: "measure" for d in MEASURE_DB})
    for d in FIT_DB:
        if d in roles:
            raise MeasurementError(f"level {d:+g} dB is both measured and fitted")
        roles[d] = "fit"
    steps = sorted(roles)
    return centre + np.array(steps), [roles[d] for d in steps]


def level_ends(count):
    """Return the end time of each level, each ramped then held."""
    return START + (RAMP + HOLD) * (1 + np.arange(count))


def envelope_func(pin_dbm):
    """Return the .func line of the drive amplitude a side, in V."""
    # two 50 ohm sources in antiphase make 2e into 100 ohm: Pavail = e^2 / 200
    side = np.sqrt(200 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    points = [(0.0, 0.0), (START, 0.0)]
    for end, level in zip(level_ends(side.size), side):
        points += [(end - HOLD, level), (end, level)]
    body = ", ".join(f"{t:.6g}, {v:.6g}" for t, v in points)
    return f".func envelope(t) {{pwl(t, {body})}}"


def write_deck(folder, name, title, extra=""):
    """Write NAME.spice in folder from the bench body, the sign-off header and netlist."""
    body = (ROOT / "benches" / f"{name}.spice").read_text()
    deck = folder / f"{name}.spice"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n{extra}\n.end\n")
    return deck


def simulate(folder, deck, raw):
    """Run ngspice on deck in folder and return the path of its raw file."""
    log = deck.with_suffix(".log")
    print(f"{PROG}: running {deck.name}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited {done.returncode} on {deck.name}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low \
                or "timestep too small" in low:
            raise MeasurementError(f"{deck.name}: {line.strip()}")
    path = folder / raw
    if not path.is_file():
        raise MeasurementError(f"{deck.name} wrote no {raw}; see {log}")
    return path


def measure_levels(path, pin_dbm):
    """Return the output phasor power, phase and supply power of each level."""
    names = ["v(out)", "v(out_ret)", "i(vsense)", "i(vsupply)", "v(vdd_bench)"]
    data = read_raw(path, names)
    t = data["time"]
    v = data["v(out)"] - data["v(out_ret)"]
    i = data["i(vsense)"]
    pout, phase, supply = [], [], []
    for k, end in enumerate(level_ends(len(pin_dbm))):
        # check that the level has settled
        early = load_power(t, v, i, FREQ, end - SETTLE_GAP)
        late = load_power(t, v, i, FREQ, end)
        turn = np.angle(fundamental(t, v, FREQ, end) / fundamental(t, v, FREQ, end - SETTLE_GAP),
                        deg=True)
        if not (early > 0 and late > 0):
            raise MeasurementError(f"level {pin_dbm[k]:g} dBm: output power is not positive")
        drift = 10 * np.log10(late / early)
        if abs(drift) > SETTLE_TOL_DB or abs(turn) > SETTLE_TOL_DEG:
            raise MeasurementError(
                f"level {pin_dbm[k]:g} dBm not settled: {drift:+.3f} dB and {turn:+.2f} deg "
                f"in the last {SETTLE_GAP * 1e9:g} ns (limits {SETTLE_TOL_DB} dB, "
                f"{SETTLE_TOL_DEG} deg)")
        pout.append(late)
        phase.append(np.angle(fundamental(t, v, FREQ, end)))
        supply.append(supply_power_cycles(t, data["v(vdd_bench)"], data["i(vsupply)"], FREQ, end))
    return np.array(pout), np.unwrap(np.array(phase)), np.array(supply)


def measure_s21(path):
    """Return (frequency, differential S21) of the model's sp run."""
    freq, s3 = s_matrix(read_raw(path), path=path)
    if freq.size != SWEEP.size or np.max(np.abs(freq - SWEEP)) > 1e3:
        raise MeasurementError(f"{path}: the sweep is not 20 to 34 GHz in 0.25 GHz steps")
    return freq, differential_two_port(freq, s3)[:, 1, 0]


def measure_noise(path):
    """Return the output noise density in W/Hz at 26 GHz, delivered into the load."""
    data = read_raw(path, ["onoise_spectrum"])
    freq = vector(data, "frequency", path)
    spectrum = np.abs(vector(data, "onoise_spectrum", path))
    if not freq[0] <= FREQ <= freq[-1]:
        raise MeasurementError(f"{path}: the noise sweep misses 26 GHz")
    density = float(np.interp(FREQ, freq, spectrum)) ** 2 / LOAD_OHM
    if not density > 0:
        raise MeasurementError(f"{path}: the output noise is {density:g} W/Hz")
    return density


def fit_model(freq, s21, noise_w_hz, pin, pout_dbm, phase, roles):
    """Return the Wiener model fitted to the fit levels, with the fit's rms residuals."""
    fit = np.array([r == "fit" for r in roles])
    reference = roles.index("reference")
    am_am, rms_db = fit_rapp(pin[fit], pout_dbm[fit])
    am_pm, rms_rad = fit_saleh(pin[fit], phase[fit] - phase[reference])
    model = Wiener(freq=freq, s21=s21, f0=FREQ, am_am=am_am, am_pm=am_pm,
                   noise_w_hz=noise_w_hz)
    return model, rms_db, np.degrees(rms_rad)


def band_gain_min(model):
    """Return the model's lowest small-signal gain at the sweep points from 22 to 30 GHz."""
    inside = (SWEEP >= GAIN_BAND[0] - 1e3) & (SWEEP <= GAIN_BAND[1] + 1e3)
    return float(np.min(model.gain_db(SWEEP[inside])))


def run(folder):
    folder = Path(folder)

    # simulate sp before the transient, then the noise
    sp_raw = simulate(folder, write_deck(
        folder, "model_sp", "model_sp: S-parameters of the linear part, high range"),
        "model_sp.raw")
    noise_raw = simulate(folder, write_deck(
        folder, "model_noise", "model_noise: output noise at 26 GHz, high range"),
        "model_noise.raw")
    freq, s21 = measure_s21(sp_raw)
    noise_w_hz = measure_noise(noise_raw)

    # place the levels from the small-signal gain and step the drive
    gain_db = float(20 * np.log10(np.abs(np.interp(FREQ, freq, np.abs(s21)))))
    pin, roles = schedule(centre_dbm(gain_db))
    stop = level_ends(pin.size)[-1]
    control = "\n".join([
        envelope_func(pin), ".control",
        "save v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)",
        f"tran 1p {stop:.6g} 0 1p",
        "write model_step.raw v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)",
        ".endc"])
    step_raw = simulate(folder, write_deck(
        folder, "model_step", "model_step: stepped drive at 26 GHz, high range", control),
        "model_step.raw")

    # measure the transistors
    pout_w, phase, supply_w = measure_levels(step_raw, pin)
    pout = power_dbm(np.sqrt(pout_w))
    measure = np.array([r == "measure" for r in roles])
    reference = roles.index("reference")
    transistor_op1db = measured_op1db((pin[reference], pout[reference]), pin[measure], pout[measure])

    # fit the model and solve its figures
    model, rms_db, rms_deg = fit_model(freq, s21, noise_w_hz, pin, pout, phase, roles)
    op1db = model.op1db_dbm(pin[reference])
    evm = run_evm(lambda x, rate: model.channel(x, rate, SIGNAL_BAND, seed=NOISE_SEED),
                  watts(op1db - BACKOFF_DB), model.am_am.gain)

    figures = {
        "op1db_dbm": op1db,
        "transistor_op1db_dbm": transistor_op1db,
        "op1db_error_db": abs(op1db - transistor_op1db),
        "evm_db": evm.evm_db,
        "evm_equalized_db": evm.evm_equalized_db,
        "noise_dbm_hz": float(power_dbm(np.sqrt(noise_w_hz))),
        "gain_min_db": band_gain_min(model),
        "gain_26g_db": float(model.gain_db(FREQ)),
        "psat_dbm": float(power_dbm(model.am_am.a_sat)),
        "rapp_p": model.am_am.p,
        "fit_rms_db": rms_db,
        "fit_rms_deg": rms_deg,
        "am_pm_op1db_deg": float(np.degrees(model.am_pm(amplitude(
            op1db - model.gain_db(FREQ) + 1)))),
    }
    for f in BAND_SPOTS:
        figures[f"pout_{f / 1e9:.0f}g_dbm"] = float(model.pout_dbm(f, DRIVE_DBM))

    # keep the points and curves for the datasheet
    curve_in = np.linspace(pin[0], pin[-1], 121)
    curve_out = model.nonlinear(amplitude(curve_in))
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "freq_hz": FREQ,
        "levels": {
            "pin_dbm": pin.tolist(), "pout_dbm": pout.tolist(),
            "phase_deg": np.degrees(phase - phase[reference]).tolist(), "role": roles,
            "supply_mw": (1e3 * supply_w).tolist(),
            "pae_pct": [pae_pct(p, watts(i), s) for p, i, s in zip(pout_w, pin, supply_w)],
        },
        "model_curve": {
            "pin_dbm": curve_in.tolist(), "pout_dbm": power_dbm(np.abs(curve_out)).tolist(),
            "phase_deg": np.degrees(np.angle(curve_out)
                                    - model.am_pm(amplitude(pin[reference]))).tolist(),
        },
        "sweep": {
            "freq_hz": SWEEP.tolist(), "gain_db": model.gain_db(SWEEP).tolist(),
            "pout_m3_dbm": model.pout_dbm(SWEEP, DRIVE_DBM).tolist(),
            "op1db_dbm": [op1db] * SWEEP.size,
        },
        "evm": {
            "reference": np.column_stack([evm.reference.real, evm.reference.imag]).tolist(),
            "received": np.column_stack([evm.received.real, evm.received.imag]).tolist(),
            "evm_db": evm.evm_db, "evm_equalized_db": evm.evm_equalized_db,
        },
        "fit": {"gain": model.am_am.gain, "a_sat": model.am_am.a_sat, "p": model.am_am.p,
                "alpha": model.am_pm.alpha, "beta": model.am_pm.beta},
        "figures": figures,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="Fit and run the Wiener model "
                                     "at the corner that signoff sets.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"{PROG}: {name} is not set; run this bench through signoff", file=sys.stderr)
            return 2
    if not args.dir:
        print(f"{PROG}: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        figures = run(args.dir)
    except MeasurementError as error:
        print(f"{PROG}: {error}", file=sys.stderr)
        return 1

    print("note: noise_dbm_hz is an estimate from .noise, because ngspice's devices "
          "are silent in a transient")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
