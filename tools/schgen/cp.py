#!/usr/bin/env python3
"""Writes xschem/cp.sch and cp.sym (the schematic is the source; this only places it)."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__file__))
from sch import Sch

P = dict(
    w_nb=1, l_nb=2,        # NMOS composite bottom (per unit)
    w_nt=2, l_nt=0.5,      # NMOS composite top, lvt
    w_ps=4, l_ps=2,        # PMOS source (per unit)
    w_pc=4, l_pc=0.5,      # PMOS cascode (per unit)
    w_pe=1, w_ne=1,        # group enable switches (per unit)
    w_pu=1, w_nd=0.5,      # steering switches
    m_tn=10, m_tp=10,      # OTA tails in units
)
P.update(dict(a.split("=") for a in sys.argv[1:]))

s = Sch("cp", [("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("vc", "inout"),
               ("icp", "inout"), ("r0", "in"), ("r1", "in"), ("en", "in"),
               ("vdd", "inout"), ("vss", "inout")],
        ["cp: cascoded current-steering charge pump, Icp = (6 + r0 + 2 r1) x I(icp); I(icp) = 1.17 uA from bias.",
         "UP: PMOS wide-swing cascode units steered between vc and dump; DN: NMOS self-cascode units (nfet below, lvt above).",
         "dump is held at vc by two parallel 5-transistor OTAs in unity gain (NMOS-lvt and PMOS-lvt inputs: 0.45-1.25 V).",
         "en = 0 opens every unit's enable switch (inside its cascode): no current, vc left floating. Ratio r1r0: 00 -> 6, 01 -> 7, 10 -> 8 units."])

n, p, nl, pl = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"

s.heading("Control logic: enb = !en, e0 = en & r0, e1 = en & r1 (static, minimum devices)")
s.mos("MNI0", n, 0.42, 0.15, "enb", "en", "vss", "vss", "inverter, minimum: static control")
s.mos("MPI0", p, 0.84, 0.15, "enb", "en", "vdd", "vdd", "inverter, 2x N for the weaker PMOS")
for k, r in (("0", "r0"), ("1", "r1")):
    s.mos(f"MPA{k}", p, 0.84, 0.15, f"e{k}b", "en", "vdd", "vdd", "NAND pull-up, minimum")
    s.mos(f"MPB{k}", p, 0.84, 0.15, f"e{k}b", r, "vdd", "vdd", "NAND pull-up, minimum")
    s.mos(f"MNA{k}", n, 0.84, 0.15, f"e{k}b", "en", f"x{k}", "vss", "NAND series pull-down, 2x W for the stack")
    s.mos(f"MNB{k}", n, 0.84, 0.15, f"x{k}", r, "vss", "vss", "NAND series pull-down, 2x W for the stack")
    s.mos(f"MNJ{k}", n, 0.42, 0.15, f"e{k}", f"e{k}b", "vss", "vss", "inverter, minimum")
    s.mos(f"MPJ{k}", p, 0.84, 0.15, f"e{k}", f"e{k}b", "vdd", "vdd", "inverter, minimum")

s.heading("Bias: icp is the NMOS gate line vbn (self-cascode diode); vbp from one NMOS unit; vcp from a long-L PMOS diode")
s.mos("MNRB", n, P["w_nb"], P["l_nb"], "nrb", "icp", "vss", "vss",
      "reference, bottom: L = 2 um (13x min) for matching and flicker; W/L 0.5 keeps icp near 0.7 V")
s.mos("MNRE", n, P["w_ne"], 0.15, "nre", "vdd", "nrb", "vss", "always-on copy of the units' enable switch, for matching")
s.mos("MNRT", nl, P["w_nt"], P["l_nt"], "icp", "icp", "nre", "vss",
      "reference, top: lvt at 8x the bottom's W/L, so the bottom sits at Vds ~0.16 V (self-cascode)")
s.mos("MNPB", n, P["w_nb"], P["l_nb"], "npb", "icp", "vss", "vss", "one unit, sinks 1.17 uA from the PMOS reference")
s.mos("MNPE", n, P["w_ne"], 0.15, "npe", "vdd", "npb", "vss", "always-on switch copy")
s.mos("MNPT", nl, P["w_nt"], P["l_nt"], "vbp", "icp", "npe", "vss", "its top; drain near 0.7 V as in the reference, so Vds match")
s.mos("MPRS", p, P["w_ps"], P["l_ps"], "prm", "vbp", "vdd", "vdd",
      "PMOS reference source, same unit as the UP sources; gate tied to the cascode drain (wide swing)")
s.mos("MPRE", p, P["w_pe"], 0.5, "pre", "vss", "prm", "vdd", "always-on copy of the units' enable switch, for matching")
s.mos("MPRC", p, P["w_pc"], P["l_pc"], "vbp", "vcp", "pre", "vdd", "PMOS reference cascode, same unit as the UP cascodes")
s.mos("MNCB", n, P["w_nb"], P["l_nb"], "ncb", "icp", "vss", "vss", "one unit for the cascode gate generator")
s.mos("MNCE", n, P["w_ne"], 0.15, "nce", "vdd", "ncb", "vss", "always-on switch copy")
s.mos("MNCT", nl, P["w_nt"], P["l_nt"], "vcp", "icp", "nce", "vss", "its top")
s.mos("MPCG", p, 0.42, 4, "vcp", "vcp", "vdd", "vdd",
      "cascode gate diode: W/L 0.1 (1/20 of a unit) puts vcp ~0.3 V below what the cascode needs, so the source keeps 0.3-0.5 V")

s.heading("UP sources: 6 + 1 (r0) + 2 (r1) units, each source + cascode + series enable switch, steered to vc or dump")
for k, en in (("6", "enb"), ("1", "e0b"), ("2", "e1b")):
    m = int(k)
    s.mos(f"MPS{k}", p, P["w_ps"], P["l_ps"], f"pa{k}", "vbp", "vdd", "vdd",
          f"{m} unit(s) 4/2 um: L 13x min for flicker and matching; Vsd ~0.4 V", m=m)
    s.mos(f"MPE{k}", p, P["w_pe"], 0.5, f"pe{k}", en, f"pa{k}", "vdd",
          "enable switch between source and cascode: Vsg ~1.3 V when on (drop ~10 mV); "
          "L 0.5 um: off leakage 1 pA, not 1.7 nA/um as at L 0.15 (ss, 125 C)", m=m)
    s.mos(f"MPC{k}", p, P["w_pc"], P["l_pc"], "ps", "vcp", f"pe{k}", "vdd",
          "cascode, 4/0.5 um per unit: UP stays within 1 % up to ~0.4 V below vdd (ss)", m=m)
s.mos("MPU", pl, P["w_pu"], 0.35, "vc", "upb", "ps", "vdd",
      "steers UP to vc when upb = 0; lvt (L 0.35 um, the kit minimum) so ps is ~0.82 V at vc 0.45 V; small for little charge")
s.mos("MPUD", pl, P["w_pu"], 0.35, "dump", "up", "ps", "vdd", "steers UP to dump when up = 0; equal to MPU so ps does not move")

s.heading("DN sinks: 6 + 1 (r0) + 2 (r1) self-cascode units with series enable switches, steered to vc or dump")
for k, en in (("6", "en"), ("1", "e0"), ("2", "e1")):
    m = int(k)
    s.mos(f"MNS{k}B", n, P["w_nb"], P["l_nb"], f"na{k}", "icp", "vss", "vss",
          f"{m} unit(s), bottom, as the reference", m=m)
    s.mos(f"MNE{k}", n, P["w_ne"], 0.15, f"ne{k}", en, f"na{k}", "vss",
          "enable switch inside the self-cascode (as in the reference); off: top's source floats, no vc leakage", m=m)
    s.mos(f"MNS{k}T", nl, P["w_nt"], P["l_nt"], "ns", "icp", f"ne{k}", "vss",
          "top, lvt, as the reference: flat from ~0.3 V up", m=m)
s.mos("MND", n, P["w_nd"], 0.15, "vc", "dn", "ns", "vss", "steers DN to vc when dn = 1; small for little charge")
s.mos("MNDD", n, P["w_nd"], 0.15, "dump", "dnb", "ns", "vss", "steers DN to dump when dnb = 1; equal to MND")

s.heading("Dump buffer: NMOS-input and PMOS-input 5T OTAs in parallel, unity gain, each tail ~12 uA > Icp (N = 32)")
s.mos("MOTN", n, P["w_nb"], P["l_nb"], "otn", "icp", "vss", "vss",
      "N-OTA tail, ~12 uA: plain bottom devices on vbn, low Vds(sat) for the input range", m=int(P["m_tn"]))
s.mos("MON1", nl, 4, 1, "oan", "vc", "otn", "vss", "N-OTA input, lvt 4/1: takes its tail from vc ~0.6 V up")
s.mos("MON2", nl, 4, 1, "dump", "dump", "otn", "vss", "N-OTA input, output side, tied to dump")
s.mos("MOLN1", pl, 2, 1, "oan", "oan", "vdd", "vdd", "N-OTA mirror load, lvt so the input device stays saturated at vc 1.25 V")
s.mos("MOLN2", pl, 2, 1, "dump", "oan", "vdd", "vdd", "N-OTA mirror load, output")
s.mos("MOTP", p, P["w_ps"], P["l_ps"], "otp", "vbp", "vdd", "vdd",
      "P-OTA tail, ~12 uA: 10 PMOS source units on vbp", m=int(P["m_tp"]))
s.mos("MOP1", pl, 8, 1, "oap", "vc", "otp", "vdd", "P-OTA input, lvt 8/1: takes its tail up to vc ~1.1 V")
s.mos("MOP2", pl, 8, 1, "dump", "dump", "otp", "vdd", "P-OTA input, output side")
s.mos("MOLP1", n, 2, 1, "oap", "oap", "vss", "vss", "P-OTA mirror load")
s.mos("MOLP2", n, 2, 1, "dump", "oap", "vss", "vss", "P-OTA mirror load, output")
s.mim("CD", 8, 8, "dump", "vss", "dump compensation, 8 x 8 um MIM (~0.15 pF): a 9 uA step settles in ~3 ns without ringing")

s.heading("Estimated wire loads of the internal nets (2 fF per fan-out)")
for nm, v, net in (("cw_icp", "16f", "icp"), ("cw_vbp", "10f", "vbp"), ("cw_vcp", "8f", "vcp"),
                   ("cw_ps", "10f", "ps"), ("cw_ns", "10f", "ns"), ("cw_dump", "12f", "dump"),
                   ("cw_enb", "6f", "enb"), ("cw_en", "8f", "en"), ("cw_e0", "2f", "e0"), ("cw_e0b", "4f", "e0b"),
                   ("cw_e1", "2f", "e1"), ("cw_e1b", "4f", "e1b")):
    s.cw(nm, v, net, "estimated wire load")

s.write(".")
