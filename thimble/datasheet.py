"""Datasheet plots."""

import argparse
import datetime as dt
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from functools import cached_property, partial
from pathlib import Path

import matplotlib
import numpy as np

from thimble import MeasurementError
from thimble.evm import SYMBOL_RATE
from thimble.figures import Load, Supply, compress_figures
from thimble.model_bench import BACKOFF_DB, DRIVE_DBM
from thimble.raw import read_raw
from thimble.sparams import (BAND, balance_curves, db, differential_two_port, rollett,
                             s_matrix)

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

PROG = "thimble.datasheet"
CONFIG = "signoff/thimble.toml"

# benches read
SP_BENCHES = (("sp_high", "high"), ("sp_low", "low"))
LARGE_BENCHES = ("large_22g", "large_26g", "large_30g")
COMPRESS_BENCH = "compress_low"
BALANCE_BENCH = "output_balance"
IDLE_BENCH = "idle"
CENTRE_BENCH = "large_26g"
SOA_BENCHES = (*LARGE_BENCHES, "soa_overdrive_22g", "soa_overdrive", "soa_overdrive_30g")
MODEL_BENCH = "model"
TYPICAL = "tt"

# supply source and node of the bench fixture, for a post line that names none
FIXTURE_SUPPLY = Supply("vsupply", "vdd_bench")

# figure look
SIZE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SPARE_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:brown")
RANGE_STYLES = {"high": "-", "low": "--"}
BAND_SHADE = "0.9"
GHZ = 1e9

MODEL_LISTS = {
    "levels": ("pin_dbm", "pout_dbm", "phase_deg", "role", "supply_mw", "pae_pct"),
    "model_curve": ("pin_dbm", "pout_dbm", "phase_deg"),
    "sweep": ("freq_hz", "gain_db", "pout_m3_dbm", "op1db_dbm"),
}
ROLES = ("reference", "measure", "fit")


class DatasheetError(Exception):
    """An input of the plots is missing or unreadable, with a one-line reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float

    @property
    def label(self):
        return f"{self.name}, {self.temp:g} C"


class Config:
    """A sign-off configuration with the files it includes."""

    def __init__(self, path):
        self.path = Path(path)
        self.tables = []
        # Configurations sit in signoff/, and their paths start at the project's root.
        self._read(self.path, self.path.resolve().parent.parent)

        self.corners = []
        for entry in self._entries("corner"):
            if "name" not in entry or not isinstance(entry.get("temp"), (int, float)):
                raise DatasheetError(f"{self.path}: a corner lacks its name or temp")
            self.corners.append(Corner(entry["name"], float(entry["temp"])))
        if not self.corners:
            raise DatasheetError(f"{self.path} and its includes name no corner")
        self.benches = {entry.get("name"): entry for entry in self._entries("bench")}
        self.figures = [str(entry.get("figure", "")) for entry in self._entries("spec")]
        self.row_figures = {}
        for entry in self._entries("spec"):
            self.row_figures.setdefault(str(entry.get("about", "")), set()).add(
                str(entry.get("figure", "")))

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DatasheetError(f"{self.path} and its includes have no corner {name}")

    def _read(self, path, root):
        if not path.is_file():
            raise DatasheetError(f"no configuration at {path}")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as err:
            raise DatasheetError(f"{path} is not TOML: {err}") from err
        self.tables.append(table)
        includes = table.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            self._read(root / name, root)

    def _entries(self, key):
        return [entry for table in self.tables for entry in table.get(key, [])]

    def uses(self, bench):
        """Return whether a row takes a figure of the bench."""
        return any(figure.startswith(f"{bench}.") for figure in self.figures)

    def post_options(self, bench, kind):
        """Return thimble.post's parsed options of the KIND step in the bench's post line."""
        from thimble.post import join_negative_values, parser

        post = self.benches.get(bench, {}).get("post")
        if not post:
            raise DatasheetError(f"{self.path} has no bench {bench} with a post line")
        for step in post.split("&&"):
            words = shlex.split(step)
            options = words[words.index("thimble.post") + 1:] if "thimble.post" in words else []
            if options[:1] != [kind]:
                continue
            try:
                return parser().parse_args(join_negative_values(options))
            except SystemExit as err:
                raise DatasheetError(f"{self.path}: the {kind} step of bench {bench} "
                                     "does not parse") from err
        raise DatasheetError(f"{self.path}: bench {bench} has no thimble.post {kind} step")


class Run:
    """The folder that `signoff run` leaves, with cached readings of its benches."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = config
        self._models = {}
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder} has no spec folder; give the folder "
                                 "that signoff run leaves (build/signoff/thimble)")

    def bench_folder(self, bench, corner):
        """Return the run folder of a bench at a corner and the corner's own temperature."""
        roots = [self.folder]
        hint = ""
        # signoff run skips a bench that no row uses, so its runs come from signoff sim
        if not self.config.uses(bench):
            roots.append(self.folder.with_name(f"{self.folder.name}.sim.{bench}"))
            names = ",".join(c.name for c in self.config.corners)
            hint = (f"; no row uses {bench}, so signoff run skips it: run signoff sim "
                    f"{self.config.path} {bench} --corner {names} --samples 0")

        tried = []
        for root in roots:
            for name in (f"{corner.name}_temp_{corner.temp:g}", corner.name):
                folder = root / "spec" / bench / name
                if folder.is_dir():
                    return folder
                tried.append(str(folder))
        raise DatasheetError(f"no run of {bench} at {corner.label} "
                             f"(looked for {', '.join(tried)}){hint}")

    def file(self, bench, corner, name):
        path = self.bench_folder(bench, corner) / name
        if not path.is_file():
            raise DatasheetError(f"no {name} in {path.parent}")
        return path

    def printed(self, bench, corner, name):
        """Return the figure that the bench's post step printed at a corner."""
        return self._printed_line(bench, corner, name)[0]

    def printed_at(self, bench, corner, name):
        """Return a printed figure and the instance it names (`1.55 at xdut.xcore.xq8`)."""
        value, words, path = self._printed_line(bench, corner, name)
        if len(words) != 3 or words[1] != "at":
            raise DatasheetError(f"{path}: {name} names no device")
        return value, words[2]

    def _printed_line(self, bench, corner, name):
        path = self.file(bench, corner, "post.log")
        for line in path.read_text().splitlines():
            key, equals, value = line.partition(" = ")
            if equals and key.strip() == name:
                try:
                    return float(value.split()[0]), value.split(), path
                except (ValueError, IndexError) as err:
                    raise DatasheetError(f"{path}: {line!r} holds no number") from err
        raise DatasheetError(f"{path} prints no {name}")

    @cached_property
    def small_signal(self):
        """Return {(corner, range): (freq, differential 2-port S)}."""
        curves = {}
        for corner in self.config.corners:
            for bench, range_name in SP_BENCHES:
                path = self.file(bench, corner, "sp.raw")
                freq, s3 = s_matrix(read_raw(path), path=path)
                curves[corner, range_name] = (freq, differential_two_port(freq, s3))
        return curves

    def model(self, corner):
        if corner not in self._models:
            self._models[corner] = read_model(self.file(MODEL_BENCH, corner, "model.json"))
        return self._models[corner]

    def model_figure(self, corner, name):
        """Return a figure of the model bench's model.json at a corner."""
        figures = self.model(corner)["figures"]
        path = self.file(MODEL_BENCH, corner, "model.json")
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path} holds no figures")
        if name not in figures:
            raise DatasheetError(f"{path} holds no figure {name}")
        return float(_numbers([figures[name]], path, f"figures.{name}")[0])

    @cached_property
    def spec_rows(self):
        return read_spec_table(self.folder / "spec" / "table.md")

    @cached_property
    def verdict(self):
        """Return report.json's verdict, or None if it holds none."""
        path = self.folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"no report.json in {self.folder}")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as err:
            raise DatasheetError(f"{path} is not JSON: {err}") from err
        verdict = report.get("verdict") if isinstance(report, dict) else None
        return str(verdict) if verdict else None


def _numbers(values, path, what, columns=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise DatasheetError(f"{path}: {what} is not a list of numbers") from err
    shape_ok = array.ndim == 1 if columns is None else (array.ndim == 2
                                                        and array.shape[1] == columns)
    if not shape_ok or array.size == 0 or not np.all(np.isfinite(array)):
        raise DatasheetError(f"{path}: {what} is empty, misshapen or not finite")
    return array


def read_model(path):
    """Return the model bench's model.json as nested dicts of numpy arrays."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path} is not JSON: {err}") from err
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no JSON object")

    # check the lists of each part
    model = {}
    for part, keys in MODEL_LISTS.items():
        lists = data.get(part)
        if not isinstance(lists, dict) or any(key not in lists for key in keys):
            raise DatasheetError(f"{path}: {part} must hold {', '.join(keys)}")
        model[part] = {key: (np.asarray(lists[key], dtype=str) if key == "role"
                             else _numbers(lists[key], path, f"{part}.{key}"))
                       for key in keys}
        if len({values.shape for values in model[part].values()}) != 1:
            raise DatasheetError(f"{path}: the lists of {part} differ in length")
    if set(model["levels"]["role"]) - set(ROLES):
        raise DatasheetError(f"{path}: levels.role holds other words than {', '.join(ROLES)}")

    # check the constellation
    evm = data.get("evm")
    if not isinstance(evm, dict) or any(key not in evm for key in
                                        ("reference", "received", "evm_db", "evm_equalized_db")):
        raise DatasheetError(f"{path}: evm must hold reference, received, evm_db "
                             "and evm_equalized_db")
    model["evm"] = {key: _numbers(evm[key], path, f"evm.{key}", columns=2)
                    for key in ("reference", "received")}
    if model["evm"]["reference"].shape != model["evm"]["received"].shape:
        raise DatasheetError(f"{path}: evm.reference and evm.received differ in length")
    for key in ("evm_db", "evm_equalized_db"):
        model["evm"][key] = float(_numbers([evm[key]], path, f"evm.{key}")[0])
    model["freq_hz"] = float(_numbers([data.get("freq_hz")], path, "freq_hz")[0])
    model["figures"] = data.get("figures")
    return model


def colour(config, corner):
    spare = [c.name for c in config.corners if c.name not in COLOURS]
    if corner.name in COLOURS:
        return COLOURS[corner.name]
    return SPARE_COLOURS[spare.index(corner.name) % len(SPARE_COLOURS)]


def new_figure(rows=1, columns=1, sharex=True):
    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE_INCHES, sharex=sharex,
                                   squeeze=False)
    return figure, axes.ravel()


def shade_band(axis):
    axis.axvspan(BAND[0] / GHZ, BAND[1] / GHZ, color=BAND_SHADE, zorder=0, lw=0)


def legend(axis, config, ranges=(), extra=(), columns=2):
    """Draw one entry per corner in its colour, then the line styles."""
    handles = [Line2D([], [], color=colour(config, c), label=c.label) for c in config.corners]
    handles += [Line2D([], [], color="0.4", ls=RANGE_STYLES[r], label=f"{r} range")
                for r in ranges]
    axis.legend(handles=handles + list(extra), fontsize="small", ncol=columns)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


# small-signal plots

def plot_small_signal(run, path, what):
    config = run.config
    figure, (axis,) = new_figure()
    for (corner, range_name), (freq, s2) in run.small_signal.items():
        if what == "k":
            y = rollett(s2)[0]
            y = np.where(np.isfinite(y), y, np.nan)
        else:
            y = db(s2[:, 1, 0] if what == "gain" else s2[:, 0, 0])
        axis.plot(freq / GHZ, y, color=colour(config, corner), ls=RANGE_STYLES[range_name])
    shade_band(axis)

    # label the kind
    if what == "k":
        # K runs to 1e14 near DC, so the view stops at 1e6 to show the margin above 1
        axis.set_yscale("log")
        axis.set_ylim(0.5, 1e6)
        axis.axhline(1, color="0.5", lw=0.8, ls=":")
        axis.set(title="Rollett stability factor", ylabel="K")
    elif what == "gain":
        axis.set(title="Small-signal gain, differential input", ylabel="|S21| (dB)")
    else:
        axis.set(title="Input return loss, differential", ylabel="|S11| (dB)")
    axis.set(xlabel="Frequency (GHz)", xlim=(1, 60))
    axis.grid(alpha=0.3)
    legend(axis, config, ranges=("high", "low"))
    save(figure, path)
    return f"{len(run.small_signal)} sp runs"


# large-signal plots

def low_range_drive(run, corner):
    """Return (frequency, drive, output power, PAE) of the low range's stepped drive."""
    options = run.config.post_options(COMPRESS_BENCH, "compress")
    supply = (Supply(options.supply_source, options.vdd_node) if options.supply_source
              else FIXTURE_SUPPLY)
    load = Load(options.load_plus, options.load_minus, options.load_sense, options.sense_flow)
    figures = compress_figures(run.file(COMPRESS_BENCH, corner, "compress.raw"), options.freq,
                               options.levels_dbm, options.level_ends, load, supply)
    steps = range(len(options.levels_dbm))
    return (options.freq, np.array(options.levels_dbm),
            np.array([figures[f"pout_{k}_dbm"] for k in steps]),
            np.array([figures[f"pae_{k}_pct"] for k in steps]))


def plot_drive(run, path):
    config = run.config
    figure, (power_axis, pae_axis) = new_figure(1, 2)
    for corner in config.corners:
        model = run.model(corner)
        freq, drive, pout, pae = low_range_drive(run, corner)
        if abs(model["freq_hz"] - freq) > 1e6:
            raise DatasheetError(f"the model runs at {model['freq_hz'] / GHZ:g} GHz but "
                                 f"{COMPRESS_BENCH} at {freq / GHZ:g} GHz")
        levels, style = model["levels"], dict(color=colour(config, corner), marker="o", ms=3)
        power_axis.plot(levels["pin_dbm"], levels["pout_dbm"], ls=RANGE_STYLES["high"], **style)
        pae_axis.plot(levels["pin_dbm"], levels["pae_pct"], ls=RANGE_STYLES["high"], **style)
        power_axis.plot(drive, pout, ls=RANGE_STYLES["low"], **style)
        pae_axis.plot(drive, pae, ls=RANGE_STYLES["low"], **style)

    # label both panels
    figure.suptitle(f"Output power and PAE at {freq / GHZ:g} GHz")
    power_axis.set(xlabel="Available drive (dBm)", ylabel="Output power (dBm)")
    pae_axis.set(xlabel="Available drive (dBm)", ylabel="PAE (%)")
    for axis in (power_axis, pae_axis):
        axis.grid(alpha=0.3)
    legend(power_axis, config, ranges=("high", "low"), columns=1)
    save(figure, path)
    return f"{MODEL_BENCH} and {COMPRESS_BENCH} runs at {len(config.corners)} corners"


def plot_pout_band(run, path):
    config = run.config
    options = [config.post_options(bench, "large") for bench in LARGE_BENCHES]
    drives = {o.pavail_dbm for o in options}
    if len(drives) != 1:
        raise DatasheetError(f"{', '.join(LARGE_BENCHES)} differ in drive: {sorted(drives)}")
    figure, (axis,) = new_figure()
    for corner in config.corners:
        sweep = run.model(corner)["sweep"]
        axis.plot(sweep["freq_hz"] / GHZ, sweep["pout_m3_dbm"], color=colour(config, corner))
        points = [run.printed(bench, corner, "pout_dbm") for bench in LARGE_BENCHES]
        axis.plot([o.freq / GHZ for o in options], points, ls="none", marker="o",
                  color=colour(config, corner))
    shade_band(axis)

    # label the kind
    axis.set(title=f"Output power at {drives.pop():g} dBm drive, high range",
             xlabel="Frequency (GHz)", ylabel="Output power (dBm)")
    axis.grid(alpha=0.3)
    legend(axis, config, extra=[
        Line2D([], [], color="0.4", label="model"),
        Line2D([], [], color="0.4", ls="none", marker="o", label="transistors")])
    save(figure, path)
    return f"model sweeps and {len(LARGE_BENCHES)} large-signal benches"


def plot_am(run, path, what):
    config = run.config
    figure, (axis,) = new_figure()
    key = "pout_dbm" if what == "am_am" else "phase_deg"
    for corner in config.corners:
        model = run.model(corner)
        curve, levels, shade = model["model_curve"], model["levels"], colour(config, corner)
        axis.plot(curve["pin_dbm"], curve[key], color=shade)

        # fill the fitted points and leave the checked ones open
        fitted = levels["role"] == "fit"
        axis.plot(levels["pin_dbm"][fitted], levels[key][fitted], ls="none", marker="o",
                  color=shade)
        axis.plot(levels["pin_dbm"][~fitted], levels[key][~fitted], ls="none", marker="o",
                  mfc="none", color=shade)

    freq = run.model(config.corners[0])["freq_hz"]
    if what == "am_am":
        axis.set(title=f"AM-AM at {freq / GHZ:g} GHz, high range", ylabel="Output power (dBm)")
    else:
        axis.set(title=f"AM-PM at {freq / GHZ:g} GHz, high range",
                 ylabel="Output phase from the reference level (deg)")
    axis.set(xlabel="Available drive (dBm)")
    axis.grid(alpha=0.3)
    legend(axis, config, extra=[
        Line2D([], [], color="0.4", label="model"),
        Line2D([], [], color="0.4", ls="none", marker="o", label="transistors, fitted"),
        Line2D([], [], color="0.4", ls="none", marker="o", mfc="none",
               label="transistors, checked")])
    save(figure, path)
    return f"{len(config.corners)} model runs"


def plot_constellation(run, path):
    corner = run.config.corner(TYPICAL)
    evm = run.model(corner)["evm"]
    ideal = np.unique(np.round(evm["reference"], 9), axis=0)
    figure, (axis,) = new_figure()
    axis.plot(evm["received"][:, 0], evm["received"][:, 1], ls="none", marker=".", ms=1.5,
              color="tab:blue", alpha=0.5, label="received")
    axis.plot(ideal[:, 0], ideal[:, 1], ls="none", marker="+", ms=7, color="tab:red",
              label=f"ideal ({len(ideal)} points)")
    axis.set_aspect("equal")
    axis.set(title=f"Constellation at {corner.name}, EVM {evm['evm_db']:.1f} dB "
                   f"({evm['evm_equalized_db']:.1f} dB equalized)",
             xlabel="In phase (normalized)", ylabel="Quadrature (normalized)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.02, 1))
    save(figure, path)
    return f"the {corner.name} model run, {len(evm['received'])} symbols"


# output network

def plot_balance(run, path):
    config = run.config
    figure, (amplitude_axis, phase_axis) = new_figure(2, 1)
    for corner in config.corners:
        raw = run.file(BALANCE_BENCH, corner, "balance.raw")
        freq, s3 = s_matrix(read_raw(raw), path=raw)
        amplitude, phase = balance_curves(s3)
        amplitude_axis.plot(freq / GHZ, amplitude, color=colour(config, corner))
        phase_axis.plot(freq / GHZ, phase, color=colour(config, corner))
    for axis in (amplitude_axis, phase_axis):
        shade_band(axis)
        axis.grid(alpha=0.3)
        axis.set_xlim(freq[0] / GHZ, freq[-1] / GHZ)

    # label both panels
    amplitude_axis.set(title="Output network balance, cp and cn to out",
                       ylabel="|S31/S32| (dB)")
    phase_axis.set(xlabel="Frequency (GHz)", ylabel="Phase from 180° (deg)")
    legend(amplitude_axis, config, columns=3)
    save(figure, path)
    return f"{len(config.corners)} {BALANCE_BENCH} runs"


PLOTS = {
    "gain.png": partial(plot_small_signal, what="gain"),
    "s11.png": partial(plot_small_signal, what="s11"),
    "k.png": partial(plot_small_signal, what="k"),
    "drive_26g.png": plot_drive,
    "pout_band.png": plot_pout_band,
    "am_am.png": partial(plot_am, what="am_am"),
    "am_pm.png": partial(plot_am, what="am_pm"),
    "constellation.png": plot_constellation,
    "balance.png": plot_balance,
}


# tables

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
NOT_MEASURED = "not measured"
WHERE = re.compile(r"(?P<corner>\w+)(?P<sample> sample \d+)?(?: temp=(?P<temp>-?[\d.]+))?")
SWEEP_POINTS = np.arange(20, 35) * GHZ
SWEEP_TOLERANCE = 1e6

# The balance bench holds the output network alone, so its rows see no extracted core.
BENCH_SOURCES = {MODEL_BENCH: "model", BALANCE_BENCH: "output network schematic"}


def rst_text(text):
    """Escape the characters that RST would read as markup."""
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    # Escape a lone punctuation mark (%), because RST reads it as a section adornment.
    return f"\\{text}" if re.fullmatch(r"[^\w\s\\]", text) else text


def significant(value):
    """Return a number to 3 significant figures, in e-notation below 1e-3."""
    if not math.isfinite(value):
        raise DatasheetError(f"{value} is not a finite figure")
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    rounded = round(value, 2 - math.floor(math.log10(abs(value))))
    return f"{rounded:.{max(0, 2 - math.floor(math.log10(abs(rounded))))}f}"


def figure_text(value, unit):
    if not math.isfinite(value):
        raise DatasheetError(f"{value} {unit} is not a finite figure")
    return f"{value:.2f}" if unit.startswith("dB") else significant(value)


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def list_table(title, rows):
    """Return the lines of an RST list-table whose first row is its header."""
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in rows:
        for column, cell in enumerate(row):
            if not cell:
                raise DatasheetError(f"an empty cell in the table {title or rows[0][0]!r}")
            lines.append(("   * - " if column == 0 else "     - ") + rst_text(cell))
    return lines + [""]


def read_spec_table(path):
    """Return the rows of the Markdown table that signoff leaves, as dicts."""
    if not path.is_file():
        raise DatasheetError(f"no {path.name} in {path.parent}")
    lines = [(number, line.strip()) for number, line in
             enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table rows")

    # check the header and the rule below it
    cells = [(number, split_row(path, number, line)) for number, line in lines]
    if tuple(cells[0][1]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the columns are not {' | '.join(TABLE_COLUMNS)}")
    if any(set(cell) - set("-: ") for cell in cells[1][1]):
        raise DatasheetError(f"{path}: line {cells[1][0]} is not the rule below the header")

    rows = []
    for number, row in cells[2:]:
        if len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(row)} cells, "
                                 f"not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, row), line=number, path=path))
    return rows


def split_row(path, number, line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}: line {number} is not a table line")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def figure_source(figure):
    """Return what a figure judges: the model, or the circuit with the core extracted."""
    return BENCH_SOURCES.get(figure.partition(".")[0], "extracted core")


def row_source(config, about):
    figures = config.row_figures.get(about)
    if not figures:
        raise DatasheetError(f"{config.path} and its includes have no spec row about {about!r}")
    sources = {figure_source(figure) for figure in figures}
    if len(sources) != 1:
        raise DatasheetError(f"{config.path}: the rows about {about!r} judge "
                             f"{' and '.join(sorted(sources))}")
    return sources.pop()


def where_text(config, where, origin):
    """Turn signoff's `slow_cold temp=85` or `tt sample 8` into a corner and temperature."""
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"{origin}: {where!r} names no corner")
    corner = config.corner(match["corner"])
    temp = float(match["temp"]) if match["temp"] else corner.temp
    return f"{corner.name}{match['sample'] or ''}, {temp:g} C"


def rows_table(run):
    table = [["Row", "Limit", "Worst", "Where", "Source", "Status"]]
    for row in run.spec_rows:
        origin = f"{row['path']} line {row['line']}"
        unit, status = row["Unit"], row["Status"].replace(" on the schematic", "")
        if not row["Limit"] or not status:
            raise DatasheetError(f"{origin}: the row has no limit or status")

        # take the worst figure, or say plainly that signoff did not measure it
        if row["Worst"]:
            try:
                worst = float(row["Worst"])
            except ValueError as err:
                raise DatasheetError(f"{origin}: {row['Worst']!r} is not a number") from err
            worst = with_unit(significant(worst), unit)
            where = where_text(run.config, row["Where"], origin)
        elif status.startswith(NOT_MEASURED):
            worst, where = NOT_MEASURED, "none"
        else:
            raise DatasheetError(f"{origin}: the row has no worst figure but is {status!r}")

        table.append([row["Row"], with_unit(row["Limit"], unit), worst, where,
                      row_source(run.config, row["Row"]), status])
    return table


def corner_groups(run):
    """Return (title, rows) of each per-corner table, a row being (label, unit, reading)."""
    config = run.config
    large = {bench: config.post_options(bench, "large") for bench in (*LARGE_BENCHES,
                                                                      *SOA_BENCHES)}
    low = config.post_options(COMPRESS_BENCH, "compress")
    centre = large[CENTRE_BENCH]

    # The model's band points are at its own drive, so the benches beside them must match.
    drives = {large[bench].pavail_dbm for bench in LARGE_BENCHES}
    if drives != {DRIVE_DBM}:
        raise DatasheetError(f"the model's output power is at {DRIVE_DBM:g} dBm drive but "
                             f"{', '.join(LARGE_BENCHES)} drive at {sorted(drives)} dBm")
    centre_at = f"{centre.freq / GHZ:g} GHz"
    model_at = f"{run.model(config.corners[0])['freq_hz'] / GHZ:g} GHz"

    def post(bench, name):
        return lambda corner: run.printed(bench, corner, name)

    def device(bench, name):
        return lambda corner: run.printed_at(bench, corner, name)

    def model(name):
        return lambda corner: run.model_figure(corner, name)

    def model_error(bench):
        return lambda corner: (run.model_figure(corner, model_pout(bench))
                               - run.printed(bench, corner, "pout_dbm"))

    supply = ("Supply current", [
        ("Supply current at idle, high range", "mA", post(IDLE_BENCH, "i_high_ma")),
        ("Supply current at idle, low range", "mA", post(IDLE_BENCH, "i_low_ma")),
        ("Low-range current as a share of high-range", "%",
         post(IDLE_BENCH, "current_ratio_pct")),
    ])
    power = (f"Large signal, high range, {centre.pavail_dbm:g} dBm drive", [
        (f"Output power at {centre_at}", "dBm", post(CENTRE_BENCH, "pout_dbm")),
        (f"Gain at {centre_at}", "dB", post(CENTRE_BENCH, "gain_db")),
        (f"PAE at {centre_at}", "%", post(CENTRE_BENCH, "pae_pct")),
        (f"Supply power at {centre_at}", "mW", post(CENTRE_BENCH, "supply_mw")),
    ] + [(f"Output power at {large[bench].freq / GHZ:g} GHz", "dBm", post(bench, "pout_dbm"))
         for bench in LARGE_BENCHES if bench != CENTRE_BENCH])
    harmonics = (f"Harmonics, high range, {centre.pavail_dbm:g} dBm drive at {centre_at}", [
        ("Output second harmonic", "dBc", post(CENTRE_BENCH, "out_h2_dbc")),
        ("Output third harmonic", "dBc", post(CENTRE_BENCH, "out_h3_dbc")),
        ("Collectors' common-mode second harmonic (amplitude)", "V",
         post(CENTRE_BENCH, "col_h2_cm_v")),
    ])
    def drive_at(bench):
        return f"{large[bench].pavail_dbm:+g} dBm drive, {large[bench].freq / GHZ:g} GHz"

    soa = ("Safe operating area, high range, worst HBT and its device", [
        row for bench in SOA_BENCHES for row in (
            (f"Peak Vcb at {drive_at(bench)}", "V", device(bench, "vcb_max_v")),
            (f"Peak Vce at {drive_at(bench)}", "V", device(bench, "vce_max_v")),
            (f"Peak Veb (reverse when positive) at {drive_at(bench)}", "V",
             device(bench, "veb_max_v")),
            (f"Cycle-average collector current per 0.07 x 0.9 um emitter at "
             f"{drive_at(bench)}", "mA", device(bench, "ic_unit_max_ma")),
        )])
    low_range = (f"Low range at {low.freq / GHZ:g} GHz", [
        ("Output 1 dB compression point", "dBm", post(COMPRESS_BENCH, "op1db_dbm")),
        ("Small-signal gain of the stepped drive", "dB", post(COMPRESS_BENCH, "gain_ss_db")),
    ])
    wiener = ("Wiener model, high range", [
        (f"Output 1 dB compression point at {model_at}, model", "dBm", model("op1db_dbm")),
        (f"Output 1 dB compression point at {model_at}, transistors", "dBm",
         model("transistor_op1db_dbm")),
        ("Model OP1dB error against the transistors", "dB", model("op1db_error_db")),
        (f"64-QAM {SYMBOL_RATE / GHZ:g} GBd EVM at {BACKOFF_DB:g} dB below OP1dB", "dB",
         model("evm_db")),
        (f"64-QAM {SYMBOL_RATE / GHZ:g} GBd EVM at {BACKOFF_DB:g} dB below OP1dB, equalized",
         "dB", model("evm_equalized_db")),
        (f"Output noise density at {model_at} (estimate from .noise)", "dBm/Hz",
         model("noise_dbm_hz")),
        (f"Small-signal gain, {BAND[0] / GHZ:g} to {BAND[1] / GHZ:g} GHz, least", "dB",
         model("gain_min_db")),
        (f"Saturated output power at {model_at}", "dBm", model("psat_dbm")),
        (f"AM-PM at OP1dB, {model_at}", "deg", model("am_pm_op1db_deg")),
    ])
    band = (f"Model against the transistors at {DRIVE_DBM:g} dBm drive, high range", [
        row for bench in LARGE_BENCHES for row in (
            (f"Output power at {large[bench].freq / GHZ:g} GHz, model", "dBm",
             model(model_pout(bench))),
            (f"Output power at {large[bench].freq / GHZ:g} GHz, transistors", "dBm",
             post(bench, "pout_dbm")),
            (f"Model minus transistors at {large[bench].freq / GHZ:g} GHz", "dB",
             model_error(bench)),
        )])
    balance = (f"Output network balance, {BAND[0] / GHZ:g} to {BAND[1] / GHZ:g} GHz, worst", [
        ("Amplitude balance", "dB", post(BALANCE_BENCH, "balance_db")),
        ("Phase balance", "deg", post(BALANCE_BENCH, "balance_deg")),
    ])

    return [supply, power, harmonics, soa, low_range, wiener, band, balance]


def model_pout(bench):
    """Return the model figure beside a large-signal bench (pout_22g_dbm for large_22g)."""
    return f"pout_{bench.removeprefix('large_')}_dbm"


def device_name(instance):
    """Shorten xdut.xcore.xq8 to q8, and a device of another block to `bias q1`."""
    parts = [part.removeprefix("x") for part in instance.split(".")]
    return parts[-1] if parts[-2:-1] == ["core"] else " ".join(parts[-2:])


def corner_tables(run):
    corners = run.config.corners
    lines = []
    for title, rows in corner_groups(run):
        table = [["Figure", "Unit", *(corner.label for corner in corners)]]
        for label, unit, reading in rows:
            cells = []
            for corner in corners:
                value = reading(corner)
                if isinstance(value, tuple):
                    value, instance = value
                    cells.append(f"{figure_text(value, unit)} ({device_name(instance)})")
                else:
                    cells.append(figure_text(value, unit))
            table.append([label, unit, *cells])
        lines += list_table(title, table)
    return lines


def sweep_table(run):
    corner = run.config.corner(TYPICAL)
    sweep = run.model(corner)["sweep"]
    table = [["Frequency (GHz)", "Gain (dB)", f"Output power at {DRIVE_DBM:g} dBm drive (dBm)",
              "OP1dB (dBm)"]]
    for freq in SWEEP_POINTS:
        index = int(np.argmin(np.abs(sweep["freq_hz"] - freq)))
        if abs(sweep["freq_hz"][index] - freq) > SWEEP_TOLERANCE:
            raise DatasheetError(f"the {corner.name} model sweep has no point at "
                                 f"{freq / GHZ:g} GHz")
        table.append([f"{freq / GHZ:g}", *(figure_text(sweep[key][index], "dB")
                                           for key in ("gain_db", "pout_m3_dbm", "op1db_dbm"))])
    return table


def write_tables(run, run_name, path):
    """Write the datasheet's tables as RST, whole or not at all; return how many."""
    report = run.folder / "report.json"
    verdict = run.verdict
    date = dt.datetime.fromtimestamp(report.stat().st_mtime, dt.UTC).date().isoformat()
    corner = run.config.corner(TYPICAL)

    # build every table before the file is opened, so a failure leaves no half file
    verdict_text = f", verdict {verdict}" if verdict else ""
    lines = [f".. Generated by make datasheet (thimble/datasheet.py) from the sign-off run folder "
             f"{run_name} of {date}{verdict_text}. Do not edit by hand.", "",
             ".. rubric:: Specification rows", ""]
    lines += list_table("", rows_table(run))
    lines += [".. rubric:: Figures at each corner, at its own temperature", ""]
    corner_lines = corner_tables(run)
    lines += corner_lines
    lines += [f".. rubric:: Full-band model sweep at {corner.label}", ""]
    lines += list_table("", sweep_table(run))
    count = 2 + sum(line.startswith(".. list-table::") for line in corner_lines)

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return count


def run_parser(prog, description, out_help):
    """Return a parser with the run folder, output folder and configuration options."""
    top = argparse.ArgumentParser(prog=prog, description=description)
    top.add_argument("--run", required=True, help="folder that signoff run leaves")
    top.add_argument("--out", required=True, help=out_help)
    top.add_argument("--config", default=CONFIG, help=f"sign-off configuration ({CONFIG})")
    return top


def parser():
    top = run_parser(PROG, "Draw the datasheet plots of a sign-off run folder.",
                     "folder for the PNG files")
    top.add_argument("--tables", help="RST file for the tables, written after the plots")
    return top


def main(argv=None):
    """Draw every plot and write the tables, printing a line for each; exit 1 on a failure."""
    args = parser().parse_args(argv)
    try:
        run = Run(args.run, Config(args.config))
    except DatasheetError as err:
        print(f"{PROG}: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # draw each plot, going on past a failed one
    failed = []
    for name, plot in PLOTS.items():
        path = out / name
        try:
            source = plot(run, path)
        except (DatasheetError, MeasurementError) as err:
            pyplot.close("all")
            failed.append(name)
            print(f"{PROG}: {name} not made: {str(err).replace(chr(10), ' ')}", file=sys.stderr)
            continue
        print(f"{PROG}: {path} ({path.stat().st_size / 1024:.0f} kB) from {source}")

    if failed:
        print(f"{PROG}: {len(failed)} of {len(PLOTS)} plots not made: {', '.join(failed)}",
              file=sys.stderr)

    # write the tables
    if args.tables:
        path = Path(args.tables)
        try:
            count = write_tables(run, args.run, path)
        except (DatasheetError, MeasurementError) as err:
            print(f"{PROG}: {path} not written: {str(err).replace(chr(10), ' ')}",
                  file=sys.stderr)
            return 1
        print(f"{PROG}: {path} ({count} tables) from {args.run}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
