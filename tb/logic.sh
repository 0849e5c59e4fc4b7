#!/usr/bin/env bash
# Sequencer logic benches in Icarus

set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

bench=${1:-}
case $bench in
  logic_bench)
    top=umbrx_seq_tb
    figure=failures
    sources=(tb/umbrx_seq_tb.sv rtl/umbrx_seq.sv model/umbrx_fe.sv)
    # The model's noise and its I/Q draw are off, so its gain can be checked to 0.2 dB
    plusargs=(+umbrx_params=tests/cases/logic_model_params.txt +umbrx_noise_scale=0 +umbrx_mismatch=0)
    ;;
  logic_reset)
    top=umbrx_seq_reset
    figure=unknown_outputs
    sources=(tb/umbrx_seq_reset.sv rtl/umbrx_seq.sv)
    plusargs=()
    ;;
  *)
    echo "usage: logic.sh logic_bench|logic_reset" >&2
    exit 2
    ;;
esac

fail() {
  echo "$bench: $*" >&2
  exit 1
}

run_dir=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
log=$run_dir/$bench.log
mkdir -p "$run_dir"
for tool in iverilog vvp stdbuf; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Compile
echo "compile $top into $run_dir"
iverilog -g2012 -Wall -s "$top" -o "$run_dir/$bench.vvp" "${sources[@]}" || fail "compile failed"

# Run
# The figure line is held back from the live log and printed once at the end.
echo "run $top"
set +e
stdbuf -oL vvp -n "$run_dir/$bench.vvp" "${plusargs[@]}" 2>&1 \
  | tee "$log" | grep --line-buffered -v "^$figure = "
status=${PIPESTATUS[0]}
set -e
(( status == 0 )) || fail "vvp exited with status $status"

# Report the figure
figures=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
(( figures == 1 )) || fail "expected one $figure line in $log, found $figures"
grep -E "^$figure = [0-9]+\$" "$log"
