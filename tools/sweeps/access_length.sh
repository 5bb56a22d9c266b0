#!/bin/sh
# sweep of the access device length; prints one line a length and corner
set -e
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
out=${1:-build/sweeps/access_length}
mkdir -p "$out"
for l in ${LENGTHS:-0.5 0.6 0.8 1.0 1.2 1.5}; do
  for corner in "ff 85 1.98 3.6 low" "fs -40 1.98 3.0 nom"; do
    set -- $corner
    deck="$out/l${l}_$1.sp"
    {
      echo "access length $l at $1"
      echo ".lib $lib $1"
      echo ".param vdd=$3 vpp=$4"
      echo ".temp $2"
      [ "$5" = low ] && echo ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"
      sed -e "1d" -e "s/^.param lacc=.*/.param lacc=$l/" tools/sweeps/access_length.sp
    } > "$deck"
    ngspice -b "$deck" > "$deck.log" 2>&1 || { echo "ngspice failed: $deck"; exit 1; }
    printf 'l=%s corner=%s ' "$l" "$1"
    grep -E "^(clip_mv|droop50_mv|droop200_mv) " "$deck.log" | tr -s " " | tr "\n" " " || { echo "no figures: $deck"; exit 1; }
    echo
  done
done
