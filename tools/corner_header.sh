#!/usr/bin/env bash
#==============================================================================
# corner_header.sh    a corner's model header for design runs
#==============================================================================
set -euo pipefail

# ---------------------------------------------------------------- arguments
out=$1 process=$2 vdd=$3 temp=$4 res=$5 cap=$6 seed=${7:-1}
kit=${PDK_ROOT:?set PDK_ROOT}/sky130A/libs.tech/combined

# ------------------------------------------------------------------- corner
case $res-$cap in
  nom-nom)   rc=res_typical__cap_typical ;;
  high-high) rc=res_high__cap_high ;;
  low-low)   rc=res_low__cap_low ;;
  *) echo "corner_header: res and cap move together (nom, high or low)" >&2; exit 2 ;;
esac
[ -f "$kit/corners/$process.spice" ] || { echo "corner_header: no process corner $process" >&2; exit 2; }
mkdir -p "$(dirname "$out")"

# ------------------------------------------------------------------- header
{
  echo "* $process, $vdd V, $temp C, res $res, cap $cap (tools/corner_header.sh)"
  echo ".param MC_MM_SWITCH=0"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global models_fet \
           models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $kit/continuous/$f.spice"
  done
  echo ".include $kit/corners/$process.spice"
  echo ".include $kit/corners/$process/specialized_cells.spice"
  echo ".include $kit/rescap/$rc.spice"
  echo ".include $kit/rescap/${rc}__lin.spice"
  echo ".option seed=$seed"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
} > "$out"
