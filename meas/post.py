"""Prints a bench's figures from the files its deck wrote in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from meas.bruma_meas import (MeasureError, corner_frequency, dip_below_settled, gain_at, gain_margin_db,  # noqa: E402
                             integrated_noise, peak_after, phase_margin, psrr_db, read_wrdata,
                             settling_time, tian_loop_gain, undershoot, worst_psrr_db)


def loop(folder):
    freq, (v_return, v_forward) = read_wrdata(folder / "tian_voltage.dat", 2, True)
    freq_n, (v_sense, v_fold, v_mirror) = read_wrdata(folder / "amplifier_nodes.dat", 3, True)
    freq_i, (i_forward,) = read_wrdata(folder / "tian_current.dat", 1, True)
    freq_b, (beta,) = read_wrdata(folder / "divider.dat", 1, True)
    if not all(np.array_equal(other, freq) for other in (freq_n, freq_i, freq_b)):
        raise MeasureError("the loop bench's AC runs are on different sweeps")
    gain = tian_loop_gain(v_return, v_forward, i_forward)
    pm, ugb = phase_margin(freq, gain)
    figures = {"pm_deg": pm, "ugb_mhz": ugb / 1e6}
    margin = gain_margin_db(freq, gain)
    if margin is not None:
        figures["gm_db"] = margin
    # FOLDN: input pair current into 1/gm of its cascode, with the sense capacitor on it;
    # mirror node: FOLDP's cascode current into the diode-connected mirror
    figures["p_sense_mhz"] = corner_frequency(freq, v_sense / v_forward, 1e4) / 1e6
    figures["p_mirror_mhz"] = corner_frequency(freq, v_mirror / v_fold, 1e4) / 1e6

    # divider gain and phase at the UGB and a decade above it
    for name, f in (("beta_ugb", ugb), ("beta_10ugb", 10 * ugb)):
        figures[name + "_db"], figures[name + "_deg"] = gain_at(freq, beta, f)
    return figures


def psrr(folder):
    freq, (ratio,) = read_wrdata(folder / "supply_gain.dat", 1, True)
    return {"psrr_10k_db": psrr_db(freq, ratio, 1e4), "psrr_1m_db": psrr_db(freq, ratio, 1e6),
            "worst_db": worst_psrr_db(freq, ratio, 10.0, 100e6)}


def noise(folder):
    freq, (density,) = read_wrdata(folder / "output_noise.dat", 1, False)
    return {"vn_uvrms": integrated_noise(freq, density, 10.0, 1e5) * 1e6}


def step(folder):
    time, (vout,) = read_wrdata(folder / "step_response.dat", 1, False)
    # the load rises from 20 us to 21 us and falls from 30 us to 31 us
    high = time < 30e-6
    final = float(vout[(time >= 29e-6) & high].mean())
    return {
        "undershoot_mv": undershoot(time, vout, 19.9e-6, 20e-6, 30e-6) * 1e3,
        "settle_us": settling_time(time[high], vout[high], 20e-6, final, 0.01 * final) * 1e6,
        "overshoot_mv": undershoot(time, -vout, 29.9e-6, 30e-6, 40e-6) * 1e3,
        "release_peak_v": peak_after(time, vout, 30e-6),
        # the lowest output from the start of the fall to 3 us after its end, below
        # the output settled at 0.1 mA over the record's last microsecond
        "release_dip_mv": dip_below_settled(time, vout, 30e-6, 34e-6, 39e-6, 40e-6) * 1e3,
    }


def bias(folder):
    time, (current,) = read_wrdata(folder / "bias_start.dat", 1, False)
    # released at 1 us; the final value is read before soft-start begins at 3 us
    final = float(current[(time >= 2.8e-6) & (time <= 3e-6)].mean())
    start = settling_time(time[time <= 3e-6], current[time <= 3e-6], 1e-6, final, 0.05 * final)
    return {"start_us": start * 1e6}


def core(folder):
    # the core bench releases BIAS_EN on the bias bench's schedule
    return bias(folder)


def _printed(folder, name):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {name} = {found[0]} is not a number")


def _logic_leakage_ua(corner):
    path = Path(f"build/seq/logic_leakage_{corner}.txt")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run make)")
    found = re.findall(r"^logic_leakage_ua = (\S+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: no logic_leakage_ua line")
    return float(found[0])


def supply(folder, figure, corner):
    # The sequencer runs in d_cosim, which draws no current, so its Liberty
    # leakage is added to the simulated analog and kit-cell current.
    analog = _printed(folder, figure + "_analog_ua")
    logic = _logic_leakage_ua(corner)
    return {figure + "_logic_ua": logic, figure + "_ua": analog + logic}


def iq(folder):
    return supply(folder, "iq", "tt")


def pd(folder):
    return supply(folder, "ipd", "ff_hot")


BENCHES = {"loop": loop, "psrr": psrr, "noise": noise, "step": step, "bias": bias, "core": core, "iq": iq, "pd": pd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if log.is_file() and "BRUMA not alive" in log.read_text(errors="replace"):
        print(f"{argv[1]}: the regulator is not alive, so no figure is printed", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
