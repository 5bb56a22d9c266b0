#!/usr/bin/env python3
"""Whole-array maps of the model for the datasheet, from the model bench's run folders.

usage: tools/map_plot.py RUNS OUT
RUNS holds one `signoff sim ... model --corner C --out RUNS/C` folder a corner (make maps);
OUT receives retention_map.png (ff_hot) and level_errors.png (every corner).
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
BANKS, GROUPS = 8, 16


def read_map(path, columns):
    """Rows of a map file as a dict of arrays; a short or garbled line is an error."""
    with open(path) as handle:
        header = handle.readline().split()
        if header[:5] != ["bank", "group", "section", "column", "row"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise SystemExit(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(data) != BANKS * GROUPS * 36:
        raise SystemExit(f"{path}: {len(data)} cells, expected {BANKS * GROUPS * 36}")
    return {name: data[:, header.index(name)] for name in header[:5] + columns}


def array_image(cells, values):
    """Cells placed as drawn: a bank's 12 data rows (section, row) by its 48 columns (group, column)."""
    image = np.full((BANKS * 12, GROUPS * 3), np.nan)
    for index, value in enumerate(values):
        bank, group = int(cells["bank"][index]), int(cells["group"][index])
        section, column, row = int(cells["section"][index]), int(cells["column"][index]), int(cells["row"][index])
        image[bank * 12 + section * 4 + row, group * 3 + column] = value
    return image


def map_file(runs, corner, name):
    found = glob.glob(os.path.join(runs, corner, "spec", "model", corner, "maps", name))
    if len(found) != 1:
        raise SystemExit(f"no single {name} for {corner} under {runs}")
    return found[0]


def retention(runs, out):
    cells = read_map(map_file(runs, "ff_hot", "retention_map.txt"), ["retention_us", "idle_retention_us"])
    figure, axes = plt.subplots(1, 2, figsize=(7, 6.2), sharey=True)
    for axis, name, title in zip(axes, ["retention_us", "idle_retention_us"],
                                 ["line at its worst state", "line idle at VBLP"]):
        image = axis.imshow(np.log10(array_image(cells, cells[name])), aspect="auto",
                            cmap="viridis", interpolation="nearest")
        axis.set_title(f"{title}\nworst {cells[name].min():.0f} us", fontsize=9)
        axis.set_xlabel("column (16 groups of 3)")
        figure.colorbar(image, ax=axis, label="log10 retention (us)")
    axes[0].set_ylabel("data row (8 banks of 12)")
    figure.suptitle("Model retention map, ff_hot", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "retention_map.png"), dpi=80)


def level_errors(runs, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 5.2), sharey=True)
    figure.subplots_adjust(top=0.80)
    for axis, corner in zip(axes, CORNERS):
        cells = read_map(map_file(runs, corner, "level_error_map.txt"), ["wrong_levels", "worst_margin_mv"])
        image = axis.imshow(array_image(cells, cells["worst_margin_mv"]), aspect="auto",
                            cmap="RdYlGn", vmin=-40, vmax=120, interpolation="nearest")
        wrong = int(cells["wrong_levels"].sum())
        axis.set_title(f"{corner}\n{wrong} wrong\nworst {cells['worst_margin_mv'].min():.1f} mV", fontsize=9)
        axis.set_xticks([])
    axes[0].set_ylabel("data row (8 banks of 12)")
    figure.colorbar(image, ax=axes, label="worst read margin of the cell's four levels (mV)")
    figure.suptitle("Model level-error map: every cell, every level, trimmed residual offsets",
                    fontsize=10, y=0.98)
    figure.savefig(os.path.join(out, "level_errors.png"), dpi=80)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    retention(runs, out)
    level_errors(runs, out)


if __name__ == "__main__":
    main()
