#!/usr/bin/env bash
# umbrx model bench
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=${SIGNOFF_DIR:?set SIGNOFF_DIR to the run folder}
header=${SIGNOFF_HEADER:?set SIGNOFF_HEADER to the corner header}
netlist=${SIGNOFF_NETLIST:?set SIGNOFF_NETLIST to the cell netlists}
corner=${SIGNOFF_CORNER:?set SIGNOFF_CORNER}
mode=${1:-full}
case $mode in
  full|--params-only) ;;
  *) echo "usage: model_bench.sh [--params-only]" >&2; exit 2 ;;
esac
export SIGNOFF_DIR=$run
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$run/.spiceinit"
mismatch_seeds=(1 2 3 4 5 6 7 8)

# Assemble a deck with a header and the cells, then run it
simulate() {
  local deck=$1 name=${2:-$(basename "$1" .spice)} deck_header=${3:-$header}
  benches/deck.sh "$deck" "$deck_header" "$netlist" > "$run/$name.spice"
  echo "simulate $name at $corner"
  if ! (cd "$run" && ngspice -b "$name.spice" > "$name.log" 2>&1); then
    tail -20 "$run/$name.log" >&2
    echo "model bench: $name failed at $corner" >&2
    exit 1
  fi
  if grep -q -i -E "^error|simulation\(s\) aborted|timestep too small" "$run/$name.log"; then
    grep -i -E "^error|aborted|timestep too small" "$run/$name.log" >&2
    echo "model bench: $name reported an error at $corner" >&2
    exit 1
  fi
}

# Write the corner's header with mismatch on and a seed of its own
# The kit's mismatch parameters are drawn when ngspice reads the deck. A reset
# draws them again from the header's .option seed, which undoes a setseed, so
# every sample is a run of its own with the seed in its header.
mismatch_header() {
  local seed=$1 path="$run/header_seed_$1.spice"
  sed -E -e 's/MC_MM_SWITCH=[0-9.]+/MC_MM_SWITCH=1/' -e '/^\.options?/s/ seed=[^ ]+//' \
    -e '/^\.options? *$/d' "$header" > "$path"
  echo ".option seed=$seed" >> "$path"
  if ! grep -q "MC_MM_SWITCH=1" "$path"; then
    echo "model bench: the corner header does not set MC_MM_SWITCH, so mismatch can't be switched on" >&2
    exit 1
  fi
}

# Block runs
simulate benches/model_lna.spice
simulate benches/model_mixer.spice
simulate benches/model_mismatch.spice iq_nominal
mv "$run/iq.txt" "$run/iq_nominal.txt"
iq_samples=()
for seed in "${mismatch_seeds[@]}"; do
  mismatch_header "$seed"
  simulate benches/model_mismatch.spice "iq_seed_$seed" "$run/header_seed_$seed.spice"
  mv "$run/iq.txt" "$run/iq_seed_$seed.txt"
  iq_samples+=("iq_seed_$seed.txt")
done
simulate benches/model_compression.spice
simulate benches/model_enable.spice
simulate benches/chain_noise.spice
python3 benches/noise_dsb.py gain.txt --flo 4492.8e6 --fif 50e6 --step 15 > "$run/noise.txt"

# Transistor chain at 50 MHz IF, for the nominal I/Q balance and the gain comparison
simulate benches/chain_if50.spice
mv "$run/chain.txt" "$run/chain_if50.txt"
python3 benches/model_params.py params --lna lna.txt --mixer mixer.txt --compression compression.txt \
  --headroom headroom.txt --chain-if50 chain_if50.txt --iq iq_nominal.txt --iq-samples "${iq_samples[@]}" \
  --enable enable.txt --noise noise.txt --corner "$corner" --out params.txt
cat "$run/params.txt"
[ "$mode" = --params-only ] && exit 0

# Model runs in Icarus on the nominal part: one tone at each IF, then without noise two tones and one
echo "compile the model"
iverilog -g2012 -o "$run/tones.vvp" tb/umbrx_fe_tones.sv model/umbrx_fe.sv
settle_ns=$(awk '$1 == "t_bias_s" || $1 == "t_rf_s" { total += $2 } END { printf "%.0f", 4e9 * total + 100 }' "$run/params.txt")
iip3_v=$(awk '$1 == "iip3_port_v" { print $2 }' "$run/params.txt")
two_tone_v=$(awk -v v="$iip3_v" 'BEGIN { printf "%.6e", 0.05 * v }')
tones() {
  echo "model run: $*"
  (cd "$run" && vvp -n tones.vvp +umbrx_params=params.txt +settle_ns="$settle_ns" "$@" > /dev/null) || {
    echo "model bench: the model run failed at $corner" >&2
    exit 1
  }
}
tones +frequency1=50e6 +amplitude1=2e-3 +record_ns=40 +umbrx_mismatch=0 +out=model_if50.txt
tones +frequency1=250e6 +amplitude1=2e-3 +record_ns=8 +umbrx_mismatch=0 +out=model_if250.txt
tones +frequency1=50e6 +frequency2=60e6 +amplitude1="$two_tone_v" +amplitude2="$two_tone_v" \
  +record_ns=100 +umbrx_noise_scale=0 +umbrx_mismatch=0 +out=model_two_tone.txt
tones +frequency1=50e6 +amplitude1=2e-3 +record_ns=40 +umbrx_noise_scale=0 +umbrx_mismatch=0 +out=model_iq.txt

# Transistor chain at 250 MHz IF, then two tones at -45 and -35 dBm each
simulate benches/chain_if250.spice
mv "$run/chain.txt" "$run/chain_if250.txt"
simulate benches/chain_two_tone.spice

# Figures
python3 benches/model_params.py compare --model-if50 model_if50.txt --model-if250 model_if250.txt \
  --chain-if50 chain_if50.txt --chain-if250 chain_if250.txt
python3 benches/model_params.py iq --model model_iq.txt --chain chain_if50.txt
python3 benches/model_params.py iip3 model_two_tone.txt --lna lna.txt \
  --chain two_tone_5.03e-3.txt two_tone_15.9e-3.txt --emf 5.03e-3 15.9e-3
