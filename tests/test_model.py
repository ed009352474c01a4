"""Vector-sum model on branches with known answers"""
import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pohvim import codes, measure, model, model_bench, trim

ROOT = Path(__file__).resolve().parent.parent

FREQS = [17.8e9, 19e9, 20.2e9]
EVERY = list(range(codes.CODE_MAX + 1))
OCTANTS = [state * 8 for state in range(8)]
KELVIN_27 = 27.0


def branches(i_law, q_law, code_list=EVERY, freqs=FREQS, noise=None):
    """Branch vectors from i_law(sign, code) and q_law(sign, code), each alone with the other at code 0."""
    vectors = {}
    for sign in model.SIGNS:
        vectors[("i", sign)] = [[i_law(sign, code) + q_law(0, 0)] * len(freqs) for code in code_list]
        vectors[("q", sign)] = [[i_law(0, 0) + q_law(sign, code)] * len(freqs) for code in code_list]
    found = model.Branches(freqs=list(freqs), codes=list(code_list), vectors=vectors, temp_c=KELVIN_27)
    if noise:
        found.noise_codes, found.noise, found.diagonals = noise
    return found


def linear(gain=1.0, angle_deg=0.0):
    """Branch whose vector grows in proportion to code, with no code-0 leak."""
    return lambda sign, code: (-1 if sign else 1) * gain * code / codes.CODE_MAX * cmath.exp(1j * math.radians(angle_deg))


def octant_table():
    """States at multiples of 45 degrees, whose ideal weights are 0, 1 and equal."""
    table = []
    for state in OCTANTS:
        angle = math.radians(state * codes.STEP_DEG)
        cos, sin = round(math.cos(angle), 9), round(math.sin(angle), 9)
        table.append((int(cos < 0), codes.CODE_MAX if cos else 0, int(sin < 0), codes.CODE_MAX if sin else 0))
    return table, [state * codes.STEP_DEG for state in OCTANTS]


def test_ideal_orthogonal_branches_give_zero_phase_error():
    macro = model.Macro(branches(linear(), linear(angle_deg=90.0)))
    table, angles = octant_table()
    figures = model.score(macro, table, angles)
    print(f"ideal branches: {figures['phase_rms_deg']} deg RMS")
    assert max(figures["phase_rms_deg"]) < 1e-9
    assert max(figures["gain_rms_db"]) == pytest.approx(20 * math.log10(math.sqrt(2)) / 2, abs=1e-9)


def test_gain_imbalance_gives_its_closed_form_error():
    imbalance = 1.25
    macro = model.Macro(branches(linear(), linear(gain=imbalance, angle_deg=90.0)))
    table, angles = octant_table()
    rms = model.score(macro, table, angles)["phase_rms_deg"][1]
    expected = abs(math.degrees(math.atan(imbalance)) - 45.0) / math.sqrt(2)
    print(f"imbalance {imbalance}: {rms:.6f} deg RMS, closed form {expected:.6f}")
    assert rms == pytest.approx(expected, abs=1e-9)


def test_superposition_keeps_each_leak_once():
    leak_i, leak_q = 0.05 * cmath.exp(0.7j), 0.04 * cmath.exp(-1.1j)
    i_law = lambda sign, code: linear()(sign, code) + leak_i
    q_law = lambda sign, code: linear(0.9, 88.0)(sign, code) + leak_q
    macro = model.Macro(branches(i_law, q_law))
    for entry in [(0, 0, 0, 0), (1, 40, 0, 17), (0, 63, 1, 63), (1, 5, 1, 60)]:
        truth = i_law(entry[0], entry[1]) + q_law(entry[2], entry[3])
        assert macro.s21(entry, 19e9) == pytest.approx(truth, abs=1e-12)


def test_a_doubled_or_sign_swapped_branch_is_seen():
    macro = model.Macro(branches(linear(), linear(angle_deg=90.0)))
    table, angles = octant_table()
    doubled = model.Macro(branches(linear(), linear(gain=2.0, angle_deg=90.0)))
    swapped = model.Macro(branches(linear(), lambda sign, code: linear(angle_deg=90.0)(1 - sign, code)))
    good = model.score(macro, table, angles)["phase_rms_deg"][1]
    assert model.score(doubled, table, angles)["phase_rms_deg"][1] > good + 10
    assert model.score(swapped, table, angles)["phase_rms_deg"][1] > good + 10


def noisy_macro(filter_density=1e-17, pair=lambda code: 1e-18 * (1 + code / 63.0), floor=3e-18,
                tap_i=1.0, tap_q=0.8j, source_ratio=1e-17):
    """Branches and noise of a macro whose filter noise reaches both pairs through known taps."""
    i_law, q_law = linear(), linear(0.95, 91.0)

    def output_noise(sign_i, code_i, sign_q, code_q):
        own_i, own_q = i_law(sign_i, code_i), q_law(sign_q, code_q)
        signal = abs(own_i + own_q) ** 2
        return (floor + pair(code_i) + pair(code_q) + filter_density * abs(tap_i * own_i + tap_q * own_q) ** 2
                + source_ratio * signal, source_ratio * signal)

    noise = {}
    for sign in model.SIGNS:
        noise[("i", sign)] = [list(output_noise(sign, code, 0, 0)) for code in EVERY]
        noise[("q", sign)] = [list(output_noise(0, 0, sign, code)) for code in EVERY]
    diagonals = [(sign_i, sign_q, *output_noise(sign_i, model.DIAGONAL_CODE, sign_q, model.DIAGONAL_CODE))
                 for sign_i in (0, 1) for sign_q in (0, 1)]
    found = branches(i_law, q_law, noise=(EVERY, noise, diagonals))
    return model.Macro(found), output_noise


def nf_db(total, source):
    return 10 * math.log10(1 + (total - source) / (source * 290.0 / (KELVIN_27 + 273.15)))


def test_noise_keeps_the_iq_correlation():
    macro, truth = noisy_macro()
    for entry in [(0, 45, 0, 45), (0, 45, 1, 45), (1, 63, 0, 12), (1, 30, 1, 50)]:
        assert macro.nf_db(entry) == pytest.approx(nf_db(*truth(*entry)), abs=1e-9)
    same, opposite = macro.nf_db((0, 45, 0, 45)), macro.nf_db((0, 45, 1, 45))
    print(f"same-sign diagonal {same:.3f} dB, opposite-sign {opposite:.3f} dB")
    assert abs(same - opposite) > 0.5


def test_noise_without_correlation_misses_the_diagonals():
    macro, truth = noisy_macro()
    macro.correlation = 0
    assert abs(macro.nf_db((0, 45, 0, 45)) - nf_db(*truth(0, 45, 0, 45))) > 0.2


def test_model_trim_meets_its_own_vectors():
    law = lambda sign, code: (-1 if sign else 1) / (1 + math.exp(3.9 * (1 - code / 31.5)))
    trim_set = branches(law, lambda sign, code: 0.9j * law(sign, code), code_list=list(trim.TRIM_CODES), freqs=[19e9])
    table, angles = model.trim_table(trim_set)
    macro = model.Macro(branches(law, lambda sign, code: 0.9j * law(sign, code), freqs=[19e9]))
    rms = model.score(macro, table, angles)["phase_rms_deg"][0]
    print(f"trimmed on its own vectors: {rms:.3f} deg RMS")
    assert len(table) == codes.STATES and rms < 1.0


def test_branch_file_round_trip(tmp_path):
    macro, _ = noisy_macro()
    path = tmp_path / "branches.txt"
    model.write_branches(path, macro.branches, "test branches")
    again = model.read_branches(path)
    assert again.codes == macro.branches.codes
    assert np.allclose(np.array(again.vectors[("q", 1)]), np.array(macro.branches.vectors[("q", 1)]), rtol=1e-8)
    assert model.Macro(again).nf_db((0, 45, 0, 45)) == pytest.approx(macro.nf_db((0, 45, 0, 45)), abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "dropped"])
def test_a_damaged_branch_file_fails(tmp_path, damage):
    path = tmp_path / "branches.txt"
    model.write_branches(path, branches(linear(), linear(angle_deg=90.0)), "test branches")
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("vector q 1 30 "))
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[index] = lines[index].replace("e", "x", 1)
    elif damage == "short":
        lines[index] = " ".join(lines[index].split()[:-1])
    else:
        del lines[index]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        model.read_branches(path)


def logistic(sign, code):
    return (-1 if sign else 1) / (1 + math.exp(3.9 * (1 - code / 31.5)))


def test_fourth_code_vectors_follow_the_spline():
    fourth = model_bench.BRANCH_CODES
    exact = model.Macro(branches(linear(), linear(0.9, 88.0), code_list=list(fourth)))
    for entry in [(0, 1, 0, 62), (1, 37, 0, 5), (0, 63, 1, 30)]:
        truth = linear()(entry[0], entry[1]) + linear(0.9, 88.0)(entry[2], entry[3])
        assert exact.s21(entry, 19e9) == pytest.approx(truth, abs=1e-12)

    # Score a trimmed table on every code and on every fourth code
    q_law = lambda sign, code: 0.9j * logistic(sign, code)
    table, angles = model.trim_table(branches(logistic, q_law, code_list=list(trim.TRIM_CODES), freqs=[19e9]))
    every = model.score(model.Macro(branches(logistic, q_law, freqs=[19e9])), table, angles)
    splined = model.score(model.Macro(branches(logistic, q_law, code_list=list(fourth), freqs=[19e9])), table, angles)
    print(f"every code {every['phase_rms_deg'][0]:.4f} deg, every fourth {splined['phase_rms_deg'][0]:.4f} deg")
    assert splined["phase_rms_deg"][0] == pytest.approx(every["phase_rms_deg"][0], abs=0.01)


@pytest.mark.parametrize("code_list", [[0, 16, 32, 48], [4, 20, 40, 63], [0, 32, 16, 63], [0, 8, 8, 63], [0, 63]])
def test_codes_that_do_not_span_the_dac_fail(code_list):
    with pytest.raises(model.ModelError):
        model.Macro(branches(linear(), linear(angle_deg=90.0), code_list=code_list))


def load_records():
    spec = importlib.util.spec_from_file_location("model_records", ROOT / "tools" / "model_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_file_reads_back(tmp_path):
    records = load_records()
    figures = {"freqs": [17.8e9, 19e9], "phase_rms_deg": [2.1406, 0.5414], "gain_rms_db": [0.35, 0.3572],
               "gain_mean_db": [2.47, 2.4701]}
    model_bench.write_sweep(tmp_path / "sweep.txt", figures, "test sweep")
    found = records.read_sweep(tmp_path / "sweep.txt")
    assert found == {17.8: (2.141, 0.35, 2.47), 19.0: (0.541, 0.357, 2.47)}


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "empty"])
def test_a_damaged_sweep_file_fails(tmp_path, damage):
    path = tmp_path / "sweep.txt"
    lines = {"missing": None, "garbled": "   19.00     0.541     0.357     2.4x0", "short": "   19.00     0.541     0.357",
             "empty": "# freq_ghz  phase_rms_deg  gain_rms_db  gain_mean_db"}[damage]
    if lines is not None:
        path.write_text(lines + "\n")
    with pytest.raises(measure.MeasurementError):
        load_records().read_sweep(path)


def test_trim_subset_keeps_the_band():
    q_law = lambda sign, code: 0.9j * logistic(sign, code)
    corner = branches(logistic, q_law, code_list=list(model_bench.BRANCH_CODES), freqs=model_bench.FINE_BAND)
    nine = model_bench.subset(corner, trim.TRIM_CODES)
    record = model.die_record(nine)
    print(f"subset: {len(nine.codes)} codes at {len(record.freqs)} frequencies")
    assert record.freqs == corner.freqs
    assert record.readings[("q", 1)].shape == (len(trim.TRIM_CODES), len(model_bench.FINE_BAND))
    assert record.readings[("i", 0)][2, 24] == corner.vectors[("i", 0)][model_bench.BRANCH_CODES.index(16)][24]
    assert model.trim_table(nine) == model.trim_table(branches(logistic, q_law, code_list=list(trim.TRIM_CODES), freqs=[19e9]))
