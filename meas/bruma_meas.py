"""Figures from ngspice wrdata output: loop gain, phase margin, PSRR and noise."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path, vectors, complex_data):
    """Returns (x, [column, ...]) from a wrdata file of `vectors` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_data else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) != vectors * width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {vectors * width}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    x = table[:, 0]
    for k in range(1, vectors):
        if not np.allclose(table[:, k * width], x, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {k + 1} is on another sweep")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: the sweep is not increasing")
    columns = []
    for k in range(vectors):
        if complex_data:
            columns.append(table[:, k * width + 1] + 1j * table[:, k * width + 2])
        else:
            columns.append(table[:, k * width + 1])
    return x, columns


# LOOP GAIN

def tian_loop_gain(v_return, v_forward, i_forward):
    """Loop gain by Tian's method from its two AC runs at one break point.

    Run 1 drives the series probe with 1 V: v_return and v_forward are the
    voltages on the driver side and the amplifier side of the probe. Run 2
    injects 1 A into the driver side: i_forward is the current that then flows
    through the probe into the amplifier side. Tv and Ti are the voltage and
    current return ratios, which Middlebrook's relation combines.
    """
    v_return, v_forward, i_forward = (np.asarray(a, dtype=complex) for a in (v_return, v_forward, i_forward))
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("Tian probe: a forward voltage or current is zero")
    tv = -v_return / v_forward
    ti = (1.0 - i_forward) / i_forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unwrapped_phase_deg(gain):
    """Phase in degrees, continuous along the sweep, starting in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(gain)))


def _log_crossings(freq, values, level):
    """Frequencies where values cross level, interpolated on log frequency."""
    found = []
    for k in range(len(freq) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a == 0:
            found.append((k, freq[k]))
        elif a * b < 0:
            share = a / (a - b)
            lf = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            found.append((k, 10 ** lf))
    return found


def _at_log(freq, values, f):
    return float(np.interp(math.log10(f), np.log10(freq), values))


def _magnitude_db(response):
    return 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))


def phase_margin(freq, loop_gain):
    """Worst phase margin over every 0 dB crossing, with the UGB there.

    The loop gain must be positive at the lowest frequency (negative
    feedback), above 0 dB there, and cross 0 dB within the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude_db = _magnitude_db(loop_gain)
    phase = unwrapped_phase_deg(loop_gain)
    if abs(phase[0]) > 135:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz has phase {phase[0]:.0f} deg: positive feedback")
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    crossings = _log_crossings(freq, magnitude_db, 0.0)
    if not crossings:
        raise MeasureError("loop gain never crosses 0 dB")
    margins = [(180.0 + _at_log(freq, phase, f), f) for _, f in crossings]
    return min(margins)


def gain_margin_db(freq, loop_gain):
    """Gain margin at the first -180 deg crossing; None where phase never gets there."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    phase = unwrapped_phase_deg(loop_gain)
    crossings = _log_crossings(freq, phase, -180.0)
    if not crossings:
        return None
    magnitude_db = _magnitude_db(loop_gain)
    return -_at_log(freq, magnitude_db, crossings[0][1])


# SUPPLY REJECTION

def gain_at(freq, response, f):
    """Gain in dB and phase in degrees of a response at f, interpolated on log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return _at_log(freq, _magnitude_db(response), f), _at_log(freq, unwrapped_phase_deg(response), f)


def psrr_db(freq, vout_over_vin, f):
    """PSRR in dB (positive where the output moves less than the supply) at f."""
    return -gain_at(freq, vout_over_vin, f)[0]


def worst_psrr_db(freq, vout_over_vin, f_low, f_high):
    """Lowest PSRR in dB over [f_low, f_high], which the sweep must cover."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    inside = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    return float(-np.max(_magnitude_db(np.asarray(vout_over_vin)[inside])))


# NOISE

def integrated_noise(freq, density, f_low, f_high):
    """RMS over [f_low, f_high] of a noise density in units per root hertz.

    The power density is integrated piecewise as a power law between points,
    which is exact for 1/f and white segments on a log sweep.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if f_low >= f_high:
        raise MeasureError("noise band is empty")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = density ** 2
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1, p0, p1 = freq[k], freq[k + 1], power[k], power[k + 1]
        a, b = max(f0, f_low), min(f1, f_high)
        if b <= a:
            continue
        if p0 > 0 and p1 > 0:
            slope = math.log(p1 / p0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += p0 * f0 * math.log(b / a)
            else:
                total += p0 / (slope + 1) * (b * (b / f0) ** slope - a * (a / f0) ** slope)
        else:
            pa = p0 + (p1 - p0) * (a - f0) / (f1 - f0)
            pb = p0 + (p1 - p0) * (b - f0) / (f1 - f0)
            total += 0.5 * (pa + pb) * (b - a)
    return math.sqrt(total)


# TRANSIENTS

def settling_time(time, value, t_start, final, band):
    """Time from t_start until value last leaves final +- band; 0 if it never does."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"start {t_start:g} s is outside the record")
    after = time >= t_start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the record ends outside the settling band")
    # interpolate the exit from the band between the last point out and the next
    v0, v1 = value[last] - final, value[last + 1] - final
    edge = band if v0 > 0 else -band
    share = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - t_start)


def undershoot(time, value, t_before, t_start, t_end):
    """Drop below the value at t_before, over [t_start, t_end]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= t_before <= t_start < t_end <= time[-1]:
        raise MeasureError("undershoot window is outside the record")
    before = float(np.interp(t_before, time, value))
    window = (time >= t_start) & (time <= t_end)
    return before - float(np.min(value[window]))


def dip_below_settled(time, value, t_start, t_end, settle_start, settle_end):
    """Mean over [settle_start, settle_end] less the lowest value over [t_start, t_end]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= t_start < t_end <= time[-1] or not time[0] <= settle_start < settle_end <= time[-1]:
        raise MeasureError("dip window is outside the record")
    settled = float(np.mean(value[(time >= settle_start) & (time <= settle_end)]))
    return settled - float(np.min(value[(time >= t_start) & (time <= t_end)]))


def peak_after(time, value, t_start):
    """Highest value from t_start to the end of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"start {t_start:g} s is outside the record")
    return float(np.max(value[time >= t_start]))


def corner_frequency(freq, response, f_ref, drop_db=3.0):
    """First frequency above f_ref where |response| has fallen drop_db below its value at f_ref."""
    freq = np.asarray(freq, dtype=float)
    magnitude_db = _magnitude_db(response)
    if not freq[0] <= f_ref < freq[-1]:
        raise MeasureError(f"reference {f_ref:g} Hz is outside the sweep")
    level = _at_log(freq, magnitude_db, f_ref) - drop_db
    above = freq > f_ref
    crossings = _log_crossings(freq[above], magnitude_db[above], level)
    if not crossings:
        raise MeasureError(f"the response never falls {drop_db:g} dB below its {f_ref:g} Hz value")
    return crossings[0][1]


# MODEL AGREEMENT

def psrr_error_db(transistor_path, model_path, f):
    """Absolute difference in dB of the PSRR at f between two wrdata files of complex vout/vin.

    The error is unsigned, so a model that reads low fails a bound as surely as one that reads high.
    """
    freq_t, (ratio_t,) = read_wrdata(transistor_path, 1, True)
    freq_m, (ratio_m,) = read_wrdata(model_path, 1, True)
    return abs(psrr_db(freq_m, ratio_m, f) - psrr_db(freq_t, ratio_t, f))


def read_named_waves(path, columns, strictly_increasing=True):
    """Returns {name: values} from a wrdata file with one time scale and vector names.

    The file is written with wr_singlescale and wr_vecnames, so its first line
    names the columns, and v(x) comes back as x. Equal time stamps are allowed
    only where strictly_increasing is false.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if tuple(header) != tuple(columns):
        raise MeasureError(f"{path}: columns {header}, expected {list(columns)}")
    if rows.shape[0] < 2 or rows.shape[1] != len(columns):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    steps = np.diff(rows[:, 0])
    if np.any(steps <= 0 if strictly_increasing else steps < 0):
        raise MeasureError(f"{path}: time " + ("does not increase" if strictly_increasing else "runs backwards"))
    return {name.removeprefix("v(").removesuffix(")"): rows[:, i] for i, name in enumerate(columns)}
