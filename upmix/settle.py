"""Start-up time of the LO at the lo node after the vdd ramp, from the waveforms that the startup bench writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossings
from .tones import ToneError, read_wave

PERIOD = 1 / 800e6
RAMP_END = 10e-9
DUTY_TOLERANCE = 0.0025
DRIFT_TOLERANCE = 0.0005
PERIOD_TOLERANCE = 0.05
FINAL_PERIODS = 8
LO_COLUMN = "v(xdut.lo)"
SUPPLY_COLUMN = "v(xdut.vdd_f)"
GATE_COLUMN = "v(xdut.xbypass.pu_gate)"
PIN_COLUMN = "v(vdd)"

# the bench's two runs: file name and the end of its vdd ramp
RAMPS = {"10": 10e-9, "100": 100e-9}


class SettleError(ValueError):
    """A waveform that cannot give a start-up time."""


def periods(time, square, level):
    """Start of each period (a rising crossing) and its duty, NaN where the period is not a clean LO cycle."""
    rises = crossings(time, square, level, rising=True)
    falls = crossings(time, square, level, rising=False)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        clean = len(inside) == 1 and abs(stop - start - PERIOD) <= PERIOD_TOLERANCE * PERIOD
        duties.append((inside[0] - start) / (stop - start) if clean else math.nan)
    return rises[:-1], np.array(duties)


def startup(time, lo, supply, ramp_end=RAMP_END):
    """Time from the end of the supply ramp to the first period from which every period is clean and
    within DUTY_TOLERANCE of the final duty, and that final duty (mean of the last FINAL_PERIODS).
    The two halves of the final periods must agree within DRIFT_TOLERANCE, so that a slow drift is not
    taken for a settled duty."""
    level = supply[-1] / 2
    if not level > 0:
        raise SettleError("the supply is not up at the end of the run")
    starts, duties = periods(time, lo, level)
    if len(starts) < FINAL_PERIODS or time[-1] - starts[-1] > 2.5 * PERIOD:
        raise SettleError(f"lo is not toggling at the end of the run ({len(starts)} LO periods found)")

    final = duties[-FINAL_PERIODS:].mean()
    drift = duties[-FINAL_PERIODS // 2:].mean() - duties[-FINAL_PERIODS:-FINAL_PERIODS // 2].mean()
    good = np.abs(duties - final) <= DUTY_TOLERANCE
    if not good[-FINAL_PERIODS:].all() or not abs(drift) <= DRIFT_TOLERANCE:
        raise SettleError("lo has not settled by the end of the run")
    first = len(good) - np.argmin(good[::-1]) if not good.all() else 0
    return max(starts[first] - ramp_end, 0.0), final


def bypass(time, gate, pin, ramp_end):
    """Time the bypass was on, its gate below half the vdd pin while the pin is above a quarter of its final
    value, and the time after ramp_end at which it last turned off (None where it was never on)."""
    on = (gate < pin / 2) & (pin > pin[-1] / 4)
    if not on.any():
        return 0.0, None
    if on[-1]:
        raise SettleError("the bypass is still on at the end of the run")
    on_time = float(np.sum(np.diff(time)[on[:-1]]))
    release = crossings(time, gate - pin / 2, 0.0, rising=True)[-1]
    return on_time, release - ramp_end


def report(path, ramp_end):
    """Figures of one run: start-up time, settled duty, and the bypass's on time and release."""
    time, columns = read_wave(path, names=(LO_COLUMN, SUPPLY_COLUMN, GATE_COLUMN, PIN_COLUMN))
    delay, duty = startup(time, columns[LO_COLUMN], columns[SUPPLY_COLUMN], ramp_end)
    on_time, release = bypass(time, columns[GATE_COLUMN], columns[PIN_COLUMN], ramp_end)
    return delay, duty, on_time, release


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m upmix.settle", description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", type=Path, help="one waveform file in place of the bench's two")
    parser.add_argument("--ramp-end-ns", type=float, help="with --file: the end of its supply ramp")
    options = parser.parse_args(arguments)
    if (options.file is None) != (options.ramp_end_ns is None):
        parser.error("--file and --ramp-end-ns go together")

    if options.file is not None:
        runs = {"": (options.file, options.ramp_end_ns * 1e-9)}
    else:
        folder = options.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
        runs = {name: (folder / f"startup_{name}.txt", ramp_end) for name, ramp_end in RAMPS.items()}

    figures = {}
    for name, (path, ramp_end) in runs.items():
        try:
            figures[name] = report(path, ramp_end)
        except (SettleError, ToneError) as error:
            sys.exit(f"settle: {path}: {error}" if isinstance(error, SettleError) else f"settle: {error}")

    for name, (delay, duty, on_time, release) in figures.items():
        tag = f"_{name}" if name else ""
        print(f"startup{tag}_ns = {delay * 1e9:.4g}")
        print(f"settled_duty{tag}_pct = {duty * 100:.4g}")
        print(f"bypass_on{tag}_ns = {on_time * 1e9:.4g}")
        if release is not None:
            print(f"bypass_release{tag}_ns = {release * 1e9:.4g}")
    if len(figures) > 1:
        worst_delay = max(delay for delay, _, _, _ in figures.values())
        worst_duty = max((duty for _, duty, _, _ in figures.values()), key=lambda duty: abs(duty - 0.5))
        print(f"startup_ns = {worst_delay * 1e9:.4g}")
        print(f"settled_duty_pct = {worst_duty * 100:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
