#!/usr/bin/env bash
# Timing-generator testbench in Icarus, printed as the figures of bench logic
set -u -o pipefail

cd "$(dirname "$0")/.." || exit 1

run_dir="${SIGNOFF_DIR:-}"
if [[ -z "$run_dir" ]]; then
  run_dir="$(mktemp -d)" || exit 1
fi
mkdir -p "$run_dir" || exit 1
log="$run_dir/tb_rowel_timing.log"

# Build and run
if ! iverilog -g2012 -Wall -s tb_rowel_timing -o "$run_dir/tb_rowel_timing" \
    rtl/rowel_timing.sv tests/logic/tb_rowel_timing.sv; then
  echo "logic_bench: iverilog failed" >&2
  exit 1
fi

if ! vvp -n "$run_dir/tb_rowel_timing" > "$log" 2>&1; then
  echo "logic_bench: vvp failed, its log is $log" >&2
  exit 1
fi

# Counts
# Every count must appear exactly once as "name = digits". Nothing is printed
# unless all three do, so no figure is judged from a partial log.
figures=()
for name in failures edges unknown_outputs; do
  mapfile -t lines < <(grep -E "^[[:space:]]*${name}[[:space:]]*=" "$log")
  if [[ ${#lines[@]} -ne 1 ]]; then
    echo "logic_bench: expected one '${name}' line in $log, found ${#lines[@]}" >&2
    exit 1
  fi
  if [[ ! "${lines[0]}" =~ ^${name}\ =\ [0-9]+$ ]]; then
    echo "logic_bench: the ${name} line in $log is unreadable" >&2
    exit 1
  fi
  figures+=("${lines[0]}")
done

printf '%s\n' "${figures[@]}"
