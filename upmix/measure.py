"""Figures of the upmix benches, printed as 'name = value' lines from the waveforms each deck writes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import tones
from .tones import ToneError, db

PERIOD = 1 / tones.LO_FREQUENCY

# A code whose cg3 is below this floor is dead: no span or step is taken from it, because its 3fLO
# tone is the residue of switches that never turn on. The floor is set above the residue measured
# by the core_sweep bench (doc/records/core_sweep.md).
DEAD_CG3_DB = -40.0

# The codes bench holds code 0 from the operating point to 130 ns and every later code for 90 ns, so
# that the conduction loop has locked (80 ns after a code change) before each 10 ns window.
CODE0_END = 130e-9
CODE_HOLD = 90e-9
CODE_WINDOW = 10e-9
# sense fingers over reference fingers (12 on the switch gates, 2 held on)
SENSE_RATIO = 6


def code_window(code):
    """Start and end of the measuring window of one code in the codes bench."""
    stop = CODE0_END + CODE_HOLD * code
    return stop - CODE_WINDOW, stop

# The ripple bench starts from an operating point with the LO at rest, so vdd_f falls by about 30 mV
# once the LO runs and settles with the filter's 21 to 36 ns. Its window starts 150 ns in to avoid that.
RIPPLE_START = 150e-9
RIPPLE_STOP = 350e-9

# below this at the vdd pin the run is a no-ripple reference and gives no path sensitivity
RIPPLE_FLOOR = 1e-4


def crossings(time, values, level, rising):
    """Times at which the waveform crosses level upwards (rising) or downwards, interpolated linearly."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midswing(values):
    return 0.5 * (values.max() + values.min())


def window(time, values, start, stop):
    """The part of a waveform inside [start, stop]."""
    if start < time[0] or stop > time[-1]:
        raise ToneError(f"the window {start:g} s to {stop:g} s lies outside the data ({time[0]:g} s to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise ToneError(f"no samples between {start:g} s and {stop:g} s")
    return time[keep], values[keep]


def pulses(time, gate, start, stop):
    """Start and end of each active-low pulse of a switch gate inside the window, at mid-swing."""
    time, gate = window(time, gate, start, stop)
    level = midswing(gate)
    falls = crossings(time, gate, level, rising=False)
    rises = crossings(time, gate, level, rising=True)
    if len(falls) < 2:
        raise ToneError(f"fewer than two gate pulses between {start:g} s and {stop:g} s")
    rises = np.array([rises[rises > fall][0] for fall in falls[:-1] if np.any(rises > fall)])
    return falls[: len(rises)], rises


def offset(starts_a, starts_b):
    """Mean of each B start less the A start before it, less half a period, in seconds."""
    return np.mean([(b - starts_a[starts_a < b][-1]) - PERIOD / 2 for b in starts_b if np.any(starts_a < b)])


def timing(time, gate_a, gate_b, start, stop):
    """Mean width of A and B pulses, and B's start minus A's start less half a period, in seconds."""
    start_a, end_a = pulses(time, gate_a, start, stop)
    start_b, end_b = pulses(time, gate_b, start, stop)
    return np.mean(end_a - start_a), np.mean(end_b - start_b), offset(start_a, start_b)


def duty(time, square, start, stop):
    """High time over period of a square wave, from whole periods inside the window."""
    time, square = window(time, square, start, stop)
    level = midswing(square)
    rises = crossings(time, square, level, rising=True)
    falls = crossings(time, square, level, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    if not highs:
        raise ToneError("no whole period of the square wave in the window")
    return np.mean(highs) / np.mean(np.diff(rises))


def conduction(time, gate, gate_table, conductance, start, stop):
    """Effective conduction: switch conductance integrated over the window, over its full-on value and the window."""
    order = np.argsort(gate_table)
    gate_table, conductance = np.asarray(gate_table)[order], np.asarray(conductance)[order]
    if gate.min() < gate_table[0] - 0.2 or gate.max() > gate_table[-1]:
        raise ToneError("the gate swings outside the conductance table")
    time, gate = window(time, gate, start, stop)
    full_on = np.interp(0.0, gate_table, conductance)
    if not full_on > 0:
        raise ToneError("the switch does not conduct with its gate at ground")
    return np.trapezoid(np.interp(gate, gate_table, conductance), time) / (full_on * (stop - start))


def phasor(times, frequency):
    """Complex amplitude of the component at frequency in a series of edge times, after removing their
    straight-line trend: the edges move by the real part of phasor * exp(j w t)."""
    index = np.arange(len(times))
    error = times - np.polyval(np.polyfit(index, times, 1), index)
    basis = np.column_stack([np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times), np.ones_like(times)])
    weights = np.linalg.lstsq(basis, error, rcond=None)[0]
    return complex(weights[0], -weights[1])


def modulation(times, frequency):
    """Peak of the component at frequency in a series of edge times, after removing their straight-line trend."""
    return abs(phasor(times, frequency))


def figures(path):
    """The 'name = value' lines of a bench log, as numbers."""
    found = dict(re.findall(r"^(\S+) = (\S+)$", Path(path).read_text(), re.M))
    return {name: float(value) for name, value in found.items()}


def show(name, value):
    print(f"{name} = {value:.6g}")


def sideband(folder):
    time, columns = tones.read_wave(folder / "sideband.txt", 50e-9, 250e-9, names=["out_diff", "bb_diff"])
    out, baseband = columns["out_diff"], columns["bb_diff"]
    upper = tones.sideband_gain(time, out, baseband, 50e-9, 250e-9)
    reference = abs(tones.tone(time, out, tones.UPPER_SIDEBAND, 50e-9, 250e-9))
    show("cg_db", db(upper))
    show("lsb_db", db(tones.sideband_gain(time, out, baseband, 50e-9, 250e-9, lower=True)))
    show("sideband_mv", 1e3 * reference)
    for name, frequency in (("carrier_sine_dbc", tones.CARRIER), ("flo_plus_dbc", tones.LO_FREQUENCY + tones.BASEBAND_FREQUENCY),
                            ("flo_minus_dbc", tones.LO_FREQUENCY - tones.BASEBAND_FREQUENCY),
                            ("lo2_plus_dbc", 2 * tones.LO_FREQUENCY + tones.BASEBAND_FREQUENCY)):
        show(name, db(abs(tones.tone(time, out, frequency, 50e-9, 250e-9)) / reference))


def switch_table(folder, name="codes_switch.txt", columns=("mid", "hi", "lo")):
    """The replica switch's conductance against its gate voltage, with the source at vcm and vcm +/- 100 mV,
    and any further columns that the deck writes after them."""
    path = folder / name
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ToneError(f"{path}: cannot read the conductance table ({error})") from None
    if data.shape[1] != len(columns) + 1 or len(data) < 10:
        raise ToneError(f"{path}: expected the gate sweep and {len(columns)} columns ({', '.join(columns)}), "
                        f"got an array of {data.shape}")
    return {"gate": data[:, 0]} | {column: data[:, index] for index, column in enumerate(columns, 1)}


def sensed_conduction(time, sink, reference, start, stop):
    """Conduction that the loop holds: the mean sink current over the reference fingers', per finger."""
    held = tones.average(time, sink, start, stop)
    full = abs(tones.average(time, reference, start, stop))
    if full <= 0:
        raise ToneError("the reference fingers carry no current in the window")
    return held / full / SENSE_RATIO


def codes(folder):
    """Print the figures of each code, and return cg3 in dB and the effective conduction per code."""
    table = switch_table(folder)
    time, columns = tones.read_wave(folder / "codes.txt", code_window(0)[0], code_window(7)[1])
    out, baseband = columns["out_diff"], columns["bb_diff"]
    gate_a, gate_b = columns["v(xdut.xcore.ga_n)"], columns["v(xdut.xcore.gb_n)"]
    gains, shares = [], []
    for code in range(8):
        start, stop = code_window(code)
        dc_input = tones.average(time, baseband, start, stop)
        gains.append(db(tones.third_harmonic_gain(time, out, dc_input, start, stop)))
        shares.append(conduction(time, gate_a, table["gate"], table["mid"], start, stop))
        sensed = sensed_conduction(time, columns["i_sink"], columns["i_ref"], start, stop)
        show(f"cg3_db_{code}", gains[-1])
        show(f"duty_{code}", shares[-1])
        show(f"sensed_{code}", sensed)
        show(f"sensed_ratio_{code}", sensed / shares[-1] if shares[-1] > 0 else float("nan"))
        show(f"conduction_ps_{code}", shares[-1] * PERIOD * 1e12)
        for side in ("hi", "lo"):
            show(f"duty_{side}_{code}", conduction(time, gate_a, table["gate"], table[side], start, stop))
        if gains[-1] >= DEAD_CG3_DB:
            width_a, width_b, _ = timing(time, gate_a, gate_b, start, stop)
            show(f"width_a_ps_{code}", width_a * 1e12)
            show(f"width_b_ps_{code}", width_b * 1e12)
    dead = sum(gain < DEAD_CG3_DB for gain in gains)
    show("dead_codes", dead)
    if not dead:
        show("cg3_step_min_db", min(np.diff(gains)))
        show("cg3_span_db", gains[7] - gains[0])
    show("duty_best", shares[7])
    return gains, shares


def balance(folder):
    common, dc = (150e-9, 160e-9), (170e-9, 180e-9)
    time, columns = tones.read_wave(folder / "balance.txt", common[0], dc[1])
    out, baseband = columns["out_diff"], columns["bb_diff"]
    dc_input = tones.average(time, baseband, *dc)
    cg3 = tones.third_harmonic_gain(time, out, dc_input, *dc)
    third = abs(tones.tone(time, out, tones.CARRIER, *dc))
    second = abs(tones.tone(time, out, 2 * tones.LO_FREQUENCY, *dc))
    # the DC step is the documented source at its peak, so the pins hold the sine's peak
    show("carrier_dbc", tones.carrier_dbc(time, out, cg3, abs(dc_input), *common))
    show("pin_peak_mv", 1e3 * abs(dc_input))
    show("lo2_db", db(second / third))
    show("cg3_db", db(cg3))
    show("lo_duty_pct", 100 * duty(time, columns["v(xdut.lo)"], common[0], dc[1]))
    width_a, width_b, offset = timing(time, columns["v(xdut.xcore.ga_n)"], columns["v(xdut.xcore.gb_n)"], common[0], dc[1])
    show("offset_ps", offset * 1e12)
    show("width_difference_ps", (width_a - width_b) * 1e12)


def overlaps(time, lead, line, start, stop):
    """Time from each rising edge of a lead square to the next falling edge of its delayed complement."""
    time_window, lead = window(time, lead, start, stop)
    _, line = window(time, line, start, stop)
    rises = crossings(time_window, lead, midswing(lead), rising=True)
    falls = crossings(time_window, line, midswing(line), rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise ToneError(f"no overlap between {start:g} s and {stop:g} s")
    return rises, np.array(widths)


def angle_gen_widths(folder):
    time, columns = tones.read_wave(folder / "widths.txt", 10e-9, 90e-9,
                                    names=["v(lo)", "v(lo_t)", "v(lo_c)", "v(lo_tdn)", "v(lo_cdn)", "i(vdut)"])
    for code in range(8):
        start = 10e-9 + 10e-9 * code
        late = (start + 6e-9, start + 10e-9)
        rises_a, width_a = overlaps(time, columns["v(lo_t)"], columns["v(lo_tdn)"], *late)
        rises_b, width_b = overlaps(time, columns["v(lo_c)"], columns["v(lo_cdn)"], *late)
        _, early = overlaps(time, columns["v(lo_t)"], columns["v(lo_tdn)"], start + 2e-9, start + 3e-9)
        show(f"width_a_ps_{code}", 1e12 * np.mean(width_a))
        show(f"width_b_ps_{code}", 1e12 * np.mean(width_b))
        show(f"offset_ps_{code}", 1e12 * offset(rises_a, rises_b))
        show(f"settle_ps_{code}", 1e12 * (np.mean(early) - np.mean(width_a)))
        show(f"idd_ua_{code}", -1e6 * tones.average(time, columns["i(vdut)"], *late))


def ripple(folder):
    start, stop = RIPPLE_START, RIPPLE_STOP
    time, columns = tones.read_wave(folder / "ripple.txt", start, stop,
                                    names=("out_diff", "v(xdut.xcore.ga_n)", "v(vdd)", "v(xdut.xbypass.pu_gate)"))
    upper, lower = tones.spurs_dbc(time, columns["out_diff"], start, stop)
    show("spur_dbc", max(upper, lower))
    show("spur_upper_dbc", upper)
    show("spur_lower_dbc", lower)

    # the power-up bypass must stay off, its gate at the vdd pin, all through the window
    _, gate_drop = window(time, columns["v(vdd)"] - columns["v(xdut.xbypass.pu_gate)"], start, stop)
    show("bypass_gate_mv", gate_drop.max() * 1e3)

    ripple = abs(tones.tone(time, columns["v(vdd)"], tones.RIPPLE_FREQUENCY, start, stop))
    if ripple < RIPPLE_FLOOR:
        print(f"no ripple at the vdd pin ({ripple * 1e3:.3g} mV), so no path_ps_per_mv")
        return
    starts, _ = pulses(time, columns["v(xdut.xcore.ga_n)"], start, stop)
    show("path_ps_per_mv", modulation(starts, tones.RIPPLE_FREQUENCY) * 1e12 / (ripple * 1e3))


# The lock bench holds code 0 from the LO's arrival, code 7 from 130 ns and code 0 again from 220 ns to the
# end. Every edge falls on a whole LO period after the arrival, so each hold ends on one too.
LOCK_HOLDS = (("start0", 20e-9, 130e-9), ("step07", 130e-9, 220e-9), ("step70", 220e-9, 320e-9))
LOCK_SUFFIXES = {"start0": "0", "step07": "7", "step70": "0_return"}
LOCK_TOLERANCE = 0.01
LOCK_DRIFT = 0.001
FINAL_PERIODS = 8
BIAS_NODES = ("vtrimn", "vtrimp", "vbn")


def pulse_centre(time, gate, gate_table, conductance, start, stop):
    """Time of the switch pulses' centroid within the LO period, from start, over [start, stop]."""
    order = np.argsort(gate_table)
    time, gate = window(time, gate, start, stop)
    share = np.interp(gate, np.asarray(gate_table)[order], np.asarray(conductance)[order])
    weight = np.diff(time) * (share[1:] + share[:-1]) / 2
    rotation = np.exp(2j * np.pi * (time[:-1] - start) / PERIOD)
    centroid = np.sum(weight * rotation)
    if not abs(centroid) > 0.5 * np.sum(np.abs(weight)):
        raise ToneError(f"no switch pulses that repeat every LO period between {start:g} s and {stop:g} s")
    return np.mod(np.angle(centroid) / (2 * np.pi), 1) * PERIOD


def period_conduction(time, gate, gate_table, conductance, cut, start, stop):
    """Start and conduction of each whole period inside [start, stop], cut at start + cut + k periods."""
    first = start + cut
    count = int(np.floor((stop - first) / PERIOD + 1e-9))
    starts = first + PERIOD * np.arange(count)
    shares = np.array([conduction(time, gate, gate_table, conductance, begin, begin + PERIOD) for begin in starts])
    return starts, shares


class Unlocked(ToneError):
    """A hold whose conduction is still moving at its end."""


def locking(starts, shares, final, event):
    """Time from event to the first period from which every period stays within LOCK_TOLERANCE of the final
    conduction. The two halves of the final periods must agree within LOCK_DRIFT, because a tail with a time
    constant of about 38 LO periods (47 ns) that moves that much is still 1 % from its end."""
    if len(shares) < 2 * FINAL_PERIODS:
        raise ToneError(f"only {len(shares)} LO periods in the hold, too few for a lock")
    if not final > 0:
        raise ToneError("the switch does not conduct at the end of the hold")
    good = np.abs(shares - final) <= LOCK_TOLERANCE * final
    first = len(good) - np.argmin(good[::-1]) if not good.all() else 0
    if first > len(shares) - FINAL_PERIODS:
        raise Unlocked(f"the conduction has not locked by the end of the hold (final {final:.4g})")
    drift = shares[-FINAL_PERIODS // 2:].mean() - shares[-FINAL_PERIODS:-FINAL_PERIODS // 2].mean()
    if not abs(drift) <= LOCK_DRIFT * final:
        raise Unlocked(f"the conduction still drifts at the end of the hold ({drift / final:+.2%} over "
                        f"{FINAL_PERIODS // 2} periods)")
    return starts[first] - event


def period_cut(time, gate, gate_table, conductance, start, stop):
    """Offset from start of the period edges that lie half a period from the switch pulses' centre."""
    return np.mod(pulse_centre(time, gate, gate_table, conductance, start, stop) + PERIOD / 2, PERIOD)


def conduction_lock(time, gate, gate_table, conductance, start, stop):
    """Lock time from start and final conduction of one switch gate over [start, stop], for a loop that is
    left alone from start."""
    cut = period_cut(time, gate, gate_table, conductance, start, stop)
    starts, shares = period_conduction(time, gate, gate_table, conductance, cut, start, stop)
    final = shares[-FINAL_PERIODS:].mean()
    return locking(starts, shares, final, start), final


def overshoot(shares, final, initial):
    """Largest excursion past the final value after the first period that reaches it, over the step."""
    step = final - initial
    if not abs(step) > LOCK_TOLERANCE * final:
        raise Unlocked(f"no step to take an overshoot from ({initial:.4g} to {final:.4g})")
    past = (shares - final) / step
    return max(past[np.argmax(past >= 0):].max(), 0.0)


def lock(folder):
    table = switch_table(folder, "lock_switch.txt")
    gates = {"a": "v(xdut.xcore.ga_n)", "b": "v(xdut.xcore.gb_n)"}
    bias = {node: f"v(xdut.{node})" for node in BIAS_NODES}
    time, columns = tones.read_wave(folder / "lock.txt", 0.0, LOCK_HOLDS[-1][2],
                                    names=(*gates.values(), "v(xdut.sense)", *bias.values(), "i_ref", "i_sink",
                                           "i_loop", "v(vdd)"))
    arrival, end = LOCK_HOLDS[0][1], LOCK_HOLDS[-1][2]

    # cut every period half a period from the pulses, so that no pulse is split between two periods
    cuts = {side: period_cut(time, columns[column], table["gate"], table["mid"], arrival, end)
            for side, column in gates.items()}

    # a hold that does not lock loses its lock time and overshoot only, so that their rows read as not
    # measured while every other figure is kept; a hold that cannot be measured fails the run at the end
    before = {side: 0.0 for side in gates}
    failures, powers, ripples = [], [], []
    for hold, start, stop in LOCK_HOLDS:
        finals, lock_times, overshoots, least = {}, [], [], []
        for side, column in gates.items():
            starts, shares = period_conduction(time, columns[column], table["gate"], table["mid"], cuts[side], start, stop)
            print(f"{hold} g{side}_n conduction per LO period from {starts[0] * 1e9:.4g} ns: "
                  + " ".join(f"{share:.4g}" for share in shares))
            finals[side] = shares[-FINAL_PERIODS:].mean()
            least.append(shares.min())
            try:
                lock_times.append(locking(starts, shares, finals[side], start))
                overshoots.append(overshoot(shares, finals[side], before[side]))
            except Unlocked as error:
                print(f"{hold} g{side}_n: {error}")
            except ToneError as error:
                failures.append(f"{hold}, g{side}_n: {error}")
        suffix = LOCK_SUFFIXES[hold]
        show(f"conduction_{suffix}", finals["a"])
        show(f"conduction_b_{suffix}", finals["b"])
        if len(overshoots) == len(gates):
            show(f"lock_time_ns_{hold}", 1e9 * max(lock_times))
            show(f"overshoot_pct_{hold}", 100 * max(overshoots))

        # after a step down, an undershoot can leave the switches off for a period or more
        if finals["a"] < before["a"]:
            show(f"conduction_min_{hold}", min(least))
        before = finals

        # loop figures over the last periods of the hold
        settled = stop - FINAL_PERIODS * PERIOD, stop
        sensed = sensed_conduction(time, columns["i_sink"], columns["i_ref"], *settled)
        show(f"sensed_{suffix}", sensed)
        if finals["a"] > 0:
            show(f"sensed_ratio_{suffix}", sensed / finals["a"])
        show(f"sense_current_ua_{suffix}", 1e6 * tones.average(time, columns["i_sink"], *settled))
        _, sense = window(time, columns["v(xdut.sense)"], *settled)
        show(f"sense_swing_mv_{suffix}", 1e3 * np.ptp(sense))
        show(f"vtrimn_{suffix}", tones.average(time, columns["v(xdut.vtrimn)"], stop - PERIOD, stop))

        # the loop's power from the vdd pin, and the LO tone on its bias lines
        powers.append(1e3 * tones.average(time, columns["i_loop"] * columns["v(vdd)"], *settled))
        show(f"loop_power_mw_{suffix}", powers[-1])
        for node, column in bias.items():
            ripples.append(1e3 * abs(tones.tone(time, columns[column], tones.LO_FREQUENCY, *settled)))
            show(f"ripple_mv_{node}_{suffix}", ripples[-1])

            # the 2fLO tone moves both lines alike, so it has no budget and is printed for the record
            show(f"ripple_2lo_mv_{node}_{suffix}",
                 1e3 * abs(tones.tone(time, columns[column], 2 * tones.LO_FREQUENCY, *settled)))

    show("loop_power_mw", max(powers))
    show("trim_ripple_mv", max(ripples))
    if failures:
        raise ToneError("; ".join(failures))


BENCHES = {"sideband": sideband, "codes": codes, "balance": balance, "ripple": ripple,
           "angle_gen_widths": angle_gen_widths, "lock": lock}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m upmix.measure {{{'|'.join(BENCHES)}}} [folder]")
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[arguments[0]](folder)
    except ToneError as error:
        sys.exit(f"measure {arguments[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
