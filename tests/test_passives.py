"""Passive model checks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = ROOT / "models"

SPIRAL_VALUES = (20e-12, 0.3e-9, 1e-9)
SPIRAL_CT_VALUES = (0.6e-9, 1e-9)
SPIRAL_FREQUENCY = 26e9
RDC_PER_NH = 1.5

BAND = (22e9, 30e9)
LINE_FREQUENCY = 27e9
LINE_Z0 = 100.0
LINE_DELAY = 1 / (8 * LINE_FREQUENCY)
LINE_ZEVEN = 300.0

# Ground names that no subcircuit line may use, plus anything ending in "!".
GROUND_NAMES = {"0", "gnd", "vss", "vssa", "agnd"}


class Reporter:
    def __init__(self, capture):
        self.capture = capture
        self.test = None

    def __call__(self, message):
        # start each test's figures on a new line below its name
        test = os.environ.get("PYTEST_CURRENT_TEST", "").rsplit(" ", 1)[0]
        lead = "\n" if test != self.test else ""
        self.test = test
        with self.capture.global_and_fixture_disabled():
            print(f"{lead}    {message}", flush=True)


@pytest.fixture(scope="session")
def report(pytestconfig):
    return Reporter(pytestconfig.pluginmanager.getplugin("capturemanager"))


def load_wrdata(path):
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        pytest.fail(f"{path.name}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_deck(name, workdir, report):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    report(f"running {name}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", str(CASES / name)],
        cwd=workdir,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )
    log = result.stdout + result.stderr
    problems = [
        line
        for line in log.splitlines()
        if re.search(r"error|undefined|cannot compute|warning", line, re.IGNORECASE)
    ]
    if result.returncode != 0 or problems:
        pytest.fail(f"{name} failed (rc {result.returncode}):\n" + "\n".join(problems or [log]))


def complex_column(data, prefix):
    return data[f"{prefix}_re"] + 1j * data[f"{prefix}_im"]


def at_frequency(data, frequency):
    index = int(np.argmin(np.abs(data["frequency"] - frequency)))
    if abs(data["frequency"][index] - frequency) > 1e6:
        pytest.fail(f"no point at {frequency / 1e9:g} GHz in the sweep")
    return index


def band_mask(data):
    frequency = data["frequency"]
    mask = (frequency >= BAND[0] - 1e6) & (frequency <= BAND[1] + 1e6)
    if mask.sum() < 9:
        pytest.fail("fewer than 9 sweep points in the band")
    return mask


def line_constants(short, open_end, omega):
    """Image impedance, delay and Q of a symmetric line from its short and open input impedance."""
    z0 = np.sqrt(short * open_end)
    gamma = np.arctanh(np.sqrt(short / open_end))
    return z0, gamma.imag / omega, gamma.imag / (2 * gamma.real)


def run_passive(name, tmp_path_factory, report):
    workdir = tmp_path_factory.mktemp(name)
    run_deck(f"passive_{name}.cir", workdir, report)
    return {
        "dc": load_wrdata(workdir / f"passive_{name}_dc.dat"),
        "ac": load_wrdata(workdir / f"passive_{name}_ac.dat"),
    }


@pytest.fixture(scope="module")
def spiral(tmp_path_factory, report):
    return run_passive("spiral", tmp_path_factory, report)


@pytest.fixture(scope="module")
def guanella(tmp_path_factory, report):
    return run_passive("guanella", tmp_path_factory, report)


# spiral


def inductance_and_q(data, column):
    impedance = complex_column(data, column)[at_frequency(data, SPIRAL_FREQUENCY)]
    return impedance.imag / (2 * np.pi * SPIRAL_FREQUENCY), impedance.imag / impedance.real


@pytest.mark.parametrize("index, inductance", list(enumerate(SPIRAL_VALUES, start=1)))
def test_spiral_inductance_and_q(spiral, report, index, inductance):
    data = spiral["ac"]
    measured, quality = inductance_and_q(data, f"s{index}")
    report(f"spiral l={inductance * 1e9:.3g} nH at 26 GHz: L {measured * 1e9:.4f} nH, Q {quality:.2f}")
    for frequency in BAND:
        edge = complex_column(data, f"s{index}")[at_frequency(data, frequency)]
        report(f"spiral l={inductance * 1e9:.3g} nH at {frequency / 1e9:g} GHz: Q {edge.imag / edge.real:.2f}")
    assert abs(measured / inductance - 1) <= 0.05
    assert abs(quality - 12) <= 1


@pytest.mark.parametrize("index, inductance", list(enumerate(SPIRAL_VALUES, start=1)))
def test_spiral_dc_resistance(spiral, report, index, inductance):
    resistance = spiral["dc"][f"r_s{index}"][0]
    per_nh = resistance / (inductance * 1e9)
    report(f"spiral l={inductance * 1e9:.3g} nH: Rdc {resistance:.3f} ohm ({per_nh:.3f} ohm/nH)")
    assert abs(per_nh / RDC_PER_NH - 1) <= 0.10


def test_spiral_one_port(spiral, report):
    measured, quality = inductance_and_q(spiral["ac"], "o2")
    report(f"spiral 1 nH, n and sub grounded, at 26 GHz: L {measured * 1e9:.3f} nH, Q {quality:.2f}")

    # The capacitance at p raises the one-port value but must not swamp it.
    assert 1.0 <= measured / 1e-9 <= 1.25


@pytest.mark.parametrize("index, inductance", list(enumerate(SPIRAL_CT_VALUES, start=1)))
def test_spiral_ct_inductance(spiral, report, index, inductance):
    measured, quality = inductance_and_q(spiral["ac"], f"c{index}")
    report(f"spiral_ct l={inductance * 1e9:g} nH p to n at 26 GHz: L {measured * 1e9:.4f} nH, Q {quality:.2f}")
    assert abs(measured / inductance - 1) <= 0.05
    assert abs(quality - 12) <= 1


def test_spiral_ct_dc_path(spiral, report):
    expected = RDC_PER_NH * 1.0 / 2
    to_p = spiral["dc"]["r_ct_p"][0]
    to_n = spiral["dc"]["r_ct_n"][0]
    report(f"spiral_ct 1 nH DC: ct to p {to_p:.3f} ohm, ct to n {to_n:.3f} ohm")
    assert abs(to_p / expected - 1) <= 0.10
    assert abs(to_n / expected - 1) <= 0.10


# guanella


def test_guanella_differential_impedance(guanella, report):
    data = guanella["ac"]
    mask = band_mask(data)
    impedance = complex_column(data, "zd")[mask]
    magnitude = np.abs(impedance)
    phase = np.degrees(np.angle(impedance))
    for frequency in (22e9, 26e9, 30e9):
        point = at_frequency(data, frequency)
        value = complex_column(data, "zd")[point]
        report(
            f"guanella Zdiff at {frequency / 1e9:g} GHz: {abs(value):.1f} ohm, "
            f"{np.degrees(np.angle(value)):+.1f} deg"
        )
    report(f"guanella |Zdiff| {magnitude.min():.1f} to {magnitude.max():.1f} ohm, phase {phase.min():+.1f} to {phase.max():+.1f} deg")
    assert np.all(np.abs(magnitude / 200 - 1) <= 0.30)
    assert np.all(np.abs(phase) <= 30)


def test_guanella_insertion_loss(guanella, report):
    data = guanella["ac"]
    mask = band_mask(data)

    # Vs = 1 across 200 ohm makes the available power 1/1600 W
    load_voltage = complex_column(data, "vt")
    loss = -10 * np.log10(16 * np.abs(load_voltage) ** 2)

    for frequency in (22e9, 26e9, 30e9):
        report(f"guanella insertion loss at {frequency / 1e9:g} GHz: {loss[at_frequency(data, frequency)]:.3f} dB")
    report(f"guanella worst insertion loss in band: {loss[mask].max():.3f} dB")
    assert np.all(loss[mask] <= 1.0)


def test_guanella_port_figures(guanella, report):
    data = guanella["ac"]
    for frequency in (22e9, 26e9, 30e9):
        point = at_frequency(data, frequency)
        unbalanced = complex_column(data, "zu")[point]
        common = complex_column(data, "zc")[point]
        differential = complex_column(data, "zd")[point]
        mode_ratio = abs(complex_column(data, "cm")[point] / differential)
        ratio = complex_column(data, "bp")[point] / -complex_column(data, "bn")[point]
        report(
            f"guanella at {frequency / 1e9:g} GHz: Zunbal {unbalanced.real:.1f}{unbalanced.imag:+.1f}j ohm, "
            f"Zcommon {common.real:.1f}{common.imag:+.1f}j ohm, Vcm/Vdiff {mode_ratio:.3f}, "
            f"balance {20 * np.log10(abs(ratio)):+.2f} dB {np.degrees(np.angle(ratio)):+.1f} deg"
        )
        assert abs(abs(unbalanced) / 50 - 1) <= 0.30


def test_guanella_line_constants(guanella, report):
    data = guanella["ac"]
    point = at_frequency(data, LINE_FREQUENCY)
    omega = 2 * np.pi * LINE_FREQUENCY

    short = complex_column(data, "ls")[point]
    open_end = complex_column(data, "lo")[point]
    z0, delay, quality = line_constants(short, open_end, omega)
    report(f"guanella line odd mode at 27 GHz: Z0 {abs(z0):.1f} ohm, delay {delay * 1e12:.3f} ps, Q {quality:.2f}")

    # Both conductors in parallel see half the even-mode impedance.
    short = complex_column(data, "es")[point]
    open_end = complex_column(data, "eo")[point]
    common, even_delay, even_quality = line_constants(short, open_end, omega)
    report(
        f"guanella line even mode at 27 GHz: Zeven {2 * abs(common):.1f} ohm per conductor, "
        f"delay {even_delay * 1e12:.2f} ps, Q {even_quality:.1f}"
    )

    assert abs(abs(z0) / LINE_Z0 - 1) <= 0.05
    assert abs(delay / LINE_DELAY - 1) <= 0.05
    assert abs(quality - 15) <= 1
    assert abs(2 * abs(common) / LINE_ZEVEN - 1) <= 0.05


def test_guanella_dc_joined(guanella, report):
    data = guanella["dc"]
    terminals = ("bp", "bn", "ct", "u")

    # Column j holds the voltages for 1 A into terminal j, unbal_ret grounded.
    matrix = np.array([[data[f"d{column + 1}_{row}"][0] for column in range(4)] for row in terminals])
    names = ("bal_p", "bal_n", "ct", "unbal", "unbal_ret")
    resistance = {}
    for first in range(5):
        for second in range(first + 1, 5):
            if second == 4:
                value = matrix[first, first]
            else:
                value = matrix[first, first] + matrix[second, second] - 2 * matrix[first, second]
            resistance[(names[first], names[second])] = value

    worst = max(resistance, key=resistance.get)
    report(f"guanella DC: {names[0]} to unbal {resistance[('bal_p', 'unbal')]:.3f} ohm, worst pair {worst[0]} to {worst[1]} {resistance[worst]:.3f} ohm")
    assert all(value < 10 for value in resistance.values())


# ground names


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def subcircuit_nodes(path):
    """Yield (line, nodes) for every line inside a subcircuit."""
    inside = False
    for line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".global":
            pytest.fail(f"{path.name}: .global is not allowed: {line}")
        if keyword == ".subckt":
            inside = True
            nodes = [token for token in tokens[2:] if "=" not in token]
            yield line, nodes
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue

        plain = [token for token in tokens[1:] if "=" not in token and not token.startswith("{")]
        kind = keyword[0]
        if kind in "rcl":
            yield line, tokens[1:3]
        elif kind == "k":
            yield line, []
        elif kind == "x":
            yield line, plain[:-1]
        else:
            pytest.fail(f"{path.name}: unexpected element in a subcircuit: {line}")


@pytest.mark.parametrize("model", ["spiral.spice", "guanella.spice"])
def test_no_ground_in_subcircuits(report, model):
    path = MODELS / model
    count = 0
    for line, nodes in subcircuit_nodes(path):
        count += 1
        for node in nodes:
            name = node.lower()
            assert name not in GROUND_NAMES and not name.endswith("!"), f"{model}: {line}"
    report(f"{model}: {count} subcircuit lines, none names a ground")
    assert count > 0
