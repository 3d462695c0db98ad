"""Cascode base conductance under overdrive."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from thimble import MeasurementError
from thimble.raw import read_raw
from thimble.soa import THIMBLE_CASCODES, THIMBLE_HBTS, kit_current
from thimble.tone import window

PROG = "thimble.avalanche"

# the core's cascodes with their collectors, and their Nx
CASCODES = tuple((h.instance, h.collector) for h in THIMBLE_HBTS
                 if h.instance in THIMBLE_CASCODES)
BASE = "xdut.xcore.vcas_line"
UNITS = 8

# Grid of the lone device. Below 0.5 V of Vcb the base-collector junction
# starts to conduct forward, which is saturation, not avalanche, so the grid
# and the figures start there.
VCB_GRID = np.round(np.arange(0.5, 2.61, 0.1), 3)
IE_GRID = np.array([0.25, 0.5, 1, 2, 4, 8, 12, 16, 20, 24, 28, 32]) * 1e-3
STEP = 0.01
BASE_V = 1.1

LINE = re.compile(r"^grid (\S+) (\S+) (\S+)$")


def corner_header(run_sp):
    """Return the HBT library and .temp lines of a sign-off run's netlist."""
    lines = Path(run_sp).read_text().splitlines()
    keep = [line for line in lines
            if re.match(r"\.lib\s+\S*cornerHBT\.lib\s", line) or line.startswith(".temp")]
    if len(keep) != 2:
        raise MeasurementError(f"{run_sp} lacks its cornerHBT library or .temp line")
    return keep


def device_grid(header, folder):
    """Return dIb/dVcb (S) of one Nx=8 npn13G2 on the grid, emitter fed by a current."""
    deck = [
        "* lone cascode unit",
        *header,
        f"vb b 0 dc {BASE_V}",
        f"vc c 0 dc {BASE_V + 1}",
        "ie e 0 dc 1m",
        f"xq c b e 0 npn13G2 Nx={UNITS}",
        ".control",
        "set num_threads=1",
        f"foreach current {' '.join(f'{i:g}' for i in IE_GRID)}",
        " alter ie dc = $current",
        f" foreach vcb {' '.join(f'{v:g}' for v in VCB_GRID)}",
        f"  alter vc dc = {BASE_V} + $vcb - {STEP / 2}",
        "  op",
        "  set base_low = $&@q.xq.qnpn13g2[ib]",
        f"  alter vc dc = {BASE_V} + $vcb + {STEP / 2}",
        "  op",
        f"  let slope = (@q.xq.qnpn13g2[ib] - $base_low)/{STEP}",
        "  echo \"grid $current $vcb $&slope\"",
        " end",
        "end",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "cascode_grid.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited {done.returncode} on the device grid")

    # read the grid back
    table = np.full((IE_GRID.size, VCB_GRID.size), np.nan)
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            current, vcb, slope = (float(x) for x in match.groups())
            row = int(np.argmin(abs(IE_GRID - current)))
            col = int(np.argmin(abs(VCB_GRID - vcb)))
            table[row, col] = slope
    if np.isnan(table).any():
        raise MeasurementError("the device grid has missing points; see cascode_grid.sp")
    return table


def conductance_figures(run_dir, freq, end):
    """Return the cascodes' summed dIb/dVcb along the overdrive cycle, in mS."""
    run_dir = Path(run_dir)
    base = f"v({BASE})"
    names = [base, *{f"v({c})" for _, c in CASCODES}, *(kit_current(d, "ic") for d, _ in CASCODES)]
    data = read_raw(run_dir / "soa.raw", required=["time", *names])
    t = data["time"]
    start, _ = window(freq, end)
    inside = (t >= start) & (t <= end)

    # look up each device's slope at its own Vcb and collector current
    with tempfile.TemporaryDirectory() as folder:
        table = device_grid(corner_header(run_dir / "run.sp"), folder)
    lookup = RegularGridInterpolator((IE_GRID, VCB_GRID), table)
    total = np.zeros(np.count_nonzero(inside))
    peak = {}
    for device, collector in CASCODES:
        vcb = (data[f"v({collector})"] - data[base])[inside]
        ic = data[kit_current(device, "ic")][inside]
        if ic.max() > IE_GRID[-1] or vcb.max() > VCB_GRID[-1]:
            raise MeasurementError(f"{device} leaves the device grid: {1e3 * ic.max():.3g} mA, "
                                   f"{vcb.max():.3g} V")
        avalanche = vcb >= VCB_GRID[0]
        points = np.column_stack((np.clip(ic, IE_GRID[0], None), np.clip(vcb, VCB_GRID[0], None)))
        slope = np.where(avalanche, lookup(points), 0.0)
        total += slope
        top = int(np.argmax(vcb))
        peak[device] = (vcb[top], ic[top], float(lookup([[max(ic[top], IE_GRID[0]), vcb[top]]])[0]))

    # report the worst device at its peak Vcb, the worst instant and the cycle average
    device = max(peak, key=lambda d: peak[d][0])
    vcb_peak, ic_peak, slope_peak = peak[device]
    return {"vcb_peak_v": vcb_peak, "ic_at_peak_ma": 1e3 * ic_peak,
            "device_g_at_peak_ms": 1e3 * slope_peak,
            "cascode_g_min_ms": 1e3 * float(total.min()),
            "cascode_g_mean_ms": 1e3 * float(total.mean())}


def main(argv=None):
    top = argparse.ArgumentParser(prog=PROG, description="Summed dIb/dVcb of the cascodes "
                                  "along an overdrive run's last cycles.")
    top.add_argument("--run-dir", required=True, help="folder of soa.raw and run.sp")
    top.add_argument("--freq", type=float, required=True)
    top.add_argument("--end", type=float, required=True)
    args = top.parse_args(argv)
    try:
        figures = conductance_figures(args.run_dir, args.freq, args.end)
    except MeasurementError as err:
        print(f"{PROG}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
