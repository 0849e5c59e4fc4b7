#!/usr/bin/env bash
# Model parameters of one corner from plain ngspice runs
set -euo pipefail
corner=${1:?usage: model_corner.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/model/$corner
rm -rf "$folder"
mkdir -p "$folder"

# Header and cells as sign-off gives them, with the extracted LNA core
# Magic marks floating nets with a trailing "**FLOATING", which ngspice reads as a parameter.
"$root/benches/header.sh" "$corner" > "$folder/header.spice"
{
  cat "$root/build/netlist/bias.spice"
  sed 's/ \*\*FLOATING$//' "$root/build/layout/lna_core.spice"
  cat "$root/build/netlist/mixer.spice" "$root/build/netlist/bbuf.spice"
} > "$folder/cells.spice"

echo "model parameters at $corner in $folder"
if ! SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
     SIGNOFF_CORNER=$corner "$root/benches/model_bench.sh" --params-only > "$folder/run.log" 2>&1; then
  tail -20 "$folder/run.log" >&2
  echo "model parameters at $corner failed" >&2
  exit 1
fi
cp "$folder/params.txt" "$root/build/model/umbrx_fe_$corner.params"
echo "wrote build/model/umbrx_fe_$corner.params"
