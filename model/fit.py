import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.bruma_meas import MeasureError, read_wrdata  # noqa: E402

CARD = "bruma_ldo_fit"
MODULE = "bruma_ldo_va"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Frequencies at which the block admittances are read
F_LOW = 1e3
F_CAP = 1e6
F_EXCESS = 2e6

# Bands on which the injector's capacitance and its sense pole are read. The
# capacitance comes from the low band, where the supply rejection row reads
# the model: there the cancellation is a small difference of large currents.
INJECTOR_LOW = (1e4, 1e5)
INJECTOR_BAND = (1e5, 2e7)

# Gate-source sweep of the pass device and the source-drain voltages of its curves
VSG_SWEEP = (0.30, 1.20, 0.01)
VSD_CURVES = (0.05, 0.10, 0.15, 0.20, 0.30, 0.45, 0.60)


# DECK SECTIONS

REGULATOR = """
* REGULATOR AT 5 MA
* Fit point, supply rejection and noise, as the psrr and noise benches build it.
* VIBL_R senses the bleed reference current, five units of the bias core.
VIN_R vin_r 0 DC {vdd} AC 1
VREFS_R vrefs_r 0 DC 0.7 AC 0
RREF_R vrefs_r vref_r 10k noisy=0
XCORE_R vin_r 0 vin_r vin_r vin_r fb_r vref_ss_r pg_r vout_r ibl_core_r bruma_core
VIBL_R ibl_core_r ibl_r 0
XPASS_R vin_r 0 pg_r vout_r ibl_r bruma_pass
XFB_R vout_r 0 fb_r bruma_fb
XPWR_R vin_r 0 pg_r vout_r vref_r vref_ss_r vin_r vin_r bruma_pwr
ILOAD_R vout_r 0 5m
"""

CORE = """
* CORE, TRANSCONDUCTANCE AND NOISE
* PG is held through a sense source and OUT follows it through a DC source, so
* Cc and Rz carry no AC current and stay out of every figure read at PG.
VIN_G vin_g 0 {vdd}
VINP_G inp_g 0 DC 0.7 AC 1
VINN_G inn_g 0 0.7
XCORE_G vin_g 0 vin_g vin_g vin_g inp_g inn_g pg_g out_g ibl_g bruma_core
VSENSE_G pg_g hold_g 0
VHOLD_G hold_g 0 1.2
VOUT_G out_g hold_g 0.2
VIBL_G ibl_g 0 0.5
HSENSE_G sense_g 0 VSENSE_G 1

* CORE, SUPPLY COUPLING
* Once with the injector held off (SRC_EN low) and once running, so that the
* injector is fitted on its own and c_pg_vin keeps its meaning
VIN_V vin_v 0 DC {vdd} AC 1
VINP_V inp_v 0 0.7
VINN_V inn_v 0 0.7
XCORE_V vin_v 0 vin_v vin_v 0 inp_v inn_v pg_v out_v ibl_v bruma_core
VSENSE_V pg_v hold_v 0
VHOLD_V hold_v 0 1.2
VOUT_V out_v hold_v 0.2
VIBL_V ibl_v 0 0.5
VINP_J inp_j 0 0.7
VINN_J inn_j 0 0.7
XCORE_J vin_v 0 vin_v vin_v vin_v inp_j inn_j pg_j out_j ibl_j bruma_core
VSENSE_J pg_j hold_j 0
VHOLD_J hold_j 0 1.2
VOUT_J out_j hold_j 0.2
VIBL_J ibl_j 0 0.5

* CORE, ADMITTANCE AT PG
VIN_Y vin_y 0 {vdd}
VINP_Y inp_y 0 0.7
VINN_Y inn_y 0 0.7
XCORE_Y vin_y 0 vin_y vin_y vin_y inp_y inn_y pg_y out_y ibl_y bruma_core
VSENSE_Y pg_y hold_y 0
VHOLD_Y hold_y 0 DC 1.2 AC 1
VOUT_Y out_y hold_y 0.2
VIBL_Y ibl_y 0 0.5

* CORE, COMPENSATION BRANCH
* OUT driven with PG held: the current into PG is that of Rz, Cc and the
* wiring between OUT and PG in the extraction, which the run above leaves out
VIN_C vin_c 0 {vdd}
VINP_C inp_c 0 0.7
VINN_C inn_c 0 0.7
XCORE_C vin_c 0 vin_c vin_c vin_c inp_c inn_c pg_c out_c ibl_c bruma_core
VSENSE_C pg_c 0 1.2
VOUT_C out_c 0 DC 1.4 AC 1
VIBL_C ibl_c 0 0.5

* CORE, OUTPUT CURRENT LIMITS
* Input 0.3 V above and below the fit point
VIN_P vin_p 0 {vdd}
VINP_P inp_p 0 1.0
VINN_P inn_p 0 0.7
XCORE_P vin_p 0 vin_p vin_p vin_p inp_p inn_p pg_p out_p ibl_p bruma_core
VHOLD_P pg_p 0 1.2
VOUT_P out_p pg_p 0.2
VIBL_P ibl_p 0 0.5
VINP_M inp_m 0 0.4
XCORE_M vin_p 0 vin_p vin_p vin_p inp_m inn_p pg_m out_m ibl_m bruma_core
VHOLD_M pg_m 0 1.2
VOUT_M out_m pg_m 0.2
VIBL_M ibl_m 0 0.5
"""

PASS = """
* PASS DEVICE AT THE FIT POINT
* Gate, output and supply driven in turn, bleed fed as in the regulator
VIN_A1 vin_a1 0 {vdd}
VPG_A1 pg_a1 0 DC 1.2 AC 1
VOUT_A1 out_a1 0 1.4
IIBL_A1 vin_a1 ibl_a1 2u
XPASS_A1 vin_a1 0 pg_a1 out_a1 ibl_a1 bruma_pass
XFB_A1 out_a1 0 fb_a1 bruma_fb
VIN_A2 vin_a2 0 {vdd}
VPG_A2 pg_a2 0 1.2
VOUT_A2 out_a2 0 DC 1.4 AC 1
IIBL_A2 vin_a2 ibl_a2 2u
XPASS_A2 vin_a2 0 pg_a2 out_a2 ibl_a2 bruma_pass
XFB_A2 out_a2 0 fb_a2 bruma_fb
VIN_A3 vin_a3 0 DC {vdd} AC 1
VPG_A3 pg_a3 0 1.2
VOUT_A3 out_a3 0 1.4
IIBL_A3 vin_a3 ibl_a3 2u
XPASS_A3 vin_a3 0 pg_a3 out_a3 ibl_a3 bruma_pass
XFB_A3 out_a3 0 fb_a3 bruma_fb

* DIVIDER
* Pass device off and bleed off, tap held while the output is driven and the reverse
VIN_D vin_d 0 {vdd}
VOUT_D1 out_d1 0 DC 1.4 AC 1
VFB_D1 fb_d1 0 0.7
XPASS_D1 vin_d 0 vin_d out_d1 0 bruma_pass
XFB_D1 out_d1 0 fb_d1 bruma_fb
VOUT_D2 out_d2 0 1.4
VFB_D2 fb_d2 0 DC 0.7 AC 1
XPASS_D2 vin_d 0 vin_d out_d2 0 bruma_pass
XFB_D2 out_d2 0 fb_d2 bruma_fb

* BLEED
* With and without its reference current, pass device off, tap free. A running
* core feeds IBL, so that the release boost's tail, drawn from OUT with its
* pair balanced, counts with the pass leaf's bleed units.
VOUT_B1 out_b1 0 1.4
VREF_B ref_b 0 0.7
VPG_B pg_b 0 {vdd}
XCORE_B vin_d 0 vin_d vin_d vin_d ref_b ref_b pg_b out_b1 ibl_b1 bruma_core
XPASS_B1 vin_d 0 vin_d out_b1 ibl_b1 bruma_pass
XFB_B1 out_b1 0 fb_b1 bruma_fb
VOUT_B2 out_b2 0 1.4
XPASS_B2 vin_d 0 vin_d out_b2 0 bruma_pass
XFB_B2 out_b2 0 fb_b2 bruma_fb
"""

COMPENSATION = """
* COMPENSATION AT ITS DRAWN SIZES
* Rz and Cc of bruma_comp as kit devices at the corner, one end driven, to tell
* the MIM from the wiring in the core's own branch
VRZ_C rz_c 0 DC 1.4 AC 1
VRZE_C rz_e 0 1.4
XRZ_C rz_c rz_e 0 sky130_fd_pr__res_high_po_0p69 l=5
VCC_C cc_c 0 DC 1.2 AC 1
VCCT_C cc_t 0 1.4
XCC_C cc_t cc_c sky130_fd_pr__cap_mim_m3_1 W=59 L=59
"""

PWR = """
* SOFT-START
* Running with the bypass open, VREF_SS held halfway and driven
VIN_W vin_w 0 {vdd}
VREF_W vref_w 0 0.7
VPG_W1 pg_w1 0 1.2
VOUT_W1 out_w1 0 1.4
VSS_W1 ss_w1 0 DC 0.35 AC 1
XPWR_W1 vin_w 0 pg_w1 out_w1 vref_w ss_w1 vin_w 0 bruma_pwr

* BYPASS
* Bypass closed, VREF_SS at VREF and driven
VPG_W2 pg_w2 0 1.2
VOUT_W2 out_w2 0 1.4
VSS_W2 ss_w2 0 DC 0.7 AC 1
XPWR_W2 vin_w 0 pg_w2 out_w2 vref_w ss_w2 vin_w vin_w bruma_pwr

* POWER-DOWN
* Pull-up into PG at its operating point, pull-down and discharge at 0.1 V,
* and the pull-down again at the output voltage
VPG_W3 pg_w3 0 1.2
VOUT_W3 out_w3 0 0.1
VSS_W3 ss_w3 0 0.1
XPWR_W3 vin_w 0 pg_w3 out_w3 vref_w ss_w3 0 0 bruma_pwr
VPG_W4 pg_w4 0 {vdd}
VOUT_W4 out_w4 0 1.4
VSS_W4 ss_w4 0 0
XPWR_W4 vin_w 0 pg_w4 out_w4 vref_w ss_w4 0 0 bruma_pwr
"""

# The block sources take the fit point from the regulator's operating point
# before any other analysis.
CONTROL_FIT = """
op
let vout_dc = v(vout_r)
let fb_dc = v(fb_r)
let vref_ss_dc = v(vref_ss_r)
let pg_dc = v(pg_r)
let ibl_dc = v(ibl_r)
let ibl_i = i(vibl_r)
let out_pg = vout_dc - pg_dc
let inp_plus = fb_dc + 0.3
let inp_minus = fb_dc - 0.3
print vout_dc fb_dc vref_ss_dc pg_dc ibl_dc ibl_i
OP_EXTRA
ALTERS

* block operating points
op
let fit_ibleed_on = -i(vout_b1)
let fit_ibleed_off = -i(vout_b2)
let fit_isoft = i(vss_w1)
let fit_ipullup = i(vpg_w3)
let fit_ipulldown_low = -i(vout_w3)
let fit_idischarge = -i(vss_w3)
let fit_ipulldown_high = -i(vout_w4)
let fit_core_idc = i(vsense_g)
let fit_iout_plus = i(vhold_p)
let fit_iout_minus = i(vhold_m)
print fit_ibleed_on fit_ibleed_off fit_isoft fit_ipullup fit_ipulldown_low fit_idischarge
print fit_ipulldown_high fit_core_idc fit_iout_plus fit_iout_minus

* block admittances
ac dec 40 100 100meg
let core_gm = i(vsense_g)
let core_vin = i(vsense_v)
let core_vin_src = i(vsense_j)
let core_ypg = -i(vsense_y)
let core_yinp = -i(vinp_g)
let core_series = i(vsense_c)
wrdata core_ac.dat core_gm core_vin core_vin_src core_ypg core_yinp core_series
let pass_pg_pg = -i(vpg_a1)
let pass_out_pg = -i(vout_a1)
let pass_pg_out = -i(vpg_a2)
let pass_out_out = -i(vout_a2)
let pass_pg_vin = -i(vpg_a3)
let pass_out_vin = -i(vout_a3)
wrdata pass_ac.dat pass_pg_pg pass_out_pg pass_pg_out pass_out_out pass_pg_vin pass_out_vin
let divider_upper = i(vfb_d1)
let divider_tap = -i(vfb_d2)
let soft_start = -i(vss_w1)
let bypass = -i(vss_w2)
wrdata divider_ac.dat divider_upper divider_tap soft_start bypass
let nulling_resistor = -i(vrz_c)
let miller_capacitor = -i(vcc_c)
wrdata compensation_ac.dat nulling_resistor miller_capacitor
AC_EXTRA

* amplifier input noise
noise v(sense_g) vinp_g dec 20 10 1meg
setplot previous
wrdata core_noise.dat inoise_spectrum
"""

# Sources set to the fit point: (source, vector of the regulator's operating point)
FIT_POINT_SOURCES = [
    *[(f"vinp_{k}", "fb_dc") for k in "gvjyc"],
    *[(f"vinn_{k}", "vref_ss_dc") for k in "gvjycp"],
    *[(f"vhold_{k}", "pg_dc") for k in "gvjypm"],
    ("vsense_c", "pg_dc"), ("vout_c", "vout_dc"), ("vibl_c", "ibl_dc"),
    *[(f"vout_{k}", "out_pg") for k in "gvjypm"],
    *[(f"vibl_{k}", "ibl_dc") for k in "gvjypm"],
    ("vinp_p", "inp_plus"), ("vinp_m", "inp_minus"),
    *[(f"vpg_a{k}", "pg_dc") for k in "123"],
    *[(f"vout_a{k}", "vout_dc") for k in "123"],
    *[(f"iibl_{k}", "ibl_i") for k in ("a1", "a2", "a3")],
    ("vout_d1", "vout_dc"), ("vout_d2", "vout_dc"), ("vfb_d1", "fb_dc"), ("vfb_d2", "fb_dc"),
    ("vout_b1", "vout_dc"), ("vout_b2", "vout_dc"),
    *[(f"vpg_w{k}", "pg_dc") for k in "123"],
    ("vout_w1", "vout_dc"), ("vout_w2", "vout_dc"), ("vout_w4", "vout_dc"),
    ("vrz_c", "vout_dc"), ("vrze_c", "vout_dc"), ("vcc_c", "pg_dc"), ("vcct_c", "vout_dc"),
]

CURVE = """
VIN_L{k} vin_l{k} 0 {{vdd}}
VOUT_L{k} out_l{k} 0 {{vdd-{vsd}}}
XPASS_L{k} vin_l{k} 0 pg_l out_l{k} 0 bruma_pass
XFB_L{k} out_l{k} 0 fb_l{k} bruma_fb
"""

CURVES = """BRUMA pass device curves and bias start-up
.include "{header}"
.include "{netlist}"
.option method=gear

* PASS DEVICE CURVES
* One copy for each source-drain voltage on a shared gate sweep. The bleed is
* off, so the supply current is the pass device's alone.
VPG_L pg_l 0 1.0
{curves}
* CORE, BIAS START-UP
* Released at 0.2 us with its inputs, PG and OUT at the fit point, and IBL
* loaded by the bleed reference of a pass block whose device is off
VIN_S vin_s 0 {{vdd}}
VEN_S en_s 0 PWL(0 0 0.2u 0 0.201u {{vdd}})
VINP_S inp_s 0 {fb_dc}
VINN_S inn_s 0 {vref_ss_dc}
XCORE_S vin_s 0 en_s vin_s vin_s inp_s inn_s pg_s out_s ibl_s bruma_core
VHOLD_S pg_s 0 {pg_dc}
VOUT_S out_s pg_s {out_pg}
VIBL_S ibl_s ibl_load_s 0
VLOAD_S out_load_s 0 {vout_dc}
XPASS_S vin_s 0 vin_s out_load_s ibl_load_s bruma_pass
XFB_S out_load_s 0 fb_load_s bruma_fb

.control
dc vpg_l {pg_low} {pg_high} {pg_step}
{vectors}
wrdata pass_dc.dat {names}

tran 2n 3.2u 0 2n
let ibl_start = i(vibl_s)
wrdata core_start.dat ibl_start
.endc
.end
"""


# RUNNING NGSPICE

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|unknown model|"
                   r"could not find|singular matrix|gmin stepping failed|source stepping failed", re.I | re.M)


def run_deck(folder, name, text):
    """Runs a deck in folder with ngspice in batch mode and returns its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    found = [match.group(0) for match in ERROR.finditer(output)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({reason.strip()}); see {log}")
    return output


def printed(log, name):
    """The one value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} is not finite")
    return value


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    for name in names[:2]:
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name}: {os.environ[name]} is not a file")
    return {name: os.environ[name] for name in names}


def fit_deck(header, netlist, extra=None):
    """The transistor deck: regulator fit point and blocks.

    extra may add comparison circuits ("netlist") and control lines after the
    first operating point ("op"), after the AC sweep ("ac") and at the end ("end").
    """
    extra = extra or {}
    alters = "\n".join(f"alter {source} dc = $&{vector}" for source, vector in FIT_POINT_SOURCES)
    control = (CONTROL_FIT.replace("ALTERS", alters).replace("OP_EXTRA", extra.get("op", ""))
               .replace("AC_EXTRA", extra.get("ac", "")))
    return (f"BRUMA block fits\n.include \"{header}\"\n.include \"{netlist}\"\n"
            + REGULATOR + CORE + PASS + COMPENSATION + PWR + extra.get("netlist", "")
            + "\n.control\n" + control + extra.get("end", "") + "\n.endc\n.end\n")


def curves_deck(header, netlist, vdd, point):
    """Pass device curves and the bias start-up, with the fit point written in."""
    vdd = float(vdd)
    curves = "".join(CURVE.format(k=k, vsd=vsd) for k, vsd in enumerate(VSD_CURVES))
    vectors = "\n".join(f"let pass_id{k} = -i(vin_l{k})" for k in range(len(VSD_CURVES)))
    names = " ".join(f"pass_id{k}" for k in range(len(VSD_CURVES)))
    low, high, step = VSG_SWEEP
    return CURVES.format(header=header, netlist=netlist, curves=curves, vectors=vectors, names=names,
                         pg_low=f"{vdd - high:.4f}", pg_high=f"{vdd - low:.4f}", pg_step=step,
                         out_pg=point["vout_dc"] - point["pg_dc"],
                         **{name: point[name] for name in ("fb_dc", "vref_ss_dc", "pg_dc", "vout_dc")})


def fit_point(log):
    return {name: printed(log, name) for name in ("vout_dc", "fb_dc", "vref_ss_dc", "pg_dc", "ibl_dc", "ibl_i")}


# FITS

def _at(freq, values, f):
    """Complex value at f, interpolated on log frequency."""
    x = np.log10(freq)
    return complex(np.interp(math.log10(f), x, values.real), np.interp(math.log10(f), x, values.imag))


def fit_injector(freq, held, running):
    """c_inj and f_inj from the VIN-to-PG current with the injector held off and running.

    Their difference is s c_inj / (1 + j f / f_inj), so jw over it is 1 / c_inj
    plus j f / (f_inj c_inj). The real part is averaged on the low band, where
    the supply's own bias paths have not yet bent the injection; the imaginary
    part is fitted proportional to f on the upper band by least squares.
    """
    freq = np.asarray(freq, dtype=float)
    bands = []
    for low, high in (INJECTOR_LOW, INJECTOR_BAND):
        band = (freq >= low) & (freq <= high)
        if np.count_nonzero(band) < 4:
            raise MeasureError(f"the sweep has too few points from {low:g} to {high:g} Hz")
        bands.append(band)
    low, upper = bands
    injected = np.asarray(running, dtype=complex) - np.asarray(held, dtype=complex)
    if np.any(injected[low | upper] == 0):
        raise MeasureError("the injector moves no current into PG")
    real = float(np.mean((2j * np.pi * freq[low] / injected[low]).real))
    f = freq[upper]
    slope = float(np.sum(f * (2j * np.pi * f / injected[upper]).imag) / np.sum(f * f))
    if real <= 0:
        raise MeasureError("the injector lowers PG when VIN rises: wrong sign")
    if slope <= 0:
        raise MeasureError("the injector's current leads its capacitance: no sense pole")
    return 1 / real, real / slope


def admittance_at_pg(freq, vin, vin_running, ypg):
    """Output conductances and capacitances at PG, split between VIN and VSS, and the injector.

    vin is the VIN-to-PG current with the injector held off. Taken with it
    running, the injection would stand in c_pg_vin and leave c_pg_vss negative.
    """
    g_vin = _at(freq, vin, F_LOW).real
    g_total = _at(freq, ypg, F_LOW).real
    w = 2 * math.pi * F_CAP
    c_vin = _at(freq, vin, F_CAP).imag / w
    c_total = _at(freq, ypg, F_CAP).imag / w
    if g_total <= 0 or c_total <= 0:
        raise MeasureError(f"admittance at PG {g_total:g} S, {c_total:g} F is not passive")
    if c_total < c_vin:
        raise MeasureError(f"c_pg_vss = {c_total - c_vin:g} F is negative: the supply coupling holds an injection")
    c_inj, f_inj = fit_injector(freq, vin, vin_running)
    return {"g_pg_vin": g_vin, "g_pg_vss": g_total - g_vin, "c_pg_vin": c_vin, "c_pg_vss": c_total - c_vin,
            "c_inj": c_inj, "f_inj": f_inj}


def fit_core(folder, log):
    freq, (gm, vin, vin_running, ypg, yinp, series) = read_wrdata(folder / "core_ac.dat", 6, True)
    gm1 = _at(freq, gm, F_LOW).real
    if gm1 <= 0:
        raise MeasureError(f"amplifier transconductance {gm1:g} S is not positive: wrong sign")
    lag = -math.atan2(_at(freq, gm, F_EXCESS).imag, _at(freq, gm, F_EXCESS).real)
    f_amp = F_EXCESS / math.tan(lag) if lag > 1e-3 else 1e9
    c_inp = _at(freq, yinp, F_CAP).imag / (2 * math.pi * F_CAP)

    i_high, i_low = printed(log, "fit_iout_plus"), printed(log, "fit_iout_minus")
    if not (i_high > 0 > i_low):
        raise MeasureError(f"amplifier output current {i_low:g} to {i_high:g} A does not change sign")

    # input noise density as white plus flicker, on relative error, with the
    # flicker exponent from a grid
    freq_n, (density,) = read_wrdata(folder / "core_noise.dat", 1, False)
    power = density ** 2
    noise = None
    for exponent in np.arange(0.5, 1.501, 0.01):
        basis = np.stack([np.ones_like(freq_n), freq_n ** -exponent], axis=1) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freq_n), rcond=None)
        spread = float(np.sum((basis @ np.array([white, flicker]) - 1) ** 2))
        if white > 0 and flicker > 0 and (noise is None or spread < noise[0]):
            noise = (spread, white, flicker, exponent)
    if noise is None:
        raise MeasureError("input noise does not fit white plus flicker")
    _, white, flicker, exponent = noise

    time, (current,) = read_wrdata(folder / "core_start.dat", 1, False)
    final = float(current[time >= 3.0e-6].mean())
    if final <= 0.5 * printed(log, "ibl_i"):
        raise MeasureError(f"bias reference current {final:g} A after start-up")
    outside = np.nonzero(np.abs(current - final) > 0.05 * final)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time):
        raise MeasureError("the bias start-up is not inside the record")
    t95 = float(time[outside[-1] + 1]) - 0.2e-6

    return {
        "gm1": gm1, "i_max": min(i_high, -i_low), "f_amp": f_amp,
        **admittance_at_pg(freq, vin, vin_running, ypg), "c_inp": max(c_inp, 0.0),
        "sv_white": white, "f_flicker": (flicker / white) ** (1 / exponent), "flicker_exponent": exponent,
        "t_bias": t95 / 3.0,
    }


def ekv_current(params, vsg, vsd, ut):
    """Pass device current of the model's law, forward minus reverse."""
    v_th, n_slope, log_spec, lam = params
    v_p = (vsg - v_th) / n_slope
    forward = np.logaddexp(0.0, v_p / (2 * ut)) ** 2
    reverse = np.logaddexp(0.0, (v_p - vsd) / (2 * ut)) ** 2
    return math.exp(log_spec) * (forward - reverse) * (1 + lam * ut * np.logaddexp(0.0, vsd / ut))


def fit_pass_law(vsg, vsd, current, ut, point):
    """Law parameters by Levenberg-Marquardt on the log of the current.

    point holds (vsg, vsd, id, gm, gds) at the fit point. Those three are
    weighted so heavily that they come out exact, and the curves take the rest.
    """
    vsg0, vsd0, id0, gm0, gds0 = point
    lower = np.array([0.0, 1.0, -40.0, 0.0])
    h = 1e-4

    def residual(p):
        curves = np.log(np.maximum(ekv_current(p, vsg, vsd, ut), 1e-30) / current)
        at_point = ekv_current(p, vsg0, vsd0, ut)
        gm = (ekv_current(p, vsg0 + h, vsd0, ut) - ekv_current(p, vsg0 - h, vsd0, ut)) / (2 * h)
        gds = (ekv_current(p, vsg0, vsd0 + h, ut) - ekv_current(p, vsg0, vsd0 - h, ut)) / (2 * h)
        return np.concatenate([curves, 1e3 * np.array([at_point / id0 - 1, gm / gm0 - 1, gds / gds0 - 1])])

    best = None
    for v_th in (0.4, 0.6, 0.8, 1.0):
        for n_slope in (1.3, 1.6):
            p = np.array([v_th, n_slope, 0.0, 0.1])
            p[2] = math.log(id0 / ekv_current(p, vsg0, vsd0, ut))
            damping = 1e-2
            cost = float(np.sum(residual(p) ** 2))
            for _ in range(300):
                r = residual(p)
                jac = np.empty((len(r), len(p)))
                for j in range(len(p)):
                    step = np.zeros_like(p)
                    step[j] = 1e-6 * max(1.0, abs(p[j]))
                    jac[:, j] = (residual(p + step) - r) / step[j]
                normal = jac.T @ jac
                trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-15 * np.eye(len(p)),
                                            jac.T @ r)
                trial = np.maximum(trial, lower)
                trial_cost = float(np.sum(residual(trial) ** 2))
                if trial_cost < cost:
                    done = cost - trial_cost < 1e-12 * cost
                    p, cost, damping = trial, trial_cost, damping / 3
                    if done:
                        break
                else:
                    damping *= 4
                    if damping > 1e10:
                        break
            if best is None or cost < best[1]:
                best = (p, cost)
    p, cost = best
    return p, math.sqrt(cost / len(current))


def fit_pass(folder, temp, vdd, point):
    ut = BOLTZMANN * (temp + 273.15) / CHARGE
    w = 2 * math.pi * F_CAP
    freq, (pg_pg, out_pg, pg_out, out_out, pg_vin, out_vin) = read_wrdata(folder / "pass_ac.dat", 6, True)
    gm2 = _at(freq, out_pg, F_LOW).real
    gds2 = -_at(freq, out_vin, F_LOW).real - gm2
    if gm2 <= 0 or gds2 <= 0:
        raise MeasureError(f"pass device gm {gm2:g} S, gds {gds2:g} S at the fit point")
    c_gd = -_at(freq, pg_out, F_CAP).imag / w
    c_gs = -_at(freq, pg_vin, F_CAP).imag / w
    c_pg_rest = _at(freq, pg_pg, F_CAP).imag / w - c_gs - c_gd
    c_out = -_at(freq, out_vin, F_CAP).imag / w

    freq_d, (upper, tap, soft, bypass) = read_wrdata(folder / "divider_ac.dat", 4, True)
    r_upper = 1 / _at(freq_d, upper, F_LOW).real
    c_ff = _at(freq_d, upper, F_CAP).imag / w
    r_lower = 1 / (_at(freq_d, tap, F_LOW).real - 1 / r_upper)
    c_fb = _at(freq_d, tap, F_CAP).imag / w - c_ff
    if min(r_upper, r_lower) <= 0:
        raise MeasureError(f"divider {r_upper:g}, {r_lower:g} Ohm")

    # output node capacitance to VSS: what the driven output sees beyond the
    # pass device and the divider
    z_upper = 1 / (1 / r_upper + 1j * w * c_ff)
    z_lower = 1 / (1 / r_lower + 1j * w * c_fb)
    divider = 1 / (z_upper + z_lower)
    c_out_vss = (_at(freq, out_out, F_CAP) - divider).imag / w - c_gd - c_out

    vsg_grid, curves = read_wrdata(folder / "pass_dc.dat", len(VSD_CURVES), False)
    vsg_grid = vdd - vsg_grid
    vsg_all = np.concatenate([vsg_grid] * len(VSD_CURVES))
    vsd_all = np.concatenate([np.full_like(vsg_grid, vsd) for vsd in VSD_CURVES])
    id_all = np.concatenate(curves)
    keep = (id_all > 1e-4) & (id_all < 2e-2)
    vsg0 = vdd - point["pg_dc"]
    vsd0 = vdd - point["vout_dc"]
    id0 = 5e-3 + point["divider_bleed"]
    law, spread = fit_pass_law(vsg_all[keep], vsd_all[keep], id_all[keep], ut, (vsg0, vsd0, id0, gm2, gds2))
    v_th, n_slope, log_spec, lam = law
    return {
        "v_th": v_th, "n_slope": n_slope, "i_spec": math.exp(log_spec), "lambda": lam,
        "c_gs": c_gs, "c_gd": c_gd, "c_out": c_out, "c_pg_pass": c_pg_rest, "c_out_vss": c_out_vss,
        "r_upper": r_upper, "r_lower": r_lower, "c_ff": c_ff, "c_fb": c_fb,
    }, {"gm2": gm2, "gds2": gds2, "law_rms_log_error": spread}


def fit_pwr(folder, log, point):
    freq, (upper, tap, soft, bypass) = read_wrdata(folder / "divider_ac.dat", 4, True)
    w = 2 * math.pi * 1e5
    r_soft = (0.7 - 0.35) / printed(log, "fit_isoft")
    c_soft = _at(freq, soft, 1e5).imag / w
    g_bypass = _at(freq, bypass, F_LOW).real - 1 / r_soft
    if min(r_soft, c_soft, g_bypass) <= 0:
        raise MeasureError(f"soft-start {r_soft:g} Ohm, {c_soft:g} F, bypass {g_bypass:g} S")
    r_pulldown = 0.1 / printed(log, "fit_ipulldown_low")
    i_high = printed(log, "fit_ipulldown_high")
    v_high = point["vout_dc"]
    # saturation current of i = isat tanh(v / (isat r)) through the point at the output voltage
    low, high = i_high, 1.0
    for _ in range(100):
        mid = math.sqrt(low * high)
        if mid * math.tanh(v_high / (mid * r_pulldown)) > i_high:
            high = mid
        else:
            low = mid
    return {
        "r_soft": r_soft, "c_soft": c_soft, "r_bypass": 1 / g_bypass,
        "r_discharge": 0.1 / printed(log, "fit_idischarge"),
        "i_pullup": printed(log, "fit_ipullup"), "r_pulldown": r_pulldown, "i_pulldown": low,
    }


def fit_compensation(folder):
    """Rz and Cc from the core's own branch between OUT and PG, and Cc of the drawn MIM alone."""
    freq, (*_, series) = read_wrdata(folder / "core_ac.dat", 6, True)
    r_z = (1 / _at(freq, series, F_CAP)).real
    c_c = _at(freq, series, F_LOW).imag / (2 * math.pi * F_LOW)
    freq_d, (resistor, capacitor) = read_wrdata(folder / "compensation_ac.dat", 2, True)
    c_drawn = _at(freq_d, capacitor, F_CAP).imag / (2 * math.pi * F_CAP)
    r_drawn = 1 / _at(freq_d, resistor, F_LOW).real
    if min(r_z, c_c, c_drawn, r_drawn) <= 0:
        raise MeasureError(f"compensation {r_z:g} Ohm, {c_c:g} F")
    return {"r_z": r_z, "c_c": c_c}, {"r_z_drawn": r_drawn, "c_c_drawn": c_drawn}


def fit(folder, log, env):
    """Runs the curves deck and fits every parameter from both decks' results."""
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    point = fit_point(log)
    run_deck(folder, "curves", curves_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, point))
    point["divider_bleed"] = printed(log, "fit_ibleed_on")
    params = fit_core(folder, log)
    passes, checks = fit_pass(folder, temp, vdd, point)
    params.update(passes)
    params["c_pg_vss"] += params.pop("c_pg_pass")
    params.update(fit_pwr(folder, log, point))
    compensation, drawn = fit_compensation(folder)
    params.update(compensation)
    checks.update(drawn)
    params["i_bleed"] = printed(log, "fit_ibleed_on") - printed(log, "fit_ibleed_off")
    params["v_pg_vin"] = point["pg_dc"] - vdd
    params["v_pg_vss"] = point["pg_dc"]
    return params, checks


def write_card(params, path, corner, checks=None):
    lines = [f"* {CARD} at {corner}, written by model/fit.py"]
    lines += [f"* {name} = {value:.6g}" for name, value in (checks or {}).items()]
    lines += [f".model {CARD} {MODULE}"] + [f"+ {name}={value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: fit.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        env = environment()
        log = run_deck(folder, "fit", fit_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
        params, checks = fit(folder, log, env)
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write_card(params, folder / f"{CARD}.lib", os.environ.get("SIGNOFF_CORNER", "unknown corner"), checks)
    for name, value in {**params, **checks}.items():
        print(f"fit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
