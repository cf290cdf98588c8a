"""Operating point against a long transient"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaolin.figures import FigureError, number, run_post  # noqa: E402

OP_FILE = "dcpoint_op.raw"
TRAN_FILE = "dcpoint_tran.raw"
OP_PLOT = "Operating Point"
TRAN_PLOT = "Transient Analysis"
SENSE = "v(sense)"

# Length of the deck's transient, which must run to its end
SETTLE_S = 400e-6
END_TOLERANCE_S = 1e-9

# Nodes that the bench holds with voltage sources, so they cannot drift
HELD = ("v(vdd)", "v(ref)")


def read_raw(path, plot):
    """Return the vector names and the rows of values of an ngspice ASCII raw file of one plot."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()

    # Read the header
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise FigureError(f"{path.name} has no variable or point count in its header") from None
    if header.get("Flags", "real") != "real":
        raise FigureError(f"{path.name} holds {header['Flags']} values, not real ones")
    if header.get("Plotname") != plot:
        raise FigureError(f"{path.name} is a plot of {header.get('Plotname', 'no name')!r}, not of {plot!r}")

    # Read the names, one per line after Variables:
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise FigureError(f"{path.name} has a garbled variable line: {line.strip()!r}")
        names.append(words[1].lower())
    if len(names) != count or index + 1 + count >= len(lines) or lines[index + 1 + count].strip() != "Values:":
        raise FigureError(f"{path.name} does not list {count} variables before its values")

    # Read the values, each point an index followed by one value per variable
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise FigureError(f"{path.name} holds {len(words)} words, not {points} points of {count} values")
    rows = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        values = [number(word) for word in chunk[1:]]
        if any(value is None for value in values):
            raise FigureError(f"{path.name} point {point} holds a value that is not a number")
        rows.append(values)
    if not rows:
        raise FigureError(f"{path.name} holds no points")
    return names, rows


def node_voltages(names, row):
    """Return the node voltages of one row, leaving out currents and the bench's held nodes."""
    return {
        name: value for name, value in zip(names, row)
        if name.startswith("v(") and name not in HELD
    }


def drift_figures(folder):
    """Return the drift of SENSE and of the worst other node, in mV, with that node's name."""
    folder = Path(folder)
    op_names, op_rows = read_raw(folder / OP_FILE, OP_PLOT)
    tran_names, tran_rows = read_raw(folder / TRAN_FILE, TRAN_PLOT)

    # Check that the transient ran to its end
    if "time" not in tran_names:
        raise FigureError(f"{TRAN_FILE} has no time vector")
    end_time = tran_rows[-1][tran_names.index("time")]
    if end_time < SETTLE_S - END_TOLERANCE_S:
        raise FigureError(f"{TRAN_FILE} ends at {end_time * 1e6:.6g} us, before the {SETTLE_S * 1e6:.6g} us of the deck")
    start = node_voltages(op_names, op_rows[0])
    end = node_voltages(tran_names, tran_rows[-1])
    if SENSE not in start or SENSE not in end:
        raise FigureError(f"{SENSE} is missing from the raw files")
    missing = sorted(set(start) ^ set(end))
    if missing:
        raise FigureError("the two raw files list different nodes: " + ", ".join(missing[:5]))

    # Find the inner node that moved most, the first on a tie
    worst_node, worst_drift = None, -1.0
    for name in sorted(start):
        if name == SENSE:
            continue
        drift = abs(end[name] - start[name])
        if drift > worst_drift:
            worst_node, worst_drift = name, drift
    if worst_node is None:
        raise FigureError("the raw files hold no node other than SENSE")
    return {
        "sense_drift_mv": abs(end[SENSE] - start[SENSE]) * 1e3,
        "node_drift_mv": worst_drift * 1e3,
    }, worst_node


def reported_drift(folder):
    """Return the drift figures of one run folder, after printing the node that moved most."""
    figures, worst_node = drift_figures(folder)
    print(f"largest inner drift at {worst_node}")
    return figures


def main():
    return run_post("dcpoint.py", reported_drift)

if __name__ == "__main__":
    sys.exit(main())
