#!/usr/bin/env python3
"""Plots of the datasheet, written to doc/plots/.

access_length.png comes from the recorded sweep (doc/sweeps/access_length.txt).
read_cycle.png comes from a run of the signal bench's deck at tt on the schematic, made here
with plain ngspice and the kit's typical models, without mismatch.
"""
import os
import re
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "plots")
CELLS = ["cell_array", "sense_amp", "precharge", "wordline_driver", "control_driver"]


def access_length():
    lengths, clip, droop50, droop200 = [], {}, {}, {}
    pattern = re.compile(r"l=([\d.]+) corner=(\w+) clip_mv = (\S+) droop50_mv = (\S+) droop200_mv = (\S+)")
    with open(os.path.join(ROOT, "doc", "sweeps", "access_length.txt")) as handle:
        for line in handle:
            match = pattern.search(line)
            if not match:
                raise SystemExit(f"unparsed sweep line: {line.strip()}")
            length, corner = float(match.group(1)), match.group(2)
            if corner == "fs":
                clip[length] = float(match.group(3))
            else:
                droop50[length] = float(match.group(4))
                droop200[length] = float(match.group(5))
    lengths = sorted(clip)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(lengths, [droop50[x] for x in lengths], "o-", label="droop in 50 us, ff_hot")
    axis.plot(lengths, [droop200[x] for x in lengths], "s--", label="droop in 200 us, ff_hot")
    axis.plot(lengths, [clip[x] for x in lengths], "^-", label="clip of a VDD write, fs_cold")
    axis.axhline(100, color="grey", linewidth=0.8)
    axis.axvline(0.7, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("access device length (um)")
    axis.set_ylabel("mV")
    axis.set_ylim(0, 600)
    axis.legend(fontsize=8)
    axis.set_title("Access device sweep (cell alone, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "access_length.png"), dpi=90)


def read_raw(path):
    with open(path, "rb") as handle:
        names, points, count = [], 0, 0
        while True:
            line = handle.readline().decode("latin1")
            if not line:
                raise SystemExit(f"{path}: no binary section")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [handle.readline().decode().split()[1].lower() for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = np.fromfile(handle, dtype=np.float64, count=points * count).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_cycle():
    pdk = os.environ["PDK_ROOT"]
    nodes = [f"xcolumn.x{s}.xsection.at{k}" for s in "lcr" for k in "01"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "signal.sp")
        with open(os.path.join(ROOT, "benches", "signal.sp")) as handle:
            body = handle.read().split("\n", 1)[1].replace("$ROOT", ROOT)
        body = body.replace(f"{ROOT}/benches/include/sequencer_cosim.spice",
                            f"{ROOT}/build/logic/sequencer_cosim.spice")
        with open(deck, "w") as handle:
            handle.write("signal bench for the datasheet plot\n")
            handle.write(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
            handle.write(".param vdd=1.8 vpp=3.3\n.temp 27\n")
            for cell in CELLS:
                handle.write(f".include {ROOT}/design/{cell}.spice\n")
            handle.write(body.replace(".end\n", ""))
            handle.write(".control\nrun\nwrite {} {}\n.endc\n.end\n".format(
                os.path.join(folder, "signal.raw"), " ".join(f"v({n})" for n in nodes)))
        # ngspice takes $ROOT in the benches' include lines from the environment
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, ROOT=ROOT))
        if result.returncode != 0 or not os.path.exists(os.path.join(folder, "signal.raw")):
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise SystemExit("ngspice failed")
        data = read_raw(os.path.join(folder, "signal.raw"))
    time = data["time"] * 1e9
    # cycle 5 reads R row 0 (levels 3 2 1), cycle 7 reads R row 1 (0 1 2); column T
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, cycle, title in ((axes[0], 5, "true row, level 3 (cycle 5)"),
                               (axes[1], 7, "complement row, level 0 (cycle 7)")):
        start = 7.55 + 125 * cycle
        window = (time > start + 30) & (time < start + 85)
        for section, colour in zip("lcr", ("tab:blue", "tab:green", "tab:red")):
            axis.plot(time[window] - start, data[f"v(xcolumn.x{section}.xsection.at0)"][window],
                      color=colour, label=f"{section.upper()} true")
            axis.plot(time[window] - start, data[f"v(xcolumn.x{section}.xsection.at1)"][window],
                      color=colour, linestyle="--", label=f"{section.upper()} complement")
        for step, name, height in ((10, "Signal", 1.75), (13, "Isolate", 1.6), (14, "Sense", 1.45)):
            axis.axvline(5 * step, color="grey", linewidth=0.6)
            axis.text(5 * step + 0.3, height, name, fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time in cycle (ns)")
    axes[0].set_ylabel("amplifier inputs, column T (V)")
    axes[1].legend(fontsize=7, loc="lower left")
    figure.suptitle("Signal bench, tt, schematic: the three amplifiers of column T", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "read_cycle.png"), dpi=90)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    access_length()
    if "--sweep-only" not in sys.argv:
        read_cycle()
