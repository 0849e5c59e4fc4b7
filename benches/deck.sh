#!/usr/bin/env bash
# Bench deck with its corner header and cells
set -euo pipefail
deck=${1:?usage: deck.sh DECK INCLUDE...}
shift
root=$(cd "$(dirname "$0")/.." && pwd)

# Title first, then the header and cells, then the deck's body from the project root
head -n 1 "$root/$deck"
for file in "$@"; do echo ".include $file"; done
tail -n +2 "$root/$deck" | sed -e "s|^\.include \([a-z]\)|.include $root/\1|" -e "s|\$ROOT|$root|g"
