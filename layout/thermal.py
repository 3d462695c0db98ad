"""Mutual heating of the core's HBTs"""

# Each HBT's self-heating is in the kit's VBIC card (rth, selft=1), but the
# heat that reaches it from its neighbours is not. This script spreads each
# device's power over its emitter fingers as point sources on a half-space of
# silicon, adds the neighbours' rise at every device, and runs the operating
# point again with that rise as the device's dtemp.
#
# Run it under $PYTHON_EXE, which has the klayout module, on the run folder of
# an S-parameter bench, for example:
#   signoff sim signoff/thimble.toml sp_high --corner tt
#   $PYTHON_EXE layout/thermal.py build/signoff/thimble.sim.sp_high/spec/sp_high/tt

import argparse
import json
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thimble.netlist import kit_devices, write_spiceinit  # noqa: E402

EMITTER = (33, 0)
SILICON_K_300 = 148.0     # W/(m K) at 300 K
SILICON_K_EXPONENT = 1.3  # k falls as T**-1.3
SIDES = {"p": ("Q4", "Q5"), "n": ("Q6", "Q7")}
CASCODES = {"p": ("Q8", "Q9"), "n": ("Q10", "Q11")}


def emitter_fingers(gds):
    """Return {device: [(x, y) of each emitter finger in um]} from the core's GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    emitter = layout.find_layer(*EMITTER)
    if emitter is None:
        sys.exit(f"thermal: {gds} has no emitter layer {EMITTER}")
    fingers = {}
    for inst in layout.top_cell().each_inst():
        name = inst.property(61)
        if not name or not str(name).startswith("Q"):
            continue
        trans = inst.dcplx_trans
        shapes = inst.cell.shapes(emitter)
        fingers[str(name)] = [trans * s.dbox.center() for s in shapes.each()]
        fingers[str(name)] = [(p.x, p.y) for p in fingers[str(name)]]
    if not fingers:
        sys.exit(f"thermal: no named HBT in {gds}")
    return fingers


def deck(run_sp, devices, dtemp):
    """Return the run's netlist with an operating point and the device values printed."""
    lines, in_control = [], False
    for line in Path(run_sp).read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif word.startswith(".end") and not word.startswith(".ends"):
            continue
        elif not in_control:
            lines.append(line)

    control = [".control", "op"]
    for path, kelvin in dtemp.items():
        control.append(f"alter @q.{path}.qnpn13g2[dtemp] = {kelvin:.6g}")
    if dtemp:
        control.append("op")
    for device in devices:
        inner = f"@q.{device.path}.qnpn13g2"
        collector, base, emitter = device.nodes[:3]
        control.append(f"print {inner}[ic] {inner}[ib] v({collector}) v({base}) v({emitter})")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def operating_point(run_dir, devices, dtemp):
    """Run ngspice on a copy of the run and return {path: (ic, ib, vc, vb, ve)}."""
    with tempfile.TemporaryDirectory() as scratch:
        text = deck(run_dir / "run.sp", devices, dtemp)
        (Path(scratch) / "run.sp").write_text(text)
        for extra in run_dir.glob("*.spice"):
            (Path(scratch) / extra.name).write_text(extra.read_text())
        write_spiceinit(scratch)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch,
                                capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"thermal: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    table = {}
    for device in devices:
        inner = f"@q.{device.path}.qnpn13g2"
        keys = [f"{inner}[ic]", f"{inner}[ib]"] + [f"v({n})" for n in device.nodes[:3]]
        keys = [k.lower() for k in keys]
        missing = [k for k in keys if k not in values and not k.startswith("v(0)")]
        if missing:
            sys.exit(f"thermal: ngspice printed no {missing[0]}")
        table[device.path] = tuple(values.get(k, 0.0) for k in keys)
    return table


AVERAGE = """
import json, sys
import numpy as np
from thimble.raw import read_raw
path, start, end, devices = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), json.loads(sys.argv[4])
data = read_raw(path)
time = np.real(next(iter(data.values())))
window = (time >= start) & (time <= end)
def volts(node):
    return 0.0 if node == "0" else np.real(data[f"v({node})"])[window]
def mean(values):
    return float(np.trapezoid(values, time[window]) / (time[window][-1] - time[window][0]))
power = {}
for path, (collector, emitter) in devices.items():
    current = np.real(data[f"i(@q.{path}.qnpn13g2[ic])"])[window]
    power[path] = mean(current * (volts(collector) - volts(emitter)))
print(json.dumps(power))
"""


def drive_power(raw, start, end, devices):
    """Return {path: average collector power in W} over a window of a transient."""
    venv = Path(__file__).resolve().parent.parent / "build/venv/bin/python"
    nodes = {d.path: (d.nodes[0], d.nodes[2]) for d in devices}
    result = subprocess.run([str(venv), "-c", AVERAGE, str(raw), str(start), str(end),
                             json.dumps(nodes)], capture_output=True, text=True,
                            cwd=venv.parent.parent.parent.parent)
    if result.returncode != 0:
        sys.exit(f"thermal: cannot average {raw}\n{result.stderr[-2000:]}")
    return json.loads(result.stdout)


def rises(fingers, power, kelvin):
    """Return each device's temperature rise from the other devices' heat."""
    k = SILICON_K_300 * (kelvin / 300.0) ** -SILICON_K_EXPONENT
    rise = {}
    for name, spots in fingers.items():
        total = 0.0
        for other, sources in fingers.items():
            if other == name or power.get(other, 0.0) <= 0:
                continue
            share = power[other] / len(sources)
            for x, y in sources:
                distance = sum(math.hypot(x - sx, y - sy) for sx, sy in spots) / len(spots)
                total += share / (2 * math.pi * k * distance * 1e-6)
        rise[name] = total
    return rise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="run folder of an S-parameter bench")
    parser.add_argument("--gds", type=Path, default=Path("build/layout/core.gds"))
    parser.add_argument("--drive-raw", type=Path,
                        help="transient under drive whose average powers heat the devices")
    parser.add_argument("--window", default="20e-9,27e-9",
                        help="start and end in s of the averaging window of --drive-raw")
    args = parser.parse_args()

    run_sp = args.run_dir / "run.sp"
    temp = re.search(r"^\.temp\s+(\S+)", run_sp.read_text(), re.MULTILINE)
    if not temp:
        sys.exit(f"thermal: {run_sp} sets no .temp")
    kelvin = float(temp.group(1)) + 273.15

    # find the core's HBTs in the layout and the netlist
    fingers = emitter_fingers(args.gds)
    devices = [d for d in kit_devices(run_sp) if d.path.startswith("xdut.xcore.xq")]
    by_name = {d.path.rsplit(".", 1)[1][1:].upper(): d for d in devices}
    missing = sorted(set(fingers) - set(by_name))
    if missing:
        sys.exit(f"thermal: {', '.join(missing)} drawn but not in the netlist")
    print(f"thermal: {len(fingers)} HBTs at {kelvin - 273.15:g} C", flush=True)

    # power without mutual heating
    cold = operating_point(args.run_dir, devices, {})
    power = {}
    for name, device in by_name.items():
        ic, ib, vc, vb, ve = cold[device.path]
        power[name] = ic * (vc - ve) + ib * (vb - ve)

    # take the heat from a driven run where one is given
    if args.drive_raw:
        start, end = (float(t) for t in args.window.split(","))
        driven = drive_power(args.drive_raw, start, end, devices)
        power = {name: driven[by_name[name].path] for name in by_name}
        print(f"thermal: powers averaged over {start:g} to {end:g} s of {args.drive_raw}")

    # rise from the neighbours, then the operating point with it
    rise = rises(fingers, power, kelvin)
    warm = operating_point(args.run_dir, devices,
                           {by_name[n].path: rise[n] for n in fingers})

    print(f"{'device':8} {'P (mW)':>8} {'rise (K)':>9} {'Ic (mA)':>9} {'Ic warm (mA)':>13}")
    for name in sorted(fingers, key=lambda n: int(n[1:])):
        path = by_name[name].path
        print(f"{name:8} {1e3 * power[name]:8.2f} {rise[name]:9.3f} "
              f"{1e3 * cold[path][0]:9.4f} {1e3 * warm[path][0]:13.4f}")

    def side(table, names):
        return sum(table[by_name[n].path][0] for n in names)

    for label, groups in (("output", SIDES), ("cascode", CASCODES)):
        p_cold, n_cold = side(cold, groups["p"]), side(cold, groups["n"])
        p_warm, n_warm = side(warm, groups["p"]), side(warm, groups["n"])
        before = 200 * (n_cold - p_cold) / (n_cold + p_cold)
        after = 200 * (n_warm - p_warm) / (n_warm + p_warm)
        rise_p = sum(rise[n] for n in groups["p"]) / 2
        rise_n = sum(rise[n] for n in groups["n"]) / 2
        print(f"{label}: p units {rise_p:.3f} K, n units {rise_n:.3f} K; "
              f"n over p {before:+.3f} % without and {after:+.3f} % with mutual heating")

    mean_output = sum(rise[n] for n in SIDES["p"] + SIDES["n"]) / 4
    total_cold = side(cold, SIDES["p"] + SIDES["n"])
    total_warm = side(warm, SIDES["p"] + SIDES["n"])
    print(f"output reference Q12 {rise['Q12']:.3f} K against the units' mean {mean_output:.3f} K; "
          f"output current {100 * (total_warm / total_cold - 1):+.3f} %")
    driver = (rise["Q1"] + rise["Q2"]) / 2
    print(f"driver reference Q3 {rise['Q3']:.3f} K against the driver's mean {driver:.3f} K")


if __name__ == "__main__":
    main()
