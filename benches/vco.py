#!/usr/bin/env python3
"""Oscillator bench: every band at vctl 0, 0.3, 0.75, 1.2 V and VDDA, loaded as in the loop. With
the argument hot, the vco_hot bench: every band at 125 C with VDDA 1.575 V and vctl at VDDA, with
the count of codes whose frequency does not fall below the next lower code's.

The hot crossing is a bench of its own, so that a fault aimed at the tuning rows does not rerun it."""

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import oscillator  # noqa: E402

WINDOW = (0.3, 0.75, 1.2)
# the hot, high-supply crossing that the corners do not pair, in the corner's process
HOT = 125
HOT_SUPPLY = (1.575, 1.26)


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
        frequencies = oscillator.run(folder, points)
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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
