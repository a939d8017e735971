import math

import numpy as np
import pytest

from upmix.tones import (BASEBAND_FREQUENCY, BASEBAND_PEAK, CARRIER, LOWER_SIDEBAND, RIPPLE_FREQUENCY,
                         UPPER_SIDEBAND, ToneError, average, carrier_dbc, db, read_wave, sideband_gain,
                         spur_dbc, third_harmonic_gain, tone)

START = 50e-9
STOP = 250e-9


def grid(seed=1, stop=STOP):
    """Random steps from 0.1 ps to 10 ps, log-uniform, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = 10 ** rng.uniform(-13, -11, int(2 * stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def wave(time, *tones, offset=0.0):
    """Sum of cosines given as (frequency, peak, phase)."""
    return offset + sum(peak * np.cos(2 * math.pi * frequency * time + phase) for frequency, peak, phase in tones)


def write_wave(path, header, rows):
    """Write rows the way ngspice wrdata does."""
    lines = ["".join(f" {name:<15}" for name in header)]
    lines += ["".join(f" {value:.8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Tone recovery

@pytest.mark.parametrize("frequency", [BASEBAND_FREQUENCY, 800e6, LOWER_SIDEBAND, CARRIER, UPPER_SIDEBAND,
                                       UPPER_SIDEBAND + RIPPLE_FREQUENCY])
@pytest.mark.parametrize("phase", [0.0, 1.1, -2.6])
def test_tone_recovered_on_a_non_uniform_grid(frequency, phase):
    time = grid(seed=int(frequency) % 97)
    found = tone(time, wave(time, (frequency, 0.3, phase)), frequency, START, STOP)
    assert abs(found) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(found * np.exp(-1j * phase)) == pytest.approx(0, abs=5e-3)


def test_offset_and_neighbours_stay_in_their_bins():
    time = grid(seed=7)
    tones = [(UPPER_SIDEBAND, 0.3, 0.4), (LOWER_SIDEBAND, 0.1, -1.0), (CARRIER, 0.05, 2.0)]
    values = wave(time, *tones, offset=0.9)

    for frequency, peak, _ in tones:
        assert abs(tone(time, values, frequency, START, STOP)) == pytest.approx(peak, rel=5e-3)
    for empty in (UPPER_SIDEBAND + RIPPLE_FREQUENCY, UPPER_SIDEBAND - RIPPLE_FREQUENCY, BASEBAND_FREQUENCY):
        assert abs(tone(time, values, empty, START, STOP)) < 1e-4
    assert average(time, values, START, STOP) == pytest.approx(0.9, abs=1e-4)


def test_window_between_samples():
    time = np.array([0.0, 17e-9, 61e-9, 260e-9])
    values = np.full(time.size, 0.5)
    assert abs(tone(time, values, UPPER_SIDEBAND, START, STOP)) < 1e-12
    assert average(time, values, START, STOP) == pytest.approx(0.5)


def test_incoherent_window_fails():
    time = grid()
    values = wave(time, (UPPER_SIDEBAND, 0.3, 0.0))
    with pytest.raises(ToneError, match="not a whole number"):
        tone(time, values, UPPER_SIDEBAND, START, STOP - 0.1e-9)


def test_window_outside_the_data_fails():
    time = grid(stop=200e-9)
    values = wave(time, (UPPER_SIDEBAND, 0.3, 0.0))
    with pytest.raises(ToneError, match="outside the data"):
        tone(time, values, UPPER_SIDEBAND, START, STOP)


# Bench figures

def mixer(time, baseband, gain, leak=0.0):
    """Ideal harmonic mixer: DC of Vd gives 2 * gain * Vd at 3fLO, a sine of peak Vd a sideband of gain * Vd."""
    angle = 2 * math.pi * CARRIER * time
    return baseband * 2 * gain * np.cos(angle) + leak * np.cos(angle + 0.7)


def test_upper_and_lower_sidebands_are_told_apart():
    time = grid(seed=3)
    baseband = wave(time, (BASEBAND_FREQUENCY, BASEBAND_PEAK, 0.3))
    upper = wave(time, (UPPER_SIDEBAND, 0.04, 0.3))
    lower = wave(time, (LOWER_SIDEBAND, 0.04, -0.3))

    assert sideband_gain(time, upper, baseband, START, STOP) == pytest.approx(0.2, rel=5e-3)
    assert sideband_gain(time, upper, baseband, START, STOP, lower=True) < 1e-3
    assert sideband_gain(time, lower, baseband, START, STOP, lower=True) == pytest.approx(0.2, rel=5e-3)
    assert sideband_gain(time, lower, baseband, START, STOP) < 1e-3


def pins(source, load=479.0, source_resistance=100.0):
    """What a differential source behind 50 ohm a pin puts on the pins across the mixer's input load."""
    return source * load / (load + source_resistance)


def test_carrier_reference_is_half_the_dc_tone():
    time = grid(seed=5)
    gain = 0.15
    leak = gain * BASEBAND_PEAK * 10 ** (-32 / 20)

    sine = mixer(time, wave(time, (BASEBAND_FREQUENCY, BASEBAND_PEAK, 0.0)), gain)
    dc_run = mixer(time, BASEBAND_PEAK, gain)
    carrier_run = mixer(time, 0.0, gain, leak)
    sideband = abs(tone(time, sine, UPPER_SIDEBAND, START, STOP))
    dc_tone = abs(tone(time, dc_run, CARRIER, START, STOP))

    cg3 = third_harmonic_gain(time, dc_run, BASEBAND_PEAK, START, STOP)
    assert cg3 == pytest.approx(gain, rel=5e-3)
    assert db(cg3) == pytest.approx(db(sideband / BASEBAND_PEAK), abs=0.05)

    carrier = carrier_dbc(time, carrier_run, cg3, BASEBAND_PEAK, START, STOP)
    assert carrier == pytest.approx(-32, abs=0.05)
    assert carrier == pytest.approx(db(leak / sideband), abs=0.05)
    assert carrier - db(leak / dc_tone) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_carrier_is_referred_to_what_the_pins_see():
    # The pins load the 200 mV source to 165.5 mV, so the sideband is cg3 times that, and a carrier
    # 29.8 dB below it misses -30 dBc. Against cg3 times the source's 200 mV it would read -31.4 dBc.
    time = grid(seed=13)
    gain = 0.3
    pin_peak = pins(BASEBAND_PEAK)
    assert pin_peak == pytest.approx(0.1655, abs=1e-4)

    sine = mixer(time, wave(time, (BASEBAND_FREQUENCY, pin_peak, 0.4)), gain)
    sideband = abs(tone(time, sine, UPPER_SIDEBAND, START, STOP))
    leak = sideband * 10 ** (-29.8 / 20)
    carrier_run = mixer(time, 0.0, gain, leak)
    cg3 = third_harmonic_gain(time, mixer(time, pin_peak, gain), pin_peak, START, STOP)

    carrier = carrier_dbc(time, carrier_run, cg3, pin_peak, START, STOP)
    assert carrier == pytest.approx(-29.8, abs=0.05)
    assert carrier > -30.0
    assert carrier - carrier_dbc(time, carrier_run, cg3, BASEBAND_PEAK, START, STOP) == pytest.approx(
        db(BASEBAND_PEAK / pin_peak), abs=0.01)


@pytest.mark.parametrize("pin_peak", [0.0, -0.1])
def test_carrier_without_a_baseband_on_the_pins_fails(pin_peak):
    time = grid(seed=6)
    with pytest.raises(ToneError, match="not positive"):
        carrier_dbc(time, mixer(time, 0.0, 0.2, 1e-3), 0.2, pin_peak, START, STOP)


@pytest.mark.parametrize("upper, lower", [(0.02, 0.005), (0.005, 0.02)])
def test_larger_spur_is_picked_in_either_order(upper, lower):
    time = grid(seed=11)
    values = wave(time, (UPPER_SIDEBAND, 0.05, 0.2), (UPPER_SIDEBAND + RIPPLE_FREQUENCY, 0.05 * upper, 1.0),
                  (UPPER_SIDEBAND - RIPPLE_FREQUENCY, 0.05 * lower, -0.5), offset=0.6)
    assert spur_dbc(time, values, START, STOP) == pytest.approx(db(0.02), abs=0.05)


@pytest.mark.parametrize("ratio", [0.0, -0.1, float("nan")])
def test_db_refuses_non_positive_ratios(ratio):
    with pytest.raises(ToneError, match="cannot take dB"):
        db(ratio)


def test_db_of_a_ratio():
    assert db(10) == pytest.approx(20)
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)


# Waveform files

def test_file_read_back(tmp_path):
    time = grid(seed=2)
    values = wave(time, (UPPER_SIDEBAND, 0.3, 0.5), offset=0.9)
    path = write_wave(tmp_path / "sideband.txt", ["time", "v(out_p)", "v(out_n)"],
                      np.column_stack((time, values, 1.8 - values)))

    read_time, columns = read_wave(path, START, STOP, names=["v(out_p)", "v(out_n)"])
    output = columns["v(out_p)"] - columns["v(out_n)"]
    assert abs(tone(read_time, output, UPPER_SIDEBAND, START, STOP)) == pytest.approx(0.6, rel=5e-3)


GOOD_HEADER = " time            v(out_p)       \n"
BAD_FILES = {
    "empty": ("", "empty"),
    "header_only": (GOOD_HEADER, "too short"),
    "no_time": (" v(out_p)        v(out_n)       \n 1.0e-9 2.0e-1\n 2.0e-9 2.1e-1\n", "'time'"),
    "no_names": (" 0.0e+00 1.0e-1\n 1.0e-9 2.0e-1\n", "'time'"),
    "text": (GOOD_HEADER + " 0.0e+00 1.0e-1\n 1.0e-9 abc\n", "line 3 is not numeric"),
    "cut_short": (GOOD_HEADER + " 0.0e+00 1.0e-1\n 1.0e-9\n", "line 3 has 1 fields"),
    "nan": (GOOD_HEADER + " 0.0e+00 1.0e-1\n 1.0e-9 nan\n", "not finite"),
    "backward": (GOOD_HEADER + " 0.0e+00 1.0e-1\n 2.0e-9 2.0e-1\n 1.0e-9 3.0e-1\n", "does not increase"),
    "unscaled": (" time v(out_p) time v(out_n)\n 0.0e+00 1.0e-1 0.0e+00 2.0e-1\n", "wr_singlescale"),
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails(tmp_path, name):
    text, message = BAD_FILES[name]
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(ToneError, match=message) as failure:
        read_wave(path)
    assert path.name in str(failure.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ToneError, match="cannot read") as failure:
        read_wave(tmp_path / "absent.txt")
    assert "absent.txt" in str(failure.value)


def test_file_too_short_for_the_window_fails(tmp_path):
    time = grid(stop=120e-9)
    path = write_wave(tmp_path / "short.txt", ["time", "v(out_p)"], np.column_stack((time, np.zeros(time.size))))
    with pytest.raises(ToneError, match="before the window end") as failure:
        read_wave(path, START, STOP)
    assert "short.txt" in str(failure.value)


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "columns.txt", ["time", "v(out_p)"], [[0.0, 0.1], [1e-9, 0.2]])
    with pytest.raises(ToneError, match=r"no column v\(out_n\)"):
        read_wave(path, names=["v(out_n)"])
