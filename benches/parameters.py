#!/usr/bin/env python3
"""Block measurements of one corner for the model's parameter file.

Every value is measured on the blocks through real sources and loads, one ngspice run after
another: the pump's currents and leakage and the preset voltage from DC runs, the oscillator's
tuning tables at the corner's temperature and at -40 and 125 C, the filter and the pump's output
from AC runs, the varactor with the tank running, the PFD's reset pulse and gain near lock, the
window's threshold and the divider's restart latency from short transients. The noise rows come
from their own module and are merged before writing.
"""

import argparse
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import lock  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402
import window  # noqa: E402

DIVIDE = 32
REFERENCE = 312.5e6
TARGET = DIVIDE * REFERENCE
CODES = range(16)
BAND_POINTS = (0.3, 0.75, 1.2)
DRIFT_TEMPERATURES = (-40, 125)
# codes within this of the reference range over the control window get drift tables: the search's
# residual at one temperature extreme and the drift to the other stay under 1.2 % together
DRIFT_MARGIN = 0.02
REFERENCE_RANGE = (304.7e6, 320.3e6)
PUMP_POINTS = tuple(round(0.3 + 0.05 * step, 2) for step in range(19))
SWEEP = (0.2, 1.3, 0.05)
# below this the pump is taken as dead or reversed
PUMP_FLOOR = 1e-6
FILTER_SPAN = (1e3, 1e9)
# the loop's bandwidth up to its third pole and beyond
PUMP_SPAN = (1e5, 1e7)
FIT_TOLERANCE = 0.01
# the thermometer must move by at least this between -40 and 125 C (about 0.2 V expected)
THERMOMETER_SHIFT = 0.1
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
# three fb periods after the restart and some margin: the second edge shows whether the chain counts
# 32, and at slow the first comes 4.4 ns after the restart, so two periods could not hold it
LATENCY_STOP = loop.RELEASE + 0.5e-9 + 3 * loop.REF_PERIOD + 1.2e-9
PERIOD_TOLERANCE = 0.1
BIAS_OUTPUTS = ["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win"]

REQUIRED = ["corner", "temperature", "vdda", "divide", "reference", "r1", "c1", "c2", "vmid", "reset_pulse", "pfd_gain",
            "window", "latency", "pump", "leak", "band", "band_at", "vmid_at"]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("LIFTICK_CORNER", "tt")


def temperature():
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(liftick.CORNERS[os.environ.get("LIFTICK_CORNER", "tt")]["temp"])


def at_temperature(text, celsius):
    """A deck run at another die temperature. The option is set in the control block, so that it
    overrides the header's .temp whichever way the header sets it."""
    if celsius is None:
        return text
    if text.count(".control\n") != 1:
        raise liftick.BenchError("deck without one control block")
    return text.replace(".control\n", f".control\noption temp={celsius:g}\n")


def check_temperature(log, expected, name):
    """ngspice states the temperature of every analysis: each must be the one asked for."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(found) != len(expected) or any(abs(value - wanted) > 1e-6 for value, wanted in zip(found, expected)):
        raise liftick.BenchError(f"{name}: analyses at {found} C, {expected} expected")


def thermometer(node):
    """A kit npn13G2 as a diode from VDDA through 100 kohm, whose base-emitter voltage reads the die
    temperature (about -1.2 mV/K)."""
    return [f"rtherm{node} vdda {node} 100k", f"xtherm{node} {node} {node} 0 0 npn13G2"]


def sinks(prefix, outputs):
    """Unused bias outputs into diode loads."""
    return [f"x{prefix}sink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u" for index, pin in enumerate(outputs)]


def bias(prefix, used):
    pins = [f"{prefix}_{name}" for name in BIAS_OUTPUTS]
    line = f"x{prefix}bias en {' '.join(pins)} {prefix}_vmid vddd vdda 0 bias"
    return [line, *sinks(prefix, [pin for name, pin in zip(BIAS_OUTPUTS, pins) if name not in used])]


def static_deck(sources, part, celsius=None):
    """DC runs of one part: the pump's currents with up or dn held on at the pump's inputs, the
    leakage on vctl with the pump disabled, or the preset voltage. Parts and temperatures have
    runs of their own, because a sweep after another analysis, or a change of temperature within
    a run, lost the operating point at slow."""
    vdd, vddd = liftick.supplies()
    start, stop, step = SWEEP
    lines = [f"* liftick {part}", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", ""]
    if part == "pump":
        lines += ["* up held through 1 kohm at vdda levels, then dn",
                  *bias("p", ["ib_cp"]),
                  f"vup upsource 0 {vdd:g}", "rup upsource up 1k",
                  "vupb upbsource 0 0", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "vdis dissource 0 0", "rdis dissource dis 1k",
                  "xpump up upb dn dnb dis vctl p_ib_cp vddd vdda 0 pump",
                  "vhold vctl 0 0.75"]
        analyses = [f"dc vhold {start:g} {stop:g} {step:g}", "wrdata pump_up.txt i(vhold)",
                    "alter vup dc = 0", f"alter vupb dc = {vdd:g}", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
                    f"dc vhold {start:g} {stop:g} {step:g}", "wrdata pump_down.txt i(vhold)"]
    elif part == "leak":
        lines += ["* everything on vctl with the pump disabled and the preset off",
                  *bias("l", ["ib_cp", "ib_vco"]),
                  f"vdis dissource 0 {vddd:g}", "rdis dissource dis 1k",
                  "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
                  "vup upsource 0 0", "rup upsource up 1k",
                  f"vupb upbsource 0 {vdd:g}", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "xpump up upb dn dnb dis vctl l_ib_cp vddd vdda 0 pump",
                  "xlpf vctl l_vmid preset vddd vdda 0 lpf",
                  "xvco tank_p tank_n vctl 0 0 0 0 l_ib_vco vdda 0 vco_core",
                  "xcoil tank_p tank_n vdda coil",
                  "vhold vctl 0 0.75"]
        analyses = [f"dc vhold {start:g} {stop:g} {step:g}", "wrdata leak.txt i(vhold)"]
    else:
        lines += ["* vmid into the filter with the pump disabled",
                  *bias("m", []),
                  f"vdis dissource 0 {vddd:g}", "rdis dissource dis 1k",
                  f"vpreset presetsource 0 {vddd:g}", "rpreset presetsource preset 1k",
                  "vup upsource 0 0", "rup upsource up 1k",
                  f"vupb upbsource 0 {vdd:g}", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "xpump up upb dn dnb dis vctl m_ib_cp vddd vdda 0 pump",
                  "xlpf vctl m_vmid preset vddd vdda 0 lpf",
                  "xwmid m_vmid 0 cparasitic c=10f", "xwctl vctl 0 cparasitic c=20f", "",
                  *thermometer("therm")]
        analyses = ["op", "let vmid_here = v(m_vmid)", "let therm_here = v(therm)",
                    "echo \"vmid = $&vmid_here\"", "echo \"thermometer = $&therm_here\""]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", *analyses, ".endc", ".end"]
    return at_temperature("\n".join(lines) + "\n", celsius)


def echoed(log, name, run):
    found = re.findall(rf"^{re.escape(name)} = (\S*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise liftick.BenchError(f"{run} run printed {len(found)} values of {name}, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise liftick.BenchError(f"{run} run printed {name} = {found[0]}") from None


def samples(wave, column, points):
    values = [value for _, value in liftick.measure_lines("sample", wave, "--column", column,
                                                          *[word for point in points for word in ("--at", point)],
                                                          "--name", "value")]
    if len(values) != len(points):
        raise liftick.BenchError(f"{len(values)} samples of {wave.name}, {len(points)} expected")
    return values


def vmid(folder, sources):
    """The bias's vmid at the run's corner, where the band search presets vctl."""
    vdd, _ = liftick.supplies()
    log = liftick.ngspice(static_deck(sources, "preset"), folder, "vmid")
    check_temperature(log, [temperature()], "vmid")
    value = echoed(log, "vmid", "vmid")
    if not 0.1 < value < vdd - 0.1:
        raise liftick.BenchError(f"vmid is {value:.4g} V, outside the supply")
    return value


def static(folder, sources):
    vdd, _ = liftick.supplies()
    figures = {"vmid_at": []}
    readings = {}
    for celsius in (None, *DRIFT_TEMPERATURES):
        name = "preset" if celsius is None else f"preset_{celsius:g}".replace("-", "m")
        log = liftick.ngspice(static_deck(sources, "preset", celsius), folder, name)
        check_temperature(log, [temperature() if celsius is None else celsius], name)
        readings[celsius] = echoed(log, "thermometer", name)
        if celsius is None:
            figures["vmid"] = echoed(log, "vmid", name)
        else:
            figures["vmid_at"].append((celsius, echoed(log, "vmid", name)))

    for name, value in [("vmid", figures["vmid"]), *[(f"vmid at {c:g} C", v) for c, v in figures["vmid_at"]]]:
        if not 0.1 < value < vdd - 0.1:
            raise liftick.BenchError(f"{name} is {value:.4g} V, outside the supply")
    cold, hot = (readings[celsius] for celsius in DRIFT_TEMPERATURES)
    if cold - hot < THERMOMETER_SHIFT:
        raise liftick.BenchError(f"the thermometer moved {(cold - hot) * 1e3:.1f} mV from -40 to 125 C: "
                                 f"the temperature option did not take")
    figures["thermometer"] = (cold, readings[None], hot)

    for part, runs in (("pump", 2), ("leak", 1)):
        log = liftick.ngspice(static_deck(sources, part), folder, part)
        check_temperature(log, [temperature()] * runs, part)

    # the source's current is counted into its positive node, which is the current the pump drives into vctl
    ups = samples(folder / "pump_up.txt", "i(vhold)", PUMP_POINTS)
    downs = [-value for value in samples(folder / "pump_down.txt", "i(vhold)", PUMP_POINTS)]
    for vctl, up, down in zip(PUMP_POINTS, ups, downs):
        if up < PUMP_FLOOR or down < PUMP_FLOOR:
            raise liftick.BenchError(f"pump at vctl {vctl:g} V gives up {up * 1e6:.4g} uA and down {down * 1e6:.4g} "
                                     f"uA into vctl: dead or reversed")
    figures["pump"] = list(zip(PUMP_POINTS, ups, downs))
    figures["leak"] = list(zip(PUMP_POINTS, samples(folder / "leak.txt", "i(vhold)", PUMP_POINTS)))
    return figures


def band_table(folder, sources, celsius=None, codes=CODES):
    """f(vctl) of the codes, at the corner's temperature or at celsius."""
    stem = "band" if celsius is None else f"band_{celsius:g}".replace("-", "m")
    codes = list(codes)
    table = {}
    reading = None
    points = [(code, vctl) for code in codes for vctl in BAND_POINTS]
    for first in range(0, len(points), oscillator.PART):
        part = points[first:first + oscillator.PART]
        name = f"{stem}_part{first // oscillator.PART}"
        text = oscillator.deck(sources, part, name, loop.SHUNT + "\n" + "\n".join(thermometer("therm")),
                               extra_probes=["v(therm)"])
        log = liftick.ngspice(at_temperature(text, celsius), folder, name, minutes=30)
        check_temperature(log, [temperature() if celsius is None else celsius] * len(part), name)
        for index, (code, vctl) in enumerate(part):
            table.setdefault(code, []).append((vctl, oscillator.frequency(folder, name, index)))
        if reading is None:
            reading = liftick.measure("swing", folder / f"{name}_0.txt", "--pos", "v(therm)",
                                      "--name", "therm")["therm_max"]

    check_bands(table, codes, stem)
    return table, reading


def check_bands(table, codes, name):
    """Every code asked for, each rising with vctl, and the codes falling in frequency at every point."""
    missing = [code for code in codes if len(table.get(code, [])) != len(BAND_POINTS)]
    if missing or sorted(table) != sorted(codes):
        raise liftick.BenchError(f"{name}: codes {missing} are missing points")
    for code in codes:
        curve = sorted(table[code])
        if any(f1 <= f0 for (_, f0), (_, f1) in zip(curve, curve[1:])):
            raise liftick.BenchError(f"{name}: code {code} does not rise with vctl: {curve}")
    for index, vctl in enumerate(BAND_POINTS):
        column = [sorted(table[code])[index][1] for code in sorted(codes)]
        if any(f1 >= f0 for f0, f1 in zip(column, column[1:])):
            raise liftick.BenchError(f"{name}: the codes do not fall in frequency at vctl {vctl:g} V")


def drift_codes(table):
    """The codes that the search can leave for some reference at either temperature extreme."""
    low = DIVIDE * REFERENCE_RANGE[0] * (1 - DRIFT_MARGIN)
    high = DIVIDE * REFERENCE_RANGE[1] * (1 + DRIFT_MARGIN)
    return [code for code in CODES if max(f for _, f in table[code]) >= low and min(f for _, f in table[code]) <= high]


def lock_point(table, vmid):
    """The band that the search would leave at vmid, and vctl at the target on its curve."""
    def at_vmid(code):
        return oscillator_value(sorted(table[code]), vmid)

    code = min(CODES, key=lambda candidate: abs(at_vmid(candidate) - TARGET))
    return code, lock.lock_voltage(sorted(table[code]))


def oscillator_value(curve, vctl):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= vctl <= v1:
            return f0 + (vctl - v0) * (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = curve[:2] if vctl < curve[0][0] else curve[-2:]
    return f0 + (vctl - v0) * (f1 - f0) / (v1 - v0)


def admittance_deck(sources, vctl):
    """AC runs at vctl: the filter alone with the preset off, and the pump alone, enabled with up and
    dn off."""
    vdd, vddd = liftick.supplies()
    lines = ["* liftick filter and pump admittance", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", "",
             "* filter, vmid from its bias",
             *bias("f", []),
             "vfpreset fpresetsource 0 0", "rfpreset fpresetsource fpreset 1k",
             "xwmid f_vmid 0 cparasitic c=10f",
             "xlpf filter_vctl f_vmid fpreset vddd vdda 0 lpf",
             f"vfilter filter_vctl 0 dc {vctl:.5f} ac 1", "",
             "* pump at its inputs' idle levels",
             *bias("p", ["ib_cp"]),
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
    check_temperature(log, [temperature()], "admittance run")
    wave = folder / "admittance.txt"
    fit = liftick.measure("filter", wave, "--real", "filter_real", "--imag", "filter_imag", "--from", FILTER_SPAN[0],
                          "--to", FILTER_SPAN[1], "--tolerance", FIT_TOLERANCE, "--name", "filter")
    pump = liftick.measure("shunt", wave, "--real", "pump_real", "--imag", "pump_imag", "--from", PUMP_SPAN[0],
                           "--to", PUMP_SPAN[1], "--tolerance", FIT_TOLERANCE, "--name", "pump")
    return fit, pump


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
             *bias("r", ["ib_cp", "ib_win"]),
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
    check_temperature(log, [temperature()], "reset run")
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
    if not gain > PUMP_FLOOR:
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
    check_temperature(log, [temperature()], "window run")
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


def latency(folder, sources, band, vctl, frequency):
    """The whole transistor loop from realign with the pump disabled, as the lock bench's check runs
    it: the reference's restart edge to the divider's first edge. The next fb edge must follow
    32 oscillator cycles later, so that a chain that drops edges fails here."""
    vdd, _ = liftick.supplies()
    text = loop.deck(sources, band, vctl, LATENCY_STOP, 3.2e-9, phase_error=0, wave="latency.txt", pump=False,
                     probes=["v(ref)", "v(xtop.fb)"])
    log = liftick.ngspice(text, folder, "latency", minutes=20)
    check_temperature(log, [temperature()], "latency run")
    restart = loop.RELEASE + 0.5e-9
    wave = folder / "latency.txt"
    references = liftick.edges(wave, "v(ref)", vdd / 2, restart - 0.1e-9, restart + 0.5e-9)
    feedbacks = liftick.edges(wave, "v(xtop.fb)", vdd / 2, restart, LATENCY_STOP)
    if len(references) != 1:
        raise liftick.BenchError(f"{len(references)} restart edges in the latency run, 1 expected")
    if len(feedbacks) < 2:
        raise liftick.BenchError(f"{len(feedbacks)} fb edges within {(LATENCY_STOP - restart) * 1e9:.1f} ns of the "
                                 f"restart, 2 expected: the divider chain is dead or drops edges")
    period, expected = feedbacks[1] - feedbacks[0], DIVIDE / frequency
    if abs(period / expected - 1) > PERIOD_TOLERANCE:
        raise liftick.BenchError(f"fb period {period * 1e9:.3f} ns after the restart, {expected * 1e9:.3f} ns "
                                 f"expected: the divider chain does not count {DIVIDE}")
    return feedbacks[0] - references[0]


class Clock:
    """CPU time of this process's children, part by part."""

    def __init__(self):
        self.parts = []
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self.now()
        self.parts.append((name, now - self.last))
        self.last = now


def measure(folder, sources, clock=None, keep_going=False):
    """Every parameter but the noise rows, as a dictionary of values and row lists. The noise
    rows (osc_noise, pump_noise, divider_noise) are merged into the dictionary as lists of
    (offset, value) pairs before write. With keep_going a part after the lock point that fails is
    left out and its error kept under "failed", for development runs."""
    clock = clock or Clock()
    vdd, _ = liftick.supplies()
    figures = {"corner": corner_name(), "temperature": temperature(), "vdda": vdd, "divide": DIVIDE,
               "reference": REFERENCE}

    figures.update(static(folder, sources))
    clock.lap("static")

    table, reading = band_table(folder, sources)
    figures["band"] = table
    clock.lap("band")

    figures["band_at"] = {}
    readings = {}
    codes = drift_codes(table)
    for celsius in DRIFT_TEMPERATURES:
        figures["band_at"][celsius], readings[celsius] = band_table(folder, sources, celsius, codes)
    cold, hot = (readings[celsius] for celsius in DRIFT_TEMPERATURES)
    if cold - hot < THERMOMETER_SHIFT:
        raise liftick.BenchError(f"the oscillator runs' thermometer moved {(cold - hot) * 1e3:.1f} mV from -40 to "
                                 f"125 C: the temperature option did not take")
    figures["oscillator_thermometer"] = (cold, reading, hot)
    clock.lap("band_at")

    band, vctl = lock_point(table, figures["vmid"])
    figures["lock_band"], figures["lock_vctl"] = band, vctl
    figures["failed"] = []

    def part(name, run):
        try:
            run()
        except liftick.BenchError as error:
            if not keep_going:
                raise
            figures["failed"].append((name, str(error)))
        clock.lap(name)

    def capacitances():
        fit, pump = admittance(folder, sources, vctl)
        varactor = oscillator.varactor_capacitance(folder, band, vctl, corner=os.environ.get("LIFTICK_CORNER", "tt"),
                                                   options=loop.SHUNT)
        if not 0 < varactor < 100e-12:
            raise liftick.BenchError(f"varactor capacitance {varactor * 1e12:.4g} pF")
        # a series capacitor under the shunt one is no loop filter: an open or shorted r1 or c1
        if fit["filter_c1"] <= fit["filter_c2"]:
            raise liftick.BenchError(f"filter fit gives c1 {fit['filter_c1'] * 1e12:.4g} pF under c2 "
                                     f"{fit['filter_c2'] * 1e12:.4g} pF")
        figures["r1"], figures["c1"] = fit["filter_r1"], fit["filter_c1"]
        figures["c2_parts"] = {"filter": fit["filter_c2"], "varactor": varactor, "pump": pump["pump_c"]}
        figures["c2"] = sum(figures["c2_parts"].values())
        figures["fit_error"] = (fit["filter_error"], pump["pump_error"])
        figures["pump_conductance"] = pump["pump_g"]
        figures["pump_lagging"] = (pump["pump_c_lagging"], pump["pump_lag"])

    def reset():
        pulses = reset_pulse(folder, sources, vctl)
        figures["reset_pulse"] = pulses["reset_mean"]
        figures["reset_spread"] = (pulses["reset_min"], pulses["reset_max"])
        # the gain near lock against the DC pump current at the lock point
        icp = oscillator_value([(v, (up + down) / 2) for v, up, down in figures["pump"]], vctl)
        figures["pfd_gain"] = pulses["gain"] / icp
        figures["lock_icp"] = icp

    def divider():
        figures["latency"] = latency(folder, sources, band, vctl, oscillator_value(sorted(table[band]), vctl))

    def threshold():
        found = window_threshold(folder, sources, vctl)
        figures["window"] = sum(low + high for low, high in found.values()) / (2 * len(found))
        figures["window_orders"] = found

    part("capacitance", capacitances)
    part("reset", reset)
    part("window", threshold)
    part("latency", divider)
    return figures


SCALARS = [("corner", "{}"), ("temperature", "{:g}"), ("vdda", "{:g}"), ("divide", "{:d}"), ("reference", "{:.6g}"),
           ("r1", "{:.6g}"), ("c1", "{:.6g}"), ("c2", "{:.6g}"), ("vmid", "{:.6g}"), ("reset_pulse", "{:.6g}"),
           ("latency", "{:.6g}"), ("pfd_gain", "{:.4g}"), ("window", "{:.6g}")]


def lines(figures, complete=True):
    """The parameter file's lines. Unless complete is false, a missing key fails."""
    missing = [key for key in REQUIRED if key not in figures]
    if missing and complete:
        raise liftick.BenchError(f"parameters missing: {', '.join(missing)}")
    text = [f"{key} {form.format(figures[key])}" for key, form in SCALARS if key in figures]
    text += [f"pump {vctl:g} {up:.6g} {down:.6g}" for vctl, up, down in figures.get("pump", [])]
    text += [f"leak {vctl:g} {current:.6g}" for vctl, current in figures.get("leak", [])]
    text += [f"band {code} {vctl:g} {frequency:.9g}" for code, curve in sorted(figures.get("band", {}).items())
             for vctl, frequency in sorted(curve)]
    text += [f"band_at {celsius:g} {code} {vctl:g} {frequency:.9g}"
             for celsius, table in sorted(figures.get("band_at", {}).items()) for code, curve in sorted(table.items())
             for vctl, frequency in sorted(curve)]
    text += [f"vmid_at {celsius:g} {value:.6g}" for celsius, value in figures.get("vmid_at", [])]
    for key in ("osc_noise", "pump_noise", "divider_noise"):
        text += [f"{key} {offset:.6g} {value:.6g}" for offset, value in figures.get(key, [])]

    text += [f"# {name} not measured: {error}" for name, error in figures.get("failed", [])]
    if "lock_band" in figures:
        text.append(f"# lock band {figures['lock_band']} at vctl {figures['lock_vctl']:.4f} V, where the "
                    f"capacitances, reset pulse and latency were measured")
    if "c2_parts" in figures:
        parts = figures["c2_parts"]
        text += [f"# c2 of filter {parts['filter']:.4g}, varactor with its wire {parts['varactor']:.4g}, "
                 f"pump {parts['pump']:.4g} F",
                 f"# fit errors rms: filter {figures['fit_error'][0]:.2g}, pump {figures['fit_error'][1]:.2g}; "
                 f"pump output conductance {figures['pump_conductance']:.3g} S, and "
                 f"{figures['pump_lagging'][0]:.3g} F of its capacitance behind a lag of "
                 f"{figures['pump_lagging'][1]:.3g} s"]
    if "reset_spread" in figures:
        text.append(f"# reset pulses {figures['reset_spread'][0]:.4g} to {figures['reset_spread'][1]:.4g} s")
    if "window_orders" in figures:
        text.append("# window between " + ", ".join(f"{low * 1e12:.4g} and {high * 1e12:.4g} ps with {order} leading"
                                                  for order, (low, high) in figures["window_orders"].items()))
    if "lock_icp" in figures:
        text.append(f"# pfd gain at +-{GAIN_SKEW * 1e12:g} ps against the pump's {figures['lock_icp'] * 1e6:.4g} uA "
                    f"at the lock point")
    if "thermometer" in figures:
        text.append("# thermometer at -40 C, the corner and 125 C: preset runs %.4f %.4f %.4f V" % figures["thermometer"]
                    + ", oscillator runs %.4f %.4f %.4f V" % figures.get("oscillator_thermometer", (0, 0, 0)))
    return text


def write(path, figures, complete=True):
    text = lines(figures, complete)
    pathlib.Path(path).write_text("\n".join(text) + "\n")
    return text


def sources_with(replacements):
    """Development sources with some blocks taken from other files, for dead or reversed copies."""
    if not replacements:
        return liftick.sources_text()
    files = {path.stem: path for path in sorted((liftick.ROOT / "blocks").glob("*.spice"))}
    for item in replacements:
        block, _, path = item.partition("=")
        if block not in files or not pathlib.Path(path).exists():
            liftick.fail(f"--replace {item}: no such block or file")
        files[block] = pathlib.Path(path).resolve()
    return liftick.sources_text(cells=[*files.values(), liftick.ROOT / "models" / "coil.spice"])


def main():
    parser = argparse.ArgumentParser(description="block measurements for the model's parameter file")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--folder", default="parameters")
    parser.add_argument("--replace", action="append", default=[], metavar="BLOCK=FILE",
                        help="take a block from another file (development runs only)")
    parser.add_argument("--part", choices=["static", "admittance", "reset", "window", "latency"],
                        help="run one part alone and print its values, at --band and --vctl")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vctl", type=float, default=0.75)
    parser.add_argument("--frequency", type=float, default=TARGET, help="oscillator frequency at --band and --vctl")
    parser.add_argument("--keep-going", action="store_true",
                        help="write what was measured when a part after the lock point fails, and exit non-zero")
    options = parser.parse_args()
    if not options.out and not options.part:
        parser.error("--out or --part is needed")

    folder = liftick.run_folder(options.folder)
    clock = Clock()
    if options.part:
        sources = sources_with(options.replace)
        try:
            if options.part == "static":
                values = static(folder, sources)
            elif options.part == "admittance":
                values = dict(zip(("filter", "pump"), admittance(folder, sources, options.vctl)))
            elif options.part == "window":
                values = window_threshold(folder, sources, options.vctl)
            elif options.part == "latency":
                values = {"latency": latency(folder, sources, options.band, options.vctl, options.frequency)}
            else:
                values = reset_pulse(folder, sources, options.vctl)
        except liftick.BenchError as error:
            liftick.fail(str(error))
        for name, value in values.items():
            print(f"{name} = {value}")
        clock.lap(options.part)
        print(f"cpu_s = {clock.parts[0][1]:.1f}")
        return

    try:
        figures = measure(folder, sources_with(options.replace), clock, options.keep_going)
        text = write(options.out, figures, complete=not figures["failed"])
    except liftick.BenchError as error:
        for name, seconds in clock.parts:
            print(f"cpu_{name}_s = {seconds:.1f}", file=sys.stderr)
        liftick.fail(str(error))

    print("\n".join(text))
    for name, seconds in clock.parts:
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(seconds for _, seconds in clock.parts):.1f}")
    if figures["failed"]:
        liftick.fail(f"{options.out} is incomplete: " + "; ".join(f"{name}: {error}" for name, error in figures["failed"]))


if __name__ == "__main__":
    main()
