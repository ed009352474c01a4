"""Vector-sum model of the macro"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pohvim import codes, measure, trim
from pohvim.measure import MeasurementError

KELVIN = 273.15
T0_KELVIN = 290.0
BRANCHES = ("i", "q")
SIGNS = (0, 1)
NOISE_FREQ = 19e9

# The I/Q noise correlation is fitted on the four diagonal states at the code of a 45-degree weight.
DIAGONAL_CODE = codes.ideal_code(math.cos(math.radians(45.0)))


class ModelError(MeasurementError):
    """Branch vectors that are missing, garbled or do not describe a macro."""


@dataclass
class Branches:
    """What was measured of one corner: each branch and sign alone over code, and noise.

    vectors[(branch, sign)] holds S21 at every code of `codes` (rows) and every frequency of `freqs`
    (columns), with the other branch at code 0 and sign 0. noise[(branch, sign)] holds the output
    noise power and the source resistors' share of it at 19 GHz (V^2/Hz) at the codes of
    `noise_codes`. diagonals holds (sign_i, sign_q, output noise, source share) of the states with
    both branches at DIAGONAL_CODE.
    """
    freqs: list
    codes: list
    vectors: dict
    temp_c: float
    noise_codes: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)
    diagonals: list = field(default_factory=list)

    def at(self, freq):
        """Index of a measured frequency."""
        for index, measured in enumerate(self.freqs):
            if abs(measured - freq) < 1e3:
                return index
        raise ModelError(f"no branch vectors at {freq / 1e9:g} GHz")


def check_codes(code_list):
    """The measured codes as spline knots: rising, from code 0 to full code, four or more."""
    knots = list(code_list)
    if (len(knots) < 4 or knots[0] != 0 or knots[-1] != codes.CODE_MAX
            or any(later <= earlier for earlier, later in zip(knots, knots[1:]))):
        raise ModelError(f"branch vectors at codes {knots} do not rise from 0 to {codes.CODE_MAX} in four or more steps")
    return knots


def spline_over_code(knots, rows):
    """Complex rows (code by frequency) at every code, with the trim's natural spline between the knots."""
    rows = np.asarray(rows, dtype=complex)
    if len(knots) == codes.CODE_MAX + 1:
        return rows
    every = np.arange(codes.CODE_MAX + 1)
    return np.column_stack([trim.natural_spline(knots, rows[:, column].real, every)
                            + 1j * trim.natural_spline(knots, rows[:, column].imag, every)
                            for column in range(rows.shape[1])])


class Macro:
    """S21 and noise of any state from the branch vectors of one corner.

    S21(s_i, c_i, s_q, c_q) = I(s_i, c_i) + Q(s_q, c_q) - A, with A the all-off vector, which
    both branch readings hold once.

    The output noise adds the branches' own noise and their correlated part,
    N = N_I + N_Q - N_A + 2 Re(k b_I conj(b_Q)), with b = branch vector less A. The filter's
    resistors reach both pairs, and each reaches the output in proportion to its branch's signal
    vector, so one complex k per corner holds for every state. The source resistors' share is
    r |S21|^2, and F = 1 + (N - N_src) / (N_src 290 / T).

    Branch vectors taken at fewer codes than all 64 are carried over code by the trim's natural spline.
    """

    def __init__(self, branches):
        self.branches = branches
        self.freqs = list(branches.freqs)
        knots = check_codes(branches.codes)
        self.i = np.array([spline_over_code(knots, branches.vectors[("i", sign)]) for sign in SIGNS])
        self.q = np.array([spline_over_code(knots, branches.vectors[("q", sign)]) for sign in SIGNS])
        self.all_off = (self.i[0, 0] + self.q[0, 0]) / 2
        self.noise_ready = bool(branches.noise)
        if self.noise_ready:
            self._fit_noise()

    def s21(self, entry, freq):
        sign_i, code_i, sign_q, code_q = entry
        column = self.branches.at(freq)
        return complex(self.i[sign_i, code_i, column] + self.q[sign_q, code_q, column] - self.all_off[column])

    def _noise_over_code(self, branch, sign):
        """Output noise of a branch alone at every code, interpolated when it was taken at fewer."""
        found = np.asarray(self.branches.noise[(branch, sign)], dtype=float)[:, 0]
        if len(self.branches.noise_codes) == codes.CODE_MAX + 1:
            return found
        return trim.natural_spline(self.branches.noise_codes, found, np.arange(codes.CODE_MAX + 1))

    def _fit_noise(self):
        # Take each branch's output noise over code
        self.noise_out = {key: self._noise_over_code(*key) for key in self.branches.noise}
        off = [self.noise_out[(branch, 0)][0] for branch in BRANCHES]
        self.noise_off = sum(off) / 2

        # Take the source resistors' share per |S21|^2
        column = self.branches.at(NOISE_FREQ)
        ratios = []
        for (branch, sign), values in self.branches.noise.items():
            vectors = self.i if branch == "i" else self.q
            for code, (_, source) in zip(self.branches.noise_codes, values):
                if code >= codes.CODE_MAX // 2:
                    ratios.append(source / abs(vectors[sign, code, column]) ** 2)
        if not ratios:
            raise ModelError("no branch noise above mid code to set the source's share")
        self.source_ratio = float(np.mean(ratios))

        # Fit the correlation on the diagonal states
        if len(self.branches.diagonals) < 2:
            raise ModelError("the I/Q noise correlation needs at least two diagonal states")
        rows, excess = [], []
        for sign_i, sign_q, total, _ in self.branches.diagonals:
            own = self._own_noise((sign_i, DIAGONAL_CODE, sign_q, DIAGONAL_CODE))
            product = self._branch_product((sign_i, DIAGONAL_CODE, sign_q, DIAGONAL_CODE))
            rows.append([2 * product.real, -2 * product.imag])
            excess.append(total - own)
        (real, imag), *_ = np.linalg.lstsq(np.array(rows), np.array(excess), rcond=None)
        self.correlation = complex(real, imag)

    def _own_noise(self, entry):
        sign_i, code_i, sign_q, code_q = entry
        return self.noise_out[("i", sign_i)][code_i] + self.noise_out[("q", sign_q)][code_q] - self.noise_off

    def _branch_product(self, entry):
        sign_i, code_i, sign_q, code_q = entry
        column = self.branches.at(NOISE_FREQ)
        own_i = self.i[sign_i, code_i, column] - self.all_off[column]
        own_q = self.q[sign_q, code_q, column] - self.all_off[column]
        return complex(own_i * np.conj(own_q))

    def output_noise(self, entry):
        """Output noise power density of a state at 19 GHz (V^2/Hz)."""
        if not self.noise_ready:
            raise ModelError("these branch vectors carry no noise")
        return self._own_noise(entry) + 2 * (self.correlation * self._branch_product(entry)).real

    def nf_db(self, entry):
        source = self.source_ratio * abs(self.s21(entry, NOISE_FREQ)) ** 2
        total = self.output_noise(entry)
        if total < source:
            raise ModelError(f"state {entry}: predicted noise lies below the source's own share")
        kelvin = self.branches.temp_c + KELVIN
        return 10 * math.log10(1 + (total - source) / (source * T0_KELVIN / kelvin))


def die_record(trim_branches):
    """The die record that the trim would write from nine-code vectors."""
    if tuple(trim_branches.codes) != trim.TRIM_CODES:
        raise ModelError("the trim reads branch vectors at the trim codes")
    return trim.DieRecord(freqs=list(trim_branches.freqs),
                          readings={key: np.asarray(trim_branches.vectors[key], dtype=complex)
                                    for key in ((branch, sign) for branch in BRANCHES for sign in SIGNS)})


def trim_table(trim_branches):
    """The table that the trim writes from nine-code vectors, and its target angles."""
    return trim.first_table(die_record(trim_branches).vectors(trim.TRIM_FREQ))


def score(macro, table, angles, freqs=None):
    """Phase and gain RMS of a held table at each frequency, and the noise figure of every state."""
    figures = {"freqs": [], "phase_rms_deg": [], "gain_rms_db": [], "gain_mean_db": []}
    for freq in freqs or macro.freqs:
        phasors = [macro.s21(entry, freq) for entry in table]
        figures["freqs"].append(freq)
        figures["phase_rms_deg"].append(measure.phase_rms_deg(phasors, angles))
        figures["gain_rms_db"].append(measure.gain_rms_db(phasors))
        figures["gain_mean_db"].append(measure.mean_gain_db(phasors))
    if macro.noise_ready:
        figures["nf_db"] = [macro.nf_db(entry) for entry in table]
    return figures


# Mode tables

TAPER_HELD_DB = 9.0


def subband_scores(macro, record):
    """Phase and gain RMS of every sub-band table at its lower edge, centre and upper edge."""
    rows = []
    for band in range(1, len(trim.SUBBAND_CENTRES) + 1):
        table, angles, _ = trim.mode_table(record, band=band)
        centre = trim.subband_freq(band)
        for freq in (centre - trim.SUBBAND_HALF_WIDTH, centre, centre + trim.SUBBAND_HALF_WIDTH):
            phasors = [macro.s21(entry, freq) for entry in table]
            rows.append({"band": band, "freq": freq, "phase_rms_deg": measure.phase_rms_deg(phasors, angles),
                         "gain_rms_db": measure.gain_rms_db(phasors)})
    return rows


def taper_scores(macro, record, steps=None):
    """Phase RMS, gain RMS, mean gain and step error of the 19 GHz table at each taper step.

    The step error is the step's mean gain less the full table's, against the backoff, as a magnitude.
    """
    steps = trim.backoffs() if steps is None else list(steps)
    if 0.0 not in steps:
        raise ModelError("the taper's step errors are taken against the 0 dB step, which is not among the steps")
    rows = []
    for backoff in steps:
        table, angles, _ = trim.mode_table(record, backoff_db=backoff)
        phasors = [macro.s21(entry, trim.TRIM_FREQ) for entry in table]
        rows.append({"backoff_db": backoff, "phase_rms_deg": measure.phase_rms_deg(phasors, angles),
                     "gain_rms_db": measure.gain_rms_db(phasors), "gain_mean_db": measure.mean_gain_db(phasors)})
    full = next(row["gain_mean_db"] for row in rows if row["backoff_db"] == 0.0)
    for row in rows:
        row["step_error_db"] = abs(row["gain_mean_db"] - full + row["backoff_db"])
    return rows


def subband_summary(rows):
    """Worst phase and gain RMS over the sub-bands and their frequencies, and the band of the worst phase."""
    if not rows:
        raise ModelError("no sub-band figures")
    worst_row = max(rows, key=lambda row: row["phase_rms_deg"])
    return {"subband_phase_rms_deg": worst_row["phase_rms_deg"],
            "subband_gain_rms_db": max(row["gain_rms_db"] for row in rows),
            "subband_worst_band": worst_row["band"]}


def taper_summary(rows, name, lowest_db, highest_db):
    """Worst phase RMS, gain RMS and step error over the taper steps from lowest_db to highest_db."""
    chosen = [row for row in rows if lowest_db - 1e-9 <= row["backoff_db"] <= highest_db + 1e-9]
    if not chosen:
        raise ModelError(f"no taper step from {lowest_db:g} to {highest_db:g} dB")
    return {f"{name}_phase_rms_deg": max(row["phase_rms_deg"] for row in chosen),
            f"{name}_gain_rms_db": max(row["gain_rms_db"] for row in chosen),
            f"{name}_step_error_db": max(row["step_error_db"] for row in chosen)}


def worst_taper_step(rows, highest_db=TAPER_HELD_DB):
    """Backoff of the step with the largest phase RMS up to highest_db."""
    chosen = [row for row in rows if row["backoff_db"] <= highest_db + 1e-9]
    if not chosen:
        raise ModelError(f"no taper step up to {highest_db:g} dB")
    return max(chosen, key=lambda row: row["phase_rms_deg"])["backoff_db"]


# Branch-vector files

def write_branches(path, branches, title):
    """Text file of one set of branch vectors; read_branches reads it back."""
    lines = [f"# {title}", f"temp {branches.temp_c:g}",
             "freqs " + " ".join(f"{freq:.6g}" for freq in branches.freqs),
             "codes " + " ".join(str(code) for code in branches.codes)]
    for (branch, sign), rows in sorted(branches.vectors.items()):
        for code, row in zip(branches.codes, rows):
            values = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in row)
            lines.append(f"vector {branch} {sign} {code} {values}")
    if branches.noise:
        lines.append("noise_codes " + " ".join(str(code) for code in branches.noise_codes))
        for (branch, sign), rows in sorted(branches.noise.items()):
            for code, (total, source) in zip(branches.noise_codes, rows):
                lines.append(f"noise {branch} {sign} {code} {total:.9e} {source:.9e}")
        for sign_i, sign_q, total, source in branches.diagonals:
            lines.append(f"diagonal {sign_i} {sign_q} {total:.9e} {source:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def _numbers(words, where):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ModelError(f"{where}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where}: a value is not finite")
    return values


def read_branches(path):
    """Branch vectors from a file that write_branches made; any gap or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no branch-vector file")
    temp_c, freqs, code_list, noise_codes = None, None, None, []
    vectors, noise, diagonals = {}, {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, rest = words[0], words[1:]
        if keyword == "temp" and len(rest) == 1:
            temp_c = _numbers(rest, where)[0]
        elif keyword == "freqs" and rest:
            freqs = _numbers(rest, where)
        elif keyword == "codes" and rest:
            code_list = [int(value) for value in _numbers(rest, where)]
        elif keyword == "noise_codes" and rest:
            noise_codes = [int(value) for value in _numbers(rest, where)]
        elif keyword in ("vector", "noise") and len(rest) >= 3 and rest[0] in BRANCHES and rest[1] in ("0", "1"):
            key, code, values = (rest[0], int(rest[1])), rest[2], _numbers(rest[3:], where)
            if keyword == "vector":
                if freqs is None or len(values) != 2 * len(freqs):
                    raise ModelError(f"{where}: expected a real and imaginary part at each of the frequencies")
                vectors.setdefault(key, {})[int(code)] = [complex(values[2 * k], values[2 * k + 1]) for k in range(len(freqs))]
            else:
                if len(values) != 2:
                    raise ModelError(f"{where}: a noise line holds the output noise and the source's share")
                noise.setdefault(key, {})[int(code)] = values
        elif keyword == "diagonal" and len(rest) == 4 and rest[0] in ("0", "1") and rest[1] in ("0", "1"):
            diagonals.append((int(rest[0]), int(rest[1]), *_numbers(rest[2:], where)))
        else:
            raise ModelError(f"{where}: cannot read '{line.strip()}'")

    # Check that every branch, sign and code is there
    if temp_c is None or freqs is None or code_list is None:
        raise ModelError(f"{path}: the temperature, frequency or code line is missing")
    for branch in BRANCHES:
        for sign in SIGNS:
            found = vectors.get((branch, sign), {})
            if sorted(found) != sorted(code_list):
                raise ModelError(f"{path}: branch {branch} sign {sign} lacks codes {sorted(set(code_list) - set(found))}")
            if noise:
                found_noise = noise.get((branch, sign), {})
                if sorted(found_noise) != sorted(noise_codes):
                    raise ModelError(f"{path}: branch {branch} sign {sign} lacks noise at some codes")
    return Branches(freqs=freqs, codes=code_list, temp_c=temp_c,
                    vectors={key: [rows[code] for code in code_list] for key, rows in vectors.items()},
                    noise_codes=noise_codes,
                    noise={key: [rows[code] for code in noise_codes] for key, rows in noise.items()},
                    diagonals=diagonals)
