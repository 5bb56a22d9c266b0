#!/usr/bin/env bash
# usage: tools/crossed_corners.sh [-o RESULTS] BENCH...
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/extra/crossed.toml
results=doc/crossed_corners.txt
scratch=build/crossed
# the crossings are the corners that the configuration adds to the locked ones
mapfile -t crossings < <(sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"$/\1/p}' "$config")
if (( ${#crossings[@]} == 0 )); then
    echo "no [[corner]] names in $config" >&2
    exit 1
fi

if [[ ${1:-} == -o ]]; then
    results=$2
    shift 2
fi
if (( $# == 0 )); then
    echo "usage: $0 [-o RESULTS] BENCH..." >&2
    exit 2
fi

# the column-group benches load the compiled sequencer
for bench in "$@"; do
    case $bench in
        function|signal|access|energy|trim)
            [[ -d build/logic ]] || make logic
            ;;
    esac
done

mkdir -p "$(dirname "$results")" "$scratch"
echo "# written by tools/crossed_corners.sh: each bench once at each crossing, nominal, schematic" > "$results"
failures=0

for bench in "$@"; do
    for corner in "${crossings[@]}"; do
        out=$scratch/$bench/$corner
        log=$scratch/$bench/$corner.log
        mkdir -p "$out"
        echo "$bench $corner" >&2

        status=0
        # once each, without mismatch samples
        signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$out" > "$log" 2>&1 || status=$?

        # rows with their own 'at' add runs of their own, so keep only the crossing's line
        figures=$(grep -m 1 "^$bench $corner: " "$log" || true)
        if [[ -n $figures ]]; then
            echo "$figures" >> "$results"
        else
            reason=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1 || true)
            echo "$bench $corner: run failed (exit $status), no figures: ${reason:-no output}" >> "$results"
            failures=$((failures + 1))
        fi
    done
done

if (( failures > 0 )); then
    echo "$failures run(s) gave no figures, see $results" >&2
    exit 1
fi
