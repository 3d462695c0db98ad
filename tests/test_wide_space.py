"""Wide-metal space check of the drawn core."""

import os
import subprocess
import textwrap

import pytest

from conftest import ROOT

# two Metal1 lines side by side, with a shape on each higher metal far away
WRITER = textwrap.dedent("""\
    import sys
    import klayout.db as pya
    left, right, space, run = (float(value) for value in sys.argv[2:6])
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal1 = top.shapes(layout.layer(8, 0))
    metal1.insert(pya.DBox(-left, 0, 0, 5))
    metal1.insert(pya.DBox(space, 0, space + right, run))
    for layer in (10, 30, 50, 67):
        top.shapes(layout.layer(layer, 0)).insert(pya.DBox(20, 20, 22, 22))
    layout.write(sys.argv[1])
""")


def check(tmp_path, left, right, space, run):
    """Draw one case and give the check's exit code and its M1.e line."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the klayout module cannot be reached")
    gds = tmp_path / "case.gds"
    writer = tmp_path / "writer.py"
    writer.write_text(WRITER)
    subprocess.run([python, str(writer), str(gds), str(left), str(right), str(space), str(run)],
                   check=True, timeout=60)
    result = subprocess.run([python, str(ROOT / "layout" / "wide_space.py"), str(gds)],
                            capture_output=True, text=True, timeout=60)
    line = next(text for text in result.stdout.splitlines() if text.startswith("M1.e"))
    return result.returncode, line


@pytest.mark.parametrize("left, right, space, run, hits", [
    (0.5, 1.4, 0.20, 1.4, 1),   # two wide lines, as the output bases' pads stood
    (0.5, 0.2, 0.20, 1.4, 1),   # a narrow line beside a wide one
    (0.5, 1.4, 0.24, 1.4, 0),   # the pads' space as now drawn
    (0.29, 0.29, 0.20, 1.4, 0),  # neither line wide
    (0.5, 1.4, 0.20, 0.9, 0),   # run too short
])
def test_metal1_wide_space(tmp_path, left, right, space, run, hits):
    code, line = check(tmp_path, left, right, space, run)
    assert line.startswith(f"M1.e: {hits} space(s)")
    assert (code != 0) == bool(hits)
