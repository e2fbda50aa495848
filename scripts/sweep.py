#!/usr/bin/env python3
# ============================================================================
# sweep.py - sizing sweep of Q1 and Rf
# ============================================================================
"""Sweep Q1's emitter count and Rf against bandwidth and input noise.

Each point simulates one tia half from the project's schematic, fed by the
project's bias cell and loaded by the photodiode model, at tt, ss_cold and
ss_hot. The half is loaded by 20 fF at x and has no sinks.
Beside each simulated bandwidth stands the prediction
f-3dB = sqrt(2) A0 / (2 pi Cin Rf), with A0 and the device capacitances
taken from the same run. Writes doc/sizing.rst and doc/sizing.png.
"""

import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")

CORNERS = {
    "tt":      {"lib": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"), "temp": 27,  "vdd": 2.5},
    "ss_cold": {"lib": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"), "temp": -20, "vdd": 2.375},
    "ss_hot":  {"lib": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"), "temp": 85,  "vdd": 2.375},
}
EMITTERS = [6, 10, 14, 20]            # Q1 total Nx, as two instances
FEEDBACK = [800, 1100, 1300]          # Rf in ohm
PHOTODIODE_F = 0.25e-12
NOISE_TEMP = 85


# ---------------------------------------------------------------- netlists
def subckt(path, name):
    text = open(path).read().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        sys.exit(f"sweep: no subcircuit {name} in {path}")
    return match.group(0)


def rf_length(ohms):
    """rppd length for 1 um width: R = (260 l + 68) / w, l and w in um."""
    return (ohms - 68.0) / 260.0


def tia_variant(base, emitters, ohms):
    half = emitters // 2
    text = re.sub(r"^(XQ1[ab] .* npn13G2 )Nx=\d+", rf"\g<1>Nx={half}", base, flags=re.M)
    text = re.sub(r"^(XRF f in vee rppd w=1e-6 )l=[0-9.e-]+", rf"\g<1>l={rf_length(ohms):.3f}e-6", text, flags=re.M)
    return text


def deck(corner, tia, bias, analysis):
    setting = CORNERS[corner]
    mos, hbt, res, cap = setting["lib"]
    temp = NOISE_TEMP if analysis == "noise" else setting["temp"]
    lines = [
        f"* sizing point {corner}",
        f".lib {PDK_MODELS}/cornerMOShv.lib {mos}",
        f".lib {PDK_MODELS}/cornerHBT.lib {hbt}",
        f".lib {PDK_MODELS}/cornerRES.lib {res}",
        f".lib {PDK_MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        tia, bias,
        f"vcc vcc 0 {setting['vdd']}",
        "ven en 0 %s" % setting["vdd"],
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "xbias iref en vccs vcas vcasf vbp vbn vped ibias vcc 0 bias",
        "rib ibias vccs 10k",
        "ipd vccs pda dc 0 ac 1",
        f"cpd vccs pda {PHOTODIODE_F}",
        "rpd pda in 10",
        "xhalf in x e e vcas vcasf vbp vbn vccs 0 tia",
        "xload x 0 cparasitic c=20f",
        ".control",
        "set num_threads=1",
    ]
    if analysis == "ac":
        lines += [
            "op",
            "let gm1 = @q.xhalf.xq1a.qnpn13g2[gm]+@q.xhalf.xq1b.qnpn13g2[gm]",
            "let cbe1 = @q.xhalf.xq1a.qnpn13g2[cbe]+@q.xhalf.xq1a.qnpn13g2[cbep]+@q.xhalf.xq1b.qnpn13g2[cbe]+@q.xhalf.xq1b.qnpn13g2[cbep]",
            "let cbc1 = @q.xhalf.xq1a.qnpn13g2[cbc]+@q.xhalf.xq1a.qnpn13g2[cbcp]+@q.xhalf.xq1b.qnpn13g2[cbc]+@q.xhalf.xq1b.qnpn13g2[cbcp]",
            "print gm1 cbe1 cbc1",
            "ac dec 40 1e6 100e9",
            "let zt = abs(v(x))",
            "let ztdb = db(zt)",
            "let gain = abs(v(e)/v(in))",
            "meas ac zt_mid find ztdb at=100e6",
            "meas ac a0 find gain at=1e9",
            "let limit = zt_mid-3",
            "meas ac f_high when ztdb=limit fall=last",
            "meas ac peak max ztdb",
        ]
    else:
        lines += [
            "noise v(x) ipd dec 40 1e6 7.77e9",
            "setplot noise2",
            "print inoise_total",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    path = os.path.join(folder, "point.sp")
    open(path, "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, env=env, timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ---------------------------------------------------------------- sweep
def main():
    tia_base = subckt(os.path.join(ROOT, "build/netlist/tia_pair.spice"), "tia")
    bias = subckt(os.path.join(ROOT, "build/netlist/bias.spice"), "bias")
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for src in (".spiceinit",):
            kit = os.path.join(PDK_MODELS, "..", src)
            if os.path.exists(kit):
                open(os.path.join(folder, src), "w").write(open(kit).read())
        for corner in CORNERS:
            for emitters in EMITTERS:
                for ohms in FEEDBACK:
                    tia = tia_variant(tia_base, emitters, ohms)
                    ac = run(deck(corner, tia, bias, "ac"), folder)
                    noise = run(deck(corner, tia, bias, "noise"), folder)
                    needed = ("zt_mid", "f_high", "a0", "cbe1", "cbc1", "peak")
                    if any(key not in ac for key in needed) or "inoise_total" not in noise:
                        rows.append((corner, emitters, ohms, None, None, None, None, None))
                        print(f"{corner} Nx {emitters} Rf {ohms}: simulation failed", flush=True)
                        continue
                    cin = PHOTODIODE_F + ac["cbe1"] + 2 * ac["cbc1"] + 20e-15
                    predicted = math.sqrt(2) * ac["a0"] / (2 * math.pi * cin * ohms)
                    peaking = ac["peak"] - ac["zt_mid"]
                    row = (corner, emitters, ohms, ac["f_high"] / 1e9, predicted / 1e9,
                           peaking, noise["inoise_total"] * 1e6, ac["a0"])
                    rows.append(row)
                    print("%-8s Nx %2d Rf %4d: bw %5.2f GHz (formula %5.2f), peaking %4.1f dB, noise %.3f uA, A0 %.1f" % row, flush=True)
    write_report(rows)


# ---------------------------------------------------------------- report
def write_report(rows):
    doc = os.path.join(ROOT, "doc")
    table = [
        "=====================  ========  ========  =============  ==========  ==========  ======",
        "Corner, Nx, Rf (ohm)   BW (GHz)  Formula   Peaking (dB)   Noise (uA)  A0 at 1G    Note",
        "=====================  ========  ========  =============  ==========  ==========  ======",
    ]
    for corner, emitters, ohms, bw, predicted, peaking, noise, a0 in rows:
        label = f"{corner}, {emitters}, {ohms}"
        if bw is None:
            table.append(f"{label:<21}  {'failed':<8}  {'':<8}  {'':<13}  {'':<10}  {'':<10}  run")
        else:
            table.append(f"{label:<21}  {bw:<8.2f}  {predicted:<8.2f}  {peaking:<13.1f}  {noise:<10.3f}  {a0:<10.1f}")
    table.append(table[0])
    open(os.path.join(doc, "sizing_table.rst"), "w").write(
        ".. generated by scripts/sweep.py (make sweep); do not edit\n\n" + "\n".join(table) + "\n")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("sweep: matplotlib missing, no plot written", file=sys.stderr)
        return
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, style in (("tt", "-o"), ("ss_cold", "--s"), ("ss_hot", ":^")):
        for ohms in FEEDBACK:
            points = [r for r in rows if r[0] == corner and r[2] == ohms and r[3] is not None]
            left.plot([r[1] for r in points], [r[3] for r in points], style, label=f"{corner} {ohms}")
            right.plot([r[1] for r in points], [r[6] for r in points], style, label=f"{corner} {ohms}")
    left.set_xlabel("Q1 emitters (Nx)")
    left.set_ylabel("-3 dB bandwidth, one half (GHz)")
    right.set_xlabel("Q1 emitters (Nx)")
    right.set_ylabel("input noise to 7.77 GHz, 85 C (uA)")
    left.legend(fontsize=6)
    left.grid(True)
    right.grid(True)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "sizing.png"), dpi=90)


if __name__ == "__main__":
    main()
