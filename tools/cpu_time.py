#!/usr/bin/env python3
"""Writes doc/cpu_time.rst from the run folders of a `signoff run` and the log of .ci/run.

Every simulation runs on one thread, so the time from a run's command file to the last file it
wrote bounds its CPU time; on a loaded machine a run waits for memory and the bound is high. The
processor time itself is the children's line of the shell's `times`, which .ci/run prints last.
Usage: python3 tools/cpu_time.py build/signoff/mldram "what run" CI_LOG > doc/cpu_time.rst
"""
import os
import re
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


TIMES_MARKER = "=== processor time"
TIME = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def processor_minutes(log):
    """User plus system minutes of the children, from the two lines after the marker."""
    with open(log, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    if TIMES_MARKER not in lines:
        raise SystemExit(f"{log} has no line '{TIMES_MARKER}'")
    following = lines[lines.index(TIMES_MARKER) + 1:lines.index(TIMES_MARKER) + 3]
    if len(following) != 2:
        raise SystemExit(f"{log} ends before the children's times")
    fields = following[1].split()
    matches = [TIME.match(field) for field in fields]
    if len(fields) != 2 or not all(matches):
        raise SystemExit(f"{log}: cannot read the children's times from '{following[1]}'")
    return sum(int(match.group(1)) + float(match.group(2)) / 60.0 for match in matches)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: cpu_time.py RUN_FOLDER DESCRIPTION CI_LOG")
    top, description, log = sys.argv[1], sys.argv[2], sys.argv[3]
    processor = processor_minutes(log)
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
    print(f"The whole of .ci/run took {processor:.1f} minutes of processor time (user and system, from the shell's")
    print("`times`) against the budget of 200 CPU-minutes.")
    print("Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU")
    print(f"time; with every core busy a run also waits for memory. These bounds, run by run, add up to {total:.1f} minutes.")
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
