"""The PFD's reset pulse and its gain near lock, with its loads as in the loop, and the window's
threshold from a ramp of skews on the same deck."""

import dc
import liftick
import loop
import window

RESET_OFFSETS = (0.0, 0.0, 50e-12, -50e-12)
# then fb late and early by a skew near lock, GAIN_CYCLES each, for the PFD and pump's gain; the pump's
# current after a pulse takes some nanoseconds to settle, so only the last GAIN_JUDGED of each count
GAIN_SKEW = 15e-12
GAIN_CYCLES = 8
GAIN_JUDGED = 3
# the window's threshold: fb late by a skew that grows every cycle, cycles at zero skew that clear
# wide, then fb early the same way; wide is read on ref4's falling edges
WINDOW_RAMP = (70e-12, 270e-12, 5e-12)
# four ref4 periods from the settled trim, as the window bench warms up
WINDOW_SETTLE = 16
WINDOW_CLEAR = 8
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


def window_offsets():
    low, high, step = WINDOW_RAMP
    ramp = [low + step * index for index in range(round((high - low) / step) + 1)]
    return [*[0.0] * WINDOW_SETTLE, *ramp, *[0.0] * WINDOW_CLEAR, *[-skew for skew in ramp]], len(ramp)


def reset_deck(sources, vctl, offsets, stem="reset", trim=None):
    """The PFD with its loads as in the loop (pump, filter, window and its ref4 divider), ref through
    50 ohm and fb through the divider's 200 ohm, fb later than ref by offsets in successive cycles.
    The pump's output reaches vctl through a 0 V source that reads its current; trim starts the
    window's ramp current at its settled value."""
    vdd, vddd = liftick.supplies()
    first = 1.0e-9
    references = [first + cycle * loop.REF_PERIOD for cycle in range(len(offsets))]
    feedbacks = [edge + offset for edge, offset in zip(references, offsets)]
    stop = references[-1] + loop.REF_PERIOD
    probes = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vsense)", "v(ref4)", "v(wide)"]
    lines = ["* liftick pfd reset pulse", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", "",
             f"vref refsource 0 pwl({pwl(references, vdd, 50e-12)})", "rref refsource ref 50",
             f"vfb fbsource 0 pwl({pwl(feedbacks, vdd, 30e-12)})", "rfb fbsource fb 200",
             "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k", "",
             *dc.bias("r", ["ib_cp", "ib_win"]),
             "xpfd ref fb up upb dn dnb vdda 0 pfd",
             "xcp up upb dn dnb dis pump_out r_ib_cp vddd vdda 0 pump",
             "vsense pump_out vctl 0",
             "xlpf vctl r_vmid preset vddd vdda 0 lpf",
             "xref4 ref ref4 vddd 0 tspc_div4",
             "xwin up dn ref4 wide r_ib_win vddd vdda 0 window", "",
             "* wire loads as in pll_top, the logic's input on wide and ref4",
             *(f"xw{net} {net} 0 cparasitic c={load}"
               for net, load in [("fb", "20f"), ("ref", "20f"), ("up", "10f"), ("upb", "10f"), ("dn", "10f"),
                                 ("dnb", "10f"), ("vctl", "20f"), ("vmid", "10f"), ("ref4", "20f"),
                                 ("wide", "20f")]),
             "",
             f".ic v(vctl)={vctl:.5f}" + (f" v(xwin.vtrim)={trim:.5f}" if trim is not None else ""),
             "* 100 mohm from every node to ground, as in the loop decks, for the operating point",
             loop.SHUNT,
             ".save " + " ".join(probes),
             f".tran 1p {stop:.4e} 0 {RESET_STEP}",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "* the window's flip-flops take steps of femtoseconds, which ten digits do not tell apart",
             "set numdgt=15",
             "run",
             f"wrdata {stem}.txt " + " ".join(probes),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", references


def reset_pulse(folder, sources, vctl):
    """Reset pulses of the later input, and the charge into vctl a cycle per second of skew near lock."""
    vdd, _ = liftick.supplies()
    text, references = reset_deck(sources, vctl, reset_offsets())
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


def differences(wave, references, vdd):
    """up's width less dn's in the cycle of each reference edge, from the second on: the PFD's state
    before the first edge is left to the operating point."""
    widths = {}
    for column in ("v(up)", "v(dn)"):
        start = references[1] - loop.REF_PERIOD / 4
        rises = liftick.edges(wave, column, vdd / 2, start, references[-1] + loop.REF_PERIOD / 2, "rise")
        falls = liftick.edges(wave, column, vdd / 2, start, references[-1] + loop.REF_PERIOD, "fall")
        pulses = [(rise, next((fall for fall in falls if fall > rise), None)) for rise in rises]
        widths[column] = [0.0]
        for reference in references[1:]:
            found = [(rise, fall) for rise, fall in pulses
                     if abs(rise - reference) < loop.REF_PERIOD / 2 and fall is not None]
            if len(found) != 1:
                raise liftick.BenchError(f"{len(found)} {column} pulses in the cycle at {reference * 1e9:.2f} ns, "
                                         f"1 expected")
            widths[column].append(found[0][1] - found[0][0])
    return [up - dn for up, dn in zip(widths["v(up)"], widths["v(dn)"])]


def window_threshold(folder, sources, vctl):
    """The up-down difference that sets wide, for each order. Where wide first reads high on ref4's
    falling edge, the threshold lies above every cycle read low half a period before the edge before
    it, and at or under the largest cycle before that edge; the middle of the two is taken. The
    window's ramp current starts trimmed, from the window bench's start run."""
    vdd, vddd = liftick.supplies()
    trim = window.start(sources, vdd, vddd, folder)[2][-1]
    offsets, ramp = window_offsets()
    text, references = reset_deck(sources, vctl, offsets, "window", trim)
    log = liftick.ngspice(text, folder, "window", minutes=30)
    liftick.check_temperature(log, [liftick.temperature()], "window run")
    return read_window(folder / "window.txt", references, offsets, ramp)


def read_window(wave, references, offsets, ramp):
    vdd, vddd = liftick.supplies()
    difference = differences(wave, references, vdd)
    falls = liftick.edges(wave, "v(ref4)", vddd / 2, references[0], references[-1], "fall")
    sampled = [value for _, value in liftick.measure_lines(
        "sample", wave, "--column", "v(wide)", *[word for fall in falls for word in ("--at", fall + loop.REF_PERIOD)],
        "--name", "wide")]
    if len(sampled) != len(falls):
        raise liftick.BenchError(f"{len(sampled)} samples of wide, {len(falls)} expected")

    found = {}
    ramps = {"up": range(WINDOW_SETTLE, WINDOW_SETTLE + ramp),
             "dn": range(WINDOW_SETTLE + ramp + WINDOW_CLEAR, len(offsets))}
    for order, cycles in ramps.items():
        start, stop = references[cycles[0]], references[cycles[-1]] + loop.REF_PERIOD
        before = [wide for fall, wide in zip(falls, sampled) if fall < start]
        if not before or before[-1] > vddd / 2:
            raise liftick.BenchError(f"wide is high before the {order} ramp: the window does not clear")
        edges = [(index, fall) for index, (fall, wide) in enumerate(zip(falls, sampled))
                 if start < fall <= stop and wide > vddd / 2]
        if not edges or edges[0][0] == 0:
            raise liftick.BenchError(f"wide never set over the {order} ramp to {WINDOW_RAMP[1] * 1e12:g} ps")
        index, fall = edges[0]
        sign = 1 if order == "up" else -1
        quiet = [sign * difference[cycle] for cycle in cycles if references[cycle] < falls[index - 1] - loop.REF_PERIOD / 2]
        flagged = [sign * difference[cycle] for cycle in cycles if references[cycle] < fall]
        if not quiet:
            raise liftick.BenchError(f"wide set in the first ref4 period of the {order} ramp, at "
                                     f"{flagged[0] * 1e12:.4g} ps: the window flags small differences")
        found[order] = (max(quiet), max(flagged))
    return found

