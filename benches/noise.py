#!/usr/bin/env python3
"""Noise of the oscillator and the pump, for the loop model's parameter file.

ngspice has no periodic noise analysis and its devices are silent in transient, so both figures
are estimates from simulated sensitivities and device noise. The oscillator's phase noise is the
sum of three paths, each from .noise at bias points spread over one cycle (every node of vco_core
held at its voltage at that point of the cycle): the white noise current into each tank node with
the impulse sensitivity, measured by small charge kicks into tank_p in one transient; the tail's
slow current with the frequency's pushing by the tail's current alone; and the varactor's base and
collector bias noise with the frequency's sensitivity to those nodes. The pump's output current
noise comes from .noise with up and dn both on and vctl held near the lock point.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import oscillator  # noqa: E402
import tuning  # noqa: E402
from oscillator import split_core_supply  # noqa: E402

SHUNT = ".options rshunt=1e8"

# kicks: 20 over the cycle, 18 cycles apart so that amplitude and phase settle between them
KICKS = 20
CYCLES_APART = 18
KICK_START = 3.5e-9
KICK_CHARGE = 10e-15
PULSE = 2e-12
WINDOW = 6
SETTLE_CYCLES = 11

BIAS_POINTS = 16
# a noiseless feed that holds a node's bias and is open at every noise frequency
FEED = "1k"
OFFSETS = (1e4, 1e8, 4)
LOW_SWEEP = "dec 3 1e4 1e8"
PUMP_SWEEP = "dec 4 1e4 1e8"

# the oscillator's noise paths, in the order of the measure tool's shares
PATHS = ("white", "tail", "base")

BOLTZMANN = 1.380649e-23
TANK_Q = 10.0


def cpu():
    return sum(used.ru_utime + used.ru_stime
               for used in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def included_text(sources):
    """The text of the files that the sources include, where they define subcircuits."""
    texts = []
    for path in re.findall(r"(?im)^\.include\s+(\S+)", sources):
        path = pathlib.Path(os.path.expandvars(path))
        if path.exists() and path.stat().st_size < 5_000_000:
            text = path.read_text(errors="replace")
            if ".subckt" in text.lower():
                texts.append(text)
    return "\n".join(texts)


def internal_nodes(sources, block):
    """Nodes inside a block's subcircuit that are not its ports."""
    text = re.sub(r"\n\+", " ", included_text(sources))
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise liftick.BenchError(f"no subcircuit {block} in the sources")
    ports = {port.lower() for port in found[1].split() if "=" not in port}
    nodes = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "rclvi":
            names = words[1:3]
        elif kind == "q":
            names = words[1:4]
        elif kind == "m":
            names = words[1:5]
        else:
            raise liftick.BenchError(f"{block}: cannot read the nodes of '{words[0]}'")
        nodes += [name for name in names if name.lower() not in ports and name != "0"]
    return list(dict.fromkeys(nodes))


def controls(band, vctl, vddd):
    return [f"alter vb{bit} dc = {vddd * ((band >> bit) & 1):g}" for bit in range(4)] + [f"alter vctlsource dc = {vctl:g}"]


def kick_times(period):
    spacing = (CYCLES_APART + 1 / KICKS) * period
    return [KICK_START + k * spacing for k in range(KICKS)], spacing


def kick_deck(sources, band, vctl, period, nodes, charge):
    """One transient: the oscillator loaded as in the loop, with KICKS current pulses into tank_p."""
    vdd, vddd = liftick.supplies()
    times, spacing = kick_times(period)
    stop = times[-1] + spacing
    head = split_core_supply(oscillator.deck(sources, [(band, vctl)], "kick", SHUNT, stop=stop).split(".control")[0])
    points = ["0 0"]
    for time in times:
        points += [f"{time - PULSE / 2:.6e} 0", f"{time:.6e} {2 * charge / PULSE:.6e}", f"{time + PULSE / 2:.6e} 0"]
    probes = ["v(tank_p)", "v(tank_n)", "v(vcore)", "i(vcore)"] + [f"v(xvco.{node})" for node in nodes]
    return "\n".join([head,
                      "* triangular charge kicks into tank_p",
                      "ikick 0 tank_p pwl(" + " ".join(points) + ")",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      *controls(band, vctl, vddd),
                      "run",
                      "wrdata kick.txt " + " ".join(probes),
                      ".endc", ".end"]) + "\n"


def noise_deck(kick_text, band, vctl, nodes, bias, carrier, coil, sensitivity):
    """.noise at every bias point: vco_core's nodes fed at their voltages there, tank_p and tank_n held
    by sources whose currents are the outputs, and the frequency's move by the varactor's bias, from
    sensitivity's bases_hz_v and vtc_hz_v, as a further output. With coil false the coil is left out,
    since the held tank nodes carry none of its low-frequency noise into the oscillator."""
    _, vddd = liftick.supplies()
    head = kick_text.split("* triangular charge kicks")[0]
    kept = []
    for line in head.splitlines():
        lowered = line.lower()
        if lowered.startswith((".ic", ".tran")):
            continue
        if lowered.startswith("xcoil") and not coil:
            continue
        kept.append(line)
    lines = kept + ["* the default solver, since klu breaks .noise",
                    ".options sparse",
                    "vholdp tank_p 0 0", "vholdn tank_n 0 0",
                    "hsensep sensep 0 vholdp 1", "hsensen sensen 0 vholdn 1",
                    "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg",
                    "* the frequency's move in Hz by the bases' common mode and vtc, noiseless, so that the two",
                    "* bias noises add with their correlation",
                    f"bfm fm 0 v = ({sensitivity['bases_hz_v']:.6e}) * (v(xvco.var_p) + v(xvco.var_n)) / 2"
                    f" + ({sensitivity['vtc_hz_v']:.6e}) * v(xvco.vtc)"]
    for index, node in enumerate(nodes):
        lines += [f"lfeed{index} xvco.{node} feed{index} {FEED}", f"vfeed{index} feed{index} 0 0"]
    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", *controls(band, vctl, vddd)]
    sweep = f"lin 1 {carrier:.6e} {carrier:.6e}" if coil else LOW_SWEEP
    stem = "carrier" if coil else "low"
    for point, row in enumerate(bias):
        lines += [f"alter vholdp dc = {row['v(tank_p)']:.6f}", f"alter vholdn dc = {row['v(tank_n)']:.6f}"]
        lines += [f"alter vfeed{index} dc = {row[f'v(xvco.{node})']:.6f}" for index, node in enumerate(nodes)]
        if point == 0:
            # every device's share once, so that a negative one is seen
            lines += [f"noise v(sensep,sensen) vnoisein {sweep.split()[0]} 1 {sweep.split()[-1]} {sweep.split()[-1]} 1",
                      "print all", "destroy all"]
        for output, name in (("v(sensep)", "pp"), ("v(sensen)", "nn"), ("v(sensep,sensen)", "dd"), ("v(fm)", "ff")):
            lines += [f"noise {output} vnoisein {sweep}", "setplot noise1",
                      f"wrdata {stem}_{point}_{name}.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_shares(log, what):
    """Every device's noise share is positive: the kit gives some fully-on switches negative thermal noise."""
    shares = re.findall(r"(?m)^(onoise_[^=\n]*?)\s*=\s*(\S+)", log)
    if not shares:
        raise liftick.BenchError(f"{what}: the log lists no device's noise share")
    for name, value in shares:
        number = float(value) if re.fullmatch(r"[-+0-9.eE]+", value) else math.nan
        if not number >= 0:
            raise liftick.BenchError(f"{what}: {name} = {value}, a negative or missing noise density")


def read_density(path):
    """(frequency, density) rows of a wrdata file of onoise_spectrum in A^2/Hz."""
    rows = []
    if not path.exists():
        raise liftick.BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise liftick.BenchError(f"{path.name} holds no noise")
    for line in lines[1:]:
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
            if not all(map(math.isfinite, rows[-1])):
                raise ValueError
        except ValueError:
            raise liftick.BenchError(f"{path.name}: unexpected line '{line}'") from None
    return rows


def bias_rows(path):
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    return [dict(zip(names, map(float, line.split(",")))) for line in lines[1:] if line.strip()]


def oscillator_noise(folder, sources, band, curve):
    """The oscillator's phase noise table and its figures at the lock point of the band's curve
    [(vctl, f)], and the CPU of each step."""
    spent = {}
    vctl = tuning.lock_voltage(curve)
    start = cpu()
    # the kicks' spacing needs the period only roughly; the kicks' phases are measured
    period = 1 / liftick.interpolate(curve, vctl)
    nodes = internal_nodes(sources, "vco_core")
    text = kick_deck(sources, band, vctl, period, nodes, KICK_CHARGE)
    liftick.ngspice(text, folder, "kick")
    wave = folder / "kick.txt"
    times, spacing = kick_times(period)
    isf = liftick.measure("kicks", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--first", times[0],
                          "--spacing", spacing, "--count", KICKS, "--charge", KICK_CHARGE, "--window", WINDOW,
                          "--settle", SETTLE_CYCLES * period, "--width", PULSE, "--table", folder / "isf.csv",
                          "--name", "isf")
    quiet = (KICK_START - 2.0e-9, KICK_START - PULSE)
    cycle = liftick.measure("cycle", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from",
                            KICK_START - 3 * period - PULSE, "--points", BIAS_POINTS, "--table", folder / "bias.csv",
                            "--name", "bias")
    swing = liftick.measure("swing", wave, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", quiet[0],
                            "--to", quiet[1], "--name", "tank")
    power = liftick.measure("power", wave, "--supply", "v(vcore):i(vcore)", "--from", quiet[0], "--to", quiet[1],
                            "--name", "core")["core"]
    spent["kicks"] = cpu() - start

    start = cpu()
    sensitivity = oscillator.sensitivities(folder, sources, band, vctl, SHUNT)
    spent["sensitivities"] = cpu() - start

    start = cpu()
    carrier = 1e12 / cycle["bias_period_ps"]
    bias = bias_rows(folder / "bias.csv")
    for coil, stem in ((True, "carrier"), (False, "low")):
        log = liftick.ngspice(noise_deck(text, band, vctl, nodes, bias, carrier, coil, sensitivity), folder,
                              f"noise_{stem}")
        check_shares(log, f"noise_{stem}")
    rows = ["phase_rad,freq_hz,s_pp,s_nn,s_dd,s_ff"]
    for point, row in enumerate(bias):
        for stem in ("carrier", "low"):
            densities = [read_density(folder / f"{stem}_{point}_{name}.txt") for name in ("pp", "nn", "dd", "ff")]
            if len({tuple(frequency for frequency, _ in density) for density in densities}) != 1:
                raise liftick.BenchError(f"the {stem} noise outputs at bias point {point} differ in frequency")
            for (frequency, pp), (_, nn), (_, dd), (_, ff) in zip(*densities):
                rows.append(f"{row['phase_rad']:.6f},{frequency:.6e},{pp:.6e},{nn:.6e},{dd:.6e},{ff:.6e}")
    (folder / "sources.csv").write_text("\n".join(rows) + "\n")
    levels = liftick.measure_lines("phasenoise", folder / "isf.csv", folder / "sources.csv", "--carrier", carrier,
                                   "--tail-pushing", sensitivity["tail_hz_a"], "--from", OFFSETS[0], "--to", OFFSETS[1],
                                   "--per-decade", OFFSETS[2], "--table", folder / "oscillator_noise.csv", "--name", "osc")
    spent["bias_noise"] = cpu() - start

    offsets = [value for name, value in levels if name == "osc_offset_hz"]
    table = list(zip(offsets, [value for name, value in levels if name == "osc_l_dbc_hz"]))
    shares = [[value for name, value in levels if name == f"osc_share_{path}"] for path in PATHS]
    if not offsets or any(len(column) != len(offsets) for column in [table, *shares]):
        raise liftick.BenchError("liftick-measure phasenoise printed no level and share of every path at every offset")
    paths = dict(zip(offsets, zip(*shares)))
    amplitude = swing["tank_pp"] / 2
    figures = dict(band=band, vctl=vctl, curve=curve, f0=carrier, amplitude=amplitude, power=power, isf=isf,
                   paths=paths, kvco=kvco_at(curve, vctl), sensitivity=sensitivity)
    return table, figures, spent


def oscillator_figures(figures):
    """L(1 MHz) in dBc/Hz and the figure of merit in dB, from the core's own power."""
    at_1m = level_at(figures["osc"], 1e6)
    merit = -at_1m + 20 * math.log10(figures["f0"] / 1e6) - 10 * math.log10(figures["power"] / 1e-3)
    return {"l_1m": at_1m, "fom": merit}


def path_levels(table, paths, offset):
    """Each path's L in dBc/Hz and share at an offset of the table, where paths holds the shares
    (white, tail, base) at every offset of the table."""
    found = [shares for at, shares in paths.items() if abs(math.log(at / offset)) < 1e-6]
    if len(found) != 1 or len(found[0]) != len(PATHS):
        raise liftick.BenchError(f"no share of every path at {offset:g} Hz")
    if abs(sum(found[0]) - 1) > 1e-3:
        raise liftick.BenchError(f"the paths' shares at {offset:g} Hz add up to {sum(found[0]):.4g}")
    total = level_at(table, offset)
    levels = {}
    for path, share in zip(PATHS, found[0]):
        if not share > 0:
            raise liftick.BenchError(f"the {path} path gives no phase noise at {offset:g} Hz")
        levels[path] = (total + 10 * math.log10(share), share)
    return levels


def oscillator_lines(figures):
    """The oscillator's printed figures: L(1 MHz) in total and by path, the figure of merit and the
    sensitivities that the slow paths rest on."""
    merits = oscillator_figures(figures)
    levels = path_levels(figures["osc"], figures["paths"], 1e6)
    sensitivity = figures["sensitivity"]
    lines = [f"l_1m_dbc_hz = {merits['l_1m']:.2f}"]
    lines += [f"l_1m_{path}_dbc_hz = {levels[path][0]:.2f}" for path in PATHS]
    lines += [f"share_{path}_1m = {levels[path][1]:.3f}" for path in PATHS]
    # the tail's current noise that its path implies, L = K^2 S_i / (2 f^2)
    tail_noise = math.sqrt(2 * 1e6 ** 2 * 10 ** (levels["tail"][0] / 10)) / abs(sensitivity["tail_hz_a"])
    lines += [f"fom_db = {merits['fom']:.2f}",
              f"tail_pushing_mhz_ma = {sensitivity['tail_hz_a'] * 1e-9:.4g}",
              f"tail_noise_1m_na_rthz = {tail_noise * 1e9:.4g}",
              f"bases_mhz_v = {sensitivity['bases_hz_v'] * 1e-6:.4g}",
              f"vtc_mhz_v = {sensitivity['vtc_hz_v'] * 1e-6:.4g}"]
    return lines


def kvco_at(curve, vctl):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= vctl <= v1:
            return (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = (curve[0], curve[1]) if vctl < curve[0][0] else (curve[-2], curve[-1])
    return (f1 - f0) / (v1 - v0)


def level_at(table, offset):
    """Log-log interpolation of a (frequency, dB) table."""
    for (f0, l0), (f1, l1) in zip(table, table[1:]):
        if f0 <= offset <= f1:
            return l0 + (l1 - l0) * math.log(offset / f0) / math.log(f1 / f0)
    raise liftick.BenchError(f"{offset:g} Hz is outside the table")


def leeson(offset, f0, amplitude, power, vdd, temperature, factor=1.0):
    """Leeson's L(f) with the tank's Q, the signal power that a switched pair of the core's current
    gives the tank at the measured differential amplitude (I x A / pi), and noise factor F."""
    signal = (power / vdd) * amplitude / math.pi
    kt = BOLTZMANN * (temperature + 273.15)
    return 10 * math.log10(2 * factor * kt / signal * (1 + (f0 / (2 * TANK_Q * offset)) ** 2))


def pump_deck(sources, vctl):
    """The pump with up and dn held on through 1 kohm and vctl held by a source whose current is the output."""
    vdd, vddd = liftick.supplies()
    loads = ["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_win"]
    lines = ["* liftick pump noise", sources,
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "",
             "* up and dn on at vdda levels through 1 kohm, the pump enabled",
             "vup upsource 0 {vdd}", "rup upsource up 1k",
             "vupb upbsource 0 0", "rupb upbsource upb 1k",
             "vdn dnsource 0 {vdd}", "rdn dnsource dn 1k",
             "vdnb dnbsource 0 0", "rdnb dnbsource dnb 1k",
             "vdis dissource 0 0", "rdis dissource dis 1k",
             f"ven ensource 0 {vddd:g}", "ren ensource en 1k",
             "",
             "xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias",
             "xcp up upb dn dnb dis vctl ib_cp vddd vdda 0 pump",
             *(f"xsink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u" for index, pin in enumerate(loads)),
             "xwcp ib_cp 0 cparasitic c=20f",
             "",
             "* vctl held at the lock point; the source's current is the pump's output",
             f"vhold vctl 0 {vctl:.4f}",
             "hsense sense 0 vhold 1",
             "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg",
             "* the default solver, since klu breaks .noise",
             ".options sparse",
             ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             "op",
             "print i(vhold)",
             "noise v(sense) vnoisein dec 1 1e6 1e6 1", "print all", "destroy all",
             f"noise v(sense) vnoisein {PUMP_SWEEP}", "setplot noise1", "wrdata pump_noise.txt onoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(folder, sources, vctl):
    start = cpu()
    log = liftick.ngspice(pump_deck(sources, vctl), folder, "pump")
    check_shares(log, "pump")
    found = re.search(r"(?m)^i\(vhold\)\s*=\s*(\S+)", log)
    if not found:
        raise liftick.BenchError("the pump deck printed no output current")
    rows = read_density(folder / "pump_noise.txt")
    return rows, float(found[1]), cpu() - start


def run(folder, sources, band, curve):
    """Noise rows for the parameter file, at the lock point of the band's curve [(vctl, f)]."""
    table, figures, spent = oscillator_noise(folder, sources, band, curve)
    rows, mismatch, spent["pump"] = pump_noise(folder, sources, figures["vctl"])
    figures["pump"] = rows
    figures["pump_mismatch"] = mismatch
    figures["cpu"] = spent
    lines = [f"osc_noise {offset:.4g} {level:.2f}" for offset, level in table]
    lines += [f"pump_noise {frequency:.4g} {density:.4e}" for frequency, density in rows]
    figures["osc"] = table
    return lines, figures


def closed_loop(figures, temperature, kvco=None, current=400e-6, r1=5100.0, c1=94e-12, c2=3.0e-12, divide=32,
                reset_pulse=125e-12, reference=312.5e6, f0=10e9):
    """Jitter shares in a linear loop of the plan's filter with this oscillator and pump, 10 kHz to 100 MHz."""
    kvco = kvco or figures["kvco"]
    duty = reset_pulse * reference
    osc = figures["osc"]
    pump = [(f, 10 * math.log10(s)) for f, s in figures["pump"]]
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)

    def gains(f):
        s = 2j * math.pi * f
        filter_impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
        loop = current / (2 * math.pi) * filter_impedance * 2 * math.pi * kvco / s / divide
        divider = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))
        return loop, divider, s

    rows = []
    steps = 400
    totals = {"osc": 0.0, "pump": 0.0, "r1": 0.0}
    bandwidth = None
    previous = None
    for index in range(steps + 1):
        f = 1e4 * 10 ** (4 * index / steps)
        loop, divider, s = gains(f)
        closed = loop / (1 + loop)
        if bandwidth is None and abs(closed) < 2 ** -0.5:
            bandwidth = f
        shares = {
            "osc": 2 * 10 ** (level_at(osc, f) / 10) * abs(1 / (1 + loop)) ** 2,
            "pump": 10 ** (level_at(pump, f) / 10) * duty * (2 * math.pi / current) ** 2 * divide ** 2
            * abs(closed) ** 2,
            "r1": kt4 * r1 * abs(divider) ** 2 * abs(2 * math.pi * kvco / s) ** 2 * abs(1 / (1 + loop)) ** 2,
        }
        if previous:
            width = f - previous[0]
            for name in totals:
                totals[name] += 0.5 * (shares[name] + previous[1][name]) * width
        previous = (f, shares)
        total = sum(shares.values())
        rows.append((f, total, shares["osc"], shares["pump"], shares["r1"]))
    jitter = {name: math.sqrt(value) / (2 * math.pi * f0) for name, value in totals.items()}
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter, bandwidth, rows


def nearest(rows, frequency):
    return min(rows, key=lambda row: abs(math.log(row[0] / frequency)))[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="file for the parameter lines")
    parser.add_argument("--vmid", type=float, required=True,
                        help="the bias's vmid at this corner, where the band search runs (the parameter bench prints it)")
    arguments = parser.parse_args()
    folder = liftick.run_folder("noise")
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("LIFTICK_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP") or liftick.CORNERS.get(corner, liftick.CORNERS["tt"])["temp"])
    vdd, _ = liftick.supplies()
    try:
        band, curve = tuning.band_and_curve(folder, arguments.vmid)
        lines, figures = run(folder, liftick.sources_text(), band, curve)
        report = oscillator_lines(figures)
    except liftick.BenchError as error:
        liftick.fail(str(error))
    pathlib.Path(arguments.out).write_text("".join(line + "\n" for line in lines))

    osc = figures["osc"]
    f0 = figures["f0"]
    power = figures["power"]
    at_1m = oscillator_figures(figures)["l_1m"]
    tank = leeson(1e6, f0, figures["amplitude"], power, vdd, temperature)
    pump = figures["pump"]
    jitter, bandwidth, rows = closed_loop(figures, temperature)
    # the same loop with its gain set for a 2.5 MHz bandwidth
    low, high = 0.2 * figures["kvco"], 5 * figures["kvco"]
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if closed_loop(figures, temperature, middle)[1] < 2.5e6 else (low, middle)
    kvco_25 = math.sqrt(low * high)
    jitter_25, bandwidth_25, _ = closed_loop(figures, temperature, kvco_25)
    with (folder / "closed_loop.csv").open("w") as handle:
        handle.write("offset_hz,total,osc,pump,r1\n")
        for row in rows[::10]:
            handle.write(f"{row[0]:.6e}," + ",".join(f"{10 * math.log10(value / 2):.3f}" for value in row[1:]) + "\n")

    print(f"band = {figures['band']}")
    print(f"vctl_v = {figures['vctl']:.4f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_v = {figures['kvco'] / 1e6:.4g}")
    print(f"tank_amplitude_v = {figures['amplitude']:.4g}")
    print(f"core_power_mw = {power * 1e3:.4g}")
    print(f"isf_peak_rad_per_fc = {figures['isf']['isf_peak'] * 1e-15:.4g}")
    print(f"isf_mean_rad_per_fc = {figures['isf']['isf_mean'] * 1e-15:.4g}")
    print(f"isf_floor_rad = {figures['isf']['isf_floor_rad']:.3g}")
    print(f"l_10k_dbc_hz = {level_at(osc, 1e4):.2f}")
    print("\n".join(report))
    print(f"leeson_1m_dbc_hz = {tank:.2f}")
    print(f"noise_factor_1m = {10 ** ((at_1m - tank) / 10):.3g}")
    print(f"pump_noise_10k_a2_hz = {nearest(pump, 1e4):.4g}")
    print(f"pump_noise_1m_a2_hz = {nearest(pump, 1e6):.4g}")
    print(f"pump_mismatch_ua = {figures['pump_mismatch'] * 1e6:.4g}")
    print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.3g}")
    for name in ("osc", "pump", "r1", "total"):
        print(f"rj_{name}_ps = {jitter[name] * 1e12:.4g}")
    print(f"loop_bandwidth_25_mhz = {bandwidth_25 / 1e6:.3g}")
    print(f"kvco_25_mhz_v = {kvco_25 / 1e6:.4g}")
    for name in ("osc", "pump", "r1", "total"):
        print(f"rj_25_{name}_ps = {jitter_25[name] * 1e12:.4g}")
    for name, seconds in figures["cpu"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(figures['cpu'].values()):.1f}")


if __name__ == "__main__":
    main()
