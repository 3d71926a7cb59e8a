#!/usr/bin/env python3
"""Datasheet plots from the last `signoff run`: the model's reads against current at each corner with
the whole circuit's points, the loop gain (the tt stability deck run again with a `write`), and the
drawn integrator.

Run from the project root after `make check`, with a Python that has numpy, matplotlib and klayout:
    build/venv/bin/python doc/plots/plots.py
The PNG files beside this script are its output.
"""
import os
import shutil
import subprocess
import sys

import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = os.environ.get("BIRCH_SIEVE_RUNS", "build/signoff/birch_sieve/spec")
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
    top.set_title("Integrator loop gain, trim code 15, tt (extracted integrator)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "loop_gain.png"), dpi=80)


def figures(text):
    """The 'name = value' lines of a log."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def read_log(bench, corner, name="command.log"):
    path = os.path.join(RUNS, bench, corner, name)
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run signoff first")
    with open(path) as file:
        return file.read()


def model_reads():
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner, colour in zip(("tt", "ss", "ff"), ("C0", "C1", "C2")):
        text = read_log("whole", corner)
        sweeps = re.findall(r"^sweep code (\d+) gain (\S+) current (\S+) pA count (\d+) read \S+ pA error (\S+)%$",
                            text, re.M)
        if len(sweeps) != 10:
            raise SystemExit(f"whole {corner}: expected 10 sweep lines, found {len(sweeps)}")
        untrimmed, trimmed = sweeps[:5], sweeps[5:]
        top.loglog([float(line[2]) for line in untrimmed], [int(line[3]) for line in untrimmed], "o-", color=colour,
                   label=f"{corner}, model")
        top.loglog([100.0], [figures(text)["circuit_count"]], "x", color="black", markersize=9)

        # At ff conditions 1 to 3 count, so the cancel bench's four-condition I_D is the read. At tt and
        # ss they time out, and I_D is the condition-4 read.
        if corner == "ff":
            points = re.findall(r"^step 5 detector (\S+) pA read (\S+) pA flags \d+ ratio \S+$",
                                read_log("cancel", "ff"), re.M)
            if len(points) != 5:
                raise SystemExit(f"cancel ff: expected 5 step-5 lines, found {len(points)}")
            current = [float(point[0]) for point in points]
            error = [(float(point[1]) / float(point[0]) - 1) * 100 for point in points]
            label = "ff, model, four-condition I_D"
        else:
            current = [float(line[2]) for line in trimmed]
            error = [float(line[4]) for line in trimmed]
            label = f"{corner}, model, condition 4"
        bottom.semilogx(current, error, "o-", color=colour, label=label)
    trim = figures(read_log("trim", "tt"))
    bottom.semilogx([100.0], [trim["read_error_pct"]], "x", color="black", markersize=9,
                    label="tt, whole circuit, 50 mV (error size)")
    top.plot([], [], "x", color="black", label="whole circuit")
    top.set_ylabel("condition-4 count, code 8")
    top.legend(fontsize=7)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("read error after trim (%)")
    bottom.set_xlabel("detector current (pA), 250 mV")
    bottom.legend(fontsize=7)
    top.set_title("Reads against current at each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "model_reads.png"), dpi=80)


def layout():
    import klayout.db  # noqa: F401  (loads the layout database before the view)
    import klayout.lay as lay
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout("build/layout/integrator.gds", 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(HERE, "integrator_layout.png"), 1400, 1100)


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    wanted = sys.argv[1:] or ["model_reads", "loop_gain", "layout"]
    for name in wanted:
        globals()[name]()
