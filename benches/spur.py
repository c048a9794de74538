#!/usr/bin/env python3
"""Spur bench: the reference spur from the ripple on vctl at lock and the oscillator's gain.

The band and its tuning curve come from the lock bench's short oscillator runs. At each end of the
control window the PFD, pump and filter run on transistors with the oscillator running on vctl and
fb offset by the zero-charge delay that the pump bench's runs give there, so that vctl sits at lock.
The ripple's fundamental V1 at the reference frequency gives the spur by narrowband FM,
20 log10(Kvco V1 / (2 fref)), with Kvco the larger of the gain at the lock point and at that end.
"""

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dc  # noqa: E402
import liftick  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402
import pump  # noqa: E402
import tuning  # noqa: E402

# The ripple is read from the second reference edge on, since the oscillator starts within about
# 2 ns and the pump's charge settles after its first cycle. At 0.3 V it alternates by about 8 % from
# one period to the next, so an even number of periods is read: at tt four periods from the second
# edge give the fundamental of eight within 0.11 dB at both ends. The run ends with the last one.
SETTLE_CYCLES = 2
JUDGED_CYCLES = 4
START = 1e-9
PROBES = ["v(vctl)", "v(ref)", "v(fb)", "v(up)", "v(dn)"]


def slope(curve, vctl):
    """df/dvctl of the segment of the curve that holds vctl, in Hz/V."""
    points = sorted(curve)
    if len(points) < 2 or not all(math.isfinite(value) for point in points for value in point) \
            or any(v1 <= v0 for (v0, _), (v1, _) in zip(points, points[1:])):
        raise liftick.BenchError(f"the tuning curve needs two or more points at distinct vctl, not {curve}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vctl <= v1:
            return abs(f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = (points[0], points[1]) if vctl < points[0][0] else (points[-2], points[-1])
    return abs(f1 - f0) / (v1 - v0)


def spur_dbc(gain_lock, gain_end, ripple):
    """The reference spur in dBc by narrowband FM, from the ripple's fundamental in V and the larger
    of the oscillator's gains in Hz/V."""
    gain = max(gain_lock, gain_end)
    if not (gain > 0 and ripple > 0 and math.isfinite(gain) and math.isfinite(ripple)):
        raise liftick.BenchError(f"the spur needs a positive gain and ripple, not {gain:g} Hz/V and {ripple:g} V")
    return 20 * math.log10(gain * ripple * pump.REF_PERIOD / 2)


def judged_span():
    """The judged periods, each from half a period before its reference edge."""
    start = START + (SETTLE_CYCLES - 0.5) * pump.REF_PERIOD
    return start, start + JUDGED_CYCLES * pump.REF_PERIOD


def band_and_lock(folder, sources):
    """The band as the search finds it, its tuning curve and the lock point on it."""
    band, curve = tuning.band_and_curve(folder, dc.vmid(folder, sources))
    return band, curve, tuning.lock_voltage(curve)


def ripple_deck(sources, band, vctl, delay, vdd, vddd, wave):
    """The oscillator on vctl with the PFD, pump and filter at lock, fb late by delay."""
    period = pump.REF_PERIOD
    _, stop = judged_span()
    lines = ["* liftick reference spur", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "",
             "* controls at vddd levels through 1 kohm",
             "ven ensource 0 {vddd}", "ren ensource en 1k",
             "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             *(f"vb{bit} b{bit}source 0 {vddd * ((band >> bit) & 1):g}\nrb{bit} b{bit}source b{bit} 1k"
               for bit in range(4)),
             "",
             "* reference and fb at vdda cmos through 50 ohm",
             f"vref refsource 0 pulse(0 {vdd:g} {START:.4e} {pump.EDGE:g} {pump.EDGE:g} "
             f"{period / 2 - pump.EDGE:.4e} {period:.4e})",
             "rref refsource ref 50",
             f"vfb fbsource 0 pulse(0 {vdd:g} {START + delay:.4e} {pump.EDGE:g} {pump.EDGE:g} "
             f"{period / 2 - pump.EDGE:.4e} {period:.4e})",
             "rfb fbsource fb 50",
             "",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "xlpf vctl vmid preset vddd vdda 0 lpf",
             "xvco " + " ".join(oscillator.VCO_PORTS) + " vco_core",
             "xcoil tank_p tank_n vdda coil",
             "xbuf " + " ".join(oscillator.BUF_PORTS) + " ce_buf",
             "xout buf_p buf_n clk_p clk_n ib_out vdda 0 cml_outbuf",
             "xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda 0 div2_cml",
             "",
             "* the other blocks' bias inputs as diode loads, the second divider as its wire and clock load",
             "xsink1 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u",
             "xsink2 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u",
             "xsink3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u",
             "xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda 0 div2_cml",
             "",
             "* wire loads as in pll_top, the window's input gates and the serializer's clock load",
             *(f"xw{net} {net} 0 cparasitic c={load}"
               for net, load in [("ref", "20f"), ("fb", "20f"), ("up", "19f"), ("upb", "10f"), ("dn", "19f"),
                                 ("dnb", "10f"), ("vctl", "20f"), ("vmid", "10f"), ("ib_cp", "20f"),
                                 ("tank_p", "10f"), ("tank_n", "10f"), ("buf_p", "15f"), ("buf_n", "15f"),
                                 ("clk_p", "70f"), ("clk_n", "70f"), ("d1_p", "10f"), ("d1_n", "10f"),
                                 ("d2_p", "10f"), ("d2_n", "10f")]),
             "",
             f".ic v(vctl)={vctl:g} v(xlpf.vz)={vctl:g} v(tank_p)={vdd + 0.05:.4f} v(tank_n)={vdd - 0.05:.4f}",
             f".nodeset v(xpfd.nu)={vdd:g} v(xpfd.nd)={vdd:g} v(xpfd.ubar)={vdd:g} v(xpfd.dbar)={vdd:g} "
             "v(xpfd.rst)=0",
             ".save " + " ".join(PROBES),
             f".tran 1p {stop:.4e} 0 {liftick.MAX_STEP}",
             ".options method=trap",
             "* the oscillator's operating point needs the shunt that its own benches use; its 3 nA on vctl",
             "* only adds ripple, so the spur read here is slightly pessimistic",
             loop.SHUNT,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12",
             "run",
             f"wrdata {wave} " + " ".join(PROBES),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = liftick.run_folder("spur")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text()
    try:
        # the band search and the pump's zero-charge runs share nothing
        (band, curve, vlock), zeros = liftick.together([lambda: band_and_lock(folder, sources),
                                                        lambda: pump.zero_charge_delays(folder, sources, vdd, vddd)])
        gain_lock = slope(curve, vlock)
        delays = {vctl: zero for vctl, (zero, _) in zeros.items()}

        def ripple(index, vctl):
            wave = f"ripple_{index}.txt"
            liftick.ngspice(ripple_deck(sources, band, vctl, delays[vctl], vdd, vddd, wave), folder,
                            f"ripple_{index}", minutes=30)
            found = (liftick.measure("fundamental", folder / wave, "--pos", "v(vctl)", "--frequency",
                                     1 / pump.REF_PERIOD, "--from", start, "--to", stop, "--name", "v1")["v1"],
                     liftick.measure("average", folder / wave, "--pos", "v(vctl)", "--from", start, "--to", stop,
                                     "--name", "v")["v"])
            if not found[0] > 0:
                raise liftick.BenchError(f"no ripple on vctl at {vctl:g} V")
            return found

        start, stop = judged_span()
        ripples = dict(zip(pump.ENDS, liftick.together(
            [lambda index=index, vctl=vctl: ripple(index, vctl) for index, vctl in enumerate(pump.ENDS)])))
        gains = {vctl: slope(curve, vctl) for vctl in pump.ENDS}
        spurs = {vctl: spur_dbc(gain_lock, gains[vctl], ripples[vctl][0]) for vctl in pump.ENDS}
    except liftick.BenchError as error:
        liftick.fail(str(error))

    print(f"band = {band}")
    print(f"vctl_lock_v = {vlock:.4f}")
    print(f"kvco_lock_mhz_v = {gain_lock / 1e6:.4g}")
    for vctl in pump.ENDS:
        ripple, level = ripples[vctl]
        print(f"kvco_end_mhz_v = {gains[vctl] / 1e6:.4g}")
        print(f"offset_ps = {delays[vctl] * 1e12:.4g}")
        print(f"vctl_mean_v = {level:.4f}")
        print(f"ripple_uv = {ripple * 1e6:.4g}")
        print(f"spur_dbc = {spurs[vctl]:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
