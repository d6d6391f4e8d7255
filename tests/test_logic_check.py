import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_check  # noqa: E402
from logic_check import WaveError, check, read_waves  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
EDGE = 1e-9

# EN as in benches/logic.sp: (rise, fall) in us
SCHEDULE = [(0.5, 9.0), (9.008, 17.5), (17.8, 18.4), (18.61, 27.1), (27.4, 30.9), (31.1, 39.6),
            (39.91, 46.9), (47.1, 55.6), (55.9, 55.908)]
END = 56.5e-6


def ramp(time, edges, start=0.0):
    """Levels 0 or 1 switching at each edge time with a 1 ns ramp."""
    points, levels = [0.0], [start]
    for when, new in sorted(edges):
        points += [when, when + EDGE]
        levels += [levels[-1], new]
    return np.interp(time, points, levels)


def sequencer(schedule, counts=(0, 64, 320, 384), reset_delay=0.5e-9, gate=True, vout_error=None,
              swap=None):
    """Waveforms of an ideal sequencer and regulator under an EN schedule."""
    time = np.arange(0, END, 0.5e-9)
    windows = [(rise * 1e-6 + EDGE / 2, fall * 1e-6 + EDGE / 2) for rise, fall in schedule]
    clock_rises = 5.5e-9 + PERIOD * np.arange(int(END / PERIOD) + 1)

    en = [(rise - EDGE / 2, 1) for rise, _ in windows] + [(fall - EDGE / 2, 0) for _, fall in windows]
    clock = [(t - EDGE / 2, 1) for t in clock_rises] + [(t + PERIOD / 2 - EDGE / 2, 0) for t in clock_rises]
    names = ["bias_en", "ss_en", "ss_done", "ready"]
    outputs = {name: [] for name in names}
    gclk = []
    vout = np.zeros_like(time)

    for n, (rise, fall) in enumerate(windows):
        high = ((rise - 5.5e-9) % PERIOD) < PERIOD / 2
        edges = list(clock_rises[(clock_rises > rise) & (clock_rises < fall)])
        if high:
            edges.insert(0, rise + 0.1e-9)
        steps = {}
        for name, count in zip(names, counts):
            if count + 2 < len(edges):
                steps[name] = edges[count + 2]
        if swap and swap[0] in steps and swap[1] in steps:
            steps[swap[0]], steps[swap[1]] = steps[swap[1]], steps[swap[0]]
        for name, when in steps.items():
            outputs[name] += [(when, 1), (fall + reset_delay, 0)]
        last = steps.get("ready", fall) if gate else fall
        for when in edges:
            if when <= last:
                gclk += [(when, 1), (when + PERIOD / 2, 0)]
        if "ss_en" in steps:
            rising = np.clip((time - steps["ss_en"]) / 4e-6, 0, 1)
            inside = (time >= steps["ss_en"]) & (time < fall)
            vout = np.where(inside, 1.40 * rising, vout)
        if vout_error and n in vout_error and "ready" in steps:
            near = (time >= steps["ready"] - 50e-9) & (time <= steps["ready"] + 50e-9)
            vout = np.where(near, vout * (1 + vout_error[n] / 100), vout)

    waves = {"time": time, "en": VDD * ramp(time, en), "clk": VDD * ramp(time, clock),
             "gclk": VDD * ramp(time, gclk), "vout": vout}
    for name in names:
        waves[name] = VDD * ramp(time, outputs[name])
    return waves


def write(path, waves):
    columns = [name.removeprefix("v(").removesuffix(")") for name in logic_check.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(logic_check.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in columns]), fmt="%.9e")


def test_clean_schedule_passes_with_the_hand_timing():
    failures, timing = check(sequencer(SCHEDULE), VDD)
    assert failures == []
    # EN at 0.5005 us, first edge 505.5 ns, READY on the 387th edge at 8225.5 ns
    assert timing["ready_us"] == pytest.approx(7.725, abs=0.002)
    assert timing["ss_en_us"] == pytest.approx(0.045 + 64 * 0.02, abs=0.002)
    assert timing["ready_error_pct"] == pytest.approx(0, abs=1e-6)


def test_ready_at_the_soft_start_count_fails():
    failures, _ = check(sequencer(SCHEDULE, counts=(0, 64, 320, 320)), VDD)
    assert any("ready 0.00 clocks after ss_done" in failure for failure in failures)


def test_swapped_steps_fail():
    failures, _ = check(sequencer(SCHEDULE, swap=("ss_en", "ss_done")), VDD)
    assert any("order ss_done, ss_en" in failure or "order bias_en, ss_done, ss_en" in failure
               for failure in failures)


def test_output_off_by_two_percent_at_ready_fails_and_half_percent_passes():
    failures, timing = check(sequencer(SCHEDULE, vout_error={0: -0.5}), VDD)
    assert failures == []
    assert timing["ready_error_pct"] == pytest.approx(0.5, rel=1e-3)
    failures, _ = check(sequencer(SCHEDULE, vout_error={0: -2.0}), VDD)
    assert len(failures) == 1 and "2.000% from its settled value" in failures[0]


@pytest.mark.parametrize("errors", [{0: 0.3, 3: 0.6}, {0: 0.6, 3: 0.3}])
def test_worst_ready_error_in_either_order(errors):
    _, timing = check(sequencer(SCHEDULE, vout_error=errors), VDD)
    assert timing["ready_error_pct"] == pytest.approx(0.6, rel=1e-3)


def test_clock_after_ready_fails():
    failures, _ = check(sequencer(SCHEDULE, gate=False), VDD)
    full_wakes = 5
    assert len(failures) == full_wakes
    assert all("gated clock edges after READY" in failure for failure in failures)


def test_synchronous_reset_fails():
    failures, _ = check(sequencer(SCHEDULE, reset_delay=15e-9), VDD)
    assert any("still high 5 ns after EN fell" in failure for failure in failures)


def test_missing_settle_drop_fails():
    schedule = [window for window in SCHEDULE if window[0] != 39.91]
    failures, _ = check(sequencer(schedule), VDD)
    assert failures == ["no EN drop in the settle followed by a full wake"]


def test_file_round_trip(tmp_path):
    path = tmp_path / "logic.dat"
    write(path, sequencer(SCHEDULE))
    failures, _ = check(read_waves(path), VDD)
    assert failures == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_waves(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        read_waves(ROOT / "tests/cases/logic_garbled.dat")


def test_missing_column_fails():
    with pytest.raises(WaveError):
        read_waves(ROOT / "tests/cases/logic_no_gclk.dat")


def test_command_exits_non_zero_on_a_garbled_file(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["logic_check.py", str(ROOT / "tests/cases/logic_garbled.dat"), "--vdd", "1.8"])
    assert logic_check.main() == 1
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("schedule", [[(0.5, 9.0), (9.312, 17.8)], [(0.512, 9.0), (9.3, 17.8)]])
def test_worst_ready_time_in_either_order(schedule):
    # EN rising at 500 ns waits 5 ns for its first edge, at 512 ns it gets one at once
    _, timing = check(sequencer(schedule), VDD)
    assert timing["ready_us"] == pytest.approx(7.725, abs=0.001)
