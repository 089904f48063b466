#!/usr/bin/env python3
"""Datasheet plots from existing run folders, with doc/plots.md naming the run behind each."""

import argparse
import datetime
import io
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sable_notch import model, testmode  # noqa: E402
from sable_notch.mapping import fit_mapping, mapping_error_pct, read_grid  # noqa: E402
from sable_notch.ports import PortsError, clock  # noqa: E402
from sable_notch.spectrum import BAND_HZ, sndr_db  # noqa: E402
from sable_notch.tone import blackman_harris  # noqa: E402
from sable_notch.waveform import WaveformError, read, run_command  # noqa: E402

CONFIG = Path("signoff/modulator.toml")
RUN = Path("build/signoff/modulator")
GRID = Path("build/testcode-mapping/sweep/grid.csv")
GDS = Path("build/layout/resonator_core.gds")
MODEL_RUNS = Path("build/datasheet-plots")
OUT = Path("doc")
PORTS = ROOT / "benches" / "ports.inc"

PLOTS = ("spectrum", "level", "testmode", "mapping", "layout")
FILES = {name: f"datasheet_{name}.png" for name in PLOTS}

# 640 px wide, so that the text stays readable without scaling
FIGURE_IN = (6.4, 4.0)
DPI = 100

SPAN_HZ = (300e3, 600e3)
LEVELS_DBFS = tuple(range(-70, 1, 5))

# drawn layers of the core, top down, as (layer, datatype), colour and stipple of KLayout's table
LAYERS = [("met3", (70, 20), 0x4e79a7, 1), ("capm", (89, 44), 0xe15759, 0), ("met2", (69, 20), 0x59a14f, 1),
          ("met1", (68, 20), 0xb07aa1, 1), ("poly", (66, 20), 0xf28e2b, 0), ("diff", (65, 20), 0x76b7b2, 0)]


class PlotError(WaveformError):
    pass


@dataclass
class Plot:
    name: str
    caption: str


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")


def source(path):
    """The folder of an input and the date its file was written, for a caption."""
    return f"{shown(Path(path).parent)} ({run_date(path)})"


def require(path, what, hint):
    path = ROOT / path
    if not path.is_file():
        raise PlotError(f"{what}: {shown(path)} is missing; {hint}")
    return path


# the configuration's own numbers

def load_config(path, seen=None):
    """Every [[bench]] and [[spec]] of a configuration, through its includes."""
    seen = seen if seen is not None else set()
    path = (ROOT / path).resolve()
    if path in seen:
        return {"bench": [], "spec": []}
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: can't be read ({error})") from None
    merged = {"bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(include, seen).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def entry(config, key, name):
    found = [item for item in config[key] if item.get("name") == name]
    if len(found) != 1:
        raise PlotError(f"{CONFIG}: {len(found)} [[{key}]] entries named {name}, where one is due")
    return found[0]


def testmode_window(config):
    """Threshold, swing and settled window from the test-mode bench's own command line."""
    parser = argparse.ArgumentParser(add_help=False)
    for option in ("--swing-v", "--threshold"):
        parser.add_argument(option, type=float, required=True)
    for option in ("--first-clock", "--clocks"):
        parser.add_argument(option, type=int, required=True)
    command = shlex.split(entry(config, "bench", "testmode").get("command", ""))
    try:
        settings, _ = parser.parse_known_args(command)
    except SystemExit:
        raise PlotError(f"{CONFIG}: the testmode bench's command lacks --swing-v, --threshold, --first-clock "
                        f"or --clocks: {' '.join(command)}") from None
    return settings


# where the inputs are

class Inputs:
    def __init__(self, run, params, testmode_file, grid, gds, run_model, model_runs):
        self.run = Path(run)
        self.params = params
        self.testmode_file = testmode_file
        self.grid = Path(grid)
        self.gds = Path(gds)
        self.run_model = run_model
        self.model_runs = Path(model_runs)
        self.bench_params = {}

    def params_path(self, corner):
        """A corner's model.params: given, from the sign-off run, or from the nominal model bench when asked."""
        if corner in self.params:
            return require(self.params[corner], f"model parameters at {corner}", "check the --params argument")
        path = ROOT / self.run / "spec" / "model" / corner / "model.params"
        if path.is_file():
            return path
        if not self.run_model:
            raise PlotError(f"model parameters at {corner}: {shown(path)} is missing; run the sign-off, give "
                            f"--params {corner}=FILE, or add --run-model to run the nominal model bench there")
        if corner not in self.bench_params:
            self.bench_params[corner] = self.model_bench(corner)
        return self.bench_params[corner]

    def model_bench(self, corner):
        """model.params of a fresh nominal model bench run at the corner."""
        # An earlier run's folder is removed first, because a failed bench can leave its model.params.
        out = ROOT / self.model_runs / f"model_{corner}"
        path = out / "spec" / "model" / corner / "model.params"
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        print(f"running {' '.join(command)}", file=sys.stderr)
        log = out.with_suffix(".log")
        try:
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        except FileNotFoundError:
            raise PlotError("signoff is not installed, so the model bench can't run") from None
        except subprocess.TimeoutExpired:
            raise PlotError(f"the model bench at {corner} did not end in 30 minutes") from None
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not path.is_file():
            raise PlotError(f"the model bench at {corner} failed (exit {run.returncode}, "
                            f"{'no' if not path.is_file() else 'with'} model.params); see {shown(log)}")
        return path

    def testmode_path(self):
        if self.testmode_file:
            return require(self.testmode_file, "test-mode run at tt", "check the --testmode argument")
        return require(self.run / "spec" / "testmode" / "tt" / "testmode.txt", "test-mode run at tt",
                       "run the sign-off or give --testmode FILE")

    def grid_path(self):
        return require(self.grid, "test-code grid", "run make testcode-mapping or give --grid FILE")

    def gds_path(self):
        return require(self.gds, "core layout", "run make layout or give --gds FILE")


# measurements

def spectrum_dbfs(bits):
    """Blackman-Harris spectrum scaled so that a full-scale sine on a bin reads 0 dBFS."""
    bits = np.asarray(bits, dtype=float)
    window = blackman_harris(bits.size)
    return 20 * np.log10(np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2) + 1e-20)


def worst_corner(sndr_by_corner):
    """The corner of least SNDR."""
    if not sndr_by_corner:
        raise PlotError("no corner to pick a worst from")
    return min(sndr_by_corner, key=sndr_by_corner.get)


def level_bits(loop, params, level_dbfs):
    """The SNDR run's bits with the tone at another level."""
    clocks = model.SNDR_SETTLE_CLOCKS + model.SNDR_SAMPLES
    amplitude = model.FULL_SCALE_V * 10 ** (level_dbfs / 20)
    tone_hz = model.SNDR_TONE_BIN * model.CLOCK_HZ / model.SNDR_SAMPLES
    return loop.tone_bits(params, clocks, amplitude, tone_hz)[model.SNDR_SETTLE_CLOCKS:]


# figures

def check_modules(wanted):
    """Fail ahead of any run when a plotting module is missing."""
    needed = ["matplotlib", "PIL"] + (["klayout.lay"] if "layout" in wanted else [])
    for name in needed:
        try:
            __import__(name)
        except ImportError:
            raise PlotError(f"Python module {name} is missing; pip install -e '.[plot]' brings matplotlib "
                            "and PIL, and klayout.db comes with KLayout") from None


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(figsize=FIGURE_IN, dpi=DPI)


def save(plt, fig, path):
    """The figure as a PNG of at most 256 colours, which keeps it to about a third of the size."""
    from PIL import Image

    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


def spectrum_plot(traces, path, clock_hz=model.CLOCK_HZ):
    """traces: (label, bits, sndr in dB), each drawn from 300 to 600 kHz, the first on top."""
    plt, fig, axes = figure()
    for number, (label, bits, sndr) in enumerate(traces):
        frequency = np.fft.rfftfreq(len(bits), 1 / clock_hz)
        shown_bins = (frequency >= SPAN_HZ[0]) & (frequency <= SPAN_HZ[1])
        axes.plot(frequency[shown_bins] / 1e3, spectrum_dbfs(bits)[shown_bins], linewidth=0.6,
                  zorder=len(traces) - number + 1, label=f"{label}, SNDR {sndr:.1f} dB")
    axes.axvspan(BAND_HZ[0] / 1e3, BAND_HZ[1] / 1e3, color="0.85", zorder=0, label="445 to 465 kHz")
    axes.set_xlim(SPAN_HZ[0] / 1e3, SPAN_HZ[1] / 1e3)
    axes.set_ylim(-140, 0)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("dBFS (Blackman-Harris)")
    axes.set_title(f"Model output spectrum, -6 dBFS tone, {len(traces[0][1])} samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(plt, fig, path)


def level_plot(levels, sndrs, path):
    plt, fig, axes = figure()
    axes.plot(levels, sndrs, "o-", markersize=4)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("In-band SNDR (dB)")
    axes.set_title("Model SNDR against input level at tt, 445 to 465 kHz")
    axes.grid(True, linewidth=0.3)
    save(plt, fig, path)


def testmode_plot(record, window, limits, path):
    """record: phase-end states in V; window: first clock and count; limits: floor and ceiling in %."""
    plt, fig, axes = figure()
    for name, states in (("V1", record.x1), ("V2", record.x2)):
        axes.plot(record.clocks, 100 * states / window.swing_v, linewidth=0.7, label=f"{name} - vcm")
    axes.axvspan(window.first_clock, window.first_clock + window.clocks, color="0.85", zorder=0,
                 label="settled window")
    label = f"{limits[0]:g}% and {limits[1]:g}%"
    for level in limits:
        for sign in (1, -1):
            axes.axhline(sign * level, color="0.3", linestyle="--", linewidth=0.7, label=label)
            label = None
    axes.set_xlim(record.clocks[0], record.clocks[-1])
    axes.set_ylim(-100, 100)
    axes.set_xlabel("Clock since test went high")
    axes.set_ylabel(f"Share of the {window.swing_v:g} V design swing (%)")
    axes.set_title("Test-mode oscillation on transistors at tt, phase-end states")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower center", fontsize=8, ncol=4)
    save(plt, fig, path)


def mapping_plot(points, mapping, path):
    plt, fig, axes = figure()
    offsets = sorted({point.offset_mv for point in points})
    for offset in offsets:
        chosen = [point for point in points if point.offset_mv == offset]
        axes.plot([point.notch_hz / 1e3 for point in chosen], [point.code for point in chosen], "o",
                  markersize=3, label=f"{offset:+g} mV")
    notches = np.array([point.notch_hz for point in points])
    line = np.linspace(notches.min(), notches.max(), 2)
    axes.plot(line / 1e3, (line - mapping.beta_hz) / mapping.alpha_hz, "k-", linewidth=0.8,
              label=f"notch = {mapping.alpha_hz:.2f} Hz x code + {mapping.beta_hz / 1e3:.2f} kHz")
    axes.set_xlabel("Notch from the model's coefficients (kHz)")
    axes.set_ylabel("Test code")
    axes.set_title(f"Test code of the model against its notch, at {len(offsets)} effective offsets")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    save(plt, fig, path)


def layout_plot(gds, path):
    """The drawn layers rendered by KLayout, placed on axes in um."""
    import klayout.db as db
    import klayout.lay as lay

    width, height = 1200, 760
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for _, (layer, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.resize(width, height)
    cell = view.active_cellview().cell
    if cell is None:
        raise PlotError(f"{shown(gds)}: no top cell to draw")
    bounds = cell.dbbox()
    view.zoom_box(bounds.enlarged(db.DVector(3, 3)))
    box = view.box()
    pixels = view.get_pixels(width, height)

    plt, fig, axes = figure()
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    from matplotlib.patches import Patch

    axes.legend(handles=[Patch(color=f"#{colour:06x}", label=name) for name, _, colour, _ in LAYERS],
                loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Resonator core, {bounds.width():.1f} x {bounds.height():.1f} um")
    save(plt, fig, path)
    return bounds


# the plots

def make_spectrum(inputs, loop, out, jobs, corners):
    paths = {corner: inputs.params_path(corner) for corner in corners}
    params = {corner: model.read_params(path) for corner, path in paths.items()}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        bits = dict(zip(corners, pool.map(lambda corner: loop.sndr_bits(params[corner]), corners)))
    sndr = {corner: sndr_db(bits[corner], model.CLOCK_HZ) for corner in corners}
    worst = worst_corner(sndr)
    shown_corners = ["tt"] if worst == "tt" else ["tt", worst]
    spectrum_plot([(corner, bits[corner], sndr[corner]) for corner in shown_corners], out / FILES["spectrum"])
    every = ", ".join(f"{corner} {sndr[corner]:.1f} dB" for corner in corners)
    which = "at tt, which is also the worst corner" if worst == "tt" else f"at tt and at the worst corner, {worst}"
    caption = (f"Model output spectrum at -6 dBFS, 65536 samples, {which}, from the model.params of "
               f"{' and '.join(source(paths[corner]) for corner in shown_corners)}. SNDR at the corners of the "
               f"sndr row: {every}.")
    return Plot("spectrum", caption)


def make_level(inputs, loop, out, jobs):
    path = inputs.params_path("tt")
    params = model.read_params(path)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda level: level_bits(loop, params, level), LEVELS_DBFS))
    sndrs = []
    for level, bits in zip(LEVELS_DBFS, runs):
        try:
            sndrs.append(sndr_db(bits, model.CLOCK_HZ))
        except WaveformError as error:
            raise PlotError(f"SNDR at {level} dBFS: {error}") from None
    level_plot(LEVELS_DBFS, sndrs, out / FILES["level"])
    best = int(np.argmax(sndrs))
    caption = (f"Model SNDR against input level at tt, {LEVELS_DBFS[0]} to {LEVELS_DBFS[-1]} dBFS in 5 dB steps, "
               f"from the model.params of {source(path)}. The peak is {sndrs[best]:.1f} dB at "
               f"{LEVELS_DBFS[best]} dBFS.")
    return Plot("level", caption)


def make_testmode(inputs, config, out):
    path = inputs.testmode_path()
    window = testmode_window(config)
    row = entry(config, "spec", "testmode_swing")
    try:
        period_s, first_rise_s = clock(PORTS)
    except (PortsError, OSError) as error:
        raise PlotError(str(error)) from None
    waveform = read(path)
    # a clock counts when the end of its phi2, 1 ns ahead of the next edge, lies in the record
    clocks = int(np.floor((waveform.time[-1] + testmode.BEFORE_EDGE_S - first_rise_s) / period_s + 1e-9))
    if clocks < window.first_clock + window.clocks:
        raise PlotError(f"{shown(path)}: {clocks} whole clocks, short of the settled window's end at clock "
                        f"{window.first_clock + window.clocks}")
    ends = testmode.phase_ends(period_s, first_rise_s, 0, clocks)
    record = testmode.phase_end_record(waveform, ends, window.threshold)
    testmode_plot(record, window, (row["min"], row["max"]), out / FILES["testmode"])
    settled = slice(window.first_clock, window.first_clock + window.clocks)
    swings = [testmode.swing_pct(states[settled], window.swing_v) for states in (record.x1, record.x2)]
    caption = (f"Test-mode oscillation of the transistors at tt, V1 and V2 about vcm at the phase ends over "
               f"{clocks} clocks, in % of the {window.swing_v:g} V design swing, from {source(path)}. Over clocks "
               f"{window.first_clock} to {window.first_clock + window.clocks - 1} the peaks are {swings[0]:.1f}% (V1) "
               f"and {swings[1]:.1f}% (V2), against {row['min']:g} to {row['max']:g}%.")
    return Plot("testmode", caption)


def make_mapping(inputs, out):
    path = inputs.grid_path()
    points = read_grid(path)
    codes = [point.code for point in points]
    notches = [point.notch_hz for point in points]
    mapping = fit_mapping(codes, notches)
    errors = mapping_error_pct(mapping, codes, notches)
    mapping_plot(points, mapping, out / FILES["mapping"])
    caption = (f"Test code of the model against its notch over the mapping's sweep ({len(points)} runs, notch "
               f"shifts and effective offsets), with the line fitted to them, from {source(path)}. The worst "
               f"error of the line is {np.max(np.abs(errors)):.3f}%.")
    return Plot("mapping", caption)


def make_layout(inputs, out):
    path = inputs.gds_path()
    bounds = layout_plot(ROOT / path, out / FILES["layout"])
    caption = (f"Drawn resonator core ({bounds.width():.1f} by {bounds.height():.1f} um), metal 1 to 3, MIM, "
               f"poly and diffusion, rendered by KLayout from {source(ROOT / path)}.")
    return Plot("layout", caption)


def write_captions(plots, path, command):
    lines = [f"Generated by `{command}`, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}; do not edit.", ""]
    for plot in plots:
        lines += [f"![{plot.name}]({FILES[plot.name]})", "", plot.caption, ""]
    Path(path).write_text("\n".join(lines))


def parse_params(values):
    params = {}
    for value in values:
        corner, equals, path = value.partition("=")
        if not equals or not corner or not path:
            raise PlotError(f"--params takes CORNER=FILE, got {value}")
        params[corner] = Path(path)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder that holds spec/")
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FILE",
                        help="a corner's model.params in place of the run's")
    parser.add_argument("--testmode", help="testmode.txt at tt in place of the run's")
    parser.add_argument("--grid", default=str(GRID), help="grid.csv of make testcode-mapping")
    parser.add_argument("--gds", default=str(GDS), help="the core's GDS")
    parser.add_argument("--run-model", action="store_true",
                        help="run the nominal model bench at a corner whose model.params is missing")
    parser.add_argument("--model-runs", default=str(MODEL_RUNS), help="folder of those model bench runs")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNGs and plots.md")
    parser.add_argument("--test-logic", help="RTL of the test logic for the model")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--command", default="make datasheet-plots", help="command named in plots.md")
    args = parser.parse_args(argv)

    wanted = args.plots.split(",")
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown or not wanted:
        raise PlotError(f"unknown plots {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    inputs = Inputs(args.run, parse_params(args.params), args.testmode, args.grid, args.gds, args.run_model,
                    args.model_runs)
    config = load_config(CONFIG)
    corners = entry(config, "spec", "sndr")["corners"]
    if "tt" not in corners:
        raise PlotError(f"{CONFIG}: the sndr row has no tt corner")

    # every module and input is found before the first plot, so that a missing one costs no run
    check_modules(wanted)
    if "spectrum" in wanted:
        for corner in corners:
            inputs.params_path(corner)
    if "level" in wanted:
        inputs.params_path("tt")
    if "testmode" in wanted:
        inputs.testmode_path()
    if "mapping" in wanted:
        inputs.grid_path()
    if "layout" in wanted:
        inputs.gds_path()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    plots = []
    if {"spectrum", "level"} & set(wanted):
        with tempfile.TemporaryDirectory(prefix="datasheet_plots_") as scratch:
            loop = model.LoopModel(scratch, args.test_logic)
            if "spectrum" in wanted:
                plots.append(make_spectrum(inputs, loop, out, args.jobs, corners))
            if "level" in wanted:
                plots.append(make_level(inputs, loop, out, args.jobs))
    if "testmode" in wanted:
        plots.append(make_testmode(inputs, config, out))
    if "mapping" in wanted:
        plots.append(make_mapping(inputs, out))
    if "layout" in wanted:
        plots.append(make_layout(inputs, out))

    write_captions(sorted(plots, key=lambda plot: PLOTS.index(plot.name)), out / "plots.md", args.command)
    for plot in plots:
        path = out / FILES[plot.name]
        print(f"{shown(path)}: {path.stat().st_size} bytes")


if __name__ == "__main__":
    sys.exit(run_command(main))
