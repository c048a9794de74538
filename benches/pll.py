#!/usr/bin/env python3
"""Loop, gain and noise benches: the blocks of one corner measured into the model's parameter file,
and the model on it. The loop bench measures every band, the drift tables, the window and the
divider's latency for the model's summary. The gain bench measures the lock band alone, with the
filter, the capacitances on vctl and the pump's gain at the lock point, and reads the model's
linear loop there. The noise bench measures the same with the oscillator's and the pump's noise
rows, and reads the model's jitter at the lock point."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liftick  # noqa: E402
import noise  # noqa: E402
import parameters  # noqa: E402

MODEL = liftick.ROOT / "build" / "bin" / "liftick-model"
SUMMARY = ["bw_mhz", "peaking_db", "phase_margin_deg", "coldstart_us", "relock_us", "vctl_lock_min_v",
           "vctl_lock_max_v", "vctl_drift_min_v", "vctl_drift_max_v", "failed_references"]
JITTER = ["rj_ps", "rj_osc_ps", "rj_pump_ps", "rj_r1_ps"]
GAIN = ["bw_mhz", "peaking_db", "phase_margin_deg"]


def model(*arguments):
    """Run liftick-model and return its figures; any failure fails the bench."""
    if not MODEL.exists():
        raise liftick.BenchError(f"{MODEL.relative_to(liftick.ROOT)} is not built (make model)")
    done = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise liftick.BenchError(f"liftick-model {arguments[0]} failed: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise liftick.BenchError(f"liftick-model printed an unexpected line: {line}")
        figures[name.strip()] = float(value)
    return figures


def measure_blocks(folder, sources):
    """Block measurements of this corner, written as the parameter file."""
    figures = parameters.measure(folder, sources)
    path = folder / "liftick.params"
    parameters.write(path, figures)
    return figures, path


def measure_noise(folder, sources):
    """The lock band's measurements with the noise rows, written as the noise run's parameter file."""
    figures = parameters.lock_band(folder, sources)
    band = figures["lock_band"]
    _, found = noise.run(folder, sources, band, sorted(figures["band"][band]))
    figures["osc_noise"] = found["osc"]
    figures["pump_noise"] = found["pump"]
    figures["noise"] = found
    path = folder / "noise.params"
    parameters.write(path, figures, complete=False)
    return figures, path


def measure_gain(folder, sources):
    """The lock band's measurements without the noise rows, written as the gain run's parameter file."""
    figures = parameters.lock_band(folder, sources)
    path = folder / "gain.params"
    parameters.write(path, figures, complete=False)
    return figures, path


def summary_figures(path, names):
    summary = model("summary", path)
    missing = [name for name in names if name not in summary]
    if missing:
        raise liftick.BenchError(f"the model's summary has no {', '.join(missing)}")
    return summary


def print_model(names, found):
    """The model's figures in order, then the CPU time of every run the bench made."""
    for name in names:
        print(f"{name} = {found[name]:.5g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


def main():
    parser = argparse.ArgumentParser(description="the loop, gain and noise benches")
    parser.add_argument("bench", choices=["loop", "gain", "noise", "params"])
    parser.add_argument("--out", help="with params: where to write the parameter file")
    options = parser.parse_args()
    if options.bench == "params" and not options.out:
        parser.error("params needs --out")

    folder = liftick.run_folder(options.bench)
    sources = liftick.sources_text()
    try:
        if options.bench == "noise":
            figures, path = measure_noise(folder, sources)
            report = noise.oscillator_lines(figures["noise"])
            jitter = model("noise", path, "--out", folder / "phase_noise.csv")
            missing = [name for name in JITTER if name not in jitter]
            if missing:
                raise liftick.BenchError(f"the model's noise run has no {', '.join(missing)}")
        elif options.bench == "gain":
            figures, path = measure_gain(folder, sources)
            gain = model("gain", path)
            missing = [name for name in GAIN if name not in gain]
            if missing:
                raise liftick.BenchError(f"the model's gain run has no {', '.join(missing)}")
        else:
            figures, path = measure_blocks(folder, sources)
        if options.bench == "params":
            pathlib.Path(options.out).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(options.out).write_text(
                f"# generated by benches/pll.py params at {os.environ.get('LIFTICK_CORNER', 'tt')} from the block "
                "measurements; do not edit\n"
                + path.read_text())
            return
        if options.bench == "loop":
            summary = summary_figures(path, SUMMARY)
    except liftick.BenchError as error:
        liftick.fail(str(error))

    if options.bench == "noise":
        print(f"band = {figures['lock_band']}")
        print(f"vctl_v = {figures['noise']['vctl']:.4f}")
        print(f"f0_ghz = {figures['noise']['f0'] / 1e9:.5f}")
        print(f"core_power_mw = {figures['noise']['power'] * 1e3:.4g}")
        print("\n".join(report))
        print_model(JITTER, jitter)
        return

    if options.bench == "gain":
        print(f"band = {figures['lock_band']}")
        print(f"vctl_v = {figures['lock_vctl']:.4f}")
        print(f"r1_kohm = {figures['r1'] / 1e3:.4g}")
        print(f"c2_pf = {figures['c2'] * 1e12:.4g}")
        print(f"pfd_gain = {figures['pfd_gain']:.4g}")
        print_model(GAIN, gain)
        return

    print(f"band = {figures['lock_band']}")
    print(f"vctl_start_v = {figures['lock_vctl']:.4f}")
    print(f"vmid_v = {figures['vmid']:.4f}")
    print(f"icp_ua = {1e6 * sum(up + down for _, up, down in figures['pump']) / (2 * len(figures['pump'])):.4g}")
    print(f"r1_kohm = {figures['r1'] / 1e3:.4g}")
    print(f"c1_pf = {figures['c1'] * 1e12:.4g}")
    print(f"c2_pf = {figures['c2'] * 1e12:.4g}")
    print(f"varactor_pf = {figures['c2_parts']['varactor'] * 1e12:.4g}")
    print(f"reset_pulse_ps = {figures['reset_pulse'] * 1e12:.4g}")
    print(f"pfd_gain = {figures['pfd_gain']:.4g}")
    print(f"window_ps = {figures['window'] * 1e12:.4g}")
    print(f"latency_ns = {figures['latency'] * 1e9:.4g}")
    # the window bench's figures, under its name
    for name, value in figures["window_figures"].items():
        print(f"{name if name.startswith('window_') else 'window_' + name} = {value}")
    print_model(SUMMARY, summary)


if __name__ == "__main__":
    main()
