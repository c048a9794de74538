"""The PFD's reset pulse and its gain near lock, with its loads as in the loop."""

import dc
import liftick
import loop

RESET_OFFSETS = (0.0, 0.0, 50e-12, -50e-12)
# then fb late and early by a skew near lock, GAIN_CYCLES each, for the PFD and pump's gain; the pump's
# current after a pulse takes some nanoseconds to settle, so only the last GAIN_JUDGED of each count
GAIN_SKEW = 15e-12
GAIN_CYCLES = 8
GAIN_JUDGED = 3
RESET_STEP = "5p"


def pwl(edges, vdd, rise):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + rise, vdd), (edge + loop.REF_PERIOD / 2, vdd),
                   (edge + loop.REF_PERIOD / 2 + rise, 0.0)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def reset_offsets():
    """fb on, ahead of and behind ref by RESET_OFFSETS, then late and early by GAIN_SKEW."""
    return [*RESET_OFFSETS, *[GAIN_SKEW] * GAIN_CYCLES, *[-GAIN_SKEW] * GAIN_CYCLES]


def reset_deck(sources, vctl, offsets, stem="reset"):
    """The PFD with its loads as in the loop (pump, filter and the window's input gates), ref through
    50 ohm and fb through the divider's 200 ohm, fb later than ref by offsets in successive cycles.
    The pump's output reaches vctl through a 0 V source that reads its current.

    The window is left out, with its input gates as a load on up and dn, because nothing here
    reads wide and its kit flip-flops set the run's time step."""
    vdd, vddd = liftick.supplies()
    first = 1.0e-9
    references = [first + cycle * loop.REF_PERIOD for cycle in range(len(offsets))]
    feedbacks = [edge + offset for edge, offset in zip(references, offsets)]
    stop = references[-1] + loop.REF_PERIOD
    probes = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vsense)"]
    lines = ["* liftick pfd reset pulse", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", "",
             f"vref refsource 0 pwl({pwl(references, vdd, 50e-12)})", "rref refsource ref 50",
             f"vfb fbsource 0 pwl({pwl(feedbacks, vdd, 30e-12)})", "rfb fbsource fb 200",
             "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k", "",
             *dc.bias("r", ["ib_cp"]),
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis pump_out r_ib_cp vddd vdda 0 pump",
             "vsense pump_out vctl 0",
             "xlpf vctl r_vmid preset vddd vdda 0 lpf",
             "",
             "* the window's input gates, about 9 fF on each of up and dn",
             "xwinup up 0 cparasitic c=9f",
             "xwindn dn 0 cparasitic c=9f",
             "",
             "* wire loads as in pll_top",
             *(f"xw{net} {net} 0 cparasitic c={load}"
               for net, load in [("fb", "20f"), ("ref", "20f"), ("up", "10f"), ("upb", "10f"), ("dn", "10f"),
                                 ("dnb", "10f"), ("vctl", "20f"), ("vmid", "10f")]),
             "",
             f".ic v(vctl)={vctl:.5f}",
             "* 100 mohm from every node to ground, as in the loop decks, for the operating point",
             loop.SHUNT,
             ".save " + " ".join(probes),
             f".tran 1p {stop:.4e} 0 {RESET_STEP}",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=15",
             "run",
             f"wrdata {stem}.txt " + " ".join(probes),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", references


def reset_pulse(folder, sources, vctl, gain=True):
    """Reset pulses of the later input, and unless gain is false the charge into vctl a cycle per
    second of skew near lock."""
    vdd, _ = liftick.supplies()
    text, references = reset_deck(sources, vctl, reset_offsets() if gain else list(RESET_OFFSETS))
    log = liftick.ngspice(text, folder, "reset")
    liftick.check_temperature(log, [liftick.temperature()], "reset run")
    wave = folder / "reset.txt"
    # the first cycle leaves both sides in a known state and is not counted
    counted = len(RESET_OFFSETS) - 1
    pulses = liftick.measure("overlap", wave, "--first", "v(up)", "--second", "v(dn)", "--level", vdd / 2,
                             "--from", references[1] - loop.REF_PERIOD / 2,
                             "--to", references[counted] + loop.REF_PERIOD / 2, "--name", "reset")
    if pulses["reset_count"] != counted:
        raise liftick.BenchError(f"{pulses['reset_count']:g} reset pulses, {counted} expected")
    if not gain:
        return pulses

    charges = []
    for group in (1, 2):
        last = len(RESET_OFFSETS) + group * GAIN_CYCLES - 1
        start = references[last - GAIN_JUDGED + 1] - loop.REF_PERIOD / 4
        stop = start + GAIN_JUDGED * loop.REF_PERIOD
        # the sensing source's current is counted into its positive node, the pump's side
        current = liftick.measure("average", wave, "--pos", "i(vsense)", "--from", start, "--to", stop,
                                  "--name", "i")["i"]
        charges.append(current * loop.REF_PERIOD)
    gain = (charges[0] - charges[1]) / (2 * GAIN_SKEW)
    if not gain > dc.PUMP_FLOOR:
        raise liftick.BenchError(f"the charge a cycle falls as fb lags ({gain * 1e6:.4g} uA a second of skew): "
                                 f"the PFD or pump is reversed or dead")
    pulses["gain"] = gain
    return pulses
