"""DC runs of the pump's currents, the leakage on vctl and the preset voltage."""

import liftick

PUMP_POINTS = tuple(round(0.3 + 0.05 * step, 2) for step in range(19))
SWEEP = (0.2, 1.3, 0.05)
# below this the pump is taken as dead or reversed
PUMP_FLOOR = 1e-6
# the thermometer must move by at least this between -40 and 125 C (about 0.2 V expected)
THERMOMETER_SHIFT = 0.1
BIAS_OUTPUTS = ["ib_vco", "ib_buf", "ib_out", "ib_div1", "ib_div2", "ib_c2c", "ib_cp", "ib_win"]


def thermometer(node):
    """A kit npn13G2 as a diode from VDDA through 100 kohm, whose base-emitter voltage reads the die
    temperature (about -1.2 mV/K)."""
    return [f"rtherm{node} vdda {node} 100k", f"xtherm{node} {node} {node} 0 0 npn13G2"]


def sinks(prefix, outputs):
    """Unused bias outputs into diode loads."""
    return [f"x{prefix}sink{index} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u" for index, pin in enumerate(outputs)]


def bias(prefix, used):
    pins = [f"{prefix}_{name}" for name in BIAS_OUTPUTS]
    line = f"x{prefix}bias en {' '.join(pins)} {prefix}_vmid vddd vdda 0 bias"
    return [line, *sinks(prefix, [pin for name, pin in zip(BIAS_OUTPUTS, pins) if name not in used])]


def static_deck(sources, part, celsius=None):
    """DC runs of one part: the pump's currents with up or dn held on at the pump's inputs, the
    leakage on vctl with the pump disabled, or the preset voltage. Parts and temperatures have
    runs of their own, because a sweep after another analysis, or a change of temperature within
    a run, lost the operating point at slow."""
    vdd, vddd = liftick.supplies()
    start, stop, step = SWEEP
    lines = [f"* liftick {part}", sources,
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ven ensource 0 {vddd}", "ren ensource en 1k", ""]
    if part == "pump":
        lines += ["* up held through 1 kohm at vdda levels, then dn",
                  *bias("p", ["ib_cp"]),
                  f"vup upsource 0 {vdd:g}", "rup upsource up 1k",
                  "vupb upbsource 0 0", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "vdis dissource 0 0", "rdis dissource dis 1k",
                  "xpump up upb dn dnb dis vctl p_ib_cp vddd vdda 0 pump",
                  "vhold vctl 0 0.75"]
        analyses = [f"dc vhold {start:g} {stop:g} {step:g}", "wrdata pump_up.txt i(vhold)",
                    "alter vup dc = 0", f"alter vupb dc = {vdd:g}", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
                    f"dc vhold {start:g} {stop:g} {step:g}", "wrdata pump_down.txt i(vhold)"]
    elif part == "leak":
        lines += ["* everything on vctl with the pump disabled and the preset off",
                  *bias("l", ["ib_cp", "ib_vco"]),
                  f"vdis dissource 0 {vddd:g}", "rdis dissource dis 1k",
                  "vpreset presetsource 0 0", "rpreset presetsource preset 1k",
                  "vup upsource 0 0", "rup upsource up 1k",
                  f"vupb upbsource 0 {vdd:g}", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "xpump up upb dn dnb dis vctl l_ib_cp vddd vdda 0 pump",
                  "xlpf vctl l_vmid preset vddd vdda 0 lpf",
                  "xvco tank_p tank_n vctl 0 0 0 0 l_ib_vco vdda 0 vco_core",
                  "xcoil tank_p tank_n vdda coil",
                  "vhold vctl 0 0.75"]
        analyses = [f"dc vhold {start:g} {stop:g} {step:g}", "wrdata leak.txt i(vhold)"]
    else:
        lines += ["* vmid into the filter with the pump disabled",
                  *bias("m", []),
                  f"vdis dissource 0 {vddd:g}", "rdis dissource dis 1k",
                  f"vpreset presetsource 0 {vddd:g}", "rpreset presetsource preset 1k",
                  "vup upsource 0 0", "rup upsource up 1k",
                  f"vupb upbsource 0 {vdd:g}", "rupb upbsource upb 1k",
                  "vdn dnsource 0 0", "rdn dnsource dn 1k",
                  f"vdnb dnbsource 0 {vdd:g}", "rdnb dnbsource dnb 1k",
                  "xpump up upb dn dnb dis vctl m_ib_cp vddd vdda 0 pump",
                  "xlpf vctl m_vmid preset vddd vdda 0 lpf",
                  "xwmid m_vmid 0 cparasitic c=10f", "xwctl vctl 0 cparasitic c=20f", "",
                  *thermometer("therm")]
        analyses = ["op", "let vmid_here = v(m_vmid)", "let therm_here = v(therm)",
                    "echo \"vmid = $&vmid_here\"", "echo \"thermometer = $&therm_here\""]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", *analyses, ".endc", ".end"]
    return liftick.at_temperature("\n".join(lines) + "\n", celsius)


def vmid(folder, sources):
    """The bias's vmid at the run's corner, where the band search presets vctl."""
    vdd, _ = liftick.supplies()
    log = liftick.ngspice(static_deck(sources, "preset"), folder, "vmid")
    liftick.check_temperature(log, [liftick.temperature()], "vmid")
    value = liftick.echoed(log, "vmid", "vmid")
    if not 0.1 < value < vdd - 0.1:
        raise liftick.BenchError(f"vmid is {value:.4g} V, outside the supply")
    return value


def static(folder, sources):
    """vmid and the thermometer at the corner and the drift temperatures, then the currents."""
    vdd, _ = liftick.supplies()
    figures = {"vmid_at": []}
    readings = {}
    for celsius in (None, *liftick.DRIFT_TEMPERATURES):
        name = "preset" if celsius is None else f"preset_{celsius:g}".replace("-", "m")
        log = liftick.ngspice(static_deck(sources, "preset", celsius), folder, name)
        liftick.check_temperature(log, [liftick.temperature() if celsius is None else celsius], name)
        readings[celsius] = liftick.echoed(log, "thermometer", name)
        if celsius is None:
            figures["vmid"] = liftick.echoed(log, "vmid", name)
        else:
            figures["vmid_at"].append((celsius, liftick.echoed(log, "vmid", name)))

    for name, value in [("vmid", figures["vmid"]), *[(f"vmid at {c:g} C", v) for c, v in figures["vmid_at"]]]:
        if not 0.1 < value < vdd - 0.1:
            raise liftick.BenchError(f"{name} is {value:.4g} V, outside the supply")
    cold, hot = (readings[celsius] for celsius in liftick.DRIFT_TEMPERATURES)
    if cold - hot < THERMOMETER_SHIFT:
        raise liftick.BenchError(f"the thermometer moved {(cold - hot) * 1e3:.1f} mV from -40 to 125 C: "
                                 f"the temperature option did not take")
    figures["thermometer"] = (cold, readings[None], hot)
    figures.update(currents(folder, sources))
    return figures


def currents(folder, sources):
    """The pump's up and down currents into vctl and the leakage on vctl, over PUMP_POINTS."""
    figures = {}
    for part, runs in (("pump", 2), ("leak", 1)):
        log = liftick.ngspice(static_deck(sources, part), folder, part)
        liftick.check_temperature(log, [liftick.temperature()] * runs, part)

    # the source's current is counted into its positive node, which is the current the pump drives into vctl
    ups = liftick.samples(folder / "pump_up.txt", "i(vhold)", PUMP_POINTS)
    downs = [-value for value in liftick.samples(folder / "pump_down.txt", "i(vhold)", PUMP_POINTS)]
    for vctl, up, down in zip(PUMP_POINTS, ups, downs):
        if up < PUMP_FLOOR or down < PUMP_FLOOR:
            raise liftick.BenchError(f"pump at vctl {vctl:g} V gives up {up * 1e6:.4g} uA and down {down * 1e6:.4g} "
                                     f"uA into vctl: dead or reversed")
    figures["pump"] = list(zip(PUMP_POINTS, ups, downs))
    figures["leak"] = list(zip(PUMP_POINTS, liftick.samples(folder / "leak.txt", "i(vhold)", PUMP_POINTS)))
    return figures

