#!/usr/bin/env python3
"""Window development run at a named corner: one run of the window bench with the given skews,
the replica's end voltage at every update and the trim voltage, or the whole bisection.

    python3 benches/blocks/window.py CORNER [--up PS] [--dn PS] [--trips] [--bisect] [--recovery]

With --trips the run at the given skews also prints, for each order, the leading input's long ramp
and the other input's short ramp: the time to VDDA/2 and the detector's output crossing VDDA/2, both
after that input's rising edge."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import liftick  # noqa: E402
import window  # noqa: E402

# the leading input's long ramp and the other input's short ramp, with their detectors
RACES = {"up": (("up", "ulramp", "ultrip"), ("dn", "dsramp", "dstrip")),
         "dn": (("dn", "dlramp", "dltrip"), ("up", "usramp", "ustrip"))}


def delays(wave, vdd, start, stop, input_name, node, sense):
    """Mean delay from each rising edge of the input to the next crossing of the node."""
    inputs = liftick.edges(wave, f"v({input_name})", vdd / 2, start, stop, "rise")
    outputs = liftick.edges(wave, f"v(xwin.{node})", vdd / 2, start, stop + window.REF_PERIOD / 4, sense)
    pairs = [(edge, next((out for out in outputs if edge < out < edge + window.REF_PERIOD / 4), None))
             for edge in inputs]
    if len(pairs) < 4 or any(out is None for _, out in pairs):
        raise liftick.BenchError(f"{wave.name}: {node} does not follow {input_name} in every cycle")
    return sum(out - edge for edge, out in pairs) / len(pairs)


def trips(wave, spans, vdd):
    for order, span in zip(window.ORDERS, spans):
        start, stop = window.ref4_fall(span[0]), window.ref4_fall(span[1])
        figures = []
        for input_name, ramp, detector in RACES[order]:
            figures += [delays(wave, vdd, start, stop, input_name, ramp, "fall"),
                        delays(wave, vdd, start, stop, input_name, detector, "rise")]
        long_half, long_trip, short_half, short_trip = (value * 1e12 for value in figures)
        print(f"order {order} long ramp {long_half:.1f} ps detector {long_trip:.1f} ps, short ramp "
              f"{short_half:.1f} ps detector {short_trip:.1f} ps, ramps {long_half - short_half:.1f} ps "
              f"detectors {long_trip - short_trip:.1f} ps")


def main():
    parser = argparse.ArgumentParser(description="window development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("--up", type=float, default=0.0, help="up-order skew in ps")
    parser.add_argument("--dn", type=float, default=0.0, help="dn-order skew in ps")
    parser.add_argument("--trips", action="store_true", help="ramp and detector delays at the given skews")
    parser.add_argument("--bisect", action="store_true")
    parser.add_argument("--recovery", action="store_true", help="the 2 us reference loss and the return")
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner
    if options.trips:
        window.PROBES += [f"v(xwin.{node})" for race in RACES.values() for _, *nodes in race for node in nodes]

    folder = liftick.run_folder(f"blocks/window_{options.corner}")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text(options.corner)
    try:
        updates, ends, trims, state, _ = window.start(sources, vdd, vddd, folder)
        print("update_ns replica_end_v vtrim_v")
        for time, end, trim in zip(updates, ends, trims):
            print(f"{time * 1e9:.1f} {end:.4f} {trim:.4f}")
        print("state " + " ".join(f"{node} {value:.4f}" for node, value in state.items()))
        if options.bisect:
            found, brackets, move = window.bisect(sources, vdd, vddd, folder, state)
            for order in found:
                print(f"order {order} threshold {found[order] * 1e12:.1f} ps skew {brackets[order][1] * 1e12:.1f} ps")
            print(f"largest vtrim move at a run's first update {move * 1e3:.2f} mV")
        if options.recovery:
            recovered, droop, first_error = window.recovery(sources, vdd, vddd, folder, state)
            print(f"recovery {recovered * 1e9:.1f} ns, trim droop {droop * 1e3:.2f} mV, "
                  f"first error {first_error * 100:.2f} %")
        if options.up or options.dn:
            skews = {"up": options.up * 1e-12, "dn": options.dn * 1e-12}
            results, _ = window.run(sources, vdd, vddd, folder, "single", skews, state)
            for order, (sets, difference) in results.items():
                print(f"order {order} wide {int(sets)} difference {difference * 1e12:.1f} ps")
            if options.trips:
                _, spans = window.layout([(skews["up"], 1), (-skews["dn"], 1)])
                trips(folder / "single.txt", spans, vdd)
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
