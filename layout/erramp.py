# BLH error amplifier layout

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

# Roles that this layout draws, each as single fingers
ROLES = ("tail", "input_pair", "mirror_load", "load_diode")

# Floorplan spacings in um
RING = draw.RING
UNIT_GAP = 0.8
SIDE = 2.2
RISER_INSET = 0.8
TRACK = 0.3
PITCH = 0.6
FIRST_TRACK = 1.0
CLEAR = 0.8
WELL_TO_TAP = 0.7
EDGE = 1.5
STRIPE_HALF = draw.Mos.STRIPE_WIDTH / 2


def load(path):
    """The sizes of the error amplifier, checked for what this layout can draw."""
    sizes = netlist.load_sizes(path)
    devices = sizes["devices"]
    draw.one_device(path, devices, ROLES)
    for role in ("input_pair", "mirror_load"):
        if devices[role]["ng"] % 2:
            raise ValueError(f"{path}: the layout draws {role} in a common-centroid row, which needs an even finger count, not {devices[role]['ng']}")
    if devices["tail"]["ng"] != 1:
        raise ValueError(f"{path}: the layout draws the tail as one finger, not {devices['tail']['ng']}")
    return sizes


def centroid(fingers, rows=1):
    """The order of the fingers of two matched devices A and B, ABBA repeated, in one or more rows.

    Each row holds an equal share of the fingers, and every second row swaps
    A and B, so that the array is cross-coupled. An even finger count in one
    row, or an even count of rows, gives both devices one centroid.
    """
    length = 2 * fingers // rows
    first = ["ABBA"[index % 4] for index in range(length)]
    swapped = ["B" if label == "A" else "A" for label in first]
    return [first if row % 2 == 0 else swapped for row in range(rows)]


def row_count(fingers, unit_pitch, widest):
    """The fewest rows for the fingers of two matched devices whose row, dummies included, is no wider than widest.

    A row count is allowed where the rows share the fingers evenly, each row's
    count is even, and either the count of rows is even or each row's length is
    a multiple of four.
    """
    total = 2 * fingers
    allowed = [rows for rows in range(1, total + 1) if total % rows == 0 and (total // rows) % 2 == 0 and (rows % 2 == 0 or (total // rows) % 4 == 0)]
    if not allowed:
        raise ValueError(f"{fingers} fingers of each device fill no row with one centroid")
    for rows in allowed:
        if (total // rows + 2) * unit_pitch - UNIT_GAP <= widest:
            return rows
    return allowed[-1]


class Row:
    """Single-finger devices side by side at one pitch, with a dummy finger at each end."""

    def __init__(self, top, device, labels):
        self.top = top
        self.labels = ["D"] + labels + ["D"]
        self.units = [draw.sized_mos(top, device, single=True) for _ in self.labels]
        self.pitch = self.units[0].width + UNIT_GAP
        self.width = len(self.units) * self.pitch - UNIT_GAP
        self.height = self.units[0].height

    def place(self, centre, y):
        x = centre - self.width / 2
        for unit in self.units:
            unit.place(x, y)
            x += self.pitch
        self.bottom, self.top_edge = y, y + self.height
        self.left, self.right = self.units[0].activ.left, self.units[-1].activ.right
        return self

    def active(self, label=None):
        return [unit for unit, name in zip(self.units, self.labels) if name != "D" and (label is None or name == label)]

    def dummies(self):
        return [self.units[0], self.units[-1]]

    def gates(self):
        """Contact the gates on top, the dummies' on Metal1 only, and return the height of the pads."""
        for unit in self.dummies():
            dummy_gate(self.top, unit)
        heights = [unit.gate() for unit in self.active()]
        return heights[0]


def dummy_gate(cell, unit):
    """Join a dummy's finger to a pad on Metal1 above its Activ, as Mos.gate does up to Metal2.

    A dummy's pad stops at Metal1, since alone on Metal2 it would be under the
    least Metal2 area.
    """
    edge = unit.activ.top
    finger = unit.fingers[0]
    draw.rect(cell, "GatPoly", db.DBox(finger.left, edge + draw.Mos.BAR[0], finger.right, edge + draw.Mos.BAR[1]))
    cx = finger.center().x
    half = draw.Mos.PAD_WIDTH / 2
    draw.via_stack(cell, "GatPoly", "Metal1", db.DBox(cx - half, edge + draw.Mos.PAD[0], cx + half, edge + draw.Mos.PAD[1]))


def land(cell, x, y, upward):
    """A stripe's landing from Metal1 up to a Metal3 track.

    The Metal2 between the cuts runs on along the stripe to twice the
    track's width, since a pad of the track's size is under the least Metal2
    area (M2.d), and running it along the stripe keeps it off the landings of
    the next track.
    """
    draw.via_stack(cell, "Metal1", "Metal3", db.DBox(x - STRIPE_HALF, y - TRACK / 2, x + STRIPE_HALF, y + TRACK / 2))
    reach = 1.5 * TRACK if upward else -1.5 * TRACK
    draw.rect(cell, "Metal2", db.DBox(x - STRIPE_HALF, min(y - TRACK / 2, y + reach), x + STRIPE_HALF, max(y + TRACK / 2, y + reach)))


def drop(cell, x, y):
    """A Metal2 stub's landing on a Metal3 track."""
    draw.via_stack(cell, "Metal2", "Metal3", db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))


def track(cell, y, x1, x2):
    return draw.strap(cell, "Metal3", (x1, y), (x2, y), TRACK)


def gate_stub(cell, unit, pad, y):
    """Run a finger's gate contact on Metal2 to the track at height y."""
    x = unit.fingers[0].center().x
    draw.strap(cell, "Metal2", (x, pad), (x, y), TRACK)
    drop(cell, x, y)
    return x


def stripe_to_track(cell, unit, stripe, y):
    """Run a source or drain stripe on Metal1 to the track at height y."""
    x = unit.x(stripe)
    unit.stripe_to(stripe, y, via=False)
    land(cell, x, y, unit.activ.center().y > y)
    return x


def tie_dummy(cell, unit, pad, side, ring_edge):
    """Tie a dummy's gate, source and drain to the ring beside it on Metal1, so that lvs drops it as shorted."""
    outer, inner = (0, 1) if side == "left" else (1, 0)
    below = unit.activ.bottom - 0.3
    for stripe in (outer, inner):
        unit.stripe_to(stripe, below, via=False)
    draw.rect(cell, "Metal1", db.DBox(unit.x(0) - STRIPE_HALF, below - STRIPE_HALF, unit.x(1) + STRIPE_HALF, below + STRIPE_HALF))
    unit.stripe_to(outer, pad, via=False)
    gate = unit.fingers[0].center().x
    x_outer = unit.x(outer)
    draw.rect(cell, "Metal1", db.DBox(min(gate, x_outer) - STRIPE_HALF, pad - STRIPE_HALF, max(gate, x_outer) + STRIPE_HALF, pad + STRIPE_HALF))
    middle = unit.activ.center().y
    draw.strap(cell, "Metal1", (x_outer, middle), (ring_edge, middle), draw.Mos.STRIPE_WIDTH)


def main(output, sizes_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("erramp")
    print(f"erramp: reading {sizes_path}")
    sizes = load(sizes_path)
    devices = sizes["devices"]

    print("erramp: reading the PCells")
    (pair,) = [Row(top, devices["input_pair"], labels) for labels in centroid(devices["input_pair"]["ng"])]
    load_pitch = Row(top, devices["mirror_load"], []).pitch
    load_rows = row_count(devices["mirror_load"]["ng"], load_pitch, pair.width)
    loads = [Row(top, devices["mirror_load"], labels) for labels in centroid(devices["mirror_load"]["ng"], load_rows)]
    diode = Row(top, devices["load_diode"], ["X"] * devices["load_diode"]["ng"])
    for name, row in [("pair", pair)] + [(f"loads {index + 1}", row) for index, row in enumerate(loads)] + [("load diode", diode)]:
        print(f"erramp: {name}: {' '.join(row.labels)}")
    tail = draw.sized_mos(top, devices["tail"])
    widest = max([pair.width, diode.width, 2 * tail.width + UNIT_GAP] + [row.width for row in loads])
    centre = widest / 2 + SIDE
    inner_left, inner_right = 0.0, widest + 2 * SIDE
    x_amp_riser = inner_left + RISER_INSET
    x_x_riser = x_amp_riser + PITCH
    x_diode_riser = inner_right - RISER_INSET

    # Place the load diode row, from its sources at the VSS ring up
    print(f"erramp: nMOS rows, the loads in {load_rows}")
    n_bottom = 0.0
    diode.place(centre, n_bottom + CLEAR)
    diode_pad = diode.gates()
    y_x = diode.top_edge + FIRST_TRACK
    diode_x = []
    for unit in diode.active():
        unit.stripe_to(0, n_bottom, via=False)
        diode_x.append(stripe_to_track(top, unit, 1, y_x))
        diode_x.append(gate_stub(top, unit, diode_pad, y_x))
    track(top, y_x, x_x_riser, max(diode_x) + STRIPE_HALF)

    # Place each row of mirror loads over its V_X and drain tracks, with its gate track above
    y_row_x = y_x
    x_tracks, diode_tracks, amp_tracks = [y_x], [], []
    pads = [(diode, diode_pad)]
    for index, row in enumerate(loads):
        if index:
            y_row_x += PITCH
            x_tracks.append(y_row_x)
        y_load_diode = y_row_x + PITCH
        y_load_amp = y_load_diode + PITCH
        row.place(centre, y_load_amp + FIRST_TRACK)
        load_pad = row.gates()
        y_load_gate = row.top_edge + FIRST_TRACK
        drains = {"A": y_load_diode, "B": y_load_amp}
        sources = []
        for unit, label in zip(row.units[1:-1], row.labels[1:-1]):
            sources.append(stripe_to_track(top, unit, 0, y_row_x))
            stripe_to_track(top, unit, 1, drains[label])
            gate_stub(top, unit, load_pad, y_load_gate)
        track(top, y_row_x, x_x_riser, max(sources) + STRIPE_HALF)
        track(top, y_load_diode, row.active("A")[0].x(1), x_diode_riser)
        track(top, y_load_amp, x_amp_riser, row.active("B")[-1].x(1))
        track(top, y_load_gate, row.active()[0].fingers[0].center().x, x_diode_riser)
        diode_tracks += [y_load_diode, y_load_gate]
        amp_tracks.append(y_load_amp)
        pads.append((row, load_pad))
        y_row_x = y_load_gate

    # Join the V_X tracks on a riser at the left
    draw.strap(top, "Metal2", (x_x_riser, min(x_tracks)), (x_x_riser, max(x_tracks)), TRACK)
    for y in x_tracks:
        drop(top, x_x_riser, y)

    # Surround the nMOS rows with the VSS ring
    n_inner = db.DBox(inner_left, n_bottom, inner_right, y_load_gate + CLEAR)
    n_outer = draw.guard_ring(top, n_inner, RING, "ptap")
    for row, pad in pads:
        tie_dummy(top, row.units[0], pad, "left", n_inner.left)
        tie_dummy(top, row.units[-1], pad, "right", n_inner.right)
    draw.pin(top, "Metal1", db.DBox(n_outer.left + 2.0, n_outer.bottom, n_outer.left + 4.0, n_inner.bottom), "VSS")

    # Place the tail source under the pair, its drain on the centre line
    print("erramp: pMOS rows")
    p_bottom = n_outer.top + WELL_TO_TAP + draw.NWELL_OVER_NTAP + RING
    y_pb = p_bottom + CLEAR
    tail.place(centre - (tail.x(1) - tail.activ.left), y_pb + FIRST_TRACK)
    tail_pad = tail.gate("bottom")
    tail.stripe_to(0, p_bottom, via=False)
    x_tail = tail.fingers[0].center().x
    draw.strap(top, "Metal2", (x_tail, tail_pad), (x_tail, y_pb), TRACK)
    drop(top, x_tail, y_pb)
    edge = n_outer.left - EDGE
    track(top, y_pb, edge, x_tail)
    draw.pin(top, "Metal3", db.DBox(edge, y_pb - TRACK / 2, edge + 1.0, y_pb + TRACK / 2), "PB")

    # Place the pair over its drain and tail tracks
    y_pair_diode = tail.activ.top + FIRST_TRACK
    y_pair_amp = y_pair_diode + PITCH
    y_tail = y_pair_amp + PITCH
    stripe_to_track(top, tail, 1, y_tail)
    pair.place(centre, y_tail + FIRST_TRACK)
    pair_pad = pair.gates()
    y_ref = pair.top_edge + FIRST_TRACK
    y_sense = y_ref + PITCH
    drains = {"A": y_pair_amp, "B": y_pair_diode}
    gates = {"A": y_sense, "B": y_ref}
    tails = [x_tail]
    for unit, label in zip(pair.units[1:-1], pair.labels[1:-1]):
        tails.append(stripe_to_track(top, unit, 0, y_tail))
        stripe_to_track(top, unit, 1, drains[label])
        gate_stub(top, unit, pair_pad, gates[label])
    track(top, y_tail, min(tails) - STRIPE_HALF, max(tails) + STRIPE_HALF)
    track(top, y_pair_amp, x_amp_riser, pair.active("A")[-1].x(1))
    track(top, y_pair_diode, pair.active("B")[0].x(1), x_diode_riser)

    # Give SENSE and REF equal tracks from the left edge to the last gate of either
    x_last = pair.active()[-1].fingers[0].center().x
    for y, net in ((y_sense, "SENSE"), (y_ref, "REF")):
        track(top, y, edge, x_last)
        draw.pin(top, "Metal3", db.DBox(edge, y - TRACK / 2, edge + 1.0, y + TRACK / 2), net)

    # Surround the pMOS rows with the VDD ring
    p_inner = db.DBox(inner_left, p_bottom, inner_right, y_sense + CLEAR)
    p_outer = draw.guard_ring(top, p_inner, RING, "ntap")
    tie_dummy(top, pair.units[0], pair_pad, "left", p_inner.left)
    tie_dummy(top, pair.units[-1], pair_pad, "right", p_inner.right)
    draw.pin(top, "Metal1", db.DBox(p_outer.left + 2.0, p_inner.top, p_outer.left + 4.0, p_outer.top), "VDD")

    # Join the drains of each side on a riser, V_AMP at the left and V_DIODE at the right
    draw.strap(top, "Metal2", (x_amp_riser, min(amp_tracks)), (x_amp_riser, y_pair_amp), TRACK)
    for y in amp_tracks + [y_pair_amp]:
        drop(top, x_amp_riser, y)
    draw.strap(top, "Metal2", (x_diode_riser, min(diode_tracks)), (x_diode_riser, y_pair_diode), TRACK)
    for y in diode_tracks + [y_pair_diode]:
        drop(top, x_diode_riser, y)
    y_amp_pin = amp_tracks[-1]
    track(top, y_amp_pin, edge, x_amp_riser)
    draw.pin(top, "Metal3", db.DBox(edge, y_amp_pin - TRACK / 2, edge + 1.0, y_amp_pin + TRACK / 2), "V_AMP")

    # Cover the devices with thick gate oxide
    draw.rect(top, "ThickGateOx", (n_outer + p_outer).enlarged(1.0, 1.0))

    print(f"erramp: writing {output}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__":
    main(output, globals().get("sizes", DEFAULT_SIZES))  # noqa: F821
