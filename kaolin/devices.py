"""Device sizing"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from kaolin import model
from kaolin.model import coldest_corner, reference_corner
from kaolin.netlist import CAPACITOR_ROLES, GENERATED
from kaolin.netlist import DEVICE_ROLES as ROLE_TYPES
from kaolin.tables import TableError

DEVICE_ROLES = tuple(ROLE_TYPES)

# Level rules of the op bench and the project rows of signoff/blh.toml
SATURATION = 0.2
REFERENCE = 1.0
FEEDBACK = 1.2
LEVEL_BOUNDS = {
    "lp_shift_v": (0.2, 0.4),
    "amp_balance_v": (-0.5, 0.5),
    "hr_tail_v": (0.0, None),
    "hr_pair_v": (0.0, None),
    "hr_load_v": (0.0, None),
    "hr_nl_sink_v": (0.0, None),
    "hr_m1_v": (0.0, None),
    "hr_m2_v": (0.0, None),
    "hr_out_n_v": (0.0, None),
    "hr_out_p_v": (0.0, None),
}

# Drawing grid and finger rules
WIDTH_STEP = 0.01
MIN_WIDTH = 0.3
MAX_FINGER = 4.0
CAP_STEP = 0.1
MIN_CAP_EDGE = 5.0
MAX_CAP_EDGE = 36.0

# Lengths of the plan's stages, in um
MIRROR_LENGTHS = (4.0, 10.0)
AMPLIFIER_LENGTHS = (1.0, 2.0, 4.0)
LP_LENGTH = 10.0
LP_SOURCE_STACK = 2
LIMITER_STACK = 3
LP_FINGERS = 2
LP_SOURCE_COPIES = 2
SHIFT_DIODE_LENGTH = 1.0
LOAD_DIODE_LENGTH = 1.0
LP_BIAS_LENGTH = 1.0

# Step of the NL follower's source over which its gain is read, in V
SOURCE_STEP = 0.05

# Lowest drain voltage of the device tables
LEAST_DRAIN_V = 0.1


# Figures of the engine's loop and pulse model, by the names that the benches print
LOOP_FIGURES = {
    "pm_deg": "pm_deg",
    "ugf_khz": "ugf_khz",
    "leak_gain_uv_per_na": "gain_uv_per_na",
    "vfp_mv": "vfp_mv",
    "vfp_large_mv": "vfp_large_mv",
    "recovery_us": "recovery_us",
    "vfp_pair_mv": "vfp_pair_mv",
    "shift_mv": "shift_mv",
}

# Devices whose drawn size the sizing keeps, as type, W, L, ng
FIXED = {
    "bias_diode": ("nmos", 4.0, 4.0, 4),
    "bias_master_n": ("nmos", 4.0, 4.0, 4),
    "bias_master_p": ("pmos", 2.0, 4.0, 1),
    "nl_follower": ("nmos", 1.0, 4.0, 1),
    "lp_bias_n": ("nmos", 0.3, 10.0, 1),
    "shift_feed_n": ("nmos", 0.3, 10.0, 1),
    "shift_feed_p": ("pmos", 2.0, 4.0, 1),
    "shift_source": ("pmos", 1.0, 4.0, 1),
    "precharge_switch": ("nmos", 0.3, 1.0, 1),
    "replica_switch": ("nmos", 0.3, 1.0, 1),
    "timer_inverter_p": ("pmos", 0.6, 10.0, 1),
    "timer_inverter_n": ("nmos", 0.3, 10.0, 1),
    "boost_lp_switch": ("pmos", 0.3, 10.0, 1),
    "boost_lp": ("pmos", 0.6, 2.0, 2),
    "boost_limit_switch": ("pmos", 0.6, 10.0, 1),
    "boost_limit": ("pmos", 0.6, 2.0, 2),
}
BOOST_LIMIT_COPIES = 4
TIMER_EDGE = 13.0

# Shares of the offset variance given to the input pair
SPLIT_SHARES = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

# Iterations of the sizing and the level solution
SIZING_PASSES = 4
LEVEL_PASSES = 4
BALANCE_STEPS = 20
LOAD_DIODE_WIDEST = 400.0

# Significant digits of the predicted figures in the sizes file
FIGURE_DIGITS = 4


class SizingError(ValueError):
    """A design point that the devices cannot realise, with the level, corner and amount."""

    def __init__(self, what, corner, reason):
        where = f" at {corner}" if corner else ""
        super().__init__(f"{what}{where}: {reason}")
        self.what = what
        self.corner = corner
        self.reason = reason


@dataclass
class Device:
    """One kit MOS device of a role, W and L in um."""

    type: str
    w: float
    l: float
    ng: int = 1
    stack: int = 1
    copies: int = 1

    @property
    def finger(self):
        """Return the width of one finger."""
        return self.w / self.ng

    @property
    def area(self):
        """Return the gate area of one stack, in um2."""
        return self.w * self.l * self.stack

    def copy(self):
        """Return an independent copy of the device."""
        return Device(**self.as_dict())

    def as_dict(self):
        """Return the device as the sizes file writes it."""
        return {"type": self.type, "w": self.w, "l": self.l, "ng": self.ng, "stack": self.stack, "copies": self.copies}


@dataclass
class Capacitor:
    """Equal square cap_cmim units in parallel, edges in um."""

    w: float
    l: float
    units: int = 1

    def capacitance(self, per_area, per_perimeter):
        """Return the capacitance from the per-area and per-perimeter figures."""
        return self.units * (per_area * self.w * self.l + per_perimeter * 2 * (self.w + self.l))

    def as_dict(self):
        """Return the capacitor as the sizes file writes it."""
        return {"w": self.w, "l": self.l, "units": self.units}


@dataclass
class Sizing:
    """The sizes of every device of one design point, with the predicted figures."""

    spec_path: str
    point: object
    devices: dict
    capacitors: dict
    predicted: dict = field(default_factory=dict)


def snap_width(width):
    """Return a finger width on the drawing step, at least the kit's least width."""
    return max(MIN_WIDTH, round(round(width / WIDTH_STEP) * WIDTH_STEP, 4))


def finger_count(width, even=False):
    """Return the fingers of a device so that none is wider than MAX_FINGER."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    if even and count % 2:
        count += 1
    return count


def set_width(device, width, even=False):
    """Give a device a total width, split into fingers on the drawing step."""
    device.ng = finger_count(width, even)
    device.w = round(snap_width(width / device.ng) * device.ng, 4)


class Circuit:
    """Reads the tables for one set of devices and one corner."""

    def __init__(self, data, corner, devices):
        self.data = data
        self.corner = corner
        self.devices = devices

    def lookup(self, role, **bias):
        """Return the table point of a role's device, naming the role on a table error."""
        device = self.devices[role]
        try:
            return self.data.point(device.type, self.corner.name, w=device.finger, l=device.l, stack=device.stack, **bias)
        except TableError as error:
            raise SizingError(role, self.corner.name, f"outside the device tables ({error})") from None

    def current(self, role, vgs, vds, vsb=0.0):
        """Return the drain current of all copies of a role at a gate voltage."""
        device = self.devices[role]
        return self.lookup(role, vgs=vgs, vsb=vsb, vds=vds).id_per_w * device.w * device.copies

    def bias(self, role, current, vds, vsb=0.0):
        """Return the table point of a role carrying a current."""
        device = self.devices[role]
        return self.lookup(role, id_per_w=current / (device.w * device.copies), vsb=vsb, vds=vds)

    def diode(self, role, current, vsb=0.0):
        """Return the table point of a diode-connected role, its drain settled on its own gate."""
        vgs = 1.0
        for _ in range(LEVEL_PASSES):
            point = self.bias(role, current, vds=vgs, vsb=vsb)
            vgs = point.vgs
        return point


# Sizing

def starting_nodes(spec, point, corner):
    """Return guesses of the node voltages, which the first sizing pass uses."""
    v_lp = spec.sizing["v_lp"]
    v_s = v_lp - point.shift - 0.02
    return {
        "vdd": corner.supply,
        "v_sg_pb": 0.8,
        "v_sg_lp": 0.45,
        "v_sg_shift": 0.5,
        "v_tail": REFERENCE + 0.8,
        "v_amp": 1.1,
        "v_x": 0.5,
        "v_nl": v_lp - 0.25,
        "v_lp": v_lp,
        "v_s": v_s,
        "v_nr": v_s + 0.5,
        "v_rep": v_lp,
        "limit_ratio": 2.0,
    }


def size(spec, point, data):
    """Return the device sizes of a design point at the reference corner, with predictions at every corner.

    Each pass sizes the devices at the node voltages that the previous pass
    predicts, so that every device is read at its own drain and bulk voltage.
    """
    reference = reference_corner(spec.corners)
    coldest = coldest_corner(spec.corners)
    nodes = starting_nodes(spec, point, reference)
    cold_nodes = starting_nodes(spec, point, coldest)
    load_diode = Device("nmos", 8.0, LOAD_DIODE_LENGTH, ng=2)
    sigma = spec.sizing["offset_sigma"]
    for _ in range(SIZING_PASSES):
        devices = size_devices(spec, point, data, reference, nodes, coldest, cold_nodes, load_diode, sigma)
        sizing = Sizing(spec.path, point, devices, {})
        load_diode = centre_balance(spec, data, sizing)
        levels = {corner.name: predict_levels(spec, data, sizing, corner) for corner in spec.corners}
        nodes = levels[reference.name][1]
        cold_nodes = levels[coldest.name][1]
        sigma = min(sigma * offset_scale(spec, data, sizing, levels), spec.sizing["offset_sigma"])

    # Draw the capacitors
    per_area, per_perimeter = data.cmim(reference.name)
    sizing.capacitors = {
        "c1": square_units(point.c1, per_area, per_perimeter, "c1"),
        "c2": square_units(point.c2, per_area, per_perimeter, "c2"),
        "timer": Capacitor(TIMER_EDGE, TIMER_EDGE),
    }
    sizing.predicted = {corner.name: predict_corner(spec, data, sizing, corner) for corner in spec.corners}
    return sizing


def size_devices(spec, point, data, corner, nodes, coldest, cold_nodes, load_diode, sigma):
    """Return every device sized at one corner's node voltages, with the load diode of the last pass.

    The pair and the load meet an offset sigma at this corner, at most the
    specification's offset_sigma, which offset_scale lowers for the next pass
    where a corner's offset would pass offset_bound.
    """
    devices = {role: Device(*values[:3], ng=values[3]) for role, values in FIXED.items()}
    devices["boost_limit"].copies = BOOST_LIMIT_COPIES
    devices["load_diode"] = load_diode.copy()
    circuit = Circuit(data, corner, devices)
    vdd = nodes["vdd"]

    # Read the bias references
    v_bias = circuit.diode("bias_diode", spec.ibias).vgs
    i_master = circuit.current("bias_master_n", v_bias, vds=vdd - nodes["v_sg_pb"])
    v_sg_pb = circuit.diode("bias_master_p", i_master).vgs

    # Size the output device for g0 at V_LP, and its matched sources
    i_out = size_output(circuit, spec, point)
    devices["output_pmos"] = mirror(circuit, "output_pmos", "pmos", v_sg_pb, i_out, vds=vdd - FEEDBACK)
    devices["replica_nmos"] = devices["output_nmos"].copy()
    devices["replica_pmos"] = mirror(circuit, "replica_pmos", "pmos", v_sg_pb, i_out, vds=vdd - nodes["v_rep"])

    # Size the sources of the amplifier and the NL stage
    devices["tail"] = mirror(circuit, "tail", "pmos", v_sg_pb, spec.amp_tail, vds=vdd - nodes["v_tail"])
    devices["nl_sink"] = mirror(circuit, "nl_sink", "nmos", v_bias, point.i_nl, vds=nodes["v_nl"])
    size_amplifier(circuit, spec, point, nodes, sigma)

    # Size the LP stage and its bias
    size_limiter(Circuit(data, coldest, devices), spec, point, cold_nodes)
    size_lp_bias(circuit, point, v_bias, nodes)
    size_shift(circuit, point, v_bias, nodes)
    return {role: devices[role] for role in DEVICE_ROLES}


def mirror(circuit, role, kind, vgs, current, vds):
    """Return the device of a role that carries a current at a gate voltage, at the first length that is wide enough."""
    for length in MIRROR_LENGTHS:
        circuit.devices[role] = Device(kind, 1.0, length)
        if fit_width(circuit, role, lambda: circuit.lookup(role, vgs=vgs, vds=vds).id_per_w, current):
            return circuit.devices[role]
    raise SizingError(role, circuit.corner.name, f"{current:.3g} A needs a device narrower than {MIN_WIDTH} um at every length tried")


def fit_width(circuit, role, density, current, even=False):
    """Widen a role's device to carry a current, and return False when it would be narrower than the least width."""
    device = circuit.devices[role]
    for _ in range(LEVEL_PASSES):
        width = current / density()
        if width / finger_count(width, even) < MIN_WIDTH * 0.999:
            return False
        set_width(device, width, even)
    return True


def size_output(circuit, spec, point):
    """Size the output nMOS whose transconductance is g0 at V_LP, and return its current."""
    v_lp = spec.sizing["v_lp"]
    circuit.devices["output_nmos"] = Device("nmos", 1.0, MIRROR_LENGTHS[0])
    for _ in range(LEVEL_PASSES):
        i_out = point.g0 / circuit.lookup("output_nmos", vgs=v_lp, vds=FEEDBACK).gm_id
        if not fit_width(circuit, "output_nmos", lambda: circuit.lookup("output_nmos", vgs=v_lp, vds=FEEDBACK).id_per_w, i_out):
            raise SizingError("output_nmos", circuit.corner.name, f"g0 of {point.g0:.3g} S at V_LP {v_lp} V needs less than {MIN_WIDTH} um")
    return i_out


def size_amplifier(circuit, spec, point, nodes, sigma):
    """Choose the pair and load lengths nearest the point's gain, and their areas by the Pelgrom sum for an offset sigma."""
    choices = []
    for pair_length in AMPLIFIER_LENGTHS:
        for load_length in AMPLIFIER_LENGTHS:
            pair, load, gain = least_offset_area(circuit, nodes, pair_length, load_length, spec.amp_tail, sigma)
            choices.append((round(abs(math.log(gain / point.a_amp)), 3), pair.area + load.area, pair, load))
    _, _, circuit.devices["input_pair"], circuit.devices["mirror_load"] = min(choices, key=lambda choice: choice[:2])


def least_offset_area(circuit, nodes, pair_length, load_length, tail, sigma, shares=SPLIT_SHARES):
    """Return the pair and load of least total area whose Pelgrom sum meets an offset sigma, and their gain."""
    splits = [offset_split(circuit, nodes, pair_length, load_length, tail, sigma, share) for share in shares]
    return min(splits, key=lambda split: split[0].area + split[1].area)


def offset_split(circuit, nodes, pair_length, load_length, tail, sigma, share):
    """Return the pair and load that give the pair a share of the offset variance and the load the rest, and their gain."""
    devices = circuit.devices
    data = circuit.data
    devices["input_pair"] = Device("pmos", 4.0, pair_length, ng=2)
    devices["mirror_load"] = Device("nmos", 8.0, load_length, ng=2)
    for _ in range(LEVEL_PASSES):
        pair, load, gain = amplifier_points(circuit, tail, nodes)
        pair_area = 2 * referred(data.mismatch("pmos"), pair.gm_id, pair.gm_id) ** 2 / (share * sigma**2)
        load_area = 2 * referred(data.mismatch("nmos"), load.gm_id, pair.gm_id) ** 2 / ((1 - share) * sigma**2)
        set_width(devices["input_pair"], pair_area / pair_length, even=True)
        set_width(devices["mirror_load"], load_area / load_length, even=True)
    pair, load, gain = amplifier_points(circuit, tail, nodes)
    return devices["input_pair"].copy(), devices["mirror_load"].copy(), gain


def amplifier_points(circuit, tail, nodes):
    """Return the table points of the pair and of the output-side load, and the amplifier's gain."""
    pair = circuit.bias("input_pair", tail / 2, vds=nodes["v_tail"] - nodes["v_amp"], vsb=nodes["vdd"] - nodes["v_tail"])
    load = circuit.bias("mirror_load", tail / 2, vds=nodes["v_amp"] - nodes["v_x"], vsb=nodes["v_x"])
    return pair, load, pair.gm_id / (pair.gds_id + load.gds_id)


def offset_sigma(circuit, spec, nodes):
    """Return the Pelgrom sum of the pair's and the load's mismatch at the input, in V."""
    devices = circuit.devices
    data = circuit.data
    pair, load, _ = amplifier_points(circuit, spec.amp_tail, nodes)
    pair_part = referred(data.mismatch("pmos"), pair.gm_id, pair.gm_id) ** 2 * 2 / devices["input_pair"].area
    load_part = referred(data.mismatch("nmos"), load.gm_id, pair.gm_id) ** 2 * 2 / devices["mirror_load"].area
    return math.sqrt(pair_part + load_part)


def offset_scale(spec, data, sizing, levels):
    """Return the factor on the offset sigma that brings the worst corner to the offset bound.

    levels holds predict_levels of the sizing at each corner, by name. Each
    corner's systematic offset and its sigma times the allowance, three times
    over, must stay within offset_bound. The sigma is proportional to the
    target that the pair and load are sized for, so the factor is the least
    over the corners of the room that the systematic offset leaves over the
    room that the sigma takes.
    """
    bound = spec.sizing["offset_bound"]
    allowance = spec.sizing["offset_allowance"]
    factors = []
    for corner in spec.corners:
        figures, nodes = levels[corner.name]
        systematic = abs(figures["offset_mv"]) * 1e-3
        if systematic >= bound:
            raise SizingError("offset", corner.name, f"the systematic offset of {systematic * 1e3:.2f} mV leaves no room under the bound of {bound * 1e3:g} mV")
        sigma = offset_sigma(Circuit(data, corner, sizing.devices), spec, nodes)
        factors.append((bound - systematic) / (3 * allowance * sigma))
    return min(factors)


def referred(mismatch, gm_id, gm_id_input):
    """Return one device's current mismatch referred to the input pair's gate, in V um."""
    return math.hypot(mismatch.a_vt * gm_id, mismatch.a_beta) / gm_id_input


def limiter_parts(circuit, nodes):
    """Return the variances of ln(I_M0/I_LP) from M0 against its replica and from M2 against its copies.

    Read both at their gate voltages, since at ff_hot the drain leakage of M2
    lies above the channel current that its table point would need.
    """
    devices = circuit.devices
    data = circuit.data
    source = circuit.lookup("lp_source", vgs=nodes["v_sg_lp"], vds=nodes["vdd"] - nodes["v_lp"], vsb=0.0)
    limit = circuit.lookup("limiter", vgs=nodes["v_nr"] - nodes["v_s"], vds=nodes["v_lp"] - nodes["v_s"], vsb=nodes["v_s"])
    copies = devices["lp_source_copy"]
    source_part = referred(data.mismatch("pmos"), source.gm_id, 1.0) ** 2
    source_part *= 1 / devices["lp_source"].area + 1 / (copies.area * copies.copies)
    limit_part = referred(data.mismatch("nmos"), limit.gm_id, 1.0) ** 2
    limit_part *= 1 / devices["limiter"].area + 1 / devices["limiter_replica"].area
    return source_part, limit_part


def size_limiter(circuit, spec, point, nodes):
    """Size M2 and M0 so that ln(I_M0/I_LP) keeps the limit above I_LP at limit_sigmas at the coldest corner."""
    devices = circuit.devices
    share = (math.log(2) / spec.sizing["limit_sigmas"]) ** 2 / 2
    devices["lp_source"] = Device("pmos", LP_FINGERS * MIN_WIDTH, LP_LENGTH, ng=LP_FINGERS, stack=LP_SOURCE_STACK)
    devices["limiter"] = Device("nmos", LP_FINGERS * MIN_WIDTH, LP_LENGTH, ng=LP_FINGERS, stack=LIMITER_STACK)

    # Widen each group until its half of the variance meets the target
    for _ in range(LEVEL_PASSES):
        devices["limiter_replica"] = devices["limiter"].copy()
        devices["lp_source_copy"] = devices["lp_source"].copy()
        devices["lp_source_copy"].copies = LP_SOURCE_COPIES
        parts = limiter_parts(circuit, nodes)
        for role, part in zip(("lp_source", "limiter"), parts):
            device = devices[role]
            finger = snap_width(device.finger * part / share)
            device.w = round(max(finger, MIN_WIDTH) * LP_FINGERS, 4)
    devices["limiter_replica"] = devices["limiter"].copy()
    devices["lp_source_copy"] = devices["lp_source"].copy()
    devices["lp_source_copy"].copies = LP_SOURCE_COPIES
    devices["lp_follower"] = Device("pmos", MIN_WIDTH, min(length for length, stack in circuit.data.lengths("pmos") if stack == 1))


def size_lp_bias(circuit, point, v_bias, nodes):
    """Size the diode that sets I_LP from the small copy of IBIAS, and the timer source beside it."""
    devices = circuit.devices
    vdd = nodes["vdd"]
    v_sg = circuit.bias("lp_source", point.i_lp, vds=vdd - nodes["v_lp"]).vgs
    i_feed = circuit.current("lp_bias_n", v_bias, vds=vdd - v_sg)
    devices["lp_bias_p"] = Device("pmos", 1.0, LP_BIAS_LENGTH)
    if not fit_width(circuit, "lp_bias_p", lambda: circuit.lookup("lp_bias_p", vgs=v_sg, vds=v_sg).id_per_w, i_feed, even=True):
        raise SizingError("lp_bias_p", circuit.corner.name, f"I_LP of {point.i_lp:.3g} A needs a bias diode narrower than {MIN_WIDTH} um")

    # Keep the timer at half the bias diode's current
    device = devices["lp_bias_p"]
    fingers = device.ng // 2
    devices["timer_source"] = Device("pmos", round(device.finger * fingers, 4), LP_BIAS_LENGTH, ng=fingers)


def size_shift(circuit, point, v_bias, nodes):
    """Size the source-shift diode so that V_LP0 minus V_E0 is the point's shift at the reference corner.

    The diode carries the shift current and also I_LP through M0 and twice
    I_LP through the replica, which return into V_S.
    """
    devices = circuit.devices
    vdd = nodes["vdd"]
    i_feed = circuit.current("shift_feed_n", v_bias, vds=vdd - nodes["v_sg_shift"])
    v_feed = circuit.diode("shift_feed_p", i_feed).vgs
    ratio = nodes["limit_ratio"]
    v_source = nodes["v_lp"] - point.shift - circuit.corner.thermal_voltage * math.log(ratio / (ratio - 1))
    i_diode = circuit.current("shift_source", v_feed, vds=vdd - v_source) + 3 * point.i_lp
    devices["shift_diode"] = Device("nmos", 1.0, SHIFT_DIODE_LENGTH)
    if not fit_width(circuit, "shift_diode", lambda: circuit.lookup("shift_diode", vgs=v_source, vds=v_source).id_per_w, i_diode):
        raise SizingError("shift_diode", circuit.corner.name, f"V_S of {v_source:.3f} V needs a diode narrower than {MIN_WIDTH} um")


def centre_balance(spec, data, sizing):
    """Widen the load diode so that V_AMP minus the balanced output is centred over the corners, and return it.

    Only the balanced output depends on the load diode, so V_AMP and the tail
    current of each corner are predicted once.
    """
    device = sizing.devices["load_diode"]
    corners = []
    for corner in spec.corners:
        nodes = predict_levels(spec, data, sizing, corner)[1]
        corners.append((Circuit(data, corner, sizing.devices), nodes["v_amp"], nodes["i_tail"]))

    def spread(log_width):
        set_width(device, math.exp(log_width))
        balances = [v_amp - balanced_output(circuit, i_tail) for circuit, v_amp, i_tail in corners]
        return max(balances) + min(balances)

    # Bisect on the log of the width, since V_X falls as the diode widens
    try:
        log_width = bisect(spread, math.log(MIN_WIDTH), math.log(LOAD_DIODE_WIDEST), BALANCE_STEPS)
    except ValueError as error:
        raise SizingError("load_diode", None, f"no width from {MIN_WIDTH} to {LOAD_DIODE_WIDEST:g} um centres amp_balance_v ({error})") from None
    set_width(device, math.exp(log_width))
    return device


def balanced_output(circuit, i_tail):
    """Return the amplifier's balanced output, the load diode's V_X plus the mirror diode's gate-source voltage."""
    v_x = circuit.diode("load_diode", i_tail).vgs
    return v_x + circuit.diode("mirror_load", i_tail / 2, vsb=v_x).vgs


def bisect(function, low, high, steps):
    """Return the upper end of the bracket of a rising function's zero after a number of halvings."""
    at_low, at_high = function(low), function(high)
    if at_low > 0 or at_high < 0:
        raise ValueError(f"the function is {at_low:.3g} at {low:.3g} and {at_high:.3g} at {high:.3g}, no rising zero between")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return high


def square_units(capacitance, per_area, per_perimeter, role):
    """Return the fewest equal square units, at most MAX_CAP_EDGE on a side, that give a capacitance."""
    unit_most = per_area * MAX_CAP_EDGE**2 + per_perimeter * 4 * MAX_CAP_EDGE
    units = max(1, math.ceil(capacitance / unit_most - 1e-9))
    share = capacitance / units

    # Solve per_area a^2 + 4 per_perimeter a = share for the edge a
    edge = (-4 * per_perimeter + math.sqrt((4 * per_perimeter) ** 2 + 4 * per_area * share)) / (2 * per_area)
    edge = round(edge / CAP_STEP) * CAP_STEP
    if edge < MIN_CAP_EDGE:
        raise SizingError(role, None, f"{capacitance:.3g} F needs a unit of {edge:.1f} um, below the {MIN_CAP_EDGE} um that DRC allows")
    return Capacitor(round(edge, 2), round(edge, 2), units)


# Predictions

def predict_levels(spec, data, sizing, corner):
    """Return the DC levels, currents and headroom of the sized block at one corner, and its node voltages."""
    circuit = Circuit(data, corner, sizing.devices)
    vdd = corner.supply

    # Bias references
    v_bias = circuit.diode("bias_diode", spec.ibias).vgs
    v_sg_pb = 0.8
    for _ in range(LEVEL_PASSES):
        i_master = circuit.current("bias_master_n", v_bias, vds=vdd - v_sg_pb)
        v_sg_pb = circuit.diode("bias_master_p", i_master).vgs

    # Output branch and V_LP
    i_out = circuit.current("output_pmos", v_sg_pb, vds=vdd - FEEDBACK)
    output = circuit.bias("output_nmos", i_out, vds=FEEDBACK)
    v_lp = output.vgs

    # I_LP through its bias diode
    v_sg_lp = 0.45
    for _ in range(LEVEL_PASSES):
        i_feed = circuit.current("lp_bias_n", v_bias, vds=vdd - v_sg_lp)
        v_sg_lp = circuit.diode("lp_bias_p", i_feed).vgs
    i_lp = circuit.current("lp_source", v_sg_lp, vds=vdd - v_lp)

    # Source shift, the limiter replica at twice I_LP, and node E
    v_sg_shift = 0.5
    for _ in range(LEVEL_PASSES):
        i_shift_feed = circuit.current("shift_feed_n", v_bias, vds=vdd - v_sg_shift)
        v_sg_shift = circuit.diode("shift_feed_p", i_shift_feed).vgs
    v_s, v_nr = 0.3, 0.8
    for _ in range(LEVEL_PASSES):
        i_shift = circuit.current("shift_source", v_sg_shift, vds=vdd - v_s)
        i_copy = circuit.current("lp_source_copy", v_sg_lp, vds=vdd - v_nr)
        v_s = circuit.diode("shift_diode", i_shift + i_lp + i_copy).vgs
        v_nr = v_s + circuit.diode("limiter_replica", i_copy, vsb=v_s).vgs

    # Hold E at V_LP, as the op bench's probe does, to read M0's saturated current
    i_limit = circuit.current("limiter", v_nr - v_s, vds=v_lp - v_s, vsb=v_s)
    limit_ratio = i_limit / i_lp
    if limit_ratio <= 1:
        raise SizingError("limit_ratio", corner.name, f"M0's limit is {limit_ratio:.3f} of I_LP, so M1 cannot carry I_LP")
    v_e = v_s + corner.thermal_voltage * math.log(limit_ratio / (limit_ratio - 1))

    # NL stage
    follower = circuit.bias("lp_follower", i_lp, vds=v_lp - v_e)
    v_nl = v_lp - follower.vgs
    i_nl = circuit.current("nl_sink", v_bias, vds=v_nl)
    nl_follower = circuit.bias("nl_follower", i_nl, vds=vdd - v_nl, vsb=v_nl)
    v_amp = v_nl + nl_follower.vgs

    # Take each follower's gain from its gm, its body effect and the drain conductances at its source.
    # The NL follower's V_GS is read with its source moved, so that the step carries the body effect
    # and its own drain conductance together. M1 sits in its own well tied to its source, so it has
    # no body effect.
    nl_sink = circuit.bias("nl_sink", i_nl, vds=v_nl)
    follower_vgs = [
        circuit.bias("nl_follower", i_nl, vds=vdd - v_nl - step, vsb=v_nl + step).vgs
        for step in (-SOURCE_STEP, SOURCE_STEP)
    ]
    source_slope = (follower_vgs[1] - follower_vgs[0]) / (2 * SOURCE_STEP)
    nl_gain = 1 / (1 + source_slope + nl_sink.gds_id / nl_follower.gm_id)
    lp_source = circuit.lookup("lp_source", vgs=v_sg_lp, vds=vdd - v_lp)
    lp_gain = follower.gm_id / (follower.gm_id + follower.gds_id + lp_source.gds_id)

    # Amplifier, with the loop holding SENSE at REF
    v_tail = REFERENCE + 0.8
    v_x = 0.5
    for _ in range(LEVEL_PASSES):
        i_tail = circuit.current("tail", v_sg_pb, vds=vdd - v_tail)
        v_x = circuit.diode("load_diode", i_tail).vgs
        nodes = {"vdd": vdd, "v_tail": v_tail, "v_amp": v_amp, "v_x": v_x}
        pair, load, gain = amplifier_points(circuit, i_tail, nodes)
        v_tail = REFERENCE + pair.vgs
    v_bal = balanced_output(circuit, i_tail)

    # Supply current, IBIAS included
    v_rep = circuit.diode("replica_nmos", i_out).vgs
    i_replica = circuit.current("replica_pmos", v_sg_pb, vds=vdd - v_rep)
    idd = spec.ibias + i_master + i_tail + i_nl + i_out + i_replica + i_feed + i_shift_feed + i_shift + i_lp + i_copy

    figures = {
        "idd_ua": idd * 1e6,
        "offset_mv": -(v_amp - v_bal) / gain * 1e3,
        "a_amp": gain,
        "g0_us": output.gm_id * i_out * 1e6,
        "v_amp": v_amp,
        "v_bal": v_bal,
        "amp_balance_v": v_amp - v_bal,
        "v_nl": v_nl,
        "v_lp": v_lp,
        "v_e": v_e,
        "v_s": v_s,
        "lp_shift_v": v_lp - v_e,
        "hr_tail_v": vdd - v_tail - SATURATION,
        "hr_pair_v": v_tail - v_amp - SATURATION,
        "hr_load_v": v_amp - v_x - SATURATION,
        "hr_nl_sink_v": v_nl - SATURATION,
        "hr_m1_v": v_lp - v_e - SATURATION,
        "hr_m2_v": vdd - v_lp - SATURATION,
        "hr_out_n_v": FEEDBACK - SATURATION,
        "hr_out_p_v": vdd - FEEDBACK - SATURATION,
        "i_lp_pa": i_lp * 1e12,
        "i_nl_na": i_nl * 1e9,
        "limit_ratio": limit_ratio,
        "nl_gain": nl_gain,
        "lp_gain": lp_gain,
    }
    nodes.update(
        v_sg_pb=v_sg_pb, v_sg_lp=v_sg_lp, v_sg_shift=v_sg_shift, v_tail=v_tail, v_amp=v_amp, v_x=v_x, v_nl=v_nl,
        v_lp=v_lp, v_s=v_s, v_nr=v_nr, v_rep=v_rep, limit_ratio=limit_ratio, i_tail=i_tail,
    )
    return figures, nodes


def node_e_capacitance(circuit, nodes, i_lp, shift):
    """Return node E's capacitance to fixed nodes and M1's gate-drain capacitance, in F.

    E swings from V_E0 to V_LP, so both drains are read half way, or at the
    tables' lowest drain voltage where the shift is small. M0's gate
    N_R holds still and counts as fixed. M1's drain junction goes to its own
    well at V_LP, and its charge leaves C2 only as E falls back through M0
    after V_LP has passed its lowest point, so it is left out. M1's gate-drain
    overlap also takes V_NL's fall.
    """
    devices = circuit.devices
    drain = max(shift / 2, LEAST_DRAIN_V)
    follower = circuit.bias("lp_follower", i_lp, vds=drain)
    limiter = circuit.lookup("limiter", vgs=nodes["v_nr"] - nodes["v_s"], vds=drain, vsb=nodes["v_s"])
    follower_width = devices["lp_follower"].w * devices["lp_follower"].copies
    limiter_width = devices["limiter"].w * devices["limiter"].copies
    return limiter.cdd_per_w * limiter_width, follower.cgd_per_w * follower_width


def predict_corner(spec, data, sizing, corner):
    """Return the predicted figures of the sized block at one corner, with its slew rate and mismatch sigmas.

    Node E carries the capacitance of its devices only, since the schematic
    that the benches simulate has no wiring.
    """
    figures, nodes = predict_levels(spec, data, sizing, corner)
    circuit = Circuit(data, corner, sizing.devices)
    per_area, per_perimeter = data.cmim(corner.name)
    c1 = sizing.capacitors["c1"].capacitance(per_area, per_perimeter)
    figures["k_v_per_us"] = figures["i_nl_na"] * 1e-9 / c1 * 1e-6
    figures["c1_pf"] = c1 * 1e12
    figures["c2_pf"] = sizing.capacitors["c2"].capacitance(per_area, per_perimeter) * 1e12
    c_e, c_miller = node_e_capacitance(circuit, nodes, figures["i_lp_pa"] * 1e-12, figures["lp_shift_v"])
    figures["c_e_ff"] = c_e * 1e15
    figures["c_miller_ff"] = c_miller * 1e15

    # Add the Pelgrom sums of the offset and of ln(I_M0/I_LP)
    figures["offset_sigma_mv"] = offset_sigma(circuit, spec, nodes) * 1e3
    figures["limit_ratio_ln_sigma"] = math.sqrt(sum(limiter_parts(circuit, nodes)))

    # Put the realised gain, currents, capacitors and shift into the engine's loop and pulse model
    values = model.CornerValues(
        a_amp=figures["a_amp"],
        g0=figures["g0_us"] * 1e-6,
        i_nl=figures["i_nl_na"] * 1e-9,
        c1=c1,
        i_lp=figures["i_lp_pa"] * 1e-12,
        c2=figures["c2_pf"] * 1e-12,
        shift=figures["lp_shift_v"],
        c_e=c_e,
        nl_gain=figures["nl_gain"],
        lp_gain=figures["lp_gain"],
        limit_ratio=figures["limit_ratio"],
        c_miller=c_miller,
        swing=nodes["v_amp"] - nodes["v_x"],
    )
    for row in model.figure_rows(spec, corner, values, model.constraint_bounds(spec)):
        if row.figure in LOOP_FIGURES:
            figures[LOOP_FIGURES[row.figure]] = row.value / row.scale
    return figures

def check_levels(predicted):
    """Raise SizingError for the first level that leaves its bound, corner by corner."""
    for corner, levels in predicted.items():
        for name, (least, most) in LEVEL_BOUNDS.items():
            if name not in levels:
                raise SizingError(name, corner, "not predicted")
            value = levels[name]
            if math.isnan(value):
                raise SizingError(name, corner, "could not be predicted")
            if least is not None and value < least:
                raise SizingError(name, corner, f"{value:.3f} V is {least - value:.3f} V below its least of {least:g} V")
            if most is not None and value > most:
                raise SizingError(name, corner, f"{value:.3f} V is {value - most:.3f} V above its most of {most:g} V")


# Sizes file

def round_figure(value):
    """Return a value to FIGURE_DIGITS significant digits, so the file is stable byte for byte."""
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{FIGURE_DIGITS}g}")


def sizes_document(sizing):
    """Return the sizes file's content as a dictionary, without its first line."""
    point = {name: round_figure(value) for name, value in vars(sizing.point).items() if value is not None}
    return {
        "spec": sizing.spec_path,
        "point": point,
        "devices": {role: device.as_dict() for role, device in sizing.devices.items()},
        "capacitors": {role: sizing.capacitors[role].as_dict() for role in CAPACITOR_ROLES},
        "predicted": {
            corner: {name: round_figure(value) for name, value in levels.items()}
            for corner, levels in sizing.predicted.items()
        },
    }


def write_sizes(path, sizing):
    """Write the sizes file, its first line saying that Kaolin generated it."""
    notice = GENERATED.format(spec=sizing.spec_path) + " Edit the specification and run make, not this file."
    body = json.dumps(sizes_document(sizing), indent=2)
    text = "{" + json.dumps("generated") + ": " + json.dumps(notice) + ",\n" + body[2:] + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def format_table(headers, rows):
    """Return rows as a plain text table with aligned columns."""
    widths = [max(len(str(row[index])) for row in [headers] + rows) for index in range(len(headers))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def format_sizing(sizing):
    """Return the device table and the predicted figures as text."""
    rows = []
    for role, device in sizing.devices.items():
        rows.append([role, device.type, f"{device.w:g}", f"{device.l:g}", device.ng, device.stack, device.copies])
    for role, capacitor in sizing.capacitors.items():
        rows.append([role, "cap_cmim", f"{capacitor.w:g}", f"{capacitor.l:g}", "", "", capacitor.units])
    text = format_table(["role", "type", "w_um", "l_um", "ng", "stack", "copies"], rows)

    corners = list(sizing.predicted)
    names = list(next(iter(sizing.predicted.values())))
    figures = [[name] + [f"{sizing.predicted[corner][name]:.4g}" for corner in corners] for name in names]
    return text + "\n\n" + format_table(["figure"] + corners, figures)
