#!/usr/bin/env python3
"""Known-answer tests of the extraction's reduction.

    python3 tests/layout/test_reduce.py
"""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "layout" / "extracted.spice").read_text()


def devices(text):
    """(model, nodes, parameters) of each device line of a reduced netlist."""
    found = []
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            fields = [word for word in words[1:] if "=" not in word]
            found.append((fields[-1], fields[:-1], dict(word.split("=") for word in words[1:] if "=" in word)))
    return found


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("c"):
            name, first, second, value = line.split()
            found[(first, second)] = float(value)
    return found


class Reduce(unittest.TestCase):
    def setUp(self):
        self.text, self.totals = reduce.reduce(CASE, 0.5e-15)

    def test_fingers_merge_with_their_junctions_by_side(self):
        # X1 is drawn source first: its as must count on the tail side
        mos = [device for device in devices(self.text) if device[0] == "sg13_lv_nmos"]
        tail = [device for device in mos if device[1][1] == "bias"]
        self.assertEqual(len(tail), 1)
        model, nodes, parameters = tail[0]
        self.assertEqual(nodes, ["tail", "bias", "vss", "vss"])
        self.assertEqual(parameters["ng"], "3")
        self.assertAlmostEqual(reduce.value(parameters["w"]), 3e-6)
        self.assertAlmostEqual(reduce.value(parameters["ad"]), 1.3e-12)
        self.assertAlmostEqual(reduce.value(parameters["as"]), 1.1e-12)
        self.assertAlmostEqual(reduce.value(parameters["pd"]), 9e-6)
        self.assertAlmostEqual(reduce.value(parameters["ps"]), 7e-6)

    def test_other_sizes_stay_apart(self):
        mos = [device for device in devices(self.text) if device[0] == "sg13_lv_nmos"]
        self.assertEqual(sorted(device[2]["w"] for device in mos), ["2u", "3u"])

    def test_parallel_units_by_m_and_dummy_dropped(self):
        resistors = [device for device in devices(self.text) if device[0] == "rppd"]
        self.assertEqual(len(resistors), 1)
        self.assertEqual(resistors[0][1], ["vdd", "out", "vss"])
        self.assertEqual(resistors[0][2]["m"], "2")

    def test_couplings_by_threshold(self):
        found = capacitors(self.text)
        # in-out sums to 2.5 fF and stays; in-tail is under 0.5 fF and goes to ground on both nets
        self.assertAlmostEqual(found[("in", "out")], 2.5e-15)
        self.assertNotIn(("in", "tail"), found)
        self.assertAlmostEqual(found[("in", "vss")], 0.3e-15)
        self.assertAlmostEqual(found[("tail", "vss")], 0.3e-15)
        # the resistor body's net is not a node: its coupling lands on out, its own to vss is dropped
        self.assertAlmostEqual(found[("out", "vss")], 4.1e-15)
        self.assertFalse(any("net_" in first + second for first, second in found))

    def test_every_net_keeps_its_capacitance(self):
        self.assertAlmostEqual(self.totals["out"], 6.6e-15)
        self.assertAlmostEqual(self.totals["in"], 2.8e-15)
        self.assertAlmostEqual(self.totals["tail"], 0.3e-15)
        self.assertNotIn("vss", self.totals)

    def test_threshold_in_both_directions(self):
        kept, _ = reduce.reduce(CASE, 0.2e-15)
        self.assertIn(("in", "tail"), capacitors(kept))
        grounded, _ = reduce.reduce(CASE, 3e-15)
        found = capacitors(grounded)
        self.assertNotIn(("in", "out"), found)
        self.assertAlmostEqual(found[("in", "vss")], 2.8e-15)

    def test_missing_or_garbled_input_fails(self):
        bad = [
            "",
            CASE.replace(".ends pair", ""),
            CASE + CASE,
            CASE.replace("Cw2 out vss 4e-15", "Cw2 out vss four"),
            CASE.replace("Cw2 out vss 4e-15", "Cw2 out 4e-15"),
            CASE.replace("X4 vdd", "V4 vdd"),
            CASE.replace("ad=0.3p pd=2u as=0.5p ps=3u w=1u", "w=1u", 1),
        ]
        for text in bad:
            with self.assertRaises(reduce.ReduceError):
                reduce.reduce(text, 0.5e-15)

    def test_command_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(pathlib.Path(folder) / "none"),
                                   "--out", str(pathlib.Path(folder) / "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((pathlib.Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
