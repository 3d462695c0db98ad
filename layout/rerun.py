"""Reruns of a sign-off run folder"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thimble.netlist import write_spiceinit  # noqa: E402


def simulate(scratch, prog):
    """Run ngspice on run.sp in a prepared folder, failing on any error."""
    write_spiceinit(scratch)
    print(f"{prog}: ngspice in {scratch}", flush=True)
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch,
                                capture_output=True, text=True, timeout=3600)
    (scratch / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or re.search(r"^\s*(Error|error:)", simulation.stdout,
                                               re.MULTILINE):
        sys.exit(f"{prog}: ngspice failed, see {scratch / 'run.log'}")


def rerun_folder(run_dir, keep, prog, prefix, edit):
    """Run a changed copy of a sign-off run folder and return its post step's output.

    `edit` takes the copy's folder and changes its run.sp or cells.spice
    before ngspice runs there.
    """
    scratch = Path(tempfile.mkdtemp(prefix=prefix, dir=keep.resolve()))
    for item in ("run.sp", "cells.spice"):
        shutil.copy(run_dir / item, scratch / item)
    edit(scratch)

    run_sp = (scratch / "run.sp").read_text().replace(str(run_dir.resolve()), str(scratch))
    (scratch / "run.sp").write_text(run_sp)
    simulate(scratch, prog)

    # run the bench's own post step on the new raw files
    command = (run_dir / "post.log.cmd").read_text().strip()
    post = subprocess.run(["bash", "-c", command], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(scratch)})
    if post.returncode != 0:
        sys.exit(f"{prog}: the post step failed\n{post.stdout}{post.stderr}")
    return post.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values
