#!/usr/bin/env bash
# system packages that the flow uses, and a check of the tools that come with the machine
set -euo pipefail

if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make patch tcl tcllib time >/dev/null
fi

missing=0
for tool in signoff ngspice iverilog vvp tclsh patch make magic netgen klayout yosys openroad; do
  if ! command -v "$tool" >/dev/null; then
    echo "missing tool: $tool"
    missing=1
  fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "missing stock flow: \$FLOW_HOME/Makefile"
  missing=1
fi
if command -v yosys >/dev/null && ! yosys -q -p 'help read_slang' >/dev/null 2>&1; then
  echo "missing yosys frontend: read_slang"
  missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "missing kit: \$PDK_ROOT/sky130A"
  missing=1
fi
for library in ivlng.so ivlng.vpi; do
  found=0
  for folder in /usr/local/lib/ngspice /usr/lib/ngspice /usr/lib/x86_64-linux-gnu/ngspice; do
    [ -e "$folder/$library" ] && found=1
  done
  if [ $found = 0 ]; then
    echo "missing ngspice code model: $library"
    missing=1
  fi
done
exit $missing
