#!/usr/bin/env python3
"""Divider development runs at a named corner: the divider bench's run at the tank's smallest swing,
then the oscillator driving the whole chain, each with the swings along the chain.

    python3 benches/blocks/divider.py CORNER [--fin GHZ] [--band B] [--vctl V] [--only bench|chain]
        [--amplitude MV]

CORNER is one of benches/liftick.py's CORNERS, the crossings included. The chain run counts tank
cycles per fb cycle and prints each block's mean current from VDDA."""

import argparse
import os
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
import divider  # noqa: E402
import liftick  # noqa: E402
import oscillator  # noqa: E402

PAIRS = [("tank", "tank_p", "tank_n"), ("buf", "buf_p", "buf_n"), ("div1_clock", "xdiv1.ck_p", "xdiv1.ck_n"),
         ("div1", "d1_p", "d1_n"), ("div2_clock", "xdiv2.ck_p", "xdiv2.ck_n"), ("div2", "d2_p", "d2_n"),
         ("c2c", "xc2c.o_p", "xc2c.o_n")]
NODES = ["xbuf.tail", "xdiv1.sm", "xdiv2.sm", "clk25"]
BLOCKS = ["buf", "out", "div1", "div2", "c2c"]
CHAIN_STOP = 30e-9


def chain_deck(sources, band, vctl, stop):
    """vco_core, its coil and the whole chain to fb4, with an ammeter in each CML block's VDDA."""
    vdd, vddd = liftick.supplies()
    probes = [f"v({name})" for _, positive, negative in PAIRS for name in (positive, negative)]
    probes += [f"v({name})" for name in NODES] + ["v(fb)"]
    lines = ["* liftick oscillator and divider chain", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             *(f"vam_{block} vdda vdda_{block} 0" for block in BLOCKS),
             "",
             f"vctlsource vctlin 0 {vctl:g}", "rctl vctlin vctl 1k", "xwctl vctl 0 cparasitic c=20f",
             *(f"vb{bit} b{bit}source 0 {vddd * ((band >> bit) & 1):g}\nrb{bit} b{bit}source b{bit} 1k"
               for bit in range(4)),
             "ven ensource 0 {vddd}", "ren ensource en 1k",
             "vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)", "rref ref_source ref 50",
             "vrealign realign_source 0 0", "rrealign realign_source realign 1k",
             "",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "xvco " + " ".join(oscillator.VCO_PORTS) + " vco_core",
             "xcoil tank_p tank_n vdda coil",
             "xbuf tank_p tank_n buf_p buf_n ib_buf vdda_buf 0 ce_buf",
             "xout buf_p buf_n clk_p clk_n ib_out vdda_out 0 cml_outbuf",
             "xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda_div1 0 div2_cml",
             "xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda_div2 0 div2_cml",
             "xc2c d2_p d2_n clk25 ib_c2c vdda_c2c 0 cml2cmos",
             "xdiv8 clk25 ref realign fb vddd vdda 0 tspc_div8",
             "xfb4 fb fb4 vddd 0 tspc_div4",
             "xsink1 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u",
             "xsink2 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u",
             "",
             "xwtp tank_p 0 cparasitic c=10f", "xwtn tank_n 0 cparasitic c=10f",
             "xwbp buf_p 0 cparasitic c=15f", "xwbn buf_n 0 cparasitic c=15f",
             "xwcp clk_p 0 cparasitic c=20f", "xwcn clk_n 0 cparasitic c=20f",
             "xloadp clk_p 0 cparasitic c=50f", "xloadn clk_n 0 cparasitic c=50f",
             "xwd1p d1_p 0 cparasitic c=10f", "xwd1n d1_n 0 cparasitic c=10f",
             "xwq1p d1q_p 0 cparasitic c=5f", "xwq1n d1q_n 0 cparasitic c=5f",
             "xwd2p d2_p 0 cparasitic c=10f", "xwd2n d2_n 0 cparasitic c=10f",
             "xwq2p d2q_p 0 cparasitic c=5f", "xwq2n d2q_n 0 cparasitic c=5f",
             "xwc25 clk25 0 cparasitic c=10f", "xwfb fb 0 cparasitic c=25f", "xwf4 fb4 0 cparasitic c=10f",
             "",
             f".ic v(tank_p)={vdd + 0.05:.4f} v(tank_n)={vdd - 0.05:.4f}",
             f".tran 1p {stop:.4e} 0 {liftick.MAX_STEP}",
             ".options method=trap",
             "* as in the divider bench, for the chain's operating point at slow",
             ".options rshunt=1e8",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             *(f"meas tran i_{block}_ma avg i(vam_{block}) from=5n" for block in BLOCKS),
             "wrdata chain.txt " + " ".join(probes),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def report(wave, start, input_pair="tank"):
    """Swings along the chain and the input cycles per fb cycle of one record."""
    for name, positive, negative in PAIRS:
        figures = liftick.measure("swing", wave, "--pos", f"v({positive})", "--neg", f"v({negative})",
                                  "--from", start, "--name", "s")
        print(f"{name}: {figures['s_pp'] * 1e3:.0f} mV differential peak-to-peak")
    for name in NODES:
        figures = liftick.measure("swing", wave, "--pos", f"v({name})", "--from", start, "--name", "s")
        print(f"{name}: {figures['s_min']:.3f} to {figures['s_max']:.3f} V")
    vdd, _ = liftick.supplies()
    counts = liftick.measure("counts", wave, "--in", f"v({input_pair}_p)", "--in-neg", f"v({input_pair}_n)",
                             "--out", "v(fb)", "--out-level", vdd / 2, "--from", start, "--name", "n")
    print(" ".join(f"{key} = {value:g}" for key, value in counts.items()))


def main():
    parser = argparse.ArgumentParser(description="divider development runs")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("--fin", type=float, default=12.0, help="bench input in GHz")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vctl", type=float, default=0.0)
    parser.add_argument("--only", choices=["bench", "chain"])
    parser.add_argument("--amplitude", type=float, help="tank amplitude a side in mV, in place of the tank run")
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner
    drive = f"_{options.amplitude:g}mv" if options.amplitude else ""
    folder = liftick.run_folder(f"blocks/divider_{options.corner}_{options.fin:g}ghz{drive}")
    chain_folder = liftick.run_folder(f"blocks/divider_{options.corner}_band{options.band}_vctl{options.vctl:g}")

    try:
        if options.only != "chain":
            amplitude = options.amplitude * 1e-3 if options.amplitude else divider.tank_amplitude(folder)
            print(f"tank amplitude a side {amplitude * 1e3:.1f} mV")
            frequency = options.fin * 1e9
            stop = divider.SETTLE + (divider.CYCLES + 0.5) * 32 / frequency
            liftick.ngspice(divider.deck(liftick.sources_text(), frequency, amplitude, stop,
                                         [f"v({name})" for _, p, n in PAIRS for name in (p, n)]
                                         + [f"v({name})" for name in NODES]), folder, "divider")
            print(f"bench at {options.fin:g} GHz")
            report(folder / "divider.txt", divider.SETTLE)
        if options.only != "bench":
            log = liftick.ngspice(chain_deck(liftick.sources_text(), options.band, options.vctl, CHAIN_STOP),
                                  chain_folder, "chain")
            print(f"oscillator at band {options.band}, vctl {options.vctl:g} V")
            report(chain_folder / "chain.txt", 5e-9)
            for line in log.splitlines():
                if line.startswith("i_") and "=" in line:
                    name, value = line.split("=")[:2]
                    print(f"{name.strip()} = {float(value.split()[0]) * 1e3:.3f}")
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
