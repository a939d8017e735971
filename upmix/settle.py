"""Start-up time of the LO at the lo node after the vdd ramp, from the waveform that the startup bench writes."""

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
WAVE_FILE = "startup.txt"
LO_COLUMN = "v(xdut.lo)"
SUPPLY_COLUMN = "v(xdut.vdd_f)"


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


def main(arguments):
    path = Path(arguments[0] if arguments else Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVE_FILE)
    try:
        time, columns = read_wave(path, names=(LO_COLUMN, SUPPLY_COLUMN))
        delay, duty = startup(time, columns[LO_COLUMN], columns[SUPPLY_COLUMN])
    except (SettleError, ToneError) as error:
        sys.exit(f"settle: {error}")
    print(f"startup_ns = {delay * 1e9:.4g}")
    print(f"settled_duty_pct = {duty * 100:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
