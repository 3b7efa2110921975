#!/usr/bin/env python3
# ---- loop.py  loop equations with the fitted parameters --------------------------------------
import math
import sys

import numpy as np

FREF = 31.25e6
RATIOS = (24, 28, 32)
MEASURED_CODES = (0, 256, 512, 768, 1023)   # fit_ssc_tb's codes at every ratio
RESET_CODE = 512
V0 = 0.85
DAC_CODES = 1024
Q0_VC = (0.65, 0.85, 1.05)                   # fit_cp_tb's control voltages


class LoopError(RuntimeError):
    pass


def _get(p, k):
    if k not in p:
        raise LoopError("parameter %s missing" % k)
    return float(p[k])


# -- ring -----------------------------------------------------------------------------------

def nearest_band(p, f):
    bands = [(abs(_get(p, "f085_%d" % b) - f), b) for b in range(16)]
    return min(bands)[1]


def ring_vc(p, band, f):
    """vc where the band's quadratic meets f (the root nearest 0.85 V), and Kv there."""
    f0, kv, kv2 = _get(p, "f085_%d" % band), _get(p, "kv_%d" % band), _get(p, "kv2_%d" % band)
    a, b, c = kv2, kv, f0 - f
    if abs(a) * 1e-3 < abs(b) * 1e-9 or a == 0:
        d = -c / b
    else:
        disc = b * b - 4 * a * c
        if disc < 0:
            raise LoopError("band %d never reaches %.1f MHz" % (band, f / 1e6))
        r = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
        d = min(r, key=abs)
    return V0 + d, kv + 2 * kv2 * d


# -- sensing circuit ------------------------------------------------------------------------

def has_dac(p):
    return all(("dac_issc_%d" % c) in p for c in (0, RESET_CODE, DAC_CODES - 1))


def issc(p, code):
    """Issc at N = 32 of an integer code, from the all-codes run."""
    c = int(round(code))
    if not 0 <= c < DAC_CODES:
        raise LoopError("trim code %s outside 0..1023" % code)
    return _get(p, "dac_issc_%d" % c)


def _measured(p, n, what):
    cs = [c for c in MEASURED_CODES if "ssc_%s_%d_%d" % (what, n, c) in p]
    if len(cs) < 3:
        raise LoopError("ssc_%s_%d: fewer than three measured codes" % (what, n))
    return cs


def _quad(p, n, what, code):
    """Through the three measured codes nearest the code: quadratic in Issc(code) where the DAC is
    fitted code by code (its steps then come from the all-codes run), else in the code itself."""
    cs = _measured(p, n, what)
    k = int(np.argmin([abs(code - c) for c in cs]))
    k = min(max(k - 1, 0), len(cs) - 3)
    cs = cs[k:k + 3]
    ys = [_get(p, "ssc_%s_%d_%d" % (what, n, c)) for c in cs]
    if has_dac(p):
        scale = issc(p, RESET_CODE)
        xs = [issc(p, c) / scale for c in cs]
        x = issc(p, code) / scale
    else:
        xs, x = [float(c) for c in cs], float(code)
    co = np.polyfit(np.array(xs), np.array(ys), 2)
    return float(np.polyval(co, x))


def veq(p, n, code):
    if "ssc_veq_%d_512" % n in p:
        return _quad(p, n, "veq", code)
    # the straight-line Vx model when no measured point is given
    i = _get(p, "ssc_i_%d" % n) * (1 + (code - RESET_CODE) * _get(p, "ssc_lsb"))
    return i * 2 / (n * FREF) / _get(p, "ssc_cx") + _get(p, "ssc_vx0")


def g0(p, n, code):
    if "ssc_g0_%d_512" % n in p:
        return _quad(p, n, "g0", code)
    return n * FREF / 4 * _get(p, "ssc_cx")


# -- pump -----------------------------------------------------------------------------------

DAC_SHIFT = 5                                 # the bias cell's pump DAC takes t9..t5
ICP_POINTS = ((0, "_0"), (16, ""), (31, "_1023"))   # coarse code and its fit_misc_tb key


def icp_at(p, n, code):
    """Icp at N and a trim code: the pump current follows the code's top five bits (t9..t5), a
    quadratic in that coarse code through fit_misc_tb's codes 0, 512 and 1023."""
    c = int(round(code))
    if not 0 <= c < DAC_CODES:
        raise LoopError("trim code %s outside 0..1023" % code)
    xs = [x for x, _ in ICP_POINTS]
    ys = [_get(p, "icp_%d%s" % (n, k)) for _, k in ICP_POINTS]
    return float(np.polyval(np.polyfit(xs, ys, 2), c >> DAC_SHIFT))


# -- balance --------------------------------------------------------------------------------

def pump_q0(p, vc):
    """The pump's charge a reference period at zero phase error, at vc (quadratic through the
    fit's three control voltages, held flat beyond them)."""
    ys = [_get(p, "cp_q0_%03d" % round(v * 100)) for v in Q0_VC]
    x = min(max(vc, Q0_VC[0]), Q0_VC[-1])
    return float(np.polyval(np.polyfit(Q0_VC, ys, 2), x))


def balance_target(p, n, vc, code):
    """V_eq that the loop needs at vc with this code's G0: where the bang-bang flop votes evenly the
    phase error is its decision point t_bb, and the pump's mean current fref (Icp t_bb + q0)
    must cancel the sensing circuit's G0 (V_eq - vc)."""
    i_pump = FREF * (icp_at(p, n, code) * _get(p, "bb_offset_s") + pump_q0(p, vc))
    return vc - i_pump / g0(p, n, code)


def balance_code(p, n, vc):
    """The code whose V_eq meets the balance target at vc: (code, clipped, target V)."""
    codes = range(DAC_CODES)
    if has_dac(p) or "ssc_veq_%d_512" % n in p:
        v = np.array([veq(p, n, c) for c in codes])
    else:
        v = np.array([veq(p, n, float(c)) for c in codes])
    if not v[-1] > v[0]:
        raise LoopError("V_eq does not rise with the trim code at N = %d" % n)
    code = int(np.argmin(np.abs(v - vc)))
    for _ in range(3):
        target = balance_target(p, n, vc, code)
        code = int(np.argmin(np.abs(v - target)))
    clipped = target <= v[0] or target >= v[-1]
    return code, clipped, target


def trim_code(p, n, vc):
    """The code of the loop's balance at vc, and whether it is clipped at an end."""
    code, clipped, _ = balance_code(p, n, vc)
    return code, clipped


# -- equations ------------------------------------------------------------------------------

def equations(icp, kv, cp, n, g):
    """wn (rad/s), zeta, -3 dB bandwidth (Hz) and peaking (dB) of H/N = wn^2/(s^2 + 2 zeta wn s + wn^2)."""
    wn = math.sqrt(icp * kv / (n * cp))
    zeta = g / cp / (2 * wn)
    a = 1 - 2 * zeta * zeta
    bw = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    if zeta < 1 / math.sqrt(2):
        peak = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta * zeta))
    else:
        peak = 0.0
    return wn, zeta, bw, peak


def solve(p, n):
    f = n * FREF
    band = nearest_band(p, f)
    vc, kv = ring_vc(p, band, f)
    if kv <= 0:
        raise LoopError("band %d: no positive Kv at vc %.3f V" % (band, vc))
    cp = _get(p, "cp")
    code, clipped, target = balance_code(p, n, vc)
    icp = icp_at(p, n, code)
    f4 = f / 4

    # G with the frequency sensing: Vx = Issc 2 / f / Cx + vx0 falls as f rises
    def g_of(c):
        csh = g0(p, n, c) / f4
        cs = csh * cp / (csh + cp)
        x = kv * (veq(p, n, c) - _get(p, "ssc_vx0")) / f
        return f4 * cs * (1 + x), x, csh

    g, x, csh = g_of(code)
    wn, zeta, bw, peak = equations(icp, kv, cp, n, g)

    # before trim: the reset code's V_eq against the balance at vc
    v_reset = veq(p, n, RESET_CODE)
    g0_r = g0(p, n, RESET_CODE)
    spe = (g0_r * (vc - v_reset) - FREF * pump_q0(p, vc)) / (FREF * icp_at(p, n, RESET_CODE))
    nominal = (n * 0.29e-6) * (0.25 * n * FREF) / 2e-12
    return {
        "band": band, "f_out": f, "vc_lock": vc, "kv": kv, "kvf": kv / f,
        "veq_reset": v_reset, "spe_before_trim_s": spe,
        "trim_code": code, "trim_end": clipped, "veq_trim": veq(p, n, code), "veq_target": target,
        "g": g, "x": x, "g0": g0(p, n, code), "csh": csh, "icp": icp, "cp": cp,
        "wn": wn, "fn": wn / (2 * math.pi), "zeta": zeta, "bw_hz": bw, "peaking_db": peak,
        "loop_gain": icp * kv / cp / nominal,
    }


def step_response(p, n, t, step_s):
    """Phase error at the detector (s) after a reference step of step_s at t = 0."""
    r = solve(p, n)
    return _step(r["wn"], r["zeta"], np.asarray(t, float), step_s)


def _step(wn, zeta, t, step_s):
    # E(s) = step (s + 2 zeta wn) / ((s - p1)(s - p2)), by residues
    if abs(zeta - 1) < 1e-6:
        zeta = 1 + 1e-6
    d = np.sqrt(complex(zeta * zeta - 1))
    p1, p2 = wn * (-zeta + d), wn * (-zeta - d)
    tt = np.maximum(t, 0)
    e = ((p1 + 2 * zeta * wn) * np.exp(p1 * tt) - (p2 + 2 * zeta * wn) * np.exp(p2 * tt)) / (p1 - p2)
    return np.where(t >= 0, step_s * e.real, 0.0)


def nominal_check():
    """The architecture's nominal loop at N = 32: fn 0.968 MHz, zeta 0.647."""
    n, f0 = 32, 32 * FREF
    fc, kvf = 1.02 * f0, 0.25
    icp, cx, cp = n * 0.29e-6, 54e-15, 2e-12
    vlock = V0 + (f0 / fc - 1) / kvf
    kv = kvf * fc
    cs = cx * cp / (cx + cp)
    g = f0 / 4 * cs * (1 + kv * vlock / f0)
    wn, zeta, _, _ = equations(icp, kv, cp, n, g)
    return wn / (2 * math.pi), zeta


# -- plot and command line ------------------------------------------------------------------

def plot_transfer(p, path, run=""):
    """|H/N| in dB per ratio with the bandwidth row's window, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(4, 7.3, 600)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for n in RATIOS:
        r = solve(p, n)
        s = 2j * np.pi * f
        h = r["wn"] ** 2 / (s * s + 2 * r["zeta"] * r["wn"] * s + r["wn"] ** 2)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), label="N = %d: bw %.2f MHz, peak %.2f dB, zeta %.2f"
                    % (n, r["bw_hz"] / 1e6, r["peaking_db"], r["zeta"]))
    ax.axvspan(0.6e6, 1.6e6, color="0.9", label="bandwidth row 0.6-1.6 MHz")
    ax.axhline(-3, color="0.5", lw=0.6, ls="--")
    ax.set_ylim(-30, 5)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("|H/N| (dB)")
    ax.set_title("jitter transfer after trim, fitted model, %s%s" % (p.get("corner", "?"),
                 (", " + run) if run else ""), fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main(argv):
    if argv and argv[0] == "--check":
        fn, z = nominal_check()
        print("fn_mhz = %.4f" % (fn / 1e6))
        print("zeta = %.4f" % z)
        for zz in (0.3, 0.5, 0.647, 1.0, 1.5):
            wn = 2 * math.pi * 1e6
            _, _, bw, pk = equations(wn * wn * 32 * 2e-12 / 1e8, 1e8, 2e-12, 32, zz * 2 * wn * 2e-12)
            f = np.logspace(4, 8, 200001)
            s = 2j * np.pi * f
            h = np.abs(wn * wn / (s * s + 2 * zz * wn * s + wn * wn))
            bwn = f[np.argmax(h < 1 / math.sqrt(2))]
            pkn = 20 * math.log10(h.max())
            print("check zeta %.3f: bw %.4f / %.4f MHz, peaking %.3f / %.3f dB" % (zz, bw / 1e6, bwn / 1e6, pk, pkn))
        return 0
    if not argv:
        print("usage: loop.py PARAMS [--plot PNG [--run NAME]] | --check")
        return 2
    import os
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from fit import read_params
    p = read_params(argv[0])
    if len(argv) >= 3 and argv[1] == "--plot":
        run = argv[4] if len(argv) >= 5 and argv[3] == "--run" else ""
        plot_transfer(p, argv[2], run)
    for n in RATIOS:
        r = solve(p, n)
        for k in ("band", "vc_lock", "kvf", "veq_reset", "spe_before_trim_s", "trim_code", "g",
                  "fn", "zeta", "bw_hz", "peaking_db", "loop_gain"):
            print("%s_%d = %.6g" % (k, n, r[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
