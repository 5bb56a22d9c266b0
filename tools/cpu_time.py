#!/usr/bin/env python3
"""Writes doc/cpu_time.rst from the run folders of a `signoff run`.

Every simulation runs on one thread, so the time from a run's command file to the last file
it wrote is its CPU time. Usage: python3 tools/cpu_time.py build/signoff/mldram "what run" > doc/cpu_time.rst
"""
import os
import sys
from collections import defaultdict


def run_folders(top):
    """Folders with a command file that hold no deeper run (a fault's own folder holds its reruns)."""
    found = [(path, files) for path, folders, files in os.walk(top) if any(name.endswith(".cmd") for name in files)]
    paths = [path for path, files in found]
    for path, files in found:
        if not any(other.startswith(path + os.sep) for other in paths):
            yield path, files


def minutes(path, files):
    commands = [os.path.getmtime(os.path.join(path, name)) for name in files if name.endswith(".cmd")]
    # lstat: a run folder links to compiled logic that a fault's copy may have removed
    stamps = [os.lstat(os.path.join(path, name)).st_mtime for name in files]
    return (max(stamps) - min(commands)) / 60.0


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: cpu_time.py RUN_FOLDER DESCRIPTION")
    top, description = sys.argv[1], sys.argv[2]
    if not os.path.isdir(os.path.join(top, "spec")):
        raise SystemExit(f"{top} has no spec folder")
    rows = defaultdict(dict)
    for path, files in run_folders(top):
        relative = os.path.relpath(path, top).split(os.sep)
        if relative[0] == "spec" and len(relative) == 3:
            group, run = relative[1], relative[2]
        elif relative[0] == "faults" and len(relative) >= 6:
            group, run = "fault " + relative[1], relative[5]
        else:
            continue
        rows[group][run] = minutes(path, files)
    if not rows:
        raise SystemExit(f"no runs under {top}")
    total = sum(sum(runs.values()) for runs in rows.values())
    print("CPU time of sign-off")
    print("====================")
    print()
    print(f"Written by tools/cpu_time.py from {description}.")
    print("Each simulation runs on one thread, so the time from a run's command to its last output is its CPU time.")
    print(f"The whole check took {total:.1f} CPU-minutes against the budget of 200.")
    print()
    labels = [group + " (all)" for group in rows] + ["Bench"]
    runs = [run for group in rows for run in rows[group]] + ["Run"]
    first, second = max(map(len, labels)), max(map(len, runs))
    rule = f"{'=' * first} {'=' * second} ========"
    print(rule)
    print(f"{'Bench':<{first}} {'Run':<{second}} Minutes")
    print(rule)
    for group in sorted(rows):
        for run in sorted(rows[group]):
            print(f"{group:<{first}} {run:<{second}} {rows[group][run]:8.2f}")
        print(f"{group + ' (all)':<{first}} {'':<{second}} {sum(rows[group].values()):8.2f}")
    print(rule)

if __name__ == "__main__":
    main()
