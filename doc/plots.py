"""The datasheet's curves, drawn from the sweep and model load-pull runs."""

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from aqc24 import ngspice, noise, sparams
from aqc24.ngspice import SimulationError

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
COLOURS = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
PORTS = ("tx", "ant", "rx")
VOLTAGES = [f"v({port})" for port in PORTS]
POINTS = 81
CODES = range(8)

# name: (row, column) of S, limit in dB
CURVES = {"S31": ((2, 0), -25.0), "S32": ((2, 1), 3.0), "S22": ((1, 1), -8.0)}
NF_LIMIT_DB = 11.0

# line styles
BAND = {"xmin": 24.0, "xmax": 24.25, "color": "0.85", "label": "band 24.0 to 24.25 GHz"}
LIMIT = {"color": "k", "linestyle": "--", "linewidth": 1}
CHOSEN = {"marker": "o", "markersize": 9, "fillstyle": "none", "linestyle": "none"}
matplotlib.rcParams.update({"font.size": 9, "legend.fontsize": 7, "axes.titlesize": 9, "axes.grid": True,
                            "grid.color": "0.88", "grid.linewidth": 0.6})


# readers
def corner_run(folder):
    sweeps = [ngspice.read_table(folder / f"sweep_{port}.txt", VOLTAGES, rows=POINTS) for port in PORTS]
    searches = [ngspice.read_table(folder / f"search{code}.txt", VOLTAGES, rows=1) for code in CODES]
    log = folder / "command.log"
    chosen = {int(code) for code in re.findall(r"(?m)^code = (\d+)\s*$", log.read_text())}
    if len(chosen) != 1 or not chosen <= set(CODES):
        raise SimulationError(f"{log} does not name one trim code (found {sorted(chosen) or 'none'})")
    raw = folder / "sweep_noise.raw"
    vectors = ngspice.read_raw(raw)
    spectrum = vectors.get("inoise_spectrum", numpy.zeros(0))
    if "frequency" not in vectors or len(spectrum) != POINTS or numpy.any(spectrum <= 0):
        raise SimulationError(f"{raw} lacks frequency or {POINTS} positive points of inoise_spectrum")
    matrix = sparams.from_drives([[volts[name] for name in VOLTAGES] for _, volts in sweeps])
    return {"sweep": (sweeps[0][0] / 1e9, matrix),
            "search": (numpy.array([sparams.db(volts["v(rx)"][0]) for _, volts in searches]), chosen.pop()),
            "noise": (vectors["frequency"] / 1e9, noise.figure_db(spectrum))}


def read_csv(path, columns, least, most=None):
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    header = [word.strip() for word in lines[0].split(",")] if lines else []
    if header != columns:
        raise SimulationError(f"{path} is empty or its header is not {','.join(columns)}")
    if not least <= len(lines) - 1 <= (most or len(lines)):
        raise SimulationError(f"{path} has {len(lines) - 1} rows")
    rows = [line.split(",") for line in lines[1:]]
    if any(len(row) != len(columns) for row in rows):
        raise SimulationError(f"{path} has a row of the wrong width")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}


def loadpull(folder):
    present = {path.name for path in folder.iterdir() if path.is_dir()}
    corners = [corner for corner in CORNERS if corner in present] + sorted(present - set(CORNERS))
    if not corners:
        raise SimulationError(f"{folder} holds no corner")
    results = {}
    for corner in corners:
        circle = read_csv(folder / corner / "loadpull.csv", ["angle_deg", "gamma_re", "gamma_im", "s31_model_db"], 12)
        if not numpy.allclose(numpy.hypot(circle["gamma_re"], circle["gamma_im"]), 1 / 3, rtol=0.01):
            raise SimulationError(f"{folder / corner / 'loadpull.csv'} does not keep |gamma| at 1/3")
        check = read_csv(folder / corner / "loadpull_check.csv", ["angle_deg", "s31_model_db", "s31_transistors_db"],
                         1, 1)
        order = numpy.argsort(circle["angle_deg"])
        results[corner] = (circle["angle_deg"][order], circle["s31_model_db"][order], check)
    return results


# drawing
def figure(label, rows=1):
    canvas = FigureCanvasAgg(Figure(figsize=(6.4, 4.2), dpi=100))
    canvas.figure.text(0.01, 0.01, f"made by doc/plots.py from {label}", fontsize=6, color="0.35", wrap=True)
    return canvas.figure, canvas.figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]


def save(fig, out, name, handles, labels):
    legend = fig.legend(handles, labels, loc="center right")
    fig.tight_layout(rect=(0, 0.04, 0.99 - legend.get_window_extent().width / fig.bbox.width, 1))
    fig.savefig(out / name)
    print(out / name)


def draw(runs, circles, out, label):
    frequency, matrix = runs["tt"]["sweep"]
    fig, (axes,) = figure(label)
    axes.axvspan(**BAND)
    for index, (name, ((row, column), limit)) in enumerate(CURVES.items()):
        axes.plot(frequency, sparams.db(matrix[:, row, column]), color=f"C{index}", label=f"|{name}|")
        axes.axhline(limit, color=f"C{index}", linestyle="--", linewidth=1, label=f"{name} limit")
    axes.set(xlabel="frequency (GHz)", ylabel="magnitude (dB)", title="S-parameters at tt, chosen trim code")
    save(fig, out, "sparams_tt.png", *axes.get_legend_handles_labels())

    fig, panels = figure(label, rows=3)
    for axes, (name, ((row, column), limit)) in zip(panels, CURVES.items()):
        axes.axvspan(**BAND)
        for corner, result in runs.items():
            frequency, matrix = result["sweep"]
            axes.plot(frequency, sparams.db(matrix[:, row, column]), color=COLOURS.get(corner), label=corner)
        axes.axhline(limit, **LIMIT, label="limit")
        axes.set_ylabel(f"|{name}| (dB)")
    panels[0].set_title("S-parameters at every corner, chosen trim code")
    panels[-1].set_xlabel("frequency (GHz)")
    save(fig, out, "sparams_corners.png", *panels[0].get_legend_handles_labels())

    # The search runs at 27 C and 2.5 V, so corners that differ only in temperature and supply give the
    # same curve. Such corners are drawn once, under a shared label.
    groups = {}
    for corner, result in runs.items():
        s31_db, chosen = result["search"]
        groups.setdefault((tuple(numpy.round(s31_db, 6)), chosen), []).append(corner)
    fig, (axes,) = figure(label)
    for (s31_db, chosen), corners in groups.items():
        axes.plot(CODES, s31_db, marker="o", markersize=3, color=COLOURS[corners[0]],
                  label=f"{', '.join(corners)} (code {chosen})")
        axes.plot(chosen, s31_db[chosen], **CHOSEN, color=COLOURS[corners[0]])
    axes.axhline(CURVES["S31"][1], **LIMIT, label="S31 limit")
    axes.set(xlabel="trim code", ylabel="|S31| at 24.125 GHz (dB)", xticks=list(CODES),
             title="TX-to-RX isolation against trim code, 27 C and 2.5 V")
    handles, labels = axes.get_legend_handles_labels()
    save(fig, out, "s31_code.png", handles + [Line2D([], [], **CHOSEN, color="k")], labels + ["chosen code"])

    fig, (axes,) = figure(label)
    axes.axvspan(**BAND)
    for corner, result in runs.items():
        axes.plot(*result["noise"], color=COLOURS.get(corner), label=corner)
    axes.axhline(NF_LIMIT_DB, **LIMIT, label="NF limit")
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="RX noise figure, chosen trim code")
    save(fig, out, "nf.png", *axes.get_legend_handles_labels())

    fig, (axes,) = figure(label)
    for corner, (angle, model_db, check) in circles.items():
        line, = axes.plot(angle, model_db, color=COLOURS.get(corner), label=corner)
        axes.plot(check["angle_deg"], check["s31_transistors_db"], marker="D", color=line.get_color(), linestyle="none")
    axes.set(xlabel="antenna reflection angle (deg)", ylabel="|S31| of the model (dB)",
             title="S31 on a 2:1 VSWR circle at the antenna (|gamma| = 1/3)")
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="k"), Line2D([], [], marker="D", color="k", linestyle="none")]
    save(fig, out, "loadpull.png", handles, labels + ["model", "transistors"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, required=True, help="spec/sweep folder of the sweep bench")
    parser.add_argument("--loadpull", type=pathlib.Path, required=True, help="spec/model_loadpull folder")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the command and commit that made the runs")
    args = parser.parse_args()

    # every file is read before any PNG is written, so a bad run leaves the old plots in place
    try:
        runs = {corner: corner_run(args.runs / corner) for corner in CORNERS}
        circles = loadpull(args.loadpull)
    except FileNotFoundError as error:
        sys.exit(f"doc/plots.py: {error.filename} is missing")
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"doc/plots.py: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    draw(runs, circles, args.out, args.label)


if __name__ == "__main__":
    main()
