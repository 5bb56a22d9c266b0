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


with tempfile.TemporaryDirectory() as top:
    # 180 s and 60 s: a factor of 2 or a swapped start and end would show
    make_run(top, ["spec", "signal", "tt_sample_1"], 1000, 1180)
    make_run(top, ["spec", "signal", "ff_hot_sample_1"], 2000, 2060)
    result = subprocess.run([sys.executable, TOOL, top, "a test tree"], capture_output=True, text=True)
    check(result.returncode == 0, "runs on a good tree")
    lines = result.stdout.splitlines()
    check(any("tt_sample_1" in line and line.endswith("3.00") for line in lines), "180 s is 3.00 minutes")
    check(any("ff_hot_sample_1" in line and line.endswith("1.00") for line in lines), "60 s is 1.00 minute")
    check(any("signal (all)" in line and line.endswith("4.00") for line in lines), "bench total")
    check("took 4.0 CPU-minutes" in result.stdout, "whole total")

with tempfile.TemporaryDirectory() as top:
    result = subprocess.run([sys.executable, TOOL, top, "an empty tree"], capture_output=True, text=True)
    check(result.returncode != 0, "a tree without runs fails")
    os.makedirs(os.path.join(top, "spec"))
    result = subprocess.run([sys.executable, TOOL, top, "no runs"], capture_output=True, text=True)
    check(result.returncode != 0, "a spec folder without runs fails")
    result = subprocess.run([sys.executable, TOOL, top], capture_output=True, text=True)
    check(result.returncode != 0, "a missing argument fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
