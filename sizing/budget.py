#!/usr/bin/env python3
# =============================================================================
# budget.py    Error budget of the charge-balancing converter
# =============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# -----------------------------------------------------------------------------
# Design values
# -----------------------------------------------------------------------------

VR      = 1.0          # V, reference and analog ground
VRAIL   = VR + 1.3     # V, gate high level of the integrated-charge switches
CR      = 2.4e-12
CF      = 4.8e-12      # CH is equal
CI      = 9.6e-12
CT      = 10.6e-12     # T node with parasitics
CPAD    = 1.0e-12
CIN_A1  = 0.3e-12      # estimated A1 input pair
C0      = 2.0e-12
ALPHA   = 0.64
N_LONG  = 1024
N_SHORT = 64

A1_DB   = 70.0
A2_DB   = 75.0
GBW     = 10e6         # Hz, A1 and A2 in the injection runs
CLOAD   = 5e-12        # single-pole load of those models

UNIT_C      = 400e-15
CAP_AREA    = 1.5e-15  # F/um2
CAP_PERIM   = 0.04e-15 # F/um
CAP_SIGMA   = 0.01     # relative, times 1/sqrt(area in um2)
CAP_TC1     = 3.6e-6   # kit cmim_core model
CAP_TC2     = 2e-9

SWITCH_W    = 5e-6     # T switches
SWITCH_L    = 0.45e-6
RESET_W     = 2.5e-6   # A1 reset switch

TAU_LATCH   = 5e-9     # assumed until the comparator is drawn
PREAMP_GAIN = 10.0     # assumed
T_DECIDE    = 450e-9

KB = 1.380649e-23

# phi1 settling
CH_HALF     = 1.2e-12
CL_FIXED    = 3.0e-12  # A2 fixed load
CL_WIRE     = 0.11e-12 # comparator input and wire on A2's output
C_T_WIRE    = 0.04e-12
C_S_WIRE    = 0.02e-12
ZERO_RESIDUE = 12e-15  # trim leaves Cc this far below C0

# Corner, P1 to P1E delay and P1E width. The two times come from
# `signoff sim signoff/cdc.toml clockgen_tb --corner X` (p1e_on - p1_on and
# p1e_off - p1e_on).
CORNERS = {
    "tt":      ("tt", 27,  3.3, "typ", 4.8e-9, 477e-9),
    "ss_hot":  ("ss", 125, 2.7, "wcs", 9.8e-9, 455e-9),
    "ss_cold": ("ss", -40, 2.7, "wcs", 5.6e-9, 473e-9),
    "ff_cold": ("ff", -40, 3.6, "bcs", 2.7e-9, 486e-9),
}
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CIRCUITS = Path(__file__).resolve().parent.parent / "circuit"
PHI1_FIGURES = ("gm2", "cin2", "isink2", "gm1", "isink1", "ron")


def sensor(x):
    return C0 * (1 - ALPHA * x) / (1 - x)


def cmim_side(capacitance):
    return (-4 * CAP_PERIM + math.sqrt((4 * CAP_PERIM) ** 2 + 4 * CAP_AREA * capacitance)) / (2 * CAP_AREA)


COUNT_CHARGE = CR * VR / N_LONG   # per-cycle charge worth one count of 1024

# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^([\w.]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
FAILURE = re.compile(r"error|aborted|timestep too small|singular", re.I)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {PDK / 'osdi' / (name + '.osdi')}")
    return "\n".join(lines) + "\n"


def header(process, temp, cap="typ"):
    models = PDK / "models"
    return (f".lib {models / 'cornerMOShv.lib'} mos_{process}\n"
            f".lib {models / 'cornerRES.lib'} res_{cap}\n"
            f".lib {models / 'cornerCAP.lib'} cap_{cap}\n"
            f".temp {temp}\n"
            f".option method=gear reltol=1e-4\n")


def simulate(folder, name, deck, wanted):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                             capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"budget: ngspice run {name} did not finish: {problem}")
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or FAILURE.search(log):
        sys.exit(f"budget: ngspice run {name} failed, see its log:\n{log[-2000:]}")
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        sys.exit(f"budget: run {name} gave no {', '.join(missing)}")
    return figures


def mos(name, d, g, s, w, l=SWITCH_L):
    area = w * 0.34e-6
    perimeter = 2 * (w + 0.34e-6)
    return (f"X{name} {d} {g} {s} 0 sg13_hv_nmos w={w:.4g} l={l:.4g} "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}\n")


def ota(name, inn, out, gain_db):
    gain = 10 ** (gain_db / 20)
    gm = 2 * math.pi * GBW * CLOAD
    return (f"G{name} 0 {out} ref {inn} {gm:.4g}\n"
            f"R{name} {out} ref {gain / gm:.4g}\n"
            f"C{name} {out} 0 {CLOAD:.4g}\n")


# Switch network over six clock cycles. The T switches use the early phases,
# the A1 reset switch opens on the late edge. A1 is repeated for three sensor
# values so that the signal-dependent part of its residue can be read. The
# switched nodes float at the operating point, and the 1 Gohm resistors only
# pin them to VREF.
def injection_deck(process, temp):
    half = SWITCH_W / 2
    deck = "injection of the integrated-charge switches\n" + header(process, temp)
    deck += (f"Vref ref 0 {VR}\n"
             f"Vp1e  p1e  0 pulse(0 {VRAIL} 5n 1n 1n 485n 1u)\n"
             f"Vp1eb p1eb 0 pulse({VRAIL} 0 5n 1n 1n 485n 1u)\n"
             f"Vp2e  p2e  0 pulse(0 {VRAIL} 505n 1n 1n 485n 1u)\n"
             f"Vp2eb p2eb 0 pulse({VRAIL} 0 505n 1n 1n 485n 1u)\n"
             f"Vp1   p1   0 pulse(0 {VRAIL} 3n 1n 1n 492n 1u)\n"
             f"Vp1b  p1b  0 pulse({VRAIL} 0 3n 1n 1n 492n 1u)\n")

    # T switches, dummies and integrator
    deck += mos("Mt2", "ref", "p2e", "T", SWITCH_W) + mos("Dt2", "T", "p2eb", "T", half)
    deck += mos("Mt1", "T", "p1e", "S", SWITCH_W) + mos("Dt1", "S", "p1eb", "S", half)
    deck += f"Ct T 0 {CT}\nRt T ref 1G\nCi S out {CI}\nRi S out 1G\n"
    deck += ota("a2", "S", "out", A2_DB)

    # A1 reset switch at three sensor values
    for index, x in enumerate((0.0, 0.5, 0.75)):
        sns, out = f"sns{index}", f"out1_{index}"
        deck += mos(f"Mr{index}", out, "p1", sns, RESET_W) + mos(f"Dr{index}", sns, "p1b", sns, RESET_W / 2)
        deck += (f"Cf{index} {sns} {out} {CF}\nRf{index} {sns} {out} 1G\n"
                 f"Cs{index} {sns} ref {sensor(x):.4g}\nCp{index} {sns} 0 {CPAD}\n")
        deck += ota(f"a1_{index}", sns, out, A1_DB)

    deck += ".control\ntran 0.2n 6u\n"
    deck += "meas tran out_a find v(out) at=2.999u\nmeas tran out_b find v(out) at=5.999u\n"
    for index in range(3):
        deck += (f"meas tran before{index} find v(out1_{index}) at=4.494u\n"
                 f"meas tran after{index} find v(out1_{index}) at=4.520u\n")
    deck += f"let q_t = {CI}*(out_b - out_a)/3\nprint q_t\n"
    for index in range(3):
        deck += f"let q_r{index} = {CF}*(after{index} - before{index})\nprint q_r{index}\n"
    deck += ".endc\n.end\n"
    return deck


# T node on VREF through the phi2 switch, capacitor on the kit model
def noise_deck():
    side = cmim_side(CT)
    deck = "kT/C noise of the T node\n" + header("tt", 27)
    deck += f"Vref ref 0 dc {VR} ac 1\nVrail rail 0 {VRAIL}\n"
    deck += mos("Mt2", "ref", "rail", "T", SWITCH_W) + mos("Dt2", "T", "0", "T", SWITCH_W / 2)
    deck += f"XCt T 0 cap_cmim w={side:.4g}u l={side:.4g}u\n"
    deck += (".control\nset sqrnoise\nnoise v(T) Vref dec 20 1 1e9 1\nsetplot noise2\n"
             "print onoise_total\nprint onoise_total_n.xmt2.nsg13_hv_nmos_idid\n.endc\n.end\n")
    return deck


# The design's own bias, gate rail and OTAs at one corner: A2 and A1 as
# followers on VREF, and one T switch with 10 mV across it.
def phi1_deck(corner, seed=None):
    process, temp, vdd, cap = CORNERS[corner][:4]
    deck = f"phi1 settling parameters at {corner}\n" + header(process, temp, cap)
    if seed:
        deck = deck.replace(f"mos_{process}\n", f"mos_{process}_mismatch\n")
        deck = deck.replace(f"res_{cap}\n", f"res_{cap}_mismatch\n")
        deck = deck.replace(".option ", f".option seed={seed} ")
    deck += "".join(f".include {CIRCUITS / name}.sp\n" for name in ("bias", "gaterail", "ota_int", "ota_sh"))
    deck += (f"Vdda vdda 0 {vdd}\nVref vref 0 {VR}\n"
             "Xbias vdda 0 ibsh ibint ibcmp ibgr bias\n"
             "Xrail vref rail ibgr vdda 0 gaterail\n"
             "XLc ibcmp ibcmp vdda vdda sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
             "Xa2 vref o2 o2 ibint vdda 0 ota_int\n"
             "Xa1 vref o1 o1 ibsh vdda 0 ota_sh\n"
             f"Vsw dsw 0 {VR + 0.01}\n")
    deck += mos("Msw", "dsw", "rail", "vref", SWITCH_W)
    deck += (f".nodeset v(xbias.p)={vdd - 0.85} v(xbias.n1)=0.7 v(xbias.vcn)=1.8 v(xbias.n3)=0.8 v(xbias.su)=0\n"
             ".control\nop\n"
             "let gm2 = @n.xa2.xmi2.nsg13_hv_pmos[gm]\n"
             "let cin2 = abs(@n.xa2.xmi2.nsg13_hv_pmos[cgg])\n"
             "let isink2 = @n.xa2.xms2.nsg13_hv_nmos[ids]\n"
             "let gm1 = @n.xa1.xmi2.nsg13_hv_pmos[gm]\n"
             "let isink1 = @n.xa1.xms2.nsg13_hv_nmos[ids]\n"
             "let ron = 0.01 / abs(i(vsw))\n"
             "let rail = v(rail)\n")
    deck += "".join(f"echo \"{name} = $&{name}\"\n" for name in PHI1_FIGURES + ("rail",))
    deck += ".endc\n.end\n"
    return deck


# phi1 as a transient of four nodes against VREF: A1's output OUT1 in reset
# (slew-limited follower), T (floating until P1E), S and A2's output. At P1
# the Cc bottom plates (and Cr's with a decision) step by VR, and EXC kicks
# OUT1 up through the sensor. Returns the output A2 holds once T opens.
def phi1_transient(params, corner, x, decision, step=0.05e-9):
    lag, width = CORNERS[corner][4:]
    scale = CAP_SCALE[CORNERS[corner][3]]
    ch, cf, ci = CF * scale, CF * scale, CI * scale
    cc = C0 - ZERO_RESIDUE
    cr = CR * scale
    c_other = cc + cr + CH_HALF * scale + C_T_WIRE
    c_t = ch + c_other
    cs = sensor(x)

    # T swings with OUT1 while A2 catches up, so A1 sees CH in series with the
    # rest of T rather than CH alone
    c1 = cs + CPAD + ch * c_other / c_t
    slew1 = params["isink1"] / c1
    tau1 = c1 / params["gm1"]
    kick = VR * cs / (cs + CPAD + ch * c_other / c_t)

    v1 = cs * VR / cf + kick
    vt = (cc * VR + decision * cr * VR + ch * kick) / c_t
    vs = vo = 0.0
    cl = CL_FIXED * scale + CL_WIRE
    cs_node = params["cin2"] + C_S_WIRE
    gm, imax, ron = params["gm2"], params["isink2"], params["ron"]
    det = (ci + cs_node) * (cl + ci) - ci * ci
    time = 0.0
    while time < lag + width:
        dv1 = -math.copysign(min(abs(v1) / tau1, slew1), v1)
        current = (vt - vs) / ron if time >= lag else 0.0
        dvt = (ch * dv1 - current) / c_t
        output = -imax * math.tanh(gm * vs / imax)
        dvs = ((cl + ci) * current + ci * output) / det
        dvo = (ci * current + (ci + cs_node) * output) / det
        v1 += dv1 * step
        vt += dvt * step
        vs += dvs * step
        vo += dvo * step
        time += step
    held = vo - vs - cs_node * vs / ci
    settled = (ch * cs * VR / cf - cc * VR - decision * cr * VR) / ci
    return held, settled, ci


def phi1_figures(params, corner):
    figures = {}
    for x in (0.0, 0.75):
        for decision in (0, 1):
            held, settled, ci = phi1_transient(params, corner, x, decision)
            figures[x, decision] = (held, settled, ci * (settled - held))
    span = figures[0.75, 0][0] - figures[0.0, 0][0]
    reference = figures[0.75, 0][0] - figures[0.75, 1][0]
    ideal = (figures[0.75, 0][1] - figures[0.0, 0][1]) / (figures[0.75, 0][1] - figures[0.75, 1][1])
    return figures, span / reference / ideal - 1


# -----------------------------------------------------------------------------
# Printing
# -----------------------------------------------------------------------------

def table(title, header_row, rows):
    cells = [header_row] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header_row))]
    print(f"\n{title}\n")
    for number, row in enumerate(cells):
        print("  " + "  ".join(item.ljust(width) if column == 0 else item.rjust(width)
                               for column, (item, width) in enumerate(zip(row, widths))))
        if number == 0:
            print("  " + "  ".join("-" * width for width in widths))


def fixed(value, digits=2):
    return f"{value:.{digits}f}"


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

# Step-ratio error of the phi1 model over mismatch samples at tt. The
# capacitors are left nominal, so the spread is that of the settling residue.
def phi1_mismatch(samples):
    rows, errors = [], []
    with tempfile.TemporaryDirectory(prefix="budget_") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(spiceinit())
        for seed in range(1, samples + 1):
            params = simulate(folder, f"phi1_seed{seed}", phi1_deck("tt", seed), PHI1_FIGURES + ("rail",))
            figures, error = phi1_figures(params, "tt")
            errors.append(error)
            rows.append((seed, fixed(params["rail"], 3), fixed(params["ron"] / 1e3), fixed(params["gm2"] * 1e6, 0),
                         fixed(figures[0.75, 0][2] * 1e15), fixed(error * 100, 3)))
    table(f"12 phi1 settling over {samples} mismatch samples, tt (capacitors nominal)",
          ["seed", "rail V", "T Ron kohm", "A2 gm uS", "x 0.75 fC", "ratio %"], rows)
    print(f"\nRatio error range {(max(errors) - min(errors)) * 100:.3f} %.")


def main():
    if not (PDK / "models" / "cornerMOShv.lib").is_file():
        sys.exit("budget: the IHP SG13G2 models are not under $PDK_ROOT")
    if len(sys.argv) == 3 and sys.argv[1] == "--mismatch" and sys.argv[2].isdigit():
        phi1_mismatch(int(sys.argv[2]))
        return
    if len(sys.argv) != 1:
        sys.exit("usage: budget.py [--mismatch SAMPLES]")

    with tempfile.TemporaryDirectory(prefix="budget_") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(spiceinit())

        wanted = ["q_t", "q_r0", "q_r1", "q_r2"]
        injection = {}
        for process in ("tt", "ss", "ff"):
            for temp in (-40, 27, 125):
                injection[process, temp] = simulate(folder, f"injection_{process}_{temp}",
                                                    injection_deck(process, temp), wanted)

        settling = {corner: simulate(folder, f"phi1_{corner}", phi1_deck(corner), PHI1_FIGURES)
                    for corner in CORNERS}

        noise = simulate(folder, "noise", noise_deck(),
                         ["onoise_total", "onoise_total_n.xmt2.nsg13_hv_nmos_idid"])

    # supply current
    currents = [("A1 (ota_sh)", 150), ("A2 (ota_int)", 100), ("comparator", 20), ("bias", 20),
                ("gate rail", 5), ("clocks, drivers, retiming, level shifters", 35)]
    total = sum(value for _, value in currents)
    table("1  Supply current at tt, 3.3 V, 27 C (uA)", ["block", "budget"],
          currents + [("total", total), ("specification limit", 350)])

    # A1 slew and settling at ss_cold
    charge, tail, phase, accuracy = 8.6e-12, 65e-6, 470e-9, 2e-4
    slew = charge / tail
    constants = math.log(1 / accuracy)
    tau = (phase - slew) / constants
    gbw_beta = 1 / (2 * math.pi * tau)
    beta = {x: CF / (CF + sensor(x) + CPAD + CIN_A1) for x in (0.0, 0.75)}
    table("2  A1 slew and settling at ss_cold (2.7 V, -40 C)", ["quantity", "value", "unit"], [
        ("charge moved a phase, x = 0.75", fixed(charge * 1e12, 1), "pC"),
        ("tail current", fixed(tail * 1e6, 0), "uA"),
        ("slew time", fixed(slew * 1e9, 0), "ns"),
        ("phase", fixed(phase * 1e9, 0), "ns"),
        ("left to settle", fixed((phase - slew) * 1e9, 0), "ns"),
        ("settling error", fixed(accuracy * 100, 2), "%"),
        ("time constants", fixed(constants, 1), ""),
        ("largest time constant", fixed(tau * 1e9, 1), "ns"),
        ("GBW x beta needed", fixed(gbw_beta / 1e6, 2), "MHz"),
        ("beta, transfer at x = 0.75", fixed(beta[0.75], 3), ""),
        ("GBW needed", fixed(gbw_beta / beta[0.75] / 1e6, 1), "MHz"),
    ])

    # switch injection
    rows = []
    for (process, temp), figures in injection.items():
        offset = figures["q_t"] + figures["q_r0"]
        rows.append((f"{process} {temp:>4} C", fixed(figures["q_t"] * 1e15), fixed(figures["q_r0"] * 1e15),
                     fixed(offset * 1e15), fixed(offset / COUNT_CHARGE)))
    table("3  Charge a cycle from the T and A1 reset switches, x = 0, ngspice transient\n"
          "   (rail held at VREF + 1.3 V, so VDDA does not enter; positive raises the count)",
          ["corner", "T fC", "reset fC", "sum fC", "counts of 1024"], rows)

    drift = {}
    for process in ("tt", "ss", "ff"):
        reference = injection[process, 27]["q_t"] + injection[process, 27]["q_r0"]
        drift[process] = max(abs(injection[process, temp]["q_t"] + injection[process, temp]["q_r0"] - reference)
                             for temp in (-40, 125))
    signal = 0.0
    for figures in injection.values():
        c0, c50, c75 = sensor(0.0), sensor(0.5), sensor(0.75)
        line = figures["q_r0"] + (figures["q_r2"] - figures["q_r0"]) * (c50 - c0) / (c75 - c0)
        signal = max(signal, abs(figures["q_r1"] - line))

    # kT/C noise
    v2 = noise["onoise_total"]
    channel = noise["onoise_total_n.xmt2.nsg13_hv_nmos_idid"]
    if v2 <= 0 or not 0.5 < channel / v2 <= 1.0:
        sys.exit(f"budget: switch channel noise {channel:.3g} V2 against total {v2:.3g} V2 is not plausible")
    q_noise = CT * math.sqrt(v2)
    noise_counts = math.sqrt(2 * N_LONG) * q_noise / (CR * VR)
    table("4  kT/C noise of the T node, tt 27 C (estimate from .noise)", ["quantity", "value", "unit"], [
        ("noise at T, 1 Hz to 1 GHz", fixed(math.sqrt(v2) * 1e6, 1), "uV rms"),
        ("switch channel share", fixed(channel / v2 * 100, 1), "%"),
        ("charge a sample", fixed(q_noise * 1e18, 0), "aC rms"),
        ("kT/C for comparison", fixed(math.sqrt(KB * 300.15 * CT) * 1e18, 0), "aC rms"),
        ("count noise, 2 samples a cycle, 1024 cycles", fixed(noise_counts, 4), "counts rms"),
    ])

    # capacitor mismatch
    side = cmim_side(UNIT_C)
    sigma_unit = CAP_SIGMA / side
    sigma_cr = sigma_unit / math.sqrt(6)
    sigma_hold = sigma_unit * math.sqrt(2 / 12)
    sigma_ratio = math.hypot(sigma_cr, sigma_hold)
    table("5  cap_cmim mismatch, 400 fF units", ["quantity", "value", "unit"], [
        ("unit side", fixed(side, 2), "um"),
        ("unit sigma", fixed(sigma_unit * 100, 4), "%"),
        ("Cr sigma (6 units)", fixed(sigma_cr * 100, 4), "%"),
        ("CH/Cf sigma (12 + 12 units)", fixed(sigma_hold * 100, 4), "%"),
        ("step ratio sigma", fixed(sigma_ratio * 100, 4), "%"),
        ("step ratio 3 sigma", fixed(3 * sigma_ratio * 100, 4), "%"),
    ])

    # OTA gain
    a1, a2 = 10 ** (A1_DB / 20), 10 ** (A2_DB / 20)
    c0, c75 = sensor(0.0), sensor(0.75)
    error0, error75 = 1 / (a1 * beta[0.0]), 1 / (a1 * beta[0.75])
    ratio_gain = (c75 * error75 - c0 * error0) / (c75 - c0)
    inl_a1 = N_LONG * (c75 - c0) ** 2 / (4 * a1 * CF) / (CR * VR)
    inl_a2 = N_LONG * CT * 0.25 / (a2 * CR * VR)
    settle = {corner: phi1_figures(settling[corner], corner) for corner in CORNERS}

    # at x = 0.75 nine cycles in ten carry a decision
    settle_counts = {corner: N_SHORT * (0.9 * figures[0.75, 1][2] + 0.1 * figures[0.75, 0][2])
                     / (CR * CAP_SCALE[CORNERS[corner][3]] * VR) for corner, (figures, _) in settle.items()}
    worst_settle = max(settle_counts.values())
    ratio_settle = settle["tt"][1]

    # comparator
    v_min_long = VRAIL * math.exp(-T_DECIDE / TAU_LATCH) / PREAMP_GAIN
    v_min_short = VRAIL * math.exp(-50e-9 / TAU_LATCH) / PREAMP_GAIN
    table(f"6  Comparator metastability (latch tau {TAU_LATCH * 1e9:.0f} ns and preamplifier gain "
          f"{PREAMP_GAIN:.0f} assumed)", ["time to decide", "smallest input", "probability a decision"], [
        ("450 ns", f"{v_min_long:.1e} V", f"{2 * v_min_long / 0.5:.1e}"),
        ("50 ns", f"{v_min_short:.1e} V", f"{2 * v_min_short / 0.5:.1e}"),
    ])

    # count-error allocations
    offset_tt = abs(injection["tt", 27]["q_t"] + injection["tt", 27]["q_r0"])
    offset_room = 9e-15 - offset_tt
    table("7  64-cycle count (bar 1 count)", ["term", "allocated", "estimated", "from"], [
        ("quantization", "0.50", "0.50", "rounding by Ch"),
        ("offset charge, 9 fC a cycle", "0.25", fixed(N_SHORT * offset_tt / (CR * VR)), "injection, tt 27 C"),
        ("  A2 offset left for it", "", f"{offset_room / CT * 1e3:.2f} mV", "(9 fC - injection) / CT"),
        ("gain", "0.20", fixed(N_SHORT * 0.9 * (ratio_gain + 3 * sigma_ratio) + worst_settle),
         "A1 gain, 3 sigma mismatch, phi1 settling"),
    ])

    table("8  Step ratio (bar 0.5 %)", ["term", "allocated %", "estimated %", "from"], [
        ("A1 gain", "0.08", fixed(ratio_gain * 100, 3), f"{A1_DB:.0f} dB"),
        ("CH/Cf and Cr mismatch", "0.05", fixed(sigma_ratio * 100, 3), "1 sigma"),
        ("settling", "0.05", fixed(ratio_settle * 100, 3), "phi1 transient model, tt (table 11)"),
        ("Cr value at typical", "0.05", "", "set by the drawn unit"),
    ])

    table("9  INL of 1024 (bar 2 counts)", ["term", "allocated", "estimated", "from"], [
        ("A2 integrator leak", "0.30", fixed(inl_a2), f"{A2_DB:.0f} dB, 0.25 V swing"),
        ("settling and slew", "0.30", "", "transistor benches"),
        ("signal-dependent injection", "0.20", fixed(N_LONG * signal / (CR * VR), 3), "A1 reset, worst corner"),
        ("A1 gain against C(x)", "0.10", fixed(inl_a1, 3), f"{A1_DB:.0f} dB"),
    ])

    cap_drift = max(abs(CAP_TC1 * dt + CAP_TC2 * dt * dt) for dt in (-67, 98))
    table("10 Zero drift of 1024 against 27 C, 3.3 V (bar 2 counts)", ["term", "allocated", "estimated", "from"], [
        ("A2 offset drift", "0.60", "", f"{0.6 * COUNT_CHARGE / CT * 1e3:.3f} mV allowed"),
        ("switch injection, with leakage", "0.80",
         fixed(max(drift.values()) / COUNT_CHARGE), f"{max(drift.values()) * 1e15:.2f} fC, worst process"),
        ("Cc and Cr temperature coefficient", "0.35", fixed(N_LONG * C0 / CR * cap_drift), "kit TC1 and TC2"),
        ("A1", "0.10", "", "transistor benches"),
    ])
    rows = []
    for corner, (figures, ratio_error) in settle.items():
        params = settling[corner]
        scale = CAP_SCALE[CORNERS[corner][3]]
        c_t = CF * scale + C0 - ZERO_RESIDUE + (CR + CH_HALF) * scale + C_T_WIRE
        beta = CI * scale / (CI * scale + c_t + params["cin2"])
        load = CL_FIXED * scale + CL_WIRE + CI * scale * (1 - beta)
        tau_a2 = load / (params["gm2"] * beta)
        tau_t = params["ron"] * c_t
        counts = settle_counts[corner]
        rows.append((corner, fixed(params["gm2"] * 1e6, 0), fixed(params["ron"] / 1e3),
                     fixed(tau_a2 * 1e9, 1), fixed(tau_t * 1e9, 1), fixed((tau_a2 + tau_t) * 1e9, 1),
                     fixed(figures[0.75, 0][2] * 1e15), fixed(figures[0.0, 0][2] * 1e15),
                     fixed(figures[0.75, 1][2] * 1e15), fixed(ratio_error * 100, 3), fixed(counts)))
    table("11 phi1 settling, transient model (charge not on Ci when P1E opens)",
          ["corner", "A2 gm uS", "T Ron kohm", "A2 tau ns", "Ron CT ns", "tail tau ns",
           "x 0.75 fC", "x 0 fC", "x 0.75 Cr fC", "ratio %", "count64"], rows)

    print(f"\nThe kT/C count noise of {noise_counts:.4f} counts rms (estimate from .noise) is left out of tables 7 to 10.")


if __name__ == "__main__":
    main()
