"""Simulated RF tester"""
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from pohvim.measure import MeasurementError, noise_figure_db, s11, s21

ROOT = Path(__file__).resolve().parent.parent
BITS = ("5", "4", "3", "2", "1", "0")
NOISE_FREQ = 19e9
DRIVE_OHMS = 500
SOURCE_EMF = 1.0
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix")


@dataclass
class Result:
    """What the tester measured on one state."""
    s21: dict = field(default_factory=dict)
    s11: dict = field(default_factory=dict)
    nf_db: float | None = None
    noise_v2: float | None = None
    source_v2: float | None = None


def trim_header(header, temp_c=27.0, vdd=2.5, vddd=1.2):
    """A corner's header moved to the trim's temperature and supplies."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp_c}", header)
    if count != 1:
        raise MeasurementError("the header has no single .temp line")
    for name, value in (("vdd", vdd), ("vddd", vddd)):
        text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", text)
        if count != 1:
            raise MeasurementError(f"the header has no single .param {name} line")
    return text


def header_value(header, name):
    if name == "temp":
        match = re.search(r"(?m)^\.temp\s+(\S+)\s*$", header)
    else:
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", header)
    if not match:
        raise MeasurementError(f"the header does not set {name}")
    return float(match[1])


CORNER_MODELS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
                 "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
                 "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs")}


def standalone_header(process="tt", temp_c=27, mismatch_seed=None):
    """Header at one process and temperature, 2.5 V, for runs outside the sign-off tool.

    With a mismatch seed it takes the kit's mismatch sections, one draw a seed.
    """
    suffix = "" if mismatch_seed is None else "_mismatch"
    mos, res, cap, hbt = (name + suffix for name in CORNER_MODELS[process])
    models = [f"cornerMOSlv.lib {mos}", f"cornerMOShv.lib {mos}", f"cornerRES.lib {res}",
              f"cornerCAP.lib {cap}", f"cornerHBT.lib {hbt}", "cornerDIO.lib dio_tt"]
    lines = [f".lib {name}" for name in models]
    lines += [f".option seed={mismatch_seed or 1}", f".temp {temp_c:g}", ".param vdd=2.5", ".param vddd=1.2",
              f'.include "{ROOT}/analog/ind_q15.spice"']
    return "\n".join(lines) + "\n"


def standalone_netlist():
    leaves = ["pvs_match", "pvs_qaf", "pvs_core", "pvs_tail", "pvs_base", "pvs_dac", "pvs_bias"]
    return "\n".join(f'.include "{ROOT}/analog/{leaf}.spice"' for leaf in leaves) + "\n"


def bench_inputs(prefix):
    """Header, cell netlist and run folder of a command bench, from the sign-off tool or made here."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix=prefix))
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]), folder
    netlist = folder / "cells.spice"
    netlist.write_text(standalone_netlist())
    return standalone_header(), netlist, folder


class SpiceTester:
    """Runs batches of states through ngspice and reads back S21, S11 and noise figure."""

    def __init__(self, header, netlist_path, folder, name):
        self.header = header
        self.netlist_path = Path(netlist_path)
        self.folder = Path(folder)
        self.name = name
        self.vddd = header_value(header, "vddd")
        self.temp_c = header_value(header, "temp")
        self.runs = 0

    def _deck(self, states, freqs, noise, direct=True):
        # Place the macro between the source and the fixture
        lines = [f"Pohvim tester run {self.name}", self.header,
                 f'.include "{self.netlist_path}"',
                 f'.include "{ROOT}/analog/pvs_top.spice"',
                 f'.include "{ROOT}/benches/pvs_fixture.spice"',
                 "vvdd vdd 0 {vdd}", "vvddd vddd 0 {vddd}",
                 "vsp src_p 0 dc 0 ac 0.5", "vsn src_n 0 dc 0 ac 0.5 180",
                 "rsp src_p rf_in_p 50", "rsn src_n rf_in_n 50",
                 "xtop rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 vddd iref sign_i ci5 ci4 ci3 ci2 ci1 ci0"
                 " sign_q cq5 cq4 cq3 cq2 cq1 cq0 pvs_top",
                 "xfix rf_out_p rf_out_n vdd 0 iref pvs_fixture"]

        # Drive each decoder output net
        nets = ["sign_i"] + [f"ci{bit}" for bit in BITS] + ["sign_q"] + [f"cq{bit}" for bit in BITS]
        for net in nets:
            lines += [f"vd_{net} d_{net} 0 0", f"rd_{net} d_{net} {net} {DRIVE_OHMS}"]

        # Open the control block
        lines += [".option method=gear reltol=1e-4" + ("" if direct else " noopiter"), ".control", "set numdgt=12"]
        count, start, stop = len(freqs), min(freqs), max(freqs)

        # Set each state and echo its AC and noise results
        for index, state in enumerate(states):
            for net, level in zip(nets, self._levels(state)):
                lines.append(f"alter vd_{net} dc={level}")
            lines += [f"ac lin {count} {start} {stop}",
                      "let vout = v(rf_out_p)-v(rf_out_n)", "let vin = v(rf_in_p)-v(rf_in_n)",
                      "let output_real = real(vout)", "let output_imag = imag(vout)",
                      "let input_real = real(vin)", "let input_imag = imag(vin)",
                      f"echo meas {index} output_real $&output_real", f"echo meas {index} output_imag $&output_imag",
                      f"echo meas {index} input_real $&input_real", f"echo meas {index} input_imag $&input_imag",
                      "destroy all"]
            if noise:
                lines += [f"noise v(rf_out_p,rf_out_n) vsp lin 1 {NOISE_FREQ} {NOISE_FREQ} 1",
                          "setplot noise1",
                          f"echo meas {index} noise $&onoise_spectrum $&onoise_rsp $&onoise_rsn",
                          "destroy all"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _levels(self, state):
        sign_i, code_i, sign_q, code_q = state
        for code in (code_i, code_q):
            if not 0 <= code <= 63:
                raise MeasurementError(f"code {code} is out of range")
        bits = [sign_i] + [(code_i >> int(bit)) & 1 for bit in BITS] + [sign_q] + [(code_q >> int(bit)) & 1 for bit in BITS]
        return [self.vddd if bit else 0.0 for bit in bits]

    def measure(self, states, freqs, noise=False):
        """Measure every state at every frequency (an evenly spaced list); return one Result a state.

        The batch runs first without the direct Newton start (noopiter), which saves about a third of
        each operating point. Gmin and source stepping alone left a slow_cold state unsolved, so a
        batch whose run reports any failure or leaves any state unread runs again with the direct
        start, and that run must be clean.
        """
        if not states:
            return []
        freqs = sorted(freqs)
        if len(freqs) > 2 and any(abs((freqs[i + 1] - freqs[i]) - (freqs[1] - freqs[0])) > 1e3 for i in range(len(freqs) - 1)):
            raise MeasurementError("frequencies must be evenly spaced")
        if len(freqs) == 2:
            raise MeasurementError("ngspice's ac lin 2 gives one point, so two frequencies need a sweep of three")
        self.runs += 1
        stem = self.folder / f"{self.name}_{self.runs}"

        # Run without the direct start and keep the results if every state solved
        text, log = self._run(stem, states, freqs, noise, direct=False)
        try:
            return self._parse(text, len(states), freqs, noise, log)
        except MeasurementError as error:
            print(f"tester {self.name}: {error}; running the batch again with the direct Newton start",
                  file=sys.stderr, flush=True)

        # Run again with the direct start
        text, log = self._run(stem.with_name(stem.name + "_direct"), states, freqs, noise, direct=True)
        return self._parse(text, len(states), freqs, noise, log)

    def _run(self, stem, states, freqs, noise, direct):
        deck = stem.with_suffix(".sp")
        deck.write_text(self._deck(states, freqs, noise, direct))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                              capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
        log = stem.with_suffix(".log")
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 and direct:
            raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode})")
        if done.returncode != 0:
            return f"Error: ngspice exit {done.returncode}\n" + done.stdout + done.stderr, log
        return done.stdout + done.stderr, log

    def _parse(self, text, count, freqs, noise, log):
        for line in text.splitlines():
            if FAILURE.search(line):
                raise MeasurementError(f"ngspice reported '{line.strip()}' in {log}")
        values = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0] == "meas":
                try:
                    values[(int(words[1]), words[2])] = [float(word) for word in words[3:]]
                except ValueError:
                    raise MeasurementError(f"garbled line '{line.strip()}' in {log}") from None
        results = []
        for index in range(count):
            result = Result()
            parts = {}
            for key in ("output_real", "output_imag", "input_real", "input_imag"):
                found = values.get((index, key))
                if found is None or len(found) != len(freqs):
                    raise MeasurementError(f"state {index}: {key} is missing or garbled in {log}")
                parts[key] = found
            for position, freq in enumerate(freqs):
                result.s21[freq] = s21(complex(parts["output_real"][position], parts["output_imag"][position]), SOURCE_EMF)
                result.s11[freq] = s11(complex(parts["input_real"][position], parts["input_imag"][position]), SOURCE_EMF)
            if noise:
                found = values.get((index, "noise"))
                if found is None or len(found) != 3:
                    raise MeasurementError(f"state {index}: noise is missing or garbled in {log}")
                result.nf_db = noise_figure_db(found[0], found[1:], self.temp_c)
                result.noise_v2 = found[0] ** 2
                result.source_v2 = sum(value ** 2 for value in found[1:])
            for value in (*result.s21.values(), *result.s11.values()):
                if not math.isfinite(abs(value)):
                    raise MeasurementError(f"state {index}: a non-finite result in {log}")
            results.append(result)
        return results
