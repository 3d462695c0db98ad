"""Shared test fixtures."""

import contextlib
import io
import os
import shutil
import subprocess
from pathlib import Path

# Limit the math libraries to two threads before numpy is first imported,
# because the suite must use at most two cores.
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "2")

import sys  # noqa: E402

import pytest  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def deck(tmp_path_factory):
    """Return a function that runs tests/cases/NAME.cir once and gives its folder."""
    done = {}

    def run(name):
        if name not in done:
            if shutil.which("ngspice") is None:
                pytest.fail("ngspice is not on PATH")

            # run the deck in its own folder
            work = tmp_path_factory.mktemp(name)
            shutil.copy(CASES / f"{name}.cir", work)
            proc = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work,
                                  capture_output=True, text=True, timeout=120)
            if proc.returncode != 0:
                pytest.fail(f"ngspice failed on {name}.cir:\n{proc.stdout}\n{proc.stderr}")
            done[name] = work
        return done[name]

    return run


class Result:
    """Exit status, figures, stdout and stderr of one CLI run."""

    def __init__(self, status, out, err):
        self.status, self.out, self.err = status, out, err
        self.figures, self.where = {}, {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            value, _, device = value.partition(" at ")
            self.figures[name] = float(value)
            if device:
                self.where[name] = device


def post(*argv):
    """Run thimble.post's main in this process and return a Result."""
    from thimble.post import main

    # capture both streams and the exit status
    out, err = io.StringIO(), io.StringIO()
    status = 0
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = main([str(a) for a in argv])
        except SystemExit as stop:
            status = stop.code
    return Result(status, out.getvalue(), err.getvalue())


def assert_failed(result, words):
    """Assert that the run failed with one `thimble.post: ` line on stderr containing words."""
    assert result.status != 0
    assert result.out == ""
    lines = result.err.splitlines()
    assert len(lines) == 1, result.err
    assert lines[0].startswith("thimble.post: ")
    assert words in lines[0], lines[0]
