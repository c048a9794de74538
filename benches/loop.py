#!/usr/bin/env python3
"""The closed loop in ngspice: pll_top from preset codes and voltages with a phase error.

Used by the lock bench on transistors, and on its own for development with any set of blocks
swapped for their behavioural models (benches/behavioural/).
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402

BLOCKS = ["bias", "vco_core", "coil", "ce_buf", "cml_outbuf", "div2_cml", "cml2cmos", "tspc_div8",
          "tspc_div4", "pfd", "pump", "lpf", "window", "lshift"]
REF_PERIOD = 3.2e-9
SHUNT = ".options rshunt=1e8"
RELEASE = 3.0e-9
# the loop filter's inner node (R1 to C1), preset with vctl
FILTER_NODE = "xtop.xlpf.vz"
PROBES = ["v(ref)", "v(xtop.fb)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vctl)", "v(vdda)", "i(vdda)", "v(vddd)", "i(vddd)"]


def reference_edges(first_edge, start, tstop, vdd, edge=50e-12):
    """PWL points of the reference: one restart pulse, then a square wave from start."""
    points = [(0.0, 0.0)]
    for rise in [first_edge] + [start + cycle * REF_PERIOD for cycle in range(int((tstop - start) / REF_PERIOD) + 1)]:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def pump_enable(release, fb_delay):
    """When the pump is enabled: just after the divider's first edge after the restart."""
    return release + 0.5e-9 + fb_delay + 0.25e-9


def run_start(release, fb_delay, phase_error):
    """The reference run's first edge: phase_error ahead of the divider's first edge after the restart."""
    first_edge = release + 0.5e-9
    start = first_edge + fb_delay - phase_error
    while start < first_edge + 1.7e-9:
        start += REF_PERIOD
    return start


def deck(sources, band, vctl, tstop, fb_delay, release=RELEASE, phase_error=300e-12, wave="loop.txt", coil=None,
         pump=True, probes=PROBES):
    """A loop deck text. The reference restarts the divider at its first edge after realign falls.
    The divider's first feedback edge follows fb_delay later, and the reference's run of edges
    leads it by phase_error. coil names a coil model to include where the sources hold none. With
    pump false the pump stays disabled."""
    first_edge = release + 0.5e-9
    enable = pump_enable(release, fb_delay) if pump else 2 * tstop
    start = run_start(release, fb_delay, phase_error)
    bits = [(band >> bit) & 1 for bit in range(4)]
    vdd, vddd = liftick.supplies()
    lines = ["* liftick closed loop", sources,
             f".include {liftick.ROOT / 'top' / 'pll_top.spice'}",
             f".include {coil}" if coil else "",
             "",
             "* supplies",
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "",
             "* reference at vdda cmos through 50 ohm: one edge to restart the divider, then the run",
             f"vref refsource 0 pwl({reference_edges(first_edge, start, tstop, vdd)})",
             "rref refsource ref 50",
             "",
             "* controls at vddd levels through 1 kohm"]
    for bit, value in enumerate(bits):
        lines += [f"vb{bit} b{bit}source 0 {vddd * value:g}", f"rb{bit} b{bit}source b{bit} 1k"]
    lines += [f"ven ensource 0 {vddd:g}", "ren ensource en 1k",
              "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
              "* the pump is enabled just after the divider's first edge, as the relock sequence does",
              f"vdis dissource 0 pwl(0 {vddd:g} {enable:.4e} {vddd:g} {enable + 50e-12:.4e} 0)",
              "rdis dissource dis 1k",
              f"vrealign realignsource 0 pwl(0 {vddd:g} {release:.4e} {vddd:g} {release + 50e-12:.4e} 0)",
              "rrealign realignsource realign 1k",
              "",
              "* serializer clock load and logic inputs",
              "xloadp clk_p 0 cparasitic c=50f",
              "xloadn clk_n 0 cparasitic c=50f",
              "xloadr4 ref4 0 cparasitic c=10f",
              "xloadf4 fb4 0 cparasitic c=10f",
              "xloadw wide 0 cparasitic c=10f",
              "",
              "xtop ref b0 b1 b2 b3 en preset dis realign clk_p clk_n ref4 fb4 wide vdda vddd 0 pll_top",
              "",
              "* preset voltage on the filter and a kick to the tank",
              f".ic v(xtop.vctl)={vctl:.4f} v({FILTER_NODE})={vctl:.4f} "
              f"v(xtop.tank_p)={vdd + 0.05:.4f} v(xtop.tank_n)={vdd - 0.05:.4f}",
              "* 100 Mohm from every node to ground lets the whole loop's operating point converge;",
              "* it adds 7.5 nA at vctl (0.1 ps of static phase error) and 0.04 % to the bias current",
              SHUNT,
              ".save " + " ".join(probes),
              f".tran 1p {tstop:.4e} 0 {liftick.MAX_STEP}",
              ".options method=trap",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {wave} " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="closed loop with chosen blocks behavioural")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to model, or all")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vctl", type=float, default=0.75)
    parser.add_argument("--tstop", type=float, default=600e-9)
    parser.add_argument("--fb-delay", type=float, default=1.75e-9)
    parser.add_argument("--folder", default="loop")
    options = parser.parse_args()

    modelled = BLOCKS if options.behavioural == "all" else [name for name in options.behavioural.split(",") if name]
    try:
        real = liftick.block_files()
    except liftick.BenchError as error:
        liftick.fail(str(error))
    cells = [liftick.ROOT / "benches" / "behavioural" / f"{name}.spice" if name in modelled
             else liftick.ROOT / "models" / "coil.spice" if name == "coil" else real[name]
             for name in BLOCKS if name != "lshift" or "lshift" not in modelled]
    folder = liftick.run_folder(options.folder)
    sources = liftick.dev_header(options.corner) + "".join(
        f".include {path}\n" for path in cells if path.exists() and path.stem != "coil")
    coil = cells[BLOCKS.index("coil")]
    text = deck(sources, options.band, options.vctl, options.tstop, options.fb_delay, coil=coil)
    try:
        liftick.ngspice(text, folder, "loop")
        figures = liftick.measure("clean", folder / "loop.txt", "--ref", "v(ref)", "--fb", "v(xtop.fb)",
                                  "--up", "v(xtop.up)", "--dn", "v(xtop.dn)", "--level", 0.75, "--limit", 150e-12,
                                  "--table", folder / "phase.csv", "--name", "clean")
    except liftick.BenchError as error:
        liftick.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
