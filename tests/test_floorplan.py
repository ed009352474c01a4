"""Wiring between the blocks in pvs_top against the floorplan"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import floorplan  # noqa: E402

TOLERANCE = 0.10
RESISTOR = re.compile(r"^rb_(\w+)\s+\S+\s+\S+\s+\{([0-9.]+)\*wire_metal\}\s+tc1=3.5m\s*$")
INDUCTOR = re.compile(r"^lb_(\w+)\s+\S+\s+\S+\s+([0-9.]+)n\s*$")
CAPACITOR = re.compile(r"^xcb_(\w+)_([ab])\s+\S+\s+vss\s+cparasitic\s+c=([0-9.]+)f\s*$")


def top_values():
    """(ohms, henry, farad) of each wire as pvs_top holds it."""
    values = {}
    for line in (ROOT / "analog" / "pvs_top.spice").read_text().splitlines():
        if line.startswith(("rb_", "lb_", "xcb_")):
            for pattern, slot, scale in ((RESISTOR, 0, 1.0), (INDUCTOR, 1, 1e-9), (CAPACITOR, 2, 1e-15)):
                found = pattern.match(line)
                if found:
                    entry = values.setdefault(found[1], [0.0, 0.0, 0.0])
                    entry[slot] += float(found.groups()[-1]) * scale
                    break
            else:
                raise AssertionError(f"pvs_top line not read: {line}")
    return values


def test_every_wire_is_in_pvs_top():
    held = top_values()
    planned = floorplan.estimates()
    print(f"{len(planned)} wires in the floorplan, {len(held)} in pvs_top")
    assert set(held) == set(planned)


@pytest.mark.parametrize("name", sorted(floorplan.estimates()))
def test_wire_matches_the_floorplan(name):
    length, ohms, henry, farad = floorplan.estimates()[name]
    held = top_values()[name]
    print(f"{name}: {length:.1f} um, floorplan {ohms:.4f} ohm {henry * 1e9:.3f} nH {farad * 1e15:.2f} fF,"
          f" pvs_top {held[0]:.4f} ohm {held[1] * 1e9:.3f} nH {held[2] * 1e15:.2f} fF")
    assert held[0] == pytest.approx(ohms, rel=TOLERANCE)
    assert held[1] == pytest.approx(henry, rel=TOLERANCE)
    assert held[2] == pytest.approx(farad, rel=TOLERANCE)


def test_pairs_are_routed_at_one_length():
    lengths = floorplan.wire_lengths()
    for first, second in floorplan.PAIRS:
        assert lengths[first] == lengths[second]


def test_line_capacitance_on_known_widths():
    # Check a line as wide as its height (62.5 ohm in oxide, so 0.108 fF/um) and a narrower one
    wide = floorplan.capacitance_per_um("TopMetal1", floorplan.HEIGHT_UM["TopMetal1"])
    narrow = floorplan.capacitance_per_um("TopMetal1", 1.0)
    print(f"TopMetal1 at w = h: {wide * 1e15:.4f} fF/um, at 1 um: {narrow * 1e15:.4f} fF/um")
    assert wide * 1e15 == pytest.approx(0.108, rel=0.01)
    assert narrow < wide


def test_unknown_port_fails(monkeypatch):
    wires = list(floorplan.WIRES) + [("stray", ("qaf", "nokit"), ("core", "ip"), "TopMetal1", 4.0)]
    monkeypatch.setattr(floorplan, "WIRES", wires)
    with pytest.raises(Exception):
        floorplan.wire_lengths()
