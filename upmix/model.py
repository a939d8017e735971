"""Behavioural model of the mixer: the pulse pair's harmonics and the third-harmonic gain of each code."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from .measure import show
from .tones import LO_FREQUENCY

PERIOD = 1 / LO_FREQUENCY
SAMPLES = 2000
LEVELS = ("hi", "mid", "lo")
TANK_KEYS = ("inductance", "capacitance", "resistance", "c_out")


class ModelError(ValueError):
    """A parameter file or a circuit that the model cannot solve."""


# Pulse pair

def harmonic(values, k):
    """Complex peak amplitude of the k-th harmonic of one period sampled uniformly."""
    values = np.asarray(values, dtype=float)
    index = np.arange(values.size)
    return 2 / values.size * np.sum(values * np.exp(-2j * np.pi * k * index / values.size))


def _ramp_integral(time, edge):
    """Integral up to time of a 0 to 1 step that crosses 1/2 at time 0 and rises linearly over edge."""
    if edge == 0:
        return np.maximum(time, 0.0)
    inside = (time + edge / 2) ** 2 / (2 * edge)
    return np.where(time < -edge / 2, 0.0, np.where(time > edge / 2, time, inside))


def pulse_train(start, width, samples, edge=0.0, period=PERIOD):
    """One 0/1 pulse a period, start and width at mid-swing, linear edges of 0-100 % time edge.
    Each sample is the mean of the pulse over its own cell (centred on the sample), so the
    harmonics of a rectangle come out within a few (k/samples)**2."""
    if not (0 < width and width + edge < period):
        raise ModelError(f"a pulse of {width:.4g} s with {edge:.4g} s edges does not fit in the period")
    step = period / samples
    bounds = (np.arange(samples + 1) - 0.5) * step
    start = start % period

    # the copies one period either side catch a pulse that wraps
    covered = np.zeros(samples + 1)
    for shift in (-period, 0.0, period):
        covered += (_ramp_integral(bounds - start - shift, edge)
                    - _ramp_integral(bounds - start - shift - width, edge))
    return np.diff(covered) / step


def pulse_pair(duty, samples, width_difference=0.0, offset=0.0, edge=0.0, period=PERIOD):
    """s(t) = pA - pB over one period. A starts at 0 and is width_difference/2 wider than duty * period,
    B starts half a period plus offset later and is width_difference/2 narrower."""
    width = duty * period
    return (pulse_train(0.0, width + width_difference / 2, samples, edge, period)
            - pulse_train(period / 2 + offset, width - width_difference / 2, samples, edge, period))


def ideal_third(duty):
    """Peak third harmonic of s(t) for equal rectangles."""
    return 4 * math.sin(3 * math.pi * duty) / (3 * math.pi)


def _rectangle(start, width, k, period):
    return 2 * width / period * np.sinc(k * width / period) * np.exp(-2j * np.pi * k * (start + width / 2) / period)


def pulse_terms(duty, width_difference, offset, k, period=PERIOD):
    """Complex k-th harmonic of s(t) for rectangles, with the widths and offset of pulse_pair."""
    width = duty * period
    return (_rectangle(0.0, width + width_difference / 2, k, period)
            - _rectangle(period / 2 + offset, width - width_difference / 2, k, period))


def lo2_db(duty, width_difference, offset, period=PERIOD):
    """2fLO over 3fLO of s(t), in dB."""
    second = pulse_terms(duty, width_difference, offset, 2, period)
    third = pulse_terms(duty, width_difference, offset, 3, period)
    return 20 * math.log10(abs(second) / abs(third))


def ripple_spur_dbc(duty, path_sensitivity, ripple_amplitude, *, end_sensitivity=None, period=PERIOD):
    """Each spur at 3fLO +/- f_ripple against the 3fLO tone, in dB, when a supply tone of peak
    ripple_amplitude moves the start edges of both pulses by path_sensitivity * ripple_amplitude
    and the end edges by end_sensitivity * ripple_amplitude (the same as the starts if None).

    With both edges moving together this is narrowband phase modulation, and each spur is
    3 wLO * path_sensitivity * ripple_amplitude / 2 against the tone. To first order the spurs do
    not depend on the ripple frequency, so none is taken."""
    if end_sensitivity is None:
        end_sensitivity = path_sensitivity
    start = path_sensitivity * ripple_amplitude
    end = end_sensitivity * ripple_amplitude

    # relative change of S3 per unit of sin(w_r t)
    turn = np.exp(-6j * np.pi * duty)
    modulation = 6 * np.pi / period * abs(end * turn - start) / abs(1 - turn)
    return 20 * math.log10(modulation / 2)


# Gain

def formula_gain(duty, ga, gb, gt):
    """First-order cg3 of the design. The pair drives ga * vbb * s(t) into the tank, and the tank is
    loaded by the mean conductance of the pairs (ga for 2 * duty of the period) and feet (gb)."""
    return 2 * math.sin(3 * math.pi * duty) / (3 * math.pi) * ga / (gt + 2 * duty * ga + (1 - 2 * duty) * gb)


def loaded_gain(duty, ga, gb, gt):
    """formula_gain with the 6fLO part of the switch loading added. With a pure 3fLO tone on the tank,
    the 6fLO term of the conductance mixes the tone back onto itself in phase, so the pairs load the
    tank by ga * (2 * duty + sin(6 pi duty) / (3 pi)) and not by 2 * duty * ga alone."""
    extra = (ga - gb) * math.sin(6 * math.pi * duty) / (3 * math.pi)
    return 2 * math.sin(3 * math.pi * duty) / (3 * math.pi) * ga / (gt + 2 * duty * ga + (1 - 2 * duty) * gb + extra)


def _pin(to_p, to_n, source, voltage):
    """Admittance terms and Norton currents at out_p and out_n of one baseband pin, the pin eliminated."""
    total = source + to_p + to_n
    admittance = np.array([[to_p * (source + to_n), -to_p * to_n],
                           [-to_p * to_n, to_n * (source + to_p)]]) / total
    current = np.array([to_p, to_n]) * source * voltage / total
    return admittance, current


def periodic_response(g_ap, g_bn, g_bp, g_an, tank, r_source, vcm, vbb, g_fp=0.0, g_fn=0.0, period=PERIOD):
    """Periodic steady state of out_p and out_n on the grid of the conductance arrays (sample n at
    n * period / N). The feet g_fp and g_fn may be arrays or constants. The state is out_p, out_n
    and the tank inductor current, stepped by the trapezoidal rule, and the N steps round the
    period are solved as one cyclic sparse system."""
    switches = [np.asarray(g, dtype=float) for g in (g_ap, g_bn, g_bp, g_an)]
    samples = switches[0].size
    if any(g.shape != (samples,) for g in switches) or samples < 8:
        raise ModelError("the four switch conductances must be 1-D arrays of one length, at least 8")
    feet = [np.broadcast_to(np.asarray(g, dtype=float), (samples,)) for g in (g_fp, g_fn)]
    values = [tank[key] for key in TANK_KEYS] + [r_source]
    if not all(value > 0 for value in values):
        raise ModelError(f"the tank values and r_source must be positive, got {tank} and {r_source}")
    if not np.any(sum(switches) + feet[0] + feet[1] > 0):
        raise ModelError("no periodic steady state: the outputs have no DC path to a source or ground")
    step = period / samples

    # switch network with the pins eliminated
    g_ap, g_bn, g_bp, g_an = switches
    admittance_p, current_p = _pin(g_ap, g_bn, 1 / r_source, vcm + vbb / 2)
    admittance_n, current_n = _pin(g_bp, g_an, 1 / r_source, vcm - vbb / 2)
    loss = 1 / tank["resistance"]

    # M dx/dt = -A(t) x + b(t), x = (out_p, out_n, inductor current from out_p to out_n)
    conductance = np.zeros((samples, 3, 3))
    conductance[:, :2, :2] = np.moveaxis(admittance_p + admittance_n, -1, 0)
    conductance[:, :2, :2] += loss * np.array([[1, -1], [-1, 1]])
    conductance[:, 0, 0] += feet[0]
    conductance[:, 1, 1] += feet[1]
    conductance[:, :2, 2] = [1, -1]
    conductance[:, 2, :2] = [-1, 1]
    drive = np.zeros((samples, 3))
    drive[:, :2] = (current_p + current_n).T

    capacitance, c_out = tank["capacitance"], tank["c_out"]
    storage = np.array([[c_out + capacitance, -capacitance, 0],
                        [-capacitance, c_out + capacitance, 0],
                        [0, 0, tank["inductance"]]]) / step

    # row block n: (M/h + A_n/2) x_n - (M/h - A_(n-1)/2) x_(n-1) = (b_(n-1) + b_n)/2
    # The trapezoidal rule turns a time constant tau far below the step h into ringing at half the
    # sample rate that takes about h / (4 tau) steps to decay, so no node may have a near-zero capacitance.
    present = storage + conductance / 2
    previous = -(storage - np.roll(conductance, 1, axis=0) / 2)
    rhs = (drive + np.roll(drive, 1, axis=0)) / 2

    block = np.arange(samples)[:, None, None]
    rows = np.broadcast_to(3 * block + np.arange(3)[:, None], present.shape)
    columns = np.broadcast_to(3 * block + np.arange(3), present.shape)
    matrix = scipy.sparse.coo_matrix(
        (np.concatenate([present.ravel(), previous.ravel()]),
         (np.concatenate([rows.ravel(), rows.ravel()]),
          np.concatenate([columns.ravel(), np.roll(columns, 1, axis=0).ravel()]))),
        shape=(3 * samples, 3 * samples)).tocsr()

    # The inductor rows are near L/h and the node rows near C/h, many decades apart, so rows
    # and then columns are scaled to unit largest entry before the solve.
    row_scale = 1 / abs(matrix).max(axis=1).toarray().ravel()
    matrix = scipy.sparse.diags(row_scale) @ matrix
    column_scale = 1 / abs(matrix).max(axis=0).toarray().ravel()
    matrix = (matrix @ scipy.sparse.diags(column_scale)).tocsc()
    state = column_scale * scipy.sparse.linalg.spsolve(matrix, row_scale * rhs.ravel())
    state = state.reshape(samples, 3)
    return state[:, 0], state[:, 1]


# Device tables

def _cells(axis, values, table, terminal):
    """Cell index and fraction of each value on an ascending axis, with d(fraction)/d(value).
    A value up to one grid step past either end is clamped to it (slope zero), further out is an error."""
    values = np.asarray(values, dtype=float)
    below = axis[0] - (axis[1] - axis[0])
    above = axis[-1] + (axis[-1] - axis[-2])
    outside = ~((values >= below) & (values <= above))
    if np.any(outside):
        distance = np.where(np.isfinite(values), np.maximum(below - values, values - above), np.inf)
        worst = values[np.argmax(np.where(outside, distance, -np.inf))]
        raise ModelError(f"{table}: {terminal} at {worst:.4g} V is outside the table "
                         f"({axis[0]:.4g} to {axis[-1]:.4g} V)")

    clamped = np.clip(values, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, clamped, side="right") - 1, 0, axis.size - 2)
    width = axis[index + 1] - axis[index]
    return index, (clamped - axis[index]) / width, np.where(clamped == values, 1 / width, 0.0)


def _gate_drain(current, gate, drain, *level):
    """Bilinear value and drain step in the (gate, drain) plane of a current table at the located
    points, on the source level given for the switch table."""
    g, fg, _ = gate
    d, fd, _ = drain

    def corner(gate_index, drain_index):
        return current[(*level, gate_index, drain_index)]

    at_low = corner(g, d) + fg * (corner(g + 1, d) - corner(g, d))
    at_high = corner(g, d + 1) + fg * (corner(g + 1, d + 1) - corner(g, d + 1))
    return at_low + fd * (at_high - at_low), at_high - at_low


def switch_current(table, gate, source, drain):
    """Current of one switch from its source (the pin) into its drain (the output), with its slopes
    against the source and drain voltages: bilinear in gate and drain, linear between source levels."""
    s, fs, ks = _cells(table["source"], source, "switch_iv", "source")
    gate = _cells(table["gate"], gate, "switch_iv", "gate")
    drain = _cells(table["drain"], drain, "switch_iv", "drain")
    current = np.asarray(table["current"])

    lower, lower_step = _gate_drain(current, gate, drain, s)
    upper, upper_step = _gate_drain(current, gate, drain, s + 1)
    value = lower + fs * (upper - lower)
    return value, (upper - lower) * ks, (lower_step + fs * (upper_step - lower_step)) * drain[2]


def foot_current(table, gate, drain):
    """Current of one foot stack into its drain (the output), with its slope against the drain voltage."""
    drain = _cells(table["drain"], drain, "foot_iv", "drain")
    value, step = _gate_drain(np.asarray(table["current"]), _cells(table["gate"], gate, "foot_iv", "gate"), drain)
    return value, step * drain[2]


# Nonlinear core

NEWTON_LIMIT = 100
NEWTON_STEP = 0.2
NEWTON_TOLERANCE = 1e-6
OUT_P, OUT_N, BB_P, BB_N, INDUCTOR = range(5)


def _core_currents(state, gate_a, gate_b, switch_iv, foot_iv, tank, r_source, sources):
    """Device, source and tank currents into each node at every sample, and their Jacobian."""
    out_p, out_n, bb_p, bb_n, inductor = state.T
    a_p, a_p_source, a_p_drain = switch_current(switch_iv, gate_a, bb_p, out_p)
    a_n, a_n_source, a_n_drain = switch_current(switch_iv, gate_a, bb_n, out_n)
    b_p, b_p_source, b_p_drain = switch_current(switch_iv, gate_b, bb_n, out_p)
    b_n, b_n_source, b_n_drain = switch_current(switch_iv, gate_b, bb_p, out_n)

    # a stack is off when either gate is low, and each output has two
    feet_gate = np.minimum(gate_a, gate_b)
    foot_p, foot_p_drain = foot_current(foot_iv, feet_gate, out_p)
    foot_n, foot_n_drain = foot_current(foot_iv, feet_gate, out_n)

    loss = 1 / tank["resistance"]
    source = 1 / r_source
    currents = np.stack([
        a_p + b_p - 2 * foot_p - inductor - loss * (out_p - out_n),
        a_n + b_n - 2 * foot_n + inductor - loss * (out_n - out_p),
        source * (sources[0] - bb_p) - a_p - b_n,
        source * (sources[1] - bb_n) - a_n - b_p,
        out_p - out_n], axis=1)

    jacobian = np.zeros((state.shape[0], 5, 5))
    jacobian[:, OUT_P, OUT_P] = a_p_drain + b_p_drain - 2 * foot_p_drain - loss
    jacobian[:, OUT_P, OUT_N] = loss
    jacobian[:, OUT_P, BB_P] = a_p_source
    jacobian[:, OUT_P, BB_N] = b_p_source
    jacobian[:, OUT_P, INDUCTOR] = -1
    jacobian[:, OUT_N, OUT_P] = loss
    jacobian[:, OUT_N, OUT_N] = a_n_drain + b_n_drain - 2 * foot_n_drain - loss
    jacobian[:, OUT_N, BB_P] = b_n_source
    jacobian[:, OUT_N, BB_N] = a_n_source
    jacobian[:, OUT_N, INDUCTOR] = 1
    jacobian[:, BB_P, OUT_P] = -a_p_drain
    jacobian[:, BB_P, OUT_N] = -b_n_drain
    jacobian[:, BB_P, BB_P] = -source - a_p_source - b_n_source
    jacobian[:, BB_N, OUT_P] = -b_p_drain
    jacobian[:, BB_N, OUT_N] = -a_n_drain
    jacobian[:, BB_N, BB_N] = -source - a_n_source - b_p_source
    jacobian[:, INDUCTOR, OUT_P] = 1
    jacobian[:, INDUCTOR, OUT_N] = -1
    return currents, jacobian


def core_response(gate_a, gate_b, switch_iv, foot_iv, tank, c_pin, r_source, vcm, vbb, period=PERIOD, injected=None,
                  c_out_curve=None):
    """Periodic steady state of the core with every switch and foot read from its I-V table, on the
    grid of the gate arrays (sample n at n * period / N). The state is out_p, out_n, bb_p, bb_n and
    the tank inductor current (out_p to out_n), stepped by the trapezoidal rule, and the whole period
    is solved by damped Newton iteration on one cyclic sparse system. injected holds the charge that
    the gates push into out_p, out_n, bb_p and bb_n (N by 4), whose change each step adds to the
    node currents. c_out_curve (voltages, capacitances) replaces the fixed c_out of each output by
    a capacitance that follows the output's own voltage. Returns a dict of the five waveforms and
    the iterations taken."""
    gate_a, gate_b = np.asarray(gate_a, dtype=float), np.asarray(gate_b, dtype=float)
    samples = gate_a.size
    if gate_a.ndim != 1 or gate_b.shape != gate_a.shape or samples < 8:
        raise ModelError("the two gate waveforms must be 1-D arrays of one length, at least 8")
    values = [tank[key] for key in TANK_KEYS] + [c_pin, r_source]
    if not all(value > 0 for value in values):
        raise ModelError(f"the tank values, c_pin and r_source must be positive, got {tank}, {c_pin} and {r_source}")
    step = period / samples
    sources = (vcm + vbb / 2, vcm - vbb / 2)
    pushed = np.zeros((samples, 5))
    if injected is not None:
        pushed[:, :INDUCTOR] = np.asarray(injected, dtype=float).reshape(samples, INDUCTOR)
    pushed = (pushed - np.roll(pushed, 1, axis=0)) / step

    capacitance, c_out = tank["capacitance"], tank["c_out"]
    if c_out_curve is not None:
        c_out = 0.0
        curve_voltage, curve_capacitance = (np.asarray(values, dtype=float) for values in c_out_curve)
        curve_charge = np.concatenate([[0.0], np.cumsum(np.diff(curve_voltage) * (curve_capacitance[1:] + curve_capacitance[:-1]) / 2)])

    def output_charge(voltage):
        """Charge on each output's own nonlinear capacitance, and that capacitance, with the end values held beyond the curve."""
        if c_out_curve is None:
            return np.zeros_like(voltage), np.zeros_like(voltage)
        inside = np.clip(voltage, curve_voltage[0], curve_voltage[-1])
        slope = np.interp(voltage, curve_voltage, curve_capacitance)
        return np.interp(inside, curve_voltage, curve_charge) + slope * (voltage - inside), slope

    storage = np.diag([c_out + capacitance, c_out + capacitance, c_pin, c_pin, tank["inductance"]]) / step
    storage[OUT_P, OUT_N] = storage[OUT_N, OUT_P] = -capacitance / step

    block = np.arange(samples)[:, None, None]
    rows = np.broadcast_to(5 * block + np.arange(5)[:, None], (samples, 5, 5))
    columns = np.broadcast_to(5 * block + np.arange(5), (samples, 5, 5))
    rows = np.concatenate([rows.ravel(), rows.ravel()])
    columns = np.concatenate([columns.ravel(), np.roll(columns, 1, axis=0).ravel()])

    # pins at their sources, outputs between them
    state = np.zeros((samples, 5))
    state[:, BB_P], state[:, BB_N] = sources
    state[:, OUT_P] = state[:, OUT_N] = vcm

    for iteration in range(1, NEWTON_LIMIT + 1):
        currents, jacobian = _core_currents(state, gate_a, gate_b, switch_iv, foot_iv, tank, r_source, sources)

        # row block n: M (x_n - x_(n-1)) / h - (F_n + F_(n-1)) / 2 = 0
        residual = (state - np.roll(state, 1, axis=0)) @ storage.T - (currents + np.roll(currents, 1, axis=0)) / 2 - pushed
        charge, own = output_charge(state[:, :BB_P])
        residual[:, :BB_P] += (charge - np.roll(charge, 1, axis=0)) / step
        present = storage - jacobian / 2
        previous = -storage - np.roll(jacobian, 1, axis=0) / 2
        for node in (OUT_P, OUT_N):
            present[:, node, node] += own[:, node] / step
            previous[:, node, node] -= np.roll(own[:, node], 1) / step
        matrix = scipy.sparse.coo_matrix((np.concatenate([present.ravel(), previous.ravel()]), (rows, columns)),
                                         shape=(5 * samples, 5 * samples)).tocsr()

        # rows and columns scaled as in periodic_response
        row_scale = 1 / abs(matrix).max(axis=1).toarray().ravel()
        matrix = scipy.sparse.diags(row_scale) @ matrix
        column_scale = 1 / abs(matrix).max(axis=0).toarray().ravel()
        matrix = (matrix @ scipy.sparse.diags(column_scale)).tocsc()
        try:
            update = column_scale * scipy.sparse.linalg.splu(matrix).solve(-row_scale * residual.ravel())
        except RuntimeError:
            raise ModelError("the Newton matrix of the core is singular, as it is when the outputs "
                             "have no DC path to a source or ground") from None
        update = update.reshape(samples, 5)

        # damped step
        largest = np.max(np.abs(update[:, :INDUCTOR]))
        if not np.isfinite(largest):
            raise ModelError(f"the core solve broke down at Newton iteration {iteration}")
        state += update * min(1.0, NEWTON_STEP / largest)
        if largest < NEWTON_TOLERANCE:
            break
    else:
        raise ModelError(f"the core did not converge in {NEWTON_LIMIT} Newton iterations "
                         f"(last update {largest:.3g} V)")

    names = ("out_p", "out_n", "bb_p", "bb_n", "inductor")
    response = {name: state[:, index].copy() for index, name in enumerate(names)}
    response["iterations"] = iteration
    return response


# Parameter file

def load_parameters(path):
    """Read and check a parameter file. Arrays come back as numpy arrays, codes as a list of dicts."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameters ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None

    def entry(record, key, where=""):
        if not isinstance(record, dict) or key not in record:
            raise ModelError(f"{path}: no key '{where}{key}'")
        return record[key]

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{path}: {name} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not finite")
        return float(value)

    def array(value, name):
        try:
            values = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{path}: {name} is not a list of numbers") from None
        if values.ndim != 1 or values.size < 2:
            raise ModelError(f"{path}: {name} must be a list of at least two numbers")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} holds a value that is not finite")
        return values

    def positive(value, name):
        if not value > 0:
            raise ModelError(f"{path}: {name} must be positive, got {value:g}")
        return value

    # scalars
    parameters = {"corner": str(entry(data, "corner"))}
    for key in ("lo_frequency", "vcm", "vbb", "r_source", "g_feet"):
        parameters[key] = number(entry(data, key), key)
    positive(parameters["lo_frequency"], "lo_frequency")
    positive(parameters["r_source"], "r_source")
    if parameters["g_feet"] < 0:
        raise ModelError(f"{path}: g_feet must not be negative, got {parameters['g_feet']:g}")
    if parameters["vbb"] == 0:
        raise ModelError(f"{path}: vbb must not be zero, cg3 is taken against it")

    tank = entry(data, "tank")
    parameters["tank"] = {key: positive(number(entry(tank, key, "tank."), f"tank.{key}"), f"tank.{key}")
                          for key in TANK_KEYS}

    # switch table
    table = entry(data, "switch_table")
    parameters["switch_table"] = {key: array(entry(table, key, "switch_table."), f"switch_table.{key}")
                                  for key in ("gate",) + LEVELS}
    gate = parameters["switch_table"]["gate"]
    for level in LEVELS:
        size = parameters["switch_table"][level].size
        if size != gate.size:
            raise ModelError(f"{path}: switch_table.{level} has {size} values, switch_table.gate has {gate.size}")
    if np.any(np.diff(gate) <= 0):
        raise ModelError(f"{path}: the switch_table gate axis does not increase")
    for level in LEVELS:
        if not np.interp(0.0, gate, parameters["switch_table"][level]) > 0:
            raise ModelError(f"{path}: the switch does not conduct with its gate at 0 V (switch_table.{level})")

    # device tables
    def device_table(name, axes):
        record = entry(data, name)
        table = {axis: array(entry(record, axis, f"{name}."), f"{name}.{axis}") for axis in axes}
        for axis in axes:
            if np.any(np.diff(table[axis]) <= 0):
                raise ModelError(f"{path}: the {name} {axis} axis does not increase")
        try:
            current = np.asarray(entry(record, "current", f"{name}."), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{path}: {name}.current is not a regular array of numbers") from None
        shape = tuple(table[axis].size for axis in axes)
        if current.shape != shape:
            raise ModelError(f"{path}: {name}.current has shape {current.shape}, its axes "
                             f"({', '.join(axes)}) give {shape}")
        if not np.all(np.isfinite(current)):
            raise ModelError(f"{path}: {name}.current holds a value that is not finite")
        table["current"] = current
        return table

    if "c_pin" in data:
        parameters["c_pin"] = positive(number(data["c_pin"], "c_pin"), "c_pin")
    given = [key for key in ("switch_iv", "foot_iv") if key in data]
    if len(given) == 1:
        missing = "foot_iv" if given == ["switch_iv"] else "switch_iv"
        raise ModelError(f"{path}: {given[0]} is given without {missing}")
    if given:
        parameters["c_pin"] = positive(number(entry(data, "c_pin"), "c_pin"), "c_pin")
        parameters["switch_iv"] = device_table("switch_iv", ("source", "gate", "drain"))
        parameters["foot_iv"] = device_table("foot_iv", ("gate", "drain"))
        switch = parameters["switch_iv"]
        for level, plane in zip(switch["source"], switch["current"]):
            if not np.interp(0.0, switch["gate"], plane[:, 0]) > 0:
                raise ModelError(f"{path}: the switch does not conduct from source to drain with its gate at 0 V "
                                 f"(switch_iv, source {level:g} V, drain {switch['drain'][0]:g} V)")

    if "c_out_curve" in data:
        record = data["c_out_curve"]
        curve = tuple(array(entry(record, name, "c_out_curve."), f"c_out_curve.{name}") for name in ("voltage", "capacitance"))
        if curve[0].size != curve[1].size or np.any(np.diff(curve[0]) <= 0) or np.any(curve[1] <= 0):
            raise ModelError(f"{path}: c_out_curve needs increasing voltages and as many positive capacitances")
        parameters["c_out_curve"] = curve

    if "gate_coupling" in data:
        record = data["gate_coupling"]
        names = ("gate", "switch_drain", "switch_source", "foot_drain")
        coupling = {name: array(entry(record, name, "gate_coupling."), f"gate_coupling.{name}") for name in names}
        if np.any(np.diff(coupling["gate"]) <= 0):
            raise ModelError(f"{path}: the gate_coupling gate axis does not increase")
        if any(coupling[name].size != coupling["gate"].size for name in names):
            raise ModelError(f"{path}: the gate_coupling lists differ in length")
        if any(np.any(coupling[name] < 0) for name in names[1:]):
            raise ModelError(f"{path}: a gate_coupling capacitance is negative")
        parameters["gate_coupling"] = coupling

    # codes
    codes = entry(data, "codes")
    if not isinstance(codes, list) or not codes:
        raise ModelError(f"{path}: no codes")
    parameters["codes"] = []
    for index, record in enumerate(codes):
        where = f"codes[{index}]."
        code = entry(record, "code", where)
        if isinstance(code, bool) or not isinstance(code, int):
            raise ModelError(f"{path}: {where}code is not an integer")
        gate_a = array(entry(record, "gate_a", where), f"{where}gate_a")
        gate_b = array(entry(record, "gate_b", where), f"{where}gate_b")
        if gate_a.size != gate_b.size:
            raise ModelError(f"{path}: code {code} has {gate_a.size} gate_a samples and {gate_b.size} gate_b samples")
        transistor = record.get("transistor_cg3_db")
        if transistor is not None:
            transistor = number(transistor, f"{where}transistor_cg3_db")
        parameters["codes"].append({"code": code, "gate_a": gate_a, "gate_b": gate_b,
                                    "transistor_cg3_db": transistor})
    return parameters


# Codes

def resample(wave, samples):
    """One period of a waveform, linearly interpolated onto samples points."""
    wave = np.asarray(wave, dtype=float)
    return np.interp(np.arange(samples) / samples, np.arange(wave.size) / wave.size, wave, period=1.0)


def gate_charge(coupling, gate_a, gate_b):
    """Charge that the switch and foot gates push into out_p, out_n, bb_p and bb_n. Each output has
    one A and one B switch drain and the drains of two foot stacks, one gated by each pulse, and each
    pin has the sources of one A and one B switch. Q(v) is the coupling capacitance integrated over
    the gate voltage, so the charge returns exactly over a period."""
    if coupling is None:
        return None
    gate = coupling["gate"]

    def charge(name, wave):
        integral = np.concatenate([[0.0], np.cumsum(np.diff(gate) * (coupling[name][1:] + coupling[name][:-1]) / 2)])
        return np.interp(wave, gate, integral) + coupling[name][-1] * np.maximum(wave - gate[-1], 0) \
            + coupling[name][0] * np.minimum(wave - gate[0], 0)

    output = sum(charge(name, wave) for name in ("switch_drain", "foot_drain") for wave in (gate_a, gate_b))
    pin = charge("switch_source", gate_a) + charge("switch_source", gate_b)
    return np.column_stack([output, output, pin, pin])


def code_response(parameters, code_entry, samples=SAMPLES):
    """out_p and out_n over one period for one code: the core solved from its device tables when the
    file has them, and the linear conductance network when not. The device solve also returns bb_p
    and bb_n."""
    table = parameters["switch_table"]
    vbb = parameters["vbb"]

    def switch(level, gate):
        return np.interp(gate, table["gate"], table[level])

    gate_a, gate_b = resample(code_entry["gate_a"], samples), resample(code_entry["gate_b"], samples)
    if "switch_iv" in parameters:
        try:
            return core_response(gate_a, gate_b, parameters["switch_iv"], parameters["foot_iv"],
                                 parameters["tank"], parameters["c_pin"], parameters["r_source"],
                                 parameters["vcm"], vbb, 1 / parameters["lo_frequency"],
                                 gate_charge(parameters.get("gate_coupling"), gate_a, gate_b),
                                 parameters.get("c_out_curve"))
        except ModelError as error:
            raise ModelError(f"code {code_entry['code']}: {error}") from None

    # The tables were taken with the switch source 100 mV from vcm, which is where the pins sit
    # for vbb = +/-200 mV, so the switches on the higher pin read 'hi' and the others 'lo'.
    # The feet hold the outputs only while neither pulse is on.
    high, low = ("hi", "lo") if vbb > 0 else ("lo", "hi")
    full_on = switch("mid", 0.0)
    on_a = np.clip(switch("mid", gate_a) / full_on, 0, 1)
    on_b = np.clip(switch("mid", gate_b) / full_on, 0, 1)
    feet = parameters["g_feet"] * (1 - on_a) * (1 - on_b)
    out_p, out_n = periodic_response(switch(high, gate_a), switch(high, gate_b), switch(low, gate_b),
                                     switch(low, gate_a), parameters["tank"], parameters["r_source"],
                                     parameters["vcm"], vbb, feet, feet, 1 / parameters["lo_frequency"])
    return {"out_p": out_p, "out_n": out_n}


def code_figures(parameters, code_entry, samples=SAMPLES):
    """cg3 in dB of one code and its effective conduction. The device solve adds the output common
    mode (mean and 2fLO peak), the mean dip of the pins below their sources and the lowest bb_p."""
    table = parameters["switch_table"]
    gate_a = resample(code_entry["gate_a"], samples)
    full_on = np.interp(0.0, table["gate"], table["mid"])
    figures = {"conduction": float(np.mean(np.interp(gate_a, table["gate"], table["mid"])) / full_on)}

    response = code_response(parameters, code_entry, samples)
    out_p, out_n = response["out_p"], response["out_n"]
    if "bb_p" in response:
        common_mode = (out_p + out_n) / 2
        dip = parameters["vcm"] - (response["bb_p"] + response["bb_n"]) / 2
        figures.update(common_mode_mean=float(np.mean(common_mode)),
                       common_mode_2lo=float(abs(harmonic(common_mode, 2))),
                       pin_dip=float(np.mean(dip)), bb_p_low=float(np.min(response["bb_p"])))

    cg3 = abs(harmonic(out_p - out_n, 3)) / (2 * abs(parameters["vbb"]))
    if not cg3 > 0:
        raise ModelError(f"code {code_entry['code']} gives no 3fLO tone")
    figures["cg3_db"] = 20 * math.log10(cg3)
    return figures


def code_cg3(parameters, code_entry, samples=SAMPLES):
    """cg3 in dB of one code from its gate waveforms, and its effective conduction."""
    figures = code_figures(parameters, code_entry, samples)
    return figures["cg3_db"], figures["conduction"]


def model_cg3(parameters, samples=SAMPLES):
    """Figures of every code, with the cg3 error against the transistor figure where the file gives one."""
    results = []
    for code_entry in parameters["codes"]:
        result = dict(code=code_entry["code"], **code_figures(parameters, code_entry, samples))
        transistor = code_entry["transistor_cg3_db"]
        result["error_db"] = None if transistor is None else result["cg3_db"] - transistor
        results.append(result)
    return results


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m upmix.model PARAMS.json")
    try:
        results = model_cg3(load_parameters(arguments[0]))
    except ModelError as error:
        sys.exit(f"model: {error}")

    for result in results:
        show(f"model_cg3_db_{result['code']}", result["cg3_db"])
        if result["error_db"] is not None:
            show(f"model_error_db_{result['code']}", result["error_db"])
        for name in ("common_mode_mean", "common_mode_2lo", "pin_dip", "bb_p_low"):
            if name in result:
                show(f"model_{name}_{result['code']}", result[name])
    errors = [abs(result["error_db"]) for result in results if result["error_db"] is not None]
    if errors:
        show("model_error_db", max(errors))


if __name__ == "__main__":
    main(sys.argv[1:])
