"""Match and filter wiring resistance in pvs_top against the layout scripts"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import match  # noqa: E402
import qaf  # noqa: E402

TOP = ROOT / "analog" / "pvs_top.spice"
BLOCKS = {"xmatch": ("pvs_match", match), "xqaf": ("pvs_qaf", qaf)}
CORNERS = (("typ", 27.0), ("wcs", 85.0), ("bcs", -40.0))
TOLERANCE = 0.10
VALUE = re.compile(r"\{([0-9.eE+-]+)\*(wire_metal|wire_cut)\}")


def ports(block):
    text = (TOP if block == "pvs_top" else ROOT / "analog" / f"{block}.spice").read_text()
    return re.search(rf"(?m)^\.subckt\s+{block}\s+(.*)$", text)[1].split()


def top_lines():
    return [line.split() for line in TOP.read_text().splitlines() if line.strip() and not line.startswith("*")]


def wire_resistors():
    """Each wire resistor of pvs_top as (name, ends, kind, ohms at 27 C)."""
    rows = []
    for words in top_lines():
        if words[0].lower().startswith("rw_"):
            found = VALUE.fullmatch(words[3])
            assert found, f"{words[0]} does not give its value as {{ohms*wire_metal}} or {{ohms*wire_cut}}"
            rows.append((words[0], {words[1], words[2]}, found[2][5:], float(found[1])))
    return rows


def outer_nets(instance):
    """Nets of pvs_top that reach more than the block's wire resistors."""
    nets = set(ports("pvs_top"))
    for words in top_lines():
        if words[0].startswith(".") or words[0].lower().startswith("rw_") or words[0] == instance:
            continue
        nets.update(word for word in words[1:] if "=" not in word)
    return nets


def chain(instance, net):
    """Metal and cut ohms of the wire resistors in series from a block's port net out to the macro's net."""
    totals = {"metal": 0.0, "cut": 0.0}
    unused = wire_resistors()
    outer = outer_nets(instance)
    while net not in outer:
        touching = [row for row in unused if net in row[1]]
        if not touching:
            break
        assert len(touching) == 1, f"{net} meets {len(touching)} wire resistors"
        name, ends, kind, ohms = touching[0]
        totals[kind] += ohms
        unused.remove(touching[0])
        net = (ends - {net}).pop()
    return totals


def placed(instance):
    words = next(words for words in top_lines() if words[0] == instance)
    block, _ = BLOCKS[instance]
    assert words[-1] == block
    return dict(zip(ports(block), words[1:-1]))


@pytest.mark.parametrize("instance", BLOCKS)
def test_port_wiring_matches_the_layout(instance):
    block, script = BLOCKS[instance]
    nets = placed(instance)
    paths = script.nets()
    for port in ports(block):
        path = paths[port]
        drawn = {kind: path.ohms(kind=kind) for kind in ("metal", "cut")}
        copied = chain(instance, nets[port])
        print(f"{block} {port}: layout {drawn['metal']:.4f} + {drawn['cut']:.4f} ohm,"
              f" pvs_top {copied['metal']:.4f} + {copied['cut']:.4f} ohm")
        for kind in ("metal", "cut"):
            assert copied[kind] == pytest.approx(drawn[kind], rel=TOLERANCE), f"{block} {port} {kind}"


def test_every_port_net_has_a_path():
    for block, script in BLOCKS.values():
        paths = script.nets()
        assert set(ports(block)) <= set(paths), f"{block} leaves a port out of its estimate"


def test_filter_inner_nets_are_low_and_equal():
    inner = qaf.inner_nets(qaf.nets())
    assert {name.split(".")[0] for name in inner} == {"vbp", "q_p", "q_n"}
    for corner, temp in CORNERS:
        values = {name: path.ohms(corner, temp) for name, path in inner.items()}
        print(f"inner nets at {corner} {temp:g} C: " + ", ".join(f"{name} {value:.3f}" for name, value in values.items()))
        assert max(values.values()) < 0.5
        arms = [value for name, value in values.items() if name.startswith("vbp.")]
        assert len(arms) == 4 and max(arms) - min(arms) < 1e-9
        assert values["q_p.inner"] == pytest.approx(values["q_n.inner"], abs=1e-9)


def test_chain_reads_both_parts():
    # Check the reader on the filter's I output, which has a via stack
    copied = chain("xqaf", placed("xqaf")["i_p"])
    assert copied["metal"] > 0.05 and copied["cut"] > 0.05
