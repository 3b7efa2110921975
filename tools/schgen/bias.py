#!/usr/bin/env python3
"""Writes xschem/bias.sch and bias.sym (the schematic is the source; this only places it)."""
import sys
sys.path.insert(0, __import__("os").path.dirname(__file__))
from sch import Sch

P = dict(rl=36.5, w_icp=1.82, w_issc=2.36)
P.update(dict(a.split("=") for a in sys.argv[1:]))

s = Sch("bias", [("en", "in"), ("icp", "out"), ("issc", "out"), ("ibias", "out"),
                 ("vdd", "inout"), ("vss", "inout")],
        ["bias: beta-multiplier reference (NMOS pair K = 4, poly resistor) with start-up and enable.",
         "Core branches ~5 uA each; PMOS unit 2/4 um carries 1.25 uA. Outputs are long-L PMOS sources from vp:",
         "icp 1.17 uA, issc 2.84 uA, ibias 10 uA, into a diode-connected NMOS of the consumer (0.5-0.8 V).",
         "en = 0: vp to vdd, vn to vss, start-up off: no output current. About 25 uA from vdd in all."])

n, p = "nfet_01v8", "pfet_01v8"

s.heading("Enable inverter")
s.mos("MNI", n, 0.42, 0.15, "enb", "en", "vss", "vss", "minimum: static control")
s.mos("MPI", p, 0.84, 0.15, "enb", "en", "vdd", "vdd", "minimum, 2x N")

s.heading("Core: MN1 diode, MN2 4x with the resistor, PMOS mirror MP1/MP2 (gate line vp)")
s.mos("MN1", n, 2, 2, "vn", "vn", "vss", "vss",
      "W/L 1, L 2 um: moderate inversion at 5 uA, Vgs ~0.76 V")
s.mos("MN2", n, 2, 2, "vp", "vn", "nr", "vss",
      "K = 4 copies of MN1: the Vgs difference, ~0.09 V, falls across R1 and sets ~5 uA per branch", m=4)
s.res("R1", "res_high_po_0p69", P["rl"], "nr", "vss", "vss",
      "high-po 0.69 x 36.5 um, ~17 kOhm: length set at tt for 10.0 uA on ibias; 0.69 um wide, less edge spread than 0.35")
s.mos("MP1", p, 2, 4, "vn", "vp", "vdd", "vdd",
      "4 units of 2/4 um: long L so the mirror ratio hardly depends on Vsd (vdd - vn vs. Vsg)", m=4)
s.mos("MP2", p, 2, 4, "vp", "vp", "vdd", "vdd", "diode, same 4 units: defines vp for every output", m=4)

s.heading("Start-up (only while vn is low) and shut-down (en = 0)")
s.mos("MSP1", p, 0.42, 8, "sp1", "enb", "vdd", "vdd",
      "weak pull-up, two in series (L 16 um total): ~0.7 uA, far weaker than MSN once vn is up")
s.mos("MSP2", p, 0.42, 8, "st", "enb", "sp1", "vdd", "second of the weak pull-up pair (L 8 um is the kit's longest bin at ss)")
s.mos("MSN", n, 2, 0.5, "st", "vn", "vss", "vss",
      "senses vn: W/L 4 so st falls to ~0 V at every corner once the core runs (ff -40 C needs this)")
s.mos("MS", n, 0.42, 0.5, "vp", "st", "vss", "vss",
      "kick device: st high pulls vp (1.3 pF of gates) down fast; MP1 then lifts vn, MSN turns st off; st ~6 mV in operation")
s.mos("MSOFF", n, 0.42, 0.15, "st", "enb", "vss", "vss", "holds st low when en = 0")
s.mos("MPSD", p, 0.42, 0.15, "vp", "en", "vdd", "vdd", "en = 0: vp to vdd, every PMOS off, outputs carry no current")
s.mos("MNSD", n, 0.42, 0.15, "vn", "enb", "vss", "vss", "en = 0: vn to vss, NMOS pair off")

s.heading("Outputs: long-L PMOS sources on vp (unit 2/4 um = 1.25 uA); widths set at tt for the nominal currents")
s.mos("MOI", p, P["w_icp"], 4, "icp", "vp", "vdd", "vdd",
      "icp 1.17 uA: W 1.82 um (0.91 unit; width set by the tt run of bias_tb)")
s.mos("MOS", p, P["w_issc"], 4, "issc", "vp", "vdd", "vdd",
      "issc 2.84 uA: 2 x 2.36 um (width set by the tt run of bias_tb)", m=2)
s.mos("MOB", p, 2, 4, "ibias", "vp", "vdd", "vdd", "ibias 10 uA: 8 units", m=8)

s.heading("Estimated wire loads of the internal nets (2 fF per fan-out)")
for nm, v, net in (("cw_vp", "14f", "vp"), ("cw_vn", "8f", "vn"), ("cw_st", "4f", "st"), ("cw_enb", "8f", "enb")):
    s.cw(nm, v, net, "estimated wire load")

s.write(".")
