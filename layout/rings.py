# Guard-ring check

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import draw  # noqa: E402

DEFAULT_CONFIG = HERE.parent / "signoff" / "blh.toml"

# Tap of each device kind
RING_KIND = {"nMOS": "ptap", "pMOS": "ntap"}
A_RING = {"ptap": "a ptap ring", "ntap": "an ntap ring"}

# Largest gap in um that the check closes to show where an open ring is broken
LARGEST_GAP = 20.0


class RingError(Exception):
    """An input that the check cannot read, which fails the check."""


# Ring width that every layout script draws
RING = draw.RING


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(box, dbu):
    """A box in database units as (left, bottom; right, top) in um."""
    box = box.to_dtype(dbu)
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def drawn_cells(config):
    """The (name, layout) pairs of the configuration's cells that have a layout."""
    try:
        text = Path(config).read_text()
    except OSError as error:
        raise RingError(f"cannot read the configuration {config}: {error.strerror}")
    try:
        entries = tomllib.loads(text).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise RingError(f"{config} is not valid TOML: {error}")
    cells = []
    for entry in entries:
        if not isinstance(entry, dict) or not entry.get("name"):
            raise RingError(f"{config}: a [[cell]] has no name")
        if entry.get("layout"):
            cells.append((entry["name"], entry["layout"]))
    if not cells:
        raise RingError(f"{config} has no [[cell]] with a layout, so there is nothing to check")
    return cells


def read_cell(path, name):
    """The layout of the GDS file at path, and its cell name.

    Keep the layout while the cell is in use, since the cell dies with it.
    """
    if not Path(path).is_file():
        raise RingError(f"{name}: the layout {path} does not exist (make gds draws it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{name}: cannot read {path} as a layout: {error}")
    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise RingError(f"{name}: {path} holds no cell {name} (cells: {found})")
    return layout, cell


def shapes(cell, name):
    """The merged shapes of a layer in the cell and everything under it."""
    layout = cell.layout()
    index = layout.find_layer(*draw.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def device_kind(device, implant, well):
    """nMOS or pMOS, or None with the reason that it is neither."""
    in_well = (device - well).is_empty()
    out_of_well = (device & well).is_empty()
    under_implant = (device - implant).is_empty()
    free_of_implant = (device & implant).is_empty()
    if not in_well and not out_of_well:
        return None, "straddles the NWell edge"
    if not under_implant and not free_of_implant:
        return None, "lies partly under pSD"
    if in_well and under_implant:
        return "pMOS", ""
    if out_of_well and free_of_implant:
        return "nMOS", ""
    if in_well:
        return None, "lies inside NWell without pSD"
    return None, "has pSD outside NWell"


def enclosing(rings, device):
    """The polygons of rings that hold device in one of their holes, innermost first."""
    found = [polygon for polygon in rings.each() if not device.inside(db.Region(polygon).holes()).is_empty()]
    return sorted(found, key=lambda polygon: polygon.bbox().area())


def least_width(polygon):
    """The least width of a polygon in database units."""
    box = polygon.bbox()
    pairs = db.Region(polygon).width_check(max(box.width(), box.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def narrowest_part(polygon, least):
    """The box where a polygon is narrowest, of the parts narrower than least.

    Take the parts that face each other first, since their boxes cover the
    narrow part alone, and corners only where no such part is narrow.
    """
    region = db.Region(polygon)
    pairs = list(region.width_check(least, metrics=db.Metrics.Projection).each()) or list(region.width_check(least).each())
    narrowest = min(pairs, key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    return narrowest.bbox()


def closing(region, distance):
    return region.sized(distance).sized(-distance)


def find_gaps(taps, device, largest):
    """Close the taps just far enough to enclose device, and return the pieces that this adds, each with its gap.

    Returns an empty list when no closing up to largest (database units)
    encloses it. A closing as wide as the ring's hole fills the hole, so
    search upward from the least closing rather than down from the largest.
    """
    near = taps.interacting(db.Region(device.bbox().enlarged(2 * largest, 2 * largest)))

    # Find the least closing that encloses the device
    low, high = 0, 1
    while not enclosing(closing(near, high), device):
        if high >= largest:
            return []
        low, high = high, min(2 * high, largest)
    while high - low > 1:
        middle = (low + high) // 2
        if enclosing(closing(near, middle), device):
            high = middle
        else:
            low = middle

    # Measure each added piece between the two ends of tap that it joins
    ring = enclosing(closing(near, high), device)[0]
    gaps = []
    for piece in (db.Region(ring) - near).merged().each():
        box = piece.bbox()
        ends = list((db.Region(piece).edges() & near.edges()).each())
        if ends and all(edge.dx() == 0 for edge in ends):
            gap = box.width()
        elif ends and all(edge.dy() == 0 for edge in ends):
            gap = box.height()
        else:
            gap = min(box.width(), box.height())
        gaps.append((box, gap))
    return sorted(gaps, key=lambda item: (item[0].left, item[0].bottom))


def nearest(taps, device):
    """The box of the tap polygon nearest to device."""
    target = device.bbox()

    def distance(polygon):
        box = polygon.bbox()
        dx = max(0, box.left - target.right, target.left - box.right)
        dy = max(0, box.bottom - target.top, target.bottom - box.top)
        return (dx * dx + dy * dy, box.left, box.bottom)

    return min(taps.each(), key=distance).bbox()


def check_cell(cell, width):
    """Check every MOS of the cell for its guard ring. Returns the rings found, each as (kind, box, width, devices), and the faults."""
    name = cell.name
    dbu = cell.layout().dbu
    least = round(width / dbu)
    activ, gate, implant, well = (shapes(cell, layer) for layer in ("Activ", "GatPoly", "pSD", "NWell"))

    # Split the active area into devices and taps
    devices = sorted(activ.overlapping(gate).each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if not devices:
        raise RingError(f"{name}: no MOS device (Activ under GatPoly) to check")
    taps = activ.not_overlapping(gate)
    rings = {"ptap": ((taps & implant) - well).merged(), "ntap": ((taps & well) - implant).merged()}

    found = {}
    faults = []
    for polygon in devices:
        device = db.Region(polygon)
        kind, reason = device_kind(device, implant, well)
        if kind is None:
            faults.append(f"{name}: the MOS {where(polygon.bbox(), dbu)} {reason}, so it is neither nMOS nor pMOS")
            continue
        tap = RING_KIND[kind]
        label = f"{name}: {kind} {where(polygon.bbox(), dbu)}"

        # Check the closed rings of its kind, innermost first
        closed = enclosing(rings[tap], device)
        if kind == "pMOS":
            own_well = well.interacting(device)
            closed = [ring for ring in closed if not own_well.interacting(db.Region(ring)).is_empty()]
        widths = [least_width(ring) for ring in closed]
        wide = [(ring, measured) for ring, measured in zip(closed, widths) if measured >= least]
        if wide:
            ring, measured = wide[0]
            entry = found.setdefault((tap, ring.bbox().left, ring.bbox().bottom, ring.bbox().right, ring.bbox().top), [ring.bbox(), measured, 0])
            entry[2] += 1
            continue
        if closed:
            part = narrowest_part(closed[0], least)
            faults.append(f"{label} lies in {A_RING[tap]} {where(closed[0].bbox(), dbu)} only {um(widths[0] * dbu)} um wide at {where(part, dbu)}, under the {um(width)} um that the layout scripts draw")
            continue

        # Say why no ring holds it
        other = "ntap" if tap == "ptap" else "ptap"
        if kind == "pMOS" and enclosing(rings[tap], device):
            faults.append(f"{label} lies in an ntap ring whose NWell is not the NWell of the device")
        elif enclosing(rings[other], device):
            faults.append(f"{label} lies in {A_RING[other]} {where(enclosing(rings[other], device)[0].bbox(), dbu)}, not {A_RING[tap]}")
        else:
            gaps = find_gaps(rings[tap], device, round(LARGEST_GAP / 2 / dbu) + 1)
            if gaps:
                broken = " and ".join(f"{where(box, dbu)}, a gap of {um(gap * dbu)} um" for box, gap in gaps)
                faults.append(f"{label} lies in no closed {tap} ring: the nearest {tap} ring is broken at {broken}")
            elif not rings[tap].is_empty():
                faults.append(f"{label} lies in no closed {tap} ring: the nearest {tap}, {where(nearest(rings[tap], device), dbu)}, does not close around it")
            else:
                faults.append(f"{label} lies in no closed {tap} ring, and the cell has no {tap}")

    rows = [(tap, box, measured, count) for (tap, *_), (box, measured, count) in sorted(found.items(), key=lambda item: (item[1][0].bottom, item[1][0].left))]
    return rows, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every MOS of each drawn cell lies in a closed guard ring of its kind")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="sign-off configuration whose [[cell]] entries name the layouts")
    arguments = parser.parse_args(argv)

    print(f"rings: least ring width {um(RING)} um, from RING in layout/draw.py")
    try:
        cells = drawn_cells(arguments.config)
    except RingError as error:
        print(f"rings: FAIL {error}")
        return 2

    # Check each cell, and take a cell that cannot be read as a fault
    faults = []
    checked = 0
    for name, path in cells:
        print(f"rings: {name}: reading {path}")
        try:
            layout, cell = read_cell(path, name)
            rings, cell_faults = check_cell(cell, RING)
        except RingError as error:
            faults.append(str(error))
            continue
        dbu = layout.dbu
        for tap, box, measured, count in rings:
            print(f"{name}: {tap} ring {where(box, dbu)}, {um(measured * dbu)} um wide, around {count} MOS")
        checked += sum(count for *_, count in rings)
        faults += cell_faults

    for fault in faults:
        print(f"FAIL {fault}")
    if faults:
        print(f"rings: FAIL, {len(faults)} {'fault' if len(faults) == 1 else 'faults'} in {', '.join(name for name, _ in cells)}")
        return 1
    print(f"rings: PASS, {checked} MOS in closed rings in {', '.join(name for name, _ in cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
