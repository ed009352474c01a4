"""Trim bench"""
import os
import sys
from pathlib import Path

from pohvim import codes, measure, trim
from pohvim.tester import SpiceTester, bench_inputs, trim_header

BAND = [17.8e9 + step * 0.4e9 for step in range(7)]
EDGES = (17.8e9, 19e9, 20.2e9)
NAMES = {17.8e9: "17p8", 19e9: "19", 20.2e9: "20p2"}


def nearest(freqs, wanted):
    return min(freqs, key=lambda freq: abs(freq - wanted))


def figures(results, untrimmed, angles):
    """Every figure of the trim bench from the verification results; a sample without noise and untrimmed table
    gives the phase, gain and S11 figures alone."""
    values = {}
    gain_rms, gain_mean = [], []
    for edge in EDGES:
        key = nearest(BAND, edge)
        phasors = [result.s21[key] for result in results]
        values[f"phase_rms_{NAMES[edge]}_deg"] = measure.phase_rms_deg(phasors, angles)
        gain_rms.append(measure.gain_rms_db(phasors))
        gain_mean.append(measure.mean_gain_db(phasors))
    values["gain_rms_db"] = max(gain_rms)
    values["gain_mean_db"] = min(gain_mean)
    values["s11_max_db"] = max(measure.db20(value) for result in results for value in result.s11.values())
    if untrimmed is None:
        return values
    state, values["nf_max_db"] = measure.worst([result.nf_db for result in results])
    values["nf_worst_state"] = state
    key = nearest(BAND, 19e9)
    values["phase_rms_untrimmed_deg"] = measure.phase_rms_deg([result.s21[key] for result in untrimmed], angles)
    return values


def write_states(path, table, results, untrimmed, corner):
    """Every verified state at the corner, for the datasheet's plots."""
    if untrimmed is None:
        return
    lines = [f"# Trim bench states at corner {corner}, written by pohvim.trim_bench",
             "# freqs_ghz " + " ".join(f"{freq / 1e9:.2f}" for freq in BAND),
             "# state word, S21 real and imaginary at each frequency, S11 in dB at each frequency, NF in dB,"
             " untrimmed S21 real and imaginary at 19 GHz"]
    key = nearest(BAND, 19e9)
    for state, (entry, result, ideal) in enumerate(zip(table, results, untrimmed)):
        s21 = " ".join(f"{result.s21[freq].real:.6e} {result.s21[freq].imag:.6e}" for freq in BAND)
        s11 = " ".join(f"{measure.db20(result.s11[freq]):.3f}" for freq in BAND)
        lines.append(f"{state} {codes.pack(*entry):04x} {s21} {s11} {result.nf_db:.4f} "
                     f"{ideal.s21[key].real:.6e} {ideal.s21[key].imag:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    header, netlist, folder = bench_inputs("pohvim_trim_")
    print(f"trim bench: working in {folder}", file=sys.stderr, flush=True)

    try:
        trim_tester = SpiceTester(trim_header(header), netlist, folder, "trim")
        table, angles, measured, record = trim.run(trim_tester)
        trim.write_table(folder / "table.hex", table)
        trim.write_record(folder / "die_record.txt", record)
        print(f"trim: trimmed phase error at the trim conditions {measure.phase_rms_deg(measured, angles):.3f} deg RMS",
              file=sys.stderr, flush=True)

        # Verify at the corner
        # A mismatch sample's rows judge its phase and gain alone, so it skips the noise and the
        # ideal-code table unless a record asks for every figure.
        corner = SpiceTester(header, netlist, folder, "verify")
        every = not os.environ.get("SIGNOFF_SEED") or os.environ.get("POHVIM_SAMPLE_FIGURES") == "all"
        print(f"trim bench: verifying 64 states at the corner over the band{' with noise' if every else ''}",
              file=sys.stderr, flush=True)
        results = corner.measure(table, BAND, noise=every)
        untrimmed = None
        if every:
            print("trim bench: measuring the ideal-code table at the corner", file=sys.stderr, flush=True)
            untrimmed = corner.measure(codes.ideal_table(), [19e9])
        values = figures(results, untrimmed, angles)
        write_states(folder / "trim_states.txt", table, results, untrimmed, os.environ.get("SIGNOFF_CORNER", "standalone"))
    except (trim.TrimError, measure.MeasurementError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    measure.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
