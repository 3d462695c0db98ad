# npn13G2 PCells to GDS
import os
import subprocess
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
OUTPUT = "build/layout"
SIZES = (1, 4, 8)


def write_one(nx):
    sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]
    import klayout.db as pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None:
        sys.exit(f"no npn13G2 PCell for Nx={nx}")

    # flatten the PCell into a plain cell, so Magic reads one named cell
    name = f"npn13G2_nx{nx}"
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    box = top.bbox()
    if box.empty():
        sys.exit(f"npn13G2 Nx={nx} is empty")

    path = os.path.join(OUTPUT, f"{name}.gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)
    print(f"wrote {path}: {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")


# run each PCell in its own process, because the kit's PCells must be made one at a time
if __name__ == "__main__":
    os.makedirs(OUTPUT, exist_ok=True)
    if len(sys.argv) > 1:
        write_one(int(sys.argv[1]))
    else:
        for nx in SIZES:
            subprocess.run([sys.executable, __file__, str(nx)], check=True)
