"""Touchstone files of the sp benches."""

import sys
from pathlib import Path

import numpy as np
import skrf

from thimble import MeasurementError
from thimble.datasheet import SP_BENCHES, Config, DatasheetError, Run, run_parser
from thimble.raw import read_raw
from thimble.sparams import Z0, differential_two_port, s_matrix

PROG = "thimble.touchstone"


def network(freq, s, z0, comments):
    ports = s.shape[1]
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s,
                       z0=np.broadcast_to(np.asarray(z0, dtype=float), (freq.size, ports)).copy(),
                       comments="\n".join(comments))
    net.frequency.unit = "ghz"
    return net


def write_corner(run, corner, out):
    """Write the 3-port and differential 2-port files of both ranges at a corner."""
    written = []
    for bench, range_name in SP_BENCHES:
        path = run.file(bench, corner, "sp.raw")
        freq, s3 = s_matrix(read_raw(path), path=path)
        stem = f"thimble_{corner.name}_{range_name}"
        about = [f"thimble at {corner.name}, {corner.temp:g} C, {range_name} range",
                 f"from {path}"]

        # write the single-ended 3-port
        network(freq, s3, Z0, about + [
            "port 1 inp, port 2 inn, port 3 out against out_ret, all 50 ohm",
        ]).write_touchstone(f"{stem}.s3p", dir=out)

        # write the differential 2-port, whose two references need Touchstone 2.0
        network(freq, differential_two_port(freq, s3), [2 * Z0, Z0], about + [
            "port 1 inp against inn (100 ohm), port 2 out against out_ret (50 ohm)",
            "the common mode of the input is terminated in 25 ohm",
        ]).write_touchstone(f"{stem}.s2p", dir=out, version="2.0")
        written += [out / f"{stem}.s3p", out / f"{stem}.s2p"]
    return written


def parser():
    return run_parser(PROG, "Write Touchstone files of the sp benches in a sign-off run folder.",
                      "folder for the Touchstone files")


def main(argv=None):
    args = parser().parse_args(argv)
    out = Path(args.out)
    try:
        config = Config(args.config)
        run = Run(args.run, config)
        out.mkdir(parents=True, exist_ok=True)
        for corner in config.corners:
            for path in write_corner(run, corner, out):
                print(f"{PROG}: {path}")
    except (DatasheetError, MeasurementError) as err:
        print(f"{PROG}: {str(err).replace(chr(10), ' ')}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
