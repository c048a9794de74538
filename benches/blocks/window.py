#!/usr/bin/env python3
"""Window development run at a named corner: one run of the window bench with the given skews,
the replica's end voltage at every update and the trim voltage, or the whole bisection.

    python3 benches/blocks/window.py CORNER [--up PS] [--dn PS] [--bisect] [--recovery]"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import liftick  # noqa: E402
import window  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="window development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("--up", type=float, default=0.0, help="up-order skew in ps")
    parser.add_argument("--dn", type=float, default=0.0, help="dn-order skew in ps")
    parser.add_argument("--bisect", action="store_true")
    parser.add_argument("--recovery", action="store_true", help="the 2 us reference loss and the return")
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    folder = liftick.run_folder(f"blocks/window_{options.corner}")
    vdd, vddd = liftick.supplies()
    sources = liftick.sources_text(options.corner)
    try:
        updates, ends, trims, _ = window.start(sources, vdd, vddd, folder)
        print("update_ns replica_end_v vtrim_v")
        for time, end, trim in zip(updates, ends, trims):
            print(f"{time * 1e9:.1f} {end:.4f} {trim:.4f}")
        if options.bisect:
            found, brackets, _ = window.bisect(sources, vdd, vddd, folder, trims[-1])
            for order in found:
                print(f"order {order} threshold {found[order] * 1e12:.1f} ps skew {brackets[order][1] * 1e12:.1f} ps")
        if options.recovery:
            recovered, droop, first_error = window.recovery(sources, vdd, vddd, folder, trims[-1])
            print(f"recovery {recovered * 1e9:.1f} ns, trim droop {droop * 1e3:.2f} mV, "
                  f"first error {first_error * 100:.2f} %")
        if options.up or options.dn:
            results, _ = window.run(sources, vdd, vddd, folder, "single", options.up * 1e-12, options.dn * 1e-12,
                                    trims[-1])
            for order, (sets, difference) in results.items():
                print(f"order {order} wide {int(sets)} difference {difference * 1e12:.1f} ps")
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
