import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.bruma_meas import (MeasureError, corner_frequency, dip_below_settled, gain_at, gain_margin_db, integrated_noise,  # noqa: E402
                             peak_after, phase_margin, psrr_db, read_wrdata, settling_time, tian_loop_gain,
                             undershoot, worst_psrr_db)

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(0, 9, 901)


def two_pole(a0, p1, p2, freq=FREQ):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_margin(a0, p1, p2):
    # |T| = 1 is a quadratic in f squared
    b = p1 ** 2 + p2 ** 2
    c = p1 ** 2 * p2 ** 2 * (1 - a0 ** 2)
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    return 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2)), fu


# PHASE MARGIN

@pytest.mark.parametrize("p2", [1e6, 3e6, 2e7])
def test_two_pole_margin(p2):
    pm, ugb = phase_margin(FREQ, two_pole(1e4, 100.0, p2))
    expected_pm, expected_ugb = two_pole_margin(1e4, 100.0, p2)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert ugb == pytest.approx(expected_ugb, rel=0.01)


def test_margin_tells_second_pole_apart():
    near, _ = phase_margin(FREQ, two_pole(1e4, 100.0, 1e6))
    far, _ = phase_margin(FREQ, two_pole(1e4, 100.0, 2e6))
    assert far - near > 10


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQ, -two_pole(1e4, 100.0, 1e6))


def test_loop_that_never_crosses_fails():
    short = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(short, two_pole(1e4, 100.0, 1e6, freq=short))
    with pytest.raises(MeasureError, match="below 0 dB"):
        phase_margin(FREQ, two_pole(0.5, 100.0, 1e6))


def _three_crossings(phase_points):
    # Gain and phase straight in log frequency: the gain falls through 0 dB,
    # rises through it and falls through it again, at 10^2.5, 10^4.75 and
    # 10^5.5 Hz. The phase at those points is given, so the margins are known.
    freq = np.logspace(0, 7, 701)
    decades = np.log10(freq)
    gain_db = np.interp(decades, [0, 4, 5, 7], [50, -30, 10, -30])
    phase = np.interp(decades, [0, 2.5, 4.75, 5.5], [0] + phase_points)
    return freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_points, worst_hz", [
    ([-150, -100, -120], 10 ** 2.5),
    ([-100, -120, -150], 10 ** 5.5),
    ([-120, -150, -100], 10 ** 4.75),
])
def test_worst_crossing_is_taken(phase_points, worst_hz):
    freq, gain = _three_crossings(phase_points)
    pm, ugb = phase_margin(freq, gain)
    assert pm == pytest.approx(180 + min(phase_points), abs=0.01)
    assert ugb == pytest.approx(worst_hz, rel=1e-3)


def test_gain_margin_three_poles():
    def phase(f):
        return math.degrees(math.atan(f / 1e3) + math.atan(f / 1e6) + math.atan(f / 1e7))
    low, high = 1e5, 1e8
    for _ in range(100):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if phase(mid) < 180 else (low, mid)
    f180 = low
    s = 1j * FREQ
    gain = 100.0 / (1 + s / 1e3) / (1 + s / 1e6) / (1 + s / 1e7)
    expected = -20 * math.log10(abs(100.0 / (1 + 1j * f180 / 1e3) / (1 + 1j * f180 / 1e6) / (1 + 1j * f180 / 1e7)))
    assert gain_margin_db(FREQ, gain) == pytest.approx(expected, abs=0.1)
    assert gain_margin_db(FREQ, 2 * gain) == pytest.approx(expected - 6.02, abs=0.1)
    assert gain_margin_db(FREQ, two_pole(1e4, 100.0, 1e6)) is None


# TIAN

def _toy_loop(gain, r_out, c_in, r_in=10e3):
    # Inverting amplifier with output resistance r_out driving r_in || c_in.
    s = 2j * math.pi * FREQ
    z_in = 1 / (1 / r_in + s * c_in)
    v_forward = (1 / r_out) / (1 / z_in + (gain + 1) / r_out)
    v_return = v_forward - 1
    node = 1 / (1 / z_in + (gain + 1) / r_out)
    i_forward = node / z_in
    return v_return, v_forward, i_forward, gain * z_in / (z_in + r_out)


@pytest.mark.parametrize("r_out", [10.0, 1e3, 1e6])
def test_tian_matches_known_loop(r_out):
    v_return, v_forward, i_forward, expected = _toy_loop(100.0, r_out, 1e-9)
    loop = tian_loop_gain(v_return, v_forward, i_forward)
    assert np.max(np.abs(loop / expected - 1)) < 1e-9


def test_tian_sign_follows_feedback():
    v_return, v_forward, i_forward, _ = _toy_loop(-100.0, 1e3, 1e-9)
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQ, tian_loop_gain(v_return, v_forward, i_forward))


# PSRR

def test_psrr_first_order():
    s = 1j * FREQ
    ratio = 0.01 * (1 + s / 1e5)  # 40 dB flat, losing 20 dB a decade past 100 kHz
    assert psrr_db(FREQ, ratio, 1e4) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.05)
    assert psrr_db(FREQ, ratio, 1e6) == pytest.approx(40 - 10 * math.log10(101), abs=0.05)
    assert psrr_db(FREQ, 2 * ratio, 1e4) == pytest.approx(psrr_db(FREQ, ratio, 1e4) - 6.02, abs=0.01)


def test_gain_and_phase_of_one_pole():
    gain_db, phase_deg = gain_at(FREQ, 0.5 / (1 + 1j * FREQ / 1e6), 1e6)
    assert gain_db == pytest.approx(-6.02 - 3.01, abs=0.01)
    assert phase_deg == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize("peak_hz", [2e5, 3e7])
def test_worst_psrr_at_a_resonance(peak_hz):
    s = 1j * FREQ
    wn = 2 * math.pi * peak_hz
    # supply gain 0.01 at low frequency with a resonance of Q 10 that reaches 0.1 at peak_hz
    ratio = 0.01 * wn ** 2 / (s ** 2 * (2 * math.pi) ** 2 + 2 * math.pi * s * wn / 10 + wn ** 2)
    assert worst_psrr_db(FREQ, ratio, 10, 1e8) == pytest.approx(20, abs=0.25)
    assert worst_psrr_db(FREQ, ratio, 10, peak_hz / 3) > 38


def test_worst_psrr_below_zero_and_sweep_too_short():
    ratio = 2 / (1 + 1j * FREQ / 1e9)
    assert worst_psrr_db(FREQ, ratio, 10, 1e8) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError, match="cover"):
        worst_psrr_db(FREQ[200:], ratio[200:], 10, 1e8)


def test_psrr_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        psrr_db(FREQ[:300], 0.01 * np.ones(300), 1e6)


# NOISE

def test_white_and_flicker_noise():
    f = np.logspace(1, 5, 81)
    white = np.full_like(f, 50e-9)
    assert integrated_noise(f, white, 10, 1e5) == pytest.approx(50e-9 * math.sqrt(1e5 - 10), rel=1e-6)
    flicker = 1e-6 / np.sqrt(f)
    assert integrated_noise(f, flicker, 10, 1e5) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)
    assert integrated_noise(f, 2 * white, 10, 1e5) == pytest.approx(2 * integrated_noise(f, white, 10, 1e5))


def test_noise_band_edges_inside_sweep():
    f = np.logspace(0, 6, 61)
    white = np.full_like(f, 50e-9)
    assert integrated_noise(f, white, 10, 1e5) == pytest.approx(50e-9 * math.sqrt(1e5 - 10), rel=1e-6)


def test_noise_band_not_covered_fails():
    f = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(f, np.ones_like(f), 10, 1e5)


# READING NGSPICE OUTPUT

def test_reads_complex_and_real(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 1.0e+03  1.0e+00 -2.0e+00  1.0e+03  3.0e+00  0.0e+00 \n"
                    " 2.0e+03  5.0e-01 -1.0e+00  2.0e+03  3.0e+00  1.0e+00 \n")
    x, (a, b) = read_wrdata(path, 2, True)
    assert list(x) == [1e3, 2e3]
    assert a[0] == 1 - 2j and b[1] == 3 + 1j
    path.write_text(" 1.0e+01  4.0e-08 \n 1.0e+02  2.0e-08 \n")
    x, (density,) = read_wrdata(path, 1, False)
    assert list(density) == [4e-8, 2e-8]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat", 1, True)


@pytest.mark.parametrize("name", ["garbled_loop.dat", "short_row.dat", "nan_noise.dat", "other_sweep.dat", "single_row.dat"])
def test_garbled_output_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2, True)


# TRANSIENTS

def _ringing(amplitude=0.05, tau=0.5e-6):
    time = np.linspace(0, 10e-6, 10001)
    value = 1.4 - amplitude * np.exp(-(time - 2e-6) / tau) * np.cos(2 * math.pi * 2e6 * (time - 2e-6))
    value[time < 2e-6] = 1.4
    return time, value


def test_settling_of_decaying_ring():
    time, value = _ringing()
    # envelope 0.05 exp(-t / tau) meets 14 mV at tau ln(0.05 / 0.014)
    settle = settling_time(time, value, 2e-6, 1.4, 0.014)
    limit = 0.5e-6 * math.log(0.05 / 0.014)
    assert limit - 0.25e-6 < settle <= limit + 1e-9
    slower = settling_time(*_ringing(tau=1e-6), 2e-6, 1.4, 0.014)
    assert 2 * limit - 0.25e-6 < slower <= 2 * limit + 1e-9


def test_settling_inside_band_is_zero_and_open_end_fails():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full_like(time, 1.401), 0.1e-6, 1.4, 0.014) == 0.0
    with pytest.raises(MeasureError, match="ends outside"):
        settling_time(time, np.linspace(1.0, 1.3, 101), 0.1e-6, 1.4, 0.014)


def test_undershoot_sign_and_size():
    time, value = _ringing(amplitude=0.06)
    assert undershoot(time, value, 1.9e-6, 2e-6, 5e-6) == pytest.approx(0.06, rel=0.01)
    overshoot_only = np.where(time < 2e-6, 1.4, 1.4 + 0.06 * np.exp(-(time - 2e-6) / 0.5e-6))
    assert -1e-3 < undershoot(time, overshoot_only, 1.9e-6, 2e-6, 5e-6) <= 0
    with pytest.raises(MeasureError):
        undershoot(time, value, 1.9e-6, 2e-6, 20e-6)


@pytest.mark.parametrize("later", [False, True])
def test_peak_after_start(later):
    time = np.linspace(0, 10e-6, 1001)
    value = 1.4 + 0.05 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2) + 0.09 * np.exp(-((time - 7e-6) / 0.2e-6) ** 2)
    if later:
        value = value[::-1]
    assert peak_after(time, value, 5e-6) == pytest.approx(1.49 if not later else 1.45, abs=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        peak_after(time, value, 12e-6)


# NODE POLES

@pytest.mark.parametrize("pole_hz", [3.3e7, 1.7e8])
def test_corner_of_one_pole(pole_hz):
    response = -4.0 / (1 + 1j * FREQ / pole_hz)
    assert corner_frequency(FREQ, response, 1e3) == pytest.approx(pole_hz, rel=0.01)


def test_corner_of_two_poles_is_the_lower_one_shifted():
    # two equal poles at p reach -3 dB at p sqrt(sqrt(2) - 1)
    response = 1 / (1 + 1j * FREQ / 1e7) ** 2
    assert corner_frequency(FREQ, response, 1e3) == pytest.approx(1e7 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_corner_missing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(FREQ, np.ones_like(FREQ), 1e3)


def test_dip_below_settled():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.4 + 0.03 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2) - 0.02 * np.exp(-((time - 4e-6) / 0.2e-6) ** 2)
    assert dip_below_settled(time, value, 2e-6, 6e-6, 9e-6, 10e-6) == pytest.approx(0.02, rel=0.01)
    assert dip_below_settled(time, value, 2e-6, 3.5e-6, 9e-6, 10e-6) == pytest.approx(0.0, abs=1e-4)
    with pytest.raises(MeasureError):
        dip_below_settled(time, value, 2e-6, 6e-6, 9e-6, 11e-6)
