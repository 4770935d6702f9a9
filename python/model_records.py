#!/usr/bin/env python3
# ============================================================
# model_records.py -- long model records at tt and ss_hot
# ============================================================

import argparse
import json
import sys
import tempfile
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib                                                   # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

from dsm import model                                               # noqa: E402
from dsm.measure import MeasurementError                            # noqa: E402
from dsm.spectrum import coherent_bin, largest_tone, sndr_db, spectrum_dbfs  # noqa: E402

SETTLE_CYCLES = 512
RECORD_CYCLES = 65536
TONE_HZ       = 1000.0
NOISE_BINS    = (3, 128)
LEVELS_DBFS   = sorted({*range(-100, 1, 5), -6, -1})
SPECTRUM_DBFS = -1
IDLE_DC_MV    = np.r_[np.arange(0.0, 5.0, 0.25), np.arange(5.0, 20.0 + 1e-9, 0.5)]
IDLE_CORNER   = "tt"
TONE_LIMIT_DB = 12.0         # height above the local floor that counts as a tone
WORKERS       = 2            # model runs at a time, --workers


# ------------------------------------------------------------ runs

def record(binary, parameters, folder, name, amplitude=0.0, tone_hz=0.0, dc=0.0):
    """Bitstream levels (+-1) of the record after the settling cycles, and the
    state peaks over the same cycles."""
    trace = model.run(binary, parameters, folder, SETTLE_CYCLES + RECORD_CYCLES,
                      amplitude=amplitude, tone_hz=tone_hz, dc=dc, name=name)
    (Path(folder) / f"{name}.txt").unlink()
    return {
        "levels": 2.0 * trace.bits[SETTLE_CYCLES:] - 1.0,
        "x1_peak_v": float(np.abs(trace.x1[SETTLE_CYCLES:]).max()),
        "x2_peak_v": float(np.abs(trace.x2[SETTLE_CYCLES:]).max()),
    }


def reseeded(path, work):
    """Copy of a parameter file with the next seed. Every other run uses the
    file's own seed, so all of them carry one noise sequence, and this run
    tells its peaks from the loop's tones."""
    values = model.read_parameters(path)
    values["seed"] += 1
    copy = Path(work) / f"{Path(path).stem}.seed{values['seed']:g}.params"
    model.write_parameters(values, copy)
    return str(copy)


def run_all(jobs, binary, folder, workers=WORKERS):
    """jobs maps a name to (parameter file, amplitude, tone_hz, dc). A run that
    fails is kept as its error message."""
    def one(item):
        name, (parameters, amplitude, tone_hz, dc) = item
        try:
            return name, record(binary, parameters, folder, name, amplitude, tone_hz, dc)
        except MeasurementError as error:
            return name, {"error": str(error)}

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, jobs.items()))


# ------------------------------------------------------------ measurements

def sndr_sweep(results, corners, tone_bin):
    table = {}
    for corner in corners:
        rows = []
        for level in LEVELS_DBFS:
            result = results[f"{corner}_{level}"]
            row = {"level_dbfs": level}
            if "error" in result:
                row["error"] = result["error"]
            else:
                row["x1_peak_v"] = result["x1_peak_v"]
                row["x2_peak_v"] = result["x2_peak_v"]
                try:
                    row["sndr_db"] = sndr_db(result["levels"], tone_bin, NOISE_BINS)
                except MeasurementError as error:
                    row["error"] = str(error)
            rows.append(row)
        table[corner] = rows
    return table


def idle_map(results):
    rows, spectra = [], []
    for dc_mv in IDLE_DC_MV:
        result = results[f"idle_{dc_mv:g}"]
        row = {"dc_mv": float(dc_mv)}
        if "error" in result:
            row["error"] = result["error"]
            spectra.append(np.full(NOISE_BINS[1] - NOISE_BINS[0] + 1, np.nan))
        else:
            index, height, level = largest_tone(result["levels"], NOISE_BINS)
            row.update(bin=index, tone_hz=index * model.CLOCK_HZ / RECORD_CYCLES,
                       height_db=height, level_dbfs=level, tone=height >= TONE_LIMIT_DB)
            spectra.append(spectrum_dbfs(result["levels"])[NOISE_BINS[0]:NOISE_BINS[1] + 1])
        rows.append(row)
    seed = results.get("idle_seed", {"error": "not run"})
    check = {"dc_mv": float(IDLE_DC_MV[0])}
    if "levels" in seed:
        index, height, level = largest_tone(seed["levels"], NOISE_BINS)
        check.update(bin=index, tone_hz=index * model.CLOCK_HZ / RECORD_CYCLES, height_db=height, level_dbfs=level)
    else:
        check["error"] = seed["error"]
    return rows, np.array(spectra), check


# ------------------------------------------------------------ plots

def plot_sndr(table, labels, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, rows in table.items():
        good = [row for row in rows if "sndr_db" in row]
        axes.plot([row["level_dbfs"] for row in good], [row["sndr_db"] for row in good], "o-",
                  markersize=3, label=labels[corner])
    axes.axvline(-6, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("input level (dBFS, 1 kHz)")
    axes.set_ylabel("SNDR in 94 Hz to 4 kHz (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_spectra(spectra, labels, path, level):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    frequency = np.arange(RECORD_CYCLES // 2 + 1) * model.CLOCK_HZ / RECORD_CYCLES
    for corner, spectrum in spectra.items():
        axes.semilogx(frequency[1:], spectrum[1:], linewidth=0.5, alpha=0.7, label=labels[corner])
    band = NOISE_BINS[1] * model.CLOCK_HZ / RECORD_CYCLES
    axes.axvline(band, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-150, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin (Hann, 65536 points)")
    axes.set_title(f"{level} dBFS 1 kHz input", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_idle(rows, spectra, label, path):
    figure = plt.figure(figsize=(6.0, 5.4))
    grid = figure.add_gridspec(2, 2, width_ratios=[40, 1], height_ratios=[3, 2])
    top = figure.add_subplot(grid[0, 0])
    bottom = figure.add_subplot(grid[1, 0], sharex=top)
    low, high = NOISE_BINS
    step = model.CLOCK_HZ / RECORD_CYCLES
    frequency = np.arange(low, high + 1) * step
    image = top.pcolormesh(IDLE_DC_MV, frequency, spectra.T, shading="nearest", cmap="viridis",
                           vmin=-130, vmax=-90)
    figure.colorbar(image, cax=figure.add_subplot(grid[0, 1]), label="dBFS per bin")
    top.set_ylabel("frequency (Hz)")
    top.set_title(label, fontsize=9)
    top.tick_params(labelbottom=False)

    good = [row for row in rows if "height_db" in row]
    bottom.plot([row["dc_mv"] for row in good], [row["height_db"] for row in good], "o-",
                markersize=2, linewidth=0.8)
    bottom.axhline(TONE_LIMIT_DB, color="grey", linewidth=0.6, linestyle=":")
    bottom.set_ylabel("largest tone above floor (dB)", fontsize=8)
    bottom.set_xlabel("DC input (mV differential)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------ document

def paragraph(text):
    return textwrap.wrap(text, 80) + [""]


def table(intro, header, rows):
    """A simple reStructuredText table, each column as wide as its widest cell."""
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = paragraph(intro) + [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(),
                                rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def figure(path, caption):
    return [f".. figure:: {path}", ""] + textwrap.wrap(caption, 80, initial_indent="   ",
                                                       subsequent_indent="   ") + [""]


def peak(rows):
    good = [row for row in rows if "sndr_db" in row]
    return max(good, key=lambda row: row["sndr_db"]) if good else None


def sweep_notes(corner, rows, limits, parameters):
    """Sentences on the -6 dBFS point, the peak, the levels above it and any failed run."""
    notes = []
    by_level = {row["level_dbfs"]: row for row in rows}
    best = peak(rows)
    point = by_level.get(-6, {})
    if "sndr_db" in point:
        notes.append(f"At {corner} the -6 dBFS tone gives {point['sndr_db']:.1f} dB, against "
                     f"the specification's {limits[corner]} dB, and the highest SNDR is "
                     f"{best['sndr_db']:.1f} dB at {best['level_dbfs']} dBFS.")
    elif best:
        notes.append(f"At {corner} the -6 dBFS run gave no SNDR ({point.get('error', 'no run')}).")
    if best:
        above = [f"{row['sndr_db']:.1f} dB at {row['level_dbfs']} dBFS" for row in rows
                 if "sndr_db" in row and row["level_dbfs"] > best["level_dbfs"]]
        if above:
            listed = above[0] if len(above) == 1 else f"{', '.join(above[:-1])} and {above[-1]}"
            notes.append(f"Above that level it falls to {listed}.")
    for row in rows:
        if "error" in row:
            notes.append(f"The {row['level_dbfs']} dBFS run failed: {row['error']}.")
        for state, limit in (("x1", "limit1_v"), ("x2", "limit2_v")):
            if row.get(f"{state}_peak_v", 0) >= 0.999 * parameters[limit]:
                notes.append(f"At {row['level_dbfs']} dBFS {state} reaches its limit of "
                             f"{parameters[limit]:g} V ({limit}), so the loop is overloaded.")
    return notes


def seed_notes(idle, check, seed, limit):
    """The bin that most runs share, against the same input with the next seed."""
    found = [row["bin"] for row in idle if "bin" in row]
    if not found or "bin" not in check:
        return paragraph(f"The run with seed {seed + 1:g} failed: {check.get('error')}.")
    common = max(set(found), key=found.count)
    share = [row for row in idle if row.get("bin") == common]
    heights = [row["height_db"] for row in share]
    first = next(row for row in idle if "bin" in row)
    return paragraph(
        f"Every run takes the parameter file's seed ({seed:g}), so all of them carry one noise sequence. "
        f"The largest bin of {len(share)} of the {len(idle)} inputs is bin {common} "
        f"({common * model.CLOCK_HZ / RECORD_CYCLES:.0f} Hz, {min(heights):.1f} to {max(heights):.1f} dB "
        f"above the floor). The {first['dc_mv']:g} mV input run again with seed {seed + 1:g} has its "
        f"largest bin at {check['tone_hz']:.0f} Hz, {check['height_db']:.1f} dB above the floor, where "
        f"seed {seed:g} gave {first['tone_hz']:.0f} Hz and {first['height_db']:.1f} dB, "
        + (f"so the {common * model.CLOCK_HZ / RECORD_CYCLES:.0f} Hz bin comes from the noise sequence, "
           "not from the loop." if check["bin"] != common else
           "so that bin stands out with either seed and comes from the loop."))


def tone_notes(tones):
    """Whether every tone found lies within two bins of the DC input times the clock."""
    if not tones:
        return []
    step = model.CLOCK_HZ / RECORD_CYCLES
    near = all(abs(row["tone_hz"] - row["dc_mv"] * 1e-3 * model.CLOCK_HZ) <= 2 * step for row in tones)
    if not near:
        return []
    edge = NOISE_BINS[1] * step / model.CLOCK_HZ * 1e3
    return paragraph("Each of these tones lies within two bins of the DC input times the clock rate, "
                     f"which stays in band only below {edge:.2f} mV.")


def write_doc(summary, path):
    corners = list(summary["sweep"])
    files = summary["relative_files"]
    parameters = summary["parameters"]
    low, high = summary["noise_bins"]
    step = model.CLOCK_HZ / summary["record_cycles"]
    limits = {"tt": 86, "ss_hot": 80}
    runs = " and ".join(f"{files[corner]} ({corner})" for corner in corners)

    lines = [
        ".. " + "=" * 60,
        ".. model_records.rst -- SNDR, idle tones and spectra of the model",
        ".. " + "=" * 60,
        "",
        "Model records",
        "=============",
        "",
    ]
    lines += paragraph(
        "These records were made with the real-number model (model/dsm_model.sv with rtl/dsm_ctrl.sv "
        "and benches/model_tb.sv in Icarus) by python/model_records.py, outside CI. The model takes its "
        f"parameters from the files that the model bench wrote, {summary['source']}, copied to "
        f"{runs}. Every run settles for {summary['settle_cycles']} cycles after "
        f"reset and then records {summary['record_cycles']} cycles of the bitstream, which are measured "
        f"with a Hann window. The band is bins {low} to {high} ({low * step:.0f} Hz to "
        f"{high * step / 1e3:.0f} kHz), and the test tone is bin {summary['tone_bin']} "
        f"({summary['tone_hz']:.2f} Hz), with the signal taken as its bin and two bins either side. "
        "Full scale is a 1.0 V differential peak.")
    lines += ["1. Parameters", "-------------", ""]
    lines += table("The parameter files held the values below.", ["name", *corners],
                        [[name, *(f"{parameters[corner][name]:.6g}" for corner in corners)]
                         for name in model.PARAMETERS])

    lines += ["2. SNDR against input level", "---------------------------", ""]
    rows = []
    for number, level in enumerate(LEVELS_DBFS):
        cells = [str(level)]
        for corner in corners:
            row = summary["sweep"][corner][number]
            if "sndr_db" in row:
                cells += [f"{row['sndr_db']:.1f}", f"{row['x1_peak_v']:.2f} / {row['x2_peak_v']:.2f}"]
            else:
                cells += ["failed", "" if "x1_peak_v" not in row else
                          f"{row['x1_peak_v']:.2f} / {row['x2_peak_v']:.2f}"]
        rows.append(cells)
    header = ["level (dBFS)"]
    for corner in corners:
        header += [f"SNDR {corner} (dB)", f"x1 / x2 peak {corner} (V)"]
    lines += table("The table gives the SNDR of each level and the largest state magnitudes "
                        "over the recorded cycles.", header, rows)
    for corner in corners:
        lines += paragraph(" ".join(sweep_notes(corner, summary["sweep"][corner], limits, parameters[corner])))
    lines += figure("model_sndr.png", "SNDR against input level, model with the parameter files of the "
                    f"model bench at {' and '.join(corners)}.")

    title = f"3. Spectrum at {SPECTRUM_DBFS} dBFS"
    lines += [title, "-" * len(title), ""]
    at_level = {corner: {row["level_dbfs"]: row for row in summary["sweep"][corner]}[SPECTRUM_DBFS]
                for corner in corners}
    figures = [f"{row['sndr_db']:.1f} dB at {corner}" for corner, row in at_level.items() if "sndr_db" in row]
    lines += paragraph(f"The spectra below are those of the {SPECTRUM_DBFS} dBFS runs, whose SNDR is "
                       f"{' and '.join(figures) if figures else 'not available'}.")
    lines += figure("model_spectrum.png", f"Bitstream spectrum at {SPECTRUM_DBFS} dBFS, model with the "
                    f"parameter files of the model bench at {' and '.join(corners)}.")

    idle = summary["idle"]
    limit = summary["tone_limit_db"]
    corner = summary["idle_corner"]
    lines += ["4. Idle tones", "-------------", ""]
    lines += paragraph(
        f"Small DC inputs from {idle[0]['dc_mv']:g} to {idle[-1]['dc_mv']:g} mV differential were run "
        f"at {corner}. For each input the in-band bin that stands highest above the median of its "
        "neighbours (eight bins either side beyond the tone's own skirt) is taken as its largest tone, "
        f"and a height of {limit:g} dB or more counts as a tone above the noise floor.")
    tones = [row for row in idle if row.get("tone")]
    failed = [row for row in idle if "error" in row]
    if tones:
        lines += table(f"{len(tones)} of the {len(idle)} inputs showed a tone, as below.",
                            ["DC input (mV)", "tone (Hz)", "above floor (dB)", "level (dBFS)"],
                            [[f"{row['dc_mv']:g}", f"{row['tone_hz']:.0f}", f"{row['height_db']:.1f}",
                              f"{row['level_dbfs']:.1f}"] for row in tones])
    else:
        lines += paragraph(f"None of the {len(idle)} inputs showed a tone {limit:g} dB above the floor.")
    if failed:
        inputs = ", ".join(f"{row['dc_mv']:g}" for row in failed)
        lines += paragraph(f"The runs at {inputs} mV failed: {failed[0]['error']}.")
    lines += tone_notes(tones)
    lines += seed_notes(idle, summary["idle_seed"], summary["parameters"][corner]["seed"], limit)
    lines += figure("model_idle_tones.png", f"In-band spectrum and largest tone against DC input, model "
                    f"with the parameter file of the model bench at {corner}.")
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# ------------------------------------------------------------ main

def measure(files, work, workers=WORKERS):
    parameters = {corner: model.read_parameters(path) for corner, path in files.items()}
    corners = list(files)
    tone_bin = coherent_bin(RECORD_CYCLES, model.CLOCK_HZ, TONE_HZ)
    tone_hz = tone_bin * model.CLOCK_HZ / RECORD_CYCLES

    # all runs, two at a time
    jobs = {}
    for corner in corners:
        for level in LEVELS_DBFS:
            jobs[f"{corner}_{level}"] = (files[corner], 10 ** (level / 20), tone_hz, 0.0)
    for dc_mv in IDLE_DC_MV:
        jobs[f"idle_{dc_mv:g}"] = (files[IDLE_CORNER], 0.0, 0.0, dc_mv * 1e-3)
    jobs["idle_seed"] = (reseeded(files[IDLE_CORNER], work), 0.0, 0.0, IDLE_DC_MV[0] * 1e-3)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        binary = model.compile_model(scratch)
        results = run_all(jobs, binary, scratch, workers)
    if all("error" in result for result in results.values()):
        raise MeasurementError(f"every model run failed, the first with: {next(iter(results.values()))['error']}")

    np.savez_compressed(work / "bitstreams.npz",
                        **{name: np.packbits(result["levels"] > 0)
                           for name, result in results.items() if "levels" in result})
    summary = {
        "tone_bin": tone_bin, "tone_hz": tone_hz, "settle_cycles": SETTLE_CYCLES,
        "record_cycles": RECORD_CYCLES, "noise_bins": NOISE_BINS, "tone_limit_db": TONE_LIMIT_DB,
        "files": files, "parameters": parameters, "idle_corner": IDLE_CORNER,
        "errors": {name: result["error"] for name, result in results.items() if "error" in result},
        "peaks": {name: {"x1_peak_v": result["x1_peak_v"], "x2_peak_v": result["x2_peak_v"]}
                  for name, result in results.items() if "levels" in result},
    }
    (work / "runs.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def load(work, summary):
    """Levels of every run from the packed bitstreams, and errors of the failed ones."""
    packed = np.load(work / "bitstreams.npz")
    results = {name: {"error": error} for name, error in summary["errors"].items()}
    for name in packed.files:
        results[name] = {"levels": 2.0 * np.unpackbits(packed[name])[:summary["record_cycles"]] - 1.0,
                         **summary["peaks"][name]}
    return results


def main():
    parser = argparse.ArgumentParser(description="Long model records outside CI")
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FILE",
                        help="parameter file of a model run at CORNER (tt and ss_hot)")
    parser.add_argument("--work", default="build/model_records")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--source", default="in a run of ``signoff sim signoff/dsm.toml model --corner CORNER`` "
                        "(build/signoff/dsm.sim.model/spec/model/CORNER/model.params)",
                        help="where the parameter files come from, for the document")
    parser.add_argument("--workers", type=int, default=WORKERS, help="model runs at a time")
    parser.add_argument("--document-only", action="store_true",
                        help="redraw the plots and the document from the last runs")
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    if arguments.document_only:
        summary = json.loads((work / "runs.json").read_text())
    else:
        files = {corner: str(Path(path).resolve())
                 for corner, path in (item.split("=", 1) for item in arguments.params)}
        for corner in ("tt", "ss_hot"):
            if corner not in files:
                raise MeasurementError(f"no parameter file for {corner}")
        summary = measure(files, work, arguments.workers)

    # figures
    summary["source"] = arguments.source
    results = load(work, summary)
    corners = list(summary["files"])
    summary["sweep"] = sndr_sweep(results, corners, summary["tone_bin"])
    summary["idle"], idle_spectra, summary["idle_seed"] = idle_map(results)
    spectra = {corner: spectrum_dbfs(results[f"{corner}_{SPECTRUM_DBFS}"]["levels"])
               for corner in corners if "levels" in results[f"{corner}_{SPECTRUM_DBFS}"]}
    labels = {corner: f"{corner} parameters, {summary['parameters'][corner]['temp_k']:g} K"
              for corner in corners}
    root = Path(__file__).resolve().parents[1]
    summary["relative_files"] = {corner: str(Path(path).relative_to(root)) if Path(path).is_relative_to(root)
                                 else path for corner, path in summary["files"].items()}

    doc = Path(arguments.doc)
    plot_sndr(summary["sweep"], labels, doc / "model_sndr.png")
    plot_spectra(spectra, labels, doc / "model_spectrum.png", SPECTRUM_DBFS)
    plot_idle(summary["idle"], idle_spectra, f"idle tones, {labels[IDLE_CORNER]}", doc / "model_idle_tones.png")
    write_doc(summary, doc / "model_records.rst")
    (work / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    print_summary(summary)


def print_summary(summary):
    for corner, rows in summary["sweep"].items():
        print(f"== SNDR at {corner}")
        for row in rows:
            figure = f"{row['sndr_db']:8.2f} dB" if "sndr_db" in row else f"failed: {row['error']}"
            peaks = f"  x1 {row['x1_peak_v']:.3f} V  x2 {row['x2_peak_v']:.3f} V" if "x1_peak_v" in row else ""
            print(f"{row['level_dbfs']:5d} dBFS {figure}{peaks}")
    print(f"== idle tones at {summary['idle_corner']}")
    for row in summary["idle"]:
        if "error" in row:
            print(f"{row['dc_mv']:6.2f} mV failed: {row['error']}")
        else:
            print(f"{row['dc_mv']:6.2f} mV  bin {row['bin']:3d} {row['tone_hz']:7.1f} Hz "
                  f"{row['height_db']:6.1f} dB above floor {row['level_dbfs']:7.1f} dBFS")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"model_records: {error}")
