"""Netlist reader tests."""

import pytest

from thimble import MeasurementError
from thimble.netlist import kit_devices, spice_number, write_spiceinit

CASE = "tests/cases/netlist/run.sp"


@pytest.mark.parametrize("text, value", [
    ("2e-6", 2e-6), ("0.5u", 0.5e-6), ("4.6k", 4.6e3), ("1meg", 1e6), ("8", 8.0),
    ("72um", 72e-6), ("3.8", 3.8)])
def test_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_symbolic_number_is_none():
    assert spice_number("{w}") is None
    assert spice_number("abc") is None


def test_devices_are_flattened_with_paths_and_nodes():
    devices = {d.path: d for d in kit_devices(CASE)}
    assert set(devices) == {"xdut.xleft.xr1", "xdut.xleft.xq1", "xdut.xright.xr1",
                            "xdut.xright.xq1", "xdut.xr2"}
    left = devices["xdut.xleft.xq1"]
    assert left.model == "npn13g2"
    assert left.nodes == ("xdut.inner", "xdut.xleft.mid", "0", "0")
    assert devices["xdut.xleft.xr1"].nodes == ("vdd", "xdut.xleft.mid", "0")
    assert left.number("nx") == 8
    assert devices["xdut.xright.xr1"].nodes == ("out", "xdut.xright.mid", "0")
    assert devices["xdut.xr2"].number("w") == pytest.approx(0.5e-6)
    assert devices["xdut.xr2"].number("l") == pytest.approx(72e-6)


def test_bench_load_is_not_under_the_dut():
    assert all(not d.path.startswith("xload") for d in kit_devices(CASE))
    assert [d.path for d in kit_devices(CASE, under="xload")] == ["xload"]


def test_missing_parameter_and_instance_fail():
    device = kit_devices(CASE)[0]
    with pytest.raises(MeasurementError, match="no parameter"):
        device.number("nx")
    with pytest.raises(MeasurementError, match="no top-level instance"):
        kit_devices(CASE, under="xnone")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        kit_devices(tmp_path / "absent.sp")


def test_wrong_node_count_fails(tmp_path):
    (tmp_path / "run.sp").write_text(
        "bad case\n.subckt two a b\nXR1 a b 0 rsil w=1u l=1u\n.ends two\nxdut n1 two2\n"
        "xdut2 n1 n2 n3 two\n")
    with pytest.raises(MeasurementError, match="gives 3 nodes"):
        kit_devices(tmp_path / "run.sp", under="xdut2")


def test_absolute_includes_are_read_and_the_kit_is_left(tmp_path, monkeypatch):
    # the core configuration includes the schematic cells by absolute path
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "pads.lib").write_text(".subckt pad a\nxp a pad_inner\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt bias a\nxq1 a a 0 0 npn13G2 Nx=4\n.ends\n")
    run = tmp_path / "sub" / "run.sp"
    run.parent.mkdir()
    run.write_text(f".include {kit / 'pads.lib'}\n.include \"{tmp_path / 'bias.spice'}\"\n"
                   ".subckt top a\nxbias a bias\n.ends\nxdut n1 top\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    devices = kit_devices(run)
    assert [(d.path, d.number("nx")) for d in devices] == [("xdut.xbias.xq1", 4.0)]


def test_missing_absolute_include_fails(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text(f".include {tmp_path / 'gone.spice'}\nxdut n1 top\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        kit_devices(run)


def test_spiceinit_loads_every_kit_model(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2/libs.tech/ngspice/osdi"
    kit.mkdir(parents=True)
    for name in ("b.osdi", "a.osdi"):
        (kit / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi {kit / 'a.osdi'}", f"osdi {kit / 'b.osdi'}"]
