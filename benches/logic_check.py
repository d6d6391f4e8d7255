import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.bruma_meas import MeasureError, read_named_waves  # noqa: E402

PERIOD = 20e-9
VOUT_NOMINAL = 1.40
COLUMNS = ("time", "v(en)", "v(vgood)", "v(clk)", "v(gclk)", "v(bias_en)", "v(ss_en)", "v(ss_done)", "v(ready)",
           "v(vout)")

# Clocks from BIAS_EN to each output, as in rtl/bruma_seq.sv
STEPS = (("bias_en", 0), ("ss_en", 64), ("ss_done", 320), ("ready", 384))
SYNC_CLOCKS = 2
BIAS_DELAY_CLOCKS = (1.0, 4.0)       # EN to BIAS_EN, two synchroniser stages and the first count
STEP_TOLERANCE_CLOCKS = 0.5
GCLK_EDGES_TO_READY = SYNC_CLOCKS + STEPS[-1][1] + 1

# VGOOD rise to READY, two synchroniser stages and the settle wait
SETTLE_CLOCKS = STEPS[-1][1] - STEPS[-2][1]
RETURN_CLOCKS = SYNC_CLOCKS + SETTLE_CLOCKS
RETURN_TOLERANCE_CLOCKS = 1.0
# READY comes on the 67th gated edge after VGOOD rises, so 66 to 67 clocks after it whatever
# the phase, and a wait one clock short lands below the window
RETURN_WINDOW_CLOCKS = (RETURN_CLOCKS - 0.1, RETURN_CLOCKS + 1.1)
CHATTER_CLOCKS = 2                   # a low pulse at least this long counts as a few clocks

# Windows
RESET_DELAY = 5e-9                   # an asynchronous reset, well inside a quarter clock
SETTLE_WINDOW = 0.3e-6               # mean VOUT, ending a clock before EN falls
MIN_HOLD = 0.5e-6                    # READY to EN falling, for a settled value
READY_ERROR_PCT = 1.0
ALIVE_PCT = 2.0

PHASES = ("bias wait", "soft-start", "settle", "after READY")
VGOOD_CASES = {
    "late": "no wake with VGOOD low at EN until the count has ended",
    "soft-start": "no wake with VGOOD low at EN rising in the soft-start",
    "drop": "no VGOOD drop after READY followed by READY's return",
    "chatter": "no VGOOD chatter after READY, with pulses under a clock and of a few clocks, "
               "followed by READY's return",
}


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


def spans(time, value, level, high=True):
    """(start, stop) of each stretch above the level, or below it; the run's ends close an open one."""
    starts = crossings(time, value, level, rising=high)
    stops = crossings(time, value, level, rising=not high)
    if (value[0] > level) == high:
        starts = np.r_[time[0], starts]
    if (value[-1] > level) == high:
        stops = np.r_[stops, time[-1]]
    return list(zip(starts, stops))


def times(count):
    return {0: "never", 1: "once"}.get(count, f"{count} times")


def at(time, value, when):
    return float(np.interp(when, time, value))


def mean_over(time, value, start, stop):
    grid = np.linspace(start, stop, 301)
    return float(np.mean(np.interp(grid, time, value)))


def count_between(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def check(waves, vdd, period=PERIOD):
    """Return the list of failures and the worst timing of the full wakes and of READY after VGOOD."""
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
    good_spans = spans(time, waves["vgood"], half)
    low_spans = spans(time, waves["vgood"], half, high=False)

    # POWER-DOWN BEFORE THE FIRST WAKE
    for name in outputs:
        if np.any(waves[name][time <= rises[0]] > half):
            failures.append(f"{name} high before EN first rises")

    # READY AGAINST VGOOD
    for fall, rise in low_spans:
        if rise - fall > RESET_DELAY and np.any(waves["ready"][(time > fall + RESET_DELAY) & (time < rise)] > half):
            failures.append(f"READY high while VGOOD was low from {fall * 1e6:.3f} us")
        if at(time, waves["ready"], fall) > half and at(time, waves["ready"], fall + RESET_DELAY) > half:
            failures.append(f"READY still high {RESET_DELAY * 1e9:.0f} ns after VGOOD fell at {fall * 1e6:.3f} us")

    wakes = []
    for n, start in enumerate(rises):
        stop = falls[n] if n < len(falls) else None
        following = rises[n + 1] if n + 1 < len(rises) else end
        wakes.append((start, stop, following))

    full = []
    returns = []
    errors = []
    covered = []
    cases = set()
    for n, (start, stop, following) in enumerate(wakes):
        label = f"wake {n + 1} at {start * 1e6:.3f} us"
        close = min(stop + RESET_DELAY, following) if stop is not None else end
        open_clocks = ((stop if stop is not None else end) - start) / period
        good = [(max(rise, start), min(fall, close)) for rise, fall in good_spans if fall > start and rise < close]
        steady = bool(good) and good[0][0] == start

        # STEPS IN ORDER AND AT THEIR COUNTS
        # READY is judged here only while VGOOD stays high from EN on
        seen = {}
        due_steps = 0
        for name, count in STEPS:
            cut, window_stop, window_clocks = "EN", close, open_clocks
            if open_clocks >= count + BIAS_DELAY_CLOCKS[1] + STEP_TOLERANCE_CLOCKS:
                due_steps += 1
            if name == "ready":
                if not steady:
                    continue
                if good[0][1] < close:
                    cut, window_stop, window_clocks = "VGOOD", good[0][1], (good[0][1] - start) / period
            inside = output_rises[name][(output_rises[name] > start) & (output_rises[name] <= window_stop)]
            if window_clocks >= count + BIAS_DELAY_CLOCKS[1] + STEP_TOLERANCE_CLOCKS:
                expected = 1
            elif window_clocks <= count + BIAS_DELAY_CLOCKS[0]:
                expected = 0
            elif stop is None and cut == "EN":
                expected = len(inside)
            else:
                failures.append(f"{label}: {cut} falls too near the {name} step to judge it")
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

        # READY AFTER EACH VGOOD RISE
        # READY rises once the wait from VGOOD's rise and the count have both
        # ended, and never in a VGOOD span too short for the wait
        readies = [seen["ready"]] if "ready" in seen else []
        count_end = seen["ss_done"] + SETTLE_CLOCKS * period if "ss_done" in seen else None
        for rise, fall in good[1:] if steady else good:
            inside = output_rises["ready"][(output_rises["ready"] > rise) & (output_rises["ready"] <= fall)]
            wait_end = rise + RETURN_CLOCKS * period
            due = wait_end if count_end is None else max(wait_end, count_end)
            if count_end is None or fall - due < -RETURN_TOLERANCE_CLOCKS * period:
                expected = 0
            elif fall - due > (RETURN_TOLERANCE_CLOCKS + STEP_TOLERANCE_CLOCKS) * period:
                expected = 1
            else:
                failures.append(f"{label}: VGOOD or EN falls too near the end of the wait from "
                                f"{rise * 1e6:.3f} us to judge it")
                continue
            if len(inside) != expected:
                failures.append(f"{label}: READY rose {times(len(inside))} after VGOOD rose at "
                                f"{rise * 1e6:.3f} us, expected {times(expected)}")
            elif expected and count_end > wait_end:
                clocks = (inside[0] - seen["ss_done"]) / period
                if abs(clocks - SETTLE_CLOCKS) > STEP_TOLERANCE_CLOCKS:
                    failures.append(f"{label}: ready {clocks:.2f} clocks after ss_done, expected {SETTLE_CLOCKS}")
                readies.append(inside[0])
                if not steady and rise == good[0][0] and seen.get("ss_en", np.inf) < rise < seen["ss_done"]:
                    cases.add("soft-start")
            elif expected:
                clocks = (inside[0] - rise) / period
                if not RETURN_WINDOW_CLOCKS[0] <= clocks <= RETURN_WINDOW_CLOCKS[1]:
                    failures.append(f"{label}: READY {clocks:.2f} clocks after VGOOD rose at {rise * 1e6:.3f} us, "
                                    f"expected {RETURN_CLOCKS} to {RETURN_CLOCKS + 1}")
                returns.append(clocks)
                readies.append(inside[0])
                if not steady and rise == good[0][0] and rise > count_end:
                    cases.add("late")

        # POWER-DOWN AT ONCE
        if stop is not None:
            for name in outputs:
                if at(time, waves[name], stop + RESET_DELAY) > half:
                    failures.append(f"{label}: {name} still high {RESET_DELAY * 1e9:.0f} ns after EN fell")
                elif np.any(waves[name][(time > stop + RESET_DELAY) & (time < following)] > half):
                    failures.append(f"{label}: {name} rose while EN was low")

        # READY AGAINST THE SETTLED OUTPUT
        hold_end = stop if stop is not None else end
        if readies:
            settled = mean_over(time, waves["vout"], hold_end - period - SETTLE_WINDOW, hold_end - period)
            alive = abs(settled / VOUT_NOMINAL - 1) * 100 <= ALIVE_PCT
            for ready in readies:
                error_pct = abs(at(time, waves["vout"], ready) / settled - 1) * 100
                if hold_end - ready < MIN_HOLD:
                    failures.append(f"{label}: READY held {(hold_end - ready) * 1e6:.2f} us, too short to settle")
                elif not alive:
                    failures.append(f"{label}: output settled at {settled:.4f} V, not alive")
                    break
                else:
                    if error_pct > READY_ERROR_PCT:
                        failures.append(f"{label}: output {error_pct:.3f}% from its settled value at READY")
                    errors.append(error_pct)
                    if ready == seen.get("ready"):
                        full.append((start, seen, error_pct))

        # CLOCK GATE
        # Shut from each READY rise until VGOOD clears READY or EN falls, and open while READY is low
        if "ready" in seen:
            counted = count_between(gclk, start, seen["ready"] + RESET_DELAY)
            if abs(counted - GCLK_EDGES_TO_READY) > 1:
                failures.append(f"{label}: {counted} gated clock edges up to READY, "
                                f"expected {GCLK_EDGES_TO_READY}")
        clears = [fall for fall, _ in low_spans if start < fall < hold_end]
        late = 0
        low_from = start
        for ready in readies + [hold_end]:
            edges = count_between(gclk, low_from, ready)
            pin_edges = count_between(clock, low_from, ready)
            if abs(edges - pin_edges) > 1:
                failures.append(f"{label}: {edges} gated clock edges for {pin_edges} clock edges while READY "
                                f"was low from {low_from * 1e6:.3f} us")
            if ready == hold_end:
                break
            low_from = min([fall for fall in clears if fall > ready] + [hold_end])
            late += count_between(gclk, ready + RESET_DELAY, low_from)
        if late:
            failures.append(f"{label}: {late} gated clock edges after READY")

        # VGOOD PULSES BETWEEN TWO READY RISES
        for ready, next_ready in zip(readies, readies[1:]):
            widths = [(rise - fall) / period for fall, rise in low_spans if ready < fall < next_ready]
            if len(widths) == 1:
                cases.add("drop")
            elif len(widths) > 1 and min(widths) < 1 and max(widths) >= CHATTER_CLOCKS:
                cases.add("chatter")

        covered.append((stop, due_steps, all(name in seen for name, _ in STEPS[:-1]) and bool(readies),
                        open_clocks))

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
    for case, message in VGOOD_CASES.items():
        if case not in cases:
            failures.append(message)

    if full:
        for name, _ in STEPS:
            timing[f"{name}_us"] = max((seen[name] - start) * 1e6 for start, seen, _ in full)
        timing["ready_error_pct"] = max(errors)
    else:
        failures.append("no wake reached READY")
    if returns:
        timing["vgood_ready_clocks"] = max(returns)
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
