#!/usr/bin/env python3
"""Known-answer tests of the spur bench's oscillator gain and spur.

    python3 tests/benches/test_spur.py
"""

import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import pump  # noqa: E402
import spur  # noqa: E402

# 400 MHz/V from 0.3 to 0.5 V, 600 MHz/V to 0.75 V, 200 MHz/V to 1.2 V
CURVE = [(0.3, 9.50e9), (0.5, 9.58e9), (0.75, 9.73e9), (1.2, 9.82e9)]


class Slope(unittest.TestCase):
    def test_segment_of_each_point(self):
        for vctl, gain in ((0.4, 400e6), (0.6, 600e6), (1.0, 200e6)):
            self.assertAlmostEqual(spur.slope(CURVE, vctl) / gain, 1, delta=1e-9)

    def test_rows_in_any_order(self):
        self.assertAlmostEqual(spur.slope(list(reversed(CURVE)), 0.6) / 600e6, 1, delta=1e-9)

    def test_end_segments_carried_past_the_curve(self):
        self.assertAlmostEqual(spur.slope(CURVE, 0.2) / 400e6, 1, delta=1e-9)
        self.assertAlmostEqual(spur.slope(CURVE, 1.3) / 200e6, 1, delta=1e-9)

    def test_falling_curve_gives_its_size(self):
        falling = [(vctl, 20e9 - f) for vctl, f in CURVE]
        self.assertAlmostEqual(spur.slope(falling, 0.6) / 600e6, 1, delta=1e-9)

    def test_missing_or_garbled_curve_fails(self):
        for bad in ([], [(0.75, 9.7e9)], [(0.3, 9.5e9), (0.3, 9.6e9)], [(0.3, 9.5e9), (0.75, math.nan)]):
            with self.assertRaises(liftick.BenchError):
                spur.slope(bad, 0.5)


class Spur(unittest.TestCase):
    def test_known_spur(self):
        # 1 GHz/V and 10 uV at 312.5 MHz: beta = 3.2e-5, a sideband of beta / 2, -95.92 dBc
        self.assertAlmostEqual(spur.spur_dbc(1e9, 0.5e9, 10e-6), 20 * math.log10(1.6e-5), delta=1e-9)
        self.assertAlmostEqual(pump.REF_PERIOD, 3.2e-9, delta=1e-21)

    def test_larger_gain_in_both_orders(self):
        self.assertAlmostEqual(spur.spur_dbc(300e6, 900e6, 20e-6), spur.spur_dbc(900e6, 1e6, 20e-6), delta=1e-12)
        self.assertAlmostEqual(spur.spur_dbc(900e6, 300e6, 20e-6) - spur.spur_dbc(300e6, 300e6, 20e-6),
                               20 * math.log10(3), delta=1e-9)

    def test_ripple_twice_is_six_db(self):
        self.assertAlmostEqual(spur.spur_dbc(1e9, 1e9, 20e-6) - spur.spur_dbc(1e9, 1e9, 10e-6),
                               20 * math.log10(2), delta=1e-9)

    def test_missing_or_garbled_inputs_fail(self):
        for gain_lock, gain_end, ripple in ((1e9, 1e9, 0.0), (1e9, 1e9, math.nan), (0.0, 0.0, 10e-6),
                                            (math.nan, math.nan, 10e-6), (1e9, 1e9, -10e-6), (math.inf, 1e9, 1e-6)):
            with self.assertRaises(liftick.BenchError):
                spur.spur_dbc(gain_lock, gain_end, ripple)

    def test_judged_span_holds_whole_periods(self):
        start, stop = spur.judged_span()
        periods = (stop - start) / pump.REF_PERIOD
        self.assertAlmostEqual(periods, spur.JUDGED_CYCLES, delta=1e-9)
        self.assertAlmostEqual(start, spur.START + (spur.SETTLE_CYCLES - 0.5) * pump.REF_PERIOD, delta=1e-18)


if __name__ == "__main__":
    unittest.main()
