"""Datasheet plot and Touchstone tests."""

import json
import shutil
import struct

import numpy as np
import pytest
import skrf

from conftest import CASES
from thimble import datasheet, touchstone
from thimble.sparams import differential_two_port, s_matrix
from thimble.raw import read_raw

CORNERS = {"tt": 27, "fast_hot": 85}
LEVELS = "-25,-20,-15,-10,-6,-3,0,3,6,9"
ENDS = ",".join(f"{6 * (k + 1)}e-9" for k in range(10))
LARGE = ("--pavail-dbm -3 --drive-start 1e-9 --end 27e-9 --supply-source vsupply "
         "--vdd-node vdd_bench --load-plus out --load-minus out_ret --load-sense vsense")
PLOT_NAMES = ["gain.png", "s11.png", "k.png", "drive_26g.png", "pout_band.png", "am_am.png",
              "am_pm.png", "constellation.png", "balance.png"]


def write_config(project):
    """Write a configuration with two corners in an included file."""
    (project / "signoff").mkdir(parents=True)
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.6\ntemp = {temp}\n\n'
                      for name, temp in CORNERS.items())
    (project / "signoff" / "corners.toml").write_text(corners)
    benches = [f'[[bench]]\nname = "compress_low"\npost = "python -m thimble.post compress '
               f'--raw $SIGNOFF_DIR/compress.raw --freq 26e9 --levels-dbm {LEVELS} '
               f'--level-ends {ENDS} --load-plus out --load-minus 0 --load-sense vsense '
               f'--supply-source vdd --vdd-node vdd"\n']
    benches += [f'[[bench]]\nname = "large_{f}g"\npost = "python -m thimble.post large '
                f'--raw $SIGNOFF_DIR/large.raw --freq {f}e9 {LARGE} && true"\n'
                for f in (22, 26, 30)]
    config = project / "signoff" / "thimble.toml"
    config.write_text('include = "signoff/corners.toml"\n\n' + "\n".join(benches))
    return config


def place(run, bench, folder, name, source):
    (run / "spec" / bench / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(source, run / "spec" / bench / folder / name)


@pytest.fixture(scope="module")
def project(deck, tmp_path_factory):
    """Build a small run folder from the measurement decks and the model case."""
    root = tmp_path_factory.mktemp("datasheet")
    config = write_config(root / "project")
    run = root / "run"
    for corner, temp in CORNERS.items():
        # The own-temperature folder must win over another temperature's.
        place(run, "sp_high", f"{corner}_temp_{temp}", "sp.raw", deck("meas_sp") / "meas_sp.raw")
        place(run, "sp_high", f"{corner}_temp_-20", "sp.raw", CASES / "datasheet_model.json")
        place(run, "sp_low", corner, "sp.raw", deck("meas_sp") / "meas_sp.raw")
        place(run, "compress_low", corner, "compress.raw",
              deck("meas_compress") / "meas_compress.raw")
        place(run, "output_balance", corner, "balance.raw",
              deck("meas_balance") / "meas_balance.raw")
        place(run, "model", corner, "model.json", CASES / "datasheet_model.json")
        for f in (22, 26, 30):
            folder = run / "spec" / f"large_{f}g" / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"pout_dbm = {f / 2}\ngain_db = 1\n")
    return config, run


def draw(config, run, out):
    return datasheet.main(["--run", str(run), "--out", str(out), "--config", str(config)])


def png_size(path):
    """Return (width, height) from a PNG's IHDR chunk."""
    return struct.unpack(">II", path.read_bytes()[16:24])


def test_every_plot_is_drawn(project, tmp_path, capsys):
    config, run = project
    assert draw(config, run, tmp_path / "plots") == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(PLOT_NAMES)
    for name in PLOT_NAMES:
        path = tmp_path / "plots" / name
        assert png_size(path) == (640, 400), name
        assert path.stat().st_size < 80_000, name
        assert any(f"{name} (" in line for line in lines), name


def test_own_temperature_folders_are_read(project):
    config, run = project
    run_folder = datasheet.Run(run, datasheet.Config(config))
    corner = datasheet.Corner("fast_hot", 85)
    assert run_folder.bench_folder("sp_high", corner).name == "fast_hot_temp_85"
    assert run_folder.bench_folder("sp_low", corner).name == "fast_hot"
    assert run_folder.printed("large_30g", corner, "pout_dbm") == 15.0


def test_low_range_drive_takes_levels_and_supply_from_the_config(project):
    # The compress deck draws 64 mW, so PAE is (Pout - Pavail) / 64 mW.
    config, run = project
    run_folder = datasheet.Run(run, datasheet.Config(config))
    freq, drive, pout, pae = datasheet.low_range_drive(run_folder, datasheet.Corner("tt", 27))
    assert freq == 26e9
    assert drive.tolist() == [float(x) for x in LEVELS.split(",")]
    expected = 100 * (10 ** (pout / 10) - 10 ** (drive / 10)) / 64
    np.testing.assert_allclose(pae, expected, rtol=1e-6)


def test_missing_model_is_an_error(project, tmp_path, capsys):
    config, run = project
    broken = tmp_path / "run"
    shutil.copytree(run, broken)
    (broken / "spec" / "model" / "fast_hot" / "model.json").unlink()
    assert draw(config, broken, tmp_path / "plots") == 1
    err = capsys.readouterr().err
    assert "no model.json in" in err
    assert "4 of 9 plots not made" in err
    assert (tmp_path / "plots" / "gain.png").is_file()
    assert not (tmp_path / "plots" / "am_am.png").exists()


def test_garbled_model_is_an_error(tmp_path):
    model = json.loads((CASES / "datasheet_model.json").read_text())
    model["levels"]["pae_pct"].pop()
    (tmp_path / "model.json").write_text(json.dumps(model))
    with pytest.raises(datasheet.DatasheetError, match="differ in length"):
        datasheet.read_model(tmp_path / "model.json")
    (tmp_path / "cut.json").write_text((CASES / "datasheet_model.json").read_text()[:500])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_model(tmp_path / "cut.json")


def test_missing_run_folder_is_an_error(project, tmp_path, capsys):
    config, _ = project
    assert draw(config, tmp_path / "none", tmp_path / "plots") == 1
    assert "has no spec folder" in capsys.readouterr().err


def test_unused_bench_points_at_signoff_sim(project, tmp_path, capsys):
    config, run = project
    broken = tmp_path / "run"
    shutil.copytree(run, broken)
    shutil.rmtree(broken / "spec" / "output_balance")
    assert draw(config, broken, tmp_path / "plots") == 1
    assert "signoff run skips it: run signoff sim" in capsys.readouterr().err


def test_touchstone_files_match_the_raw(project, tmp_path, deck):
    config, run = project
    out = tmp_path / "touchstone"
    assert touchstone.main(["--run", str(run), "--out", str(out), "--config", str(config)]) == 0
    freq, s3 = s_matrix(read_raw(deck("meas_sp") / "meas_sp.raw"))
    three = skrf.Network(str(out / "thimble_fast_hot_low.s3p"))
    two = skrf.Network(str(out / "thimble_fast_hot_low.s2p"))
    np.testing.assert_allclose(three.f, freq)
    np.testing.assert_allclose(three.s, s3, atol=1e-12)
    np.testing.assert_allclose(two.z0[0], [100, 50])
    np.testing.assert_allclose(two.s, differential_two_port(freq, s3), atol=1e-12)
    assert len(list(out.iterdir())) == 2 * 2 * len(CORNERS)


def test_touchstone_missing_raw_is_an_error(project, tmp_path, capsys):
    config, run = project
    broken = tmp_path / "run"
    shutil.copytree(run, broken, ignore=shutil.ignore_patterns("*.raw"))
    assert touchstone.main(["--run", str(broken), "--out", str(tmp_path / "out"),
                            "--config", str(config)]) == 1
    assert "no sp.raw in" in capsys.readouterr().err
