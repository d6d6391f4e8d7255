import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import record_check  # noqa: E402
from meas.bruma_meas import MeasureError  # noqa: E402
from record_check import line, ramp, read_waves  # noqa: E402

VDD = 1.8
DROPOUT = 0.022


def ramp_waves(release=750e-6, ready=757.5e-6, bumps=(), end=1.1e-3):
    """VIN from 0 to VDD in 1 ms, the reset releasing at a time, the output in dropout below 1.40 V."""
    time = np.arange(0, end, 10e-9)
    vin = np.interp(time, [0, 1e-3], [0, VDD])
    # an early swing of the unpowered output stage, above half of VIN
    early = np.interp(time, [0, 100e-6, 180e-6], [0, 0.6 * vin[10000], 0])
    por_n = np.where(time >= release, vin, early)
    ready_wave = np.where(time >= ready, vin, 0.0)
    vout = np.where(time >= release + 2e-6, np.minimum(vin - DROPOUT, 1.40), 0.0)
    for when, height in bumps:
        vout = vout + np.interp(time, [when - 1e-6, when, when + 1e-6], [0, height, 0])
    return {"time": time, "vin": vin, "por_n": por_n, "ready": ready_wave, "vout": vout}


def test_ramp_hand_figures():
    figures = ramp(ramp_waves(bumps=[(900e-6, 0.012)]), VDD)
    assert figures["por_release_vin_v"] == pytest.approx(1.35, abs=1e-4)
    assert figures["t_ready_us"] == pytest.approx(757.5, abs=0.01)
    assert figures["ready_vin_v"] == pytest.approx(1.3635, abs=1e-4)
    assert figures["ready_rises"] == 1
    # 1.3635 - 0.022 V against 1.40 V
    assert figures["err_ready_pct"] == pytest.approx(4.1786, abs=1e-3)
    # within 1% of 1.40 V once VIN - 0.022 V reaches 1.386 V
    assert figures["good_vin_v"] == pytest.approx(1.408, abs=1e-4)
    assert figures["t_good_us"] == pytest.approx(1.408 / VDD * 1e3, abs=0.01)
    assert figures["peak_v"] == pytest.approx(1.412, abs=1e-4)
    assert figures["vout_v"] == pytest.approx(1.40, abs=1e-6)


def test_ramp_ready_after_the_output_is_good():
    figures = ramp(ramp_waves(ready=800e-6), VDD)
    assert figures["err_ready_pct"] == pytest.approx(0, abs=1e-6)


def test_ramp_output_leaving_the_band_is_good_only_after():
    figures = ramp(ramp_waves(bumps=[(900e-6, 0.03)]), VDD)
    # 30 mV over 1 us is outside the 14 mV band until 900.53 us
    assert figures["t_good_us"] == pytest.approx(900.533, abs=0.01)


@pytest.mark.parametrize("bumps", [[(850e-6, 0.02), (950e-6, 0.05)], [(850e-6, 0.05), (950e-6, 0.02)]])
def test_ramp_highest_output_in_either_order(bumps):
    assert ramp(ramp_waves(bumps=bumps), VDD)["peak_v"] == pytest.approx(1.45, abs=1e-4)


def test_ramp_takes_the_last_release_and_the_first_ready():
    waves = ramp_waves()
    time = waves["time"]
    glitch = (time >= 700e-6) & (time < 710e-6)
    waves["por_n"] = np.where(glitch, waves["vin"], waves["por_n"])
    drop = (time >= 770e-6) & (time < 771e-6)
    waves["ready"] = np.where(drop, 0.0, waves["ready"])
    figures = ramp(waves, VDD)
    assert figures["por_release_vin_v"] == pytest.approx(1.35, abs=1e-4)
    assert figures["t_ready_us"] == pytest.approx(757.5, abs=0.01)
    assert figures["ready_rises"] == 2


def test_ramp_without_ready_fails():
    with pytest.raises(MeasureError, match="READY never rises"):
        ramp(ramp_waves(ready=2e-3), VDD)


def test_ramp_without_release_fails():
    with pytest.raises(MeasureError, match="never releases"):
        ramp(ramp_waves(release=2e-3), VDD)


def test_ramp_cut_short_fails():
    with pytest.raises(MeasureError, match="before VIN has held"):
        ramp(ramp_waves(end=1.01e-3), VDD)


def test_ramp_at_another_vdd_fails():
    with pytest.raises(MeasureError, match="not at vdd"):
        ramp(ramp_waves(), 1.65)


def line_waves(shapes=None, vin_levels=(1.65, 1.98), level=1.40):
    """VIN as in benches/record_line.sp and each output as (time, offset) points after each step."""
    time = np.arange(0, 60e-6, 2e-9)
    low, high = vin_levels
    vin = np.interp(time, [0, 10e-6, 11e-6, 31e-6, 32e-6], [low, low, high, high, low])
    waves = {"time": time, "vin": vin}
    for load in ("5m", "100u"):
        points, offsets = [0.0], [0.0]
        for start, shape in zip((10e-6, 31e-6), (shapes or {}).get(load, ([], []))):
            for when, offset in [(0, 0.0), *shape]:
                points.append(start + when)
                offsets.append(offset)
        waves[f"vout_{load}"] = level + np.interp(time, points, offsets)
    return waves


# Overshoot first on the heavy load, undershoot first on the light one, mirrored on the way down
SHAPES = {
    "5m": ([(1e-6, 0.030), (2e-6, -0.005), (3e-6, 0.0)], [(1e-6, -0.030), (2e-6, 0.005), (3e-6, 0.0)]),
    "100u": ([(0.5e-6, -0.010), (1.5e-6, 0.020), (2.5e-6, 0.0)], [(0.5e-6, 0.010), (1.5e-6, -0.020), (2.5e-6, 0.0)]),
}


def test_line_hand_figures():
    figures = line(line_waves(SHAPES))
    # 1.43 V falling to 1.395 V over 1 us leaves the 14 mV band 0.457 us after the peak
    assert figures["up_5m_rise_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["up_5m_fall_mv"] == pytest.approx(5, abs=1e-6)
    assert figures["up_5m_settle_us"] == pytest.approx(1.4571, abs=2e-3)
    assert figures["down_5m_rise_mv"] == pytest.approx(5, abs=1e-6)
    assert figures["down_5m_fall_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["down_5m_settle_us"] == pytest.approx(1.4571, abs=2e-3)
    # 1.42 V falling to 1.40 V over 1 us leaves the band 0.3 us after the peak
    assert figures["up_100u_rise_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["up_100u_fall_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["up_100u_settle_us"] == pytest.approx(1.8, abs=2e-3)
    assert figures["down_100u_rise_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["down_100u_fall_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["down_100u_settle_us"] == pytest.approx(1.8, abs=2e-3)


def test_line_inside_the_band_settles_at_once():
    shapes = {"5m": ([(1e-6, 0.010), (2e-6, 0.0)], [(1e-6, -0.010), (2e-6, 0.0)])}
    figures = line(line_waves(shapes))
    assert figures["up_5m_rise_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["up_5m_fall_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["up_5m_settle_us"] == pytest.approx(0, abs=1e-9)
    assert figures["down_5m_fall_mv"] == pytest.approx(10, abs=1e-6)


def test_line_dead_output_fails():
    with pytest.raises(MeasureError, match="not alive"):
        line(line_waves(level=1.2))


def test_line_without_the_step_fails():
    with pytest.raises(MeasureError, match="expected 1.98 V"):
        line(line_waves(vin_levels=(1.65, 1.65)))


def test_line_ringing_to_the_end_fails():
    waves = line_waves()
    waves["vout_100u"] = waves["vout_100u"] + 0.05 * np.sin(2 * np.pi * 1e6 * waves["time"]) * (waves["time"] > 40e-6)
    with pytest.raises(MeasureError, match="has not settled"):
        line(waves)


def write(path, waves, record):
    columns = record_check.COLUMNS[record]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        names = [name.removeprefix("v(").removesuffix(")") for name in columns]
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")


def test_line_file_round_trip(tmp_path):
    path = tmp_path / "line.dat"
    write(path, line_waves(SHAPES), "line")
    assert line(read_waves(path, "line"))["up_5m_rise_mv"] == pytest.approx(30, abs=1e-5)


def test_command_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "line.dat"
    write(path, line_waves(SHAPES), "line")
    assert record_check.main(["line", str(path), "--vdd", "1.8"]) == 0
    assert "down_100u_fall_mv = 20" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "absent.dat", "ramp")


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_waves(ROOT / "tests/cases/records_line_garbled.dat", "line")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_waves(ROOT / "tests/cases/records_ramp_no_ready.dat", "ramp")


def test_command_exits_non_zero_on_a_garbled_file(capsys):
    assert record_check.main(["line", str(ROOT / "tests/cases/records_line_garbled.dat"), "--vdd", "1.8"]) == 1
    assert "=" not in capsys.readouterr().out
