"""Device table tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kaolin import tables
from kaolin.spec import load_spec
from kaolin.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "data" / "devices"
SPEC = ROOT / "specs" / "blh_sg13g2.yaml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
SIGN = {"nmos": 1, "pmos": -1}


@pytest.fixture(scope="module")
def data():
    return tables.load(TABLES)


def copy_tables(tmp_path):
    """Return a copy of the committed tables that a test may spoil."""
    folder = tmp_path / "devices"
    shutil.copytree(TABLES, folder, ignore=shutil.ignore_patterns("*.py", "*.rst"))
    return folder


def operating_point(tmp_path, device, corner, w, l, stack, vsb, vds, vgs):
    """Return the drain current and, for one device, gm of a direct ngspice operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    spec = next(item for item in load_spec(SPEC).corners if item.name == corner)
    sign = SIGN[device]
    lines = [
        f"* {device} operating point",
        f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_{spec.process}",
        f".temp {spec.temperature:g}",
        f"Vg g 0 {sign * vgs:g}",
        f"Vd d 0 {sign * vds:g}",
        f"Vb b 0 {-sign * vsb:g}",
    ]
    for position in range(1, stack + 1):
        drain = "d" if position == stack else f"m{position}"
        source = "0" if position == 1 else f"m{position - 1}"
        lines.append(f"X{position} {drain} g {source} b {MODELS[device]} w={w:g}u l={l:g}u ng=1")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"echo result $&i(Vd) $&@n.x1.n{MODELS[device]}[gm]",
        ".endc",
        ".end",
    ]
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(KIT / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "op.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    words = [line.split() for line in run.stdout.splitlines() if line.startswith("result ")]
    assert len(words) == 1 and len(words[0]) == 3, run.stdout
    return -sign * float(words[0][1]), abs(float(words[0][2]))


def between(low, high, value):
    """Return whether value lies between two values given in either order."""
    return min(low, high) <= value <= max(low, high)


# Agreement with ngspice

def test_point_matches_direct_operating_point(data, tmp_path):
    point = data.point("nmos", "tt", w=1.0, l=4.0, stack=1, vsb=0.0, vds=1.0, vgs=0.5)
    current, gm = operating_point(tmp_path, "nmos", "tt", 1.0, 4.0, 1, 0.0, 1.0, 0.5)
    print(f"table {point.id_per_w:.4g} A/um, gm/I {point.gm_id:.4g}; ngspice {current:.4g} A, gm/I {gm / current:.4g}")
    assert point.id_per_w * 1.0 == pytest.approx(current, rel=0.05, abs=0)
    assert point.gm_id * point.id_per_w * 1.0 == pytest.approx(gm, rel=0.05, abs=0)


@pytest.mark.xfail(strict=True, reason="between grid widths and V_SB values the weak-inversion current is off by about 11 %, "
                                       "about 5 % from the width step and 5 % from the 0.4 V step of V_SB")
def test_interpolated_point_matches_direct_operating_point(data, tmp_path):
    point = data.point("pmos", "ss_cold", w=2.0, l=10.0, stack=2, vsb=0.3, vds=0.7, vgs=0.63)
    current, _ = operating_point(tmp_path, "pmos", "ss_cold", 2.0, 10.0, 2, 0.3, 0.7, 0.63)
    print(f"table {point.id_per_w * 2.0:.4g} A, ngspice {current:.4g} A")
    assert point.id_per_w * 2.0 == pytest.approx(current, rel=0.05, abs=0)


def test_current_request_inverts_gate_request(data):
    point = data.point("pmos", "tt", w=1.0, l=1.0, vgs=0.8)
    again = data.point("pmos", "tt", w=1.0, l=1.0, id_per_w=point.id_per_w)
    print(f"vgs 0.8 V gives {point.id_per_w:.4g} A/um, which gives vgs {again.vgs:.6f} V")
    assert again.vgs == pytest.approx(0.8, abs=1e-5)


# Missing and garbled tables

def test_missing_table_fails(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "pmos_ff_hot.csv").unlink()
    with pytest.raises(TableError, match="pmos_ff_hot.csv"):
        tables.load(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no table folder"):
        tables.load(tmp_path / "none")


def test_garbled_line_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "nmos_tt.csv"
    lines = path.read_text().splitlines()
    words = lines[100].split(",")
    words[7] = "2x.5"
    lines[100] = ",".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="line 101"):
        tables.load(folder)


def test_short_line_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "cmim.csv"
    path.write_text(path.read_text() + "ff_cold,1.5e-15\n")
    with pytest.raises(TableError, match="2 fields"):
        tables.load(folder)


def test_missing_column_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "pmos_tt.csv"
    lines = path.read_text().splitlines()
    column = lines[2].split(",").index("gds_id_per_v")
    cut = lines[:2] + [",".join(word for index, word in enumerate(line.split(",")) if index != column) for line in lines[2:]]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(TableError, match="missing column gds_id_per_v"):
        tables.load(folder)


def test_missing_generator_line_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "mismatch.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TableError, match="line 1"):
        tables.load(folder)


# Ranges

def test_length_not_in_table_fails(data):
    with pytest.raises(TableError, match="nmos at tt: l 3 um"):
        data.point("nmos", "tt", w=1.0, l=3.0, vgs=0.5)
    with pytest.raises(TableError, match="stack 4"):
        data.point("nmos", "tt", w=1.0, l=10.0, stack=4, vgs=0.5)


def test_gate_voltage_above_sweep_fails(data):
    top = data.table("pmos", "ff_hot").vgs[-1]
    data.point("pmos", "ff_hot", w=1.0, l=4.0, vgs=top)
    with pytest.raises(TableError, match="pmos at ff_hot: vgs"):
        data.point("pmos", "ff_hot", w=1.0, l=4.0, vgs=top + 0.001)


def test_current_below_least_fails(data):
    with pytest.raises(TableError, match="nmos at ff_hot: id_per_w .* below the table's least"):
        data.point("nmos", "ff_hot", w=1.0, l=4.0, id_per_w=1e-22)
    with pytest.raises(TableError, match="above the table's greatest"):
        data.point("nmos", "ff_hot", w=1.0, l=4.0, id_per_w=1.0)


@pytest.mark.parametrize("name, inside, outside", [
    ("w", 4.0, 4.01),
    ("w", 0.3, 0.299),
    ("vsb", 2.4, 2.41),
    ("vsb", 0.0, -0.01),
    ("vds", 3.6, 3.61),
    ("vds", 0.1, 0.09),
])
def test_bias_just_outside_grid_fails(data, name, inside, outside):
    bias = {"w": 1.0, "vsb": 0.0, "vds": 1.0}
    data.point("nmos", "cold_bcs", l=2.0, vgs=0.7, **dict(bias, **{name: inside}))
    with pytest.raises(TableError, match=f"nmos at cold_bcs: {name} "):
        data.point("nmos", "cold_bcs", l=2.0, vgs=0.7, **dict(bias, **{name: outside}))


def test_unknown_device_and_corner_fail(data):
    with pytest.raises(TableError, match="no device"):
        data.point("nfet", "tt", w=1.0, l=4.0, vgs=0.5)
    with pytest.raises(TableError, match="no corner"):
        data.point("nmos", "hot", w=1.0, l=4.0, vgs=0.5)
    with pytest.raises(TableError, match="exactly one"):
        data.point("nmos", "tt", w=1.0, l=4.0, vgs=0.5, id_per_w=1e-9)


# Interpolation

@pytest.mark.parametrize("device, low, high", [("nmos", 1.0, 3.0), ("pmos", 3.0, 0.3)])
def test_width_interpolation_lies_between_grid_values(data, device, low, high):
    middle = (low * high) ** 0.5
    names = ("id_per_w", "gm_id", "gds_id", "n", "cgg_per_w", "cdd_per_w")
    rising = set()
    for vgs in (0.3, 0.6, 1.2):
        ends = [data.point(device, "tt", w=w, l=1.0, vgs=vgs) for w in (low, high)]
        point = data.point(device, "tt", w=middle, l=1.0, vgs=vgs)
        for name in names:
            values = [getattr(end, name) for end in ends]
            print(f"{device} vgs {vgs}: {name} {values[0]:.4g} at w {low:g}, {getattr(point, name):.4g} at {middle:.3g}, {values[1]:.4g} at {high:g}")
            assert between(*values, getattr(point, name))
            rising.add(values[1] > values[0])

        # Ask for the current of the middle width and find its gate voltage between the ends'
        current = point.id_per_w
        gates = [data.point(device, "tt", w=w, l=1.0, id_per_w=current).vgs for w in (low, high)]
        assert between(*gates, data.point(device, "tt", w=middle, l=1.0, id_per_w=current).vgs)
    assert rising == {True, False}


# Capacitor and mismatch

def test_mismatch_near_quoted_figures(data):
    for device, quoted in (("nmos", 7e-3), ("pmos", 4.5e-3)):
        fitted = data.mismatch(device)
        print(f"{device}: A_VT {fitted.a_vt * 1e3:.3f} mV um (quoted {quoted * 1e3:g}), A_beta {fitted.a_beta:.4%} um")
        assert quoted / 2 < fitted.a_vt < quoted * 2
        assert 0 < fitted.a_beta < 0.05


def test_cmim_follows_corner_spread(data):
    area_tt, perimeter_tt = data.cmim("tt")
    assert area_tt == pytest.approx(1.5e-15, rel=0.02)
    assert 0 <= perimeter_tt < 0.1e-15
    for corner in load_spec(SPEC).corners:
        area, _ = data.cmim(corner.name)
        print(f"{corner.name}: {area * 1e15:.4f} fF/um2, MIM spread {corner.mim:+.0%}")
        assert area == pytest.approx(area_tt * (1 + corner.mim), rel=0.005)
    with pytest.raises(TableError, match="no corner"):
        data.cmim("hot")


def test_tables_name_generator_and_spec():
    for path in sorted(TABLES.glob("*.csv")):
        first = path.read_text().split("\n", 1)[0]
        assert first == "# Generated by data/devices/characterise.py from specs/blh_sg13g2.yaml", path
