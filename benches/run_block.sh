#!/usr/bin/env bash
# Block run at one corner with plain ngspice
set -euo pipefail
corner=${1:?usage: run_block.sh CORNER DECK}
deck=${2:?usage: run_block.sh CORNER DECK}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .spice)
folder=$root/build/blocks/$name/$corner
cells=()
for cell in bias lna_core mixer bbuf; do cells+=("$root/build/netlist/$cell.spice"); done
mkdir -p "$folder"

# Assemble the corner header, the cell netlists and the deck
"$root/benches/header.sh" "$corner" > "$folder/header.spice"
"$root/benches/deck.sh" "$deck" "$folder/header.spice" "${cells[@]}" > "$folder/run.spice"

# Bin multi-finger devices by their finger width, as sign-off runs do
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$folder/.spiceinit"

echo "run $name at $corner in $folder"
cd "$folder"
ngspice -b run.spice > run.log 2>&1 || { tail -20 run.log >&2; echo "ngspice failed" >&2; exit 1; }
