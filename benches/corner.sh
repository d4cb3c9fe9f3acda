#!/bin/sh
# Usage: corner.sh CORNER [MISMATCH] -- writes the kit header for one sign-off corner to stdout.
# tt is nominal; ss and ff carry the resistor and capacitor corners of the same name in the limits.
set -eu
corner=$1
mismatch=${2:-0}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
case $corner in
  tt) res=nom; cap=nom; rescap=res_typical__cap_typical ;;
  ss) res=high; cap=high; rescap=res_high__cap_high ;;
  ff) res=low; cap=low; rescap=res_low__cap_low ;;
  *) echo "corner.sh: unknown corner $corner" >&2; exit 1 ;;
esac
echo ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
echo ".include $kit/continuous/parameters_fet_$corner.spice"
echo ".include $kit/continuous/parameters_res_$res.spice"
echo ".include $kit/continuous/parameters_cap_$cap.spice"
for part in global fet bjt diodes resistors capacitors; do
  echo ".include $kit/continuous/models_$part.spice"
done
echo ".include $kit/corners/$corner.spice"
echo ".include $kit/corners/$corner/specialized_cells.spice"
echo ".include $kit/rescap/$rescap.spice"
echo ".include $kit/rescap/${rescap}__lin.spice"
