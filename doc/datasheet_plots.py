"""Datasheet curves and results table, from one sign-off run of signoff/priquench.toml.

usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER | datasheet_plots.py --table RUN_FOLDER
RUN_FOLDER is build/signoff/priquench of that run; every figure and waveform is read from it.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model.waves import BlockError, read_waves  # noqa: E402
import threshold  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
AMPLITUDES_MV = [100, 150, 200]
FIRST_GATE = 250e-9  # the gate slots of benches/pixel.sp
PERIOD = 50e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RESIDUE = re.compile(r"^trim residue: code (\d+) top (\S+) bottom (\S+)$")


class PlotError(Exception):
    pass


def log_figures(path):
    """Every 'name = number' line of a run's log; a garbled number fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure '{line.strip()}'") from None
    return found


def figure(folder, names, bench, corner, name):
    """One figure of a bench at a corner, from its deck's log or its post script's log."""
    found = {}
    for log in names:
        path = Path(folder, "spec", bench, corner, log)
        if path.is_file():
            found.update(log_figures(path))
    if name not in found:
        raise PlotError(f"{bench} at {corner} printed no {name}")
    return found[name]


def trim_residues(path):
    """Signed opening-edge residue (positive plus negative peak) by trim code, in volts."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    residues = {}
    for line in path.read_text().splitlines():
        match = RESIDUE.match(line.strip())
        if match:
            code, top, bottom = int(match.group(1)), float(match.group(2)), float(match.group(3))
            residues[code] = top + bottom
    if not residues:
        raise PlotError(f"{path} holds no trim residue")
    return dict(sorted(residues.items()))


def read_curves(path):
    """The model bench's curves by name, as (x, delay_ps) rows sorted by x. The amplitude curve's
    x is the amplitude in mV and the arrival curve's the arrival after GATE in ns. An empty delay
    is an avalanche that the model does not detect, and is left out."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    axes = {"amplitude": "amplitude_mv", "arrival": "arrival_ns"}
    curves = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                x = float(row[axes[row["curve"]]])
                if row["delay_ps"].strip():
                    curves.setdefault(row["curve"], []).append((x, float(row["delay_ps"])))
            except (KeyError, TypeError, ValueError, AttributeError):
                raise PlotError(f"{path}: unreadable row {row}") from None
    if set(curves) != set(axes):
        raise PlotError(f"{path} lacks a curve")
    return {name: np.array(sorted(points)) for name, points in curves.items()}


def edge_half_ns(folder, corner):
    """The opening edge's 50 % point after GATE, from edgearr's trim search at the corner."""
    path = Path(folder, "spec", "edgearr", corner, "run.log")
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = re.findall(r"(?m)^edge_delay_ps\s*=\s*(\S+)", path.read_text())
    if not found:
        raise PlotError(f"{path} holds no edge_delay_ps")
    try:
        return float(found[-1]) / 1e3
    except ValueError:
        raise PlotError(f"{path}: unreadable edge_delay_ps") from None


def marked_gate(waves, mark):
    """Opening time of the one gate slot that a search bench marked with mark (read 1 ns before it)."""
    if "time" not in waves or "v(mark)" not in waves:
        raise PlotError("the waveforms hold no v(mark)")
    time, marks = waves["time"], waves["v(mark)"]
    slots = FIRST_GATE + PERIOD * np.arange(int((time[-1] - FIRST_GATE) // PERIOD) + 1)
    found = [opens for opens in slots if abs(np.interp(opens - 1e-9, time, marks) - mark) < 0.25]
    if len(found) != 1:
        raise PlotError(f"{len(found)} gates marked {mark}, not one")
    return float(found[0])


def plot_delay(folder, out, pyplot):
    figure_amplitude, axis_amplitude = pyplot.subplots(figsize=(4.6, 3.2))
    figure_arrival, axis_arrival = pyplot.subplots(figsize=(4.6, 3.2))
    for corner in CORNERS:
        colour = COLOURS[corner]
        curves = read_curves(Path(folder, "spec", "model", corner, "model_curves.csv"))
        amplitude, arrival = curves["amplitude"], curves["arrival"]
        axis_amplitude.plot(amplitude[:, 0], amplitude[:, 1], color=colour, label=corner)
        points = [figure(folder, ["post.log"], "aval", corner, f"delay_{mv}mv_ps") for mv in AMPLITUDES_MV]
        axis_amplitude.plot(AMPLITUDES_MV, points, "o", color=colour)
        axis_arrival.plot(arrival[:, 0], arrival[:, 1], color=colour, label=corner)
        early = figure(folder, ["post.log"], "edgearr", corner, "delay_early_ps")
        middle = figure(folder, ["post.log"], "edgearr", corner, "delay_mid_ps")
        axis_arrival.plot([1.0 + edge_half_ns(folder, corner), 5.0], [early, middle], "o", color=colour)
    axis_amplitude.axhline(1500, color="grey", linestyle="--", linewidth=0.8)
    axis_amplitude.set_xlabel("avalanche amplitude (mV)")
    axis_amplitude.set_ylabel("detection delay (ps)")
    axis_amplitude.legend(fontsize=7)
    axis_amplitude.set_title("mid-gate: model (lines), extracted (points)", fontsize=8)
    axis_arrival.set_xlabel("avalanche onset after GATE (ns)")
    axis_arrival.set_ylabel("detection delay, 150 mV (ps)")
    axis_arrival.legend(fontsize=7)
    axis_arrival.set_title("model (lines), extracted (points)", fontsize=8)
    save(figure_amplitude, Path(out, "delay_amplitude.png"))
    save(figure_arrival, Path(out, "delay_arrival.png"))


def plot_opening_edge(folder, out, pyplot, corner="tt"):
    try:
        waves = read_waves(Path(folder, "spec", "aval", corner, "aval.dat"))
    except BlockError as error:
        raise PlotError(f"aval at {corner}: {error}") from None
    time = waves["time"]
    opens = marked_gate(waves, 150)
    chosen = (time > opens - 0.5e-9) & (time < opens + 4e-9)
    if not chosen.any():
        raise PlotError("the aval run holds no opening edge")
    moment = 1e9 * (time[chosen] - opens)
    real, dummy = 1e3 * waves["v(xafe.sense_r)"][chosen], 1e3 * waves["v(xafe.sense_d)"][chosen]
    drawing, axis = pyplot.subplots(figsize=(4.6, 3.2))
    axis.plot(moment, real, label="SENSE_R")
    axis.plot(moment, dummy, label="SENSE_D", linestyle="--")
    axis.plot(moment, real - dummy, label="difference", color="black")
    axis.axhline(40, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time from GATE (ns)")
    axis.set_ylabel("sense node (mV)")
    axis.set_title(f"opening edge, trimmed, extracted core, {corner}", fontsize=8)
    axis.legend(fontsize=7)
    save(drawing, Path(out, "opening_edge.png"))


def threshold_trips(folder, corner):
    """Trip points of the codes that the threshold bench tripped at a corner, in mV, by code."""
    found = {}
    for name in (threshold.STEPS_FILE, threshold.TOP_FILE):
        try:
            waves = threshold.read_waves(Path(folder, "spec", "threshold", corner, name))
        except threshold.MeasureError as error:
            raise PlotError(f"threshold at {corner}: {error}") from None
        found.update({code: trip for code, trip, *_ in threshold.trips(waves)})
    if not found:
        raise PlotError(f"threshold at {corner}: no code tripped")
    return found


def plot_threshold(folder, out, pyplot):
    drawing, axis = pyplot.subplots(figsize=(4.6, 3.2))
    for corner in CORNERS:
        trips = threshold_trips(folder, corner)
        codes = sorted(trips)
        axis.plot(codes, [trips[code] for code in codes], "o-", markersize=2.5, color=COLOURS[corner], label=corner)
    for level in (20, 40, 60, 100):
        axis.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("threshold code")
    axis.set_ylabel("trip point (mV)")
    axis.set_title("untrimmed, nominal devices, extracted core", fontsize=8)
    axis.legend(fontsize=7)
    save(drawing, Path(out, "threshold_code.png"))


def plot_residue(folder, out, pyplot):
    drawing, axis = pyplot.subplots(figsize=(4.6, 3.2))
    for corner in CORNERS:
        residues = trim_residues(Path(folder, "spec", "falseout", corner, "run.log"))
        codes = list(residues)
        axis.plot(codes, [1e3 * residues[code] for code in codes], "o-", color=COLOURS[corner], label=corner)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code (codes visited by the search)")
    axis.set_ylabel("edge residue, peaks summed (mV)")
    axis.set_title("falseout's trim search, extracted core", fontsize=8)
    axis.legend(fontsize=7)
    save(drawing, Path(out, "trim_residue.png"))


SOURCES = {"model": "model", "logic": "Icarus", "flow": "OpenROAD flow", "jitter": ".noise, extracted core"}


def load_rows(config):
    """Every [[spec]] row of a configuration and its includes, by name."""
    config = Path(config)
    if not config.is_file():
        raise PlotError(f"missing {config}")
    with config.open("rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    if "include" in data:
        rows.update(load_rows(Path(config.parent.parent, data["include"])))
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def results_table(folder, config):
    """Markdown table of every row at each corner, from the run's spec/values.csv."""
    rows = load_rows(config)
    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise PlotError(f"missing {path}")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable row {entry}") from None
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source |", "|---" * (len(CORNERS) + 3) + "|"]
    for name, row in rows.items():
        if name not in values:
            raise PlotError(f"{path} has no value of {name}")
        cells, samples = {}, {}
        for where, value in values[name]:
            corner = where.split(",")[0].split(" ")[0]
            if corner not in CORNERS:
                raise PlotError(f"{path}: {name} at an unknown corner '{where}'")
            if "sample" in where and "sigma" not in where:
                samples.setdefault(corner, []).append(value)
            elif "sigma" in where:
                cells[corner] = f"{value:.4g} (sigma of the samples)"
            else:
                cells[corner] = f"{value:.4g}"
        for corner, taken in samples.items():
            worst = max(taken) if "max" in row else min(taken)
            cells[corner] = f"{worst:.4g} (worst of {len(taken)} samples)"
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "extracted core")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells.get(corner, "") for corner in CORNERS)
                     + f" | {source} |")
    return "\n".join(lines)


def save(drawing, path):
    drawing.tight_layout()
    drawing.savefig(path, dpi=110)


def main(argv):
    if len(argv) == 3 and argv[1] == "--table":
        try:
            print(results_table(Path(argv[2]), Path(__file__).resolve().parents[1] / "signoff/priquench.toml"))
        except PlotError as error:
            print(f"datasheet table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    folder, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_delay(folder, out, pyplot)
        plot_opening_edge(folder, out, pyplot)
        plot_threshold(folder, out, pyplot)
        plot_residue(folder, out, pyplot)
    except PlotError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
