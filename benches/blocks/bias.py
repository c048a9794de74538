#!/usr/bin/env python3
"""Bias development run at a named corner: every output into its block's input device, the supply
and overhead currents, Icp x R tracking against VDDA, vmid under 30 uA load steps, the window
output's compliance and the disabled currents.

    python3 benches/blocks/bias.py CORNER"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import liftick  # noqa: E402

OUTPUTS = ["vco", "buf", "out", "div1", "div2", "c2c", "cp", "win"]
FIGURES = ("ivco", "ibuf", "iout", "idiv1", "idiv2", "ic2c", "icp", "iwin", "ivdda", "ivddd", "ioverhead",
           "pvdda", "poverhead", "rref", "icpr_vdda", "vmid", "compliance_low", "compliance_high",
           "compliance_drop", "ivdda_off", "ivddd_off", "icp_off", "vmid_high", "vmid_low")


def deck(sources, vdd, vddd):
    lines = ["* liftick bias block", sources,
             f"vsupa vdda 0 dc {vdd:g} pwl(0 0 1u {vdd:g})",
             f"vsupd vddd 0 dc {vddd:g} pwl(0 0 1u {vddd:g})",
             f"ven enin 0 dc {vddd:g} pwl(0 0 1u {vddd:g})",
             "ren enin en 1k",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "",
             "* block inputs, npn diodes for the bipolar blocks and nmos diodes for pump and window",
             *(f"vs{name} ib_{name} l{name} 0" for name in OUTPUTS),
             *(f"xq{name} l{name} l{name} 0 0 npn13G2 Nx=1" for name in OUTPUTS[:6]),
             "xmcp lcp lcp 0 0 sg13_lv_nmos w=4u l=0.5u",
             "xmwin lwin lwin 0 0 sg13_lv_nmos w=4u l=0.5u",
             *(f"xw{name} ib_{name} 0 cparasitic c=20f" for name in OUTPUTS),
             "xwmid vmid 0 cparasitic c=20f",
             "",
             "* vmid load steps of 30 ua each way after start-up",
             "iload vmid 0 dc 0 pwl(0 0 4u 0 4.05u 30u 6u 30u 6.05u -30u 8u -30u 8.05u 0)",
             "",
             "* a copy of the reference resistor, for the tracking figure",
             "xrcopy rtop 0 0 rppd w=1u l=145u",
             "vrcopy rtop 0 1",
             "",
             ".control",
             "op",
             *(f"let i{name} = i(vs{name})*1e6" for name in OUTPUTS),
             "let idelivered = " + "+".join(f"i{name}" for name in OUTPUTS),
             "let ivdda = -i(vsupa)*1e6",
             "let ivddd = -i(vsupd)*1e6",
             "let ioverhead = ivdda-idelivered",
             "let pvdda = ivdda*v(vdda)*1e-3",
             "let poverhead = ioverhead*v(vdda)*1e-3",
             "let rref = 1/(-i(vrcopy))",
             "let icpr_vdda = icp*1e-6*rref/5/v(vdda)",
             "let vmid = v(vmid)",
             "print " + " ".join(f"i{name}" for name in OUTPUTS),
             "print ivdda ivddd ioverhead pvdda poverhead rref icpr_vdda vmid",
             "",
             "* ib_win's compliance, from 0.5 v to vdda - 0.35 v",
             f"dc vswin -0.1 1.0 0.005",
             "meas dc iwin_low find i(vswin) when v(ib_win)=0.5",
             f"meas dc iwin_high find i(vswin) when v(ib_win)={vdd - 0.35:g}",
             "let compliance_low = iwin_low*1e6",
             "let compliance_high = iwin_high*1e6",
             "let compliance_drop = (1-iwin_high/iwin_low)*100",
             "print compliance_low compliance_high compliance_drop",
             "",
             "tran 10n 10u",
             "meas tran vmid_high max v(vmid) from=4u to=10u",
             "meas tran vmid_low min v(vmid) from=4u to=10u",
             "",
             "alter ven dc=0",
             "op",
             "let ivdda_off = -i(vsupa)*1e6",
             "let ivddd_off = -i(vsupd)*1e6",
             "let icp_off = i(vscp)*1e6",
             "print ivdda_off ivddd_off icp_off",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="bias development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    folder = liftick.run_folder(f"blocks/bias_{options.corner}")
    vdd, vddd = liftick.supplies()
    try:
        log = liftick.ngspice(deck(liftick.sources_text(options.corner), vdd, vddd), folder, "bias")
    except liftick.BenchError as error:
        liftick.fail(str(error))
    for line in log.splitlines():
        if line.split("=")[0].strip() in FIGURES:
            print(line.strip())


if __name__ == "__main__":
    main()
