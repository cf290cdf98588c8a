"""Design point model"""

import json
import math
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from kaolin import equations
from kaolin.shaper import peak_time
from kaolin.spec import UniqueKeyLoader
from kaolin.units import UnitError, parse_number, parse_quantity, split_unit

# Design variables and their SI units, a_amp being a plain gain
VARIABLES = ("i_nl", "c1", "i_lp", "c2", "a_amp", "g0", "shift")
VARIABLE_UNITS = {"i_nl": "A", "c1": "F", "i_lp": "A", "c2": "F", "a_amp": None, "g0": "S", "shift": "V", "c_e": "F"}
VARIABLE_DISPLAY = {"i_nl": "nA", "c1": "pF", "i_lp": "pA", "c2": "pF", "a_amp": "", "g0": "uS", "shift": "V", "c_e": "fF"}

# Pulses of the pulse bench, 2 V_P and 1 V at SENSE
SINGLE_PULSE_NOISE_MULTIPLE = 2.0
LARGE_PULSE = 1.0

# The recovery row counts until the baseline is back within 0.5 mV
RECOVERY_BAND = 0.5e-3

# Section V.B asks for F of (21) above 10
F_MIN = 10.0

# M0 is biased at twice I_LP (Section III)
LIMIT_RATIO = 2.0


class PointError(ValueError):
    """A design point file that is missing, garbled or has unknown keys."""

    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path = str(path)
        self.key = key
        self.reason = reason


@dataclass
class Point:
    """A design point in SI units; c_e of None means the spec's C_E budget."""

    i_nl: float
    c1: float
    i_lp: float
    c2: float
    a_amp: float
    g0: float
    shift: float
    c_e: float | None = None


@dataclass(frozen=True)
class Row:
    """One figure at one corner, with its bound in SI units and its display unit."""

    name: str
    figure: str
    corner: str
    value: float
    limit: float | None
    sense: str | None
    unit: str
    constraint: bool = True

    @property
    def margin(self):
        """Return how far the value lies inside the bound, in SI units, negative when outside."""
        if self.limit is None or self.sense is None:
            return None
        if math.isnan(self.value) or math.isnan(self.limit):
            return -math.inf
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def fraction(self):
        """Return the margin as a fraction of the bound."""
        margin = self.margin
        if margin is None:
            return None
        if self.limit == 0:
            return margin
        return margin / abs(self.limit)

    @property
    def passed(self):
        """Return whether the value lies inside its bound, or None for a row without one."""
        margin = self.margin
        return None if margin is None else margin >= 0

    @property
    def scale(self):
        """Return the factor that takes the display unit to SI."""
        return split_unit(self.unit)[1] if self.unit else 1.0


@dataclass
class Prediction:
    """The predicted figures of one design point at every corner of a spec."""

    spec_path: str
    point: Point
    rows: list = field(default_factory=list)

    @property
    def constraints(self):
        """Return the rows that the point must meet."""
        return [row for row in self.rows if row.constraint]

    @property
    def violations(self):
        """Return the constraint rows that fail."""
        return [row for row in self.constraints if not row.passed]

    @property
    def passed(self):
        """Return whether every constraint row passes."""
        return not self.violations

    def value(self, name, corner=None):
        """Return the SI value of one row by constraint name and corner."""
        for row in self.rows:
            if row.name == name and (corner is None or row.corner == corner):
                return row.value
        raise KeyError(f"no row {name} at {corner or 'any corner'}")

    def worst(self, name):
        """Return the row of a constraint with the least margin over the corners."""
        return worst_row(self.rows, name)

    def binding(self, count=5):
        """Return the worst row of each constraint, least fractional margin first."""
        names = dict.fromkeys(row.name for row in self.constraints)
        rows = [self.worst(name) for name in names]
        return sorted(rows, key=lambda row: row.fraction)[:count]


# Corner picks

def worst_row(rows, name):
    """Return the row named name with the least fractional margin, the first on a tie."""
    candidates = [row for row in rows if row.name == name and row.fraction is not None]
    if not candidates:
        raise KeyError(f"no bounded row {name}")
    return min(candidates, key=lambda row: row.fraction)


def reference_corner(corners):
    """Return the corner named tt, or the first corner when none is."""
    for corner in corners:
        if corner.name == "tt":
            return corner
    return corners[0]


def coldest_corner(corners):
    """Return the corner of lowest temperature, and of least n_nmos on a tie."""
    return min(corners, key=lambda corner: (corner.temperature, corner.n_nmos))


def hottest_corner(corners):
    """Return the corner of highest temperature, the first on a tie."""
    return max(corners, key=lambda corner: corner.temperature)


# Model

def predict(spec, point):
    """Return the predicted figures of a design point at every corner of the spec."""
    bounds = constraint_bounds(spec)

    # Mirror the output current from the transconductance at tt
    reference = reference_corner(spec.corners)
    i_out = point.g0 * reference.n_nmos * reference.thermal_voltage

    rows = []
    for corner in spec.corners:
        rows.extend(corner_rows(spec, point, corner, bounds, i_out))

    # Supply current and area, the same at every corner
    idd = spec.ibias + spec.amp_tail + point.i_nl + spec.output_copies * i_out + spec.bias_fixed + 3 * point.i_lp
    rows.append(Row("supply_current", "idd_ua", "all", idd, bounds["supply_current"], "max", "uA"))
    area = spec.area_fixed + (point.c1 + point.c2) / spec.mim_density * spec.mim_packing
    rows.append(Row("area_budget", "area_um2", "all", area, spec.area_budget, "max", "um2"))
    rows.append(Row("area", "area_um2", "all", area, bounds["area"], "max", "um2"))

    # Leakage into V_LP at the hottest corner
    hottest = hottest_corner(spec.corners)
    ratio = point.i_lp / spec.lp_leakage
    rows.append(Row("leakage_ratio", "leakage_ratio", hottest.name, ratio, spec.margins["leakage_ratio"], "min", ""))
    return Prediction(spec_path=spec.path, point=point, rows=rows)


def constraint_bounds(spec):
    """Return the bound of each constraint in SI units, from the limits file and the margins."""
    margins = spec.margins
    coldest = coldest_corner(spec.corners)
    return {
        "k_slew": min(margins["k_max"], coldest.n_nmos * coldest.thermal_voltage / spec.tau),
        "phase_margin": limit_bound(spec, "phase_margin"),
        "vfp19": margins["vfp_fraction"] * limit_bound(spec, "vfp_single"),
        "vfp_single": limit_bound(spec, "vfp_single"),
        "vfp_large": limit_bound(spec, "vfp_large"),
        "recovery": limit_bound(spec, "recovery"),
        "vfp_pair": limit_bound(spec, "vfp_pair"),
        "rate_shift": limit_bound(spec, "rate_shift"),
        "leak_gain_loop": margins["leak_fraction"] * limit_bound(spec, "leak_gain_loop"),
        "leak_gain": limit_bound(spec, "leak_gain"),
        "supply_current": margins["supply_fraction"] * limit_bound(spec, "supply_current"),
        "area": limit_bound(spec, "area"),
    }


def limit_bound(spec, name):
    """Return the one bound of a limits row in SI units."""
    limit = spec.limits[name]
    value = limit.max if limit.max is not None else limit.min
    return value * limit.scale


def corner_rows(spec, point, corner, bounds, i_out):
    """Return the rows of one corner."""
    n_vt_n = corner.n_nmos * corner.thermal_voltage
    values = CornerValues(
        a_amp=point.a_amp,
        g0=i_out / n_vt_n,
        i_nl=point.i_nl,
        c1=point.c1 * (1 + corner.mim),
        i_lp=point.i_lp,
        c2=point.c2 * (1 + corner.mim),
        shift=point.shift,
        c_e=spec.c_e if point.c_e is None else point.c_e,
        nl_gain=spec.nl_gain,
        lp_gain=spec.lp_gain,
        limit_ratio=LIMIT_RATIO,
    )
    return figure_rows(spec, corner, values, bounds)


@dataclass(frozen=True)
class CornerValues:
    """The loop's quantities at one corner in SI units, as designed or as the sized devices realise them.

    c_e is node E's capacitance to a fixed node, and c_miller M1's gate-drain
    capacitance, which V_NL's fall charges too. swing is how far V_AMP can
    fall before the amplifier clips, or None where it is not known.
    """

    a_amp: float
    g0: float
    i_nl: float
    c1: float
    i_lp: float
    c2: float
    shift: float
    c_e: float
    nl_gain: float
    lp_gain: float
    limit_ratio: float
    c_miller: float = 0.0
    swing: float | None = None

    @property
    def followers(self):
        """Return the gain from V_AMP to V_LP through both followers."""
        return self.nl_gain * self.lp_gain


def figure_rows(spec, corner, values, bounds):
    """Return the rows of one corner from the loop's quantities there."""
    margins = spec.margins
    lam = margins["lambda"]
    name = corner.name
    n_vt_n = corner.n_nmos * corner.thermal_voltage
    n_vt_p = corner.n_pmos * corner.thermal_voltage
    a_amp, g0, i_lp, c2, c_e = values.a_amp, values.g0, values.i_lp, values.c2, values.c_e
    k = values.i_nl / values.c1

    # Slew rate and F of (21)
    rows = [Row("k_slew", "k_v_per_us", name, k, bounds["k_slew"], "max", "V/us")]
    f21 = equations.stability_factor(k, spec.h0, a_amp, g0, i_lp, c2)
    rows.append(Row("f21", "f21", name, f21, F_MIN, "min", ""))

    # Small-signal lag of the loop
    follower_gain = values.followers
    a_loop = spec.h0 * a_amp * g0 * follower_gain
    omega_u = a_loop * i_lp / (n_vt_p * c2)
    omega_nl = k / n_vt_n
    omega_amp = (spec.amp_tail / 2) / n_vt_p / (a_amp * spec.amp_load)
    lag = spec.order * math.atan(omega_u * spec.tau) + math.atan(omega_u / omega_nl) + math.atan(omega_u / omega_amp)
    lag_deg = math.degrees(lag)
    rows.append(Row("lag", "lag_deg", name, lag_deg, margins["lag_max"], "max", "deg"))
    rows.append(Row("phase_margin", "pm_deg", name, 90 - lag_deg, bounds["phase_margin"], "min", "deg"))
    rows.append(Row("amp_pole", "amp_pole_ratio", name, omega_amp / omega_u, margins["amp_pole_ratio"], "min", ""))
    rows.append(Row("ugf", "ugf_khz", name, omega_u / (2 * math.pi), None, None, "kHz", constraint=False))

    # Bounded undershoot of (19)
    vfp19 = equations.limited_undershoot(spec.h0, g0, c_e, c2, values.shift)
    rows.append(Row("vfp19", "vfp19_mv", name, vfp19, bounds["vfp19"], "max", "mV"))

    # Single pulse of 2 V_P
    tau_amp = 1 / omega_amp
    single = pulse(spec, values, SINGLE_PULSE_NOISE_MULTIPLE * spec.noise, k, g0, n_vt_p, lam, tau_amp)
    rows.append(Row("vfp_single", "vfp_mv", name, single["vfp"], bounds["vfp_single"], "max", "mV"))

    # Large pulse of 1 V, where the limiter must engage
    large = pulse(spec, values, LARGE_PULSE, k, g0, n_vt_p, lam, tau_amp)
    rows.append(Row("vfp_large", "vfp_large_mv", name, large["vfp"], bounds["vfp_large"], "max", "mV"))
    rows.append(Row("limiter_large", "t_max_large_us", name, large["t_max"], large["t_dis"], "max", "us"))

    # Shown only, the pair of 2 V_P pulses back to back and the shift of (5) at the rate bench's event rate
    pair = pulse(spec, values, SINGLE_PULSE_NOISE_MULTIPLE * spec.noise, k, g0, n_vt_p, lam, tau_amp, discharges=2)
    rows.append(Row("vfp_pair", "vfp_pair_mv", name, pair["vfp"], bounds["vfp_pair"], "max", "mV", constraint=False))
    shift = equations.rate_shift(corner.supply, peak_time(spec.order, spec.tau), spec.rate, spec.k_a, a_amp)
    rows.append(Row("rate_shift", "shift_mv", name, shift, bounds["rate_shift"], "max", "mV", constraint=False))

    # Shown only, the undershoot without the limiter and both sides of the corrected (22)
    t_noise = discharge_time(a_amp, spec.noise, k, spec.order, spec.tau)
    unlimited = open_loop_undershoot(spec, values, t_noise, k, g0, n_vt_p, lam, f21)
    rows.append(Row("vfp_open", "vfp_open_mv", name, unlimited["vfp"], None, None, "mV", constraint=False))
    rows.append(Row("condition_22", "condition_22", name, unlimited["left"], unlimited["right"], "max", "", constraint=False))

    # Recovery from the single pulse's peak, through the amplifier's memory of the pulse and M1's return
    slew = spec.h0 * g0 * i_lp / c2
    x_per_volt = a_amp * values.nl_gain / n_vt_p
    recovery = recovery_time(spec, SINGLE_PULSE_NOISE_MULTIPLE * spec.noise, single["vfp"], tau_amp, slew, x_per_volt)
    rows.append(Row("recovery", "recovery_us", name, recovery, bounds["recovery"], "max", "us"))

    # Closed-loop leakage gain, in the units of both limits rows
    leak_gain = 1 / (a_amp * g0 * follower_gain)
    rows.append(Row("leak_gain_loop", "leak_gain_uv_per_na", name, leak_gain, bounds["leak_gain_loop"], "max", "uV/nA"))
    rows.append(Row("leak_gain", "leak_gain_mv_per_na", name, leak_gain, bounds["leak_gain"], "max", "mV/nA"))
    return rows


# Remember recent solutions of (16), since corners share MIM spreads and an
# optimiser's finite-difference steps often leave A_AMP and K unchanged
@lru_cache(maxsize=1024)
def discharge_time(a_amp, height, k, order, tau):
    """Return t_dis of (16), or nan where the slope already reaches the pulse at its peak."""
    try:
        return equations.discharge_time(a_amp, height, k, order, tau)
    except ValueError:
        return math.nan


@lru_cache(maxsize=1024)
def discharge(height, swing, k, order, tau, tau_amp):
    """Return t_dis of (16) with the amplifier's pole and its clipped swing, and V_NL's fall, or nans."""
    try:
        if swing is None:
            t_dis = equations.amplified_discharge_time(height, k, order, tau, tau_amp)
            return t_dis, k * t_dis
        return equations.clipped_discharge(height, swing, k, order, tau, tau_amp)
    except ValueError:
        return math.nan, math.nan


def pulse(spec, values, v_p, k, g0, n_vt, lam, tau_amp, discharges=1):
    """Return t_dis, t_max, the charge taken from C2 and the undershoot of one pulse of height v_p at SENSE.

    V_NL slews at K until the amplifier's output, which follows the shaper
    through its own pole, clips at its swing and reaches V_NL through the NL
    follower, comes back up to it. The charge is the lesser of the free
    discharge of (11) over V_NL's fall, which lambda stretches for its end,
    and what the limiter lets through. M1's gate-drain capacitance takes the
    shift of E and V_NL's fall together. For discharges of 2, the pair of
    Section V.A follows back to back, and V_NL falls for twice t_dis and twice
    as far, as (22) takes for stability.
    """
    height = values.a_amp * values.nl_gain * v_p
    swing = None if values.swing is None else values.nl_gain * values.swing
    t_dis, fall = discharge(height, swing, k, spec.order, spec.tau, tau_amp)
    if math.isnan(t_dis):
        return {"t_dis": math.nan, "t_max": math.nan, "charge": math.nan, "vfp": math.nan}
    t_dis, fall = discharges * t_dis, discharges * fall
    c_e = values.c_e + values.c_miller * (1 + fall / values.shift)
    t_max = equations.limit_time(k, values.i_lp, c_e, values.shift, n_vt)
    free = lam * equations.discharge_charge(fall / k, k, values.i_lp, n_vt)
    held = equations.limited_charge(c_e, values.shift, values.limit_ratio, values.i_lp, t_dis)
    charge = min(free, held)
    vfp = spec.h0 * g0 * charge / values.c2
    return {"t_dis": t_dis, "t_max": t_max, "charge": charge, "vfp": vfp}


def recovery_time(spec, v_p, vfp, tau_amp, slew, x_per_volt):
    """Return the time from the pulse's peak until SENSE stays within RECOVERY_BAND of the baseline.

    An undershoot inside the band leaves only the shaper pulse's own tail.
    Otherwise SENSE stays low until the amplifier's memory of the pulse has
    fallen to the undershoot, then returns as M1 comes out of cut-off.
    """
    if math.isnan(vfp):
        return math.nan
    if vfp <= RECOVERY_BAND:
        return equations.tail_time(v_p, RECOVERY_BAND, spec.order, spec.tau)
    memory = equations.memory_time(v_p, vfp, spec.order, spec.tau, tau_amp) - peak_time(spec.order, spec.tau)
    return memory + equations.return_time(vfp, RECOVERY_BAND, slew, x_per_volt)


def open_loop_undershoot(spec, values, t_dis, k, g0, n_vt, lam, f21):
    """Return the undershoot without the limiter for 2 t_dis at V_P, and both sides of (22)."""
    if math.isnan(t_dis):
        return {"vfp": math.nan, "left": math.nan, "right": math.nan}
    current = equations.discharge_current_approx(2 * t_dis, k, values.i_lp, n_vt)
    vfp = lam * equations.undershoot(spec.h0, g0, values.c2, k, n_vt, current)
    left, right = equations.condition_22(t_dis, k, n_vt, spec.noise, values.a_amp, f21, lam)
    return {"vfp": vfp, "left": left, "right": right}


# Point files

POINT_FILE_KEYS = ("spec",) + VARIABLES + ("c_e",)
JSON_KEYS = ("spec", "optimiser", "point", "passed", "rows")


def load_point(path):
    """Return the spec path and design point of a JSON file from write_point or a YAML point file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PointError(path, "(file)", f"cannot read the design point: {error.strerror}") from None

    if path.suffix == ".json":
        return read_json_point(path, text)
    if path.suffix in (".yaml", ".yml"):
        return read_yaml_point(path, text)
    raise PointError(path, "(file)", "is neither a .json nor a .yaml design point")


def read_json_point(path, text):
    """Return the spec path and point of JSON text written by write_point."""
    try:
        data = json.loads(text, object_pairs_hook=lambda pairs: unique_keys(path, pairs))
    except json.JSONDecodeError as error:
        raise PointError(path, "(json)", f"does not parse: {error}") from None
    check_keys(path, data, "", JSON_KEYS, ("spec", "point"))
    values = data["point"]
    check_keys(path, values, "point", VARIABLES + ("c_e",), VARIABLES)

    # Take every value as a positive finite SI number
    numbers = {}
    for name, value in values.items():
        if name == "c_e" and value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PointError(path, f"point.{name}", f"{value!r} is not a positive number in SI units")
        numbers[name] = float(value)
    return spec_path(path, data["spec"]), Point(**numbers)


def read_yaml_point(path, text):
    """Return the spec path and point of a YAML point file with quantities and units."""
    try:
        data = yaml.load(text, Loader=UniqueKeyLoader)
    except yaml.YAMLError as error:
        raise PointError(path, "(yaml)", f"does not parse: {' '.join(str(error).split())}") from None
    check_keys(path, data, "", POINT_FILE_KEYS, ("spec",) + VARIABLES)

    # Parse each quantity in its SI unit
    numbers = {}
    for name in VARIABLES + ("c_e",):
        if name not in data:
            continue
        unit = VARIABLE_UNITS[name]
        try:
            value = parse_number(data[name]) if unit is None else parse_quantity(data[name], unit)
        except UnitError as error:
            raise PointError(path, name, str(error)) from None
        if value <= 0:
            raise PointError(path, name, f"{data[name]} is not above zero")
        numbers[name] = value
    return spec_path(path, data["spec"]), Point(**numbers)


def unique_keys(path, pairs):
    """Return the pairs of one JSON object as a dict, or raise PointError on a key given twice."""
    data = {}
    for key, value in pairs:
        if key in data:
            raise PointError(path, "(json)", f"key {key!r} is given twice")
        data[key] = value
    return data


def check_keys(path, data, where, known, required):
    """Raise PointError unless data is a mapping with every required key and no unknown one."""
    prefix = f"{where}." if where else ""
    if not isinstance(data, dict):
        raise PointError(path, where or "(file)", f"{where or 'the top level'} is not a mapping of keys")
    for name in required:
        if name not in data:
            raise PointError(path, prefix + name, "is missing")
    for name in data:
        if name not in known:
            raise PointError(path, prefix + str(name), f"is not a known key of {where or 'a design point'}")


def spec_path(path, value):
    """Return the spec path of a point file after checking it is a path."""
    if not isinstance(value, str) or not value.strip():
        raise PointError(path, "spec", f"{value!r} is not a file path")
    return value


def write_point(path, spec, point, prediction, optimiser):
    """Write a design point, its spec path and its prediction as JSON in SI units."""
    rows = []
    for row in prediction.rows:
        rows.append({
            "name": row.name,
            "figure": row.figure,
            "corner": row.corner,
            "value": row.value,
            "limit": row.limit,
            "sense": row.sense,
            "margin": row.margin,
            "fraction": row.fraction,
            "unit": row.unit,
            "passed": row.passed,
            "constraint": row.constraint,
        })
    data = {
        "spec": spec.path,
        "optimiser": optimiser,
        "point": asdict(point),
        "passed": prediction.passed,
        "rows": rows,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


# Table

def format_table(prediction):
    """Return the design point and every row of a prediction as a text table in display units."""
    point = prediction.point
    lines = [f"Design point for {prediction.spec_path}", ""]
    for name in VARIABLES + ("c_e",):
        value = getattr(point, name)
        unit = VARIABLE_DISPLAY[name]
        if value is None:
            lines.append(f"  {name:<8} the spec's budget")
            continue
        scale = split_unit(unit)[1] if unit else 1.0
        lines.append(f"  {name:<8} {value / scale:10.4g} {unit}".rstrip())
    lines.append("")

    # List each figure at each corner
    header = f"{'constraint':<16} {'figure':<22} {'corner':<10} {'value':>10} {'bound':>10} {'margin':>10} {'margin %':>9}  {'unit':<6} result"
    lines.append(header)
    lines.append("-" * len(header))
    for row in prediction.rows:
        scale = row.scale
        bound_text = "" if row.limit is None else f"{row.limit / scale:10.4g}"
        margin = row.margin
        margin_text = "" if margin is None else f"{margin / scale:10.4g}"
        fraction = row.fraction
        fraction_text = "" if fraction is None else f"{100 * fraction:8.1f}%"
        if not row.constraint:
            result = "shown"
        else:
            result = "pass" if row.passed else "FAIL"
        lines.append(
            f"{row.name:<16} {row.figure:<22} {row.corner:<10} {row.value / scale:10.4g} {bound_text:>10} "
            f"{margin_text:>10} {fraction_text:>9}  {row.unit:<6} {result}"
        )
    lines.append("")
    lines.append("passed" if prediction.passed else f"FAILED, {len(prediction.violations)} rows outside their bounds")
    return "\n".join(lines)
