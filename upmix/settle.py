"""Start-up time of the LO at the lo node and lock time of the conduction loop after the vdd ramp, from the
waveforms that the startup bench writes."""

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import Unlocked, conduction_lock, crossings, switch_table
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
SWITCH_A_COLUMN = "v(xdut.xcore.ga_n)"
SWITCH_B_COLUMN = "v(xdut.xcore.gb_n)"
SWITCH_TABLE = "startup_switch.txt"

# the bench's two runs: file name and the end of its vdd ramp
RAMPS = {"10": 10e-9, "100": 100e-9}


class SettleError(ValueError):
    """A waveform that cannot give a start-up or lock time."""


class NotLocked(SettleError):
    """A conduction loop still moving at the end of the run."""


class Run(NamedTuple):
    delay: float
    duty: float
    bypass_on: float
    bypass_release: float | None
    lock: float | None = None
    conduction: float | None = None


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


def lock(time, gate, gate_table, conductance, ramp_end=RAMP_END):
    """Lock time of the conduction loop from the end of the supply ramp and its final conduction, with the
    periods, band and drift of the lock bench."""
    try:
        return conduction_lock(time, gate, gate_table, conductance, ramp_end, time[-1])
    except Unlocked:
        raise NotLocked("the conduction loop has not locked by the end of the run") from None
    except ToneError as error:
        raise SettleError(str(error)) from None


def report(path, ramp_end, table=None):
    """Figures of one run, and with a conductance table the lock of the conduction loop too."""
    names = (LO_COLUMN, SUPPLY_COLUMN, GATE_COLUMN, PIN_COLUMN)
    time, columns = read_wave(path, names=names + ((SWITCH_A_COLUMN,) if table is not None else ()))
    delay, duty = startup(time, columns[LO_COLUMN], columns[SUPPLY_COLUMN], ramp_end)
    on_time, release = bypass(time, columns[GATE_COLUMN], columns[PIN_COLUMN], ramp_end)
    if table is None:
        return Run(delay, duty, on_time, release)
    try:
        return Run(delay, duty, on_time, release, *lock(time, columns[SWITCH_A_COLUMN], table["gate"], table["mid"], ramp_end))
    except NotLocked:
        return Run(delay, duty, on_time, release)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m upmix.settle", description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", type=Path, help="one waveform file in place of the bench's two")
    parser.add_argument("--ramp-end-ns", type=float, help="with --file: the end of its supply ramp")
    parser.add_argument("--table", type=Path, help="with --file: the replica conductance table, for the lock time")
    options = parser.parse_args(arguments)
    if (options.file is None) != (options.ramp_end_ns is None):
        parser.error("--file and --ramp-end-ns go together")
    if options.table is not None and options.file is None:
        parser.error("--table goes with --file")

    if options.file is not None:
        runs = {"": (options.file, options.ramp_end_ns * 1e-9)}
        table_path = options.table
    else:
        folder = options.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
        runs = {name: (folder / f"startup_{name}.txt", ramp_end) for name, ramp_end in RAMPS.items()}
        table_path = folder / SWITCH_TABLE

    figures = {}
    try:
        table = switch_table(table_path.parent, table_path.name) if table_path is not None else None
    except ToneError as error:
        sys.exit(f"settle: {error}")
    for name, (path, ramp_end) in runs.items():
        try:
            figures[name] = report(path, ramp_end, table)
        except (SettleError, ToneError) as error:
            sys.exit(f"settle: {path}: {error}" if isinstance(error, SettleError) else f"settle: {error}")

    for name, run in figures.items():
        tag = f"_{name}" if name else ""
        print(f"startup{tag}_ns = {run.delay * 1e9:.4g}")
        print(f"settled_duty{tag}_pct = {run.duty * 100:.4g}")
        print(f"bypass_on{tag}_ns = {run.bypass_on * 1e9:.4g}")
        if run.bypass_release is not None:
            print(f"bypass_release{tag}_ns = {run.bypass_release * 1e9:.4g}")
        if run.lock is not None:
            print(f"lock{tag}_ns = {run.lock * 1e9:.4g}")
            print(f"conduction{tag} = {run.conduction:.4g}")
        elif table is not None:
            # no figure, so the lock stays an open item rather than a number the run cannot give
            print(f"lock{tag}: the conduction loop is still moving at the end of the run")
    if len(figures) > 1:
        worst_duty = max((run.duty for run in figures.values()), key=lambda duty: abs(duty - 0.5))
        print(f"startup_ns = {max(run.delay for run in figures.values()) * 1e9:.4g}")
        print(f"settled_duty_pct = {worst_duty * 100:.4g}")
        if table is not None and all(run.lock is not None for run in figures.values()):
            print(f"lock_ns = {max(run.lock for run in figures.values()) * 1e9:.4g}")

    # LO and loop both settled, worse ramp
    if table is not None and all(run.lock is not None for run in figures.values()):
        settled = max(max(run.delay, run.lock) for run in figures.values())
        print(f"settled_ns = {settled * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
