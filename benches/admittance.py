"""AC runs of the loop filter's and the pump's admittance at vctl, and their fits."""

import dc
import liftick

FILTER_SPAN = (1e3, 1e9)
# the loop's bandwidth up to its third pole and beyond
PUMP_SPAN = (1e5, 1e7)
FIT_TOLERANCE = 0.01


def admittance_deck(sources, vctl):
    """AC runs at vctl: the filter alone with the preset off, and the pump alone, enabled with up and
    dn off."""
    vdd, vddd = liftick.supplies()
    lines = ["* liftick filter and pump admittance", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", "",
             "* filter, vmid from its bias",
             *dc.bias("f", []),
             "vfpreset fpresetsource 0 0", "rfpreset fpresetsource fpreset 1k",
             "xwmid f_vmid 0 cparasitic c=10f",
             "xlpf filter_vctl f_vmid fpreset vddd vdda 0 lpf",
             f"vfilter filter_vctl 0 dc {vctl:.5f} ac 1", "",
             "* pump at its inputs' idle levels",
             *dc.bias("p", ["ib_cp"]),
             "vup upsource 0 0", "rup upsource up 1k",
             f"vupb upbsource 0 {vdd:g}", "rupb upbsource upb 1k",
             "vdn dnsource 0 0", "rdn dnsource dn 1k",
             f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             "xpump up upb dn dnb dis pump_vctl p_ib_cp vddd vdda 0 pump",
             f"vpump pump_vctl 0 dc {vctl:.5f} ac 1", "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "ac dec 20 1k 1g",
             "let filter_real = -real(i(vfilter))",
             "let filter_imag = -imag(i(vfilter))",
             "let pump_real = -real(i(vpump))",
             "let pump_imag = -imag(i(vpump))",
             "wrdata admittance.txt filter_real filter_imag pump_real pump_imag",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(folder, sources, vctl):
    log = liftick.ngspice(admittance_deck(sources, vctl), folder, "admittance")
    liftick.check_temperature(log, [liftick.temperature()], "admittance run")
    wave = folder / "admittance.txt"
    fit = liftick.measure("filter", wave, "--real", "filter_real", "--imag", "filter_imag", "--from", FILTER_SPAN[0],
                          "--to", FILTER_SPAN[1], "--tolerance", FIT_TOLERANCE, "--name", "filter")
    pump = liftick.measure("shunt", wave, "--real", "pump_real", "--imag", "pump_imag", "--from", PUMP_SPAN[0],
                           "--to", PUMP_SPAN[1], "--tolerance", FIT_TOLERANCE, "--name", "pump")
    return fit, pump

