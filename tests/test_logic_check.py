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
SCHEDULE = [(0.5, 9.0), (9.008, 18.9), (19.2, 19.8), (20.01, 28.5), (28.8, 32.3), (32.5, 42.56), (42.87, 49.86),
            (50.06, 59.8), (60.1, 60.108)]
# VGOOD as in benches/logic.sp: (fall, rise) in us
VGOOD_LOW = [(16.9, 17.0), (19.9, 23.0), (40.4, 40.405), (40.44, 40.5), (40.507, 40.547), (40.607, 40.613),
             (49.96, 57.9)]
CHATTER = VGOOD_LOW[2:6]
END = 60.7e-6
RETURN_EDGES = 2 + 64 + 1            # VGOOD rise to READY, counted in clock edges


def ramp(time, edges, start=0.0):
    """Levels 0 or 1 switching at each edge time with a 1 ns ramp."""
    points, levels = [0.0], [start]
    for when, new in sorted(edges):
        points += [when, when + EDGE]
        levels += [levels[-1], new]
    return np.interp(time, points, levels)


def high_spans(lows, rise, fall):
    """Spans of VGOOD high inside a wake, each with the start of the low pulse before it."""
    spans, begin, low_start = [], rise, None
    for low, high in lows:
        if high <= rise or low >= fall:
            continue
        if low > begin:
            spans.append((begin, low, low_start))
        begin, low_start = max(high, rise), low
    if begin < fall:
        spans.append((begin, fall, low_start))
    return spans


def sequencer(schedule, counts=(0, 64, 320, 384), reset_delay=0.5e-9, gate=True, vout_error=None,
              swap=None, vgood_low=VGOOD_LOW, wait=RETURN_EDGES, clear_delay=0.5e-9, restart_below=0.0,
              wait_from_fall=False, reopen=True, return_error=None):
    """Waveforms of an ideal sequencer and regulator under an EN and a VGOOD schedule.

    A clear_delay of None leaves READY high through VGOOD's low pulses, and a
    low pulse shorter than restart_below leaves the VGOOD wait running.
    """
    time = np.arange(0, END, 0.5e-9)
    windows = [(rise * 1e-6 + EDGE / 2, fall * 1e-6 + EDGE / 2) for rise, fall in schedule]
    lows = [(low * 1e-6 + EDGE / 2, high * 1e-6 + EDGE / 2) for low, high in vgood_low]
    clock_rises = 5.5e-9 + PERIOD * np.arange(int(END / PERIOD) + 1)

    en = [(rise - EDGE / 2, 1) for rise, _ in windows] + [(fall - EDGE / 2, 0) for _, fall in windows]
    vgood = [(low - EDGE / 2, 0) for low, _ in lows] + [(high - EDGE / 2, 1) for _, high in lows]
    clock = [(t - EDGE / 2, 1) for t in clock_rises] + [(t + PERIOD / 2 - EDGE / 2, 0) for t in clock_rises]
    names = ["bias_en", "ss_en", "ss_done"]
    outputs = {name: [] for name in names + ["ready"]}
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

        # READY after the count and the wait from each VGOOD rise
        readies = []
        waited = rise
        for begin, stop, low_start in high_spans(lows, rise, fall):
            if low_start is not None and begin - low_start >= restart_below:
                waited = max(low_start, rise) if wait_from_fall else begin
            first = next(k for k, edge in enumerate(edges + [np.inf]) if edge > waited)
            here = next(k for k, edge in enumerate(edges + [np.inf]) if edge > begin)
            index = max(first + wait - 1, counts[3] + 2, here)
            if index < len(edges) and edges[index] < stop:
                readies.append((edges[index], stop))
        if clear_delay is None:
            readies = [(when, fall + reset_delay) for when, _ in readies[:1]]
        else:
            readies = [(when, fall + reset_delay if stop == fall else stop + clear_delay) for when, stop in readies]
        for when, cleared in readies:
            outputs["ready"] += [(when, 1), (cleared, 0)]

        for when in edges:
            shut = any(up < when <= cleared for up, cleared in readies)
            if readies and not reopen:
                shut = when > readies[0][0]
            if not (gate and shut):
                gclk += [(when, 1), (when + PERIOD / 2, 0)]

        if "ss_en" in steps:
            rising = np.clip((time - steps["ss_en"]) / 4e-6, 0, 1)
            inside = (time >= steps["ss_en"]) & (time < fall)
            vout = np.where(inside, 1.40 * rising, vout)
        for k, (when, _) in enumerate(readies):
            error = (vout_error or {}).get(n) if k == 0 else return_error
            if error:
                near = (time >= when - 50e-9) & (time <= when + 50e-9)
                vout = np.where(near, vout * (1 + error / 100), vout)

    waves = {"time": time, "en": VDD * ramp(time, en), "vgood": VDD * ramp(time, vgood, start=1.0),
             "clk": VDD * ramp(time, clock), "gclk": VDD * ramp(time, gclk), "vout": vout}
    for name in names + ["ready"]:
        waves[name] = VDD * ramp(time, outputs[name])
    return waves


def write(path, waves, header=logic_check.COLUMNS):
    columns = [name.removeprefix("v(").removesuffix(")") for name in header]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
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
    schedule = [window for window in SCHEDULE if window[0] != 42.87]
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
    _, timing = check(sequencer(schedule, vgood_low=[]), VDD)
    assert timing["ready_us"] == pytest.approx(7.725, abs=0.001)


# VGOOD

def test_clean_vgood_returns_at_the_hand_timing():
    # Last chatter rise at 40613.5 ns, next edge 40625.5 ns, READY on the 67th edge at 41945.5 ns
    failures, timing = check(sequencer(SCHEDULE), VDD)
    assert failures == []
    assert timing["vgood_ready_clocks"] == pytest.approx(66.625, abs=0.001)


def test_ready_left_high_while_vgood_is_low_fails():
    failures, _ = check(sequencer(SCHEDULE, clear_delay=None), VDD)
    assert "READY still high 5 ns after VGOOD fell at 16.900 us" in failures
    assert "READY still high 5 ns after VGOOD fell at 40.401 us" in failures
    assert "READY high while VGOOD was low from 16.900 us" in failures


def test_ready_without_the_resynchronisation_wait_fails():
    failures, _ = check(sequencer(SCHEDULE, wait=1), VDD)
    assert "wake 2 at 9.008 us: READY 0.27 clocks after VGOOD rose at 17.001 us, expected 66 to 67" in failures
    assert "wake 6 at 32.500 us: READY rose once after VGOOD rose at 40.405 us, expected never" in failures


@pytest.mark.parametrize("settle", [32, 63, 65, 128])
def test_wrong_wait_count_fails(settle):
    failures, _ = check(sequencer(SCHEDULE, wait=2 + settle + 1), VDD)
    assert any("after VGOOD rose at 57.901 us" in failure for failure in failures)
    assert any("after VGOOD rose at 17.001 us" in failure for failure in failures)


def test_wait_timed_from_the_falling_edge_fails():
    failures, _ = check(sequencer(SCHEDULE, wait_from_fall=True), VDD)
    assert "wake 2 at 9.008 us: READY 61.27 clocks after VGOOD rose at 17.001 us, expected 66 to 67" in failures
    assert "wake 8 at 50.060 us: READY 0.27 clocks after VGOOD rose at 57.901 us, expected 66 to 67" in failures


def test_pulse_shorter_than_a_clock_that_does_not_restart_the_wait_fails():
    failures, _ = check(sequencer(SCHEDULE, restart_below=PERIOD), VDD)
    assert failures == ["wake 6 at 32.500 us: READY rose once after VGOOD rose at 40.405 us, expected never",
                        "wake 6 at 32.500 us: READY 63.62 clocks after VGOOD rose at 40.614 us, expected 66 to 67"]


def test_gate_left_shut_after_vgood_clears_ready_fails():
    failures, _ = check(sequencer(SCHEDULE, reopen=False), VDD)
    assert failures == ["wake 2 at 9.008 us: 0 gated clock edges for 72 clock edges while READY was low from 16.900 us",
                        "wake 6 at 32.500 us: 0 gated clock edges for 78 clock edges while READY was low from 40.401 us"]


def test_output_off_by_two_percent_at_the_return_fails():
    failures, timing = check(sequencer(SCHEDULE, return_error=-2.0), VDD)
    assert len(failures) == 2 and all("2.000% from its settled value" in failure for failure in failures)
    assert timing["ready_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_vgood_stuck_high_fails_each_vgood_case():
    failures, _ = check(sequencer(SCHEDULE, vgood_low=[]), VDD)
    assert failures == list(logic_check.VGOOD_CASES.values())


@pytest.mark.parametrize("case, removed", [("drop", VGOOD_LOW[:1]), ("soft-start", VGOOD_LOW[1:2]),
                                           ("chatter", CHATTER), ("late", VGOOD_LOW[-1:])])
def test_each_vgood_case_is_covered(case, removed):
    failures, _ = check(sequencer(SCHEDULE, vgood_low=[low for low in VGOOD_LOW if low not in removed]), VDD)
    assert failures == [logic_check.VGOOD_CASES[case]]


@pytest.mark.parametrize("change", [{(16.9, 17.0): (16.9, 17.008)}, {(40.607, 40.613): (40.602, 40.608)}])
def test_worst_vgood_return_in_either_order(change):
    # The drop or the last chatter pulse moved to rise 3 ns after a clock edge instead of 15 or 8
    lows = [change.get(low, low) for low in VGOOD_LOW]
    failures, timing = check(sequencer(SCHEDULE, vgood_low=lows), VDD)
    assert failures == []
    assert timing["vgood_ready_clocks"] == pytest.approx(66.875, abs=0.001)


def test_missing_vgood_column_fails(tmp_path):
    path = tmp_path / "logic.dat"
    write(path, sequencer(SCHEDULE), header=[name for name in logic_check.COLUMNS if name != "v(vgood)"])
    with pytest.raises(WaveError):
        read_waves(path)


def test_garbled_vgood_column_fails(tmp_path):
    path = tmp_path / "logic.dat"
    waves = sequencer(SCHEDULE)
    waves["vgood"][1000] = np.nan
    write(path, waves)
    with pytest.raises(WaveError):
        read_waves(path)
