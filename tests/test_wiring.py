"""Wiring resistance estimate against tracks with known answers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402


def test_metal3_track_of_100_squares():
    # Check 100 um by 1 um of Metal3 (100 squares at 88 mohm)
    track = wiring.track("Metal3", 100.0, 1.0)
    assert track.count == pytest.approx(100.0)
    assert track.ohms() == pytest.approx(8.8)


def test_width_counts_in_squares():
    # Check that doubling the width halves the track, so a swapped length and width is seen
    assert wiring.track("Metal3", 100.0, 2.0).ohms() == pytest.approx(4.4)
    assert wiring.track("Metal3", 1.0, 100.0).ohms() == pytest.approx(0.00088)


def test_tapped_track_counts_a_third():
    assert wiring.track("Metal3", 100.0, 1.0, tapped=True).ohms() == pytest.approx(8.8 / 3)


def test_centre_feed_of_a_row():
    # Check that two tapped halves in parallel give a twelfth of the end-to-end track
    half = wiring.track("Metal3", 50.0, 1.0, tapped=True)
    fed = wiring.parallel(wiring.series(half), wiring.series(half))
    assert fed.ohms() == pytest.approx(8.8 / 12)


def test_unequal_branches_in_both_orders():
    short, long = wiring.series(wiring.track("Metal2", 10.0, 1.0)), wiring.series(wiring.track("Metal2", 30.0, 1.0))
    expected = 1.0 / (1.0 / 0.88 + 1.0 / 2.64)
    assert wiring.parallel(short, long).ohms() == pytest.approx(expected)
    assert wiring.parallel(long, short).ohms() == pytest.approx(expected)


def test_cuts_in_parallel():
    assert wiring.cuts("Via2", 4).ohms() == pytest.approx(9.0 / 4)
    assert wiring.cuts("TopVia1", 2).ohms() == pytest.approx(1.1)


def test_temperature_and_corner():
    track = wiring.track("Metal3", 100.0, 1.0)
    assert track.ohms("typ", 85.0) == pytest.approx(8.8 * (1 + 3500e-6 * 58))
    assert track.ohms("wcs", 27.0) == pytest.approx(10.3)
    assert track.ohms("bcs", 27.0) == pytest.approx(7.3)
    assert wiring.cuts("Via1", 1).ohms("wcs") == pytest.approx(20.0)


def test_metal_and_cut_shares_add_up():
    path = wiring.series(wiring.track("Metal3", 100.0, 1.0), wiring.cuts("Via2", 2))
    assert path.ohms(kind="metal") == pytest.approx(8.8)
    assert path.ohms(kind="cut") == pytest.approx(4.5)
    assert path.ohms() == pytest.approx(13.3)


def test_unknown_layer_or_corner_fails():
    with pytest.raises(wiring.WiringError):
        wiring.track("Metal9", 10.0, 1.0)
    with pytest.raises(wiring.WiringError):
        wiring.cuts("Metal3", 1)
    with pytest.raises(wiring.WiringError):
        wiring.Piece("Poly", 1.0).ohms()
    with pytest.raises(wiring.WiringError):
        wiring.track("Metal3", 10.0, 1.0).ohms("nokit")
    with pytest.raises(wiring.WiringError):
        wiring.track("Metal3", 10.0, 0.0)
