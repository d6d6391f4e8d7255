import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.bruma_meas import MeasureError, read_named_waves, settling_time  # noqa: E402

COLUMNS = {
    "ramp": ("time", "v(vin)", "v(por_n)", "v(ready)", "v(vout)"),
    "line": ("time", "v(vin)", "v(vout_5m)", "v(vout_100u)"),
}
VOUT_NOMINAL = 1.40
ALIVE_PCT = 2.0
SETTLE_BAND = 0.01                   # share of the settled output

# RAMP
RAMP_END = 1e-3
SETTLE_WINDOW = 20e-6                # mean VOUT at the end of the record
FLAT_PCT = 0.5                       # VIN over that window, against the corner's vdd

# LINE
# Each step starts at its time and ends where the next one starts
LINE_STEPS = (("up", 10e-6, 1.65, 1.98), ("down", 31e-6, 1.98, 1.65))
LINE_EDGE = 1e-6
LINE_LOADS = ("5m", "100u")
FINAL_WINDOW = 1e-6
VIN_TOLERANCE = 0.01


def read_waves(path, record):
    return read_named_waves(path, COLUMNS[record])


def rising(time, value):
    """Times at which value crosses zero upwards, interpolated."""
    index = np.flatnonzero((value[:-1] <= 0) & (value[1:] > 0))
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    return float(np.interp(when, time, value))


def mean_over(time, value, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{start * 1e6:.3f} to {stop * 1e6:.3f} us is outside the record")
    grid = np.linspace(start, stop, 301)
    return float(np.mean(np.interp(grid, time, value)))


def ramp(waves, vdd):
    time, vin, vout = waves["time"], waves["vin"], waves["vout"]
    end = time[-1]
    if end - SETTLE_WINDOW < RAMP_END:
        raise MeasureError(f"the record ends at {end * 1e3:.3f} ms, before VIN has held for "
                           f"{SETTLE_WINDOW * 1e6:.0f} us")
    vin_end = mean_over(time, vin, end - SETTLE_WINDOW, end)
    if abs(vin_end / vdd - 1) * 100 > FLAT_PCT:
        raise MeasureError(f"VIN ends at {vin_end:.4f} V, not at vdd {vdd:.4f} V")

    # The unpowered detector lifts POR_N early in the ramp, so the release is
    # the last rise through half of VIN
    releases = rising(time, waves["por_n"] - vin / 2)
    if len(releases) == 0 or waves["por_n"][-1] < vin[-1] / 2:
        raise MeasureError("the power-on reset never releases")
    release = releases[-1]

    # The READY buffer follows VIN a little before the sequencer drives it, so
    # READY is read at the bridges' level
    ready_rises = rising(time, waves["ready"] - vdd / 2)
    if len(ready_rises) == 0:
        raise MeasureError("READY never rises")
    ready = ready_rises[0]

    settled = mean_over(time, vout, end - SETTLE_WINDOW, end)
    good = settling_time(time, vout, time[0], settled, SETTLE_BAND * settled)
    return {
        "por_release_vin_v": at(time, vin, release),
        "t_ready_us": ready * 1e6,
        "ready_vin_v": at(time, vin, ready),
        "ready_rises": len(ready_rises),
        "err_ready_pct": abs(at(time, vout, ready) / settled - 1) * 100,
        "t_good_us": good * 1e6,
        "good_vin_v": at(time, vin, good),
        "peak_v": float(np.max(vout)),
        "vout_v": settled,
    }


def line(waves):
    time, vin = waves["time"], waves["vin"]
    figures = {}
    for n, (step, start, low, high) in enumerate(LINE_STEPS):
        stop = LINE_STEPS[n + 1][1] if n + 1 < len(LINE_STEPS) else time[-1]
        for when, level in ((start, low), (start + LINE_EDGE, high), (stop, high)):
            found = at(time, vin, when)
            if abs(found - level) > VIN_TOLERANCE:
                raise MeasureError(f"VIN is {found:.4f} V at {when * 1e6:.3f} us, expected {level:.2f} V")
        window = (time >= start) & (time <= stop)
        upto = time <= stop
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"no points in the {step} step")

        for load in LINE_LOADS:
            vout = waves[f"vout_{load}"]
            before = at(time, vout, start)
            if abs(before / VOUT_NOMINAL - 1) * 100 > ALIVE_PCT:
                raise MeasureError(f"output at {load} is {before:.4f} V before the {step} step, not alive")
            final = mean_over(time, vout, stop - FINAL_WINDOW, stop)
            last = (time >= stop - FINAL_WINDOW) & (time <= stop)
            if np.any(np.abs(vout[last] - final) > SETTLE_BAND * final):
                raise MeasureError(f"output at {load} has not settled by the end of the {step} step")
            name = f"{step}_{load}"
            figures[f"{name}_rise_mv"] = max(0.0, float(np.max(vout[window])) - before) * 1e3
            figures[f"{name}_fall_mv"] = max(0.0, before - float(np.min(vout[window]))) * 1e3
            figures[f"{name}_settle_us"] = settling_time(time[upto], vout[upto], start, final,
                                                         SETTLE_BAND * final) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(COLUMNS))
    parser.add_argument("waves")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.waves, args.record)
        figures = ramp(waves, args.vdd) if args.record == "ramp" else line(waves)
    except MeasureError as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
