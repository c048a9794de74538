#!/usr/bin/env python3
"""Logic bench: the Verilated liftick_ctrl from rtl/ closed around the loop model, with its
self-checking cases, at the typical corner's parameters. The monitor bench builds and runs its own
program the same way."""

import os
import resource
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["parameters", "loop", "chip"]
DEFAULT_PARAMETERS = "tests/cases/logic/tt.params"


def run(command, cwd, log):
    log.write("$ " + " ".join(shlex.quote(str(part)) for part in command) + "\n")
    log.flush()
    result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit status {result.returncode}, see {log.name}")


def build(folder, bench="logic_bench"):
    verilated = folder / "verilated"
    objects = folder / "objects"
    objects.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RuntimeError("no SystemVerilog in rtl/")
    with open(folder / "build.log", "w") as log:
        run(["verilator", "--cc", "--build", "-j", "1", "-Wno-fatal", "--top-module", "liftick_ctrl",
             "-Mdir", verilated, "-CFLAGS", "-std=c++17 -O2", *rtl], folder, log)
        root = subprocess.run(["verilator", "--getenv", "VERILATOR_ROOT"], capture_output=True, text=True,
                              check=True).stdout.strip()
        includes = [f"-I{ROOT / 'model'}", f"-I{verilated}", f"-I{root}/include", f"-I{root}/include/vltstd"]
        linked = []
        for name in MODEL_SOURCES + [bench]:
            target = objects / f"{name}.o"
            run(["g++", "-std=c++17", "-O2", "-Wall", *includes, "-c", ROOT / "model" / f"{name}.cpp",
                 "-o", target], folder, log)
            linked.append(target)
        program = folder / bench
        run(["g++", *linked, verilated / "Vliftick_ctrl__ALL.a", verilated / "libverilated.a", "-lpthread",
             "-o", program], folder, log)
    return program


def main(bench="logic_bench", name="logic"):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = ROOT / os.environ.get("LIFTICK_PARAMETERS", DEFAULT_PARAMETERS)
    if not parameters.is_file():
        print(f"{name}: no parameter file {parameters}", file=sys.stderr)
        return 1
    try:
        program = build(folder, bench)
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        print(f"{name}: build failed: {error}", file=sys.stderr)
        return 1
    result = subprocess.run([program, parameters], cwd=folder, stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        print(f"{name}: the bench exited with status {result.returncode}", file=sys.stderr)
        return 1
    if not any(line.startswith("failures = ") for line in result.stdout.splitlines()):
        print(f"{name}: the bench printed no failures line", file=sys.stderr)
        return 1
    # the build and the bench together
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
