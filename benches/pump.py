#!/usr/bin/env python3
"""Pump bench: PFD, pump and filter with vctl held at the ends of the control window.

The static phase error is the fb delay at which a reference cycle puts no net charge on vctl,
taken from two runs with fb late and early by SKEW. The same runs give the PFD's reset pulse and
the pump's gain. The up-down match and the leakage with the pump disabled come from a DC sweep of
vctl with the pump's inputs held. Under signoff each sample draws its own mismatch; the sweep is a
second deck, so it draws apart from the runs.
"""

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402

REF_PERIOD = 3.2e-9
EDGE = 50e-12
SKEW = 30e-12
CYCLES = 8
JUDGED = 4
ENDS = (0.3, 1.2)
SWEEP_STEP = 0.05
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


def phase_deck(sources, vdd, vddd, wave_stem="phase"):
    """PFD and pump at lock: fb late by +SKEW and by -SKEW, at each end of the window."""
    start = 1e-9
    stop = CYCLES * REF_PERIOD + start
    lines = ["* liftick pump static phase error", *fixture(sources, vdd, vddd),
             "",
             "* reference and fb at vdda cmos through 50 ohm",
             f"vref refsource 0 pulse(0 {vdd:g} {start:.4e} {EDGE:g} {EDGE:g} {REF_PERIOD / 2 - EDGE:.4e} "
             f"{REF_PERIOD:.4e})",
             "rref refsource ref 50",
             f"vfb fbsource 0 pulse(0 {vdd:g} {{{start:.4e} + skew}} {EDGE:g} {EDGE:g} {REF_PERIOD / 2 - EDGE:.4e} "
             f"{REF_PERIOD:.4e})",
             "rfb fbsource fb 50",
             f".param skew={SKEW:g}",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             "",
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "* both tspc stages start cleared, since the dynamic nodes leave the operating point open",
             f".nodeset v(xpfd.nu)={vdd:g} v(xpfd.nd)={vdd:g} v(xpfd.ubar)={vdd:g} v(xpfd.dbar)={vdd:g} v(xpfd.rst)=0",
             "",
             ".options method=trap",
             ".save " + " ".join(PROBES),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12"]
    index = 0
    for vctl in ENDS:
        for sign in (1, -1):
            lines += [f"alterparam skew = {sign * SKEW:g}",
                      "reset",
                      f"alter vhold dc = {vctl:g}",
                      f"tran 5p {stop:.4e} 0 5p",
                      f"wrdata {wave_stem}_{index}.txt " + " ".join(PROBES),
                      "destroy all"]
            index += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(sources, vdd, vddd):
    """DC sweeps of vctl over the window: up alone, down alone, and the pump disabled."""
    high, low = vdd, 0.0
    cases = {"up": (high, low, low, high, 0), "down": (low, high, high, low, 0), "off": (low, high, low, high, vddd)}
    lines = ["* liftick pump currents over the window", *fixture(sources, vdd, vddd, clocks=False),
             "",
             "* pfd outputs held at vdda cmos levels through 1 kohm",
             *(f"v{pin} {pin}source 0 0\nr{pin} {pin}source {pin} 1k" for pin in ("up", "upb", "dn", "dnb", "dis")),
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12"]
    for name, (up, upb, dn, dnb, dis) in cases.items():
        lines += [f"alter vup dc = {up:g}", f"alter vupb dc = {upb:g}", f"alter vdn dc = {dn:g}",
                  f"alter vdnb dc = {dnb:g}", f"alter vdis dc = {dis:g}",
                  f"dc vhold {ENDS[0]:g} {ENDS[1] + 1e-6:g} {SWEEP_STEP:g}",
                  f"wrdata sweep_{name}.txt i(vhold)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """(vctl, current into vctl) pairs of a DC sweep written by wrdata."""
    rows = []
    lines = path.read_text().split("\n")
    if not lines or "i(vhold)" not in lines[0]:
        raise liftick.BenchError(f"{path.name} has no i(vhold) column")
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise liftick.BenchError(f"{path.name}: unexpected line {line!r}")
        # the source's current is counted into its positive node, so it is the current into vctl
        rows.append((float(fields[0]), float(fields[1])))
    expected = round((ENDS[1] - ENDS[0]) / SWEEP_STEP) + 1
    if len(rows) != expected:
        raise liftick.BenchError(f"{path.name} has {len(rows)} points, {expected} expected")
    return rows


def phase_figures(folder, vdd):
    """Static phase error, pump gain and reset pulses at each end of the window."""
    start = 1e-9 + (CYCLES - JUDGED) * REF_PERIOD - REF_PERIOD / 2
    stop = start + JUDGED * REF_PERIOD
    results = []
    for end, vctl in enumerate(ENDS):
        charges, pulses = {}, {}
        for offset, sign in enumerate((1, -1)):
            wave = folder / f"phase_{2 * end + offset}.txt"
            # the holding source's current is counted into its positive node, so into vctl
            current = liftick.measure("average", wave, "--pos", "i(vhold)", "--from", start, "--to", stop,
                                       "--name", "i")["i"]
            charges[sign] = current * (stop - start)
            # the later input's output pulse is the reset pulse: dn with fb late, up with fb early
            later = "v(dn)" if sign > 0 else "v(up)"
            pulses[sign] = pulse_widths(wave, later, vdd, start, stop)
        results.append((vctl, charges, pulses))
    return results


def offset(charges):
    """The fb delay of zero charge and the charge a cycle per second of delay. The charge is linear in
    the delay while both pulses overlap."""
    gain = (charges[1] - charges[-1]) / (2 * SKEW * JUDGED)
    zero = SKEW - charges[1] / JUDGED / gain if gain > 0 else None
    return zero, gain


def pulse_widths(wave, column, vdd, start, stop):
    rises = liftick.edges(wave, column, vdd / 2, start, stop, "rise")
    falls = liftick.edges(wave, column, vdd / 2, start, stop, "fall")
    widths = [fall - rise for rise in rises for fall in falls if 0 < fall - rise < REF_PERIOD / 2]
    if len(widths) != JUDGED:
        raise liftick.BenchError(f"{wave.name}: {len(widths)} {column} pulses, {JUDGED} expected")
    return widths


def main():
    folder = liftick.run_folder("pump")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text()
    try:
        liftick.ngspice(phase_deck(sources, vdd, vddd), folder, "phase", minutes=20)
        phases = phase_figures(folder, vdd)
        liftick.ngspice(sweep_deck(sources, vdd, vddd), folder, "sweep", minutes=10)
        sweeps = {name: read_sweep(folder / f"sweep_{name}.txt") for name in ("up", "down", "off")}
    except liftick.BenchError as error:
        liftick.fail(str(error))

    reversed_or_dead = False
    for vctl, charges, pulses in phases:
        zero, gain = offset(charges)
        if gain <= 0:
            reversed_or_dead = True
            print(f"pump: charge falls as fb lags at vctl {vctl:g} V, the pump is reversed or dead", file=sys.stderr)
        else:
            print(f"spe_ps = {zero * 1e12:.4g}")
        print(f"gain_ua = {gain * 1e6:.4g}")
        for width in (*pulses[1], *pulses[-1]):
            print(f"reset_ps = {width * 1e12:.4g}")

    up = [current for _, current in sweeps["up"]]
    down = [-current for _, current in sweeps["down"]]
    mismatch = [200 * abs(u - d) / (u + d) for u, d in zip(up, down)]
    print(f"up_ua_min = {min(up) * 1e6:.5g}")
    print(f"down_ua_min = {min(down) * 1e6:.5g}")
    print(f"up_ua_max = {max(up) * 1e6:.5g}")
    print(f"down_ua_max = {max(down) * 1e6:.5g}")
    print(f"match_pct = {max(mismatch):.4g}")
    print(f"leak_pa = {max(abs(current) for _, current in sweeps['off']) * 1e12:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if reversed_or_dead:
        sys.exit(1)


if __name__ == "__main__":
    main()
