#!/usr/bin/env python3
"""Datasheet plots: re-runs the tt decks of the last `signoff run` with a `write` and plots the curves.

Run from the project root after `signoff run signoff/birch_sieve.toml`:
    python3 doc/plots/plots.py
Needs numpy and matplotlib. The PNG files beside this script are its output.
"""
import os
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = "build/signoff/birch_sieve/spec"
WORK = "build/plots"
HERE = os.path.dirname(os.path.abspath(__file__))


def read_raw(path):
    """ngspice binary raw file, first plot only: dict of name -> array."""
    with open(path, "rb") as raw:
        names, count, points, complex_data = [], 0, 0, False
        while True:
            line = raw.readline().decode("latin-1")
            if not line:
                raise SystemExit(f"{path}: no binary section")
            if line.startswith("Flags:"):
                complex_data = "complex" in line
            elif line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [raw.readline().decode("latin-1").split()[1].lower() for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        kind = np.complex128 if complex_data else np.float64
        data = np.frombuffer(raw.read(points * count * np.dtype(kind).itemsize), dtype=kind)
    if data.size != points * count:
        raise SystemExit(f"{path}: truncated")
    data = data.reshape(points, count)
    return {name: data[:, i] for i, name in enumerate(names)}


def rerun(bench, write_line, edits=()):
    """Copies a bench's tt run, adds a write before .endc and runs ngspice on it."""
    source = os.path.join(RUNS, bench, "tt")
    deck = os.path.join(source, "run.sp")
    if not os.path.exists(deck):
        raise SystemExit(f"{deck} is missing: run signoff first")
    work = os.path.join(WORK, bench)
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(source, work)
    with open(os.path.join(work, "run.sp")) as file:
        text = file.read()
    for old, new in edits:
        if old not in text:
            raise SystemExit(f"{bench}: '{old}' not found in the deck")
        text = text.replace(old, new)
    position = text.rindex(".endc")
    text = text[:position] + write_line + "\n" + text[position:]
    with open(os.path.join(work, "plot.sp"), "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{bench}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_raw(os.path.join(work, "plot.raw"))


def loop_gain():
    data = rerun("stability", "write plot.raw gain_r4 phase_r4 gain_r1 phase_r1 gain_i4 phase_i4 gain_i1 phase_i1")
    frequency = np.real(data["frequency"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for key, label in (("r4", "reset, condition 4"), ("r1", "reset, condition 1"),
                       ("i4", "integrating, condition 4"), ("i1", "integrating, condition 1")):
        top.semilogx(frequency, np.real(data["gain_" + key]), label=label)
        bottom.semilogx(frequency, np.real(data["phase_" + key]), label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Integrator loop gain, trim code 15, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "loop_gain.png"), dpi=80)


def whole_read():
    data = rerun("whole", "write plot.raw v(xdut.out) v(vth) v(xdut.rst) v(m_done)",
                 edits=(("t_stop=350u", "t_stop=230u"),))
    time = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, data["v(xdut.out)"], label="OUT")
    axis.plot(time, data["v(vth)"], label="VTH", linestyle="--")
    axis.plot(time, data["v(xdut.rst)"] / 3, label="RST / 3", linewidth=0.7)
    axis.plot(time, data["v(m_done)"] / 3, label="DONE / 3", linewidth=0.7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(0, 1.1)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Whole circuit, condition 4, 100 pA at 250 mV, code 8, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "whole_read.png"), dpi=80)


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    wanted = sys.argv[1:] or ["loop_gain", "whole_read"]
    for name in wanted:
        globals()[name]()
