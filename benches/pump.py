#!/usr/bin/env python3
"""Pump bench: the static phase error of the PFD, pump and filter with vctl held at the ends of the
control window, under the sample's mismatch.

One transient at each end runs fb late by SKEW for a group of cycles and then early by SKEW for as
many. The zero-charge delay comes from the net charge of the settled cycles of the two groups, by
linear interpolation, since the charge is linear in the delay while both pulses overlap.
"""

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402

REF_PERIOD = 3.2e-9
EDGE = 50e-12
SKEW = 30e-12
START = 0.3e-9
# The first cycle of each group is left out. In the record of benches/blocks/pump.py CORNER --record 8
# the cycle judged then lies within 0.17 fC of the group's eighth at 0.3 V. At 1.2 V the dump buffer
# settles with about three cycles' time constant, so it lies 0.36 fC off at tt and 0.52 fC at slow,
# still moving there, and the offset reads about 0.24 ps and 0.53 ps low. Settling that tail would take
# about eight cycles a group, four times the runs' length.
SETTLE = 1
JUDGED = 1
ENDS = (0.3, 1.2)
ICP = 400e-6
PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"]


def fixture(sources, vdd, vddd, clocks=True):
    """Bias, filter and wire loads around the pump, with vctl held by vhold."""
    inputs = [("ref", "20f"), ("fb", "20f")] if clocks else []
    return [sources,
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vddd}",
            "",
            "* controls at vddd levels through 1 kohm",
            "ven ensource 0 {vddd}", "ren ensource en 1k",
            "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
            "",
            "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
            "xlpf vctl vmid preset vddd vdda 0 lpf",
            "vhold vctl 0 0.75",
            "",
            "* the other blocks' bias inputs as diode loads",
            *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u"
              for index, pin in enumerate(["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_win"])),
            "",
            "* wire loads as in pll_top, and the window's input gates on up and dn",
            *(f"xw{net} {net} 0 cparasitic c={load}"
              for net, load in [*inputs, ("up", "19f"), ("upb", "10f"), ("dn", "19f"),
                                ("dnb", "10f"), ("vctl", "20f"), ("vmid", "10f"), ("ib_cp", "20f")])]


def group(settle=SETTLE, judged=JUDGED):
    return settle + judged


def skews(settle=SETTLE, judged=JUDGED):
    """fb's delay behind ref in each cycle: late by SKEW for one group, then early for another."""
    return [SKEW] * group(settle, judged) + [-SKEW] * group(settle, judged)


def fb_source(vdd, settle=SETTLE, judged=JUDGED):
    points = [(0.0, 0.0)]
    for cycle, skew in enumerate(skews(settle, judged)):
        rise = START + cycle * REF_PERIOD + skew
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + REF_PERIOD / 2, vdd), (rise + REF_PERIOD / 2 + EDGE, 0.0)]
    return "vfb fbsource 0 pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


def windows(settle=SETTLE, judged=JUDGED):
    """The span of the judged cycles of each group, keyed by the sign of fb's delay. A cycle runs from
    half a period before its ref edge to half a period after it."""
    spans = {}
    for index, sign in enumerate((1, -1)):
        first = index * group(settle, judged) + settle
        start = START + first * REF_PERIOD - REF_PERIOD / 2
        spans[sign] = (start, start + judged * REF_PERIOD)
    return spans


def phase_deck(sources, vdd, vddd, settle=SETTLE, judged=JUDGED, wave_stem="phase"):
    """PFD and pump with fb late and then early by SKEW, one run at each end of the window."""
    stop = START + (2 * group(settle, judged) - 0.5) * REF_PERIOD
    lines = ["* liftick pump static phase error", *fixture(sources, vdd, vddd),
             "",
             "* reference and fb at vdda cmos through 50 ohm",
             f"vref refsource 0 pulse(0 {vdd:g} {START:.4e} {EDGE:g} {EDGE:g} {REF_PERIOD / 2 - EDGE:.4e} "
             f"{REF_PERIOD:.4e})",
             "rref refsource ref 50",
             fb_source(vdd, settle, judged),
             "rfb fbsource fb 50",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             "",
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "* both tspc stages start cleared. The dynamic nodes float at dc, and a nodeset there let one",
             "* mismatch sample start with dn high, so they are held while the operating point is found.",
             f".ic v(xpfd.nu)={vdd:g} v(xpfd.nd)={vdd:g} v(xpfd.ubar)={vdd:g} v(xpfd.dbar)={vdd:g} v(xpfd.rst)=0",
             "",
             ".options method=trap",
             ".save " + " ".join(PROBES),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12"]
    for index, vctl in enumerate(ENDS):
        lines += ["reset",
                  f"alter vhold dc = {vctl:g}",
                  f"tran 5p {stop:.4e} 0 5p",
                  f"wrdata {wave_stem}_{index}.txt " + " ".join(PROBES),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charges(wave, settle=SETTLE, judged=JUDGED):
    """Net charge into vctl over each group's judged cycles, keyed by the sign of fb's delay."""
    result = {}
    for sign, (start, stop) in windows(settle, judged).items():
        # the holding source's current is counted into its positive node, so into vctl
        current = liftick.measure("average", wave, "--pos", "i(vhold)", "--from", start, "--to", stop,
                                  "--name", "i")["i"]
        result[sign] = current * (stop - start)
    return result


def offset(charge, judged=JUDGED):
    """The fb delay of zero charge, and the charge a cycle per second of delay."""
    gain = (charge[1] - charge[-1]) / (2 * SKEW * judged)
    zero = SKEW - charge[1] / judged / gain if gain > 0 else None
    return zero, gain


def working(gain):
    """A pump whose charge moves by less than half its current per unit of delay is reversed or dead.
    A copy with both current sources off reads up to 74 uA, from the switches' charge alone."""
    return gain > ICP / 2


def zero_charge_delays(folder, sources, vdd, vddd, minutes=10):
    """{vctl: (zero-charge delay, gain)} at each end of the window from one phase deck; raises if the
    pump is reversed or dead at either end."""
    liftick.ngspice(phase_deck(sources, vdd, vddd), folder, "phase", minutes=minutes)
    results = {}
    for index, vctl in enumerate(ENDS):
        zero, gain = offset(charges(folder / f"phase_{index}.txt"))
        if not working(gain):
            raise liftick.BenchError(f"the pump's gain is {gain * 1e6:.3g} uA at vctl {vctl:g} V, under half of Icp: "
                                     "the pump is reversed or dead")
        results[vctl] = (zero, gain)
    return results


def main():
    folder = liftick.run_folder("pump")
    vdd, vddd = liftick.supplies()
    try:
        delays = zero_charge_delays(folder, liftick.sources_text(), vdd, vddd)
    except liftick.BenchError as error:
        liftick.fail(str(error))
    for vctl in ENDS:
        print(f"spe_ps = {delays[vctl][0] * 1e12:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
