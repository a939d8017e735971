import re

import numpy as np
import pytest

from upmix import measure
from upmix.tones import ToneError

PERIOD = measure.PERIOD


def gate_wave(time, start, width, edge=20e-12, high=1.2):
    """Active-low trapezoid pulses, one a period, starting (at mid-swing) at start and lasting width."""
    phase = np.mod(time - start + edge / 2, PERIOD)
    low = np.clip(phase / edge, 0, 1) * np.clip((width + edge - phase) / edge, 0, 1)
    return high * (1 - low)


@pytest.fixture
def time():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 3e-12, 24000)
    return np.concatenate([[0], np.cumsum(steps)])


def test_crossings_both_directions():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * (time - 0.2e-9))
    assert measure.crossings(time, wave, 0.0, rising=True) == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9, 3.2e-9], abs=1e-13)
    assert measure.crossings(time, wave, 0.0, rising=False) == pytest.approx([0.7e-9, 1.7e-9, 2.7e-9, 3.7e-9], abs=1e-13)


def test_timing_widths_and_offset(time):
    gate_a = gate_wave(time, 0.1e-9, 150e-12)
    gate_b = gate_wave(time, 0.1e-9 + PERIOD / 2 + 3e-12, 140e-12)
    width_a, width_b, offset = measure.timing(time, gate_a, gate_b, 2e-9, 30e-9)
    assert width_a == pytest.approx(150e-12, abs=0.3e-12)
    assert width_b == pytest.approx(140e-12, abs=0.3e-12)
    assert offset == pytest.approx(3e-12, abs=0.3e-12)


def test_timing_tells_a_from_b(time):
    gate_a = gate_wave(time, 0.1e-9, 150e-12)
    gate_b = gate_wave(time, 0.1e-9 + PERIOD / 2 - 5e-12, 140e-12)
    width_b, width_a, offset = measure.timing(time, gate_b, gate_a, 2e-9, 30e-9)
    assert (width_b, width_a) == pytest.approx((140e-12, 150e-12), abs=0.3e-12)
    assert offset == pytest.approx(5e-12, abs=0.3e-12)


def test_duty_of_a_square(time):
    square = 1.2 - gate_wave(time, 0.2e-9, 0.52 * PERIOD)
    assert measure.duty(time, square, 2e-9, 30e-9) == pytest.approx(0.52, abs=1e-3)


def test_conduction_of_a_sharp_pulse(time):
    gate = gate_wave(time, 0.1e-9, 200e-12, edge=2e-12)
    table = np.linspace(0, 1.4, 281)
    conductance = np.where(table < 0.6, 0.01, 0.0)
    share = measure.conduction(time, gate, table, conductance, 2.1e-9, 2.1e-9 + 20 * PERIOD)
    assert share == pytest.approx(200e-12 / PERIOD, rel=0.01)


def test_conduction_counts_partial_overdrive(time):
    gate = np.full_like(time, 0.3)
    table = np.linspace(0, 1.4, 281)
    conductance = np.clip(0.6 - table, 0, None) / 0.6 * 0.01
    assert measure.conduction(time, gate, table, conductance, 2e-9, 12e-9) == pytest.approx(0.5, rel=1e-3)


def test_conduction_refuses_a_dead_switch(time):
    table = np.linspace(0, 1.4, 281)
    with pytest.raises(ToneError, match="does not conduct"):
        measure.conduction(time, gate_wave(time, 0.1e-9, 150e-12), table, -0.01 * np.ones_like(table), 2e-9, 12e-9)


def test_modulation_recovers_edge_jitter():
    index = np.arange(160)
    edges = 50e-9 + index * PERIOD
    edges = edges + 3.2e-12 * np.sin(2 * np.pi * 35e6 * edges + 0.4)
    assert measure.modulation(edges, 35e6) == pytest.approx(3.2e-12, rel=0.02)


def test_window_outside_the_data(time):
    with pytest.raises(ToneError, match="outside"):
        measure.duty(time, gate_wave(time, 0.2e-9, 0.5 * PERIOD), 2e-9, 80e-9)


def test_switch_table_missing_or_garbled(tmp_path):
    with pytest.raises(ToneError, match="codes_switch.txt"):
        measure.switch_table(tmp_path)
    (tmp_path / "codes_switch.txt").write_text(" v-sweep g_mid g_hi g_lo\n 0 1e-3 oops 1e-3\n")
    with pytest.raises(ToneError, match="codes_switch.txt"):
        measure.switch_table(tmp_path)
    (tmp_path / "codes_switch.txt").write_text(" v-sweep g_mid\n" + "".join(f" {k} 1e-3\n" for k in range(20)))
    with pytest.raises(ToneError, match="3 columns"):
        measure.switch_table(tmp_path)


def test_command_fails_on_a_missing_waveform(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["sideband", str(tmp_path)])
    assert "sideband.txt" in str(stop.value)


def write_codes_run(folder, dead_code, gains_db=None):
    """A codes run whose code k has gate pulses of 40 + 15k ps and cg3 = 20 log10((k + 1) / 40), none at
    dead_code (which keeps a residue), and the cg3 in dB that gains_db gives for some codes. The loop's
    sink carries 0.01 (k + 1) of the reference finger's current, six fingers' worth."""
    gains_db = gains_db or {}
    time = np.arange(0, measure.code_window(7)[1] + 0.002e-9, 4e-12)
    gate_a = np.full_like(time, 1.2)
    out = np.zeros_like(time)
    sink = np.zeros_like(time)
    for code in range(8):
        stop = measure.code_window(code)[1]
        inside = (time >= stop - 20e-9) & (time < stop)
        amplitude = 1e-12 if code == dead_code else 0.01 * (code + 1)
        if code in gains_db:
            amplitude = 2 * 0.2 * 10 ** (gains_db[code] / 20)
        out[inside] = amplitude * np.cos(2 * np.pi * 2.4e9 * time[inside])
        sink[inside] = 6 * 0.01 * (code + 1) * 20e-6
        if code != dead_code:
            gate_a[inside] = gate_wave(time[inside], 0.1e-9, 40e-12 + 15e-12 * code)
    gate_b = np.roll(gate_a, int(PERIOD / 2 / 4e-12))
    rows = np.column_stack([time, out, np.full_like(time, 0.2), gate_a, gate_b, np.full_like(time, 0.86),
                            np.full_like(time, -20e-6), sink])
    header = "time out_diff bb_diff v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.sense) i_ref i_sink"
    np.savetxt(folder / "codes.txt", rows, header=header, comments="")
    table = np.linspace(0, 1.4, 281)
    conductance = np.clip(0.45 - table, 0, None) / 0.45 * 0.01
    np.savetxt(folder / "codes_switch.txt", np.column_stack([table, conductance, conductance, conductance]), header="v-sweep g_mid g_hi g_lo", comments="")


def test_codes_sensed_conduction_from_the_sink(tmp_path, capsys):
    write_codes_run(tmp_path, dead_code=None)
    measure.codes(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for code in (0, 7):
        assert float(figures[f"sensed_{code}"]) == pytest.approx(0.01 * (code + 1), rel=1e-3)
        ratio = float(figures[f"sensed_{code}"]) / float(figures[f"duty_{code}"])
        assert float(figures[f"sensed_ratio_{code}"]) == pytest.approx(ratio, rel=1e-4)


def test_codes_span_from_live_codes(tmp_path, capsys):
    write_codes_run(tmp_path, dead_code=None)
    measure.codes(tmp_path)
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert figures["dead_codes"] == "0"
    assert float(figures["cg3_span_db"]) == pytest.approx(20 * np.log10(8), abs=0.02)


def test_codes_without_span_when_a_code_is_dead(tmp_path, capsys):
    write_codes_run(tmp_path, dead_code=0)
    measure.codes(tmp_path)
    printed = capsys.readouterr().out
    assert "dead_codes = 1" in printed
    assert "cg3_span_db" not in printed and "cg3_step_min_db" not in printed


def write_ripple_run(folder, ripple, stop=350e-9):
    """A ripple run with spurs at -40 and -50.5 dBc and pulse starts moving 1 ps peak at 35 MHz, the first
    150 ns spoilt by a strong tone in the upper spur bin, and the bypass gate 3 mV under the pin from 150 ns on
    (on before 140 ns)."""
    time = np.arange(0, stop + 1e-15, 4e-12)
    usb = 2.41e9
    out = (0.1 * np.cos(2 * np.pi * usb * time) + 1e-3 * np.cos(2 * np.pi * (usb + 35e6) * time)
           + 3e-4 * np.cos(2 * np.pi * (usb - 35e6) * time))
    out += np.where(time < 140e-9, 0.05 * np.cos(2 * np.pi * (usb + 35e6) * time), 0.0)
    gate = gate_wave(time - 1e-12 * np.sin(2 * np.pi * 35e6 * time), 0.1e-9, 150e-12)
    vdd = 1.2 + ripple * np.sin(2 * np.pi * 35e6 * time)
    bypass_gate = np.where(time < 140e-9, 0.0, vdd - 3e-3)
    rows = np.column_stack([time, out, gate, vdd, bypass_gate])
    np.savetxt(folder / "ripple.txt", rows, header="time out_diff v(xdut.xcore.ga_n) v(vdd) v(xdut.xbypass.pu_gate)",
               comments="")


def test_ripple_spurs_and_path_from_the_settled_window(tmp_path, capsys):
    write_ripple_run(tmp_path, 0.01)
    measure.ripple(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["spur_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["spur_upper_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["spur_lower_dbc"]) == pytest.approx(20 * np.log10(3e-3), abs=0.05)
    assert float(figures["path_ps_per_mv"]) == pytest.approx(0.1, rel=0.03)
    assert float(figures["bypass_gate_mv"]) == pytest.approx(3.0, abs=1e-6)


def test_ripple_path_scales_with_the_ripple_at_the_pin(tmp_path, capsys):
    write_ripple_run(tmp_path, 0.02)
    measure.ripple(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["path_ps_per_mv"]) == pytest.approx(0.05, rel=0.03)


def test_no_ripple_run_gives_spurs_alone(tmp_path, capsys):
    write_ripple_run(tmp_path, 0.0)
    measure.ripple(tmp_path)
    printed = capsys.readouterr().out
    assert "spur_lower_dbc = " in printed and "spur_upper_dbc = " in printed
    assert "path_ps_per_mv = " not in printed


def test_ripple_run_too_short_for_the_window(tmp_path):
    write_ripple_run(tmp_path, 0.01, stop=250e-9)
    with pytest.raises(ToneError, match="before the window end"):
        measure.ripple(tmp_path)


def codes_figures(folder, capsys):
    measure.codes(folder)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_codes_known_gains(tmp_path, capsys):
    write_codes_run(tmp_path, dead_code=None)
    figures = codes_figures(tmp_path, capsys)
    assert float(figures["cg3_db_0"]) == pytest.approx(20 * np.log10(1 / 40), abs=0.01)
    assert float(figures["cg3_db_7"]) == pytest.approx(20 * np.log10(8 / 40), abs=0.01)
    assert float(figures["width_a_ps_0"]) == pytest.approx(40, abs=0.5)


def test_codes_just_above_the_floor_are_live(tmp_path, capsys):
    write_codes_run(tmp_path, dead_code=None, gains_db={0: measure.DEAD_CG3_DB + 0.05})
    figures = codes_figures(tmp_path, capsys)
    assert figures["dead_codes"] == "0"
    assert float(figures["cg3_span_db"]) == pytest.approx(20 * np.log10(8 / 40) - measure.DEAD_CG3_DB - 0.05, abs=0.01)
    assert "width_a_ps_0" in figures


@pytest.mark.parametrize("below, above", [(0, 1), (1, 0)])
def test_codes_just_below_the_floor_are_dead(tmp_path, capsys, below, above):
    floor = measure.DEAD_CG3_DB
    write_codes_run(tmp_path, dead_code=None, gains_db={below: floor - 0.05, above: floor + 0.05})
    figures = codes_figures(tmp_path, capsys)
    assert figures["dead_codes"] == "1"
    assert "cg3_span_db" not in figures and "cg3_step_min_db" not in figures
    assert f"width_a_ps_{above}" in figures and f"width_a_ps_{below}" not in figures


def test_codes_command_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(SystemExit) as stop:
        measure.main(["codes", str(tmp_path)])
    assert "codes_switch.txt" in str(stop.value)
    write_codes_run(tmp_path, dead_code=None)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace(" ", " nan ", 1)
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as stop:
        measure.main(["codes", str(tmp_path)])
    assert "codes.txt: line 5001" in str(stop.value)


LOCK_ZERO, LOCK_SEVEN, LOCK_TAU = 0.05, 0.2, 8e-9


def first_order(time):
    """Conduction of a loop that settles with one time constant: code 0 from the LO's arrival at 20 ns,
    code 7 from 130 ns and code 0 again from 220 ns."""
    since = np.clip(time - 20e-9, 0, None)
    up, down = np.clip(time - 130e-9, 0, None), np.clip(time - 220e-9, 0, None)
    return np.select([time < 130e-9, time < 220e-9],
                     [LOCK_ZERO * (1 - np.exp(-since / LOCK_TAU)),
                      LOCK_SEVEN + (LOCK_ZERO - LOCK_SEVEN) * np.exp(-up / LOCK_TAU)],
                     LOCK_ZERO + (LOCK_SEVEN - LOCK_ZERO) * np.exp(-down / LOCK_TAU))


def write_lock_run(folder, conduction, step=2e-12, columns=None, ripples=None, loop_current=250e-6):
    """A lock run whose pulses give conduction(t) in each LO period, with gb_n half a period after ga_n, the
    sink legs at 0.9 of the conduction, 10 mV peak to peak of LO ripple on sense, and vtrimn moving from
    0.4 V at code 0 to 0.6 V at code 7 with the conduction. vtrimp and vbn sit at 0.7 V and 0.5 V, each bias
    node carries the peak LO tone that ripples gives it, and the loop draws loop_current from 1.2 V."""
    time = np.arange(0, 320.001e-9, step)
    edge = 20e-12
    gates = []
    for origin in (20.3e-9, 20.3e-9 + PERIOD / 2):
        phase = np.mod(time - origin + edge / 2, PERIOD)
        width = PERIOD * conduction(time - phase)
        low = np.clip(phase / edge, 0, 1) * np.clip((width + edge - phase) / edge, 0, 1)
        gates.append(1.2 * (1 - np.where(time < 20e-9, 0, low)))
    share = conduction(time)
    sense = 0.85 + 0.005 * np.sin(2 * np.pi * time / PERIOD)
    vtrimn = 0.4 + 0.2 * (share - LOCK_ZERO) / (LOCK_SEVEN - LOCK_ZERO)
    reference = np.full_like(time, -100e-6)
    sink = 0.9 * 6 * 100e-6 * share
    data = {"v(xdut.xcore.ga_n)": gates[0], "v(xdut.xcore.gb_n)": gates[1], "v(xdut.sense)": sense,
            "v(xdut.vtrimn)": vtrimn, "i_ref": reference, "i_sink": sink, "v(xdut.vtrimp)": np.full_like(time, 0.7),
            "v(xdut.vbn)": np.full_like(time, 0.5), "i_loop": np.full_like(time, loop_current),
            "v(vdd)": np.full_like(time, 1.2)}
    for phase, (node, amplitude) in enumerate((ripples or {}).items()):
        data[f"v(xdut.{node})"] = data[f"v(xdut.{node})"] + amplitude * np.sin(2 * np.pi * time / PERIOD + phase)
    names = columns or list(data)
    np.savetxt(folder / "lock.txt", np.column_stack([time] + [data[name] for name in names]),
               header="time " + " ".join(names), comments="")
    table = np.linspace(-0.3, 1.7, 401)
    conductance = np.clip(1.2 - table, 0, None) * 0.01
    np.savetxt(folder / "lock_switch.txt", np.column_stack([table, conductance, conductance, conductance]),
               header="v-sweep g_mid g_hi g_lo", comments="")


def lock_figures(folder, capsys):
    measure.lock(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_lock_time_of_a_first_order_loop(tmp_path, capsys):
    write_lock_run(tmp_path, first_order)
    figures = lock_figures(tmp_path, capsys)
    step = LOCK_SEVEN - LOCK_ZERO
    expected = {"start0": np.log(100), "step07": np.log(step / (0.01 * LOCK_SEVEN)), "step70": np.log(step / (0.01 * LOCK_ZERO))}
    for hold, periods in expected.items():
        assert figures[f"lock_time_ns_{hold}"] == pytest.approx(1e9 * LOCK_TAU * periods, abs=1e9 * PERIOD)
    assert figures["overshoot_pct_step07"] < 0.01 and figures["overshoot_pct_step70"] < 0.01
    assert figures["conduction_0"] == pytest.approx(LOCK_ZERO, rel=1e-3)
    assert figures["conduction_b_7"] == pytest.approx(LOCK_SEVEN, rel=1e-3)
    assert figures["sensed_ratio_7"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sense_current_ua_0"] == pytest.approx(0.9 * 600 * LOCK_ZERO, rel=1e-3)
    assert figures["sense_swing_mv_0"] == pytest.approx(10, rel=1e-3)
    assert figures["vtrimn_7"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vtrimn_0_return"] == pytest.approx(0.4, abs=1e-3)


def test_lock_overshoot_of_a_step(tmp_path, capsys):
    def overshooting(time):
        step = LOCK_SEVEN - LOCK_ZERO
        late = [(130e-9, LOCK_SEVEN + 0.25 * step), (130e-9 + 10 * PERIOD, LOCK_SEVEN),
                (220e-9, LOCK_ZERO - 0.1 * step), (220e-9 + 10 * PERIOD, LOCK_ZERO)]
        share = first_order(time)
        for start, value in late:
            share = np.where(time >= start, value, share)
        return share

    write_lock_run(tmp_path, overshooting)
    figures = lock_figures(tmp_path, capsys)
    assert figures["overshoot_pct_step07"] == pytest.approx(25, abs=0.1)
    assert figures["overshoot_pct_step70"] == pytest.approx(10, abs=0.1)
    assert figures["lock_time_ns_step07"] == pytest.approx(1e9 * 10 * PERIOD, abs=1e9 * PERIOD)
    assert figures["conduction_min_step70"] == pytest.approx(LOCK_ZERO - 0.015, rel=1e-3)


def wandering(time):
    return first_order(time) * np.where(time >= 220e-9, 1 + 0.03 * np.sin(2 * np.pi * time / 20e-9), 1)


def creeping(time):
    return first_order(time) * np.where(time >= 220e-9, 1 + 0.001 * (time - 220e-9) / PERIOD, 1)


@pytest.mark.parametrize("conduction, message", [(wandering, "step70 ga_n: .*not locked"), (creeping, "step70 ga_n: .*still drifts")])
def test_a_hold_that_never_settles_gives_no_lock_time(tmp_path, capsys, conduction, message):
    write_lock_run(tmp_path, conduction)
    measure.lock(tmp_path)
    printed = capsys.readouterr().out
    assert re.search(message, printed)
    assert "lock_time_ns_step70 =" not in printed and "overshoot_pct_step70 =" not in printed
    assert "lock_time_ns_step07 =" in printed and "conduction_0_return =" in printed


def stuck(time):
    return np.full_like(time, 0.48) * (time >= 20e-9)


def test_a_loop_that_never_steps_keeps_its_conduction(tmp_path, capsys):
    write_lock_run(tmp_path, stuck)
    measure.lock(tmp_path)
    printed = capsys.readouterr().out
    assert "step07 ga_n: no step to take an overshoot from" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["conduction_7"]) == pytest.approx(0.48, rel=0.02)
    assert "lock_time_ns_step07" not in figures and "overshoot_pct_step07" not in figures


def test_lock_command_fails_on_a_missing_column(tmp_path):
    write_lock_run(tmp_path, first_order, columns=["v(xdut.xcore.ga_n)", "v(xdut.xcore.gb_n)", "v(xdut.sense)", "i_ref", "i_sink"])
    with pytest.raises(SystemExit) as stop:
        measure.main(["lock", str(tmp_path)])
    assert "no column v(xdut.vtrimn)" in str(stop.value)


def test_lock_ripple_of_the_bias_nodes(tmp_path, capsys):
    write_lock_run(tmp_path, first_order, ripples={"vtrimp": 0.3e-3, "vbn": 0.1e-3})
    figures = lock_figures(tmp_path, capsys)
    for suffix in ("0", "7", "0_return"):
        assert figures[f"ripple_mv_vtrimp_{suffix}"] == pytest.approx(0.3, rel=1e-3)
        assert figures[f"ripple_mv_vbn_{suffix}"] == pytest.approx(0.1, rel=1e-3)
        assert figures[f"ripple_mv_vtrimn_{suffix}"] < 1e-3
    assert figures["trim_ripple_mv"] == pytest.approx(0.3, rel=1e-3)


def test_lock_loop_power_of_a_steady_current(tmp_path, capsys):
    write_lock_run(tmp_path, first_order, loop_current=400e-6)
    figures = lock_figures(tmp_path, capsys)
    for suffix in ("0", "7", "0_return"):
        assert figures[f"loop_power_mw_{suffix}"] == pytest.approx(0.48, rel=1e-9)
    assert figures["loop_power_mw"] == pytest.approx(0.48, rel=1e-9)


@pytest.mark.parametrize("missing", ["i_loop", "v(vdd)", "v(xdut.vtrimp)", "v(xdut.vbn)"])
def test_lock_command_fails_without_a_power_or_ripple_column(tmp_path, missing):
    names = ["v(xdut.xcore.ga_n)", "v(xdut.xcore.gb_n)", "v(xdut.sense)", "v(xdut.vtrimn)", "i_ref", "i_sink",
             "v(xdut.vtrimp)", "v(xdut.vbn)", "i_loop", "v(vdd)"]
    names.remove(missing)
    write_lock_run(tmp_path, first_order, columns=names)
    with pytest.raises(SystemExit) as stop:
        measure.main(["lock", str(tmp_path)])
    assert f"no column {missing}" in str(stop.value)
