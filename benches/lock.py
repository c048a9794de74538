#!/usr/bin/env python3
"""Lock bench: the settling run and the whole transistor loop's ten-cycle check.

A whole transistor loop that settles takes over 30 minutes a corner, so two runs serve in its
place. The settling run has the PFD, pump, filter and bias on transistors around a behavioural
oscillator and divider chain fitted to this corner's oscillator runs, and gives the clean cycles
and the settled spread. The check runs the whole transistor loop twice for ten reference cycles
from the same start in lock, with phase steps of +100 and -100 ps, and gives the cycle counts, the
correction of the difference of the two error records and the power. The settling loop, run for
the same ten cycles, predicts that correction.

The band comes from short oscillator runs of this bench's own, as the band search would find it.
"""

import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402
import settling  # noqa: E402

TARGET = 10.0e9
CURVE_POINTS = (0.3, 0.5, 0.75, 1.0, 1.2)
SETTLING_STOP = 3.0e-6
SETTLED_SPAN = 1.2e-6
PHASE_ERROR = 300e-12
STEP = 100e-12
CHECK_CYCLES = 10
LIMIT = 150e-12
# the divider's first edge after the restart comes about 3.2 ns later, or twice that where the
# chain drops every other edge
LATENCY_STOP = 16.0e-9


def find_band(folder, vmid):
    """Binary search at mid-rail, assuming the frequency falls as the code rises, then the nearer neighbour."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if oscillator.run(folder, [(trial, vmid)], stem=f"search{bit}", options=loop.SHUNT)[0] > TARGET:
            code = trial
    neighbour = min(code + 1, 15)
    here, there = oscillator.run(folder, [(code, vmid), (neighbour, vmid)], stem="chosen", options=loop.SHUNT)
    return neighbour if abs(there - TARGET) < abs(here - TARGET) else code


def band_and_curve(folder, vmid):
    """The band as the search would find it, and its f(vctl) over CURVE_POINTS."""
    band = find_band(folder, vmid)
    frequencies = oscillator.run(folder, [(band, vctl) for vctl in CURVE_POINTS], stem="curve", options=loop.SHUNT)
    return band, list(zip(CURVE_POINTS, frequencies))


def lock_voltage(curve):
    """vctl at the target on the piecewise-linear curve, or the curve's nearer end."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if min(f0, f1) <= TARGET <= max(f0, f1) and f1 != f0:
            return v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    return curve[0][0] if abs(curve[0][1] - TARGET) < abs(curve[-1][1] - TARGET) else curve[-1][0]


def clean(folder, wave, ref, fb, up, dn, level, start, table):
    return liftick.measure("clean", folder / wave, "--ref", ref, "--fb", fb, "--up", up, "--dn", dn,
                           "--level", level, "--limit", LIMIT, "--table", folder / table, "--from", start,
                           "--name", "clean")


def settling_runs(folder, sources, curve, cvar, vctl, vdd):
    """The 3 us settling run, and the same loop's ten-cycle correction of the +-100 ps steps."""
    enable = settling.pump_enable(curve, vctl)
    text = settling.deck(sources, curve, cvar, vctl, SETTLING_STOP, PHASE_ERROR)
    liftick.ngspice(text, folder, "settling", minutes=40)
    run = clean(folder, "settling.txt", "v(ref)", "v(fb)", "v(up)", "v(dn)", vdd / 2, enable, "phase.csv")
    settled = liftick.measure("settle", folder / "phase.csv", "--last", SETTLED_SPAN, "--name", "settled")

    stop = settling.first_fb(curve, vctl) + STEP + (CHECK_CYCLES + 0.6) * settling.REF_PERIOD
    for sign, name in ((1, "plus"), (-1, "minus")):
        text = settling.deck(sources, curve, cvar, vctl, stop, sign * STEP, wave=f"predicted_{name}.txt")
        liftick.ngspice(text, folder, f"predicted_{name}")
        clean(folder, f"predicted_{name}.txt", "v(ref)", "v(fb)", "v(up)", "v(dn)", vdd / 2, enable,
              f"predicted_{name}.csv")
    predicted = liftick.measure("correction", folder / "predicted_plus.csv", folder / "predicted_minus.csv",
                                "--cycles", CHECK_CYCLES, "--name", "predicted")
    return run, settled, predicted


def transistor_check(folder, sources, band, vctl, vdd, coil):
    """The whole transistor loop: the divider's latency, then the two ten-cycle runs."""
    probes = ["v(ref)", "v(xtop.fb)"]
    text = loop.deck(sources, band, vctl, LATENCY_STOP, 3.2e-9, phase_error=0, wave="latency.txt", coil=coil,
                     pump=False, probes=probes)
    liftick.ngspice(text, folder, "latency", minutes=20)
    restart = loop.RELEASE + 0.5e-9
    wave = folder / "latency.txt"
    ref_edges = liftick.edges(wave, "v(ref)", vdd / 2, restart - 0.1e-9, restart + 0.5e-9)
    fb_edges = liftick.edges(wave, "v(xtop.fb)", vdd / 2, restart, LATENCY_STOP)
    if len(ref_edges) != 1:
        raise liftick.BenchError(f"{len(ref_edges)} restart edges in the latency run, 1 expected")
    if not fb_edges:
        return {"latency": None}
    latency = fb_edges[0] - ref_edges[0]

    enable = loop.pump_enable(loop.RELEASE, latency)
    probes = loop.PROBES + ["v(xtop.tank_p)", "v(xtop.tank_n)"]
    figures = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        stop = loop.run_start(loop.RELEASE, latency, sign * STEP) + (CHECK_CYCLES + 0.6) * loop.REF_PERIOD
        text = loop.deck(sources, band, vctl, stop, latency, phase_error=sign * STEP, wave=f"check_{name}.txt",
                         coil=coil, probes=probes)
        liftick.ngspice(text, folder, f"check_{name}", minutes=30)
        wave = folder / f"check_{name}.txt"
        clean(folder, wave.name, "v(ref)", "v(xtop.fb)", "v(xtop.up)", "v(xtop.dn)", vdd / 2, enable,
              f"check_{name}.csv")
        counts = liftick.measure("counts", wave, "--in", "v(xtop.tank_p)", "--in-neg", "v(xtop.tank_n)",
                                 "--out", "v(xtop.fb)", "--out-level", vdd / 2, "--from", enable - 0.5e-9,
                                 "--name", "cycles")
        figures[name] = counts
        if name == "plus":
            figures["power"] = liftick.measure("power", wave, "--supply", "v(vdda):i(vdda)",
                                               "--supply", "v(vddd):i(vddd)", "--from", stop - 5 * loop.REF_PERIOD,
                                               "--name", "power")["power"]
    figures["latency"] = latency
    # with a cycle that does not count 32 the two records are not a phase step pair, so the
    # correction is not judged and the check fails on the count
    counts = [figures[name][key] for name in ("plus", "minus") for key in ("cycles_min", "cycles_max")]
    if set(counts) == {32}:
        figures["correction"] = liftick.measure("correction", folder / "check_plus.csv",
                                                folder / "check_minus.csv", "--cycles", CHECK_CYCLES,
                                                "--name", "measured")
    return figures


def main():
    folder = liftick.run_folder("lock")
    vdd, vddd = liftick.supplies()
    corner = os.environ.get("LIFTICK_CORNER", "tt")
    try:
        band, curve = band_and_curve(folder, vdd / 2)
        vctl = lock_voltage(curve)
        cvar = oscillator.varactor_capacitance(folder, band, vctl, corner=corner, options=loop.SHUNT)

        sources = liftick.sources_text(corner)
        coil = None if liftick.signoff_sources() else liftick.ROOT / "models" / "coil.spice"
        if coil:
            sources = sources.replace(f".include {coil}\n", "")
        check = transistor_check(folder, sources, band, vctl, vdd, coil)
        run, settled, predicted = settling_runs(folder, sources, curve, cvar, vctl, vdd)
    except liftick.BenchError as error:
        liftick.fail(str(error))

    expected = predicted["predicted_shrink_ps"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"vctl_start_v = {vctl:.4f}")
    for point, frequency in curve:
        print(f"f_band_ghz = {frequency / 1e9:.5f}")
    print(f"varactor_pf = {cvar * 1e12:.4g}")
    print(f"clean_cycles = {run['clean_cycles']:g}")
    print(f"first_difference_ps = {run['clean_first_ps']:.4g}")
    print(f"last_difference_ps = {run['clean_last_ps']:.4g}")
    print(f"settled_ps = {settled['settled_spread_ps']:.4g}")
    print(f"settled_mean_ps = {settled['settled_mean_ps']:.4g}")
    print(f"predicted_correction_ps = {expected:.4g}")

    if check["latency"] is None:
        # a measured failure of the transistor divider chain, not a run that could not be made
        print(f"lock: no fb edge within {(LATENCY_STOP - loop.RELEASE) * 1e9:.1f} ns of the divider's restart",
              file=sys.stderr)
        print("correction_ok = 0")
    else:
        lowest = min(check["plus"]["cycles_min"], check["minus"]["cycles_min"])
        highest = max(check["plus"]["cycles_max"], check["minus"]["cycles_max"])
        print(f"latency_ns = {check['latency'] * 1e9:.4g}")
        print(f"cycles_min = {lowest:g}")
        print(f"cycles_max = {highest:g}")
        correct = False
        if "correction" in check:
            measured = check["correction"]["measured_shrink_ps"]
            correct = expected > 0 and measured >= 0.5 * expected
            print(f"step_difference_ps = {check['correction']['measured_first_ps']:.4g}")
            print(f"correction_ps = {measured:.4g}")
        print(f"correction_ok = {int(correct)}")
        print(f"power_mw = {check['power'] * 1e3:.5g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
