#!/usr/bin/env python3
"""Oscillator bench: every band at vctl 0, 0.3, 0.75, 1.2 V and VDDA, loaded as in the loop, and at
the lock point that the band search leaves for the nominal reference the supply pushing, the bases'
tracking of vctl, the clock's duty cycle and the bias sinks' margins out of triode. With the argument
hot, the vco_hot bench: every band at 125 C with VDDA 1.575 V and vctl at VDDA, with the count of
codes whose frequency does not fall below the next lower code's.

The hot crossing is a bench of its own, so that a fault aimed at the tuning rows does not rerun it."""

import math
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import oscillator  # noqa: E402
import tuning  # noqa: E402

WINDOW = (0.3, 0.75, 1.2)
# the hot, high-supply crossing that the corners do not pair, in the corner's process
HOT = 125
HOT_SUPPLY = (1.575, 1.26)
# supply pushing at dc, VDDA moved this far each way, and in the small-signal runs
SUPPLY_STEP = 0.025
PUSHING = (1e6, 10e6)
TRACKING = (1e6, 4.5e6)
# the varactor's forward current is read at the control window's low end and at vctl 0
FORWARD = (WINDOW[0], 0.0)
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
RESISTOR = re.compile(r"rppd|rsil|rhigh")
SWITCH_CONTROL = re.compile(r"b\d+|en\w*")
RAILS = {"nmos": ("vss",), "pmos": ("vdda", "vddd")}
# instances of the sink-bearing blocks in the oscillator deck
SINK_BLOCKS = {"vco_core": "xvco", "bias": "xbias"}
# a sink under this current is switched off (a band leg whose switch is open) and is not judged
SINK_OFF = 1e-6


def collector_peaks(wave):
    peaks = []
    for _, collector, emitter in oscillator.vce_pairs():
        emitter_probe = [] if emitter == "0" else ["--neg", f"v({emitter})"]
        vce = liftick.measure("swing", wave, "--pos", f"v({collector})", *emitter_probe,
                              "--from", oscillator.SETTLE, "--name", "vce")
        peaks.append(vce["vce_max"])
    return peaks


def order_errors(frequencies):
    """Codes, from the second on, whose frequency is not below the previous code's: the band
    search's halving takes each code to tune lower than the one before it."""
    if len(frequencies) < 2 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise liftick.BenchError(f"band order needs two or more positive frequencies, not {frequencies}")
    return sum(1 for lower, higher in zip(frequencies, frequencies[1:]) if higher >= lower)


def lock_point(points, frequencies, vmid):
    """The band that the search would leave at vmid for the divided reference, and vctl at the target
    on that band's curve, from the bench's table of (band, vctl) points."""
    table = {code: sorted((vctl, f) for (band, vctl), f in zip(points, frequencies) if band == code)
             for code in tuning.CODES}
    short = [code for code, curve in table.items() if len(curve) < 2]
    if short or len(points) != len(frequencies):
        raise liftick.BenchError(f"the tuning table has fewer than two points of codes {short}")
    return tuning.lock_point(table, vmid)


def forward_current(points, currents, level):
    """The largest current out of vctl over the bands at one level of vctl."""
    found = [current for (_, vctl), current in zip(points, currents) if abs(vctl - level) < 1e-9]
    if not found or len(points) != len(currents) or not all(math.isfinite(value) for value in found):
        raise liftick.BenchError(f"no finite current out of vctl at {level:g} V")
    return max(found)


def mos_devices(text):
    """(instance, drain, gate, source, model) of every kit MOS device in a subcircuit's text."""
    devices = []
    for line in text.replace("\n+", " ").lower().splitlines():
        words = line.split()
        models = [word for word in words if MOS.fullmatch(word)]
        if words and words[0].startswith("x") and models and len(words) > 5:
            devices.append((words[0], words[1], words[2], words[3], models[0]))
    return devices


def bias_sinks(text):
    """Instances of the current sinks and sources in a subcircuit's text.

    A sink or source is a kit MOS device whose source lies on its rail (vss for an nmos, vdda or vddd
    for a pmos), directly or through one resistor, and whose gate is a bias line: not its own drain (a
    diode), not a switch's control (b0 to b3, en and its copies), and not also the gate of a device of
    the other type on its rail (an inverter). A device whose drain is its source is a capacitor."""
    devices = mos_devices(text)
    resistors = []
    for line in text.replace("\n+", " ").lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and any(RESISTOR.fullmatch(word) for word in words):
            resistors.append({words[1], words[2]})

    def on_rail(node, kind):
        return any(node == rail or {node, rail} in resistors for rail in RAILS[kind])

    railed = [(name, drain, gate, source, model[-4:]) for name, drain, gate, source, model in devices
              if on_rail(source, model[-4:])]
    gates = {kind: {gate for _, _, gate, _, other in railed if other == kind} for kind in RAILS}
    return [name for name, drain, gate, source, kind in railed
            if gate != drain and drain != source and not SWITCH_CONTROL.fullmatch(gate)
            and gate not in gates["pmos" if kind == "nmos" else "nmos"]]


def sink_margins(sinks):
    """Each conducting sink's margin out of triode, |vds| less |vdsat|, from {name: (vds, vdsat, ids)},
    the sinks left out as off, and the least margin as (name, margin)."""
    margins, off = {}, []
    for name, (vds, vdsat, ids) in sinks.items():
        if not all(math.isfinite(value) for value in (vds, vdsat, ids)) or vdsat == 0:
            raise liftick.BenchError(f"{name} reads vds {vds}, vdsat {vdsat} and ids {ids}")
        if abs(ids) < SINK_OFF:
            off.append(name)
        else:
            margins[name] = abs(vds) - abs(vdsat)
    if not margins:
        raise liftick.BenchError("no conducting bias sink to judge")
    least = min(margins, key=margins.get)
    return margins, off, (least, margins[least])


def tracking(vctl, bases):
    """The share of vctl's small-signal move that reaches the varactor's junctions, from the complex
    responses of vctl and of the bases' common mode."""
    if not abs(vctl) > 0 or not math.isfinite(abs(bases)):
        raise liftick.BenchError(f"tracking needs a moving vctl, not {vctl} against {bases}")
    return abs(vctl - bases) / abs(vctl)


def pushing(responses, sensitivities):
    """The frequency's move per volt of VDDA in Hz/V, |sum of response times sensitivity| over the
    paths, and each path's magnitude. responses holds the complex moves per volt of VDDA of the
    bases' common mode (bases), vtc and the tail's current (tail); sensitivities the measured Hz per
    volt or ampere of each."""
    keys = {"bases": "bases_hz_v", "vtc": "vtc_hz_v", "tail": "tail_hz_a"}
    paths = {}
    for path, key in keys.items():
        if path not in responses or key not in sensitivities:
            raise liftick.BenchError(f"the pushing has no {path} path")
        paths[path] = complex(responses[path]) * float(sensitivities[key])
        if not math.isfinite(abs(paths[path])):
            raise liftick.BenchError(f"the pushing's {path} path is not finite")
    return abs(sum(paths.values())), {path: abs(value) for path, value in paths.items()}


def sink_probes():
    """(deck path, ngspice device) of every bias sink in the oscillator deck."""
    probes = []
    for block, instance in SINK_BLOCKS.items():
        text = (liftick.ROOT / "blocks" / f"{block}.spice").read_text()
        models = {name: model for name, _, _, _, model in mos_devices(text)}
        for name in bias_sinks(text):
            # the kit's MOS subcircuit holds one PSP device named after its model
            probes.append((f"{instance}.{name}", f"n.{instance}.{name}.n{models[name]}"))
    return probes


def small_signal_deck(sources, band, vctl, probes):
    """The point deck at (band, vctl) with the coil's centre tap fed through an ammeter, run as an
    operating point with each sink's vds and vdsat, then ac runs from vctl and from VDDA."""
    text = oscillator.deck(sources, [(band, vctl)], "small")
    coil = [line for line in text.splitlines() if line.split()[:1] == ["xcoil"]]
    if len(coil) != 1 or coil[0].split()[3] != "vdda" or text.count("\nrun\n") != 1:
        raise liftick.BenchError("the oscillator deck has no single coil on VDDA or no single run")
    # a 0 V ammeter, an instrument of the bench: the pair's tail current is read at the coil's tap
    text = text.replace(coil[0], " ".join(coil[0].split()[:3] + ["coil_tap", "coil"]) + "\nvtap vdda coil_tap 0")

    analyses = ["op"]
    for index, (_, device) in enumerate(probes):
        analyses += [f"let vds{index} = @{device}[vds]", f"let vdsat{index} = @{device}[vdss]",
                     f"let ids{index} = @{device}[ids]", f"print vds{index} vdsat{index} ids{index}"]

    def responses(tag, frequency, expressions):
        lines = [f"ac lin 1 {frequency:g} {frequency:g}"]
        for name, expression in expressions:
            lines += [f"let {tag}_{name}_re = real({expression})", f"let {tag}_{name}_im = imag({expression})",
                      f"print {tag}_{name}_re {tag}_{name}_im"]
        return lines

    # ac sources of 1, instruments of the bench, on vctl's source and then on VDDA
    bases = "(v(xvco.var_p) + v(xvco.var_n)) / 2"
    analyses.append("alter vctlsource acmag = 1")
    for frequency in TRACKING:
        analyses += responses(f"track{frequency:.0f}", frequency, [("vctl", "v(vctl)"), ("bases", bases)])
    analyses += ["alter vctlsource acmag = 0", "alter vdda acmag = 1"]
    for frequency in PUSHING:
        analyses += responses(f"supply{frequency:.0f}", frequency,
                              [("bases", bases), ("vtc", "v(xvco.vtc)"), ("tail", "i(vtap)")])
    head, tail = text.split("\nrun\n")
    return "\n".join([head, *analyses, tail.split("\n", 2)[2]])


def small_signal(folder, sources, band, vctl):
    """The sinks' {name: (vds, vdsat, ids)} at the operating point, tracking {frequency: (vctl, bases)} and
    pushing {frequency: {path: response}}, complex responses per volt."""
    probes = sink_probes()
    log = liftick.ngspice(small_signal_deck(sources, band, vctl, probes), folder, "small")
    liftick.check_temperature(log, [liftick.temperature()] * (1 + len(TRACKING) + len(PUSHING)), "small")

    def value(tag, name):
        return complex(*(liftick.echoed(log, f"{tag}_{name}_{part}", "small") for part in ("re", "im")))

    sinks = {name: tuple(liftick.echoed(log, f"{quantity}{index}", "small") for quantity in ("vds", "vdsat", "ids"))
             for index, (name, _) in enumerate(probes)}
    followed = {frequency: (value(f"track{frequency:.0f}", "vctl"), value(f"track{frequency:.0f}", "bases"))
                for frequency in TRACKING}
    pushed = {frequency: {path: value(f"supply{frequency:.0f}", path) for path in ("bases", "vtc", "tail")}
              for frequency in PUSHING}
    return sinks, followed, pushed


def lock_runs(folder, sources, band, vctl):
    """At the lock point: the clock's duty cycle in percent from a point run, the dc pushing in Hz/V
    from point runs at VDDA +- SUPPLY_STEP, and the small-signal runs, all at once."""
    vdd, vddd = liftick.supplies()
    runs = [lambda: oscillator.run(folder, [(band, vctl)], "lock", sources=sources)]
    runs += [lambda sign=sign, stem=stem: oscillator.run(folder, [(band, vctl)], stem, sources=sources,
                                                         supply=(vdd + sign * SUPPLY_STEP, vddd))
             for sign, stem in ((1, "supply_up"), (-1, "supply_down"))]
    runs.append(lambda: small_signal(folder, sources, band, vctl))
    _, (high,), (low,), small = liftick.together(runs)
    duty = liftick.measure("duty", folder / "lock_0.txt", "--pos", "v(clk_p)", "--neg", "v(clk_n)",
                           "--from", oscillator.SETTLE, "--name", "duty")["duty"]
    return duty, (high - low) / (2 * SUPPLY_STEP), small


def hot(folder):
    """Every band at the hot crossing: the collector peaks and the count of codes out of order."""
    hot_points = [(band, HOT_SUPPLY[0]) for band in range(16)]
    frequencies = oscillator.run(folder, hot_points, "hot", celsius=HOT, supply=HOT_SUPPLY)
    peaks = []
    for index in range(len(hot_points)):
        peaks += collector_peaks(folder / f"hot_{index}.txt")
    return peaks, frequencies


def main():
    if sys.argv[1:] not in ([], ["hot"]):
        liftick.fail("usage: vco.py [hot]")
    if sys.argv[1:] == ["hot"]:
        folder = liftick.run_folder("vco_hot")
        try:
            peaks, frequencies = hot(folder)
            errors = order_errors(frequencies)
        except liftick.BenchError as error:
            liftick.fail(str(error))
        for peak in peaks:
            print(f"vce_v = {peak:.5g}")
        for band, frequency in enumerate(frequencies):
            print(f"# band {band}: {frequency / 1e9:.5f} GHz")
        print(f"order_errors = {errors:d}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
        return

    folder = liftick.run_folder("vco")
    vdd, _ = liftick.supplies()
    controls = [0.0, *WINDOW, vdd]
    points = [(band, vctl) for band in range(16) for vctl in controls]
    try:
        frequencies = oscillator.run(folder, points, extra_probes=["v(vmid)", "i(vctlsource)"])
        table = folder / "tuning.csv"
        table.write_text("band,vctl,f_hz\n" + "".join(f"{band},{vctl:g},{f:.6e}\n"
                                                       for (band, vctl), f in zip(points, frequencies)))
        figures = liftick.measure("bands", table, "--lo", WINDOW[0], "--hi", WINDOW[2], "--mid", WINDOW[1])

        swings, peaks = [], []
        for index in range(len(points)):
            wave = folder / f"point_{index}.txt"
            swing = liftick.measure("swing", wave, "--pos", "v(clk_p)", "--neg", "v(clk_n)",
                                    "--from", oscillator.SETTLE, "--name", "clk")
            swings.append(swing["clk_pp"])
            peaks += collector_peaks(wave)

        # out of vctl into its source. vctl's node settles through 1 kohm and the junctions' 3 pF
        # (about 3 ns), so over the settled window this reads below the steady forward current.
        currents = [liftick.measure("average", folder / f"point_{index}.txt", "--pos", "i(vctlsource)", "--from",
                                    oscillator.SETTLE, "--name", "i")["i"] if vctl in FORWARD else math.nan
                    for index, (_, vctl) in enumerate(points)]
        forward = [forward_current(points, currents, level) for level in FORWARD]

        # vmid at the bias's output, which the filter's preset switches load with no dc current
        vmid = liftick.measure("average", folder / "point_0.txt", "--pos", "v(vmid)", "--from", oscillator.SETTLE,
                               "--name", "vmid")["vmid"]
        band, vctl = lock_point(points, frequencies, vmid)
        sources = liftick.sources_text()
        duty, dc_pushing, (sinks, followed, pushed) = lock_runs(folder, sources, band, vctl)
        sensitivities = oscillator.sensitivities(folder, sources, band, vctl)
        pushings = {frequency: pushing(pushed[frequency], sensitivities) for frequency in PUSHING}
        tracked = {frequency: tracking(*followed[frequency]) for frequency in TRACKING}
        margins, off, (_, least) = sink_margins(sinks)
    except liftick.BenchError as error:
        liftick.fail(str(error))

    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "reach_low_ghz", "reach_high_ghz",
                 "kvco_mhz_v_min", "kvco_mhz_v_max"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"overlap_pair = {figures['overlap_pair']:g}")
    # every point and device is printed, so that signoff judges the worst
    for swing in swings:
        print(f"clk_swing_mv = {swing * 1e3:.5g}")
    for peak in peaks:
        print(f"vce_peak_v = {peak:.5g}")

    # the lock point
    print(f"# vmid {vmid:.4f} V")
    print(f"lock_band = {band:d}")
    print(f"lock_vctl_v = {vctl:.4f}")
    print(f"tracking_1m = {tracked[1e6]:.5f}")
    print(f"tracking_4m5 = {tracked[4.5e6]:.5f}")
    print(f"supply_pushing_dc_mhz_v = {dc_pushing / 1e6:.5g}")
    print(f"supply_pushing_mhz_v = {pushings[1e6][0] / 1e6:.5g}")
    print(f"supply_pushing_10m_mhz_v = {pushings[10e6][0] / 1e6:.5g}")
    print(f"# sensitivities: bases {sensitivities['bases_hz_v'] / 1e6:.5g} MHz/V, vtc "
          f"{sensitivities['vtc_hz_v'] / 1e6:.5g} MHz/V, tail {sensitivities['tail_hz_a'] / 1e9:.5g} MHz/mA")
    for frequency in PUSHING:
        response, paths = pushed[frequency], pushings[frequency][1]
        print(f"# at {frequency / 1e6:g} MHz per volt of VDDA: bases {abs(response['bases']):.4f} V, vtc "
              f"{abs(response['vtc']):.4f} V, tail {abs(response['tail']) * 1e3:.4f} mA; pushing through the bases "
              f"{paths['bases'] / 1e6:.4g}, vtc {paths['vtc'] / 1e6:.4g}, tail {paths['tail'] / 1e6:.4g} MHz/V")
    print(f"clk_duty_pct = {duty:.3f}")
    for name, margin in margins.items():
        vds, vdsat, ids = sinks[name]
        print(f"# sink {name}: {abs(ids) * 1e6:.4g} uA, vds {abs(vds):.4f} V, vdsat {abs(vdsat):.4f} V, "
              f"margin {margin:.4f} V")
    for name in off:
        print(f"# sink {name}: off, {abs(sinks[name][2]) * 1e6:.3g} uA")
    print(f"sink_margin_v = {least:.4f}")
    print(f"varactor_forward_ua = {forward[0] * 1e6:.4g}")
    print(f"# largest current out of vctl at {FORWARD[1]:g} V: {forward[1] * 1e6:.4g} uA")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
