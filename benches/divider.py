#!/usr/bin/env python3
"""Divider bench: the chain from the tank buffer to fb, counting input cycles per fb cycle at both
ends of the oscillator's reach (or at the frequencies in GHz given as arguments), driven with the
tank's smallest swing at the corner. One run serves both frequencies, so the swing is found once."""

import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import oscillator  # noqa: E402

SETTLE = 5e-9
CYCLES = 6
# the ends of the reach that the chain must count through
FIN_GHZ = (8.0, 12.0)


def tank_amplitude(folder, sources=None):
    """The tank's smallest amplitude a side over every band at vctl 0, where each band swings least,
    from a short oscillator run loaded as in the loop. sources, model and cell lines, replaces the
    run's own."""
    given = liftick.signoff_sources()
    if not sources and given and not re.search(r"(?im)^\.subckt\s+vco_core\b", given[1].read_text()):
        raise liftick.BenchError("the netlist has no vco_core, which the bench needs for the tank's swing")
    points = [(band, 0.0) for band in range(16)]
    oscillator.run(folder, points, stem="tank", sources=sources)
    amplitudes = []
    for index in range(len(points)):
        swing = liftick.measure("swing", folder / f"tank_{index}.txt", "--pos", "v(tank_p)", "--neg", "v(tank_n)",
                                "--from", oscillator.SETTLE, "--name", "tank")
        amplitudes.append(swing["tank_pp"] / 4)
    return min(amplitudes)


def deck(sources, frequency, amplitude, stop, probes=(), wave="divider.txt", reference=None, realign=None,
         derived=None):
    """The chain driven at the tank's nodes. reference and realign, PWL point lists, replace the
    square reference and the realign held low. derived maps vector names that probes may use to
    their expressions."""
    vdd, vddd = liftick.supplies()
    period = 1 / frequency
    ref_period = 32 * period
    lines = ["* liftick divider chain", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "",
             "* the tank's smallest swing about vdda, open-circuit through 50 ohm a side",
             f"vinp inp_source 0 sin({vdd:g} {amplitude:.5f} {frequency:.6e})",
             f"vinn inn_source 0 sin({vdd:g} {-amplitude:.5f} {frequency:.6e})",
             "rinp inp_source tank_p 50",
             "rinn inn_source tank_n 50",
             "xwtp tank_p 0 cparasitic c=10f", "xwtn tank_n 0 cparasitic c=10f",
             "",
             "* reference and controls",
             f"vref ref_source 0 pwl({reference})" if reference else
             f"vref ref_source 0 pulse(0 {{vdd}} 1n 50p 50p {ref_period / 2 - 50e-12:.5e} {ref_period:.5e})",
             "rref ref_source ref 50",
             f"vrealign realign_source 0 pwl({realign})" if realign else "vrealign realign_source 0 0",
             "rrealign realign_source realign 1k",
             "ven en_source 0 {vddd}",
             "ren en_source en 1k",
             "",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "xbuf tank_p tank_n buf_p buf_n ib_buf vdda 0 ce_buf",
             "xout buf_p buf_n clk_p clk_n ib_out vdda 0 cml_outbuf",
             "xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda 0 div2_cml",
             "xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda 0 div2_cml",
             "xc2c d2_p d2_n clk25 ib_c2c vdda 0 cml2cmos",
             "xdiv8 clk25 ref realign fb vddd vdda 0 tspc_div8",
             "xfb4 fb fb4 vddd 0 tspc_div4",
             "",
             "* unused bias outputs into diode loads",
             "xsink1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u",
             "xsink2 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u",
             "xsink3 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u",
             "",
             "* wire loads, the serializer's clock load and the pfd's inputs",
             "xwbp buf_p 0 cparasitic c=15f", "xwbn buf_n 0 cparasitic c=15f",
             "xloadp clk_p 0 cparasitic c=70f", "xloadn clk_n 0 cparasitic c=70f",
             "xwd1p d1_p 0 cparasitic c=10f", "xwd1n d1_n 0 cparasitic c=10f",
             "xwd2p d2_p 0 cparasitic c=10f", "xwd2n d2_n 0 cparasitic c=10f",
             "xwc25 clk25 0 cparasitic c=10f",
             "xwfb fb 0 cparasitic c=25f",
             "xwf4 fb4 0 cparasitic c=10f",
             "",
             f".tran 1p {stop:.4e} 0 {liftick.MAX_STEP}",
             ".options method=trap",
             "* 100 Mohm from every node to ground lets the chain's operating point converge at slow",
             ".options rshunt=1e8",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             *(f"let {name} = {expression}" for name, expression in (derived or {}).items()),
             f"wrdata {wave} " + " ".join(dict.fromkeys(["v(tank_p)", "v(tank_n)", "v(fb)", *probes])),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        frequencies = [float(value) * 1e9 for value in sys.argv[1:] or FIN_GHZ]
    except ValueError:
        liftick.fail("usage: divider.py [GHZ ...]")
    vdd, _ = liftick.supplies()
    folder = liftick.run_folder("divider")
    ratios = []
    try:
        amplitude = tank_amplitude(folder)

        def ratio(frequency):
            name = f"divider_{frequency / 1e9:g}g"
            stop = SETTLE + (CYCLES + 0.5) * 32 / frequency
            liftick.ngspice(deck(liftick.sources_text(), frequency, amplitude, stop, wave=f"{name}.txt"), folder, name)
            return liftick.measure("ratio", folder / f"{name}.txt", "--in", "v(tank_p)", "--in-neg", "v(tank_n)",
                                   "--out", "v(fb)", "--out-level", vdd / 2, "--from", SETTLE, "--name", "ratio")["ratio"]

        ratios = liftick.together([lambda frequency=frequency: ratio(frequency) for frequency in frequencies])
    except liftick.BenchError as error:
        liftick.fail(str(error))
    print(f"tank_amplitude_mv = {amplitude * 1e3:.4g}")
    for frequency, ratio in zip(frequencies, ratios):
        print(f"fin_ghz = {frequency / 1e9:g}")
        print(f"ratio = {ratio:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
