"""Production trim of the phase-state table"""
import argparse
import cmath
import math
import sys
from dataclasses import dataclass

import numpy as np

from pohvim import codes
from pohvim.measure import MeasurementError, phase_errors_deg, wrap_deg

TRIM_FREQ = 19e9
TRIM_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
RECORD_FREQS = tuple(17.8e9 + step * 0.1e9 for step in range(25))
SUBBAND_CENTRES = (18.1e9, 18.7e9, 19.3e9, 19.9e9)
SUBBAND_HALF_WIDTH = 0.3e9
BACKOFF_STEP_DB = 0.5
BACKOFF_MAX_DB = 15.5
REFINE_LIMIT_DEG = 1.0
REFINE_SPAN = 2
RADIUS_MARGIN = 0.98
ANGLE_WINDOW_DEG = 0.5
ALL_OFF_TOLERANCE = 1e-3

# Stop the trim when a branch's code-63 reading is less than four times its code-0 reading. A dead
# branch reads only the leaks at every code, and four still passes a leak of up to a quarter of full
# scale.
LIVE_BRANCH_RATIO = 4


class TrimError(RuntimeError):
    """The trim stopped and wrote no table."""


@dataclass
class BranchVectors:
    """S21 at 19 GHz of each branch and sign alone, over every code, with the other branch at code 0."""
    i: np.ndarray
    q: np.ndarray
    all_off: complex

    def grid(self, sign_i, sign_q):
        """Predicted S21 of every code pair for one pair of signs, keeping both code-0 leaks."""
        return self.i[sign_i][:, None] + self.q[sign_q][None, :] - self.all_off


def natural_spline(knots, values, points):
    """Natural cubic spline through (knots, values), evaluated at points."""
    knots = np.asarray(knots, dtype=float)
    values = np.asarray(values, dtype=float)
    count = len(knots)
    steps = np.diff(knots)
    system = np.zeros((count, count))
    right = np.zeros(count)
    system[0, 0] = system[-1, -1] = 1.0
    for row in range(1, count - 1):
        system[row, row - 1] = steps[row - 1]
        system[row, row] = 2.0 * (steps[row - 1] + steps[row])
        system[row, row + 1] = steps[row]
        right[row] = 6.0 * ((values[row + 1] - values[row]) / steps[row] - (values[row] - values[row - 1]) / steps[row - 1])
    moments = np.linalg.solve(system, right)
    points = np.asarray(points, dtype=float)
    segment = np.clip(np.searchsorted(knots, points, side="right") - 1, 0, count - 2)
    left, width = knots[segment], steps[segment]
    a = (knots[segment + 1] - points) / width
    b = (points - left) / width
    return (a * values[segment] + b * values[segment + 1]
            + ((a**3 - a) * moments[segment] + (b**3 - b) * moments[segment + 1]) * width**2 / 6.0)


def complex_spline(samples):
    """Branch vector at every code, with the real and imaginary parts splined apart."""
    samples = np.asarray(samples, dtype=complex)
    every = np.arange(codes.CODE_MAX + 1)
    return natural_spline(TRIM_CODES, samples.real, every) + 1j * natural_spline(TRIM_CODES, samples.imag, every)


def logistic(values):
    return 1.0 / (1.0 + np.exp(-values))


def fit_gain_law(knots, sizes):
    """Scale, slope and centre of sizes = scale (g(c) - g(0)), with the quad share g(c) = logistic(slope (c - centre)).

    A coarse grid over slope and centre, then six finer grids around the best, the scale solved in
    closed form at every point.
    """
    knots, sizes = np.asarray(knots, dtype=float), np.asarray(sizes, dtype=float)

    def scan(slopes, centres):
        slope, centre = np.meshgrid(slopes, centres, indexing="ij")
        shape = logistic(slope[..., None] * (knots - centre[..., None])) - logistic(-slope * centre)[..., None]
        scale = (shape @ sizes) / np.maximum(np.einsum("...k,...k", shape, shape), 1e-300)
        residual = np.sum((sizes - scale[..., None] * shape) ** 2, axis=-1)
        best = np.unravel_index(np.argmin(residual), residual.shape)
        return scale[best], slope[best], centre[best]

    slope_step, centre_step = 0.1, 2.0
    scale, slope, centre = scan(np.exp(np.arange(np.log(0.02), np.log(1.0), slope_step)), np.arange(-10.0, 74.0, centre_step))
    for _ in range(6):
        slope_step, centre_step = slope_step / 4, centre_step / 4
        scale, slope, centre = scan(slope * np.exp(np.arange(-5, 6) * slope_step), centre + np.arange(-5, 6) * centre_step)
    return scale, slope, centre


def interpolate(samples):
    """Complex branch vector at every code from the trim codes."""
    samples = np.asarray(samples, dtype=complex)
    if not np.isfinite(samples).all():
        raise TrimError("a branch reading is not finite")
    values = complex_spline(samples)

    # Take the codes below the first knot from the gain law
    # The share rises nearly exponentially there, which a spline through the all-off vector cannot
    # follow. The law is fitted to the swings at codes 8, 16 and 24, so its logit is a line through the
    # all-off vector and code 8, and the swing keeps code 8's phase.
    first = TRIM_CODES[1]
    swing = samples[1:4] - samples[0]
    _, slope, centre = fit_gain_law(TRIM_CODES[1:4], np.abs(swing))
    floor = logistic(-slope * centre)
    below = np.arange(1, first)
    rise = (logistic(slope * (below - centre)) - floor) / (logistic(slope * (first - centre)) - floor)
    values[1:first] = samples[0] + swing[0] * rise
    return values


def branch_plan(trim_codes=TRIM_CODES):
    """(branch, sign, code, state) that measures each branch and sign alone, the other branch at code 0."""
    plan = []
    for branch in ("i", "q"):
        for sign in (0, 1):
            for code in trim_codes:
                plan.append((branch, sign, code, (sign, code, 0, 0) if branch == "i" else (0, 0, sign, code)))
    return plan


def branch_vectors(samples):
    """Check each branch's readings at the trim codes and interpolate them over every code."""
    # Check the all-off state and each branch's swing
    off_i, off_q = samples[("i", 0)][0], samples[("q", 0)][0]
    if abs(off_i - off_q) > ALL_OFF_TOLERANCE * max(abs(off_i), abs(off_q), 1e-6):
        raise TrimError(f"the all-off state measured twice differs: {off_i:.5g} and {off_q:.5g}")
    for key, values in samples.items():
        if abs(values[-1]) < LIVE_BRANCH_RATIO * abs(values[0]):
            raise TrimError(f"branch {key[0]} sign {key[1]}: code 63 ({abs(values[-1]):.3g}) is not above the code-0 leak")

    # Interpolate every branch over all codes
    return BranchVectors(i=np.array([interpolate(samples[("i", sign)]) for sign in (0, 1)]),
                         q=np.array([interpolate(samples[("q", sign)]) for sign in (0, 1)]),
                         all_off=(off_i + off_q) / 2)


@dataclass
class DieRecord:
    """The trim's 36 branch readings over the band: readings[(branch, sign)][code row, frequency column]."""
    freqs: list
    readings: dict

    def column(self, freq):
        for index, found in enumerate(self.freqs):
            if abs(found - freq) < 1e3:
                return index
        raise TrimError(f"the die record holds no reading at {freq / 1e9:g} GHz")

    def samples(self, freq):
        """Each branch's readings at the trim codes at one frequency."""
        column = self.column(freq)
        return {key: [complex(value) for value in rows[:, column]] for key, rows in self.readings.items()}

    def vectors(self, freq):
        return branch_vectors(self.samples(freq))


def characterise(tester, freqs=RECORD_FREQS):
    """Measure each branch and sign alone at the trim codes over the band, one sweep a state."""
    # Measure the whole plan in one run
    plan = branch_plan()
    freqs = sorted(freqs)
    print(f"trim: measuring {len(plan)} branch vectors at {len(freqs)} frequencies"
          f" from {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz", flush=True)
    results = tester.measure([state for *_, state in plan], freqs)
    if len(results) != len(plan):
        raise TrimError(f"tester returned {len(results)} results for {len(plan)} states")

    # Sort the readings by branch and sign
    rows = {(branch, sign): [] for branch in ("i", "q") for sign in (0, 1)}
    for (branch, sign, _, _), result in zip(plan, results):
        rows[(branch, sign)].append([result.s21[freq] for freq in freqs])
    return DieRecord(freqs=list(freqs), readings={key: np.array(values, dtype=complex) for key, values in rows.items()})


# Die record files

def write_record(path, record, title="Die record of the trim's branch readings"):
    """One reading a line: frequency, branch, sign, code and S21."""
    lines = [f"# {title}, written by pohvim.trim", "# freq_ghz branch sign code s21_real s21_imag"]
    for column, freq in enumerate(record.freqs):
        for (branch, sign), rows in sorted(record.readings.items()):
            for code, value in zip(TRIM_CODES, rows[:, column]):
                lines.append(f"{freq / 1e9:.4f} {branch} {sign} {code:2d} {value.real:.9e} {value.imag:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_record(path):
    """A die record that write_record made; a garbled, repeated or missing reading stops with an error."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError(f"cannot read the die record: {error}") from None

    # Read every reading
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) != 6 or words[1] not in ("i", "q") or words[2] not in ("0", "1"):
            raise TrimError(f"{where}: cannot read '{line.strip()}'")
        try:
            freq, code = round(float(words[0]) * 1e9, -3), int(words[3])
            value = complex(float(words[4]), float(words[5]))
        except ValueError:
            raise TrimError(f"{where}: cannot read '{line.strip()}'") from None
        if not (math.isfinite(freq) and math.isfinite(value.real) and math.isfinite(value.imag)):
            raise TrimError(f"{where}: a value is not finite")
        if code not in TRIM_CODES:
            raise TrimError(f"{where}: code {code} is not a trim code")
        key = (freq, words[1], int(words[2]), code)
        if key in found:
            raise TrimError(f"{where}: a second reading of branch {words[1]} sign {words[2]} code {code}"
                            f" at {words[0]} GHz")
        found[key] = value

    # Check that every branch, sign and code is there at every frequency
    freqs = sorted({key[0] for key in found})
    if not freqs:
        raise TrimError(f"{path}: the die record holds no readings")
    expected = len(freqs) * 4 * len(TRIM_CODES)
    if len(found) != expected:
        raise TrimError(f"{path}: {len(found)} readings where {len(freqs)} frequencies need {expected}")
    readings = {(branch, sign): np.array([[found[(freq, branch, sign, code)] for freq in freqs] for code in TRIM_CODES])
                for branch in ("i", "q") for sign in (0, 1)}
    return DieRecord(freqs=freqs, readings=readings)


def target_angles(vectors):
    """Angle of each state's target, state 0 along the I branch at full code."""
    start = math.degrees(cmath.phase(vectors.i[0][codes.CODE_MAX]))
    return [start + state * codes.STEP_DEG for state in range(codes.STATES)]


def common_radius(vectors, angles):
    """Largest magnitude that every state can reach, less a margin."""
    reach = []
    grids = [vectors.grid(sign_i, sign_q) for sign_i in (0, 1) for sign_q in (0, 1)]
    points = np.concatenate([grid.ravel() for grid in grids])
    point_angles = np.degrees(np.angle(points))
    for angle in angles:
        near = np.abs((point_angles - angle + 180.0) % 360.0 - 180.0) <= ANGLE_WINDOW_DEG
        if not near.any():
            raise TrimError(f"no code pair lies within {ANGLE_WINDOW_DEG} degrees of {wrap_deg(angle):.2f} degrees")
        reach.append(np.abs(points[near]).max())
    return RADIUS_MARGIN * min(reach)


def search(vectors, target):
    """Sign and code pair whose predicted vector is nearest the target."""
    best = None
    for sign_i in (0, 1):
        for sign_q in (0, 1):
            distance = np.abs(vectors.grid(sign_i, sign_q) - target)
            code_i, code_q = np.unravel_index(np.argmin(distance), distance.shape)
            if best is None or distance[code_i, code_q] < best[0]:
                best = (distance[code_i, code_q], (sign_i, int(code_i), sign_q, int(code_q)))
    return best[1]


def table_at_radius(vectors, angles, radius):
    return [search(vectors, radius * cmath.exp(1j * math.radians(angle))) for angle in angles]


def first_table(vectors):
    """Table of the nearest predicted code pair to every target on the common radius, with the target angles."""
    angles = target_angles(vectors)
    radius = common_radius(vectors, angles)
    print(f"trim: common radius {20 * math.log10(radius):.2f} dB", flush=True)
    return table_at_radius(vectors, angles, radius), angles


# Mode tables, searched from a die record as the terminal's host would

def subband_freq(band):
    """Centre of sub-band 1 to 4."""
    if band not in range(1, len(SUBBAND_CENTRES) + 1):
        raise TrimError(f"sub-band {band} does not exist; the sub-bands are 1 to {len(SUBBAND_CENTRES)}")
    return SUBBAND_CENTRES[band - 1]


def backoffs():
    """Every taper step in dB."""
    return [step * BACKOFF_STEP_DB for step in range(round(BACKOFF_MAX_DB / BACKOFF_STEP_DB) + 1)]


def check_backoff(backoff_db):
    steps = backoff_db / BACKOFF_STEP_DB
    if not 0.0 <= backoff_db <= BACKOFF_MAX_DB or abs(steps - round(steps)) > 1e-9:
        raise TrimError(f"a backoff of {backoff_db:g} dB is not a taper step (0 to {BACKOFF_MAX_DB:g} dB"
                        f" in {BACKOFF_STEP_DB:g} dB steps)")
    return round(steps) * BACKOFF_STEP_DB


def taper_radius(full_radius, backoff_db):
    """Common radius of a taper step, backoff_db below the full table's in amplitude."""
    return full_radius * 10 ** (-check_backoff(backoff_db) / 20)


def mode_table(record, band=None, backoff_db=0.0):
    """Table, target angles and radius of a mode: the 19 GHz table or a sub-band's, backed off by a taper step.

    The table is searched at the frequency's own common radius without the local search, which needs a
    measured state.
    """
    freq = TRIM_FREQ if band is None else subband_freq(band)
    vectors = record.vectors(freq)
    angles = target_angles(vectors)
    radius = taper_radius(common_radius(vectors, angles), backoff_db)
    return table_at_radius(vectors, angles, radius), angles, radius


def verify(tester, table):
    results = tester.measure(table, [TRIM_FREQ])
    if len(results) != len(table):
        raise TrimError(f"tester returned {len(results)} results for {len(table)} states")
    return [result.s21[TRIM_FREQ] for result in results]


def neighbours(entry):
    sign_i, code_i, sign_q, code_q = entry
    found = []
    for step_i in range(-REFINE_SPAN, REFINE_SPAN + 1):
        for step_q in range(-REFINE_SPAN, REFINE_SPAN + 1):
            new_i, new_q = code_i + step_i, code_q + step_q
            if (step_i or step_q) and 0 <= new_i <= codes.CODE_MAX and 0 <= new_q <= codes.CODE_MAX:
                found.append((sign_i, new_i, sign_q, new_q))
    return found


def refine(tester, table, measured, angles):
    """One bounded local search around every state whose error exceeds the limit.

    Returns the refined table and its phasors, each refined state's taken from its own search.
    """
    # Take the common offset and radius
    errors = phase_errors_deg(measured, angles)
    offset = wrap_deg(math.degrees(cmath.phase(measured[0])) - angles[0] - errors[0])
    radius = math.exp(np.mean(np.log(np.abs(measured))))

    # Find the states above the limit
    bad = [state for state, error in enumerate(errors) if abs(error) > REFINE_LIMIT_DEG]
    print(f"trim: {len(bad)} states above {REFINE_LIMIT_DEG} degrees get a local search of +-{REFINE_SPAN} codes", flush=True)
    if not bad:
        return list(table), list(measured)

    # Measure every neighbour of those states in one run
    plan = [(state, candidate) for state in bad for candidate in neighbours(table[state])]
    results = tester.measure([candidate for _, candidate in plan], [TRIM_FREQ])
    if len(results) != len(plan):
        raise TrimError(f"tester returned {len(results)} results for {len(plan)} states")

    # Keep the candidate nearest each target with the phasor measured for it
    refined, phasors = list(table), list(measured)
    for state in bad:
        target = radius * cmath.exp(1j * math.radians(angles[state] + offset))
        best = (abs(measured[state] / target - 1.0), table[state], measured[state])
        for (owner, candidate), result in zip(plan, results):
            phasor = result.s21[TRIM_FREQ]
            if owner == state and abs(phasor / target - 1.0) < best[0]:
                best = (abs(phasor / target - 1.0), candidate, phasor)
        refined[state], phasors[state] = best[1], best[2]
    return refined, phasors


def run(tester):
    """Trim the table and return it with the target angles, the phasors measured at the trim conditions and the
    die record."""
    try:
        record = characterise(tester)
        table, angles = first_table(record.vectors(TRIM_FREQ))
        print("trim: verifying 64 states", flush=True)
        measured = verify(tester, table)

        # Refine without measuring the table again
        # Every state of the refined table has been measured at its present codes, either in the
        # verification or in its own search, so a second pass over all 64 would repeat them.
        table, measured = refine(tester, table, measured, angles)
    except MeasurementError as error:
        raise TrimError(f"measurement failed: {error}") from error
    return table, angles, measured, record


def write_table(path, table):
    with open(path, "w") as handle:
        for entry in table:
            handle.write(f"{codes.pack(*entry):04x}\n")


def read_table(path):
    """Table of 64 words of four hex digits, one a line; lines that begin with # are comments."""
    with open(path) as handle:
        words = [word for line in handle if not line.lstrip().startswith("#") for word in line.split()]
    if len(words) != codes.STATES:
        raise TrimError(f"{path} holds {len(words)} entries, not {codes.STATES}")
    for word in words:
        if len(word) != 4 or any(character not in "0123456789abcdefABCDEF" for character in word):
            raise TrimError(f"{path}: '{word}' is not a word of four hex digits")
    try:
        return [codes.unpack(int(word, 16)) for word in words]
    except ValueError as error:
        raise TrimError(f"{path}: {error}") from None


def show_table(path):
    """Print a table file one state a line, with its word decoded."""
    for state, entry in enumerate(read_table(path)):
        print(f"state {state:2d}: {codes.pack(*entry):04x}  sign_i {entry[0]} code_i {entry[1]:2d}"
              f"  sign_q {entry[2]} code_q {entry[3]:2d}")


def write_mode_table(record_path, band, backoff_db, out):
    """Search a mode's table from a die record and write it as a table file."""
    record = read_record(record_path)
    table, _, radius = mode_table(record, band, backoff_db)
    where = "19 GHz" if band is None else f"sub-band {band} at {subband_freq(band) / 1e9:g} GHz"
    lines = [f"# Table of {where}, {backoff_db:g} dB backoff, radius {20 * math.log10(radius):.2f} dB,"
             f" searched from {record_path} by pohvim.trim"]
    lines += [f"{codes.pack(*entry):04x}" for entry in table]
    out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Work with the trimmed phase-state table and the die record.")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--show", metavar="TABLE", help="print this table, one state a line")
    action.add_argument("--record", metavar="RECORD", help="search a table from this die record")
    parser.add_argument("--band", type=int, help="sub-band 1 to 4 (18.1, 18.7, 19.3, 19.9 GHz); the 19 GHz table without it")
    parser.add_argument("--backoff", type=float, default=0.0, help="taper step in dB below the table's common radius")
    parser.add_argument("--write", metavar="TABLE", help="table file to write; standard output without it")
    options = parser.parse_args()
    try:
        if options.show:
            show_table(options.show)
        elif options.write:
            with open(options.write, "w") as handle:
                write_mode_table(options.record, options.band, options.backoff, handle)
        else:
            write_mode_table(options.record, options.band, options.backoff, sys.stdout)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
