"""Device sizing"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from kaolin.model import coldest_corner, reference_corner
from kaolin.tables import TableError

# Roles of the sizes file, in the order of the netlist
DEVICE_ROLES = (
    "tail", "input_pair", "mirror_load", "load_diode",
    "nl_follower", "nl_sink",
    "lp_follower", "lp_source", "lp_source_copy", "limiter", "limiter_replica", "shift_diode",
    "output_nmos", "output_pmos",
    "replica_pmos", "replica_nmos", "precharge_switch", "replica_switch", "timer_source",
    "timer_inverter_p", "timer_inverter_n", "boost_lp_switch", "boost_lp", "boost_limit_switch", "boost_limit",
    "bias_diode", "bias_master_n", "bias_master_p", "lp_bias_n", "lp_bias_p", "shift_feed_n", "shift_feed_p",
    "shift_source",
)
CAPACITOR_ROLES = ("c1", "c2", "timer")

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
WIDTH_STEP = 0.05
MIN_WIDTH = 0.3
MAX_FINGER = 4.0
CAP_STEP = 0.1
MIN_CAP_EDGE = 5.0
MAX_CAP_EDGE = 36.0

# Fixed lengths of the plan's stages, in um
MIRROR_LENGTH = 4.0
MIRROR_LENGTHS = (MIRROR_LENGTH, 10.0)
AMPLIFIER_LENGTHS = (1.0, 2.0, 4.0)
LP_LENGTH = 10.0
LP_SOURCE_STACK = 2
LIMITER_STACK = 3
LP_FINGERS = 2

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
SHIFT_DIODE_LENGTH = 1.0
LOAD_DIODE_LENGTH = 1.0
MAX_LOAD_DIODE = 400.0
LP_BIAS_LENGTH = 1.0

# Shares of the offset variance given to the input pair
SPLIT_SHARES = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

# Bisection steps of the balance search
BALANCE_STEPS = 40
LEVEL_PASSES = 4

# Significant digits of the predicted figures in the sizes file
FIGURE_DIGITS = 4
BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15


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


def thermal_voltage(corner):
    """Return k T / q at a corner."""
    return BOLTZMANN_OVER_Q * (corner.temperature + ZERO_CELSIUS)


def snap_width(width):
    """Return a finger width on the drawing step, at least the kit's least width."""
    return max(MIN_WIDTH, round(width / WIDTH_STEP) * WIDTH_STEP)


def finger_count(width, even=False):
    """Return the fingers of a device so that none is wider than MAX_FINGER."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    if even and count % 2:
        count += 1
    return count


class Circuit:
    """Reads the tables for one set of devices and one corner."""

    def __init__(self, data, corner, devices):
        self.data = data
        self.corner = corner
        self.devices = devices

    def lookup(self, role, **bias):
        """Return the table point of a role's device, naming the role on a table error."""
        device = self.devices[role]
        bias = dict(bias)
        bias["vds"] = swept_drain(self.data, device.type, self.corner.name, bias.get("vds", 1.0))
        try:
            return self.data.point(device.type, self.corner.name, w=device.finger, l=device.l, stack=device.stack, **bias)
        except TableError as error:
            raise SizingError(role, self.corner.name, f"outside the device tables ({error})") from None

    def current(self, role, vgs, vsb=0.0, vds=1.0):
        """Return the drain current of all copies of a role at a gate voltage."""
        device = self.devices[role]
        return self.lookup(role, vgs=vgs, vsb=vsb, vds=vds).id_per_w * device.w * device.copies

    def bias(self, role, current, vsb=0.0, vds=None):
        """Return the table point of a role carrying a current, a diode when vds is None."""
        device = self.devices[role]
        density = current / (device.w * device.copies)
        if vds is not None:
            return self.lookup(role, id_per_w=density, vsb=vsb, vds=vds)

        # Settle a diode's drain voltage on its own gate voltage
        vgs = 1.0
        for _ in range(LEVEL_PASSES):
            point = self.lookup(role, id_per_w=density, vsb=vsb, vds=vgs)
            vgs = point.vgs
        return point


def swept_drain(data, kind, corner, vds):
    """Return V_DS within the tables' sweep.

    A saturated device beyond the sweep is read at its nearest swept V_DS,
    since its current then changes only through gds.
    """
    swept = data.table(kind, corner).vds
    return min(max(vds, float(swept[0])), float(swept[-1]))


def size(spec, point, data):
    """Return the device sizes of a design point at the reference corner, with predictions at every corner."""
    reference = reference_corner(spec.corners)
    devices = {role: Device(*values[:3], ng=values[3]) for role, values in FIXED.items()}
    devices["boost_limit"].copies = BOOST_LIMIT_COPIES
    circuit = Circuit(data, reference, devices)

    # Read the bias references
    v_bias = circuit.bias("bias_diode", spec.ibias).vgs
    i_master = circuit.current("bias_master_n", v_bias, vds=spec.supply / 2)
    v_pb = circuit.bias("bias_master_p", i_master).vgs

    # Size the mirrored sources
    devices["nl_sink"] = mirror(circuit, "nl_sink", "nmos", v_bias, point.i_nl)
    devices["tail"] = mirror(circuit, "tail", "pmos", v_pb, spec.amp_tail)

    # Size the output device for g0 at V_LP
    devices["output_nmos"], i_out = output_device(circuit, spec, point)
    devices["output_pmos"] = mirror(circuit, "output_pmos", "pmos", v_pb, i_out, vds=spec.supply - FEEDBACK)
    devices["replica_pmos"] = Device(**devices["output_pmos"].as_dict())
    devices["replica_nmos"] = Device(**devices["output_nmos"].as_dict())

    # Size the pair and the load for gain and offset
    size_amplifier(circuit, spec, point, data)

    # Size the LP stage for the limiter budget
    size_limiter(circuit, spec, point, data)
    size_lp_bias(circuit, point, v_bias)
    size_shift(circuit, spec, point, v_bias)

    # Centre the balanced output on V_AMP over the corners
    devices["load_diode"] = Device("nmos", MIN_WIDTH, LOAD_DIODE_LENGTH)
    centre_balance(spec, data, devices, point)

    # Draw the capacitors
    per_area, per_perimeter = data.cmim(reference.name)
    capacitors = {
        "c1": square_units(point.c1, per_area, per_perimeter, "c1"),
        "c2": square_units(point.c2, per_area, per_perimeter, "c2"),
        "timer": Capacitor(TIMER_EDGE, TIMER_EDGE),
    }

    sizing = Sizing(spec.path, point, {role: devices[role] for role in DEVICE_ROLES}, capacitors)
    sizing.predicted = {corner.name: predict_corner(spec, data, sizing, corner) for corner in spec.corners}
    add_mismatch(spec, data, sizing)
    return sizing


def mirror(circuit, role, kind, vgs, current, vds=1.0):
    """Return the device of a role that carries a current at a gate voltage, lengthened until it is wide enough."""
    for length in MIRROR_LENGTHS:
        circuit.devices[role] = Device(kind, 1.0, length)
        device = fit_width(circuit, role, lambda: circuit.lookup(role, vgs=vgs, vds=vds).id_per_w, current)
        if device is not None:
            return device
    raise SizingError(role, circuit.corner.name, f"{current:.3g} A needs a device narrower than {MIN_WIDTH} um at every length tried")


def fit_width(circuit, role, density, current, fingers=None, even=False):
    """Return the role's device widened to carry a current, or None when it would be narrower than the least width."""
    device = circuit.devices[role]
    for _ in range(LEVEL_PASSES):
        width = current / density()
        ng = fingers or finger_count(width, even)
        if width / ng < MIN_WIDTH * 0.999:
            return None
        device.ng = ng
        device.w = round(snap_width(width / ng) * ng, 4)
    return device


def output_device(circuit, spec, point):
    """Return the output nMOS whose transconductance is g0 at V_LP, and its current."""
    devices = circuit.devices
    v_lp = spec.sizing["v_lp"]
    devices["output_nmos"] = Device("nmos", 1.0, MIRROR_LENGTH)
    for _ in range(LEVEL_PASSES):
        i_out = point.g0 / circuit.lookup("output_nmos", vgs=v_lp, vds=FEEDBACK).gm_id
        device = fit_width(circuit, "output_nmos", lambda: circuit.lookup("output_nmos", vgs=v_lp, vds=FEEDBACK).id_per_w, i_out)
        if device is None:
            raise SizingError("output_nmos", circuit.corner.name, f"g0 of {point.g0:.3g} S at V_LP {v_lp} V needs less than {MIN_WIDTH} um")
    return devices["output_nmos"], i_out


def size_amplifier(circuit, spec, point, data):
    """Choose the pair and load lengths nearest the point's gain, and their areas by the Pelgrom sum."""
    devices = circuit.devices
    best = None
    for pair_length in AMPLIFIER_LENGTHS:
        for load_length in AMPLIFIER_LENGTHS:
            pair, load, gain = least_offset_area(circuit, spec, data, pair_length, load_length)
            distance = abs(math.log(gain / point.a_amp))
            area = pair.area + load.area
            key = (round(distance, 3), area)
            if best is None or key < best[0]:
                best = (key, pair, load)
    devices["input_pair"], devices["mirror_load"] = best[1], best[2]


def least_offset_area(circuit, spec, data, pair_length, load_length):
    """Return the pair and load of least total area whose Pelgrom sum meets the offset target, and their gain."""
    devices = circuit.devices
    half = spec.amp_tail / 2
    sigma = spec.sizing["offset_sigma"]
    best = None
    for share in SPLIT_SHARES:
        devices["input_pair"] = Device("pmos", 4.0, pair_length, ng=2)
        devices["mirror_load"] = Device("nmos", 8.0, load_length, ng=2)

        # Give the pair a share of the offset variance and the load the rest
        for _ in range(LEVEL_PASSES):
            pair = circuit.bias("input_pair", half, vsb=1.0, vds=1.0)
            load = circuit.bias("mirror_load", half, vsb=0.5)
            set_area(devices["input_pair"], 2 * referred(data.mismatch("pmos"), pair.gm_id, pair.gm_id) ** 2 / (share * sigma**2))
            set_area(devices["mirror_load"], 2 * referred(data.mismatch("nmos"), load.gm_id, pair.gm_id) ** 2 / ((1 - share) * sigma**2))

        pair = circuit.bias("input_pair", half, vsb=1.0, vds=1.0)
        load = circuit.bias("mirror_load", half, vsb=0.5)
        gain = pair.gm_id / (pair.gds_id + load.gds_id)
        area = devices["input_pair"].area + devices["mirror_load"].area
        if best is None or area < best[0]:
            best = (area, Device(**devices["input_pair"].as_dict()), Device(**devices["mirror_load"].as_dict()), gain)
    return best[1], best[2], best[3]


def referred(mismatch, gm_id, gm_id_input):
    """Return one device's current mismatch referred to the input pair's gate, in V um."""
    return math.hypot(mismatch.a_vt * gm_id, mismatch.a_beta) / gm_id_input


def set_area(device, area):
    """Widen a device at its length to a gate area, in an even number of fingers."""
    width = area / (device.l * device.stack)
    ng = finger_count(width, even=True)
    device.ng = ng
    device.w = round(snap_width(width / ng) * ng, 4)


def size_limiter(circuit, spec, point, data):
    """Size M2 and M0 so that ln(I_M0/I_LP) keeps the limit above I_LP at limit_sigmas at the coldest corner."""
    devices = circuit.devices
    cold = Circuit(data, coldest_corner(spec.corners), devices)
    target = math.log(2) / spec.sizing["limit_sigmas"] / math.sqrt(2)
    for role, kind, stack in (("lp_source", "pmos", LP_SOURCE_STACK), ("limiter", "nmos", LIMITER_STACK)):
        devices[role] = Device(kind, LP_FINGERS * MIN_WIDTH, LP_LENGTH, ng=LP_FINGERS, stack=stack)
    devices["limiter_replica"] = Device(**devices["limiter"].as_dict())
    devices["lp_source_copy"] = Device(**devices["lp_source"].as_dict())

    # Widen each group until its part of the spread meets the target
    for _ in range(LEVEL_PASSES):
        source = cold.bias("lp_source", point.i_lp, vds=1.0)
        limit = cold.bias("limiter", 2 * point.i_lp, vsb=0.3, vds=0.3)
        source_area = 1.5 * math.hypot(data.mismatch("pmos").a_vt * source.gm_id, data.mismatch("pmos").a_beta) ** 2 / target**2
        limit_area = 2 * math.hypot(data.mismatch("nmos").a_vt * limit.gm_id, data.mismatch("nmos").a_beta) ** 2 / target**2
        for role, area in (("lp_source", source_area), ("limiter", limit_area)):
            device = devices[role]
            finger = snap_width(area / (device.l * device.stack * LP_FINGERS))
            device.w = round(finger * LP_FINGERS, 4)
        devices["limiter_replica"] = Device(**devices["limiter"].as_dict())
        devices["lp_source_copy"] = Device(**devices["lp_source"].as_dict())
        devices["lp_source_copy"].copies = 2

    devices["lp_follower"] = Device("pmos", MIN_WIDTH, min(length for length, stack in data.lengths("pmos") if stack == 1))


def size_lp_bias(circuit, point, v_bias):
    """Size the diode that sets I_LP from the small copy of IBIAS, and the timer source beside it."""
    devices = circuit.devices
    i_feed = circuit.current("lp_bias_n", v_bias, vds=1.0)
    v_source = circuit.bias("lp_source", point.i_lp, vds=1.0).vgs
    devices["lp_bias_p"] = Device("pmos", 1.0, LP_BIAS_LENGTH)
    device = fit_width(circuit, "lp_bias_p", lambda: circuit.lookup("lp_bias_p", vgs=v_source, vds=v_source).id_per_w, i_feed, even=True)
    if device is None:
        raise SizingError("lp_bias_p", circuit.corner.name, f"I_LP of {point.i_lp:.3g} A needs a bias diode narrower than {MIN_WIDTH} um")

    # Keep the timer at half the bias diode's current
    fingers = device.ng // 2
    devices["timer_source"] = Device("pmos", round(device.finger * fingers, 4), LP_BIAS_LENGTH, ng=fingers)


def size_shift(circuit, spec, point, v_bias):
    """Size the source-shift diode so that V_LP0 minus V_E0 is the point's shift at the reference corner."""
    devices = circuit.devices
    i_feed = circuit.current("shift_feed_n", v_bias, vds=1.0)
    v_feed = circuit.bias("shift_feed_p", i_feed).vgs
    i_shift = circuit.current("shift_source", v_feed, vds=spec.supply - 0.5)
    v_source = spec.sizing["v_lp"] - point.shift - thermal_voltage(circuit.corner) * math.log(2)
    devices["shift_diode"] = Device("nmos", 1.0, SHIFT_DIODE_LENGTH)
    device = fit_width(circuit, "shift_diode", lambda: circuit.lookup("shift_diode", vgs=v_source, vds=v_source).id_per_w, i_shift)
    if device is None:
        raise SizingError("shift_diode", circuit.corner.name, f"V_S of {v_source:.3f} V needs a diode narrower than {MIN_WIDTH} um")


def centre_balance(spec, data, devices, point):
    """Widen the load diode so that V_AMP minus the balanced output is centred over the corners."""
    sizing = Sizing(spec.path, point, devices, {})

    def spread(width):
        devices["load_diode"].ng = finger_count(width)
        devices["load_diode"].w = round(snap_width(width / devices["load_diode"].ng) * devices["load_diode"].ng, 4)
        levels = [predict_levels(spec, data, sizing, corner)["amp_balance_v"] for corner in spec.corners]
        return max(levels) + min(levels)

    # Bisect on the log of the width, since V_X falls as the diode widens
    low, high = math.log(MIN_WIDTH), math.log(MAX_LOAD_DIODE)
    if spread(math.exp(low)) > 0:
        spread(math.exp(low))
        return
    if spread(math.exp(high)) < 0:
        return
    for _ in range(BALANCE_STEPS):
        middle = (low + high) / 2
        if spread(math.exp(middle)) < 0:
            low = middle
        else:
            high = middle
    spread(math.exp(high))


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
    """Return the DC levels, currents and headroom of the sized block at one corner."""
    circuit = Circuit(data, corner, sizing.devices)
    vdd = corner.supply
    levels = {}

    # Bias references
    v_bias = circuit.bias("bias_diode", spec.ibias).vgs
    v_pb = vdd
    i_master = spec.ibias
    for _ in range(LEVEL_PASSES):
        i_master = circuit.current("bias_master_n", v_bias, vds=v_pb)
        v_pb = vdd - circuit.bias("bias_master_p", i_master).vgs
    v_sg_pb = vdd - v_pb

    # Output branch and V_LP
    i_out = circuit.current("output_pmos", v_sg_pb, vds=vdd - FEEDBACK)
    output = circuit.bias("output_nmos", i_out, vds=FEEDBACK)
    v_lp = output.vgs

    # I_LP through its bias diode
    i_feed = circuit.current("lp_bias_n", v_bias, vds=1.0)
    v_sg_lp = circuit.bias("lp_bias_p", i_feed).vgs
    i_lp = circuit.current("lp_source", v_sg_lp, vds=vdd - v_lp)

    # Source shift and node E
    i_shift_feed = circuit.current("shift_feed_n", v_bias, vds=1.0)
    v_sg_shift = circuit.bias("shift_feed_p", i_shift_feed).vgs
    v_s = 0.3
    for _ in range(LEVEL_PASSES):
        i_shift = circuit.current("shift_source", v_sg_shift, vds=vdd - v_s)
        v_s = circuit.bias("shift_diode", i_shift).vgs

    # Limiter replica at twice I_LP, and M0 saturated with E held at V_LP
    i_copy = circuit.current("lp_source_copy", v_sg_lp, vds=1.0)
    replica = circuit.bias("limiter_replica", i_copy, vsb=v_s)
    i_limit = circuit.current("limiter", replica.vgs, vsb=v_s, vds=v_lp - v_s)
    limit_ratio = i_limit / i_lp
    v_e = v_s + thermal_voltage(corner) * math.log(limit_ratio / (limit_ratio - 1)) if limit_ratio > 1 else math.nan

    # NL stage
    v_nl = v_lp - circuit.bias("lp_follower", i_lp, vds=max(v_lp - v_e, 0.05)).vgs
    i_nl = circuit.current("nl_sink", v_bias, vds=max(v_nl, 0.05))
    v_amp = v_nl
    for _ in range(LEVEL_PASSES):
        v_amp = v_nl + circuit.bias("nl_follower", i_nl, vsb=v_nl, vds=vdd - v_nl).vgs

    # Amplifier, with the loop holding SENSE at REF
    i_tail = spec.amp_tail
    v_tail = REFERENCE + 0.8
    for _ in range(LEVEL_PASSES):
        i_tail = circuit.current("tail", v_sg_pb, vds=vdd - v_tail)
        pair = circuit.bias("input_pair", i_tail / 2, vsb=vdd - v_tail, vds=max(v_tail - v_amp, 0.05))
        v_tail = REFERENCE + pair.vgs
    v_x = circuit.bias("load_diode", i_tail).vgs
    load = circuit.bias("mirror_load", i_tail / 2, vsb=v_x)
    v_bal = v_x + load.vgs
    gain = pair.gm_id / (pair.gds_id + load.gds_id)

    # Supply current, IBIAS included
    i_replica = circuit.current("replica_pmos", v_sg_pb, vds=vdd - v_lp)
    idd = spec.ibias + i_master + i_tail + i_nl + i_out + i_replica + i_feed + i_shift_feed + i_shift + 3 * i_lp

    levels.update(
        idd_ua=idd * 1e6,
        offset_mv=-(v_amp - v_bal) / gain * 1e3,
        a_amp=gain,
        g0_us=output.gm_id * i_out * 1e6,
        v_amp=v_amp,
        v_bal=v_bal,
        amp_balance_v=v_amp - v_bal,
        v_nl=v_nl,
        v_lp=v_lp,
        v_e=v_e,
        v_s=v_s,
        lp_shift_v=v_lp - v_e,
        hr_tail_v=vdd - v_tail - SATURATION,
        hr_pair_v=v_tail - v_amp - SATURATION,
        hr_load_v=v_amp - v_x - SATURATION,
        hr_nl_sink_v=v_nl - SATURATION,
        hr_m1_v=v_lp - v_e - SATURATION,
        hr_m2_v=vdd - v_lp - SATURATION,
        hr_out_n_v=FEEDBACK - SATURATION,
        hr_out_p_v=vdd - FEEDBACK - SATURATION,
        i_lp_pa=i_lp * 1e12,
        i_nl_na=i_nl * 1e9,
        limit_ratio=limit_ratio,
    )
    return levels


def predict_corner(spec, data, sizing, corner):
    """Return the predicted figures of the sized block at one corner."""
    levels = predict_levels(spec, data, sizing, corner)
    per_area, per_perimeter = data.cmim(corner.name)
    c1 = sizing.capacitors["c1"].capacitance(per_area, per_perimeter)
    levels["k_v_per_us"] = levels["i_nl_na"] * 1e-9 / c1 * 1e-6
    levels["c1_pf"] = c1 * 1e12
    levels["c2_pf"] = sizing.capacitors["c2"].capacitance(per_area, per_perimeter) * 1e12
    return levels


def add_mismatch(spec, data, sizing):
    """Add the Pelgrom sums of the offset and of ln(I_M0/I_LP) at every corner."""
    devices = sizing.devices
    for corner in spec.corners:
        circuit = Circuit(data, corner, devices)
        levels = sizing.predicted[corner.name]
        i_tail = spec.amp_tail
        pair = circuit.bias("input_pair", i_tail / 2, vsb=1.0, vds=1.0)
        load = circuit.bias("mirror_load", i_tail / 2, vsb=0.5)
        pair_part = referred(data.mismatch("pmos"), pair.gm_id, pair.gm_id) ** 2 * 2 / devices["input_pair"].area
        load_part = referred(data.mismatch("nmos"), load.gm_id, pair.gm_id) ** 2 * 2 / devices["mirror_load"].area
        levels["offset_sigma_mv"] = math.sqrt(pair_part + load_part) * 1e3

        # Add M0 against its replica and M2 against its double copy
        i_lp = levels["i_lp_pa"] * 1e-12
        source = circuit.bias("lp_source", i_lp, vds=1.0)
        limit = circuit.bias("limiter", 2 * i_lp, vsb=levels["v_s"], vds=0.3)
        source_part = math.hypot(data.mismatch("pmos").a_vt * source.gm_id, data.mismatch("pmos").a_beta) ** 2
        source_part *= 1 / devices["lp_source"].area + 1 / (devices["lp_source_copy"].area * devices["lp_source_copy"].copies)
        limit_part = math.hypot(data.mismatch("nmos").a_vt * limit.gm_id, data.mismatch("nmos").a_beta) ** 2
        limit_part *= 1 / devices["limiter"].area + 1 / devices["limiter_replica"].area
        levels["limit_ratio_ln_sigma"] = math.sqrt(source_part + limit_part)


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
    notice = f"Generated by Kaolin (python -m kaolin size) from {sizing.spec_path}. Edit the specification and run make, not this file."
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
