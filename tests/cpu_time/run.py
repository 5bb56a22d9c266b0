#!/usr/bin/env python3
"""Tests of tools/cpu_time.py on run folders with known time stamps."""
import os
import subprocess
import sys
import tempfile

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools", "cpu_time.py")
passed = failed = 0


def check(condition, name):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"failed: {name}")


def make_run(top, relative, start, end):
    folder = os.path.join(top, *relative)
    os.makedirs(folder)
    for name, stamp in (("run.log.cmd", start), ("run.log", end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def make_log(top, text):
    path = os.path.join(top, "ci.log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


GOOD_LOG = "=== signoff/pending\nrow reason\n=== processor time\n0m0.120s 0m0.030s\n150m30.000s 9m30.000s\n"

with tempfile.TemporaryDirectory() as top:
    # 180 s and 60 s: a factor of 2 or a swapped start and end would show
    make_run(top, ["spec", "signal", "tt_sample_1"], 1000, 1180)
    make_run(top, ["spec", "signal", "ff_hot_sample_1"], 2000, 2060)
    log = make_log(top, GOOD_LOG)
    result = subprocess.run([sys.executable, TOOL, top, "a test tree", log], capture_output=True, text=True)
    check(result.returncode == 0, "runs on a good tree")
    # user 150.5 and system 9.5 minutes of the children; the shell's own line is not counted
    check("took 160.0 minutes of processor time" in result.stdout, "processor time of the children")
    lines = result.stdout.splitlines()
    check(any("tt_sample_1" in line and line.endswith("3.00") for line in lines), "180 s is 3.00 minutes")
    check(any("ff_hot_sample_1" in line and line.endswith("1.00") for line in lines), "60 s is 1.00 minute")
    check(any("signal (all)" in line and line.endswith("4.00") for line in lines), "bench total")
    check("add up to 4.0 minutes" in result.stdout, "whole total")
    for name, text in (("no marker", "=== signoff/pending\n"),
                       ("cut after the marker", "=== processor time\n0m0.1s 0m0.0s\n"),
                       ("garbled times", "=== processor time\n0m0.1s 0m0.0s\n150m30s nine\n")):
        result = subprocess.run([sys.executable, TOOL, top, "a test tree", make_log(top, text)],
                                capture_output=True, text=True)
        check(result.returncode != 0, f"a log with {name} fails")
    result = subprocess.run([sys.executable, TOOL, top, "a test tree", os.path.join(top, "missing.log")],
                            capture_output=True, text=True)
    check(result.returncode != 0, "a missing log fails")

with tempfile.TemporaryDirectory() as top:
    log = make_log(top, GOOD_LOG)
    result = subprocess.run([sys.executable, TOOL, top, "an empty tree", log], capture_output=True, text=True)
    check(result.returncode != 0, "a tree without runs fails")
    os.makedirs(os.path.join(top, "spec"))
    result = subprocess.run([sys.executable, TOOL, top, "no runs", log], capture_output=True, text=True)
    check(result.returncode != 0, "a spec folder without runs fails")
    result = subprocess.run([sys.executable, TOOL, top, "no log"], capture_output=True, text=True)
    check(result.returncode != 0, "a missing argument fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
