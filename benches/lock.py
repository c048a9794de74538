"""The split lock runs: the settling run and the whole transistor loop's ten-cycle check.

A whole transistor loop that settles takes over 30 minutes a corner, so two runs serve in its
place. The settling run has the PFD, pump, filter and bias on transistors around a behavioural
oscillator and divider chain fitted to this corner's oscillator runs, and gives the clean cycles
and the settled spread. The check runs the whole transistor loop twice for ten reference cycles
from the same start in lock, with phase steps of +100 and -100 ps, and gives the cycle counts, the
correction of the difference of the two error records and the power.
"""

import pathlib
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


def settling_run(folder, sources, curve, cvar, vctl, vdd):
    """The 3 us settling run: its clean cycles and the spread over the last 1.2 us."""
    enable = settling.pump_enable(curve, vctl)
    text = settling.deck(sources, curve, cvar, vctl, SETTLING_STOP, PHASE_ERROR)
    liftick.ngspice(text, folder, "settling", minutes=40)
    run = clean(folder, "settling.txt", "v(ref)", "v(fb)", "v(up)", "v(dn)", vdd / 2, enable, "phase.csv")
    settled = liftick.measure("settle", folder / "phase.csv", "--last", SETTLED_SPAN, "--name", "settled")
    return run, settled


def latency(folder, sources, band, vctl, vdd, coil):
    """The divider's restart latency on the whole transistor loop, with the pump disabled."""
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
        raise liftick.BenchError(f"no fb edge within {(LATENCY_STOP - restart) * 1e9:.1f} ns of the divider's "
                                 f"restart")
    return fb_edges[0] - ref_edges[0]


def transistor_check(folder, sources, band, vctl, vdd, coil, latency):
    """The whole transistor loop's two ten-cycle runs from lock, with steps of +100 and -100 ps."""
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
    figures["cycles_min"] = min(figures[name]["cycles_min"] for name in ("plus", "minus"))
    figures["cycles_max"] = max(figures[name]["cycles_max"] for name in ("plus", "minus"))
    # with a cycle that does not count 32 the two records are not a phase step pair, so the
    # correction is not judged and the check fails on the count
    if figures["cycles_min"] == figures["cycles_max"] == 32:
        figures["correction"] = liftick.measure("correction", folder / "check_plus.csv",
                                                folder / "check_minus.csv", "--cycles", CHECK_CYCLES,
                                                "--name", "measured")
    return figures
