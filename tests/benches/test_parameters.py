#!/usr/bin/env python3
"""Known-answer tests of the parameter bench's figures at the lock point, C2 from its parts and the
PFD and pump's gain over the pump's current, and of the file it writes.

    python3 tests/benches/test_parameters.py
"""

import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import admittance  # noqa: E402
import liftick  # noqa: E402
import oscillator  # noqa: E402
import parameters  # noqa: E402
import reset  # noqa: E402

FIT = {"filter_r1": 3.0e3, "filter_c1": 234.8e-12, "filter_c2": 2.9e-12, "filter_error": 1e-5}
PUMP = {"pump_c": 0.15e-12, "pump_g": 2e-9, "pump_c_lagging": 25e-15, "pump_lag": 3.5e-9, "pump_error": 3e-5}
# up 400 to 420 uA and down 380 to 400 uA over the window: a mean of 400 uA at 0.75 V
CURRENTS = [(0.3, 400e-6, 380e-6), (1.2, 420e-6, 400e-6)]


class Replaced(unittest.TestCase):
    def setUp(self):
        for module, name in ((admittance, "admittance"), (oscillator, "varactor_capacitance"), (reset, "reset_pulse")):
            self.addCleanup(setattr, module, name, getattr(module, name))
        self.fit, self.pump, self.varactor = dict(FIT), dict(PUMP), 2.7e-12
        admittance.admittance = lambda folder, sources, vctl: (self.fit, self.pump)
        oscillator.varactor_capacitance = lambda folder, band, vctl, **options: self.varactor
        reset.reset_pulse = lambda folder, sources, vctl: {"reset_mean": 125e-12, "reset_min": 120e-12,
                                                           "reset_max": 131e-12, "gain": 560e-6}


class Capacitances(Replaced):
    def test_c2_of_its_parts(self):
        figures = {}
        parameters.capacitances(None, "", figures, 7, 0.75)
        self.assertAlmostEqual(figures["c2"], 2.9e-12 + 2.7e-12 + 0.15e-12, delta=1e-24)
        self.assertEqual((figures["r1"], figures["c1"]), (3.0e3, 234.8e-12))
        self.assertEqual(figures["c2_parts"], {"filter": 2.9e-12, "varactor": 2.7e-12, "pump": 0.15e-12})

    def test_open_or_shorted_filter_fails(self):
        self.fit["filter_c1"] = 2.0e-12
        with self.assertRaises(liftick.BenchError):
            parameters.capacitances(None, "", {}, 7, 0.75)

    def test_missing_or_garbled_varactor_fails(self):
        for varactor in (0.0, -2.7e-12, 150e-12, math.nan):
            self.varactor = varactor
            with self.assertRaises(liftick.BenchError):
                parameters.capacitances(None, "", {}, 7, 0.75)


class Gain(Replaced):
    def test_gain_over_the_current_at_the_lock_point(self):
        for vctl, current in ((0.75, 400e-6), (0.3, 390e-6), (1.2, 410e-6)):
            figures = {"pump": CURRENTS}
            parameters.pulse(None, "", figures, vctl)
            self.assertAlmostEqual(figures["pfd_gain"], 560e-6 / current, delta=1e-12)
            self.assertAlmostEqual(figures["lock_icp"], current, delta=1e-15)
            self.assertEqual(figures["reset_pulse"], 125e-12)
            self.assertEqual(figures["reset_spread"], (120e-12, 131e-12))


class Lines(unittest.TestCase):
    FIGURES = {"corner": "tt", "temperature": 27, "vdda": 1.5, "divide": 32, "reference": 312.5e6, "r1": 3000.0,
               "c1": 2.348e-10, "c2": 5.75e-12, "vmid": 0.74, "reset_pulse": 1.25e-10, "pfd_gain": 1.4,
               "window": 1.2e-10, "latency": 3.348e-9, "pump": CURRENTS, "leak": [(0.3, 1e-12), (1.2, -2e-12)],
               "band": {7: [(1.2, 10.2e9), (0.3, 9.6e9)], 6: [(0.3, 9.8e9), (1.2, 10.4e9)]},
               "band_at": {-40: {7: [(0.3, 9.7e9), (1.2, 10.3e9)]}, 125: {7: [(0.3, 9.5e9), (1.2, 10.1e9)]}},
               "vmid_at": [(-40, 0.72), (125, 0.76)]}

    def test_every_row(self):
        text = parameters.lines(dict(self.FIGURES))
        self.assertEqual(text[:13], ["corner tt", "temperature 27", "vdda 1.5", "divide 32", "reference 3.125e+08",
                                     "r1 3000", "c1 2.348e-10", "c2 5.75e-12", "vmid 0.74", "reset_pulse 1.25e-10",
                                     "latency 3.348e-09", "pfd_gain 1.4", "window 1.2e-10"])
        self.assertIn("pump 0.3 0.0004 0.00038", text)
        self.assertIn("leak 1.2 -2e-12", text)
        bands = [line for line in text if line.startswith("band ")]
        self.assertEqual(bands, ["band 6 0.3 9.8e+09", "band 6 1.2 1.04e+10", "band 7 0.3 9.6e+09", "band 7 1.2 1.02e+10"])
        self.assertIn("band_at -40 7 0.3 9.7e+09", text)
        self.assertIn("vmid_at 125 0.76", text)

    def test_missing_row_fails(self):
        for key in ("pfd_gain", "window", "band_at"):
            figures = {name: value for name, value in self.FIGURES.items() if name != key}
            with self.assertRaises(liftick.BenchError):
                parameters.lines(figures)
            self.assertFalse(any(line.startswith(key + " ") for line in parameters.lines(figures, complete=False)))


if __name__ == "__main__":
    unittest.main()
