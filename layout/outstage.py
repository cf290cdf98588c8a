# BLH output stage layout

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
ROLES = ("output_nmos", "output_pmos")

# FB runs on this metal alone, from the drains to the right edge
FB_METAL = "Metal3"

# Floorplan spacings in um
RING = draw.RING
SIDE = 1.4
CLEAR = 0.8
TRACK = 0.3
PITCH = 0.6
BELOW = 0.4
TRACK_CLEAR = 0.55
WELL_TO_TAP = 0.7
PIN = 1.0
OXIDE = 1.0

LEFT = 0.0
X0 = LEFT + OXIDE + RING + SIDE


def track(cell, y, x1, x2):
    return draw.strap(cell, "Metal2", (x1, y), (x2, y), TRACK)


def load(path):
    """The sizes of the output stage, checked for what this layout can draw."""
    sizes = netlist.load_sizes(path)
    devices = sizes["devices"]
    draw.one_device(path, devices, ROLES)
    return sizes


def fb_via(cell, x, y):
    draw.via_stack(cell, "Metal2", FB_METAL, db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))


def main(output, sizes_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("outstage")
    print(f"outstage: reading {sizes_path}")
    sizes = load(sizes_path)
    devices = sizes["devices"]
    print("outstage: reading the PCells")
    xmo, xmop = (draw.sized_mos(top, devices[role]) for role in ROLES)

    # Place XMO with its gate below and its drains above
    print("outstage: XMO")
    xmo.place(X0, 0.0)
    v_lp_track = xmo.gate("bottom")
    n_drain_track = xmo.activ.top + BELOW
    n_drains = [xmo.stripe_to(stripe, n_drain_track) for stripe in draw.odds(xmo)]

    # Put FB's upright wire one pitch beyond the last drain of either device
    x_fb = max(n_drains[-1], X0 + xmop.x(draw.odds(xmop)[-1]) - xmop.activ.left) + PITCH
    track(top, n_drain_track, n_drains[0], x_fb)
    track(top, v_lp_track, LEFT + TRACK / 2, xmo.fingers[-1].center().x)
    draw.pin(top, "Metal2", db.DBox(LEFT, v_lp_track - TRACK / 2, LEFT + PIN, v_lp_track + TRACK / 2), "V_LP")

    # Surround XMO with the VSS ring and take its sources down to it
    x_end = max(xmo.activ.right, xmop.width + X0, x_fb)
    n_inner = draw.on_grid(db.DBox(X0 - SIDE, v_lp_track - TRACK_CLEAR, x_end + SIDE, n_drain_track + TRACK_CLEAR))
    n_outer = draw.guard_ring(top, n_inner, RING, "ptap")
    for stripe in draw.evens(xmo):
        xmo.stripe_to(stripe, n_inner.bottom, via=False)
    draw.pin(top, "Metal1", db.DBox(n_outer.left + 2.0, n_outer.bottom, n_outer.left + 4.0, n_inner.bottom), "VSS")

    # Place XMOP in its well with its drains below and its gate above
    print("outstage: XMOP")
    p_inner_bottom = n_outer.top + WELL_TO_TAP + draw.NWELL_OVER_NTAP + RING
    p_drain_track = p_inner_bottom + TRACK_CLEAR
    xmop.place(X0, p_drain_track + BELOW)
    pb_track = xmop.gate("top")
    p_drains = [xmop.stripe_to(stripe, p_drain_track) for stripe in draw.odds(xmop)]
    track(top, p_drain_track, p_drains[0], x_fb)
    track(top, pb_track, LEFT + TRACK / 2, xmop.fingers[-1].center().x)
    draw.pin(top, "Metal2", db.DBox(LEFT, pb_track - TRACK / 2, LEFT + PIN, pb_track + TRACK / 2), "PB")

    # Surround XMOP with the VDD ring and take its sources up to it
    p_inner = draw.on_grid(db.DBox(X0 - SIDE, p_inner_bottom, x_end + SIDE, pb_track + TRACK_CLEAR))
    p_outer = draw.guard_ring(top, p_inner, RING, "ntap")
    for stripe in draw.evens(xmop):
        xmop.stripe_to(stripe, p_inner.top, via=False)
    draw.pin(top, "Metal1", db.DBox(p_outer.left + 2.0, p_inner.top, p_outer.left + 4.0, p_outer.top), "VDD")

    # Join the drains on FB's own metal and take it out to the right edge between the rings
    print("outstage: FB")
    fb_via(top, x_fb, n_drain_track)
    fb_via(top, x_fb, p_drain_track)
    draw.strap(top, FB_METAL, (x_fb, n_drain_track), (x_fb, p_drain_track), TRACK)
    cell_right = p_outer.right + OXIDE
    y_fb = (n_outer.top + p_outer.bottom) / 2
    draw.strap(top, FB_METAL, (x_fb, y_fb), (cell_right - TRACK / 2, y_fb), TRACK)
    draw.pin(top, FB_METAL, db.DBox(cell_right - PIN, y_fb - TRACK / 2, cell_right, y_fb + TRACK / 2), "FB")

    # Cover the devices with thick gate oxide
    draw.rect(top, "ThickGateOx", (n_outer + p_outer).enlarged(OXIDE, OXIDE))

    print(f"outstage: writing {output}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


main(output, globals().get("sizes", DEFAULT_SIZES))  # noqa: F821
