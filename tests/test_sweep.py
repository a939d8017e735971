import numpy as np
import pytest

from upmix import measure, sweep
from upmix.tones import ToneError

PERIOD = measure.PERIOD

# overlap in ps: (lowest gate voltage, pulse width in ps or None for a shallow dip, cg3 in dB)
STEPS = {0: (1.1, None, -150.0), 10: (0.7, None, -90.0), 15: (0.3, 10, -45.0), 20: (0.0, 20, -30.0), 30: (0.0, 40, -24.5),
         40: (0.0, 60, -20.0), 50: (0.0, 100, -15.0), 60: (0.0, 150, -11.0)}


def gate_wave(time, start, width, low, edge=2e-12, high=1.2):
    """Active-low trapezoid pulses, one a period, from start for width (at mid-swing), down to low."""
    phase = np.mod(time - start + edge / 2, PERIOD)
    dip = np.clip(phase / edge, 0, 1) * np.clip((width + edge - phase) / edge, 0, 1)
    return high - (high - low) * dip


def write_sweep(folder, steps=STEPS):
    """A core sweep whose switch conducts below 0.45 V, with |Vtp| = 0.5 V and the source at 1.0 V."""
    gate = np.linspace(-0.3, 1.7, 401)
    conductance = np.clip(0.45 - gate, 0, None) / 0.45 * 0.01
    saturated = sweep.THRESHOLD_CURRENT * np.exp((0.5 - gate) / 0.05)
    np.savetxt(folder / "core_sweep_switch.txt",
               np.column_stack([gate, conductance, conductance, conductance, saturated, np.full_like(gate, 1.0)]),
               header="v-sweep g_mid g_hi g_lo i_sat source_hi", comments="")
    time = np.arange(0, 16.25e-9 + 1e-15, 2e-12)
    for overlap, (low, width, gain) in steps.items():
        width = 40e-12 if width is None else width * 1e-12
        gate_a = gate_wave(time, 0.2e-9, width, low)
        gate_b = gate_wave(time, 0.2e-9 + PERIOD / 2, width, low)
        out = 2 * 0.2 * 10 ** (gain / 20) * np.cos(2 * np.pi * 2.4e9 * time)
        rows = np.column_stack([time, out, np.full_like(time, 0.2), gate_a, gate_b])
        np.savetxt(folder / f"core_sweep_{overlap}.txt", rows, header="time out_diff bb_diff v(xdut.ga_n) v(xdut.gb_n)",
                   comments="")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("sweep")
    write_sweep(path)
    return path


@pytest.fixture(scope="module")
def curve(folder):
    return sweep.curve(folder)


def test_curve_known_answer(curve):
    assert list(curve["overlap_ps"]) == sorted(STEPS)
    assert curve["cg3_db"] == pytest.approx([gain for _, _, gain in STEPS.values()], abs=0.01)
    assert curve["vtp"] == pytest.approx(0.5, abs=1e-3)
    assert list(curve["dead"]) == [True, True, False, False, False, False, False, False]
    # a sharp pulse down to 0 V conducts for its width, to within the 2 ps grid
    assert curve["conduction"][3:] == pytest.approx(np.array([20, 40, 60, 100, 150]) * 1e-12 / PERIOD, abs=0.002)


def test_residue_at_the_threshold_touch(curve):
    # the gate reaches 0.7 V at 10 ps (-90 dB) and 0.3 V at 15 ps (-45 dB), the threshold is 0.5 V
    assert sweep.residue(curve) == pytest.approx((-67.5, 10), abs=0.01)


def test_residue_needs_dead_steps_first(curve):
    shuffled = dict(curve, dead=np.array([True, False, True, False, False, False, False, False]))
    with pytest.raises(ToneError, match="not the shortest"):
        sweep.residue(shuffled)
    with pytest.raises(ToneError, match="no step keeps"):
        sweep.residue(dict(curve, dead=np.zeros(8, bool)))


def test_interpolation_hits_the_steps(curve):
    for share, gain in zip(curve["conduction"][3:], curve["cg3_db"][3:]):
        assert sweep.cg3_at(curve, share) == pytest.approx(gain, abs=1e-6)
        assert sweep.conduction_at(curve, gain) == pytest.approx(share, rel=1e-6)
    middle = np.sqrt(curve["conduction"][4] * curve["conduction"][5])
    assert sweep.cg3_at(curve, middle) == pytest.approx((curve["cg3_db"][4] + curve["cg3_db"][5]) / 2, abs=1e-6)


def test_interpolation_outside_the_sweep(curve):
    with pytest.raises(ToneError, match="outside the sweep"):
        sweep.cg3_at(curve, 0.5 * curve["conduction"][2])
    with pytest.raises(ToneError, match="not crossed"):
        sweep.conduction_at(curve, -5.0)
    with pytest.raises(ToneError, match="not crossed"):
        sweep.conduction_at(curve, -50.0)


@pytest.mark.parametrize("low, dead", [(0.51, True), (0.49, False)])
def test_dead_step_either_side_of_the_threshold(tmp_path, low, dead):
    write_sweep(tmp_path, {0: (1.1, None, -150.0), 5: (low, None, -60.0), 20: (0.0, 20, -30.0), 30: (0.0, 40, -24.5)})
    assert sweep.curve(tmp_path)["dead"][1] == dead


def test_figures_of_a_run(folder, capsys):
    sweep.main([str(folder)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["residue_db"]) == pytest.approx(-67.5, abs=0.01)
    assert float(figures["dead_steps"]) == 2
    assert float(figures["cg3_db_7"]) == pytest.approx(-11.0, abs=0.01)
    assert float(figures["conduction_at_m24db"]) == pytest.approx(sweep.conduction_at(sweep.curve(folder), -24.0))


def test_record_of_two_corners(folder, tmp_path):
    path = tmp_path / "core_sweep.md"
    sweep.record(path, "A test run.", {"tt": folder, "ss_hot": folder})
    text = path.read_text()
    assert "| conduction | tt | ss_hot |" in text
    assert "| tt | 500 | 10 | -67.5 | -150 |" in text


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        sweep.main([str(tmp_path)])
    assert "core_sweep_switch.txt" in str(stop.value)
    write_sweep(tmp_path, {0: (1.1, None, -150.0), 20: (0.0, 20, -30.0), 30: (0.0, 40, -24.5)})
    (tmp_path / "core_sweep_30.txt").write_text("time out_diff bb_diff v(xdut.ga_n)\n0 1 2 3\n1e-9 oops 2 3\n")
    with pytest.raises(SystemExit) as stop:
        sweep.main([str(tmp_path)])
    assert "core_sweep_30.txt" in str(stop.value)
    (tmp_path / "core_sweep_30.txt").unlink()
    (tmp_path / "core_sweep_20.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        sweep.main([str(tmp_path)])
    assert "fewer than two" in str(stop.value)


def test_table_without_the_threshold_columns_fails(tmp_path):
    write_sweep(tmp_path)
    data = np.loadtxt(tmp_path / "core_sweep_switch.txt", skiprows=1)
    np.savetxt(tmp_path / "core_sweep_switch.txt", data[:, :4], header="v-sweep g_mid g_hi g_lo", comments="")
    with pytest.raises(ToneError, match="5 columns"):
        sweep.curve(tmp_path)
