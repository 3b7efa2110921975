#!/usr/bin/env python3
"""architecture.md's "Loop equations" with the fitted parameters (model/fit.py, model/README.md).

API (the model bench, run A and run B import these; keep them stable):

    solve(p, n) -> dict             the loop at ratio n (24, 28, 32) after trim; keys:
        band        the band whose 0.85 V frequency is nearest n fref
        f_out       n fref, Hz
        vc_lock     vc where the band's quadratic f(vc) meets f_out, V
        kv          d f / d vc of the band at vc_lock, Hz/V
        veq_reset   V_eq of the sensing circuit at the trim's reset code (512), V
        spe_before_trim_s   T_ref G (vc_lock - veq_reset) / Icp, s (ref ahead of fb when > 0)
        trim_code   the code (0..1023) that puts V_eq at vc_lock (R1, R2); trim_end True when clipped
        g           the sensing circuit's conductance at lock after trim, S
        wn, fn      natural frequency, rad/s and Hz;  zeta  damping factor
        bw_hz       -3 dB bandwidth of the jitter transfer H(s)/N;  peaking_db  its peaking, dB
        loop_gain   Icp Kv / Cp against the nominal N 0.29 uA x 0.25 /V N fref / 2 pF (R5)
    veq(p, n, code) -> V            V_eq at a (real-valued) trim code
    trim_code(p, n, vc) -> (code, clipped)   the code whose V_eq is vc, rounded, within 0..1023
    equations(icp, kv, cp, n, g) -> (wn, zeta, bw_hz, peaking_db)   the bare equations
    step_response(p, n, t, step_s) -> array   phase error at the detector (s) against t (s, array)
        after the reference advances by step_s at t = 0, the loop locked after trim:
        E(s) = s (s + 2 zeta wn) / (s^2 + 2 zeta wn s + wn^2) times the step (model_match row)
    nominal_check() -> (fn_hz, zeta)   the equations at architecture.md's nominal numbers
        (make equations: fn 0.968 MHz, zeta 0.647)

The equations (continuous time, fref / BW ~ 30):
    f(vc) = f085 + kv (vc - 0.85) + kv2 (vc - 0.85)^2              (band of the fit)
    V_eq(code): the sensing circuit's measured V_eq at codes 0, 512, 1023, quadratic in the code
    G  = f4 Cs (1 + Kv (Vx - vx0) / f),  Cs = Csh Cp / (Csh + Cp),  Csh = G0 / f4,  Vx = vc_lock
         (G0 = f4 Csh measured with vc forced at a fixed clock; the second factor is the frequency
          sensing: Vx = Issc 2 / f / Cx + vx0 falls as f rises)
    wn^2 = Icp Kv / (N Cp),  2 zeta wn = G / Cp,  H(s)/N = wn^2 / (s^2 + 2 zeta wn s + wn^2)
    t_spe = T_ref G (vc_lock - V_eq) / Icp
CLI:  python3 model/loop.py PARAMS [--plot PNG]   prints the figures per ratio (and plots |H/N|);
      python3 model/loop.py --check
"""
import math
import sys

import numpy as np

FREF = 31.25e6
RATIOS = (24, 28, 32)
MEASURED_CODES = (0, 256, 512, 768, 1023)   # those of fit_ssc_tb at any ratio
RESET_CODE = 512
V0 = 0.85


class LoopError(RuntimeError):
    pass


def _get(p, k):
    if k not in p:
        raise LoopError("parameter %s missing" % k)
    return float(p[k])


def nearest_band(p, f):
    bands = [(abs(_get(p, "f085_%d" % b) - f), b) for b in range(16)]
    return min(bands)[1]


def ring_vc(p, band, f):
    """vc at which band's quadratic meets f (the root nearest 0.85 V)."""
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


def _quad(p, n, what, code):
    """Quadratic through the three measured codes of ssc_<what>_n_C nearest the code (model/fit.py
    SSC_CODES: five codes; a parameter file with three, as before them, works the same way)."""
    cs = [c for c in MEASURED_CODES if "ssc_%s_%d_%d" % (what, n, c) in p]
    if len(cs) < 3:
        raise LoopError("ssc_%s_%d: fewer than three measured codes" % (what, n))
    k = int(np.argmin([abs(code - c) for c in cs]))
    k = min(max(k - 1, 0), len(cs) - 3)
    cs = cs[k:k + 3]
    ys = [_get(p, "ssc_%s_%d_%d" % (what, n, c)) for c in cs]
    co = np.polyfit(np.array(cs, float), np.array(ys), 2)
    return float(np.polyval(co, code))


def veq(p, n, code):
    if "ssc_veq_%d_512" % n in p:
        return _quad(p, n, "veq", code)
    # the linear model of model/README.md when the measured points are not in the file
    i = _get(p, "ssc_i_%d" % n) * (1 + (code - RESET_CODE) * _get(p, "ssc_lsb"))
    return i * 2 / (n * FREF) / _get(p, "ssc_cx") + _get(p, "ssc_vx0")


def trim_code(p, n, vc):
    """The code whose V_eq is vc (bisection on the monotonic V_eq(code)), rounded and clipped."""
    lo, hi = 0.0, 1023.0
    vlo, vhi = veq(p, n, lo), veq(p, n, hi)
    if not vhi > vlo:
        raise LoopError("V_eq does not rise with the trim code at N = %d" % n)
    if vc <= vlo:
        return 0, True
    if vc >= vhi:
        return 1023, True
    for _ in range(60):
        m = 0.5 * (lo + hi)
        if veq(p, n, m) < vc:
            lo = m
        else:
            hi = m
    return int(round(0.5 * (lo + hi))), False


def g0(p, n, code):
    if "ssc_g0_%d_512" % n in p:
        return _quad(p, n, "g0", code)
    f4 = n * FREF / 4
    cx = _get(p, "ssc_cx")
    return f4 * cx


def equations(icp, kv, cp, n, g):
    """wn (rad/s), zeta, -3 dB bandwidth (Hz) and peaking (dB) of H(s)/N = wn^2/(s^2 + 2 zeta wn s + wn^2)."""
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
    icp = _get(p, "icp_%d" % n)
    cp = _get(p, "cp")
    code, clipped = trim_code(p, n, vc)
    f4 = f / 4
    csh = g0(p, n, code) / f4
    cs = csh * cp / (csh + cp)
    vx = veq(p, n, code)
    g = f4 * cs * (1 + kv * (vx - _get(p, "ssc_vx0")) / f)
    wn, zeta, bw, peak = equations(icp, kv, cp, n, g)
    # G before trim: Vx at the reset code
    v_reset = veq(p, n, RESET_CODE)
    csh_r = g0(p, n, RESET_CODE) / f4
    g_r = f4 * (csh_r * cp / (csh_r + cp)) * (1 + kv * (v_reset - _get(p, "ssc_vx0")) / f)
    spe = (1 / FREF) * g_r * (vc - v_reset) / icp
    nominal = (n * 0.29e-6) * (0.25 * n * FREF) / 2e-12
    return {
        "band": band, "f_out": f, "vc_lock": vc, "kv": kv, "kvf": kv / f,
        "veq_reset": v_reset, "spe_before_trim_s": spe,
        "trim_code": code, "trim_end": clipped, "veq_trim": vx,
        "g": g, "g_before_trim": g_r, "csh": csh, "icp": icp, "cp": cp,
        "wn": wn, "fn": wn / (2 * math.pi), "zeta": zeta, "bw_hz": bw, "peaking_db": peak,
        "loop_gain": icp * kv / cp / nominal,
    }


def step_response(p, n, t, step_s):
    """Phase error at the detector (ref - fb, in s) after a reference step of step_s at t = 0."""
    r = solve(p, n)
    return _step(r["wn"], r["zeta"], np.asarray(t, float), step_s)


def _step(wn, zeta, t, step_s):
    # E(s)/s-step = (s + 2 zeta wn) / ((s - p1)(s - p2)), by residues
    if abs(zeta - 1) < 1e-6:
        zeta = 1 + 1e-6
    d = np.sqrt(complex(zeta * zeta - 1))
    p1, p2 = wn * (-zeta + d), wn * (-zeta - d)
    tt = np.maximum(t, 0)
    e = ((p1 + 2 * zeta * wn) * np.exp(p1 * tt) - (p2 + 2 * zeta * wn) * np.exp(p2 * tt)) / (p1 - p2)
    return np.where(t >= 0, step_s * e.real, 0.0)


def nominal_check():
    """architecture.md's nominal loop at N = 32 (benches/loop_eq.py's numbers): fn 0.968 MHz, zeta 0.647."""
    n, f0 = 32, 32 * FREF
    fc, kvf = 1.02 * f0, 0.25
    icp, issc, cx, cp = n * 0.29e-6, n * 0.71e-6, 54e-15, 2e-12
    vlock = V0 + (f0 / fc - 1) / kvf
    kv = kvf * fc
    cs = cx * cp / (cx + cp)
    g = f0 / 4 * cs * (1 + kv * vlock / f0)
    wn, zeta, _, _ = equations(icp, kv, cp, n, g)
    return wn / (2 * math.pi), zeta


def plot_transfer(p, path):
    """|H(j2pi f)/N| in dB per ratio, with the bandwidth row's window; written to path (PNG)."""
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
    ax.set_title("jitter transfer after trim, fitted model, %s" % p.get("corner", "?"), fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main(argv):
    if argv and argv[0] == "--check":
        fn, z = nominal_check()
        print("fn_mhz = %.4f" % (fn / 1e6))
        print("zeta = %.4f" % z)
        # the closed forms against H(s)/N evaluated on a grid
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
        print(__doc__)
        return 2
    sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
    from fit import read_params
    p = read_params(argv[0])
    if len(argv) >= 3 and argv[1] == "--plot":
        plot_transfer(p, argv[2])
    for n in RATIOS:
        r = solve(p, n)
        for k in ("band", "vc_lock", "kvf", "veq_reset", "spe_before_trim_s", "trim_code", "g",
                  "fn", "zeta", "bw_hz", "peaking_db", "loop_gain"):
            print("%s_%d = %.6g" % (k, n, r[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
