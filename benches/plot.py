#!/usr/bin/env python3
"""Plots of bench results with gnuplot: the lock transient, the tuning curves and phase noise by source."""

import math
import pathlib
import subprocess
import sys


def gnuplot(script, output):
    script = f"set terminal pngcairo size 800,500 font 'sans,11'\nset output '{output}'\nset grid\n" + script
    done = subprocess.run(["gnuplot"], input=script, text=True, capture_output=True)
    if done.returncode != 0 or not pathlib.Path(output).exists():
        sys.exit(f"plot: gnuplot failed: {done.stderr.strip()}")


def lock(folder, output):
    folder = pathlib.Path(folder)
    names = ("phase.csv", "check_plus.csv", "check_minus.csv", "predicted_plus.csv", "predicted_minus.csv")
    tables = [folder / name for name in names]
    for table in tables:
        if not table.exists():
            sys.exit(f"plot: no {table}")
    settling, plus, minus, predicted_plus, predicted_minus = tables
    gnuplot("set terminal pngcairo size 800,760 font 'sans,11'\n"
            f"set output '{output}'\n"
            "set datafile separator ','\n"
            "set multiplot layout 2,1\n"
            "set xlabel 'time (us)'\nset ylabel 'up - dn (ps)'\n"
            "set title 'Settling run at tt: PFD, pump, filter and bias on transistors, oscillator behavioural'\n"
            "set yrange [*<-200:200<*]\n"
            "set arrow 1 from graph 0, first 150 to graph 1, first 150 nohead dt 2\n"
            "set arrow 2 from graph 0, first -150 to graph 1, first -150 nohead dt 2\n"
            f"plot '{settling}' every ::1 using ($1/1000):2 with lines lw 1.5 title 'phase error per reference cycle'\n"
            "unset arrow 1\nunset arrow 2\n"
            "set xlabel 'reference cycle'\nset yrange [*:*]\n"
            "set title 'Whole transistor loop at tt, ten cycles from lock with steps of +100 and -100 ps'\n"
            "set key center left\n"
            f"plot '{plus}' every ::1 using 0:2 with linespoints pt 7 ps 0.5 lc 1 title '+100 ps', "
            f"'{minus}' every ::1 using 0:2 with linespoints pt 7 ps 0.5 lc 2 title '-100 ps', "
            f"'{predicted_plus}' every ::1 using 0:2 with lines dt 2 lc 1 title 'model, +100 ps', "
            f"'{predicted_minus}' every ::1 using 0:2 with lines dt 2 lc 2 title 'model, -100 ps'\n"
            "unset multiplot\n",
            output)


def tuning(folder, output):
    table = pathlib.Path(folder) / "tuning.csv"
    if not table.exists():
        sys.exit(f"plot: no {table}")
    rows = [line.split(",") for line in table.read_text().splitlines()[1:]]
    bands = sorted({int(row[0]) for row in rows})
    data = pathlib.Path(output).with_suffix(".dat")
    with data.open("w") as handle:
        for band in bands:
            for row in rows:
                if int(row[0]) == band:
                    handle.write(f"{row[1]} {float(row[2]) / 1e9:.5f}\n")
            handle.write("\n\n")
    plots = ", ".join(f"'{data}' index {index} using 1:2 with linespoints pt 7 ps 0.5 title 'band {band}'"
                      for index, band in enumerate(bands))
    gnuplot("set xlabel 'vctl (V)'\nset ylabel 'frequency (GHz)'\nset key outside right\n"
            "set title 'Oscillator tuning curves at tt'\n"
            "set arrow from 0.3, graph 0 to 0.3, graph 1 nohead dt 2\n"
            "set arrow from 1.2, graph 0 to 1.2, graph 1 nohead dt 2\n"
            f"plot {plots}\n", output)
    data.unlink()


def read_table(path, header):
    """The rows of a csv table of numbers with the given header, or the plot stops."""
    path = pathlib.Path(path)
    if not path.exists():
        sys.exit(f"plot: no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != header or len(lines) < 3:
        sys.exit(f"plot: {path} is not a {header} table")
    try:
        return [[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()]
    except ValueError:
        sys.exit(f"plot: {path} holds a line that is not numbers")


def share_at(paths, offset):
    """The oscillator's path shares at an offset, interpolated on a log axis and held past the ends."""
    if offset <= paths[0][0]:
        return paths[0][2:]
    for low, high in zip(paths, paths[1:]):
        if offset <= high[0]:
            weight = math.log(offset / low[0]) / math.log(high[0] / low[0])
            return [a + (b - a) * weight for a, b in zip(low[2:], high[2:])]
    return paths[-1][2:]


def phase_noise(table, paths, output, corner="slow"):
    """The closed loop's phase noise by source, from the model's noise table (dBc/Hz), with the
    oscillator's part split by the shares of its paths in the noise bench's oscillator table. The loop
    shapes every oscillator path alike, so each path keeps its share of the oscillator's part."""
    rows = read_table(table, "offset_hz,total,osc,pump,r1")
    shares = read_table(paths, "offset_hz,l_dbc_hz,share_white,share_tail,share_base")
    if any(len(row) != 5 for row in rows + shares) or any(abs(sum(row[2:]) - 1) > 1e-3 for row in shares):
        sys.exit(f"plot: {table} or {paths} has a short row or shares that do not add up to 1")
    data = pathlib.Path(output).with_suffix(".dat")
    with data.open("w") as handle:
        for offset, total, oscillator, pump, r1 in rows:
            levels = [f"{oscillator + 10 * math.log10(share):.3f}" if share > 0 else "?"
                      for share in share_at(shares, offset)]
            handle.write(" ".join([f"{offset:.6g}", f"{total:.3f}", *levels, f"{pump:.3f}", f"{r1:.3f}"]) + "\n")
    sources = [("total", "lw 2.5 lc rgb 'black'"), ("oscillator, white", "lw 1.5 lc 1"),
               ("oscillator, tail", "lw 1.5 lc 4"), ("oscillator, varactor bases", "lw 1.5 lc 7"),
               ("pump and PFD", "lw 1.5 lc 2"), ("R1", "lw 1.5 lc 3")]
    plots = ", ".join(f"'{data}' using 1:{column} with lines {style} title '{title}'"
                      for column, (title, style) in enumerate(sources, start=2))
    gnuplot("set datafile missing '?'\n"
            "set logscale x\nset format x '10^{%L}'\n"
            "set xrange [1e4:1e8]\n"
            "set xlabel 'offset (Hz)'\nset ylabel 'L(f) (dBc/Hz)'\n"
            f"set title 'Closed-loop phase noise by source at {corner} (model estimate from .noise and the ISF)'\n"
            "set key top right\n"
            f"plot {plots}\n", output)
    data.unlink()


if __name__ == "__main__":
    counts = {"lock": (4,), "tuning": (4,), "noise": (5, 6)}
    if len(sys.argv) < 2 or len(sys.argv) not in counts.get(sys.argv[1], ()):
        sys.exit("usage: plot.py lock|tuning RUN_FOLDER OUTPUT.png, or plot.py noise TABLE.csv OSCILLATOR.csv "
                 "OUTPUT.png [CORNER]")
    {"lock": lock, "tuning": tuning, "noise": phase_noise}[sys.argv[1]](*sys.argv[2:])
