#!/usr/bin/env python3
"""Short oscillator runs: vco_core with its coil and buffers, loaded as in the loop.

Run alone, for development at the corner of LIFTICK_CORNER:

    python3 benches/oscillator.py step --band N     vctl stepped in one transient against point runs
    python3 benches/oscillator.py fine --band N     point runs every 0.05 V from 0.25 to 1.25 V
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import loop  # noqa: E402

SETTLE = 1.5e-9
STOP = 3.0e-9
# ngspice corrupts its heap after a few runs in one process (a bus error or an abort, as early as
# the sixth point), so each point has a process of its own
PART = 1


def npn_nodes(block):
    """(instance, collector, emitter) of every npn13G2 in a block's subcircuit."""
    text = (liftick.ROOT / "blocks" / f"{block}.spice").read_text()
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(word.lower() == "npn13g2" for word in words):
            found.append((words[0], words[1], words[3]))
    return found


def ports(block, path=None):
    """The ports of a block's subcircuit in order, from its schematic or from the netlist at path."""
    source = pathlib.Path(path or liftick.ROOT / "blocks" / f"{block}.spice")
    found = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$", re.sub(r"\n\+", " ", source.read_text()))
    if not found:
        raise liftick.BenchError(f"{source.name} has no subcircuit {block}")
    return [word for word in found[1].split() if "=" not in word]


def node(instance, block, name, connections):
    """The top-level name of a node of a block instance."""
    ports_of = ports(block)
    if name.lower() in (port.lower() for port in ports_of):
        return connections[[port.lower() for port in ports_of].index(name.lower())]
    return f"{instance}.{name}"


def vce_pairs():
    """Collector and emitter probes of every npn13G2 in vco_core and ce_buf."""
    pairs = []
    for instance, block, connections in (("xvco", "vco_core", VCO_PORTS), ("xbuf", "ce_buf", BUF_PORTS)):
        for device, collector, emitter in npn_nodes(block):
            pairs.append((f"{instance}.{device}", node(instance, block, collector, connections),
                          node(instance, block, emitter, connections)))
    return pairs


VCO_PORTS = ["tank_p", "tank_n", "vctl", "b0", "b1", "b2", "b3", "ib_vco", "vdda", "0"]
BUF_PORTS = ["tank_p", "tank_n", "buf_p", "buf_n", "ib_buf", "vdda", "0"]


def deck(sources, points, stem="point", options="", control=None, stop=STOP, extra_probes=(), first=0,
         supply=None):
    """One ngspice run over (band, vctl) points, each written to STEM_INDEX.txt with the index counted
    from first. control replaces the vctl source and its 1 kohm. supply, (VDDA, VDDD), replaces the
    corner's supplies."""
    vdd, vddd = supply or liftick.supplies()
    probes = ["v(tank_p)", "v(tank_n)", "v(clk_p)", "v(clk_n)"]
    for _, collector, emitter in vce_pairs():
        probes += [f"v({name})" for name in (collector, emitter) if name != "0"]
    probes = list(dict.fromkeys(probes + list(extra_probes)))
    lines = ["* liftick oscillator points", sources,
             f"vdda vdda 0 {vdd:g}" if supply else "vdda vdda 0 {vdd}",
             f"vddd vddd 0 {vddd:g}" if supply else "vddd vddd 0 {vddd}",
             "",
             "* controls through 1 kohm",
             *(control or ["vctlsource vctlin 0 0.75", "rctl vctlin vctl 1k"]),
             "xwctl vctl 0 cparasitic c=20f"]
    for bit in range(4):
        lines += [f"vb{bit} b{bit}source 0 0", f"rb{bit} b{bit}source b{bit} 1k"]
    lines += [f"ven ensource 0 {vddd:g}" if supply else "ven ensource 0 {vddd}", "ren ensource en 1k",
              "",
              "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
              "xvco " + " ".join(VCO_PORTS) + " vco_core",
              "xcoil tank_p tank_n vdda coil",
              "xbuf " + " ".join(BUF_PORTS) + " ce_buf",
              "xout buf_p buf_n clk_p clk_n ib_out vdda 0 cml_outbuf",
              "xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda 0 div2_cml",
              "xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda 0 div2_cml",
              "",
              "* unused bias outputs into diode loads",
              "xsink1 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u",
              "xsink2 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u",
              "xsink3 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u",
              "",
              "* wire loads and the serializer's clock load",
              "xwtp tank_p 0 cparasitic c=10f", "xwtn tank_n 0 cparasitic c=10f",
              "xwbp buf_p 0 cparasitic c=15f", "xwbn buf_n 0 cparasitic c=15f",
              "xwcp clk_p 0 cparasitic c=20f", "xwcn clk_n 0 cparasitic c=20f",
              "xloadp clk_p 0 cparasitic c=50f", "xloadn clk_n 0 cparasitic c=50f",
              "xwd1p d1_p 0 cparasitic c=10f", "xwd1n d1_n 0 cparasitic c=10f",
              "xwd2p d2_p 0 cparasitic c=10f", "xwd2n d2_n 0 cparasitic c=10f",
              "",
              "* start kick of 10 fC across the tank",
              "istart tank_n tank_p pwl(0 0 10p 2m 20p 0)",
              f".tran 1p {stop:.3e} 0 {liftick.MAX_STEP}",
              ".options method=trap",
              options,
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    for index, (band, vctl) in enumerate(points, first):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vddd * ((band >> bit) & 1):g}")
        if control is None:
            lines.append(f"alter vctlsource dc = {vctl:g}")
        lines += ["run", f"wrdata {stem}_{index}.txt " + " ".join(probes), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(folder, stem, index):
    figures = liftick.measure("freq", folder / f"{stem}_{index}.txt", "--pos", "v(tank_p)", "--neg", "v(tank_n)",
                              "--from", SETTLE, "--to", STOP, "--name", "f")
    return figures["f"]


def run(folder, points, stem="point", corner=None, options="", celsius=None, supply=None, extra_probes=(),
        sources=None):
    """Frequencies of the points, in Hz, in runs of at most PART points, several at once. celsius
    sets the die temperature in each run's control block, supply replaces the corner's supplies, and
    sources, model and cell lines, replaces the corner's."""
    sources = sources or liftick.sources_text(corner)

    def part_run(first):
        part = points[first:first + PART]
        name = f"{stem}_part{first // PART}"
        text = liftick.at_temperature(deck(sources, part, stem, options, first=first, supply=supply,
                                           extra_probes=extra_probes), celsius)
        log = liftick.ngspice(text, folder, name)
        if celsius is not None:
            liftick.check_temperature(log, [celsius] * len(part), name)
        return [frequency(folder, stem, index) for index in range(first, first + len(part))]

    parts = liftick.together([lambda first=first: part_run(first) for first in range(0, len(points), PART)])
    return [value for part in parts for value in part]


# sensitivity runs: vvar and vtc moved about 10 mV each way, the tail by a share of the core's current
PROBE = 1e-6
MOVE = 10e-3
MOVE_LIMITS = (1e-3, 50e-3)
TAIL_SHARE = 0.04
# the nodes of each injection's current source, I + name
INJECTIONS = {"vvar": "0 xvco.vvar", "vtc": "0 xvco.vtc", "tail": "xvco.tail 0"}
SENSED = ["v(xvco.var_p)", "v(xvco.var_n)", "v(xvco.vtc)", "i(vcore)"]
# the tail's pushing follows the swing, which settles over about 4 ns, so the moves are read in two
# windows after it and must agree within SETTLED of the largest frequency move
SENSE_STOP = 6e-9
SENSE_WINDOWS = ((3e-9, 4.5e-9), (4.5e-9, 6e-9))
SETTLED = 0.03


def split_core_supply(text):
    """A deck with vco_core and its coil on a supply of their own, vcore, at VDDA, whose current is the
    oscillator's."""
    lines = text.splitlines()
    supply = [index for index, line in enumerate(lines) if line.split()[:3] == ["vdda", "vdda", "0"]]
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "xvco" and words[-1] == "vco_core":
            words[words.index("vdda")] = "vcore"
            lines[index] = " ".join(words)
            changed += 1
        elif words and words[0] == "xcoil":
            words[3] = "vcore"
            lines[index] = " ".join(words)
            changed += 1
    if changed != 2 or len(supply) != 1:
        raise liftick.BenchError("the oscillator deck has no vco_core, coil or VDDA line to supply apart")
    lines.insert(supply[0] + 1, "vcore vcore 0 " + " ".join(lines[supply[0]].split()[3:]))
    return "\n".join(lines) + "\n"


def injected_deck(sources, band, vctl, stem, currents, options="", supply=None):
    """The point deck with the core on its own supply and dc currents into vco_core's nodes, by name
    of INJECTIONS, and the sensed nodes written."""
    text = split_core_supply(deck(sources, [(band, vctl)], stem, options, stop=SENSE_STOP, extra_probes=SENSED,
                                  supply=supply))
    netlist, control = text.split("\n.control\n")
    # dc current sources into vco_core's nodes, instruments of the bench
    lines = [f"i{name} {nodes} dc {currents.get(name, 0.0):.6e}" for name, nodes in INJECTIONS.items()]
    return "\n".join([netlist, *lines, ".control", control])


def bias_sensitivities(vvar, vtc):
    """Hz/V of the bases' common mode and of vtc from the moves (frequency_hz, bases_v, vtc_v) that an
    injection into vvar and one into vtc gave, each of which moves both nodes."""
    determinant = vvar["bases_v"] * vtc["vtc_v"] - vvar["vtc_v"] * vtc["bases_v"]
    scale = abs(vvar["bases_v"] * vtc["vtc_v"]) + abs(vvar["vtc_v"] * vtc["bases_v"])
    if not abs(determinant) > 0.1 * scale:
        raise liftick.BenchError("the injections into vvar and vtc moved the bases and vtc too alike to tell "
                                 "their paths apart")
    bases = (vvar["frequency_hz"] * vtc["vtc_v"] - vtc["frequency_hz"] * vvar["vtc_v"]) / determinant
    collectors = (vtc["frequency_hz"] * vvar["bases_v"] - vvar["frequency_hz"] * vtc["bases_v"]) / determinant
    return bases, collectors


def check_move(what, move):
    """A node's move for one injection, in volts, within MOVE_LIMITS."""
    if not MOVE_LIMITS[0] <= abs(move) <= MOVE_LIMITS[1]:
        raise liftick.BenchError(f"{what} moved {move * 1e3:.4g} mV, outside {MOVE_LIMITS[0] * 1e3:g} to "
                                 f"{MOVE_LIMITS[1] * 1e3:g} mV")


def sensitivities(folder, sources, band, vctl, options="", supply=None, celsius=None):
    """The frequency's sensitivity at (band, vctl) to the varactor bases' common mode (bases_hz_v), to
    vtc (vtc_hz_v) and to the pair's tail current (tail_hz_a), from point runs with dc currents into
    vvar, vtc and the tail either way. moves holds each injection's plus run less its minus run in the
    last window."""
    def operating_points():
        # each node's dc resistance from an operating point with and without PROBE into it
        netlist, control = injected_deck(sources, band, vctl, "sens_op", {}, options, supply).split("\n.control\n")
        steps = ["set numdgt=10", *control.split("\nrun\n")[0].splitlines()]
        for index, name in enumerate((None, "vvar", "vtc")):
            if name:
                steps += [f"alter i{other} dc = {PROBE if other == name else 0:g}" for other in INJECTIONS]
            steps += ["op", f"let bases{index} = (v(xvco.var_p) + v(xvco.var_n)) / 2",
                      f"let vtc{index} = v(xvco.vtc)", f"let core{index} = -i(vcore)",
                      f"print bases{index} vtc{index} core{index}"]
        text = "\n".join([netlist, ".control", *steps, ".endc", ".end"]) + "\n"
        log = liftick.ngspice(liftick.at_temperature(text, celsius), folder, "sens_op")
        if celsius is not None:
            liftick.check_temperature(log, [celsius] * 3, "sens_op")
        return {f"{name}{index}": liftick.echoed(log, f"{name}{index}", "sens_op")
                for name in ("bases", "vtc", "core") for index in range(3)}

    dc = operating_points()
    resistance = {"vvar": (dc["bases1"] - dc["bases0"]) / PROBE, "vtc": (dc["vtc2"] - dc["vtc0"]) / PROBE}
    for name, value in resistance.items():
        if not value > 0:
            raise liftick.BenchError(f"{name} reads {value:.4g} ohm at dc")
    if not dc["core0"] > 0:
        raise liftick.BenchError(f"vco_core draws {dc['core0'] * 1e3:.4g} mA at its operating point")
    currents = {"vvar": MOVE / resistance["vvar"], "vtc": MOVE / resistance["vtc"], "tail": TAIL_SHARE * dc["core0"]}

    def point(name, sign):
        stem = f"sens_{name}_{'plus' if sign > 0 else 'minus'}"
        text = injected_deck(sources, band, vctl, stem, {name: sign * currents[name]}, options, supply)
        log = liftick.ngspice(liftick.at_temperature(text, celsius), folder, stem)
        if celsius is not None:
            liftick.check_temperature(log, [celsius], stem)
        wave = folder / f"{stem}_0.txt"
        windows = []
        for start, stop in SENSE_WINDOWS:
            rate = liftick.measure("freq", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", start,
                                   "--to", stop, "--name", "f")["f"]
            # whole periods, so that the tank's ripple averages out
            end = start + int((stop - start) * rate) / rate
            var_p, var_n, vtc, core = [liftick.measure("average", wave, "--pos", column, "--from", start, "--to", end,
                                                       "--name", "v")["v"] for column in SENSED]
            windows.append({"frequency_hz": rate, "bases_v": (var_p + var_n) / 2, "vtc_v": vtc, "core_a": -core})
        return windows

    runs = [(name, sign) for name in INJECTIONS for sign in (1, -1)]
    found = liftick.together([lambda name=name, sign=sign: point(name, sign) for name, sign in runs])
    results = dict(zip(runs, found))
    spans = [{name: results[name, 1][window]["frequency_hz"] - results[name, -1][window]["frequency_hz"]
              for name in INJECTIONS} for window in range(len(SENSE_WINDOWS))]
    largest = max(abs(span) for span in spans[-1].values())
    for name in INJECTIONS:
        if not abs(spans[-1][name] - spans[0][name]) <= SETTLED * largest:
            raise liftick.BenchError(f"the frequency's move for the injection into {name} went from "
                                     f"{spans[0][name] / 1e6:.4g} to {spans[-1][name] / 1e6:.4g} MHz between windows, "
                                     "so the oscillator had not settled")
    moves = {}
    for name in INJECTIONS:
        moves[name] = {key: results[name, 1][-1][key] - results[name, -1][-1][key] for key in results[name, 1][-1]}
        moves[name]["injected_a"] = 2 * currents[name]
    check_move(f"the bases' common mode, with {currents['vvar'] * 1e6:.4g} uA into vvar,", moves["vvar"]["bases_v"] / 2)
    check_move(f"vtc, with {currents['vtc'] * 1e6:.4g} uA into vtc,", moves["vtc"]["vtc_v"] / 2)
    taken = moves["tail"]["core_a"] / moves["tail"]["injected_a"]
    if not 0.5 <= taken <= 1.5:
        raise liftick.BenchError(f"the core's current moved {taken:.3g} times the current injected into the tail, "
                                 "so the injection does not reach the pair alone")
    bases, collectors = bias_sensitivities(moves["vvar"], moves["vtc"])
    return {"bases_hz_v": bases, "vtc_hz_v": collectors,
            "tail_hz_a": moves["tail"]["frequency_hz"] / moves["tail"]["core_a"], "moves": moves,
            "resistance_ohm": resistance, "core_a": dc["core0"]}


def varactor_capacitance(folder, band, vctl, step=0.05, corner=None, options=""):
    """Capacitance on vctl with the tank running at band and vctl, from the charge that a step of
    vctl draws through 100 ohm. It includes vctl's 20 fF wire load."""
    start, ramp, stop = 2.0e-9, 0.2e-9, 5.0e-9
    control = [f"vctlsource vctlin 0 pwl(0 {vctl:.5f} {start:.3e} {vctl:.5f} {start + ramp:.3e} {vctl + step:.5f})",
               "rctl vctlin vctl 100"]
    text = deck(liftick.sources_text(corner), [(band, vctl)], "varactor", options, control, stop,
                ["i(vctlsource)"])
    liftick.ngspice(text, folder, "varactor")
    charge = liftick.measure("charge", folder / "varactor_0.txt", "--current", "i(vctlsource)",
                             "--from", start, "--to", stop, "--baseline-from", SETTLE, "--baseline-to", start,
                             "--name", "q")["q"]
    # the source's current is counted into its positive node, so a rising vctl draws a negative charge
    return -charge / step


def stepped_deck(sources, band, levels, hold, options=""):
    """One transient from the operating point at the first level, vctl stepped to each next level
    through its 1 kohm every hold, with 50 ps edges."""
    points = [f"0 {levels[0]:.4f}"]
    for index, level in enumerate(levels[1:], 1):
        points += [f"{index * hold:.4e} {levels[index - 1]:.4f}", f"{index * hold + 50e-12:.4e} {level:.4f}"]
    control = [f"vctlsource vctlin 0 pwl({' '.join(points)})", "rctl vctlin vctl 1k"]
    return deck(sources, [(band, levels[0])], "step", options, control, len(levels) * hold,
                ["v(vctl)", "v(xvco.vvar)"])


def step(folder, band, levels, hold, reads):
    """Each level's frequency over the last nanosecond before each read time after its step, and
    vvar at the level's end, against a point run at the level."""
    sources = liftick.sources_text()
    liftick.ngspice(stepped_deck(sources, band, levels, hold, loop.SHUNT), folder, "step", minutes=60)
    wave = folder / "step_0.txt"
    points = run(folder, [(band, level) for level in levels], "fine", options=loop.SHUNT)
    for index, (level, point) in enumerate(zip(levels, points)):
        start = index * hold
        found = [liftick.measure("freq", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from",
                                 start + read - 1e-9, "--to", start + read, "--name", "f")["f"] for read in reads]
        vvar = liftick.measure("average", wave, "--pos", "v(xvco.vvar)", "--from", start + hold - 1e-9,
                               "--to", start + hold, "--name", "v")["v"]
        print(f"vctl {level:.2f} V: point {point / 1e9:.5f} GHz, stepped " + ", ".join(
            f"{(f - point) / 1e6:+.2f}" for f in found) + f" MHz at {', '.join(f'{read * 1e9:g}' for read in reads)} "
            f"ns, vvar {vvar:.4f} V")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("part", choices=["step", "fine"])
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--hold", type=float, default=25e-9, help="time at each level of the stepped run")
    arguments = parser.parse_args()
    folder = liftick.run_folder(f"oscillator_{arguments.part}_{arguments.band}")
    try:
        if arguments.part == "step":
            levels = [round(0.3 + 0.1 * index, 2) for index in range(10)]
            step(folder, arguments.band, levels, arguments.hold, [3e-9, 10e-9, arguments.hold])
        else:
            levels = [round(0.25 + 0.05 * index, 2) for index in range(21)]
            frequencies = run(folder, [(arguments.band, level) for level in levels], "fine", options=loop.SHUNT)
            for index, (level, frequency) in enumerate(zip(levels, frequencies)):
                slope = ""
                if 0 < index < len(levels) - 1:
                    slope = f", slope {(frequencies[index + 1] - frequencies[index - 1]) / 0.1e6:.1f} MHz/V"
                print(f"vctl {level:.2f} V: {frequency / 1e9:.6f} GHz{slope}")
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
