"""The settling run: PFD, pump, filter and bias on transistors around a behavioural oscillator and
divider chain fitted to the oscillator runs of the same corner.

The window is left out, with its input gates as a load on up and dn, because nothing in this run
reads wide and its kit flip-flops took two thirds of the run's CPU time. It runs on transistors in
the whole loop's ten-cycle check."""

import liftick

REF_PERIOD = 3.2e-9
DIVIDE = 32
EDGE = 30e-12
PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctl)", "v(vdda)", "i(vdda)", "v(vddd)", "i(vddd)"]


def curve_arrays(curve, vdd):
    """vctl and fb frequency arrays of f(vctl)/32, carried on linearly past both ends."""
    points = sorted(curve)
    (v0, f0), (v1, f1) = points[0], points[1]
    (va, fa), (vb, fb) = points[-2], points[-1]
    below = (-1.0, f0 - (v0 + 1.0) * (f1 - f0) / (v1 - v0))
    above = (vdd + 1.0, fb + (vdd + 1.0 - vb) * (fb - fa) / (vb - va))
    points = [below, *points, above]
    return (" ".join(f"{v:.6g}" for v, _ in points), " ".join(f"{f / DIVIDE:.9e}" for _, f in points))


def oscillator_subckt(curve, cvar, vdd):
    """The oscillator and its dividers as one controlled square wave at f(vctl)/32.

    The chain's propagation delay of a few hundred ps is left out; it adds under 0.2 degrees of
    phase lag at the loop's crossover."""
    controls, frequencies = curve_arrays(curve, vdd)
    return "\n".join([
        ".subckt oscillator_divided vctl fb vdda vss",
        "* the varactor's capacitance on vctl, measured at this corner with the tank running",
        f"cvar vctl vss {cvar:.5e}",
        "",
        "* fb at vdda cmos levels through the divider's output resistance",
        "afb vctl fbsource divided",
        f".model divided square(cntl_array=[{controls}] freq_array=[{frequencies}] out_low=0 out_high={vdd:g} "
        f"duty_cycle=0.5 rise_time={EDGE:g} fall_time={EDGE:g})",
        "rfb fbsource fb 200",
        ".ends oscillator_divided",
    ])


def first_fb(curve, vctl):
    """fb's first rising edge: the square wave starts low and rises half a period in."""
    return 0.5 * DIVIDE / pwl_value(curve, vctl) + 0.5 * EDGE


def deck(sources, curve, cvar, vctl, tstop, phase_error, wave="settling.txt", max_step="200p"):
    """A settling deck from vctl with the reference leading fb by phase_error at the first edge.

    The pump is enabled just after fb's first edge, as the relock sequence does, so the first
    corrected cycle is the second."""
    vdd, vddd = liftick.supplies()
    first_ref = first_fb(curve, vctl) - phase_error
    enable = pump_enable(curve, vctl)
    lines = ["* liftick settling run", sources,
             oscillator_subckt(curve, cvar, vdd),
             "",
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "",
             "* reference at vdda cmos through 50 ohm",
             f"vref refsource 0 pulse(0 {vdd:g} {first_ref - 25e-12:.6e} 50p 50p {REF_PERIOD / 2 - 50e-12:.6e} "
             f"{REF_PERIOD:.6e})",
             "rref refsource ref 50",
             "",
             "* controls at vddd levels through 1 kohm",
             f"ven ensource 0 {vddd:g}", "ren ensource en 1k",
             "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
             f"vdis dissource 0 pwl(0 {vddd:g} {enable:.4e} {vddd:g} {enable + 50e-12:.4e} 0)",
             "rdis dissource dis 1k",
             "",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "xosc vctl fb vdda 0 oscillator_divided",
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "xlpf vctl vmid preset vddd vdda 0 lpf",
             "",
             "* the window's input gates, about 9 fF on each of up and dn",
             "xwinup up 0 cparasitic c=9f",
             "xwindn dn 0 cparasitic c=9f",
             "",
             "* the bias inputs of the oscillator, dividers and window as diode loads",
             *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u"
               for index, pin in enumerate(["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_win"])),
             "",
             "* wire loads as in pll_top; vctl's is inside the measured varactor capacitance",
             *(f"xw{net} {net} 0 cparasitic c={load}"
               for net, load in [("fb", "20f"), ("ref", "20f"), ("up", "10f"), ("upb", "10f"), ("dn", "10f"),
                                 ("dnb", "10f"), ("vmid", "10f"), ("ib_cp", "20f"),
                                 ("ib_win", "20f")]),
             "",
             f".ic v(vctl)={vctl:.5f} v(xlpf.vz)={vctl:.5f}",
             ".save " + " ".join(PROBES),
             f".tran 1p {tstop:.4e} 0 {max_step}",
             "* the square wave's breakpoints come within 1e-19 s of each other, and the time step",
             "* collapsed at one of them without a floor on their spacing",
             ".options method=trap minbreak=1e-14",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=15",
             "run",
             f"wrdata {wave} " + " ".join(PROBES),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def pump_enable(curve, vctl):
    return first_fb(curve, vctl) + 0.25e-9


def pwl_value(curve, vctl):
    points = sorted(curve)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vctl <= v1:
            return f0 + (vctl - v0) * (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = (points[0], points[1]) if vctl < points[0][0] else (points[-2], points[-1])
    return f0 + (vctl - v0) * (f1 - f0) / (v1 - v0)
