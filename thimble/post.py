"""Bench figures command line."""

import argparse
import math
import re
import sys

from thimble import MeasurementError
from thimble.figures import (Load, Supply, compress_figures, idle_figures,
                             large_figures, sp_figures)
from thimble.power import SENSE_FLOWS, SENSE_INTO_LOAD

PROG = "thimble.post"
DESCRIPTION = "Command line: python -m thimble.post KIND --raw PATH [options]."
NEGATIVE_VALUE = re.compile(r"^-[\d.]")


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line on stderr."""

    def error(self, message):
        fail(message, status=2)


def fail(message, status=1):
    print(f"{PROG}: {message}", file=sys.stderr)
    sys.exit(status)


def floats(text):
    try:
        return [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of numbers: {text!r}")


def words(text):
    return [x.strip() for x in text.split(",") if x.strip()]


def add_load(sub, sense=True):
    sub.add_argument("--load-plus", required=True, help="load + node")
    sub.add_argument("--load-minus", required=True, help="load - node (0 for ground)")
    if sense:
        sub.add_argument("--load-sense", required=True,
                         help="0 V source in series with the load")
        sub.add_argument("--sense-flow", choices=SENSE_FLOWS, default=SENSE_INTO_LOAD,
                         help="which way positive i(SENSE) flows (default into-load)")


def parser():
    top = Parser(prog=PROG, description=DESCRIPTION)
    kinds = top.add_subparsers(dest="kind", required=True, parser_class=Parser)

    # add the sp kind
    sp = kinds.add_parser("sp", help="small-signal figures from an sp analysis")
    sp.add_argument("--raw", required=True)
    sp.add_argument("--idle", required=True, help="no-drive transient saved before the sp")
    sp.add_argument("--supply-source", required=True)
    sp.add_argument("--min-current-ma", type=float, required=True)

    # add the large kind
    large = kinds.add_parser("large", help="output power, gain, PAE, supply power")
    large.add_argument("--raw", required=True)
    large.add_argument("--freq", type=float, required=True)
    large.add_argument("--pavail-dbm", type=float, required=True)
    large.add_argument("--drive-start", type=float, required=True)
    large.add_argument("--end", type=float, required=True)
    large.add_argument("--supply-source", required=True)
    large.add_argument("--vdd-node", required=True)
    add_load(large)

    # add the compress kind
    comp = kinds.add_parser("compress", help="OP1dB from a stepped drive")
    comp.add_argument("--raw", required=True)
    comp.add_argument("--freq", type=float, required=True)
    comp.add_argument("--levels-dbm", type=floats, required=True)
    comp.add_argument("--level-ends", type=floats, required=True)
    comp.add_argument("--supply-source", help="with --vdd-node: also supply_K_mw, pae_K_pct")
    comp.add_argument("--vdd-node")
    add_load(comp)

    # add the idle kind
    idle = kinds.add_parser("idle", help="supply current of each range, quiet output")
    idle.add_argument("--raw", required=True)
    idle.add_argument("--supply-source", required=True)
    idle.add_argument("--phase-ends", type=floats, required=True)
    idle.add_argument("--ranges", type=words, required=True)
    idle.add_argument("--window", type=float, required=True)
    add_load(idle, sense=False)
    return top


def join_negative_values(argv):
    """Glue an option to a value that starts with a minus sign.

    argparse would take `-20,-15` or `-1e-3` for an option. Every option here
    except --help takes a value, so `--levels-dbm -20,-15` is rewritten as
    `--levels-dbm=-20,-15`.
    """
    out, argv = [], list(argv)
    while argv:
        token = argv.pop(0)
        if (token.startswith("--") and "=" not in token and argv
                and NEGATIVE_VALUE.match(argv[0])):
            token = f"{token}={argv.pop(0)}"
        out.append(token)
    return out


def measure(args):
    if args.kind == "sp":
        return sp_figures(args.raw, args.idle, args.supply_source, args.min_current_ma)
    if args.kind == "idle":
        return idle_figures(args.raw, args.supply_source, args.phase_ends, args.ranges,
                            args.window, Load(args.load_plus, args.load_minus))

    load = Load(args.load_plus, args.load_minus, args.load_sense, args.sense_flow)
    if args.kind == "large":
        return large_figures(args.raw, args.freq, args.pavail_dbm, args.drive_start,
                             args.end, Supply(args.supply_source, args.vdd_node), load)

    if (args.supply_source is None) != (args.vdd_node is None):
        raise MeasurementError("give both --supply-source and --vdd-node, or neither")
    supply = Supply(args.supply_source, args.vdd_node) if args.supply_source else None
    return compress_figures(args.raw, args.freq, args.levels_dbm, args.level_ends,
                            load, supply)


def main(argv=None):
    """Print one `name = number` line for each figure on stdout.

    A failed measurement prints one `thimble.post: reason` line on stderr and
    no figure, and exits with status 1 (2 for a usage error, 3 for an
    internal error).
    """
    args = parser().parse_args(join_negative_values(sys.argv[1:] if argv is None else argv))

    # measure, failing in one line
    try:
        result = measure(args)
    except MeasurementError as err:
        fail(str(err).replace("\n", " "))
    except Exception as err:
        # Report a bug in one line as well, with status 3 to set it apart.
        fail(f"internal error: {type(err).__name__}: {err}".replace("\n", " "), status=3)

    bad = [name for name, value in result.items() if math.isnan(value)]
    if bad:
        fail(f"{', '.join(bad)} came out NaN")

    # print the figures
    for name, value in result.items():
        print(f"{name} = {float(value):.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
