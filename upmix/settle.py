"""Start-up time of the LO input stage, from the waveform that the startup bench writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossings

PERIOD = 1 / 800e6
RAMP_END = 10e-9
DUTY_TOLERANCE = 0.01
DRIFT_TOLERANCE = 0.0025
PERIOD_TOLERANCE = 0.05
FINAL_PERIODS = 8
WAVE_FILE = "startup.txt"
LO_COLUMN = "v(lo)"
SUPPLY_COLUMN = "v(vdd_f)"


class SettleError(ValueError):
    """A waveform that cannot give a start-up time."""


def read_wave(path, names=(LO_COLUMN, SUPPLY_COLUMN)):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SettleError(f"{path}: cannot read the waveform ({error.strerror})") from None
    if not lines or lines[0][0] != "time":
        raise SettleError(f"{path}: no header line beginning with 'time' (are wr_singlescale and wr_vecnames set?)")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    short = next((number for number, fields in enumerate(lines[1:], 2) if len(fields) != len(header)), None)
    if short or len(lines) < 3:
        raise SettleError(f"{path}: expected at least two rows of {len(header)} numbers" + f" (line {short})" * bool(short))
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise SettleError(f"{path}: a data line is not numeric") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError(f"{path}: the data hold a value that is not finite, or time does not increase")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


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
        time, columns = read_wave(path)
        delay, duty = startup(time, columns[LO_COLUMN], columns[SUPPLY_COLUMN])
    except SettleError as error:
        sys.exit(f"settle: {error}")
    print(f"startup_ns = {delay * 1e9:.4g}")
    print(f"settled_duty_pct = {duty * 100:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
