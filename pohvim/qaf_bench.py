"""Quadrature filter bench"""
import argparse
import cmath
import math
import re
import sys
import time
from pathlib import Path

from pohvim import measure
from pohvim.measure import MeasurementError
from pohvim.tester import ROOT, SpiceTester, bench_inputs, header_value, trim_header

BAND = [17.8e9 + step * 0.1e9 for step in range(25)]
CENTRE = 19e9
LEAVES = ("pvs_match", "pvs_qaf", "pvs_core", "pvs_tail", "pvs_base", "pvs_dac", "pvs_bias")
PROBES = ("i_real", "i_imag", "q_real", "q_imag")
STATE = (0, 63, 0, 63)


def log(text):
    print(f"qaf bench: {text}", file=sys.stderr, flush=True)


def iq_error(i_diff, q_diff):
    """e in Q = j * I * (1 + e)."""
    i_diff = measure.finite_complex(i_diff, "I voltage")
    q_diff = measure.finite_complex(q_diff, "Q voltage")
    if i_diff == 0:
        raise MeasurementError("the I voltage is zero")
    return q_diff / (1j * i_diff) - 1.0


def centre_index(freqs):
    index = min(range(len(freqs)), key=lambda position: abs(freqs[position] - CENTRE))
    if abs(freqs[index] - CENTRE) > 1e6:
        raise MeasurementError(f"the sweep misses {CENTRE / 1e9:g} GHz")
    return index


def figures(trim, run, freqs):
    """The drift of e at 19 GHz from the trim's readings to the run's, with the run's static e.

    trim and run each hold the I and Q differential voltages, one pair a frequency.
    """
    if len(trim) != len(freqs) or len(run) != len(freqs):
        raise MeasurementError("the readings and the frequencies differ in number")
    centre = centre_index(freqs)
    errors = [iq_error(i_diff, q_diff) for i_diff, q_diff in run]
    static = errors[centre]
    i_diff, q_diff = run[centre]
    return {"iq_drift": abs(static - iq_error(*trim[centre])),
            "static_e": abs(static),
            "static_angle_deg": measure.wrap_deg(math.degrees(cmath.phase(q_diff / i_diff))),
            "static_balance_db": measure.db20(q_diff / i_diff),
            "band_change_e": max(abs(error - static) for error in errors)}


def read_probes(text, freqs):
    """The I and Q voltages a frequency from a run's output."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "probe":
            try:
                values[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasurementError(f"garbled line '{line.strip()}'") from None
    for name in PROBES:
        if len(values.get(name, [])) != len(freqs):
            raise MeasurementError(f"{name} is missing or garbled")
    return [(complex(values["i_real"][k], values["i_imag"][k]), complex(values["q_real"][k], values["q_imag"][k]))
            for k in range(len(freqs))]


class PairBaseTester(SpiceTester):
    """The tester, reading back the differential voltages at the core's pair bases as well."""

    probes = None

    def _deck(self, states, freqs, noise, direct=True):
        if len(states) != 1 or noise:
            raise MeasurementError("the pair bases are read in one state without noise")
        lines = ["let i_diff = v(xtop.ip) - v(xtop.in)", "let q_diff = v(xtop.qp) - v(xtop.qn)",
                 "let i_real = real(i_diff)", "let i_imag = imag(i_diff)",
                 "let q_real = real(q_diff)", "let q_imag = imag(q_diff)"]
        lines += [f"echo probe {name} $&{name}" for name in PROBES]
        return super()._deck(states, freqs, noise, direct).replace("destroy all\n", "\n".join(lines) + "\ndestroy all\n")

    def _parse(self, text, count, freqs, noise, log):
        results = super()._parse(text, count, freqs, noise, log)
        try:
            self.probes = read_probes(text, freqs)
        except MeasurementError as error:
            raise MeasurementError(f"{error} in {log}") from None
        return results


def cell_netlist(netlist, folder):
    """The listed cells, and the schematic of each leaf that the list leaves out."""
    text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    lines = [f'.include "{netlist}"']
    lines += [f'.include "{ROOT}/analog/{leaf}.spice"' for leaf in LEAVES if leaf not in defined]
    path = Path(folder) / "leaves.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_bases(header, netlist, folder, name):
    """The I and Q voltages over the band under one header, in the state sign 0 and code 63."""
    tester = PairBaseTester(header, netlist, folder, name)
    tester.measure([STATE], BAND)
    return tester.probes


def main():
    argparse.ArgumentParser(description="Measure how the filter's I/Q error at the pair bases moves from 27 C and 2.5 V"
                                        " to the run's supply and temperature.").parse_args()
    header, netlist, folder = bench_inputs("pohvim_qaf_")
    start = time.monotonic()
    log(f"working in {folder}")

    try:
        # Simulate at the trim's conditions and at the run's
        netlist = cell_netlist(netlist, folder)
        trim = trim_header(header)
        log("trim conditions: 27 C, 2.5 V")
        trim_readings = pair_bases(trim, netlist, folder, "trim")
        if all(header_value(trim, name) == header_value(header, name) for name in ("temp", "vdd", "vddd")):
            log("the run's conditions are the trim's")
            run_readings = trim_readings
        else:
            log(f"run conditions: {header_value(header, 'temp'):g} C, {header_value(header, 'vdd'):g} V")
            run_readings = pair_bases(header, netlist, folder, "run")
        values = figures(trim_readings, run_readings, BAND)
    except MeasurementError as error:
        print(f"qaf bench failed: {error}", file=sys.stderr)
        return 1

    log(f"done in {time.monotonic() - start:.0f} s")
    measure.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
