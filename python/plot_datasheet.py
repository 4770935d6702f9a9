#!/usr/bin/env python3
# ============================================================
# plot_datasheet.py -- op-amp and trim plots of a signoff run
# ============================================================

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OPAMP_ROWS = {
    "gain": {"ota1": "ota1_gain", "ota2": "ota2_gain"},
    "pm":   {"ota1": "ota1_pm",   "ota2": "ota2_pm"},
}
LOG_FIGURES = {"gain": "gain_db", "pm": "pm_deg"}
LOG_BENCHES = {"ota1": "int1_ac", "ota2": "int2_ac"}
LIMITS = {"gain": 60, "pm": 55}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SIZE = (4.5, 3.2)


# ------------------------------------------------------------ reading a run

def read_values(folder):
    """{(row, where): value} from spec/values.csv, empty where there is none."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with open(path, newline="") as handle:
        return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)
                if line.get("value") not in (None, "")}


def log_figures(path):
    return {name: float(value) for name, value in FIGURE.findall(Path(path).read_text(errors="replace"))}


def opamp_figures(folders):
    """{quantity: {opamp: {corner: value}}}, from the rows of values.csv, else from
    each corner's run.log of int1_ac and int2_ac (a run that left no values.csv)."""
    figures = {quantity: {opamp: {} for opamp in rows} for quantity, rows in OPAMP_ROWS.items()}
    for folder in folders:
        values = read_values(folder)
        for quantity, rows in OPAMP_ROWS.items():
            for opamp, row in rows.items():
                for corner in CORNERS:
                    if (row, corner) in values:
                        figures[quantity][opamp][corner] = values[(row, corner)]
                        continue
                    log = Path(folder) / "spec" / LOG_BENCHES[opamp] / corner / "run.log"
                    if log.is_file():
                        found = log_figures(log).get(LOG_FIGURES[quantity])
                        if found is not None:
                            figures[quantity][opamp][corner] = found
    return figures


def trim_samples(folders):
    """(untrimmed, trimmed) offsets in mV of every trim sample: the untrimmed one
    signed at code 16, the trimmed one a magnitude, as trim.py prints them."""
    untrimmed, trimmed = [], []
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/trim/*sample_*/command.log")):
            figures = log_figures(log)
            if "untrimmed_offset_mv" in figures and "trimmed_offset_mv" in figures:
                untrimmed.append(figures["untrimmed_offset_mv"])
                trimmed.append(figures["trimmed_offset_mv"])
    return untrimmed, trimmed


def run_name(folders):
    names = []
    for folder in folders:
        path = Path(folder).resolve()
        names.append(path.name if path.name != "run" else f"{path.parents[1].name}/{path.parent.name}")
    return ", ".join(names)


# ------------------------------------------------------------ plots

def plot_opamps(figures, title, picture):
    figure, axes = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]))
    for axis, (quantity, label) in zip(axes, (("gain", "DC gain (dB)"), ("pm", "phase margin (deg)"))):
        for offset, (opamp, values) in zip((-0.15, 0.15), figures[quantity].items()):
            corners = [corner for corner in CORNERS if corner in values]
            axis.bar([CORNERS.index(corner) + offset for corner in corners],
                     [values[corner] for corner in corners], width=0.3, label=opamp)
        axis.axhline(LIMITS[quantity], color="k", lw=0.8, ls="--", label="limit")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylabel(label)
        top = max([LIMITS[quantity], *(value for values in figures[quantity].values() for value in values.values())])
        axis.set_ylim(0.8 * LIMITS[quantity], 1.2 * top)
    axes[1].legend(fontsize=7, loc="upper right", ncol=3)
    figure.suptitle(textwrap.fill(f"op-amps over the corners, {title}", 100), fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def plot_trim(untrimmed, trimmed, title, picture):
    figure, axis = plt.subplots(figsize=SIZE)
    low = min(min(untrimmed), 0)
    high = max(max(untrimmed), max(trimmed))
    bins = [low + (high - low) * index / 24 for index in range(25)]
    axis.hist(untrimmed, bins=bins, alpha=0.6, label="untrimmed, code 16")
    axis.hist(trimmed, bins=bins, alpha=0.8, label="trimmed, magnitude")
    axis.axvline(1.5, color="k", lw=0.8, ls="--", label="trimmed limit")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(textwrap.fill(f"trim of {len(trimmed)} samples, {title}", 60), fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of a signoff run")
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, as build/signoff/dsm")
    parser.add_argument("--out", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--run", help="the run named in the titles, by default the folders' names")
    arguments = parser.parse_args()
    for folder in arguments.folders:
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such run folder")
    arguments.out.mkdir(parents=True, exist_ok=True)
    title = arguments.run or run_name(arguments.folders)

    figures = opamp_figures(arguments.folders)
    drawn = []
    if any(figures[quantity][opamp] for quantity in figures for opamp in figures[quantity]):
        plot_opamps(figures, title, arguments.out / "opamps.png")
        drawn.append("opamps.png")
    untrimmed, trimmed = trim_samples(arguments.folders)
    if trimmed:
        plot_trim(untrimmed, trimmed, title, arguments.out / "trim.png")
        drawn.append("trim.png")
    if not drawn:
        raise MeasurementError(f"no op-amp or trim figures in {title}")
    for quantity, opamps in figures.items():
        for opamp, values in opamps.items():
            missing = [corner for corner in CORNERS if corner not in values]
            if missing:
                print(f"{opamp} {quantity}: no figure at {', '.join(missing)}")
    print(f"drew {', '.join(drawn)} in {arguments.out} ({len(trimmed)} trim samples)")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")
