# BLH low-pass stage layout

import math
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

# Roles that this layout draws as one device
SINGLE = ("lp_follower", "shift_diode")

# Roles that this layout draws as one stack
ONE_COPY = ("lp_source", "limiter", "limiter_replica")

# Each side of a MIM unit of C2 is at least this long, in um
MIM_LEAST = 5.0

# Floorplan spacings in um
RING = draw.RING
SIDE = 1.4
RISER = 0.75
GAP = 1.5
CLEAR = 0.8
TRACK = 0.3
PITCH = 0.6
BELOW = 0.4
TRACK_CLEAR = 0.55
WELL_TO_TAP = 0.7
MIM_SPACE = 1.2
PLATE_OVER_MIM = 0.6
SHIELD_OVER_PLATE = 1.0
WELL_SPACE = 2.0
HOLE = (3.0, 10.0)
HOLE_PITCH = 15.0

LEFT = 0.0
X0 = 6.0
STRIPE_HALF = draw.Mos.STRIPE_WIDTH / 2


def track(cell, y, x1, x2, name="Metal2"):
    return draw.strap(cell, name, (x1, y), (x2, y), TRACK)


def stack(cell, devices, x, y, lower_stripes, upper_stripes):
    """Place a series stack of rows, bottom first, with a gate bar on top of each.

    Each pair of rows meets on a track above the lower row's gate bar. The
    stripes that lower_stripes gives of the lower row reach it across the
    bar, and those that upper_stripes gives of the upper row reach it from
    below. Returns the heights of the gate tracks, bottom first.
    """
    gates = []
    for mos in devices:
        mos.place(x, y)
        y += mos.height + draw.Mos.GATE + PITCH + BELOW
    for mos in devices:
        gates.append(mos.gate())
    for lower, upper, gate in zip(devices, devices[1:], gates):
        middle = gate + PITCH
        for stripe in lower_stripes(lower):
            lower.stripe_to(stripe, middle)
        for stripe in upper_stripes(upper):
            upper.stripe_to(stripe, middle)
        track(cell, middle, lower.x(0) - STRIPE_HALF, lower.x(-1) + STRIPE_HALF)
    return gates


def load(path):
    """The sizes of the LP stage, checked for what this layout can draw."""
    sizes = netlist.load_sizes(path)
    devices = sizes["devices"]
    draw.one_device(path, devices, SINGLE)
    for role in ONE_COPY:
        if devices[role]["copies"] != 1:
            raise ValueError(f"{path}: the layout draws {role} as one stack, not {devices[role]['copies']} copies")
    if devices["lp_follower"]["ng"] > 2:
        raise ValueError(f"{path}: the layout ties the sources of lp_follower to its well at both ends, so ng is 1 or 2, not {devices['lp_follower']['ng']}")
    c2 = sizes["capacitors"]["c2"]
    if min(float(netlist.grid(c2["w"])), float(netlist.grid(c2["l"]))) < MIM_LEAST:
        raise ValueError(f"{path}: a C2 unit of {c2['w']} by {c2['l']} um is below {MIM_LEAST} um on a side")
    return sizes


def column(top, device, count):
    """count equal kit devices for the rows of one stack."""
    return [draw.sized_mos(top, device) for _ in range(count)]


def pin_on_track(cell, y, net):
    draw.pin(cell, "Metal2", db.DBox(LEFT, y - TRACK / 2, LEFT + 1.0, y + TRACK / 2), net)


def shield_holes(plate):
    """Holes on a grid under the MIM array, so that no 30 um square of the shield is solid."""
    width, height = HOLE
    columns = int((plate.width() - 4.0) // HOLE_PITCH)
    rows = int((plate.height() - 4.0) // HOLE_PITCH)
    x_first = plate.center().x - (columns - 1) * HOLE_PITCH / 2
    y_first = plate.center().y - (rows - 1) * HOLE_PITCH / 2
    holes = []
    for i in range(columns):
        for j in range(rows):
            x, y = x_first + i * HOLE_PITCH, y_first + j * HOLE_PITCH
            holes.append(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    return holes


def main(output, sizes_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lpstage")
    print(f"lpstage: reading {sizes_path}")
    sizes = load(sizes_path)
    devices = sizes["devices"]
    print("lpstage: reading the PCells")
    m0 = column(top, devices["limiter"], devices["limiter"]["stack"])
    mr = column(top, devices["limiter_replica"], devices["limiter_replica"]["stack"])
    m2 = column(top, devices["lp_source"], devices["lp_source"]["stack"])
    copies = [column(top, devices["lp_source_copy"], devices["lp_source_copy"]["stack"]) for _ in range(devices["lp_source_copy"]["copies"])]
    (m1,) = column(top, devices["lp_follower"], 1)
    (ms,) = column(top, devices["shift_diode"], 1)

    # Place M0 and its replica side by side, each from its source up
    print("lpstage: nMOS block")
    x_replica = X0 + m0[0].width + GAP
    m0_gates = stack(top, m0[::-1], X0, 0.0, draw.odds, draw.evens)
    mr_gates = stack(top, mr[::-1], x_replica, 0.0, draw.odds, draw.evens)
    x_nmos_end = x_replica + mr[0].width
    e_track = m0_gates[-1] + PITCH
    upper_track = mr_gates[-1] + PITCH
    v_s_track = -1.0
    x_n_r = x_nmos_end + RISER
    x_gap = X0 + m0[0].width + GAP / 2

    # Join the gates of M0 and its replica to N_R through a riser between them and one beside the replica
    for mos, gate in zip(m0[::-1], m0_gates):
        track(top, gate, mos.fingers[0].center().x, x_gap)
    for gate in mr_gates:
        track(top, gate, x_gap, x_n_r)
    draw.strap(top, "Metal2", (x_gap, min(m0_gates + mr_gates)), (x_gap, max(m0_gates + mr_gates)), TRACK)
    draw.strap(top, "Metal2", (x_n_r, mr_gates[0]), (x_n_r, upper_track), TRACK)
    for stripe in draw.odds(mr[0]):
        mr[0].stripe_to(stripe, upper_track)
    track(top, upper_track, mr[0].x(1), x_n_r)

    # Join the drains of M0 to node E
    drains = [m0[0].stripe_to(stripe, e_track) for stripe in draw.odds(m0[0])]
    track(top, e_track, drains[0], drains[-1])
    x_e = drains[0]

    # Take the lower sources to V_S
    for mos in (m0[-1], mr[-1]):
        for stripe in draw.evens(mos):
            mos.stripe_to(stripe, v_s_track)

    # Place MS beside the replica as a diode, with its gate bar below it on the V_S track
    ms.place(x_nmos_end + GAP, v_s_track + draw.Mos.GATE)
    ms.gate("bottom")
    track(top, v_s_track, LEFT + TRACK / 2, ms.activ.right)
    pin_on_track(top, v_s_track, "V_S")

    # Surround the nMOS block with the VSS ring
    n_top = max(e_track + TRACK_CLEAR, upper_track + TRACK_CLEAR, ms.activ.top + CLEAR)
    n_inner = db.DBox(X0 - SIDE, v_s_track - TRACK_CLEAR, ms.activ.right + CLEAR, n_top)
    n_outer = draw.guard_ring(top, n_inner, RING, "ptap")
    for stripe in range(len(ms.stripes)):
        if stripe % 2:
            ms.stripe_to(stripe, v_s_track)
        else:
            ms.stripe_to(stripe, n_inner.top, via=False)
    draw.pin(top, "Metal1", db.DBox(n_outer.left + 2.0, n_outer.bottom, n_outer.left + 4.0, n_inner.bottom), "VSS")

    # Place M1 in its own well over the drain of M0A
    print("lpstage: M1 well")
    island_well_bottom = n_outer.top + WELL_TO_TAP
    y_m1 = island_well_bottom + draw.NWELL_OVER_NTAP + RING + TRACK_CLEAR + BELOW
    m1.place(x_e - (m1.x(1) - m1.activ.left), y_m1)
    m1_gate = m1.gate()
    m1.stripe_to(1, y_m1 - BELOW)
    m1_inner = db.DBox(m1.activ.left - CLEAR, y_m1 - BELOW - TRACK_CLEAR, m1.activ.right + CLEAR, m1.activ.top + CLEAR)

    # Tie the M1 sources to its well ring
    first, last = m1.stripes[0], m1.stripes[-1]
    draw.rect(top, "Metal1", db.DBox(m1_inner.left, first.bottom, first.right, first.top))
    if len(m1.stripes) > 2:
        draw.rect(top, "Metal1", db.DBox(last.left, last.bottom, m1_inner.right, last.top))
    m1_outer = draw.guard_ring(top, m1_inner, RING, "ntap")
    island_well_top = m1_outer.top + draw.NWELL_OVER_NTAP

    # Keep node E to one short vertical wire
    draw.strap(top, "Metal2", (x_e, e_track), (x_e, y_m1 - BELOW), TRACK)
    draw.pin(top, "Metal2", db.DBox(x_e - TRACK / 2, n_outer.top + 0.2, x_e + TRACK / 2, n_outer.top + 0.8), "E")

    # Bring V_NL out to the left edge
    v_nl_track = island_well_top + 0.5
    x_m1_gate = m1.fingers[0].center().x
    draw.strap(top, "Metal2", (x_m1_gate, m1_gate), (x_m1_gate, v_nl_track), TRACK)
    track(top, v_nl_track, LEFT + TRACK / 2, x_m1_gate)
    pin_on_track(top, v_nl_track, "V_NL")

    # Place M2 and its copies side by side, each from its drain up
    print("lpstage: M2 block")
    p_well_bottom = island_well_top + WELL_SPACE
    y_a = p_well_bottom + draw.NWELL_OVER_NTAP + RING + TRACK_CLEAR + BELOW
    out_track = y_a - BELOW
    x_v_lp_drop = m1_outer.right - RING / 2
    x_v_lp = X0 - 3.5

    # Start the copies clear of the V_LP track, which runs to the M1 well
    v_lp_end = max([x_v_lp_drop] + [X0 + m2[0].x(stripe) - m2[0].activ.left for stripe in draw.odds(m2[0])]) + STRIPE_HALF
    x_copy = X0 + m2[0].width + GAP
    if copies:
        x_copy = max(x_copy, v_lp_end + TRACK_CLEAR + STRIPE_HALF - (copies[0][0].x(1) - copies[0][0].activ.left))
    columns = [(X0, m2)]
    for rows in copies:
        columns.append((x_copy, rows))
        x_copy += rows[0].width + GAP
    gate_sets = [stack(top, rows, x, y_a, draw.evens, draw.odds) for x, rows in columns]
    x_pmos_end = columns[-1][0] + columns[-1][1][0].width
    for x, rows in columns:
        for stripe in draw.odds(rows[0]):
            rows[0].stripe_to(stripe, out_track)
    pb_lp_track = max(gates[-1] for gates in gate_sets) + PITCH
    p_top = max(max(rows[-1].activ.top for _, rows in columns) + CLEAR, pb_lp_track + TRACK_CLEAR)
    p_inner = db.DBox(X0 - SIDE, out_track - TRACK_CLEAR, x_pmos_end + SIDE, p_top)
    for x, rows in columns:
        for stripe in draw.evens(rows[-1]):
            rows[-1].stripe_to(stripe, p_inner.top, via=False)
    p_outer = draw.guard_ring(top, p_inner, RING, "ntap")
    draw.pin(top, "Metal1", db.DBox(p_outer.left + 2.0, p_inner.top, p_outer.left + 4.0, p_outer.top), "VDD")

    # Join the gates of each column to a riser on its right, and the risers to PB_LP above the rows
    for (x, rows), gates in zip(columns, gate_sets):
        x_riser = x + rows[0].width + GAP / 2
        for mos, gate in zip(rows, gates):
            track(top, gate, mos.fingers[0].center().x, x_riser)
        draw.strap(top, "Metal2", (x_riser, gates[0]), (x_riser, pb_lp_track), TRACK)
    track(top, pb_lp_track, LEFT + TRACK / 2, x_pmos_end + GAP / 2)
    pin_on_track(top, pb_lp_track, "PB_LP")

    # Run N_R from the copies down to the replica on Metal3, one pitch aside from the drain vias
    x_n_r_drop = mr[0].x(1) + PITCH
    if x_n_r_drop - STRIPE_HALF < v_lp_end + TRACK_CLEAR:
        raise ValueError(f"the N_R drop at x {x_n_r_drop:.2f} um meets the V_LP track, which ends at {v_lp_end:.2f} um")
    if copies:
        x_copies = sorted([rows[0].x(stripe) for _, rows in columns[1:] for stripe in draw.odds(rows[0])] + [x_n_r_drop])
        track(top, out_track, x_copies[0] - STRIPE_HALF, x_copies[-1] + STRIPE_HALF)
    else:
        track(top, out_track, x_n_r_drop - STRIPE_HALF, x_n_r_drop + STRIPE_HALF)
    draw.strap(top, "Metal3", (x_n_r_drop, out_track), (x_n_r_drop, upper_track), TRACK)
    for y in (out_track, upper_track):
        draw.via_stack(top, "Metal2", "Metal3", db.DBox(x_n_r_drop - TRACK / 2, y - TRACK / 2, x_n_r_drop + TRACK / 2, y + TRACK / 2))
    y_n_r_pin = (out_track + upper_track) / 2
    draw.pin(top, "Metal3", db.DBox(x_n_r_drop - TRACK / 2, y_n_r_pin - 0.3, x_n_r_drop + TRACK / 2, y_n_r_pin + 0.3), "N_R")

    # Tie the M1 well and source to V_LP
    track(top, out_track, x_v_lp, v_lp_end)
    draw.strap(top, "Metal2", (x_v_lp_drop, out_track), (x_v_lp_drop, m1_outer.top - RING / 2), TRACK)
    draw.via_stack(top, "Metal1", "Metal2", db.DBox(x_v_lp_drop - TRACK / 2, m1_inner.top + 0.2, x_v_lp_drop + TRACK / 2, m1_outer.top - 0.2))

    # Cover the devices with thick gate oxide
    devices = n_outer + m1_outer + p_outer
    draw.rect(top, "ThickGateOx", devices.enlarged(1.0, 1.0))

    # Place the C2 array over the shield, as square as the count of units allows
    print("lpstage: C2 array")
    v_lp_pad = db.DBox(x_v_lp - 0.5, p_outer.top - 1.5, x_v_lp + 0.5, p_outer.top - 0.5)
    shield_bottom = v_lp_pad.top + 1.2
    units = sizes["capacitors"]["c2"]["units"]
    cap_columns = math.ceil(math.sqrt(units))
    cap = draw.device(top, "cmim", netlist.capacitor_parameters(sizes["capacitors"]["c2"]))
    unit = draw.boxes(cap, "MIM")[0]
    x_mim = x_v_lp - 1.0 + PLATE_OVER_MIM
    y_mim = shield_bottom + SHIELD_OVER_PLATE + PLATE_OVER_MIM
    mim = db.DBox()
    for index in range(units):
        row, col = divmod(index, cap_columns)
        x = x_mim + col * (unit.width() + MIM_SPACE)
        y = y_mim + row * (unit.height() + MIM_SPACE)
        draw.place(top, cap, x - unit.left, y - unit.bottom)
        mim += db.DBox(x, y, x + unit.width(), y + unit.height())
    plate = draw.rect(top, "Metal5", mim.enlarged(PLATE_OVER_MIM, PLATE_OVER_MIM))

    # Bring the bottom plate down to V_LP
    draw.strap(top, "Metal5", (x_v_lp, v_lp_pad.center().y), (x_v_lp, plate.bottom + 0.5), 1.0)
    draw.via_stack(top, "Metal3", "Metal5", v_lp_pad)
    draw.strap(top, "Metal3", (x_v_lp, out_track), (x_v_lp, v_lp_pad.center().y), 0.6)
    draw.via_stack(top, "Metal2", "Metal3", db.DBox(x_v_lp - 0.3, out_track - TRACK / 2, x_v_lp + 0.3, out_track + TRACK / 2))
    draw.pin(top, "Metal3", v_lp_pad, "V_LP")

    # Join the top plates and take them down to the shield beside the bottom plate
    vss_island = db.DBox(plate.right + 1.0, plate.bottom, plate.right + 4.2, plate.top)
    draw.rect(top, "TopMetal1", db.DBox(mim.left - 1.0, mim.bottom - 1.0, vss_island.right, mim.top + 1.0))
    draw.via_stack(top, "Metal4", "Metal5", db.DBox(vss_island.left, vss_island.bottom, vss_island.left + 1.4, vss_island.top))
    draw.via_stack(top, "Metal5", "TopMetal1", db.DBox(vss_island.right - 1.8, vss_island.bottom, vss_island.right, vss_island.top))

    # Open holes in the shield under the MIMs, since Metal4 wider than 30 um needs slits and no slit may lie under a MIM
    shield = db.DBox(plate.left - SHIELD_OVER_PLATE, shield_bottom, vss_island.right + SHIELD_OVER_PLATE, plate.top + SHIELD_OVER_PLATE)
    top.shapes(draw.layer(top, "Metal4")).insert(draw.region(top, shield) - draw.region(top, *shield_holes(plate)))

    # Tie the shield to the VSS ring, turning along the shield's foot when the array ends short of the ring's side
    x_vss = n_outer.right - RING / 2
    x_foot = min(x_vss, shield.right - 1.0)
    draw.strap(top, "Metal4", (x_foot, shield.bottom + 1.0), (x_vss, n_outer.top - 3.0), 2.0)
    draw.via_stack(top, "Metal1", "Metal4", db.DBox(n_outer.right - RING, n_outer.top - 3.0, n_outer.right, n_outer.top))

    print(f"lpstage: writing {output}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


main(output, globals().get("sizes", DEFAULT_SIZES))  # noqa: F821
