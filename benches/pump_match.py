#!/usr/bin/env python3
"""Pump match bench: the up and down currents over the control window, the leakage with the pump
disabled, and the PFD's reset pulse and the pump's gain near lock, without mismatch.

The currents come from DC sweeps of vctl with the pump's inputs held. The reset pulse is the later
input's output pulse in the pump bench's phase deck, with fb late and then early at each end of the
window, and the gain is the charge a cycle per second of fb's delay in the same runs.
"""

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import pump  # noqa: E402

SWEEP_STEP = 0.05
# more cycles than the sampled bench needs, since the gain settles with the dump buffer at 1.2 V
SETTLE = 3
JUDGED = 2


def sweep_deck(sources, vdd, vddd):
    """DC sweeps of vctl over the window: up alone, down alone, and the pump disabled."""
    high, low = vdd, 0.0
    cases = {"up": (high, low, low, high, 0), "down": (low, high, high, low, 0), "off": (low, high, low, high, vddd)}
    lines = ["* liftick pump currents over the window", *pump.fixture(sources, vdd, vddd, clocks=False),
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
                  f"dc vhold {pump.ENDS[0]:g} {pump.ENDS[1] + 1e-6:g} {SWEEP_STEP:g}",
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
        try:
            if len(fields) != 2:
                raise ValueError
            # the source's current is counted into its positive node, so it is the current into vctl
            rows.append((float(fields[0]), float(fields[1])))
            if not all(map(math.isfinite, rows[-1])):
                raise ValueError
        except ValueError:
            raise liftick.BenchError(f"{path.name}: unexpected line {line!r}") from None
    expected = round((pump.ENDS[1] - pump.ENDS[0]) / SWEEP_STEP) + 1
    if len(rows) != expected:
        raise liftick.BenchError(f"{path.name} has {len(rows)} points, {expected} expected")
    return rows


def sweep_figures(sweeps):
    """The up and down currents' least and most into and out of vctl, their largest mismatch over
    the window as a share of their mean, and the largest leakage either way, in A and %; and the
    reason that the pump is broken, or None. There is no mismatch figure where either current falls
    under a quarter of Icp."""
    up, down, off = (sweeps[name] for name in ("up", "down", "off"))
    if not up or [vctl for vctl, _ in up] != [vctl for vctl, _ in down] or not off:
        raise liftick.BenchError("the up and down sweeps do not share their vctl points, or a sweep is empty")
    up = [current for _, current in up]
    down = [-current for _, current in down]
    figures = {"up_min": min(up), "down_min": min(down), "up_max": max(up), "down_max": max(down)}
    broken = None
    if min(up) > pump.ICP / 4 and min(down) > pump.ICP / 4:
        figures["match_pct"] = max(200 * abs(u - d) / (u + d) for u, d in zip(up, down))
    else:
        broken = "the up or down current is under a quarter of Icp somewhere in the window"
    figures["leak"] = max(abs(current) for _, current in off)
    return figures, broken


def pulse_widths(wave, column, vdd, start, stop, count):
    """Widths of the pulses on column that start and end between start and stop."""
    rises = liftick.edges(wave, column, vdd / 2, start, stop, "rise")
    falls = liftick.edges(wave, column, vdd / 2, start, stop, "fall")
    widths = [fall - rise for rise in rises for fall in falls if 0 < fall - rise < pump.REF_PERIOD / 2]
    if len(widths) != count:
        raise liftick.BenchError(f"{wave.name}: {len(widths)} {column} pulses, {count} expected")
    return widths


def phase_figures(folder, vdd):
    """(vctl, gain, reset pulses) at each end of the window."""
    results = []
    for index, vctl in enumerate(pump.ENDS):
        wave = folder / f"phase_{index}.txt"
        _, gain = pump.offset(pump.charges(wave, SETTLE, JUDGED), JUDGED)
        pulses = []
        for sign, (start, stop) in pump.windows(SETTLE, JUDGED).items():
            # the later input's output pulse is the reset pulse: dn with fb late, up with fb early
            pulses += pulse_widths(wave, "v(dn)" if sign > 0 else "v(up)", vdd, start, stop, JUDGED)
        results.append((vctl, gain, pulses))
    return results


def main():
    folder = liftick.run_folder("pump_match")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text()
    try:
        liftick.ngspice(pump.phase_deck(sources, vdd, vddd, SETTLE, JUDGED), folder, "phase", minutes=10)
        phases = phase_figures(folder, vdd)
        liftick.ngspice(sweep_deck(sources, vdd, vddd), folder, "sweep", minutes=5)
        sweeps = {name: read_sweep(folder / f"sweep_{name}.txt") for name in ("up", "down", "off")}
        currents, weak = sweep_figures(sweeps)
    except liftick.BenchError as error:
        liftick.fail(str(error))

    broken = []
    for vctl, gain, pulses in phases:
        print(f"gain_ua = {gain * 1e6:.4g}")
        for width in pulses:
            print(f"reset_ps = {width * 1e12:.4g}")
        if not pump.working(gain):
            broken.append(f"the pump's gain is {gain * 1e6:.3g} uA at vctl {vctl:g} V, under half of Icp")

    print(f"up_ua_min = {currents['up_min'] * 1e6:.5g}")
    print(f"down_ua_min = {currents['down_min'] * 1e6:.5g}")
    print(f"up_ua_max = {currents['up_max'] * 1e6:.5g}")
    print(f"down_ua_max = {currents['down_max'] * 1e6:.5g}")
    if weak:
        broken.append(weak)
    else:
        print(f"match_pct = {currents['match_pct']:.4g}")
    print(f"leak_pa = {currents['leak'] * 1e12:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for reason in broken:
        print(f"pump_match: {reason}, the pump is reversed or dead", file=sys.stderr)
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
