#!/usr/bin/env python3
"""Oscillator development runs at a named corner's models: the window's frequency centre, the
drift with codes held from -40 to 125 C, and the hot high-supply collector-emitter peak.

    python3 benches/blocks/vco.py CORNER [--band N ...] [--part centre drift hot]

CORNER is one of benches/liftick.py's CORNERS. The drift and hot runs keep the corner's process
and set the die temperature in the deck."""

import argparse
import os
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
import liftick  # noqa: E402
import oscillator  # noqa: E402
import vco  # noqa: E402

WINDOW = (0.3, 0.75, 1.2)
CENTRE_POINTS = (0.3, 0.5, 0.6, 0.65, 0.7, 0.75, 0.9, 1.2)
EXTREMES = (-40, 125)
# half a band step plus one count, the search's largest residual
RESIDUAL = 64e6
PROBES = ["v(vmid)", "v(xvco.vvar)", "v(xvco.vtc)"]


def level(folder, stem, index, probe):
    wave = folder / f"{stem}_{index}.txt"
    return liftick.measure("swing", wave, "--pos", probe, "--from", oscillator.SETTLE, "--name", "v")["v_max"]


def sweep(folder, corner, points, stem, celsius=None, supply=None):
    """Frequencies of (band, vctl) points, with vmid and the varactor bias of each."""
    frequencies = oscillator.run(folder, points, stem, corner, celsius=celsius, supply=supply,
                                 extra_probes=PROBES)
    levels = [[level(folder, stem, index, probe) for probe in PROBES] for index in range(len(points))]
    return frequencies, levels


def crossing(curve, frequency):
    """vctl at frequency on a rising piecewise-linear curve, extrapolated past its ends."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if f0 <= frequency <= f1:
            return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)
    (v0, f0), (v1, f1) = curve[:2] if frequency < curve[0][1] else curve[-2:]
    return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)


def centre(folder, corner, bands):
    points = [(band, vctl) for band in bands for vctl in CENTRE_POINTS]
    frequencies, levels = sweep(folder, corner, points, "centre")
    print(f"vmid at the corner: {levels[0][0]:.4f} V, varactor bias {levels[0][1]:.4f} V, "
          f"compensation collectors {levels[0][2]:.4f} V")
    for band in bands:
        curve = [(v, f) for (b, v), f in zip(points, frequencies) if b == band]
        middle = (curve[0][1] + curve[-1][1]) / 2
        print(f"band {band}: " + ", ".join(f"{v:g} V {f / 1e9:.4f}" for v, f in curve))
        print(f"band {band}: f(0.3) {curve[0][1] / 1e9:.4f} GHz, f(1.2) {curve[-1][1] / 1e9:.4f} GHz, "
              f"centre {middle / 1e9:.4f} GHz at vctl {crossing(curve, middle):.3f} V")


def drift(folder, corner, bands):
    points = [(band, vctl) for band in bands for vctl in WINDOW]
    tables, vmids = {}, {}
    for celsius in EXTREMES:
        stem = f"drift_{celsius:g}".replace("-", "m")
        frequencies, levels = sweep(folder, corner, points, stem, celsius)
        tables[celsius] = frequencies
        vmids[celsius] = levels[0][0]
        print(f"{celsius:g} C: vmid {levels[0][0]:.4f} V, varactor bias {levels[0][1]:.4f} V, "
              f"compensation collectors {levels[0][2]:.4f} V")
    cold, hot = EXTREMES
    for band in bands:
        curves = {celsius: [(v, f) for (b, v), f in zip(points, tables[celsius]) if b == band]
                  for celsius in EXTREMES}
        for (v, f_cold), (_, f_hot) in zip(curves[cold], curves[hot]):
            print(f"band {band} vctl {v:g}: {f_cold / 1e9:.4f} GHz at {cold} C, {f_hot / 1e9:.4f} GHz at {hot} C, "
                  f"drift {(f_hot / f_cold - 1) * 100:+.3f} %")
        # the search leaves vctl at vmid, or the residual either side of it; the other extreme then holds
        for start, end in ((cold, hot), (hot, cold)):
            middle = liftick.interpolate(curves[start], vmids[start])
            for offset in (-RESIDUAL, 0.0, RESIDUAL):
                here = crossing(curves[start], middle + offset)
                there = crossing(curves[end], middle + offset)
                print(f"band {band} locked at {start} C, vctl {here:.3f} V, held to {end} C: vctl {there:.3f} V")


def hot(folder, corner, bands):
    """Bands at 125 C, VDDA 1.575 V and vctl at VDDA: the largest collector-emitter voltage."""
    points = [(band, vco.HOT_SUPPLY[0]) for band in bands]
    oscillator.run(folder, points, "hot", corner, celsius=vco.HOT, supply=vco.HOT_SUPPLY, extra_probes=PROBES)
    devices = [device for device, _, _ in oscillator.vce_pairs()]
    worst = (0.0, "")
    for index, (band, _) in enumerate(points):
        peak, device = max(zip(vco.collector_peaks(folder / f"hot_{index}.txt"), devices))
        worst = max(worst, (peak, f"band {band} {device}"))
        print(f"band {band}: {peak:.4f} V ({device}), varactor bias {level(folder, 'hot', index, PROBES[1]):.4f} V")
    print(f"vce_hot: {worst[0]:.4f} V ({worst[1]})")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("--band", type=int, nargs="+", default=[6], help="bands of the centre and drift runs")
    parser.add_argument("--hot-band", type=int, nargs="+", default=list(range(16)), help="bands of the hot run")
    parser.add_argument("--part", nargs="+", choices=["centre", "drift", "hot"], default=["centre", "drift", "hot"])
    arguments = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = arguments.corner
    folder = liftick.run_folder(f"vco_{arguments.corner}")
    try:
        if "centre" in arguments.part:
            centre(folder, arguments.corner, arguments.band)
        if "drift" in arguments.part:
            drift(folder, arguments.corner, arguments.band)
        if "hot" in arguments.part:
            hot(folder, arguments.corner, arguments.hot_band)
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
