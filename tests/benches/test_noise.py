#!/usr/bin/env python3
"""Known-answer tests of the noise bench's readings: the noise tables, the oscillator's figures and
the closed loop's jitter shares.

    python3 tests/benches/test_noise.py
"""

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import noise  # noqa: E402
import oscillator  # noqa: E402

BOLTZMANN = 1.380649e-23
# -80 dBc/Hz at 10 kHz, falling 20 dB a decade to 1 MHz and 15 dB a decade to 100 MHz
OSC = [(1e4, -80.0), (1e6, -120.0), (1e8, -150.0)]


class Tables(unittest.TestCase):
    def test_level_on_a_log_axis(self):
        self.assertAlmostEqual(noise.level_at(OSC, 1e5), -100.0, delta=1e-9)
        self.assertAlmostEqual(noise.level_at(OSC, 1e7), -135.0, delta=1e-9)
        self.assertAlmostEqual(noise.level_at(OSC, 1e8), -150.0, delta=1e-9)

    def test_level_outside_the_table_fails(self):
        for offset in (5e3, 2e8):
            with self.assertRaises(liftick.BenchError):
                noise.level_at(OSC, offset)

    def test_nearest_row_in_both_orders(self):
        rows = [(1e4, 0.8), (1.1e6, 0.3), (1e8, 0.01)]
        for order in (rows, list(reversed(rows))):
            self.assertEqual(noise.nearest(order, 1e6), 0.3)
            self.assertEqual(noise.nearest(order, 2e4), 0.8)

    def test_gain_of_each_segment(self):
        curve = [(0.3, 9.50e9), (0.5, 9.58e9), (0.75, 9.73e9), (1.2, 9.82e9)]
        for vctl, gain in ((0.4, 400e6), (0.6, 600e6), (1.0, 200e6), (0.1, 400e6), (1.3, 200e6)):
            self.assertAlmostEqual(noise.kvco_at(curve, vctl) / gain, 1, delta=1e-9)


class Oscillator(unittest.TestCase):
    def test_figure_of_merit(self):
        # -110 dBc/Hz at 1 MHz from 10 GHz on 10 mW: 110 + 80 - 10 dB
        figures = {"osc": [(1e4, -60.0), (1e6, -110.0), (1e8, -150.0)], "f0": 10e9, "power": 10e-3}
        found = noise.oscillator_figures(figures)
        self.assertAlmostEqual(found["l_1m"], -110.0, delta=1e-9)
        self.assertAlmostEqual(found["fom"], 180.0, delta=1e-9)

    def test_leeson(self):
        # 10 mA through the pair and 0.1 pi V a side give the tank 1 mW; 10 GHz at Q 10 puts the
        # corner at 500 MHz
        kt = BOLTZMANN * 300.15
        wanted = 10 * math.log10(2 * kt / 1e-3 * (1 + 500 ** 2))
        self.assertAlmostEqual(noise.leeson(1e6, 10e9, 0.1 * math.pi, 15e-3, 1.5, 27.0), wanted, delta=1e-9)
        self.assertAlmostEqual(noise.leeson(1e6, 10e9, 0.1 * math.pi, 15e-3, 1.5, 27.0, factor=2.0) - wanted,
                               10 * math.log10(2), delta=1e-9)


class Readings(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_noise_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def density(self, rows):
        path = self.folder / "pump_noise.txt"
        path.write_text("\n".join([" frequency         onoise_spectrum  ", *rows]) + "\n")
        return path

    def test_density_rows(self):
        rows = noise.read_density(self.density([" 1.0000000000e+04  2.6102441278e-19 ",
                                                " 1.7782794100e+04  1.4799829297e-19 "]))
        self.assertEqual(rows, [(1e4, 2.6102441278e-19), (1.77827941e4, 1.4799829297e-19)])

    def test_missing_or_garbled_density_fails(self):
        for bad in ([], [" 1.0e+04  2.61O2e-19 "], [" 1.0e+04  nan "], [" 1.0e+04 "]):
            with self.assertRaises(liftick.BenchError):
                noise.read_density(self.density(bad))
        with self.assertRaises(liftick.BenchError):
            noise.read_density(self.folder / "absent.txt")

    def test_shares_of_a_log(self):
        log = ("onoise_n.xbias.xbiasdio.nsg13_lv_nmos = 7.5343346676e-27\n"
               "onoise_n.xbias.xbiasdio.nsg13_lv_nmos_flicker = 0.0000000000e+00\n"
               "onoise_total = 1.2e-20\n")
        noise.check_shares(log, "pump")
        for bad in (log + "onoise_n.xcp.xsw.nsg13_lv_nmos = -2.1e-27\n", log + "onoise_n.xcp.xsw.nsg13_lv_nmos = nan\n",
                    log.replace("7.5343346676e-27", "7.53x-27"), "no analysis\n"):
            with self.assertRaises(liftick.BenchError):
                noise.check_shares(bad, "pump")


class Pushing(unittest.TestCase):
    """The two pushing runs, each record written in place of its run."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_noise_push_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(setattr, liftick, "ngspice", liftick.ngspice)
        liftick.ngspice = self.simulated
        self.vdd, _ = liftick.supplies()

    def simulated(self, text, folder, name, minutes=60):
        frequency, current = self.runs[int(name[-1])]
        rows = ["time v(tank_p) v(tank_n) v(vcore) i(vcore)"]
        for index in range(round(oscillator.STOP / 1e-12) + 1):
            time = index * 1e-12
            wave = 0.3 * math.sin(2 * math.pi * frequency * time)
            # the core's supply sources its current, counted into the supply's positive node
            rows.append(f"{time:.12e} {1.4 + wave:.12e} {1.4 - wave:.12e} {self.vdd:.12e} {-current:.12e}")
        (folder / f"{name}_0.txt").write_text("\n".join(rows) + "\n")
        return ""

    def test_known_pushing(self):
        # 20 MHz over 200 uA of the core's current
        self.runs = [(10.00e9, 5.1e-3), (9.98e9, 4.9e-3)]
        self.assertAlmostEqual(noise.pushing(self.folder, "", 7, 0.75) / 1e11, 1, delta=1e-3)
        self.runs = [(9.98e9, 5.1e-3), (10.00e9, 4.9e-3)]
        self.assertAlmostEqual(noise.pushing(self.folder, "", 7, 0.75) / -1e11, 1, delta=1e-3)

    def test_current_that_does_not_move_fails(self):
        self.runs = [(10.00e9, 5.0e-3), (9.98e9, 5.0e-3 - 1e-6)]
        with self.assertRaises(liftick.BenchError):
            noise.pushing(self.folder, "", 7, 0.75)


class ClosedLoop(unittest.TestCase):
    FIGURES = {"osc": [(1e4, -100.0), (1e8, -100.0)], "pump": [(1e4, 1e-20), (1e8, 1e-20)], "kvco": 500e6}

    def test_flat_oscillator_in_a_dead_loop(self):
        jitter, _, _ = noise.closed_loop(self.FIGURES, 27.0, kvco=1e-3)
        wanted = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 10e9)
        self.assertAlmostEqual(jitter["osc"] / wanted, 1, delta=1e-6)
        self.assertLess(jitter["pump"], 1e-6 * wanted)

    def test_pump_in_band(self):
        # a loop wide enough to pass the pump's noise flat: S Ton / Tref (2 pi N / Icp)^2 of phase
        jitter, bandwidth, _ = noise.closed_loop(self.FIGURES, 27.0, kvco=1e14)
        duty = 125e-12 * 312.5e6
        wanted = math.sqrt(1e-20 * duty * (2 * math.pi * 32 / 400e-6) ** 2 * (1e8 - 1e4)) / (2 * math.pi * 10e9)
        self.assertAlmostEqual(jitter["pump"] / wanted, 1, delta=5e-3)
        self.assertIsNone(bandwidth)
        self.assertAlmostEqual(jitter["total"], math.sqrt(sum(jitter[name] ** 2 for name in ("osc", "pump", "r1"))),
                               delta=1e-9 * jitter["total"])


if __name__ == "__main__":
    unittest.main()
