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


def interpolate(samples):
    """Complex branch vector at every code from the trim codes."""
    samples = np.asarray(samples, dtype=complex)
    every = np.arange(codes.CODE_MAX + 1)
    return natural_spline(TRIM_CODES, samples.real, every) + 1j * natural_spline(TRIM_CODES, samples.imag, every)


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


def characterise(tester):
    """Measure each branch and sign alone at the trim codes."""
    # Measure the whole plan in one run
    plan = branch_plan()
    print(f"trim: measuring {len(plan)} branch vectors at {TRIM_FREQ / 1e9:g} GHz", flush=True)
    results = tester.measure([state for *_, state in plan], [TRIM_FREQ])
    if len(results) != len(plan):
        raise TrimError(f"tester returned {len(results)} results for {len(plan)} states")

    # Sort the readings by branch and sign
    samples = {(branch, sign): [] for branch in ("i", "q") for sign in (0, 1)}
    for (branch, sign, _, _), result in zip(plan, results):
        samples[(branch, sign)].append(result.s21[TRIM_FREQ])
    return branch_vectors(samples)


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


def first_table(vectors):
    """Table of the nearest predicted code pair to every target on the common radius, with the target angles."""
    angles = target_angles(vectors)
    radius = common_radius(vectors, angles)
    print(f"trim: common radius {20 * math.log10(radius):.2f} dB", flush=True)
    return [search(vectors, radius * cmath.exp(1j * math.radians(angle))) for angle in angles], angles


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
    """Trim the table and return it with the target angles and the phasors measured at the trim conditions."""
    try:
        table, angles = first_table(characterise(tester))
        print("trim: verifying 64 states", flush=True)
        measured = verify(tester, table)

        # Refine without measuring the table again
        # Every state of the refined table has been measured at its present codes, either in the
        # verification or in its own search, so a second pass over all 64 would repeat them.
        table, measured = refine(tester, table, measured, angles)
    except MeasurementError as error:
        raise TrimError(f"measurement failed: {error}") from error
    return table, angles, measured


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


def main():
    parser = argparse.ArgumentParser(description="Work with the trimmed phase-state table.")
    parser.add_argument("--show", metavar="TABLE", required=True, help="print this table, one state a line")
    options = parser.parse_args()
    try:
        show_table(options.show)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
