import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.bruma_meas import (MeasureError, integrated_noise, phase_margin, psrr_db,  # noqa: E402
                             psrr_error_db, read_wrdata, tian_loop_gain)
from model.fit import CARD, environment, fit, fit_deck, printed, run_deck, write_card  # noqa: E402

VOUT_NOMINAL = 1.40
VOUT_TOLERANCE = 0.028
IBL_UNITS = 5
IBIAS_HALF = 0.195e-6

# ANALYSES OF BOTH SIDES
# Read after the first AC sweep: the PSRR and the first Tian run
FIRST_AC = """
let psrr_ratio = v(vout_r)
wrdata psrr_{side}.dat psrr_ratio
let v_return = v(fb_t)
let v_forward = v(fb_ea_t)
wrdata tian_voltage_{side}.dat v_return v_forward
"""

SECOND_AC_AND_NOISE = """
* second Tian run and output noise
alter vprobe_t acmag = 0
alter iprobe_t acmag = 1
ac dec 40 100 100meg
let i_forward = -i(vprobe_t)
wrdata tian_current_{side}.dat i_forward
alter vin_r acmag = 0
alter vrefs_r acmag = 1
noise v(vout_r) vrefs_r dec 40 10 100k
setplot previous
wrdata noise_{side}.dat onoise_spectrum
"""

# TRANSISTOR SIDE
# The psrr and noise runs use the fit's own regulator (suffix _r), so only the
# loop and the low input get circuits of their own.
TRANSISTORS = {
    "netlist": """
* REGULATOR OPENED AT FB
* As the loop bench builds it, 5 mA and no load capacitance
VIN_T vin_t 0 {vdd}
VREFS_T vrefs_t 0 0.7
RREF_T vrefs_t vref_t 10k
XCORE_T vin_t 0 vin_t vin_t vin_t fb_ea_t vref_ss_t pg_t vout_t ibl_t bruma_core
XPASS_T vin_t 0 pg_t vout_t ibl_t bruma_pass
XFB_T vout_t 0 fb_t bruma_fb
XPWR_T vin_t 0 pg_t vout_t vref_t vref_ss_t vin_t vin_t bruma_pwr
VPROBE_T fb_ea_t fb_t DC 0 AC 1
IPROBE_T 0 fb_t DC 0 AC 0
ILOAD_T vout_t 0 5m

* REGULATOR AT 1.65 V
VIN_O vin_o 0 1.65
VREFS_O vrefs_o 0 0.7
RREF_O vrefs_o vref_o 10k
XCORE_O vin_o 0 vin_o vin_o vin_o fb_o vref_ss_o pg_o vout_o ibl_o bruma_core
XPASS_O vin_o 0 pg_o vout_o ibl_o bruma_pass
XFB_O vout_o 0 fb_o bruma_fb
XPWR_O vin_o 0 pg_o vout_o vref_o vref_ss_o vin_o vin_o bruma_pwr
ILOAD_O vout_o 0 5m
""",
    "op": """
let vout_loop = v(vout_t)
let vout_low_input = v(vout_o)
print vout_loop vout_low_input
""",
    "ac": FIRST_AC.format(side="transistors"),
    "end": SECOND_AC_AND_NOISE.format(side="transistors"),
}

# MODEL SIDE
MODEL = """BRUMA model against the transistors
.temp {temp}
.param vdd={vdd}
.include "{root}/model/bruma_ldo_model.spice"
.include "{card}"

* REGULATOR AT 5 MA
VIN_R vin_r 0 DC {{vdd}} AC 1
VREFS_R vrefs_r 0 DC 0.7 AC 0
RREF_R vrefs_r vref_r 10k noisy=0
XLDO_R vin_r 0 vref_r vout_r vin_r vin_r vin_r bruma_ldo_model
ILOAD_R vout_r 0 5m

* REGULATOR OPENED AT FB
* The model's divider tap and amplifier input are separate terminals
VIN_T vin_t 0 {{vdd}}
VREFS_T vrefs_t 0 0.7
RREF_T vrefs_t vref_t 10k
NLDO_T vin_t 0 vref_t vout_t vin_t vin_t vin_t fb_t fb_ea_t {card_name}
VPROBE_T fb_ea_t fb_t DC 0 AC 1
IPROBE_T 0 fb_t DC 0 AC 0
ILOAD_T vout_t 0 5m

* REGULATOR AT 1.65 V
VIN_O vin_o 0 1.65
VREFS_O vrefs_o 0 0.7
RREF_O vrefs_o vref_o 10k
XLDO_O vin_o 0 vref_o vout_o vin_o vin_o vin_o bruma_ldo_model
ILOAD_O vout_o 0 5m

.control
op
let vout_dc = v(vout_r)
let vout_loop = v(vout_t)
let vout_low_input = v(vout_o)
print vout_dc vout_loop vout_low_input

ac dec 40 100 100meg
{first_ac}{second_ac_and_noise}.endc
.end
"""


def check_alive(side, log):
    for name in ("vout_dc", "vout_loop"):
        vout = printed(log, name)
        if abs(vout - VOUT_NOMINAL) > VOUT_TOLERANCE:
            raise MeasureError(f"{side}: BRUMA not alive, {name} = {vout:.4f} V")


def figures(folder, side):
    psrr_freq, (ratio,) = read_wrdata(folder / f"psrr_{side}.dat", 1, True)
    freq, (v_return, v_forward) = read_wrdata(folder / f"tian_voltage_{side}.dat", 2, True)
    freq_i, (i_forward,) = read_wrdata(folder / f"tian_current_{side}.dat", 1, True)
    if len(freq) != len(freq_i) or any(abs(a / b - 1) > 1e-9 for a, b in zip(freq, freq_i)):
        raise MeasureError(f"{side}: the two Tian runs are on different sweeps")
    pm, ugb = phase_margin(freq, tian_loop_gain(v_return, v_forward, i_forward))
    noise_freq, (density,) = read_wrdata(folder / f"noise_{side}.dat", 1, False)
    return {
        "ugb_mhz": ugb / 1e6, "pm_deg": pm,
        "psrr_10k_db": psrr_db(psrr_freq, ratio, 1e4), "psrr_1m_db": psrr_db(psrr_freq, ratio, 1e6),
        "noise_uvrms": integrated_noise(noise_freq, density, 10.0, 1e5) * 1e6,
    }


def main():
    try:
        env = environment()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

        log = run_deck(folder, "transistors", fit_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], TRANSISTORS))
        printed_ibl = printed(log, "ibl_i")
        if printed_ibl / IBL_UNITS < IBIAS_HALF:
            raise MeasureError(f"transistors: BRUMA not alive, bias {printed_ibl / IBL_UNITS * 1e6:.3f} uA")
        check_alive("transistors", log)
        params, checks = fit(folder, log, env)
        card = folder / f"{CARD}.lib"
        write_card(params, card, corner, checks)

        model_log = run_deck(folder, "model", MODEL.format(temp=env["SIGNOFF_TEMP"], vdd=env["SIGNOFF_VDD"], root=ROOT,
                                                           card=card, card_name=CARD,
                                                           first_ac=FIRST_AC.format(side="model"),
                                                           second_ac_and_noise=SECOND_AC_AND_NOISE.format(side="model")))
        check_alive("model", model_log)

        error = psrr_error_db(folder / "psrr_transistors.dat", folder / "psrr_model.dat", 1e4)
        transistor = figures(folder, "transistors")
        model = figures(folder, "model")
        transistor["dropout_v"] = printed(log, "vout_low_input")
        model["dropout_v"] = printed(model_log, "vout_low_input")
    except MeasureError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"psrr_err_db = {error:.6g}")
    for name in transistor:
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistor[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
