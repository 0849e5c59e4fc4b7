#!/usr/bin/env bash
# Corner header for plain ngspice runs
set -eu
corner=${1:?usage: header.sh CORNER [mm]}
mm=${2:-0}
lib=$PDK_ROOT/sky130A/libs.tech/combined

case $corner in
  tt)      process=tt; vdd=1.8;  temp=27;  rescap=nom ;;
  ss_cold) process=ss; vdd=1.62; temp=-20; rescap=high ;;
  ss_hot)  process=ss; vdd=1.62; temp=85;  rescap=high ;;
  ff_cold) process=ff; vdd=1.98; temp=-20; rescap=low ;;
  ff_hot)  process=ff; vdd=1.98; temp=85;  rescap=low ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 1 ;;
esac
case $rescap in
  nom) rescap_file=res_typical__cap_typical ;;
  *)   rescap_file=res_${rescap}__cap_${rescap} ;;
esac

echo "* corner $corner: $process, $vdd V, $temp C, res and cap $rescap"
echo ".param MC_MM_SWITCH=$mm MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
for f in continuous/parameters_fet_$process continuous/parameters_res_$rescap continuous/parameters_cap_$rescap \
         continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
         continuous/models_resistors continuous/models_capacitors corners/$process corners/$process/specialized_cells \
         rescap/$rescap_file rescap/${rescap_file}__lin; do
  echo ".include $lib/$f.spice"
done
echo ".temp $temp"
echo ".param vdd=$vdd"
