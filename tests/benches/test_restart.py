#!/usr/bin/env python3
"""Known-answer tests of the divider's restart latency from its edges.

    python3 tests/benches/test_restart.py
"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import restart  # noqa: E402

REFERENCE = 3.5e-9
FREQUENCY = 10e9
PERIOD = restart.DIVIDE / FREQUENCY


class Counted(unittest.TestCase):
    def test_latency_to_the_first_edge(self):
        for latency in (3.2e-9, 3.6e-9):
            edges = [REFERENCE + latency + cycle * PERIOD for cycle in range(3)]
            self.assertAlmostEqual(restart.counted(REFERENCE, edges, 8e-9, FREQUENCY), latency, delta=1e-18)

    def test_period_within_its_tolerance(self):
        for share in (0.95, 1.08):
            edges = [REFERENCE + 3.3e-9, REFERENCE + 3.3e-9 + share * PERIOD]
            self.assertAlmostEqual(restart.counted(REFERENCE, edges, 8e-9, FREQUENCY), 3.3e-9, delta=1e-18)

    def test_chain_that_drops_or_adds_edges_fails(self):
        # every other edge lost doubles the period, an edge too many halves it
        for share in (2.0, 0.5, 0.85):
            with self.assertRaises(liftick.BenchError):
                restart.counted(REFERENCE, [REFERENCE + 3.3e-9, REFERENCE + 3.3e-9 + share * PERIOD], 8e-9, FREQUENCY)

    def test_missing_edges_fail(self):
        for edges in ([], [REFERENCE + 3.3e-9]):
            with self.assertRaises(liftick.BenchError):
                restart.counted(REFERENCE, edges, 8e-9, FREQUENCY)


if __name__ == "__main__":
    unittest.main()
