"""Datasheet plots of the modes"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pohvim import measure, model, trim
from datasheet_plots import COLOURS, CORNERS, PlotError, footer, log, numbers, save

SUBBAND_WORST = "slow_hot"


def read_modes_record(path):
    """Transistor figures of doc/records/modes.txt: per corner, sub-band rows and taper rows."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no mode record")
    found, corner, block = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if line.startswith("## "):
            corner, block = words[1], None
            found[corner] = {"subbands": [], "taper": []}
        elif corner and line.startswith("band radius_db"):
            block = "subbands"
        elif corner and line.startswith("step_db radius_db"):
            block = "taper"
        elif corner and block and words and words[0][0].isdigit():
            # Drop the ok and over marks beside the limited figures
            values = numbers([word for word in words if word not in ("ok", "over")], path, number)
            found[corner][block].append(values)
        elif not words:
            block = None
    for corner in CORNERS:
        if corner not in found or not found[corner]["subbands"] or not found[corner]["taper"]:
            raise PlotError(f"{path}: corner {corner} has no sub-band or taper rows")
    return found


def corner_model(runs, corner):
    """The model bench's die record and corner model of one corner."""
    folder = Path(runs) / "spec" / "model" / corner
    for name in ("trim_branches.txt", "corner_branches.txt", "model_sweep.txt"):
        if not (folder / name).is_file():
            raise PlotError(f"{folder / name} is missing")
    record = model.die_record(model.read_branches(folder / "trim_branches.txt"))
    macro = model.Macro(model.read_branches(folder / "corner_branches.txt"))
    sweep = np.loadtxt(folder / "model_sweep.txt", comments="#")
    return record, macro, sweep


def subband_plot(runs, record_rows):
    """Phase RMS over the band with the 19 GHz table and with each sub-band table, model and transistors."""
    figure, axes = plt.subplots(figsize=(7.2, 3.8))
    for corner in ("typ", SUBBAND_WORST):
        record, macro, sweep = corner_model(runs, corner)
        colour = COLOURS[corner]
        axes.plot(sweep[:, 0], sweep[:, 1], color=colour, linestyle="--", linewidth=1, label=f"19 GHz table, {corner}")
        for band in range(1, len(trim.SUBBAND_CENTRES) + 1):
            table, angles, _ = trim.mode_table(record, band)
            centre = trim.subband_freq(band)
            freqs = [centre + step * 0.1e9 for step in range(-3, 4)]
            phase = [measure.phase_rms_deg([macro.s21(entry, freq) for entry in table], angles) for freq in freqs]
            axes.plot(np.array(freqs) / 1e9, phase, color=colour, linewidth=1.6,
                      label=f"sub-band tables, {corner}" if band == 1 else None)
        rows = np.array(record_rows[corner]["subbands"])
        axes.plot(rows[:, 2], rows[:, 3], color=colour, linestyle="none", marker="o", markersize=4,
                  label=f"transistors, {corner}")
    axes.axhline(1.5, color="black", linestyle=":", linewidth=1)
    for centre in trim.SUBBAND_CENTRES[1:]:
        axes.axvline((centre - trim.SUBBAND_HALF_WIDTH) / 1e9, color="0.85", linewidth=0.8)
    axes.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", ylim=(0, 4.5))
    axes.grid(color="0.92")
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    footer(figure, "Model bench (lines) and make modes (dots), extracted RF path, tables held from 27 C. Dotted: sub-band row")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "subband_phase.png")


def taper_plot(runs, record_rows):
    """Achieved against requested backoff, with the phase RMS of each step."""
    figure, (step_axes, phase_axes) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for corner in CORNERS:
        record, macro, _ = corner_model(runs, corner)
        rows = model.taper_scores(macro, record)
        backoff = np.array([row["backoff_db"] for row in rows])
        achieved = rows[0]["gain_mean_db"] - np.array([row["gain_mean_db"] for row in rows])
        step_axes.plot(backoff, achieved - backoff, color=COLOURS[corner], linewidth=1, label=corner)
        phase_axes.plot(backoff, [row["phase_rms_deg"] for row in rows], color=COLOURS[corner], linewidth=1, label=corner)
        held = np.array(record_rows[corner]["taper"])
        step_axes.plot(held[:, 0], held[0, 4] - held[:, 4] - held[:, 0], color=COLOURS[corner], linestyle="none",
                       marker="o", markersize=4)
        phase_axes.plot(held[:, 0], held[:, 2], color=COLOURS[corner], linestyle="none", marker="o", markersize=4)
    for axes in (step_axes, phase_axes):
        axes.axvline(model.TAPER_HELD_DB, color="0.8", linewidth=0.8)
        axes.grid(color="0.92")
    step_axes.plot([0, model.TAPER_HELD_DB], [0.5, 0.5], "k:", linewidth=1)
    step_axes.plot([0, model.TAPER_HELD_DB], [-0.5, -0.5], "k:", linewidth=1)
    phase_axes.plot([0, model.TAPER_HELD_DB], [1.5, 1.5], "k:", linewidth=1)
    step_axes.set(xlabel="Requested backoff (dB)", ylabel="Achieved less requested backoff (dB)", ylim=(-1.0, 1.0))
    phase_axes.set(xlabel="Requested backoff (dB)", ylabel="RMS phase error at 19 GHz (deg)", ylim=(0, 2.5))
    phase_axes.legend(fontsize=7, ncol=2, loc="upper left")
    footer(figure, "Model bench (lines) and make modes (dots), extracted RF path, tables held from 27 C. Dotted: rows to 9 dB")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "taper_steps.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of the sub-band and taper modes")
    parser.add_argument("runs", nargs="?", default="build/model_records",
                        help="output folder of `signoff sim signoff/pohvim.toml model` at the five corners")
    parser.add_argument("--record", default="doc/records/modes.txt", help="record that make modes wrote")
    options = parser.parse_args()
    try:
        log(f"reading {options.record}")
        record_rows = read_modes_record(options.record)
        subband_plot(options.runs, record_rows)
        taper_plot(options.runs, record_rows)
    except (PlotError, trim.TrimError, measure.MeasurementError, OSError) as error:
        print(f"mode plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
