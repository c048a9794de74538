#!/usr/bin/env python3
"""Known-answer tests of the vco_hot bench's band order count.

    python3 tests/benches/test_vco.py
"""

import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import vco  # noqa: E402


class OrderErrors(unittest.TestCase):
    def test_falling_codes_count_none(self):
        self.assertEqual(vco.order_errors([12.0e9, 11.5e9, 11.1e9, 10.2e9]), 0)

    def test_swapped_pair_counts_once(self):
        # codes 1 and 2 swapped, as when two band bits are crossed
        self.assertEqual(vco.order_errors([12.0e9, 11.1e9, 11.5e9, 10.2e9]), 1)

    def test_both_directions(self):
        rising = [10.0e9, 10.5e9, 11.0e9]
        self.assertEqual(vco.order_errors(rising), 2)
        self.assertEqual(vco.order_errors(list(reversed(rising))), 0)

    def test_equal_codes_are_out_of_order(self):
        self.assertEqual(vco.order_errors([11.0e9, 11.0e9, 10.0e9]), 1)

    def test_missing_or_garbled_input_fails(self):
        for bad in ([], [11.0e9], [11.0e9, math.nan], [11.0e9, -1.0], [11.0e9, 0.0]):
            with self.assertRaises(liftick.BenchError):
                vco.order_errors(bad)


if __name__ == "__main__":
    unittest.main()
