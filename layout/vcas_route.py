"""Route inductance on vcas"""

# The top level joins the core's vcas port to the bias block's vcas node with
# no wire between them. This script splits that node for the core instance
# only, puts the route in series, and reruns a sign-off run folder and its
# post step for each route inductance:
#   signoff sim signoff/thimble.toml kick_high --corner tt --schematic
#   build/venv/bin/python layout/vcas_route.py \
#       build/signoff/thimble.sim.kick_high/spec/kick_high/tt --nh 0 0.1 0.2 0.3
#
# The bias side keeps the name vcas and the core side becomes vcas_core. A
# probe of xdut.vcas therefore reads the bias block's node: vcas_loop injects
# its current and reads its forward side there, next to its break source
# v.xdut.xbias.vloop. Its avalanche load hangs on xdut.xcore.vcas_line, on
# the core's side of the route, where the cascode bases are.

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rerun import figures, rerun_folder, simulate  # noqa: E402

PROG = "vcas_route"

# The route's series resistance is 1 ohm per nH, the DC resistance of a
# TopMetal1 strip about 18 um wide at 1 nH/mm. It is kept low on purpose, so
# that the route itself damps little.
OHM_PER_NH = 1.0

IMPEDANCE_GHZ = (1, 5, 10, 15, 20, 22, 26, 30, 40, 54, 60)


def fail(message):
    sys.exit(f"{PROG}: {message}")


def ports(text, name):
    """Return the port names of subcircuit `name` in a netlist, or None."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        return None
    words = match.group(1).replace("\n+", " ").split()
    return [w.lower() for w in words if "=" not in w]


def find_ports(texts, name):
    found = [p for p in (ports(t, name) for t in texts) if p is not None]
    if not found:
        fail(f"the run folder defines no subcircuit {name}")
    if "vcas" not in found[0]:
        fail(f"subcircuit {name} has no port vcas")
    return found[0]


def split_node(text, core_ports, bias_ports, nanohenry):
    """Return the top level with the core's vcas moved behind the route."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(r"^\.subckt\s+thimble\s", line, re.IGNORECASE)), None)
    if start is None:
        return None
    end = next((i for i in range(start, len(lines))
                if re.match(r"^\.ends", lines[i], re.IGNORECASE)), None)
    if end is None:
        fail(".subckt thimble has no .ends")

    # join continuation lines of the top level
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)

    # find each instance's net on its vcas port
    instances = {}
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() in ("xcore", "xbias"):
            instances[words[0].lower()] = index
    nets = {}
    for name, subckt_ports in (("xcore", core_ports), ("xbias", bias_ports)):
        if name not in instances:
            fail(f"the top level has no instance {name}")
        words = body[instances[name]].split()
        if len(words) != len(subckt_ports) + 2:
            fail(f"{name} gives {len(words) - 2} nodes to {len(subckt_ports)} ports")
        nets[name] = words[1 + subckt_ports.index("vcas")]
    if nets["xcore"] != nets["xbias"]:
        fail(f"xcore's vcas is on {nets['xcore']} and xbias's on {nets['xbias']}")
    net = nets["xbias"]

    # move the core's port to its own node and bridge it with the route
    words = body[instances["xcore"]].split()
    words[1 + core_ports.index("vcas")] = f"{net}_core"
    body[instances["xcore"]] = " ".join(words)
    if nanohenry > 0:
        body += [f"lvcas_route {net} {net}_route {nanohenry:g}n",
                 f"rvcas_route {net}_route {net}_core {nanohenry * OHM_PER_NH:g}"]
    else:
        body.append(f"vvcas_route {net} {net}_core 0")
    print(f"{PROG}: xcore's vcas on {net}_core, {nanohenry:g} nH from xbias's {net}",
          flush=True)
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def add_route(scratch, nanohenry):
    """Split vcas in whichever netlist of the copy holds the top level."""
    files = [scratch / "run.sp", scratch / "cells.spice"]
    texts = [f.read_text() for f in files]
    core_ports = find_ports(texts, "core")
    bias_ports = find_ports(texts, "bias")
    changed = [(f, split_node(t, core_ports, bias_ports, nanohenry))
               for f, t in zip(files, texts)]
    changed = [(f, t) for f, t in changed if t is not None]
    if len(changed) != 1:
        fail(f"{len(changed)} netlists of the run folder hold .subckt thimble, not one")
    changed[0][0].write_text(changed[0][1])


def has_node(texts, probe):
    """Return whether a flattened node such as xdut.xcore.vcas_line is in the netlists."""
    blocks, top, current, in_control = {}, [], None, False
    for text in texts:
        for line in text.lower().splitlines():
            words = [w for w in line.split() if "=" not in w]
            if not words or words[0].startswith(("*", "+")):
                continue
            if words[0] in (".control", ".endc"):
                in_control = words[0] == ".control"
            elif words[0] == ".subckt":
                current = blocks.setdefault(words[1], (words[2:], []))
            elif words[0].startswith(".ends"):
                current = None
            elif not in_control and not words[0].startswith("."):
                (current[1] if current else top).append(words)

    # walk down the instance path to the subcircuit that holds the node
    *path, node = probe.lower().split(".")
    ports, lines = [], top
    for name in path:
        instance = next((words for words in lines if words[0] == name), None)
        if instance is None or instance[-1] not in blocks:
            return False
        ports, lines = blocks[instance[-1]]
    return node in ports or any(node in words[1:] for words in lines)


def impedance_deck(text, probe):
    """Return a run.sp that drives 1 A ac into `probe` with every other ac source off."""
    lines, in_control, depth, quiet = [], False, 0, []
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif word.startswith(".end") and not word.startswith((".ends", ".endl")):
            continue
        elif not in_control:
            lines.append(line)
            if word.startswith(".subckt"):
                depth += 1
            elif word.startswith(".ends"):
                depth -= 1
            elif depth == 0 and word[:1] in ("v", "i") and re.search(r"\sac\s", word):
                quiet.append(word.split()[0])

    # drive the probe alone
    lines.append(f"izprobe 0 {probe} dc 0 ac 1")
    control = [".control"] + [f"alter @{name}[acmag] = 0" for name in quiet]
    control += ["ac lin 591 1e9 60e9", f"wrdata zprobe.txt v({probe})", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def impedance(run_dir, keep, nanohenry, probe):
    """Return (GHz, complex ohm) seen at `probe` with the route in place."""
    scratch = Path(tempfile.mkdtemp(prefix="zprobe_", dir=keep.resolve()))
    for item in ("run.sp", "cells.spice"):
        (scratch / item).write_text((run_dir / item).read_text())
    add_route(scratch, nanohenry)
    run_sp = scratch / "run.sp"
    if not has_node([run_sp.read_text(), (scratch / "cells.spice").read_text()], probe):
        fail(f"the netlist has no node {probe}")

    # swap the bench's analyses for an ac sweep of the probe
    run_sp.write_text(impedance_deck(run_sp.read_text(), probe))
    simulate(scratch, PROG)

    table = np.loadtxt(scratch / "zprobe.txt", ndmin=2)
    if table.shape[0] < 2:
        fail(f"no impedance at {probe}, see {scratch / 'run.log'}")
    return table[:, 0] / 1e9, table[:, 1] + 1j * table[:, 2]


def print_impedance(run_dir, keep, values, probe):
    print(f"{PROG}: impedance at {probe}, ohm")
    columns = {nh: impedance(run_dir, keep, nh, probe) for nh in values}
    print(f"{'GHz':>8}" + "".join(f"{f'{nh:g} nH':>12}" for nh in values))

    # print |Z| at a few frequencies, then each sweep's peak
    for ghz in IMPEDANCE_GHZ:
        row = [abs(np.interp(ghz, f, z.real) + 1j * np.interp(ghz, f, z.imag))
               for f, z in columns.values()]
        print(f"{ghz:8g}" + "".join(f"{ohm:12.2f}" for ohm in row))
    for nh, (f, z) in columns.items():
        print(f"{PROG}: {nh:g} nH, {peak(f, abs(z))}")


def peak(ghz, ohm):
    """Describe the highest local peak of |Z| inside the sweep, or its absence."""
    inside = [i for i in range(1, len(ohm) - 1) if ohm[i - 1] <= ohm[i] > ohm[i + 1]]
    if not inside:
        return f"no peak inside the sweep, {ohm[0]:.2f} ohm at {ghz[0]:g} GHz falling"
    top = max(inside, key=lambda i: ohm[i])
    return f"peak {ohm[top]:.2f} ohm at {ghz[top]:.1f} GHz"


def cell(value):
    try:
        return f" {float(value):11.6g}"
    except ValueError:
        return f" {value:>11}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="sign-off run folder to rerun")
    parser.add_argument("--nh", type=float, nargs="+", default=[0, 0.1, 0.2, 0.3],
                        help="route inductances in nH")
    parser.add_argument("--keep", type=Path, default=Path("build/vcas_route"),
                        help="folder for the reruns")
    parser.add_argument("--impedance", metavar="NODE",
                        help="also print the impedance at this node, such as "
                             "xdut.xcore.vcas_line")
    args = parser.parse_args()
    if any(nh < 0 for nh in args.nh):
        fail("a route inductance is negative")
    for item in ("run.sp", "cells.spice", "post.log", "post.log.cmd"):
        if not (args.run_dir / item).is_file():
            fail(f"{args.run_dir} has no {item}")
    args.keep.mkdir(parents=True, exist_ok=True)

    # rerun the bench with each route
    before = figures((args.run_dir / "post.log").read_text())
    columns = {}
    for nh in args.nh:
        print(f"{PROG}: {nh:g} nH", flush=True)
        columns[nh] = figures(rerun_folder(args.run_dir, args.keep, PROG, "vcas_",
                                           lambda scratch, nh=nh: add_route(scratch, nh)))
        if not columns[nh]:
            fail(f"the post step printed no figure at {nh:g} nH")

    # print the post step's figures against the inductance
    print(f"{'figure':24}{'run folder':>12}" + "".join(f"{f'{nh:g} nH':>12}" for nh in args.nh))
    for name in columns[args.nh[0]]:
        row = [before.get(name, "-")] + [columns[nh].get(name, "-") for nh in args.nh]
        print(f"{name:24}" + "".join(cell(value) for value in row))

    if args.impedance:
        print_impedance(args.run_dir, args.keep, args.nh, args.impedance)


if __name__ == "__main__":
    main()
