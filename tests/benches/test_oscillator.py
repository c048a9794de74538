#!/usr/bin/env python3
"""Known-answer tests of the short oscillator runs' readings, the varactor's capacitance on vctl and
the tank's smallest swing over the bands, on records written in place of the runs.

    python3 tests/benches/test_oscillator.py      (needs make measure)
"""

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import divider  # noqa: E402
import liftick  # noqa: E402
import oscillator  # noqa: E402

START, RAMP, STOP = 2.0e-9, 0.2e-9, 5.0e-9


def varactor_wave(path, capacitance, step, leak=3e-9):
    """The varactor run's record: vctl's source carries its leakage, and out of its positive node
    the charge C step over the ramp of vctl."""
    rows = ["time i(vctlsource)"]
    for index in range(round(STOP / 1e-12) + 1):
        time = index * 1e-12
        current = leak - (capacitance * step / RAMP if START < time < START + RAMP else 0.0)
        rows.append(f"{time:.12e} {current:.12e}")
    path.write_text("\n".join(rows) + "\n")


def tank_wave(path, amplitude):
    """A point run's record: the tank's nodes swinging amplitude a side about 1.4 V at 10 GHz."""
    rows = ["time v(tank_p) v(tank_n)"]
    for index in range(round(oscillator.STOP / 2e-12) + 1):
        time = index * 2e-12
        wave = amplitude * math.sin(2 * math.pi * 10e9 * time + 0.2)
        rows.append(f"{time:.12e} {1.4 + wave:.12e} {1.4 - wave:.12e}")
    path.write_text("\n".join(rows) + "\n")


class Replaced(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_oscillator_"))
        self.addCleanup(shutil.rmtree, self.folder)
        for module, name in ((liftick, "ngspice"), (liftick, "sources_text"), (oscillator, "run")):
            self.addCleanup(setattr, module, name, getattr(module, name))
        liftick.sources_text = lambda *arguments, **options: ""


class Varactor(Replaced):
    def simulated(self, capacitance, step):
        def run(text, folder, name, minutes=60):
            varactor_wave(folder / "varactor_0.txt", capacitance, step)
            return ""
        return run

    def test_known_capacitance(self):
        for capacitance, step in ((2.7e-12, 0.05), (0.9e-12, 0.1)):
            liftick.ngspice = self.simulated(capacitance, step)
            found = oscillator.varactor_capacitance(self.folder, 7, 0.75, step=step)
            self.assertAlmostEqual(found / capacitance, 1, delta=1e-6)

    def test_missing_or_garbled_record_fails(self):
        liftick.ngspice = lambda text, folder, name, minutes=60: ""
        with self.assertRaises(liftick.BenchError):
            oscillator.varactor_capacitance(self.folder, 7, 0.75)
        liftick.ngspice = self.simulated(2.7e-12, 0.05)
        oscillator.varactor_capacitance(self.folder, 7, 0.75)
        path = self.folder / "varactor_0.txt"
        lines = path.read_text().split("\n")
        lines[2100] = lines[2100].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
        liftick.ngspice = lambda text, folder, name, minutes=60: ""
        with self.assertRaises(liftick.BenchError):
            oscillator.varactor_capacitance(self.folder, 7, 0.75)


class TankSwing(Replaced):
    def simulated(self, amplitudes):
        def run(folder, points, stem="point", **options):
            for index, amplitude in enumerate(amplitudes):
                tank_wave(folder / f"{stem}_{index}.txt", amplitude)
            return [10e9] * len(points)
        return run

    def test_smallest_band_wherever_it_lies(self):
        for low in (0, 7, 15):
            amplitudes = [0.30 + 0.01 * band for band in range(16)]
            amplitudes[low] = 0.21
            oscillator.run = self.simulated(amplitudes)
            self.assertAlmostEqual(divider.tank_amplitude(self.folder, "sources"), 0.21, delta=1e-4)

    def test_missing_band_record_fails(self):
        oscillator.run = self.simulated([0.3] * 15)
        with self.assertRaises(liftick.BenchError):
            divider.tank_amplitude(self.folder, "sources")


if __name__ == "__main__":
    unittest.main()
