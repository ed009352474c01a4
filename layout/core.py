# Vector-sum core layout
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import wiring
from draw import (CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2,
                  VIA3, VIA4, Drawing, pcell)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "pvs_core.spice"

BYPASS_UM = 14.1
DECAP_UM = 25.0

# Kit rules in use
GRID = 0.005
VIA_SIZE, VIA_SPACE, VIA_ARRAY_SPACE, VIA_END = 0.19, 0.22, 0.29, 0.05
TOPVIA1_SIZE, TOPVIA1_SPACE, TOPVIA1_IN_METAL5, TOPVIA1_IN_TOPMETAL1 = 0.42, 0.42, 0.1, 0.42
TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_IN_METAL = 0.9, 1.06, 0.5
SPACE = 0.24
WIDE_SPACE = 0.6
METAL1_SPACE = 0.22
TOPMETAL1_SPACE = 1.64
CUT_RULES = {TOPVIA1: (TOPVIA1_SIZE, TOPVIA1_SPACE, TOPVIA1_SPACE),
             TOPVIA2: (TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_SPACE)}

LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
               TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2", CONT: "Cont", VIA1: "Via1", VIA2: "Via2",
               VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1", TOPVIA2: "TopVia2"}
JOINING_CUTS = {(METAL3, METAL4): VIA3, (METAL4, METAL5): VIA4}

# npn13G2 cell, first finger at the origin
FINGER_PITCH = 1.85
PSD_SIDE = 3.35
RING_OUTER_TOP, RING_OUTER_BOTTOM, RING_OUTER_SIDE, RING_WIDTH = 3.58, -3.13, 3.15, 0.5
COLLECTOR_REACH, BASE_REACH = 0.925, 0.975

# Terminal plates, in the cell's own y
# The base and collector strips are widened on Metal1 toward the ring, so that each takes an array of
# Via1 over every finger instead of one cut. The collector's Metal2 starts a row up, away from the cell's
# emitter Metal2, since at the minimum space their sidewall is about 0.2 fF a micron.
BASE_M1 = (-2.2, -1.02)
BASE_VIA1_ROWS = (-1.14, -1.55, -1.96)
BASE_M2_EDGE = -1.025
COLLECTOR_M1 = (1.02, 2.86)
COLLECTOR_VIA1_ROWS = (1.65, 2.06, 2.47)
COLLECTOR_M2_EDGE = 1.5
EMITTER_VIA2_ROWS = (-0.615, -0.205, 0.205, 0.615)
EMITTER_PLATE = (-2.7, 3.3)
EMITTER_METAL3 = (-0.9, 0.9)
X_BAND = (-0.9, 1.0)
QUAD_COLLECTOR_VIA1_ROWS = (1.65, 2.06)
OUTPUT_RISER_WIDTH = 2.0

# Columns, from the centre of each half
# Every X node is one column: a pair unit, a steal unit and two quad units stacked, so that the p and n
# columns are the same drawing shifted by one column pitch.
COLUMN_PITCH = 17.1
INNER, OUTER = COLUMN_PITCH / 2, 3 * COLUMN_PITCH / 2
COLUMN_HALF = 4.0
PAIR_ROW = [(-OUTER, "qip"), (-INNER, "qin"), (INNER, "qin"), (OUTER, "qip")]
STEAL_ROW = [(-OUTER, "qis1"), (-INNER, "qis2"), (INNER, "qis2"), (OUTER, "qis1")]
QUAD_ORDER = ["qi1", "qi2", "qi3", "qi4", "qi4", "qi3", "qi2", "qi1"]
QUAD_BASES = {"bi_p": ("qi1", "qi3"), "bi_n": ("qi2", "qi4")}
QUAD_OUTPUTS = {"out_p": ("qi1", "qi4"), "out_n": ("qi2", "qi3")}
CENTER_GAP = 2.0

# Emitter lanes on TopMetal1, in the pair row's own y
EMITTER_INNER_LANE = (1.1, 3.2)
EMITTER_OUTER_TOP = -0.54
EMITTER_INNER_TOPVIA1_ROWS = (1.73, 2.57)
EMITTER_OUTER_TOPVIA1_ROWS = (-2.39, -1.55)
EMITTER_TOPVIA2_Y = 2.15
TOPMETAL2_MIN = 2.0
EMITTER_PLATE_HALF = COLUMN_HALF + 1.8

# Feeds and straps, in each half's u
PAIR_BASE_DROP = 3.5
EMITTER_TAB = 1.5
STEAL_BASE_RISER = 3.0
STEAL_BASE_STRAP = (11.6, 14.0)
QUAD_BASE_STRAP = {"bi_p": (-22.6, -18.0), "bi_n": (-15.3, -11.6)}
X_CROSSING_HALF = 1.5
X_STRAP_ISLAND = 1.0
X_STRAP_Y = {"xi_p": -1.5, "xi_n": 3.2}
OUTPUT_RISER = 2.1
OUTPUT_PAD = 2 * (TOPVIA2_IN_METAL - TOPVIA1_IN_TOPMETAL1 + TOPVIA1_IN_METAL5) + TOPVIA2_SIZE
OUTPUT_TRACK = 2.0
OUTPUT_TRACK_SHIFT = {"out_p": -1.0, "out_n": 1.0}

# Gaps between lanes and plates of different nets
# Sidewall coupling at the 0.24 um minimum is about 0.2 fF/um a layer, so lanes that carry RF keep
# apart from their neighbours, and the outputs most, since their capacitance loads the 100-ohm load.
LANE_GAP = 1.0
COLUMN_GAP = 1.0
COLLECTOR_VIA2_HEIGHT = 2.2
OUTPUT_GAP = 3.0
SUPPLY_GAP = 1.5
OUTPUT_X_GAP = 0.5

# Metal1 rails beyond each ring, under lanes of bypassed nets where a row has them
RAIL_EXTRA = {"pair": (2.5, 0.0), "steal": (0.6, 2.0), "quad": (2.8, 0.0)}

# Caps, from the core's centre
DECAP_GAP = 1.8
BYPASS_PITCH = BYPASS_UM + 1.6
MIM_MARGIN = 0.6
DECAP_PLATE_INSET = 0.53
BYPASS_PLATE_INSET = 0.12
BYPASS_ORDER = ["si", "bi_n", "bi_p"]
SUPPLY_RISER = 3.0
SUPPLY_STRAP = 2.0
SPINE = 0.9
VSS_STACK = (6.0, 3.0)
BYPASS_RAIL = (17.0, 24.0)

HALF_Q = {"ip": "qp", "in": "qn", "ei_p": "eq_p", "ei_n": "eq_n", "xi_p": "xq_p", "xi_n": "xq_n",
          "bi_p": "bq_p", "bi_n": "bq_n", "si": "sq"}

PORTS = ["out_p", "out_n", "vdd", "vss", "vbyp", "ip", "in", "qp", "qn", "ei_p", "ei_n", "eq_p", "eq_n",
         "bi_p", "bi_n", "si", "bq_p", "bq_n", "sq"]
PAIRED = [("ip", "in"), ("ei_p", "ei_n"), ("xi_p quad", "xi_n quad"), ("xi_p steal", "xi_n steal"),
          ("bi_p", "bi_n"), ("out_p", "out_n")]
INNER_LIMIT_OHM = 0.5


# Paired lanes take their cuts in a band of one height, so that the two nets of a pair have the same cuts
# and only their metal is balanced, which then holds at every corner.
PAIR_BASE_BAND = 1.5
OUTPUT_BAND = 1.0
QUAD_BASE_BAND = 1.5


@dataclass(frozen=True)
class Widths:
    """Lane widths; the second of each pair's widths comes from balance(), so that the pair's nets are equal."""
    pair_base_inner: float = 1.5
    pair_base_outer: float = 5.805
    emitter_outer: float = 7.32
    steal_base: float = 3.0
    supply: float = 2.5
    out_lower: float = 1.0
    out_upper: float = 1.55
    base_lower: float = 3.5
    base_upper: float = 2.185


BALANCED = {"pair_base_outer": ("ip", "in", PAIR_BASE_BAND, 9.0), "emitter_outer": ("ei_p", "ei_n", 2.0, 9.0),
            "out_upper": ("out_n", "out_p", OUTPUT_BAND, 4.0), "base_upper": ("bi_n", "bi_p", QUAD_BASE_BAND, 6.0)}


def snap(value):
    return round(value / GRID) * GRID


def scaled(item, factor):
    """A copy of a piece or path with every resistance multiplied by factor."""
    if isinstance(item, wiring.Piece):
        return wiring.Piece(item.layer, item.count * factor, item.note)
    return wiring.Path([scaled(piece, factor) for piece in item.pieces],
                       [[scaled(branch, factor) for branch in group] for group in item.branches])


def stack(layers, squares):
    """Squares of track on several layers joined along their length."""
    if len(layers) == 1:
        return wiring.series(wiring.Piece(LAYER_NAMES[layers[0]], squares))
    return wiring.parallel(*[wiring.series(wiring.Piece(LAYER_NAMES[layer], squares)) for layer in layers])


def lane_squares(feed, taps, width):
    """Squares of a lane, each weighted by the square of the share of the net's current that it carries.

    taps are (centre, half width, share), and a tap draws its share evenly over its width.
    """
    total = 0.0
    for sense in (-1, 1):
        spans = sorted((sense * (centre - feed) - half, sense * (centre - feed) + half, share)
                       for centre, half, share in taps if sense * (centre - feed) > 0)
        if not spans:
            continue
        if spans[0][0] < 0:
            raise ValueError(f"a tap straddles the feed at {feed}")
        marks = sorted({0.0, *[edge for near, far, _ in spans for edge in (near, far)]})

        def current(distance):
            return sum(share * min(1.0, max(0.0, (far - distance) / (far - near))) for near, far, share in spans)

        for start, end in zip(marks, marks[1:]):
            first, last = current(start), current(end)
            total += (end - start) * (first * first + first * last + last * last) / 3.0
    return total / width


def grid_centres(low, high, size, pitch):
    """Centres of as many cuts as fit between low and high, centred on the span."""
    if high - low < size - 1e-9:
        return []
    count = int((high - low - size) / pitch + 1e-9) + 1
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [start + k * pitch for k in range(count)]


def inside(centres, u0, u1):
    return sum(1 for u, _ in centres if u0 <= u <= u1)


class Plan:
    """Shapes, devices and labels of the core, and the wiring estimate taken from the same shapes."""

    def __init__(self, widths, level):
        self.widths, self.level = widths, level
        self.boxes, self.devices, self.caps, self.labels = [], [], [], []
        self.parts = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty box on layer {layer} at {x0}, {y0}")
        self.boxes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def add(self, name, item, share=1.0):
        """Count a piece or path in an estimate, carrying share of the net's current."""
        self.parts.setdefault(name, []).append(scaled(item, share * share))

    def path(self, name):
        return wiring.series(*self.parts[name])


class Half:
    """One half of the core in its own coordinate u from the half's centre; Q mirrors I about x = 0."""

    def __init__(self, plan, side, centre):
        self.plan, self.side, self.centre = plan, side, centre

    def x(self, u):
        return self.side * (self.centre - u)

    def net(self, name):
        return name if self.side < 0 else HALF_Q.get(name, name)

    def box(self, layer, u0, y0, u1, y1):
        self.plan.box(layer, self.x(u0), y0, self.x(u1), y1)

    def cut(self, layer, u, y, size):
        self.box(layer, u - size / 2, y - size / 2, u + size / 2, y + size / 2)

    def vias(self, layer, u0, y0, u1, y1, margin=VIA_END, rows=None, margin_u=None):
        """Fill a box with cuts of one layer, and return their centres."""
        size, space, wide = CUT_RULES.get(layer, (VIA_SIZE, VIA_SPACE, VIA_ARRAY_SPACE))
        u0, u1 = sorted((u0, u1))
        y0, y1 = sorted((y0, y1))
        side = margin if margin_u is None else margin_u
        ys = list(rows) if rows is not None else grid_centres(y0 + margin, y1 - margin, size, size + space)
        us = grid_centres(u0 + side, u1 - side, size, size + space)
        if len(ys) > 3 and len(us) > 3 and space < wide:
            # Arrays of more than three rows and columns need the wider space one way
            us = grid_centres(u0 + side, u1 - side, size, size + wide)
        if not us or not ys:
            raise ValueError(f"no room for cuts of layer {layer} in {u0:.3f} {y0:.3f} {u1:.3f} {y1:.3f}")
        for u in us:
            for y in ys:
                self.cut(layer, u, y, size)
        return [(u, y) for u in us for y in ys]

    def lane(self, layers, u0, y0, u1, y1, band=None, top=False, skip=None):
        """Draw a lane on stacked layers joined by cuts along its length, in a band at one edge if given.

        Cuts leave out the span skip, where a riser puts its own. Returns the joining cuts by layer.
        """
        for layer in layers:
            self.box(layer, u0, y0, u1, y1)
        if band is not None:
            y0, y1 = (y1 - band, y1) if top else (y0, y0 + band)
        spans = [(u0, u1)] if skip is None else [(u0, skip[0] - SPACE), (skip[1] + SPACE, u1)]
        return {JOINING_CUTS[pair]: [cut for low, high in spans
                                     for cut in self.vias(JOINING_CUTS[pair], low, y0, high, y1)]
                for pair in zip(layers, layers[1:])}

    def label(self, layer, net, u, y):
        self.plan.label(layer, self.net(net), self.x(u), y)


def read_schematic():
    devices, caps = {}, []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[0][1:].lower()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if words[5:6] == ["npn13G2"]:
            devices[name] = {"c": words[1], "b": words[2], "e": words[3], "nx": int(values.get("Nx", "1"))}
        elif words[3:4] == ["cap_cmim"]:
            caps.append((words[1], words[2], float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    return devices, caps


def check_schematic(devices, caps):
    for top, bottom, width, length in caps:
        size = BYPASS_UM if bottom == "vbyp" else DECAP_UM
        if (width, length) != (size, size):
            raise SystemExit(f"cap {top}-{bottom} is {width:g} x {length:g} um in the schematic, but {size:g} um here")
    rows = {"qip": 4, "qin": 4, "qis1": 2, "qis2": 2, **{name: 2 for name in QUAD_ORDER}}
    for name, half_nx in rows.items():
        if devices[name]["nx"] != 2 * half_nx:
            raise SystemExit(f"{name} is Nx = {devices[name]['nx']} in the schematic, but two halves of {half_nx} here")


def unit_width(nx):
    return FINGER_PITCH * (nx - 1) + 2 * PSD_SIDE


@dataclass
class Unit:
    """One half of a device, or a dummy, in a row."""
    name: str
    centre: float
    nx: int

    @property
    def first(self):
        return self.centre - FINGER_PITCH * (self.nx - 1) / 2

    @property
    def last(self):
        return self.centre + FINGER_PITCH * (self.nx - 1) / 2


def row_units(kind):
    if kind == "pair":
        units, nx = [Unit(name, centre, 4) for centre, name in PAIR_ROW], 4
    elif kind == "steal":
        units, nx = [Unit(name, centre, 2) for centre, name in STEAL_ROW], 2
    else:
        width = unit_width(2)
        units = [Unit(name, -2 * COLUMN_PITCH + width / 2 + k * width, 2) for k, name in enumerate(QUAD_ORDER)]
        nx = 2
    edge = max(unit.centre for unit in units) + unit_width(nx) / 2 + unit_width(1) / 2
    return [Unit("dummy", -edge, 1)] + units + [Unit("dummy", edge, 1)]


HALF_REACH = 2 * COLUMN_PITCH + unit_width(1)
HALF_CENTRE = CENTER_GAP / 2 + HALF_REACH


class Row:
    """A row of units at baseline y, flipped (sense -1) or not."""

    def __init__(self, half, kind, y, sense):
        self.half, self.kind, self.y, self.sense = half, kind, y, sense
        self.units = row_units(kind)

    def at(self, local):
        return self.y + self.sense * local

    def span(self, low, high):
        return tuple(sorted((self.at(low), self.at(high))))

    def devices(self):
        return [unit for unit in self.units if unit.name != "dummy"]

    def place(self):
        half = self.half
        contacts = 0
        for unit in self.units:
            half.plan.devices.append((unit.nx, snap(half.x(unit.centre) - FINGER_PITCH * (unit.nx - 1) / 2),
                                      self.y, self.sense < 0))
            contacts += self.ring(unit)
            if unit.name == "dummy":
                # Short the dummy to its ring
                low, high = self.span(RING_OUTER_BOTTOM + 0.3, RING_OUTER_TOP - 0.3)
                half.box(METAL1, unit.centre - 0.35, low, unit.centre + 0.35, high)
        return contacts

    def ring(self, unit):
        # Contact the substrate ring
        # The kit's cell leaves its pSD ring bare, and these rings are the core's only vss ties.
        half = self.half
        left, right = unit.first - RING_OUTER_SIDE, unit.last + RING_OUTER_SIDE
        count = 0
        for ring_y in (RING_OUTER_TOP - RING_WIDTH / 2, RING_OUTER_BOTTOM + RING_WIDTH / 2):
            for k in range(int((right - left - 0.5) / 0.5) + 1):
                half.cut(CONT, left + 0.25 + k * 0.5, self.at(ring_y), 0.16)
                count += 1
        low, high = self.span(RING_OUTER_BOTTOM, RING_OUTER_TOP)
        for ring_u in (left + RING_WIDTH / 2, right - RING_WIDTH / 2):
            for k in range(1, 12):
                half.cut(CONT, ring_u, self.at(RING_OUTER_BOTTOM + 0.25 + k * 0.5), 0.16)
                count += 1
            half.box(METAL1, ring_u - RING_WIDTH / 2, low, ring_u + RING_WIDTH / 2, high)
        return count

    def terminal(self, unit, role, reach, rows=None, riser=None):
        """Widen a base or collector strip, put Via1 over it, and run its Metal2 plate out to y reach.

        With riser, the plate narrows to that width beyond the ring. Returns the plate's u span at reach,
        the Via1 count and the y of the Via1 array's middle, and the length of the full-width plate beyond it.
        """
        half = self.half
        if role == "b":
            strip, every, edge, side, ring = BASE_M1, BASE_VIA1_ROWS, BASE_M2_EDGE, BASE_REACH, RING_OUTER_BOTTOM
        else:
            strip, every, edge, side, ring = COLLECTOR_M1, COLLECTOR_VIA1_ROWS, COLLECTOR_M2_EDGE, COLLECTOR_REACH, \
                RING_OUTER_TOP
        rows = rows or every
        strip = (strip[0], rows[-1] + VIA_SIZE / 2 + VIA_END) if role == "c" else strip
        u0, u1 = unit.first - side, unit.last + side
        low, high = self.span(*strip)
        half.box(METAL1, u0, low, u1, high)
        cuts = half.vias(VIA1, u0, low, u1, high, rows=[self.at(row) for row in rows])
        middle = self.at(sum(rows) / len(rows))
        if riser is None:
            half.box(METAL2, u0, self.at(edge), u1, reach)
            return (u0, u1), len(cuts), middle, 0.0
        half.box(METAL2, u0, self.at(edge), u1, self.at(ring))
        half.box(METAL2, unit.centre - riser / 2, self.at(ring), unit.centre + riser / 2, reach)
        return (unit.centre - riser / 2, unit.centre + riser / 2), len(cuts), middle, abs(self.at(ring) - middle)

    def emitter_cuts(self, unit):
        """Via2 over the cell's emitter Metal2, which joins the emitter fingers."""
        u0, u1 = unit.first - COLLECTOR_REACH, unit.last + COLLECTOR_REACH
        rows = sorted(self.at(row) for row in EMITTER_VIA2_ROWS)
        return len(self.half.vias(VIA2, u0, rows[0], u1, rows[-1], rows=rows))


@dataclass
class Levels:
    """Heights of every row, lane and cap, from the bottom edge."""
    pair_base_inner: tuple
    pair_base_outer: tuple
    pair: float
    steal_base: tuple
    steal: float
    supply: tuple
    out_lower: tuple
    out_upper: tuple
    quad: float
    base_lower: tuple
    base_upper: tuple
    cap: float
    top: float


def levels(widths):
    outer = (0.4, 0.4 + widths.pair_base_outer)
    inner = (outer[1] + LANE_GAP, outer[1] + LANE_GAP + widths.pair_base_inner)

    # Keep the base lanes clear of the lower emitter lane above them
    pair = inner[1] + LANE_GAP + widths.emitter_outer - EMITTER_OUTER_TOP
    column = pair + EMITTER_PLATE[1] + COLUMN_GAP
    steal_base = (column + COLLECTOR_VIA2_HEIGHT + WIDE_SPACE,
                  column + COLLECTOR_VIA2_HEIGHT + WIDE_SPACE + widths.steal_base)
    pair_rail = pair + RING_OUTER_TOP + RAIL_EXTRA["pair"][1]
    steal = max(steal_base[1] - BASE_M2_EDGE,
                pair_rail + METAL1_SPACE + RAIL_EXTRA["steal"][0] - RING_OUTER_BOTTOM)

    # Supply and quad base lanes share the channel that the X columns cross
    supply = (steal + X_BAND[1] + LANE_GAP, steal + X_BAND[1] + LANE_GAP + widths.supply)
    base_lower = (supply[1] + LANE_GAP, supply[1] + LANE_GAP + widths.base_lower)
    base_upper = (base_lower[1] + LANE_GAP, base_lower[1] + LANE_GAP + widths.base_upper)
    steal_rail = steal + RING_OUTER_TOP + RAIL_EXTRA["steal"][1]
    quad = max(base_upper[1] + SPACE - X_BAND[0],
               steal_rail + METAL1_SPACE + RAIL_EXTRA["quad"][0] - RING_OUTER_BOTTOM)

    # Outputs above the quad row, where no X column runs
    out_lower = (quad + RING_OUTER_TOP + OUTPUT_X_GAP, quad + RING_OUTER_TOP + OUTPUT_X_GAP + widths.out_lower)
    out_upper = (out_lower[1] + OUTPUT_GAP, out_lower[1] + OUTPUT_GAP + widths.out_upper)
    island = sum(out_upper) / 2 + OUTPUT_TRACK_SHIFT["out_n"] + TOPVIA2_SIZE / 2 + TOPVIA2_IN_METAL
    cap = max(out_upper[1] + SUPPLY_GAP + MIM_MARGIN, island + TOPMETAL1_SPACE - BYPASS_PLATE_INSET)
    top = cap + DECAP_UM + MIM_MARGIN
    values = [inner, outer, pair, steal_base, steal, supply, out_lower, out_upper, quad, base_lower, base_upper,
              cap, top]
    return Levels(*(tuple(snap(v) for v in value) if isinstance(value, tuple) else snap(value) for value in values))


def cap_positions():
    """Left edge of every MIM on the I side, in x."""
    decap = -(DECAP_GAP / 2 + DECAP_UM)
    first = decap - 3 * MIM_MARGIN - BYPASS_UM
    return {"decap": decap, **{net: first - k * BYPASS_PITCH for k, net in enumerate(BYPASS_ORDER)}}


def draw_pair_bases(half, pair, level):
    plan, name = half.plan, half.net
    lanes = {"ip": level.pair_base_outer, "in": level.pair_base_inner}

    # Drop the bases to their lanes
    # The inner (qin) lane is the nearer one, so that no base plate passes under the other net's lane.
    spans = {"ip": [], "in": []}
    for unit in pair.devices():
        local = "ip" if abs(unit.centre) > COLUMN_PITCH else "in"
        lane = lanes[local]
        (u0, u1), via1, via1_y, _ = pair.terminal(unit, "b", lane[0])
        band = (lane[1] - PAIR_BASE_BAND, lane[1])
        via2 = half.vias(VIA2, u0, band[0], u1, band[1])
        spans[local].append((u0, u1))
        net = name(local)
        plan.add(net, wiring.cuts("Via1", via1), 0.5)
        plan.add(net, wiring.track("Metal2", via1_y - sum(band) / 2, u1 - u0), 0.5)
        plan.add(net, wiring.cuts("Via2", len(via2)), 0.5)

    # Draw the lanes, fed at the centre
    for local, lane in lanes.items():
        low = min(u0 for u0, _ in spans[local])
        high = max(u1 for _, u1 in spans[local])
        joins = half.lane((METAL3, METAL4), low, lane[0], high, lane[1], PAIR_BASE_BAND, top=True)
        net = name(local)
        for u0, u1 in spans[local]:
            plan.add(net, wiring.cuts("Via3", inside(joins[VIA3], u0, u1)), 0.5)
        taps = [((u0 + u1) / 2, (u1 - u0) / 2, 0.5) for u0, u1 in spans[local]]
        plan.add(net, stack((METAL3, METAL4), lane_squares(0.0, taps, lane[1] - lane[0])))

    # Feed the inner lane to its port under the outer lane
    lane = lanes["in"]
    via2 = half.vias(VIA2, -PAIR_BASE_DROP, lane[0], PAIR_BASE_DROP, lane[1])
    half.box(METAL2, -PAIR_BASE_DROP, 0.0, PAIR_BASE_DROP, lane[1])
    plan.add(name("in") + " port", wiring.cuts("Via2", len(via2)))
    plan.add(name("in") + " port", wiring.track("Metal2", sum(lane) / 2, 2 * PAIR_BASE_DROP))
    half.label(METAL2, "in", 0.0, 0.2)
    half.label(METAL3, "ip", 0.0, sum(lanes["ip"]) / 2)


def draw_pair_emitters(half, pair, widths):
    plan, name = half.plan, half.net

    # Lift each emitter to TopMetal1
    # Each unit's emitter owns Metal4 and Metal5 over its cell, and Metal3 over its emitter band only, off
    # the base and collector plates. The inner units land on the upper lane and the outer units on the lower
    # one, with the same count of cuts.
    spans = {}
    for unit in pair.devices():
        local = "ei_p" if abs(unit.centre) > COLUMN_PITCH else "ei_n"
        u0, u1 = unit.centre - EMITTER_PLATE_HALF, unit.centre + EMITTER_PLATE_HALF
        y0, y1 = pair.span(*EMITTER_PLATE)
        m0, m1 = pair.span(*EMITTER_METAL3)
        half.box(METAL3, u0, m0, u1, m1)
        for layer in (METAL4, METAL5):
            half.box(layer, u0, y0, u1, y1)
        via2 = pair.emitter_cuts(unit)
        via3 = half.vias(VIA3, u0, m0, u1, m1)
        via4 = half.vias(VIA4, u0, y0, u1, y1)
        rows = EMITTER_OUTER_TOPVIA1_ROWS if local == "ei_p" else EMITTER_INNER_TOPVIA1_ROWS
        topvia1 = half.vias(TOPVIA1, u0, y0, u1, y1, margin=TOPVIA1_IN_METAL5, rows=[pair.at(r) for r in rows])
        rise = abs(sum(rows) / len(rows))
        net = name(local)
        for piece in (wiring.cuts("Via2", via2), wiring.cuts("Via3", len(via3)), wiring.cuts("Via4", len(via4)),
                      wiring.track("Metal5", rise, u1 - u0), wiring.cuts("TopVia1", len(topvia1))):
            plan.add(net, piece, 0.5)
        us = [u for u, _ in topvia1]
        spans.setdefault(local, []).append((min(us) - TOPVIA1_SIZE / 2, max(us) + TOPVIA1_SIZE / 2))

    # Draw both lanes, fed at the centre
    lanes = {"ei_n": pair.span(*EMITTER_INNER_LANE),
             "ei_p": pair.span(EMITTER_OUTER_TOP - widths.emitter_outer, EMITTER_OUTER_TOP)}
    reach = {}
    for local, lane in lanes.items():
        low = min(u0 for u0, _ in spans[local]) - TOPVIA1_IN_TOPMETAL1
        high = max(u1 for _, u1 in spans[local]) + TOPVIA1_IN_TOPMETAL1
        half.box(TOPMETAL1, low, lane[0], high, lane[1])
        reach[local] = (low, high)
        taps = [((u0 + u1) / 2, (u1 - u0) / 2, 0.5) for u0, u1 in spans[local]]
        plan.add(name(local), stack((TOPMETAL1,), lane_squares(0.0, taps, lane[1] - lane[0])))

    # Feed the outer lane down on TopMetal1
    lane = lanes["ei_p"]
    half.box(TOPMETAL1, -EMITTER_TAB, 0.0, EMITTER_TAB, lane[0])
    plan.add(name("ei_p") + " port", wiring.track("TopMetal1", lane[0], 2 * EMITTER_TAB))
    half.label(TOPMETAL1, "ei_p", 0.0, 0.5)

    # Feed the inner lane over the outer one on TopMetal2
    # TopVia2 runs the length of the inner lane under a strip, and a narrow drop leaves its centre.
    low, high = reach["ei_n"]
    lane = lanes["ei_n"]
    y = pair.at(EMITTER_TOPVIA2_Y)
    topvia2 = half.vias(TOPVIA2, low, y, high, y, margin=TOPVIA2_IN_METAL, rows=[y])
    strip = (y - TOPMETAL2_MIN / 2, y + TOPMETAL2_MIN / 2)
    half.box(TOPMETAL2, low, strip[0], high, strip[1])
    half.box(TOPMETAL2, -EMITTER_TAB, 0.0, EMITTER_TAB, strip[1])
    strip = lane_squares(0.0, [(high / 2, high / 2, 0.5), (low / 2, -low / 2, 0.5)], TOPMETAL2_MIN)
    plan.add(name("ei_n") + " port", wiring.cuts("TopVia2", len(topvia2)))
    plan.add(name("ei_n") + " port", stack((TOPMETAL2,), strip))
    plan.add(name("ei_n") + " port", wiring.track("TopMetal2", y, 2 * EMITTER_TAB))
    half.label(TOPMETAL2, "ei_n", 0.0, 1.0)


def draw_columns(half, pair, steal, quad, level):
    """Join each pair collector to its steal and quad emitters through one column."""
    plan, name = half.plan, half.net
    steals = {unit.centre: unit for unit in steal.devices()}
    quads = quad.devices()
    bottom = pair.at(EMITTER_PLATE[1]) + COLUMN_GAP
    collector_top = bottom + COLLECTOR_VIA2_HEIGHT
    steal_top = steal.at(X_BAND[1])
    quad_low, quad_high = quad.span(*X_BAND)
    for pair_unit in pair.devices():
        centre = pair_unit.centre
        local = "xi_p" if abs(centre) > COLUMN_PITCH else "xi_n"
        net = name(local)
        u0, u1 = centre - COLUMN_HALF, centre + COLUMN_HALF
        width = u1 - u0
        crossing = 2 * X_CROSSING_HALF

        # Rise from the pair's collectors
        # Metal3 is drawn only where cuts land, at the pair's collectors and the steal emitter, so that the
        # column passes over the steal base lane on Metal4 and Metal5.
        (c0, c1), via1, via1_y, _ = pair.terminal(pair_unit, "c", collector_top)
        via2 = half.vias(VIA2, c0, bottom, c1, collector_top)
        steal_low = steal.at(X_BAND[0])
        half.lane((METAL3, METAL4, METAL5), u0, bottom, u1, collector_top)
        half.lane((METAL3, METAL4, METAL5), u0, steal_low, u1, steal_top)
        half.lane((METAL4, METAL5), u0, collector_top, u1, steal_low)
        half.box(METAL5, centre - X_CROSSING_HALF, steal_top, centre + X_CROSSING_HALF, quad_high)
        middle = (bottom + collector_top) / 2
        for branch in ("quad", "steal"):
            key = f"{net} {branch}"
            plan.add(key, wiring.cuts("Via1", via1), 0.5)
            plan.add(key, wiring.track("Metal2", middle - via1_y, c1 - c0), 0.5)
            plan.add(key, wiring.cuts("Via2", len(via2)), 0.5)
            plan.add(key, stack((METAL3, METAL4, METAL5), (collector_top - middle) / width), 0.5)
            plan.add(key, stack((METAL4, METAL5), (steal_low - collector_top) / width), 0.5)
            plan.add(key, stack((METAL3, METAL4, METAL5), (steal.y - steal_low) / width), 0.5)

        # Take the steal emitter
        plan.add(f"{net} steal", wiring.cuts("Via2", steal.emitter_cuts(steals[centre])), 0.5)

        # Cross the quad base lanes on Metal5 and spread over the column's two quad units
        # The plate keeps to the emitter band, off the quad's base and collector plates.
        members = [unit for unit in quads if abs(unit.centre - centre) < COLUMN_PITCH / 2]
        q0 = min(unit.centre for unit in members) - unit_width(2) / 2 + 0.35
        q1 = max(unit.centre for unit in members) + unit_width(2) / 2 - 0.35
        half.lane((METAL3, METAL4, METAL5), q0, quad_low, q1, quad_high)
        key = f"{net} quad"
        plan.add(key, stack((METAL3, METAL4, METAL5), (steal_top - steal.y) / width), 0.5)
        plan.add(key, stack((METAL5,), (quad_low - steal_top) / crossing), 0.5)
        plan.add(key, stack((METAL3, METAL4, METAL5), (quad.y - quad_low) / crossing), 0.5)
        for unit in members:
            spread = lane_squares(centre, [(unit.centre, unit_width(2) / 2 - 0.35, 1.0)], quad_high - quad_low)
            plan.add(key, stack((METAL3, METAL4, METAL5), spread), 0.25)
            plan.add(key, wiring.cuts("Via2", quad.emitter_cuts(unit)), 0.25)

        # Join the net's two columns through TopMetal2
        # No current flows in this strap by symmetry; it only makes the columns one net.
        y, island = (quad if local == "xi_p" else steal).at(X_STRAP_Y[local]), X_STRAP_ISLAND
        half.vias(TOPVIA1, centre - island, y - island, centre + island, y + island, margin=TOPVIA1_IN_METAL5)
        pad = island - TOPVIA1_IN_METAL5 + TOPVIA1_IN_TOPMETAL1
        half.box(TOPMETAL1, centre - pad, y - pad, centre + pad, y + pad)
        half.vias(TOPVIA2, centre - pad, y, centre + pad, y, margin=TOPVIA2_IN_METAL, rows=[y])
        if centre < 0:
            half.box(TOPMETAL2, centre - pad, y - OUTPUT_TRACK / 2 - 0.2, -centre + pad, y + OUTPUT_TRACK / 2 + 0.2)


def draw_steal_base(half, steal, level):
    plan, name = half.plan, half.net
    lane = level.steal_base
    net = name("si")
    share = 1 / len(steal.devices())
    taps = []
    for unit in steal.devices():
        (u0, u1), via1, via1_y, _ = steal.terminal(unit, "b", lane[0])
        plan.add(net, wiring.cuts("Via1", via1), share)
        plan.add(net, wiring.track("Metal2", via1_y - sum(lane) / 2, u1 - u0), share)
        taps.append(((u0 + u1) / 2, (u1 - u0) / 2, share))
    half.box(METAL2, min(t[0] - t[1] for t in taps), lane[0], max(t[0] + t[1] for t in taps), lane[1])
    plan.add(net, stack((METAL2,), lane_squares(0.0, taps, lane[1] - lane[0])))

    # Rise at the centre to TopMetal1 and run up to the cap
    # The pad runs sideways to a strap beyond the inner column, which passes clear of the output risers
    # and of the islands that join each X net's two columns.
    riser = STEAL_BASE_RISER
    for layer in (METAL3, METAL4, METAL5):
        half.box(layer, -riser, lane[0], riser, lane[1])
    for layer in (VIA2, VIA3, VIA4):
        plan.add(net + " port", wiring.cuts(LAYER_NAMES[layer], len(half.vias(layer, -riser, lane[0], riser, lane[1]))))
    topvia1 = half.vias(TOPVIA1, -riser, lane[0], riser, lane[1], margin=TOPVIA1_IN_METAL5,
                        margin_u=TOPVIA1_IN_TOPMETAL1)
    pad = (lane[0] + TOPVIA1_IN_METAL5 - TOPVIA1_IN_TOPMETAL1, lane[1] - TOPVIA1_IN_METAL5 + TOPVIA1_IN_TOPMETAL1)
    strap = STEAL_BASE_STRAP
    half.box(TOPMETAL1, -riser, pad[0], strap[1], pad[1])
    half.box(TOPMETAL1, strap[0], pad[0], strap[1], level.cap + 1.0)
    plan.add(net + " port", wiring.cuts("TopVia1", len(topvia1)))
    plan.add(net + " port", wiring.track("TopMetal1", sum(strap) / 2, pad[1] - pad[0]))
    plan.add(net + " port", wiring.track("TopMetal1", level.cap - 1.0 - sum(lane) / 2, strap[1] - strap[0]))
    half.label(TOPMETAL1, "si", sum(strap) / 2, level.cap - 1.0)


def draw_quad_bases(half, quad, level):
    plan, name = half.plan, half.net
    lanes = {"bi_p": level.base_lower, "bi_n": level.base_upper}
    for local, members in QUAD_BASES.items():
        net, lane = name(local), lanes[local]
        units = [unit for unit in quad.devices() if unit.name in members]
        share = 1 / len(units)
        taps, spans = [], []
        for unit in units:
            (u0, u1), via1, via1_y, _ = quad.terminal(unit, "b", lane[0])
            band = (lane[1] - QUAD_BASE_BAND, lane[1])
            via2 = half.vias(VIA2, u0, band[0], u1, band[1])
            plan.add(net, wiring.cuts("Via1", via1), share)
            plan.add(net, wiring.track("Metal2", via1_y - sum(band) / 2, u1 - u0), share)
            plan.add(net, wiring.cuts("Via2", len(via2)), share)
            taps.append(((u0 + u1) / 2, (u1 - u0) / 2, share))
            spans.append((u0, u1))
        strap = QUAD_BASE_STRAP[local]
        feed = (strap[0] + strap[1]) / 2
        low = min(min(u0 for u0, _ in spans), strap[0])
        high = max(max(u1 for _, u1 in spans), strap[1])
        joins = half.lane((METAL3, METAL4), low, lane[0], high, lane[1], QUAD_BASE_BAND, top=True)
        for u0, u1 in spans:
            plan.add(net, wiring.cuts("Via3", inside(joins[VIA3], u0, u1)), share)
        plan.add(net, stack((METAL3, METAL4), lane_squares(feed, taps, lane[1] - lane[0])))

        # Rise to the cap's top plate through a Metal5 island between the X columns
        half.box(METAL5, strap[0], lane[0], strap[1], lane[1])
        via4 = half.vias(VIA4, strap[0], lane[0], strap[1], lane[1])
        topvia1 = half.vias(TOPVIA1, strap[0], lane[0], strap[1], lane[1], margin=TOPVIA1_IN_METAL5,
                            margin_u=TOPVIA1_IN_TOPMETAL1)
        half.box(TOPMETAL1, strap[0], lane[0] + TOPVIA1_IN_METAL5 - TOPVIA1_IN_TOPMETAL1, strap[1], level.cap + 1.0)
        plan.add(net + " port", wiring.cuts("Via4", len(via4)))
        plan.add(net + " port", wiring.cuts("TopVia1", len(topvia1)))
        plan.add(net + " port", wiring.track("TopMetal1", level.cap - 1.0 - sum(lane) / 2, strap[1] - strap[0]))
        half.label(TOPMETAL1, local, feed, level.cap - 1.0)


def draw_supply(plan, level, halves):
    """Take the steal collectors on one lane fed at x = 0 and rise there to the decaps."""
    lane = level.supply
    units = [(half, Row(half, "steal", level.steal, 1), unit) for half in halves
             for unit in row_units("steal") if unit.name != "dummy"]
    share = 1 / len(units)
    taps = []
    for half, row, unit in units:
        (u0, u1), via1, via1_y, _ = row.terminal(unit, "c", lane[1])
        via2 = half.vias(VIA2, u0, lane[0], u1, lane[1])
        plan.add("vdd", wiring.cuts("Via1", via1), share)
        plan.add("vdd", wiring.track("Metal2", (lane[0] + lane[1]) / 2 - via1_y, u1 - u0), share)
        plan.add("vdd", wiring.cuts("Via2", len(via2)), share)
        x0, x1 = sorted((half.x(u0), half.x(u1)))
        taps.append(((x0 + x1) / 2, (x1 - x0) / 2, share))
    centre = Half(plan, 1, 0.0)
    reach = max(abs(t[0]) + t[1] for t in taps)
    joins = centre.lane((METAL3, METAL4), -reach, lane[0], reach, lane[1])
    for x, half_width, _ in taps:
        plan.add("vdd", wiring.cuts("Via3", inside(joins[VIA3], -x - half_width, -x + half_width)), share)
    plan.add("vdd", stack((METAL3, METAL4), lane_squares(0.0, taps, lane[1] - lane[0])))

    riser = SUPPLY_RISER
    plan.box(METAL5, -riser, lane[0], riser, lane[1])
    via4 = centre.vias(VIA4, -riser, lane[0], riser, lane[1])
    topvia1 = centre.vias(TOPVIA1, -riser, lane[0], riser, lane[1], margin=TOPVIA1_IN_METAL5,
                          margin_u=TOPVIA1_IN_TOPMETAL1)
    pad = lane[0] + TOPVIA1_IN_METAL5 - TOPVIA1_IN_TOPMETAL1
    plan.box(TOPMETAL1, -riser, pad, riser, lane[1] - TOPVIA1_IN_METAL5 + TOPVIA1_IN_TOPMETAL1)
    bridge = level.cap + DECAP_UM / 2
    plan.box(TOPMETAL1, -SUPPLY_STRAP, pad, SUPPLY_STRAP, bridge)
    plan.add("vdd port", wiring.cuts("Via4", len(via4)))
    plan.add("vdd port", wiring.cuts("TopVia1", len(topvia1)))
    plan.add("vdd port", wiring.track("TopMetal1", bridge - (lane[0] + lane[1]) / 2, 2 * SUPPLY_STRAP))
    plan.label(TOPMETAL1, "vdd", 0.0, bridge)


def draw_outputs(plan, level, halves):
    """Take the quad collectors on two Metal3 lanes a half above the quad row, fed at the half's centre and
    joined at x = 0 on TopMetal2."""
    lanes = {"out_p": level.out_lower, "out_n": level.out_upper}
    for net, lane in lanes.items():
        for half in halves:
            row = Row(half, "quad", level.quad, 1)
            units = [unit for unit in row.devices() if unit.name in QUAD_OUTPUTS[net]]
            share = 1 / (len(units) * len(halves))
            taps = []
            for unit in units:
                (u0, u1), via1, via1_y, plate = row.terminal(unit, "c", lane[1], QUAD_COLLECTOR_VIA1_ROWS,
                                                             OUTPUT_RISER_WIDTH)
                via2 = half.vias(VIA2, u0, lane[0], u1, lane[0] + OUTPUT_BAND)
                plan.add(net, wiring.cuts("Via1", via1), share)
                plan.add(net, wiring.track("Metal2", plate, unit.last - unit.first + 2 * COLLECTOR_REACH), share)
                plan.add(net, wiring.track("Metal2", lane[0] + OUTPUT_BAND / 2 - (via1_y + plate), u1 - u0), share)
                plan.add(net, wiring.cuts("Via2", len(via2)), share)
                taps.append(((u0 + u1) / 2, (u1 - u0) / 2, share))
            low = min(t[0] - t[1] for t in taps + [(0.0, OUTPUT_RISER, 0)])
            high = max(t[0] + t[1] for t in taps + [(0.0, OUTPUT_RISER, 0)])
            half.box(METAL3, low, lane[0], high, lane[1])
            plan.add(net, stack((METAL3,), lane_squares(0.0, taps, lane[1] - lane[0])))

            # Rise at the half's centre to TopMetal2 and run to x = 0
            # The two nets' tracks sit off their lanes in opposite senses, to keep them apart.
            middle = sum(lane) / 2
            track = middle + OUTPUT_TRACK_SHIFT[net]
            pad = (middle - OUTPUT_PAD / 2, middle + OUTPUT_PAD / 2)
            r0, r1 = -OUTPUT_RISER, OUTPUT_RISER
            for layer in (METAL3, METAL4, METAL5):
                half.box(layer, r0, pad[0], r1, pad[1])
            via3 = half.vias(VIA3, r0, pad[0], r1, pad[1])
            via4 = half.vias(VIA4, r0, pad[0], r1, pad[1])
            topvia1 = half.vias(TOPVIA1, r0, pad[0], r1, pad[1], margin=TOPVIA1_IN_METAL5,
                                margin_u=TOPVIA1_IN_TOPMETAL1)
            reach = TOPVIA2_SIZE / 2 + TOPVIA2_IN_METAL
            island_low = min(pad[0] + TOPVIA1_IN_METAL5 - TOPVIA1_IN_TOPMETAL1, track - reach)
            island_high = max(pad[1] - TOPVIA1_IN_METAL5 + TOPVIA1_IN_TOPMETAL1, track + reach)
            half.box(TOPMETAL1, r0, island_low, r1, island_high)
            topvia2 = half.vias(TOPVIA2, r0, track, r1, track, margin=TOPVIA2_IN_METAL, rows=[track])
            half.box(TOPMETAL2, r0, track - OUTPUT_TRACK / 2, half.centre, track + OUTPUT_TRACK / 2)
            for layer, cuts in (("Via3", via3), ("Via4", via4), ("TopVia1", topvia1), ("TopVia2", topvia2)):
                plan.add(net + " port", wiring.cuts(layer, len(cuts)), 0.5)
            plan.add(net + " port", wiring.track("TopMetal1", abs(track - middle), 2 * OUTPUT_RISER), 0.5)
            plan.add(net + " port", wiring.track("TopMetal2", half.centre, OUTPUT_TRACK), 0.5)
        plan.label(TOPMETAL2, net, 0.0, sum(lane) / 2 + OUTPUT_TRACK_SHIFT[net])


def draw_vss(plan, level, contacts):
    """Rails along every row, fed from a spine at x = 0 that rises to the decaps' bottom plates."""
    rows = {"pair": (level.pair, 1), "steal": (level.steal, 1), "quad": (level.quad, 1)}
    reach = HALF_CENTRE + HALF_REACH
    rails = {}
    for name, (y, sense) in rows.items():
        below, above = RAIL_EXTRA[name]
        widths = []
        for low, high in ((RING_OUTER_TOP - RING_WIDTH, RING_OUTER_TOP + above),
                          (RING_OUTER_BOTTOM - below, RING_OUTER_BOTTOM + RING_WIDTH)):
            y0, y1 = sorted((y + sense * low, y + sense * high))
            plan.box(METAL1, -reach, y0, reach, y1)
            widths.append(y1 - y0)
            rails.setdefault(name, []).append((y0, y1))

        # Tap both rails evenly along both halves
        tracks = [wiring.series(wiring.track("Metal1", reach - SPINE, width, tapped=True)) for width in widths]
        for _ in range(2):
            plan.add(f"vss {name}", wiring.parallel(*tracks), 0.5)
        plan.add(f"vss {name}", wiring.cuts("Cont", contacts[name]))

    # Spine and stack to the decaps
    top = level.cap + 1.0
    low = level.pair + RING_OUTER_BOTTOM
    for layer in (METAL1, METAL2):
        plan.box(layer, -SPINE, low, SPINE, top)
    spine_cuts = Half(plan, 1, 0.0).vias(VIA1, -SPINE, low, SPINE, top)
    stack_low = level.cap - MIM_MARGIN
    stack_half, stack_top = VSS_STACK[0], level.cap + VSS_STACK[1]
    centre = Half(plan, 1, 0.0)
    for layer in (METAL2, METAL3, METAL4):
        plan.box(layer, -stack_half, stack_low, stack_half, stack_top)
    for layer in (VIA2, VIA3, VIA4):
        cuts = centre.vias(layer, -stack_half, stack_low, stack_half, stack_top)
        plan.add("vss", wiring.cuts(LAYER_NAMES[layer], len(cuts)))
    plan.label(METAL5, "vss", 0.0, level.cap - 0.3)

    # Each stretch of the spine carries the rows below it, a third of the current a row
    heights = sorted(((y, name) for name, (y, _) in rows.items()), reverse=True)
    above = stack_low
    for count, (y, name) in enumerate(heights, start=1):
        plan.add("vss", stack((METAL1, METAL2), (above - y) / (2 * SPINE)), (len(rows) - count + 1) / len(rows))
        above = y
    for name in rows:
        joins = sum(1 for _, cut_y in spine_cuts for y0, y1 in rails[name] if y0 <= cut_y <= y1)
        plan.add("vss", wiring.cuts("Via1", joins), 1 / len(rows))
        for part in plan.parts[f"vss {name}"]:
            plan.add("vss", part, 1 / len(rows))


def draw_caps(plan, level):
    """Decaps at the centre, three bypass caps a side, and the bypass rail over them all on TopMetal2."""
    positions = cap_positions()
    decap = positions["decap"]
    for side in (-1, 1):
        plan.caps.append(("decap", decap if side < 0 else -decap - DECAP_UM, level.cap))
    plan.box(METAL5, decap - MIM_MARGIN, level.cap - MIM_MARGIN, -decap + MIM_MARGIN, level.top)
    plan.box(TOPMETAL1, -SUPPLY_STRAP, level.cap + DECAP_PLATE_INSET, SUPPLY_STRAP,
             level.cap + DECAP_UM - DECAP_PLATE_INSET)

    # Raise the bypass caps' bottom plates to the rail above them
    # The bypass caps are shorter than the decaps, so their shared bottom plate rises beside the decaps
    # into the room above them, where it meets the rail through TopVia1 and TopVia2.
    outermost = positions[BYPASS_ORDER[-1]] - MIM_MARGIN
    innermost = positions[BYPASS_ORDER[0]] + BYPASS_UM + MIM_MARGIN
    rail = (level.cap + BYPASS_RAIL[0], level.cap + BYPASS_RAIL[1])
    island = (level.cap + BYPASS_UM + TOPMETAL1_SPACE, level.top - MIM_MARGIN)
    centre = Half(plan, 1, 0.0)
    for side in (-1, 1):
        x0, x1 = sorted((side * -outermost, side * -innermost))
        plan.box(METAL5, x0, level.cap - MIM_MARGIN, x1, level.top)
        plan.box(TOPMETAL1, x0, island[0], x1, island[1])
        topvia1 = centre.vias(TOPVIA1, x0, island[0] + TOPVIA1_IN_TOPMETAL1, x1, island[1] - TOPVIA1_IN_TOPMETAL1,
                              margin=0.0, margin_u=TOPVIA1_IN_TOPMETAL1)
        topvia2 = centre.vias(TOPVIA2, x0, rail[0], x1, rail[1], margin=TOPVIA2_IN_METAL)
        for net in BYPASS_ORDER:
            x = positions[net] if side < 0 else -positions[net] - BYPASS_UM
            plan.caps.append((net if side < 0 else HALF_Q[net], x, level.cap))

        # Rail from the centre to the plate, then down the plate to the caps
        span = innermost - outermost
        path = wiring.series(wiring.track("TopMetal2", -innermost, rail[1] - rail[0]),
                             wiring.track("TopMetal2", span, rail[1] - rail[0], tapped=True),
                             wiring.cuts("TopVia2", len(topvia2)),
                             wiring.cuts("TopVia1", len(topvia1)),
                             wiring.track("Metal5", sum(island) / 2 - level.cap - BYPASS_UM / 2, span))
        plan.add("vbyp", path, 0.5)
    plan.box(TOPMETAL2, outermost, rail[0], -outermost, rail[1])
    plan.label(TOPMETAL2, "vbyp", 0.0, sum(rail) / 2)


def plan(widths=None):
    """The whole core, drawn and estimated without the kit's cells."""
    widths = widths or Widths()
    level = levels(widths)
    core = Plan(widths, level)
    halves, contacts = [], {}
    for side in (-1, 1):
        half = Half(core, side, HALF_CENTRE)
        rows = {"pair": Row(half, "pair", level.pair, 1), "steal": Row(half, "steal", level.steal, 1),
                "quad": Row(half, "quad", level.quad, 1)}
        for name, row in rows.items():
            contacts[name] = contacts.get(name, 0) + row.place()
        draw_pair_bases(half, rows["pair"], level)
        draw_pair_emitters(half, rows["pair"], widths)
        draw_columns(half, rows["pair"], rows["steal"], rows["quad"], level)
        draw_steal_base(half, rows["steal"], level)
        draw_quad_bases(half, rows["quad"], level)
        halves.append(half)
    draw_supply(core, level, halves)
    draw_outputs(core, level, halves)
    draw_vss(core, level, contacts)
    draw_caps(core, level)
    return core


def estimate(core):
    """Each port net from its label to its devices, and the inner nets and row tracks alone."""
    ports, inner = {}, {}
    for net in PORTS:
        own = core.path(net)
        port = core.parts.get(net + " port", [])
        ports[net] = wiring.series(own, *port)
        if net not in ("vss", "vbyp"):
            inner[net] = own
    for net in ("xi_p", "xi_n", "xq_p", "xq_n"):
        for branch in ("quad", "steal"):
            inner[f"{net} {branch}"] = core.path(f"{net} {branch}")
    for row in ("pair", "steal", "quad"):
        inner[f"vss {row}"] = core.path(f"vss {row}")
    return ports, inner


def balance(widths):
    """Solve the second lane width of each pair, so that the pair's two nets come out equal."""
    for _ in range(2):
        for name, (solved, other, low, high) in BALANCED.items():
            for _ in range(30):
                middle = (low + high) / 2
                _, inner = estimate(plan(replace(widths, **{name: snap(middle)})))
                if inner[solved].ohms() > inner[other].ohms():
                    low = middle
                else:
                    high = middle
            widths = replace(widths, **{name: snap((low + high) / 2)})
    return widths


def draw(core):
    """Place the kit's cells and every shape in a GDS cell."""
    check_schematic(*read_schematic())
    drawing = Drawing("pvs_core")
    for nx, x, y, flip in core.devices:
        drawing.place(pcell(f"npn13G2_nx{nx}", "npn13G2", f"Nx={nx}"), x, y, flip)
    for net, x, y in core.caps:
        size = DECAP_UM if net == "decap" else BYPASS_UM
        tag = f"{size:g}".replace(".", "p")
        drawing.place(pcell(f"cmim_{tag}", "cmim", f"w={size:g}u", f"l={size:g}u"), snap(x), y)
    for layer, x0, y0, x1, y1 in core.boxes:
        drawing.box(layer, x0, y0, x1, y1)
    for layer, text, x, y in core.labels:
        drawing.label(layer, text, x, y)
    return drawing


def main():
    if sys.argv[1:2] == ["--balance"]:
        # Solve the balanced widths again after a change of geometry
        solved = balance(Widths())
        print("Balanced widths for Widths():")
        for field in fields(Widths):
            print(f"    {field.name}: float = {getattr(solved, field.name):g}")
        return
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pvs_core.gds")
    core = plan()
    ports, inner = estimate(core)
    print("Port nets, from each label to the devices (the values in pvs_top)")
    wiring.report(ports)
    print("Inner nets and row tracks")
    wiring.report(inner)
    draw(core).write(out)


if __name__ == "__main__":
    main()
