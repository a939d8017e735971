"""Coherent single-bin tone measurement on ngspice wrdata waveforms."""

import math
from pathlib import Path

import numpy as np

LO_FREQUENCY = 800e6
BASEBAND_FREQUENCY = 10e6
CARRIER = 3 * LO_FREQUENCY
UPPER_SIDEBAND = CARRIER + BASEBAND_FREQUENCY
LOWER_SIDEBAND = CARRIER - BASEBAND_FREQUENCY
RIPPLE_FREQUENCY = 35e6
BASEBAND_PEAK = 0.2

# Largest distance from a whole number of cycles, and the part of the window
# by which it may overrun the data (the last time is printed to 9 digits).
COHERENCE_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-6


class ToneError(ValueError):
    """A waveform file or a window that cannot give a trustworthy tone."""


def read_wave(path, start=None, stop=None, names=()):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into time and a dict of named columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ToneError(f"{path}: cannot read the waveform ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ToneError(f"{path}: the waveform file is empty")

    _, header = numbered[0]
    if header[0] != "time":
        raise ToneError(f"{path}: the header does not begin with 'time' (is wr_vecnames set?)")
    if len(set(header)) != len(header):
        raise ToneError(f"{path}: repeated column names in the header (is wr_singlescale set?)")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise ToneError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ToneError(f"{path}: line {number} is not numeric: {' '.join(fields)[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise ToneError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ToneError(f"{path}: only {len(rows)} data rows, too short for any window")

    data = np.array(rows)
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise ToneError(f"{path}: time does not increase after {time[backward[0]]:.9g} s")

    if start is not None or stop is not None:
        first = time[0] if start is None else start
        last = time[-1] if stop is None else stop
        slack = EDGE_TOLERANCE * abs(last - first)
        if first < time[0] - slack:
            raise ToneError(f"{path}: the data start at {time[0]:.9g} s, after the window start {first:.9g} s")
        if last > time[-1] + slack:
            raise ToneError(f"{path}: the data end at {time[-1]:.9g} s, before the window end {last:.9g} s")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ToneError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")
    return time, columns


def _window(time, values, start, stop):
    """Cut the waveform to [start, stop], with linearly interpolated end points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ToneError(f"time and values must be 1-D arrays of one length, got {time.shape} and {values.shape}")
    if not stop > start:
        raise ToneError(f"the window [{start:.9g}, {stop:.9g}] s is empty")
    if np.any(np.diff(time) <= 0):
        raise ToneError("time does not increase")

    slack = EDGE_TOLERANCE * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ToneError(f"the window [{start:.9g}, {stop:.9g}] s lies outside the data "
                        f"[{time[0]:.9g}, {time[-1]:.9g}] s")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one frequency over a coherent window, exact on the piecewise-linear waveform."""
    cycles = (stop - start) * frequency
    if frequency <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise ToneError(f"the window [{start:.9g}, {stop:.9g}] s holds {cycles:.6f} cycles of {frequency:.9g} Hz, "
                        "not a whole number")
    time, values = _window(time, values, start, stop)

    # Integrate v(t) exp(-jwt) by parts on each linear segment. Phases are
    # taken from the window start, and expm1 keeps the short steps exact.
    omega = 2 * math.pi * frequency
    offset = time - start
    phase = np.exp(-1j * omega * offset)
    step = np.diff(offset)
    slope = np.diff(values) / step
    ends = 1j * (values[-1] * phase[-1] - values[0] * phase[0]) / omega
    ramps = np.sum(slope * phase[:-1] * np.expm1(-1j * omega * step)) / omega**2
    return 2 * (ends + ramps) * np.exp(-1j * omega * start) / (stop - start)


def average(time, values, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    time, values = _window(time, values, start, stop)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (stop - start))


def db(ratio):
    """20 log10 of a positive amplitude ratio."""
    ratio = float(ratio)
    if not ratio > 0 or not math.isfinite(ratio):
        raise ToneError(f"cannot take dB of {ratio!r}")
    return 20 * math.log10(ratio)


def sideband_gain(time, output, baseband, start, stop, lower=False):
    """Differential output at 3fLO + fBB (or 3fLO - fBB) over the differential baseband at fBB."""
    product = LOWER_SIDEBAND if lower else UPPER_SIDEBAND
    reference = abs(tone(time, baseband, BASEBAND_FREQUENCY, start, stop))
    if reference == 0:
        raise ToneError("the baseband has no tone at fBB")
    return abs(tone(time, output, product, start, stop)) / reference


def third_harmonic_gain(time, output, dc_input, start, stop):
    """cg3: the 3fLO tone of the differential output over twice the differential DC input."""
    if dc_input == 0:
        raise ToneError("cg3 needs a non-zero differential DC input")
    return abs(tone(time, output, CARRIER, start, stop)) / (2 * abs(dc_input))


def carrier_dbc(time, output, cg3, pin_peak, start, stop):
    """Carrier at 3fLO with the baseband at common mode, in dB against the sideband cg3 * pin_peak.

    pin_peak is the differential peak that the baseband source puts on the pins, not the source's
    own 200 mV: the pins load the 50 ohm sources, and cg3 is referred to the pins.
    """
    if not cg3 * pin_peak > 0:
        raise ToneError(f"the carrier reference cg3 * pin_peak = {cg3 * pin_peak!r} is not positive")
    return db(abs(tone(time, output, CARRIER, start, stop)) / (cg3 * pin_peak))


def spurs_dbc(time, output, start, stop, offset=RIPPLE_FREQUENCY):
    """The spurs at the sideband + offset and - offset, each in dB against the sideband."""
    sideband = abs(tone(time, output, UPPER_SIDEBAND, start, stop))
    if sideband == 0:
        raise ToneError("the output has no sideband to compare the spurs with")
    return tuple(db(abs(tone(time, output, UPPER_SIDEBAND + sign * offset, start, stop)) / sideband) for sign in (1, -1))


def spur_dbc(time, output, start, stop, offset=RIPPLE_FREQUENCY):
    """Larger of the two spurs at the sideband +/- offset, in dB against the sideband."""
    return max(spurs_dbc(time, output, start, stop, offset))
