#!/usr/bin/env python3
"""Lock bench: the whole transistor loop from preset codes and voltages with a phase error.

The band comes from short oscillator runs of this bench's own, as the band search would find it,
and the filter starts at the control voltage that those runs put at 10 GHz.
"""

import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import loop  # noqa: E402
import oscillator  # noqa: E402

TARGET = 10.0e9
STOP = 260e-9
POWER_WINDOW = 50e-9
# fb rises on the divider's 8th clock edge after the restarting reference edge, 3.13 to 3.43 ns
# at tt with the clock's phase; this value puts the first phase error near PHASE_ERROR
FB_DELAY = 3.16e-9
PHASE_ERROR = 300e-12


def find_band(folder, vmid):
    """Binary search at mid-rail, assuming the frequency falls as the code rises, then the nearer neighbour."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if oscillator.run(folder, [(trial, vmid)], stem=f"search{bit}", options=loop.SHUNT)[0] > TARGET:
            code = trial
    neighbour = min(code + 1, 15)
    low, mid, high, other = oscillator.run(folder, [(code, 0.3), (code, vmid), (code, 1.2), (neighbour, vmid)],
                                           stem="chosen", options=loop.SHUNT)
    if abs(other - TARGET) < abs(mid - TARGET):
        code = neighbour
        low, mid, high = oscillator.run(folder, [(code, 0.3), (code, vmid), (code, 1.2)], stem="neighbour",
                                        options=loop.SHUNT)
    return code, [(0.3, low), (vmid, mid), (1.2, high)]


def lock_voltage(curve):
    """vctl at the target on the piecewise-linear curve, held to the pump's window."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if min(f0, f1) <= TARGET <= max(f0, f1) and f1 != f0:
            return v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    return curve[0][0] if abs(curve[0][1] - TARGET) < abs(curve[-1][1] - TARGET) else curve[-1][0]


def main():
    folder = liftick.run_folder("lock")
    vdd, vddd = liftick.supplies()
    corner = os.environ.get("LIFTICK_CORNER", "tt")
    try:
        band, curve = find_band(folder, vdd / 2)
        vctl = lock_voltage(curve)
        sources = liftick.sources_text(corner)
        coil = None if liftick.signoff_sources() else liftick.ROOT / "models" / "coil.spice"
        if coil:
            sources = sources.replace(f".include {coil}\n", "")
        text = loop.deck(sources, band, vctl, STOP, FB_DELAY, phase_error=PHASE_ERROR, coil=coil)
        liftick.ngspice(text, folder, "loop", minutes=55)
        wave = folder / "loop.txt"
        clean = liftick.measure("clean", wave, "--ref", "v(ref)", "--up", "v(xtop.up)", "--dn", "v(xtop.dn)",
                                "--level", vdd / 2, "--limit", 150e-12, "--table", folder / "phase.csv",
                                "--from", loop.pump_enable(loop.RELEASE, FB_DELAY), "--name", "clean")
        power = liftick.measure("power", wave, "--supply", "v(vdda):i(vdda)", "--supply", "v(vddd):i(vddd)",
                                "--from", STOP - POWER_WINDOW, "--to", STOP, "--name", "power")
    except liftick.BenchError as error:
        liftick.fail(str(error))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"vctl_start_v = {vctl:.4f}")
    for vctl_point, frequency in curve:
        print(f"f_band_ghz = {frequency / 1e9:.5f}")
    print(f"clean_cycles = {clean['clean_cycles']:g}")
    print(f"first_difference_ps = {clean['clean_first_ps']:.4g}")
    print(f"last_difference_ps = {clean['clean_last_ps']:.4g}")
    print(f"power_mw = {power['power'] * 1e3:.5g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
