# Macro floorplan and the wiring between blocks
import math
import sys
from pathlib import Path

import core
import match
import qaf
import wiring

ROOT = Path(__file__).resolve().parent.parent

# Per-length estimates
# Extraction gives no inductance, and no block holds these wires, so each one carries 1 nH/mm and
# the capacitance of a narrow line over the substrate at its layer's height (the kit's dielectric
# stack, oxide of relative permittivity 4.1).
INDUCTANCE_NH_PER_UM = 1e-3
PERMITTIVITY = 4.1
HEIGHT_UM = {"Metal4": 5.46, "Metal5": 6.98, "TopMetal1": 8.81, "TopMetal2": 15.61}
LIGHT_UM_PER_S = 2.998e14

# Block origins in the macro, the core's bottom edge centred on x = 0
# The filter sits below the core with its I outputs under the I pair and its Q outputs under the
# Q pair, centred between them. The match sits right of the filter, where the filter's inputs
# leave it.
GAP_UM = 8.0
QAF_TOP = max(qaf.SUPPLY_EDGE, qaf.ARM_Y + qaf.Q_MIM_UM / 2 + qaf.PLATE_MARGIN)
QAF_ORIGIN = (-(qaf.LEFT_EDGE + qaf.RIGHT_EDGE) / 2, -(QAF_TOP + GAP_UM))
MATCH_ORIGIN = (QAF_ORIGIN[0] + qaf.RIGHT_EDGE + 2 * GAP_UM + match.MIM_UM, QAF_ORIGIN[1] - match.MIM_UM / 2)
ORIGINS = {"core": (0.0, 0.0), "qaf": QAF_ORIGIN, "match": MATCH_ORIGIN}

# Lumped inductors, each a square spiral of the given side with both ends on one side
# The I arm's two spirals sit left of the filter, mirrored about its centre line, and the
# match's shunt spiral right of the match. Each is placed by its box's lower left corner.
ARM_SIDE, SHUNT_SIDE = 70.0, 100.0
ARM_X = QAF_ORIGIN[0] + qaf.LEFT_EDGE - GAP_UM - 40.0
SHUNT_X = MATCH_ORIGIN[0] + match.MIM_UM + 2 * GAP_UM
CENTRE_Y = QAF_ORIGIN[1]


def arm(sense):
    """An I arm spiral above (sense 1) or below (-1) the filter's centre line, ends facing the filter."""
    near = CENTRE_Y + sense * 10.0
    low = near if sense > 0 else near - ARM_SIDE
    return {"henry": 0.35e-9, "side": ARM_SIDE, "box": (ARM_X - ARM_SIDE, low),
            "ends": {"a": (ARM_X, near + sense * 20.0), "b": (ARM_X, near)}}


INDUCTORS = {
    "l_ip": arm(1),
    "l_in": arm(-1),
    "l_match": {"henry": 1.75e-9, "side": SHUNT_SIDE, "box": (SHUNT_X, CENTRE_Y - SHUNT_SIDE / 2),
                "ends": {"p": (SHUNT_X, CENTRE_Y + 10.0), "n": (SHUNT_X, CENTRE_Y - 10.0)}},
}

# Wires between blocks, as (name, first end, far end, layer, width in um)
# An end is (block, port) or (inductor, end). Each differential pair is routed at one length, the
# longer of its two, so that p and n stay equal.
WIRES = [
    ("in_p", ("pin", "rf_in_p"), ("match", "in_p"), "TopMetal2", 6.0),
    ("in_n", ("pin", "rf_in_n"), ("match", "in_n"), "TopMetal2", 6.0),
    ("mp_qaf", ("match", "out_p"), ("qaf", "in_p"), "TopMetal1", 4.0),
    ("mn_qaf", ("match", "out_n"), ("qaf", "in_n"), "TopMetal1", 4.0),
    ("mp_shunt", ("match", "out_p"), ("l_match", "p"), "TopMetal1", 4.0),
    ("mn_shunt", ("match", "out_n"), ("l_match", "n"), "TopMetal1", 4.0),
    ("mp_arm", ("match", "out_p"), ("l_ip", "a"), "TopMetal2", 6.0),
    ("mn_arm", ("match", "out_n"), ("l_in", "a"), "TopMetal2", 6.0),
    ("ip_arm", ("l_ip", "b"), ("qaf", "i_p"), "TopMetal2", 6.0),
    ("in_arm", ("l_in", "b"), ("qaf", "i_n"), "TopMetal2", 6.0),
    ("ip_core", ("qaf", "i_p"), ("core", "ip"), "TopMetal1", 4.0),
    ("in_core", ("qaf", "i_n"), ("core", "in"), "TopMetal1", 4.0),
    ("qp_core", ("qaf", "q_p"), ("core", "qp"), "TopMetal1", 4.0),
    ("qn_core", ("qaf", "q_n"), ("core", "qn"), "TopMetal1", 4.0),
]
PAIRS = [("in_p", "in_n"), ("mp_qaf", "mn_qaf"), ("mp_shunt", "mn_shunt"), ("mp_arm", "mn_arm"),
         ("ip_arm", "in_arm"), ("ip_core", "in_core"), ("qp_core", "qn_core")]

# Macro pins of the RF input, below the match
PINS = {"rf_in_p": (MATCH_ORIGIN[0] - 7.45, MATCH_ORIGIN[1] - 30.0),
        "rf_in_n": (MATCH_ORIGIN[0] + 7.45, MATCH_ORIGIN[1] - 30.0)}

# Feeds from blocks that are not drawn yet, by length alone
# The base networks and DACs sit above the core, the tail's sinks below it with the emitter
# resistors at the core's edge, and the supplies come from the macro's straps.
FEEDS = [
    ("bi_p", 300.0, "TopMetal1", 3.0), ("bi_n", 300.0, "TopMetal1", 3.0), ("si", 300.0, "TopMetal1", 3.0),
    ("bq_p", 300.0, "TopMetal1", 3.0), ("bq_n", 300.0, "TopMetal1", 3.0), ("sq", 300.0, "TopMetal1", 3.0),
    ("ei_p", 20.0, "TopMetal2", 8.0), ("ei_n", 20.0, "TopMetal2", 8.0),
    ("eq_p", 20.0, "TopMetal2", 8.0), ("eq_n", 20.0, "TopMetal2", 8.0),
    ("vdd", 100.0, "TopMetal2", 20.0), ("vss", 100.0, "TopMetal2", 20.0), ("vbyp", 50.0, "TopMetal1", 5.0),
    ("out_p", 60.0, "TopMetal2", 5.0), ("out_n", 60.0, "TopMetal2", 5.0),
]


def capacitance_per_um(layer, width):
    """Capacitance of a line over the substrate in F/um (the usual microstrip fit)."""
    ratio = width / HEIGHT_UM[layer]
    if ratio <= 1.0:
        impedance = 60.0 / math.sqrt(PERMITTIVITY) * math.log(8.0 / ratio + ratio / 4.0)
    else:
        impedance = 120.0 * math.pi / (math.sqrt(PERMITTIVITY) * (ratio + 1.393 + 0.667 * math.log(ratio + 1.444)))
    return math.sqrt(PERMITTIVITY) / (LIGHT_UM_PER_S * impedance)


def block_ports():
    """Every drawn block's ports in the macro's coordinates."""
    found = {}
    labels = {(text, x, y) for _, text, x, y in core.plan().labels}
    for text, x, y in labels:
        found[("core", text)] = (x + ORIGINS["core"][0], y + ORIGINS["core"][1])
    for block, module in (("qaf", qaf), ("match", match)):
        for name, (_, x, y) in module.ports().items():
            found[(block, name)] = (x + ORIGINS[block][0], y + ORIGINS[block][1])
    for name, spec in INDUCTORS.items():
        for end, point in spec["ends"].items():
            found[(name, end)] = point
    for name, point in PINS.items():
        found[("pin", name)] = point
    return found


def wire_lengths():
    """Each wire's routed length in um, the two of a pair at the longer one."""
    ports = block_ports()
    manhattan = {}
    for name, first, far, *_ in WIRES:
        if first not in ports or far not in ports:
            raise wiring.WiringError(f"wire {name}: no port {first if first not in ports else far}")
        (x0, y0), (x1, y1) = ports[first], ports[far]
        manhattan[name] = abs(x1 - x0) + abs(y1 - y0)
    for pair in PAIRS:
        longest = max(manhattan[name] for name in pair)
        for name in pair:
            manhattan[name] = longest
    return manhattan


def estimates():
    """(length um, resistance metal ohm at 27 C, inductance H, capacitance F) of every wire and feed."""
    table = {}
    lengths = wire_lengths()
    routes = [(name, lengths[name], layer, width) for name, _, _, layer, width in WIRES] + FEEDS
    for name, length, layer, width in routes:
        resistance = wiring.track(layer, length, width).ohms()
        table[name] = (length, resistance, length * INDUCTANCE_NH_PER_UM * 1e-9, length * capacitance_per_um(layer, width))
    return table


def report():
    print("wire           length um  R 27 C ohm     L nH     C fF")
    for name, (length, resistance, inductance, capacitance) in estimates().items():
        print(f"{name:14s} {length:9.1f} {resistance:10.3f} {inductance * 1e9:8.3f} {capacitance * 1e15:8.2f}")


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=100)
    sizes = {"core": core_box(), "qaf": qaf_box(), "match": match_box()}
    for block, (x0, y0, x1, y1) in sizes.items():
        dx, dy = ORIGINS[block]
        axes.add_patch(Rectangle((x0 + dx, y0 + dy), x1 - x0, y1 - y0, fill=False, linewidth=1.2))
        axes.text((x0 + x1) / 2 + dx, (y0 + y1) / 2 + dy, block, ha="center", va="center", fontsize=9)
    for name, spec in INDUCTORS.items():
        x0, y0 = spec["box"]
        axes.add_patch(Rectangle((x0, y0), spec["side"], spec["side"], fill=False, linestyle="--", linewidth=1.0))
        axes.text(x0 + spec["side"] / 2, y0 + spec["side"] / 2, f"{name}\n{spec['henry'] * 1e9:g} nH",
                  ha="center", va="center", fontsize=8)
    ports = block_ports()
    for name, first, far, *_ in WIRES:
        (x0, y0), (x1, y1) = ports[first], ports[far]
        axes.plot([x0, x0, x1], [y0, y1, y1], linewidth=0.8)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Pohvim RF path floorplan")
    axes.autoscale_view()
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def core_box():
    xs = [x for _, x0, _, x1, _ in core.plan().boxes for x in (x0, x1)]
    ys = [y for _, _, y0, _, y1 in core.plan().boxes for y in (y0, y1)]
    return min(xs), min(ys), max(xs), max(ys)


def qaf_box():
    return qaf.LEFT_EDGE, -QAF_TOP, qaf.RIGHT_EDGE, QAF_TOP


def match_box():
    return -match.MIM_UM - match.PLATE_GAP / 2 - match.PLATE_MARGIN, -match.TAB_REACH, \
        match.MIM_UM + match.PLATE_GAP / 2 + match.PLATE_MARGIN, match.MIM_UM + match.PLATE_MARGIN + match.TAB_REACH


def main():
    report()
    if len(sys.argv) > 1:
        plot(sys.argv[1])


if __name__ == "__main__":
    main()
