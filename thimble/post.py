"""Bench figures command line."""

import argparse
import math
import re
import sys

from thimble import MeasurementError
from thimble.figures import (Load, Supply, compress_figures, idle_figures,
                             large_figures, sp_figures)
from thimble.power import SENSE_FLOWS, SENSE_INTO_LOAD
from thimble.stability import (kick_figures, loop_figures, no_iref_figures,
                               range_open_figures)
from thimble.resistors import parse_rows, resistor_bench_figures
from thimble.soa import HBT_TABLES, parse_hbt, soa_bench_figures, units_from_netlist
from thimble.sparams import balance_figures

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


def node_pair(text):
    pair = words(text)
    if len(pair) != 2:
        raise argparse.ArgumentTypeError(f"not two comma-separated nodes: {text!r}")
    return pair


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

    # add the balance kind
    balance = kinds.add_parser("balance", help="amplitude and phase balance of an sp 3-port")
    balance.add_argument("--raw", required=True)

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

    # add the soa kind
    soa = kinds.add_parser("soa", help="HBT peak voltages and currents, collector harmonics")
    soa.add_argument("--raw", required=True)
    soa.add_argument("--freq", type=float, required=True)
    soa.add_argument("--end", type=float, required=True)
    devices = soa.add_mutually_exclusive_group(required=True)
    devices.add_argument("--hbts", choices=sorted(HBT_TABLES), help="a built-in HBT table")
    devices.add_argument("--hbt", action="append", metavar="INSTANCE=C,B,E,NX",
                         help="one npn13G2 instance; repeat for each")
    soa.add_argument("--netlist", help="the run's netlist, which gives Nx of each device of "
                     "--hbts")
    soa.add_argument("--each", action="store_true", help="also print each device's figures")
    soa.add_argument("--collectors", type=node_pair, metavar="PLUS,MINUS",
                     help="collector nodes for the second harmonic")
    soa.add_argument("--output", type=node_pair, metavar="PLUS,MINUS",
                     help="output nodes for the second harmonic in dBc")
    soa.add_argument("--hold-node", help="node whose average the drive must not move")
    soa.add_argument("--drive-start", type=float, help="with --hold-node: end of the idle")
    soa.add_argument("--cascodes", type=words, default=[], metavar="INSTANCE,...",
                     help="npn13G2 instances whose base currents the hold node feeds")

    # add the resistors kind
    resistors = kinds.add_parser("resistors", help="kit resistors' DC currents against ratings")
    resistors.add_argument("--raw", required=True)
    resistors.add_argument("--netlist", required=True, help="the run's netlist (run.sp)")
    resistors.add_argument("--freq", type=float, required=True)
    resistors.add_argument("--drive-start", type=float, required=True)
    resistors.add_argument("--end", type=float, required=True)
    resistors.add_argument("--under", default="xdut", help="instance whose resistors count")
    resistors.add_argument("--rsil-rows", action="append", default=[], metavar="PATH=ROWS",
                           help="contact rows drawn at each end of every rsil in PATH")

    # add the kick kind
    kick = kinds.add_parser("kick", help="ring-down after a common-mode current kick")
    kick.add_argument("--raw", required=True)
    kick.add_argument("--kick", type=float, required=True, help="start of the kick, in s")
    kick.add_argument("--collectors", type=words, required=True, metavar="PLUS,MINUS")
    kick.add_argument("--supply-source", required=True)
    kick.add_argument("--min-current-ma", type=float, required=True)
    kick.add_argument("--min-peak-mv", type=float, required=True,
                      help="smallest peak of each response that is measured")
    add_load(kick, sense=False)

    # add the loop kind
    loop = kinds.add_parser("loop", help="phase margin from a Tian loop-break injection")
    loop.add_argument("--raw-dir", required=True,
                      help="folder of loop_CASE_voltage.raw and loop_CASE_current.raw")
    loop.add_argument("--cases", type=words, required=True)
    loop.add_argument("--forward", required=True, help="node on the forward side of the break")
    loop.add_argument("--return-side", required=True, help="node on the return side")
    loop.add_argument("--break-source", required=True,
                      help="0 V source at the break, + on the return side")
    loop.add_argument("--idle", required=True, help="transient that holds the supply current")
    loop.add_argument("--supply-source", required=True)
    loop.add_argument("--min-current-ma", type=float, required=True)

    # add the open-pin kinds
    range_open = kinds.add_parser("range-open", help="supply current, range open against low")
    range_open.add_argument("--raw", required=True)
    range_open.add_argument("--driven", required=True, help="supply of the instance driven low")
    range_open.add_argument("--open", required=True, help="supply of the instance left open")
    range_open.add_argument("--end", type=float, required=True)
    range_open.add_argument("--window", type=float, required=True)
    range_open.add_argument("--min-current-ma", type=float, required=True)
    no_iref = kinds.add_parser("no-iref", help="supply current with iref open")
    no_iref.add_argument("--raw", required=True)
    no_iref.add_argument("--supply-sources", type=words, required=True)
    no_iref.add_argument("--end", type=float, required=True)
    no_iref.add_argument("--window", type=float, required=True)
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
    if args.kind == "balance":
        return balance_figures(args.raw)
    if args.kind == "idle":
        return idle_figures(args.raw, args.supply_source, args.phase_ends, args.ranges,
                            args.window, Load(args.load_plus, args.load_minus))
    if args.kind == "soa":
        if args.hbts:
            if not args.netlist:
                raise MeasurementError("--hbts needs --netlist, which gives each device's Nx")
            hbts = units_from_netlist(HBT_TABLES[args.hbts], args.netlist)
        else:
            hbts = [parse_hbt(h) for h in args.hbt]
        return soa_bench_figures(args.raw, args.freq, args.end, hbts, args.each,
                                 args.collectors, args.output, args.hold_node,
                                 args.drive_start, args.cascodes)

    if args.kind == "resistors":
        rows = [parse_rows(text) for text in args.rsil_rows]
        return resistor_bench_figures(args.raw, args.netlist, args.freq, args.drive_start,
                                      args.end, rows, args.under)
    if args.kind == "kick":
        return kick_figures(args.raw, args.kick, args.collectors,
                            Load(args.load_plus, args.load_minus), Supply(args.supply_source),
                            args.min_current_ma, args.min_peak_mv)
    if args.kind == "loop":
        return loop_figures(args.raw_dir, args.cases, args.forward, args.return_side,
                            args.break_source, args.idle, Supply(args.supply_source),
                            args.min_current_ma)
    if args.kind == "range-open":
        return range_open_figures(args.raw, args.driven, args.open, args.end, args.window,
                                  args.min_current_ma)
    if args.kind == "no-iref":
        return no_iref_figures(args.raw, args.supply_sources, args.end, args.window)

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

    A figure that is the worst over several devices is followed by
    ` at INSTANCE`, the device where it was found.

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
    where = getattr(result, "where", {})
    for name, value in result.items():
        device = f" at {where[name]}" if name in where else ""
        print(f"{name} = {float(value):.10g}{device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
