#!/usr/bin/env python3
"""The swap ladder: the loop at tt with every block behavioural, then one block after another on
transistors, each step a whole loop run of its own. Development only; it never stands in for a
transistor row. Prints one line a step with its clean cycles."""

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import loop  # noqa: E402
import tuning  # noqa: E402

# each step puts these blocks on transistors, on top of the steps before it
STEPS = [[], ["lpf"], ["pump"], ["pfd"], ["tspc_div4"], ["window"], ["tspc_div8"], ["cml2cmos"],
         ["div2_cml"], ["ce_buf", "cml_outbuf"], ["bias"], ["vco_core", "coil"]]
BEHAVIOURAL = liftick.ROOT / "benches" / "behavioural"
# the behavioural oscillator puts band 7 at 10 GHz with vctl at 0.75 V - 60 MHz / 230 MHz/V
BEHAVIOURAL_START = (7, 0.489)
STOP = 260e-9
PHASE_ERROR = 300e-12
# fb's first edge after the restart, at tt
FB_DELAY = 3.16e-9


def run_step(index):
    real = {name for step in STEPS[:index + 1] for name in step}
    try:
        real = liftick.block_files()
    except liftick.BenchError as error:
        liftick.fail(str(error))
    files = []
    for name in loop.BLOCKS:
        if name == "coil":
            continue
        if name in real or name == "lshift":
            files.append(real[name])
        else:
            files.append(BEHAVIOURAL / f"{name}.spice")
    coil = liftick.ROOT / "models" / "coil.spice" if "coil" in real else BEHAVIOURAL / "coil.spice"
    folder = liftick.run_folder(f"swap/step{index:02d}")
    sources = liftick.dev_header("tt") + "".join(f".include {path}\n" for path in files)
    band, vctl = BEHAVIOURAL_START
    if "vco_core" in real:
        band, curve = tuning.band_and_curve(folder, 0.75)
        vctl = tuning.lock_voltage(curve)
    liftick.ngspice(loop.deck(sources, band, vctl, STOP, FB_DELAY, phase_error=PHASE_ERROR, coil=coil), folder, "loop")
    figures = liftick.measure("clean", folder / "loop.txt", "--ref", "v(ref)", "--fb", "v(xtop.fb)",
                              "--up", "v(xtop.up)", "--dn", "v(xtop.dn)", "--level", 0.75, "--limit", 150e-12,
                              "--table", folder / "phase.csv",
                              "--from", loop.pump_enable(loop.RELEASE, FB_DELAY), "--name", "clean")
    return index, sorted(real), figures


def main():
    workers = int(os.environ.get("SWAP_JOBS", "4"))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(run_step, index) for index in range(len(STEPS))]
        for future in futures:
            try:
                index, real, figures = future.result()
            except liftick.BenchError as error:
                print(f"step failed: {error}")
                continue
            added = ", ".join(STEPS[index]) or "none (all behavioural)"
            print(f"step {index:2d} adds {added}: clean_cycles = {figures['clean_cycles']:g}, "
                  f"first {figures['clean_first_ps']:.0f} ps, last {figures['clean_last_ps']:.0f} ps")


if __name__ == "__main__":
    main()
