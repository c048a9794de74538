"""Shared pieces of the liftick benches: decks, ngspice runs and the measurement program."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "bin" / "liftick-measure"

# the specification's corners, for development runs outside signoff
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", vdd=1.5, vddd=1.2, temp=27),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.425, vddd=1.14, temp=125),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.575, vddd=1.26, temp=-40),
}

# crossings that the corners do not pair, for runs outside CI (make crossings)
CROSSINGS = {
    "cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.425, vddd=1.14, temp=-40),
    "hot_low": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.425, vddd=1.14, temp=125),
    "hot_high": dict(mos="tt", res="typ", cap="typ", hbt="typ", vdd=1.575, vddd=1.26, temp=125),
    "slow_devices": dict(mos="ss", res="bcs", cap="bcs", hbt="wcs", vdd=1.5, vddd=1.2, temp=27),
    "fast_devices": dict(mos="ff", res="wcs", cap="wcs", hbt="bcs", vdd=1.5, vddd=1.2, temp=27),
}
CORNERS.update(CROSSINGS)

MAX_STEP = "2p"
# independent runs that a bench keeps going at once, each ngspice process on one thread; under
# signoff other benches run beside it, so a bench takes only a few
WORKERS = 4
# die temperatures of the drift rows
DRIFT_TEMPERATURES = (-40, 125)
# drawn blocks' netlists outside signoff
DRAWN = {"div2_cml": ROOT / "build" / "layout" / "div2_cml.spice"}


class BenchError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def signoff_sources():
    """The header and netlist that signoff gives a command bench, or None outside signoff."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        return None
    return pathlib.Path(header), pathlib.Path(netlist)


def supplies():
    """VDDA and VDDD of the run's corner."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    corner = CORNERS[os.environ.get("LIFTICK_CORNER", "tt")]
    return corner["vdd"], corner["vddd"]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("LIFTICK_CORNER", "tt")


def temperature():
    """The run's die temperature in C."""
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(CORNERS[os.environ.get("LIFTICK_CORNER", "tt")]["temp"])


def at_temperature(text, celsius):
    """A deck run at another die temperature. The option is set in the control block, so that it
    overrides the header's .temp whichever way the header sets it."""
    if celsius is None:
        return text
    if text.count(".control\n") != 1:
        raise BenchError("deck without one control block")
    return text.replace(".control\n", f".control\noption temp={celsius:g}\n")


def check_temperature(log, expected, name):
    """ngspice states the temperature of every analysis: each must be the one asked for."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(found) != len(expected) or any(abs(value - wanted) > 1e-6 for value, wanted in zip(found, expected)):
        raise BenchError(f"{name}: analyses at {found} C, {expected} expected")


def dev_header(name):
    """Model lines of a corner for development decks, as signoff's header has them."""
    corner = CORNERS[name]
    folder = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{corner['mos']}",
             f".lib {folder}/cornerMOShv.lib mos_{corner['mos']}",
             f".lib {folder}/cornerRES.lib res_{corner['res']}",
             f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
             f".lib {folder}/cornerHBT.lib hbt_{corner['hbt']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             f".param vddd={corner['vddd']}",
             f".include {stdcells()}"]
    return "\n".join(os.path.expandvars(line) for line in lines) + "\n"


def spiceinit(folder):
    """A start-up file for ngspice runs outside signoff. Runs that share a folder start side by side,
    so the file is written whole under another name and renamed into place, and left as it is when it
    already reads the same: a run never reads it half-written."""
    osdi = sorted(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    text = "\n".join(lines) + "\n"
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(text)
    os.replace(partial, path)


def stdcells():
    return pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def ngspice(deck, folder, name, minutes=60):
    """Run one deck in batch mode; any error line or a non-zero exit fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if not signoff_sources():
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} took over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def workers():
    """Runs at once: WORKERS, or fewer where the process may use fewer cores."""
    return max(1, min(WORKERS, len(os.sched_getaffinity(0))))


def together(calls):
    """Call each of calls, functions without arguments that start their own runs, at once in up to
    workers() threads, and return their results in order. Every call ends before the first error,
    in the order of calls, is raised, so no run is left going."""
    if len(calls) < 2:
        return [call() for call in calls]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers(), len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def measure_lines(*arguments):
    """Run liftick-measure and return its figures as (name, value) pairs in the order printed."""
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE.relative_to(ROOT)} is not built (make measure)")
    done = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"liftick-measure {arguments[0]} failed: {done.stderr.strip()}")
    pairs = []
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"liftick-measure printed an unexpected line: {line}")
        pairs.append((name.strip(), float(value)))
    return pairs


def measure(*arguments):
    """Run liftick-measure and return its figures as a dictionary of floats."""
    return dict(measure_lines(*arguments))


def echoed(log, name, run):
    """The one value that a run's echo printed as NAME = VALUE."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{run} run printed {len(found)} values of {name}, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{run} run printed {name} = {found[0]}") from None


def samples(wave, column, points):
    values = [value for _, value in measure_lines("sample", wave, "--column", column,
                                                  *[word for point in points for word in ("--at", point)],
                                                  "--name", "value")]
    if len(values) != len(points):
        raise BenchError(f"{len(values)} samples of {wave.name}, {len(points)} expected")
    return values


def interpolate(curve, x):
    """A piecewise-linear curve of sorted (x, y) pairs at x, carried on linearly past its ends."""
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if x0 <= x <= x1:
            return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    (x0, y0), (x1, y1) = curve[:2] if x < curve[0][0] else curve[-2:]
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def edges(wave, column, level, start, stop, sense="rise"):
    """Crossing times of one column, in order."""
    return [value for _, value in measure_lines("edges", wave, "--pos", column, "--level", level, "--edge", sense,
                                                "--from", start, "--to", stop)]


def run_folder(default):
    """signoff's folder for this run, or a development folder under build/."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "benches" / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def block_files():
    """Each leaf block's netlist for runs outside signoff by block name: its schematic, or for a drawn
    block the reduced extraction that make layout builds, as the sign-off simulates it."""
    files = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")):
        drawn = DRAWN.get(path.stem)
        if drawn and not drawn.exists():
            raise BenchError(f"{drawn.relative_to(ROOT)} is not built (make layout)")
        files[path.stem] = drawn or path
    return files


def sources_text(name=None, cells=None):
    """The model header and the cells, from signoff or from the named files. Outside signoff the
    corner defaults to LIFTICK_CORNER, as the supplies do."""
    given = signoff_sources()
    if given:
        header, netlist = given
        return f".include {header}\n.include {netlist}\n"
    files = cells or [*block_files().values(), ROOT / "models" / "coil.spice"]
    return dev_header(name or os.environ.get("LIFTICK_CORNER", "tt")) + "".join(f".include {path}\n" for path in files)
