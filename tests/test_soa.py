"""HBT safe-operating-area and harmonic tests."""

import contextlib
import io

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.soa import (THIMBLE_CASCODES, THIMBLE_HBTS, Hbt, harmonic_figures,
                         hold_figures, kit_current, parse_hbt, soa_figures,
                         units_from_netlist)

F = 26e9
W = 2 * np.pi * F


def uneven_time(t_end, step, seed=2):
    """A time axis with ngspice-like uneven steps between 0.5 and 1.5 x step."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(1.5 * t_end / step)))))
    return np.append(t[t < t_end], t_end)


def waves(t, **nodes):
    """Return raw-like data with v(NODE) for each node and the currents given as i_INSTANCE."""
    data = {"time": t}
    for name, value in nodes.items():
        wave = value(t) if callable(value) else np.asarray(value, dtype=float) + 0 * t
        if name.startswith("i_"):
            data[kit_current(name[2:])] = wave
        else:
            data[f"v({name})"] = wave
    return data


# one device

def test_known_sinusoids_give_peaks_and_average():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, c=lambda t: 2.0 + 1.2 * np.sin(W * t), b=lambda t: 0.9 - 0.3 * np.sin(W * t),
                 e=0.2, i_xq=lambda t: 6e-3 + 4e-3 * np.sin(W * t))
    got = soa_figures(data, [Hbt("xq", "c", "b", "e", 4)], F, 3e-9, each=True)
    assert got["vcb_max_v"] == pytest.approx(2.6, abs=3e-3)
    assert got["vce_max_v"] == pytest.approx(3.0, abs=3e-3)
    assert got["veb_max_v"] == pytest.approx(-0.4, abs=3e-3)  # Vbe would peak at 1.0
    assert got["ic_unit_max_ma"] == pytest.approx(1.5, rel=1e-3)
    assert got.where == dict.fromkeys(got.where, "xq") and len(got.where) == 4
    assert got["vcb_q_v"] == got["vcb_max_v"]


def test_dc_levels_and_a_reversed_emitter_base_junction():
    # The emitter sits 0.7 V above the base, so Veb is +0.7 V (Vbe -0.7 V).
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, c=1.5, b=0.3, e=1.0, i_xq=2e-3)
    got = soa_figures(data, [Hbt("xq", "c", "b", "e", 8)], F, 3e-9)
    assert got["vcb_max_v"] == pytest.approx(1.2, abs=1e-9)
    assert got["vce_max_v"] == pytest.approx(0.5, abs=1e-9)
    assert got["veb_max_v"] == pytest.approx(0.7, abs=1e-9)
    assert got["ic_unit_max_ma"] == pytest.approx(0.25, rel=1e-9)


def test_ground_nodes_read_as_zero():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, c=1.5, b=0.8, i_xq=1e-3)
    got = soa_figures(data, [Hbt("xq", "c", "b", "0", 1)], F, 3e-9)
    assert got["vce_max_v"] == pytest.approx(1.5)
    assert got["veb_max_v"] == pytest.approx(-0.8)


def test_current_out_of_the_collector_fails():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, c=1.5, b=0.8, i_xq=-1e-3)
    with pytest.raises(MeasurementError, match="out of its collector"):
        soa_figures(data, [Hbt("xq", "c", "b", "0", 1)], F, 3e-9)


# worst of several

def two_devices():
    """Device a has the higher Vcb, Vce and current per unit, b the higher Veb and total current."""
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, ca=lambda t: 2.0 + np.sin(W * t), ba=1.0, ea=0.5, i_xa=4e-3,
                 cb=lambda t: 2.6 + 0.1 * np.sin(W * t), bb=1.0, eb=1.2, i_xb=6e-3)
    return data, Hbt("xa", "ca", "ba", "ea", 2), Hbt("xb", "cb", "bb", "eb", 4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_both_orders(order):
    data, a, b = two_devices()
    hbts = [(a, b)[k] for k in order]
    got = soa_figures(data, hbts, F, 3e-9)
    assert got["vcb_max_v"] == pytest.approx(2.0, abs=3e-3)
    assert got["vce_max_v"] == pytest.approx(2.5, abs=3e-3)
    assert got["veb_max_v"] == pytest.approx(0.2, abs=1e-9)
    assert got["ic_unit_max_ma"] == pytest.approx(2.0, rel=1e-6)
    assert got.where == {"vcb_max_v": "xa", "vce_max_v": "xa", "veb_max_v": "xb",
                         "ic_unit_max_ma": "xa"}


def test_current_is_divided_by_the_emitter_count():
    data, a, b = two_devices()
    got = soa_figures(data, [a, b], F, 3e-9, each=True)
    assert got["ic_unit_a_ma"] == pytest.approx(2.0, rel=1e-6)
    assert got["ic_unit_b_ma"] == pytest.approx(1.5, rel=1e-6)
    wider = Hbt("xb", "cb", "bb", "eb", 1)
    assert soa_figures(data, [a, wider], F, 3e-9)["ic_unit_max_ma"] == pytest.approx(6.0)


def test_repeated_instance_fails():
    data, a, _ = two_devices()
    with pytest.raises(MeasurementError, match="repeat"):
        soa_figures(data, [a, a], F, 3e-9)


def test_tie_names_the_first_device():
    data, a, _ = two_devices()
    data[kit_current("xc")] = data[kit_current("xa")] * (1 + 1e-12)
    twin = Hbt("xc", "ca", "ba", "ea", 2)
    assert soa_figures(data, [a, twin], F, 3e-9).where["ic_unit_max_ma"] == "xa"
    assert soa_figures(data, [twin, a], F, 3e-9).where["ic_unit_max_ma"] == "xc"


# windows

def test_window_past_the_data_fails():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, c=1.5, b=0.8, i_xq=1e-3)
    with pytest.raises(MeasurementError, match="covers"):
        soa_figures(data, [Hbt("xq", "c", "b", "0", 1)], F, 3.5e-9)


def test_coarse_time_step_fails_for_a_peak():
    t = uneven_time(3e-9, 4e-12)
    data = waves(t, c=lambda t: 1.5 + np.sin(W * t), b=0.8, i_xq=1e-3)
    with pytest.raises(MeasurementError, match="too coarse"):
        soa_figures(data, [Hbt("xq", "c", "b", "0", 1)], F, 3e-9)


# harmonics

def test_collector_and_output_second_harmonics():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, cp=lambda t: 1.5 + np.sin(W * t) + 0.4 * np.cos(2 * W * t + 0.3),
                 cn=lambda t: 1.5 - np.sin(W * t) + 0.6 * np.cos(2 * W * t + 0.3),
                 out=lambda t: np.sin(W * t) + 0.1 * np.sin(2 * W * t) + 0.2 * np.cos(3 * W * t),
                 ret=lambda t: 0.2 * np.sin(W * t))
    got = harmonic_figures(data, F, 3e-9, ("cp", "cn"), ("out", "ret"))
    assert got["col_h1_p_v"] == pytest.approx(1.0, rel=1e-3)
    assert got["col_h1_n_v"] == pytest.approx(1.0, rel=1e-3)
    assert got["col_h2_p_v"] == pytest.approx(0.4, rel=1e-3)
    assert got["col_h2_n_v"] == pytest.approx(0.6, rel=1e-3)
    assert got["col_h2_cm_v"] == pytest.approx(0.5, rel=1e-3)
    assert got["out_h2_dbc"] == pytest.approx(20 * np.log10(0.1 / 0.8), abs=0.01)
    assert got["out_h3_dbc"] == pytest.approx(20 * np.log10(0.2 / 0.8), abs=0.01)


def test_differential_second_harmonic_is_not_common_mode():
    t = uneven_time(3e-9, 1e-12)
    data = waves(t, cp=lambda t: 1.5 + 0.3 * np.sin(2 * W * t),
                 cn=lambda t: 1.5 - 0.3 * np.sin(2 * W * t))
    got = harmonic_figures(data, F, 3e-9, ("cp", "cn"))
    assert got["col_h2_cm_v"] == pytest.approx(0.0, abs=1e-4)
    assert got["col_h2_p_v"] == pytest.approx(0.3, rel=1e-3)


# hold

def test_hold_shift_under_ripple():
    t = uneven_time(11e-9, 1e-12)
    step = np.interp(t, [0, 2e-9, 3e-9, 11e-9], [1.2, 1.2, 1.212, 1.212])
    data = waves(t, vcas=step + 0.05 * np.sin(W * t))
    got = hold_figures(data, "vcas", F, 1e-9, 11e-9)
    assert got["vcas_idle_v"] == pytest.approx(1.2, abs=1e-5)
    assert got["vcas_drive_v"] == pytest.approx(1.212, abs=1e-5)
    assert got["vcas_shift_mv"] == pytest.approx(12.0, abs=0.01)


def test_hold_that_drifts_fails():
    t = uneven_time(11e-9, 1e-12)
    data = waves(t, vcas=np.interp(t, [0, 1e-9, 11e-9], [1.2, 1.2, 1.17]))
    with pytest.raises(MeasurementError, match="not settled"):
        hold_figures(data, "vcas", F, 1e-9, 11e-9)


def test_hold_needs_idle_before_the_drive():
    t = uneven_time(11e-9, 1e-12)
    with pytest.raises(MeasurementError, match="idle"):
        hold_figures(waves(t, vcas=1.2), "vcas", F, 0.5e-9, 11e-9)


# device table

def test_thimble_table():
    assert [h.units for h in THIMBLE_HBTS] == [None] * 13
    assert len({h.instance for h in THIMBLE_HBTS}) == 13
    with pytest.raises(MeasurementError, match="Nx of xdut.xcore.xq1 is not known"):
        soa_figures({"time": np.zeros(3)}, THIMBLE_HBTS[:1], F, 3e-9)
    cascode = THIMBLE_HBTS[7]
    assert cascode.label == "core_q8"
    assert cascode.names() == ["v(xdut.cp)", "v(xdut.xcore.vcas_line)", "v(xdut.xcore.mp)",
                               "i(@q.xdut.xcore.xq8.qnpn13g2[ic])"]
    assert {h.base for h in THIMBLE_HBTS if h.instance in THIMBLE_CASCODES} == {"xdut.xcore.vcas_line"}

    # check that each cascode sits on its own common-emitter unit
    by_name = {h.instance: h for h in THIMBLE_HBTS}
    for unit, cascode in [(4, 8), (5, 9), (6, 10), (7, 11)]:
        below, above = by_name[f"xdut.xcore.xq{unit}"], by_name[f"xdut.xcore.xq{cascode}"]
        assert above.emitter == below.collector
    assert len({by_name[f"xdut.xcore.xq{k}"].collector for k in range(4, 8)}) == 4


# Nx from the netlist

NETLIST = "tests/cases/netlist/soa_run.sp"
LISTED = [Hbt("xdut.xq1", "c1", "b", "0"), Hbt("xdut.xbias.xq2", "c2", "b", "0")]


@pytest.mark.parametrize("order", [1, -1])
def test_units_come_from_the_netlist(order):
    got = units_from_netlist(LISTED[::order], NETLIST, under="xdut")
    assert {h.instance: h.units for h in got} == {"xdut.xq1": 8, "xdut.xbias.xq2": 4}


def test_shorted_dummy_need_not_be_listed_but_a_device_must():
    full = [Hbt(h.instance.replace("xdut", "xfull"), "c", "b", "0") for h in LISTED]
    with pytest.raises(MeasurementError, match="xfull.xq3, which the HBT list lacks"):
        units_from_netlist(full, NETLIST, under="xfull")
    with pytest.raises(MeasurementError, match="no npn13G2 xdut.xq9"):
        units_from_netlist([*LISTED, Hbt("xdut.xq9", "c", "b", "0")], NETLIST, under="xdut")


@pytest.mark.parametrize("text", ["xq1=c,b,e", "xq1=c,b,e,two", "xq1=c,b,e,0", "=c,b,e,1",
                                  "xq1=c,,e,1"])
def test_bad_hbt_descriptions_fail(text):
    with pytest.raises(MeasurementError):
        parse_hbt(text)


# command line

def run(*argv):
    """Run thimble.post and return (status, {name: (value, device)}, stderr)."""
    from thimble.post import main

    out, err, status = io.StringIO(), io.StringIO(), 0
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = main([str(a) for a in argv])
        except SystemExit as stop:
            status = stop.code
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, rest = line.partition(" = ")
        value, _, device = rest.partition(" at ")
        figures[name] = (float(value), device or None)
    return status, figures, err.getvalue()


DEVICES = ["--hbt", "xqa=ca,ba,ea,4", "--hbt", "xqb=cb,bb,0,8"]


def soa(raw, *extra):
    return run("soa", "--raw", raw, "--freq", F, "--end", 11e-9, *extra)


def failed(result, words):
    status, figures, err = result
    assert status != 0 and not figures
    assert err.count("\n") == 1 and err.startswith("thimble.post: ")
    assert words in err, err


@pytest.fixture(scope="module")
def raw(deck):
    return deck("meas_soa") / "meas_soa.raw"


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[2:] + DEVICES[:2]])
def test_command_on_the_known_deck(raw, devices):
    status, got, err = soa(raw, *devices, "--each", "--collectors", "cp,cn",
                           "--output", "out,out_ret", "--hold-node", "vcas",
                           "--drive-start", 1e-9, "--cascodes", "xqa,xqb")
    assert status == 0, err
    worst = {name: device for name, (_, device) in got.items() if device}
    assert worst == {"vcb_max_v": "xqa", "vce_max_v": "xqa", "veb_max_v": "xqb",
                     "ic_unit_max_ma": "xqa"}
    assert got["vcb_max_v"][0] == pytest.approx(2.6, abs=2e-3)
    assert got["vce_max_v"][0] == pytest.approx(3.0, abs=2e-3)
    assert got["veb_max_v"][0] == pytest.approx(0.9, abs=2e-3)  # Vbe would peak at 1.0
    assert got["ic_unit_max_ma"][0] == pytest.approx(1.125, rel=1e-6)
    assert got["ic_unit_qb_ma"][0] == pytest.approx(0.75, rel=1e-6)
    assert got["vcb_qb_v"][0] == pytest.approx(2.4, abs=2e-3)
    assert got["col_h2_cm_v"][0] == pytest.approx(0.5, rel=2e-3)
    assert got["col_h2_n_v"][0] == pytest.approx(0.6, rel=2e-3)
    assert got["out_h2_dbc"][0] == pytest.approx(20 * np.log10(0.1 / 0.8), abs=0.02)
    assert got["out_h3_dbc"][0] == pytest.approx(20 * np.log10(0.05 / 0.8), abs=0.02)
    assert got["vcas_shift_mv"][0] == pytest.approx(5.0, abs=0.05)
    assert got["vcas_idle_v"][0] == pytest.approx(1.2, abs=1e-4)
    assert got["cascode_base_ua"][0] == pytest.approx(3500, rel=1e-6)


def test_command_collector_current_out_of_the_device_fails(raw):
    failed(soa(raw, "--hbt", "xqr=ca,ba,ea,1"), "out of its collector")


def test_command_drifting_hold_fails(raw):
    failed(soa(raw, *DEVICES, "--hold-node", "vcas2", "--drive-start", 1e-9), "not settled")


def test_command_thimble_table_needs_a_netlist(raw):
    failed(soa(raw, "--hbts", "thimble"), "needs --netlist")


def test_command_thimble_table_on_a_foreign_netlist_fails(raw):
    failed(soa(raw, "--hbts", "thimble", "--netlist", NETLIST), "has no npn13G2 xdut.xbias.xq1")


@pytest.mark.parametrize("extra, words", [
    (["--hbt", "xqc=ca,ba,ea,4"], "no vector i(@q.xqc.qnpn13g2[ic])"),
    (["--collectors", "cp,cx"], "no vector v(cx)"),
    (["--cascodes", "xqr"], "no vector i(@q.xqr.qnpn13g2[ib])"),
])
def test_command_missing_vector_fails(raw, extra, words):
    failed(soa(raw, *DEVICES, *extra), words)


def test_command_bad_files_fail(raw, tmp_path):
    good = raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(good[: len(good) // 2])
    (tmp_path / "empty.raw").write_bytes(b"")
    failed(soa(tmp_path / "cut.raw", *DEVICES), "cut.raw")
    failed(soa(tmp_path / "empty.raw", *DEVICES), "is empty")
    failed(soa(tmp_path / "none.raw", *DEVICES), "no raw file")


def test_command_needs_devices(raw):
    failed(soa(raw), "required")
    failed(soa(raw, "--hbts", "thimble", *DEVICES), "not allowed")

