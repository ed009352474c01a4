"""Mode tables scored by the model"""
import cmath
import math
import random

import pytest

from pohvim import codes, measure, model, model_bench, trim

from test_model import logistic

BAND = list(model_bench.FINE_BAND)
EVERY = list(range(codes.CODE_MAX + 1))


def drifting_branches(code_list, freqs=BAND, skew_per_ghz=1.0, imbalance_per_ghz=0.1):
    """Logistic branches whose Q angle and gain move with frequency, each branch alone with the other at code 0.

    The code-0 leaks leave no code pair within about 1.3 deg of the Q axis, so the axis is kept between two
    targets at every sub-band centre to let each common radius be found.
    """
    def q_law(sign, code, freq):
        offset_ghz = (freq - trim.TRIM_FREQ) / 1e9
        angle = math.radians(88.25 + skew_per_ghz * offset_ghz)
        return (0.9 + imbalance_per_ghz * offset_ghz) * cmath.exp(1j * angle) * logistic(sign, code)

    vectors = {}
    for sign in model.SIGNS:
        vectors[("i", sign)] = [[logistic(sign, code) + q_law(0, 0, freq) for freq in freqs] for code in code_list]
        vectors[("q", sign)] = [[logistic(0, 0) + q_law(sign, code, freq) for freq in freqs] for code in code_list]
    return model.Branches(freqs=list(freqs), codes=list(code_list), vectors=vectors, temp_c=27.0)


def ideal_macro_and_record(**drift):
    macro = model.Macro(drifting_branches(model_bench.BRANCH_CODES, **drift))
    record = model.die_record(drifting_branches(trim.TRIM_CODES, **drift))
    return macro, record


def phasors_with_errors(angles, errors_deg, gains_db=None):
    gains_db = gains_db or [0.0] * len(angles)
    return [10 ** (gain / 20) * cmath.exp(1j * math.radians(angle + error))
            for angle, error, gain in zip(angles, errors_deg, gains_db)]


# Per-state difference

def test_shuffled_errors_pass_a_difference_of_rms_but_fail_per_state():
    angles = [state * codes.STEP_DEG for state in range(codes.STATES)]
    draw = random.Random(7)
    errors = [draw.gauss(0.0, 2.0) for _ in angles]
    shuffled = list(errors)
    draw.shuffle(shuffled)
    first, second = phasors_with_errors(angles, errors), phasors_with_errors(angles, shuffled)

    difference_of_rms = abs(measure.phase_rms_deg(first, angles) - measure.phase_rms_deg(second, angles))
    per_state, _ = measure.per_state_difference(first, second)
    print(f"shuffled errors: difference of RMS {difference_of_rms:.4f} deg, per state {per_state:.3f} deg")
    assert difference_of_rms < 0.01
    assert per_state > 2.0


def test_common_offsets_read_zero():
    angles = [state * codes.STEP_DEG for state in range(codes.STATES)]
    draw = random.Random(11)
    errors = [draw.gauss(0.0, 3.0) for _ in angles]
    gains = [draw.gauss(0.0, 0.4) for _ in angles]
    transistors = phasors_with_errors(angles, errors, gains)
    shifted = [value * 0.7 * cmath.exp(1j * math.radians(170.0)) for value in transistors]
    phase, gain = measure.per_state_difference(shifted, transistors)
    print(f"common offsets of 170 deg and -3.1 dB: {phase:.2e} deg, {gain:.2e} dB")
    assert phase < 1e-9 and gain < 1e-9


def test_one_state_off_reads_its_share():
    angles = [state * codes.STEP_DEG for state in range(codes.STATES)]
    transistors = phasors_with_errors(angles, [0.0] * len(angles))
    predicted = list(transistors)
    predicted[5] *= 10 ** (0.8 / 20)
    _, gain = measure.per_state_difference(predicted, transistors)
    expected = 0.8 * math.sqrt(1 / len(angles) - 1 / len(angles) ** 2)
    print(f"one state 0.8 dB off: {gain:.4f} dB RMS, expected {expected:.4f}")
    assert gain == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("damage", ["short", "empty", "zero"])
def test_unequal_or_zero_phasors_fail(damage):
    transistors = [1.0 + 0j, 1j, -1.0 + 0j]
    predicted = {"short": transistors[:2], "empty": [], "zero": transistors}[damage]
    if damage == "zero":
        transistors = [1.0 + 0j, 0j, -1.0 + 0j]
    with pytest.raises(measure.MeasurementError):
        measure.per_state_difference(predicted, transistors if damage != "empty" else [])


# Sub-band tables

def test_subband_tables_are_good_at_their_centres():
    macro, record = ideal_macro_and_record()
    rows = model.subband_scores(macro, record)
    assert len(rows) == 3 * len(trim.SUBBAND_CENTRES)
    for row in rows:
        print(f"band {row['band']} at {row['freq'] / 1e9:.1f} GHz: {row['phase_rms_deg']:.3f} deg,"
              f" {row['gain_rms_db']:.3f} dB")
    centres = [row for row in rows if any(abs(row["freq"] - centre) < 1e3 for centre in trim.SUBBAND_CENTRES)]
    assert len(centres) == len(trim.SUBBAND_CENTRES)
    assert max(row["phase_rms_deg"] for row in centres) < 1.0
    assert max(row["gain_rms_db"] for row in centres) < 0.5


def test_subband_table_beats_the_19_ghz_table_at_its_centre():
    macro, record = ideal_macro_and_record()
    lowest = trim.SUBBAND_CENTRES[0]
    full_table, angles, _ = trim.mode_table(record)
    full = measure.phase_rms_deg([macro.s21(entry, lowest) for entry in full_table], angles)
    band = next(row for row in model.subband_scores(macro, record) if row["band"] == 1 and abs(row["freq"] - lowest) < 1e3)
    print(f"at {lowest / 1e9:g} GHz: 19 GHz table {full:.3f} deg, sub-band 1 table {band['phase_rms_deg']:.3f} deg")
    assert band["phase_rms_deg"] < full - 1.0


def subband_rows(phases, gains):
    freqs = [-trim.SUBBAND_HALF_WIDTH, 0.0, trim.SUBBAND_HALF_WIDTH]
    return [{"band": band, "freq": trim.subband_freq(band) + offset, "phase_rms_deg": phase, "gain_rms_db": gain}
            for band, (band_phases, band_gains) in enumerate(zip(phases, gains), 1)
            for offset, phase, gain in zip(freqs, band_phases, band_gains)]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_subband_is_picked_by_phase(order):
    phases = [[0.4, 0.3, 0.5], [0.6, 0.2, 1.3], [0.9, 0.1, 0.8], [0.7, 0.6, 0.2]]
    gains = [[0.05, 0.02, 0.31], [0.04, 0.01, 0.03], [0.06, 0.02, 0.05], [0.02, 0.01, 0.04]]
    expected_band = 2
    if order == "falling":
        phases, gains = phases[::-1], gains[::-1]
        expected_band = 3
    summary = model.subband_summary(subband_rows(phases, gains))
    print(f"{order}: {summary}")
    assert summary["subband_worst_band"] == expected_band
    assert summary["subband_phase_rms_deg"] == 1.3
    assert summary["subband_gain_rms_db"] == 0.31


# Taper tables

def taper_rows(values):
    return [{"backoff_db": backoff, "phase_rms_deg": phase, "gain_rms_db": gain, "gain_mean_db": -backoff,
             "step_error_db": error} for backoff, (phase, gain, error) in values.items()]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_taper_step_is_picked_within_the_held_steps(order):
    values = {0.0: (0.5, 0.10, 0.0), 3.0: (0.9, 0.30, 0.2), 7.5: (1.2, 0.20, 0.4), 12.0: (2.5, 0.90, 1.5)}
    if order == "falling":
        values = {0.0: (1.2, 0.20, 0.0), 3.0: (0.9, 0.30, 0.4), 7.5: (0.5, 0.10, 0.2), 12.0: (2.5, 0.90, 1.5)}
    rows = taper_rows(values)
    if order == "falling":
        rows.reverse()
    held = model.taper_summary(rows, "taper", 0.0, model.TAPER_HELD_DB)
    deep = model.taper_summary(rows, "taper_deep", 9.5, trim.BACKOFF_MAX_DB)
    worst = model.worst_taper_step(rows)
    print(f"{order}: held {held}, deep {deep}, worst step {worst} dB")
    assert worst == (7.5 if order == "rising" else 0.0)
    assert held == {"taper_phase_rms_deg": 1.2, "taper_gain_rms_db": 0.3, "taper_step_error_db": 0.4}
    assert deep == {"taper_deep_phase_rms_deg": 2.5, "taper_deep_gain_rms_db": 0.9, "taper_deep_step_error_db": 1.5}


def test_taper_steps_follow_their_backoff():
    macro, record = ideal_macro_and_record()
    rows = model.taper_scores(macro, record)
    assert [row["backoff_db"] for row in rows] == trim.backoffs()
    for row in rows:
        print(f"{row['backoff_db']:4.1f} dB: {row['phase_rms_deg']:.3f} deg, {row['gain_rms_db']:.3f} dB,"
              f" step error {row['step_error_db']:.3f} dB")
    held = model.taper_summary(rows, "taper", 0.0, model.TAPER_HELD_DB)
    assert held["taper_step_error_db"] < 0.2
    assert held["taper_phase_rms_deg"] < 1.5


def test_a_backoff_applied_as_power_is_seen(monkeypatch):
    macro, record = ideal_macro_and_record()
    monkeypatch.setattr(trim, "taper_radius", lambda radius, backoff_db: radius * 10 ** (-trim.check_backoff(backoff_db) / 10))
    rows = model.taper_scores(macro, record, [0.0, 3.0, 6.0, 9.0])
    held = model.taper_summary(rows, "taper", 0.0, model.TAPER_HELD_DB)
    print(f"backoff as power: step error {held['taper_step_error_db']:.3f} dB")
    assert held["taper_step_error_db"] > 5.0


def test_taper_without_its_full_step_fails():
    macro, record = ideal_macro_and_record()
    with pytest.raises(model.ModelError):
        model.taper_scores(macro, record, [3.0, 6.0])


def test_mode_bench_gives_every_row_figure_from_a_record(tmp_path):
    from pohvim import modes_bench
    macro, record = ideal_macro_and_record()
    trim.write_record(tmp_path / "die_record.txt", record)
    figures, subbands, taper = modes_bench.mode_figures(macro, trim.read_record(tmp_path / "die_record.txt"))
    print({name: round(value, 3) for name, value in figures.items()})
    for name in ("subband_phase_rms_deg", "subband_gain_rms_db", "taper_phase_rms_deg", "taper_gain_rms_db",
                 "taper_step_error_db", "taper_deep_phase_rms_deg", "taper_deep_gain_rms_db", "taper_deep_step_error_db"):
        assert name in figures and figures[name] >= 0.0
    assert len(subbands) == 12 and len(taper) == 32
    assert figures["taper_step_error_db"] < 0.5
