#!/usr/bin/env python3
"""Window bench: the up-down difference at the PFD's outputs that sets wide, in both orders.

Each run drives ref and fb through the PFD into the window, with ref4 from a pulse source. The start
run settles the window's replica bias at zero skew. Every later run starts from the state that the
start run reached, holds fb late by one skew (up leads) for one ref4 period and early by another
(dn leads) for the next, and reads wide after each ref4 falling edge. The two orders are bisected
side by side over a fixed count of runs. The figure is the difference of the up and dn rising edges
measured at the window's inputs, at the smallest skew that set wide. The recovery run starts from
the same settled state beside the bisection.

Run alone, `python3 benches/window.py` prints the figures below. In sign-off the loop bench makes
the same runs for the model's threshold and prints these figures with the prefix window_, so that
the lock_window and window_recovery rows and the model read one measurement.
"""

import math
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
READ_AFTER = 2e-9
ORDERS = ("up", "dn")

# start run
# vtrim starts midway between its settled values at slow and fast (0.69 and 0.47 V), because from
# the operating point, where leakage leaves it at 0.96 to 1.42 V, it slews for nine updates at slow
TRIM_START = 0.70
START_PERIODS = 14
# the last two updates must each move vtrim less than this; 1 mV moves the threshold about 0.3 ps
TRIM_SETTLED = 1e-3
# nodes that hold charge between updates, carried from the start run into every later run; at an
# even count of ref4 periods from the start the timing matches a run's own start (ref8 low and the
# replica precharged)
STATE = ["vtrim", "oleft", "ocommon", "nramp", "rramp"]
# a later run's first update must leave vtrim this close to the carried value (about 0.6 ps)
RESTART_TRIM = 2e-3

# bisection
SKEW_LOW = 96e-12
SKEW_HIGH = 160e-12
STEPS = 4
LIMITS = (100.0, 150.0)

# recovery run
RECOVERY_BEFORE = 4
RECOVERY_AFTER = 32
LOSS = 2e-6
RECOVERY_BAND = 0.02

PROBES = ["v(up)", "v(dn)", "v(ref4)", "v(wide)", "v(xwin.update)", *(f"v(xwin.{node})" for node in STATE),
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


def deck(sources, vdd, vddd, segments, stem, state=None, loss=None, max_step="10p", stop=None):
    """The bench deck, from the given node voltages of the window if any. A loss (ref4 falling
    edge, duration) stops ref, fb and ref4 after that edge. The run ends after the last reading
    of wide unless a stop is given."""
    skews, spans = layout(segments)
    after, gap = loss or (len(skews), 0.0)
    stop = stop or ref4_fall(spans[-1][1]) + READ_AFTER + 0.5e-9 + gap
    ref_rises = [START + index * REF_PERIOD + (gap if index >= first_cycle(after) else 0.0)
                 for index in range(len(skews))]
    fb_rises = [rise + skew for rise, skew in zip(ref_rises, skews)]
    ref4_rises = [START + REF4_DELAY + index * REF4_PERIOD + (gap if index > after else 0.0)
                  for index in range(spans[-1][1] + 1)]
    initial = " ".join(f"v(xwin.{node})={value:.6f}" for node, value in (state or {}).items())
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
             *([f".ic {initial}"] if initial else []),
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


def sample(wave, column, times):
    values = [value for _, value in liftick.measure_lines(
        "sample", wave, "--column", column, "--name", "v", *(argument for time in times for argument in ("--at", time)))]
    if len(values) != len(times):
        raise liftick.BenchError(f"{wave.name}: {len(values)} samples of {column}, {len(times)} expected")
    return values


def wide_after(wave, falls, vddd):
    """Whether wide reads high after each of the given ref4 falling edges."""
    return [value > vddd / 2 for value in sample(wave, "v(wide)", [ref4_fall(fall) + READ_AFTER for fall in falls])]


def read_segment(wave, span, vdd, vddd):
    """Wide after each ref4 falling edge of the segment, and the mean up-dn difference at the window's
    inputs (positive when up leads) over the segment's ref4 periods."""
    begin, end = span
    sets = wide_after(wave, range(begin + 1, end + 1), vddd)
    start, stop = ref4_fall(begin), ref4_fall(end)
    ups = liftick.edges(wave, "v(up)", vdd / 2, start, stop, "rise")
    dns = liftick.edges(wave, "v(dn)", vdd / 2, start, stop, "rise")
    pairs = [(up, dn) for up in ups for dn in dns if abs(dn - up) < REF_PERIOD / 4]
    if len(pairs) != len(ups) or len(pairs) != len(dns) or len(pairs) != 4 * (end - begin):
        raise liftick.BenchError(f"{wave.name}: up and dn rises do not pair in ref4 periods {begin} to {end}")
    difference = sum(dn - up for up, dn in pairs) / len(pairs)
    return sets, difference


def replica(wave, vdd, start, stop):
    """Update times, the replica's end voltage at each, and vtrim after each. A run's first update
    must follow the first whole ramp, since ref8 starts low."""
    updates = liftick.edges(wave, "v(xwin.update)", vdd / 2, start, stop, "rise")
    if not updates:
        raise liftick.BenchError(f"{wave.name}: no replica update")
    ramp_end = START + REF4_DELAY + REF4_PERIOD
    if start == 0 and not ramp_end < updates[0] < ramp_end + 1e-9:
        raise liftick.BenchError(f"{wave.name}: the first replica update at {updates[0] * 1e9:.3g} ns, "
                                 f"not after the ramp that ends at {ramp_end * 1e9:.3g} ns")
    ends = sample(wave, "v(xwin.rramp)", [time + 50e-12 for time in updates])
    trims = sample(wave, "v(xwin.vtrim)", [time + 1.5e-9 for time in updates])
    return updates, ends, trims


def start(sources, vdd, vddd, folder):
    """The window at zero skew from TRIM_START: wide must stay low from the second ref4 period on,
    and the trim must settle. Returns the updates, the replica's end voltage and vtrim after each,
    the state at the end and the record."""
    settled_at = START_PERIODS * REF4_PERIOD
    text, spans = deck(sources, vdd, vddd, [(0.0, START_PERIODS)], "start", {"vtrim": TRIM_START},
                       stop=settled_at + 0.1e-9)
    liftick.ngspice(text, folder, "start", minutes=30)
    wave = folder / "start.txt"
    falls = range(2, START_PERIODS)
    stuck = [fall for fall, sets in zip(falls, wide_after(wave, falls, vddd)) if sets]
    if stuck:
        raise liftick.BenchError(f"start: wide set with no skew after ref4 falls {stuck}")
    updates, ends, trims = replica(wave, vdd, 0, settled_at)
    if len(updates) != START_PERIODS // 2:
        raise liftick.BenchError(f"start: {len(updates)} replica updates in {START_PERIODS} ref4 periods")
    moves = [abs(later - earlier) for earlier, later in zip(trims[-3:], trims[-2:])]
    if max(moves) > TRIM_SETTLED:
        raise liftick.BenchError(f"start: vtrim still moves {max(moves) * 1e3:.3g} mV an update after "
                                 f"{START_PERIODS} ref4 periods")
    state = {node: value for node, value in zip(STATE, (sample(wave, f"v(xwin.{node})", [settled_at])[0]
                                                        for node in STATE))}
    return updates, ends, trims, state, wave


def restarted(name, trim, state):
    """The move of vtrim at a run's first update from the carried value, which must be small."""
    move = trim - state["vtrim"]
    if abs(move) > RESTART_TRIM:
        raise liftick.BenchError(f"{name}: the first update moved vtrim {move * 1e3:.3g} mV from the start "
                                 f"run's value, so the carried state does not hold")
    return move


def run(sources, vdd, vddd, folder, name, skews, state):
    """One run from the settled state, one ref4 period with each order's skew in turn (up leading by
    skews["up"], dn by skews["dn"]). Returns whether each order set wide, the difference measured
    and vtrim after the run's first update."""
    orders = [order for order in ORDERS if order in skews]
    signs = {"up": 1, "dn": -1}
    text, spans = deck(sources, vdd, vddd, [(signs[order] * skews[order], 1) for order in orders], name, state)
    liftick.ngspice(text, folder, name, minutes=30)
    wave = folder / f"{name}.txt"
    results = {}
    for order, span in zip(orders, spans):
        sets, difference = read_segment(wave, span, vdd, vddd)
        results[order] = (all(sets), signs[order] * difference)
    _, _, trims = replica(wave, vdd, 0, ref4_fall(spans[-1][1]))
    return results, trims[0]


def mean_current(wave, column, start, stop):
    return liftick.measure("average", wave, "--pos", column, "--from", start, "--to", stop, "--name", "i")["i"]


def bisect(sources, vdd, vddd, folder, state):
    """Both orders side by side: STEPS halvings of each bracket, then either bracket end that no
    halving moved. Returns the difference at the smallest skew that set wide, the bracket, and the
    largest move of vtrim at a run's first update, for each order."""
    brackets = {order: [SKEW_LOW, SKEW_HIGH] for order in ORDERS}
    found, moves = {}, []
    for step in range(STEPS):
        middle = {order: sum(bracket) / 2 for order, bracket in brackets.items()}
        results, trim = run(sources, vdd, vddd, folder, f"step{step}", middle, state)
        moves.append(restarted(f"step{step}", trim, state))
        for order, (sets, difference) in results.items():
            brackets[order][int(sets)] = middle[order]
            if sets:
                found[order] = difference
            print(f"# step {step} order {order} skew {middle[order] * 1e12:.1f} ps difference "
                  f"{difference * 1e12:.1f} ps wide {int(sets)}")

    # a bracket end is known only from a halving on either side of the threshold, else it is run
    ends = {order: bracket[0] if bracket[0] == SKEW_LOW else bracket[1]
            for order, bracket in brackets.items() if SKEW_LOW in bracket or SKEW_HIGH in bracket}
    if ends:
        results, trim = run(sources, vdd, vddd, folder, "ends", ends, state)
        moves.append(restarted("ends", trim, state))
        for order, (sets, difference) in results.items():
            print(f"# end order {order} skew {ends[order] * 1e12:.1f} ps difference "
                  f"{difference * 1e12:.1f} ps wide {int(sets)}")
            if ends[order] == SKEW_LOW and sets:
                raise liftick.BenchError(f"order {order}: wide set at the bracket's low end, "
                                         f"{SKEW_LOW * 1e12:g} ps")
            if ends[order] == SKEW_HIGH:
                if not sets:
                    raise liftick.BenchError(f"order {order}: wide not set at the bracket's high end, "
                                             f"{SKEW_HIGH * 1e12:g} ps")
                found[order] = difference
    return found, brackets, max(moves, key=abs)


def recovered(updates, ends, settled, swing, back):
    """The time from the return at back until the replica's end voltage at every later update is
    within RECOVERY_BAND of the swing from its settled value, and the larger error of the first two
    updates as a share of the swing."""
    if not updates or len(ends) != len(updates) or not swing > 0 \
            or not all(math.isfinite(value) for value in [*updates, *ends, settled, swing]):
        raise liftick.BenchError(f"recovery: {len(updates)} updates and {len(ends)} end voltages after the return, "
                                 f"settled at {settled:.4g} V over a swing of {swing:.4g} V")
    outside = [time for time, end in zip(updates, ends) if abs(end - settled) > RECOVERY_BAND * swing]
    if outside and outside[-1] == updates[-1]:
        raise liftick.BenchError(f"recovery: the bias is still {100 * (ends[-1] - settled) / swing:.1f} % off "
                                 f"{(updates[-1] - back) * 1e9:.0f} ns after the return")
    settled_at = updates[updates.index(outside[-1]) + 1] if outside else updates[0]
    first_error = max(abs(end - settled) for end in ends[:2]) / swing
    return settled_at - back, first_error


def recovery(sources, vdd, vddd, folder, state):
    """From the settled state: RECOVERY_BEFORE ref4 periods, a loss of LOSS with the replica ramp
    running, then RECOVERY_AFTER periods. Returns the time from the return until every later update
    is within RECOVERY_BAND of the settled current, the trim's change over the loss and the first
    update's error, as a share of the current."""
    before, after = RECOVERY_BEFORE, RECOVERY_AFTER
    text, spans = deck(sources, vdd, vddd, [(0.0, before), (0.0, after)], "recovery", state,
                       loss=(before, LOSS), max_step="40p")
    liftick.ngspice(text, folder, "recovery", minutes=30)
    wave = folder / "recovery.txt"
    lost = ref4_fall(before)
    back = lost + LOSS + REF4_PERIOD / 2
    updates, ends, trims = replica(wave, vdd, 0, lost)
    restarted("recovery", trims[0], state)
    if len(updates) != before // 2:
        raise liftick.BenchError(f"recovery: {len(updates)} replica updates before the loss, {before // 2} expected")
    settled = sum(ends) / len(ends)
    swing = vdd - settled
    droop = sample(wave, "v(xwin.vtrim)", [lost + 1e-9, back - 1e-9])
    updates, ends, trims = replica(wave, vdd, back, back + (after - 1) * REF4_PERIOD)
    time, first_error = recovered(updates, ends, settled, swing, back)
    return time, droop[1] - droop[0], first_error


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def thresholds(folder, sources):
    """The up-dn difference that sets wide in each order, in seconds, by the bench's own start and
    bisection in the given folder, and the CPU-s of its runs."""
    before = children_cpu()
    vdd, vddd = liftick.supplies()
    state = start(sources, vdd, vddd, folder)[3]
    found, _, _ = bisect(sources, vdd, vddd, folder, state)
    return found, children_cpu() - before


def worse(values):
    """The value further from the band."""
    if not values or not all(map(math.isfinite, values)):
        raise liftick.BenchError(f"the thresholds {values} are not all numbers")
    low, high = LIMITS
    return max(values, key=lambda value: max(low - value, value - high))


def measure(folder, sources):
    """The start run, then the bisection and the recovery side by side from its settled state.
    Returns the thresholds of both orders, in seconds, and the bench's figures by name, in the
    order that they are printed."""
    vdd, vddd = liftick.supplies()
    _, ends, trims, state, wave = start(sources, vdd, vddd, folder)
    begin, end = ref4_fall(START_PERIODS - 9), ref4_fall(START_PERIODS - 1)
    window_uw = -1e6 * (mean_current(wave, "i(vwina)", begin, end) * vdd
                        + mean_current(wave, "i(vwind)", begin, end) * vddd)
    pfd_uw = -1e6 * mean_current(wave, "i(vpfd)", begin, end) * vdd
    # the recovery starts from the same settled state as the bisection and runs beside it
    (found, brackets, move), (recovered, droop, first_error) = liftick.together([
        lambda: bisect(sources, vdd, vddd, folder, state), lambda: recovery(sources, vdd, vddd, folder, state)])

    up, dn = found["up"] * 1e12, found["dn"] * 1e12
    figures = {"threshold_ps": f"{worse([up, dn]):.4g}",
               "threshold_up_ps": f"{up:.4g}",
               "threshold_dn_ps": f"{dn:.4g}",
               "skew_up_ps": f"{brackets['up'][1] * 1e12:.4g}",
               "skew_dn_ps": f"{brackets['dn'][1] * 1e12:.4g}",
               "recovery_ns": f"{recovered * 1e9:.4g}",
               "trim_droop_mv": f"{droop * 1e3:.4g}",
               "return_error_pct": f"{first_error * 100:.4g}",
               "replica_end_v": f"{ends[-1]:.4g}",
               "trim_v": f"{state['vtrim']:.4g}",
               "restart_trim_mv": f"{move * 1e3:.3g}",
               "window_power_uw": f"{window_uw:.4g}",
               "pfd_power_uw": f"{pfd_uw:.4g}"}
    return found, figures


def main():
    folder = liftick.run_folder("window")
    try:
        _, figures = measure(folder, liftick.sources_text())
    except liftick.BenchError as error:
        liftick.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()
