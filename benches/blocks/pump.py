#!/usr/bin/env python3
"""Pump development runs at a named corner: the pump and pump match benches' figures, and the dump
buffer and matching loop after a vctl step and a long up pulse.

    python3 benches/blocks/pump.py CORNER [--seed N] [--record N]

CORNER is one of benches/liftick.py's CORNERS, the crossings included. --seed draws the kit's
mismatch with that seed, as a signoff sample does. --record runs the phase deck with groups of N
cycles and prints the net charge of every cycle, from which the benches' settling cycles are set."""

import argparse
import os
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCHES))
import liftick  # noqa: E402
import pump  # noqa: E402
import pump_match  # noqa: E402


def sources(corner, seed=None):
    """The corner's models and every block, with the kit's mismatch when a seed is given."""
    text = liftick.sources_text(corner)
    if seed is None:
        return text
    for kind in ("mos_", "res_", "cap_", "hbt_"):
        name = liftick.CORNERS[corner][{"mos_": "mos", "res_": "res", "cap_": "cap", "hbt_": "hbt"}[kind]]
        text = text.replace(f" {kind}{name}\n", f" {kind}{name}_mismatch\n")
    return f".option seed={seed}\n" + text


def step_deck(text, vdd, vddd):
    """vctl steps by 50 mV through 1 kohm at 100 ns, then a 100 ns up pulse from 200 ns."""
    lines = ["* liftick pump step", text,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "ven ensource 0 {vddd}", "ren ensource en 1k",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u"
               for index, pin in enumerate(["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_win"])),
             "",
             "* a long up pulse through 1 kohm, down idle, pump enabled",
             f"vup upsource 0 pwl(0 0 200n 0 200.05n {vdd:g} 300n {vdd:g} 300.05n 0)", "rup upsource up 1k",
             f"vupb upbsource 0 pwl(0 {vdd:g} 200n {vdd:g} 200.05n 0 300n 0 300.05n {vdd:g})",
             "rupb upbsource upb 1k",
             "vdn dnsource 0 0", "rdn dnsource dn 1k",
             f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
             "",
             "* vctl driven through 1 kohm into the filter, so both loops see a moving input",
             "vstep stepsource 0 pwl(0 0.7 100n 0.7 101n 0.75)", "rstep stepsource vctl 1k",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             "xlpf vctl vmid preset vddd vdda 0 lpf",
             "xwvctl vctl 0 cparasitic c=20f",
             ".ic v(vctl)=0.7 v(xlpf.vz)=0.7",
             ".tran 0.1n 400n",
             ".options method=trap",
             ".control",
             "run",
             "let offset = (v(xcp.dump) - v(vctl))*1e3",
             "let mismatch = (v(xcp.rep) - v(xcp.dump))*1e3",
             "meas tran dump_step_peak_mv max offset from=100n to=200n",
             "meas tran dump_step_low_mv min offset from=100n to=200n",
             "meas tran dump_before_pulse_mv find offset at=199n",
             "meas tran dump_pulse_low_mv min offset from=200n to=300n",
             "meas tran dump_pulse_end_mv find offset at=299n",
             "meas tran dump_end_mv find offset at=399n",
             "meas tran replica_step_peak_mv max mismatch from=100n to=200n",
             "meas tran replica_end_mv find mismatch at=199n",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def record(folder, text, vdd, vddd, cycles):
    """Net charge into vctl of every cycle of a phase run with groups of the given length, in fC."""
    liftick.ngspice(pump.phase_deck(text, vdd, vddd, settle=0, judged=cycles, wave_stem="record"), folder, "record")
    rows = []
    for index, vctl in enumerate(pump.ENDS):
        charges = []
        for cycle in range(2 * cycles):
            centre = pump.START + cycle * pump.REF_PERIOD
            # the first cycle's span begins with the run
            start, stop = max(0.0, centre - pump.REF_PERIOD / 2), centre + pump.REF_PERIOD / 2
            current = liftick.measure("average", folder / f"record_{index}.txt", "--pos", "i(vhold)", "--from", start,
                                      "--to", stop, "--name", "i")["i"]
            charges.append(current * (stop - start))
        rows.append((vctl, charges))
    return rows


def main():
    parser = argparse.ArgumentParser(description="pump development runs")
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--record", type=int, metavar="N")
    options = parser.parse_args()
    os.environ["LIFTICK_CORNER"] = options.corner

    suffix = "" if options.seed is None else f"_seed{options.seed}"
    folder = liftick.run_folder(f"blocks/pump_{options.corner}{suffix}")
    vdd, vddd = liftick.supplies()
    text = sources(options.corner, options.seed)
    if options.record:
        try:
            rows = record(folder, text, vdd, vddd, options.record)
        except liftick.BenchError as error:
            liftick.fail(str(error))
        print(f"net charge a cycle in fC, fb late by {pump.SKEW * 1e12:g} ps for {options.record} cycles, "
              "then early")
        for vctl, charges in rows:
            print(f"{vctl:g} V: " + " ".join(f"{charge * 1e15:.3f}" for charge in charges))
        return

    try:
        liftick.ngspice(pump.phase_deck(text, vdd, vddd), folder, "phase")
        offsets = [pump.offset(pump.charges(folder / f"phase_{index}.txt")) for index in range(len(pump.ENDS))]
        liftick.ngspice(pump.phase_deck(text, vdd, vddd, pump_match.SETTLE, pump_match.JUDGED, "match"), folder,
                        "match")
        liftick.ngspice(pump_match.sweep_deck(text, vdd, vddd), folder, "sweep")
        sweeps = {name: pump_match.read_sweep(folder / f"sweep_{name}.txt") for name in ("up", "down", "off")}
        log = liftick.ngspice(step_deck(text, vdd, vddd), folder, "step")
    except liftick.BenchError as error:
        liftick.fail(str(error))

    for index, (vctl, (zero, gain)) in enumerate(zip(pump.ENDS, offsets)):
        settled = pump.offset(pump.charges(folder / f"match_{index}.txt", pump_match.SETTLE, pump_match.JUDGED),
                              pump_match.JUDGED)[0]
        print(f"vctl {vctl:g} V: offset {zero * 1e12 if zero is not None else float('nan'):.3g} ps, "
              f"{settled * 1e12 if settled is not None else float('nan'):.3g} ps over the match bench's cycles, "
              f"gain {gain * 1e6:.4g} uA")
    print("vctl_v up_ua down_ua disabled_pa")
    for (vctl, up), (_, down), (_, off) in zip(sweeps["up"], sweeps["down"], sweeps["off"]):
        print(f"{vctl:.2f} {up * 1e6:.2f} {-down * 1e6:.2f} {off * 1e12:.1f}")
    for line in log.splitlines():
        if line.split("=")[0].strip().endswith("_mv"):
            print(line.strip())


if __name__ == "__main__":
    main()
