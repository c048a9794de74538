#!/usr/bin/env python3
"""PFD development run at a named corner: the reset pulse and the output delay, with fb late and
early by the pump bench's skew, loaded by the pump at both ends of the control window.

    python3 benches/blocks/pfd.py CORNER"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import liftick  # noqa: E402
import pump  # noqa: E402
import pump_match  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="PFD development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    folder = liftick.run_folder(f"blocks/pfd_{options.corner}")
    vdd, vddd = liftick.supplies()
    try:
        settle, judged = pump_match.SETTLE, pump_match.JUDGED
        liftick.ngspice(pump.phase_deck(liftick.sources_text(options.corner), vdd, vddd, settle, judged), folder,
                        "phase")
        phases = pump_match.phase_figures(folder, vdd)
        delays = []
        for index, _ in enumerate(pump.ENDS):
            wave = folder / f"phase_{index}.txt"
            found = []
            for sign, (start, stop) in pump.windows(settle, judged).items():
                # the last judged cycle of each group
                start = stop - pump.REF_PERIOD
                ref = liftick.edges(wave, "v(ref)", vdd / 2, start, stop)
                up = liftick.edges(wave, "v(up)", vdd / 2, start, stop)
                upb = liftick.edges(wave, "v(up)", vdd / 2, start, stop, "fall")
                if len(ref) != 1 or len(up) != 1 or len(upb) != 1:
                    raise liftick.BenchError(f"{wave.name}: no single ref and up edge in the last cycle")
                found.append((up[0] - ref[0], upb[0] - up[0]))
            delays.append(found)
    except liftick.BenchError as error:
        liftick.fail(str(error))

    print("vctl_v order ref_to_up_ps up_width_ps")
    for (vctl, _, _), found in zip(phases, delays):
        for (delay, width), order in zip(found, ("fb late", "fb early")):
            print(f"{vctl:g} '{order}' {delay * 1e12:.1f} {width * 1e12:.1f}")
    for vctl, _, pulses in phases:
        print(f"reset pulses at {vctl:g} V: " + " ".join(f"{pulse * 1e12:.1f}" for pulse in pulses) + " ps")

if __name__ == "__main__":
    main()
