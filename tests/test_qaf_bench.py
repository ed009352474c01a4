"""Quadrature filter bench figures on known answers"""
import cmath
import math

import pytest

from pohvim import qaf_bench
from pohvim.measure import MeasurementError

FREQS = qaf_bench.BAND
HEADER = ".temp 27\n.param vdd=2.5\n.param vddd=1.2\n"


def readings(q_of_freq):
    return [(1.0 + 0.0j, q_of_freq(freq)) for freq in FREQS]


def ideal(freq):
    return 1j


def output(values):
    lines = ["Circuit: pohvim qaf bench run"]
    for name, column in values.items():
        lines.append(f"probe {name} " + " ".join(f"{value:.9e}" for value in column))
    return "\n".join(lines) + "\n"


def test_ideal_pair_has_no_error():
    values = qaf_bench.figures(readings(ideal), readings(ideal), FREQS)
    print(f"ideal pair: {values}")
    assert values["iq_drift"] == pytest.approx(0.0, abs=1e-12)
    assert values["static_e"] == pytest.approx(0.0, abs=1e-12)
    assert values["static_angle_deg"] == pytest.approx(90.0)
    assert values["static_balance_db"] == pytest.approx(0.0, abs=1e-12)
    assert values["band_change_e"] == pytest.approx(0.0, abs=1e-12)


def test_rotation_between_conditions():
    # Check that 5 degrees of extra Q lead is 2 sin(2.5 deg) of drift
    turned = readings(lambda freq: 1j * cmath.exp(1j * math.radians(5.0)))
    values = qaf_bench.figures(readings(ideal), turned, FREQS)
    print(f"5 degree turn: drift {values['iq_drift']:.4f}, angle {values['static_angle_deg']:.2f}")
    assert values["iq_drift"] == pytest.approx(0.0872, abs=1e-4)
    assert values["iq_drift"] == pytest.approx(2 * math.sin(math.radians(2.5)))
    assert values["static_angle_deg"] == pytest.approx(95.0)


def test_gain_change_between_conditions():
    values = qaf_bench.figures(readings(ideal), readings(lambda freq: 1.1j), FREQS)
    print(f"10 % more Q: drift {values['iq_drift']:.4f}, balance {values['static_balance_db']:.3f} dB")
    assert values["iq_drift"] == pytest.approx(0.1)
    assert values["static_balance_db"] == pytest.approx(20 * math.log10(1.1))


def test_static_error_cancels_in_the_drift():
    # Check that an error held in both conditions leaves no drift, and that the band change is read at its edge
    tilted = readings(lambda freq: 1.05j * (1 + 0.02 * (freq - 19e9) / 1.2e9))
    values = qaf_bench.figures(tilted, tilted, FREQS)
    assert values["iq_drift"] == pytest.approx(0.0, abs=1e-12)
    assert values["static_e"] == pytest.approx(0.05)
    assert values["band_change_e"] == pytest.approx(1.05 * 0.02)


def test_probes_read_back():
    text = output({"i_real": [1.0] * 25, "i_imag": [0.0] * 25, "q_real": [0.0] * 25, "q_imag": [2.0] * 25})
    pairs = qaf_bench.read_probes(text, FREQS)
    assert len(pairs) == 25 and pairs[12] == (1.0, 2j)


def test_missing_or_garbled_readings_fail():
    good = {"i_real": [1.0] * 25, "i_imag": [0.0] * 25, "q_real": [0.0] * 25, "q_imag": [1.0] * 25}
    missing = dict(good)
    del missing["q_imag"]
    short = dict(good, q_real=[0.0] * 24)
    for text in (output(missing), output(short), output(good).replace("probe q_imag 1", "probe q_imag x")):
        with pytest.raises(MeasurementError):
            qaf_bench.read_probes(text, FREQS)


def test_tester_reads_the_pair_bases(tmp_path):
    tester = qaf_bench.PairBaseTester(HEADER, tmp_path / "cells.spice", tmp_path, "test")
    deck = tester._deck([qaf_bench.STATE], FREQS, False)
    assert "echo probe q_imag $&q_imag" in deck and "alter vd_cq0 dc=1.2" in deck and "alter vd_sign_i dc=0.0" in deck

    # Check that the tester's own readings and an ngspice error still count
    tester_lines = "".join(f"meas 0 {name} " + " ".join(["0.5"] * 25) + "\n"
                           for name in ("output_real", "output_imag", "input_real", "input_imag"))
    probes = output({"i_real": [1.0] * 25, "i_imag": [0.0] * 25, "q_real": [0.0] * 25, "q_imag": [1.0] * 25})
    tester._parse(tester_lines + probes, 1, FREQS, False, "log")
    assert tester.probes[12] == (1.0, 1j)
    for text in (probes, tester_lines + probes + "Error: no such vector q_diff\n", tester_lines):
        with pytest.raises(MeasurementError):
            tester._parse(text, 1, FREQS, False, "log")
    with pytest.raises(MeasurementError):
        tester._deck([qaf_bench.STATE] * 2, FREQS, False)


def test_pair_base_measurement_goes_through_both_starts(tmp_path, monkeypatch):
    # Check the whole call chain: the deck of each start keeps the probes, and a run whose probes are
    # missing runs again with the direct start
    tester = qaf_bench.PairBaseTester(HEADER, tmp_path / "cells.spice", tmp_path, "test")
    tester_lines = "".join(f"meas 0 {name} " + " ".join(["0.5"] * 25) + "\n"
                           for name in ("output_real", "output_imag", "input_real", "input_imag"))
    probes = output({"i_real": [1.0] * 25, "i_imag": [0.0] * 25, "q_real": [0.0] * 25, "q_imag": [1.0] * 25})
    logs, decks = [tester_lines, tester_lines + probes], []

    def run(stem, states, freqs, noise, direct):
        decks.append(tester._deck(states, freqs, noise, direct))
        return logs.pop(0), stem.with_suffix(".log")

    monkeypatch.setattr(tester, "_run", run)
    tester.measure([qaf_bench.STATE], FREQS)
    assert len(decks) == 2 and all("echo probe q_imag $&q_imag" in deck for deck in decks)
    assert "noopiter" in decks[0] and "noopiter" not in decks[1]
    assert tester.probes[12] == (1.0, 1j)


def test_unusable_figures_fail():
    with pytest.raises(MeasurementError):
        qaf_bench.figures(readings(ideal), readings(ideal)[:-1], FREQS)
    with pytest.raises(MeasurementError):
        qaf_bench.figures(readings(ideal), [(0.0, 1j)] * 25, FREQS)
    with pytest.raises(MeasurementError):
        qaf_bench.figures(readings(ideal), [(1.0, complex(math.nan, 0.0))] * 25, FREQS)
    with pytest.raises(MeasurementError):
        qaf_bench.figures(readings(ideal)[:5], readings(ideal)[:5], FREQS[:5])
