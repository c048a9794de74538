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


def main():
    parser = argparse.ArgumentParser(description="PFD development run")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    folder = liftick.run_folder(f"blocks/pfd_{options.corner}")
    vdd, vddd = liftick.supplies()
    try:
        liftick.ngspice(pump.phase_deck(liftick.sources_text(options.corner), vdd, vddd), folder, "phase")
        phases = pump.phase_figures(folder, vdd)
        start = 1e-9 + (pump.CYCLES - 1) * pump.REF_PERIOD - pump.REF_PERIOD / 2
        stop = start + pump.REF_PERIOD
        delays = []
        for index in range(2 * len(pump.ENDS)):
            wave = folder / f"phase_{index}.txt"
            ref = liftick.edges(wave, "v(ref)", vdd / 2, start, stop)
            up = liftick.edges(wave, "v(up)", vdd / 2, start, stop)
            upb = liftick.edges(wave, "v(up)", vdd / 2, start, stop, "fall")
            if len(ref) != 1 or len(up) != 1 or len(upb) != 1:
                raise liftick.BenchError(f"{wave.name}: no single ref and up edge in the last cycle")
            delays.append((up[0] - ref[0], upb[0] - up[0]))
    except liftick.BenchError as error:
        liftick.fail(str(error))

    print("vctl_v order reset_ps ref_to_up_ps up_width_ps")
    for end, (vctl, _, pulses) in enumerate(phases):
        for offset, (sign, order) in enumerate(((1, "fb late"), (-1, "fb early"))):
            delay, width = delays[2 * end + offset]
            print(f"{vctl:g} '{order}' {max(pulses[sign]) * 1e12:.1f} {delay * 1e12:.1f} {width * 1e12:.1f}")


if __name__ == "__main__":
    main()
