#!/usr/bin/env python3
"""Known-answer tests of the tuning tables' readings: the lock point on a curve, the band that the
search leaves, the codes it can leave and the tables carried to another temperature.

    python3 tests/benches/test_tuning.py
"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import tuning  # noqa: E402

TARGET = tuning.TARGET


def table(centre, step=150e6, gain=600e6, levels=tuning.BAND_POINTS):
    """Every code's f(vctl): code c at centre - c step at 0.75 V, rising by gain a volt."""
    return {code: [(vctl, centre - code * step + gain * (vctl - 0.75)) for vctl in levels] for code in tuning.CODES}


class LockVoltage(unittest.TestCase):
    def test_target_on_a_rising_curve(self):
        curve = [(0.3, 9.6e9), (0.75, 9.9e9), (1.2, 10.2e9)]
        self.assertAlmostEqual(tuning.lock_voltage(curve), 0.9, delta=1e-12)

    def test_target_on_a_falling_curve(self):
        curve = [(0.3, 10.4e9), (0.75, 10.1e9), (1.2, 9.95e9)]
        self.assertAlmostEqual(tuning.lock_voltage(curve), 0.75 + 0.45 * 0.1 / 0.15, delta=1e-12)

    def test_nearer_end_off_the_curve(self):
        low = [(0.3, 9.3e9), (0.75, 9.5e9), (1.2, 9.8e9)]
        high = [(0.3, 10.2e9), (0.75, 10.5e9), (1.2, 10.7e9)]
        self.assertEqual(tuning.lock_voltage(low), 1.2)
        self.assertEqual(tuning.lock_voltage(high), 0.3)
        self.assertEqual(tuning.lock_voltage([(0.3, 9.8e9), (0.75, 9.5e9), (1.2, 9.3e9)]), 0.3)


class Search(unittest.TestCase):
    def test_nearest_code_at_vmid(self):
        # code c at 0.75 V is 10.6 GHz - 150 MHz c: code 4 is 10.0 GHz
        self.assertEqual(tuning.lock_point(table(10.6e9), 0.75), (4, 0.75))
        # at 0.6 V every code is 90 MHz lower: code 3 at 10.06 GHz is nearest, and reaches 10 GHz at 0.5 V
        code, vctl = tuning.lock_point(table(10.6e9), 0.6)
        self.assertEqual(code, 3)
        self.assertAlmostEqual(vctl, 0.5, delta=1e-9)
        self.assertEqual(tuning.lock_point(table(TARGET + 14 * 150e6), 0.75)[0], 14)
        self.assertEqual(tuning.lock_point(table(TARGET + 1 * 150e6), 0.75)[0], 1)

    def test_codes_the_search_can_leave(self):
        # 32 times 304.7 to 320.3 MHz, with 3 counts of 1024 either way: 9.7218 to 10.2796 GHz;
        # codes 3 to 6 lie at 10.15, 10.0, 9.85 and 9.7 GHz, code 2's half step reaches 10.225 GHz
        # and code 7's 9.625 GHz
        self.assertEqual(tuning.search_codes(table(10.6e9), 0.75), [2, 3, 4, 5, 6])
        self.assertEqual(tuning.search_codes(table(10.6e9, step=400e6), 0.75), [1, 2])

    def test_bad_tables_fail(self):
        good = table(10.6e9)
        tuning.check_bands(good, list(tuning.CODES), "band", tuning.BAND_POINTS)
        missing = {**good, 5: good[5][:2]}
        flat = {**good, 5: [(vctl, 10e9) for vctl, _ in good[5]]}
        swapped = {**good, 5: good[6], 6: good[5]}
        for bad in (missing, flat, swapped, {code: good[code] for code in range(15)}):
            with self.assertRaises(liftick.BenchError):
                tuning.check_bands(bad, list(tuning.CODES), "band", tuning.BAND_POINTS)


class Carried(unittest.TestCase):
    def test_codes_without_rows_take_the_nearest_ratio(self):
        corner = table(10.6e9)
        # codes 4 and 9 measured 1 % and 2 % lower
        rows = {4: [(v, 0.99 * f) for v, f in corner[4]], 9: [(v, 0.98 * f) for v, f in corner[9]]}
        moved = tuning.carried(corner, rows)
        for code, ratio in ((0, 0.99), (6, 0.99), (7, 0.98), (15, 0.98), (4, 0.99), (9, 0.98)):
            for (vctl, f), (_, g) in zip(corner[code], moved[code]):
                self.assertAlmostEqual(g / f, ratio, delta=1e-12, msg=f"code {code} at {vctl} V")


if __name__ == "__main__":
    unittest.main()
