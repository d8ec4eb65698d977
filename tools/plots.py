"""Datasheet plots of the receiver from the runs that `make plots` leaves in build/plots."""
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

UI = 2e-9
PATTERN_START = 4e-9
PATTERN_BITS = 127
BAND_EDGE = 350e6
EYE_STEP = 10e-12
# The .noise sweeps run at 68 points a decade to 350.1 MHz and end on their last point
# below it, 350.04 MHz.
NOISE_POINTS = 68
NOISE_STOP = 1e3 * 10 ** (math.floor(NOISE_POINTS * math.log10(350.1e6 / 1e3)) / NOISE_POINTS)
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100

CORE_CELLS = ("rgc_input", "fb_amp")


class PlotError(Exception):
    pass


def run_folder(runs, name, bench, point):
    path = os.path.join(runs, name, "spec", bench, point)
    if not os.path.isdir(path):
        raise PlotError(f"no run folder {path}")
    return path


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def read_columns(path, columns):
    """Columns of a wrdata file with its vector names on the first line, as float arrays."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty file")
    if lines[0] != list(columns):
        raise PlotError(f"{path}: header is '{' '.join(lines[0])}', expected '{' '.join(columns)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise PlotError(f"{path} row {number}: {len(columns)} values expected, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} row {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} row {number}: value not finite in '{' '.join(fields)}'")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, a curve needs at least 2")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: {columns[0]} does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_figure(path, name):
    """Last value printed as 'name = number' in a log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), re.MULTILINE)
    if not matches:
        raise PlotError(f"{path}: no figure {name}")
    try:
        value = float(matches[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} is '{matches[-1]}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {value}")
    return value


def netlist_label(cells_path):
    """What the run simulated, from the cells that signoff wrote beside its deck."""
    text = read_text(cells_path)
    extracted = [cell for cell in CORE_CELLS
                 if re.search(rf"^\* {cell}, extracted by Magic$", text, re.MULTILINE)]
    if len(extracted) == len(CORE_CELLS):
        return "transistor chain, RGC core extracted"
    if not extracted:
        return "transistor chain, schematic"
    raise PlotError(f"{cells_path}: only {', '.join(extracted)} of the RGC core is extracted")


def same_label(labels):
    if len(set(labels)) != 1:
        raise PlotError(f"the runs of one plot differ in their netlists: {', '.join(sorted(set(labels)))}")


def check_sweep(path, frequency, start, stop):
    """A log sweep from start to stop with no point missing: even steps, both ends there."""
    steps = np.diff(np.log10(frequency))
    if steps.max() - steps.min() > 1e-6 * steps.mean():
        raise PlotError(f"{path}: frequency steps are uneven, points are missing")
    if not math.isclose(frequency[0], start, rel_tol=1e-6):
        raise PlotError(f"{path}: starts at {frequency[0]:g} Hz, not {start:g} Hz")
    if not math.isclose(frequency[-1], stop, rel_tol=1e-6):
        raise PlotError(f"{path}: ends at {frequency[-1]:g} Hz, not {stop:g} Hz")


def crossing_value(x, y, at):
    """y at x = at on a log-x axis, linear between neighbours."""
    if not x[0] <= at <= x[-1]:
        raise PlotError(f"{at:g} lies outside the curve's {x[0]:g} to {x[-1]:g}")
    return float(np.interp(math.log10(at), np.log10(x), y))


# Loading and checks

def load_ac(runs, corner):
    folder = run_folder(runs, f"ac_{corner}", "ac", corner)
    data = os.path.join(folder, "ac.dat")
    curve = read_columns(data, ("frequency", "zdb", "rin"))
    check_sweep(data, curve["frequency"], 10e3, 5e9)
    log = os.path.join(folder, "run.log")
    run = {
        "corner": corner,
        "curve": curve,
        "z50": read_figure(log, "z50_dbohm"),
        "bw": read_figure(log, "bw_mhz") * 1e6,
        "rin_1m": read_figure(log, "rin_1m_ohm"),
        "label": netlist_label(os.path.join(folder, "cells.spice")),
    }

    # The marked -3 dB point is the bench's figure. It must lie on the curve read here.
    level = crossing_value(curve["frequency"], curve["zdb"], run["bw"])
    if abs(level - (run["z50"] - 3)) > 0.2:
        raise PlotError(f"{folder}: ac.dat is {level:.2f} dBOhm at bw_mhz, the log gives {run['z50'] - 3:.2f}")
    return run


def load_noise(runs):
    folder = run_folder(runs, "noise_tt", "noise", "tt")
    data = os.path.join(folder, "noise.dat")
    curve = read_columns(data, ("frequency", "dens"))
    check_sweep(data, curve["frequency"], 1e3, NOISE_STOP)
    if np.any(curve["dens"] <= 0):
        raise PlotError(f"{data}: density not positive")
    return {
        "frequency": curve["frequency"],
        "density": curve["dens"],
        "total": read_figure(os.path.join(folder, "run.log"), "in_rms_na"),
        "label": netlist_label(os.path.join(folder, "cells.spice")),
    }


def load_eye(runs, ipp):
    folder = run_folder(runs, "eye_tt", "eye", f"tt_ipp_{ipp:g}")
    wave = read_columns(os.path.join(folder, "eye.dat"), ("time", "outp", "outn", "vsup", "isup"))

    # second pattern period
    begin = PATTERN_START + PATTERN_BITS * UI
    end = PATTERN_START + 2 * PATTERN_BITS * UI
    slack = UI * 1e-4
    time = wave["time"]
    if time[0] > begin + slack or time[-1] < end - slack:
        raise PlotError(f"{folder}/eye.dat: {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns,"
                        f" the second pattern period is {begin * 1e9:.0f} to {end * 1e9:.0f} ns")
    keep = (time >= begin) & (time <= end)

    # The bench's transient steps 10 ps at most, so a longer gap is a lost row.
    gap = np.diff(time[keep]).max()
    if gap > EYE_STEP * 1.01:
        raise PlotError(f"{folder}/eye.dat: a gap of {gap * 1e12:.1f} ps,"
                        f" the transient steps {EYE_STEP * 1e12:.0f} ps at most")

    post = os.path.join(folder, "post.log")
    return {
        "ipp": ipp,
        "time": time[keep],
        "diff": wave["outp"][keep] - wave["outn"][keep],
        "height": read_figure(post, "height_mv"),
        "ddj": read_figure(post, "ddj_ui"),
        "label": netlist_label(os.path.join(folder, "cells.spice")),
    }


def load_sweep(runs, root):
    folder = run_folder(runs, "mb_sweep_tt", "mb_sweep", "tt")
    log = os.path.join(folder, "command.log")
    points = re.findall(r"^MB (\S+) um: (\S+) nA;", read_text(log), re.MULTILINE)
    if len(points) < 2:
        raise PlotError(f"{log}: {len(points)} MB widths, a curve needs at least 2")
    try:
        width, noise = (np.array([float(value) for value in column]) for column in zip(*points))
    except ValueError:
        raise PlotError(f"{log}: an MB line holds no number") from None
    if np.any(np.diff(width) <= 0) or np.any(width <= 0) or np.any(noise <= 0):
        raise PlotError(f"{log}: widths not increasing or values not positive")

    # MB as drawn, every finger on its one instance line
    cell = os.path.join(root, "cells", "rgc_input.spice")
    match = re.search(r"^xmb\s.*?\bw=(\S+)", read_text(cell), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{cell}: no width on xmb")
    chosen = float(match.group(1))

    # The sweep prints its widths to 0.1 um.
    found = np.flatnonzero(np.isclose(width, chosen, rtol=0, atol=0.051))
    if len(found) != 1:
        raise PlotError(f"{log}: the sweep has no point at the chosen width of {chosen:g} um")
    return {
        "width": width,
        "noise": noise,
        "chosen": chosen,
        "chosen_noise": noise[found[0]],
        "ratio": read_figure(log, "noise_ratio"),
        "label": netlist_label(os.path.join(folder, "cells.spice")),
    }


# Drawing

def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI,
                             sharey=columns > 1)
    return fig, axes


def plain_log_axis(axis, ticks):
    """Log axis labelled with plain numbers at the given ticks."""
    low, high = axis.get_view_interval()
    axis.set_ticks([tick for tick in ticks if low <= tick <= high])
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())


CORNER_STYLE = {"tt": ("tab:blue", "-"), "ss_hot": ("tab:red", "--")}
CORNER_NAME = {"tt": "tt (1.8 V, 27 C)", "ss_hot": "ss_hot (1.71 V, 125 C)"}


def corner_curves(axis, ac_runs, edge, draw):
    """The band edge, then one curve of each corner, drawn by draw(curve, run, color, style)."""
    axis.axvline(BAND_EDGE, color="0.4", linewidth=1, linestyle=":", label=edge)
    for run in ac_runs:
        color, style = CORNER_STYLE[run["corner"]]
        draw(run["curve"], run, color, style)


def plot_transimpedance(ac_runs):
    fig, axis = figure()

    def draw(curve, run, color, style):
        axis.semilogx(curve["frequency"], curve["zdb"], color=color, linestyle=style,
                      label=f"{CORNER_NAME[run['corner']]}, {run['z50']:.1f} dBOhm at 50 MHz")
        axis.plot(run["bw"], run["z50"] - 3, "o", color=color, markersize=5,
                  label=f"-3 dB at {run['bw'] / 1e6:.0f} MHz")

    corner_curves(axis, ac_runs, "350 MHz, least bandwidth", draw)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance to the converter output (dBOhm)")
    axis.set_title(f"TIA and converter, {ac_runs[0]['label']}", fontsize=10)
    axis.set_ylim(0, max(run["z50"] for run in ac_runs) + 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower center")
    return fig


def plot_noise(noise):
    fig, axis = figure()
    axis.loglog(noise["frequency"], noise["density"], color="tab:blue",
                label=f"tt (1.8 V, 27 C), {noise['total']:.0f} nA rms over the points shown,"
                f" 1 kHz to {NOISE_STOP / 1e6:.0f} MHz")
    axis.set_xlim(1e3, BAND_EDGE)
    plain_log_axis(axis.yaxis, (10, 20, 30, 50, 100, 200))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/$\\sqrt{\\mathrm{Hz}}$)\n"
                    "converter output noise over |Z| at 50 MHz", fontsize=9)
    axis.set_title(f"Input-referred noise density, {noise['label']}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return fig


def folded(eye):
    """outp - outn over 2 UI windows, NaN between windows so that no line wraps."""
    span = 2 * UI
    offset = eye["time"] - PATTERN_START
    window = np.floor(offset / span + 1e-9)
    phase = (offset - window * span) * 1e9
    diff = eye["diff"] * 1e3
    breaks = np.flatnonzero(np.diff(window) != 0) + 1
    return np.insert(phase, breaks, np.nan), np.insert(diff, breaks, np.nan)


def plot_eye(eyes):
    fig, axes = figure(2)
    for axis, eye in zip(axes, eyes):
        phase, diff = folded(eye)
        axis.plot(phase, diff, color="tab:blue", linewidth=0.5, alpha=0.5)
        axis.set_xlim(0, 2 * UI * 1e9)
        axis.set_xlabel("time folded over 2 UI (ns)")
        axis.set_title(f"{eye['ipp'] * 1e6:.0f} uApp: height {eye['height']:.0f} mV, "
                       f"DDJ {eye['ddj']:.3f} UI", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    fig.suptitle(f"PRBS7 eye at 500 Mb/s, tt (1.8 V, 27 C), {eyes[0]['label']}", fontsize=10)
    return fig


def plot_sweep(sweep):
    fig, axis = figure()
    axis.semilogx(sweep["width"], sweep["noise"], "o-", color="tab:blue", markersize=4,
                  label="tt (1.8 V, 27 C)")
    axis.plot(sweep["chosen"], sweep["chosen_noise"], "s", color="tab:red", markersize=8,
              fillstyle="none", label=f"MB as drawn, {sweep['chosen']:g} um, "
              f"{sweep['ratio']:.4f} times the least noise")
    axis.set_xlabel("MB width, all fingers (um)")
    axis.set_ylabel(f"input noise, 1 kHz to {NOISE_STOP / 1e6:.0f} MHz (nA rms)")
    axis.set_title(f"Input noise against MB width, {sweep['label']}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return fig


def plot_input_impedance(ac_runs):
    fig, axis = figure()

    def draw(curve, run, color, style):
        axis.loglog(curve["frequency"], curve["rin"], color=color, linestyle=style,
                    label=f"{CORNER_NAME[run['corner']]}, {run['rin_1m']:.1f} Ohm at 1 MHz")

    corner_curves(axis, ac_runs, "350 MHz", draw)
    plain_log_axis(axis.yaxis, (10, 20, 50, 100, 200, 500))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|input impedance| (Ohm), photodiode excluded")
    axis.set_title(f"Receiver input impedance, {ac_runs[0]['label']}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    return fig


def provenance(root):
    def git(*arguments):
        result = subprocess.run(["git", "-C", root, *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain"):
        commit += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return commit, date


def main(runs, doc):
    root = os.getcwd()
    commit, date = provenance(root)

    ac_runs = [load_ac(runs, corner) for corner in ("tt", "ss_hot")]
    noise = load_noise(runs)
    eyes = [load_eye(runs, ipp) for ipp in (10e-6, 500e-6)]
    sweep = load_sweep(runs, root)
    same_label([run["label"] for run in ac_runs])
    same_label([eye["label"] for eye in eyes])

    plots = {
        "plot_transimpedance.png": plot_transimpedance(ac_runs),
        "plot_noise.png": plot_noise(noise),
        "plot_eye.png": plot_eye(eyes),
        "plot_mb_sweep.png": plot_sweep(sweep),
        "plot_input_impedance.png": plot_input_impedance(ac_runs),
    }

    # Each picture goes to a temporary name first, so that a failure leaves the old set whole.
    written = []
    try:
        for name, fig in plots.items():
            fig.tight_layout()
            temporary = os.path.join(doc, f".{name}.tmp")
            written.append((temporary, os.path.join(doc, name)))
            fig.savefig(temporary, dpi=DPI, format="png", metadata={"Software": None})
            plt.close(fig)
        for temporary, path in written:
            os.replace(temporary, path)
    finally:
        for temporary, _ in written:
            if os.path.exists(temporary):
                os.remove(temporary)

    with open(os.path.join(runs, "made.txt"), "w", encoding="utf-8") as handle:
        handle.write(f"Plots in {doc}/ made from commit {commit} on {date}.\n")
        for _, path in written:
            handle.write(f"{path}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS DOC")
    try:
        main(sys.argv[1], sys.argv[2])
    except PlotError as error:
        sys.exit(f"plots: {error}")
