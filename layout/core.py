# Vector-sum core layout
import sys
from pathlib import Path

from draw import CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, TOPVIA_SIZE
from draw import Drawing, pcell

BYPASS_UM = 14.1
DECAP_UM = 25.0
STOPPER_BAND_UM = 6.0

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "pvs_core.spice"

FINGER_PITCH = 1.85
PSD_TOP, PSD_BOTTOM, PSD_SIDE = 3.78, -3.33, 3.35
RING_OUTER_TOP, RING_OUTER_BOTTOM, RING_OUTER_SIDE, RING_WIDTH = 3.58, -3.13, 3.15, 0.5
COLLECTOR_VIA_Y, BASE_VIA_Y = 1.24, -1.14
COLLECTOR_EDGE_Y, BASE_EDGE_Y = 1.02, -1.02
EMITTER_TRACKS = ((-0.75, -0.14), (0.14, 0.75))
STUB_WIDTH = 0.4
TRACK_WIDTH, TRACK_PITCH, CHANNEL_MARGIN = 0.8, 1.3, 0.5
LINK_WIDTH = 0.8
CENTER_GAP = 2.0
SPINE_WIDTH = 2.0

# Device rows, centre outwards
# The I half is drawn left of x = 0 and the Q half mirrors it through HALF_Q.
PAIR_ROW = ["dummy", "qip", "qin", "qin", "qip", "dummy"]
QUAD_ROW = ["dummy", "qi1", "qi4", "qi2", "qi3", "qi3", "qi2", "qi4", "qi1", "dummy"]
STEAL_ROW = ["dummy", "qis1", "qis2", "qis2", "qis1", "dummy"]

# Bypass caps, centre outwards
BYPASS_ORDER = ["bi_p", "si", "bi_n"]

HALF_Q = {"ip": "qp", "in": "qn", "ei_p": "eq_p", "ei_n": "eq_n", "xi_p": "xq_p", "xi_n": "xq_n",
          "bi_p": "bq_p", "bi_n": "bq_n", "si": "sq"}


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


def check_caps(caps):
    for top, bottom, width, length in caps:
        size = BYPASS_UM if bottom == "vbyp" else DECAP_UM
        if (width, length) != (size, size):
            raise SystemExit(f"cap {top}-{bottom} is {width:g} x {length:g} um in the schematic, but {size:g} um here")


def npn_master(nx):
    return pcell(f"npn13G2_nx{nx}", "npn13G2", f"Nx={nx}")


def cap_master(size):
    tag = f"{size:g}".replace(".", "p")
    return pcell(f"cmim_{tag}", "cmim", f"w={size:g}u", f"l={size:g}u")


def device_width(nx):
    return FINGER_PITCH * (nx - 1) + 2 * PSD_SIDE


def halves(row, devices):
    return [(name, 1 if name == "dummy" else devices[name]["nx"] // 2) for name in row]


def channel(bottom, nets):
    tracks = {net: (bottom + CHANNEL_MARGIN + k * TRACK_PITCH, bottom + CHANNEL_MARGIN + k * TRACK_PITCH + TRACK_WIDTH)
              for k, net in enumerate(nets)}
    return tracks, bottom + CHANNEL_MARGIN + len(nets) * TRACK_PITCH


def build():
    devices, caps = read_schematic()
    check_caps(caps)
    core = Drawing("pvs_core")
    tracks = {}
    spans = {}

    def note_span(net, x0, x1):
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0, x1), max(high, x0, x1))

    # Stack rows and channels
    # The steal row is flipped, so that its collectors share a channel with the pair's.
    ch0, top = channel(0.0, ["ip", "in"])
    pair_y = top - PSD_BOTTOM
    ch1, top = channel(pair_y + PSD_TOP, ["xi_p", "xi_n", "vdd"])
    steal_y = top + PSD_TOP
    ch2, top = channel(steal_y - PSD_BOTTOM, ["si", "bi_p", "bi_n"])
    quad_y = top - PSD_BOTTOM
    ch3, top = channel(quad_y + PSD_TOP, ["out_p", "out_n"])

    # Leave a band for base stoppers below the caps' straps
    cap_y = top + STOPPER_BAND_UM + 3.0
    channels = {**ch0, **ch1, **ch2, **ch3}

    rows = [(PAIR_ROW, pair_y, False, ("ei_p", "ei_n")),
            (STEAL_ROW, steal_y, True, ("xi_p", "xi_n")),
            (QUAD_ROW, quad_y, False, ("xi_p", "xi_n"))]
    row_width = max(sum(device_width(nx) for _, nx in halves(row, devices)) for row, *_ in rows)
    row_center = CENTER_GAP / 2 + row_width / 2
    outer = CENTER_GAP / 2 + row_width + 2.0
    spine = outer + 1.0

    for side in (-1, 1):
        rename = (lambda net: net) if side < 0 else (lambda net: HALF_Q.get(net, net))
        for row, y0, flip, emitter_nets in rows:
            sense = -1 if flip else 1
            widths = halves(row, devices)
            total = sum(device_width(nx) for _, nx in widths)
            x = side * row_center - total / 2
            ring_low, ring_high = x, x + total
            for name, nx in widths:
                origin = x + PSD_SIDE
                core.place(npn_master(nx), origin, y0, flip)
                fingers = [origin + k * FINGER_PITCH for k in range(nx)]
                last = fingers[-1]

                # Contact the substrate ring
                # The kit's cell leaves its pSD ring bare, and these rings are the core's only vss ties.
                for ring_y in (RING_OUTER_TOP - RING_WIDTH / 2, RING_OUTER_BOTTOM + RING_WIDTH / 2):
                    count = int((last - origin + 2 * RING_OUTER_SIDE - 0.5) / 0.5)
                    for k in range(count + 1):
                        core.via(CONT, origin - RING_OUTER_SIDE + 0.25 + k * 0.5, y0 + sense * ring_y, 0.16)
                for ring_x in (origin - RING_OUTER_SIDE + RING_WIDTH / 2, last + RING_OUTER_SIDE - RING_WIDTH / 2):
                    for k in range(1, 12):
                        core.via(CONT, ring_x, y0 + sense * (RING_OUTER_BOTTOM + 0.25 + k * 0.5), 0.16)
                    core.box(METAL1, ring_x - RING_WIDTH / 2, y0 + sense * RING_OUTER_BOTTOM, ring_x + RING_WIDTH / 2,
                             y0 + sense * RING_OUTER_TOP)

                if name == "dummy":
                    # Short the dummy to the ring
                    core.box(METAL1, origin - 0.35, y0 + sense * (RING_OUTER_BOTTOM + 0.3), origin + 0.35,
                             y0 + sense * (RING_OUTER_TOP - 0.3))
                else:
                    # Drop collector and base stubs to their channel tracks
                    nets = {role: rename(devices[name][role]) for role in "cbe"}
                    for role, via_y, edge_y in (("c", COLLECTOR_VIA_Y, COLLECTOR_EDGE_Y), ("b", BASE_VIA_Y, BASE_EDGE_Y)):
                        low, high = channels[devices[name][role]]
                        far = high if (y0 + sense * edge_y) < low else low
                        for finger in fingers:
                            core.via(VIA1, finger, y0 + sense * via_y)
                            core.box(METAL2, finger - STUB_WIDTH / 2, y0 + sense * edge_y, finger + STUB_WIDTH / 2, far)
                            core.via(VIA2, finger, (low + high) / 2)
                        note_span(nets[role], fingers[0] - 0.5, last + 0.5)

                    # Lift the emitters to their track over the row
                    track = EMITTER_TRACKS[emitter_nets.index(devices[name]["e"])]
                    for finger in fingers:
                        core.via(VIA2, finger, y0 + sense * sum(track) / 2)
                x += device_width(nx)

            # Draw the emitter tracks
            for local_net, track in zip(emitter_nets, EMITTER_TRACKS):
                net = rename(local_net)
                low, high = sorted(y0 + sense * edge for edge in track)
                if local_net.startswith("ei"):
                    inner = ring_high - PSD_SIDE + 1.0 if side < 0 else ring_low + PSD_SIDE - 1.0
                    core.box(METAL3, inner, low, side * outer, high)
                    core.label(METAL3, net, side * (outer - 0.5), (low + high) / 2)
                else:
                    core.box(METAL3, ring_low + PSD_SIDE - 1.0, low, ring_high - PSD_SIDE + 1.0, high)
                tracks.setdefault(net, []).append((low, high))

            # Run the substrate rails to the vss spines
            for edge in (RING_OUTER_TOP, RING_OUTER_BOTTOM):
                low, high = sorted((y0 + sense * edge, y0 + sense * (edge - RING_WIDTH if edge > 0 else edge + RING_WIDTH)))
                core.box(METAL1, -spine - SPINE_WIDTH / 2, low, spine + SPINE_WIDTH / 2, high)

    # Place the caps first, so that the base and vdd tracks reach their straps
    pitch = BYPASS_UM + 1.6
    first = CENTER_GAP / 2 + 0.6
    bypass_x = {(side, k): side * (first + k * pitch) - (BYPASS_UM if side < 0 else 0)
                for side in (-1, 1) for k in range(len(BYPASS_ORDER))}
    decap_x = {side: side * (first + len(BYPASS_ORDER) * pitch + 1.4) - (DECAP_UM if side < 0 else 0) for side in (-1, 1)}
    for (side, k), x_mim in bypass_x.items():
        note_span(BYPASS_ORDER[k] if side < 0 else HALF_Q[BYPASS_ORDER[k]], x_mim + BYPASS_UM / 2 - 1.0, x_mim + BYPASS_UM / 2 + 1.0)
    for side, x_mim in decap_x.items():
        note_span("vdd", x_mim + DECAP_UM / 2 - 1.0, x_mim + DECAP_UM / 2 + 1.0)

    # Draw and label the channel tracks
    for net, (low, high) in channels.items():
        for side in (-1, 1):
            name = net if side < 0 else HALF_Q.get(net, net)
            if name not in spans:
                continue
            x0, x1 = spans[name]
            if net in ("ip", "in"):
                x0, x1 = (-outer, x1) if side < 0 else (x0, outer)
            if net in ("out_p", "out_n", "vdd"):
                x0, x1 = min(x0, -x1), max(x1, -x0)
            core.box(METAL3, x0, low, x1, high)
            tracks.setdefault(name, []).append((low, high))
            if net in ("ip", "in"):
                core.label(METAL3, name, side * (outer - 0.5), (low + high) / 2)
            elif net in ("out_p", "out_n", "vdd") and side < 0:
                core.label(METAL3, name, 0.0, (low + high) / 2)
            elif net not in ("out_p", "out_n", "vdd"):
                core.label(METAL3, name, (x0 + x1) / 2, (low + high) / 2)

    # Join the X tracks
    def strap(net, x, low, high):
        core.box(METAL4, x - LINK_WIDTH / 2, low, x + LINK_WIDTH / 2, high)
        for bottom, top in tracks[net]:
            for offset in (-0.25, 0.25):
                core.via(VIA3, x + offset, (bottom + top) / 2)

    for side in (-1, 1):
        for net, offsets in (("xi_p", (-12.0, 12.0)), ("xi_n", (-9.0, 9.0))):
            name = net if side < 0 else HALF_Q[net]
            ys = [y for pair in tracks[name] for y in pair]
            for offset in offsets:
                strap(name, side * row_center + offset, min(ys), max(ys))

    # Place the caps and their straps
    bypass = cap_master(BYPASS_UM)
    decap = cap_master(DECAP_UM)
    plate_x0 = -(first + (len(BYPASS_ORDER) - 1) * pitch + BYPASS_UM + 0.6)
    core.box(METAL5, plate_x0, cap_y - 0.6, -plate_x0, cap_y + BYPASS_UM + 0.6)
    for side in (-1, 1):
        for k, net in enumerate(BYPASS_ORDER):
            x_mim = bypass_x[side, k]
            core.place(bypass, x_mim, cap_y)
            name = net if side < 0 else HALF_Q[net]
            tab(core, tracks, name, x_mim + BYPASS_UM / 2, cap_y)
        x_decap = decap_x[side]
        core.place(decap, x_decap, cap_y)
        tab(core, tracks, "vdd", x_decap + DECAP_UM / 2, cap_y)

        # Tie the decoupling cap to the vss spine
        plate_y = cap_y + DECAP_UM / 2
        edge = x_decap if side < 0 else x_decap + DECAP_UM
        core.box(METAL5, edge - side * 0.6, plate_y - 1.5, side * (spine + SPINE_WIDTH / 2), plate_y + 1.5)
        stack(core, side * spine, plate_y)
        core.box(METAL1, side * spine - SPINE_WIDTH / 2, 0.0, side * spine + SPINE_WIDTH / 2, plate_y + 1.5)

    # Label the supplies
    core.label(METAL1, "vss", -spine, 1.0)
    core.label(METAL5, "vbyp", 0.0, cap_y + BYPASS_UM / 2)

    return core


def tab(core, tracks, net, x, cap_y):
    # Reach the top plate through a Metal5 island outside the bottom plate
    island_low, island_high = cap_y - 2.6, cap_y - 1.2
    core.box(TOPMETAL1, x - 1.0, island_low, x + 1.0, cap_y + 1.0)
    core.box(METAL5, x - 0.6, island_low, x + 0.6, island_high)
    core.via(TOPVIA1, x, (island_low + island_high) / 2, TOPVIA_SIZE)
    for offset in (-0.25, 0.25):
        core.via(VIA4, x + offset, (island_low + island_high) / 2)

    # Rise from the net's lowest track
    bottom, top = min(tracks[net], key=lambda pair: pair[0])
    core.box(METAL4, x - LINK_WIDTH / 2, bottom, x + LINK_WIDTH / 2, island_high - 0.1)
    for offset in (-0.25, 0.25):
        core.via(VIA3, x + offset, (bottom + top) / 2)


def stack(core, x, y):
    for layer, via_layer in ((METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
        core.box(layer, x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        for dx in (-0.45, 0.0, 0.45):
            for dy in (-0.45, 0.0, 0.45):
                core.via(via_layer, x + dx, y + dy)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pvs_core.gds")
    build().write(out)


if __name__ == "__main__":
    main()
