#!/usr/bin/env python3
"""Known-answer tests of the window bench's threshold, bisection and recovery, on written records and
on a window whose thresholds are known.

    python3 tests/benches/test_window.py      (needs make measure)
"""

import contextlib
import importlib.util
import io
import math
import pathlib
import shutil
import sys
import tempfile
import unittest

BENCHES = pathlib.Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import liftick  # noqa: E402
import window  # noqa: E402

# the development script's module, under a name of its own
specification = importlib.util.spec_from_file_location("window_runs", BENCHES / "blocks" / "window.py")
window_runs = importlib.util.module_from_spec(specification)
specification.loader.exec_module(window_runs)

VDD = 1.5
VDDD = 1.2
STEP = 5e-12
RAMP = 20e-12
PULSE = 150e-12
TRIM = 0.58
THRESHOLDS = {"up": 117e-12, "dn": 131e-12}


def level(time, rises, falls, high):
    """A logic level with RAMP-long edges centred on the given times."""
    def ramp(edge):
        return min(max((time - edge + RAMP / 2) / RAMP, 0.0), 1.0)
    return high * (sum(map(ramp, rises)) - sum(map(ramp, falls)))


def window_wave(path, segments, thresholds=THRESHOLDS, trim=TRIM, columns=None):
    """A run's record as the window bench writes it: the PFD's outputs for the segments' skews (up
    leading where a skew is positive), wide after every ref4 falling edge that ends a segment whose
    skew reaches its order's threshold, and one replica update with vtrim at trim."""
    skews, spans = window.layout(segments)
    up_rises, dn_rises, falls = [], [], []
    for cycle, skew in enumerate(skews):
        edge = window.START + cycle * window.REF_PERIOD
        up, dn = edge + max(0.0, -skew), edge + max(0.0, skew)
        up_rises.append(up)
        dn_rises.append(dn)
        falls.append(max(up, dn) + PULSE)
    wide_rises, wide_falls = [], []
    for (skew, _), (_, end) in zip(segments, spans):
        order = "up" if skew > 0 else "dn"
        if abs(skew) >= thresholds[order]:
            wide_rises.append(window.ref4_fall(end) + 0.5e-9)
            wide_falls.append(window.ref4_fall(end + 1) + 0.5e-9)
    update = window.START + window.REF4_DELAY + window.REF4_PERIOD + 0.2e-9
    stop = window.ref4_fall(spans[-1][1]) + window.READ_AFTER + 0.6e-9
    names = columns or ["v(up)", "v(dn)", "v(wide)", "v(xwin.update)", "v(xwin.rramp)", "v(xwin.vtrim)"]
    rows = [" ".join(["time", *names])]
    for index in range(round(stop / STEP) + 1):
        time = index * STEP
        values = {"v(up)": level(time, up_rises, falls, VDD), "v(dn)": level(time, dn_rises, falls, VDD),
                  "v(wide)": level(time, wide_rises, wide_falls, VDDD),
                  "v(xwin.update)": level(time, [update], [update + 0.3e-9], VDD),
                  "v(xwin.rramp)": 0.9, "v(xwin.vtrim)": trim}
        rows.append(f"{time:.12e} " + " ".join(f"{values[name]:.12e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
    return path


class Worse(unittest.TestCase):
    def test_further_from_the_band_in_both_orders(self):
        for pair, wanted in (([98.0, 120.0], 98.0), ([140.0, 153.0], 153.0), ([112.0, 141.0], 141.0),
                             ([97.0, 151.0], 97.0)):
            self.assertEqual(window.worse(pair), wanted)
            self.assertEqual(window.worse(list(reversed(pair))), wanted)

    def test_missing_or_garbled_thresholds_fail(self):
        for bad in ([], [math.nan, 120.0], [120.0, math.nan], [math.inf]):
            with self.assertRaises(liftick.BenchError):
                window.worse(bad)


class Layout(unittest.TestCase):
    def test_cycles_and_spans_of_two_segments(self):
        skews, spans = window.layout([(120e-12, 1), (-130e-12, 1)])
        # the first ref4 period's cycles and those up to its falling edge, then four a period
        self.assertEqual(skews, [120e-12] * 7 + [-130e-12] * 4)
        self.assertEqual(spans, [(0, 1), (1, 2)])
        self.assertLess(window.START + 6 * window.REF_PERIOD, window.ref4_fall(1))
        self.assertGreater(window.START + 7 * window.REF_PERIOD, window.ref4_fall(1))


class Segment(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_window_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def test_difference_and_wide_of_each_order(self):
        wave = window_wave(self.folder / "run.txt", [(120e-12, 1), (-135e-12, 1), (-125e-12, 1)])
        sets, difference = window.read_segment(wave, (0, 1), VDD, VDDD)
        self.assertEqual(sets, [True])
        self.assertAlmostEqual(difference * 1e12, 120, delta=0.01)
        sets, difference = window.read_segment(wave, (1, 2), VDD, VDDD)
        self.assertEqual(sets, [True])
        self.assertAlmostEqual(difference * 1e12, -135, delta=0.01)
        sets, difference = window.read_segment(wave, (2, 3), VDD, VDDD)
        self.assertEqual(sets, [False])
        self.assertAlmostEqual(difference * 1e12, -125, delta=0.01)

    def test_unpaired_edges_fail(self):
        # dn 1.2 ns behind up is no pair
        wave = window_wave(self.folder / "unpaired.txt", [(1.2e-9, 1)])
        with self.assertRaises(liftick.BenchError):
            window.read_segment(wave, (0, 1), VDD, VDDD)

    def test_missing_and_garbled_records_fail(self):
        with self.assertRaises(liftick.BenchError):
            window.read_segment(self.folder / "absent.txt", (0, 1), VDD, VDDD)
        wave = window_wave(self.folder / "garbled.txt", [(120e-12, 1)])
        lines = wave.read_text().split("\n")
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 2)
        wave.write_text("\n".join(lines))
        with self.assertRaises(liftick.BenchError):
            window.read_segment(wave, (0, 1), VDD, VDDD)
        without = window_wave(self.folder / "without.txt", [(120e-12, 1)], columns=["v(up)", "v(dn)"])
        with self.assertRaises(liftick.BenchError):
            window.read_segment(without, (0, 1), VDD, VDDD)


class Run(unittest.TestCase):
    """One run of the bench, its deck written as the record of a window whose thresholds are known."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_window_run_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.segments = []
        deck = window.deck

        def recorded(sources, vdd, vddd, segments, stem, *arguments, **options):
            self.segments.append((stem, segments))
            return deck(sources, vdd, vddd, segments, stem, *arguments, **options)

        def simulated(text, folder, name, minutes=60):
            stem, segments = self.segments[-1]
            window_wave(folder / f"{stem}.txt", segments, trim=TRIM + self.move)
            return ""

        self.move = 0.0
        for module, name, replacement in ((window, "deck", recorded), (liftick, "ngspice", simulated)):
            self.addCleanup(setattr, module, name, getattr(module, name))
            setattr(module, name, replacement)

    def test_orders_read_with_their_signs(self):
        for skews, sets in (({"up": 120e-12, "dn": 135e-12}, {"up": True, "dn": True}),
                            ({"up": 110e-12, "dn": 125e-12}, {"up": False, "dn": False}),
                            ({"up": 125e-12, "dn": 120e-12}, {"up": True, "dn": False})):
            results, trim = window.run("", VDD, VDDD, self.folder, "single", skews, {"vtrim": TRIM})
            for order in window.ORDERS:
                self.assertEqual(results[order][0], sets[order], f"{order} at {skews}")
                self.assertAlmostEqual(results[order][1], skews[order], delta=0.01e-12)
            self.assertAlmostEqual(trim, TRIM, delta=1e-12)

    def test_trim_after_the_first_update(self):
        self.move = 1.5e-3
        _, trim = window.run("", VDD, VDDD, self.folder, "single", {"up": 120e-12, "dn": 135e-12}, {"vtrim": TRIM})
        self.assertAlmostEqual(trim - TRIM, 1.5e-3, delta=1e-12)
        self.assertAlmostEqual(window.restarted("single", trim, {"vtrim": TRIM}), 1.5e-3, delta=1e-12)
        with self.assertRaises(liftick.BenchError):
            window.restarted("single", TRIM - 2.5e-3, {"vtrim": TRIM})


class Bisection(unittest.TestCase):
    """The bisection on a window whose thresholds are known; the difference read at the PFD's outputs
    runs 4 ps under the skew with up leading and 3 ps over it with dn leading."""

    def setUp(self):
        self.runs = []
        self.moves = {}
        self.addCleanup(setattr, window, "run", window.run)
        window.run = self.window_run

    def window_run(self, sources, vdd, vddd, folder, name, skews, state):
        self.runs.append((name, dict(skews)))
        offsets = {"up": -4e-12, "dn": 3e-12}
        results = {order: (skew >= self.thresholds[order], skew + offsets[order]) for order, skew in skews.items()}
        return results, state["vtrim"] + self.moves.get(name, 0.0)

    def bisect(self, thresholds):
        self.thresholds = thresholds
        with contextlib.redirect_stdout(io.StringIO()):
            return window.bisect("", VDD, VDDD, None, {"vtrim": TRIM})

    def test_thresholds_of_both_orders(self):
        found, brackets, _ = self.bisect(THRESHOLDS)
        # up: 128 sets, 112 not, 120 sets, 116 not; dn: 128 not, 144, 136 and 132 set
        self.assertAlmostEqual(found["up"], 116e-12, delta=1e-18)
        self.assertAlmostEqual(found["dn"], 135e-12, delta=1e-18)
        self.assertEqual([round(value * 1e12, 6) for value in brackets["up"]], [116, 120])
        self.assertEqual([round(value * 1e12, 6) for value in brackets["dn"]], [128, 132])
        self.assertEqual(len(self.runs), window.STEPS)

    def test_orders_swapped(self):
        found, _, _ = self.bisect({"up": 131e-12, "dn": 117e-12})
        self.assertAlmostEqual(found["up"], 128e-12, delta=1e-18)
        self.assertAlmostEqual(found["dn"], 123e-12, delta=1e-18)

    def test_bracket_ends(self):
        # 98 ps: every halving sets, so the low end is run and must not set
        found, brackets, _ = self.bisect({"up": 98e-12, "dn": 158e-12})
        self.assertEqual(self.runs[-1], ("ends", {"up": window.SKEW_LOW, "dn": window.SKEW_HIGH}))
        self.assertAlmostEqual(found["up"], 96e-12, delta=1e-18)
        self.assertAlmostEqual(found["dn"], 163e-12, delta=1e-18)
        for thresholds in ({"up": 94e-12, "dn": 131e-12}, {"up": 117e-12, "dn": 165e-12}):
            with self.assertRaises(liftick.BenchError):
                self.bisect(thresholds)

    def test_largest_trim_move_in_both_orders(self):
        for moves, wanted in (({"step0": -1.6e-3, "step3": 1.1e-3}, -1.6e-3), ({"step0": 1.1e-3, "step3": -1.6e-3}, -1.6e-3),
                              ({"step1": 0.4e-3, "step2": 1.9e-3}, 1.9e-3)):
            self.moves = moves
            _, _, move = self.bisect(THRESHOLDS)
            self.assertAlmostEqual(move, wanted, delta=1e-15)
        self.moves = {"step2": 2.5e-3}
        with self.assertRaises(liftick.BenchError):
            self.bisect(THRESHOLDS)


BACK = 1000e-9


class Recovery(unittest.TestCase):
    UPDATES = [BACK + step * 25.6e-9 for step in range(1, 6)]

    def test_time_to_the_last_update_outside(self):
        # outside the 2 % band at the first and third updates: back after the fourth
        for ends in ([0.56, 0.51, 0.53, 0.505, 0.499], [0.51, 0.56, 0.53, 0.505, 0.499]):
            time, first = window.recovered(self.UPDATES, ends, 0.5, 1.0, BACK)
            self.assertAlmostEqual(time, 4 * 25.6e-9, delta=1e-15)
            self.assertAlmostEqual(first, 0.06, delta=1e-12)

    def test_within_from_the_first_update(self):
        time, first = window.recovered(self.UPDATES, [0.515, 0.49, 0.5, 0.5, 0.5], 0.5, 0.8, BACK)
        self.assertAlmostEqual(time, 25.6e-9, delta=1e-15)
        self.assertAlmostEqual(first, 0.015 / 0.8, delta=1e-12)

    def test_still_outside_at_the_end_fails(self):
        with self.assertRaises(liftick.BenchError):
            window.recovered(self.UPDATES, [0.56, 0.5, 0.5, 0.5, 0.53], 0.5, 1.0, BACK)

    def test_missing_or_garbled_updates_fail(self):
        for updates, ends, settled, swing in (([], [], 0.5, 1.0), (self.UPDATES, [0.5] * 4, 0.5, 1.0),
                                              (self.UPDATES, [0.5, math.nan, 0.5, 0.5, 0.5], 0.5, 1.0),
                                              (self.UPDATES, [0.5] * 5, math.nan, 1.0),
                                              (self.UPDATES, [0.5] * 5, 0.5, 0.0)):
            with self.assertRaises(liftick.BenchError):
                window.recovered(updates, ends, settled, swing, BACK)


class Delays(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_window_delays_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def wave(self, delays):
        """up rising every reference cycle, and ulramp falling the given delays after it."""
        edges = [window.START + cycle * window.REF_PERIOD for cycle in range(len(delays))]
        stop = edges[-1] + window.REF_PERIOD
        rows = ["time v(up) v(xwin.ulramp)"]
        for index in range(round(stop / STEP) + 1):
            time = index * STEP
            up = level(time, edges, [edge + 1e-9 for edge in edges], VDD)
            ramp = VDD - level(time, [edge + delay for edge, delay in zip(edges, delays) if delay],
                               [edge + 1.5e-9 for edge, delay in zip(edges, delays) if delay], VDD)
            rows.append(f"{time:.12e} {up:.12e} {ramp:.12e}")
        path = self.folder / "delays.txt"
        path.write_text("\n".join(rows) + "\n")
        return path, edges[0] - 0.1e-9, edges[-1] + 0.1e-9

    def test_mean_delay(self):
        wave, start, stop = self.wave([30e-12, 40e-12, 35e-12, 55e-12])
        self.assertAlmostEqual(window_runs.delays(wave, VDD, start, stop, "up", "ulramp", "fall"), 40e-12,
                               delta=0.01e-12)

    def test_node_that_does_not_follow_fails(self):
        wave, start, stop = self.wave([30e-12, 40e-12, 0.0, 55e-12])
        with self.assertRaises(liftick.BenchError):
            window_runs.delays(wave, VDD, start, stop, "up", "ulramp", "fall")
        with self.assertRaises(liftick.BenchError):
            window_runs.delays(self.folder / "absent.txt", VDD, start, stop, "up", "ulramp", "fall")


if __name__ == "__main__":
    unittest.main()
