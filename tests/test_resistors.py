"""Resistor current tests."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, assert_failed, post
from thimble import MeasurementError
from thimble.resistors import (Resistor, body_current, head_contacts, netlist_resistors,
                               parse_rows, rating, resistor_figures)

F = 26e9
W = 2 * np.pi * F
DRIVE = 1e-9
END = 12e-9


# ratings

@pytest.mark.parametrize("width_um, contacts", [
    (0.5, 1), (1, 3), (2, 6), (4, 11), (10.8, 31), (11, 32), (12.5, 36)])
def test_contacts_across_a_head(width_um, contacts):
    assert head_contacts(width_um * 1e-6) == contacts


def test_rsil_is_rated_by_its_contacts():
    assert rating("rsil", 2e-6)[0] == pytest.approx(1.8e-3)
    assert rating("rsil", 12.5e-6)[0] == pytest.approx(10.8e-3)
    assert rating("rsil", 12.5e-6, copies=2)[0] == pytest.approx(21.6e-3)


def test_two_rows_share_the_end_unevenly():
    amps, basis = rating("rsil", 4e-6, rows=2)
    assert amps == pytest.approx(0.3e-3 * 11 / 0.65)
    assert basis == "2 x 11 contacts"


def test_rppd_takes_the_smaller_of_width_and_contacts():
    assert rating("rppd", 2e-6) == (pytest.approx(1.8e-3), "6 contacts")
    assert rating("rppd", 0.2e-6) == (pytest.approx(0.24e-3), "width")


@pytest.mark.parametrize("model, width, rows, words", [
    ("rhigh", 1e-6, 1, "no current rating for resistor type rhigh"),
    ("rsil", 0.0, 1, "not positive"),
    ("rsil", 4e-6, 3, "3 contact rows"),
    ("rppd", 4e-6, 2, "rsil only")])
def test_unrated_cases_fail(model, width, rows, words):
    with pytest.raises(MeasurementError, match=words):
        rating(model, width, rows=rows)


@pytest.mark.parametrize("text", ["xdut.xcore", "xdut.xcore=two", "=2", "xdut.xcore=0"])
def test_bad_rows_fail(text):
    with pytest.raises(MeasurementError, match="PATH=ROWS"):
        parse_rows(text)


# windows

def resistors():
    """Resistor a (1.8 mA) is worst under drive, b (0.3 mA) at idle and of all."""
    return (Resistor("xdut.xa", "rsil", 2e-6, 1, 1.8e-3, "6 contacts"),
            Resistor("xdut.xb", "rppd", 0.5e-6, 1, 0.3e-3, "1 contacts"))


def currents(t, a_drive=1.53e-3, drift=0.0):
    driven = t > DRIVE
    a = np.where(driven, a_drive + drift * (t - DRIVE) + 0.6e-3 * np.sin(W * t), 0.9e-3)
    b = np.where(driven, -0.03e-3, 0.27e-3)
    return {"time": t, body_current("xdut.xa"): a, body_current("xdut.xb"): b}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_each_window_in_both_orders(order):
    t = np.linspace(0, END, 24001)
    chosen = [resistors()[k] for k in order]
    got = resistor_figures(currents(t), chosen, F, DRIVE, END)
    assert got["resistor_ratio_pct"] == pytest.approx(90, rel=1e-3)
    assert got["resistor_idle_pct"] == pytest.approx(90, rel=1e-3)
    assert got["resistor_drive_pct"] == pytest.approx(85, rel=1e-3)
    assert got["resistor_rating_ma"] == pytest.approx(0.3)
    assert got.where == {"resistor_ratio_pct": "xdut.xb", "resistor_idle_pct": "xdut.xb",
                         "resistor_drive_pct": "xdut.xa"}
    assert got["ratio_a_pct"] == pytest.approx(85, rel=1e-3)
    assert got["ratio_b_pct"] == pytest.approx(90, rel=1e-3)


def test_drifting_current_fails():
    t = np.linspace(0, END, 24001)
    with pytest.raises(MeasurementError, match="xdut.xa not settled"):
        resistor_figures(currents(t, drift=0.1e-3 / 1e-9), resistors(), F, DRIVE, END)


def test_windows_outside_the_run_fail():
    t = np.linspace(0, END, 24001)
    with pytest.raises(MeasurementError, match="idle"):
        resistor_figures(currents(t), resistors(), F, 0.5e-9, END)
    with pytest.raises(MeasurementError, match="start before the drive"):
        resistor_figures(currents(t), resistors(), F, 7.5e-9, END)
    with pytest.raises(MeasurementError, match="covers"):
        resistor_figures(currents(t), resistors(), F, DRIVE, 13e-9)


# netlists

def test_netlist_resistors_have_their_ratings():
    found = {r.path: r for r in netlist_resistors(CASES / "netlist" / "run.sp")}
    assert set(found) == {"xdut.xleft.xr1", "xdut.xright.xr1", "xdut.xr2"}
    assert found["xdut.xleft.xr1"].rating == pytest.approx(10.8e-3)
    assert found["xdut.xr2"].rating == pytest.approx(0.3e-3)


def test_rows_apply_to_the_named_instance_only():
    rows = [("xdut.xleft", 2)]
    found = {r.path: r for r in netlist_resistors(CASES / "netlist" / "run.sp", rows=rows)}
    assert found["xdut.xleft.xr1"].rating == pytest.approx(0.3e-3 * 36 / 0.65)
    assert found["xdut.xright.xr1"].rating == pytest.approx(10.8e-3)
    with pytest.raises(MeasurementError, match="holds no rsil"):
        netlist_resistors(CASES / "netlist" / "run.sp", rows=[("xdut.xle", 2)])


@pytest.mark.parametrize("line, words", [
    ("XR1 a b 0 rhigh w=1u l=4u", "xdut.xr1: no current rating for resistor type rhigh"),
    ("XR1 a b 0 rsil l=4u", "no parameter w"),
    ("XR1 a b 0 rsil w={wide} l=4u", "is not a number"),
    ("XR1 a b 0 rsil w=1u l=4u m=1.5", "whole number")])
def test_bad_netlists_fail(tmp_path, line, words):
    (tmp_path / "run.sp").write_text(f"bad case\n.subckt one a b\n{line}\n.ends one\n"
                                     "xdut n1 n2 one\n")
    with pytest.raises(MeasurementError, match=words):
        netlist_resistors(tmp_path / "run.sp")


# kit devices in ngspice

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    """Run tests/cases/meas_resistors.cir on the kit's resistors and return its folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's resistors cannot be simulated")

    # run beside the kit's start-up file, which loads the resistor models
    work = tmp_path_factory.mktemp("meas_resistors")
    shutil.copy(CASES / "meas_resistors.cir", work)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(os.path.join(kit, ".spiceinit"), work)
    proc = subprocess.run(["ngspice", "-b", "meas_resistors.cir"], cwd=work,
                          env={**os.environ, "PDK": "ihp-sg13g2"},
                          capture_output=True, text=True, timeout=120)
    if proc.returncode != 0:
        pytest.fail(f"ngspice failed on meas_resistors.cir:\n{proc.stdout}\n{proc.stderr}")
    return work


def resistors_post(work, netlist=None, raw=None):
    return post("resistors", "--raw", raw or work / "meas_resistors.raw",
                "--netlist", netlist or work / "meas_resistors.cir",
                "--freq", F, "--drive-start", DRIVE, "--end", END)


def test_kit_body_currents_against_their_ratings(kit_run):
    got = resistors_post(kit_run)
    assert got.status == 0, got.err
    figures = got.figures
    assert figures == {"resistor_ratio_pct": pytest.approx(90, abs=0.05),
                       "resistor_idle_pct": pytest.approx(90, abs=0.05),
                       "resistor_drive_pct": pytest.approx(85, abs=0.05),
                       "resistor_rating_ma": pytest.approx(0.3),
                       "ratio_inter_r3_pct": pytest.approx(85, abs=0.05),
                       "ratio_bias_r2_pct": pytest.approx(90, abs=0.05)}
    assert got.where["resistor_ratio_pct"] == "xdut.xbias.xr2"
    assert got.where["resistor_drive_pct"] == "xdut.xinter.xr3"


def test_resistor_without_a_vector_fails(kit_run, tmp_path):
    deck = (kit_run / "meas_resistors.cir").read_text()
    extra = deck.replace("xbias p gnd pulldown", "xbias p gnd pulldown\nxspare p gnd pulldown")
    (tmp_path / "run.sp").write_text(extra)
    got = resistors_post(kit_run, netlist=tmp_path / "run.sp")
    assert_failed(got, "no vector i(@n.xdut.xspare.xr2.nr1[ibody])")


def test_cut_raw_fails(kit_run, tmp_path):
    good = (kit_run / "meas_resistors.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    assert_failed(resistors_post(kit_run, raw=tmp_path / "cut.raw"), "cut.raw")
