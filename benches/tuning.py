"""The oscillator's tuning tables: f(vctl) of every code at the corner's temperature and at the
drift temperatures, the band that the search leaves, and the lock point on its curve."""

import dc
import liftick
import loop
import oscillator

DIVIDE = 32
REFERENCE = 312.5e6
TARGET = DIVIDE * REFERENCE
CODES = range(16)
BAND_POINTS = (0.3, 0.75, 1.2)
CURVE_POINTS = (0.3, 0.5, 0.75, 1.0, 1.2)
# codes within this of the reference range over the control window get drift tables: the search's
# residual at one temperature extreme and the drift to the other stay under 1.2 % together
DRIFT_MARGIN = 0.02
REFERENCE_RANGE = (304.7e6, 320.3e6)


def band_table(folder, sources, celsius=None, codes=CODES):
    """f(vctl) of the codes, at the corner's temperature or at celsius."""
    stem = "band" if celsius is None else f"band_{celsius:g}".replace("-", "m")
    codes = list(codes)
    table = {}
    reading = None
    points = [(code, vctl) for code in codes for vctl in BAND_POINTS]
    for first in range(0, len(points), oscillator.PART):
        part = points[first:first + oscillator.PART]
        name = f"{stem}_part{first // oscillator.PART}"
        text = oscillator.deck(sources, part, name, loop.SHUNT + "\n" + "\n".join(dc.thermometer("therm")),
                               extra_probes=["v(therm)"])
        log = liftick.ngspice(liftick.at_temperature(text, celsius), folder, name, minutes=30)
        liftick.check_temperature(log, [liftick.temperature() if celsius is None else celsius] * len(part), name)
        for index, (code, vctl) in enumerate(part):
            table.setdefault(code, []).append((vctl, oscillator.frequency(folder, name, index)))
        if reading is None:
            reading = liftick.measure("swing", folder / f"{name}_0.txt", "--pos", "v(therm)",
                                      "--name", "therm")["therm_max"]

    check_bands(table, codes, stem)
    return table, reading


def check_bands(table, codes, name):
    """Every code asked for, each rising with vctl, and the codes falling in frequency at every point."""
    missing = [code for code in codes if len(table.get(code, [])) != len(BAND_POINTS)]
    if missing or sorted(table) != sorted(codes):
        raise liftick.BenchError(f"{name}: codes {missing} are missing points")
    for code in codes:
        curve = sorted(table[code])
        if any(f1 <= f0 for (_, f0), (_, f1) in zip(curve, curve[1:])):
            raise liftick.BenchError(f"{name}: code {code} does not rise with vctl: {curve}")
    for index, vctl in enumerate(BAND_POINTS):
        column = [sorted(table[code])[index][1] for code in sorted(codes)]
        if any(f1 >= f0 for f0, f1 in zip(column, column[1:])):
            raise liftick.BenchError(f"{name}: the codes do not fall in frequency at vctl {vctl:g} V")


def drift_codes(table):
    """The codes that the search can leave for some reference at either temperature extreme."""
    low = DIVIDE * REFERENCE_RANGE[0] * (1 - DRIFT_MARGIN)
    high = DIVIDE * REFERENCE_RANGE[1] * (1 + DRIFT_MARGIN)
    return [code for code in CODES if max(f for _, f in table[code]) >= low and min(f for _, f in table[code]) <= high]


def lock_point(table, vmid):
    """The band that the search would leave at vmid, and vctl at the target on its curve."""
    def at_vmid(code):
        return liftick.interpolate(sorted(table[code]), vmid)

    code = min(CODES, key=lambda candidate: abs(at_vmid(candidate) - TARGET))
    return code, lock_voltage(sorted(table[code]))


def find_band(folder, vmid):
    """Binary search at mid-rail, assuming the frequency falls as the code rises, then the nearer neighbour."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if oscillator.run(folder, [(trial, vmid)], stem=f"search{bit}", options=loop.SHUNT)[0] > TARGET:
            code = trial
    neighbour = min(code + 1, 15)
    here, there = oscillator.run(folder, [(code, vmid), (neighbour, vmid)], stem="chosen", options=loop.SHUNT)
    return neighbour if abs(there - TARGET) < abs(here - TARGET) else code


def band_and_curve(folder, vmid):
    """The band as the search would find it, and its f(vctl) over CURVE_POINTS."""
    band = find_band(folder, vmid)
    frequencies = oscillator.run(folder, [(band, vctl) for vctl in CURVE_POINTS], stem="curve", options=loop.SHUNT)
    return band, list(zip(CURVE_POINTS, frequencies))


def lock_voltage(curve):
    """vctl at the target on the piecewise-linear curve, or the curve's nearer end."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if min(f0, f1) <= TARGET <= max(f0, f1) and f1 != f0:
            return v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    return curve[0][0] if abs(curve[0][1] - TARGET) < abs(curve[-1][1] - TARGET) else curve[-1][0]


