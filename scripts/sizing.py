#!/usr/bin/env python3
"""Hand sizing of rb_opamp next to its simulated operating point."""

# The procedure is that of "Basic Two-stage unbuffered Op-Amp Example" (J P Silver),
# Section 3 (design equations) and Section 6 (initial design), carried into weak
# inversion: gm = Id/(n UT) in place of the square law, and an EKV interpolation for
# Vov and Vdsat where a device is near moderate inversion.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import kit as kit_files

ROOT = Path(__file__).resolve().parent.parent


K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
EPS_0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS_0
EPS_OX = 3.9 * EPS_0
N_INTRINSIC = 1.45e16  # m^-3 at 300 K

# design inputs
LOAD_CAP = 2.5e-12
SLEW_RATE = 0.1e6  # V/s
GAIN_BANDWIDTH = 215e3
VCM = 0.9
IREF = 100e-9
CM_BOUND_CORNER = ("ss", 1.62, 0.0)
VIC_MIN = 0.7
VIC_MAX = 1.1

# The kit's pfet_01v8 has n = 1.3 only below 0.1 nA. From 0.1 to 1 uA at W=30 L=2 its
# slope is 130 mV/decade, so we use n = 2.2 for it and not the 1.2 that its nfactor
# gives (DC sweep at tt, 27 C).
N_PMOS_STATED = 2.2

OPAMP_DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7")
BIAS_DEVICES = (
    ("xbias", "xmb", "rb_bias", "bias diode"),
    ("xdut.xdac", "xmf", "rb_trimdac", "DAC feed"),
    ("xdut.xdac", "xmpd", "rb_trimdac", "DAC pfet diode, 6 units"),
    ("xdut.xdac", "xmpo", "rb_trimdac", "DAC pfet output, 2 units"),
    ("xdut.xdac", "xmd", "rb_trimdac", "DAC unit diode, 20 units"),
    ("xdut.xdac", "xu0", "rb_trimdac", "DAC bit 0, one unit"),
    ("xdut.xdac", "xu5", "rb_trimdac", "DAC bit 5, 32 units"),
)


class SizingError(Exception):
    pass


# command line

def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="process: tt, ss, ff, sf or fs")
    parser.add_argument("--rc", default="", help="passives: typical, high or low (default high at ss, low at ff)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, 1.62 to 1.98")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C, 0 to 70")
    parser.add_argument("--out", help="run folder (default build/sizing/CORNER_RC_VDDv_TEMPc)")
    args = parser.parse_args(argv)
    args.rc = check_conditions(args.corner, args.vdd, args.temp, args.rc)
    return args


def check_conditions(corner, vdd, temp, rc=""):
    """The passives corner, after checking the conditions against the specification's ranges."""
    try:
        return kit_files.conditions(corner, rc, vdd, temp)
    except kit_files.KitError as error:
        raise SizingError(str(error)) from None


# kit model files

def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SizingError(f"no sky130 combined models under {path}")
    return path


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def assignments(text):
    """name = value pairs of a SPICE line, values as written."""
    pairs = re.findall(r"([A-Za-z_][\w]*)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text)
    return {name.lower(): value for name, value in pairs}


class Names(dict):
    """Parameters of an expression; a statistical one that is not given is zero."""

    def __missing__(self, key):
        return 0.0


def evaluate(expression, names):
    expression = expression.strip().replace("{", "(").replace("}", ")")
    expression = re.sub(r"A?GAUSS\([^)]*\)", "0", expression)
    expression = re.sub(r"EXP\(", "exp(", expression)
    namespace = Names(sqrt=math.sqrt, exp=math.exp, max=max, min=min)
    namespace.update(names)
    return float(eval(expression, {"__builtins__": {}}, namespace))


def corner_parameters(kit, corner):
    names = {"corner_factor": 1.0, "process_mc_factor": 0.0, "mismatch_factor": 0.0,
             "MC_PR_SWITCH": 0.0, "MC_MM_SWITCH": 0.0}
    files = [f"parameters_fet_{corner}.spice", "parameters_cap_nom.spice", "parameters_res_nom.spice"]
    for name in files:
        for line in joined_lines((kit / "continuous" / name).read_text()):
            match = re.match(r"\.param\s+(\w+)\s*=\s*(.*)$", line)
            if match:
                names[match.group(1)] = evaluate(match.group(2), names)
    return names


class KitDevice:
    """One flavour of the kit's 1.8 V MOS: its bins and its corner shift."""

    def __init__(self, kit, flavour, corner):
        self.flavour = flavour
        self.polarity = -1.0 if "pfet" in flavour else 1.0
        text = (kit / "continuous" / "models_fet.spice").read_text()
        start = re.search(rf"^\.subckt\s+sky130_fd_pr__{flavour}\s", text, re.M)
        if not start:
            raise SizingError(f"sky130_fd_pr__{flavour} is not in the kit's models_fet.spice")
        end = text.index(".ends", start.end())
        lines = joined_lines(text[start.start():end])
        self.instance = " ".join(line for line in lines if line.upper().startswith("M"))
        self.corner = corner_parameters(kit, corner)
        self.header = {}
        self.bins = []
        for line in lines:
            if line.startswith(".model"):
                self.bins.append((line.split()[1], assignments(line)))
            elif line.startswith(".param") or line.startswith(".subckt"):
                self.header.update(assignments(line))
        if not self.bins:
            raise SizingError(f"no model bins for {flavour}")

    def bin(self, width, length):
        for name, params in self.bins:
            lmin, lmax = float(params["lmin"]), float(params["lmax"])
            wmin, wmax = float(params["wmin"]), float(params["wmax"])
            if lmin <= length * 1e-6 < lmax + 1e-12 and wmin <= width * 1e-6 < wmax + 1e-12:
                return name, params
        raise SizingError(f"no {self.flavour} bin for W={width} L={length}")

    def delvto(self, width, length):
        names = dict(self.corner, l=length, w=width, mult=1.0, nf=1.0)
        for key in ("swx_vth",):
            if key in self.header:
                names[key] = evaluate(self.header[key], names)
        match = re.search(r"delvto\s*=\s*(\{[^}]*\})", self.instance)
        return evaluate(match.group(1), names) if match else 0.0

    def numbers(self, width, length, temp_c):
        """Kit numbers of one device at the corner and temperature, binned as BSIM4 does."""
        name, params = self.bin(width, length)
        names = dict(self.corner)
        lint = evaluate(params.get("lint", "0"), names)
        wint = evaluate(params.get("wint", "0"), names)
        leff = length * 1e-6 - 2 * lint
        weff = width * 1e-6 - 2 * wint

        def binned(key, default=0.0):
            value = evaluate(params.get(key, str(default)), names)
            for prefix, scale in (("l", 1 / leff), ("w", 1 / weff), ("p", 1 / (leff * weff))):
                if prefix + key in params:
                    value += evaluate(params[prefix + key], names) * scale
            return value

        tnom = float(params.get("tnom", 27)) + 273.15
        temp = temp_c + 273.15
        toxe = binned("toxe")
        cox = EPS_OX / toxe
        ndep = binned("ndep") * 1e6
        ut = K_BOLTZMANN * temp / Q_ELECTRON
        phi = 0.4 + ut * math.log(ndep / N_INTRINSIC)
        xdep = math.sqrt(2 * EPS_SI * phi / (Q_ELECTRON * ndep))
        cdep = EPS_SI / xdep
        nfactor = binned("nfactor")
        n_kit = 1 + nfactor * cdep / cox + binned("cit") / cox
        kt1 = binned("kt1") + binned("kt1l") / leff
        vth = self.polarity * (binned("vth0") + self.delvto(width, length)) + kt1 * (temp / tnom - 1)
        u0 = binned("u0") * (temp / tnom) ** binned("ute")
        return {
            "bin": name, "toxe": toxe, "cox": cox, "u0": u0, "nfactor": nfactor,
            "n_kit": n_kit, "vth": vth, "k1": binned("k1"), "phi": phi, "ut": ut,
            "leff": leff, "weff": weff,
        }


def mim_capacitance(kit, width, length):
    names = corner_parameters(kit, "tt")
    dw = names["sw_cap_mim_dw"] * 1e6
    return names["sw_cap_mim_ca"] * (width + dw) * (length + dw)


def high_po_resistance(width, length, sheet=325.0, head=345.8312):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return sheet * (length + 0.247) / weff + head / (weff + 0.1558)


# weak-inversion device relations (EKV interpolation)

def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def specific_current(n, mobility, cox, ut):
    """Specific current of one square, 2 n mu Cox UT^2."""
    return 2 * n * mobility * cox * ut ** 2


def gm_over_id(inversion, n, ut):
    return 2 / (n * ut * (1 + np.sqrt(1 + 4 * inversion)))


def inversion_for_gm_over_id(ratio, n, ut):
    """Inversion coefficient that gives gm/Id = ratio; ratio must be below 1/(n UT)."""
    if ratio >= 1 / (n * ut):
        raise SizingError(f"gm/Id of {ratio:.1f}/V is beyond weak inversion ({1 / (n * ut):.1f}/V)")
    return ((2 / (ratio * n * ut) - 1) ** 2 - 1) / 4


def overdrive(inversion, n, ut):
    """Vgs - Vth for an inversion coefficient (negative in weak inversion)."""
    return 2 * n * ut * np.log(np.expm1(np.sqrt(inversion)))


def inversion_for_overdrive(vov, n, ut):
    return np.log1p(np.exp(vov / (2 * n * ut))) ** 2


def saturation_voltage(inversion, ut):
    return 2 * ut * np.sqrt(inversion + 0.25) + 3 * ut


def inversion_for_saturation(vdsat, ut):
    return max(((vdsat - 3 * ut) / (2 * ut)) ** 2 - 0.25, 1e-3)


# netlist

def device_sizes(path):
    sizes = {}
    for line in joined_lines(Path(path).read_text()):
        if line.lower().startswith("x") and "sky130_fd_pr__" in line and "fet" in line:
            fields = line.split()
            params = assignments(line)
            sizes[fields[0].lower()] = {
                "flavour": next(f for f in fields if f.startswith("sky130_fd_pr__"))[14:],
                "w": float(params["w"]), "l": float(params["l"]), "m": float(params.get("m", 1)),
            }
    return sizes


def passive_sizes(path):
    sizes = {}
    for line in joined_lines(Path(path).read_text()):
        fields = line.split()
        if line.lower().startswith("x") and ("cap_mim" in line or "res_high_po" in line):
            params = assignments(line)
            sizes[fields[0].lower()] = (float(params["w"]), float(params["l"]))
    return sizes


# hand procedure

def hand_sizing(kit, sizes, passives):
    out = []
    p = out.append
    nfet_tt = KitDevice(kit, "nfet_01v8", "tt")
    pfet_tt = KitDevice(kit, "pfet_01v8", "tt")
    s1, s3, s5, s6, s7 = (sizes[k] for k in ("xm1", "xm3", "xm5", "xm6", "xm7"))
    k1 = nfet_tt.numbers(s1["w"], s1["l"], 27.0)
    k3 = pfet_tt.numbers(s3["w"], s3["l"], 27.0)
    k6 = pfet_tt.numbers(s6["w"], s6["l"], 27.0)
    k5 = nfet_tt.numbers(s5["w"], s5["l"], 27.0)
    ut = thermal_voltage(27.0)
    n1 = k1["n_kit"]
    n_p = N_PMOS_STATED
    result = {"n_nmos": n1, "n_pmos": n_p, "ut": ut}

    p("Kit numbers (sky130 combined models, tt, 27 C; BSIM4 bins with their L, W and P terms)")
    p(f"  UT = kT/q = {ut * 1e3:.2f} mV")
    for label, size, kn in (("M1/M2 nfet", s1, k1), ("M5/M7 nfet", s5, k5),
                            ("M3/M4 pfet", s3, k3), ("M6 pfet", s6, k6)):
        p(f"  {label:11s} W={size['w']:g} L={size['l']:g}: bin {kn['bin']}, toxe {kn['toxe'] * 1e9:.3f} nm,"
          f" Cox {kn['cox'] * 1e3:.2f} fF/um2, u0 {kn['u0'] * 1e4:.0f} cm2/Vs, |vth| {kn['vth']:.3f} V,"
          f" nfactor {kn['nfactor']:.3f}, n = 1 + nfactor Cdep/Cox = {kn['n_kit']:.2f}")
    p(f"  nfet n = {n1:.2f} (n UT = {n1 * ut * 1e3:.1f} mV); pfet n = {n_p:.1f} stated: the kit's pfet"
      f" slope is 130 mV/dec at 0.1 to 1 uA, well above its nfactor value")
    ispec_n = specific_current(n1, k1["u0"], k1["cox"], ut)
    ispec_p = specific_current(n_p, k3["u0"], k3["cox"], ut)
    p(f"  specific current of a square: nfet {ispec_n * 1e9:.0f} nA, pfet {ispec_p * 1e9:.0f} nA")
    p("")

    p('Procedure of "Basic Two-stage unbuffered Op-Amp Example" (J P Silver), carried into weak inversion')
    cc = mim_capacitance(kit, *passives["xcc"])
    cc_min = 0.22 * LOAD_CAP
    p(f"  Section 3 (1), Section 6: Cc > 0.22 CL = {cc_min * 1e12:.2f} pF for CL = {LOAD_CAP * 1e12:.1f} pF;"
      f" Cc = {cc * 1e12:.2f} pF (cap_mim_m3_1 {passives['xcc'][0]:g} x {passives['xcc'][1]:g} um)")
    i5 = SLEW_RATE * cc
    bias = device_sizes(ROOT / "circuits" / "rb_bias.spice")["xmb"]
    unit_current = IREF / bias["m"]
    p(f"  Section 3 (1): I5 = SR Cc = {SLEW_RATE * 1e-6:.2f} V/us x {cc * 1e12:.2f} pF = {i5 * 1e9:.0f} nA;"
      f" M5 = {s5['m']:.0f} bias units of {unit_current * 1e9:.0f} nA = {s5['m'] * unit_current * 1e9:.0f} nA")
    gm1_target = 2 * math.pi * GAIN_BANDWIDTH * cc
    gm1_limit = (i5 / 2) / (n1 * ut)
    p(f"  Section 3 (2), Section 6 (2): gm1 = 2 pi GB Cc = {gm1_target * 1e6:.2f} uS for GB ="
      f" {GAIN_BANDWIDTH * 1e-3:.0f} kHz; weak inversion caps it at I5/(2 n UT) = {gm1_limit * 1e6:.2f} uS")
    wl1 = s1["w"] / s1["l"]
    ic1 = (i5 / 2) / (ispec_n * wl1)
    gm1 = (i5 / 2) * gm_over_id(ic1, n1, ut)
    p(f"    W/L1 = {wl1:.1f} (W={s1['w']:g} L={s1['l']:g}): IC1 = {ic1:.3f}, gm1 = {gm1 * 1e6:.2f} uS"
      f" ({gm1 / gm1_limit * 100:.0f}% of the limit), GB = gm1/(2 pi Cc) = {gm1 / (2 * math.pi * cc) * 1e-3:.0f} kHz")
    result.update(cc=cc, i5=i5, gm1=gm1, ic1=ic1)

    corner, vdd_b, temp_b = CM_BOUND_CORNER
    nfet_b = KitDevice(kit, "nfet_01v8", corner)
    pfet_b = KitDevice(kit, "pfet_01v8", corner)
    ut_b = thermal_voltage(temp_b)
    kb1 = nfet_b.numbers(s1["w"], s1["l"], temp_b)
    kb3 = pfet_b.numbers(s3["w"], s3["l"], temp_b)
    kb5 = nfet_b.numbers(s5["w"], s5["l"], temp_b)
    ispec_nb = specific_current(n1, kb1["u0"], kb1["cox"], ut_b)
    ispec_pb = specific_current(n_p, kb3["u0"], kb3["cox"], ut_b)
    ic1_b = (i5 / 2) / (ispec_nb * wl1)
    vsb = 0.35
    vt1_b = kb1["vth"] + kb1["k1"] * (math.sqrt(kb1["phi"] + vsb) - math.sqrt(kb1["phi"]))
    vgs1_b = vt1_b + overdrive(ic1_b, n1, ut_b)
    vdsat1_b = saturation_voltage(ic1_b, ut_b)
    p(f"  Input common-mode bounds at {corner}, {vdd_b} V, {temp_b:g} C: Vt1 = {vt1_b:.3f} V (Vsb {vsb} V),"
      f" VGS1 = {vgs1_b:.3f} V, VDSAT1 = {vdsat1_b * 1e3:.0f} mV")
    vsg3_max = vdd_b - VIC_MAX + vgs1_b - vdsat1_b
    ic3_max = inversion_for_overdrive(vsg3_max - kb3["vth"], n_p, ut_b)
    i3 = i5 / 2
    wl3_min = i3 / (ispec_pb * ic3_max)
    wl3 = s3["w"] / s3["l"]
    vsg3 = kb3["vth"] + overdrive(i3 / (ispec_pb * wl3), n_p, ut_b)
    p(f"  Section 3 (5), Section 6 (3): VIC(MAX) = VDD - VSG3 + VGS1 - VDSAT1 >= {VIC_MAX} V (the classic"
      f" VDD - VSG3 + VT1 with M1 kept in saturation)")
    p(f"    VSG3 <= {vsg3_max:.3f} V with |Vt3| = {kb3['vth']:.3f} V: IC3 <= {ic3_max:.2f}, W/L3 >= {wl3_min:.2f};"
      f" W/L3 = {wl3:.1f} (W={s3['w']:g} L={s3['l']:g}) gives VSG3 = {vsg3:.3f} V")
    vdsat5_max = VIC_MIN - vgs1_b
    ic5_max = inversion_for_saturation(vdsat5_max, ut_b)
    ispec5_b = specific_current(n1, kb5["u0"], kb5["cox"], ut_b)
    wl5_min = i5 / (ispec5_b * ic5_max)
    wl5 = s5["m"] * s5["w"] / s5["l"]
    vdsat5 = saturation_voltage(i5 / (ispec5_b * wl5), ut_b)
    p(f"  Section 3 (6), Section 6 (4): VIC(MIN) = VGS1 + VDSAT5 <= {VIC_MIN} V")
    p(f"    VDSAT5 <= {vdsat5_max * 1e3:.0f} mV: IC5 <= {ic5_max:.2f}, W/L5 >= {wl5_min:.2f};"
      f" W/L5 = {wl5:.1f} ({s5['m']:.0f} x W={s5['w']:g} L={s5['l']:g}) gives VDSAT5 = {vdsat5 * 1e3:.0f} mV")
    result.update(wl3_min=wl3_min, wl5_min=wl5_min, vsg3=vsg3)

    gm6_ten = 10 * gm1
    gm6_pole = 2.2 * gm1 * LOAD_CAP / cc
    gm6 = max(gm6_ten, gm6_pole)
    i6 = gm6 * n_p * ut
    i7 = s7["m"] * unit_current
    p(f"  Section 6 (5): gm6 >= 10 gm1 = {gm6_ten * 1e6:.1f} uS and gm6 = 2.2 gm1 CL/Cc = {gm6_pole * 1e6:.1f} uS;"
      f" the larger is {gm6 * 1e6:.1f} uS")
    p(f"    weak inversion with the pfet's n: I6 = gm6 n UT = {i6 * 1e9:.0f} nA (n = 1.43 would have given"
      f" {gm6 * 1.43 * ut * 1e9:.0f} nA)")
    p(f"  Section 6 (7): W/L7 = (I6/I5) W/L5: M7 = {s7['m']:.0f} bias units, {i7 * 1e9:.0f} nA at the diode's Vds;"
      f" the units' DIBL adds about 8% at the output's 0.9 V")
    rz = high_po_resistance(*passives["xrz"])
    p(f"  Nulling resistor: Rz = {rz * 1e-3:.0f} kOhm (res_high_po {passives['xrz'][0]:g} x {passives['xrz'][1]:g} um)"
      f" against 1/gm6 = {1 / gm6 * 1e-3:.0f} kOhm; Section 7, Table 2: a larger Rz raises the phase margin")
    result.update(gm6=gm6, i6=i6, i7=i7, rz=rz)
    return out, result


# simulation

def opamp_deck(corner, rc, vdd, temp):
    circuits = ROOT / "circuits"
    try:
        models = kit_files.header(corner, rc)
    except kit_files.KitError as error:
        raise SizingError(str(error)) from None
    return f"""* rb_opamp operating point in unity gain at vcm
{models}.include {circuits / 'rb_bias.spice'}
.include {circuits / 'rb_opamp.spice'}
.temp {temp}
vdd vdd 0 {vdd}
vmeas vdd vdda 0
vcm vcm 0 {VCM}
iref vdd iref {IREF}
rref vdd iref 1G
xbias vdd 0 iref vbn 0 rb_bias
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vrnd rnd 0 0
xdut vdda 0 vcm out out vbn t0 t1 t2 t3 t4 t5 rnd rb_opamp
.control
set num_threads=1
op
print i(vmeas) v(out) v(xdut.x) v(xdut.y) v(xdut.tail) v(vbn)
{{devices}}
.endc
.end
"""


def device_path(instance, name, flavour):
    return f"@m.{instance}.{name}.msky130_fd_pr__{flavour}"


OP_FIELDS = ("id", "gm", "gds", "vgs", "vds", "vdsat", "vth")


def simulate(corner, rc, vdd, temp, run_dir, sizes):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    rows = [("xdut", name, sizes["opamp"][name]["flavour"]) for name in OPAMP_DEVICES]
    rows += [(inst, name, sizes[cell][name]["flavour"]) for inst, name, cell, _ in BIAS_DEVICES]
    prints = []
    for instance, name, flavour in rows:
        path = device_path(instance, name, flavour)
        prints.append("print " + " ".join(f"{path}[{field}]" for field in OP_FIELDS))
    deck = opamp_deck(corner, rc, vdd, temp).replace("{devices}", "\n".join(prints))
    (run_dir / "opamp_op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "opamp_op.sp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"ngspice failed (exit {done.returncode}), see {run_dir / 'run.log'}")
    values = {}
    for name, number in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", done.stdout, re.M):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            pass
    table = {}
    for instance, name, flavour in rows:
        path = device_path(instance, name, flavour)
        entry = {}
        for field in OP_FIELDS:
            key = f"{path}[{field}]".lower()
            if key not in values:
                raise SizingError(f"ngspice gave no {field} for {name}, see {run_dir / 'run.log'}")
            entry[field] = values[key]
        table[name] = entry
    nodes = {}
    for key in ("i(vmeas)", "v(out)", "v(xdut.x)", "v(xdut.y)", "v(xdut.tail)", "v(vbn)"):
        if key not in values:
            raise SizingError(f"ngspice gave no {key}, see {run_dir / 'run.log'}")
        nodes[key] = values[key]
    return table, nodes


def operating_point_lines(table, nodes, hand, sizes, label):
    lines = [f"Operating point from ngspice at {label}, unity gain at vcm = {VCM} V, code 100000, rnd low"]
    header = f"  {'device':26s} {'W/L x m':>11s} {'Id nA':>9s} {'gm uS':>8s} {'gm/Id':>7s} {'Vgs V':>7s} {'Vds V':>7s} {'Vdsat V':>8s} {'Vth V':>7s}"
    lines.append(header)
    names = [(n, n[1:].upper(), sizes["opamp"][n]) for n in OPAMP_DEVICES]
    names += [(n, desc, sizes[cell][n]) for _, n, cell, desc in BIAS_DEVICES]
    for name, label_, size in names:
        op = table[name]
        current = abs(op["id"])
        geometry = f"{size['w']:g}/{size['l']:g} x{size['m']:g}"
        lines.append(
            f"  {label_:26s} {geometry:>11s} {current * 1e9:9.2f} {op['gm'] * 1e6:8.3f} {op['gm'] / current:7.1f}"
            f" {abs(op['vgs']):7.3f} {abs(op['vds']):7.3f} {abs(op['vdsat']):8.3f} {abs(op['vth']):7.3f}")
    m1, m2, m4, m6, m7 = (table[n] for n in ("xm1", "xm2", "xm4", "xm6", "xm7"))
    a1 = m2["gm"] / (m2["gds"] + m4["gds"])
    a2 = m6["gm"] / (m6["gds"] + m7["gds"])
    supply = nodes["i(vmeas)"]
    offset = nodes["v(out)"] - VCM
    unit = abs(table["xu0"]["id"])
    step = 2 * unit / m1["gm"]
    lines.append("")
    lines.append(f"  Section 6 (8) gain check: A1 = gm2/(gds2+gds4) = {a1:.0f}, A2 = gm6/(gds6+gds7) = {a2:.0f},"
                 f" A0 = {20 * math.log10(a1 * a2):.1f} dB")
    lines.append(f"  gm6/gm1 = {m6['gm'] / m1['gm']:.1f} (hand {hand['gm6'] / hand['gm1']:.1f}),"
                 f" gm1 = {m1['gm'] * 1e6:.2f} uS (hand {hand['gm1'] * 1e6:.2f}),"
                 f" pair n = {abs(m1['id']) / (m1['gm'] * hand['ut']):.2f}, M6 n = {abs(m6['id']) / (m6['gm'] * hand['ut']):.2f}")
    lines.append(f"  x = {nodes['v(xdut.x)']:.3f} V, y = {nodes['v(xdut.y)']:.3f} V, tail = {nodes['v(xdut.tail)']:.3f} V,"
                 f" vbn = {nodes['v(vbn)']:.3f} V")
    lines.append(f"  supply current of the op-amp with its DAC = {supply * 1e9:.0f} nA;"
                 f" output minus vcm = {offset * 1e3:.3f} mV (half a step of it is the code's own imbalance)")
    lines.append(f"  DAC unit current Iu = {unit * 1e12:.0f} pA, step 2 Iu/gm1 = {step * 1e3:.3f} mV,"
                 f" range 63 steps = +-{31.5 * step * 1e3:.1f} mV")
    return lines, {"a1": a1, "a2": a2, "supply": supply, "offset": offset, "step": step}


def main(argv=None):
    try:
        args = parse_args(argv)
        kit = kit_dir()
        sizes = {
            "opamp": device_sizes(ROOT / "circuits" / "rb_opamp.spice"),
            "rb_bias": device_sizes(ROOT / "circuits" / "rb_bias.spice"),
            "rb_trimdac": device_sizes(ROOT / "circuits" / "rb_trimdac.spice"),
        }
        passives = passive_sizes(ROOT / "circuits" / "rb_opamp.spice")
        label = f"{args.corner}, RC {args.rc}, {args.vdd:g} V, {args.temp:g} C"
        run_dir = Path(args.out) if args.out else (ROOT / "build" / "sizing" /
                                                   f"{args.corner}_{args.rc}_{args.vdd:.2f}v_{args.temp:g}c")
        print(f"rb_opamp sizing, operating point at {label}")
        print("")
        hand_lines, hand = hand_sizing(kit, sizes["opamp"], passives)
        print("\n".join(hand_lines))
        print("")
        table, nodes = simulate(args.corner, args.rc, args.vdd, args.temp, run_dir, sizes)
        lines, _ = operating_point_lines(table, nodes, hand, sizes, label)
        print("\n".join(lines))
        print("")
        print(f"run folder: {run_dir}")
    except SizingError as error:
        print(f"sizing.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
