#!/usr/bin/env bash
# umbrx filter bench
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=${SIGNOFF_DIR:?set SIGNOFF_DIR to the run folder}
header=${SIGNOFF_HEADER:?set SIGNOFF_HEADER to the corner header}
netlist=${SIGNOFF_NETLIST:?set SIGNOFF_NETLIST to the cell netlists}
corner=${SIGNOFF_CORNER:?set SIGNOFF_CORNER}
vdd=${SIGNOFF_VDD:?set SIGNOFF_VDD}
bench=${1:?usage: filter_bench.sh trim|two_tone|noise|supply|settle|iq}
case $bench in
  trim|two_tone|noise|supply|settle|iq) ;;
  *) echo "usage: filter_bench.sh trim|two_tone|noise|supply|settle|iq" >&2; exit 2 ;;
esac
export SIGNOFF_DIR=$run
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$run/.spiceinit"
measure() { python3 benches/filter_measure.py "$@"; }

# Assemble a deck with the header, the cells and any fragments, then run it
simulate() {
  local deck=$1 name=$2
  shift 2
  benches/deck.sh "$deck" "$header" "$netlist" "$@" > "$run/$name.spice"
  echo "simulate $name at $corner"
  if ! (cd "$run" && ngspice -b "$name.spice" > "$name.log" 2>&1); then
    tail -20 "$run/$name.log" >&2
    echo "filter bench: $name failed at $corner" >&2
    exit 1
  fi
  if grep -q -i -E "^error|simulation\(s\) aborted|timestep too small|no such vector" "$run/$name.log"; then
    grep -i -E "^error|aborted|timestep too small|no such vector" "$run/$name.log" >&2
    echo "filter bench: $name reported an error at $corner" >&2
    exit 1
  fi
}

# Pass on the reference current that a deck printed
reference() {
  grep -m 1 -E "^iref_ua = " "$run/$1.log" || { echo "filter bench: $1 printed no reference current" >&2; exit 1; }
}

# Step every code and pick the one nearest 270 MHz
simulate benches/filter_search.spice search
if [ "$bench" = trim ]; then
  measure search --report trim --code-file code.spice
  reference search
  grep -m 1 -E "^node1_cm_v = " "$run/search.log"
  exit 0
fi
measure search --code-file code.spice

case $bench in
  two_tone)
    simulate benches/filter_two_tone.spice two_tone "$run/code.spice"
    reference two_tone
    measure two-tone two_tone_low.txt two_tone_high.txt --start 40e-9 --stop 140e-9
    ;;
  noise)
    simulate benches/filter_noise.spice noise "$run/code.spice"
    reference noise
    measure noise noise.raw transfer.txt
    ;;
  supply)
    measure probe "$root/spice/filter.spice" --out filter_probed.spice --saves supply_saves.spice
    simulate benches/filter_supply.spice supply "$run/code.spice" "$run/filter_probed.spice" "$run/supply_saves.spice"
    reference supply
    measure supply supply.raw --start 20e-9 --stop 60e-9
    ;;
  settle)
    measure probe "$root/spice/filter.spice" --out filter_probed.spice --saves settle_saves.spice
    simulate benches/filter_settle.spice settle "$run/code.spice" "$run/filter_probed.spice" "$run/settle_saves.spice"
    reference settle
    measure settle held.raw powerup.raw --vdd "$vdd" --pd-start 20e-9 --pd-stop 100e-9
    ;;
  iq)
    simulate benches/filter_iq.spice iq "$run/code.spice"
    reference iq
    grep -m 1 -E "^iq_gain_err_db = " "$run/iq.log" || { echo "filter bench: iq printed no gain error" >&2; exit 1; }
    grep -m 1 -E "^iq_phase_err_deg = " "$run/iq.log" || { echo "filter bench: iq printed no phase error" >&2; exit 1; }
    ;;
esac
