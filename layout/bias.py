# BLH bias layout

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import draw  # noqa: E402
from kaolin import netlist  # noqa: E402

DEFAULT_SIZES = os.path.join(ROOT, "cells", "blh.sizes.json")

# Roles of the mirror pair, diode first, and of the other devices
MIRROR = ("bias_diode", "bias_master_n")
NMOS = ("lp_bias_n", "shift_feed_n")
PMOS = ("bias_master_p", "lp_bias_p", "shift_feed_p", "shift_source")

# Floorplan spacings in um
RING = draw.RING
SIDE = 1.4
GAP = 1.5
UNIT_GAP = 0.6
CLEAR = 0.8
TRACK = 0.3
PITCH = 0.6
TRACK_CLEAR = 0.55
WELL_TO_TAP = 0.7
PIN = 1.0
OXIDE = 1.0

LEFT = 0.0
X0 = LEFT + OXIDE + RING + SIDE


def track(cell, y, x1, x2):
    return draw.strap(cell, "Metal2", (x1, y), (x2, y), TRACK)


def lane(cell, x, y1, y2):
    return draw.strap(cell, "Metal2", (x, y1), (x, y2), TRACK)


def load(path):
    """The sizes of the bias, checked for what this layout can draw."""
    sizes = netlist.load_sizes(path)
    devices = sizes["devices"]
    draw.one_device(path, devices, MIRROR + NMOS + PMOS)
    diode, master = (draw.finger_parameters(devices[role]) for role in MIRROR)
    if diode != master:
        raise ValueError(f"{path}: the layout interleaves equal fingers of {' and '.join(MIRROR)}, not w {diode['w']} l {diode['l']} and w {master['w']} l {master['l']}")
    return sizes


def centroid(first, second):
    """An order of first + second units, 0 for the first device and 1 for the second, symmetric about its centre.

    Mirror pairs of places are dealt from the ends inwards to the device with
    the larger share left, so that the two devices interleave. When both
    counts are odd, the innermost pair of places holds one unit of each.
    """
    count = first + second
    order = [None] * count
    left = [first, second]
    last = 1
    for place in range(count // 2):
        mirror = count - 1 - place
        whole = [side for side in (0, 1) if left[side] >= 2]
        if whole:
            shares = [left[side] / (first, second)[side] for side in whole]
            best = max(shares)
            chosen = [side for side, share in zip(whole, shares) if share == best]
            side = chosen[0] if len(chosen) == 1 else 1 - last
            order[place] = order[mirror] = side
            left[side] -= 2
            last = side
        else:
            order[place], order[mirror] = 0, 1
            left = [left[0] - 1, left[1] - 1]
    if count % 2:
        order[count // 2] = 0 if left[0] else 1
    return order


def main(output, sizes_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    print(f"bias: reading {sizes_path}")
    sizes = load(sizes_path)
    devices = sizes["devices"]
    print("bias: reading the PCells")
    diode, master = (devices[role] for role in MIRROR)
    order = centroid(diode["ng"], master["ng"])
    units = [draw.sized_mos(top, diode, single=True) for _ in order]
    lp_bias_n, shift_feed_n = (draw.sized_mos(top, devices[role]) for role in NMOS)
    master_p, lp_bias_p, shift_feed_p, shift_source = (draw.sized_mos(top, devices[role]) for role in PMOS)

    # Stand each pMOS diode over the nMOS that feeds it
    columns = [(units, [master_p]), ([lp_bias_n], [lp_bias_p]), ([shift_feed_n], [shift_feed_p, shift_source])]
    spans = []
    x = X0
    for lower, upper in columns:
        lower_width = sum(device.width for device in lower) + UNIT_GAP * (len(lower) - 1)
        upper_width = sum(device.width for device in upper) + GAP * (len(upper) - 1)
        spans.append(x)
        x += max(lower_width, upper_width) + GAP
    x_end = x - GAP

    # Place the nMOS row with its Activ tops level, so that one gate track serves it
    print("bias: nMOS row")
    for (lower, _), x in zip(columns, spans):
        for device in lower:
            device.place(x, -device.height)
            x += device.width + (UNIT_GAP if lower is units else GAP)
    nmos = [device for lower, _ in columns for device in lower]
    gate = max(device.gate() for device in nmos)
    drain_track = gate + PITCH
    bottom = min(device.activ.bottom for device in nmos)

    # Tie the gates to IBIAS and the diode's drains to the gate track
    track(top, gate, LEFT + TRACK / 2, nmos[-1].fingers[-1].center().x)
    draw.pin(top, "Metal2", db.DBox(LEFT, gate - TRACK / 2, LEFT + PIN, gate + TRACK / 2), "IBIAS")
    for device, side in zip(units, order):
        if side == 0:
            device.stripe_to(1, gate)

    # Surround the nMOS row with the VSS ring and take the sources down to it
    n_inner = draw.on_grid(db.DBox(X0 - SIDE, bottom - CLEAR, x_end + SIDE, drain_track + TRACK_CLEAR))
    n_outer = draw.guard_ring(top, n_inner, RING, "ptap")
    for device in nmos:
        for stripe in draw.evens(device):
            device.stripe_to(stripe, n_inner.bottom, via=False)
    draw.pin(top, "Metal1", db.DBox(n_outer.left + 2.0, n_outer.bottom, n_outer.left + 4.0, n_inner.bottom), "VSS")

    # Place the pMOS row from its gate track up, over the V_S track
    print("bias: pMOS row")
    p_inner_bottom = n_outer.top + WELL_TO_TAP + draw.NWELL_OVER_NTAP + RING
    v_s_track = p_inner_bottom + TRACK_CLEAR
    p_gate = v_s_track + PITCH
    for (_, upper), x in zip(columns, spans):
        for device in upper:
            device.place(x, p_gate + draw.Mos.GATE)
            device.gate("bottom")
            x += device.width + GAP
    pmos = [device for _, upper in columns for device in upper]
    p_inner = draw.on_grid(db.DBox(X0 - SIDE, p_inner_bottom, x_end + SIDE, max(device.activ.top for device in pmos) + CLEAR))
    p_outer = draw.guard_ring(top, p_inner, RING, "ntap")
    for device in pmos:
        for stripe in draw.evens(device):
            device.stripe_to(stripe, p_inner.top, via=False)
    draw.pin(top, "Metal1", db.DBox(p_outer.left + 2.0, p_inner.top, p_outer.left + 4.0, p_outer.top), "VDD")
    cell_top = p_outer.top + OXIDE
    cell_right = p_outer.right + OXIDE

    # Tie each diode's drains to its gate track, which XMPS2 shares with XMPS
    for group, diode_p in ((master_p,), master_p), ((lp_bias_p,), lp_bias_p), ((shift_feed_p, shift_source), shift_feed_p):
        drains = [diode_p.stripe_to(stripe, p_gate) for stripe in draw.odds(diode_p)]
        ends = drains + [device.fingers[index].center().x for device in group for index in (0, -1)]
        track(top, p_gate, min(ends), max(ends))

    # Take V_S from the drains of XMPS2 to the right edge
    drains = [shift_source.stripe_to(stripe, v_s_track) for stripe in draw.odds(shift_source)]
    track(top, v_s_track, drains[0], cell_right - TRACK / 2)
    draw.pin(top, "Metal2", db.DBox(cell_right - PIN, v_s_track - TRACK / 2, cell_right, v_s_track + TRACK / 2), "V_S")

    # Join each nMOS drain to its pMOS diode on a lane at the diode's first drain
    print("bias: lanes")
    feeds = ([device for device, side in zip(units, order) if side == 1], [lp_bias_n], [shift_feed_n])
    diodes = (master_p, lp_bias_p, shift_feed_p)
    for feed, diode_p, net in zip(feeds, diodes, ("PB", "PB_LP", None)):
        x_lane = diode_p.x(1)
        drains = [x_lane] + [device.stripe_to(stripe, drain_track) for device in feed for stripe in draw.odds(device)]
        track(top, drain_track, min(drains), max(drains))
        if net is None:
            lane(top, x_lane, drain_track, p_gate)
            continue

        # Run PB and PB_LP on over their diodes to the top edge
        lane(top, x_lane, drain_track, cell_top - TRACK / 2)
        draw.pin(top, "Metal2", db.DBox(x_lane - TRACK / 2, cell_top - PIN, x_lane + TRACK / 2, cell_top), net)

    # Cover the devices with thick gate oxide
    draw.rect(top, "ThickGateOx", (n_outer + p_outer).enlarged(OXIDE, OXIDE))

    print(f"bias: writing {output}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


main(output, globals().get("sizes", DEFAULT_SIZES))  # noqa: F821
