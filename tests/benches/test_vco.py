#!/usr/bin/env python3
"""Known-answer tests of the vco benches' readings: the band order count, the lock point, the
varactor's forward current, the bias sinks and their margins, the tracking, the supply pushing and
the small-signal run's reading, on records written in place of the runs.

    python3 tests/benches/test_vco.py
"""

import cmath
import math
import pathlib
import re
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import tuning  # noqa: E402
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


def tuning_table(levels=(0.0, 0.3, 0.75, 1.2, 1.5)):
    """Every code at the levels: code c at 11.2 GHz less c 150 MHz at 0.75 V, rising 600 MHz a volt.
    At vmid 0.63 V code 8 lies nearest 10 GHz, which it reaches at 0.75 V."""
    points = [(code, vctl) for code in tuning.CODES for vctl in levels]
    return points, [11.2e9 - code * 150e6 + 600e6 * (vctl - 0.75) for code, vctl in points]


class LockPoint(unittest.TestCase):
    def test_band_and_vctl_of_the_target_in_either_order(self):
        # at 1.0 V code 9 sits at 10 GHz
        points, frequencies = tuning_table()
        for vmid, band, vctl in ((0.63, 8, 0.75), (1.0, 9, 1.0)):
            for order in (1, -1):
                found = vco.lock_point(points[::order], frequencies[::order], vmid)
                self.assertEqual(found[0], band)
                self.assertAlmostEqual(found[1], vctl, delta=1e-9)

    def test_missing_band_fails(self):
        points, frequencies = tuning_table()
        with self.assertRaises(liftick.BenchError):
            vco.lock_point(points[5:], frequencies[5:], 0.63)
        with self.assertRaises(liftick.BenchError):
            vco.lock_point(points, frequencies[1:], 0.63)


class ForwardCurrent(unittest.TestCase):
    def test_largest_at_its_level_in_both_orders(self):
        points = [(band, vctl) for band in range(3) for vctl in (0.0, 0.3)]
        currents = [6e-6, 1e-9, 2e-6, 5e-9, 9e-6, -1e-9]
        self.assertEqual(vco.forward_current(points, currents, 0.3), 5e-9)
        self.assertEqual(vco.forward_current(points, currents, 0.0), 9e-6)
        self.assertEqual(vco.forward_current(list(reversed(points)), list(reversed(currents)), 0.3), 5e-9)

    def test_missing_or_garbled_level_fails(self):
        points = [(0, 0.0), (0, 0.3)]
        for currents, level in (([1e-6, 1e-9], 0.75), ([1e-6, math.nan], 0.3), ([1e-6], 0.3)):
            with self.assertRaises(liftick.BenchError):
                vco.forward_current(points, currents, level)


SINKS = """.subckt block in out ibias b0 en vdda vss
* mirror diode, its sinks, a degenerated sink and a band leg behind its switch
xdiode ibias ibias vss vss sg13_lv_nmos w=1u l=1u
xsink out ibias vss vss sg13_lv_nmos w=1u l=1u
+ m=4
xdegen out ibias foot vss sg13_lv_nmos w=1u l=1u
xrfoot foot vss vss rppd w=1u l=2u
xleg leg ibias vss vss sg13_lv_nmos w=1u l=1u
xlegsw out b0 leg vss sg13_lv_nmos w=1u l=0.13u
* a switch to the rail, a capacitor, an input pair device and an inverter
xoff out enb vss vss sg13_lv_nmos w=1u l=0.13u
xcap vss ibias vss vss sg13_lv_nmos w=10u l=10u
xinput out in tail vss sg13_lv_nmos w=1u l=1u
xinvn inv in vss vss sg13_lv_nmos w=1u l=0.13u
xinvp inv in vdda vdda sg13_lv_pmos w=2u l=0.13u
* pmos mirror and its source
xpdiode pg pg vdda vdda sg13_lv_pmos w=2u l=1u
xpsource out pg vdda vdda sg13_lv_pmos w=2u l=1u
.ends block
"""


class BiasSinks(unittest.TestCase):
    def test_rule_picks_sinks_and_sources(self):
        self.assertEqual(vco.bias_sinks(SINKS), ["xsink", "xdegen", "xleg", "xpsource"])

    def test_renamed_devices_are_followed(self):
        renamed = SINKS.replace("xsink ", "xmtail ").replace("ibias", "nb")
        self.assertEqual(vco.bias_sinks(renamed), ["xmtail", "xdegen", "xleg", "xpsource"])

    def test_a_netlist_without_sinks_gives_none(self):
        self.assertEqual(vco.bias_sinks(".subckt empty a vss\nxr a vss vss rppd w=1u l=2u\n.ends\n"), [])


class SinkMargins(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        sinks = {"xmtail": (0.46, 0.215, 1.8e-3), "xmvsink": (0.245, 0.248, 19e-6),
                 "xrefsrc": (-0.75, -0.19, -20e-6)}
        for order in (list(sinks), list(reversed(list(sinks)))):
            margins, off, least = vco.sink_margins({name: sinks[name] for name in order})
            self.assertEqual(least[0], "xmvsink")
            self.assertAlmostEqual(least[1], -0.003, delta=1e-12)
            self.assertAlmostEqual(margins["xrefsrc"], 0.56, delta=1e-12)
            self.assertEqual(off, [])

    def test_switched_off_leg_is_left_out(self):
        margins, off, least = vco.sink_margins({"xmleg0": (2e-8, 0.215, 1.6e-11), "xmtail": (0.46, 0.215, 1.8e-3)})
        self.assertEqual(off, ["xmleg0"])
        self.assertEqual(least[0], "xmtail")
        self.assertAlmostEqual(least[1], 0.245, delta=1e-12)

    def test_missing_or_garbled_sinks_fail(self):
        for bad in ({}, {"xm": (0.4, math.nan, 1e-3)}, {"xm": (0.4, 0.0, 1e-3)}, {"xm": (0.4, 0.2, 1e-9)}):
            with self.assertRaises(liftick.BenchError):
                vco.sink_margins(bad)


class Tracking(unittest.TestCase):
    def test_known_share(self):
        self.assertAlmostEqual(vco.tracking(1.0, 0.002), 0.998, delta=1e-12)
        # the bases moving against vctl add to the junctions' move
        self.assertAlmostEqual(vco.tracking(1.0, -0.002), 1.002, delta=1e-12)
        self.assertAlmostEqual(vco.tracking(2.0j, 0.16j), 0.92, delta=1e-12)
        self.assertAlmostEqual(vco.tracking(1.0, 0.1j), abs(1 - 0.1j), delta=1e-12)

    def test_still_or_garbled_vctl_fails(self):
        for vctl, bases in ((0.0, 0.1), (math.nan, 0.1), (1.0, complex(math.nan, 0))):
            with self.assertRaises(liftick.BenchError):
                vco.tracking(vctl, bases)


SENSITIVITIES = {"bases_hz_v": -360e6, "vtc_hz_v": 125e6, "tail_hz_a": 23e9}


class Pushing(unittest.TestCase):
    def test_known_sum_and_paths(self):
        # 0.02 V, 0.1 V and 1 mA per volt: -7.2, 12.5 and 23 MHz/V, 28.3 MHz/V in all
        total, paths = vco.pushing({"bases": 0.02, "vtc": 0.1, "tail": 1e-3}, SENSITIVITIES)
        self.assertAlmostEqual(total, 28.3e6, delta=1)
        self.assertAlmostEqual(paths["bases"], 7.2e6, delta=1)
        self.assertAlmostEqual(paths["vtc"], 12.5e6, delta=1)
        self.assertAlmostEqual(paths["tail"], 23e6, delta=1)

    def test_phase_of_each_response_counts(self):
        # the tail's move a quarter period late: 5.3 and 23 MHz/V in quadrature
        total, _ = vco.pushing({"bases": 0.02, "vtc": 0.1, "tail": 1e-3j}, SENSITIVITIES)
        self.assertAlmostEqual(total, math.hypot(5.3e6, 23e6), delta=1)
        reversed_tail, _ = vco.pushing({"bases": 0.02, "vtc": 0.1, "tail": -1e-3}, SENSITIVITIES)
        self.assertAlmostEqual(reversed_tail, 17.7e6, delta=1)
        turned = {path: value * cmath.exp(0.7j) for path, value in {"bases": 0.02, "vtc": 0.1, "tail": 1e-3}.items()}
        self.assertAlmostEqual(vco.pushing(turned, SENSITIVITIES)[0], 28.3e6, delta=1)

    def test_missing_or_garbled_path_fails(self):
        responses = {"bases": 0.02, "vtc": 0.1, "tail": 1e-3}
        for bad_responses, bad_sensitivities in (
                ({"bases": 0.02, "vtc": 0.1}, SENSITIVITIES),
                (responses, {key: value for key, value in SENSITIVITIES.items() if key != "tail_hz_a"}),
                (responses, dict(SENSITIVITIES, vtc_hz_v=math.nan)),
                (dict(responses, bases=complex(math.inf, 0)), SENSITIVITIES)):
            with self.assertRaises(liftick.BenchError):
                vco.pushing(bad_responses, bad_sensitivities)


class SmallSignal(unittest.TestCase):
    """The small-signal run's reading, on a log written from the deck's own print lines."""

    VALUES = {"track1000000_vctl": 0.999 - 0.015j, "track1000000_bases": 0.002 + 0.001j,
              "track4500000_vctl": 0.99 - 0.06j, "track4500000_bases": 0.004 - 0.001j,
              "supply1000000_bases": 0.02 + 0.01j, "supply1000000_vtc": 0.05 - 0.002j,
              "supply1000000_tail": 2.3e-3 - 0.1e-3j, "supply10000000_bases": 0.17 + 0.05j,
              "supply10000000_vtc": 0.04 - 0.01j, "supply10000000_tail": 1.3e-3 - 0.5e-3j}

    def setUp(self):
        for name in ("ngspice", "sources_text"):
            self.addCleanup(setattr, liftick, name, getattr(liftick, name))
        self.decks = []

    def simulated(self, drop=None, garble=None):
        def run(text, folder, name, minutes=60):
            self.decks.append(text)
            lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * (text.count("\nac ") + 1)
            for line in text.splitlines():
                if not line.startswith("print "):
                    continue
                for vector in line.split()[1:]:
                    index = re.search(r"\d+$", vector)
                    if vector.startswith(("vds", "vdsat", "ids")):
                        value = {"vds": 0.4, "vdsat": 0.2, "ids": 1e-4}[vector[:-len(index[0])]] + int(index[0]) * 1e-3
                    else:
                        tag, part = vector.rsplit("_", 1)
                        value = getattr(self.VALUES[tag], "real" if part == "re" else "imag")
                    if vector != drop:
                        lines.append(f"{vector} = {value:.10e}" + ("x" if vector == garble else ""))
            return "\n".join(lines) + "\n"
        return run

    def test_known_responses(self):
        liftick.ngspice = self.simulated()
        sinks, followed, pushed = vco.small_signal(pathlib.Path("unused"), "", 6, 0.6)
        self.assertEqual(followed[4.5e6], (0.99 - 0.06j, 0.004 - 0.001j))
        self.assertEqual(followed[1e6][1], 0.002 + 0.001j)
        self.assertEqual(pushed[1e6], {"bases": 0.02 + 0.01j, "vtc": 0.05 - 0.002j, "tail": 2.3e-3 - 0.1e-3j})
        self.assertEqual(pushed[10e6]["tail"], 1.3e-3 - 0.5e-3j)
        names = [name for name, _ in vco.sink_probes()]
        self.assertEqual(list(sinks), names)
        self.assertAlmostEqual(sinks[names[-1]][1], 0.2 + (len(names) - 1) * 1e-3, delta=1e-12)

        deck = self.decks[0]
        self.assertIn("\nvtap vdda coil_tap 0\n", deck)
        self.assertIn("\nxcoil tank_p tank_n coil_tap coil\n", deck)
        self.assertLess(deck.index("alter vctlsource acmag = 1"), deck.index("ac lin 1 1e+06"))
        self.assertLess(deck.index("alter vdda acmag = 1"), deck.index("ac lin 1 1e+07"))
        self.assertIn("let supply1000000_tail_re = real(i(vtap))", deck)
        self.assertNotIn("\nrun\n", deck)

    def test_missing_or_garbled_value_fails(self):
        for drop, garble in (("supply10000000_tail_im", None), ("vdsat3", None), (None, "track1000000_bases_re")):
            liftick.ngspice = self.simulated(drop, garble)
            with self.assertRaises(liftick.BenchError):
                vco.small_signal(pathlib.Path("unused"), "", 6, 0.6)


if __name__ == "__main__":
    unittest.main()
