import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.bruma_meas import MeasureError, psrr_db, psrr_error_db, read_wrdata  # noqa: E402
from model.bench import check_alive  # noqa: E402
from model.fit import admittance_at_pg, ekv_current, fit_injector, fit_pass_law, printed, run_deck  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(2, 8, 241)


def write_ratio(path, ratio):
    rows = [f" {f:.10e}  {r.real:.10e}  {r.imag:.10e} " for f, r in zip(FREQ, ratio)]
    path.write_text("\n".join(rows) + "\n")
    return path


def supply_gain(psrr_10k_db):
    # a zero at 100 kHz, as a loop gain falling at 20 dB a decade leaves it
    s = 1j * FREQ / 1e5
    return 10 ** (-psrr_10k_db / 20) / abs(1 + 0.1j) * (1 + s)


# PSRR ERROR

def test_known_curve_reads_back(tmp_path):
    path = write_ratio(tmp_path / "t.dat", supply_gain(43.0))
    freq, (ratio,) = read_wrdata(path, 1, True)
    assert psrr_db(freq, ratio, 1e4) == pytest.approx(43.0, abs=0.01)


@pytest.mark.parametrize("model_db", [38.0, 48.0])
def test_model_low_and_high_give_the_same_error(tmp_path, model_db):
    transistors = write_ratio(tmp_path / "t.dat", supply_gain(43.0))
    model = write_ratio(tmp_path / "m.dat", supply_gain(model_db))
    assert psrr_error_db(transistors, model, 1e4) == pytest.approx(5.0, abs=0.02)
    assert psrr_error_db(model, transistors, 1e4) == pytest.approx(5.0, abs=0.02)


def test_error_tells_a_factor_of_two(tmp_path):
    transistors = write_ratio(tmp_path / "t.dat", supply_gain(43.0))
    model = write_ratio(tmp_path / "m.dat", 2 * supply_gain(43.0))
    assert psrr_error_db(transistors, model, 1e4) == pytest.approx(20 * math.log10(2), abs=0.02)


def test_missing_curve_fails(tmp_path):
    transistors = write_ratio(tmp_path / "t.dat", supply_gain(43.0))
    with pytest.raises(MeasureError, match="no such file"):
        psrr_error_db(transistors, tmp_path / "absent.dat", 1e4)


def test_garbled_curve_fails(tmp_path):
    transistors = write_ratio(tmp_path / "t.dat", supply_gain(43.0))
    with pytest.raises(MeasureError):
        psrr_error_db(transistors, CASES / "model_psrr_garbled.dat", 1e4)


# PRINTED VALUES

def test_printed_value_is_read():
    log = (CASES / "model_fit.log").read_text()
    assert printed(log, "pg_dc") == pytest.approx(0.74969283386)
    assert printed(log, "ibl_i") == pytest.approx(1.9482087866e-6)


@pytest.mark.parametrize("name", ["absent", "fit_isoft", "fit_ipullup"])
def test_missing_repeated_or_failed_value_fails(name):
    with pytest.raises(MeasureError):
        printed((CASES / "model_fit.log").read_text(), name)


def test_dead_regulator_is_caught():
    # vout_loop is 1.432 V, 32 mV off, beyond the 28 mV of 2%
    with pytest.raises(MeasureError, match="not alive"):
        check_alive("model", (CASES / "model_fit.log").read_text())
    check_alive("model", "vout_dc = 1.3990000000e+00\nvout_loop = 1.4100000000e+00\n")


# NGSPICE RUNS

def test_deck_that_runs_gives_its_log(tmp_path):
    log = run_deck(tmp_path, "good", "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"
                                     ".control\nop\nlet tap = v(b)\nprint tap\n.endc\n.end\n")
    assert printed(log, "tap") == pytest.approx(0.75)


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        run_deck(tmp_path, "bad", "unknown cell\nV1 a 0 1\nX1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n")


# PASS DEVICE LAW

def test_law_fit_keeps_the_fit_point():
    ut = 0.02585
    truth = np.array([0.80, 1.40, math.log(3e-3), 0.30])
    vsg = np.tile(np.linspace(0.85, 1.2, 36), 4)
    vsd = np.repeat([0.1, 0.2, 0.4, 0.6], 36)
    current = ekv_current(truth, vsg, vsd, ut)
    h = 1e-4
    point = (1.05, 0.4, float(ekv_current(truth, 1.05, 0.4, ut)),
             float((ekv_current(truth, 1.05 + h, 0.4, ut) - ekv_current(truth, 1.05 - h, 0.4, ut)) / (2 * h)),
             float((ekv_current(truth, 1.05, 0.4 + h, ut) - ekv_current(truth, 1.05, 0.4 - h, ut)) / (2 * h)))
    law, spread = fit_pass_law(vsg, vsd, current, ut, point)
    assert spread < 0.01
    gm = (ekv_current(law, 1.05 + h, 0.4, ut) - ekv_current(law, 1.05 - h, 0.4, ut)) / (2 * h)
    gds = (ekv_current(law, 1.05, 0.4 + h, ut) - ekv_current(law, 1.05, 0.4 - h, ut)) / (2 * h)
    assert gm == pytest.approx(point[3], rel=0.01)
    assert gds == pytest.approx(point[4], rel=0.01)


# CORE WITH THE INJECTOR

def core_at_pg(c_inj, f_inj):
    """VIN-to-PG current held and running, and the admittance at PG, of a core with an injector."""
    w = 2 * np.pi * FREQ
    held = 1.2e-7 + 1j * w * 30e-15
    running = held + 1j * w * c_inj / (1 + 1j * FREQ / f_inj)
    ypg = 1.25e-7 + 1j * w * 150e-15
    return held, running, ypg


@pytest.mark.parametrize("c_inj, f_inj", [(7.3e-12, 6e6), (3.6e-12, 9e6)])
def test_injector_reads_back(c_inj, f_inj):
    held, running, _ = core_at_pg(c_inj, f_inj)
    fitted_c, fitted_f = fit_injector(FREQ, held, running)
    assert fitted_c == pytest.approx(c_inj, rel=0.01)
    assert fitted_f == pytest.approx(f_inj, rel=0.01)


def test_injector_capacitance_is_read_below_the_bias_path():
    # a second path that only carries current above 1 MHz, as the supply ripple on IBN2
    # does through the cascode gates, leaves the capacitance read at 10 to 100 kHz
    held, running, _ = core_at_pg(7.3e-12, 6e6)
    w = 2 * np.pi * FREQ
    bent = running - 1j * w * 0.4e-12 * (1j * FREQ / 1e6) / (1 + 1j * FREQ / 1e6)
    fitted_c, _ = fit_injector(FREQ, held, bent)
    assert fitted_c == pytest.approx(7.3e-12, rel=0.01)


def test_injector_of_the_wrong_sign_fails():
    held, running, _ = core_at_pg(7.3e-12, 6e6)
    with pytest.raises(MeasureError, match="wrong sign"):
        fit_injector(FREQ, held, 2 * held - running)


def test_core_with_injector_keeps_its_capacitances():
    held, running, ypg = core_at_pg(7.3e-12, 6e6)
    split = admittance_at_pg(FREQ, held, running, ypg)
    assert split["c_pg_vin"] == pytest.approx(30e-15, rel=0.01)
    assert split["c_pg_vss"] == pytest.approx(120e-15, rel=0.01)
    assert split["c_inj"] == pytest.approx(7.3e-12, rel=0.01)


def test_injection_counted_in_the_supply_coupling_fails():
    held, running, ypg = core_at_pg(7.3e-12, 6e6)
    with pytest.raises(MeasureError, match="c_pg_vss"):
        admittance_at_pg(FREQ, running, running, ypg)
