#!/usr/bin/env python3
"""Known-answer tests of the pump and pump match benches' readings, on written waveforms.

    python3 tests/benches/test_pump.py      (needs make measure)
"""

import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import pump  # noqa: E402
import pump_match  # noqa: E402

VDD = 1.5
STEP = 1e-12
WIDTH = 100e-12
DELAY = 50e-12


def phase_wave(path, gain, zero, reset=(140e-12, 120e-12), settle=pump.SETTLE, judged=pump.JUDGED):
    """A phase run's record on a 1 ps grid: each cycle puts gain x (delay - zero) onto vctl in a
    100 ps pulse after its ref edge, and the later output's pulse lasts reset[0] with fb late and
    reset[1] with fb early."""
    skews = pump.skews(settle, judged)
    stop = pump.START + (len(skews) - 0.5) * pump.REF_PERIOD
    cycles = []
    for cycle, skew in enumerate(skews):
        edge = pump.START + cycle * pump.REF_PERIOD
        later = reset[0] if skew > 0 else reset[1]
        up = edge + DELAY + max(0.0, -skew)
        down = edge + DELAY + max(0.0, skew)
        end = max(up, down) + later
        cycles.append((edge, gain * (skew - zero) / WIDTH, (up, end), (down, end)))

    lines = ["time " + " ".join(pump.PROBES)]
    for index in range(round(stop / STEP) + 1):
        time = index * STEP
        row = [0.0, 0.0, 0.0, 0.0, 0.0]
        for edge, current, up, down in cycles:
            # a small offset keeps each rise and fall inside one grid step
            if edge < time - STEP / 2 <= edge + WIDTH:
                row[4] = current
            if up[0] < time - STEP / 2 <= up[1]:
                row[2] = VDD
            if down[0] < time - STEP / 2 <= down[1]:
                row[3] = VDD
        lines.append(f"{time:.12e} " + " ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


class Offset(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_pump_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def reading(self, gain, zero):
        return pump.offset(pump.charges(phase_wave(self.folder / "phase.txt", gain, zero)))

    def test_known_delay_and_gain(self):
        for zero in (-17e-12, 8e-12):
            found, gain = self.reading(650e-6, zero)
            self.assertAlmostEqual(found * 1e12, zero * 1e12, delta=0.05)
            self.assertAlmostEqual(gain * 1e6, 650, delta=0.5)
            self.assertTrue(pump.working(gain))

    def test_reversed_and_dead(self):
        found, gain = self.reading(-650e-6, 5e-12)
        self.assertIsNone(found)
        self.assertFalse(pump.working(gain))
        for weak in (20e-6, 150e-6):
            _, gain = self.reading(weak, 5e-12)
            self.assertFalse(pump.working(gain))

    def test_windows_follow_the_groups(self):
        spans = pump.windows()
        self.assertLess(spans[1][1], spans[-1][0] + 1e-15)
        self.assertAlmostEqual(spans[1][1] - spans[1][0], pump.JUDGED * pump.REF_PERIOD, delta=1e-15)
        self.assertEqual(pump.skews().count(pump.SKEW), pump.SETTLE + pump.JUDGED)

    def test_missing_and_garbled(self):
        with self.assertRaises(liftick.BenchError):
            pump.charges(self.folder / "absent.txt")
        wave = phase_wave(self.folder / "garbled.txt", 650e-6, 5e-12)
        lines = wave.read_text().split("\n")
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        wave.write_text("\n".join(lines))
        with self.assertRaises(liftick.BenchError):
            pump.charges(wave)


class ZeroCharge(unittest.TestCase):
    """The bench's phase runs, each end's record written in place of the run."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_pump_zero_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(setattr, liftick, "ngspice", liftick.ngspice)
        liftick.ngspice = self.simulated

    def simulated(self, text, folder, name, minutes=60):
        for index, (gain, zero) in enumerate(self.ends):
            phase_wave(folder / f"phase_{index}.txt", gain, zero)
        return ""

    def test_each_end_its_own(self):
        self.ends = [(650e-6, -17e-12), (560e-6, 8e-12)]
        delays = pump.zero_charge_delays(self.folder, "", VDD, 1.2)
        self.assertEqual(sorted(delays), sorted(pump.ENDS))
        for vctl, (gain, zero) in zip(pump.ENDS, self.ends):
            self.assertAlmostEqual(delays[vctl][0] * 1e12, zero * 1e12, delta=0.05)
            self.assertAlmostEqual(delays[vctl][1] * 1e6, gain * 1e6, delta=0.5)

    def test_reversed_or_dead_end_fails(self):
        for ends in ([(650e-6, -17e-12), (-560e-6, 8e-12)], [(100e-6, -17e-12), (560e-6, 8e-12)]):
            self.ends = ends
            with self.assertRaises(liftick.BenchError):
                pump.zero_charge_delays(self.folder, "", VDD, 1.2)


class Pulses(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_pump_match_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def test_reset_pulse_of_the_later_input(self):
        for reset in ((140e-12, 120e-12), (120e-12, 140e-12)):
            wave = phase_wave(self.folder / "phase.txt", 650e-6, 5e-12, reset)
            spans = pump.windows()
            late = pump_match.pulse_widths(wave, "v(dn)", VDD, *spans[1], pump.JUDGED)
            early = pump_match.pulse_widths(wave, "v(up)", VDD, *spans[-1], pump.JUDGED)
            self.assertAlmostEqual(max(late) * 1e12, reset[0] * 1e12, delta=1.5)
            self.assertAlmostEqual(max(early) * 1e12, reset[1] * 1e12, delta=1.5)

    def test_bench_reading(self):
        for index, (gain, zero) in enumerate([(650e-6, 5e-12), (560e-6, -20e-12)]):
            phase_wave(self.folder / f"phase_{index}.txt", gain, zero, (150e-12 - index * 40e-12, 110e-12),
                       pump_match.SETTLE, pump_match.JUDGED)
        (low, low_gain, low_pulses), (high, high_gain, high_pulses) = pump_match.phase_figures(self.folder, VDD)
        self.assertEqual((low, high), pump.ENDS)
        self.assertAlmostEqual(low_gain * 1e6, 650, delta=0.5)
        self.assertAlmostEqual(high_gain * 1e6, 560, delta=0.5)
        self.assertEqual(len(low_pulses), 2 * pump_match.JUDGED)
        self.assertEqual([round(width * 1e12) for width in low_pulses], [150] * pump_match.JUDGED + [110] * pump_match.JUDGED)
        self.assertEqual([round(width * 1e12) for width in high_pulses], [110] * (2 * pump_match.JUDGED))

    def test_wrong_count_fails(self):
        wave = phase_wave(self.folder / "phase.txt", 650e-6, 5e-12)
        with self.assertRaises(liftick.BenchError):
            pump_match.pulse_widths(wave, "v(dn)", VDD, *pump.windows()[1], pump.JUDGED + 1)


class Sweep(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_pump_sweep_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def sweep(self, rows, header="v(v-sweep) i(vhold)"):
        path = self.folder / "sweep.txt"
        path.write_text("\n".join([header, *rows]) + "\n")
        return path

    def test_points(self):
        count = round((pump.ENDS[1] - pump.ENDS[0]) / pump_match.SWEEP_STEP) + 1
        rows = [f"{pump.ENDS[0] + index * pump_match.SWEEP_STEP:.4f} {4e-4 + index * 1e-6:.6e}" for index in range(count)]
        read = pump_match.read_sweep(self.sweep(rows))
        self.assertEqual(len(read), count)
        self.assertAlmostEqual(read[-1][1], 4e-4 + (count - 1) * 1e-6)
        with self.assertRaises(liftick.BenchError):
            pump_match.read_sweep(self.sweep(rows[:-1]))
        with self.assertRaises(liftick.BenchError):
            pump_match.read_sweep(self.sweep([*rows[:3], "0.45 4.0e-4 7", *rows[4:]]))
        with self.assertRaises(liftick.BenchError):
            pump_match.read_sweep(self.sweep([*rows[:3], "0.45 4.O0e-4", *rows[4:]]))
        with self.assertRaises(liftick.BenchError):
            pump_match.read_sweep(self.sweep(rows, header="v(v-sweep) i(vother)"))
        with self.assertRaises(liftick.BenchError):
            pump_match.read_sweep(self.sweep([*rows[:3], "0.45 nan", *rows[4:]]))


def sweeps(up, down, off):
    """Sweeps as read_sweep gives them: up into vctl, down out of it, and the leakage, at 0.3 V on."""
    points = [round(0.3 + 0.45 * index, 2) for index in range(len(up))]
    return {"up": list(zip(points, up)), "down": list(zip(points, [-current for current in down])),
            "off": list(zip(points, off))}


class Currents(unittest.TestCase):
    def test_known_mismatch_in_both_orders(self):
        # 410 against 390 uA is 5 % of their mean; the other points match within 1 %
        up, down = [400e-6, 402e-6, 410e-6], [400e-6, 399e-6, 390e-6]
        for order in (1, -1):
            figures, broken = pump_match.sweep_figures(sweeps(up[::order], down[::order], [1e-12, -3e-12, 2e-12]))
            self.assertIsNone(broken)
            self.assertAlmostEqual(figures["match_pct"], 5.0, delta=1e-9)
            self.assertAlmostEqual(figures["up_min"], 400e-6, delta=1e-15)
            self.assertAlmostEqual(figures["up_max"], 410e-6, delta=1e-15)
            self.assertAlmostEqual(figures["down_min"], 390e-6, delta=1e-15)
            self.assertAlmostEqual(figures["down_max"], 400e-6, delta=1e-15)
            self.assertAlmostEqual(figures["leak"], 3e-12, delta=1e-18)

    def test_mismatch_of_each_sign(self):
        # down over up by 10 uA at one end and up over down by 6 uA at the other
        figures, _ = pump_match.sweep_figures(sweeps([395e-6, 403e-6], [405e-6, 397e-6], [0.0, 0.0]))
        self.assertAlmostEqual(figures["match_pct"], 2.5, delta=1e-9)

    def test_weak_side_gives_no_match(self):
        for up, down in (([400e-6, 90e-6], [400e-6, 400e-6]), ([400e-6, 400e-6], [80e-6, 400e-6])):
            figures, broken = pump_match.sweep_figures(sweeps(up, down, [0.0, 0.0]))
            self.assertNotIn("match_pct", figures)
            self.assertIn("quarter of Icp", broken)

    def test_missing_or_unpaired_sweeps_fail(self):
        good = sweeps([400e-6, 400e-6], [400e-6, 400e-6], [0.0, 0.0])
        for name in ("up", "down", "off"):
            with self.assertRaises(liftick.BenchError):
                pump_match.sweep_figures({**good, name: []})
        shifted = {**good, "down": [(vctl + 0.05, current) for vctl, current in good["down"]]}
        with self.assertRaises(liftick.BenchError):
            pump_match.sweep_figures(shifted)


if __name__ == "__main__":
    unittest.main()
