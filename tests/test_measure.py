"""Measurement code against signals with known answers"""
import cmath
import math

import numpy as np
import pytest

from pohvim import measure


def test_s21_of_a_matched_unity_path():
    # Check a matched through line (S21 of 1)
    assert measure.s21(0.5, 1.0) == pytest.approx(1.0)
    assert measure.s21(-0.25j, 1.0) == pytest.approx(-0.5j)


def test_s11_of_known_loads():
    # Check a 100 ohm load (half the EMF, S11 of 0)
    assert abs(measure.s11(0.5, 1.0)) < 1e-12
    # Check a 300 ohm load (0.75 of the EMF, S11 of 0.5)
    assert measure.s11(0.75, 1.0) == pytest.approx(0.5)
    # Check that a 33.3 ohm load keeps the sign of its S11 (-0.5)
    assert measure.s11(0.25, 1.0) == pytest.approx(-0.5)


def test_db20():
    assert measure.db20(10.0) == pytest.approx(20.0)
    assert measure.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.db20(0.0)


def test_noise_figure_of_a_3_db_attenuator_style_case():
    # Device noise equal to the source's at 290 K doubles the output noise, which is 3.01 dB.
    source = [math.sqrt(0.5e-18), math.sqrt(0.5e-18)]
    total = math.sqrt(2e-18)
    found = measure.noise_figure_db(total, source, 290 - 273.15)
    print(f"noise figure at 290 K: {found:.4f} dB")
    assert found == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_is_referred_to_290_kelvin():
    # At 580 K the source noise is twice its 290 K value, so the same ratio means F - 1 doubles
    source = [1e-9]
    total = math.sqrt(2) * 1e-9
    hot = measure.noise_figure_db(total, source, 580 - 273.15)
    print(f"noise figure at 580 K: {hot:.4f} dB")
    assert hot == pytest.approx(10 * math.log10(3), abs=1e-6)


def test_noise_figure_rejects_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(float("nan"), [1e-9], 27)
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(1e-9, [0.0], 27)
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(0.5e-9, [1e-9], 27)


def test_wrap():
    assert measure.wrap_deg(190) == pytest.approx(-170)
    assert measure.wrap_deg(-190) == pytest.approx(170)
    assert measure.wrap_deg(180) == pytest.approx(180)
    assert measure.wrap_deg(720 + 5) == pytest.approx(5)


def test_phase_errors_remove_the_common_offset():
    ideal = [0.0, 90.0, 180.0, 270.0]
    errors = [1.0, -1.0, 2.0, -2.0]
    phasors = [cmath.exp(1j * math.radians(angle + 37.0 + error)) for angle, error in zip(ideal, errors)]
    found = measure.phase_errors_deg(phasors, ideal)
    assert found == pytest.approx(errors, abs=1e-9)
    assert measure.phase_rms_deg(phasors, ideal) == pytest.approx(math.sqrt(2.5), abs=1e-9)


def test_phase_errors_across_the_wrap():
    ideal = [170.0, 175.0, 180.0, 185.0]
    phasors = [cmath.exp(1j * math.radians(angle + 10.0)) for angle in ideal]
    assert measure.phase_rms_deg(phasors, ideal) == pytest.approx(0.0, abs=1e-9)


def test_phase_error_sign():
    # A state that leads its ideal angle has a positive error
    phasors = [1.0, cmath.exp(1j * math.radians(93.0)), -1.0, -1j]
    errors = measure.phase_errors_deg(phasors, [0.0, 90.0, 180.0, 270.0])
    assert errors[1] > errors[0]
    assert errors[1] == pytest.approx(2.25, abs=1e-3)


def test_gain_errors_with_the_mean_removed():
    phasors = [1.0, 2.0, 0.5]
    errors = measure.gain_errors_db(phasors)
    assert errors == pytest.approx([0.0, 6.0206, -6.0206], abs=1e-4)
    assert measure.gain_rms_db(phasors) == pytest.approx(6.0206 * math.sqrt(2 / 3), abs=1e-4)
    assert measure.mean_gain_db([2.0, 2.0]) == pytest.approx(6.0206, abs=1e-4)


def test_worst_picks_in_both_orders():
    assert measure.worst([1.0, 3.0]) == (1, 3.0)
    assert measure.worst([3.0, 1.0]) == (0, 3.0)
    assert measure.worst([-5.0, 2.0], key=abs) == (0, -5.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_tone_phasor_of_a_known_tone():
    freq = 19e9
    times = np.arange(0, 3e-9, 1e-12)
    values = 0.3 * np.cos(2 * math.pi * freq * times + math.radians(40.0)) + 0.1
    phasor = measure.tone_phasor(times, values, freq, 0.5e-9, 2.5e-9)
    print(f"tone phasor: {abs(phasor):.5f} at {math.degrees(cmath.phase(phasor)):.3f} deg")
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40.0, abs=0.01)


def test_tone_phasor_needs_enough_samples():
    times = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(times, np.zeros_like(times), 19e9, 2e-9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(times, np.zeros(5), 19e9, 0, 1e-9)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1e-12 2\n")
    assert measure.read_columns(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-12\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(bad, 2)
    text = tmp_path / "text.txt"
    text.write_text("0 nanx\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(text, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 nan\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(nan, 2)
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / "missing.txt", 2)
