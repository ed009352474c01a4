# Quadrature filter layout
import math
import sys
from pathlib import Path

import wiring
from draw import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4
from draw import TOPVIA_SIZE, VIA_SIZE, Drawing, pcell

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "pvs_qaf.spice"
PSD = 14

RPPD_W, RPPD_L = 2.0, 0.5
Q_MIM_UM = 28.0
BYPASS_UM = 35.0
PLATE_MARGIN = 0.6

# The kit's rppd turned a quarter: its heads' Metal1 lies 0.38 to 0.68 um either side of the
# body's centre, 1.96 um long.
HEAD_NEAR, HEAD_FAR, HEAD_LENGTH = 0.38, 0.68, 1.96

# Via stacks at the resistor heads
# Arrays of more than three by three vias need 0.29 um spacing in one direction (V1.b1, Vn.b1).
STACK_UM = 9.0
CUT_MARGIN = 0.1
VIA_PITCH_X, VIA_PITCH_Y = VIA_SIZE + 0.29, VIA_SIZE + 0.22
TOPVIA_PITCH = TOPVIA_SIZE + 0.42
TOPVIA_ENCLOSURE = 0.42
TOPMETAL_SETBACK = 0.4
PAD_GAP = 1.0

# Arms, centre outwards
# The Q arm is drawn right of x = 0 and the I arm mirrors its resistors; p sits above y = 0.
ARM_Y = Q_MIM_UM / 2 + 1.0
INNER_PAD = BYPASS_UM / 2 + PLATE_MARGIN + PAD_GAP
RPPD_X = INNER_PAD + STACK_UM + (HEAD_NEAR + HEAD_FAR) / 2
OUTER_PAD = RPPD_X + (HEAD_NEAR + HEAD_FAR) / 2
Q_MIM_X = OUTER_PAD + STACK_UM + PAD_GAP + PLATE_MARGIN
Q_MIM_RIGHT = Q_MIM_X + Q_MIM_UM
Q_TOP_PLATE_INSET = 0.31
BYPASS_TOP_PLATE_INSET = 0.49

# Port tabs
# The Q output and the filter input leave the right edge either side of each Q cap's centre line.
TAB_WIDTH = 5.0
TAB_OFFSET = 5.0
RIGHT_EDGE = Q_MIM_RIGHT + PLATE_MARGIN + 2.0
LEFT_EDGE = -(OUTER_PAD + STACK_UM + 2.0)
SUPPLY_EDGE = BYPASS_UM / 2 + PLATE_MARGIN + 3.0
LABEL_INSET = 0.5

# Substrate tie under the vss tab
TIE_HALF_X, TIE_HALF_Y = 2.2, 0.7
CONT_SIZE, CONT_PITCH = 0.16, 0.36

ARMS = {"i_p": (-1, 1), "i_n": (-1, -1), "q_p": (1, 1), "q_n": (1, -1)}


def grid(x0, x1, y0, y1, size, pitch_x, pitch_y):
    """Centres of the largest array of cuts that fits the box, centred in it."""
    columns = int((x1 - x0 - size) / pitch_x + 1e-9) + 1
    rows = int((y1 - y0 - size) / pitch_y + 1e-9) + 1
    left = (x0 + x1 - (columns - 1) * pitch_x) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch_y) / 2
    return [(left + column * pitch_x, bottom + row * pitch_y) for column in range(columns) for row in range(rows)]


def topmetal_span(x0, x1, toward):
    return (x0, x1 - TOPMETAL_SETBACK) if toward > 0 else (x0 + TOPMETAL_SETBACK, x1)


def stack_cuts(x0, x1, y0, y1, toward):
    """Via and top via centres of one head stack, whose resistor lies toward +x or -x."""
    vias = grid(x0 + CUT_MARGIN, x1 - CUT_MARGIN, y0 + CUT_MARGIN, y1 - CUT_MARGIN, VIA_SIZE, VIA_PITCH_X, VIA_PITCH_Y)
    top_x0, top_x1 = topmetal_span(x0, x1, toward)
    topvias = grid(top_x0 + TOPVIA_ENCLOSURE, top_x1 - TOPVIA_ENCLOSURE, y0 + TOPVIA_ENCLOSURE, y1 - TOPVIA_ENCLOSURE,
                   TOPVIA_SIZE, TOPVIA_PITCH, TOPVIA_PITCH)
    return vias, topvias


def head_stack(what):
    """From a resistor head up through its stack to TopMetal1."""
    vias, topvias = (len(cuts) for cuts in stack_cuts(0.0, STACK_UM, 0.0, STACK_UM, 1))
    pieces = [wiring.track("Metal1", HEAD_FAR - HEAD_NEAR, HEAD_LENGTH, note=f"{what} head"),
              # Count the flare from the head into the pad at its mean width
              wiring.track("Metal1", (STACK_UM - HEAD_LENGTH) / 2, (STACK_UM + HEAD_LENGTH) / 2, note=f"{what} flare")]
    pieces += [wiring.cuts(layer, vias, note=f"{what} stack") for layer in ("Via1", "Via2", "Via3", "Via4")]
    pieces.append(wiring.cuts("TopVia1", topvias, note=f"{what} stack"))
    return pieces


def ports():
    """Each port's layer and label position."""
    table = {}
    for name, (side, sense) in ARMS.items():
        if side < 0:
            table[name] = ("TopMetal1", LEFT_EDGE + LABEL_INSET, sense * ARM_Y)
        else:
            table[name] = ("TopMetal1", RIGHT_EDGE - LABEL_INSET, sense * (ARM_Y - TAB_OFFSET))
            table["in_" + name[-1]] = ("Metal5", RIGHT_EDGE - LABEL_INSET, sense * (ARM_Y + TAB_OFFSET))
    table["vbp"] = ("TopMetal1", 0.0, SUPPLY_EDGE - LABEL_INSET)
    table["vss"] = ("Metal5", 0.0, -(SUPPLY_EDGE - LABEL_INSET))
    return table


def nets():
    """Wiring left on each net, inner nets first."""
    middle = STACK_UM / 2
    paths = {}

    # Join each resistor to the bypass top plate
    strap = INNER_PAD + middle - (BYPASS_UM / 2 - BYPASS_TOP_PLATE_INSET)
    for name in ARMS:
        paths[f"vbp.{name}"] = wiring.series(*head_stack("vbp"),
                                             wiring.track("TopMetal1", strap, STACK_UM, note="strap to the bypass"))

    # Join each Q resistor to its cap's top plate
    strap = Q_MIM_X + Q_TOP_PLATE_INSET - (OUTER_PAD + middle)
    for name in ("q_p", "q_n"):
        paths[f"{name}.inner"] = wiring.series(*head_stack(name),
                                               wiring.track("TopMetal1", strap, STACK_UM, note="strap to the cap"))

    # Run each port to its device
    table = ports()
    for name in ("i_p", "i_n"):
        reach = abs(table[name][1]) - (OUTER_PAD + middle)
        paths[name] = wiring.series(*head_stack(name), wiring.track("TopMetal1", reach, STACK_UM, note="port tab"))
    for name in ("q_p", "q_n"):
        reach = table[name][1] - (Q_MIM_RIGHT - Q_TOP_PLATE_INSET)
        paths[name] = wiring.series(wiring.track("TopMetal1", reach, TAB_WIDTH, note="port tab"))
    for name in ("in_p", "in_n"):
        reach = table[name][1] - (Q_MIM_RIGHT + PLATE_MARGIN)
        paths[name] = wiring.series(wiring.track("Metal5", reach, TAB_WIDTH, note="port tab"))
    reach = table["vbp"][2] - (BYPASS_UM / 2 - BYPASS_TOP_PLATE_INSET)
    paths["vbp"] = wiring.series(wiring.track("TopMetal1", reach, TAB_WIDTH, note="port tab"))
    reach = -table["vss"][2] - (BYPASS_UM / 2 + PLATE_MARGIN)
    paths["vss"] = wiring.series(wiring.track("Metal5", reach, TAB_WIDTH, note="port tab"))
    return paths


def inner_nets(paths):
    return {name: path for name, path in paths.items() if "." in name}


def read_schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        size = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
        if words[3:4] == ["cap_cmim"]:
            devices[(words[1], words[2])] = ("cap_cmim", size)
        elif words[4:5] == ["rppd"]:
            devices[(words[1], words[2])] = ("rppd", size)
    return devices


def check_schematic():
    expected = {(name, "vbp"): ("rppd", (RPPD_W, RPPD_L)) for name in ARMS}
    expected[("q_p", "in_p")] = expected[("q_n", "in_n")] = ("cap_cmim", (Q_MIM_UM, Q_MIM_UM))
    expected[("vbp", "vss")] = ("cap_cmim", (BYPASS_UM, BYPASS_UM))
    found = read_schematic()
    if found != expected:
        raise SystemExit(f"the schematic's devices are {found}, but {expected} here")


def kit_cell(kind, width, length):
    """A kit PCell of one size, exported once under a name that carries the size."""
    tag = (f"{width:g}" if width == length else f"{width:g}x{length:g}").replace(".", "p")
    return pcell(f"{kind}_{tag}", kind, f"w={width:g}u", f"l={length:g}u")


def stack(drawing, x0, x1, y0, y1, toward):
    """A Metal1 to TopMetal1 pad with full via arrays."""
    vias, topvias = stack_cuts(x0, x1, y0, y1, toward)
    for layer in (METAL1, METAL2, METAL3, METAL4, METAL5):
        drawing.box(layer, x0, y0, x1, y1)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        for x, y in vias:
            drawing.via(layer, x, y)
    top_x0, top_x1 = topmetal_span(x0, x1, toward)
    drawing.box(TOPMETAL1, top_x0, y0, top_x1, y1)
    for x, y in topvias:
        drawing.via(TOPVIA1, x, y, TOPVIA_SIZE)


def substrate_tie(drawing, y):
    """Contacts from the substrate up to Metal5, for the resistors' bulk."""
    drawing.box(PSD, -TIE_HALF_X - 0.03, y - TIE_HALF_Y - 0.03, TIE_HALF_X + 0.03, y + TIE_HALF_Y + 0.03)
    drawing.box(ACTIV, -TIE_HALF_X, y - TIE_HALF_Y, TIE_HALF_X, y + TIE_HALF_Y)
    for x, y_cut in grid(-TIE_HALF_X + 0.3, TIE_HALF_X - 0.3, y - TIE_HALF_Y + 0.2, y + TIE_HALF_Y - 0.2,
                         CONT_SIZE, CONT_PITCH, CONT_PITCH):
        drawing.via(CONT, x, y_cut, CONT_SIZE)
    for layer in (METAL1, METAL2, METAL3, METAL4):
        drawing.box(layer, -TIE_HALF_X + 0.05, y - TIE_HALF_Y + 0.05, TIE_HALF_X - 0.05, y + TIE_HALF_Y - 0.05)
    for x, y_cut in grid(-TIE_HALF_X + 0.4, TIE_HALF_X - 0.4, y - TIE_HALF_Y + 0.15, y + TIE_HALF_Y - 0.15,
                         VIA_SIZE, VIA_SIZE + 0.22, VIA_SIZE + 0.22):
        for layer in (VIA1, VIA2, VIA3, VIA4):
            drawing.via(layer, x, y_cut)


def build():
    check_schematic()
    qaf = Drawing("pvs_qaf")
    rppd = kit_cell("rppd", RPPD_W, RPPD_L)
    q_mim = kit_cell("cmim", Q_MIM_UM, Q_MIM_UM)
    bypass = kit_cell("cmim", BYPASS_UM, BYPASS_UM)

    # Place the bypass at the centre
    qaf.place(bypass, -BYPASS_UM / 2, -BYPASS_UM / 2)

    for name, (side, sense) in ARMS.items():
        y = sense * ARM_Y
        low, high = y - STACK_UM / 2, y + STACK_UM / 2

        # Place the resistor across the arm
        # A quarter turn puts the PCell's body at x in [-0.5, 0] and y in [0, 2] from its origin.
        centre = side * RPPD_X
        qaf.place(rppd, centre + RPPD_L / 2, y - RPPD_W / 2, rotation=math.pi / 2)

        # Stack its heads up to TopMetal1
        inner = sorted((side * INNER_PAD, side * (INNER_PAD + STACK_UM)))
        outer = sorted((side * OUTER_PAD, side * (OUTER_PAD + STACK_UM)))
        stack(qaf, *inner, low, high, side)
        stack(qaf, *outer, low, high, -side)

        # Strap the inner stack to the bypass top plate
        qaf.box(TOPMETAL1, side * (BYPASS_UM / 2 - 1.0), low, side * (INNER_PAD + STACK_UM / 2), high)

        if side > 0:
            # Place the Q cap and strap its top plate to the resistor
            qaf.place(q_mim, Q_MIM_X, y - Q_MIM_UM / 2)
            qaf.box(TOPMETAL1, OUTER_PAD + STACK_UM / 2, low, Q_MIM_X + 1.0, high)

            # Bring the top plate and the bottom plate out to the right edge
            port_y = sense * (ARM_Y - TAB_OFFSET)
            qaf.box(TOPMETAL1, Q_MIM_RIGHT - 1.0, port_y - TAB_WIDTH / 2, RIGHT_EDGE, port_y + TAB_WIDTH / 2)
            port_y = sense * (ARM_Y + TAB_OFFSET)
            qaf.box(METAL5, Q_MIM_RIGHT, port_y - TAB_WIDTH / 2, RIGHT_EDGE, port_y + TAB_WIDTH / 2)
        else:
            # Bring the I output out to the left edge
            qaf.box(TOPMETAL1, LEFT_EDGE, low, -(OUTER_PAD + STACK_UM / 2), high)

    # Bring vbp up from the bypass top plate and vss down from its bottom plate
    qaf.box(TOPMETAL1, -TAB_WIDTH / 2, BYPASS_UM / 2 - 1.0, TAB_WIDTH / 2, SUPPLY_EDGE)
    qaf.box(METAL5, -TAB_WIDTH / 2, -SUPPLY_EDGE, TAB_WIDTH / 2, -BYPASS_UM / 2)
    substrate_tie(qaf, -(SUPPLY_EDGE - 1.5))

    # Label the ports
    layers = {"TopMetal1": TOPMETAL1, "Metal5": METAL5}
    for name, (layer, x, y) in ports().items():
        qaf.label(layers[layer], name, x, y)
    return qaf


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pvs_qaf.gds")
    build().write(out)
    wiring.report(nets())


if __name__ == "__main__":
    main()
