#!/usr/bin/env python3
"""Filter development run at a named corner: the preset gates' on-resistance at vctl 0.75 V, and
the preset settling from 0.3 and 1.2 V to vmid with the pump disabled, as in the band search.

    python3 benches/blocks/lpf.py CORNER"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import liftick  # noqa: E402

PRESET = 20e-9
STOP = 420e-9


def deck(sources, vdd, vddd, start):
    lines = ["* liftick filter preset", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "ven ensource 0 {vddd}", "ren ensource en 1k",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u"
               for index, pin in enumerate(["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_win"])),
             "",
             "* preset from the logic through 1 kohm, the pump disabled and idle",
             f"vpreset presetsource 0 pwl(0 0 {PRESET:.3e} 0 {PRESET + 50e-12:.4e} {vddd:g})",
             "rpreset presetsource preset 1k",
             f"vdis dissource 0 {vddd:g}", "rdis dissource dis 1k",
             "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "xlpf vctl vmid preset vddd vdda 0 lpf",
             "* the varactor's 2.7 pf on vctl, with its wire",
             "xcvar vctl 0 cap_cmim w=42.4u l=42.4u",
             "xwvctl vctl 0 cparasitic c=20f",
             "xwvmid vmid 0 cparasitic c=10f",
             f".ic v(vctl)={start:g} v(xlpf.vz)={start:g}",
             f".tran 0.5n {STOP:.3e}",
             ".options method=trap",
             ".control",
             "run",
             f"meas tran vmid_v find v(vmid) at={STOP - 1e-9:.4e}",
             "let error = abs(v(vctl) - vmid_v)",
             "let late = time * (error gt 1m)",
             f"let settle_1mv_ns = (vecmax(late) - {PRESET:.3e}) * 1e9",
             "print settle_1mv_ns",
             "let c1_error = (v(xlpf.vz) - vmid_v) * 1e3",
             f"meas tran c1_error_mv find c1_error at={STOP - 1e-9:.4e}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def resistance_deck(sources, vdd, vddd):
    """vctl 5 mV above vmid with the c1 node held at vmid, so the gate on vctl is measured alone."""
    lines = ["* liftick preset gate resistance", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             f"vpreset presetsource 0 {vddd:g}", "rpreset presetsource preset 1k",
             "vmid vmid 0 0.75",
             "vctl vctl 0 0.755",
             "vc1 xlpf.vz 0 0.75",
             "xlpf vctl vmid preset vddd vdda 0 lpf",
             ".control",
             "op",
             "let ron_ohm = 5m/i(vmid)",
             "print ron_ohm",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="filter development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    folder = liftick.run_folder(f"blocks/lpf_{options.corner}")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text(options.corner)
    try:
        logs = {"ron": liftick.ngspice(resistance_deck(sources, vdd, vddd), folder, "ron")}
        for start in (0.3, 1.2):
            logs[start] = liftick.ngspice(deck(sources, vdd, vddd, start), folder, f"preset_{start:g}")
    except liftick.BenchError as error:
        liftick.fail(str(error))
    for name, log in logs.items():
        for line in log.splitlines():
            if line.split("=")[0].strip() in ("ron_ohm", "settle_1mv_ns", "vmid_v", "c1_error_mv"):
                print(f"{name}: {line.strip()}")


if __name__ == "__main__":
    main()
