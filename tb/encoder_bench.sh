#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/encoder_bench.XXXXXX")}
mkdir -p "$folder"

fail() {
  echo "encoder_bench: $1 (logs in $folder)" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# compile and run one bench, then print its summary line
run() {
  local bench=$1 figure=$2
  local compile_log=$folder/$bench.compile.log log=$folder/$bench.log

  iverilog -g2012 -Wall -o "$folder/$bench.vvp" "$root/tb/$bench.sv" "$root/rtl/outifa_encoder.sv" \
    > "$compile_log" 2>&1 || fail "iverilog failed on $bench" "$compile_log"
  # icarus says 'sorry' where it approximates a construct, so that fails the bench too
  if grep -qi 'sorry' "$compile_log"; then fail "iverilog cannot compile $bench as written" "$compile_log"; fi

  vvp -n "$folder/$bench.vvp" > "$log" 2>&1 || fail "vvp failed on $bench" "$log"
  if grep -q '^ERROR' "$log"; then fail "vvp reported an error in $bench" "$log"; fi

  # the summary is printed last, just before the bench's own $finish, so a bench that stops early has none
  local summary
  summary=$(grep -v 'finish called' "$log" | tail -n 1)
  if [[ ! $summary =~ ^$figure\ =\ [0-9]+$ || $(grep -c "^$figure = " "$log") != 1 ]]; then
    fail "$bench ended without its summary line" "$log"
  fi
  echo "$summary"
}

run outifa_encoder_tb failures
run outifa_encoder_reset_tb unknown_outputs
