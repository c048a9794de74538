#!/usr/bin/env python3
"""Known-answer tests of the noise bench's readings: the noise tables, the oscillator's figures by
path, the sensitivities that its slow paths rest on and the closed loop's jitter shares.

    python3 tests/benches/test_noise.py
"""

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import liftick  # noqa: E402
import noise  # noqa: E402
import oscillator  # noqa: E402

BOLTZMANN = 1.380649e-23
# -80 dBc/Hz at 10 kHz, falling 20 dB a decade to 1 MHz and 15 dB a decade to 100 MHz
OSC = [(1e4, -80.0), (1e6, -120.0), (1e8, -150.0)]


class Tables(unittest.TestCase):
    def test_level_on_a_log_axis(self):
        self.assertAlmostEqual(noise.level_at(OSC, 1e5), -100.0, delta=1e-9)
        self.assertAlmostEqual(noise.level_at(OSC, 1e7), -135.0, delta=1e-9)
        self.assertAlmostEqual(noise.level_at(OSC, 1e8), -150.0, delta=1e-9)

    def test_level_outside_the_table_fails(self):
        for offset in (5e3, 2e8):
            with self.assertRaises(liftick.BenchError):
                noise.level_at(OSC, offset)

    def test_nearest_row_in_both_orders(self):
        rows = [(1e4, 0.8), (1.1e6, 0.3), (1e8, 0.01)]
        for order in (rows, list(reversed(rows))):
            self.assertEqual(noise.nearest(order, 1e6), 0.3)
            self.assertEqual(noise.nearest(order, 2e4), 0.8)

    def test_gain_of_each_segment(self):
        curve = [(0.3, 9.50e9), (0.5, 9.58e9), (0.75, 9.73e9), (1.2, 9.82e9)]
        for vctl, gain in ((0.4, 400e6), (0.6, 600e6), (1.0, 200e6), (0.1, 400e6), (1.3, 200e6)):
            self.assertAlmostEqual(noise.kvco_at(curve, vctl) / gain, 1, delta=1e-9)


class Oscillator(unittest.TestCase):
    def test_figure_of_merit(self):
        # -110 dBc/Hz at 1 MHz from 10 GHz on 10 mW: 110 + 80 - 10 dB
        figures = {"osc": [(1e4, -60.0), (1e6, -110.0), (1e8, -150.0)], "f0": 10e9, "power": 10e-3}
        found = noise.oscillator_figures(figures)
        self.assertAlmostEqual(found["l_1m"], -110.0, delta=1e-9)
        self.assertAlmostEqual(found["fom"], 180.0, delta=1e-9)

    def test_leeson(self):
        # 10 mA through the pair and 0.1 pi V a side give the tank 1 mW; 10 GHz at Q 10 puts the
        # corner at 500 MHz
        kt = BOLTZMANN * 300.15
        wanted = 10 * math.log10(2 * kt / 1e-3 * (1 + 500 ** 2))
        self.assertAlmostEqual(noise.leeson(1e6, 10e9, 0.1 * math.pi, 15e-3, 1.5, 27.0), wanted, delta=1e-9)
        self.assertAlmostEqual(noise.leeson(1e6, 10e9, 0.1 * math.pi, 15e-3, 1.5, 27.0, factor=2.0) - wanted,
                               10 * math.log10(2), delta=1e-9)


class Readings(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_noise_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def density(self, rows):
        path = self.folder / "pump_noise.txt"
        path.write_text("\n".join([" frequency         onoise_spectrum  ", *rows]) + "\n")
        return path

    def test_density_rows(self):
        rows = noise.read_density(self.density([" 1.0000000000e+04  2.6102441278e-19 ",
                                                " 1.7782794100e+04  1.4799829297e-19 "]))
        self.assertEqual(rows, [(1e4, 2.6102441278e-19), (1.77827941e4, 1.4799829297e-19)])

    def test_missing_or_garbled_density_fails(self):
        for bad in ([], [" 1.0e+04  2.61O2e-19 "], [" 1.0e+04  nan "], [" 1.0e+04 "]):
            with self.assertRaises(liftick.BenchError):
                noise.read_density(self.density(bad))
        with self.assertRaises(liftick.BenchError):
            noise.read_density(self.folder / "absent.txt")

    def test_shares_of_a_log(self):
        log = ("onoise_n.xbias.xbiasdio.nsg13_lv_nmos = 7.5343346676e-27\n"
               "onoise_n.xbias.xbiasdio.nsg13_lv_nmos_flicker = 0.0000000000e+00\n"
               "onoise_total = 1.2e-20\n")
        noise.check_shares(log, "pump")
        for bad in (log + "onoise_n.xcp.xsw.nsg13_lv_nmos = -2.1e-27\n", log + "onoise_n.xcp.xsw.nsg13_lv_nmos = nan\n",
                    log.replace("7.5343346676e-27", "7.53x-27"), "no analysis\n"):
            with self.assertRaises(liftick.BenchError):
                noise.check_shares(bad, "pump")


class Paths(unittest.TestCase):
    TABLE = [(1e5, -90.0), (1e6, -100.0), (1e7, -120.0)]

    def test_levels_and_shares(self):
        paths = {1e5: (0.2, 0.7, 0.1), 1e6: (0.5, 0.3, 0.2), 1e7: (0.9, 0.05, 0.05)}
        found = noise.path_levels(self.TABLE, paths, 1e6)
        for path, share in zip(noise.PATHS, (0.5, 0.3, 0.2)):
            self.assertAlmostEqual(found[path][1], share, delta=1e-12)
            self.assertAlmostEqual(found[path][0], -100.0 + 10 * math.log10(share), delta=1e-9)
        self.assertAlmostEqual(noise.path_levels(self.TABLE, paths, 1e5)["tail"][0], -90 + 10 * math.log10(0.7),
                               delta=1e-9)

    def test_missing_zero_or_partial_shares_fail(self):
        for paths in ({1e5: (0.2, 0.7, 0.1)}, {1e6: (0.5, 0.5, 0.0)}, {1e6: (0.5, 0.5)}, {1e6: (0.5, 0.3, 0.1)}):
            with self.assertRaises(liftick.BenchError):
                noise.path_levels(self.TABLE, paths, 1e6)

    def test_printed_figures(self):
        figures = {"osc": self.TABLE, "paths": {1e6: (0.25, 0.5, 0.25)}, "f0": 10e9, "power": 10e-3,
                   "sensitivity": {"tail_hz_a": 2e10, "bases_hz_v": -3e8, "vtc_hz_v": 1.2e8}}
        lines = dict(line.split(" = ") for line in noise.oscillator_lines(figures))
        self.assertEqual(lines["l_1m_dbc_hz"], "-100.00")
        self.assertEqual(lines["l_1m_tail_dbc_hz"], "-103.01")
        self.assertEqual(lines["l_1m_white_dbc_hz"], "-106.02")
        self.assertEqual(lines["share_base_1m"], "0.250")
        self.assertEqual(lines["fom_db"], "170.00")
        self.assertEqual(lines["tail_pushing_mhz_ma"], "20")
        self.assertEqual(lines["bases_mhz_v"], "-300")
        # L = K^2 S_i / (2 f^2): -103.01 dBc/Hz at 20 GHz/A is 0.0354 nA/rtHz
        self.assertAlmostEqual(float(lines["tail_noise_1m_na_rthz"]), math.sqrt(2e12 * 0.5e-10) / 2e10 * 1e9,
                               delta=1e-3)


class BiasSolve(unittest.TestCase):
    def moves(self, bases, collectors, matrix):
        (bb, bt), (tb, tt) = matrix
        return ({"frequency_hz": bases * bb + collectors * tb, "bases_v": bb, "vtc_v": tb},
                {"frequency_hz": bases * bt + collectors * tt, "bases_v": bt, "vtc_v": tt})

    def test_cross_moves_in_both_orders(self):
        # each injection moves the other node by a tenth to a fifth as much
        for bases, collectors in ((-330e6, 130e6), (130e6, -330e6)):
            for matrix in (((20e-3, 2e-3), (4e-3, 19e-3)), ((19e-3, 4e-3), (2e-3, 20e-3))):
                found = oscillator.bias_sensitivities(*self.moves(bases, collectors, matrix))
                self.assertAlmostEqual(found[0] / bases, 1, delta=1e-9)
                self.assertAlmostEqual(found[1] / collectors, 1, delta=1e-9)

    def test_alike_moves_fail(self):
        for matrix in (((20e-3, 20e-3), (4e-3, 4e-3)), ((0.0, 0.0), (0.0, 0.0)), ((math.nan, 1e-3), (1e-3, 1e-3))):
            with self.assertRaises(liftick.BenchError):
                oscillator.bias_sensitivities(*self.moves(-330e6, 130e6, matrix))

    def test_move_limits(self):
        for move in (1e-3, -10e-3, 50e-3):
            oscillator.check_move("vtc", move)
        for move in (0.9e-3, -51e-3, math.nan):
            with self.assertRaises(liftick.BenchError):
                oscillator.check_move("vtc", move)


class Sensitivities(unittest.TestCase):
    """The sensitivity runs on a linear stand-in for the oscillator: dc resistances with cross terms
    at vvar and vtc, a tail whose injection reaches the pair in part, and a frequency that follows
    the bases, vtc and the core's current. Each record is written in place of its run."""

    RESISTANCE = ((25e3, 300.0), (500.0, 4e3))
    SENSITIVITY = {"bases": -330e6, "vtc": 130e6, "tail": 23e9}

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="test_noise_sensitivities_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(setattr, liftick, "ngspice", liftick.ngspice)
        liftick.ngspice = self.simulated
        self.vdd, _ = liftick.supplies()
        self.resistance = self.RESISTANCE
        self.sensitivity = dict(self.SENSITIVITY)
        self.taken = 0.9
        self.transient_scale = 1.0
        self.garble = False
        self.op_prints = True
        self.settling = 0.0

    def state(self, currents, scale=1.0):
        (bb, bt), (tb, tt) = self.resistance
        vvar, vtc, tail = (currents.get(name, 0.0) for name in ("ivvar", "ivtc", "itail"))
        bases = 0.45 + scale * (bb * vvar + bt * vtc)
        collectors = 0.30 + scale * (tb * vvar + tt * vtc)
        core = 2.4e-3 + self.taken * tail
        rate = 10e9 + (self.sensitivity["bases"] * (bases - 0.45) + self.sensitivity["vtc"] * (collectors - 0.30)
                       + self.sensitivity["tail"] * (core - 2.4e-3))
        return bases, collectors, core, rate

    def simulated(self, text, folder, name, minutes=60):
        netlist, control = text.split("\n.control\n")
        currents = {}
        for line in netlist.splitlines():
            words = line.split()
            if words and words[0] in ("ivvar", "ivtc", "itail"):
                currents[words[0]] = float(words[4])
        if name == "sens_op":
            log = []
            for line in control.splitlines():
                words = line.split()
                if words[:1] == ["alter"] and words[1] in currents:
                    currents[words[1]] = float(words[-1])
                elif words[:1] == ["print"] and self.op_prints:
                    bases, collectors, core, _ = self.state(currents)
                    log += [f"{words[1]} = {bases:.9e}", f"{words[2]} = {collectors:.9e}", f"{words[3]} = {core:.9e}"]
            return "\n".join(log) + "\n"
        bases, collectors, core, rate = self.state(currents, self.transient_scale)
        rows = ["time v(tank_p) v(tank_n) v(xvco.var_p) v(xvco.var_n) v(xvco.vtc) i(vcore)"]
        phase = 0.0
        for index in range(round(oscillator.SENSE_STOP / 1e-12) + 1):
            time = index * 1e-12
            # every move settles with a time constant of 1 ns
            phase += 2 * math.pi * 1e-12 * (rate + self.settling * math.exp(-time / 1e-9) * (rate - 10e9))
            wave = 0.3 * math.sin(phase)
            # a ripple at twice the carrier on the bases' common mode, which whole periods average out
            ripple = 0.02 * math.cos(2 * phase)
            rows.append(f"{time:.12e} {1.4 + wave:.12e} {1.4 - wave:.12e} {bases + 0.8 * wave + ripple:.12e} "
                        f"{bases - 0.8 * wave + ripple:.12e} {collectors:.12e} {-core:.12e}")
        if self.garble:
            rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
        (folder / f"{name}_0.txt").write_text("\n".join(rows) + "\n")
        return ""

    def run_sensitivities(self):
        return oscillator.sensitivities(self.folder, "", 1, 0.5)

    def test_known_sensitivities_in_both_orders(self):
        for bases, collectors in ((-330e6, 130e6), (130e6, -330e6)):
            for resistance in (self.RESISTANCE, ((4e3, 500.0), (300.0, 25e3))):
                self.sensitivity.update(bases=bases, vtc=collectors)
                self.resistance = resistance
                found = self.run_sensitivities()
                self.assertAlmostEqual(found["bases_hz_v"] / bases, 1, delta=1e-3)
                self.assertAlmostEqual(found["vtc_hz_v"] / collectors, 1, delta=1e-3)
                self.assertAlmostEqual(found["tail_hz_a"] / 23e9, 1, delta=1e-3)
                self.assertAlmostEqual(found["resistance_ohm"]["vvar"] / resistance[0][0], 1, delta=1e-6)
                self.assertAlmostEqual(found["resistance_ohm"]["vtc"] / resistance[1][1], 1, delta=1e-6)
                # each node moved by 10 mV either way, and the core's current by the share the pair took
                self.assertAlmostEqual(found["moves"]["vvar"]["bases_v"], 20e-3, delta=1e-6)
                self.assertAlmostEqual(found["moves"]["vtc"]["vtc_v"], 20e-3, delta=1e-6)
                self.assertAlmostEqual(found["moves"]["tail"]["core_a"] / found["moves"]["tail"]["injected_a"], 0.9,
                                       delta=1e-6)

    def test_an_unsettled_oscillator_fails(self):
        # every move 0.5 % from settled at 4.5 ns is taken, 5 % is refused
        self.settling = 0.005 * math.exp(4.5)
        self.run_sensitivities()
        self.settling *= 10
        with self.assertRaises(liftick.BenchError):
            self.run_sensitivities()

    def test_a_node_that_barely_moves_fails(self):
        self.transient_scale = 0.05
        with self.assertRaises(liftick.BenchError):
            self.run_sensitivities()

    def test_a_tail_that_does_not_take_the_current_fails(self):
        self.taken = 0.1
        with self.assertRaises(liftick.BenchError):
            self.run_sensitivities()

    def test_missing_operating_point_or_garbled_record_fails(self):
        self.op_prints = False
        with self.assertRaises(liftick.BenchError):
            self.run_sensitivities()
        self.op_prints = True
        self.garble = True
        with self.assertRaises(liftick.BenchError):
            self.run_sensitivities()


class ClosedLoop(unittest.TestCase):
    FIGURES = {"osc": [(1e4, -100.0), (1e8, -100.0)], "pump": [(1e4, 1e-20), (1e8, 1e-20)], "kvco": 500e6}

    def test_flat_oscillator_in_a_dead_loop(self):
        jitter, _, _ = noise.closed_loop(self.FIGURES, 27.0, kvco=1e-3)
        wanted = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 10e9)
        self.assertAlmostEqual(jitter["osc"] / wanted, 1, delta=1e-6)
        self.assertLess(jitter["pump"], 1e-6 * wanted)

    def test_pump_in_band(self):
        # a loop wide enough to pass the pump's noise flat: S Ton / Tref (2 pi N / Icp)^2 of phase
        jitter, bandwidth, _ = noise.closed_loop(self.FIGURES, 27.0, kvco=1e14)
        duty = 125e-12 * 312.5e6
        wanted = math.sqrt(1e-20 * duty * (2 * math.pi * 32 / 400e-6) ** 2 * (1e8 - 1e4)) / (2 * math.pi * 10e9)
        self.assertAlmostEqual(jitter["pump"] / wanted, 1, delta=5e-3)
        self.assertIsNone(bandwidth)
        self.assertAlmostEqual(jitter["total"], math.sqrt(sum(jitter[name] ** 2 for name in ("osc", "pump", "r1"))),
                               delta=1e-9 * jitter["total"])


if __name__ == "__main__":
    unittest.main()
