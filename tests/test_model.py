import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from upmix.model import (gate_charge, PERIOD, ModelError, code_cg3, code_figures, core_response, foot_current, formula_gain,
                         harmonic, ideal_third, load_parameters, loaded_gain, lo2_db, main, model_cg3,
                         periodic_response, pulse_pair, pulse_terms, pulse_train, resample, ripple_spur_dbc,
                         switch_current)

ROOT = Path(__file__).resolve().parents[1]
TANK = {"inductance": 8e-9, "capacitance": 5.21e-13, "resistance": 969.0, "c_out": 5e-14}
G_ON = 1 / 60
R_SOURCE = 50.0
VCM = 0.9
VBB = 0.2


def db(ratio):
    return 20 * math.log10(ratio)


# Pulse pair

@pytest.mark.parametrize("duty", [0.01, 0.0537, 0.1, 0.17])
def test_equal_rectangles_give_the_ideal_third_and_no_even_harmonics(duty):
    pair = pulse_pair(duty, 2000)
    third = abs(harmonic(pair, 3))
    assert third == pytest.approx(ideal_third(duty), rel=1e-3)
    assert abs(harmonic(pair, 2)) < 1e-6 * third
    assert abs(harmonic(pair, 4)) < 1e-6 * third


@pytest.mark.parametrize("duty", [0.05, 0.1])
def test_edges_scale_the_third_by_their_sinc(duty):
    # a linear edge of 0-100 % time e is the rectangle smoothed by a box of width e
    edge = 20e-12
    pair = pulse_pair(duty, 2000, edge=edge)
    assert abs(harmonic(pair, 3)) == pytest.approx(ideal_third(duty) * np.sinc(3 * edge / PERIOD), rel=1e-4)


@pytest.mark.parametrize("duty", [0.03, 0.1, 0.17])
def test_width_difference_gives_the_known_2flo(duty):
    # S2 = (e^(-j4pi wB/T) - e^(-j4pi wA/T)) / (j2pi) = sin(2pi dW/T) / pi * e^(-j4pi D),
    # so for small dW, S2 = (2 dW / T) e^(-j4pi D) whatever the duty
    width_difference = 1e-12
    numeric = harmonic(pulse_pair(duty, 2000, width_difference=width_difference), 2)
    analytic = pulse_terms(duty, width_difference, 0.0, 2)
    closed = 2 * width_difference / PERIOD * np.exp(-4j * np.pi * duty)
    assert abs(numeric - analytic) < 0.01 * abs(analytic)
    assert abs(analytic - closed) < 0.01 * abs(closed)


@pytest.mark.parametrize("duty", [0.03, 0.1, 0.17])
def test_offset_gives_the_known_2flo(duty):
    # one train has S2 = sin(2pi D) / pi * e^(-j2pi D), and B is A late by T/2 + dt, so
    # S2 = S2_A (1 - e^(-j4pi dt/T)), which for small dt is 4j (dt/T) sin(2pi D) e^(-j2pi D)
    offset = 1e-12
    numeric = harmonic(pulse_pair(duty, 2000, offset=offset), 2)
    analytic = pulse_terms(duty, 0.0, offset, 2)
    closed = 4j * offset / PERIOD * math.sin(2 * math.pi * duty) * np.exp(-2j * np.pi * duty)
    assert abs(numeric - analytic) < 0.01 * abs(analytic)
    assert abs(analytic - closed) < 0.01 * abs(closed)


@pytest.mark.parametrize("width_difference", [0.5e-12, 3e-12])
def test_swapping_the_wider_pulse_turns_the_2flo_phase_by_pi(width_difference):
    forward = harmonic(pulse_pair(0.1, 2000, width_difference=width_difference), 2)
    reverse = harmonic(pulse_pair(0.1, 2000, width_difference=-width_difference), 2)
    assert abs(reverse) == pytest.approx(abs(forward), rel=1e-3)
    assert abs(np.angle(reverse / forward)) == pytest.approx(math.pi, abs=1e-3)


def test_reversing_the_offset_turns_the_2flo_phase_by_pi_less_its_own_delay():
    # (1 - e^(jx)) / (1 - e^(-jx)) = -e^(jx) with x = 4pi dt/T
    offset = 2e-12
    forward = harmonic(pulse_pair(0.1, 2000, offset=offset), 2)
    reverse = harmonic(pulse_pair(0.1, 2000, offset=-offset), 2)
    assert abs(reverse) == pytest.approx(abs(forward), rel=1e-3)
    assert np.angle(reverse / forward) == pytest.approx(4 * math.pi * offset / PERIOD - math.pi, abs=1e-3)


def test_lo2_of_a_width_difference():
    # |S2| = 2 dW / T = 1.6e-3 for 1 ps, |S3| = ideal_third(0.1) = 0.3434, so -46.6 dB
    pair = pulse_pair(0.1, 2000, width_difference=1e-12)
    assert lo2_db(0.1, 1e-12, 0.0) == pytest.approx(db(abs(harmonic(pair, 2)) / abs(harmonic(pair, 3))), abs=0.05)
    assert lo2_db(0.1, 1e-12, 0.0) == pytest.approx(db(2e-12 / PERIOD / ideal_third(0.1)), abs=0.05)


# Supply tone

def ripple_record(duty, start_shift, end_shift, periods=32, samples=1000):
    """s(t) over whole LO periods, every start edge moved by start_shift * sin(2 pi f_r t) and every end
    edge by end_shift * sin(2 pi f_r t) at its own nominal time, f_r = fLO / periods, sampled by cell area."""
    frequency = 1 / (periods * PERIOD)
    first = np.arange(periods) * PERIOD
    starts = np.concatenate([first, first + PERIOD / 2])
    ends = starts + duty * PERIOD
    signs = np.concatenate([np.ones(periods), -np.ones(periods)])
    starts = starts + start_shift * np.sin(2 * np.pi * frequency * starts)
    ends = ends + end_shift * np.sin(2 * np.pi * frequency * ends)

    step = PERIOD / samples
    bounds = np.arange(periods * samples + 1) * step
    covered = np.clip(bounds[None, :] - starts[:, None], 0, (ends - starts)[:, None])
    return np.diff(signs @ covered) / step


def record_spur_dbc(record, periods=32):
    spectrum = np.abs(np.fft.fft(record))
    carrier = 3 * periods
    return db(max(spectrum[carrier - 1], spectrum[carrier + 1]) / spectrum[carrier])


@pytest.mark.parametrize("duty", [0.05, 0.1, 0.17])
def test_edges_moving_together_give_phase_modulation(duty):
    # 0.1 ps/mV and 10 mV move every edge by 1 ps peak: each spur is 3 wLO * 1 ps / 2, -42.45 dBc
    sensitivity, amplitude = 0.1e-9, 0.01
    analytic = ripple_spur_dbc(duty, sensitivity, amplitude)
    assert analytic == pytest.approx(db(3 * 2 * math.pi / PERIOD * 1e-12 / 2), abs=1e-6)
    assert record_spur_dbc(ripple_record(duty, 1e-12, 1e-12)) == pytest.approx(analytic, abs=0.2)


@pytest.mark.parametrize("end_sensitivity", [0.05e-9, 0.0, -0.1e-9])
def test_start_and_end_edges_moving_apart(end_sensitivity):
    amplitude = 0.01
    analytic = ripple_spur_dbc(0.1, 0.1e-9, amplitude, end_sensitivity=end_sensitivity)
    numeric = record_spur_dbc(ripple_record(0.1, 0.1e-9 * amplitude, end_sensitivity * amplitude))
    assert numeric == pytest.approx(analytic, abs=0.2)


def test_doubling_the_sensitivity_raises_the_spur_by_6_db():
    analytic = ripple_spur_dbc(0.1, 0.2e-9, 0.01) - ripple_spur_dbc(0.1, 0.1e-9, 0.01)
    numeric = record_spur_dbc(ripple_record(0.1, 2e-12, 2e-12)) - record_spur_dbc(ripple_record(0.1, 1e-12, 1e-12))
    assert analytic == pytest.approx(6.0206, abs=1e-3)
    assert numeric == pytest.approx(6.0206, abs=0.05)


# LPTV solver

def realistic(samples, vbb=VBB):
    """The tank above, D = 0.1 pulses with 20 ps edges, ideal switches of G_ON, 0.1 mS feet between pulses."""
    on_a = pulse_train(0.0, 0.1 * PERIOD, samples, edge=20e-12)
    on_b = pulse_train(PERIOD / 2, 0.1 * PERIOD, samples, edge=20e-12)
    feet = 1e-4 * (1 - on_a) * (1 - on_b)
    return periodic_response(G_ON * on_a, G_ON * on_b, G_ON * on_b, G_ON * on_a, TANK, R_SOURCE, VCM, vbb,
                             feet, feet)


def test_resistive_load_follows_the_divider():
    # With L = 100 uH and 0.1 fF the tank is its resistor at 3fLO, and constant feet of 1e-4 S add
    # 2/g_feet = 20 kohm across it. A pulse then puts vbb * R / (R + 2 r_source + 2/g_on) on the
    # output, R = 969 ohm // 20 kohm. The sample at each edge sees half a switch, so the third
    # harmonic reads about 0.3 % above vbb * S3 * ratio at N = 2000.
    samples, duty, g_feet = 2000, 0.1, 1e-4
    tank = {"inductance": 1e-4, "capacitance": 1e-16, "resistance": 969.0, "c_out": 1e-16}
    on_a = pulse_train(0.0, duty * PERIOD, samples)
    on_b = pulse_train(PERIOD / 2, duty * PERIOD, samples)
    out_p, out_n = periodic_response(G_ON * on_a, G_ON * on_b, G_ON * on_b, G_ON * on_a, tank, R_SOURCE, VCM, VBB,
                                     g_feet, g_feet)
    load = 1 / (1 / 969.0 + g_feet / 2)
    ratio = load / (load + 2 * R_SOURCE + 2 / G_ON)
    output = out_p - out_n

    assert output[samples // 20] == pytest.approx(VBB * ratio, rel=1e-4)
    assert output[samples // 2 + samples // 20] == pytest.approx(-VBB * ratio, rel=1e-4)
    assert abs(harmonic(output, 3)) == pytest.approx(VBB * ratio * ideal_third(duty), rel=0.01)


def test_weak_switches_see_the_tank_impedance():
    # Switches of 1 uS are current sources of g_on * vbb/2 * s(t) into out_p and out_n, so the
    # output at 3fLO is that current times the differential tank impedance, c_out counting half
    samples, duty, g_on = 2000, 0.1, 1e-6
    on_a = pulse_train(0.0, duty * PERIOD, samples)
    on_b = pulse_train(PERIOD / 2, duty * PERIOD, samples)
    out_p, out_n = periodic_response(g_on * on_a, g_on * on_b, g_on * on_b, g_on * on_a, TANK, R_SOURCE, VCM, VBB)
    omega = 3 * 2 * math.pi / PERIOD
    admittance = (1 / TANK["resistance"] + 1j * omega * (TANK["capacitance"] + TANK["c_out"] / 2)
                  + 1 / (1j * omega * TANK["inductance"]))
    expected = g_on * VBB / 2 * ideal_third(duty) / abs(admittance)
    assert abs(harmonic(out_p - out_n, 3)) == pytest.approx(expected, rel=0.01)


def test_balanced_switches_give_an_odd_output():
    out_p, out_n = realistic(2000, vbb=0.0)
    assert np.max(np.abs(out_p - out_n)) < 1e-12

    positive_p, positive_n = realistic(2000, vbb=VBB)
    negative_p, negative_n = realistic(2000, vbb=-VBB)
    assert np.max(np.abs(positive_p - positive_n)) > 0.1
    assert np.max(np.abs((positive_p - positive_n) + (negative_p - negative_n))) < 1e-12
    assert positive_p + positive_n == pytest.approx(out_p + out_n, abs=1e-12)


def test_mirror_image_swaps_the_outputs():
    # out_p with out_n and bb_p with bb_n: g_ap trades with g_an, g_bn with g_bp, the feet
    # with each other and vbb changes sign
    rng = np.random.default_rng(5)
    g_ap, g_bn, g_bp, g_an, g_fp, g_fn = rng.uniform(0, 0.02, (6, 400)) * pulse_train(0.0, 0.3 * PERIOD, 400)
    out_p, out_n = periodic_response(g_ap, g_bn, g_bp, g_an, TANK, R_SOURCE, VCM, VBB, g_fp, g_fn + 1e-4)
    mirror_p, mirror_n = periodic_response(g_an, g_bp, g_bn, g_ap, TANK, R_SOURCE, VCM, -VBB, g_fn + 1e-4, g_fp)
    assert mirror_p == pytest.approx(out_n, abs=1e-12)
    assert mirror_n == pytest.approx(out_p, abs=1e-12)
    assert np.max(np.abs(out_p - out_n)) > 1e-3


def test_doubling_the_samples_keeps_the_third():
    coarse = harmonic(np.subtract(*realistic(2000)), 3)
    fine = harmonic(np.subtract(*realistic(4000)), 3)
    assert abs(db(abs(fine) / abs(coarse))) < 0.05


def test_no_dc_path_fails():
    nothing = np.zeros(100)
    with pytest.raises(ModelError, match="no DC path"):
        periodic_response(nothing, nothing, nothing, nothing, TANK, R_SOURCE, VCM, VBB)


# Parameter files

def gate_wave(start, duty, samples=500, edge=30e-12, high=1.2):
    """Active-low trapezoid gate, one period of samples. With the ideal table below, conduction rises
    as the gate falls from 0.6 V to 0.2 V, the last third of its edge, so the gate is made edge/3 wider
    than the wanted conduction."""
    width = duty * PERIOD + edge / 3
    phase = np.mod(np.arange(samples) * PERIOD / samples - start + edge / 2, PERIOD)
    low = np.clip(phase / edge, 0, 1) * np.clip((width + edge - phase) / edge, 0, 1)
    return high * (1 - low)


def good_parameters(duties=(0.05, 0.1)):
    """Ideal switch tables (G_ON below 0.2 V, off above 0.6 V), code 0 with a transistor figure of -12 dB."""
    gate = np.linspace(-0.2, 1.4, 17)
    conductance = G_ON * np.clip((0.6 - gate) / 0.4, 0, 1)
    return {
        "corner": "tt", "lo_frequency": 8e8, "vcm": VCM, "vbb": VBB, "r_source": R_SOURCE,
        "tank": dict(TANK), "g_feet": 1e-4,
        "switch_table": {"gate": gate.tolist(), "hi": conductance.tolist(), "mid": conductance.tolist(),
                         "lo": conductance.tolist()},
        "codes": [dict({"code": code, "gate_a": gate_wave(0.0, duty).tolist(),
                        "gate_b": gate_wave(PERIOD / 2, duty).tolist()},
                       **({"transistor_cg3_db": -12.0} if code == 0 else {}))
                  for code, duty in enumerate(duties)],
    }


def write_parameters(path, parameters):
    path.write_text(json.dumps(parameters))
    return path


def test_ideal_switches_match_the_loaded_formula(tmp_path):
    # formula_gain loads the tank by the mean switch conductance only and reads 1.8 dB above the
    # LPTV solution at D = 0.1. loaded_gain also counts the 6fLO part of the switch conductance,
    # which mixes the 3fLO tone back onto itself in phase. It leaves out the other harmonics on the
    # tank, and in the runs made for this test (D = 0.02 to 0.17, g_on = 5 to 50 mS) it came within
    # 0.16 dB of the solver.
    parameters = load_parameters(write_parameters(tmp_path / "model.json", good_parameters()))
    ga = 1 / (2 * R_SOURCE + 2 / G_ON)
    gb = parameters["g_feet"] / 2
    gt = 1 / TANK["resistance"]
    for result, duty in zip(model_cg3(parameters), (0.05, 0.1)):
        assert result["conduction"] == pytest.approx(duty, rel=1e-6)
        assert result["cg3_db"] == pytest.approx(db(loaded_gain(duty, ga, gb, gt)), abs=0.5)
        assert result["cg3_db"] < db(formula_gain(duty, ga, gb, gt)) - 1.0


def test_code_assembles_the_switches_from_the_tables(tmp_path):
    # 'lo' at half of 'hi': for vbb > 0, g_ap and g_bn (on bb_p) read 'hi'. The feet hold only
    # while neither pulse conducts. B is made narrower than A so that the two gates cannot be
    # confused. The gate corners lie on both grids, so resampling is exact.
    parameters = good_parameters(duties=(0.1,))
    parameters["switch_table"]["lo"] = (np.array(parameters["switch_table"]["lo"]) / 2).tolist()
    parameters["codes"][0]["gate_b"] = gate_wave(PERIOD / 2, 0.09).tolist()
    loaded = load_parameters(write_parameters(tmp_path / "model.json", parameters))
    cg3_db, conduction = code_cg3(loaded, loaded["codes"][0], samples=2000)

    on_a = np.clip((0.6 - gate_wave(0.0, 0.1, samples=2000)) / 0.4, 0, 1)
    on_b = np.clip((0.6 - gate_wave(PERIOD / 2, 0.09, samples=2000)) / 0.4, 0, 1)
    feet = 1e-4 * (1 - on_a) * (1 - on_b)
    out_p, out_n = periodic_response(G_ON * on_a, G_ON * on_b, G_ON / 2 * on_b, G_ON / 2 * on_a, TANK, R_SOURCE,
                                     VCM, VBB, feet, feet)
    assert cg3_db == pytest.approx(db(abs(harmonic(out_p - out_n, 3)) / (2 * VBB)), abs=1e-6)
    assert conduction == pytest.approx(0.1, rel=1e-9)


def test_the_higher_pin_reads_the_hi_table(tmp_path):
    # The mirror image of the circuit (out_p with out_n, bb_p with bb_n) turns vbb into -vbb and
    # keeps cg3 when the switches on the higher pin read 'hi' for either sign. Reading 'hi' on
    # bb_p for both signs would not: the carrier that vcm drives through the unequal switches
    # then adds to the sideband for one sign and subtracts for the other.
    def cg3_db(name, vbb, hi=1.0, lo=0.5):
        parameters = good_parameters(duties=(0.1,))
        table = parameters["switch_table"]
        table["hi"], table["lo"] = (hi * np.array(table["hi"])).tolist(), (lo * np.array(table["lo"])).tolist()
        parameters["vbb"] = vbb
        loaded = load_parameters(write_parameters(tmp_path / name, parameters))
        return code_cg3(loaded, loaded["codes"][0])[0]

    assert cg3_db("negative.json", -VBB) == pytest.approx(cg3_db("positive.json", VBB), abs=0.01)
    assert abs(cg3_db("sides.json", VBB, hi=0.5, lo=1.0) - cg3_db("positive.json", VBB)) > 0.5


def test_resampling_keeps_the_figure(tmp_path):
    parameters = load_parameters(write_parameters(tmp_path / "model.json", good_parameters()))
    coarse, _ = code_cg3(parameters, parameters["codes"][1], samples=2000)
    fine, _ = code_cg3(parameters, parameters["codes"][1], samples=3000)
    assert fine == pytest.approx(coarse, abs=0.05)


def spoil(parameters, change):
    change(parameters)
    return parameters


BAD_FILES = [
    ("text", "{ not json", "not JSON"),
    ("no_c_out", lambda p: p["tank"].pop("c_out"), "no key 'tank.c_out'"),
    ("no_vbb", lambda p: p.pop("vbb"), "no key 'vbb'"),
    ("no_gate_b", lambda p: p["codes"][1].pop("gate_b"), r"no key 'codes\[1\].gate_b'"),
    ("short_table", lambda p: p["switch_table"]["hi"].pop(), "switch_table.hi has 16 values"),
    ("short_gate", lambda p: p["codes"][0]["gate_b"].pop(), "code 0 has 500 gate_a samples and 499"),
    ("gate_axis", lambda p: p["switch_table"]["gate"].reverse(), "gate axis does not increase"),
    ("nan_table", lambda p: p["switch_table"]["mid"].__setitem__(3, float("nan")), "switch_table.mid .*not finite"),
    ("infinite_vcm", lambda p: p.__setitem__("vcm", float("inf")), "vcm is not finite"),
    ("dead_switch", lambda p: p["switch_table"].__setitem__("lo", [0.0] * 17), "does not conduct .*switch_table.lo"),
    ("no_codes", lambda p: p.__setitem__("codes", []), "no codes"),
    ("text_number", lambda p: p.__setitem__("r_source", "50"), "r_source is not a number"),
]


@pytest.mark.parametrize("name, change, message", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_file_fails_with_its_name(tmp_path, name, change, message):
    path = tmp_path / f"{name}.json"
    if isinstance(change, str):
        path.write_text(change)
    else:
        write_parameters(path, spoil(good_parameters(), change))
    with pytest.raises(ModelError, match=message) as failure:
        load_parameters(path)
    assert str(failure.value).startswith(f"{path}: ")


def test_missing_file_fails_with_its_name(tmp_path):
    path = tmp_path / "missing.json"
    with pytest.raises(ModelError, match="cannot read") as failure:
        load_parameters(path)
    assert str(path) in str(failure.value)


# Nonlinear core

def grid(*axes):
    return np.meshgrid(*axes, indexing="ij")


def square_law(beta, threshold, control, across):
    """Forward current of a square-law device for a gate drive control and a drop across >= 0."""
    overdrive = np.maximum(control - threshold, 0.0)
    drop = np.minimum(across, overdrive)
    return beta * (overdrive - drop / 2) * drop


def device_tables(gate=np.linspace(-0.2, 1.4, 81), source=np.linspace(0.6, 1.1, 11),
                  drain=np.linspace(-0.8, 1.6, 121)):
    """Square-law switch (10 mA/V^2, |vt| 0.4 V) and foot stack (0.3 mA/V^2, vt 0.4 V), either
    terminal taking the source role when it is the lower one (higher for the PMOS)."""
    source_grid, gate_grid, drain_grid = grid(source, gate, drain)
    switch = (square_law(0.01, 0.4, source_grid - gate_grid, np.maximum(source_grid - drain_grid, 0))
              - square_law(0.01, 0.4, drain_grid - gate_grid, np.maximum(drain_grid - source_grid, 0)))
    gate_grid, drain_grid = grid(gate, drain)
    foot = (square_law(3e-4, 0.4, gate_grid, np.maximum(drain_grid, 0))
            - square_law(3e-4, 0.4, gate_grid - drain_grid, np.maximum(-drain_grid, 0)))
    return ({"source": source, "gate": gate, "drain": drain, "current": switch},
            {"gate": gate, "drain": drain, "current": foot})


SWITCH_IV, FOOT_IV = device_tables()


def core(vbb=VBB, samples=2000, duty=0.1, c_pin=5e-14):
    return core_response(gate_wave(0.0, duty, samples=samples), gate_wave(PERIOD / 2, duty, samples=samples),
                         SWITCH_IV, FOOT_IV, TANK, c_pin, R_SOURCE, VCM, vbb)


def test_linear_tables_match_the_conductance_solver():
    # periodic_response has no pin nodes (c_pin = 0), while the core solve needs a capacitance on
    # every node. At 1 fF the pole at each pin is above 3 THz, so the two should agree far inside 0.1 dB.
    # The gate kinks of both conductances lie on the gate grid and the current is linear in source
    # and drain, so the tables reproduce the conductances exactly.
    samples, duty = 2000, 0.1
    gate, source, drain = np.linspace(-0.2, 1.4, 17), np.linspace(0.5, 1.3, 9), np.linspace(-1.0, 2.0, 31)
    switch_on = G_ON * np.clip((0.6 - gate) / 0.4, 0, 1)
    foot_on = 1e-3 * np.clip((gate - 0.4) / 0.4, 0, 1)
    source_grid, gate_grid, drain_grid = grid(source, np.arange(gate.size), drain)
    switch_iv = {"source": source, "gate": gate, "drain": drain,
                 "current": switch_on[gate_grid] * (source_grid - drain_grid)}
    foot_iv = {"gate": gate, "drain": drain, "current": np.outer(foot_on, drain)}

    gate_a, gate_b = gate_wave(0.0, duty, samples=samples), gate_wave(PERIOD / 2, duty, samples=samples)
    response = core_response(gate_a, gate_b, switch_iv, foot_iv, TANK, 1e-15, R_SOURCE, VCM, VBB)
    on_a, on_b = np.interp(gate_a, gate, switch_on), np.interp(gate_b, gate, switch_on)
    feet = 2 * np.interp(np.minimum(gate_a, gate_b), gate, foot_on)
    out_p, out_n = periodic_response(on_a, on_b, on_b, on_a, TANK, R_SOURCE, VCM, VBB, feet, feet)

    linear = abs(harmonic(out_p - out_n, 3))
    assert db(abs(harmonic(response["out_p"] - response["out_n"], 3)) / linear) == pytest.approx(0, abs=0.1)


def test_core_is_odd_in_vbb():
    still = core(vbb=0.0)
    assert np.max(np.abs(still["out_p"] - still["out_n"])) < 1e-9

    # the mirror image (out_p with out_n, bb_p with bb_n) turns vbb into -vbb
    positive, negative = core(vbb=VBB), core(vbb=-VBB)
    third = harmonic(positive["out_p"] - positive["out_n"], 3)
    assert abs(third) > 0.05
    assert abs(harmonic(negative["out_p"] - negative["out_n"], 3) + third) < 1e-6 * abs(third)
    assert negative["bb_p"] == pytest.approx(positive["bb_n"], abs=1e-9)


@pytest.mark.parametrize("duty", [0.05, 0.1, 0.17])
def test_current_source_switches_give_the_known_third(duty):
    # An on switch passes I0 = k (v_bb - vt)^2 whatever its output, ramped in by the gate from 0.6 V
    # to 0.3 V. With the 50 ohm source and a quasi-static pin (c_pin = 1 fF), the pin overdrive u
    # solves v_source - vt = u + r_source k (on_a + on_b) u^2. The outputs then carry currents fixed
    # by the gates alone, and the difference of out_p and out_n is half the difference of those
    # currents times the differential impedance, at 3fLO a resistor with L = 100 uH and 0.1 fF.
    # Current sources leave the common mode with no DC path, so the feet are kept as a fixed
    # 1 mS to ground, which loads the difference by g_foot in parallel with the tank.
    k, threshold, g_foot, c_pin, samples = 5e-3, 0.4, 1e-3, 1e-15, 2000
    tank = {"inductance": 1e-4, "capacitance": 1e-16, "resistance": 969.0, "c_out": 1e-16}
    gate, source, drain = np.linspace(-0.2, 1.4, 33), np.linspace(0.6, 1.1, 51), np.linspace(-2.0, 6.0, 9)

    def conducting(wave):
        return np.clip((0.6 - wave) / 0.3, 0, 1)

    source_grid, gate_grid, _ = grid(source, gate, drain)
    switch_iv = {"source": source, "gate": gate, "drain": drain,
                 "current": k * (source_grid - threshold) ** 2 * conducting(gate_grid)}
    foot_iv = {"gate": gate, "drain": drain, "current": g_foot * grid(gate, drain)[1]}
    response = core_response(gate_wave(0.0, duty, samples=samples), gate_wave(PERIOD / 2, duty, samples=samples),
                             switch_iv, foot_iv, tank, c_pin, R_SOURCE, VCM, VBB)

    # expected on a ten times finer grid
    on_a = conducting(gate_wave(0.0, duty, samples=10 * samples))
    on_b = conducting(gate_wave(PERIOD / 2, duty, samples=10 * samples))

    def overdrive(level):
        drive = level - threshold
        return 2 * drive / (1 + np.sqrt(1 + 4 * R_SOURCE * k * (on_a + on_b) * drive))

    high, low = overdrive(VCM + VBB / 2), overdrive(VCM - VBB / 2)
    into_p = k * (on_a * high ** 2 + on_b * low ** 2)
    into_n = k * (on_a * low ** 2 + on_b * high ** 2)
    omega = 3 * 2 * math.pi / PERIOD
    admittance = (1 / tank["resistance"] + g_foot + 1j * omega * (tank["capacitance"] + tank["c_out"] / 2)
                  + 1 / (1j * omega * tank["inductance"]))
    expected = harmonic(into_p - into_n, 3) / 2 / admittance

    assert abs(harmonic(response["out_p"] - response["out_n"], 3) / expected - 1) < 0.01
    assert np.min(response["bb_p"]) == pytest.approx(threshold + np.min(high), abs=1e-3)


def test_core_doubling_the_samples_keeps_the_third():
    coarse, fine = core(samples=2000), core(samples=4000)
    ratio = abs(harmonic(fine["out_p"] - fine["out_n"], 3)) / abs(harmonic(coarse["out_p"] - coarse["out_n"], 3))
    assert abs(db(ratio)) < 0.05


def test_tables_clamp_within_one_step_and_fail_beyond():
    # the switch drain axis ends at -0.8 V and 1.6 V in steps of 20 mV
    gate, source = np.full(2, 0.0), np.full(2, 1.0)
    edge, _, _ = switch_current(SWITCH_IV, gate, source, np.full(2, 1.6))
    clamped, _, slope = switch_current(SWITCH_IV, gate, source, np.array([1.61, 1.6]))
    assert clamped == pytest.approx(edge, rel=1e-12)
    assert slope[0] == 0 and slope[1] < 0
    with pytest.raises(ModelError, match=r"switch_iv: drain at -0.85 V is outside the table \(-0.8 to 1.6 V\)"):
        switch_current(SWITCH_IV, gate, source, np.array([-0.5, -0.85]))
    with pytest.raises(ModelError, match="foot_iv: gate at 1.5 V is outside"):
        foot_current(FOOT_IV, np.array([1.5]), np.array([0.1]))


def small_tables():
    """device_tables on coarse grids, small enough for a JSON file"""
    switch_iv, foot_iv = device_tables(gate=np.linspace(-0.2, 1.4, 17), source=np.linspace(0.6, 1.1, 6),
                                       drain=np.linspace(-0.8, 1.6, 25))
    return ({key: value.tolist() for key, value in switch_iv.items()},
            {key: value.tolist() for key, value in foot_iv.items()})


def table_parameters():
    parameters = good_parameters()
    parameters["switch_iv"], parameters["foot_iv"] = small_tables()
    parameters["c_pin"] = 5e-14
    return parameters


def test_device_tables_send_the_code_to_the_core_solve(tmp_path, capsys):
    parameters = load_parameters(write_parameters(tmp_path / "model.json", table_parameters()))
    code_entry = parameters["codes"][1]
    figures = code_figures(parameters, code_entry)
    response = core_response(resample(code_entry["gate_a"], 2000), resample(code_entry["gate_b"], 2000),
                             parameters["switch_iv"], parameters["foot_iv"], TANK, 5e-14, R_SOURCE, VCM, VBB)
    common_mode = (response["out_p"] + response["out_n"]) / 2

    assert figures["cg3_db"] == pytest.approx(db(abs(harmonic(response["out_p"] - response["out_n"], 3)) / (2 * VBB)),
                                              abs=1e-9)
    assert code_cg3(parameters, code_entry) == (figures["cg3_db"], figures["conduction"])
    assert figures["common_mode_mean"] == pytest.approx(np.mean(common_mode), abs=1e-12)
    assert figures["common_mode_2lo"] == pytest.approx(abs(harmonic(common_mode, 2)), abs=1e-12)
    assert figures["pin_dip"] == pytest.approx(VCM - np.mean(response["bb_p"] + response["bb_n"]) / 2, abs=1e-12)
    assert 0 < figures["pin_dip"] < 0.1

    main([str(tmp_path / "model.json")])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["model_common_mode_2lo_1"]) == pytest.approx(figures["common_mode_2lo"], rel=1e-5)
    assert {"model_common_mode_mean_0", "model_pin_dip_0", "model_bb_p_low_1"} <= set(lines)


def test_table_beyond_its_range_fails_with_the_voltage(tmp_path):
    # the outputs fall to near ground between pulses, below a drain axis starting at 0.4 V
    parameters = table_parameters()
    for table in (parameters["switch_iv"], parameters["foot_iv"]):
        table["drain"] = table["drain"][12:]
    parameters["switch_iv"]["current"] = [[row[12:] for row in plane] for plane in parameters["switch_iv"]["current"]]
    parameters["foot_iv"]["current"] = [row[12:] for row in parameters["foot_iv"]["current"]]
    loaded = load_parameters(write_parameters(tmp_path / "model.json", parameters))
    with pytest.raises(ModelError, match=r"code 0: switch_iv: drain at 0.[0-2]\d* V is outside the table \(0.4 to"):
        code_cg3(loaded, loaded["codes"][0])


BAD_TABLES = [
    ("switch_shape", lambda p: p["switch_iv"]["current"].pop(),
     r"switch_iv.current has shape \(5, 17, 25\), its axes \(source, gate, drain\) give \(6, 17, 25\)"),
    ("ragged", lambda p: p["foot_iv"]["current"][3].pop(), "foot_iv.current is not a regular array"),
    ("foot_shape", lambda p: p["foot_iv"].__setitem__("current", np.zeros((25, 17)).tolist()),
     r"foot_iv.current has shape \(25, 17\)"),
    ("descending", lambda p: p["switch_iv"]["source"].reverse(), "the switch_iv source axis does not increase"),
    ("flat_axis", lambda p: p["foot_iv"]["drain"].__setitem__(1, -0.8), "the foot_iv drain axis does not increase"),
    ("nan_current", lambda p: p["switch_iv"]["current"][2][3].__setitem__(4, float("nan")),
     "switch_iv.current holds a value that is not finite"),
    ("infinite_axis", lambda p: p["foot_iv"]["gate"].__setitem__(-1, float("inf")), "foot_iv.gate .*not finite"),
    ("reversed_switch", lambda p: p["switch_iv"].__setitem__(
        "current", (-np.array(p["switch_iv"]["current"])).tolist()),
     r"does not conduct from source to drain with its gate at 0 V \(switch_iv, source 0.6 V"),
    ("no_foot", lambda p: p.pop("foot_iv"), "switch_iv is given without foot_iv"),
    ("no_c_pin", lambda p: p.pop("c_pin"), "no key 'c_pin'"),
    ("negative_c_pin", lambda p: p.__setitem__("c_pin", -1e-15), "c_pin must be positive"),
    ("no_axis", lambda p: p["switch_iv"].pop("drain"), "no key 'switch_iv.drain'"),
]


COUPLING = {"gate": np.linspace(-0.3, 1.5, 19), "switch_drain": np.linspace(20e-15, 10e-15, 19),
            "switch_source": np.linspace(22e-15, 11e-15, 19), "foot_drain": np.linspace(1e-15, 17e-15, 19)}


def test_gate_charge_returns_over_a_period_and_follows_its_capacitance():
    gate_a, gate_b = gate_wave(0.0, 0.1, samples=2000), gate_wave(PERIOD / 2, 0.1, samples=2000)
    charge = gate_charge(COUPLING, gate_a, gate_b)
    assert charge.shape == (2000, 4)

    # every pulse pushes and pulls the same charge, so the charge is periodic and both outputs see it alike
    assert np.ptp(charge[:, 0]) > 0
    assert charge[:, 0] == pytest.approx(charge[:, 1], abs=1e-24)
    assert charge[:, 2] == pytest.approx(charge[:, 3], abs=1e-24)

    # from 0 V to 1.2 V a gate moves the integral of its capacitance: output side (switch and foot)
    # of one pulse, the other gate held high
    held = np.full(1, 1.2)
    swing = gate_charge(COUPLING, held, held)[0, 0] - gate_charge(COUPLING, np.zeros(1), held)[0, 0]
    expected = np.trapezoid(np.interp(np.linspace(0, 1.2, 1201), COUPLING["gate"],
                                      COUPLING["switch_drain"] + COUPLING["foot_drain"]), dx=0.001)
    assert swing == pytest.approx(expected, rel=1e-3)


def test_gate_charge_keeps_the_core_odd_in_vbb():
    gate_a, gate_b = gate_wave(0.0, 0.1, samples=2000), gate_wave(PERIOD / 2, 0.1, samples=2000)
    injected = gate_charge(COUPLING, gate_a, gate_b)
    still = core_response(gate_a, gate_b, SWITCH_IV, FOOT_IV, TANK, 5e-14, R_SOURCE, VCM, 0.0, injected=injected)
    assert np.max(np.abs(still["out_p"] - still["out_n"])) < 1e-9
    plain = core(vbb=0.0)
    assert np.ptp(still["out_p"]) > np.ptp(plain["out_p"]) + 0.01


def test_flat_capacitance_curve_equals_the_fixed_c_out():
    gate_a, gate_b = gate_wave(0.0, 0.1, samples=2000), gate_wave(PERIOD / 2, 0.1, samples=2000)
    fixed = core_response(gate_a, gate_b, SWITCH_IV, FOOT_IV, TANK, 5e-14, R_SOURCE, VCM, VBB)
    curve = ([-0.5, 0.5, 1.5], [TANK["c_out"]] * 3)
    tank = dict(TANK, c_out=1e-18)
    flat = core_response(gate_a, gate_b, SWITCH_IV, FOOT_IV, tank, 5e-14, R_SOURCE, VCM, VBB, c_out_curve=curve)
    assert flat["out_p"] == pytest.approx(fixed["out_p"], abs=2e-5)

    # a larger capacitance at low voltage slows the outputs where they sit between pulses
    heavy = core_response(gate_a, gate_b, SWITCH_IV, FOOT_IV, tank, 5e-14, R_SOURCE, VCM, VBB,
                          c_out_curve=([-0.5, 0.5, 1.5], [2 * TANK["c_out"], TANK["c_out"], TANK["c_out"]]))
    assert np.ptp(heavy["out_p"]) < np.ptp(fixed["out_p"]) - 0.01


BAD_EXTRAS = [
    ("curve_length", lambda p: p.__setitem__("c_out_curve", {"voltage": [0, 1, 2], "capacitance": [5e-14, 5e-14]}),
     "c_out_curve needs increasing voltages"),
    ("curve_order", lambda p: p.__setitem__("c_out_curve", {"voltage": [0, 2, 1], "capacitance": [5e-14] * 3}),
     "c_out_curve needs increasing voltages"),
    ("coupling_length", lambda p: p.__setitem__("gate_coupling", dict(
        {key: value.tolist() for key, value in COUPLING.items()}, foot_drain=[1e-15] * 5)), "lists differ in length"),
    ("coupling_negative", lambda p: p.__setitem__("gate_coupling", dict(
        {key: value.tolist() for key, value in COUPLING.items()}, switch_drain=[-1e-15] * 19)), "capacitance is negative"),
]


@pytest.mark.parametrize("name, change, message", BAD_EXTRAS, ids=[case[0] for case in BAD_EXTRAS])
def test_bad_curve_or_coupling_fails_with_its_name(tmp_path, name, change, message):
    path = write_parameters(tmp_path / f"{name}.json", spoil(table_parameters(), change))
    with pytest.raises(ModelError, match=message):
        load_parameters(path)


@pytest.mark.parametrize("name, change, message", BAD_TABLES, ids=[case[0] for case in BAD_TABLES])
def test_bad_table_fails_with_its_name(tmp_path, name, change, message):
    path = write_parameters(tmp_path / f"{name}.json", spoil(table_parameters(), change))
    with pytest.raises(ModelError, match=message) as failure:
        load_parameters(path)
    assert str(failure.value).startswith(f"{path}: ")


# Command line

def test_printout(tmp_path, capsys):
    path = write_parameters(tmp_path / "model.json", good_parameters())
    main([str(path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    results = model_cg3(load_parameters(path))

    assert set(lines) == {"model_cg3_db_0", "model_cg3_db_1", "model_error_db_0", "model_error_db"}
    assert float(lines["model_cg3_db_1"]) == pytest.approx(results[1]["cg3_db"], abs=1e-4)
    assert float(lines["model_error_db_0"]) == pytest.approx(results[0]["cg3_db"] + 12.0, abs=1e-4)
    assert float(lines["model_error_db"]) == pytest.approx(abs(results[0]["cg3_db"] + 12.0), abs=1e-4)


def test_missing_file_exits_with_the_message(tmp_path):
    path = tmp_path / "missing.json"
    with pytest.raises(SystemExit, match="model: .*missing.json: cannot read"):
        main([str(path)])

    run = subprocess.run([sys.executable, "-m", "upmix.model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "cannot read the parameters" in run.stderr
    assert run.stdout == ""
