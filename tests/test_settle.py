import math

import numpy as np
import pytest

from upmix.measure import locking, period_conduction, period_cut, pulse_centre
from upmix.settle import (GATE_COLUMN, LO_COLUMN, PERIOD, PIN_COLUMN, RAMP_END, SUPPLY_COLUMN, SWITCH_A_COLUMN,
                          SWITCH_B_COLUMN, SWITCH_TABLE, SettleError, bypass, lock, main, startup)
from upmix.tones import ToneError, read_wave

EDGE = 20e-12
STEP = 1e-12

# a switch whose conductance falls linearly from full on at a 0 V gate to off at 1.2 V, so that the
# conduction of a trapezoid pulse is its width at mid-swing over the period
TABLE_GATE = np.round(np.arange(-0.3, 1.7 + 1e-9, 0.005), 3)
TABLE_CONDUCTANCE = np.clip((1.2 - TABLE_GATE) / 1.2, 0.0, 1.0)


def square(duties, vdd=1.2, first_rise=RAMP_END + 0.3e-9):
    """Trapezoid square wave with one period a duty, sampled every STEP, the supply ramped to vdd by RAMP_END.
    A duty of None leaves lo high into the next period."""
    corners_time, corners_value = [0.0], [0.0]
    for number, duty in enumerate(duties):
        rise = first_rise + number * PERIOD
        if number == 0 or duties[number - 1] is not None:
            corners_time += [rise - EDGE / 2, rise + EDGE / 2]
            corners_value += [0.0, vdd]
        if duty is not None:
            corners_time += [rise + duty * PERIOD - EDGE / 2, rise + duty * PERIOD + EDGE / 2]
            corners_value += [vdd, 0.0]
    time = np.arange(0.0, first_rise + len(duties) * PERIOD, STEP)
    lo = np.interp(time, corners_time, corners_value)
    supply = np.interp(time, [0.0, RAMP_END], [0.0, vdd])
    return time, lo, supply


def gate_low_until(time, supply, release):
    """Bypass gate at 0 V until release, then at the supply."""
    return np.where(time < release, 0.0, supply)


def switch_gate(time, widths, delay=0.3e-9, vdd=1.2):
    """Active-low switch gate with one pulse in each LO period after RAMP_END, falling delay into it,
    its width at mid-swing given in periods."""
    corners_time, corners_value = [0.0], [vdd]
    for number, width in enumerate(widths):
        fall = RAMP_END + number * PERIOD + delay
        corners_time += [fall - EDGE / 2, fall + EDGE / 2, fall + width * PERIOD - EDGE / 2, fall + width * PERIOD + EDGE / 2]
        corners_value += [vdd, 0.0, 0.0, vdd]
    return np.interp(time, corners_time, corners_value)


def steady_cut(width, delay=0.3e-9):
    """Period cut after RAMP_END for switch_gate pulses of one width, half a period from their centre."""
    return np.mod(delay + width * PERIOD / 2 + PERIOD / 2, PERIOD)


def write_wave(path, time, lo, supply, gate=None, switch=None):
    """The pin and vdd_f are the same ramp here, the bypass gate follows the pin and the switch is off unless given."""
    gate = supply if gate is None else gate
    switch = np.full_like(time, 1.2) if switch is None else switch
    header = f" time  {LO_COLUMN}  {SUPPLY_COLUMN}  {GATE_COLUMN}  {PIN_COLUMN}  {SWITCH_A_COLUMN}  {SWITCH_B_COLUMN}"
    rows = "\n".join(f" {t:.8e}  {a:.8e}  {b:.8e}  {g:.8e}  {b:.8e}  {w:.8e}  {w:.8e} "
                     for t, a, b, g, w in zip(time, lo, supply, gate, switch))
    path.write_text(header + "\n" + rows + "\n")
    return path


def write_table(folder):
    rows = "\n".join(f" {v:.6e}  {g:.6e}  {g:.6e}  {g:.6e}" for v, g in zip(TABLE_GATE, TABLE_CONDUCTANCE))
    (folder / SWITCH_TABLE).write_text(" v-sweep  g_mid  g_hi  g_lo\n" + rows + "\n")


@pytest.mark.parametrize("start", [0.30, 0.70])
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_exponential_settling_gives_the_known_time(start, vdd):
    tau = 5e-9
    duties = [0.5 + (start - 0.5) * math.exp(-number * PERIOD / tau) for number in range(60)]
    first_good = next(number for number, duty in enumerate(duties) if abs(duty - 0.5) <= 0.0025 - 1e-6)
    time, lo, supply = square(duties, vdd)

    delay, final = startup(time, lo, supply)

    # 0.2 of duty error down to 0.25 % takes tau ln 80, one tau ln 2 (2.8 LO periods) more than at 0.5 %
    assert delay == pytest.approx(0.3e-9 + first_good * PERIOD, abs=1e-12)
    assert delay == pytest.approx(tau * math.log(80), abs=PERIOD)
    assert final == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("error, settled_from", [(0.0030, 10), (0.0020, 0), (-0.0030, 10), (-0.0020, 0)])
def test_duty_tolerance_is_a_quarter_percent(error, settled_from):
    time, lo, supply = square([0.5 + error] * 10 + [0.5] * 40)
    delay, _ = startup(time, lo, supply)
    assert delay == pytest.approx(0.3e-9 + settled_from * PERIOD, abs=1e-12)


def test_a_late_missing_edge_restarts_the_count():
    duties = [0.5] * 50
    duties[20] = None
    time, lo, supply = square(duties)

    delay, _ = startup(time, lo, supply)

    assert delay == pytest.approx(0.3e-9 + 22 * PERIOD, abs=1e-12)


def test_settled_from_the_first_period():
    time, lo, supply = square([0.47] * 30)
    delay, final = startup(time, lo, supply)
    assert delay == pytest.approx(0.3e-9, abs=1e-12)
    assert final == pytest.approx(0.47, abs=1e-4)


def test_an_unsettled_end_fails():
    duties = [0.5 - 0.2 * math.exp(-number * PERIOD / 40e-9) for number in range(40)]
    with pytest.raises(SettleError, match="not settled"):
        startup(*square(duties))


def test_a_slow_drift_inside_the_tolerance_fails():
    duties = [0.5 + 0.0002 * number for number in range(40)]
    with pytest.raises(SettleError, match="not settled"):
        startup(*square(duties))


def test_a_supply_that_never_came_up_fails():
    time, lo, supply = square([0.5] * 30)
    with pytest.raises(SettleError, match="supply is not up"):
        startup(time, lo, np.zeros_like(supply))


def test_lo_that_stops_toggling_fails():
    time, lo, supply = square([0.5] * 30)
    time = np.append(time, time[-1] + np.arange(1, 5000) * STEP)
    lo = np.append(lo, np.zeros(4999))
    supply = np.append(supply, np.full(4999, supply[-1]))
    with pytest.raises(SettleError, match="not toggling"):
        startup(time, lo, supply)


def test_bypass_on_time_and_release():
    time, _, supply = square([0.5] * 30)
    on_time, release = bypass(time, gate_low_until(time, supply, 14e-9), supply, RAMP_END)

    # the gate is held at 0 V from the start, but it counts as on only once the pin passes a quarter of the supply
    assert on_time == pytest.approx(14e-9 - RAMP_END / 4, abs=2 * STEP)
    assert release == pytest.approx(4e-9, abs=2 * STEP)


def test_a_bypass_that_never_fired_reads_zero():
    time, _, supply = square([0.5] * 30)
    assert bypass(time, supply, supply, RAMP_END) == (0.0, None)


def test_a_bypass_still_on_at_the_end_fails():
    time, _, supply = square([0.5] * 30)
    with pytest.raises(SettleError, match="still on"):
        bypass(time, np.zeros_like(supply), supply, RAMP_END)


@pytest.mark.parametrize("start", [0.10, 0.40])
def test_exponential_lock_gives_the_known_time(start):
    tau = 8e-9
    widths = [0.25 + (start - 0.25) * math.exp(-number * PERIOD / tau) for number in range(100)]
    first_good = next(number for number, width in enumerate(widths) if abs(width / 0.25 - 1) <= 0.01 - 1e-6)
    time = np.arange(0.0, RAMP_END + 100 * PERIOD, STEP)
    gate = switch_gate(time, widths)

    delay, final = lock(time, gate, TABLE_GATE, TABLE_CONDUCTANCE)

    # The first cut falls after the first pulse, so pulse n is measured in period n - 1. The cut moves
    # a few ps with the early widths.
    cut = period_cut(time, gate, TABLE_GATE, TABLE_CONDUCTANCE, RAMP_END, time[-1])
    assert cut == pytest.approx(steady_cut(0.25), abs=0.01 * PERIOD)
    assert delay == pytest.approx(cut + (first_good - 1) * PERIOD, abs=1e-12)

    # 60 % of conduction error down to 1 % takes tau ln 60
    assert delay == pytest.approx(tau * math.log(60), abs=PERIOD)
    assert final == pytest.approx(0.25, abs=1e-4)


def test_pulses_across_the_period_edges_on_a_coarse_step():
    time = np.arange(0.0, RAMP_END + 40 * PERIOD, 4e-12) + 1.7e-12
    gate = switch_gate(time, [0.25] * 41, delay=-0.125 * PERIOD)

    cut = period_cut(time, gate, TABLE_GATE, TABLE_CONDUCTANCE, RAMP_END, time[-1])
    _, shares = period_conduction(time, gate, TABLE_GATE, TABLE_CONDUCTANCE, cut, RAMP_END, time[-1])
    delay, final = lock(time, gate, TABLE_GATE, TABLE_CONDUCTANCE)

    # the pulses straddle RAMP_END + k periods, so the cuts move half a period away from them
    assert cut == pytest.approx(PERIOD / 2, abs=4e-12)
    assert len(shares) == 39
    assert shares == pytest.approx(0.25, abs=1e-3)
    assert delay == pytest.approx(cut, abs=1e-15)
    assert final == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("widths", [
    [0.1 + 0.003 * number for number in range(100)],
    [0.25 + 0.1 * math.sin(number * PERIOD / 6e-9) for number in range(100)],
    [0.25 * (1 + 0.0004 * number) for number in range(100)],
], ids=["ramp", "ringing", "slow drift"])
def test_a_loop_that_never_locks_fails(widths):
    time = np.arange(0.0, RAMP_END + 100 * PERIOD, STEP)
    with pytest.raises(SettleError, match="not locked"):
        lock(time, switch_gate(time, widths), TABLE_GATE, TABLE_CONDUCTANCE)


def test_a_switch_that_never_conducts_fails():
    time = np.arange(0.0, RAMP_END + 20 * PERIOD, STEP)
    with pytest.raises(SettleError, match="no switch pulses that repeat every LO period"):
        lock(time, np.full_like(time, 1.2), TABLE_GATE, TABLE_CONDUCTANCE)


def test_a_short_run_or_a_gate_off_the_table_fails():
    time = np.arange(0.0, RAMP_END + 6 * PERIOD, STEP)
    with pytest.raises(SettleError, match="only 5 LO periods"):
        lock(time, switch_gate(time, [0.25] * 6), TABLE_GATE, TABLE_CONDUCTANCE)
    time = np.arange(0.0, RAMP_END + 20 * PERIOD, STEP)
    with pytest.raises(SettleError, match="outside the conductance table"):
        lock(time, 2 * switch_gate(time, [0.25] * 20), TABLE_GATE, TABLE_CONDUCTANCE)


def test_settle_and_the_lock_bench_agree_on_one_sequence():
    widths = [0.25 + 0.15 * math.exp(-number * PERIOD / 6e-9) for number in range(60)]
    time = np.arange(0.0, RAMP_END + 60 * PERIOD, STEP)
    gate = switch_gate(time, widths, delay=0.6 * PERIOD)

    delay, final = lock(time, gate, TABLE_GATE, TABLE_CONDUCTANCE)

    # the lock bench's cut as measure.lock() takes it, here near a quarter period, so period n holds pulse n
    cut = np.mod(pulse_centre(time, gate, TABLE_GATE, TABLE_CONDUCTANCE, RAMP_END, time[-1]) + PERIOD / 2, PERIOD)
    starts = RAMP_END + cut + PERIOD * np.arange(59)
    shares = np.array(widths[:59])
    assert delay == pytest.approx(locking(starts, shares, shares[-8:].mean(), RAMP_END), abs=1e-12)
    assert final == pytest.approx(shares[-8:].mean(), abs=1e-4)


def test_one_file_round_trip_and_printout(tmp_path, capsys):
    time, lo, supply = square([0.5] * 30)
    path = write_wave(tmp_path / "startup.txt", time, lo, supply, gate_low_until(time, supply, 12e-9))
    columns = read_wave(path, names=(LO_COLUMN, SUPPLY_COLUMN, GATE_COLUMN, PIN_COLUMN))[1]
    assert all(len(column) == len(time) for column in columns.values())

    main(["--file", str(path), "--ramp-end-ns", "10"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["startup_ns"]) == pytest.approx(0.3, abs=1e-3)
    assert float(lines["settled_duty_pct"]) == pytest.approx(50.0, abs=0.01)
    assert float(lines["bypass_on_ns"]) == pytest.approx(12.0 - 2.5, abs=0.01)
    assert float(lines["bypass_release_ns"]) == pytest.approx(2.0, abs=0.01)
    assert "lock_ns" not in lines and "settled_ns" not in lines

    write_table(tmp_path)
    write_wave(path, time, lo, supply, switch=switch_gate(time, [0.3] * 30))
    main(["--file", str(path), "--ramp-end-ns", "10", "--table", str(tmp_path / SWITCH_TABLE)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lock_ns"]) == pytest.approx(steady_cut(0.3) * 1e9, abs=1e-3)
    assert float(lines["conduction"]) == pytest.approx(0.3, abs=1e-3)
    assert float(lines["settled_ns"]) == float(lines["lock_ns"])


def test_the_bench_folder_prints_the_worse_ramp(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("upmix.settle.RAMPS", {"10": RAMP_END, "100": RAMP_END})
    write_table(tmp_path)
    time, lo, supply = square([0.5] * 60)
    write_wave(tmp_path / "startup_10.txt", time, lo, supply, switch=switch_gate(time, [0.2] * 30 + [0.3] * 30))
    time, lo, supply = square([0.45] * 20 + [0.501] * 40)
    write_wave(tmp_path / "startup_100.txt", time, lo, supply, switch=switch_gate(time, [0.25] * 60))

    main([str(tmp_path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["startup_10_ns"]) == pytest.approx(0.3, abs=1e-3)
    assert float(lines["startup_100_ns"]) == pytest.approx(0.3 + 20 * PERIOD * 1e9, abs=1e-3)
    assert float(lines["startup_ns"]) == float(lines["startup_100_ns"])
    assert float(lines["settled_duty_pct"]) == pytest.approx(50.1, abs=0.01)
    assert float(lines["bypass_on_10_ns"]) == 0.0
    assert "bypass_release_10_ns" not in lines

    # The LO is later in the 100 ns run, the loop in the 10 ns run. There the first wide pulse is
    # measured in period 29, and the cut lies between those of the two widths.
    lock_10 = float(lines["lock_10_ns"]) * 1e-9
    assert 29 * PERIOD + steady_cut(0.2) - 5e-12 < lock_10 < 29 * PERIOD + steady_cut(0.3) + 5e-12
    assert float(lines["lock_100_ns"]) == pytest.approx(steady_cut(0.25) * 1e9, abs=1e-3)
    assert float(lines["conduction_10"]) == pytest.approx(0.3, abs=1e-3)
    assert float(lines["conduction_100"]) == pytest.approx(0.25, abs=1e-3)
    assert float(lines["lock_ns"]) == float(lines["lock_10_ns"])
    assert float(lines["settled_ns"]) == float(lines["lock_10_ns"])


def test_a_loop_still_moving_leaves_the_lock_open(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("upmix.settle.RAMPS", {"10": RAMP_END, "100": RAMP_END})
    write_table(tmp_path)
    time, lo, supply = square([0.5] * 60)
    write_wave(tmp_path / "startup_10.txt", time, lo, supply, switch=switch_gate(time, [0.25] * 60))
    write_wave(tmp_path / "startup_100.txt", time, lo, supply,
               switch=switch_gate(time, [0.1 + 0.003 * number for number in range(60)]))

    main([str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    lines = dict(line.split(" = ") for line in printed if " = " in line)
    assert "lock_100: the conduction loop is still moving at the end of the run" in printed
    assert float(lines["lock_10_ns"]) == pytest.approx(steady_cut(0.25) * 1e9, abs=1e-3)
    assert "lock_100_ns" not in lines
    assert "lock_ns" not in lines and "settled_ns" not in lines
    assert float(lines["startup_ns"]) == pytest.approx(0.3, abs=1e-3)


def test_the_bench_folder_needs_both_runs_and_the_table(tmp_path):
    with pytest.raises(SystemExit, match="startup_switch.txt.*cannot read the conductance table"):
        main([str(tmp_path)])
    write_table(tmp_path)
    time, lo, supply = square([0.5] * 30)
    write_wave(tmp_path / "startup_10.txt", time, lo, supply, switch=switch_gate(time, [0.25] * 30))
    with pytest.raises(SystemExit, match="startup_100.txt.*cannot read"):
        main([str(tmp_path)])


def test_file_and_ramp_end_go_together(tmp_path):
    with pytest.raises(SystemExit):
        main(["--file", str(tmp_path / "startup.txt")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ToneError, match="cannot read"):
        read_wave(tmp_path / "startup.txt")
    with pytest.raises(SystemExit, match="settle: .*cannot read"):
        main(["--file", str(tmp_path / "startup.txt"), "--ramp-end-ns", "10"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 0.0 0.0\n 1e-12 0.1 0.1\n", "does not begin with 'time'"),
    (" time v(xdut.lo)\n 0.0 0.0\n 1e-12 0.1\n", "no column v\\(xdut.vdd_f\\)"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n 1e-12 0.1 0.1\n", "no column v\\(xdut.xbypass.pu_gate\\), v\\(vdd\\)"),
    (" time v(lo) v(vdd_f)\n 0.0 0.0 0.0\n 1e-12 0.1 0.1\n", "no column v\\(xdut.lo\\), v\\(xdut.vdd_f\\)"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n 1e-12 garbage 0.1\n", "not numeric"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n 1e-12 0.1\n", "line 3"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n", "only 1 data rows"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n 0.0 0.1 0.1\n", "time does not increase"),
    (" time v(xdut.lo) v(xdut.vdd_f)\n 0.0 0.0 0.0\n 1e-12 nan 0.1\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    with pytest.raises(ToneError, match=message):
        read_wave(path, names=(LO_COLUMN, SUPPLY_COLUMN, GATE_COLUMN, PIN_COLUMN))
    with pytest.raises(SystemExit, match=message):
        main(["--file", str(path), "--ramp-end-ns", "10"])
