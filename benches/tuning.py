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
# every code and the drift tables at BAND_POINTS (the model takes at least three a code), and the
# codes that the search can leave at CURVE_POINTS too, where a monotone cubic through them follows
# the curve's slope within 3 % (band 6 at tt against point runs every 0.05 V)
BAND_POINTS = (0.3, 0.75, 1.2)
CURVE_POINTS = (0.3, 0.5, 0.75, 1.0, 1.2)
REFERENCE_RANGE = (304.7e6, 320.3e6)
# the search's last window counts 1,024 at lock, and its flip lies within a count of the tables'
# boundary; three counts either way are taken
SEARCH_COUNT = 1024
SEARCH_COUNTS = 3
# the table at BAND_POINTS lies up to 0.12 % under the curve near vmid (band 6 at tt)
TABLE_ERROR = 0.002


def band_table(folder, sources, celsius=None, codes=CODES, first=0, levels=BAND_POINTS):
    """f(vctl) of the codes at the levels, at the corner's temperature or at celsius, and the
    thermometer's reading in the first run. Runs are numbered from first."""
    stem = "band" if celsius is None else f"band_{celsius:g}".replace("-", "m")
    codes = list(codes)
    points = [(code, vctl) for code in codes for vctl in levels]

    def point_run(index, code, vctl):
        name = f"{stem}_part{index}"
        text = oscillator.deck(sources, [(code, vctl)], name, loop.SHUNT + "\n" + "\n".join(dc.thermometer("therm")),
                               extra_probes=["v(therm)"])
        log = liftick.ngspice(liftick.at_temperature(text, celsius), folder, name, minutes=30)
        liftick.check_temperature(log, [liftick.temperature() if celsius is None else celsius], name)
        return oscillator.frequency(folder, name, 0)

    found = liftick.together([lambda index=index, code=code, vctl=vctl: point_run(index, code, vctl)
                              for index, (code, vctl) in enumerate(points, first)])
    table = {}
    for (code, vctl), value in zip(points, found):
        table.setdefault(code, []).append((vctl, value))
    reading = liftick.measure("swing", folder / f"{stem}_part{first}_0.txt", "--pos", "v(therm)",
                              "--name", "therm")["therm_max"] if points else None

    check_bands(table, codes, stem, levels)
    return table, reading


def check_bands(table, codes, name, levels):
    """Every code asked for with at least the levels, each rising with vctl, and the codes falling in
    frequency at every level that they share."""
    missing = [code for code in codes if not set(levels) <= {vctl for vctl, _ in table.get(code, [])}]
    if missing or sorted(table) != sorted(codes):
        raise liftick.BenchError(f"{name}: codes {missing} are missing points")
    for code in codes:
        curve = sorted(table[code])
        if any(f1 <= f0 for (_, f0), (_, f1) in zip(curve, curve[1:])):
            raise liftick.BenchError(f"{name}: code {code} does not rise with vctl: {curve}")
    shared = sorted({vctl for code in codes for vctl, _ in table[code]})
    for vctl in shared:
        column = [dict(table[code])[vctl] for code in sorted(codes) if vctl in dict(table[code])]
        if any(f1 >= f0 for f0, f1 in zip(column, column[1:])):
            raise liftick.BenchError(f"{name}: the codes do not fall in frequency at vctl {vctl:g} V")


def corner_table(folder, sources, vmid):
    """Every code at BAND_POINTS, and the codes that the search can leave at CURVE_POINTS: first as
    the three points show them at vmid, then as the finer curves do, until none is missing."""
    table, reading = band_table(folder, sources)
    runs = len(CODES) * len(BAND_POINTS)
    while True:
        wanted = search_codes(table, vmid, TABLE_ERROR)
        missing = [code for code in wanted if len(table[code]) < len(CURVE_POINTS)]
        if not missing:
            check_bands(table, list(CODES), "band", BAND_POINTS)
            return table, reading
        levels = [vctl for vctl in CURVE_POINTS if vctl not in BAND_POINTS]
        found, _ = band_table(folder, sources, codes=missing, first=runs, levels=levels)
        runs += len(missing) * len(levels)
        for code in missing:
            table[code] = sorted(table[code] + found[code])


def carried(table, rows):
    """Every code's f(vctl) at another temperature: the rows measured there, and for a code without
    rows its own table times the ratio of the nearest code that has them, as the model carries them."""
    moved = {}
    for code in CODES:
        if code in rows:
            moved[code] = sorted(rows[code])
            continue
        nearest = min(rows, key=lambda measured: (abs(measured - code), measured))
        moved[code] = [(vctl, f * liftick.interpolate(sorted(rows[nearest]), vctl)
                        / liftick.interpolate(sorted(table[nearest]), vctl)) for vctl, f in sorted(table[code])]
    return moved


def search_codes(table, vmid, widen=0.0):
    """The codes nearest the divided reference at vmid for some reference in REFERENCE_RANGE, widened by
    SEARCH_COUNTS of the search's last count and by widen either way."""
    centres = {code: liftick.interpolate(sorted(table[code]), vmid) for code in CODES}
    low = DIVIDE * REFERENCE_RANGE[0] * (1 - SEARCH_COUNTS / SEARCH_COUNT - widen)
    high = DIVIDE * REFERENCE_RANGE[1] * (1 + SEARCH_COUNTS / SEARCH_COUNT + widen)
    order = sorted(CODES, key=lambda code: centres[code])
    found = []
    for index, code in enumerate(order):
        below = (centres[order[index - 1]] + centres[code]) / 2 if index else -float("inf")
        above = (centres[code] + centres[order[index + 1]]) / 2 if index + 1 < len(order) else float("inf")
        if above >= low and below <= high:
            found.append(code)
    return sorted(found)


def drift_tables(folder, sources, table, vmid, vmid_at, reading):
    """Tables at the drift temperatures of the codes that the search leaves at either of them, and
    the thermometer's reading at each. The search's codes come first from the corner's table, then
    from the rows measured at each temperature, until no code is missing. At a drift temperature
    that is the corner's own (125 C at slow, -40 C at fast) the corner's table and its reading serve,
    since the same runs would repeat them."""
    rows = {celsius: {} for celsius in liftick.DRIFT_TEMPERATURES}
    readings = {}
    wanted = search_codes(table, vmid)
    while True:
        missing = [code for code in wanted if code not in rows[liftick.DRIFT_TEMPERATURES[0]]]
        if not missing:
            for celsius in liftick.DRIFT_TEMPERATURES:
                check_bands(rows[celsius], sorted(rows[celsius]), f"band_at {celsius:g}", BAND_POINTS)
            return rows, readings
        def at(celsius):
            if celsius == liftick.temperature():
                return {code: sorted(point for point in table[code] if point[0] in BAND_POINTS) for code in missing}, \
                    reading
            return band_table(folder, sources, celsius, missing, len(rows[celsius]) * len(BAND_POINTS))

        measured = liftick.together([lambda celsius=celsius: at(celsius) for celsius in liftick.DRIFT_TEMPERATURES])
        for celsius, (found, found_reading) in zip(liftick.DRIFT_TEMPERATURES, measured):
            rows[celsius].update(found)
            readings.setdefault(celsius, found_reading)
        wanted = sorted({code for celsius in liftick.DRIFT_TEMPERATURES
                         for code in search_codes(carried(table, rows[celsius]), vmid_at[celsius])} | set(wanted))


def lock_point(table, vmid):
    """The band that the search would leave at vmid, and vctl at the target on its curve."""
    def at_vmid(code):
        return liftick.interpolate(sorted(table[code]), vmid)

    code = min(CODES, key=lambda candidate: abs(at_vmid(candidate) - TARGET))
    return code, lock_voltage(sorted(table[code]))


def find_band(folder, vmid):
    """Binary search at vmid, assuming the frequency falls as the code rises, then the nearer of the
    code found and the next. Both were trials of the search unless the code is 0: code + 1 sets the
    lowest bit that the search left clear, with the bits under it cleared, which is the trial made
    at that bit."""
    code = 0
    found = {}
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        found[trial] = oscillator.run(folder, [(trial, vmid)], stem=f"search{bit}", options=loop.SHUNT)[0]
        if found[trial] > TARGET:
            code = trial
    if code not in found:
        found[code] = oscillator.run(folder, [(code, vmid)], stem="chosen", options=loop.SHUNT)[0]
    neighbour = min(code + 1, 15)
    return neighbour if abs(found[neighbour] - TARGET) < abs(found[code] - TARGET) else code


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


