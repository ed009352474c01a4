"""Datasheet plots"""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from pohvim import codes, measure

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
FREQS = 7
IDEAL_DEG = [state * codes.STEP_DEG for state in range(codes.STATES)]
DPI = 100
MAX_BYTES = 150 * 1024


class PlotError(RuntimeError):
    """An input that is missing or garbled, or a plot over its size limit."""


def log(text):
    print(f"datasheet plots: {text}", flush=True)


def numbers(words, path, number):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise PlotError(f"{path}:{number}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise PlotError(f"{path}:{number}: a value is not finite")
    return values


def read_states(path):
    """Frequencies and every state's S21, S11, NF and untrimmed S21 from a trim bench state file."""
    if not path.is_file():
        raise PlotError(f"{path} is missing; run `signoff sim signoff/pohvim.toml trim --samples 0` first")
    freqs, rows = None, []
    width = 2 + 2 * FREQS + FREQS + 1 + 2
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if line.lstrip().startswith("#"):
            if words[:2] == ["#", "freqs_ghz"]:
                freqs = numbers(words[2:], path, number)
            continue
        if len(words) != width:
            raise PlotError(f"{path}:{number}: expected {width} columns, found {len(words)}")
        try:
            state, _ = int(words[0]), int(words[1], 16)
        except ValueError:
            raise PlotError(f"{path}:{number}: '{words[0]} {words[1]}' is not a state and a table word") from None
        rows.append((state, numbers(words[2:], path, number)))

    # Check the header and the state list
    if freqs is None or len(freqs) != FREQS:
        raise PlotError(f"{path} has no line of {FREQS} frequencies")
    if [row[0] for row in rows] != list(range(codes.STATES)):
        raise PlotError(f"{path} holds {len(rows)} states, not states 0 to {codes.STATES - 1} in order")

    data = np.array([row[1] for row in rows])
    s21 = data[:, 0:2 * FREQS:2] + 1j * data[:, 1:2 * FREQS:2]
    if np.any(s21 == 0):
        raise PlotError(f"{path} holds an S21 of zero")
    return {"freqs": np.array(freqs), "s21": s21,
            "s11_db": data[:, 2 * FREQS:3 * FREQS], "nf_db": data[:, 3 * FREQS],
            "untrimmed": data[:, 3 * FREQS + 1] + 1j * data[:, 3 * FREQS + 2]}


def table_rows(lines, path, columns):
    rows = []
    for number, line in lines:
        rows.append(numbers(line.split(), path, number))
        if len(rows[-1]) != columns:
            raise PlotError(f"{path}:{number}: expected {columns} columns, found {len(rows[-1])}")
    return np.array(rows)


def split_tables(lines):
    """Numeric lines grouped under the header comment above them."""
    tables, current = {}, None
    for number, line in lines:
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            words = text[1:].split()
            if words[:2] == ["freq_ghz", "phase_rms_deg"]:
                current = "sweep"
            elif words[:2] == ["freq_ghz", "model_phase_rms_deg"]:
                current = "check"
            elif words[:2] == ["state", "model_nf_db"]:
                current = "nf"
            continue
        if current is None:
            continue
        tables.setdefault(current, []).append((number, text))
    return tables


def model_corner(lines, path, corner):
    tables = split_tables(lines)
    for name in ("sweep", "check", "nf"):
        if name not in tables:
            raise PlotError(f"{path}: corner {corner} has no {name} table")
    found = {"sweep": table_rows(tables["sweep"], path, 4), "check": table_rows(tables["check"], path, 5),
             "nf": table_rows(tables["nf"], path, 3)}
    if len(found["sweep"]) != 25 or len(found["check"]) != 5 or len(found["nf"]) != 4:
        raise PlotError(f"{path}: corner {corner} has {len(found['sweep'])} sweep, {len(found['check'])} check"
                         f" and {len(found['nf'])} noise rows, not 25, 5 and 4")
    return found


def read_model(path):
    """Model sweep and transistor check of every corner, from the record or from a model bench run folder."""
    corners = {}
    if path.is_dir():
        for corner in CORNERS:
            folder = path / "spec" / "model" / corner
            lines = []
            for name in ("model_sweep.txt", "model_check.txt"):
                if not (folder / name).is_file():
                    raise PlotError(f"{folder / name} is missing; the model bench has not finished at {corner}")
                lines += list(enumerate((folder / name).read_text().splitlines(), 1))
            corners[corner] = model_corner(lines, folder, corner)
        return corners
    if not path.is_file():
        raise PlotError(f"{path} is missing; run `make model-records` first")

    # Split the record into its corner sections
    sections, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("## "):
            current = line[3:].strip()
            sections[current] = []
        elif current is not None:
            sections[current].append((number, line))
    for corner in CORNERS:
        if corner not in sections:
            raise PlotError(f"{path} has no section for corner {corner}")
        corners[corner] = model_corner(sections[corner], path, corner)
    return corners


def offset_deg(phasors):
    """Common phase offset of the states against their ideal angles."""
    raw = [math.degrees(np.angle(value)) - ideal for value, ideal in zip(phasors, IDEAL_DEG)]
    errors = measure.phase_errors_deg(list(phasors), IDEAL_DEG)
    return measure.wrap_deg(raw[0] - errors[0])


def save(figure, name):
    path = OUTPUT / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Keep each corner's colour when reducing to a palette
    Image.open(path).convert("RGB").quantize(colors=64, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size // 1024} KB, over the 150 KB that a datasheet plot may take")
    log(f"wrote {path.relative_to(ROOT)} ({size // 1024} KB)")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray")


def polar_plot(states):
    """Trimmed and untrimmed states at 19 GHz, typical, rotated onto the ideal angles."""
    column = int(np.argmin(np.abs(states["freqs"] - 19.0)))
    trimmed = states["s21"][:, column]
    untrimmed = states["untrimmed"]
    outer = max(np.abs(trimmed).max(), np.abs(untrimmed).max()) * 1.1
    figure = plt.figure(figsize=(5.6, 5.6))
    axes = figure.add_subplot(projection="polar")
    for ideal in IDEAL_DEG:
        axes.plot([math.radians(ideal)] * 2, [0.93 * outer, outer], color="gray", linewidth=0.8, zorder=1)
    for phasors, style, label in ((untrimmed, dict(marker="o", facecolors="none", edgecolors="tab:red"), "reset table"),
                                  (trimmed, dict(marker="o", color="black"), "trimmed")):
        angles = np.radians(np.degrees(np.angle(phasors)) - offset_deg(phasors))
        axes.scatter(angles, np.abs(phasors), s=14, label=label, zorder=3, **style)
    axes.set_rmax(outer)
    axes.set_rticks([0.5, 1.0])
    axes.set_rlabel_position(67.5)
    axes.tick_params(axis="y", labelsize=7)
    axes.set_thetagrids(range(0, 360, 45))
    axes.set_title("S21 of the 64 states at 19 GHz, typical, linear, common offset removed", fontsize=9, pad=18)
    axes.legend(loc="lower left", bbox_to_anchor=(-0.08, -0.08), fontsize=8, frameon=False)
    footer(figure, "Trim bench, extracted core. Ticks at the rim: ideal angles k x 5.625 deg")
    save(figure, "states_polar.png")


def band_plot(runs, model):
    """Phase and gain RMS over the band at every corner, with the model's fine sweep at typical."""
    figure, (phase_axes, gain_axes) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for corner in CORNERS:
        states = runs[corner]
        phase = [measure.phase_rms_deg(list(states["s21"][:, column]), IDEAL_DEG) for column in range(FREQS)]
        gain = [measure.gain_rms_db(list(states["s21"][:, column])) for column in range(FREQS)]
        phase_axes.plot(states["freqs"], phase, marker="o", markersize=3.5, color=COLOURS[corner], label=corner)
        gain_axes.plot(states["freqs"], gain, marker="o", markersize=3.5, color=COLOURS[corner], label=corner)
    sweep = model["typ"]["sweep"]
    phase_axes.plot(sweep[:, 0], sweep[:, 1], color="gray", linestyle="--", label="model, typ")
    gain_axes.plot(sweep[:, 0], sweep[:, 2], color="gray", linestyle="--", label="model, typ")

    # Mark the specification's limits
    phase_axes.plot([17.8, 20.2], [5.0, 5.0], "k:", linewidth=1)
    phase_axes.plot([19.0], [3.5], "kv", markersize=5)
    gain_axes.axhline(0.8, color="black", linestyle=":", linewidth=1)
    phase_axes.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", ylim=(0, 5.5))
    gain_axes.set(xlabel="Frequency (GHz)", ylabel="RMS gain error (dB)", ylim=(0, 0.9))
    phase_axes.legend(fontsize=7, ncol=2)
    for axes in (phase_axes, gain_axes):
        axes.grid(color="0.9")
    footer(figure, "Trim bench, extracted core, table trimmed at 19 GHz. Dashed: model of typ. Dotted and triangle: limits")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "band_errors.png")


def nf_plot(runs):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        axes.plot(range(codes.STATES), runs[corner]["nf_db"], marker=".", markersize=4, linewidth=0.8,
                  color=COLOURS[corner], label=corner)
    axes.axhline(13.0, color="black", linestyle=":", linewidth=1)
    axes.set(xlabel="State", ylabel="NF at 19 GHz (dB)", xlim=(-1, codes.STATES), xticks=range(0, 65, 8), ylim=(6, 14.5))
    axes.grid(color="0.9")
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    footer(figure, "Trim bench, extracted core, trimmed table. Estimated from .noise, referred to 290 K. Dotted: limit")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "nf_states.png")


def s11_plot(runs):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        states = runs[corner]
        axes.plot(states["freqs"], states["s11_db"].max(axis=0), marker="o", markersize=3.5,
                  color=COLOURS[corner], label=corner)
    axes.axhline(-8.0, color="black", linestyle=":", linewidth=1)
    axes.set(xlabel="Frequency (GHz)", ylabel="Worst S11 over the 64 states (dB)", ylim=(-20, -6))
    axes.grid(color="0.9")
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    footer(figure, "Trim bench, extracted core, trimmed table. Dotted: limit")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "s11_band.png")


def model_plot(model):
    figure, (phase_axes, nf_axes) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for corner in CORNERS:
        check, noise = model[corner]["check"], model[corner]["nf"]
        phase_axes.plot(check[:, 0], check[:, 1], color=COLOURS[corner], linewidth=1, label=corner)
        phase_axes.plot(check[:, 0], check[:, 2], color=COLOURS[corner], linestyle="none", marker="o", markersize=4)
        nf_axes.plot(noise[:, 1], noise[:, 2], color=COLOURS[corner], linestyle="none", marker="o", markersize=4, label=corner)
    low = min(model[corner]["nf"][:, 1:].min() for corner in CORNERS) - 0.3
    high = max(model[corner]["nf"][:, 1:].max() for corner in CORNERS) + 0.3
    nf_axes.plot([low, high], [low, high], color="gray", linewidth=0.8)
    phase_axes.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", xticks=model["typ"]["check"][:, 0])
    nf_axes.set(xlabel="Model NF (dB)", ylabel="Transistor NF (dB)", xlim=(low, high), ylim=(low, high))
    phase_axes.legend(fontsize=7)
    for axes in (phase_axes, nf_axes):
        axes.grid(color="0.9")
    footer(figure, "Model bench. Lines: model of the corner's branch vectors. Dots: same table on the extracted core."
           " Right: states 8, 24, 40, 56")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "model_check.png")


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from the trim bench states and the model records")
    parser.add_argument("runs", nargs="?", default="build/datasheet_runs",
                        help="output folder of `signoff sim signoff/pohvim.toml trim --samples 0`")
    parser.add_argument("--model", default="doc/records/model_sweep.txt",
                        help="model sweep record, or the output folder of `signoff sim signoff/pohvim.toml model`")
    options = parser.parse_args()

    try:
        # Read every input before drawing
        runs = {}
        for corner in CORNERS:
            path = Path(options.runs) / "spec" / "trim" / corner / "trim_states.txt"
            log(f"reading {path}")
            runs[corner] = read_states(path)
        log(f"reading {options.model}")
        model = read_model(Path(options.model))

        # Draw the plots
        OUTPUT.mkdir(parents=True, exist_ok=True)
        polar_plot(runs["typ"])
        band_plot(runs, model)
        nf_plot(runs)
        s11_plot(runs)
        model_plot(model)
    except PlotError as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1

    # Print each corner's figures
    for corner in CORNERS:
        states = runs[corner]
        column = int(np.argmin(np.abs(states["freqs"] - 19.0)))
        phase = [measure.phase_rms_deg(list(states["s21"][:, index]), IDEAL_DEG) for index in range(FREQS)]
        gain = [measure.gain_rms_db(list(states["s21"][:, index])) for index in range(FREQS)]
        worst_state = int(np.argmax(states["nf_db"]))
        log(f"{corner}: phase RMS {phase[column]:.3f} deg at 19 GHz, {max(phase):.3f} deg worst in band,"
            f" gain RMS {max(gain):.3f} dB worst, S11 {states['s11_db'].max():.2f} dB worst,"
            f" NF {states['nf_db'][worst_state]:.2f} dB (state {worst_state}),"
            f" reset table {measure.phase_rms_deg(list(states['untrimmed']), IDEAL_DEG):.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
