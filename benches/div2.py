#!/usr/bin/env python3
"""Divide-by-2 bench: the first div2_cml behind the tank buffer and ahead of the second, counting
input cycles per output cycle at one frequency, driven with the tank's smallest swing at the corner.
div2_cml comes from signoff's netlist, the other blocks from the project's schematics.

    python3 benches/div2.py [CORNER] [GHZ]
"""

import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider  # noqa: E402
import liftick  # noqa: E402
import oscillator  # noqa: E402

SETTLE = 1e-9
CYCLES = 12
FIN_GHZ = 12.0
# an output that swings less is clock feedthrough, whose crossings count no division
LEAST_SWING = 0.1
# blocks around the divider, which its configuration does not hold
BLOCKS = ("bias", "lshift", "vco_core", "ce_buf", "cml_outbuf", "cml2cmos", "tspc_div8", "tspc_div4")


def sources_text():
    """Model lines and cells: div2_cml from signoff's netlist, or from its schematic outside signoff."""
    files = [liftick.ROOT / "blocks" / f"{block}.spice" for block in BLOCKS] + [liftick.ROOT / "models" / "coil.spice"]
    given = liftick.signoff_sources()
    if given:
        header, netlist = given
        check_ports(netlist)
        return f".include {header}\n" + "".join(f".include {path}\n" for path in [*files, netlist])
    return liftick.sources_text(cells=[*files, liftick.ROOT / "blocks" / "div2_cml.spice"])


def check_ports(netlist):
    """The decks connect div2_cml by position, so the netlist's ports must be the schematic's, in order."""
    ports = [port.lower() for port in oscillator.ports("div2_cml", netlist)]
    wanted = [port.lower() for port in oscillator.ports("div2_cml")]
    if ports != wanted:
        raise liftick.BenchError(f"div2_cml in {netlist.name} has ports {ports}, {wanted} expected")


def arguments():
    """The corner and the input frequency in Hz, from signoff or from the command line."""
    if liftick.signoff_sources():
        if len(sys.argv) > 1 or not os.environ.get("SIGNOFF_FIN_GHZ"):
            liftick.fail("under signoff the bench takes no arguments and needs SIGNOFF_FIN_GHZ")
        text = os.environ["SIGNOFF_FIN_GHZ"]
    else:
        os.environ["LIFTICK_CORNER"] = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("LIFTICK_CORNER", "tt")
        if len(sys.argv) > 3 or os.environ["LIFTICK_CORNER"] not in liftick.CORNERS:
            liftick.fail("usage: div2.py [CORNER] [GHZ]")
        text = sys.argv[2] if len(sys.argv) > 2 else str(FIN_GHZ)
    try:
        frequency = float(text) * 1e9
    except ValueError:
        liftick.fail(f"input frequency {text} GHz is not a number")
    if not frequency > 0:
        liftick.fail(f"input frequency {text} GHz")
    return frequency


def main():
    frequency = arguments()
    folder = liftick.run_folder(f"div2_{liftick.corner_name()}_{frequency / 1e9:g}g")
    try:
        sources = sources_text()
        amplitude = divider.tank_amplitude(folder, sources)
        stop = SETTLE + (CYCLES + 0.5) * 2 / frequency
        text = divider.deck(sources, frequency, amplitude, stop, probes=["d1"], wave="div2.txt",
                            derived={"d1": "v(d1_p) - v(d1_n)"})
        liftick.ngspice(text, folder, "div2")
        wave = folder / "div2.txt"
        swing = liftick.measure("swing", wave, "--pos", "d1", "--from", SETTLE, "--name", "d1")["d1_pp"]
        if swing < LEAST_SWING:
            raise liftick.BenchError(f"the divider's output swings {swing * 1e3:.3g} mV peak-to-peak, "
                                     f"under the {LEAST_SWING * 1e3:g} mV that the count needs")
        ratio = liftick.measure("ratio", wave, "--in", "v(tank_p)", "--in-neg", "v(tank_n)", "--out", "d1",
                                "--out-level", 0, "--from", SETTLE, "--name", "ratio")["ratio"]
    except liftick.BenchError as error:
        liftick.fail(str(error))
    print(f"tank_amplitude_mv = {amplitude * 1e3:.4g}")
    print(f"fin_ghz = {frequency / 1e9:g}")
    print(f"output_swing_mv = {swing * 1e3:.4g}")
    print(f"ratio = {ratio:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
