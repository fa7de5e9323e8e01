import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DPI = 100
PERIOD = 500e-9
LAYOUT_CELLS = ("booster", "input_switches", "hold_capacitors", "clock_generator")
MACRO = "sampler"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LAYOUT_PIXELS = (900, 700)
FLOOR = -160

# measure.common and matplotlib are imported inside the functions, because the
# child process that renders a layout runs in a Python without them
sys.path.insert(0, str(ROOT))


class PlotError(Exception):
    pass


# run folders

def wave_file(folder, bench):
    # a folder holding wave.txt, or the --out folder of a signoff sim run with
    # exactly one corner of the bench in it
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    if (folder / "wave.txt").is_file():
        return folder / "wave.txt"
    found = sorted(folder.glob(f"spec/{bench}/*/wave.txt"))
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} waveforms of the {bench} bench, exactly one is needed")
    return found[0]


def read_wave(path, names):
    from measure.common import MeasureError, read_wave as read

    try:
        return read(path, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def figure(rows=1, columns=1, size=(7, 4.2), **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=size, **options)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(fig, path, source, colors=None):
    import matplotlib.pyplot as plt

    fig.text(0.99, 0.01, f"from {source}", ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    if colors:
        # the layer stipples make a full-colour layout image several hundred
        # kilobytes, so it is stored with a palette
        from PIL import Image

        fig.set_dpi(DPI)
        fig.canvas.draw()
        pixels = np.asarray(fig.canvas.buffer_rgba())[:, :, :3]
        Image.fromarray(pixels).quantize(colors=colors).save(path, optimize=True)
    else:
        fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return [path]


def spans(axis, time, signal, level, color, label):
    from measure.common import pulses

    for k, (start, stop) in enumerate(zip(*pulses(time, signal, level))):
        axis.axvspan(start, stop, color=color, alpha=0.15, lw=0, label=label if k == 0 else None)


# step response

def step_response(folder, output):
    from measure.common import edges

    path = wave_file(folder, "step")
    wave = read_wave(path, ("vdd", "clk", "p2", "vin", "vout"))
    time = wave["time"]
    vin = wave["vin"]

    crossings = np.sort(np.concatenate(edges(time, vin, 0.5 * (vin.min() + vin.max()))))
    if crossings.size == 0 or np.ptp(vin) < 0.5:
        raise PlotError(f"{path}: vin has no full-scale step")
    step = crossings[0]
    window = (time > step - 2 * PERIOD) & (time < step + 3 * PERIOD)
    if not window.any():
        raise PlotError(f"{path}: nothing recorded around the step at {step:g} s")

    fig, axis = figure()
    t = time[window]
    level = 0.5 * np.mean(wave["vdd"])
    spans(axis, 1e6 * time, wave["clk"], level, "tab:green", "track (clk high)")
    spans(axis, 1e6 * time, wave["p2"], level, "tab:orange", "hold (p2 high)")
    axis.set_xlim(1e6 * t[0], 1e6 * t[-1])
    axis.plot(1e6 * t, vin[window], color="0.5", ls="--", lw=1, label="input, inp - inn")
    axis.plot(1e6 * t, wave["vout"][window], color="tab:blue", lw=1.2, label="output, outp - outn")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (V)")
    axis.set_title("Full-scale step, differential output")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=4, fontsize=8, frameon=False)
    axis.grid(alpha=0.3)
    return save(fig, output / "step_response.png", shown(path.parent))


# booster cycle

def booster_cycle(folder, output):
    from measure.common import edges, marker_windows, threshold

    path = wave_file(folder, "booster")
    names = ("vdd", "clk", "case", "vb_track", "vb_early", "gate_track", "gate_early", "p2")
    wave = read_wave(path, names)
    time = wave["time"]

    # the last complete cycle of the first marker window, normal operation
    windows = marker_windows(wave["case"])
    if 1 not in windows:
        raise PlotError(f"{path}: no marker window of normal operation")
    first, last = time[windows[1][0]], time[windows[1][1] - 1]
    rising = edges(time, wave["clk"], threshold(wave))[0]
    starts = rising[(rising >= first) & (rising + PERIOD <= last)]
    if starts.size == 0:
        raise PlotError(f"{path}: no complete clock cycle in normal operation")
    start = starts[-1]
    inside = (time >= start) & (time <= start + PERIOD)
    t = 1e9 * (time[inside] - start)

    fig, (rails, gates) = figure(2, 1, size=(7, 5.2), sharex=True)
    rails.plot(t, wave["vdd"][inside], color="0.3", lw=1, label="vdd")
    rails.plot(t, wave["vb_track"][inside], color="tab:blue", lw=1.2, label="vb, track booster")
    rails.plot(t, wave["vb_early"][inside], color="tab:red", lw=1.2, ls="--", label="vb, early booster")
    rails.set_ylabel("rail (V)")
    rails.set_title("Boosters over one cycle, from the rising edge of clk")
    gates.plot(t, wave["gate_track"][inside], color="tab:blue", lw=1.2, label="gt")
    gates.plot(t, wave["gate_early"][inside], color="tab:red", lw=1.2, ls="--", label="ge")
    gates.plot(t, wave["p2"][inside], color="tab:green", lw=1.2, label="p2")
    gates.set_ylabel("switch gate (V)")
    gates.set_xlabel("time (ns)")
    for axis in (rails, gates):
        axis.legend(loc="center right", fontsize=8)
        axis.grid(alpha=0.3)
    return save(fig, output / "booster_cycle.png", shown(path.parent))


# drawn cells

def render_layout(gds, properties, png):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *LAYOUT_PIXELS)


def layout_tools(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise PlotError(f"{properties}: no such file")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set; it names the Python that has KLayout's module")
    return properties, python


def layout_image(gds, properties, python):
    import matplotlib.image

    # klayout is imported only by a child process, in the Python that has it
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file, run make layout first")
    with tempfile.TemporaryDirectory() as scratch:
        png = Path(scratch) / "cell.png"
        result = subprocess.run([python, __file__, "--render", str(gds), str(properties), str(png)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not png.is_file():
            raise PlotError(f"{gds}: rendering failed: {result.stderr.strip()[-300:]}")
        image = matplotlib.image.imread(png)[:, :, :3]

    # crop the white margin that zoom_fit leaves around a cell of another aspect ratio
    ink = image < 0.99
    rows = np.flatnonzero(ink.any(axis=(1, 2)))
    columns = np.flatnonzero(ink.any(axis=(0, 2)))
    if rows.size == 0:
        raise PlotError(f"{gds}: the rendered cell is empty")
    return image[max(rows[0] - 10, 0):rows[-1] + 10, max(columns[0] - 10, 0):columns[-1] + 10]


def layouts(folder, output):
    properties, python = layout_tools(folder)
    written = []
    for cell in LAYOUT_CELLS:
        gds = Path(folder) / f"{cell}.gds"
        image = layout_image(gds, properties, python)
        height = np.clip(6 * image.shape[0] / image.shape[1] + 0.8, 2.5, 6.5)
        fig, axis = figure(size=(6, height))
        axis.imshow(image, interpolation="antialiased")
        axis.set_axis_off()
        axis.set_title(f"{cell}, drawn")
        written += save(fig, output / f"layout_{cell}.png", shown(gds), colors=128)
    return written


def macro_layout(folder, output):
    # the whole macro at a smaller scale than the leaf cells, with fewer colours
    gds = Path(folder) / f"{MACRO}.gds"
    image = layout_image(gds, *layout_tools(folder))
    height = np.clip(4.5 * image.shape[0] / image.shape[1] + 0.8, 2.5, 6.5)
    fig, axis = figure(size=(4.5, height))
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title(f"{MACRO}, the whole macro drawn")
    return save(fig, output / f"layout_{MACRO}.png", shown(gds), colors=64)


# spectra
#
# The model bench writes each record as text: the header line "time vin vout",
# then one line for each sample of a coherent record, the differential input
# and held output in volts. The spectrum of vout is shown against its tone.

def read_spectrum(path, points):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
    if header != ["time", "vin", "vout"]:
        raise PlotError(f"{path}: first line must be 'time vin vout'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 3:
        raise PlotError(f"{path}: rows hold {data.shape[1]} values, 3 are needed")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: value not finite")
    if data.shape[0] != points:
        raise PlotError(f"{path}: {data.shape[0]} samples, a {points}-point record is needed")

    power = np.abs(np.fft.rfft(data[:, 2])) ** 2
    tone = 1 + np.argmax(power[1:])
    magnitude = 10 * np.log10(np.maximum(power / power[tone], 1e-30))
    return np.arange(power.size), magnitude


def spectrum_pair(transistor_file, model_file, output, name="spectrum_64.png"):
    transistors = read_spectrum(transistor_file, 64)
    model = read_spectrum(model_file, 64)
    floor = max(min(np.min(transistors[1][1:]), np.min(model[1][1:])), FLOOR) - 5

    fig, axes = figure(1, 2, size=(8, 3.8), sharey=True)
    for axis, (bins, magnitude), label in zip(axes, (transistors, model), ("transistors", "model")):
        axis.vlines(bins, floor, np.maximum(magnitude, floor), color="tab:blue", lw=1.2)
        axis.plot(bins, magnitude, "o", color="tab:blue", ms=2.5)
        axis.set_title(f"64-point spectrum, {label}")
        axis.set_xlabel("bin")
        axis.set_xlim(-1, 33)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(floor, 5)
    axes[0].set_ylabel("magnitude (dBc)")
    return save(fig, output / name, f"{shown(transistor_file)} and {shown(model_file)}")


def model_spectrum(model_file, output, name="spectrum_4096.png"):
    bins, magnitude = read_spectrum(model_file, 4096)
    fig, axis = figure()
    axis.plot(bins / 4096, magnitude, color="tab:blue", lw=0.8)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("magnitude (dBc)")
    axis.set_title("4096-point spectrum, model")
    axis.set_xlim(0, 0.5)
    axis.grid(alpha=0.3)
    return save(fig, output / name, shown(model_file))


# command line

def parser():
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="plots for the datasheet")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="folder the PNG files are written to (default doc/)")
    parser.add_argument("--step", metavar="RUN", help="run folder of the step bench")
    parser.add_argument("--booster", metavar="RUN",
                        help="run folder of the booster bench of signoff/sampler.toml")
    parser.add_argument("--layout", metavar="FOLDER", help="folder holding the cells' GDS (build/layout)")
    parser.add_argument("--macro", metavar="FOLDER", help="folder holding the macro's GDS (build/layout)")
    parser.add_argument("--spectrum-64", nargs=2, metavar=("TRANSISTORS", "MODEL"),
                        help="64-point records of the transistors and of the model, from a model bench run")
    parser.add_argument("--spectrum-4096", metavar="MODEL", help="4096-point record of the model, from a model bench run")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--render"]:
        render_layout(*argv[1:4])
        return

    args = parser().parse_args(argv)
    jobs = [(args.step, step_response), (args.booster, booster_cycle), (args.layout, layouts),
            (args.macro, macro_layout),
            (args.spectrum_64, lambda files, output: spectrum_pair(*files, output)),
            (args.spectrum_4096, model_spectrum)]
    jobs = [(source, plot) for source, plot in jobs if source]
    if not jobs:
        sys.exit("doc/plots.py: no run folder given")

    # every source is checked before the first plot is written
    sources = [Path(path) for source, _ in jobs for path in ([source] if isinstance(source, str) else source)]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        sys.exit(f"doc/plots.py: no such run folder or file: {', '.join(missing)}")
    if not args.out.is_dir():
        sys.exit(f"doc/plots.py: {args.out}: no such output folder")

    try:
        for source, plot in jobs:
            for path in plot(source, args.out):
                print(f"plots: {shown(path)}")
    except PlotError as error:
        sys.exit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main()
