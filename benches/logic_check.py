import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.bruma_meas import MeasureError, read_named_waves  # noqa: E402

PERIOD = 20e-9
VOUT_NOMINAL = 1.40
COLUMNS = ("time", "v(en)", "v(clk)", "v(gclk)", "v(bias_en)", "v(ss_en)", "v(ss_done)", "v(ready)", "v(vout)")

# Clocks from BIAS_EN to each output, as in rtl/bruma_seq.sv
STEPS = (("bias_en", 0), ("ss_en", 64), ("ss_done", 320), ("ready", 384))
SYNC_CLOCKS = 2
BIAS_DELAY_CLOCKS = (1.0, 4.0)       # EN to BIAS_EN, two synchroniser stages and the first count
STEP_TOLERANCE_CLOCKS = 0.5
GCLK_EDGES_TO_READY = SYNC_CLOCKS + STEPS[-1][1] + 1

# Windows
RESET_DELAY = 5e-9                   # an asynchronous reset, well inside a quarter clock
SETTLE_WINDOW = 0.3e-6               # mean VOUT, ending a clock before EN falls
MIN_HOLD = 0.5e-6                    # READY to EN falling, for a settled value
READY_ERROR_PCT = 1.0
ALIVE_PCT = 2.0

PHASES = ("bias wait", "soft-start", "settle", "after READY")


# A bad wave file and a stimulus the checks can't read fail alike
WaveError = MeasureError


def read_waves(path):
    # wrdata can repeat a time stamp at a clock edge
    return read_named_waves(path, COLUMNS, strictly_increasing=False)


def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def times(count):
    return {0: "never", 1: "once"}.get(count, f"{count} times")


def at(time, value, when):
    return float(np.interp(when, time, value))


def mean_over(time, value, start, stop):
    grid = np.linspace(start, stop, 301)
    return float(np.mean(np.interp(grid, time, value)))


def check(waves, vdd, period=PERIOD):
    """Return the list of failures and the worst timing of the full wakes."""
    time = waves["time"]
    half = vdd / 2
    end = time[-1]
    failures = []
    timing = {}

    clock = crossings(time, waves["clk"], half)
    if len(clock) < 3 or abs(np.median(np.diff(clock)) / period - 1) > 0.01:
        raise WaveError("the pin clock does not run at the bench's period")

    rises = crossings(time, waves["en"], half)
    falls = crossings(time, waves["en"], half, rising=False)
    if len(rises) == 0:
        raise WaveError("EN never rises")
    if len(falls) not in (len(rises), len(rises) - 1) or np.any(falls[: len(rises)] < rises[: len(falls)]):
        raise WaveError("EN edges do not alternate")

    outputs = [name for name, _ in STEPS]
    output_rises = {name: crossings(time, waves[name], half) for name in outputs}
    gclk = crossings(time, waves["gclk"], half)

    # POWER-DOWN BEFORE THE FIRST WAKE
    for name in outputs:
        if np.any(waves[name][time <= rises[0]] > half):
            failures.append(f"{name} high before EN first rises")

    wakes = []
    for n, start in enumerate(rises):
        stop = falls[n] if n < len(falls) else None
        following = rises[n + 1] if n + 1 < len(rises) else end
        wakes.append((start, stop, following))

    full = []
    covered = []
    for n, (start, stop, following) in enumerate(wakes):
        label = f"wake {n + 1} at {start * 1e6:.3f} us"
        close = min(stop + RESET_DELAY, following) if stop is not None else end
        open_clocks = ((stop if stop is not None else end) - start) / period

        # STEPS IN ORDER AND AT THEIR COUNTS
        seen = {}
        due_steps = 0
        for name, count in STEPS:
            inside = output_rises[name][(output_rises[name] > start) & (output_rises[name] <= close)]
            if open_clocks >= count + BIAS_DELAY_CLOCKS[1] + STEP_TOLERANCE_CLOCKS:
                expected = 1
                due_steps += 1
            elif open_clocks <= count + BIAS_DELAY_CLOCKS[0]:
                expected = 0
            elif stop is None:
                expected = len(inside)
            else:
                failures.append(f"{label}: EN falls too near the {name} step to judge it")
                continue
            if len(inside) != expected or expected > 1:
                failures.append(f"{label}: {name} rose {times(len(inside))}, expected {times(expected)}")
            elif expected:
                seen[name] = inside[0]

        if "bias_en" in seen:
            delay = (seen["bias_en"] - start) / period
            if not BIAS_DELAY_CLOCKS[0] <= delay <= BIAS_DELAY_CLOCKS[1]:
                failures.append(f"{label}: bias_en {delay:.2f} clocks after EN")
        for (name, count), (before, before_count) in zip(STEPS[1:], STEPS[:-1]):
            if name in seen and before in seen:
                clocks = (seen[name] - seen[before]) / period
                if abs(clocks - (count - before_count)) > STEP_TOLERANCE_CLOCKS:
                    failures.append(f"{label}: {name} {clocks:.2f} clocks after {before}, "
                                    f"expected {count - before_count}")
        order = sorted(seen, key=seen.get)
        if order != [name for name, _ in STEPS if name in seen]:
            failures.append(f"{label}: outputs rose in the order {', '.join(order)}")

        # POWER-DOWN AT ONCE
        if stop is not None:
            for name in outputs:
                if at(time, waves[name], stop + RESET_DELAY) > half:
                    failures.append(f"{label}: {name} still high {RESET_DELAY * 1e9:.0f} ns after EN fell")
                elif np.any(waves[name][(time > stop + RESET_DELAY) & (time < following)] > half):
                    failures.append(f"{label}: {name} rose while EN was low")

        # READY AGAINST THE SETTLED OUTPUT, CLOCK GATE
        if "ready" in seen:
            ready = seen["ready"]
            hold_end = stop if stop is not None else end
            if hold_end - ready < MIN_HOLD:
                failures.append(f"{label}: READY held {(hold_end - ready) * 1e6:.2f} us, too short to settle")
            else:
                settled = mean_over(time, waves["vout"], hold_end - period - SETTLE_WINDOW, hold_end - period)
                error_pct = abs(at(time, waves["vout"], ready) / settled - 1) * 100
                if abs(settled / VOUT_NOMINAL - 1) * 100 > ALIVE_PCT:
                    failures.append(f"{label}: output settled at {settled:.4f} V, not alive")
                else:
                    if error_pct > READY_ERROR_PCT:
                        failures.append(f"{label}: output {error_pct:.3f}% from its settled value at READY")
                    full.append((start, seen, error_pct))

            counted = np.count_nonzero((gclk > start) & (gclk <= ready + RESET_DELAY))
            if abs(counted - GCLK_EDGES_TO_READY) > 1:
                failures.append(f"{label}: {counted} gated clock edges up to READY, "
                                f"expected {GCLK_EDGES_TO_READY}")
            late = np.count_nonzero((gclk > ready + RESET_DELAY) & (gclk < hold_end))
            if late:
                failures.append(f"{label}: {late} gated clock edges after READY")

        covered.append((stop, due_steps, len(seen) == len(STEPS), open_clocks))

    # COVERAGE OF THE STIMULUS
    for steps, phase in enumerate(PHASES, start=1):
        if not any(stop is not None and due == steps and covered[n + 1][2]
                   for n, (stop, due, _, _) in enumerate(covered[:-1])):
            failures.append(f"no EN drop in the {phase} followed by a full wake")
    if not any(stop is not None and clocks < 1 for stop, _, _, clocks in covered):
        failures.append("no EN high pulse shorter than a clock")
    if not any(stop is not None and wakes[n + 1][0] - stop < period and covered[n + 1][2]
               for n, (stop, _, _, _) in enumerate(covered[:-1])):
        failures.append("no EN low pulse shorter than a clock followed by a full wake")

    if full:
        for name, _ in STEPS:
            timing[f"{name}_us"] = max((seen[name] - start) * 1e6 for start, seen, _ in full)
        timing["ready_error_pct"] = max(error for _, _, error in full)
    else:
        failures.append("no wake reached READY")
    return failures, timing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        failures, timing = check(read_waves(args.waves), args.vdd)
    except WaveError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"logic: {failure}")
    for name, value in timing.items():
        print(f"{name} = {value:.4g}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
