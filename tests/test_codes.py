import numpy as np
import pytest

from upmix import codes


def test_spice_numbers_with_suffixes():
    assert codes.spice_number("250f") == pytest.approx(250e-15)
    assert codes.spice_number("8n") == pytest.approx(8e-9)
    assert codes.spice_number("969") == 969
    with pytest.raises(codes.BenchError, match="cannot read"):
        codes.spice_number("8nH")


def test_tank_of_the_pa_input():
    tank = codes.tank()
    assert tank["inductance"] == pytest.approx(8e-9)
    assert tank["capacitance"] == pytest.approx(521e-15)
    assert tank["resistance"] == pytest.approx(969)


def test_echoed_table_and_its_errors():
    log = "noise\ncoupling 0 1e-14 2e-14 3e-15\ncoupling 0.1 1.1e-14 2.1e-14 3.1e-15\nother 1 2\n"
    table = codes.echoed(log, "coupling", 4)
    assert table.shape == (2, 4)
    assert table[1, 2] == pytest.approx(2.1e-14)
    with pytest.raises(codes.BenchError, match="no table of 'c_out_at'"):
        codes.echoed(log, "c_out_at", 2)
    with pytest.raises(codes.BenchError, match="not numeric"):
        codes.echoed("coupling 0 x 1 2\ncoupling 1 2 3 4\n", "coupling", 4)


def test_printed_takes_the_last_value():
    assert codes.printed("c_pin = 1e-14\nc_pin = 6.5e-14\n", "c_pin") == pytest.approx(6.5e-14)
    with pytest.raises(codes.BenchError, match="no line 'g_out = value'"):
        codes.printed("c_pin = 1e-14\n", "g_out")


def test_device_tables_follow_the_sweep_order(tmp_path):
    # gate is the inner sweep and drain the outer one; columns are eleven switch sources and the foot
    gate = np.linspace(-0.3, 1.5, 73)
    rows = []
    for drain in codes.IV_DRAIN:
        for value in gate:
            switches = [-(value + 10 * drain + 100 * k) for k in range(len(codes.IV_SOURCE_OFFSETS))]
            rows.append([value] + switches + [value * drain])
    np.savetxt(tmp_path / "switch_iv.txt", rows, header="v-sweep " + " ".join(f"i{k}" for k in range(12)), comments="")
    switch, foot = codes.device_tables(tmp_path, 0.9)
    current = np.array(switch["current"])
    assert current.shape == (11, 73, 81)
    assert current[3, 5, 7] == pytest.approx(gate[5] + 10 * codes.IV_DRAIN[7] + 300)
    assert switch["source"][0] == pytest.approx(0.6)
    assert np.array(foot["current"])[5, 7] == pytest.approx(gate[5] * codes.IV_DRAIN[7])


def test_device_tables_reject_a_short_file(tmp_path):
    np.savetxt(tmp_path / "switch_iv.txt", np.zeros((10, 13)), header="v-sweep x", comments="")
    with pytest.raises(codes.BenchError, match="whole drain steps"):
        codes.device_tables(tmp_path, 0.9)


def test_one_period_averages_whole_periods():
    period = codes.measure.PERIOD
    time = np.linspace(0, 10 * period, 20001)
    wave = np.sin(2 * np.pi * time / period) + 0.1
    folded = codes.one_period(time, wave, 2 * period, 6 * period)
    assert folded.size == codes.SAMPLES_PER_PERIOD
    assert folded[0] == pytest.approx(0.1, abs=1e-3)
    assert folded.max() == pytest.approx(1.1, abs=1e-3)


def test_output_noise_weights_the_two_states():
    assert codes.output_noise(2.0, 4.0, 0.0) == pytest.approx(4.0)
    assert codes.output_noise(2.0, 4.0, 0.5) == pytest.approx(2.0)
    assert codes.output_noise(2.0, 4.0, 0.1) == pytest.approx(np.sqrt(0.2 * 4 + 0.8 * 16))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(codes.BenchError, match="SIGNOFF_DIR is not set"):
        codes.environment("SIGNOFF_DIR")
