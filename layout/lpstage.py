# BLH low-pass stage layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Device sizes as in subcircuit lpstage of cells/blh.spice, each as (PCell, w, l, ng), and one MIM unit of C2 as (PCell, w, l)
SIZES = {
    "M1": ("pmosHV", "0.3u", "0.4u", "1"),
    "M2A": ("pmosHV", "0.6u", "10u", "2"),
    "M2B": ("pmosHV", "0.6u", "10u", "2"),
    "M2CA": ("pmosHV", "0.6u", "10u", "2"),
    "M2CB": ("pmosHV", "0.6u", "10u", "2"),
    "M2DA": ("pmosHV", "0.6u", "10u", "2"),
    "M2DB": ("pmosHV", "0.6u", "10u", "2"),
    "M0A": ("nmosHV", "0.6u", "10u", "2"),
    "M0B": ("nmosHV", "0.6u", "10u", "2"),
    "M0C": ("nmosHV", "0.6u", "10u", "2"),
    "MRA": ("nmosHV", "0.6u", "10u", "2"),
    "MRB": ("nmosHV", "0.6u", "10u", "2"),
    "MRC": ("nmosHV", "0.6u", "10u", "2"),
    "MS": ("nmosHV", "24u", "1u", "8"),
    "C2": ("cmim", "35.5u", "35.5u"),
}
CAP_ROWS = 2
CAP_COLUMNS = 2

# Floorplan spacings in um
RING = 1.0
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


def stack(cell, devices, x, y, lower_stripes=(1,), upper_stripes=(0, 2)):
    """Place a series stack of rows, bottom first, with a gate bar on top of each.

    Each pair of rows meets on a track above the lower row's gate bar. The
    given stripes of the lower row reach it across the bar, and those of the
    upper row reach it from below. Returns the heights of the gate tracks,
    bottom first.
    """
    gates = []
    for mos in devices:
        mos.place(x, y)
        y += mos.height + draw.Mos.GATE + PITCH + BELOW
    for mos in devices:
        gates.append(mos.gate())
    for lower, upper, gate in zip(devices, devices[1:], gates):
        middle = gate + PITCH
        for stripe in lower_stripes:
            lower.stripe_to(stripe, middle)
        for stripe in upper_stripes:
            upper.stripe_to(stripe, middle)
        track(cell, middle, lower.x(0) - STRIPE_HALF, lower.x(-1) + STRIPE_HALF)
    return gates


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


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lpstage")
    print("lpstage: reading the PCells")
    mos = {name: draw.Mos(top, *size) for name, size in SIZES.items() if name != "C2"}
    n_pitch = mos["M0A"].width + GAP
    p_pitch = mos["M2A"].width + GAP

    # Place M0 and its replica side by side
    print("lpstage: nMOS block")
    x_nmos_end = X0 + n_pitch + mos["MRA"].width
    gates = stack(top, [mos["M0C"], mos["M0B"], mos["M0A"]], X0, 0.0)
    stack(top, [mos["MRC"], mos["MRB"], mos["MRA"]], X0 + n_pitch, 0.0)
    upper_track = gates[-1] + PITCH
    v_s_track = -1.0
    x_n_r = x_nmos_end + RISER

    # Join the gates of M0 and its replica to N_R
    for name, gate in zip(("M0C", "M0B", "M0A"), gates):
        track(top, gate, mos[name].fingers[0].center().x, x_n_r)
    draw.strap(top, "Metal2", (x_n_r, gates[0]), (x_n_r, upper_track), TRACK)
    mos["MRA"].stripe_to(1, upper_track)
    track(top, upper_track, mos["MRA"].x(1), x_n_r)
    x_e = mos["M0A"].stripe_to(1, upper_track)

    # Take the lower sources to V_S
    for name in ("M0C", "MRC"):
        for stripe in (0, 2):
            mos[name].stripe_to(stripe, v_s_track)

    # Place MS beside the replica as a diode, with its gate bar below it on the V_S track
    ms = mos["MS"]
    ms.place(x_nmos_end + GAP, v_s_track + draw.Mos.GATE)
    ms.gate("bottom")
    track(top, v_s_track, LEFT + TRACK / 2, ms.activ.right)
    pin_on_track(top, v_s_track, "V_S")

    # Surround the nMOS block with the VSS ring
    n_inner = db.DBox(X0 - SIDE, v_s_track - TRACK_CLEAR, ms.activ.right + CLEAR, max(upper_track + TRACK_CLEAR, ms.activ.top + CLEAR))
    n_outer = draw.guard_ring(top, n_inner, RING, "ptap")
    for stripe in range(len(ms.stripes)):
        if stripe % 2:
            ms.stripe_to(stripe, v_s_track)
        else:
            ms.stripe_to(stripe, n_inner.top, via=False)
    draw.pin(top, "Metal1", db.DBox(n_outer.left + 2.0, n_outer.bottom, n_outer.left + 4.0, n_inner.bottom), "VSS")

    # Place M1 in its own well over the drain of M0A
    print("lpstage: M1 well")
    m1 = mos["M1"]
    island_well_bottom = n_outer.top + WELL_TO_TAP
    y_m1 = island_well_bottom + draw.NWELL_OVER_NTAP + RING + TRACK_CLEAR + BELOW
    m1.place(x_e - (m1.x(1) - m1.activ.left), y_m1)
    m1_gate = m1.gate()
    m1.stripe_to(1, y_m1 - BELOW)
    m1_inner = db.DBox(m1.activ.left - CLEAR, y_m1 - BELOW - TRACK_CLEAR, m1.activ.right + CLEAR, m1.activ.top + CLEAR)

    # Tie the M1 source to its well ring
    source = m1.stripes[0]
    draw.rect(top, "Metal1", db.DBox(m1_inner.left, source.bottom, source.right, source.top))
    m1_outer = draw.guard_ring(top, m1_inner, RING, "ntap")
    island_well_top = m1_outer.top + draw.NWELL_OVER_NTAP

    # Keep node E to one short vertical wire
    draw.strap(top, "Metal2", (x_e, upper_track), (x_e, y_m1 - BELOW), TRACK)
    draw.pin(top, "Metal2", db.DBox(x_e - TRACK / 2, n_outer.top + 0.2, x_e + TRACK / 2, n_outer.top + 0.8), "E")

    # Bring V_NL out to the left edge
    v_nl_track = island_well_top + 0.5
    x_m1_gate = m1.fingers[0].center().x
    draw.strap(top, "Metal2", (x_m1_gate, m1_gate), (x_m1_gate, v_nl_track), TRACK)
    track(top, v_nl_track, LEFT + TRACK / 2, x_m1_gate)
    pin_on_track(top, v_nl_track, "V_NL")

    # Place M2 beside its double copy
    print("lpstage: M2 block")
    p_well_bottom = island_well_top + WELL_SPACE
    y_a = p_well_bottom + draw.NWELL_OVER_NTAP + RING + TRACK_CLEAR + BELOW
    columns = [("M2A", "M2B"), ("M2CA", "M2CB"), ("M2DA", "M2DB")]
    for k, (lower, upper) in enumerate(columns):
        p_lower_gate, p_upper_gate = stack(top, [mos[lower], mos[upper]], X0 + k * p_pitch, y_a, (0, 2), (1,))
    x_pmos_end = X0 + 2 * p_pitch + mos["M2DA"].width
    out_track = y_a - BELOW
    for lower, upper in columns:
        mos[lower].stripe_to(1, out_track)
    p_inner = db.DBox(X0 - SIDE, out_track - TRACK_CLEAR, x_pmos_end + SIDE, mos["M2B"].activ.top + CLEAR)
    for lower, upper in columns:
        for stripe in (0, 2):
            mos[upper].stripe_to(stripe, p_inner.top, via=False)
    p_outer = draw.guard_ring(top, p_inner, RING, "ntap")
    draw.pin(top, "Metal1", db.DBox(p_outer.left + 2.0, p_inner.top, p_outer.left + 4.0, p_outer.top), "VDD")

    # Join the gates of the M2 group to PB_LP
    for x in (X0 - RISER, x_pmos_end + RISER):
        draw.strap(top, "Metal2", (x, p_lower_gate), (x, p_upper_gate), TRACK)
    track(top, p_lower_gate, X0 - RISER, x_pmos_end + RISER)
    track(top, p_upper_gate, LEFT + TRACK / 2, x_pmos_end + RISER)
    pin_on_track(top, p_upper_gate, "PB_LP")

    # Run N_R from the copies down to the replica on Metal3, one pitch aside from the drain vias
    x_n_r_drop = mos["MRA"].x(1) + PITCH
    x_copies = sorted([mos["M2CA"].x(1), mos["M2DA"].x(1), x_n_r_drop])
    track(top, out_track, x_copies[0] - STRIPE_HALF, x_copies[-1] + STRIPE_HALF)
    draw.strap(top, "Metal3", (x_n_r_drop, out_track), (x_n_r_drop, upper_track), TRACK)
    for y in (out_track, upper_track):
        draw.via_stack(top, "Metal2", "Metal3", db.DBox(x_n_r_drop - TRACK / 2, y - TRACK / 2, x_n_r_drop + TRACK / 2, y + TRACK / 2))
    y_n_r_pin = (out_track + upper_track) / 2
    draw.pin(top, "Metal3", db.DBox(x_n_r_drop - TRACK / 2, y_n_r_pin - 0.3, x_n_r_drop + TRACK / 2, y_n_r_pin + 0.3), "N_R")

    # Tie the M1 well and source to V_LP
    x_v_lp_drop = m1_outer.right - RING / 2
    x_v_lp = X0 - 3.5
    track(top, out_track, x_v_lp, max(x_v_lp_drop, mos["M2A"].x(1) + STRIPE_HALF))
    draw.strap(top, "Metal2", (x_v_lp_drop, out_track), (x_v_lp_drop, m1_outer.top - RING / 2), TRACK)
    draw.via_stack(top, "Metal1", "Metal2", db.DBox(x_v_lp_drop - TRACK / 2, m1_inner.top + 0.2, x_v_lp_drop + TRACK / 2, m1_outer.top - 0.2))

    # Cover the devices with thick gate oxide
    devices = n_outer + m1_outer + p_outer
    draw.rect(top, "ThickGateOx", devices.enlarged(1.0, 1.0))

    # Place the C2 array over the shield
    print("lpstage: C2 array")
    v_lp_pad = db.DBox(x_v_lp - 0.5, p_outer.top - 1.5, x_v_lp + 0.5, p_outer.top - 0.5)
    shield_bottom = v_lp_pad.top + 1.2
    name, w, l = SIZES["C2"]
    cap = draw.device(top, name, {"w": w, "l": l})
    unit = draw.boxes(cap, "MIM")[0]
    x_mim = x_v_lp - 1.0 + PLATE_OVER_MIM
    y_mim = shield_bottom + SHIELD_OVER_PLATE + PLATE_OVER_MIM
    mim = db.DBox()
    for row in range(CAP_ROWS):
        for col in range(CAP_COLUMNS):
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

    # Tie the shield to the VSS ring
    x_vss = n_outer.right - RING / 2
    draw.strap(top, "Metal4", (x_vss, n_outer.top - 3.0), (x_vss, shield.bottom + 1.0), 2.0)
    draw.via_stack(top, "Metal1", "Metal4", db.DBox(n_outer.right - RING, n_outer.top - 3.0, n_outer.right, n_outer.top))

    print(f"lpstage: writing {output}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


main(output)  # noqa: F821
