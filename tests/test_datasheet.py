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

# spec rows of the configuration, with the worst figure and status in signoff's table
ROWS = (("sp_high.gain_min_db", "Small-signal gain, 22 to 30 GHz, high range", "at least 10",
         "15.898", "dB", "fast_hot temp=-20", "met on the schematic"),
        ("sp_high.delta_max", "Rollett |delta|, 1 to 60 GHz, high range", "at most 1", "0.64904",
         "", "tt sample 3", "met on the schematic"),
        ("idle.out_peak_mv", "Output peak with no drive", "at most 5", "3.8182e-07", "mV",
         "fast_hot", "met on the schematic"),
        ("model.op1db_error_db", "Model OP1dB against the transistors", "at most 0.5", "", "dB",
         "", "not measured"),
        ("model.evm_db", "EVM from the model", "at most -25", "-26.756", "dB", "tt",
         "met on the schematic (stretch)"),
        ("large_26g.pout_dbm", "Output power at -3 dBm drive, 26 GHz, high range", "at least 7",
         "6.4", "dBm", "tt", "missed on the schematic (stretch)"))


def write_config(project):
    """Write a configuration with two corners in an included file and the rows of ROWS."""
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
    benches += [f'[[bench]]\nname = "{name}"\npost = "python -m thimble.post large '
                f'--raw $SIGNOFF_DIR/soa.raw --freq {f}e9 {LARGE.replace("-3", "3")} && true"\n'
                for name, f in (("soa_overdrive_22g", 22), ("soa_overdrive", 26),
                                ("soa_overdrive_30g", 30))]
    specs = [f'[[spec]]\nfigure = "{row[0]}"\nabout = "{row[1]}"\n' for row in ROWS]
    config = project / "signoff" / "thimble.toml"
    config.write_text('include = "signoff/corners.toml"\n\n' + "\n".join(benches + specs))
    return config


def place(run, bench, folder, name, source):
    (run / "spec" / bench / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(source, run / "spec" / bench / folder / name)


def write_post(run, bench, folder, figures):
    (run / "spec" / bench / folder).mkdir(parents=True, exist_ok=True)
    (run / "spec" / bench / folder / "post.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()))


def spec_table():
    """Return signoff's Markdown table of ROWS."""
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for _, about, limit, worst, unit, where, status in ROWS:
        entries = (about.replace("|", "\\|"), limit, worst, unit, where, worst, worst, status)
        lines.append(f"| {' | '.join(entries)} |")
    return "\n".join(lines) + "\n"


def model_case(step):
    """Return the model case with a 0.25 GHz sweep and every figure, shifted by step."""
    model = json.loads((CASES / "datasheet_model.json").read_text())
    freq = 20e9 + 0.25e9 * np.arange(57)
    model["sweep"] = {"freq_hz": freq.tolist(), "gain_db": (20 + (freq - 26e9) / 2e9).tolist(),
                      "pout_m3_dbm": [11.0] * 57, "op1db_dbm": [9.3] * 57}
    model["figures"].update(gain_min_db=18 + step, psat_dbm=12.0, am_pm_op1db_deg=-7.0,
                            pout_22g_dbm=11.25 + step, pout_26g_dbm=13.0, pout_30g_dbm=15.0)
    return json.dumps(model)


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
        step = list(CORNERS).index(corner)
        (run / "spec" / "model" / corner).mkdir(parents=True)
        (run / "spec" / "model" / corner / "model.json").write_text(model_case(step))
        # print the tables' figures, unequal at the two corners
        soa = {"vcb_max_v": "1.55 at xdut.xcore.xq8", "vce_max_v": "2.2 at xdut.xcore.xq9",
               "veb_max_v": "-0.57 at xdut.xcore.xq6",
               "ic_unit_max_ma": f"{0.95 + step} at xdut.xbias.xq1"}
        for f in (22, 30):
            write_post(run, f"large_{f}g", corner, {"pout_dbm": f / 2, "gain_db": 1, **soa})
            write_post(run, f"soa_overdrive_{f}g", corner, soa)
        write_post(run, "large_26g", corner, dict(
            pout_dbm=13, gain_db=16, pae_pct=24.2, supply_mw=59.7, **soa,
            out_h2_dbc=-37.7, out_h3_dbc=-18.1, col_h2_cm_v=0.103))
        write_post(run, "soa_overdrive", corner, soa)
        write_post(run, "idle", corner, dict(i_high_ma=28.46 + 0.58 * step, i_low_ma=10.4,
                                             current_ratio_pct=36.6))
        write_post(run, "compress_low", corner, dict(op1db_dbm=8.9, gain_ss_db=16.0))
        write_post(run, "output_balance", corner, dict(balance_db=0.77, balance_deg=1.56))
    (run / "spec" / "table.md").write_text(spec_table())
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    return config, run


def draw(config, run, out, *options):
    return datasheet.main(["--run", str(run), "--out", str(out), "--config", str(config),
                           *options])


def cells(text, label, count):
    """Return the count cells that follow a row's first cell in an RST list-table."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 1 + count]]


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


def test_tables_are_written(project, tmp_path, capsys):
    config, run = project
    tables = tmp_path / "tables.rst"
    assert draw(config, run, tmp_path / "plots", "--tables", str(tables)) == 0
    assert f"{tables} (10 tables)" in capsys.readouterr().out
    text = tables.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by make datasheet") and f"folder {run} of " in first
    assert "verdict OPEN" in first

    # check the spec rows
    assert cells(text, "Small-signal gain, 22 to 30 GHz, high range", 5) == [
        "at least 10 dB", "15.9 dB", "fast_hot, -20 C", "extracted core", "met"]
    assert cells(text, r"Rollett \|delta\|, 1 to 60 GHz, high range", 3) == [
        "at most 1", "0.649", "tt sample 3, 27 C"]
    assert cells(text, "Output peak with no drive", 3) == ["at most 5 mV", "3.82e-07 mV",
                                                           "fast_hot, 85 C"]
    assert cells(text, "Model OP1dB against the transistors", 5)[1:] == [
        "not measured", "none", "model", "not measured"]
    assert cells(text, "EVM from the model", 5)[3:] == ["model", "met (stretch)"]
    assert cells(text, "Output power at -3 dBm drive, 26 GHz, high range", 5)[4] == \
        "missed (stretch)"

    # check the corners in the configuration's order, then the sweep
    assert cells(text, "Supply current at idle, high range", 3) == ["mA", "28.5", "29.0"]
    assert cells(text, "Cycle-average collector current per 0.07 x 0.9 um emitter at +3 dBm "
                 "drive, 30 GHz", 3) == ["mA", "0.950 (bias q1)", "1.95 (bias q1)"]
    assert cells(text, "Peak Vcb at -3 dBm drive, 22 GHz", 2)[1] == "1.55 (q8)"
    assert cells(text, "Peak Vce at +3 dBm drive, 26 GHz", 2)[1] == "2.20 (q9)"
    assert cells(text, "Output third harmonic", 2)[1] == "-18.10"
    assert cells(text, "Model minus transistors at 22 GHz", 3) == ["dB", "0.25", "1.25"]
    assert cells(text, "Small-signal gain, 22 to 30 GHz, least", 3) == ["dB", "18.00", "19.00"]
    assert cells(text, "27", 3) == ["20.50", "11.00", "9.30"]


def test_balance_rows_see_no_extracted_core():
    assert datasheet.figure_source("output_balance.balance_db") == "output network schematic"
    assert datasheet.figure_source("model.evm_db") == "model"
    assert datasheet.figure_source("large_26g.pout_dbm") == "extracted core"


@pytest.mark.parametrize("bench, corner, figure", [("output_balance", "fast_hot", "balance_deg"),
                                                   ("large_26g", "tt", "veb_max_v")])
def test_missing_table_figure_is_an_error(project, tmp_path, capsys, bench, corner, figure):
    config, run = project
    broken = tmp_path / "run"
    shutil.copytree(run, broken)
    log = broken / "spec" / bench / corner / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(figure)))
    tables = tmp_path / "tables.rst"
    assert draw(config, broken, tmp_path / "plots", "--tables", str(tables)) == 1
    assert f"{tables} not written: {log} prints no {figure}" in capsys.readouterr().err
    assert not tables.exists()


def test_missing_model_figure_and_table_are_errors(project, tmp_path, capsys):
    config, run = project
    broken = tmp_path / "run"
    shutil.copytree(run, broken)
    model = json.loads((broken / "spec" / "model" / "tt" / "model.json").read_text())
    del model["figures"]["psat_dbm"]
    (broken / "spec" / "model" / "tt" / "model.json").write_text(json.dumps(model))
    tables = tmp_path / "tables.rst"
    assert draw(config, broken, tmp_path / "plots", "--tables", str(tables)) == 1
    assert "holds no figure psat_dbm" in capsys.readouterr().err
    (broken / "spec" / "table.md").unlink()
    assert draw(config, broken, tmp_path / "plots", "--tables", str(tables)) == 1
    assert "no table.md in" in capsys.readouterr().err
    assert not tables.exists()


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
