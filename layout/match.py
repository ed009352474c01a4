# Input match layout
import sys
from pathlib import Path

import wiring
from draw import METAL5, TOPMETAL1, Drawing, pcell

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "pvs_match.spice"

MIM_UM = 26.0
PLATE_MARGIN = 0.6
TOP_PLATE_INSET = 0.18
PLATE_GAP = 2.0
TAB_WIDTH = 8.0
TAB_REACH = 3.0
LABEL_INSET = 0.5

# Block DC on each side, the p cap left of x = 0 and the n cap mirrored
SIDES = {"p": -1, "n": 1}


def mim_x(side):
    """Left edge of one side's MIM."""
    inner = PLATE_GAP / 2 + PLATE_MARGIN
    return inner if side > 0 else -(inner + MIM_UM)


def ports():
    """Each port's layer and label position."""
    table = {}
    for suffix, side in SIDES.items():
        centre = mim_x(side) + MIM_UM / 2
        table[f"in_{suffix}"] = ("TopMetal1", centre, -TAB_REACH + LABEL_INSET)
        table[f"out_{suffix}"] = ("Metal5", centre, MIM_UM + PLATE_MARGIN + TAB_REACH - LABEL_INSET)
    return table


def nets():
    """Wiring left between each port label and its plate."""
    paths = {}
    for name, (layer, _, y) in ports().items():
        if layer == "TopMetal1":
            length = TOP_PLATE_INSET - y
        else:
            length = y - (MIM_UM + PLATE_MARGIN)
        paths[name] = wiring.series(wiring.track(layer, length, TAB_WIDTH, note="tab to the plate"))
    return paths


def check_schematic():
    sizes = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words[3:4] == ["cap_cmim"]:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes.append((float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    if sizes != [(MIM_UM, MIM_UM)] * 2:
        raise SystemExit(f"the schematic's caps are {sizes}, but {MIM_UM:g} um squares here")


def build():
    check_schematic()
    match = Drawing("pvs_match")
    tag = f"{MIM_UM:g}".replace(".", "p")
    mim = pcell(f"cmim_{tag}", "cmim", f"w={MIM_UM:g}u", f"l={MIM_UM:g}u")

    for suffix, side in SIDES.items():
        x0 = mim_x(side)
        centre = x0 + MIM_UM / 2
        match.place(mim, x0, 0.0)

        # Take the top plate down and the bottom plate up to the ports
        match.box(TOPMETAL1, centre - TAB_WIDTH / 2, -TAB_REACH, centre + TAB_WIDTH / 2, TOP_PLATE_INSET + 1.0)
        match.box(METAL5, centre - TAB_WIDTH / 2, MIM_UM, centre + TAB_WIDTH / 2, MIM_UM + PLATE_MARGIN + TAB_REACH)

    # Label the ports
    layers = {"TopMetal1": TOPMETAL1, "Metal5": METAL5}
    for name, (layer, x, y) in ports().items():
        match.label(layers[layer], name, x, y)
    return match


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pvs_match.gds")
    build().write(out)
    wiring.report(nets())


if __name__ == "__main__":
    main()
