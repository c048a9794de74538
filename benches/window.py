#!/usr/bin/env python3
"""Window bench: the up-down difference at the PFD's outputs that sets wide, in both orders.

Each run drives ref and fb through the PFD into the window, with ref4 from a pulse source. The run
starts with zero skew while the window's replica bias settles, then holds fb late by one skew
(up leads) and early by another (dn leads), each for a few ref4 periods, and reads wide after each
ref4 falling edge. The two orders are bisected side by side over a fixed count of runs. The figure
is the difference of the up and dn rising edges measured at the window's inputs, at the smallest
skew that set wide.
"""

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402

REF_PERIOD = 3.2e-9
REF4_PERIOD = 4 * REF_PERIOD
EDGE = 50e-12
START = 1e-9
# ref4 rises this long after ref's rising edge, as it leaves the divider
REF4_DELAY = 0.8e-9
START_PERIODS = 32
WARM_PERIODS = 4
TEST_PERIODS = 3
READ_AFTER = 2e-9
LOSS = 2e-6
RECOVERY_BAND = 0.02
SKEW_TOP = 256e-12
STEPS = 8
LIMITS = (100.0, 150.0)
PROBES = ["v(up)", "v(dn)", "v(ref4)", "v(wide)", "v(xwin.rramp)", "v(xwin.vtrim)", "v(xwin.update)",
          "i(vwina)", "i(vwind)", "i(vpfd)"]


def ref4_fall(index):
    """The index-th falling edge of ref4."""
    return START + REF4_DELAY + REF4_PERIOD / 2 + index * REF4_PERIOD


def first_cycle(fall):
    """The first reference cycle after a ref4 falling edge."""
    return 4 * fall + 3


def clock_pwl(times, vdd, period=REF_PERIOD):
    """A 50 % square wave with rising edges at the given times."""
    points = ["0 0"]
    for rise in times:
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd:g}",
                   f"{rise + period / 2:.5e} {vdd:g}", f"{rise + period / 2 + EDGE:.5e} 0"]
    return "\n".join("+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8))


def layout(segments):
    """Skew of every reference cycle, and the span of ref4 falls of each segment. A segment is a
    (skew, periods) pair and starts at a ref4 falling edge."""
    skews, spans, fall = [], [], 0
    for skew, periods in segments:
        end = fall + periods
        begin_cycle = 0 if not spans else first_cycle(fall)
        skews += [skew] * (first_cycle(end) - begin_cycle)
        spans.append((fall, end))
        fall = end
    return skews, spans


def deck(sources, vdd, vddd, segments, stem, trim=None, loss=None, max_step="10p"):
    """The bench deck. A loss (ref4 falling edge, duration) stops ref, fb and ref4 after that edge."""
    skews, spans = layout(segments)
    after, gap = loss or (len(skews), 0.0)
    stop = ref4_fall(spans[-1][1]) + READ_AFTER + 1e-9 + gap
    ref_rises = [START + index * REF_PERIOD + (gap if index >= first_cycle(after) else 0.0)
                 for index in range(len(skews))]
    fb_rises = [rise + skew for rise, skew in zip(ref_rises, skews)]
    ref4_rises = [START + REF4_DELAY + index * REF4_PERIOD + (gap if index > after else 0.0)
                  for index in range(spans[-1][1] + 1)]
    lines = ["* liftick window threshold", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "* the window's and the pfd's own supplies, for their power",
             "vwina wina 0 {vdd}",
             "vwind wind 0 {vddd}",
             "vpfd pfda 0 {vdd}",
             "",
             "ven ensource 0 {vddd}", "ren ensource en 1k",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "* the other blocks' bias inputs as diode loads",
             *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u"
               for index, pin in enumerate(["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_cp"])),
             "xwibwin ib_win 0 cparasitic c=20f",
             "",
             "* reference and fb at vdda cmos through 50 ohm",
             "vref refsource 0 pwl(",
             clock_pwl(ref_rises, vdd) + " )",
             "rref refsource ref 50",
             "vfb fbsource 0 pwl(",
             clock_pwl(fb_rises, vdd) + " )",
             "rfb fbsource fb 50",
             "xwref ref 0 cparasitic c=20f",
             "xwfb fb 0 cparasitic c=20f",
             "",
             "* ref4 at vddd through 50 ohm, as the divider gives it",
             "vref4 ref4source 0 pwl(",
             clock_pwl(ref4_rises, vddd, REF4_PERIOD) + " )",
             "rref4 ref4source ref4 50",
             "xwref4 ref4 0 cparasitic c=10f",
             "",
             "xpfd ref fb up upb dn dnb pfda 0 pfd",
             "* both tspc stages start cleared, since the dynamic nodes leave the operating point open",
             f".nodeset v(xpfd.nu)={vdd:g} v(xpfd.nd)={vdd:g} v(xpfd.ubar)={vdd:g} v(xpfd.dbar)={vdd:g} v(xpfd.rst)=0",
             "* the pump's switch gates and wire",
             *(f"xw{net} {net} 0 cparasitic c={load}"
               for net, load in [("up", "19f"), ("upb", "20f"), ("dn", "19f"), ("dnb", "20f")]),
             "",
             "xwin up dn ref4 wide ib_win wind wina 0 window",
             "* the logic's input and wire",
             "xwwide wide 0 cparasitic c=20f",
             *([f".ic v(xwin.vtrim)={trim:.5f}"] if trim is not None else []),
             "",
             ".options method=trap",
             ".save " + " ".join(PROBES),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12",
             f"tran 5p {stop:.5e} 0 {max_step}",
             f"wrdata {stem}.txt " + " ".join(PROBES),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", spans


def read_segment(wave, span, vdd, vddd):
    """Wide after each ref4 falling edge past the first of the segment, and the mean up-dn difference
    at the window's inputs (positive when up leads) over the segment's cycles."""
    begin, end = span
    reads = [value for _, value in liftick.measure_lines(
        "sample", wave, "--column", "v(wide)", "--name", "wide",
        *(argument for fall in range(begin + 2, end + 1) for argument in ("--at", ref4_fall(fall) + READ_AFTER)))]
    sets = [value > vddd / 2 for value in reads]
    start, stop = ref4_fall(begin + 1), ref4_fall(end)
    ups = liftick.edges(wave, "v(up)", vdd / 2, start, stop, "rise")
    dns = liftick.edges(wave, "v(dn)", vdd / 2, start, stop, "rise")
    pairs = [(up, dn) for up in ups for dn in dns if abs(dn - up) < REF_PERIOD / 4]
    if len(pairs) != len(ups) or len(pairs) != len(dns) or len(pairs) < 4:
        raise liftick.BenchError(f"{wave.name}: up and dn rises do not pair in ref4 periods {begin} to {end}")
    difference = sum(dn - up for up, dn in pairs) / len(pairs)
    return sets, difference


def start(sources, vdd, vddd, folder):
    """The window from its operating point at zero skew: wide must stay low from the second ref4
    period on. Returns the settled trim voltage, the replica's end voltages and the record."""
    text, spans = deck(sources, vdd, vddd, [(0.0, START_PERIODS)], "start")
    liftick.ngspice(text, folder, "start", minutes=30)
    wave = folder / "start.txt"
    reads = liftick.measure_lines("sample", wave, "--column", "v(wide)", "--name", "wide",
                                  *(argument for fall in range(1, START_PERIODS + 1)
                                    for argument in ("--at", ref4_fall(fall) + READ_AFTER)))
    stuck = [fall for fall, (_, value) in enumerate(reads, 1) if fall > 1 and value > vddd / 2]
    if stuck:
        raise liftick.BenchError(f"start: wide set with no skew after ref4 falls {stuck}")
    updates, ends, trims = replica(wave, vdd, 0, ref4_fall(START_PERIODS))
    if len(updates) < START_PERIODS // 2 - 1:
        raise liftick.BenchError(f"start: {len(updates)} replica updates in {START_PERIODS} ref4 periods")
    return updates, ends, trims, wave


def replica(wave, vdd, start, stop):
    """Update times, the replica's end voltage at each, and vtrim after each."""
    updates = liftick.edges(wave, "v(xwin.update)", vdd / 2, start, stop, "rise")
    if not updates:
        raise liftick.BenchError(f"{wave.name}: no replica update")
    ends = [value for _, value in liftick.measure_lines(
        "sample", wave, "--column", "v(xwin.rramp)", "--name", "v",
        *(argument for time in updates for argument in ("--at", time + 50e-12)))]
    trims = [value for _, value in liftick.measure_lines(
        "sample", wave, "--column", "v(xwin.vtrim)", "--name", "v",
        *(argument for time in updates for argument in ("--at", time + 1.5e-9)))]
    return updates, ends, trims


def recovery(sources, vdd, vddd, folder, trim):
    """From the settled trim: 12 ref4 periods, a loss of LOSS, then 32 periods. Returns the time from
    the return until every later update is within RECOVERY_BAND of the settled current, the trim's
    change over the loss and the first update's error, as a share of the current."""
    before, after = 12, 32
    text, spans = deck(sources, vdd, vddd, [(0.0, before), (0.0, after)], "recovery", trim,
                       loss=(before, LOSS), max_step="40p")
    liftick.ngspice(text, folder, "recovery", minutes=30)
    wave = folder / "recovery.txt"
    lost = ref4_fall(before)
    back = lost + LOSS + REF4_PERIOD / 2
    updates, ends, trims = replica(wave, vdd, ref4_fall(2), lost)
    settled = sum(ends[-3:]) / 3
    swing = vdd - settled
    droop = liftick.measure_lines("sample", wave, "--column", "v(xwin.vtrim)", "--name", "v",
                                  "--at", lost + 1e-9, "--at", back - 1e-9)
    updates, ends, trims = replica(wave, vdd, back, back + (after - 1) * REF4_PERIOD)
    outside = [time for time, end in zip(updates, ends) if abs(end - settled) > RECOVERY_BAND * swing]
    if outside and outside[-1] == updates[-1]:
        raise liftick.BenchError(f"recovery: the bias is still {100 * (ends[-1] - settled) / swing:.1f} % off "
                                 f"{(updates[-1] - back) * 1e9:.0f} ns after the return")
    settled_at = updates[updates.index(outside[-1]) + 1] if outside else updates[0]
    first_error = max((abs(end - settled) for end in ends[:2]), default=0.0) / swing
    return settled_at - back, droop[1][1] - droop[0][1], first_error


def run(sources, vdd, vddd, folder, name, up_skew, dn_skew, trim):
    """One run from the settled trim: a short zero-skew start, up leading by up_skew, dn leading by
    dn_skew. Returns whether each order set wide and the differences measured."""
    text, spans = deck(sources, vdd, vddd, [(0.0, WARM_PERIODS), (up_skew, TEST_PERIODS),
                                            (-dn_skew, TEST_PERIODS)], name, trim)
    liftick.ngspice(text, folder, name, minutes=30)
    wave = folder / f"{name}.txt"
    quiet, _ = read_segment(wave, spans[0], vdd, vddd)
    if any(quiet):
        raise liftick.BenchError(f"{name}: wide set with no skew")
    results = {}
    for order, span in (("up", spans[1]), ("dn", spans[2])):
        sets, difference = read_segment(wave, span, vdd, vddd)
        if any(sets) and not all(sets):
            print(f"window: {name} order {order} set wide in {sum(sets)} of {len(sets)} periods", file=sys.stderr)
        results[order] = (any(sets), abs(difference))
    return results, wave


def mean_current(wave, column, start, stop):
    return liftick.measure("average", wave, "--pos", column, "--from", start, "--to", stop, "--name", "i")["i"]


def bisect(sources, vdd, vddd, folder, trim):
    """Both orders side by side: the ends first, then STEPS halvings of each bracket. Returns the
    difference at the smallest skew that set wide and the bracket, for each order."""
    ends, wave = run(sources, vdd, vddd, folder, "top", SKEW_TOP, SKEW_TOP, trim)
    for order, (sets, _) in ends.items():
        if not sets:
            raise liftick.BenchError(f"order {order}: wide not set at a skew of {SKEW_TOP * 1e12:g} ps")
    brackets = {order: [0.0, SKEW_TOP] for order in ends}
    found = {order: ends[order][1] for order in ends}
    for step in range(STEPS):
        middle = {order: sum(bracket) / 2 for order, bracket in brackets.items()}
        results, _ = run(sources, vdd, vddd, folder, f"step{step}", middle["up"], middle["dn"], trim)
        for order, (sets, difference) in results.items():
            if sets:
                brackets[order][1] = middle[order]
                found[order] = difference
            else:
                brackets[order][0] = middle[order]
            print(f"# step {step} order {order} skew {middle[order] * 1e12:.1f} ps difference "
                  f"{difference * 1e12:.1f} ps wide {int(sets)}")
    return found, brackets, wave


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def thresholds(folder, sources):
    """The up-dn difference that sets wide in each order, in seconds, by the bench's own start and
    bisection in the given folder, and the CPU-s of its runs."""
    before = children_cpu()
    vdd, vddd = liftick.supplies()
    trim = start(sources, vdd, vddd, folder)[2][-1]
    found, _, _ = bisect(sources, vdd, vddd, folder, trim)
    return found, children_cpu() - before


def worse(values):
    """The value further from the band."""
    low, high = LIMITS
    return max(values, key=lambda value: max(low - value, value - high))


def main():
    folder = liftick.run_folder("window")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text()
    try:
        _, ends, trims, wave = start(sources, vdd, vddd, folder)
        begin, end = ref4_fall(START_PERIODS - 8), ref4_fall(START_PERIODS)
        window_uw = -1e6 * (mean_current(wave, "i(vwina)", begin, end) * vdd
                            + mean_current(wave, "i(vwind)", begin, end) * vddd)
        pfd_uw = -1e6 * mean_current(wave, "i(vpfd)", begin, end) * vdd
        found, brackets, _ = bisect(sources, vdd, vddd, folder, trims[-1])
        recovered, droop, first_error = recovery(sources, vdd, vddd, folder, trims[-1])
    except liftick.BenchError as error:
        liftick.fail(str(error))

    up, dn = found["up"] * 1e12, found["dn"] * 1e12
    print(f"threshold_ps = {worse([up, dn]):.4g}")
    print(f"threshold_up_ps = {up:.4g}")
    print(f"threshold_dn_ps = {dn:.4g}")
    print(f"skew_up_ps = {brackets['up'][1] * 1e12:.4g}")
    print(f"skew_dn_ps = {brackets['dn'][1] * 1e12:.4g}")
    print(f"recovery_ns = {recovered * 1e9:.4g}")
    print(f"trim_droop_mv = {droop * 1e3:.4g}")
    print(f"return_error_pct = {first_error * 100:.4g}")
    print(f"replica_end_v = {ends[-1]:.4g}")
    print(f"trim_v = {trims[-1]:.4g}")
    print(f"window_power_uw = {window_uw:.4g}")
    print(f"pfd_power_uw = {pfd_uw:.4g}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
