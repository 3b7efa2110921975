# ---- test_noise.py  known answers for the noise budget's parts -----------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise  # noqa: E402
import spicerun  # noqa: E402

CORNER = "ss_125C_1v71"
KB = 1.380649e-23
IBIAS = 10e-6

CELL = """.subckt rtest a b c d vss
XRA a vss vss sky130_fd_pr__res_xhigh_po_0p35 L=14.35 mult=1 m=1
XRB b vss vss sky130_fd_pr__res_high_po_0p35 L=45.7 mult=1 m=1
XRC c vss vss sky130_fd_pr__res_high_po_0p69 L=36.5 mult=1 m=1
RD d vss 100k
.ends
"""


def _kelvin():
    with open(spicerun.header()) as f:
        for line in f:
            if line.lower().startswith(".temp"):
                return float(line.split()[1]) + 273.15
    raise RuntimeError("no .temp in " + spicerun.header())


# -- kit resistors under .noise ------------------------------------------------------------------
class KitResistorNoise(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            os.environ.pop(k, None)
        os.environ["SIGNOFF_CORNER"] = CORNER
        cls.dir = tempfile.mkdtemp(prefix="noise_test_")
        cls.cell = os.path.join(cls.dir, "rtest.spice")
        with open(cls.cell, "w") as f:
            f.write(CELL)
        cls.kit = noise.kit_resistors(["rtest"], files=[cls.cell])["rtest"]
        silent = ["x1." + i for i, m in cls.kit if noise.KIT_RES[m] == "silent body"]
        cls.bare = cls.run_deck("bare", [], [], {})
        cls.added = cls.run_deck("added", *noise.silent_body_noise(silent))
        cls.kt4 = 4 * KB * _kelvin()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.dir, ignore_errors=True)

    @classmethod
    def run_deck(cls, tag, elements, control, alias):
        lines = ["* kit resistors under .noise", ".include build/kit/%s.spice" % CORNER,
                 ".include " + cls.cell, "x1 a b c d 0 rtest"]
        lines += ["i%s 0 %s dc %g" % (n, n, IBIAS) for n in "abcd"]
        lines += ["vin nin 0 dc 0 ac 1", "rin nin 0 1k"] + elements
        lines += [".control", "set num_threads=1", "set filetype=ascii", "op"]
        for n in "abcd":
            lines += ["let v%s = v(%s)" % (n, n), 'echo "v%s = $&v%s"' % (n, n)]
        lines += control + ["destroy all"]
        for n in "abcd":
            lines += ["noise v(%s) vin dec 1 1k 1meg 1" % n, "setplot noise1",
                      "write %s/%s_%s.raw" % (cls.dir, tag, n), "destroy all"]
        lines += [".endc", ".end"]
        figs = spicerun.run_deck("\n".join(lines) + "\n", cls.dir, name=tag,
                                 need=["v%s" % n for n in "abcd"])
        bodies = noise.check_bodies(figs, alias, tag)
        out = {}
        for n in "abcd":
            raw = noise.read_raw_ascii("%s/%s_%s.raw" % (cls.dir, tag, n))
            tot, _ = noise.device_densities(raw, alias)
            out[n] = (raw["onoise_spectrum"][2] ** 2, tot, figs["v%s" % n] / IBIAS)
        return out, bodies

    def test_types_found(self):
        self.assertEqual(sorted(m for _, m in self.kit), sorted(noise.KIT_RES))

    def test_plain_resistor(self):
        s, _, r = self.bare[0]["d"]
        self.assertAlmostEqual(r, 1e5, delta=1.0)
        self.assertAlmostEqual(s / (self.kt4 * 1e5), 1.0, delta=0.01)

    def test_high_po_counted_once(self):
        for n in "bc":
            for deck in (self.bare, self.added):
                s, _, r = deck[0][n]
                self.assertAlmostEqual(s / (self.kt4 * r), 1.0, delta=0.02, msg=n)

    def test_xhigh_po_body_silent(self):
        s, _, r = self.bare[0]["a"]
        self.assertLess(s / (self.kt4 * r), 0.05)

    def test_xhigh_po_body_added(self):
        s, tot, r = self.added[0]["a"]
        self.assertAlmostEqual(s / (self.kt4 * r), 1.0, delta=0.02)
        self.assertAlmostEqual(tot["x1.xra"][2] / s, 1.0, delta=0.01)
        body = self.added[1]["x1.xra"]
        self.assertTrue(0.97 < body / r < 1.0)


# -- ring device groups --------------------------------------------------------------------------
class RingGroups(unittest.TestCase):
    def test_every_ring_device(self):
        with open(os.path.join(ROOT, "build", "netlists", "ring.spice")) as f:
            names = [line.split()[0] for line in f if line[:2].upper() in ("XM", "XR")]
        self.assertGreater(len(names), 20)
        for n in names:
            noise.ring_group(n)
        for n in ("xmpt0", "xmnt2", "xmen", "xmp1", "xmns0", "xmsw23", "xmoff"):
            self.assertTrue(noise.ring_group(n)[1], n)
        for n in ("xmvi", "xrvi", "xmpd", "xmnd", "xmenp"):
            self.assertFalse(noise.ring_group(n)[1], n)

    def test_unknown_device(self):
        with self.assertRaises(noise.NoiseError):
            noise.ring_group("xmx0")


# -- loop transfers --------------------------------------------------------------------------------
class Transfers(unittest.TestCase):
    FN, ZETA = 1.0e6, 0.66

    def test_plain_loop_at_x_zero(self):
        f = np.logspace(3, 8, 51)
        hl, hh = noise.transfers(f, self.FN, self.ZETA, 0.0)
        s, wn = 2j * np.pi * f, 2 * np.pi * self.FN
        hn = wn ** 2 / (s * s + 2 * self.ZETA * wn * s + wn * wn)
        np.testing.assert_allclose(hl, np.abs(hn) ** 2, rtol=1e-9)
        np.testing.assert_allclose(hh, np.abs(1 - hn) ** 2, rtol=1e-9)

    def test_sensing_lowers_ring_below_fn(self):
        for x in (0.0, 0.25, 0.5):
            _, hh = noise.transfers(np.array([1e3, 1e8]), self.FN, self.ZETA, x)
            self.assertAlmostEqual(hh[0] / (2 * self.ZETA * 1e-3 / (1 + x)) ** 2, 1.0, delta=0.01)
            self.assertAlmostEqual(hh[1], 1.0, delta=0.01)

    def test_sensing_x(self):
        p = {"ssc_vx0": 0.06}
        f, kv, vx, csh, cp = 1e9, 2.8e8, 0.96, 54e-15, 2e-12
        cs = csh * cp / (csh + cp)
        x = kv * (vx - 0.06) / f
        r = {"f_out": f, "kv": kv, "veq_trim": vx, "csh": csh, "cp": cp, "g": f / 4 * cs * (1 + x)}
        self.assertAlmostEqual(noise.sensing_x(p, r), 0.252, delta=1e-9)
        for bad in (dict(r, g=2 * r["g"]), {k: v for k, v in r.items() if k != "g"}):
            with self.assertRaises(noise.NoiseError):
                noise.sensing_x(p, bad)
        with self.assertRaises(noise.NoiseError):
            noise.sensing_x({}, r)

    def test_command_line(self):
        seen = []
        real = noise.budget
        noise.budget = lambda rundir, fn, zeta, **kw: seen.append((fn, zeta, kw)) or {}
        try:
            self.assertEqual(noise.main(["--fn", "1e6", "--zeta", "0.6", "--x", "0.25",
                                         "--rundir", tempfile.gettempdir()]), 0)
            params = os.path.join(ROOT, "tests", "cases", "params_ss.txt")
            self.assertEqual(noise.main(["--params", params, "--rundir", tempfile.gettempdir()]), 0)
            for bad in (["--fn", "1e6", "--zeta", "0.6"], ["--params", params, "--x", "0.2"],
                        ["--params", os.path.join(ROOT, "tests", "cases", "none.txt")]):
                self.assertEqual(noise.main(bad + ["--rundir", tempfile.gettempdir()]), 1)
        finally:
            noise.budget = real
        self.assertEqual(seen[0], (1e6, 0.6, {"icp_a": None, "x": 0.25}))
        fn, zeta, kw = seen[1]
        p = noise.fit.read_params(params)
        r = noise.loop.solve(p, 32)
        self.assertEqual((fn, zeta, kw["x"], kw["icp_a"], kw["t_on_s"], kw["code"]),
                         (r["fn"], r["zeta"], noise.sensing_x(p, r), r["icp"], p["pfd_on_s"],
                          r["trim_code"]))
        self.assertNotEqual(r["icp"], p["icp_32"])      # the pump current at the loop's own code

    def test_budget_needs_x(self):
        with self.assertRaises(noise.NoiseError):
            noise.budget(tempfile.gettempdir(), self.FN, self.ZETA)


# -- missing and garbled inputs ------------------------------------------------------------------
class BadInputs(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="noise_bad_")

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def raw(self, values):
        return ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                "No. Variables: 3\nNo. Points: 2\nVariables:\n"
                "\t0\tfrequency\tfrequency\n\t1\tonoise_rkt0\tvoltage-density\n"
                "\t2\tonoise_spectrum\tvoltage-density\nValues:\n" + values)

    def test_raw_readable(self):
        raw = noise.read_raw_ascii(self.write("ok.raw", self.raw("0\t1e3\n\t2e-8\n\t2e-8\n"
                                                                 "1\t1e4\n\t3e-8\n\t3e-8\n")))
        self.assertEqual(list(raw["onoise_rkt0"]), [2e-8, 3e-8])
        tot, _ = noise.device_densities(raw, {"rkt0": "x1.xra"})
        self.assertAlmostEqual(tot["x1.xra"][1], 9e-16, delta=1e-20)

    def test_raw_missing(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_raw_ascii(os.path.join(self.dir, "none.raw"))

    def test_raw_truncated(self):
        with self.assertRaises(noise.NoiseError):
            cut = self.raw("0\t1e3\n\t2e-8\n\t2e-8\n1\t1e4\n")
            noise.read_raw_ascii(self.write("cut.raw", cut))

    def test_raw_garbled(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_raw_ascii(self.write("bad.raw", self.raw("0\t1e3\n\t2e-8\n\t2e-8\n"
                                                                "1\t1e4\n\tx3e-8\n\t3e-8\n")))

    def test_added_source_absent(self):
        raw = noise.read_raw_ascii(self.write("ok.raw", self.raw("0\t1e3\n\t2e-8\n\t2e-8\n"
                                                                 "1\t1e4\n\t3e-8\n\t3e-8\n")))
        with self.assertRaises(noise.NoiseError):
            noise.device_densities(raw, {"rkt1": "x1.xra"})

    def test_body_figures(self):
        alias = {"rkt0": "x1.xra"}
        self.assertEqual(noise.check_bodies({"rkt0_ohm": 1.2e5, "rkt0_set_ohm": 1.2e5}, alias, "t"),
                         {"x1.xra": 1.2e5})
        for figs in ({}, {"rkt0_ohm": 1.2e5}, {"rkt0_ohm": 1.2e5, "rkt0_set_ohm": 1.0},
                     {"rkt0_ohm": float("nan"), "rkt0_set_ohm": float("nan")}):
            with self.assertRaises(noise.NoiseError):
                noise.check_bodies(figs, alias, "t")

    def test_netlist(self):
        unknown = self.write("u.spice", CELL.replace("res_high_po_0p69", "res_generic_po"))
        own = self.write("o.spice", CELL.replace("RD d vss 100k", "XD d vss rsub"))
        cases = ((unknown, "rtest"), (own, "rtest"), (self.write("c.spice", CELL), "rmissing"))
        for path, cell in cases:
            with self.assertRaises(noise.NoiseError):
                noise.kit_resistors([cell], files=[path])


if __name__ == "__main__":
    unittest.main()
