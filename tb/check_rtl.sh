#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-$root/build/logic/check}
library=${PDK_ROOT:?PDK_ROOT unset}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
sources=(sync_bit prbs7_gen prbs7_check serial_2to1 regbank bringup_seq trip_search duty_loop selftest tx_logic)
files=("${sources[@]/#/$root/rtl/}")
files=("${files[@]/%/.sv}")
mkdir -p "$folder"

# LINT
verilator --lint-only -Wall --top-module tx_logic "${files[@]}"

# SYNTHESIS
yosys -q -l "$folder/synth.log" -p "
    read_liberty -lib $library
    read_slang ${files[*]} --top tx_logic
    synth -top tx_logic -flatten
    dfflibmap -liberty $library
    abc -liberty $library
    opt_clean
    check -assert
    stat -liberty $library"

grep -E "Chip area|sg13g2_df" "$folder/synth.log" | tail -2
