#!/usr/bin/env bash
# Chain benches with the channel filter inserted
set -euo pipefail
corner=${1:?usage: chain_filter.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
folder=build/chain_filter/$corner
rm -rf "$folder"
mkdir -p "$folder"

# Find the code with the filter's own search
echo "filter_trim at $corner"
signoff sim signoff/umbrx.toml filter_trim --corner "$corner" --out "build/signoff/chain_filter_trim_$corner" \
  > "$folder/trim.log" 2>&1 || { tail -5 "$folder/trim.log" >&2; exit 1; }
code=$(sed -n 's/^filter_trim .*[ ,]code=\([0-9][0-9]*\).*/\1/p' "$folder/trim.log" | head -n 1)
[ -n "$code" ] || { echo "chain_filter.sh: filter_trim printed no code" >&2; exit 1; }
echo "code $code"

# Strap the code and put the filter between the mixer loads and the buffers
bits=""
for weight in 16 8 4 2 1; do
  if (( code / weight % 2 )); then bits+=" vdd_bb"; else bits+=" vss"; fi
done
python3 - "$folder/umbrx_filter.spice" "$bits" <<'PY'
import re, sys
out, bits = sys.argv[1], sys.argv[2].split()
text = open("spice/umbrx.spice").read()
text, buffers = re.subn(r"^(xbb[iq][pn]) mix([iq][pn]) ", r"\1 fil\2 ", text, flags=re.M)
filter_line = ("* channel filter at a strapped code, settled from the operating point\n"
               f"xfilter mixip mixin filip filin mixqp mixqn filqp filqn {' '.join(bits)} rf_on vss vdd_bb vss filter\n"
               ".ends umbrx")
text, ends = re.subn(r"^\.ends umbrx$", filter_line, text, flags=re.M)
if buffers != 4 or ends != 1:
    sys.exit(f"chain_filter.sh: spice/umbrx.spice no longer has four buffer lines and one .ends ({buffers}, {ends})")
open(out, "w").write(text)
PY

# Point each chain deck at the filtered macro
{
  echo "# umbrx chain with the channel filter at code $code, written by benches/chain_filter.sh"
  echo 'include = "signoff/umbrx.toml"'
  echo 'name = "chain_filter"'
} > "$folder/chain_filter.toml"
for bench in chain_if50 chain_if250 chain_two_tone; do
  deck=benches/$bench.spice
  grep -q '^\.include spice/umbrx.spice$' "$deck" || { echo "chain_filter.sh: $deck does not include spice/umbrx.spice" >&2; exit 1; }
  sed "s|^\.include spice/umbrx.spice$|.include $folder/umbrx_filter.spice\n.include spice/filter.spice|" "$deck" > "$folder/$bench.spice"
  post=$(python3 -c "
import sys, tomllib
config = tomllib.load(open('signoff/umbrx.toml', 'rb'))
print(next(b['post'] for b in config['bench'] if b['name'] == '$bench'))")
  printf '\n[[bench]]\nname = "%s_filter"\ndeck = "%s"\npost = "%s"\nminutes = 20\n' "$bench" "$folder/$bench.spice" "$post" >> "$folder/chain_filter.toml"
done

# Run the three chain benches
for bench in chain_if50 chain_if250 chain_two_tone; do
  echo "${bench}_filter at $corner"
  signoff sim "$folder/chain_filter.toml" "${bench}_filter" --corner "$corner" --samples 0 --out "build/signoff/chain_filter_${bench}_$corner" \
    > "$folder/$bench.log" 2>&1 || { tail -5 "$folder/$bench.log" >&2; exit 1; }
  grep -E "^${bench}_filter " "$folder/$bench.log" || { echo "chain_filter.sh: ${bench}_filter printed no figures" >&2; exit 1; }
done
