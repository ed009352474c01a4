"""Core wiring resistance from the layout script against pvs_top"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

TOLERANCE = 0.10
EQUAL = 0.01
RESISTOR = re.compile(r"^rw_(\w+)_([mc])\s+\S+\s+\S+\s+\{([0-9.]+)\*wire_(metal|cut)\}")


@pytest.fixture(scope="module")
def estimate():
    print("estimating the core's wiring from layout/core.py")
    return core.estimate(core.plan())


def top_values():
    values = {}
    for line in (ROOT / "analog" / "pvs_top.spice").read_text().splitlines():
        match = RESISTOR.match(line)
        if match:
            net, part, value, factor = match.groups()
            if (part, factor) not in (("m", "metal"), ("c", "cut")):
                raise AssertionError(f"rw_{net}_{part} is scaled by wire_{factor}")
            values[(net, "metal" if part == "m" else "cut")] = float(value)
    return values


def test_pvs_top_carries_every_port(estimate):
    ports, _ = estimate
    values = top_values()
    for net in core.PORTS:
        for kind in ("metal", "cut"):
            print(f"checking rw_{net} {kind}")
            assert (net, kind) in values, f"pvs_top has no {kind} resistor for the core's port {net}"


def test_pvs_top_matches_the_layout(estimate):
    ports, _ = estimate
    values = top_values()
    for net in core.PORTS:
        for kind in ("metal", "cut"):
            drawn = ports[net].ohms(kind=kind)
            held = values[(net, kind)]
            print(f"{net} {kind}: layout {drawn:.3f} ohm, pvs_top {held:.3f} ohm")
            assert held == pytest.approx(drawn, rel=TOLERANCE), (
                f"pvs_top holds {held:.3f} ohm of {kind} on {net}, the layout gives {drawn:.3f} ohm")


def test_inner_nets_are_low(estimate):
    _, inner = estimate
    for name, path in inner.items():
        value = path.ohms()
        print(f"{name}: {value:.3f} ohm")
        assert value < core.INNER_LIMIT_OHM, f"{name} is {value:.3f} ohm, over {core.INNER_LIMIT_OHM} ohm"


def q_twin(name):
    """The Q half's name of an I half's net or branch."""
    net, *branch = name.split(" ", 1)
    return " ".join([core.HALF_Q.get(net, net), *branch])


def test_pairs_and_halves_are_equal(estimate):
    _, inner = estimate
    couples = list(core.PAIRED) + [(name, q_twin(name)) for pair in core.PAIRED for name in pair
                                   if q_twin(name) != name]
    for first, second in couples:
        for corner, temp in (("typ", 27.0), ("wcs", 85.0), ("bcs", -40.0)):
            left, right = inner[first].ohms(corner, temp), inner[second].ohms(corner, temp)
            print(f"{first} {left:.4f} ohm and {second} {right:.4f} ohm at {corner} {temp:g} C")
            assert left == pytest.approx(right, rel=EQUAL), f"{first} and {second} differ at {corner} {temp:g} C"
