#!/usr/bin/env python3
"""Known-answer tests of the DC runs' readings, the pump's currents and the leakage on vctl, on sweeps
written in place of the runs.

    python3 tests/benches/test_dc.py      (needs make measure)
"""

import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import dc  # noqa: E402
import liftick  # noqa: E402


def sweep(path, current):
    """A DC sweep of vctl over dc.SWEEP as wrdata writes it, with the holding source's current."""
    start, stop, step = dc.SWEEP
    points = [start + index * step for index in range(round((stop - start) / step) + 1)]
    path.write_text("v-sweep i(vhold)\n" + "".join(f"{vctl:.12e} {current(vctl):.12e}\n" for vctl in points))


class Currents(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_dc_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(setattr, liftick, "ngspice", liftick.ngspice)
        liftick.ngspice = self.simulated
        # the holding source's current is counted into vctl: up pushes in, down pulls out
        self.up = lambda vctl: 420e-6 - 40e-6 * vctl
        self.down = lambda vctl: -(380e-6 + 40e-6 * vctl)
        self.leak = lambda vctl: 2e-12 * (vctl - 0.75)
        self.temperature = liftick.temperature()

    def simulated(self, text, folder, name, minutes=60):
        runs = {"pump": 2, "leak": 1}[name]
        if name == "pump":
            sweep(folder / "pump_up.txt", self.up)
            sweep(folder / "pump_down.txt", self.down)
        else:
            sweep(folder / "leak.txt", self.leak)
        return f"Doing analysis at TEMP = {self.temperature:f}\n" * runs

    def test_currents_into_vctl(self):
        figures = dc.currents(self.folder, "")
        self.assertEqual([point for point, _, _ in figures["pump"]], list(dc.PUMP_POINTS))
        for vctl, up, down in figures["pump"]:
            self.assertAlmostEqual(up, 420e-6 - 40e-6 * vctl, delta=1e-15)
            self.assertAlmostEqual(down, 380e-6 + 40e-6 * vctl, delta=1e-15)
        for vctl, leak in figures["leak"]:
            self.assertAlmostEqual(leak, 2e-12 * (vctl - 0.75), delta=1e-21)

    def test_dead_or_reversed_pump_fails(self):
        for up, down in ((lambda vctl: 0.0, self.down), (self.up, lambda vctl: 0.5e-6),
                         (lambda vctl: -400e-6, lambda vctl: 400e-6)):
            self.up, self.down = up, down
            with self.assertRaises(liftick.BenchError):
                dc.currents(self.folder, "")

    def test_missing_or_garbled_sweep_fails(self):
        self.temperature = -40.0
        with self.assertRaises(liftick.BenchError):
            dc.currents(self.folder, "")
        self.temperature = liftick.temperature()
        dc.currents(self.folder, "")
        path = self.folder / "pump_down.txt"
        lines = path.read_text().split("\n")
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines))
        liftick.ngspice = lambda text, folder, name, minutes=60: f"Doing analysis at TEMP = {self.temperature:f}\n" * {
            "pump": 2, "leak": 1}[name]
        with self.assertRaises(liftick.BenchError):
            dc.currents(self.folder, "")
        path.unlink()
        with self.assertRaises(liftick.BenchError):
            dc.currents(self.folder, "")


if __name__ == "__main__":
    unittest.main()
