#!/usr/bin/env bash
# the function pattern at typical: builds the logic, runs the column group, prints every write and read
set -euo pipefail
cd "$(dirname "$0")/.."
tools/install.sh
make function CORNER=tt
tr '\r' '\n' < build/signoff/mldram.sim.function/spec/function/tt/run.log | grep -a -o -E '[0-9]+ (cycle [0-9]+ (read|write)|done:).*'
