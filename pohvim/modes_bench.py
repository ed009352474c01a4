"""Mode bench"""
import argparse
import os
import sys
import time
from pathlib import Path

from pohvim import measure, model, trim
from pohvim.model_bench import DEEP_TAPER_DB, corner_and_trim_branches
from pohvim.tester import bench_inputs


def log(text):
    print(f"mode bench: {text}", file=sys.stderr, flush=True)


def mode_figures(macro, record):
    """Every mode's table searched from the die record and scored held on the corner's model."""
    subbands = model.subband_scores(macro, record)
    taper = model.taper_scores(macro, record)
    figures = model.subband_summary(subbands)
    figures.update(model.taper_summary(taper, "taper", 0.0, model.TAPER_HELD_DB))
    figures["taper_worst_step_db"] = model.worst_taper_step(taper)
    figures.update(model.taper_summary(taper, "taper_deep", model.TAPER_HELD_DB + trim.BACKOFF_STEP_DB, DEEP_TAPER_DB))
    return figures, subbands, taper


def write_modes(path, subbands, taper, title):
    lines = [f"# {title}", "# sub-band tables", "# band  freq_ghz  phase_rms_deg  gain_rms_db"]
    for row in subbands:
        lines.append(f"{row['band']:4d}  {row['freq'] / 1e9:8.2f}  {row['phase_rms_deg']:8.3f}  {row['gain_rms_db']:8.3f}")
    lines += ["# taper steps of the 19 GHz table at 19 GHz",
              "# backoff_db  phase_rms_deg  gain_rms_db  gain_mean_db  step_error_db"]
    for row in taper:
        lines.append(f"{row['backoff_db']:6.1f}  {row['phase_rms_deg']:8.3f}  {row['gain_rms_db']:8.3f}"
                     f"  {row['gain_mean_db']:8.3f}  {row['step_error_db']:8.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    argparse.ArgumentParser(description="Search every mode's tables from the die record and score them held at the corner.").parse_args()

    header, netlist, folder = bench_inputs("pohvim_modes_")
    corner = os.environ.get("SIGNOFF_CORNER", "standalone")
    log(f"working in {folder}")
    start = time.monotonic()

    try:
        # Simulate the branch vectors at the corner and at the trim conditions
        _, corner_branches, trim_branches = corner_and_trim_branches(header, netlist, folder)
        trim.write_record(folder / "die_record.txt", model.die_record(trim_branches),
                          f"Die record of corner {corner} from the mode bench")
        model.write_branches(folder / "corner_branches.txt", corner_branches,
                             f"Branch vectors at corner {corner}, written by pohvim.modes_bench")

        # Score every mode's tables held at the corner
        macro = model.Macro(model.read_branches(folder / "corner_branches.txt"))
        figures, subbands, taper = mode_figures(macro, trim.read_record(folder / "die_record.txt"))
        write_modes(folder / "modes.txt", subbands, taper,
                    f"Mode tables of corner {corner}, searched from the die record at 27 C and 2.5 V and held at the"
                    f" corner on the model, written by pohvim.modes_bench")
    except (trim.TrimError, measure.MeasurementError) as error:
        print(f"mode bench failed: {error}", file=sys.stderr)
        return 1

    log(f"done in {time.monotonic() - start:.0f} s")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
