#!/usr/bin/env python3
"""Block measurements of one corner for the model's parameter file.

Every value is measured on the blocks through real sources and loads, in ngspice runs of their
own, several at once where none waits for another: the pump's currents and leakage and the preset
voltage from DC runs, the oscillator's tuning tables at the corner's temperature and at -40 and
125 C, the filter and the pump's output from AC runs, the varactor with the tank running, the PFD's
reset pulse and gain near lock and the divider's restart latency from short transients, and the
window's threshold from the window bench's runs, whose other figures (the recovery among them) are
kept for the loop bench to print. The noise rows come from their own module and are merged before
writing.
"""

import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import admittance  # noqa: E402
import dc  # noqa: E402
import liftick  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402
import reset  # noqa: E402
import restart  # noqa: E402
import tuning  # noqa: E402
import window  # noqa: E402

REQUIRED = ["corner", "temperature", "vdda", "divide", "reference", "r1", "c1", "c2", "vmid", "reset_pulse", "pfd_gain",
            "window", "latency", "pump", "leak", "band", "band_at", "vmid_at"]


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
    figures = {"corner": liftick.corner_name(), "temperature": liftick.temperature(), "vdda": vdd, "divide": tuning.DIVIDE,
               "reference": tuning.REFERENCE}

    figures.update(dc.static(folder, sources))
    clock.lap("static")

    table, reading = tuning.corner_table(folder, sources, figures["vmid"])
    figures["band"] = table
    clock.lap("band")

    figures["band_at"], readings = tuning.drift_tables(folder, sources, table, figures["vmid"], dict(figures["vmid_at"]),
                                                       reading)
    cold, hot = (readings[celsius] for celsius in liftick.DRIFT_TEMPERATURES)
    if cold - hot < dc.THERMOMETER_SHIFT:
        raise liftick.BenchError(f"the oscillator runs' thermometer moved {(cold - hot) * 1e3:.1f} mV from -40 to "
                                 f"125 C: the temperature option did not take")
    figures["oscillator_thermometer"] = (cold, reading, hot)
    clock.lap("band_at")

    band, vctl = tuning.lock_point(table, figures["vmid"])
    figures["lock_band"], figures["lock_vctl"] = band, vctl
    figures["failed"] = []

    def part(name, run):
        try:
            run()
        except liftick.BenchError as error:
            if not keep_going:
                raise
            figures["failed"].append((name, str(error)))

    def divider():
        # the tank's swing from the band's run nearest the lock point
        nearest = min(range(len(tuning.BAND_POINTS)), key=lambda index: abs(tuning.BAND_POINTS[index] - vctl))
        wave = folder / f"band_part{band * len(tuning.BAND_POINTS) + nearest}_0.txt"
        swing = liftick.measure("swing", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", oscillator.SETTLE,
                                "--name", "tank")
        figures["tank_amplitude"] = swing["tank_pp"] / 4
        figures["latency"] = restart.chain_latency(folder, sources, liftick.interpolate(sorted(table[band]), vctl),
                                                   figures["tank_amplitude"])

    def threshold():
        # the window bench's whole measurement, whose figures the loop bench prints for the rows
        found, figures["window_figures"] = window.measure(folder, sources)
        figures["window"] = sum(found.values()) / len(found)
        figures["window_orders"] = found

    # the parts at the lock point run at once, so their CPU time is one lap
    liftick.together([lambda: part("capacitance", lambda: capacitances(folder, sources, figures, band, vctl)),
                      lambda: part("reset", lambda: pulse(folder, sources, figures, vctl)),
                      lambda: part("window", threshold),
                      lambda: part("latency", divider)])
    clock.lap("lock_point")
    return figures


def capacitances(folder, sources, figures, band, vctl):
    """The filter's R1, C1 and C2 with the varactor's and the pump's capacitance at the lock point."""
    fit, pump = admittance.admittance(folder, sources, vctl)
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


def pulse(folder, sources, figures, vctl):
    """The reset pulse, and the gain near lock against the DC pump current at the lock point."""
    found = reset.reset_pulse(folder, sources, vctl)
    figures["reset_pulse"] = found["reset_mean"]
    figures["reset_spread"] = (found["reset_min"], found["reset_max"])
    icp = liftick.interpolate([(v, (up + down) / 2) for v, up, down in figures["pump"]], vctl)
    figures["pfd_gain"] = found["gain"] / icp
    figures["lock_icp"] = icp


def lock_band(folder, sources):
    """What the noise run reads: the static values, the band that the search finds on transistors
    with its curve, and the filter, capacitances, reset pulse and gain at the lock point. Only the
    lock band's rows are measured."""
    vdd, _ = liftick.supplies()
    figures = {"corner": liftick.corner_name(), "temperature": liftick.temperature(), "vdda": vdd, "divide": tuning.DIVIDE,
               "reference": tuning.REFERENCE}
    figures.update(dc.static(folder, sources))
    band, curve = tuning.band_and_curve(folder, figures["vmid"])
    vctl = tuning.lock_voltage(curve)
    figures["band"] = {band: curve}
    figures["lock_band"], figures["lock_vctl"] = band, vctl
    capacitances(folder, sources, figures, band, vctl)
    pulse(folder, sources, figures, vctl)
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
        text.append("# window threshold by the window bench's bisection: " + ", ".join(
            f"{value * 1e12:.4g} ps with {order} leading" for order, value in figures["window_orders"].items()))
    if "lock_icp" in figures:
        text.append(f"# pfd gain at +-{reset.GAIN_SKEW * 1e12:g} ps against the pump's {figures['lock_icp'] * 1e6:.4g} uA "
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
    files = liftick.block_files()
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
    parser.add_argument("--frequency", type=float, default=tuning.TARGET, help="oscillator frequency at --band and --vctl")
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
                values = dc.static(folder, sources)
            elif options.part == "admittance":
                values = dict(zip(("filter", "pump"), admittance.admittance(folder, sources, options.vctl)))
            elif options.part == "window":
                values = window.thresholds(folder, sources)[0]
            elif options.part == "latency":
                values = {"latency": restart.latency(folder, sources, options.band, options.vctl, options.frequency)}
            else:
                values = reset.reset_pulse(folder, sources, options.vctl)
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
