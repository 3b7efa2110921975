#!/usr/bin/env python3
"""The swap-in sequence: benches/loop.sp run on pll_core variants in which the transistor cells
replace the ideal blocks of spice/behav/ one group at a time (each stage keeps the earlier swaps):
  0 all ideal; 1 + pfd; 2 + cp and bias; 3 + ssc; 4 + cp_mim and vcset; 5 + dividers
  (div4_tspc, div678, div4_mon, clocked by the ideal oscillator's ck); 6 + ring and outbuf
  (the whole transistor pll_core, as the loop bench runs it).
Usage: python3 benches/swap.py [STAGE ...]  (from the project's root, after make netlists kit)
Writes build/run/swap/stageN/ and prints each stage's lock figures. Stages run side by side,
one ngspice thread each."""
import os, re, subprocess, sys

ROOT = os.getcwd()
RUN = os.path.join(ROOT, "build/run/swap")
CELLS = ["ring", "div4_tspc", "div678", "div4_mon", "pfd", "bbpd", "cp", "bias", "ssc",
         "cp_mim", "vcset", "vcmon", "outbuf"]
PORTS = ("ref_in clk_out band0 band1 band2 band3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm r0 r1 "
         "en cp_en pfd_rst vc_set bb fb ck16 vc_hi vc_lo vdd vss")


def core(stage):
    """pll_core with the transistor cells of stages 1..stage and ideal blocks for the rest."""
    L = [f".subckt pll_core {PORTS}"]
    # oscillator and dividers
    if stage >= 6:
        L += ["xring vc band0 band1 band2 band3 en ck vdd vss ring",
              "xout ck clk_out vdd vss outbuf"]
    else:
        L += ["xosc vc band0 band1 band2 band3 ck ck2i ck4i fbi ck16i vdd vss osc_beh",
              "eout clk_out vss ck vss 1"]
    if stage >= 5:
        L += ["xdiv4 ck en ck4 ck2 vdd vss div4_tspc", "xdivn ck4 r0 r1 en fb vdd vss div678",
              "xdivm ck4 en ck16 vdd vss div4_mon"]
    else:
        L += ["eck2 ck2 vss ck2i vss 1", "eck4 ck4 vss ck4i vss 1", "efb fb vss fbi vss 1",
              "eck16 ck16 vss ck16i vss 1"]
    L += ["xpfd ref_in fb pfd_rst up upb dn dnb vdd vss " + ("pfd" if stage >= 1 else "pfd_beh")]
    if stage >= 2:
        L += ["xbias en icp issc ibias t5 t6 t7 t8 t9 vdd vss bias", "xcp up upb dn dnb vc icp r0 r1 cp_en vdd vss cp"]
    else:
        L += ["xcp up upb dn dnb vc 0 r0 r1 cp_en vdd vss cp_beh"]
    if stage >= 3:
        L += ["xssc ck4 ck2 vc issc r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en vc_set vdd vss ssc"]
    else:
        L += ["xssc ck4 ck2 vc 0 en vc_set vdd vss ssc_beh"]
    if stage >= 4:
        L += ["xcpmim vc vss cp_mim", "xvcset vc vc_set vdd vss vcset", "cw_vc vc vss 20f"]
    else:
        L += ["cp vc vss 2p", ".model set_sw sw(vt=0.9 vh=0.01 ron=5k roff=1e12)",
              "vmid mid vss 0.85", "sset vc mid vc_set vss set_sw"]
    L += ["rbb bb vss 1meg", "rhi vc_hi vss 1meg", "rlo vc_lo vss 1meg", ".ends pll_core"]
    return "\n".join(L) + "\n"


def deck(stage, d):
    src = open(os.path.join(ROOT, "benches/loop.sp")).read()
    inc = [f".include {ROOT}/build/kit/tt_27C_1v80.spice"]
    inc += [f".include {ROOT}/build/netlists/{c}.spice" for c in CELLS]
    inc += [f".include {ROOT}/spice/behav/{b}.spice" for b in ("osc_beh", "pfd_beh", "cp_beh", "ssc_beh")]
    inc += [f".include {d}/pll_core.spice"]
    src = src.replace(".include spice/pll_core.spice", "\n".join(inc))
    return src


def main():
    stages = [int(s) for s in sys.argv[1:]] or list(range(7))
    procs = {}
    for s in stages:
        d = os.path.join(RUN, f"stage{s}")
        os.makedirs(d, exist_ok=True)
        open(os.path.join(d, "pll_core.spice"), "w").write(core(s))
        open(os.path.join(d, "loop.sp"), "w").write(deck(s, d))
        procs[s] = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=d,
                                    stdout=open(os.path.join(d, "run.log"), "w"), stderr=subprocess.STDOUT)
    bad = 0
    for s in stages:
        rc = procs[s].wait()
        log = open(os.path.join(RUN, f"stage{s}", "run.log")).read()
        fig = dict(re.findall(r"^(freq_error_ppm|spe_before_trim_ps|band|vc_lock|fmon_count_error) = (\S+)", log, re.M))
        print(f"stage {s}: exit {rc} " + " ".join(f"{k}={v}" for k, v in fig.items()))
        bad += rc != 0 or "freq_error_ppm" not in fig
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
