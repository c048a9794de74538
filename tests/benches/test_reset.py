#!/usr/bin/env python3
"""Known-answer tests of the reset run's readings, the PFD's reset pulse and the PFD and pump's gain
near lock, on records written in place of the run.

    python3 tests/benches/test_reset.py      (needs make measure)
"""

import bisect
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import loop  # noqa: E402
import reset  # noqa: E402

VDD = 1.5
STEP = 1e-12
RAMP = 10e-12
WIDTH = 100e-12


def level(time, rises, falls):
    """A logic level with RAMP-long edges centred on the given times, each list in order."""
    def risen(edges):
        done = bisect.bisect_left(edges, time - RAMP / 2)
        ramping = edges[done:bisect.bisect_left(edges, time + RAMP / 2)]
        return done + sum((time - edge + RAMP / 2) / RAMP for edge in ramping)
    return VDD * (risen(rises) - risen(falls))


def reset_wave(path, gain, resets, offsets):
    """The reset run's record: up rises on each reference edge and dn on each fb edge, both fall the
    cycle's reset width after the later, and the pump puts gain x (fb's delay) into vctl in a 100 ps
    pulse after the earlier. Cycles past the listed resets take the last."""
    first = 1.0e-9
    cycles = []
    for cycle, offset in enumerate(offsets):
        edge = first + cycle * loop.REF_PERIOD
        up, dn = edge, edge + offset
        end = max(up, dn) + resets[min(cycle, len(resets) - 1)]
        cycles.append((up, dn, end, min(up, dn), gain * offset / WIDTH))
    stop = first + len(offsets) * loop.REF_PERIOD
    rows = ["time v(ref) v(fb) v(up) v(dn) i(vsense)"]
    ups, dns, ends = ([cycle[index] for cycle in cycles] for index in range(3))
    for index in range(round(stop / STEP) + 1):
        time = index * STEP
        _, _, _, start, pulse = cycles[min(max(int((time - first + 0.5e-9) / loop.REF_PERIOD), 0), len(cycles) - 1)]
        current = pulse if start < time - STEP / 2 <= start + WIDTH else 0.0
        rows.append(f"{time:.12e} 0 0 {level(time, ups, ends):.12e} {level(time, dns, ends):.12e} {current:.12e}")
    path.write_text("\n".join(rows) + "\n")


class ResetPulse(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_reset_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(setattr, liftick, "ngspice", liftick.ngspice)
        liftick.ngspice = self.simulated
        self.log = f"Doing analysis at TEMP = {liftick.temperature():f}\n"

    def simulated(self, text, folder, name, minutes=60):
        offsets = reset.reset_offsets() if self.gain is not None else list(reset.RESET_OFFSETS)
        reset_wave(folder / f"{name}.txt", self.gain or 0.0, self.resets, offsets)
        return self.log

    def pulse(self, gain, resets, with_gain=True):
        self.gain, self.resets = gain, resets
        return reset.reset_pulse(self.folder, "", 0.75, gain=with_gain)

    def test_pulses_and_gain(self):
        # the first cycle is not counted; then 120, 130 and 140 ps, or the other way round
        for resets in ([90e-12, 120e-12, 130e-12, 140e-12], [90e-12, 140e-12, 130e-12, 120e-12]):
            found = self.pulse(560e-6, resets)
            self.assertEqual(found["reset_count"], 3)
            self.assertAlmostEqual(found["reset_mean"] * 1e12, 130, delta=0.01)
            self.assertAlmostEqual(found["reset_min"] * 1e12, 120, delta=0.01)
            self.assertAlmostEqual(found["reset_max"] * 1e12, 140, delta=0.01)
            self.assertAlmostEqual(found["gain"] * 1e6, 560, delta=0.5)

    def test_pulses_without_gain(self):
        self.gain = None
        self.resets = [125e-12]
        found = reset.reset_pulse(self.folder, "", 0.75, gain=False)
        self.assertAlmostEqual(found["reset_mean"] * 1e12, 125, delta=0.01)
        self.assertNotIn("gain", found)

    def test_reversed_or_dead_pump_fails(self):
        for gain in (-560e-6, 0.0):
            with self.assertRaises(liftick.BenchError):
                self.pulse(gain, [125e-12])

    def test_wrong_temperature_or_missing_record_fails(self):
        self.log = "Doing analysis at TEMP = -40.000000\n"
        with self.assertRaises(liftick.BenchError):
            self.pulse(560e-6, [125e-12])
        self.log = f"Doing analysis at TEMP = {liftick.temperature():f}\n"
        (self.folder / "reset.txt").unlink()
        liftick.ngspice = lambda text, folder, name, minutes=60: self.log
        with self.assertRaises(liftick.BenchError):
            self.pulse(560e-6, [125e-12])


if __name__ == "__main__":
    unittest.main()
