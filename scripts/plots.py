#!/usr/bin/env python3
"""Datasheet plots from the plot benches' waveforms on the extracted core, and the drawn core's layout."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
LAYOUT_IMAGE_PX = (WIDTH_PX - 8, HEIGHT_PX - 40)
CORNERS = ["tt", "slow", "fast"]
COLORS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# the runs behind each plot: bench, corners, --at sweep, the waveform file that the deck writes, and the sweep in words
RUNS = {
    "loop": ("plot_loop", ["tt", "slow", "fast"], "iload=0,5e-3", "loop.txt", "0 and 5 mA"),
    "psrr": ("plot_psrr", ["tt", "slow", "fast"], "vdd=2.5", "psrr.txt", "VIN 2.5 V, no load"),
    "startup": ("plot_startup", ["tt", "slow", "fast"], "vdd=3.3", "startup.txt", "5 mA"),
    "dropout": ("plot_dropout", ["slow"], "temp=-40,85", "dropout.txt", "-40 and 85 C"),
    "load_step": ("plot_load_step", ["tt", "slow", "fast"], None, "load_step.txt", "corner VIN"),
    "dip": ("plot_dip", ["tt", "slow", "fast"], "vdd=3.3", "dip.txt", "dip to 1.6 V, no load"),
    "line": ("plot_line", ["tt", "slow", "fast"], "iload=0", "line.txt", "no load"),
}


class PlotError(Exception):
    pass


# simulation
def simulate(config, sim_dir, jobs):
    for name, (bench, corners, sweep, _, _) in RUNS.items():
        out = Path(sim_dir) / name
        command = ["signoff", "sim", "-j", str(jobs), config, bench, "--corner", ",".join(corners), "--out", str(out)]
        if sweep:
            command += ["--at", sweep]
        print(" ".join(command), flush=True)
        Path(sim_dir).mkdir(parents=True, exist_ok=True)
        with open(Path(sim_dir) / f"{name}.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            tail = (Path(sim_dir) / f"{name}.log").read_text().splitlines()[-5:]
            raise PlotError(f"signoff sim of {bench} exited {status}:\n" + "\n".join(tail))


# signoff's run folders
def check_extracted(run_dir):
    """The core must have been simulated as extracted from its layout, as the titles say."""
    netlists = Path(run_dir) / "netlists"
    core = netlists / "ldo_core.spice"
    try:
        first = core.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise PlotError(f"{core} is missing or empty")
    if "extracted" not in first or (netlists / "ldo_core.schematic.spice").exists():
        raise PlotError(f"{run_dir} did not simulate the extracted core ({core} begins {first!r})")


def run_settings(folder, corners):
    """Corner, temperature and load of one run, from the folder's name and the deck signoff wrote."""
    corner = next((c for c in corners if folder.name == c or folder.name.startswith(c + "_")), None)
    if corner is None:
        raise PlotError(f"{folder} belongs to no corner of {', '.join(corners)}")
    settings = {"corner": corner}
    try:
        lines = (folder / "run.sp").read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {folder / 'run.sp'}: {error}")
    for line in lines:
        if line.startswith(".include cells.spice"):
            break
        match = re.match(r"\.temp\s+(\S+)", line)
        if match:
            settings["temp"] = float(match.group(1))
        match = re.match(r"\.param\s+(\w+)=(\S+)", line)
        if match:
            settings[match.group(1)] = float(match.group(2))
    if "temp" not in settings:
        raise PlotError(f"{folder / 'run.sp'} sets no temperature")
    return settings


def read_waveform(path, columns):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path}: the first line is not the columns {' '.join(columns)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: unreadable line: {line}")
        for name, value in zip(columns, values):
            data[name].append(value)
    if len(data[columns[0]]) < 10:
        raise PlotError(f"{path} holds {len(data[columns[0]])} points")
    return data


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def runs_of(sim_dir, name, columns, figure):
    """Waveforms, settings and the deck's own figure of every run behind one plot."""
    bench, corners, _, wave_file, _ = RUNS[name]
    top = Path(sim_dir) / name
    check_extracted(top)
    folders = sorted(path for path in (top / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{top / 'spec' / bench} holds no run")
    runs = []
    for folder in folders:
        run = run_settings(folder, corners)
        run["data"] = read_waveform(folder / wave_file, columns)
        figures = read_figures(folder / "run.log")
        if figure not in figures or not math.isfinite(figures[figure]):
            raise PlotError(f"{folder / 'run.log'} prints no {figure}")
        run["figure"] = figures[figure]
        runs.append(run)
    runs.sort(key=lambda run: (CORNERS.index(run["corner"]) if run["corner"] in CORNERS else 9, run.get("iload", 0), run["temp"]))
    return runs


# drawing
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"{sys.executable} has no matplotlib; install it with python3 -m pip install matplotlib")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.2})
    return plt


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def stacked_axes(plt):
    """A figure with a tall upper axes over a short lower one that shares its time axis."""
    figure = plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    grid = figure.add_gridspec(2, 1, height_ratios=[3, 1])
    upper = figure.add_subplot(grid[0])
    lower = figure.add_subplot(grid[1], sharex=upper)
    upper.tick_params(labelbottom=False)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    return figure, upper, lower


def caption(config, name, what):
    bench, corners, _, _, setting = RUNS[name]
    return f"{what}\n{config}, bench {bench}, {', '.join(corners)}, {setting}, core extracted from its layout"


def save(plt, figure, path, tight=True):
    if tight:
        figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.png")
    figure.savefig(partial, dpi=DPI)
    plt.close(figure)
    os.replace(partial, path)


def load_text(run):
    return f"{run['iload'] * 1e3:g} mA"


def plot_loop(plt, config, sim_dir, path):
    runs = runs_of(sim_dir, "loop", ["frequency", "gain_db", "phase_deg"], "pm_deg")
    figure, (gain, phase) = new_figure(plt, 2)
    for run in runs:
        style = "-" if run["iload"] > 0 else "--"
        label = f"{run['corner']}, {load_text(run)}, PM {run['figure']:.1f} deg"
        gain.semilogx(run["data"]["frequency"], run["data"]["gain_db"], style, color=COLORS[run["corner"]], label=label)
        phase.semilogx(run["data"]["frequency"], run["data"]["phase_deg"], style, color=COLORS[run["corner"]])
    gain.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(ncol=2, loc="lower left")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.set_title(caption(config, "loop", "Loop gain and phase at the FB probe"))
    save(plt, figure, path)


def plot_psrr(plt, config, sim_dir, path):
    runs = runs_of(sim_dir, "psrr", ["frequency", "rejection"], "psrr_100k_db")
    figure, (axes,) = new_figure(plt)
    for run in runs:
        label = f"{run['corner']}, {run['figure']:.1f} dB at 100 kHz"
        axes.semilogx(run["data"]["frequency"], run["data"]["rejection"], "-", color=COLORS[run["corner"]], label=label)
    axes.plot([10, 1e5, 1e5], [50, 20, 30], "kx", label="limits at DC and 100 kHz, and the feed-forward's 30 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    axes.set_title(caption(config, "psrr", "Rejection from VIN to VOUT"))
    save(plt, figure, path)


def plot_startup(plt, config, sim_dir, path):
    runs = runs_of(sim_dir, "startup", ["time", "vin", "vout"], "settle_us")
    figure, (axes,) = new_figure(plt)
    for run in runs:
        time_us = [t * 1e6 for t in run["data"]["time"]]
        color = COLORS[run["corner"]]
        axes.plot(time_us, run["data"]["vin"], ":", color=color, linewidth=0.8)
        axes.plot(time_us, run["data"]["vout"], "-", color=color, label=f"{run['corner']} VOUT, settled to 1% at {run['figure']:.1f} us")
    axes.plot([], [], "k:", linewidth=0.8, label="VIN, 0 to 3.3 V in 10 us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    axes.set_title(caption(config, "startup", "Start-up at 5 mA with VREF up before VIN"))
    save(plt, figure, path)


def plot_dropout(plt, config, sim_dir, path):
    runs = runs_of(sim_dir, "dropout", ["v-sweep", "vin", "vout"], "dropout_mv")
    figure, (axes,) = new_figure(plt)
    for run, color in zip(runs, ["tab:blue", "tab:red"]):
        label = f"{run['corner']}, {run['temp']:g} C, dropout {run['figure']:.1f} mV"
        axes.plot(run["data"]["vin"], run["data"]["vout"], "-", color=color, label=label)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    axes.set_title(caption(config, "dropout", "VOUT against VIN at 5 mA"))
    save(plt, figure, path)


def plot_step(plt, config, sim_dir, path, name, stimulus, figure_name, label, titles):
    """VOUT of each corner over a short lower axes with the stimulus of the first run."""
    runs = runs_of(sim_dir, name, ["time", "vout", stimulus], figure_name)
    figure, vout, lower = stacked_axes(plt)
    for run in runs:
        time_us = [t * 1e6 for t in run["data"]["time"]]
        vout.plot(time_us, run["data"]["vout"], color=COLORS[run["corner"]], label=label(run))
    lower.plot([t * 1e6 for t in runs[0]["data"]["time"]], runs[0]["data"][stimulus], color="black")
    vout.set_ylabel("VOUT (V)")
    lower.set_ylabel(titles[0])
    lower.set_xlabel("time (us)")
    vout.legend(loc="lower right")
    vout.set_title(caption(config, name, titles[1]))
    save(plt, figure, path)


def plot_load_step(plt, config, sim_dir, path):
    plot_step(plt, config, sim_dir, path, "load_step", "load_ma", "undershoot_mv",
              lambda run: f"{run['corner']}, VIN {run['vdd']:g} V, undershoot {run['figure']:.1f} mV",
              ("load set (mA)", "Load step 0.1 to 5 mA with 1 us edges"))


def plot_line(plt, config, sim_dir, path):
    plot_step(plt, config, sim_dir, path, "line", "vin", "line_step_mv",
              lambda run: f"{run['corner']}, largest step {run['figure']:.1f} mV",
              ("VIN (V)", "Line steps 2.5 to 3.6 V and back with 1 us edges"))


def plot_dip(plt, config, sim_dir, path):
    runs = runs_of(sim_dir, "dip", ["time", "vin", "vout", "pg"], "dip_overshoot_pct")
    figure, vout, pg = stacked_axes(plt)
    for run in runs:
        time_us = [t * 1e6 for t in run["data"]["time"]]
        color = COLORS[run["corner"]]
        vout.plot(time_us, run["data"]["vout"], "-", color=color,
                  label=f"{run['corner']} VOUT, overshoot {run['figure']:.2f} %")
        pg.plot(time_us, run["data"]["pg"], "-", color=color)
    time_us = [t * 1e6 for t in runs[0]["data"]["time"]]
    vout.plot(time_us, runs[0]["data"]["vin"], "k:", linewidth=0.8, label="VIN")
    vout.set_ylabel("voltage (V)")
    pg.set_ylabel("PG (V)")
    pg.set_xlabel("time (us)")
    vout.legend(loc="lower right")
    vout.set_title(caption(config, "dip", "VIN dip from 3.3 to 1.6 V for 20 us and its recovery"))
    save(plt, figure, path)


def plot_layout(plt, gds, image, size, path):
    """Title over the layout image that the klayout module rendered."""
    picture = plt.imread(image)
    height, width = picture.shape[:2]
    figure = plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    axes = figure.add_axes([(WIDTH_PX - width) / 2 / WIDTH_PX, 4 / HEIGHT_PX, width / WIDTH_PX, height / HEIGHT_PX])
    axes.imshow(picture, interpolation="none")
    axes.set_axis_off()
    figure.text(0.5, 1 - 6 / HEIGHT_PX, f"Drawn core ldo_core, {size}\n{gds}, in the kit's KLayout layer colours",
                ha="center", va="top", fontsize=8)
    save(plt, figure, path, tight=False)


# layout image, run under $PYTHON_EXE
def render_layout(gds, layer_properties, image):
    try:
        import klayout.lay as lay
    except ImportError:
        raise PlotError(f"{sys.executable} has no klayout module")
    if not Path(gds).is_file():
        raise PlotError(f"{gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), *LAYOUT_IMAGE_PX)
    if not Path(image).is_file():
        raise PlotError(f"klayout wrote no {image}")
    box = view.cellview(0).layout().top_cell().dbbox()
    print(f"{box.width():.1f} x {box.height():.1f} um")


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def layout_plot(plt, gds, sim_dir, path):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, so no Python with the klayout module is known")
    image = Path(sim_dir) / "layout" / "ldo_core.png"
    image.parent.mkdir(parents=True, exist_ok=True)
    image.unlink(missing_ok=True)
    properties = layer_properties()
    command = [python, __file__, "render", str(gds), str(image)] + ([str(properties)] if properties else [])
    print(" ".join(command), flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, text=True)
    size = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"[0-9.]+ x [0-9.]+ um", size):
        raise PlotError(f"the layout of {gds} was not rendered")
    plot_layout(plt, gds, image, size, path)


PLOTS = [
    ("loop_gain.png", plot_loop),
    ("psrr.png", plot_psrr),
    ("startup.png", plot_startup),
    ("dropout.png", plot_dropout),
    ("load_step.png", plot_load_step),
    ("dip.png", plot_dip),
    ("line_step.png", plot_line),
]


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("plots", help="run the plot benches and draw every plot")
    draw.add_argument("config")
    draw.add_argument("sim_dir")
    draw.add_argument("plot_dir")
    draw.add_argument("--gds", default="build/gds/ldo_core.gds")
    draw.add_argument("-j", "--jobs", type=int, default=3)
    draw.add_argument("--no-sim", action="store_true", help="draw from the runs already in SIM_DIR")
    render = commands.add_parser("render", help="the layout image alone, under a Python with the klayout module")
    render.add_argument("gds")
    render.add_argument("image")
    render.add_argument("layer_properties", nargs="?")
    args = parser.parse_args(argv[1:])

    try:
        if args.command == "render":
            render_layout(args.gds, args.layer_properties, args.image)
            return 0
        plt = pyplot()
        if not args.no_sim:
            simulate(args.config, args.sim_dir, args.jobs)

        # drawn beside the runs first, so that a failed plot leaves the plot folder as it was
        staging = Path(args.sim_dir) / "png"
        for file_name, plot in PLOTS:
            plot(plt, args.config, args.sim_dir, staging / file_name)
        layout_plot(plt, args.gds, args.sim_dir, staging / "layout.png")
        Path(args.plot_dir).mkdir(parents=True, exist_ok=True)
        for file_name in [name for name, _ in PLOTS] + ["layout.png"]:
            shutil.copyfile(staging / file_name, Path(args.plot_dir) / file_name)
            print(f"{Path(args.plot_dir) / file_name}")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
