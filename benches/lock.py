#!/usr/bin/env python3
"""Lock bench: the settling run, the whole transistor loop's ten-cycle check, and the model
against both.

A whole transistor loop that settles takes over 30 minutes a corner, so two runs serve in its
place. The settling run has the PFD, pump, filter and bias on transistors around a behavioural
oscillator and divider chain fitted to this corner's oscillator runs, and gives the clean cycles
and the settled spread. The check runs the whole transistor loop twice for ten reference cycles
from the same start in lock, with phase steps of +100 and -100 ps, and gives the cycle counts, the
correction of the difference of the two error records and the power.

The model's step runs take a parameter file of this corner: the band's curve, the varactor and the
divider's latency from this bench, the pump, leakage, filter and reset pulse from the parameter
bench's runs. Its run from the settling run's start is compared with the settling record cycle by
cycle, and its runs of the two steps predict the check's correction.

The band comes from short oscillator runs of this bench's own, as the band search would find it.
"""

import argparse
import math
import os
import pathlib
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import admittance  # noqa: E402
import dc  # noqa: E402
import liftick  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402
import parameters  # noqa: E402
import reset  # noqa: E402
import restart  # noqa: E402
import settling  # noqa: E402
from tuning import band_and_curve, lock_voltage  # noqa: E402

SETTLING_STOP = 3.0e-6
SETTLED_SPAN = 1.2e-6
PHASE_ERROR = 300e-12
STEP = 100e-12
CHECK_CYCLES = 10
LIMIT = 150e-12
# about the loop's bandwidth
PUMP_AT = 3e6
MODEL = liftick.ROOT / "build" / "bin" / "liftick-model"


def clean(folder, wave, ref, fb, up, dn, level, start, table):
    return liftick.measure("clean", folder / wave, "--ref", ref, "--fb", fb, "--up", up, "--dn", dn,
                           "--level", level, "--limit", LIMIT, "--table", folder / table, "--from", start,
                           "--name", "clean")


def settling_run(folder, sources, curve, cvar, vctl, vdd):
    """The 3 us settling run from PHASE_ERROR, its clean cycles and its settled spread."""
    enable = settling.pump_enable(curve, vctl)
    text = settling.deck(sources, curve, cvar, vctl, SETTLING_STOP, PHASE_ERROR)
    liftick.ngspice(text, folder, "settling", minutes=40)
    run = clean(folder, "settling.txt", "v(ref)", "v(fb)", "v(up)", "v(dn)", vdd / 2, enable, "phase.csv")
    settled = liftick.measure("settle", folder / "phase.csv", "--last", SETTLED_SPAN, "--name", "settled")
    return run, settled


def filter_and_pump(folder, sources, vctl):
    """The filter's R1, C1 and C2 by the parameter bench's fit, and the pump's output capacitance
    from its susceptance at PUMP_AT, near the loop's bandwidth."""
    log = liftick.ngspice(admittance.admittance_deck(sources, vctl), folder, "admittance")
    liftick.check_temperature(log, [liftick.temperature()], "admittance run")
    wave = folder / "admittance.txt"
    fit = liftick.measure("filter", wave, "--real", "filter_real", "--imag", "filter_imag",
                          "--from", admittance.FILTER_SPAN[0], "--to", admittance.FILTER_SPAN[1],
                          "--tolerance", admittance.FIT_TOLERANCE, "--name", "filter")
    if fit["filter_c1"] <= fit["filter_c2"]:
        raise liftick.BenchError(f"filter fit gives c1 {fit['filter_c1'] * 1e12:.4g} pF under c2 "
                                 f"{fit['filter_c2'] * 1e12:.4g} pF")
    susceptance, = liftick.samples(wave, "pump_imag", [PUMP_AT])
    if not susceptance > 0:
        raise liftick.BenchError(f"pump susceptance {susceptance:.3g} S at {PUMP_AT:g} Hz")
    return fit, susceptance / (2 * math.pi * PUMP_AT)


def model_parameters(folder, sources, band, curve, vctl, vmid):
    """The step runs' parameters of this corner from the block runs, without the varactor and the
    divider's latency, which come from the runs that share them (write_parameters)."""
    vdd, _ = liftick.supplies()
    figures = {"corner": liftick.corner_name(), "temperature": liftick.temperature(), "vdda": vdd,
               "divide": settling.DIVIDE, "reference": 1 / settling.REF_PERIOD}
    figures.update(dc.currents(folder, sources))

    fit, pump = filter_and_pump(folder, sources, vctl)
    figures["r1"], figures["c1"] = fit["filter_r1"], fit["filter_c1"]
    figures["c2_parts"] = (fit["filter_c2"], pump, fit["filter_error"])

    figures["reset_pulse"] = reset.reset_pulse(folder, sources, vctl, gain=False)["reset_mean"]
    figures["band"] = {band: curve}
    figures["lock_band"], figures["lock_vctl"] = band, vctl
    figures["vmid"] = vmid
    return figures


def write_parameters(folder, figures, cvar, latency):
    """The step runs' parameter file. The varactor, pump and filter make up c2 as in the parameter
    bench."""
    capacitor, pump, error = figures.pop("c2_parts")
    figures["c2"] = capacitor + cvar + pump
    if latency is not None:
        figures["latency"] = latency
    else:
        figures["failed"] = [("latency", "no fb edge in the transistor loop's latency run")]
    text = parameters.lines(figures, complete=False)
    text += [f"# c2 of filter {capacitor:.4g}, varactor with its wire {cvar:.4g}, pump {pump:.4g} F; "
             f"filter fit error {error:.2g} rms"]
    path = folder / "step.params"
    path.write_text("\n".join(text) + "\n")
    return path


def model_step(folder, path, band, vctl, phase, cycles, name):
    """liftick-model step into name.csv."""
    if not MODEL.exists():
        raise liftick.BenchError(f"{MODEL.relative_to(liftick.ROOT)} is not built (make model)")
    out = folder / f"{name}.csv"
    done = subprocess.run([str(MODEL), "step", str(path), "--band", str(band), "--vctl", f"{vctl:.6f}",
                           "--phase", f"{phase:.6e}", "--cycles", str(cycles), "--out", str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise liftick.BenchError(f"liftick-model step {name} failed: {done.stderr.strip()}")
    return out


def model_runs(folder, path, band, curve, vctl):
    """The model against the settling record, and its prediction of the check's correction."""
    cycles = math.ceil((SETTLING_STOP - settling.pump_enable(curve, vctl)) / settling.REF_PERIOD) + 1
    record = model_step(folder, path, band, vctl, PHASE_ERROR, cycles, "model_step")
    # the settling run's square wave crosses mid-rail half an edge after the model's fb edge
    offset = settling.first_fb(curve, vctl) - 0.5 * settling.DIVIDE / settling.pwl_value(curve, vctl)
    agreement = liftick.measure("agreement", folder / "phase.csv", record, "--step", PHASE_ERROR,
                                "--offset", offset, "--name", "model")

    for sign, name in ((1, "plus"), (-1, "minus")):
        model_step(folder, path, band, vctl, sign * STEP, CHECK_CYCLES, f"predicted_{name}")
    predicted = liftick.measure("correction", folder / "predicted_plus.csv", folder / "predicted_minus.csv",
                                "--cycles", CHECK_CYCLES, "--name", "predicted")
    return agreement, predicted


def transistor_check(folder, sources, band, vctl, vdd, coil):
    """The whole transistor loop: the divider's latency, then the two ten-cycle runs."""
    reference, feedbacks = restart.edges(folder, sources, band, vctl, coil)
    if not feedbacks:
        return {"latency": None}
    latency = feedbacks[0] - reference

    enable = loop.pump_enable(loop.RELEASE, latency)
    probes = loop.PROBES + ["v(xtop.tank_p)", "v(xtop.tank_n)"]
    figures = {}

    def step_run(sign, name):
        stop = loop.run_start(loop.RELEASE, latency, sign * STEP) + (CHECK_CYCLES + 0.6) * loop.REF_PERIOD
        text = loop.deck(sources, band, vctl, stop, latency, phase_error=sign * STEP, wave=f"check_{name}.txt",
                         coil=coil, probes=probes)
        liftick.ngspice(text, folder, f"check_{name}", minutes=30)
        wave = folder / f"check_{name}.txt"
        clean(folder, wave.name, "v(ref)", "v(xtop.fb)", "v(xtop.up)", "v(xtop.dn)", vdd / 2, enable,
              f"check_{name}.csv")
        figures[name] = liftick.measure("counts", wave, "--in", "v(xtop.tank_p)", "--in-neg", "v(xtop.tank_n)",
                                        "--out", "v(xtop.fb)", "--out-level", vdd / 2, "--from", enable - 0.5e-9,
                                        "--name", "cycles")
        if name == "plus":
            figures["power"] = liftick.measure("power", wave, "--supply", "v(vdda):i(vdda)",
                                               "--supply", "v(vddd):i(vddd)", "--from", stop - 5 * loop.REF_PERIOD,
                                               "--name", "power")["power"]

    # the two steps start from the same state and do not wait for each other
    liftick.together([lambda sign=sign, name=name: step_run(sign, name) for sign, name in ((1, "plus"), (-1, "minus"))])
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
    parser = argparse.ArgumentParser(description="the lock bench")
    parser.add_argument("--replace", action="append", default=[], metavar="BLOCK=FILE",
                        help="take a block from another file in the settling and transistor runs, the model's "
                             "parameter file staying on the blocks (development runs only)")
    options = parser.parse_args()
    if options.replace and liftick.signoff_sources():
        liftick.fail("--replace is for development runs only")

    folder = liftick.run_folder("lock")
    vdd, vddd = liftick.supplies()
    corner = os.environ.get("LIFTICK_CORNER", "tt")
    try:
        blocks = liftick.sources_text(corner)
        vmid = dc.vmid(folder, blocks)
        band, curve = band_and_curve(folder, vmid)
        vctl = lock_voltage(curve)

        sources = parameters.sources_with(options.replace) if options.replace else blocks
        coil = None if liftick.signoff_sources() else liftick.ROOT / "models" / "coil.spice"
        if coil:
            sources = sources.replace(f".include {coil}\n", "")

        def settle():
            cvar = oscillator.varactor_capacitance(folder, band, vctl, corner=corner, options=loop.SHUNT)
            return cvar, settling_run(folder, sources, curve, cvar, vctl, vdd)

        # the transistor check, the settling run and the model's block runs share only the lock point
        check, (cvar, (run, settled)), values = liftick.together([
            lambda: transistor_check(folder, sources, band, vctl, vdd, coil),
            settle,
            lambda: model_parameters(folder, blocks, band, curve, vctl, vmid)])
        path = write_parameters(folder, values, cvar, check["latency"])
        agreement, predicted = model_runs(folder, path, band, curve, vctl)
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
    ups = [(point, up) for point, up, _ in values["pump"]]
    downs = [(point, down) for point, _, down in values["pump"]]
    print(f"pump_up_ua = {liftick.interpolate(ups, vctl) * 1e6:.4g}")
    print(f"pump_down_ua = {liftick.interpolate(downs, vctl) * 1e6:.4g}")
    print(f"r1_kohm = {values['r1'] * 1e-3:.4g}")
    print(f"c1_pf = {values['c1'] * 1e12:.4g}")
    print(f"c2_pf = {values['c2'] * 1e12:.4g}")
    print(f"reset_ps = {values['reset_pulse'] * 1e12:.4g}")
    print(f"model_error_pct = {agreement['model_error_pct']:.4g}")
    print(f"model_gap_ps = {agreement['model_gap_ps']:.4g}")
    print(f"model_gap_ns = {agreement['model_gap_ns']:.5g}")
    print(f"model_cycles = {agreement['model_cycles']:g}")
    print(f"predicted_correction_ps = {expected:.4g}")

    if check["latency"] is None:
        # a measured failure of the transistor divider chain, not a run that could not be made
        print(f"lock: no fb edge within {(restart.STOP - restart.RESTART) * 1e9:.1f} ns of the divider's restart",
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
